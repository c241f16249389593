* 5-bit band capacitor bank on one ring node
.subckt band_bank NODE B4 B3 B2 B1 B0 VDD VSS

* fixed part
CB NODE VSS {26.8f*cscale} $ band 0 near 3.3 GHz at ss, -20 °C with doubled wires

* Each bit is a capacitor and a MOS capacitor in parallel behind one switch.
* The capacitor's step follows R times C and is about 2.4 times longer at ss
* than at ff, while the MOS capacitor adds nearly the same time at every corner,
* as the fine bank does. The MOS share stretches the bands at ff, where the
* slowest band runs fastest when hot at 0.735 V, and the capacitors give up as
* much of the ss step, so the carries of the landing rule stay where they were.
* Bits 1 to 4 are exactly binary at 0.843 fF and one MOS fin per switch fin, so
* every switch adds the same RC. The carries then follow bit 0 alone.
* RK holds an off switch net near VSS, because without it the net is pumped
* through the switch and the ring drifts 0.3% in 50 ns at ss.

* bit 4
C4 NODE X4 {40.471f*cscale} $ band step as small as the landing rule allows at ss
NC4 X4 NODE X4 VSS nmos_lvt l=20n nfin=48 $ 3 fins a band LSB put band 31 near 2.37 GHz at ff, 105 °C, 0.735 V
N4 X4 B4 VSS VSS nmos_lvt l=20n nfin=48 $ at 40 fins the MOS share cost the ring 0.3% of its swing at ss with R and C at -20%
RK4 X4 VSS {100k*rscale} $ holds the net against the pumping and adds about 1% to the load conductance

* bit 3
C3 NODE X3 {20.236f*cscale}
NC3 X3 NODE X3 VSS nmos_lvt l=20n nfin=24
N3 X3 B3 VSS VSS nmos_lvt l=20n nfin=24
RK3 X3 VSS {100k*rscale}

* bit 2
C2 NODE X2 {10.118f*cscale}
NC2 X2 NODE X2 VSS nmos_lvt l=20n nfin=12
N2 X2 B2 VSS VSS nmos_lvt l=20n nfin=12
RK2 X2 VSS {100k*rscale}

* bit 1
C1 NODE X1 {5.059f*cscale}
NC1 X1 NODE X1 VSS nmos_lvt l=20n nfin=6
N1 X1 B1 VSS VSS nmos_lvt l=20n nfin=6
RK1 X1 VSS {100k*rscale}

* bit 0
* C0 is half of C1, and its switch is wider than half of bit 1's, which keeps
* bit 0 within 0.97 to 1.02 of half of bit 1 over corners and wire loads.
* Doubled wires take 2 to 3% of bit 0's share.
C0 NODE X0 {2.529f*cscale}
NC0 X0 NODE X0 VSS nmos_lvt l=20n nfin=3
N0 X0 B0 VSS VSS nmos_lvt l=20n nfin=4 $ with three fins the carry into bit 2 was 3% longer at ss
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
