MDLL ring frequency at one band and fine code, loaded as in the core
* loop_ring.inc holds the corner's models and cells, the codes (band, fine), the
* run length (ring_stop) and the maximum step (ring_step). The loop bench writes it into its run folder, and this deck
* is run from there.

.include "loop_ring.inc"
.include "ring.inc"
.include "mdll_core.inc"

Vdd vdd 0 {vdd}

* bias at code 8 and enabled, REF held low
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer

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

* ring on its feedback, duty code 16, output into 30 fF
Xring refip refin 0 vdd b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail
+ vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xtaps ck d ckdiv ckt vdd 0 tap_loads
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f
.ic v(xring.o1p)={vdd} v(xring.o1n)={vdd-0.25}

* Integration from the include, as in the locked run. Backward Euler damps the ring and moves
* its frequency by several fine codes against trap, so the codes found here only hold for the
* method they were found with.
.tran {ring_step} {ring_stop}

.control
run
let fb = v(xring.o4n)-v(xring.o4p)
set wr_singlescale
set wr_vecnames
wrdata ring.dat fb
echo run_complete
.endc
.end
