# Model: a select window that opens while REF is low

In the model bench's vote case with the ring 20% fast at REF 400 MHz, the transistor core votes EARLY with no MISS and no PASSED. The sign-off run of 2b9e955 (`signoff sim signoff/mdll.toml model` at tt, ss and ff, with single and doubled wires) gave `fast_early = 1`, `fast_miss = 0` and `fast_passed = 0` at all six points. For that ring the eighth edge comes about 416 ps before REF, and the window opens 49 to 79 ps before the eighth edge (window_open_ps of the six runs, at 3.2 GHz), so SEL rises in REF's low half. Stage 1 then follows REF, which is still low, and the ring stops. sel_gen gets no more tap edges, so SEL stays high until REF rises inside the window and reloads the ring (see the note on the bbpd's PASSED flag). The edge-time model instead let that window close on its own. It counted MISS and PASSED and kept the ring on its own phase.

## Fix in the model

At each REF edge, `EdgeLoop.edge()` now also finds the first window that opens at or after the REF edge minus half the last REF period. If that window comes before the first window still open at the edge, the ring has stalled there. The REF edge then reloads it with no MISS and no PASSED, and the error and EARLY come from that window's eighth edge against REF, by the same rule as a normal reload. Later windows never come, because the ring has stopped. For the tt vote case this gives a reload error of -416 ps and EARLY.

Windows that open while REF is high are modelled as before. A slow ring whose window opens in REF's high half restarts at SEL's rise, and PASSED is now raised only by a window that opens while REF is high and closes in its low half, which takes a ring close to twice fast.

A ring slow by more than half a REF period reads MISS at the first edge, and its window then opens in the next low half. The following edge reloads it and votes EARLY, which points the wrong way. The logic drops that vote, because it is the one in flight when FORCE is pulsed after the MISS. We traced the codes of the logic bench case "ring 70% slow never locks on MISS" (band 11, fine 90, REF 595 MHz, `tests/cases/model_tt.json`) with the relock job of the model runs. The dropped decision changes from PASSED to EARLY, the fine code still steps down by 4 codes every 4 cycles, and the loop does not lock within 200 cycles, as before. No transistor run covers this case yet (the long vote runs, `make votes-long`, have not been run).

The model still takes a window that opens in REF's high half before the decided edge as if stage 1 stayed on FB. That takes a ring more than twice fast.

## First vote of the model bench's cases

The model's first decision after a launch at the model bench's codes (band and fine from `code_for`, REF 400 MHz), on the parameter files of the same sign-off run. The transistor column is from that run.

| Point | Fast ring, model before | Fast ring, model now | Fast ring, transistors | Slow ring, model before and now | Slow ring, transistors |
|---|---|---|---|---|---|
| tt | MISS, PASSED | EARLY, -415.7 ps | EARLY | MISS | MISS |
| ss | MISS, PASSED | EARLY, -143.5 ps | EARLY | MISS | MISS |
| ff | MISS, PASSED | EARLY, -415.8 ps | EARLY | MISS | MISS |
| tt, doubled wires | MISS, PASSED | EARLY, -415.8 ps | EARLY | MISS | MISS |
| ss, doubled wires | EARLY, -55.2 ps | EARLY, -55.2 ps | EARLY | MISS | MISS |
| ff, doubled wires | MISS, PASSED | EARLY, -415.8 ps | EARLY | MISS | MISS |

At ss the fastest code (band 0, fine 0) is slower than the target, so the ring is less fast there, and with doubled wires REF already lands inside the window.

## Figures with the logic

Every figure below is from the logic (mdll_ctrl under Icarus) closed around the edge-time model, with parameters fitted to the transistor runs. Each came from `python3 -m mdll.model_runs PARAMS --folder build/s1/<before or after>/<point>`. The before runs used a copy of the tree at c366692, and the after runs used the tree with this change. Relock and bandwidth did not move, since relock and tracking see no flags.

| Parameter file | Cold lock before (µs) | Cold lock now (µs) | Worst REF (MHz) | Relock (cycles) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| sign-off tt | 0.564 | 0.582 | 336.9 | 40 | 21.51 |
| sign-off ss | 0.677 | 0.690 | 300.0 | 41 | 21.03 |
| sign-off ff | 0.637 | 0.670 | 300.0 | 40 | 21.66 |
| sign-off tt, doubled wires | 0.620 | 0.633 | 300.0 | 40 | 21.35 |
| sign-off ss, doubled wires | 0.654 | 0.667 | 324.1 | 41 | 21.58 |
| sign-off ff, doubled wires | 0.600 | 0.627 | 300.0 | 40 | 21.44 |
| `tests/cases/model_tt.json` | 0.554 | 0.566 | 351.9 | 40 | 21.48 |
| `tests/cases/model_tt_w2.json` | 0.643 | 0.663 | 300.0 | 40 | 21.36 |

Every point meets 2 µs of cold lock, 50 cycles of relock and 40 MHz of bandwidth. Each cold-lock sweep covers 35 REF points, and the worst point is the same before and after. The logic bench (`python3 -m mdll.logic_bench`, and with `--params tests/cases/model_tt_w2.json`) passes all 35 cases both before and after.

Cold lock takes 2% to 5% longer. A trace of the worst tt point (336.9 MHz, sign-off tt parameters) shows the cause. Before the change, the band trials of the fast bands 8, 10 and 11 read PASSED and relaunched the ring every four cycles. Each trial now reads EARLY on every cycle and ends 20 REF cycles after the band change instead of 18. In the fine loop the code rises from 21 by one code a cycle instead of taking two 4-code flagged steps first. Lock came at 196 cycles against 190 before.

The transistor model bench was not rerun, because the change is in the model alone.
