# Band carries against the landing rule

Band search runs at fine code 21, so band b + 1's search point lies at fine 21 + c of band b, where c is the carry from b to b + 1 in fine codes. We take c as the period step at fine 0 over that band's own fine step, which is its span from fine 0 to 127 divided by 127. The landing rule asks for 21 + c ≤ 123 at every junction, corner and wire scale, and 21 + c ≤ 116 once the trim's move of about 7 codes is added.

## Case

At ss with doubled wires the model's cold lock hung at REF 338.36 MHz. The carry from band 3 to band 4 was 107.9 codes, so band 4's search point lay past band 3's rail. A REF whose band-3 balance sat near fine 126 left the fine code dithering between 126 and 127, and neither LOCK nor the rail hop came within 3 µs. The worst carry was larger still elsewhere (145 codes at 15 to 16).

## Cause

The old bank was not binary at its carries. Its capacitors alone gave C4 - (C3 + C2 + C1 + C0) = 1.39 C0, and bit 0, with two switch fins (1.42 fF per fin against 0.94 to 1.16 for the others), kept 4% (tt, ff), 8% (ss) and 12% (ss, doubled wires) less of its step per femtofarad than bit 4. The carry into bit 4 came to 1.46 (tt) to 1.72 (ss, doubled wires) times the bit 0 steps beside it.

## Fix

Bits 1 to 4 are now exactly binary at 1.08 fF per switch fin. In the sweeps they stay binary within 2% at every corner and both wire scales, so the carries follow bit 0 alone. Bit 0 got three fins, which removed its extra loss with nominal wires. When the wires double, though, bit 0 still loses 4 to 5% of its share at tt and ff and 7% at ss. C0 is therefore set 1.5% above half of C1, and bit 0 comes out at 0.96 to 1.05 of half of bit 1 over every corner and wire scale. The five capacitors shrank by about 8% together, and CB went from 24 to 26.8 fF to keep both ends of the range.

The worst carry is the largest step over all 31 junctions, in codes. Range is band 31 at fine 127 to band 0 at fine 0.

| Corner, wires | Worst carry before | After | 21 + c after | Overlap before, after | Range before (GHz) | Range after (GHz) |
|---|---|---|---|---|---|---|
| tt, 1 | 87.4 (15 to 16) | 65.8 (29 to 30) | 87 | 34.6%, 49.1% | 1.44 to 5.17 | 1.50 to 4.81 |
| tt, 2 | 97.4 (15 to 16) | 66.7 (27 to 28) | 88 | 29.4%, 48.4% | 1.43 to 4.98 | 1.49 to 4.64 |
| ss, 1 | 131.8 (15 to 16) | 105.2 (16 to 17) | 126 | 17.4%, 23.4% | 0.97 to 3.69 | 1.00 to 3.40 |
| ss, 2 | 145.2 (15 to 16) | 106.0 (19 to 20) | 127 | 14.0%, 26.5% | 0.96 to 3.56 | 1.00 to 3.28 |
| ff, 1 | 52.8 (15 to 16) | 38.3 (29 to 30) | 59 | 60.9%, 68.2% | 2.26 to 7.68 | 2.34 to 7.18 |
| ff, 2 | 60.2 (15 to 16) | 40.3 (15 to 16) | 61 | 57.1%, 66.8% | 2.24 to 7.36 | 2.32 to 6.90 |

Every after figure is from the model bench (`signoff sim signoff/mdll.toml model --corner C --at wscale=W`), and so is the before figure at ss with doubled wires. The other before figures come from the bench's own ring sweep (`sweep_rings` in `mdll/model_bench.py` on `benches/model_ring.sp`) run by hand with the old bank. The bench printed a worst carry of 1.73 band LSB at ss with doubled wires before, and 1.04 to 1.20 LSB after.

With the new bank the model bench gives, at every corner and wire scale, cold lock within 0.68 µs over its 35 REF points, relock within 41 cycles and a loop bandwidth of 21.0 to 21.7 MHz. The jitter at ss is 1.17 ps with nominal wires and 1.18 ps with doubled wires (estimates, as every figure of the noise budget).

The REF frequencies between the bench's points were checked too. The model with the logic ran at every REF between 300 and 400 MHz that puts a band's balance at fine 118 to 127 in quarter codes (185 cases at ss with doubled wires, up to 444 at ff). At ss with doubled wires the old bank hung in four of them, all in band 3 (balance 125.5 to 126.25, REF 338.32 to 338.48 MHz). The new bank locks in every case at every corner and wire scale, within 0.64 µs. The check is kept as `make rail-check` (`mdll/rail_check.py`), and on the model bench folders of the sign-off run of 2b9e955 it gave 284, 185 and 430 points with nominal wires and 296, 185 and 444 with doubled wires at tt, ss and ff, none hung, the worst lock at 0.64 µs.

## What is still missed

The rule 21 + c ≤ 123 holds at tt and ff but is missed at ss by 3 to 4 codes, and 116 is out of reach at ss. The band capacitors follow cscale, so one band LSB is 21.8 ps at ss against 8.3 ps at ff. The fine span stays at 28 to 30 ps at every corner, because the fine MOS capacitors move the other way. The range rows set the band step (3.2 GHz at band 0 at ss, 2.4 GHz at band 31 at ff, both now about 2.4% inside), so the bit 0 steps at ss come out at 85 to 105 codes, and the sweep's scatter of about 4 codes from band to band puts the worst junction near 105. Spending the rest of the range margin would bring it to about 102 codes (estimate). Meeting 116 needs a fine span at ss of about 1.12 times the present one, or a band element that follows the fine bank over corners.

## Attempts

Attempts 1, 2 and 4 were hand runs of the ring sweep at ss with both wire scales and at ff with nominal wires, and attempt 3 is the model bench.

| Attempt | Change | Worst carry, ss 1 / ss 2 / ff 1 (codes) | Bit 0 over half of bit 1, ss 1 / ss 2 / ff 1 | ss 2 top, ff 1 bottom (GHz) |
|---|---|---|---|---|
| 1 | bits 1 to 4 binary at 1.10 fF per fin, C0 8% above half of C1 with three fins, CB 26.5 fF | 114.6 / 109.5 / 40.6 | 1.14 / 1.09 / 1.08 | 3.30, 2.31 |
| 2 | bank 2% smaller, C0 3.3% below half of C1, CB 26.8 fF | 108.1 / 113.0 / 40.3 | 0.97 / 0.87 / 0.96 | 3.28, 2.34 |
| 3 (kept) | C0 1.5% above half of C1 | 105.2 / 106.0 / 38.3 | 1.05 / 0.98 / 1.01 | 3.28, 2.34 |
| 4 | bits 1 to 4 at 1.8 fF per switch fin, C0 2.6 fF on two fins | 107.2 / 109.5 / 39.2 | 1.02 / 0.89 / 0.98 | 3.29, 2.38 |

Attempt 1 showed that two fins, not the wire, had cost bit 0 most of its step. Attempt 4 tested whether a larger switch RC shrinks the band step more at ss than at ff. It shrank both by about 2.4%, made the step less even over the bands and left only 0.7% at the range bottom at ff, so it was dropped.

## Loop and reload with the new bank

The loop and reload benches ran on the new bank in the sign-off run of commit 2b9e955 (`doc/datasheet.md`), and every row held at every corner and wire scale. The 3.2 GHz point now sits in band 0 at ss (fine 82, and 36 with doubled wires), where the reload bench found it at band 2, fine 5 with the old bank.
