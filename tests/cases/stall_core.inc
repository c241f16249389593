* Stand-in core and kit cells for the locked deck, whose core stalls at 11.5 ns
* A relaxation loop with no delay and a hard threshold has no transient solution past its start,
* so ngspice reports "Timestep too small" there, between the first and second window slots.
.param vdd=0.7
.param band=7 fine=64 dcc=16 bias=8
.param force_end=0.600n
.param vote_read=10.900n window=3 ref_period=2.5n
.param step_edge=15 step=20p
.param loop_stop=43.620n
.param probes=0
.param locked_step=2p
.option method=trap

.subckt INVx2_ASAP7_75t_L VSS VDD A Y
B1 Yi VSS V = 0.7 - v(A)
R1 Yi Y 100
.ends
.subckt INVx4_ASAP7_75t_L VSS VDD A Y
B1 Yi VSS V = 0.7 - v(A)
R1 Yi Y 100
.ends
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
B1 Yi VSS V = v(A)
R1 Yi Y 100
.ends

.subckt mdll_core REF FORCE B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 DC4 DC3 DC2 DC1 DC0
+ EN BC3 BC2 BC1 BC0 CHOP EARLY MISS PASSED HIGH CKOUTP CKOUTN VDD VSS
Bkick x VSS V = time > 11.5n ? (v(y) > 0.35 ? 0 : 0.7) : 0
Rkick x y 1k
Ckick y VSS 1f
Rearly EARLY VSS 1k
Rmiss MISS VSS 1k
Rpassed PASSED VSS 1k
Rp CKOUTP VSS 1k
Rn CKOUTN VSS 1k
Rhigh HIGH VSS 1k
.ends
