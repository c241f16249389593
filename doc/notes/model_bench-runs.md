# Model bench: how the transistor runs are cut

The model bench measures the blocks that the edge-time model needs through the corner's netlists, writes the parameter file and runs the model. Its decks are `benches/model_ring.sp`, `benches/model_detector.sp` and `benches/model_core.sp`, and the bench writes only a small include of codes and times next to each run.

## Ring sweep

Each band is one trap run of the ring with its bias, REF buffer, taps and output path, as in the core. The ring starts at fine code 0, and after two crossings of FB the fine lines switch to 127. The period at fine 0 is taken over the last three crossings before the switch, and the period at fine 127 over three crossings once three more have gone by. The run length follows the periods of the band before, so a band costs about 5.5 ring periods plus the operating point.

We tried eight rings in one deck to save start-ups. The rings run at different frequencies, so every ring is solved at the time points of all of them, and the deck stalled with "Timestep too small" at 0.54 ns (a hand run at tt). One ring a run is kept.

Right after start-up the period still creeps up by about 0.1 ps a period, so the absolute frequencies read some 0.1% high against a long run. Both fine ends are read the same way, so the overlap and the carry ratios move much less.

At ff the run of band 0 stopped with "Timestep too small" at the bias_dac's EN inverter 46 ps into the run, at the 5 ps step. Such a run is repeated at 2 ps. A 10 ps step fails the same way at tt, so 5 ps is the longest step in use.

## Fine DNL

The fine DNL comes from eight runs at the band that holds 3.2 GHz, at fine 0 and at each fine bit alone, all switched in from fine 0 at the same moment. A run that starts at fine 4 failed its operating point at ss (band 1), while fine 0 converged at every band, so every run finds its operating point at fine 0. The runs share their start-up and step, so the bit weights come out to a few hundredths of a picosecond, and the DNL of every code follows from the weights.

## Detector offset

The bbpd is driven by its own cml2cmos converters, whose inputs come from ref_buffers fed by kit inverters. A bisection of eight runs on the source skew finds where EARLY turns on, and the figure is D minus CK at the bbpd pins. At ss the decision came after the end of a 0.85 ns run and the search walked to -8 ps, so the run is now 1.05 ns long and the bench refuses a run that ends less than 150 ps after the CK edge. At ff the kit inverter that drives CK stopped with "Timestep too small" at the 2 ps step, so a search that stalls is repeated, whole, at 1 ps.

## Core runs

The core (bias, REF buffer, ring with its taps, div8, sel_gen, bbpd and output path) has no operating point, because the dynamic latches of div8 and sel_gen leave it singular. Trap and backward Euler at 4 and 5 ps both stopped at the REF driver during start-up, so the deck uses the loop deck's supply ramp and backward Euler at 2 ps, which costs about 8 CPU s per simulated ns at tt. Starting the bias from its own operating point with `.ic` did not help, because TAIL fell to 0.14 V in the first nanosecond and recovered as slowly as from the ramp.

The bias_dac needed 5 ns to settle at tt and about 8 ns at ss (TAIL within 3 mV of its final 562 mV). After the bias and ring changes of the afternoon, TAIL was still moving at 8 ns at ss, so the first launch now comes at 10.5 ns, and the bench checks that TAIL has stopped moving by then. At ff the REF driver stopped with "Timestep too small" at 5.6 ns at the 2 ps step, so a core run that stalls is repeated at 1 ps.

One run holds three launches from FORCE: at the code for 3.2 GHz, then 20% fast and 20% slow. The first decision gives the select window against the eighth FB crossing and the static reload error. The static reload error is the detector offset minus the path skew, which is the D minus CK skew at the bbpd pins less the FB minus REF skew at the mux in the same decision.

## CPU

Each column is one `signoff sim signoff/mdll.toml model --corner C` on the tree of that time (ss and ff with `--at wscale=1`), on transistors.

| Part | tt (14:53 run) | ss (15:48 run) | ff (15:26 run) |
|---|---|---|---|
| ring sweep and fine DNL | 209 s | 418 s | 789 s |
| detector offset | 35 s | 45 s | 86 s |
| core run | 206 s | 299 s | stopped at the REF driver, before the 1 ps retry existed |
| model runs and noise budget | 77 s | 72 s | not reached |
| whole bench | 527 s | 834 s | 947 s |

At ff part of the sweep time goes to runs repeated at 2 ps after a stall at 5 ps. Every corner is over the 300 s line for this bench.
