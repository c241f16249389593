# Relock near a rail

## Case

A part locks at some code, goes into self-refresh, and its balance moves while the ring is off. The relock row asks for LOCK within 50 REF cycles from held codes 8 steps off, and this holds from mid-band codes (42 cycles at tt and ff, 43 at ss, with a wrong first vote). From held codes within 8 of a rail the new balance can lie at or past the rail, so the relock includes a hop. There the model with the logic takes up to 56 cycles at ss, 61 at tt and 70 at ff (288 relocks a corner: held codes 0 to 8 and 119 to 127, 8 codes off either way, four fraction phases, with and without a wrong first vote).

## Cause

A relock with a hop has a floor. At ss from held code 8 with the balance at 0, the exit takes 10 cycles of bias settle, the walk to the rail 8, the rail votes about 7 (a balance just inside the rail dithers onto it half the time), the hop and its dropped vote 2, and the lock window 16 after the first counted reversal. That is about 50 before the hop's landing error is walked off.

The landing is the part that moves. The hop moves the fine code by one band carry, and the carries of the bands that hold 2.4 to 3.2 GHz are 53 to 64 codes at tt, 79 to 95 at ss and 35 to 38 at ff (the fine bank's MOS capacitors hold their span over corners while the band capacitors follow R and C). A fixed step of 85 codes lands up to 31.5, 10.1 and 50.0 codes from the target. The logic measures the carry at every hop, from the code of the first vote reversal in the new band, and moves later hops by it. Before the first hop no measurement is possible at most REF frequencies: the logic has only REF to compare with, and a carry shows only where REF's balance lies inside two bands, which at ss is about a fifth of the range.

## Attempts

| Attempt | Change | Rail relock, tt / ss / ff (cycles) |
|---|---|---|
| 1 | rail counted on half of the last 8 decisions, hop by 85 codes, 1 LSB walk after it | 81 / 61 / 108 |
| 2 | the vote in flight at a hop is dropped (it judges the band that was left), the first hop walks at 4 LSB until the first reversal and MISS no longer ends that walk, a reversal on the second vote after a load does not start tracking | 61 / 56 / 70 |
| 3 | the first hop walks at 2 LSB instead of 4 | 65 / 56 / 80 |

Attempt 2 is the design. Attempt 2 also took the relock from mid-band codes with a wrong first vote from 47 to 48 cycles down to 42 to 43. With the carry of the junction set into the logic at reset, as if measured, the bottom-rail cases at ss took at most 50 cycles, which is the floor above.

Every figure is from the model with the logic (`python3 -m mdll.model_runs` on the parameter files that `signoff sim signoff/mdll.toml model --corner C --at wscale=W` wrote for the netlists of this change, nominal wires; the doubled-wire figures match within a cycle at ss). The rows relock_rail and hop_landing stay in `signoff/pending` until a carry can be known before the first hop, either from band carries that follow the fine bank over corners (a band bank of the fine bank's kind of capacitor) or from a measurement at cold start where REF allows it.
