dcc trip: one seed's duty_det deciding at fixed input levels, with CHOP low and high
* dcc_trip.inc (written by mdll.dcc_bench) holds the corner, the seed's duty_det as
* duty_det_dut and the levels: INP minus INN is level0_K with CHOP low and level1_K with CHOP high.
.include "dcc_trip.inc"

* supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* REF through kit inverters at 0.4 ns a cycle. The run starts powered up from its initial
* conditions, and the first decision carries that state of the sense amplifier (about 1 mV
* near the trip), so we read the second one, after a whole reset.
Vref refs 0 PULSE(0 {vdd} 0.05n 20p 20p 0.18n 0.4n)
Xref1 0 vdig refs refb INVx2_ASAP7_75t_L
Xref2 0 vdig refb ref INVx4_ASAP7_75t_L

* CHOP lines through kit inverters
Vchop0 chop0s 0 {vdd}
Vchop1 chop1s 0 0
Xchop0 0 vdig chop0s chop0 INVx1_ASAP7_75t_L
Xchop1 0 vdig chop1s chop1 INVx1_ASAP7_75t_L

Vp01 ip01 0 {vdd/2+level0_1/2}
Vn01 in01 0 {vdd/2-level0_1/2}
Vp02 ip02 0 {vdd/2+level0_2/2}
Vn02 in02 0 {vdd/2-level0_2/2}
Vp03 ip03 0 {vdd/2+level0_3/2}
Vn03 in03 0 {vdd/2-level0_3/2}
Vp04 ip04 0 {vdd/2+level0_4/2}
Vn04 in04 0 {vdd/2-level0_4/2}
Vp11 ip11 0 {vdd/2+level1_1/2}
Vn11 in11 0 {vdd/2-level1_1/2}
Vp12 ip12 0 {vdd/2+level1_2/2}
Vn12 in12 0 {vdd/2-level1_2/2}
Vp13 ip13 0 {vdd/2+level1_3/2}
Vn13 in13 0 {vdd/2-level1_3/2}
Vp14 ip14 0 {vdd/2+level1_4/2}
Vn14 in14 0 {vdd/2-level1_4/2}

* comparators
X01 ip01 in01 chop0 ref h01 vdd 0 duty_det_dut
X02 ip02 in02 chop0 ref h02 vdd 0 duty_det_dut
X03 ip03 in03 chop0 ref h03 vdd 0 duty_det_dut
X04 ip04 in04 chop0 ref h04 vdd 0 duty_det_dut
X11 ip11 in11 chop1 ref h11 vdd 0 duty_det_dut
X12 ip12 in12 chop1 ref h12 vdd 0 duty_det_dut
X13 ip13 in13 chop1 ref h13 vdd 0 duty_det_dut
X14 ip14 in14 chop1 ref h14 vdd 0 duty_det_dut

* HIGH goes to the logic bridge
Ch01 h01 0 2f
Ch02 h02 0 2f
Ch03 h03 0 2f
Ch04 h04 0 2f
Ch11 h11 0 2f
Ch12 h12 0 2f
Ch13 h13 0 2f
Ch14 h14 0 2f

* wire loads on the nets between blocks
Cw1 ref 0 {0.15f*wscale}
Cw2 chop0 0 {0.15f*wscale}
Cw3 chop1 0 {0.15f*wscale}

* The averages start settled at their inputs.
.ic v(x01.mp)={vdd/2+level0_1/2} v(x01.ap)={vdd/2+level0_1/2} v(x01.mn)={vdd/2-level0_1/2} v(x01.an)={vdd/2-level0_1/2}
.ic v(x02.mp)={vdd/2+level0_2/2} v(x02.ap)={vdd/2+level0_2/2} v(x02.mn)={vdd/2-level0_2/2} v(x02.an)={vdd/2-level0_2/2}
.ic v(x03.mp)={vdd/2+level0_3/2} v(x03.ap)={vdd/2+level0_3/2} v(x03.mn)={vdd/2-level0_3/2} v(x03.an)={vdd/2-level0_3/2}
.ic v(x04.mp)={vdd/2+level0_4/2} v(x04.ap)={vdd/2+level0_4/2} v(x04.mn)={vdd/2-level0_4/2} v(x04.an)={vdd/2-level0_4/2}
.ic v(x11.mp)={vdd/2+level1_1/2} v(x11.ap)={vdd/2+level1_1/2} v(x11.mn)={vdd/2-level1_1/2} v(x11.an)={vdd/2-level1_1/2}
.ic v(x12.mp)={vdd/2+level1_2/2} v(x12.ap)={vdd/2+level1_2/2} v(x12.mn)={vdd/2-level1_2/2} v(x12.an)={vdd/2-level1_2/2}
.ic v(x13.mp)={vdd/2+level1_3/2} v(x13.ap)={vdd/2+level1_3/2} v(x13.mn)={vdd/2-level1_3/2} v(x13.an)={vdd/2-level1_3/2}
.ic v(x14.mp)={vdd/2+level1_4/2} v(x14.ap)={vdd/2+level1_4/2} v(x14.mn)={vdd/2-level1_4/2} v(x14.an)={vdd/2-level1_4/2}
* Each hold latch starts set.
.ic v(x01.q)={vdd} v(x01.qb)=0 v(x02.q)={vdd} v(x02.qb)=0 v(x03.q)={vdd} v(x03.qb)=0 v(x04.q)={vdd} v(x04.qb)=0
.ic v(x11.q)={vdd} v(x11.qb)=0 v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)={vdd} v(x14.qb)=0

.tran 2p 0.6n uic

.control
run
meas tran high01 find v(h01) at=0.58n
meas tran high02 find v(h02) at=0.58n
meas tran high03 find v(h03) at=0.58n
meas tran high04 find v(h04) at=0.58n
meas tran high11 find v(h11) at=0.58n
meas tran high12 find v(h12) at=0.58n
meas tran high13 find v(h13) at=0.58n
meas tran high14 find v(h14) at=0.58n
echo run_complete
.endc
.end
