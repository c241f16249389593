# Model against transistors after the REF phase step

The loop bench moves every REF edge 20 ps late once the loop is locked and compares the reload error of each following cycle on transistors with the edge-time model at the same codes. The row model_agreement takes the largest difference as a share of the step, and allows 20%.

## What differs

In the cycle of the step both agree within a fraction of a picosecond, because the ring's eighth edge simply comes 20 ps before the moved REF edge. The difference sits in the next cycle. The transistors' eighth edge then comes late, by 2.9 ps at tt, 4.0 ps at ss and 2.1 ps at ff against the cycles before the step (loop bench runs `signoff sim signoff/mdll.toml loop --corner C --at wscale=1.0` of the two-run bench). The model's reload starts every cycle exactly at REF, so its next cycle returns to the locked error at once. The reload on transistors keeps a memory of how early the eighth edge was, and the cycle after a reload at an early edge runs long.

| Run | tt | ss | ff |
|---|---|---|---|
| Whole loop with the logic, sign-off run of 116cde2 | 28.5% | 31.3% | 15.5% |
| Two-run bench, codes held, FORCE over three edges and 1 ns supply ramp | 14.7% | 20.1% (constant supplies) | stalled |
| Two-run bench, bias started at its operating point, code lines from DC sources (1b29d14) | 15.2% | 20.6% | 10.4% |
| Two-run bench, code lines through kit cells (5ef5fc9) | 15.2% | 20.6% | 10.5% |
| Two-run bench with trap at tt and ss (`loop-trap.md`) | 13.1% | 16.8% | 10.45% (backward Euler, as before) |

In the whole loop the logic also moved the fine code by one after the early vote of the step cycle, which adds about 1.8 ps to the next cycle in both the model and the transistors but made the overshoot larger against the model's simpler code response. With the codes held the difference is the reload memory alone.

## Fix

Part of the memory was backward Euler's damping of the ring. With trap in the locked run and its ring runs at tt and ss, the model met the transistors within 16.8% at ss and 12.4% at ss with doubled wires, so the row is met. The reload memory that is left is still not in the model.

## Reload carry

The model now has the reload memory. A reload inside the select window launches the next cycle late by a share of the eighth edge's lead on REF at the detector, `launch = ref - reload_carry * (eighth - ref)`, so a REF edge that comes S late raises the next cycle's error by reload_carry times S, and the one after by its square the other way. A ring that stalled on REF low from an earlier window has come to rest, so such a reload carries nothing.

The share is fitted at each corner by the model bench, not from the loop bench's step that it is judged on. The bench's core run at the lock code (3.2 GHz, REF 400 MHz) runs three decisions, and REF edge 2 after the launch comes 20 ps late. The same code pair runs once more without the step, and the carry is the rise of the error one reload after the moved edge over the fall at the moved edge, both against the run without the step. Against the first decision of the same run instead, the fit read 0.016 at tt, because the first cycle after FORCE ends about 3 ps late (`reload-first-cycle.md`) and the cycles after it drift.

| reload_carry (model bench) | tt | ss | ff |
|---|---|---|---|
| wire scale 1 | 0.090 | 0.159 | 0.060 |
| wire scale 2 | 0.095 | 0.168 | 0.073 |

The moved edge's error fell by 20.08 to 20.30 ps at every corner. The step and the run without it add about 17 ns of core a corner (the model bench's core CPU rose from 65 to 155 s at tt and to 387 s at ff, where the stepped run fell back to backward Euler at 1 ps), which the sign-off run's CPU budget can't spare. So `make model-cases` fits the carry (`MODEL_CARRY=fit`) and records it in the six model case files, and in the sign-off run the model bench keeps its core run of before and reads the carry from them, as the loop bench does. The loop bench takes the share from the model case file of its corner (`tests/cases/model_ss.json` at ss) and fails when that file is missing or was fitted to other netlists. With it the row reads 1.48% at ss and 1.61% at ss with doubled wires, where the same transistor runs against the model without the carry give 15.62% and 18.37%. At ss the transistors read -19.77, 3.65 and -0.19 ps over the three cycles from the step, and the model -19.48, 3.70 and 0.02 ps.

The carry also moves the relocks near a rail. At a balance half a code inside the low rail the error at fine 1 rings after each code step (1.49, 1.16, 1.21 and 1.20 ps at ss, band 2, against a vote threshold of 1.19 ps), so the second reload after the step votes early. The 0/1 dither then never gives the logic the rail votes that end it in a hop, and the model bench's relock_rail reads 150 cycles (no LOCK within the run) at ss and at ff with doubled wires, against 59 and 55 without the carry. The relock through restore from the same codes still ends, in LOCK after 468 cycles at ss.

## Whole loop with the carry

`make loop-whole CORNER=ss` of e7450b3 (backward Euler, as that bench runs, band 0, started at fine 97) locked at cycle 21 with a spur of -46.9 dBc, and after the 20 ps step read -20.18, +4.22, +1.37, +0.30 and +2.14 ps against the model's -19.61, +3.52, +1.53, +0.16 and +0.38 ps, with the carry of `tests/cases/model_ss.json`: 8.78%, where the same bench gave 30% without the carry. With doubled wires (`signoff sim signoff/mdll.toml loop_whole --corner ss --at wscale=2.0`) it locked at cycle 23 and read 4.17%. The largest difference is in the fourth cycle after the step (2.14 against 0.38 ps). Each run took about 1270 CPU s beside a `.ci/run`.

