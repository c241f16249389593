# The locked reload

The reload bench used to judge only the first reload after FORCE, where the ring's first period from rest leaves FB 2 to 11 ps after REF. In lock FB sits at the detector's balance instead, so the core deck now runs five REF cycles and also measures the fifth reload at the balance code. Both are taken in one transient per frequency.

## How the balance code is reached

Before the core runs, the bench knows the static error at which the detector balances. It is the sampler's own skew from the skew search plus the REF path minus the FB path of the toggled ring run at the 3.2 GHz code (`balance_target_ps`). It also knows the error step of one fine code, which is 8 times the fitted period step of a fine code (`code_step_ps`, 1.78 to 1.82 ps).

The core deck stops a ring period after the third reload, takes FB minus REF there with two meas crossings, and moves the fine code by as many whole steps as bring that error to the target. The fine lines are ideal sources in this deck, so `alter` steps them. The run then resumes. The fourth reload follows a cycle whose first period still ran at the old code and is not judged. The fifth follows a whole cycle at the new code. The bench reads the error and the code from the log, takes the same error again from the waveforms, works the code out again, and reads the fine lines at the end of the run. Any disagreement fails the bench, because a failed meas in ngspice keeps its old value.

The code is taken at the third reload and not at the second, because a reload does not clear all of FB's error. The first period after a reload shortens by 0.10 to 0.25 of the error FB had at that reload (0.14 at tt and 0.21 at ss, 3.2 GHz, from the first three reloads at one code). The late first reload therefore still pulls the second one 1 to 3 ps early at ss. In a first set of the same bench runs, with the code taken at the second reload and four cycles, the fourth reload was left up to 2.5 ps from the balance (ss, doubled wires, 2.4 GHz, 1.4 codes). Taken at the third, every residual is within one code step. The extra REF cycle costs 5.8 ns of simulated time per corner.

## Figures

The residual is FB minus REF at the fifth reload less the static error recomputed from that reload's own paths. It has two sources. The first is rounding to a whole code. The second is that the core's paths at the fifth reload put the balance 0.1 to 0.5 ps later than the ring run's paths do. One code also moved the locked error by only 0.8 to 1.2 ps at ss (1.7 ps at ff), where 1.8 ps was assumed.

| Run | 3.2 GHz code, first → locked | FB minus REF at reloads 1, 3 and 5 | residual | 2.4 GHz code | FB minus REF at reloads 1, 3 and 5 | residual |
|---|---|---|---|---|---|---|
| tt | band 7 fine 64 → 64 | 4.74, 0.17, 0.08 ps | -0.54 ps | band 15 fine 37 → 37 | 6.18, 0.48, 0.39 ps | 0.07 ps |
| ss | band 0 fine 81 → 82 | 5.65, -0.71, 0.49 ps | -1.18 ps | band 5 fine 94 → 94 | 10.56, 1.86, 1.32 ps | -0.03 ps |
| ff | band 20 fine 51 → 51 | 4.01, -0.24, -0.29 ps | -0.29 ps | band 31 fine 83 → 84 | 2.82, -2.06, -0.35 ps | -0.02 ps |
| ss, doubled wires | band 0 fine 36 → 37 | 6.66, -0.47, 0.69 ps | -1.69 ps | band 5 fine 57 → 58 | 10.00, 0.93, 1.72 ps | -0.30 ps |
| ff, doubled wires | band 19 fine 70 → 70 | 3.88, 0.10, 0.05 ps | -0.36 ps | band 31 fine 70 → 71 | 2.21, -2.62, -0.91 ps | -1.01 ps |

At the fifth reload the select window has more room than at the first, and the swing matches better, because FB no longer comes late. The four sides at 3.2 GHz are listed below, where the limit is 39 ps (T/8).

| Run, fifth reload at 3.2 GHz | SEL rise after FB's previous crossing | SEL rise before the earlier crossing | SEL fall after the later crossing | SEL fall before FB's next crossing |
|---|---|---|---|---|
| tt | 84.4 ps | 71.6 ps | 83.9 ps | 72.8 ps |
| ss | 97.3 ps | 58.5 ps | 95.4 ps | 61.3 ps |
| ff | 77.5 ps | 78.5 ps | 77.5 ps | 79.2 ps |
| ss, doubled wires | 107.5 ps | 48.1 ps | 103.4 ps | 52.1 ps |
| ff, doubled wires | 82.6 ps | 73.4 ps | 82.0 ps | 74.6 ps |

At 2.4 GHz the tightest side at the fifth reload was 82.4 ps (ss, doubled wires, rise before the edge), against a limit of 52 ps. The row figures, first and fifth reload together, are in `reload-bench.md`.

All runs are `signoff sim signoff/mdll.toml reload --corner tt` (and `ss`, `ff`, and `ss` and `ff` with `--at wscale=2.0`), schematics on transistors.
