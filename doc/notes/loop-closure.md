# First loop closure

The loop was closed in steps, each a run of `mdll/loop_bench.py` at tt outside sign-off (the bench takes `--standin BLOCKS` to swap the named blocks for the behavioural models in `benches/standin/standin.inc`; sign-off never passes it).

| Step | Stand-ins | Transistors | Result |
|---|---|---|---|
| 1 | ring_stage, band_bank, fine_bank, ref_buffer, cml2cmos, bias_dac, div8, sel_gen, bbpd | dcc_trim, out_buffer, duty_det | did not finish: after 13 minutes of CPU the run had no result and was stopped, and the cause was not found |
| 2 | div8, sel_gen, bbpd, cml2cmos | ring, banks, ref_buffer, bias_dac, output path | 40 REF cycles (trap, 2 ps): reload error inside ±5 ps after 10 cycles with a mean of -0.7 ps, LOCK at cycle 36, so too late for a 16-cycle window, spur -41.5 dBc, 1.25 mW without the stand-ins' supply |
| 3 | none | every block | trap, 1 ps: acquisition correct (1 LSB a decision, first reversal at cycle 9), but the run stopped at 58.2 ns (`loop-timestep.md`), with the static reload error near -5 ps |
| 4 | none | every block | backward Euler, 2 ps, 52 cycles, ring runs in trap: LOCK at cycle 39, so held 14 cycles and not 16, reload error settled at -5.6 ps (3 ps peak to peak), spur -33.0 dBc, 1.46 mW, 2531 s of CPU. The lock code sat 15 codes above the trap ring runs' code |
| 5 | none | every block | the same with the ring runs in backward Euler: the sign-off run in the README |

Step 3 showed two things that the stand-ins hid. The transistor detector and its converters settle the loop where the ring's own edge is about 5 ps early at the mux inputs, against 0.1 ps for the detector on its own bench, so the lock code is some four codes faster than the free-running 3.2 GHz code. The cause is not found yet (the reload bench will measure it over corners and seeds). And the ring, held still under FORCE, gives a first reload error of 20 to 28 ps, which the loop removes within three cycles. The loop bench therefore started two codes on the fast side of the free-running code and ran 52 cycles, because the lock detector, which waits for tracking and 16 balanced votes, rose after about 30. It still starts two codes fast, now through the logic's restore path, and takes the phase step 28 cycles after the launch (`loop-cpu.md`).
