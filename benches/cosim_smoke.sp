MDLL controller in d_cosim, smoke test at 400 MHz REF
* Run from a folder holding mdll_cosim.vvp (lower-case name, ngspice lowers the case of sim_args)

.param vdd=0.7

* REF behind a source resistance, 15 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 15p 15p 1.235n 2.5n)
rref ref_source ref 100
cref ref 0 2f

* Reset, run and detector votes
vrst rst_n 0 pwl(0 0 5n 0 5.015n {vdd})
vrun run 0 pwl(0 0 10n 0 10.015n {vdd})
vearly early 0 {vdd}
vmiss miss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* Bit order is MSB first: in[16:10] fine_preset (21), in[9:5] band_preset (16),
* in[4] miss, in[3] early, in[2] run, in[1] rst_n, in[0] ref_clk
aadc [low low high low high low high
+     high low low low low
+     miss early run rst_n ref]
+    [dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0
+     dbp4 dbp3 dbp2 dbp1 dbp0
+     dmiss dearly drun drst dref] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Controller, out[15:0] = rail lol lock force_ring band[4:0] fine[6:0]
actrl [dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 dbp4 dbp3 dbp2 dbp1 dbp0 dmiss dearly drun drst dref]
+     [drail dlol dlock dforce db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0] ctrl
.model ctrl d_cosim simulation="ivlng" delay=1e-12 sim_args=["mdll_cosim.vvp"]

* Codes back to analog nets
adac [drail dlol dlock dforce db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0]
+    [rail lol lock force b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0] dac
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

.options method=trap
.tran 2p 100n 0 10p

* FINE read back at the end of the run
.meas tran force_released when v(force)='vdd/2' fall=1
.meas tran force_released_ns param='force_released*1e9'
.meas tran f6 find v(f6) at=100n
.meas tran f5 find v(f5) at=100n
.meas tran f4 find v(f4) at=100n
.meas tran f3 find v(f3) at=100n
.meas tran f2 find v(f2) at=100n
.meas tran f1 find v(f1) at=100n
.meas tran f0 find v(f0) at=100n
.meas tran fine_final param='(64*f6 + 32*f5 + 16*f4 + 8*f3 + 4*f2 + 2*f1 + f0) / vdd'

.end
