# Model bench: how the transistor runs are cut

The model bench measures the blocks that the edge-time model needs through the corner's netlists, writes the parameter file and runs the model. Its decks are `benches/model_ring.sp`, `benches/model_detector.sp` and `benches/model_core.sp`, and the bench writes only a small include of codes and times next to each run.

## Ring sweep

Each band is one trap run of the ring with its bias, REF buffer, taps and output path, as in the core. The ring starts at fine code 0, and after two crossings of FB the fine lines switch to 127. The period at fine 0 is taken over the last three crossings before the switch, and the period at fine 127 over three crossings once three more have gone by. The run length follows the periods of the band before, so a band costs about 5.5 ring periods plus the operating point.

We tried eight rings in one deck to save start-ups. The rings run at different frequencies, so every ring is solved at the time points of all of them, and the deck stalled with "Timestep too small" at 0.54 ns (a hand run at tt). One ring a run is kept.

Right after start-up the period still creeps up by about 0.1 ps a period, so the absolute frequencies read some 0.1% high against a long run. Both fine ends are read the same way, so the overlap and the carry ratios move much less.

At ff the run of band 0 stopped with "Timestep too small" at the bias_dac's EN inverter 26 ps into the run, at the 5 ps step. Such a run is repeated at 2 ps, and once two runs in a row have stalled at 5 ps the rest of the sweep runs at 2 ps from the start. A 10 ps step fails the same way at tt, so 5 ps is the longest step in use. `model_bench-cpu.md` has the measurements.

## Fine DNL

The fine DNL comes from eight runs at the band that holds 3.2 GHz, at fine 0 and at each fine bit alone, all switched in from fine 0 at the same moment. A run that starts at fine 4 failed its operating point at ss (band 1), while fine 0 converged at every band, so every run finds its operating point at fine 0. The runs share their start-up and step, so the bit weights come out to a few hundredths of a picosecond, and the DNL of every code follows from the weights.

## Detector offset

The bbpd is driven by its own cml2cmos converters, whose inputs come from ref_buffers fed by kit inverters. A bisection on the source skew finds where EARLY turns on to 0.125 ps, within 4 ps of zero skew (8 runs) or, when EARLY does not flip there, within 16 ps (10 more runs). The figure is D minus CK at the bbpd pins. At ss the decision came after the end of a 0.85 ns run and the search walked to -8 ps, so the run is now 1.05 ns long and the bench refuses a run that ends less than 150 ps after the CK edge. At ff the kit inverter that drives CK stopped with "Timestep too small" at the 2 ps step, so a search that stalls is repeated, whole, at 1 ps.

## Core runs

The core (bias, REF buffer, ring with its taps, div8, sel_gen, bbpd and output path) has no operating point, because the dynamic latches of div8 and sel_gen leave it singular. Trap and backward Euler at 4 and 5 ps both stopped at the REF driver when started from a supply ramp, so the deck uses backward Euler at 2 ps, which costs about 11 CPU s per simulated ns at tt.

From the supply ramp the bias_dac needed 6 ns to settle at tt and 9 ns at ss, slewing its compensation capacitor. The core therefore starts with the supplies up, the bias_dac's nodes at the operating point of a short ring run at the same corner (`.ic`, written into the include) and every other node at zero. The supply nodes carry an `.ic` too, because with `uic` ngspice otherwise charges the compensation capacitor as if VDD were 0 V and PBIAS starts 0.7 V too high. The ring period still creeps up for some nanoseconds after the start, so the first launch comes at 5.5 ns, and the bench checks that TAIL has stopped moving by then. At ff the REF driver stopped with "Timestep too small" at the 2 ps step, at 5.6 ns in the sign-off run and at 5.7 ns from the bias operating point, so a core run that stalls is repeated at 1 ps.

One run holds three launches from FORCE: at the code for 3.2 GHz, then 20% fast and 20% slow. The first decision gives the select window against the eighth FB crossing and the static reload error. The static reload error is the detector offset minus the path skew, which is the D minus CK skew at the bbpd pins less the FB minus REF skew at the mux in the same decision.

## CPU

Each row gives the CPU seconds of the sign-off run of commit 116cde2 and then of one `signoff sim signoff/mdll.toml model --corner C --at wscale=W` of the present bench (same netlists) on the shared machine, whose load makes CPU seconds vary by about 20%. All are on transistors. The whole bench includes the model runs and, at ss, the noise budget.

| Corner | Ring sweep and fine DNL | Detector offset | Core run | Whole bench |
|---|---|---|---|---|
| tt | 424 / 406 s | 50 / 41 s | 302 / 248 s | 784 / 700 s |
| ss | 461 / 406 s | 43 / 37 s | 276 / 218 s | 847 / 718 s |
| ff | 801 / 581 s | 83 / 52 s | 555 / 471 s | 1445 / 1111 s |
| tt, doubled wires | 378 / 363 s | 35 / 41 s | 292 / 213 s | 712 / 626 s |
| ss, doubled wires | 423 / 378 s | 42 / 34 s | 257 / 194 s | 831 / 694 s |
| ff, doubled wires | 324 / 312 s | 79 / 55 s | 331 / 246 s | 741 / 620 s |

Every figure of the ring sweep and the detector came out as in the sign-off run, except the detector offset at ff (-0.555 ps against -0.561 ps, within its 0.125 ps bisection step). The window closing moved by 0.1 to 2.1 ps and the reload error by at most 0.02 ps, for the reason given in `model_bench-cpu.md`. The votes, the model figures and the ss jitter estimate were unchanged.

At ff the ring sweep and the core still run at 2 ps and 1 ps. The core's 2 ps run stalls at 5.7 ns at the REF driver's kit inverter (`xrefa`), after about 54 CPU s, whether it starts from the supply ramp or from the bias operating point. Every corner stays over the 300 s line for this bench. The ring sweep alone is about 20000 time points at the 5 ps step, which no setting we tried could lengthen.
