# Band range at ff, hot and at the high supply

## Case

At ff, 105 °C and 0.735 V with R and C at -20%, band 31 at fine 127 ran at 2.438 GHz, so a REF from 300 to 304.8 MHz had no band. The sign-off ff corner is cold, where the same code ran at 2.358 GHz, and the crossings paired ff with a hot chip only at 0.665 V (2.292 GHz). With fast transistors the slowest code speeds up with temperature and supply, and its swing falls from 250 mV when cold to 203 mV when hot. The model bench at that crossing read 2.437 GHz, and the logic closed around the model ended a 300 MHz REF in CAL_FAIL at band 31, fine 127, so cold_lock read 3 µs, the length of the run (`python3 -m mdll.crossings --crossings fast_hot_high` on the netlists of a708213).

## Cause

band_bank's capacitors were sized for band 31 near 2.34 GHz at the cold ff corner. A capacitor's share of the period follows R times C, so one band LSB adds 7.8 ps at ff but 18.8 ps at ss, while a fine LSB adds about the same 0.21 ps at both. The band step at ss is capped by the landing rule, which allows a carry of 100 fine codes where the worst was 97.3, so the capacitors can't simply grow.

## Attempts

Runs of `benches/ring.sp` with the corner's header and the changed cells, by hand. The first two columns are band 31 at fine 127 and band 0 at fine 0 (GHz). The swing column is the ring's swing at band 16, fine 64 at ss with R and C at -20% against its tt value, which is the listed row ring_swing_passives_low (-20.6%). The last column is the worst carry of the landing rule at ss and relock_rail at ss, from the model bench with `MODEL_CARRY=fit` (before: 97.3 codes and 56 cycles).

| Attempt | ff, 105 °C, 0.735 V | ss, -20 °C | Swing against tt | Carry, relock_rail at ss |
|---|---|---|---|---|
| before | 2.438 | 3.434 | -20.63% | 97.3 codes, 56 cycles |
| every band capacitor 5.2% larger (worked out, not run) | about 2.37 | 3.43 | | about 102 codes, landing rule missed |
| MOS capacitor of 4 fins a band LSB added to each bit | 2.245 | 3.435 | | ss step 1.33 ps longer a LSB |
| 4 fins a LSB, capacitors at 0.934 | 2.333 | 3.434 | -20.79% | 97.1 codes, 56 cycles |
| 3 fins a LSB, capacitors at 0.946, switches 1.2 times wider, bit 0 switch at 4 fins | 2.353 | 3.421 | -19.86% | 98.7 codes, 59 cycles |
| as above, capacitors at 0.932 and C0 at 0.914 of their value | 2.374 | 3.421 | -19.81% | 95.7 codes, 57 cycles |
| as above, capacitors at 0.937 and C0 at 0.923 (taken) | 2.367 | 3.421 | -19.82% | 96.5 codes, 55 cycles |

With bit 0's switch at 3 fins instead of 4 (4 MOS fins a LSB, capacitors at 0.934, switches 1.2 times wider) the step into bit 2 was 3% longer at ss in the ring runs.

The MOS capacitor charges through its own channel, so for the same added delay it settles more slowly than a capacitor, and at 40 switch fins the ring's swing at band 16 fell by 0.3% at ss with R and C at -20%, which would have worsened the listed miss of ring_swing_passives_low. Wider switches settle the bank faster and more than make that up. They also load band 0 with more off capacitance, which costs 0.4% at the top of the range, and they lengthen the bit-0 carries at ss, which the smaller capacitors and C0 give back. relock_rail follows those carries through the hop that the relock takes near a rail, so the capacitors were set where it reads no more than before.

A larger fine bank would stretch the range as well, since its step is nearly the same in ps at every corner, but with a 7-bit code it has a longer LSB. The loop bandwidth (21.4 MHz) and the spur at the worse bracketing code (0.52 dB from its limit at ss with doubled wires) grow with the LSB, so the fine bank was left as it is.

## Fix

Each band bit is now a capacitor and a MOS capacitor in parallel behind its switch, with the switches 1.2 times wider. The MOS capacitor (gate on the ring node, source and drain on the switch net, as in the fine bank) adds about 0.9 ps a band LSB at ff and 1.0 ps at ss, and the capacitors were cut to 0.937 of their value (C0 to 0.923), which takes as much off the ss step as the MOS capacitors and the wider switches add. An off switch leaves the MOS capacitor in series with its small net, so band 0 hardly moves. Bit 0 stays within 0.97 to 1.02 of half of bit 1 at tt, ss and ff with both wire loads (runs of bands 0, 1, 2 and 4 at fine 0).

## Runs after the change

The `.ci/run` of 4fceb5f met every row that was met before, and the new rows at ff and 105 °C read 2.366 GHz, 63.8% and 0.79 µs. The spur at ss with doubled wires moved from -35.52 to -35.15 dBc, still inside its -35 dBc limit. The stretch row reload_static moved from 5.89 to 9.65 ps at ss. A seed draws its offsets in netlist order, so the added devices give every seed other offsets, and a reload bench run at ss with the MOS capacitors' offsets set to zero and every draw kept in its place read the same 9.651 ps at seed 37 (a copy of `mdll/reload_bench.py` that multiplies their draws by zero, not kept). The MOS capacitors add 16% to the instructions of a ring transient (callgrind, 0.8 ns of `benches/ring.sp` at ff, 105 °C and 0.735 V).

`make crossings` on these netlists covers 2.4 to 3.2 GHz at every crossing. At slow_cold with the wires at their estimate the reload bench now stops: its 3.2 GHz core run stalls at 1.5 ps at the mid node of the kit cell that drives SEL, and the rerun fails its operating point, where the band bank before the change ran through in 395 CPU s. The stall is not at a band bank node, and it is listed in `signoff/pending` with the ff stalls of the same kind.
