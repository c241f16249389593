* TAIL voltage noise of the bias_dac with the ring's tails as its load
.include noise_tail.inc

* Parameters from the include
* band, fine       ring codes

* KLU gives wrong noise, so the sparse solver is used
.option sparse

Vdd vdd 0 DC {vdd} AC 1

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

* bias and the ring as in the core, at the ring's balanced operating point
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer
Xring refip refin 0 vdd b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail vdd 0 0 0 0
+ ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xtaps ck d ckdiv ckt vdd 0 tap_loads
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

.control
set wr_singlescale
set wr_vecnames
noise v(tail) vdd dec 4 1e5 1e10
setplot noise1
let tail = onoise_spectrum
wrdata noise_tail.dat tail
echo run_complete
.endc
.end
