* cml bench: cml2cmos at 3.2 GHz from a CML source

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* Differential CML source, 25 ps edges behind 1 kohm loads
Vsp sp 0 pulse({vdd-0.25} {vdd} 100p 25p 25p 131.25p 312.5p)
Vsn sn 0 pulse({vdd} {vdd-0.25} 100p 25p 25p 131.25p 312.5p)
Rsp sp inp {1k*rscale}
Rsn sn inn {1k*rscale}
Cinp inp 0 {0.5f*cscale}
Cinn inn 0 {0.5f*cscale}

Xdut inp inn out vddc 0 cml2cmos

* Load, a 16-fin StrongARM input gate and wire
Nload 0 out 0 0 nmos_lvt l=20n nfin=16
Cwire out 0 {0.3f*wscale}

.tran 0.5p 3.2n 0 0.5p

.control
run
let vh = mean(v(vdd))/2
let vdif = v(inp)-v(inn)

* Edges after 2 ns, when the start-up has died out
meas tran tinr when vdif=0 rise=1 from=2n
meas tran toutr when v(out)=$&vh rise=1 from=$&tinr
meas tran tinf when vdif=0 fall=1 from=2n
meas tran toutf when v(out)=$&vh fall=1 from=$&tinf
meas tran tr1 when v(out)=$&vh rise=1 from=2n
meas tran tf1 when v(out)=$&vh fall=1 from=$&tr1
meas tran tr2 when v(out)=$&vh rise=2 from=2n
meas tran ic avg i(vddc) from=2.0n to=3.125n
meas tran vomax max v(out) from=2n to=3.2n
meas tran vomin min v(out) from=2n to=3.2n

* Figures
let c2c_delay_ps = (toutr-tinr)*1e12
let c2c_delay_fall_ps = (toutf-tinf)*1e12
let c2c_duty_pct = 100*(tf1-tr1)/(tr2-tr1)
let ic2c_ua = -ic*1e6
let c2c_out_high_mv = vomax*1e3
let c2c_out_low_mv = vomin*1e3
print c2c_delay_ps c2c_delay_fall_ps c2c_duty_pct ic2c_ua c2c_out_high_mv c2c_out_low_mv
.endc

.end
