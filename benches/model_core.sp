Model bench: reload, select window and votes of the core at three code pairs

* codes, REF frequency and phase step, FORCE schedule, time step and the bias_dac's starting voltages,
* with the corner's header and cells
.include model_core.inc
.include ring.inc
.include mdll_core.inc

* The dynamic latches leave the core without an operating point, so the run starts from zero with
* the supplies up and the bias_dac at its own operating point (.ic in the include). From a supply
* ramp the bias took 6 ns at tt and 9 ns at ss to settle, slewing its 100 fF compensation. The
* supply nodes need their own .ic, otherwise that capacitor starts with PBIAS 0.7 V too high.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
.ic v(vdd)={vdd} v(vdig)={vdd}

* REF from kit inverters, rising at 0.5 ns and every period after. From ref_step_at on, which lies
* in REF's low half, the edges come ref_step later.
Vrefnow refnow 0 PULSE(0 {vdd} 0.5n 20p 20p {0.5/ref_hz-20p} {1/ref_hz})
Vreflate reflate 0 PULSE(0 {vdd} {0.5n+ref_step} 20p 20p {0.5/ref_hz-20p} {1/ref_hz})
Brefsrc refsrc 0 V = time < ref_step_at ? v(refnow) : v(reflate)
Xrefa 0 vdig refsrc refb INVx2_ASAP7_75t_L
Xrefb 0 vdig refb ref INVx4_ASAP7_75t_L

* FORCE while the core starts and again at each code change, released while REF is low
Vforcesrc forcesrc 0 PWL(0 {vdd} {release1} {vdd} {release1+20p} 0 {hold2} 0 {hold2+20p} {vdd}
+ {release2} {vdd} {release2+20p} 0 {hold3} 0 {hold3+20p} {vdd} {release3} {vdd} {release3+20p} 0)
Xforce 0 vdig forcesrc force BUFx2_ASAP7_75t_L

* codes, changed while FORCE is high, fine lines active low
.func bline(code, weight) {floor(code/weight) - 2*floor(code/(2*weight)) > 0.5 ? vdd : 0}
.func fline(code, weight) {floor(code/weight) - 2*floor(code/(2*weight)) > 0.5 ? 0 : vdd}
Vb4 b4 0 PWL(0 {bline(band1, 16)} {hold2+0.1n} {bline(band1, 16)} {hold2+0.12n} {bline(band2, 16)}
+ {hold3+0.1n} {bline(band2, 16)} {hold3+0.12n} {bline(band3, 16)})
Vb3 b3 0 PWL(0 {bline(band1, 8)} {hold2+0.1n} {bline(band1, 8)} {hold2+0.12n} {bline(band2, 8)}
+ {hold3+0.1n} {bline(band2, 8)} {hold3+0.12n} {bline(band3, 8)})
Vb2 b2 0 PWL(0 {bline(band1, 4)} {hold2+0.1n} {bline(band1, 4)} {hold2+0.12n} {bline(band2, 4)}
+ {hold3+0.1n} {bline(band2, 4)} {hold3+0.12n} {bline(band3, 4)})
Vb1 b1 0 PWL(0 {bline(band1, 2)} {hold2+0.1n} {bline(band1, 2)} {hold2+0.12n} {bline(band2, 2)}
+ {hold3+0.1n} {bline(band2, 2)} {hold3+0.12n} {bline(band3, 2)})
Vb0 b0 0 PWL(0 {bline(band1, 1)} {hold2+0.1n} {bline(band1, 1)} {hold2+0.12n} {bline(band2, 1)}
+ {hold3+0.1n} {bline(band2, 1)} {hold3+0.12n} {bline(band3, 1)})
Vf6 f6 0 PWL(0 {fline(fine1, 64)} {hold2+0.1n} {fline(fine1, 64)} {hold2+0.12n} {fline(fine2, 64)}
+ {hold3+0.1n} {fline(fine2, 64)} {hold3+0.12n} {fline(fine3, 64)})
Vf5 f5 0 PWL(0 {fline(fine1, 32)} {hold2+0.1n} {fline(fine1, 32)} {hold2+0.12n} {fline(fine2, 32)}
+ {hold3+0.1n} {fline(fine2, 32)} {hold3+0.12n} {fline(fine3, 32)})
Vf4 f4 0 PWL(0 {fline(fine1, 16)} {hold2+0.1n} {fline(fine1, 16)} {hold2+0.12n} {fline(fine2, 16)}
+ {hold3+0.1n} {fline(fine2, 16)} {hold3+0.12n} {fline(fine3, 16)})
Vf3 f3 0 PWL(0 {fline(fine1, 8)} {hold2+0.1n} {fline(fine1, 8)} {hold2+0.12n} {fline(fine2, 8)}
+ {hold3+0.1n} {fline(fine2, 8)} {hold3+0.12n} {fline(fine3, 8)})
Vf2 f2 0 PWL(0 {fline(fine1, 4)} {hold2+0.1n} {fline(fine1, 4)} {hold2+0.12n} {fline(fine2, 4)}
+ {hold3+0.1n} {fline(fine2, 4)} {hold3+0.12n} {fline(fine3, 4)})
Vf1 f1 0 PWL(0 {fline(fine1, 2)} {hold2+0.1n} {fline(fine1, 2)} {hold2+0.12n} {fline(fine2, 2)}
+ {hold3+0.1n} {fline(fine2, 2)} {hold3+0.12n} {fline(fine3, 2)})
Vf0 f0 0 PWL(0 {fline(fine1, 1)} {hold2+0.1n} {fline(fine1, 1)} {hold2+0.12n} {fline(fine2, 1)}
+ {hold3+0.1n} {fline(fine2, 1)} {hold3+0.12n} {fline(fine3, 1)})

* core blocks at bias code 8 and duty code 16
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf ref refip refin vdd 0 ref_buffer
Xring refip refin sel selb b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xdiv ckdiv force q2 q1 q0 tc vdd 0 div8
Xsel ckt tc force sel selb vdd 0 sel_gen
Xpd ck d sel early miss passed vdd 0 bbpd
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* integration and step from the include: trap, or backward Euler where trap stalls on the
* detector's decision
.tran {step} {stop} uic

.control
save v(xring.refp) v(xring.refn) v(xring.o4p) v(xring.o4n) v(sel) v(ck) v(d) v(early) v(miss) v(passed) v(tail)
run
let refd = v(xring.refp)-v(xring.refn)
let fbd = v(xring.o4n)-v(xring.o4p)
set wr_singlescale
set wr_vecnames
wrdata model_core.dat refd fbd v(sel) v(ck) v(d) v(early) v(miss) v(passed) v(tail)
echo run_complete
.endc
.end
