* 7-bit fine load bank on one ring node
.subckt fine_bank NODE F6 F5 F4 F3 F2 F1 F0 VDD VSS

* MOS capacitors
* A capacitor on the ring node is inverted only while its line is low, so the
* lines are active low. The core drives them from kit inverters, which also
* keeps the sense of the logic's FINE code (a higher code is more capacitance).
NC6 F6 NODE F6 VSS nmos_lvt l=20n nfin=64
NC5 F5 NODE F5 VSS nmos_lvt l=20n nfin=32
NC4 F4 NODE F4 VSS nmos_lvt l=20n nfin=16
NC3 F3 NODE F3 VSS nmos_lvt l=20n nfin=8
NC2 F2 NODE F2 VSS nmos_lvt l=20n nfin=4
NC1 F1 NODE F1 VSS nmos_lvt l=20n nfin=2
NC0 F0 NODE F0 VSS nmos_lvt l=20n nfin=1 $ one fin switches 0.042 fF at tt

* wire loads
Cw1 NODE VSS {0.15f*wscale}
Cw2 F6 VSS {0.15f*wscale}
Cw3 F5 VSS {0.15f*wscale}
Cw4 F4 VSS {0.15f*wscale}
Cw5 F3 VSS {0.15f*wscale}
Cw6 F2 VSS {0.15f*wscale}
Cw7 F1 VSS {0.15f*wscale}
Cw8 F0 VSS {0.15f*wscale}
.ends
