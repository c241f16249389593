* CML 2:1 mux-delay stage, also used as ref_stage
.subckt ring_stage INP INN FBP FBN SEL SELB OUTP OUTN TAIL VDD VSS

* loads
R1 VDD OUTP {700*rscale} $ about 250 mV swing at tt with both tails
R2 VDD OUTN {700*rscale}

* REF pair
N1 OUTN INP SREF VSS nmos_lvt l=20n nfin=48
N2 OUTP INN SREF VSS nmos_lvt l=20n nfin=48

* ring feedback pair
N3 OUTN FBP SFB VSS nmos_lvt l=20n nfin=48 $ same as the REF pair
N4 OUTP FBN SFB VSS nmos_lvt l=20n nfin=48

* select switches
N5 SREF SEL COM VSS nmos_lvt l=20n nfin=48 $ small drop, keeps COM up for the tail
N6 SFB SELB COM VSS nmos_lvt l=20n nfin=48

* tail
N7 COM TAIL VSS VSS nmos_lvt l=20n nfin=32 $ about 360 uA with TAIL below 0.48 V at slow corners and low R

* COM charge reservoir
* SEL and SELB both sit below COM plus a threshold for some picoseconds at every
* switchover, and the parked source node of the pair coming on dumps its charge
* into COM. This capacitor holds COM through both, where a bleed current on the
* off pair would make that pair conduct.
CCOM COM VSS {150f*cscale} $ COM dip under 30 mV at 360 uA and C -20%

* cross-coupled pair
* Regeneration makes every stage switch hard, so the ring settles close to the
* full swing within its half period, as the replica stages driven by REF do.
N8 OUTN OUTP XCOM VSS nmos_lvt l=20n nfin=20
N9 OUTP OUTN XCOM VSS nmos_lvt l=20n nfin=20
N10 XCOM TAIL VSS VSS nmos_lvt l=20n nfin=12 $ in proportion to N7; a stronger latch stalls the operating point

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
Cw13 XCOM VSS {0.15f*wscale}
.ends
