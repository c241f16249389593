Free-running ring of the core with the REF path, one REF toggle or none

.include reload_ring.inc

* supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* drivers as in the core deck
.subckt driver in out vdd vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2
Nan mid in vss vss nmos_lvt l=20n nfin=2
Nbp out mid vdd vdd pmos_lvt l=20n nfin=4
Nbn out mid vss vss nmos_lvt l=20n nfin=4
Cwmid mid vss {0.15f*wscale}
Ccellmid mid vss 0.5f
Ccellout out vss 0.5f
.ends

* REF low, and one pulse from toggle_at unless that lies beyond the stop
Vrefsrc refsrc 0 PULSE(0 {vdd} {toggle_at-15p} 30p 30p {toggle_width} 10n)
Xrefdrv refsrc ref vdig 0 driver

* selector on REF at the operating point, so the ring starts from rest, then on the ring
Vselsrc selsrc 0 PWL(0 {vdd} {release} {vdd} {release+30p} 0)
Vselbsrc selbsrc 0 PWL(0 0 {release} 0 {release+30p} {vdd})
Xseldrv selsrc sel vdig 0 driver
Xselbdrv selbsrc selb vdig 0 driver

* codes: band and fine lines (active low), duty 16, bias 8 enabled
Vb4 b4 0 {b4*vdd}
Vb3 b3 0 {b3*vdd}
Vb2 b2 0 {b2*vdd}
Vb1 b1 0 {b1*vdd}
Vb0 b0 0 {b0*vdd}
Vf6 f6 0 {(1-f6)*vdd}
Vf5 f5 0 {(1-f5)*vdd}
Vf4 f4 0 {(1-f4)*vdd}
Vf3 f3 0 {(1-f3)*vdd}
Vf2 f2 0 {(1-f2)*vdd}
Vf1 f1 0 {(1-f1)*vdd}
Vf0 f0 0 {(1-f0)*vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* ring with its taps, bias and output path as in the core
Xbias hi hi lo lo lo tail vdd 0 bias_dac
Xrefbuf ref refip refin vdd 0 ref_buffer
Xring refip refin sel selb b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail
+ hi lo lo lo lo ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* detector on the converters, its window held open so that both of its paths run
Xpd ck d hi early miss passed vdd 0 bbpd

* REF low and selected at the operating point, so every stage's P output is low. Newton
* finds that point only when told, since the stages regenerate.
.nodeset v(xring.refp)={vdd-0.25} v(xring.refn)={vdd} v(xring.o1p)={vdd-0.25} v(xring.o1n)={vdd}
+ v(xring.o2p)={vdd-0.25} v(xring.o2n)={vdd} v(xring.o3p)={vdd-0.25} v(xring.o3n)={vdd}
+ v(xring.o4p)={vdd-0.25} v(xring.o4n)={vdd}
* The include starts the switch nets of the off band bits where REF toggling under FORCE
* leaves them, since the operating point holds REF low.

* maximum step from the include: 2 ps, or 1.5 ps for the runs that give figures at ff
.tran 1p {stop} 0 {max_step}
.control
set num_threads=1

* operating point, kept as nodesets for the next run
op
set filetype=ascii
write reload_ring_op.raw

save v(xring.refp) v(xring.refn) v(xring.o4p) v(xring.o4n) v(xring.o1p) v(xring.o1n) v(ck) v(d)
+ v(xpd.clk) v(xpd.dpos) v(xpd.dneg)
run
let refd = v(xring.refp)-v(xring.refn)
let fbd = v(xring.o4n)-v(xring.o4p)
let first = v(xring.o1p)-v(xring.o1n)
let sampled = v(xpd.dpos)-v(xpd.dneg)
set wr_singlescale
set wr_vecnames
wrdata reload_ring.dat refd fbd first v(ck) v(d) v(xpd.clk) sampled
echo run_complete
.endc
.end
