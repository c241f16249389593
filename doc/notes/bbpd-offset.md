# bbpd offset on the first cut

The first cut gated D with a NAND and an inverter, fed the sampler straight from them, and put a pair of inverters on CK as the fixed delay. EARLY then flipped with D about 17 ps after CK at tt (a hand skew sweep at -20 and -15 ps).
The cause is that the StrongARM decides some picoseconds after its own clock edge, and the CK path already holds the clock driver, so any delay on CK moves the threshold the wrong way.
We took the delay off CK and put two inverters on D after the matched gate pair instead (Ndd1 and Ndd2, with Ndd3 making the complement). The fin count of Ndd2 sets the null at tt at about 0.4 ps per fin.
A 1-fin delay stage also nulled tt but moved the offset by 1.1 ps when the wire loads doubled. A 2-fin stage driving 15 fins moves it by 0.2 to 0.4 ps, so we kept that one (`signoff sim signoff/mdll.toml detector --corner tt --at wscale=2`).
