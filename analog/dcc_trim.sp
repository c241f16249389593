* dcc_trim: CML buffer whose load balance is set by a 5-bit offset-binary code
.subckt dcc_trim INP INN D4 D3 D2 D1 D0 OUTP OUTN TAIL VDD VSS

* input pair and tail
N1 OUTN INP COM VSS nmos_lvt l=20n nfin=16 $ low Vgs keeps the tail out of deep triode
N2 OUTP INN COM VSS nmos_lvt l=20n nfin=16 $ matches N1
N3 COM TAIL VSS VSS nmos_lvt l=20n nfin=24 $ in proportion to the ring tail, about 200 uA at tt

* fixed loads
R1 VDD OUTP {1.27k*rscale}
R2 VDD OUTN {1.27k*rscale}

* Rounding the output edges toward a sine makes the trim offset worth more time at the crossing.
C1 OUTP VSS {50f*cscale}
C2 OUTN VSS {50f*cscale}

* code inverters
N10 D4B D4 VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N11 D4B D4 VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum
N12 D3B D3 VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N13 D3B D3 VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum
N14 D2B D2 VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N15 D2B D2 VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum
N16 D1B D1 VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N17 D1B D1 VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum
N18 D0B D0 VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N19 D0B D0 VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum

* OUTP trim loads, on when the bit is 1
* Each switch has as many fins as its branch has units, so the switch keeps the same share of every branch and the steps stay binary.
N20 SP4 D4B VDD VDD pmos_lvt l=20n nfin=16 $ 16 units
R20 SP4 OUTP {75k/16*rscale}
N21 SP3 D3B VDD VDD pmos_lvt l=20n nfin=8 $ 8 units
R21 SP3 OUTP {75k/8*rscale}
N22 SP2 D2B VDD VDD pmos_lvt l=20n nfin=4 $ 4 units
R22 SP2 OUTP {75k/4*rscale}
N23 SP1 D1B VDD VDD pmos_lvt l=20n nfin=2 $ 2 units
R23 SP1 OUTP {75k/2*rscale}
N24 SP0 D0B VDD VDD pmos_lvt l=20n nfin=1 $ 1 unit
R24 SP0 OUTP {75k*rscale}

* OUTN trim loads, on when the bit is 0
N30 SN4 D4 VDD VDD pmos_lvt l=20n nfin=16 $ 16 units
R30 SN4 OUTN {75k/16*rscale}
N31 SN3 D3 VDD VDD pmos_lvt l=20n nfin=8 $ 8 units
R31 SN3 OUTN {75k/8*rscale}
N32 SN2 D2 VDD VDD pmos_lvt l=20n nfin=4 $ 4 units
R32 SN2 OUTN {75k/4*rscale}
N33 SN1 D1 VDD VDD pmos_lvt l=20n nfin=2 $ 2 units
R33 SN1 OUTN {75k/2*rscale}
N34 SN0 D0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 unit
R34 SN0 OUTN {75k*rscale}

* The extra unit on OUTN puts the balance at code 16 rather than 15.5.
N35 SNX VSS VDD VDD pmos_lvt l=20n nfin=1 $ 1 unit, always on
R35 SNX OUTN {75k*rscale}

* wire loads
Cw1 INP VSS {0.15f*wscale}
Cw2 INN VSS {0.15f*wscale}
Cw3 D4 VSS {0.15f*wscale}
Cw4 D3 VSS {0.15f*wscale}
Cw5 D2 VSS {0.15f*wscale}
Cw6 D1 VSS {0.15f*wscale}
Cw7 D0 VSS {0.15f*wscale}
Cw8 OUTP VSS {0.15f*wscale}
Cw9 OUTN VSS {0.15f*wscale}
Cw10 TAIL VSS {0.15f*wscale}
Cw11 COM VSS {0.15f*wscale}
Cw12 D4B VSS {0.15f*wscale}
Cw13 D3B VSS {0.15f*wscale}
Cw14 D2B VSS {0.15f*wscale}
Cw15 D1B VSS {0.15f*wscale}
Cw16 D0B VSS {0.15f*wscale}
Cw17 SP4 VSS {0.15f*wscale}
Cw18 SP3 VSS {0.15f*wscale}
Cw19 SP2 VSS {0.15f*wscale}
Cw20 SP1 VSS {0.15f*wscale}
Cw21 SP0 VSS {0.15f*wscale}
Cw22 SN4 VSS {0.15f*wscale}
Cw23 SN3 VSS {0.15f*wscale}
Cw24 SN2 VSS {0.15f*wscale}
Cw25 SN1 VSS {0.15f*wscale}
Cw26 SN0 VSS {0.15f*wscale}
Cw27 SNX VSS {0.15f*wscale}
.ends dcc_trim
