# Ring stage latch and the operating point

The cross-coupled pair of ring_stage has a DC loop gain above 1, so a stage on its own has two stable states, and Newton has to find the one solution of the ring among several near-solutions. With a 32-fin pair on a 12-fin tail (570 Ω loads) the operating point of the reload bench's ring deck failed at tt, band 8, fine 0 ("Transient op failed, timestep too small", both KLU and sparse), another took over three minutes, and the open-loop core failed at ff unless the ring nodes had an initial condition.

We cut the latch to a 20-fin pair on a 6-fin tail with 700 Ω loads. Its operating point then converged within 6 to 10 s in every case we tried, with the ring open (SEL on REF, as the reload bench starts) at tt, ss and ff and bands 0, 8 and 19, and with the ring closed (FB selected and an initial condition on stage 1, as the ring benches start) at band 0 fine 0, band 7 fine 104, band 8 fine 64, band 19 fine 91 and band 31 fine 127. A 24-fin pair on an 8-fin tail converged in the open ring at every code tried, but failed once with the ring closed at ss, band 7, fine 104.

The weaker latch costs swing match, because the ring then reaches less of its settled swing, and the REF shunt in the ring level makes up the difference (`ring-reload-waveform.md`).
