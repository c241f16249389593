* Modulo-8 TSPC counter of ring periods with a registered terminal count
.subckt div8 CK FORCE Q2 Q1 Q0 TC VDD VSS

* We keep each bit on the inverting output of its flop (BIT0, BIT1, BIT2, TERM) and feed
* it the complement of the next value. FORCE pulls those nodes high, which is state 7
* with TC high, and works without a clock. A TSPC output dips when it stays high through
* a clock edge. TERM never does, so TC is clean.

* FORCE complement
Nfi_p FORCEB FORCE VDD VDD pmos_lvt l=20n nfin=1
Nfi_n FORCEB FORCE VSS VSS nmos_lvt l=20n nfin=1

* bit 0, D = BIT0
N0a_p1 B0S1 BIT0 VDD VDD pmos_lvt l=20n nfin=2
N0a_p2 B0A CK B0S1 VDD pmos_lvt l=20n nfin=2
N0a_n1 B0A BIT0 VSS VSS nmos_lvt l=20n nfin=1 $ A only has to fall within half a period
N0b_p B0B CK VDD VDD pmos_lvt l=20n nfin=2
N0b_n1 B0B B0A B0S2 VSS nmos_lvt l=20n nfin=3 $ fast discharge keeps the output dip small
N0b_nf B0B FORCE B0S2 VSS nmos_lvt l=20n nfin=1 $ clears B while CK is high
N0b_n2 B0S2 CK VSS VSS nmos_lvt l=20n nfin=3
N0c_p BIT0 B0B VDD VDD pmos_lvt l=20n nfin=2
N0c_n1 BIT0 CK B0S3 VSS nmos_lvt l=20n nfin=2 $ weaker than the B discharge
N0c_n2 B0S3 B0B VSS VSS nmos_lvt l=20n nfin=2
N0c_pf BIT0 FORCEB VDD VDD pmos_lvt l=20n nfin=1 $ preset, never fights with CK low
N0o_p BIT0B BIT0 VDD VDD pmos_lvt l=20n nfin=1
N0o_n BIT0B BIT0 VSS VSS nmos_lvt l=20n nfin=1

* bit 1, D = BIT1 xnor BIT0
N1x_p1 D1PA BIT1 VDD VDD pmos_lvt l=20n nfin=2
N1x_p2 D1 BIT0 D1PA VDD pmos_lvt l=20n nfin=2
N1x_p3 D1PB BIT1B VDD VDD pmos_lvt l=20n nfin=2
N1x_p4 D1 BIT0B D1PB VDD pmos_lvt l=20n nfin=2
N1x_n1 D1 BIT1 D1NA VSS nmos_lvt l=20n nfin=1
N1x_n2 D1NA BIT0B VSS VSS nmos_lvt l=20n nfin=1
N1x_n3 D1 BIT1B D1NB VSS nmos_lvt l=20n nfin=1
N1x_n4 D1NB BIT0 VSS VSS nmos_lvt l=20n nfin=1
N1a_p1 B1S1 D1 VDD VDD pmos_lvt l=20n nfin=2
N1a_p2 B1A CK B1S1 VDD pmos_lvt l=20n nfin=2
N1a_n1 B1A D1 VSS VSS nmos_lvt l=20n nfin=1
N1b_p B1B CK VDD VDD pmos_lvt l=20n nfin=2
N1b_n1 B1B B1A B1S2 VSS nmos_lvt l=20n nfin=3
N1b_nf B1B FORCE B1S2 VSS nmos_lvt l=20n nfin=1
N1b_n2 B1S2 CK VSS VSS nmos_lvt l=20n nfin=3
N1c_p BIT1 B1B VDD VDD pmos_lvt l=20n nfin=2
N1c_n1 BIT1 CK B1S3 VSS nmos_lvt l=20n nfin=2
N1c_n2 B1S3 B1B VSS VSS nmos_lvt l=20n nfin=2
N1c_pf BIT1 FORCEB VDD VDD pmos_lvt l=20n nfin=1
N1o_p BIT1B BIT1 VDD VDD pmos_lvt l=20n nfin=1
N1o_n BIT1B BIT1 VSS VSS nmos_lvt l=20n nfin=1

* bit 2, D = BIT2 xnor (BIT1 and BIT0)
N2x_p1 D2PA BIT2B VDD VDD pmos_lvt l=20n nfin=2
N2x_p2 D2PB BIT1B D2PA VDD pmos_lvt l=20n nfin=2
N2x_p3 D2 BIT0B D2PB VDD pmos_lvt l=20n nfin=2
N2x_p4 D2PC BIT2 VDD VDD pmos_lvt l=20n nfin=2
N2x_p5 D2 BIT1 D2PC VDD pmos_lvt l=20n nfin=2
N2x_p6 D2 BIT0 D2PC VDD pmos_lvt l=20n nfin=2
N2x_n1 D2 BIT2 D2NA VSS nmos_lvt l=20n nfin=2
N2x_n2 D2NA BIT1B VSS VSS nmos_lvt l=20n nfin=2
N2x_n3 D2NA BIT0B VSS VSS nmos_lvt l=20n nfin=2
N2x_n4 D2 BIT2B D2NB VSS nmos_lvt l=20n nfin=2
N2x_n5 D2NB BIT1 D2NC VSS nmos_lvt l=20n nfin=2
N2x_n6 D2NC BIT0 VSS VSS nmos_lvt l=20n nfin=2
N2a_p1 B2S1 D2 VDD VDD pmos_lvt l=20n nfin=2
N2a_p2 B2A CK B2S1 VDD pmos_lvt l=20n nfin=2
N2a_n1 B2A D2 VSS VSS nmos_lvt l=20n nfin=1
N2b_p B2B CK VDD VDD pmos_lvt l=20n nfin=2
N2b_n1 B2B B2A B2S2 VSS nmos_lvt l=20n nfin=3
N2b_nf B2B FORCE B2S2 VSS nmos_lvt l=20n nfin=1
N2b_n2 B2S2 CK VSS VSS nmos_lvt l=20n nfin=3
N2c_p BIT2 B2B VDD VDD pmos_lvt l=20n nfin=2
N2c_n1 BIT2 CK B2S3 VSS nmos_lvt l=20n nfin=2
N2c_n2 B2S3 B2B VSS VSS nmos_lvt l=20n nfin=2
N2c_pf BIT2 FORCEB VDD VDD pmos_lvt l=20n nfin=1
N2o_p BIT2B BIT2 VDD VDD pmos_lvt l=20n nfin=1
N2o_n BIT2B BIT2 VSS VSS nmos_lvt l=20n nfin=1

* terminal count, D = not state 6
Ntx_p1 DT BIT2 VDD VDD pmos_lvt l=20n nfin=1
Ntx_p2 DT BIT1 VDD VDD pmos_lvt l=20n nfin=1
Ntx_p3 DT BIT0B VDD VDD pmos_lvt l=20n nfin=1
Ntx_n1 DT BIT2 DTNA VSS nmos_lvt l=20n nfin=2 $ three in series
Ntx_n2 DTNA BIT1 DTNB VSS nmos_lvt l=20n nfin=2
Ntx_n3 DTNB BIT0B VSS VSS nmos_lvt l=20n nfin=2
Nta_p1 TS1 DT VDD VDD pmos_lvt l=20n nfin=2
Nta_p2 TA CK TS1 VDD pmos_lvt l=20n nfin=2
Nta_n1 TA DT VSS VSS nmos_lvt l=20n nfin=1
Ntb_p TB CK VDD VDD pmos_lvt l=20n nfin=2
Ntb_n1 TB TA TS2 VSS nmos_lvt l=20n nfin=3
Ntb_nf TB FORCE TS2 VSS nmos_lvt l=20n nfin=1
Ntb_n2 TS2 CK VSS VSS nmos_lvt l=20n nfin=3
Ntc_p TERM TB VDD VDD pmos_lvt l=20n nfin=2
Ntc_n1 TERM CK TS3 VSS nmos_lvt l=20n nfin=2
Ntc_n2 TS3 TB VSS VSS nmos_lvt l=20n nfin=2
Ntc_pf TERM FORCEB VDD VDD pmos_lvt l=20n nfin=1
Nto_p TERMB TERM VDD VDD pmos_lvt l=20n nfin=1
Nto_n TERMB TERM VSS VSS nmos_lvt l=20n nfin=1

* outputs
Nq0_p Q0 BIT0B VDD VDD pmos_lvt l=20n nfin=1
Nq0_n Q0 BIT0B VSS VSS nmos_lvt l=20n nfin=1
Nq1_p Q1 BIT1B VDD VDD pmos_lvt l=20n nfin=1
Nq1_n Q1 BIT1B VSS VSS nmos_lvt l=20n nfin=1
Nq2_p Q2 BIT2B VDD VDD pmos_lvt l=20n nfin=1
Nq2_n Q2 BIT2B VSS VSS nmos_lvt l=20n nfin=1
Ntc_po TC TERMB VDD VDD pmos_lvt l=20n nfin=2 $ drives the sel_gen input and wire
Ntc_no TC TERMB VSS VSS nmos_lvt l=20n nfin=2

Cw1 CK VSS {0.15f*wscale}
Cw2 FORCE VSS {0.15f*wscale}
Cw3 Q2 VSS {0.15f*wscale}
Cw4 Q1 VSS {0.15f*wscale}
Cw5 Q0 VSS {0.15f*wscale}
Cw6 TC VSS {0.15f*wscale}
Cw7 FORCEB VSS {0.15f*wscale}
Cw8 B0S1 VSS {0.15f*wscale}
Cw9 B0A VSS {0.15f*wscale}
Cw10 B0B VSS {0.15f*wscale}
Cw11 B0S2 VSS {0.15f*wscale}
Cw12 B0S3 VSS {0.15f*wscale}
Cw13 BIT0 VSS {0.15f*wscale}
Cw14 BIT0B VSS {0.15f*wscale}
Cw15 D1PA VSS {0.15f*wscale}
Cw16 D1PB VSS {0.15f*wscale}
Cw17 D1NA VSS {0.15f*wscale}
Cw18 D1NB VSS {0.15f*wscale}
Cw19 D1 VSS {0.15f*wscale}
Cw20 B1S1 VSS {0.15f*wscale}
Cw21 B1A VSS {0.15f*wscale}
Cw22 B1B VSS {0.15f*wscale}
Cw23 B1S2 VSS {0.15f*wscale}
Cw24 B1S3 VSS {0.15f*wscale}
Cw25 BIT1 VSS {0.15f*wscale}
Cw26 BIT1B VSS {0.15f*wscale}
Cw27 D2PA VSS {0.15f*wscale}
Cw28 D2PB VSS {0.15f*wscale}
Cw29 D2PC VSS {0.15f*wscale}
Cw30 D2NA VSS {0.15f*wscale}
Cw31 D2NB VSS {0.15f*wscale}
Cw32 D2NC VSS {0.15f*wscale}
Cw33 D2 VSS {0.15f*wscale}
Cw34 B2S1 VSS {0.15f*wscale}
Cw35 B2A VSS {0.15f*wscale}
Cw36 B2B VSS {0.15f*wscale}
Cw37 B2S2 VSS {0.15f*wscale}
Cw38 B2S3 VSS {0.15f*wscale}
Cw39 BIT2 VSS {0.15f*wscale}
Cw40 BIT2B VSS {0.15f*wscale}
Cw41 DT VSS {0.15f*wscale}
Cw42 DTNA VSS {0.15f*wscale}
Cw43 DTNB VSS {0.15f*wscale}
Cw44 TS1 VSS {0.15f*wscale}
Cw45 TA VSS {0.15f*wscale}
Cw46 TB VSS {0.15f*wscale}
Cw47 TS2 VSS {0.15f*wscale}
Cw48 TS3 VSS {0.15f*wscale}
Cw49 TERM VSS {0.15f*wscale}
Cw50 TERMB VSS {0.15f*wscale}
.ends
