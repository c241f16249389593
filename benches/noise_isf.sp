* Ring impulse sensitivity: small charge kicks into one node of the free-running ring
.include noise_isf.inc

* Parameters from the include
* band, fine       ring codes
* kick_q           charge of one kick, alternately into and out of O3P
* kick_start       centre of the first kick
* kick_period      kick spacing, one ring period and one step of phase
* kick_count       kicks, an even number
* tail_start       a small current step into TAIL for the frequency sensitivity
* tail_step        size of that step
* stop             end of the run
* step             largest time step

Vdd vdd 0 {vdd}

* band code
Vb4 b4 0 {floor(band/16) > 0.5 ? vdd : 0}
Vb3 b3 0 {floor(band/8) - 2*floor(band/16) > 0.5 ? vdd : 0}
Vb2 b2 0 {floor(band/4) - 2*floor(band/8) > 0.5 ? vdd : 0}
Vb1 b1 0 {floor(band/2) - 2*floor(band/4) > 0.5 ? vdd : 0}
Vb0 b0 0 {band - 2*floor(band/2) > 0.5 ? vdd : 0}

* fine code, lines active low
Vf6 f6 0 {floor(fine/64) > 0.5 ? 0 : vdd}
Vf5 f5 0 {floor(fine/32) - 2*floor(fine/64) > 0.5 ? 0 : vdd}
Vf4 f4 0 {floor(fine/16) - 2*floor(fine/32) > 0.5 ? 0 : vdd}
Vf3 f3 0 {floor(fine/8) - 2*floor(fine/16) > 0.5 ? 0 : vdd}
Vf2 f2 0 {floor(fine/4) - 2*floor(fine/8) > 0.5 ? 0 : vdd}
Vf1 f1 0 {floor(fine/2) - 2*floor(fine/4) > 0.5 ? 0 : vdd}
Vf0 f0 0 {fine - 2*floor(fine/2) > 0.5 ? 0 : vdd}

* ring as in the core, REF static and the selector on the ring, duty code 16
* The detector is left off D, which is not a ring node, to save time.
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer
Xring refip refin 0 vdd b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail vdd 0 0 0 0
+ ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xtaps ck d ckdiv ckt vdd 0 tap_loads
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* kicks, 4 ps triangles
* ngspice reads a zero pulse width as the whole run, so the width is 1 fs.
Ikickin 0 xring.o3p PULSE(0 {kick_q/2p} {kick_start-2p} 2p 2p 0.001p {2*kick_period} {kick_count/2})
Ikickout xring.o3p 0 PULSE(0 {kick_q/2p} {kick_start+kick_period-2p} 2p 2p 0.001p {2*kick_period} {kick_count/2})

* TAIL step, after the last kick has settled
Itail 0 tail PULSE(0 {tail_step} {tail_start} 10p 10p 1 2)

.ic v(xring.o1p)={vdd-0.10} v(xring.o1n)={vdd-0.14} v(xring.o2p)={vdd-0.10} v(xring.o2n)={vdd-0.14}
+ v(xring.o3p)={vdd-0.14} v(xring.o3n)={vdd-0.10} v(xring.o4p)={vdd-0.14} v(xring.o4n)={vdd-0.10}

* trap, because backward Euler damps the ring and would bend its sensitivity
.option method=trap
.csparam stop_time={stop}
.csparam max_step={step}

.control
save v(xring.o1p) v(xring.o1n) v(xring.o2p) v(xring.o2n) v(xring.o3p) v(xring.o3n)
+ v(xring.o4p) v(xring.o4n) v(tail)
tran $&max_step $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata noise_isf.dat v(xring.o1p) v(xring.o1n) v(xring.o2p) v(xring.o2n) v(xring.o3p) v(xring.o3n)
+ v(xring.o4p) v(xring.o4n) v(tail)
echo run_complete
.endc
.end
