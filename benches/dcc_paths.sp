dcc paths: eight mismatch seeds of dcc_trim, out_buffer and duty_det on one ring near 3.2 GHz
* dcc_paths.inc (written by mdll.dcc_bench) holds the corner, the seeded cells, the band and
* fine codes, the DCC code sources and the run length.
.include "dcc_paths.inc"

* supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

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

* Two seeded paths hang on each stage output of the ring, which adds two trim inputs
* (32 fins) to every ring node, against 64 fins of the next stage.
Xtrim1 xring.o1p xring.o1n d14 d13 d12 d11 d10 t1p t1n tail vdd 0 dcc_trim_seed1
Xtrim2 xring.o1p xring.o1n d24 d23 d22 d21 d20 t2p t2n tail vdd 0 dcc_trim_seed2
Xtrim3 xring.o2p xring.o2n d34 d33 d32 d31 d30 t3p t3n tail vdd 0 dcc_trim_seed3
Xtrim4 xring.o2p xring.o2n d44 d43 d42 d41 d40 t4p t4n tail vdd 0 dcc_trim_seed4
Xtrim5 xring.o3p xring.o3n d54 d53 d52 d51 d50 t5p t5n tail vdd 0 dcc_trim_seed5
Xtrim6 xring.o3p xring.o3n d64 d63 d62 d61 d60 t6p t6n tail vdd 0 dcc_trim_seed6
Xtrim7 xring.o4p xring.o4n d74 d73 d72 d71 d70 t7p t7n tail vdd 0 dcc_trim_seed7
Xtrim8 xring.o4p xring.o4n d84 d83 d82 d81 d80 t8p t8n tail vdd 0 dcc_trim_seed8

* output buffers into 30 fF
Xbuf1 t1p t1n p1 n1 vdd 0 out_buffer_seed1
Xbuf2 t2p t2n p2 n2 vdd 0 out_buffer_seed2
Xbuf3 t3p t3n p3 n3 vdd 0 out_buffer_seed3
Xbuf4 t4p t4n p4 n4 vdd 0 out_buffer_seed4
Xbuf5 t5p t5n p5 n5 vdd 0 out_buffer_seed5
Xbuf6 t6p t6n p6 n6 vdd 0 out_buffer_seed6
Xbuf7 t7p t7n p7 n7 vdd 0 out_buffer_seed7
Xbuf8 t8p t8n p8 n8 vdd 0 out_buffer_seed8
Cp1 p1 0 30f
Cn1 n1 0 30f
Cp2 p2 0 30f
Cn2 n2 0 30f
Cp3 p3 0 30f
Cn3 n3 0 30f
Cp4 p4 0 30f
Cn4 n4 0 30f
Cp5 p5 0 30f
Cn5 n5 0 30f
Cp6 p6 0 30f
Cn6 n6 0 30f
Cp7 p7 0 30f
Cn7 n7 0 30f
Cp8 p8 0 30f
Cn8 n8 0 30f

* Each detector loads its outputs with its averages. Its clock is held low, because
* the trip point is measured in dcc_trip.sp.
Xdet1 p1 n1 0 0 h1 vdd 0 duty_det_seed1
Xdet2 p2 n2 0 0 h2 vdd 0 duty_det_seed2
Xdet3 p3 n3 0 0 h3 vdd 0 duty_det_seed3
Xdet4 p4 n4 0 0 h4 vdd 0 duty_det_seed4
Xdet5 p5 n5 0 0 h5 vdd 0 duty_det_seed5
Xdet6 p6 n6 0 0 h6 vdd 0 duty_det_seed6
Xdet7 p7 n7 0 0 h7 vdd 0 duty_det_seed7
Xdet8 p8 n8 0 0 h8 vdd 0 duty_det_seed8

* DCC lines through kit inverters from the code sources dS4s..dS0s of the include
Xc14 0 vdig d14s d14 INVx1_ASAP7_75t_L
Xc13 0 vdig d13s d13 INVx1_ASAP7_75t_L
Xc12 0 vdig d12s d12 INVx1_ASAP7_75t_L
Xc11 0 vdig d11s d11 INVx1_ASAP7_75t_L
Xc10 0 vdig d10s d10 INVx1_ASAP7_75t_L
Xc24 0 vdig d24s d24 INVx1_ASAP7_75t_L
Xc23 0 vdig d23s d23 INVx1_ASAP7_75t_L
Xc22 0 vdig d22s d22 INVx1_ASAP7_75t_L
Xc21 0 vdig d21s d21 INVx1_ASAP7_75t_L
Xc20 0 vdig d20s d20 INVx1_ASAP7_75t_L
Xc34 0 vdig d34s d34 INVx1_ASAP7_75t_L
Xc33 0 vdig d33s d33 INVx1_ASAP7_75t_L
Xc32 0 vdig d32s d32 INVx1_ASAP7_75t_L
Xc31 0 vdig d31s d31 INVx1_ASAP7_75t_L
Xc30 0 vdig d30s d30 INVx1_ASAP7_75t_L
Xc44 0 vdig d44s d44 INVx1_ASAP7_75t_L
Xc43 0 vdig d43s d43 INVx1_ASAP7_75t_L
Xc42 0 vdig d42s d42 INVx1_ASAP7_75t_L
Xc41 0 vdig d41s d41 INVx1_ASAP7_75t_L
Xc40 0 vdig d40s d40 INVx1_ASAP7_75t_L
Xc54 0 vdig d54s d54 INVx1_ASAP7_75t_L
Xc53 0 vdig d53s d53 INVx1_ASAP7_75t_L
Xc52 0 vdig d52s d52 INVx1_ASAP7_75t_L
Xc51 0 vdig d51s d51 INVx1_ASAP7_75t_L
Xc50 0 vdig d50s d50 INVx1_ASAP7_75t_L
Xc64 0 vdig d64s d64 INVx1_ASAP7_75t_L
Xc63 0 vdig d63s d63 INVx1_ASAP7_75t_L
Xc62 0 vdig d62s d62 INVx1_ASAP7_75t_L
Xc61 0 vdig d61s d61 INVx1_ASAP7_75t_L
Xc60 0 vdig d60s d60 INVx1_ASAP7_75t_L
Xc74 0 vdig d74s d74 INVx1_ASAP7_75t_L
Xc73 0 vdig d73s d73 INVx1_ASAP7_75t_L
Xc72 0 vdig d72s d72 INVx1_ASAP7_75t_L
Xc71 0 vdig d71s d71 INVx1_ASAP7_75t_L
Xc70 0 vdig d70s d70 INVx1_ASAP7_75t_L
Xc84 0 vdig d84s d84 INVx1_ASAP7_75t_L
Xc83 0 vdig d83s d83 INVx1_ASAP7_75t_L
Xc82 0 vdig d82s d82 INVx1_ASAP7_75t_L
Xc81 0 vdig d81s d81 INVx1_ASAP7_75t_L
Xc80 0 vdig d80s d80 INVx1_ASAP7_75t_L

* wire loads on the nets between blocks
Cw1 tail 0 {0.15f*wscale}
Cw2 p0 0 {0.15f*wscale}
Cw3 n0 0 {0.15f*wscale}
Cw11 t1p 0 {0.15f*wscale}
Cw12 t1n 0 {0.15f*wscale}
Cw13 p1 0 {0.15f*wscale}
Cw14 n1 0 {0.15f*wscale}
Cw21 t2p 0 {0.15f*wscale}
Cw22 t2n 0 {0.15f*wscale}
Cw23 p2 0 {0.15f*wscale}
Cw24 n2 0 {0.15f*wscale}
Cw31 t3p 0 {0.15f*wscale}
Cw32 t3n 0 {0.15f*wscale}
Cw33 p3 0 {0.15f*wscale}
Cw34 n3 0 {0.15f*wscale}
Cw41 t4p 0 {0.15f*wscale}
Cw42 t4n 0 {0.15f*wscale}
Cw43 p4 0 {0.15f*wscale}
Cw44 n4 0 {0.15f*wscale}
Cw51 t5p 0 {0.15f*wscale}
Cw52 t5n 0 {0.15f*wscale}
Cw53 p5 0 {0.15f*wscale}
Cw54 n5 0 {0.15f*wscale}
Cw61 t6p 0 {0.15f*wscale}
Cw62 t6n 0 {0.15f*wscale}
Cw63 p6 0 {0.15f*wscale}
Cw64 n6 0 {0.15f*wscale}
Cw71 t7p 0 {0.15f*wscale}
Cw72 t7n 0 {0.15f*wscale}
Cw73 p7 0 {0.15f*wscale}
Cw74 n7 0 {0.15f*wscale}
Cw81 t8p 0 {0.15f*wscale}
Cw82 t8n 0 {0.15f*wscale}
Cw83 p8 0 {0.15f*wscale}
Cw84 n8 0 {0.15f*wscale}

* Static control lines are tied to the rails. With kit tie cells on them the kicked ring's
* operating point is not found.
* The ring starts from a small kick about its running common mode (ring_cm, from the ring
* run). A full-swing kick displaces the off band-switch nets, and their 4 ns decay moves the
* duty of every path by up to 2% over the first nanoseconds. The trim outputs are set apart
* for the operating point only, so that no out_buffer starts near its balance, where the
* operating point is not found. The averages start at VDD/2.
.ic v(xring.o1p)={ring_cm+0.005} v(xring.o1n)={ring_cm-0.005} v(xring.o2p)={ring_cm+0.005} v(xring.o2n)={ring_cm-0.005}
+ v(xring.o3p)={ring_cm+0.005} v(xring.o3n)={ring_cm-0.005} v(xring.o4p)={ring_cm+0.005} v(xring.o4n)={ring_cm-0.005}
.ic v(dcp)={vdd-0.13} v(dcn)={vdd-0.23}
.ic v(t1p)={vdd-0.13} v(t1n)={vdd-0.23} v(t2p)={vdd-0.13} v(t2n)={vdd-0.23} v(t3p)={vdd-0.13} v(t3n)={vdd-0.23}
+ v(t4p)={vdd-0.13} v(t4n)={vdd-0.23} v(t5p)={vdd-0.13} v(t5n)={vdd-0.23} v(t6p)={vdd-0.13} v(t6n)={vdd-0.23}
+ v(t7p)={vdd-0.13} v(t7n)={vdd-0.23} v(t8p)={vdd-0.13} v(t8n)={vdd-0.23}
.ic v(xdet1.mp)={vdd/2} v(xdet1.ap)={vdd/2} v(xdet1.mn)={vdd/2} v(xdet1.an)={vdd/2}
.ic v(xdet2.mp)={vdd/2} v(xdet2.ap)={vdd/2} v(xdet2.mn)={vdd/2} v(xdet2.an)={vdd/2}
.ic v(xdet3.mp)={vdd/2} v(xdet3.ap)={vdd/2} v(xdet3.mn)={vdd/2} v(xdet3.an)={vdd/2}
.ic v(xdet4.mp)={vdd/2} v(xdet4.ap)={vdd/2} v(xdet4.mn)={vdd/2} v(xdet4.an)={vdd/2}
.ic v(xdet5.mp)={vdd/2} v(xdet5.ap)={vdd/2} v(xdet5.mn)={vdd/2} v(xdet5.an)={vdd/2}
.ic v(xdet6.mp)={vdd/2} v(xdet6.ap)={vdd/2} v(xdet6.mn)={vdd/2} v(xdet6.an)={vdd/2}
.ic v(xdet7.mp)={vdd/2} v(xdet7.ap)={vdd/2} v(xdet7.mn)={vdd/2} v(xdet7.an)={vdd/2}
.ic v(xdet8.mp)={vdd/2} v(xdet8.ap)={vdd/2} v(xdet8.mn)={vdd/2} v(xdet8.an)={vdd/2}
.tran 3p {stop}

.control
save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8)
run
set wr_singlescale
set wr_vecnames
wrdata dcc_paths.dat v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8)
echo run_complete
.endc
.end
