# Replica tail bias

## Case

At slow_passives_low (ss models, 105 °C, 0.665 V, R and C at -20%) the ring kept oscillating with a small, nearly sinusoidal swing, and no CKOUT toggled in the dcc bench (`ring-passives-low.md`). The old bias_dac set a tail current that hardly followed R: its error amplifier sat at its output floor at every corner, so the current was set by the transistors. Every CML stage swings I·R, so with low R the swing and the stage gain fell together.

## Cause

The tail current of a resistor-loaded stage must follow 1/R for the swing to stay put, and the old reference branch had no headroom to do that. With 16-fin tails the current that the slow corners need at low R (about 300 to 360 µA a main tail) also needs TAIL at 0.58 to 0.65 V, within a few tens of mV of VDD, which no amplifier output reaches with margin.

## Fix

bias_dac now holds the swing and not the current:
- A half-stage replica (twice the load, half of the input device, select switch, main tail, latch device and latch tail, each in its steered state) sits on TAIL through a 0 V probe source. Its low level is a stage's static low level.
- An nMOS-pair amplifier (40-fin pair and pMOS mirror, about 5 mV of offset sigma) compares that level with a tap of a 35 kΩ resistor string and drives TAIL through a common-source pMOS with a 5 µA nMOS sink. A resistor between the mirror's two drains holds the first stage's gain near 3, so that TAIL's 400 fF capacitor is the dominant pole.
- The string sets the static swing to VDD × (0.4168 + code/221), 0.453 VDD at the default code 8. The 4-bit code trims it by 1% a step through a pMOS tap selector, which only drives a gate.
- The amplifier's own bias comes from a resistor and a diode, apart from TAIL. At TAIL = 0 the replica output sits at VDD, so the amplifier pulls TAIL up and no state holds at zero current.
- The ring's main tails grew from 16 to 32 fins and the latch tails from 6 to 12, so the regulated current flows with TAIL at or below about 0.49 V at the worst crossing. CCOM grew from 100 to 150 fF with the current, dcc_trim's tail from 12 to 24 fins, and the REF replicas' shunts went from 3.3 to 2.7 kΩ, since the ring now settles to a smaller share of its static swing than the replicas do.

The swing reference tracks VDD, so the static swing is 5% lower at 0.665 V than at 0.7 V.

## Attempts on the reference swing

Hand runs of the ring at band 16, fine 64 with the bias and the converter and dcc_trim taps, as `benches/model_bias.sp` hangs them, with the sizes above and the reference swing or one size changed. The swing is the peak-to-peak of a ring node over the second half of a 4 ns free run, and the gain comes from the operating point's gm and gds of stage 3.

| Attempt | tt swing (mV) | ss | slow_passives_low | fast_hot_low | gain at slow_passives_low | TAIL at slow_passives_low (V) |
|---|---|---|---|---|---|---|
| old bias, 16 and 6-fin tails | 227 | 178 (-22%) | 44 (-81%) | 175 (-23%) | 1.59 | 0.511 |
| static swing 0.394 VDD (the old tt static swing) | 219 | 185 (-15.5%) | 158 (-28%) | 177 (-19%) | 2.07 | 0.449 |
| 0.453 VDD (taken) | 234 | 202 (-13.7%) | 186 (-20.5%) | 191 (-18.4%) | 2.27 | 0.486 |
| 0.453 VDD, latch tails 10 fins | 231 | 199 | 180 | | 2.20 | 0.501 |
| 0.394 VDD, input pairs 56 fins | 218 | 185 | 167 | | 2.21 | 0.449 |
| 0.453 VDD, main tails 36 fins | 232 | 200 | 183 | 189 | 2.23 | 0.470 |

The static swing is held within 1 to 5 mV at every corner and crossing. The ring's swing is not, because it never settles to the static swing and settles to less where its stage gain is low: 74% of the static swing at tt, 67% at ss and 62% at slow_passives_low. The gain there is limited by gm/I of slow, hot transistors at the current that low R asks for, while the latch that would raise it is already close to making the stage bistable at fast_passives_high (stage gain 33 there). A higher static swing runs out of headroom at slow_passives_low (TAIL above 0.48 V and the amplifier's high-side margin below 80 mV). So the ring's swing at the two hot crossings with low passives stays about 5% outside the ±15% budget, and the row is listed in `signoff/pending`.
