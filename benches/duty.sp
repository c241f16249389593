duty trim chain: dcc_trim, out_buffer and duty_det behind a ring stage at 3.2 GHz
.param code=16 chop=0

* code bits
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, the chain on its own so its current can be read
vdd vdd 0 {vdd}
vstim vs 0 {vdd}

* tail bias from bias_dac at its default code
xbias vs vs 0 0 0 tail vs 0 bias_dac

* The trim hangs on a ring stage with the banks and next-stage load of a ring node at
* band 8 and fine 64. The stage is driven with 190 mV edges at exactly 3.2 GHz, because the
* free-running ring's frequency depends on the corner (the dcc bench uses the ring itself).
vdrvp dp 0 pulse({vdd} {vdd-0.19} 0 40p 40p 116.25p 312.5p)
vdrvn dn 0 pulse({vdd-0.19} {vdd} 0 40p 40p 116.25p 312.5p)
xstage vs vs dp dn 0 vs inp inn tail vs 0 ring_stage
xnext vs vs inp inn 0 vs nxp nxn tail vs 0 ring_stage
xbandp inp 0 vs 0 0 0 vs 0 band_bank
xbandn inn 0 vs 0 0 0 vs 0 band_bank
xfinep inp 0 vs vs vs vs vs vs vs 0 fine_bank
xfinen inn 0 vs vs vs vs vs vs vs 0 fine_bank

* code and chop lines through kit inverters
vd4 d4s 0 {(1-b4)*vdd}
vd3 d3s 0 {(1-b3)*vdd}
vd2 d2s 0 {(1-b2)*vdd}
vd1 d1s 0 {(1-b1)*vdd}
vd0 d0s 0 {(1-b0)*vdd}
vchop chops 0 {(1-chop)*vdd}
xbd4 0 vs d4s d4 INVx1_ASAP7_75t_L
xbd3 0 vs d3s d3 INVx1_ASAP7_75t_L
xbd2 0 vs d2s d2 INVx1_ASAP7_75t_L
xbd1 0 vs d1s d1 INVx1_ASAP7_75t_L
xbd0 0 vs d0s d0 INVx1_ASAP7_75t_L
xbchop 0 vs chops chop INVx1_ASAP7_75t_L

* 400 MHz comparator clock
vck ck0 0 pulse(0 {vdd} 1.25n 15p 15p 1.235n 2.5n)
xck1 0 vs ck0 ckb INVx2_ASAP7_75t_L
xck2 0 vs ckb ck INVx2_ASAP7_75t_L

* chain
xtrim inp inn d4 d3 d2 d1 d0 trimp trimn tail vdd 0 dcc_trim
xbuf trimp trimn ckout_p ckout_n vdd 0 out_buffer
cloadp ckout_p 0 30f
cloadn ckout_n 0 30f
xdet ckout_p ckout_n chop ck high vdd 0 duty_det
chigh high 0 2f
bdiff avgdiff 0 v=v(xdet.ap)-v(xdet.an)

* wire loads on the nets between blocks
cw1 inp 0 {0.15f*wscale}
cw2 inn 0 {0.15f*wscale}
cw3 trimp 0 {0.15f*wscale}
cw4 trimn 0 {0.15f*wscale}
cw5 ckout_p 0 {0.15f*wscale}
cw6 ckout_n 0 {0.15f*wscale}
cw7 ck 0 {0.15f*wscale}
cw8 high 0 {0.15f*wscale}
cw9 tail 0 {0.15f*wscale}
cw10 nxp 0 {0.15f*wscale}
cw11 nxn 0 {0.15f*wscale}

* The averages start at VDD/2, so their difference grows from zero toward its final value and keeps its sign.
.ic v(xdet.mp)={vdd/2} v(xdet.ap)={vdd/2} v(xdet.mn)={vdd/2} v(xdet.an)={vdd/2}

.tran 1p 42n 0 1p

* duty of each output at VDD/2, period 20
.meas tran prise when v(ckout_p)={vdd/2} rise=20
.meas tran pfall1 when v(ckout_p)={vdd/2} fall=20
.meas tran pfall2 when v(ckout_p)={vdd/2} fall=21
.meas tran prise2 when v(ckout_p)={vdd/2} rise=21
.meas tran duty_p_pct param='100*((pfall1>prise)?(pfall1-prise):(pfall2-prise))/(prise2-prise)'
.meas tran nrise when v(ckout_n)={vdd/2} rise=20
.meas tran nfall1 when v(ckout_n)={vdd/2} fall=20
.meas tran nfall2 when v(ckout_n)={vdd/2} fall=21
.meas tran nrise2 when v(ckout_n)={vdd/2} rise=21
.meas tran duty_n_pct param='100*((nfall1>nrise)?(nfall1-nrise):(nfall2-nrise))/(nrise2-nrise)'

* edges at the output, 10 to 90%
.meas tran trise trig v(ckout_p) val={0.1*vdd} rise=20 targ v(ckout_p) val={0.9*vdd} rise=20
.meas tran tfall trig v(ckout_p) val={0.9*vdd} fall=20 targ v(ckout_p) val={0.1*vdd} fall=20
.meas tran rise_ps param='1e12*trise'
.meas tran fall_ps param='1e12*tfall'

* chain supply over 16 output and 2 comparator cycles
.meas tran ichain avg i(vdd) from=5n to=10n
.meas tran iduty_ua param='-1e6*ichain'

* averages and decisions
* Far from balance ripple_mv also holds the last of the settling, about 0.8 mV at codes 0 and 31.
.meas tran avg_diff find v(avgdiff) at=41n
.meas tran avg_diff_mv param='1000*avg_diff'
.meas tran ripple pp v(avgdiff) from=38.75n to=41.25n
.meas tran ripple_mv param='1000*ripple'
.meas tran high_31 find v(high) at=31n
.meas tran high_41 find v(high) at=41n
.meas tran high_31n param='(high_31>vdd/2)?1:0'
.meas tran high param='(high_41>vdd/2)?1:0'
.end
