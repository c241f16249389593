# Relock near a rail

## Case

A part locks, its lock point drifts in lock towards a rail, it goes into self-refresh, and its balance moves again while the ring is off. The relock row asks for LOCK within 50 REF cycles from held codes 8 steps off, and this holds from mid-band codes (42 cycles at tt and ff, 43 at ss, with a wrong first vote). From lock points within 8 codes of a rail the new balance can lie at or past the rail, so the relock includes a hop. The model bench runs this case at every corner and wire scale: a cold lock near either end of the band's landing range, a self-refresh that moves the lock point to 1.5 to 8.5 or 118.5 to 125.5, and a second self-refresh that moves the balance 8 codes either way at four fraction phases, with and without a wrong first vote (512 relocks a configuration). The relocks without a hop take at most 44 cycles. Those with a hop take up to 55 cycles at tt, 59 at ss and 53 at ff with nominal wires, and 52, 59 and 55 with doubled wires.

## Cause

A relock with a hop has a floor. At tt from the lock point 8.5 with the balance moved to 0.25, the exit takes 12 cycles before the first vote (the sr_req synchroniser, the bias settle and the launch), the wrong first vote 2, the walk to the rail 8, the rail votes 6 (a balance just inside the rail dithers onto it half the time), the hop, its dropped vote and the walk to a balance 4.5 codes away 7, and the lock window 16 after the first counted reversal: 55 cycles. With the carry exactly right the walk after the hop shrinks by about 4 cycles, so the floor under these rules is close to 50.

The landing is the part that the logic can change. The carries of the bands that hold 2.4 to 3.2 GHz are 53 to 64 codes at tt, 79 to 95 at ss and 35 to 38 at ff (the fine bank's MOS capacitors hold their span over corners while the band capacitors follow R and C), so one fixed hop of 85 codes lands up to 31.5, 10.1 and 50.0 codes off. The logic now measures carries itself:
- After band search, at the fine loop's first counted reversal, it moves into the neighbouring band by the carry it has (above for a balance in the upper half of the band, below otherwise), walks to the balance there and back, and keeps the distance as the carry of that direction. A balance that lies in only one band rails the walk, and no carry is kept.
- Every hop measures the carry it crossed, from the code of the first vote reversal in the new band.
- A hop takes the carry measured in its own direction. A direction not measured yet takes the other direction's carry if that is below 75 codes. At ss the carries into bit 0 and into bit 1 of the band code differ by up to 16 codes (79 and 95 at bands 1 to 2 and 2 to 3), so there a direction not measured yet takes 85, which lies between them. With no carry at all the hop lands by 85 and walks at 4 LSB a decision to its first reversal.

With these rules every hop of the 512 relocks lands within 3.9 codes of its target at tt, 8.1 at ss and 5.4 at ff (row hop_landing, limit 10).

## Attempts

| Attempt | Change | Relock with a hop, tt / ss / ff (cycles) |
|---|---|---|
| 1 | rail counted on half of the last 8 decisions, hop by 85 codes, 1 LSB walk after it | 81 / 61 / 108 |
| 2 | the vote in flight at a hop is dropped (it judges the band that was left), a first hop with no carry walks at 4 LSB until the first reversal and a MISS no longer ends that walk, a reversal on the second vote after a load does not start tracking | 61 / 56 / 70 |
| 3 | as 2 with a walk at 2 LSB | 65 / 56 / 80 |
| 4 | as 2 with the carries measured after band search and at every hop, one for each direction | 55 / 59 / 53 |
| 5 | as 4, and the walk after a guessed landing steps back 8 codes at its first reversal instead of 4 | 56 / 64 / 53 |
| 6 | as 4 with no coarse walk after a guessed landing, since a guess now remains only where the carries are large and the guess is within about 10 codes | 55 / 59 / 53 |

Attempts 1 to 3 relocked from a reset with restore, where the logic has measured nothing. Attempt 4 is the design, and its figures come from the relock after a cold lock and two self-refreshes described above, which holds the carries that the part has measured (sign-off run in `.ci/run` of 6c106a9). Attempts 5 and 6 ran on the same parameter files with the logic changed in a copy, and neither helped at ss. In the worst case at ss (lock point 118.5 after a cold lock at code 18, balance moved to 126.0, wrong first vote) the exit takes 13 cycles, the wrong vote and the walk to the rail 10, the rail votes 7, and the hop lands 8.5 codes short, because the carry above is 94 codes while the one measured below was 79, so the direction above keeps 85. Twelve cycles pass from the hop to the first counted reversal and 16 more to LOCK. Attempt 2 also took the relock from mid-band codes with a wrong first vote from 47 to 48 cycles down to 42 to 43.

Every figure is from the model with the logic (`python3 -m mdll.model_runs` on the parameter files that `signoff sim signoff/mdll.toml model --corner C --at wscale=W` wrote for the netlists of this change). The row relock_rail (held at ss, where the carries are largest) stays in `signoff/pending`. Meeting it needs a shorter path through the exit, for example a rail rule that hops on the first reversal at a rail when the walk arrived there at 1 LSB, which the plan does not have yet.

## With the reload carry

The model gained the reload carry (`loop-model-agreement.md`), and with it the relock near the low rail can stall. At ss, band 2, with the balance half a code inside the rail, the error at fine 1 rings after each code step (1.49, 1.16, 1.21 and 1.20 ps against a vote threshold of 1.19 ps), so the second reload after a step votes early. The walk then dithers between fine 0 and 1, the rail counts on too few of the last 8 decisions, and no hop comes. In the model bench's relocks after a cold lock this reads 150 cycles, the length of the run, with no LOCK, at ss with nominal wires and at ff with doubled wires (58 at ss with doubled wires, 54 at tt, 60 at tt with doubled wires). The relock through restore from held codes near the rail still ends within 468 cycles at ss, inside the 761 that the watchdog allows (row rail_quarter_hung), because the watchdog starts band search again. Figures are from `signoff sim signoff/mdll.toml model --corner ss --at wscale=1.0` with the carry read from `tests/cases/model_ss.json`, and from `python3 -m mdll.model_runs` on the six case files.

So relock_rail now misses by more than before. The best figure, 59 cycles at ss, is that of the model without the carry, and the model with the carry is the closer one to the transistors. The fix belongs to the rail rule: a dither between the rail code and the one next to it has to count as a rail, or the ringing vote has to be ignored for a cycle after a code step. Neither has been tried yet.
