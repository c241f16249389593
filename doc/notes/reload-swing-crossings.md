# REF swing against FB swing at the crossings

The REF pair at the stage-1 mux does not track the ring's own swing across the crossings. The reload bench gives these swings and errors (REF against FB, transistors, `make crossings`, `doc/crossings.md`):

| Crossing | REF swing, 3.2 GHz | FB swing, 3.2 GHz | Error at 3.2 GHz | Error at 2.4 GHz |
|---|---|---|---|---|
| slow_cold | 218.5 mV | 234.0 mV | -6.6% | -4.0% |
| fast_hot_low | 187.8 mV | 171.4 mV | +9.6% | +9.7% |
| fast_passives_high | 250.6 mV | 229.0 mV | +9.4% | +10.4% |

The limit of reload_swing is ±5% on the worse of the two frequencies, so all three miss. Slopes stay within reload_slope at the fast crossings, and at slow_cold the slope error is -9.97%, just inside its ±10%.

The two swings follow different things. The replica stages are driven with a full swing, so their swing is set by the tail current and the load in parallel with the 3.3 kΩ shunt. The ring's stages are driven by the ring itself, so how far they switch depends on their gain. The gain moves with the transistors and the temperature because bias_dac's current does not follow its resistor as intended (`ring-passives-low.md`), and the error changes sign between slow_cold and the two fast crossings, which fits that picture. It was not separated from the effect of the band capacitance on the ring's edges. The same fix as at slow_passives_low, a bias that holds the stage gain, with the replica shunts set again, is the way to close it, and these runs must be repeated after it. Until then the crossings stay listed in `signoff/pending`.

At the three sign-off corners the row is met (+2.3% at tt, +4.7% at ss and +4.3% at ff, worst of 2.4 and 3.2 GHz, reload bench of the same tree).

The runs are from `make crossings` on the tree of the band bank and select window changes.

## With the replica bias

`make crossings` at both wire scales on the replica bias, with the REF replicas' shunts at 2.7 kΩ, reads reload_swing -8.2, +8.5, +11.2 and +3.2% at slow_cold, fast_hot_low, slow_passives_low and fast_passives_high (-8.4, +7.5, +10.7 and +3.0% with doubled wires), and reload_slope -12.4% at slow_cold. The replica bias holds the static swing of the ring and the replicas alike, but the ring settles to a share of it that still moves with its gain and speed (62 to 74% over the corners and crossings), while the replicas settle fully, so a fixed shunt leaves the spread. A REF path whose last stage settles like a ring stage is the fix the plan names, and it is not built.
