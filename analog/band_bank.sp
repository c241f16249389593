* 5-bit band capacitor bank on one ring node
.subckt band_bank NODE B4 B3 B2 B1 B0 VDD VSS

* fixed part
CB NODE VSS {26.8f*cscale} $ band 0 near 3.3 GHz at ss with doubled wires, band 31 near 2.34 GHz at ff

* Bits 1 to 4 are exactly binary at 1.08 fF per switch fin, so every switch
* adds the same RC and the four bits keep equal shares of their steps (within 2%
* at every corner and wire load). The carries then follow bit 0 alone.
* RK holds an off switch net near VSS, because without it the net is pumped
* through the switch and the ring drifts 0.3% in 50 ns at ss.

* bit 4
C4 NODE X4 {43.2f*cscale} $ band step as small as the range allows, with about 2.4% to spare at 3.2 GHz (ss) and 2.4 GHz (ff)
N4 X4 B4 VSS VSS nmos_lvt l=20n nfin=40 $ on resistance times C near 5 ps
RK4 X4 VSS {100k*rscale} $ holds the net against the pumping and adds about 1% to the load conductance

* bit 3
C3 NODE X3 {21.6f*cscale}
N3 X3 B3 VSS VSS nmos_lvt l=20n nfin=20
RK3 X3 VSS {100k*rscale}

* bit 2
C2 NODE X2 {10.8f*cscale}
N2 X2 B2 VSS VSS nmos_lvt l=20n nfin=10
RK2 X2 VSS {100k*rscale}

* bit 1
C1 NODE X1 {5.4f*cscale}
N1 X1 B1 VSS VSS nmos_lvt l=20n nfin=5
RK1 X1 VSS {100k*rscale}

* bit 0
* Doubled wires take 4 to 5% of bit 0's share at tt and ff and 7% at ss. C0 is
* 1.5% above half of C1, which keeps bit 0 within 0.96 to 1.05 of half of bit 1
* over corners and wire loads.
C0 NODE X0 {2.74f*cscale}
N0 X0 B0 VSS VSS nmos_lvt l=20n nfin=3 $ with two fins bit 0 kept 8% less of its step than the big bits at ss
RK0 X0 VSS {100k*rscale}

* wire loads
Cw1 NODE VSS {0.15f*wscale}
Cw2 B4 VSS {0.15f*wscale}
Cw3 B3 VSS {0.15f*wscale}
Cw4 B2 VSS {0.15f*wscale}
Cw5 B1 VSS {0.15f*wscale}
Cw6 B0 VSS {0.15f*wscale}
Cw7 X4 VSS {0.15f*wscale}
Cw8 X3 VSS {0.15f*wscale}
Cw9 X2 VSS {0.15f*wscale}
Cw10 X1 VSS {0.15f*wscale}
Cw11 X0 VSS {0.15f*wscale}
.ends
