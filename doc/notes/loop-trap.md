# Locked run: trap at tt and ss

The locked run and the ring runs that set its codes used backward Euler at every corner, because trap had stalled on the detector's decision in the whole closed loop (`loop-timestep.md`, at 58.2 ns at tt). The locked run is 28.6 ns long and starts in lock, and hand runs of it with trap at 2 ps and KLU went through at tt and ss. The bench now runs trap at tt and ss, and backward Euler at 1 ps at ff.

Backward Euler damps the ring, and the damping was part of what the model was compared with. With trap, the model met the transistors' step response more closely at every corner where it runs (`signoff sim signoff/mdll.toml loop`, one corner at a time, nominal and doubled wires):

| Figure | tt | ss | tt w2 | ss w2 |
|---|---|---|---|---|
| model_error_pct, backward Euler (sign-off run of 5ef5fc9) | 15.2 | 20.59 | 16.15 | 16.18 |
| model_error_pct, trap | 13.07 | 16.82 | 13.81 | 12.39 |
| spur_dbc, backward Euler | -53.6 | -40.4 | -44.8 | -37.8 |
| spur_dbc, trap | -54.4 | -42.8 | -46.4 | -39.9 |
| held_code_offset, trap | -0.07 | +0.27 | -0.02 | +0.13 |

The backward Euler figures of tt w2 and ss w2 are from the same sign-off run. The held code moved with the method (31 in place of 47 at tt, 100 in place of 116 at ss), since backward Euler slowed the ring by about 15 fine codes.

At ff neither method runs at 2 ps. Trap stalled at 0.64 ns, 40 ps after FORCE is released, and backward Euler at 0.71 ns. We tried backward Euler at 2 ps with rshunt, a larger gmin, a looser and a tighter abstol, reltol=2e-3, vntol, itl4=100, trtol of 2 and of 20, and chgtol=1e-13, and each stalled, as did a 2.5 ps step. A tighter chgtol (1e-15 and 1e-16) and a 1.8 ps step ran through the first 2.5 ns, at 147, 372 and 103 CPU s, against about 76 s at 1 ps. In diagnostic copies without duty_det, without the REF driver's kit cells or without the FORCE buffer, the run got past 1.2 ns each time, so the stall follows the path of the solution rather than one circuit. At 1 ps trap and backward Euler cost the same (892 and 890 CPU s for the whole run), so ff keeps backward Euler, as before.

The CPU of the locked run did not change much with the method. Loaded with seven other runs on the 8-core machine, it took 590 to 600 CPU s a corner either way, about 17 CPU s per simulated ns at 2 ps.
