MDLL closed loop on transistors with the logic in d_cosim
* loop.inc holds the corner's models and cells, the restore codes (band, fine), the REF
* phase step (step_edge, step) and the run length (loop_stop). The loop bench writes it
* into its run folder, together with the compiled logic (mdll_cosim.vvp), and this deck
* is run from there.

.include "loop.inc"
.include "ring.inc"
.include "mdll_core.inc"
.param ref_period=2.5n

* supplies: the IP's blocks on vdd, kit cells and the REF driver on vdig
Vdd vdd 0 PWL(0 0 0.2n {vdd})
Vdig vdig 0 PWL(0 0 0.2n {vdd})

* REF with real edges from kit inverters
* The second pulse source takes over at REF edge step_edge (counted from 0) and moves
* that edge and every later one late by step.
Vrefa refsrc refmid PULSE(0 {vdd} 0.5n 20p 20p 1.23n {ref_period} {step_edge})
Vrefb refmid 0 PULSE(0 {vdd} {0.5n + step_edge*ref_period + step} 20p 20p 1.23n {ref_period})
Xrefa 0 vdig refsrc refb INVx2_ASAP7_75t_L
Xrefb 0 vdig refb ref INVx4_ASAP7_75t_L

* reset with restore, as on self-refresh exit
* The logic samples restore and the restore codes while rst_n is low, then runs FORCE
* and the bias settle, and starts the fine loop from the held codes.
Vrst rst 0 PWL(0 0 0.4n 0 0.42n {vdd})
Vrestore restore 0 {vdd}
Vsleep sleep 0 0
Vrb4 rb4 0 {floor(band/16) > 0.5 ? vdd : 0}
Vrb3 rb3 0 {floor(band/8) - 2*floor(band/16) > 0.5 ? vdd : 0}
Vrb2 rb2 0 {floor(band/4) - 2*floor(band/8) > 0.5 ? vdd : 0}
Vrb1 rb1 0 {floor(band/2) - 2*floor(band/4) > 0.5 ? vdd : 0}
Vrb0 rb0 0 {band - 2*floor(band/2) > 0.5 ? vdd : 0}
Vrf6 rf6 0 {floor(fine/64) > 0.5 ? vdd : 0}
Vrf5 rf5 0 {floor(fine/32) - 2*floor(fine/64) > 0.5 ? vdd : 0}
Vrf4 rf4 0 {floor(fine/16) - 2*floor(fine/32) > 0.5 ? vdd : 0}
Vrf3 rf3 0 {floor(fine/8) - 2*floor(fine/16) > 0.5 ? vdd : 0}
Vrf2 rf2 0 {floor(fine/4) - 2*floor(fine/8) > 0.5 ? vdd : 0}
Vrf1 rf1 0 {floor(fine/2) - 2*floor(fine/4) > 0.5 ? vdd : 0}
Vrf0 rf0 0 {fine - 2*floor(fine/2) > 0.5 ? vdd : 0}

* logic in d_cosim, both vectors MSB first
Atologic [rf6 rf5 rf4 rf3 rf2 rf1 rf0 rb4 rb3 rb2 rb1 rb0 restore sleep high passed miss early rst ref]
+ [drf6 drf5 drf4 drf3 drf2 drf1 drf0 drb4 drb3 drb2 drb1 drb0 drestore dsleep dhigh dpassed dmiss dearly drst dref]
+ to_logic
Alogic [drf6 drf5 drf4 drf3 drf2 drf1 drf0 drb4 drb3 drb2 drb1 drb0 drestore dsleep dhigh dpassed dmiss dearly drst dref]
+ [dlol dfail dready dlock dbc3 dbc2 dbc1 dbc0 den dringen dforce dchop ddc4 ddc3 ddc2 ddc1 ddc0
+ db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0] logic
Afromlogic [dlol dfail dready dlock dbc3 dbc2 dbc1 dbc0 den dringen dforce dchop ddc4 ddc3 ddc2 ddc1 ddc0
+ db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0]
+ [lol fail ready lock lbc3 lbc2 lbc1 lbc0 len ringen lforce lchop ldc4 ldc3 ldc2 ldc1 ldc0
+ lb4 lb3 lb2 lb1 lb0 lf6 lf5 lf4 lf3 lf2 lf1 lf0] from_logic
* One threshold only, because a band between two passes X, which Icarus takes as a
* second clock edge. Bridge and logic delays are set in ps, against the 1 ns default.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=10e-12 t_fall=10e-12
.model logic d_cosim simulation="ivlng" delay=1e-12 sim_args=["mdll_cosim.vvp"]
Clol lol 0 1f
Cfail fail 0 1f
Cready ready 0 1f
Clock lock 0 1f
Cringen ringen 0 1f

* control and code lines through kit cells, fine lines active low
Xbforce 0 vdig lforce force BUFx2_ASAP7_75t_L
Xbchop 0 vdig lchop chop BUFx2_ASAP7_75t_L
Xben 0 vdig len en BUFx2_ASAP7_75t_L
Xbbc3 0 vdig lbc3 bc3 BUFx2_ASAP7_75t_L
Xbbc2 0 vdig lbc2 bc2 BUFx2_ASAP7_75t_L
Xbbc1 0 vdig lbc1 bc1 BUFx2_ASAP7_75t_L
Xbbc0 0 vdig lbc0 bc0 BUFx2_ASAP7_75t_L
Xbdc4 0 vdig ldc4 dc4 BUFx2_ASAP7_75t_L
Xbdc3 0 vdig ldc3 dc3 BUFx2_ASAP7_75t_L
Xbdc2 0 vdig ldc2 dc2 BUFx2_ASAP7_75t_L
Xbdc1 0 vdig ldc1 dc1 BUFx2_ASAP7_75t_L
Xbdc0 0 vdig ldc0 dc0 BUFx2_ASAP7_75t_L
Xbb4 0 vdig lb4 b4 BUFx2_ASAP7_75t_L
Xbb3 0 vdig lb3 b3 BUFx2_ASAP7_75t_L
Xbb2 0 vdig lb2 b2 BUFx2_ASAP7_75t_L
Xbb1 0 vdig lb1 b1 BUFx2_ASAP7_75t_L
Xbb0 0 vdig lb0 b0 BUFx2_ASAP7_75t_L
Xbf6 0 vdig lf6 f6 INVx2_ASAP7_75t_L
Xbf5 0 vdig lf5 f5 INVx2_ASAP7_75t_L
Xbf4 0 vdig lf4 f4 INVx2_ASAP7_75t_L
Xbf3 0 vdig lf3 f3 INVx2_ASAP7_75t_L
Xbf2 0 vdig lf2 f2 INVx2_ASAP7_75t_L
Xbf1 0 vdig lf1 f1 INVx2_ASAP7_75t_L
Xbf0 0 vdig lf0 f0 INVx2_ASAP7_75t_L

* core, outputs into 30 fF each
Xcore ref force b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 dc4 dc3 dc2 dc1 dc0 en bc3 bc2 bc1 bc0 chop
+ early miss passed high ckoutp ckoutn vdd 0 mdll_core
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* A supply ramp with uic stands in for the operating point, which the dynamic latches
* leave undefined. Backward Euler, because trap and second-order gear stall on the
* detector's decision, and 2 ps, because larger steps stall there too. ngspice lowers
* trtol to 1 for the XSPICE devices, and we leave it there: xtrtol=3 and 7 save a
* quarter and a third of the iterations, but both stalled on a balanced decision in lock.
.option method=gear maxord=1
.tran 2p {loop_stop} uic

.control
save v(xcore.xring.refp) v(xcore.xring.refn) v(xcore.xring.o4p) v(xcore.xring.o4n)
+ v(xcore.xring.o1p) v(xcore.xring.o1n) v(xcore.sel) v(ckoutp) v(lock) v(force) v(early) v(miss)
+ v(passed) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) i(vdd)
run
let refd = v(xcore.xring.refp)-v(xcore.xring.refn)
let fbd = v(xcore.xring.o4n)-v(xcore.xring.o4p)
let first = v(xcore.xring.o1p)-v(xcore.xring.o1n)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.dat refd fbd first v(xcore.sel) v(ckoutp) v(lock) v(force) v(early) v(miss) v(passed)
+ v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) supply
echo run_complete
.endc
.end
