Model bench: ring frequency at one band, fine code changed once during the run

* band, fine codes, switch and stop times and time step, with the corner's header and cells
.include model_ring.inc
.include ring.inc
.include mdll_core.inc

Vdd vdd 0 {vdd}

* ring with its bias, REF buffer, taps and output path, as in the core
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer
Xring refip refin 0 vdd b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xtaps ck d ckdiv ckt vdd 0 tap_loads
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* band code
.func bline(weight) {floor(band/weight) - 2*floor(band/(2*weight)) > 0.5 ? vdd : 0}
Vb4 b4 0 {bline(16)}
Vb3 b3 0 {bline(8)}
Vb2 b2 0 {bline(4)}
Vb1 b1 0 {bline(2)}
Vb0 b0 0 {bline(1)}

* fine code, lines active low, from fine_start to fine_end at the switch time
* Both nodes of a stage carry the same lines, so the line edge is common mode.
.func fline(code, weight) {floor(code/weight) - 2*floor(code/(2*weight)) > 0.5 ? 0 : vdd}
Vf6 f6 0 PWL(0 {fline(fine_start, 64)} {switch} {fline(fine_start, 64)} {switch+20p} {fline(fine_end, 64)})
Vf5 f5 0 PWL(0 {fline(fine_start, 32)} {switch} {fline(fine_start, 32)} {switch+20p} {fline(fine_end, 32)})
Vf4 f4 0 PWL(0 {fline(fine_start, 16)} {switch} {fline(fine_start, 16)} {switch+20p} {fline(fine_end, 16)})
Vf3 f3 0 PWL(0 {fline(fine_start, 8)} {switch} {fline(fine_start, 8)} {switch+20p} {fline(fine_end, 8)})
Vf2 f2 0 PWL(0 {fline(fine_start, 4)} {switch} {fline(fine_start, 4)} {switch+20p} {fline(fine_end, 4)})
Vf1 f1 0 PWL(0 {fline(fine_start, 2)} {switch} {fline(fine_start, 2)} {switch+20p} {fline(fine_end, 2)})
Vf0 f0 0 PWL(0 {fline(fine_start, 1)} {switch} {fline(fine_start, 1)} {switch+20p} {fline(fine_end, 1)})

.ic v(xring.o1p)={vdd} v(xring.o1n)={vdd-0.25}

.tran {step} {stop}

.control
run
let fb = v(xring.o4n)-v(xring.o4p)
set wr_singlescale
set wr_vecnames
wrdata model_ring.dat fb
echo run_complete
.endc
.end
