* Behavioural stand-ins for the first loop closure, with the ports of the transistor blocks.
* Include this file ahead of the cell netlists: ngspice keeps the first definition of a subcircuit.

.model sw_code sw vt={vdd/2} vh=0.01 ron=50 roff=1e9
.model stand_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model stand_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12
.model stand_dff d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=1e-12 fall_delay=1e-12
.model stand_and d_and rise_delay=1e-12 fall_delay=1e-12
.model stand_inv d_inverter rise_delay=1e-12 fall_delay=1e-12
.model stand_xor d_xor rise_delay=1e-12 fall_delay=1e-12
.model stand_or d_or rise_delay=1e-12 fall_delay=1e-12

* CML mux stage: tail current steered by tanh of the selected input
.subckt ring_stage INP INN FBP FBN SEL SELB OUTP OUTN TAIL VDD VSS
Rp VDD OUTP {1k*rscale}
Rn VDD OUTN {1k*rscale}
Cp OUTP VSS 3f
Cn OUTN VSS 3f
Bsteer VSS x V = (0.5 + 0.5*tanh(40*(v(SEL)-v(SELB))))*tanh(12*(v(INP)-v(INN)))
+ + (0.5 - 0.5*tanh(40*(v(SEL)-v(SELB))))*tanh(12*(v(FBP)-v(FBN)))
Bn OUTN VSS I = 250u*(1 + v(x))/2
Bp OUTP VSS I = 250u*(1 - v(x))/2
.ends

.subckt band_bank NODE B4 B3 B2 B1 B0 VDD VSS
C0 NODE VSS 20f
S4 NODE n4 B4 VSS sw_code
C4 n4 VSS 32f
S3 NODE n3 B3 VSS sw_code
C3 n3 VSS 16f
S2 NODE n2 B2 VSS sw_code
C2 n2 VSS 8f
S1 NODE n1 B1 VSS sw_code
C1 n1 VSS 4f
S0 NODE n0 B0 VSS sw_code
C0b n0 VSS 2f
.ends

.subckt fine_bank NODE F6 F5 F4 F3 F2 F1 F0 VDD VSS
C6 NODE m6 1.92f
C5 NODE m5 0.96f
C4 NODE m4 0.48f
C3 NODE m3 0.24f
C2 NODE m2 0.12f
C1 NODE m1 0.06f
C0 NODE m0 0.03f
S6 m6 VSS F6 VSS sw_code
S5 m5 VSS F5 VSS sw_code
S4 m4 VSS F4 VSS sw_code
S3 m3 VSS F3 VSS sw_code
S2 m2 VSS F2 VSS sw_code
S1 m1 VSS F1 VSS sw_code
S0 m0 VSS F0 VSS sw_code
.ends

.subckt ref_buffer REF REFP REFN VDD VSS
Bp REFP VSS V = v(VDD) - 0.125 + 0.125*tanh(40*(v(REF)-v(VDD)/2))
Bn REFN VSS V = v(VDD) - 0.125 - 0.125*tanh(40*(v(REF)-v(VDD)/2))
.ends

.subckt cml2cmos INP INN OUT VDD VSS
Bout x VSS V = v(VDD)/2*(1 + tanh(60*(v(INP)-v(INN))))
Rout x OUT 1k
Cout OUT VSS 10f
.ends

.subckt bias_dac EN CODE3 CODE2 CODE1 CODE0 TAIL VDD VSS
Bt TAIL VSS V = 0.4*(v(EN) > v(VDD)/2)
.ends

* Counter: three toggle flops, preset to seven by FORCE
.subckt div8 CK FORCE Q2 Q1 Q0 TC VDD VSS
Aclk [CK FORCE] [d_ck d_force] stand_adc
A0 d_q0b d_ck d_force NULL d_q0 d_q0b stand_dff
Ax1 [d_q0 d_q1] d_t1 stand_xor
A1 d_t1 d_ck d_force NULL d_q1 d_q1b stand_dff
Aa2 [d_q0 d_q1] d_c2 stand_and
Ax2 [d_c2 d_q2] d_t2 stand_xor
A2 d_t2 d_ck d_force NULL d_q2 d_q2b stand_dff
Atc [d_q0 d_q1 d_q2] d_tc stand_and
Aout [d_q2 d_q1 d_q0 d_tc] [Q2 Q1 Q0 TC] stand_dac
.ends

* Select: TC on the rising tap edge, cleared half a period later on the falling one
.subckt sel_gen CKT TC FORCE SEL SELB VDD VSS
Ain [CKT TC FORCE] [d_ckt d_tc d_force] stand_adc
A1 d_tc d_ckt d_force NULL d_q1 d_q1b stand_dff
A2 d_q1 ~d_ckt NULL d_force d_q2 d_q2b stand_dff
Aw [d_q1 d_q2b] d_win stand_and
Asel [d_win d_force] d_sel stand_or
Ainv d_sel d_selb stand_inv
Aout [d_sel d_selb] [SEL SELB] stand_dac
.ends

* Detector: EARLY samples D and SEL, MISS samples SEL low, both on CK
* PASSED is held low, so this stand-in can't tell a fast ring from a slow one.
.subckt bbpd CK D SEL EARLY MISS PASSED VDD VSS
Ain [CK D SEL VSS] [d_ck d_d d_sel d_low] stand_adc
Ag [d_d d_sel] d_gated stand_and
Ae d_gated d_ck NULL NULL d_early d_earlyb stand_dff
Am d_sel d_ck NULL NULL d_selq d_miss stand_dff
Aout [d_early d_miss d_low] [EARLY MISS PASSED] stand_dac
.ends
