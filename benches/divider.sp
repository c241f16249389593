divider: div8 and sel_gen delays, select window, count and current

* A tap is numbered by the delay of its rising edge after the ring input edge, in eighths
* of a period. Before the launch every tap follows one REF pulse, as the ring does while
* FORCE is high. conv and the kit inverter stand in for the cml2cmos delay, so the sources
* drive the complement of each tap.
.param freq=3.2g ck_tap=1 ckt_tap=5 ref_freq=400meg
.param period={1/freq} edge=15p conv=20p
.param launch={0.5n+1/ref_freq} release={0.95n+0.5/ref_freq}

* supplies, the blocks on their own for idiv
Vdd VDD 0 {vdd}
Vdiv VDIV 0 {vdd}

* FORCE high until REF has been low for 0.45 ns
Vforces FORCES 0 PULSE(0 {vdd} {release} {edge} {edge} 100n 200n)
Xforce 0 VDD FORCES FORCE INVx2_ASAP7_75t_L

* CK tap: one REF-rate pulse, then the ring from the launch
.param ck_pol={ck_tap<4 ? -1 : 1} ck_base={ck_tap<4 ? vdd : 0}
.param ck_shift={(ck_tap-4*floor(ck_tap/4))*period/8+conv-edge/2}
Vckb CKS0 0 {ck_base}
Vckp CKS1 CKS0 PULSE(0 {ck_pol*vdd} {0.5n+ck_shift} {edge} {edge} {0.5/ref_freq-edge} 100n)
Vckr CKS CKS1 PULSE(0 {ck_pol*vdd} {launch+ck_shift} {edge} {edge} {period/2-edge} {period})
Xckbuf 0 VDD CKS CK INVx2_ASAP7_75t_L

* CKT tap alike
.param ckt_pol={ckt_tap<4 ? -1 : 1} ckt_base={ckt_tap<4 ? vdd : 0}
.param ckt_shift={(ckt_tap-4*floor(ckt_tap/4))*period/8+conv-edge/2}
Vcktb CKTS0 0 {ckt_base}
Vcktp CKTS1 CKTS0 PULSE(0 {ckt_pol*vdd} {0.5n+ckt_shift} {edge} {edge} {0.5/ref_freq-edge} 100n)
Vcktr CKTS CKTS1 PULSE(0 {ckt_pol*vdd} {launch+ckt_shift} {edge} {edge} {period/2-edge} {period})
Xcktbuf 0 VDD CKTS CKT INVx2_ASAP7_75t_L

* blocks
Xdiv CK FORCE Q2 Q1 Q0 TC VDIV 0 div8
Xsel CKT TC FORCE SEL SELB VDIV 0 sel_gen

* SEL and SELB loads: two 8-fin select switches each above a tail near 0.1 V, and the detector
Vtail TAILN 0 0.1
Vpair PAIRN 0 0.25
Nsw1 PAIRN SEL TAILN 0 nmos_lvt l=20n nfin=8
Nsw2 PAIRN SEL TAILN 0 nmos_lvt l=20n nfin=8
Nsw3 PAIRN SELB TAILN 0 nmos_lvt l=20n nfin=8
Nsw4 PAIRN SELB TAILN 0 nmos_lvt l=20n nfin=8
Cdet SEL 0 1f

* routes between the converters, the blocks and stage 1
Cwck CK 0 {0.5f*wscale}
Cwckt CKT 0 {0.5f*wscale}
Cwtc TC 0 {0.5f*wscale}
Cwsel SEL 0 {1f*wscale}
Cwselb SELB 0 {1f*wscale}

.csparam launch={launch} period={period} stop={launch+25/freq} vdd={vdd} ck_tap={ck_tap} ckt_tap={ckt_tap}

.control
set num_threads=1
save v(CK) v(CKT) v(TC) v(SEL) v(SELB) v(FORCE) i(Vdiv)
tran 1p $&stop 0 1p
rusage time

let half = vdd/2
let t2 = launch + 16*period
let t3 = launch + 24*period

* second window, steady
let from = t2 - 4*period
meas tran t_sr when v(SEL)=$&half rise=1 td=$&from
let from = t_sr - period
meas tran t_ctr when v(CKT)=$&half rise=1 td=$&from
meas tran t_sf when v(SEL)=$&half fall=1 td=$&t_sr
let from = t_sf - period
meas tran t_ctf when v(CKT)=$&half fall=1 td=$&from
let from = t_sr - period/2
meas tran t_sbf when v(SELB)=$&half fall=1 td=$&from
meas tran t_sbr when v(SELB)=$&half rise=1 td=$&t_sbf

* terminal count
let from = t2 - 4*period
meas tran t_tcr when v(TC)=$&half rise=1 td=$&from
let from = t_tcr - period
meas tran t_ckr when v(CK)=$&half rise=1 td=$&from
meas tran t_tcf when v(TC)=$&half fall=1 td=$&t_tcr
let from = t_tcf - period
meas tran t_ckf when v(CK)=$&half rise=1 td=$&from

* count, over the next window
let from = t3 - 4*period
meas tran t_sr3 when v(SEL)=$&half rise=1 td=$&from
meas tran t_ck1 when v(CK)=$&half rise=1 td=$&t_sr
meas tran t_ck9 when v(CK)=$&half rise=9 td=$&t_sr

* restart: first fall after the launch, first rise after it
meas tran t_ff when v(SEL)=$&half fall=1 td=$&launch
meas tran t_fr when v(SEL)=$&half rise=1 td=$&launch

* SEL held through FORCE and quiet between windows
let to = launch
meas tran sel_force_min min v(SEL) from=0.1n to=$&to
let from = t_sf + period
let to = t_sr3 - period
meas tran sel_off_max max v(SEL) from=$&from to=$&to
meas tran selb_off_min min v(SELB) from=$&from to=$&to
meas tran idiv avg i(Vdiv) from=$&t_sr to=$&t_sr3

let tc_delay_ps = (t_tcr - t_ckr)*1e12
let tc_fall_ps = (t_tcf - t_ckf)*1e12
let sel_rise_ps = (t_sr - t_ctr)*1e12
let sel_fall_ps = (t_sf - t_ctf)*1e12
let sel_width_ps = (t_sf - t_sr)*1e12
let skew_rise = (t_sr - t_sbf)*1e12
let skew_fall = (t_sf - t_sbr)*1e12
let selb_skew_ps = (abs(skew_rise) + abs(skew_fall) + abs(abs(skew_rise) - abs(skew_fall)))/2
let period_ratio = (t_sr3 - t_sr)/((t_ck9 - t_ck1)/8)
let sel_lead_ps = (t2 - t_sr)*1e12
let sel_lag_ps = (t_sf - t2)*1e12
let first_lag_ps = (t_ff - launch)*1e12
let first_lead_ps = (launch + 8*period - t_fr)*1e12
let conv_ps = (t_ckr - (t2 - period + ck_tap*period/8))*1e12
let sel_glitch_mv = (sel_off_max + vdd - selb_off_min + abs(sel_off_max - vdd + selb_off_min))*500
let force_dip_mv = (vdd - sel_force_min)*1e3
let idiv_ua = -idiv*1e6
print tc_delay_ps tc_fall_ps sel_rise_ps sel_fall_ps sel_width_ps
print skew_rise skew_fall selb_skew_ps period_ratio
print sel_lead_ps sel_lag_ps first_lead_ps first_lag_ps conv_ps
print sel_glitch_mv force_dip_mv idiv_ua
.endc
.end
