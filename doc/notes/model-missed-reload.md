# Votes after a missed reload

When REF lands outside the select window (MISS, and PASSED as well if the window was open while REF was low), the selector does not reload the ring. The next cycle is then launched by the selector or by the ring itself instead of by REF, so its window moves through the REF cycle at every edge. The flags that follow depend only on where the window happens to land: MISS alone while it sits in REF's high half, MISS and PASSED while it sits in the low half. Only the first decision after a launch or a reload says whether the ring is fast or slow.

The logic drops the vote after a MISS or PASSED, but a dropped vote clears the drop even when it is itself a MISS. In a band trial that is far off, every second vote is then counted on a drifting phase, and the early and late counts come out close to even. With the model bench's parameters at tt (`tests/cases/model_tt.json`), the cold-lock sweep of `python3 -m mdll.model_runs tests/cases/model_tt.json` found no lock at 366.9 MHz within 3 µs, so the model's cold-lock figure is that run length. The other 34 REF frequencies locked within 0.57 µs. With wire loads doubled (`tests/cases/model_tt_w2.json`) the band trial five bands fast fails in the logic bench as well.

Three more cases of the logic bench (`signoff sim signoff/mdll.toml logic`) fail for the same reason:

| Case | What the model shows |
|---|---|
| REF above range, REF below range | the fine code at band 0 or 31 gets too few counted votes in the right direction, and CAL_FAIL does not come within 2 µs |
| loss of lock and restart | after REF moves 6% in lock, every decision is MISS or MISS and PASSED, LOCK stays high and LOL never sets, because loss of lock counts only 32 equal counted votes |

The model first let the ring keep its own phase at every MISS. It now follows the selector. A slow ring whose window opens while REF is still high restarts at SEL's rise, because stage 1 switches to REF there. A window spent in REF's low half (a fast ring that reads PASSED, or a ring slow by more than half a REF period) was taken to leave stage 1 on FB, so that the ring kept its own phase. The transistor core later showed that such a ring stalls on REF instead and the next REF edge reloads it, and the model now does the same (`model-window-stall.md`). The drift per cycle of a slow ring is then smaller by the window's lead, but the flags still follow a drifting phase. With this model and the logic as it was, the cold-lock sweep found no lock within 3 µs at 339.0, 339.8 and 357.4 MHz, and the same three logic bench cases failed.

We tried two changes in scratch copies of the logic:

| Change | Cold-lock sweep, `model_tt.json` | Logic bench failures, `model_tt.json` | Logic bench failures, `model_tt_w2.json` |
|---|---|---|---|
| none (logic as it was) | 366.9 MHz never locks | 3 | 4 |
| drop every vote that follows a MISS or PASSED | all lock, worst 0.57 µs | 2 (REF below range, loss of lock) | not run |
| pulse FORCE for one cycle after a MISS or PASSED in band search and the fine loop, no vote dropped | all lock, worst 0.69 µs | 1 (REF below range) | 1 (REF below range) |

The FORCE pulse makes every counted vote start from a REF edge, so each vote reads the sign of the frequency error again, at the cost of three cycles per vote while the window is missed. With it, REF below range still takes longer than 2 µs to reach CAL_FAIL, because the fine code crosses about 106 codes at one vote every three cycles. These two trials ran on the first model. The logic now relaunches the ring after every counted flag (see the note on the relaunch), and every case of the bench passes.

An earlier run of the model bench at tt with doubled wires measured the window at only 8.1 ps before the eighth edge, and relock from +8 codes then took 72 to 77 cycles, because every vote came from a missed reload. The run that made `model_tt_w2.json` measured 52 ps, and relock is back to 40 cycles.
