# duty_det: 3-sigma offset on one input device (review R2)

Review finding R2 asks whether a large comparator offset survives the duty loop. We ran the dcc bench at tt with an extra delvtrand of 3 sigma (15.9 mV for the 8-fin device) on N12, the VIP input device of every seed's duty_det, on top of each seed's own mismatch. In the ASAP7 BSIM-CMG models a positive delvtrand strengthens the device, as a lower threshold would.

The shift moved every seed's trip by about -16 mV with CHOP low and +16 mV with CHOP high, so the two trip codes moved apart by two to three codes each way (seed 1 from 15 and 19 to 13 and 22) and their mean stayed where it was.

| Run | Largest trip | Chosen codes, seeds 1 to 8 | Duty min | Duty max |
|---|---|---|---|---|
| seeds only | 11.5 mV | 17 17 19 14 14 16 17 10 | 49.58% | 50.56% |
| seeds and 3 sigma on N12 | 29.4 mV | 18 17 19 14 13 16 17 10 | 49.58% | 50.56% |

Two seeds ended one code away, which is the rounding of the mean of the two trip codes. The largest trip is still well inside the ±48 mV that the bench searches.

Shown by `DCC_CASE=r2 signoff sim signoff/mdll.toml dcc --corner tt --at wscale=1.0` against the same command without `DCC_CASE` (transistors, eight seeds, ring at band 8 and 3.124 GHz). This case is not part of CI.
