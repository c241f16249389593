MDLL controller in d_cosim, smoke test at 400 MHz REF
* Run from a folder holding mdll_cosim.vvp (lower-case name, because ngspice lowers the
* case of sim_args): iverilog -g2012 -s mdll_cosim -o mdll_cosim.vvp rtl/*.sv

.param vdd=0.7

* REF behind a source resistance, 15 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 15p 15p 1.235n 2.5n)
rref ref_source ref 100
cref ref 0 2f

* reset with restore from band 16 fine 21, detector votes held early
vrst rst_n 0 pwl(0 0 5n 0 5.015n {vdd})
vearly early 0 {vdd}
vmiss miss 0 0
vpassed passed 0 0
vhigh high 0 {vdd}
vsleep sleep 0 0
vrestore restore 0 {vdd}
vlow low 0 0
vhigh_code high_code 0 {vdd}

* MSB first: restore_fine (21), restore_band (16), restore, sr_req, high, passed, miss, early, rst_n, ref_clk
aadc [low low high low high low high
+     high_code low low low low
+     restore sleep high passed miss early rst_n ref]
+    [drf6 drf5 drf4 drf3 drf2 drf1 drf0 drb4 drb3 drb2 drb1 drb0
+     drestore dsleep dhigh dpassed dmiss dearly drst dref] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* controller, out[28:0] = lol cal_fail ready lock bias[3:0] bias_en ring_en force chop dcc[4:0] band[4:0] fine[6:0]
actrl [drf6 drf5 drf4 drf3 drf2 drf1 drf0 drb4 drb3 drb2 drb1 drb0
+      drestore dsleep dhigh dpassed dmiss dearly drst dref]
+     [dlol dfail dready dlock dbc3 dbc2 dbc1 dbc0 den dringen dforce dchop ddc4 ddc3 ddc2 ddc1 ddc0
+      db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0] ctrl
.model ctrl d_cosim simulation="ivlng" delay=1e-12 sim_args=["mdll_cosim.vvp"]

* outputs back to analog nets
adac [dlock dforce den db4 df6 df5 df4 df3 df2 df1 df0]
+    [lock force en b4 f6 f5 f4 f3 f2 f1 f0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
cf6 f6 0 1f
cf5 f5 0 1f
cf4 f4 0 1f
cf3 f3 0 1f
cf2 f2 0 1f
cf1 f1 0 1f
cf0 f0 0 1f
cforce force 0 1f
clock lock 0 1f
cen en 0 1f
cb4 b4 0 1f

.options method=trap
.tran 2p 100n 0 10p

* FORCE release and FINE at the end of the run
* The votes are all early, so the code must rise from 21 after the release.
.meas tran force_released when v(force)='vdd/2' fall=1
.meas tran force_released_ns param='force_released*1e9'
.meas tran bias_enabled when v(en)='vdd/2' rise=1
.meas tran band_msb find v(b4) at=100n
.meas tran f6 find v(f6) at=100n
.meas tran f5 find v(f5) at=100n
.meas tran f4 find v(f4) at=100n
.meas tran f3 find v(f3) at=100n
.meas tran f2 find v(f2) at=100n
.meas tran f1 find v(f1) at=100n
.meas tran f0 find v(f0) at=100n
.meas tran fine_final param='(64*f6 + 32*f5 + 16*f4 + 8*f3 + 4*f2 + 2*f1 + f0) / vdd'

.end
