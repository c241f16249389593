# Ring runs: stalls at the converter outputs

The ring runs of the model bench stalled at 5 ps at ff on every band ("Timestep too small" about 25 ps into the run), so the whole sweep fell back to 2 ps there. The log named `xbias.enb` as the trouble node. That name means little: a larger ENB inverter, a 2 fF capacitor on ENB and cutting ENB from each of its three loads in turn all stalled at exactly the same instant, 26.4 ps, with the same final step. The fine banks were not the cause either, since the run without them still stalled.

We then took blocks out one at a time (band 0, fine 0 to 127, ff, 5 ps, scratch copies of the sign-off cells). Without the four cml2cmos converters the run went through. The trouble was in their CMOS nodes with no load but the 0.15 fF wire: the dummy inverter's output OUTB inside every converter, and the converter outputs CK, D, CKDIV and CKT, which the ring decks had left open. A 1 fF load on OUTB alone, or on the four outputs alone, still stalled. Both together ran through.

The fix has two parts:
- cml2cmos loads its dummy inverter with an 8+8 fin gate, as OUT is loaded by its next stage. OB then sees the same Miller charge from its inverter as OA does.
- The ring decks (model, loop, dcc and noise runs of the ring alone) load the four converter outputs with gates the size of the bbpd, div8 and sel_gen inputs (`tap_loads` in benches/mdll_core.inc). With the real div8, sel_gen and bbpd in their place, the run stalled at 231 ps at ff, in their dynamic nodes, so the core and loop decks keep the real blocks and the runs of the ring alone take the gate loads.

With both, band 0 at ff ran through at 5 ps. The loads did not move the ring: band 8 at tt gave 304.849 ps with them and 304.845 ps without (5 ps, trap). At 10 ps the same band ran through but came out 1.3 ps slow against 2 ps, against 0.28 ps at 5 ps, so the sweep keeps 5 ps.

The same hand runs showed that the ring decks ran on Sparse, the default of this ngspice build. KLU gave the same waveform to 10 nV in two thirds of the CPU time on a ring run (5.4 s against 8.1 s) and about a tenth less on the locked loop deck (157 s against 172 s for 12 ns). The benches now run KLU and fall back to Sparse when an operating point fails.
