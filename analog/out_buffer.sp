* out_buffer: CML to CMOS output driver with complementary outputs
.subckt out_buffer INP INN OUTP OUTN VDD VSS

* A side amplifier, YA follows INN
N1 XA INN TA VSS nmos_lvt l=20n nfin=16 $ offset sets the duty error that the detector can't see
N2 YA INP TA VSS nmos_lvt l=20n nfin=16 $ matches N1
N3 TA VDD VSS VSS nmos_lvt l=20n nfin=8 $ self-biased tail, about 160 uA, same density as the pair
N4 XA XA VDD VDD pmos_lvt l=20n nfin=16 $ mirror, sized for the tail current
N5 YA XA VDD VDD pmos_lvt l=20n nfin=16 $ matches N4

* B side amplifier, YB follows INP
N6 XB INP TB VSS nmos_lvt l=20n nfin=16 $ as N1
N7 YB INN TB VSS nmos_lvt l=20n nfin=16 $ as N2
N8 TB VDD VSS VSS nmos_lvt l=20n nfin=8 $ as N3
N9 XB XB VDD VDD pmos_lvt l=20n nfin=16 $ as N4
N10 YB XB VDD VDD pmos_lvt l=20n nfin=16 $ as N5

* first inverters
N11 ZA YA VSS VSS nmos_lvt l=20n nfin=2 $ light load on the amplifier
N12 ZA YA VDD VDD pmos_lvt l=20n nfin=3 $ trip point at the amplifier midlevel, which sits above VDD/2
N13 ZB YB VSS VSS nmos_lvt l=20n nfin=2 $ as N11
N14 ZB YB VDD VDD pmos_lvt l=20n nfin=3 $ as N12

* cross-coupling, weaker than the first inverters
N15 ZB ZA VSS VSS nmos_lvt l=20n nfin=1 $ a third of the drive at ZB
N16 ZB ZA VDD VDD pmos_lvt l=20n nfin=1 $ a third of the drive at ZB
N17 ZA ZB VSS VSS nmos_lvt l=20n nfin=1 $ as N15
N18 ZA ZB VDD VDD pmos_lvt l=20n nfin=1 $ as N16

* second inverters
N19 WA ZA VSS VSS nmos_lvt l=20n nfin=5 $ taper of about 3
N20 WA ZA VDD VDD pmos_lvt l=20n nfin=6 $ taper of about 3
N21 WB ZB VSS VSS nmos_lvt l=20n nfin=5 $ as N19
N22 WB ZB VDD VDD pmos_lvt l=20n nfin=6 $ as N20

* output drivers
N23 OUTP WA VSS VSS nmos_lvt l=20n nfin=16 $ 30 fF at 3.2 GHz
N24 OUTP WA VDD VDD pmos_lvt l=20n nfin=20 $ 30 fF at 3.2 GHz
N25 OUTN WB VSS VSS nmos_lvt l=20n nfin=16 $ as N23
N26 OUTN WB VDD VDD pmos_lvt l=20n nfin=20 $ as N24

* wire loads
Cw1 INP VSS {0.15f*wscale}
Cw2 INN VSS {0.15f*wscale}
Cw3 OUTP VSS {0.15f*wscale}
Cw4 OUTN VSS {0.15f*wscale}
Cw5 XA VSS {0.15f*wscale}
Cw6 YA VSS {0.15f*wscale}
Cw7 TA VSS {0.15f*wscale}
Cw8 XB VSS {0.15f*wscale}
Cw9 YB VSS {0.15f*wscale}
Cw10 TB VSS {0.15f*wscale}
Cw11 ZA VSS {0.15f*wscale}
Cw12 ZB VSS {0.15f*wscale}
Cw13 WA VSS {0.15f*wscale}
Cw14 WB VSS {0.15f*wscale}
.ends out_buffer
