# Ring swing with slow transistors and low passives

At the slow_passives_low crossing (ss models, 105 °C, 0.665 V, rscale and cscale 0.8) the ring keeps oscillating in every band, but with a small, nearly sinusoidal swing. The model bench there still covers 1.93 to 6.03 GHz with an overlap of 11.0%, while the reload bench reads a ring swing at the stage-1 mux of 69 mV at 3.2 GHz against 123 mV from the REF replicas (reload_swing +79.9%, reload_slope +72.9%, reload_toggle 0.66 ps), and in the dcc bench no output toggles at all (`doc/crossings.md`). A free ring at band 16 fine 64 settles within about 5 ns to 42 mV at 2.96 GHz, so this is a small limit cycle, not a slow start.

## Cause

The stage gain has collapsed. bias_dac was meant to be resistor-referenced, so that the tail current follows 1/R and the swing I·R stays put. It isn't in practice: VDIV sits at 0.87 of VDD, the reference pMOS has only about 85 mV to drop, the error amplifier sits at its output floor at every corner (PBIAS 33 to 39 mV above AMPS) and X never reaches VDIV. The tail current is therefore set by the transistors. From the ss corner to this crossing RREF falls by a third, but the tail current rises only 11% (206 to 229 µA), and at this crossing the DAC pMOS is in triode (96 mV across it against a 272 mV saturation voltage), so a higher DAC code hardly helps (252 µA at code 15).

Operating point of ring stage 3 at code 8, hand runs of `benches/ring.sp` at band 16 fine 64 with the cells of a `make crossings` run folder:

| | tt | ss | slow_passives_low | ff |
|---|---|---|---|---|
| main tail current (µA) | 290.6 | 206.5 | 229.4 | 404.6 |
| I·R of the load (mV) | 203 | 173 | 128 | 227 |
| gm·R of the pair | 1.84 | 1.43 | 1.01 | 2.13 |
| stage DC gain from gm and gds | 5.9 | 3.0 | 1.62 | 10.5 |
| free ring, GHz and swing (mV) | 2.298, 227.5 | 1.554, 178.0 | 2.951, 44.4 | not run |

A gain of 1.62 is just above the √2 that a four-stage ring needs. The gains are computed from the operating point's gm and gds, and no AC analysis was run.

## Attempts

Each attempt was a hand run on scratch copies of the blocks, with the REF path driven at 400 MHz, band 13 fine 59. The gap is REF swing over FB swing less one, +121% as the blocks stand.

| Attempt | Gap at the crossing | Corners | Result |
|---|---|---|---|
| latch tail 6 to 8 fins | +34% | the crossing 5.8% slower, tt band 0 6.1% slower | rejected |
| latch pair 20 to 40 fins | +24% | the crossing 7.6% slower | rejected |
| VDIV near two thirds of VDD, RREF 20k | +78% | the amplifier regulates, currents within 1% at the corners | no help alone |
| that, with the DAC doubled, tails of 24 and 9 fins, a 6-fin diode and RREF 23.3k | +20% | tt within 1.2%, ff within 1.1%, ss 3.1 to 3.3% faster with 6.7 to 6.9% more swing | fails at ss |

A bias that lets the current follow 1/R at this crossing also lifts the ss current by 9 to 11%, because ss and this crossing differ only in R and C, and the ss swing that the reload rows were set on exists only because the bias stops following R. Raising the gain through the latch slows the ring by 6 to 8%, which the range rows can't spare. None of these was taken into the design, and the crossing stays listed in `signoff/pending`. The fix needs the bias reference and the REF replicas' shunts set again together, with every bench rerun.

## Fix

The tail bias was replaced by a replica bias that holds the swing (`bias-replica.md`). At this crossing the stage gain is now 2.27, TAIL sits at 0.486 V, the ring swings 185.6 mV at band 16, fine 64 and the duty after trim is 49.0 to 50.3% (dcc bench, `make crossings` on the replica bias). The ring's swing is still 20.6% below its tt value, against the ±15% row, and the REF swing against FB reads +11.2% there.
