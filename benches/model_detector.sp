Model bench: detector offset, bbpd driven by its converters

* skew of the D source ahead of the CK source and time step, with the corner's header and cells
.include model_detector.inc

Vdd vdd 0 {vdd}

* CK: two REF-like edges, the first with SEL low to clear EARLY
Vcks cks 0 PULSE(0 {vdd} 0.1n 20p 20p 0.29n 0.625n)
Xcka 0 vdd cks ckb INVx2_ASAP7_75t_L
Xckref ckb ckp ckn vdd 0 ref_buffer
Xckconv ckn ckp ck vdd 0 cml2cmos

* D: a 3.2 GHz ring-like clock, one rising edge skew_ps ahead of each CK edge
Vds ds 0 PULSE(0 {vdd} {0.1n-skew_ps*1p} 20p 20p 136.25p 312.5p)
Xda 0 vdd ds db INVx2_ASAP7_75t_L
Xdref db dp dn vdd 0 ref_buffer
Xdconv dn dp d vdd 0 cml2cmos

* SEL from a kit inverter, high from well before the second edge until after it
Vsels sels 0 PWL(0 {vdd} 0.58n {vdd} 0.6n 0)
Xsela 0 vdd sels sel INVx2_ASAP7_75t_L

Xpd ck d sel early miss passed vdd 0 bbpd

* wires from the converters and sel_gen
Cwck ck 0 {0.15f*wscale}
Cwd d 0 {0.15f*wscale}
Cwsel sel 0 {0.15f*wscale}

.tran {step} 1.05n

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_detector.dat v(ck) v(d) v(early)
echo run_complete
.endc
.end
