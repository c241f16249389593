* 7-bit fine load bank on one ring node
.subckt fine_bank NODE F6 F5 F4 F3 F2 F1 F0 VDD VSS

* code inverters
* A MOS capacitor on the ring node is inverted only with its line low, so every
* code line is inverted here to make a higher code give more capacitance.
NU6 D6 F6 VDD VDD pmos_lvt l=20n nfin=8 $ RC under 3 ps with its capacitor
ND6 D6 F6 VSS VSS nmos_lvt l=20n nfin=8
NU5 D5 F5 VDD VDD pmos_lvt l=20n nfin=4
ND5 D5 F5 VSS VSS nmos_lvt l=20n nfin=4
NU4 D4 F4 VDD VDD pmos_lvt l=20n nfin=2
ND4 D4 F4 VSS VSS nmos_lvt l=20n nfin=2
NU3 D3 F3 VDD VDD pmos_lvt l=20n nfin=1
ND3 D3 F3 VSS VSS nmos_lvt l=20n nfin=1
NU2 D2 F2 VDD VDD pmos_lvt l=20n nfin=1
ND2 D2 F2 VSS VSS nmos_lvt l=20n nfin=1
NU1 D1 F1 VDD VDD pmos_lvt l=20n nfin=1
ND1 D1 F1 VSS VSS nmos_lvt l=20n nfin=1
NU0 D0 F0 VDD VDD pmos_lvt l=20n nfin=1
ND0 D0 F0 VSS VSS nmos_lvt l=20n nfin=1

* MOS capacitors
NC6 D6 NODE D6 VSS nmos_lvt l=20n nfin=64
NC5 D5 NODE D5 VSS nmos_lvt l=20n nfin=32
NC4 D4 NODE D4 VSS nmos_lvt l=20n nfin=16
NC3 D3 NODE D3 VSS nmos_lvt l=20n nfin=8
NC2 D2 NODE D2 VSS nmos_lvt l=20n nfin=4
NC1 D1 NODE D1 VSS nmos_lvt l=20n nfin=2
NC0 D0 NODE D0 VSS nmos_lvt l=20n nfin=1 $ one fin switches 0.042 fF at tt

* wire loads
Cw1 NODE VSS {0.15f*wscale}
Cw2 F6 VSS {0.15f*wscale}
Cw3 F5 VSS {0.15f*wscale}
Cw4 F4 VSS {0.15f*wscale}
Cw5 F3 VSS {0.15f*wscale}
Cw6 F2 VSS {0.15f*wscale}
Cw7 F1 VSS {0.15f*wscale}
Cw8 F0 VSS {0.15f*wscale}
Cw9 D6 VSS {0.15f*wscale}
Cw10 D5 VSS {0.15f*wscale}
Cw11 D4 VSS {0.15f*wscale}
Cw12 D3 VSS {0.15f*wscale}
Cw13 D2 VSS {0.15f*wscale}
Cw14 D1 VSS {0.15f*wscale}
Cw15 D0 VSS {0.15f*wscale}
.ends
