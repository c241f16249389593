# Locked loop run: start at ff

The first loop bench run at ff with the transistor run started in lock (`signoff sim signoff/mdll.toml loop --corner ff --at wscale=1.0`) stopped 0.25 ns in with "Timestep too small" at the internal source node of the kit buffer that drives FORCE (xbforce). The deck then started both supplies at their full value under uic, so every node of the kit cell began at 0 V against a 0.735 V rail. The same deck had run at tt and ss.

With the supplies ramped over 0.2 ns, as in the whole-loop deck (`benches/loop.sp`), the run stopped 0.387 ns in at the REF driver's kit inverters instead. Short trials of the deck at ff to 1 ns showed that trtol 3 and 5, chgtol 1e-13 and 1e-12, and abstol 1e-9 stop at or before the same instant, while trtol 1 (the value ngspice forces in the whole-loop deck, which has XSPICE devices) and a 1 ps step both run through. A 1 ns supply ramp ran through the start, but the whole run then stopped at 10.706 ns, at the detector's first decision after the launch, as the reload bench's core deck does at ff (`reload-timestep.md`). Runs to 11.5 ns at ff settled it:

| Setting | Result | CPU s to 11.5 ns |
|---|---|---|
| 2 ps (trtol 7), 1 ns ramp | stalled at 10.706 ns | 289 to the stall |
| 1.5 ps | stalled at 10.642 ns | |
| 2 ps, trtol 1 | ran through | 246 |
| 1 ps | ran through | 220 |

The locked run therefore takes 1 ps at ff and 2 ps at tt and ss.

## Bias start

At ss the 1 ns ramp also cost the figures. bias_dac was still settling when the deck read the error for its code adjustment, so it read -2.74 ps at fine 116 where the run with full supplies had read +2.17 ps, held fine 118, and ended with the window 2.0 codes from its balance and a spur of -34.5 dBc. The deck now starts with the supplies up and the bias_dac's nodes at their operating point, taken from the initial solution of a ring run at the same corner, with .ic on the supply nodes too, as the model bench's core deck does. In 7 ns trials TAIL stayed within 2 mV of its end value from 0.5 ns on at ss and ff (ff at 1 ps, where the full-supply start no longer stalls). FORCE is now held over one REF edge instead of three, which also takes 5 ns off every run.

## Code lines

The first version of the deck drove the band, fine, DCC, bias, enable and chop lines straight from DC sources, so the banks' switch gates saw an ideal driver where the core sees the kit cells that the logic drives them through. The lines now go through the same kit cells as in the whole-loop deck (BUFx2, and INVx2 for the active-low fine lines), and the code adjustment alters the sources ahead of them. With `signoff sim signoff/mdll.toml loop --corner C --at wscale=1.0` every figure stayed within 0.03 ps, 0.03 dB and 0.05 points of the earlier run at tt, ss and ff (spur -53.55, -40.42 and -45.83 dBc, model error 15.2, 20.59 and 10.45%). The run costs about a quarter more CPU (671, 602 and 1015 s on the shared machine, against 541, 454 and 790 s in the sign-off run of 1b29d14).
