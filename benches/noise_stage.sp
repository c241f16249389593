* Output noise current of ring stage 3, frozen at one point of its cycle
.include noise_stage.inc

* Parameters from the include
* band, fine            ring codes
* fbp, fbn              stage inputs (O2P, O2N) at the chosen point
* outp, outn            stage outputs (O3P, O3N) at the same point
* tail                  TAIL voltage

* KLU gives wrong noise, so the sparse solver is used
.option sparse

Vdd vdd 0 {vdd}
Vtail tail 0 {tail}
Vfbp fbp 0 DC {fbp} AC 1
Vfbn fbn 0 {fbn}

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

* stage 3 with its banks, as in the ring
XS3 vdd vdd fbp fbn 0 vdd o3p o3n tail vdd 0 ring_stage
XB3P o3p b4 b3 b2 b1 b0 vdd 0 band_bank
XB3N o3n b4 b3 b2 b1 b0 vdd 0 band_bank
XF3P o3p f6 f5 f4 f3 f2 f1 f0 vdd 0 fine_bank
XF3N o3n f6 f5 f4 f3 f2 f1 f0 vdd 0 fine_bank

* outputs held at their cycle values, short-circuit currents sensed as volts
Vsensep o3p holdp 0
Vholdp holdp 0 DC {outp} AC 0
Vsensen o3n holdn 0
Vholdn holdn 0 {outn}
Hp ip 0 Vsensep 1
Hn in 0 Vsensen 1
Hd1 id idn Vsensep 1
Hd2 idn 0 Vsensen -1

.control
set wr_singlescale
set wr_vecnames
noise v(ip) vfbp dec 4 1e5 1e10
noise v(in) vfbp dec 4 1e5 1e10
noise v(id) vfbp dec 4 1e5 1e10
setplot noise1
let outp = onoise_spectrum
let outn = noise3.onoise_spectrum
let difference = noise5.onoise_spectrum
wrdata noise_stage.dat outp outn difference

* node capacitance of O3P from the current a small signal on it draws
alter vfbp acmag = 0
alter vholdp acmag = 1
ac lin 1 1e9 1e9
let capacitance = -imag(i(vsensep))/(2*pi*1e9)
wrdata noise_node.dat capacitance
echo run_complete
.endc
.end
