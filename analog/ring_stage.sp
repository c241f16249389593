* CML 2:1 mux-delay stage, also used as ref_stage
.subckt ring_stage INP INN FBP FBN SEL SELB OUTP OUTN TAIL VDD VSS

* loads
R1 VDD OUTP {1.1k*rscale} $ about 160 mV swing in the ring at the real tail current
R2 VDD OUTN {1.1k*rscale}

* REF pair
N1 OUTN INP SREF VSS nmos_lvt l=20n nfin=64 $ weak inversion, gain 2 at ss
N2 OUTP INN SREF VSS nmos_lvt l=20n nfin=64

* ring feedback pair
N3 OUTN FBP SFB VSS nmos_lvt l=20n nfin=64 $ same as the REF pair
N4 OUTP FBN SFB VSS nmos_lvt l=20n nfin=64

* select switches
N5 SREF SEL COM VSS nmos_lvt l=20n nfin=48 $ small drop, keeps COM up for the tail
N6 SFB SELB COM VSS nmos_lvt l=20n nfin=48

* tail
* At 0.7 V the tail runs in triode with about 0.28 V across it, so it carries
* about 215 uA, not the 250 uA of a saturated 8-fin device.
N7 COM TAIL VSS VSS nmos_lvt l=20n nfin=8 $ 31.25 uA per fin from the bias_dac

* wire loads
Cw1 INP VSS {0.15f*wscale}
Cw2 INN VSS {0.15f*wscale}
Cw3 FBP VSS {0.15f*wscale}
Cw4 FBN VSS {0.15f*wscale}
Cw5 SEL VSS {0.15f*wscale}
Cw6 SELB VSS {0.15f*wscale}
Cw7 OUTP VSS {0.15f*wscale}
Cw8 OUTN VSS {0.15f*wscale}
Cw9 TAIL VSS {0.15f*wscale}
Cw10 SREF VSS {0.15f*wscale}
Cw11 SFB VSS {0.15f*wscale}
Cw12 COM VSS {0.15f*wscale}
.ends
