# Ring and REF waveforms at the stage-1 mux (R12)

The detector compares REF and FB through two matched cml2cmos converters, so any difference in swing or slope between REFP/N and FB at the mux turns into converter delay and then into static reload error. In the first loop REFP/N swung 216 mV at 4.2 mV/ps (differential, at its crossing) against 161 mV and 3.2 mV/ps for FB at tt, and the converters took 55.7 and 61.8 ps (open-loop scratch run of the core at band 8, fine 86, the same numbers as the loop's review runs). At ss the gap was 177 against 107 mV.

## Cause

The replica stage that makes REFP/N is driven from a slow REF and settles fully between edges, while a ring node reverses about four stage delays after it starts to move. With soft switching (64-fin pairs in weak inversion, gain near 2 at ss) the ring reached only 0.67 of its settled swing at tt and 0.6 at ss. Three smaller terms added to it: the ring tails sat in triode, so the current followed COM, the REF nodes had no fine_bank, and ref_stage was driven by the sharp edges of ref_buffer rather than by a ring-like edge.

## Fix

| Change | Where |
|---|---|
| Tail of 16 fins, bias diode of 4 fins, so the tails run near saturation at COM | ring_stage, bias_dac |
| Cross-coupled pair (20 fins, 6-fin tail) on the outputs, load 700 Ω, so each stage switches hard and the ring swings about 0.92 of a settled stage | ring_stage |
| A second replica stage ahead of ref_stage, so the REF pair sees a ring-shaped edge, and fine_bank copies on both replicas | ring.inc |
| 3.3 kΩ from VDD on each replica node, which brings the settled REF swing down to the ring's | ring.inc |
| Converters with three times the current, 16.5 ps at tt on the cml bench (this was for the select window, see `sel_gen-window.md`) | cml2cmos |

Note that an ideal 4-stage RC ring with instant switching still swings only about 0.84 of I·R, so the ring alone can't reach the replica's swing within 5%. The latch gets it to about 0.92 and the shunt closes the rest. A stronger latch came closer to a settled swing but stalled the operating point (`ring-operating-point.md`).

## Results

The reload bench on the final netlists (`signoff sim signoff/mdll.toml reload --corner tt`, and `--corner ss`) gives:

| Figure | tt, 3.2 GHz | tt, 2.4 GHz | ss, 3.2 GHz | ss, 2.4 GHz |
|---|---|---|---|---|
| REF against FB swing | +3.2% (229.5 / 222.4 mV) | +2.8% | +7.2% (186.8 / 174.3 mV) | +9.4% |
| REF against FB slope at the crossing | -8.2% (4.93 / 5.38 mV/ps) | -6.3% | -9.1% (3.73 / 4.10 mV/ps) | -6.9% |
| Static reload error without mismatch | -0.69 ps | -1.09 ps | -0.15 ps | -0.76 ps |

At ss the ring reaches a smaller share of its settled swing than at tt, so the REF swing is still 7 to 9% high, and the swing row is missed there. A stronger shunt doesn't help, because the REF slope falls with the swing. In a run of the reload bench at ss with 2.0 kΩ shunts the swing error was -3.5 and -1.4%, but the slope error grew to -15 and -13%. A latch strong enough to settle the ring at ss as well stalls the operating point (`ring-operating-point.md`), so the remaining gap needs another way to settle the ring, for example a capacitively coupled latch with no gain at DC. At ff the reload bench stopped twice with "timestep too small" at the inner node of its REF driver, so it gave no figures there. Scratch runs of the final netlists at ff (ring free-running with its REF path, converters and detector, 6 ns, trap) gave:

| ff, code | REF / FB swing | REF / FB slope | Converter delay REF / FB |
|---|---|---|---|
| band 19 fine 66 (3.20 GHz) | 255.0 / 246.8 mV (+3.3%) | 5.82 / 5.91 mV/ps (-1.5%) | 18.34 / 18.29 ps |
| band 30 fine 20 (2.45 GHz) | 255.7 / 247.4 mV (+3.4%) | 4.49 / 4.52 mV/ps (-0.7%) | 19.86 / 20.06 ps |

Before we settled on this stage, scratch runs with a 24-fin latch on an 8-fin tail and 3.6 kΩ shunts (ring free-running, REF at 400 MHz, 6 ns, trap) showed:

| Corner, code | REF / FB swing | REF / FB slope | Converter delay REF / FB |
|---|---|---|---|
| tt, band 8 fine 64 | 241.9 / 237.8 mV | 5.92 / 6.18 mV/ps | 20.2 / 19.9 ps |
| ss, band 2 fine 86 | 200.4 / 197.5 mV | 4.43 / 4.75 mV/ps | 26.1 / 25.5 ps |
| ff, band 19 fine 91 | 262.8 / 254.5 mV | 6.81 / 6.77 mV/ps | 16.8 / 16.9 ps |

With the replica bias the ring settles to a smaller share of the static swing (about 0.74 at tt and 0.67 at ss), so the shunts were set again to 2.7 kΩ. The reload bench then reads the REF swing -1.4, +3.9 and +1.1% against FB and the slope -9.2, -9.4 and -7.4% at tt, ss and ff (`signoff sim signoff/mdll.toml reload --corner C` of afb1939). With 3.3 kΩ the swing read +6.4% at ss (`bias-replica.md`).
