* duty_det: compares the averages of CKOUT_P and CKOUT_N once per CK cycle
.subckt duty_det INP INN CHOP CK HIGH VDD VSS

* two-pole averages
* The second pole takes the 3.2 GHz ripple well under 1 mV. A single pole slow enough for that would not settle in 100 ns.
R1 INP MP {10k*rscale}
C1 MP VSS {500f*cscale}
R2 MP AP {20k*rscale}
C2 AP VSS {250f*cscale}
R3 INN MN {10k*rscale}
C3 MN VSS {500f*cscale}
R4 MN AN {20k*rscale}
C4 AN VSS {250f*cscale}

* chop switch
N1 CHOPB CHOP VSS VSS nmos_lvt l=20n nfin=1 $ static line, minimum
N2 CHOPB CHOP VDD VDD pmos_lvt l=20n nfin=1 $ static line, minimum
N3 AP CHOPB VIP VSS nmos_lvt l=20n nfin=2 $ settles into the comparator gate in ps
N4 AP CHOP VIP VDD pmos_lvt l=20n nfin=2 $ as N3
N5 AN CHOPB VIN VSS nmos_lvt l=20n nfin=2 $ as N3
N6 AN CHOP VIN VDD pmos_lvt l=20n nfin=2 $ as N3
N7 AN CHOP VIP VSS nmos_lvt l=20n nfin=2 $ as N3
N8 AN CHOPB VIP VDD pmos_lvt l=20n nfin=2 $ as N3
N9 AP CHOP VIN VSS nmos_lvt l=20n nfin=2 $ as N3
N10 AP CHOPB VIN VDD pmos_lvt l=20n nfin=2 $ as N3

* sense amplifier, evaluates while CK is high
N11 S CK VSS VSS nmos_lvt l=20n nfin=4 $ fast decision, 2.5 ns cycle
N12 P1 VIP S VSS nmos_lvt l=20n nfin=8 $ offset of about 7.5 mV sigma, cancelled by chopping
N13 P2 VIN S VSS nmos_lvt l=20n nfin=8 $ matches N12
N14 O1 O2 P1 VSS nmos_lvt l=20n nfin=2 $ latch
N15 O2 O1 P2 VSS nmos_lvt l=20n nfin=2 $ latch
N16 O1 O2 VDD VDD pmos_lvt l=20n nfin=2 $ latch
N17 O2 O1 VDD VDD pmos_lvt l=20n nfin=2 $ latch
N18 O1 CK VDD VDD pmos_lvt l=20n nfin=1 $ reset
N19 O2 CK VDD VDD pmos_lvt l=20n nfin=1 $ reset
N20 P1 CK VDD VDD pmos_lvt l=20n nfin=1 $ reset, clears the memory of the last decision
N21 P2 CK VDD VDD pmos_lvt l=20n nfin=1 $ reset, clears the memory of the last decision

* The latch is fed through inverters because its input capacitance depends on the state it holds, which gave several mV of hysteresis when it hung on O1 and O2 directly.
N22 A1 O1 VSS VSS nmos_lvt l=20n nfin=1 $ same load on O1 and O2 in every state
N23 A1 O1 VDD VDD pmos_lvt l=20n nfin=1 $ same load on O1 and O2 in every state
N24 A2 O2 VSS VSS nmos_lvt l=20n nfin=1 $ as N22
N25 A2 O2 VDD VDD pmos_lvt l=20n nfin=1 $ as N23

* hold latch, Q is set when O1 falls
N26 Q A2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum
N27 Q QB VSS VSS nmos_lvt l=20n nfin=1 $ minimum
N28 Q3 A2 VDD VDD pmos_lvt l=20n nfin=2 $ series pair
N29 Q QB Q3 VDD pmos_lvt l=20n nfin=2 $ series pair
N30 QB A1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum
N31 QB Q VSS VSS nmos_lvt l=20n nfin=1 $ minimum
N32 Q4 A1 VDD VDD pmos_lvt l=20n nfin=2 $ series pair
N33 QB Q Q4 VDD pmos_lvt l=20n nfin=2 $ series pair

* output, read from QB so that both latch nodes carry the same load
N34 HIGH QB VSS VSS nmos_lvt l=20n nfin=2 $ drives the logic bridge
N35 HIGH QB VDD VDD pmos_lvt l=20n nfin=2 $ drives the logic bridge
N36 QX Q VSS VSS nmos_lvt l=20n nfin=2 $ dummy load on Q
N37 QX Q VDD VDD pmos_lvt l=20n nfin=2 $ dummy load on Q

* wire loads
Cw1 INP VSS {0.15f*wscale}
Cw2 INN VSS {0.15f*wscale}
Cw3 CHOP VSS {0.15f*wscale}
Cw4 CK VSS {0.15f*wscale}
Cw5 HIGH VSS {0.15f*wscale}
Cw6 MP VSS {0.15f*wscale}
Cw7 AP VSS {0.15f*wscale}
Cw8 MN VSS {0.15f*wscale}
Cw9 AN VSS {0.15f*wscale}
Cw10 CHOPB VSS {0.15f*wscale}
Cw11 VIP VSS {0.15f*wscale}
Cw12 VIN VSS {0.15f*wscale}
Cw13 S VSS {0.15f*wscale}
Cw14 P1 VSS {0.15f*wscale}
Cw15 P2 VSS {0.15f*wscale}
Cw16 O1 VSS {0.15f*wscale}
Cw17 O2 VSS {0.15f*wscale}
Cw18 Q VSS {0.15f*wscale}
Cw19 QB VSS {0.15f*wscale}
Cw20 Q3 VSS {0.15f*wscale}
Cw21 Q4 VSS {0.15f*wscale}
Cw22 QX VSS {0.15f*wscale}
Cw23 A1 VSS {0.15f*wscale}
Cw24 A2 VSS {0.15f*wscale}
.ends duty_det
