* 5-bit band capacitor bank on one ring node
.subckt band_bank NODE B4 B3 B2 B1 B0 VDD VSS

* fixed part
CB NODE VSS {24f*cscale} $ sets band 0 near 3.8 GHz at ss

* Each capacitor was trimmed from the simulated band steps with the wire loads
* included, and all five were then scaled by 1.15 to keep 2.4 GHz within reach
* at ff after the ring stage changed. RK holds an off switch net near VSS,
* because without it the net is pumped through the switch and the ring drifts
* 0.3% in 50 ns at ss.

* bit 4
C4 NODE X4 {47.7f*cscale}
N4 X4 B4 VSS VSS nmos_lvt l=20n nfin=41 $ on resistance times C near 5 ps
RK4 X4 VSS {100k*rscale} $ holds the net against the pumping and adds about 1% to the load conductance

* bit 3
C3 NODE X3 {23.64f*cscale}
N3 X3 B3 VSS VSS nmos_lvt l=20n nfin=21
RK3 X3 VSS {100k*rscale}

* bit 2
C2 NODE X2 {11.64f*cscale}
N2 X2 B2 VSS VSS nmos_lvt l=20n nfin=10
RK2 X2 VSS {100k*rscale}

* bit 1
C1 NODE X1 {5.62f*cscale}
N1 X1 B1 VSS VSS nmos_lvt l=20n nfin=6
RK1 X1 VSS {100k*rscale}

* bit 0
C0 NODE X0 {2.84f*cscale}
N0 X0 B0 VSS VSS nmos_lvt l=20n nfin=2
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
