# Relaunch after a missed reload

When REF lands outside the select window, the selector does not reload the ring, and the next decision follows a phase that drifts with the frequency error (see the note on votes after a missed reload). The controller used to drop only the one vote after a MISS or PASSED. With the edge-time model corrected to relaunch a slow ring at SEL's rise, the logic bench (`python3 -m mdll.logic_bench`, logic with the model at `tests/cases/model_tt.json`) still failed 3 of 35 cases: REF above range and REF below range never reached CAL_FAIL, and after a 6% REF step in lock, LOCK stayed high and LOL never set. The cold-lock sweep (`python3 -m mdll.model_runs tests/cases/model_tt.json`) found no lock within 3 µs at 339.0, 339.8 and 357.4 MHz.

## Fix

After every counted MISS or PASSED, in band search and in the fine loop, the controller now pulses FORCE for one REF cycle. FORCE rises and falls while REF is low, so the next REF edge launches the ring again, and the vote still in flight (decided on the drifting phase) is dropped. Every counted vote therefore starts from a REF launch and reads the sign of the frequency error again. A flagged vote costs four REF cycles instead of one.

Two changes keep acquisition from slowing down by that factor:

| Change | Why it is safe |
|---|---|
| Outside lock, a vote that comes with MISS or PASSED moves the fine code by 4 codes and clears the fraction | a flag means the eighth edge is more than the window's lead from REF (18 codes or more in every band at tt, with single or doubled wires), so 4 codes never pass the target |
| A band trial lasts 16 REF cycles from its first vote, with each relaunch counted as the three cycles it takes | far off, a trial decides on four relaunched votes that all agree, and close to the target every cycle is still a vote |

In lock the step stays at the tracking gain, so a REF move beyond the ring's reach gives 32 equal counted votes and loss of lock, as before. With the 4-code step also in lock, the loop followed the 6% step through a rail hop, the hop's mask cleared the run of equal votes, and LOCK stayed high through 100 cycles of MISS votes.

We also tried dropping every vote that follows a flag, without FORCE. It locked at every frequency but kept the three bench failures, because the counted votes then come only when the drifting window happens to catch REF.

## Runs

Every figure below comes from the logic (mdll_ctrl under Icarus) closed around the edge-time model.

| Logic | Cold lock, worst of 35 points | Logic bench failures | Cold lock and failures, `model_tt_w2.json` |
|---|---|---|---|
| drop one vote after a flag (before) | no lock at 3 points within 3 µs | 3 | not run |
| drop every vote after a flag | 0.57 µs | 3 (both CAL_FAIL within 320 cycles, loss of lock) | not run |
| relaunch, 1 code per vote, trial of 16 votes | 0.69 µs | 1 (REF below range, CAL_FAIL after more than 338 cycles) | not run |
| relaunch, 4-code flagged steps also in lock | 0.69 µs | 1 (loss of lock) | not run |
| relaunch as built | 0.55 µs (351.9 MHz) | 0 | 0.64 µs, 0 |

With the logic as built, relock from +8 and -8 codes takes at most 40 cycles and the tracking bandwidth is 21.5 MHz (21.4 MHz with doubled wires), as before, because relock and tracking see no flags. In the logic bench, CAL_FAIL comes 164 cycles after reset release with REF above range (733 MHz) and 248 cycles after it with REF below range (169 MHz), which the bench now checks against the bound of 320 cycles given in the register map. LOL sets 118 cycles after the 6% REF step. The closed-loop testbench (`bash tests/rtl/run.sh`) passes all 71 cases, including two new ones that check the 4-code step and the one-cycle relaunch after MISS and after PASSED, and its cold cases now check that every FORCE pulse outside a band change follows a flag. The transistor benches were not rerun.
