# Long vote sequences of a ring far from REF

`make votes-long` runs the transistor core at ss for 40 decisions at fixed codes (fine 64), at REF 300 and 400 MHz and bands 8, 16 and 20, with no logic, so FORCE is released once and never pulsed again. `make votes-compare` runs the edge-time model at the same codes with the ss parameters of a model bench run and compares the flags decision by decision.

The run below is `signoff sim signoff/mdll.toml model_votes --corner ss` of commit c366692, whose circuits are those of the later commits here, which took 5486 CPU s. The model is that of commit fa0709d with the ss parameters of the model bench in a `signoff run --release` of commit 97cb78e. In the sequences, M is MISS, E is EARLY and l a late vote with the ring reloaded. No run raised PASSED.

| REF, band | 8 ring periods against REF (model, ps) | Transistors | Model | Decisions alike |
|---|---|---|---|---|
| 300 MHz, 8 | 3768 / 3333 | `MMMMMMMMMMMEMMMMMMMMMMMEMMMMMMMMMMMEMMMM` | `MMMMMEMMMMMEMMMMMEMMMMMEMMMMMEMMMMMEMMMM` | 37 of 40 |
| 300 MHz, 16 | 5144 / 3333 | `MEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEME` | the same | 40 of 40 |
| 300 MHz, 20 | 5859 / 3333 | `MEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEME` | the same | 40 of 40 |
| 400 MHz, 8 | 3768 / 2500 | `MEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEMEME` | `MMEMMEMMEMMEMMEMMEMMEMMEMMEMMEMMEMMEMMEM` | 19 of 40 |
| 400 MHz, 16 | 5144 / 2500 | `MlMEMlMEMlMEMlMEMlMEMlMEMlMEMlMEMlMEMlME` | `MMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMMM` | 20 of 40 |
| 400 MHz, 20 | 5859 / 2500 | `MMMMMMEMMMMMMEMMMMMMEMMMMMMEMMMMMMEMMMMM` | `MMMMEMMMMEMMMMEMMMMEMMMMEMMMMEMMMMEMMMME` | 29 of 40 |

A ring slow by more than half a REF period alternates MISS and EARLY in the transistors too, as the model of `model-window-stall.md` predicted: after the MISS its window opens in REF's next low half, the ring stalls there, and the next REF edge reloads it with an early vote. Every sequence starts with MISS in both, and MISS comes at least every second decision, so no sequence could hold LOCK, which needs 16 decisions with no MISS.

In the loop the logic pulses FORCE after every counted MISS and drops the vote in flight, so only the first decision after each launch reaches the fine loop, and that one agrees in all six cases. The model reproduces the whole free-running sequence only at 300 MHz with bands 16 and 20. Where the ring is slow by less than half a REF period, or more than twice, its drift from one missed window to the next differs from the transistors', and we have not found why. The row `model_votes_long` stays in `signoff/pending` for that.
