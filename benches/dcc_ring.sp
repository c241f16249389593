dcc ring: the ring as loaded in the core, for its frequency at one band
* dcc_ring.inc (written by mdll.dcc_bench) holds the corner, the band and fine codes and the run length.
.include "dcc_ring.inc"

* supply
Vdd vdd 0 {vdd}

* ring as in the core, its own trim on stage 2 at code 16 with a nominal out_buffer
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer
Xring refip refin 0 vdd b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail
+ vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xtaps ck d ckdiv ckt vdd 0 tap_loads
Xout0 dcp dcn p0 n0 vdd 0 out_buffer
Cp0 p0 0 30f
Cn0 n0 0 30f

* band and fine lines, static
Vb4 b4 0 {vdd*band4}
Vb3 b3 0 {vdd*band3}
Vb2 b2 0 {vdd*band2}
Vb1 b1 0 {vdd*band1}
Vb0 b0 0 {vdd*band0}
Vf6 f6 0 {vdd*(1-fine6)}
Vf5 f5 0 {vdd*(1-fine5)}
Vf4 f4 0 {vdd*(1-fine4)}
Vf3 f3 0 {vdd*(1-fine3)}
Vf2 f2 0 {vdd*(1-fine2)}
Vf1 f1 0 {vdd*(1-fine1)}
Vf0 f0 0 {vdd*(1-fine0)}

* wire loads on the nets between blocks
Cw1 tail 0 {0.15f*wscale}
Cw2 p0 0 {0.15f*wscale}
Cw3 n0 0 {0.15f*wscale}

* A small kick on every ring node about a guess of the common mode, because a
* full-swing kick on stage 1 alone stalls the operating point at some bands.
.ic v(xring.o1p)={vdd-0.145} v(xring.o1n)={vdd-0.155} v(xring.o2p)={vdd-0.145} v(xring.o2n)={vdd-0.155}
+ v(xring.o3p)={vdd-0.145} v(xring.o3n)={vdd-0.155} v(xring.o4p)={vdd-0.145} v(xring.o4n)={vdd-0.155}
.tran 3p {stop}

.control
save v(p0) v(n0) v(xring.o1p) v(xring.o1n)
run
set wr_singlescale
set wr_vecnames
wrdata dcc_ring.dat v(p0) v(n0) v(xring.o1p) v(xring.o1n)
echo run_complete
.endc
.end
