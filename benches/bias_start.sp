Bias start: the core from the tail bias off, through FORCE, to the third reload

* corner header and cells, codes, REF frequency, EN and FORCE times, stop and time step
.include bias_start.inc
.include ring.inc
.include mdll_core.inc

* The run starts from zero with the supplies up, as the model bench's core deck does. With EN low
* the bias_dac holds TAIL at 0, so every CML stage starts without current.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
.ic v(vdd)={vdd} v(vdig)={vdd}

* REF from kit inverters, rising at 0.5 ns and every period after
Vrefsrc refsrc 0 PULSE(0 {vdd} 0.5n 20p 20p {0.5/ref_hz-20p} {1/ref_hz})
Xrefa 0 vdig refsrc refb INVx2_ASAP7_75t_L
Xrefb 0 vdig refb ref INVx4_ASAP7_75t_L

* EN rises and FORCE falls while REF is low, each through a kit buffer as from the logic
Vensrc ensrc 0 PWL(0 0 {enable} 0 {enable+20p} {vdd})
Xen 0 vdig ensrc en BUFx2_ASAP7_75t_L
Vforcesrc forcesrc 0 PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Xforce 0 vdig forcesrc force BUFx2_ASAP7_75t_L

* codes, fine lines active low
.func bline(weight) {floor(band/weight) - 2*floor(band/(2*weight)) > 0.5 ? vdd : 0}
.func fline(weight) {floor(fine/weight) - 2*floor(fine/(2*weight)) > 0.5 ? 0 : vdd}
Vb4 b4 0 {bline(16)}
Vb3 b3 0 {bline(8)}
Vb2 b2 0 {bline(4)}
Vb1 b1 0 {bline(2)}
Vb0 b0 0 {bline(1)}
Vf6 f6 0 {fline(64)}
Vf5 f5 0 {fline(32)}
Vf4 f4 0 {fline(16)}
Vf3 f3 0 {fline(8)}
Vf2 f2 0 {fline(4)}
Vf1 f1 0 {fline(2)}
Vf0 f0 0 {fline(1)}

* core blocks at bias code 8 and duty code 16
Xbias en vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf ref refip refin vdd 0 ref_buffer
Xring refip refin sel selb b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xdiv ckdiv force q2 q1 q0 tc vdd 0 div8
Xsel ckt tc force sel selb vdd 0 sel_gen
Xpd ck d sel early miss passed vdd 0 bbpd
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* Stage tail current
* A 32-fin tail like a ring stage's, on a copy of TAIL that loads nothing, with its drain held at
* 0.22 V where COM sits. Its current against its final value is the share by which every stage
* current is off, without the swing of COM that the ring's own tails see.
Etail tailcopy 0 tail 0 1
Vsense sensed 0 0.22
Nsense sensed tailcopy 0 0 nmos_lvt l=20n nfin=32

.tran {step} {stop} uic

.control
save v(xring.refp) v(xring.refn) v(xring.o4p) v(xring.o4n) v(sel) v(en) v(force) v(tail) i(vsense)
run
let refd = v(xring.refp)-v(xring.refn)
let fbd = v(xring.o4n)-v(xring.o4p)
let isense = -i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat refd fbd v(sel) v(en) v(force) v(tail) isense
echo run_complete
.endc
.end
