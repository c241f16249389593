# bbpd: the PASSED flag

PASSED tells the logic that REF came after the select window had already closed, so the ring is fast. A window flag (WSEEN) is set whenever SEL is high while REF is low, and it is cleared while REF is high. At the REF edge a small StrongARM samples the flag, and PASSED is MISS with the flag seen. A window that closes after REF (lock) or opens after it (slow ring) therefore never raises PASSED, and PASSED never rises without MISS.

| Case at the REF edge | SEL | Window flag | MISS | PASSED |
|---|---|---|---|---|
| in lock, REF inside the window | high | set | 0 | 0 |
| ring fast, window closed in REF's low half | low | set | 1 | 1 |
| ring slow, window opened and closed in REF's high half | low | clear | 1 | 0 |

A first version tapped the flag clock off CKDB, inside the path that clocks the EARLY sampler. The extra load slowed that clock and moved the detector offset by about -0.9 ps at every corner, to -0.76 ps at tt and -1.70 ps at ss (`signoff sim signoff/mdll.toml detector` at tt and ss). Trimming Ndd2 did not bring ss back, because the same fin change moved tt and ss in opposite directions.
The flag now has its own two inverters on the CK pin (Npb, Npc), and the D pin carries an identical pair (Nqb, Nqc), so both converters still see equal loads. The offset is back to +0.10, -0.64 and +0.53 ps at tt, ss and ff, as before the flag was added, and the three flag cases of the detector bench hold at every corner.

## In the core

In the core a fast ring does not get past its window. While SEL is high, stage 1 follows the REF pair, which is still low, so the ring stops at its eighth edge and sel_gen gets no tap edge to close the window until REF arrives. REF then falls inside the window and EARLY votes early. The model bench shows this at tt with the ring 20% fast (fast_early = 1, fast_miss = 0, fast_passed = 0, `signoff sim signoff/mdll.toml model --corner tt`), and a ring 20% slow gives MISS without PASSED. PASSED therefore only guards a window that closes on its own, and the detector bench drives that case directly with SEL from a kit inverter.

Note that the flag decides on REF's level, so a ring whose window falls more than half a REF period away from REF can read either way.
