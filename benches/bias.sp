* bias bench: bias_dac tail currents and settling, ref_buffer levels and edges

* Supplies, one per block for its current
Vdd vdd 0 {vdd}
Vddb8 vddb8 0 {vdd}
Vddr vddr 0 {vdd}

* Control lines behind 1 kohm, like a kit buffer
* The kit cells' extracted netlists slow this deck about a hundredfold, so
* sources with 15 ps edges stand in for them.
Venraw enraw 0 pwl(0 0 2n 0 2.015n {vdd})
Ren enraw en 1k
Rhi vdd hi 1k
Rlo lo 0 1k

* Three DACs at codes 8, 0 and 15
Xdac8 en hi lo lo lo tail8 vddb8 0 bias_dac
Xdac0 en lo lo lo lo tail0 vdd 0 bias_dac
Xdac15 en hi hi hi hi tail15 vdd 0 bias_dac

* Tail loads, as the six CML stages and dcc_trim hang on TAIL
* Each stage has a 32-fin main tail and a 12-fin latch tail. The measured main
* tail has its drain at 0.22 V, where COM sits in the ring at tt, one more is held
* at 0.35 V in saturation, and the other tails sit at 0.2 V.
Vdlow dlow 0 0.22
Vdsat dsat 0 0.35
Vdmid dmid 0 0.2
.subckt tailload TAIL DLOW DSAT DMID VSS
Nmeas DLOW TAIL VSS VSS nmos_lvt l=20n nfin=32
Nsat DSAT TAIL VSS VSS nmos_lvt l=20n nfin=32
Nl1 DMID TAIL VSS VSS nmos_lvt l=20n nfin=32
Nl2 DMID TAIL VSS VSS nmos_lvt l=20n nfin=32
Nl3 DMID TAIL VSS VSS nmos_lvt l=20n nfin=32
Nl4 DMID TAIL VSS VSS nmos_lvt l=20n nfin=32
Nx DMID TAIL VSS VSS nmos_lvt l=20n nfin=72
Ndcc DMID TAIL VSS VSS nmos_lvt l=20n nfin=24
Cwire TAIL VSS {2f*wscale}
.ends
Vm8 dlow m8 0
Vs8 dsat s8 0
Xload8 tail8 m8 s8 dmid 0 tailload
Vm0 dlow m0 0
Xload0 tail0 m0 dsat dmid 0 tailload
Vm15 dlow m15 0
Xload15 tail15 m15 dsat dmid 0 tailload

* REF at 400 MHz
Vrefraw refraw 0 pulse(0 {vdd} 1n 15p 15p 1.235n 2.5n)
Rref refraw ref 1k
Xref ref refp refn vddr 0 ref_buffer

* REF input load, the 48-fin feedback pair of the first replica stage
Vtb tb 0 0.5
Ntl1 ts1 tb 0 0 nmos_lvt l=20n nfin=16
Npa1 la1 refp ts1 0 nmos_lvt l=20n nfin=48
Npb1 lb1 refn ts1 0 nmos_lvt l=20n nfin=48
Rla1 vdd la1 {700*rscale}
Rlb1 vdd lb1 {700*rscale}
Cwp refp 0 {1f*wscale}
Cwn refn 0 {1f*wscale}

.tran 1p 30n 0 1p

.control
run
let vh = mean(v(vdd))/2

* Tail currents and supply, settled
meas tran itail8 avg i(vm8) from=27n to=30n
meas tran itail0 avg i(vm0) from=27n to=30n
meas tran itail15 avg i(vm15) from=27n to=30n
meas tran itail8s avg i(vs8) from=27n to=30n
meas tran ib avg i(vddb8) from=27n to=30n
meas tran vt8 avg v(tail8) from=27n to=30n

* Settling after EN, last exit from a 1% band
meas tran ten when v(en)=$&vh rise=1
let ilo = 0.99*itail8
let ihi = 1.01*itail8
meas tran tlo when i(vm8)=$&ilo cross=last
let tset = tlo
let imax = vecmax(i(vm8))
if imax > ihi
  meas tran thi when i(vm8)=$&ihi cross=last
  if thi > tlo
    let tset = thi
  end
end

* REF buffer over one cycle
meas tran vphi max v(refp) from=25n to=27.5n
meas tran vplo min v(refp) from=25n to=27.5n
let vdif = v(refp)-v(refn)
meas tran trefr when v(ref)=$&vh rise=1 from=25n
meas tran tcrr when vdif=0 rise=1 from=25n
meas tran treff when v(ref)=$&vh fall=1 from=25n
meas tran tcrf when vdif=0 fall=1 from=25n
let v20 = vplo+0.2*(vphi-vplo)
let v80 = vplo+0.8*(vphi-vplo)
meas tran tp20 when v(refp)=$&v20 rise=1 from=25n
meas tran tp80 when v(refp)=$&v80 rise=1 from=25n
meas tran tp80f when v(refp)=$&v80 fall=1 from=25n
meas tran tp20f when v(refp)=$&v20 fall=1 from=25n
meas tran ir avg i(vddr) from=25n to=30n

* Figures
let itail8_ua = itail8*1e6
let itail0_ua = itail0*1e6
let itail15_ua = itail15*1e6
let itail8_sat_ua = itail8s*1e6
let vtail8_mv = vt8*1e3
let settle_ns = (tset-ten)*1e9
let ibias_ua = -ib*1e6
let refp_swing_mv = (vphi-vplo)*1e3
let ref_delay_ps = (tcrr-trefr)*1e12
let ref_delay_fall_ps = (tcrf-treff)*1e12
let ref_skew_ps = ref_delay_ps-ref_delay_fall_ps
let ref_rise_ps = (tp80-tp20)*1e12
let ref_fall_ps = (tp20f-tp80f)*1e12
let iref_ua = -ir*1e6
print itail8_ua itail0_ua itail15_ua itail8_sat_ua vtail8_mv settle_ns ibias_ua
print refp_swing_mv ref_delay_ps ref_delay_fall_ps ref_skew_ps ref_rise_ps ref_fall_ps iref_ua
.endc

.end
