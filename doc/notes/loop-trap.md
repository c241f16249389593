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

## ff at steps between 1 and 2 ps

Hand runs of the ff locked deck of the sign-off run of efab6ea (band 20, fine 34, codes found with backward Euler), one ngspice process each, four to six processes on the 8-core machine:

| Integration, maximum step | Result | Time points | CPU s |
|---|---|---|---|
| backward Euler, 1 ps (the bench) | ran through, adjusted to 31 | 28781 | 635 |
| backward Euler, 1.25 ps | ran through, adjusted to 31 | 23165 | 691 |
| trap, 1.25 ps | ran through, adjusted to 23 | 23057 | 666 |
| trap, 1.5 ps | ran through, adjusted to 23 | 19232 | 560 |
| backward Euler, 2 ps, with gear of order 2, reltol=1e-4, pivtol=1e-20 and pivrel=1e-5, ramptime=20p, Sparse, or gmin=1e-15 | stalled at 0.64 or 0.71 ns, or at 36 ps | | |
| backward Euler, 2 ps, abstol=1e-12 or reltol=1e-4 | slower than 1 ps before 8.5 ns; stopped | | |
| 2 ps with cshunt=1e-18 or 1e-17 | stalled between 0.64 and 5.7 ns | | |

A longer step costs more Newton iterations at each point, so the CPU falls by far less than the number of points. With the whole bench at ff, trap at 1.5 ps and the codes of trap ring runs, the locked run at doubled wires ran through (434 CPU s, model_error_pct 8.61, spur -54.5 dBc), while the one at nominal wires stalled at 13.1 ns and had to be run again. So ff keeps backward Euler at 1 ps, and a locked run that stalls at any corner is now run once more with backward Euler at 1 ps (`LOCKED_RUNS_DEFAULT`).

Each stall came with ngspice's warning of a singular matrix, often at an inner node of a device whose drain and source are tied (a fine-bank capacitor, the converters' dummy gate loads) and otherwise at a dynamic node of the detector, and ended with the trouble reported at a node of a kit cell (`xrefa`, `xbforce`). The tied devices are not the cause. With their sources moved to a net of their own the warnings left them, and the locked deck still stalled at the same instant (`ff-step.md`). The same stall came with the kit cells taken from the kit's CDL netlist in a diagnostic copy, and the REF driver alone ran through at 2 ps, so neither the kit cells' extracted resistors nor one block is the cause. At 2 ps the stall point moved with every change; it follows the path of the solution at -20 °C, where an off device conducts least.
