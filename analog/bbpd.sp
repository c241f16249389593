* Bang-bang phase detector: StrongARM samplers and NAND SR latches, with the PASSED flag
.subckt bbpd CK D SEL EARLY MISS PASSED VDD VSS

* D gated by SEL
Ngd_pa DNAND D VDD VDD pmos_lvt l=20n nfin=4 $ gate pair matched to the CK dummy
Ngd_pb DNAND SEL VDD VDD pmos_lvt l=20n nfin=4 $ as Ngd_pa
Ngd_na DNAND D DSTACK VSS nmos_lvt l=20n nfin=4 $ D on the output side, as CK in the dummy
Ngd_nb DSTACK SEL VSS VSS nmos_lvt l=20n nfin=4 $ as Ngd_na
Ngi_p DTRUE DNAND VDD VDD pmos_lvt l=20n nfin=3 $ matched to Ncki
Ngi_n DTRUE DNAND VSS VSS nmos_lvt l=20n nfin=3 $ matched to Ncki

* Fixed delay on D. The sampler decides a few ps after its own clock edge and the CK
* path also carries the clock driver, so the null needs extra delay on D, not on CK.
Ndd1_p DDEL DTRUE VDD VDD pmos_lvt l=20n nfin=2 $ weak stage into Ndd2
Ndd1_n DDEL DTRUE VSS VSS nmos_lvt l=20n nfin=2 $ weak stage into Ndd2
Ndd2_p DPOS DDEL VDD VDD pmos_lvt l=20n nfin=15 $ trims the tt offset, about 0.4 ps per fin
Ndd2_n DPOS DDEL VSS VSS nmos_lvt l=20n nfin=15 $ as Ndd2_p
Ndd3_p DNEG DPOS VDD VDD pmos_lvt l=20n nfin=4 $ complement for the sampler, 16-fin load
Ndd3_n DNEG DPOS VSS VSS nmos_lvt l=20n nfin=4 $ as Ndd3_p

* dummy gate on CK
Nck_pa CKNAND CK VDD VDD pmos_lvt l=20n nfin=4 $ same as the D gate
Nck_pb CKNAND VDD VDD VDD pmos_lvt l=20n nfin=4 $ off, stands for the SEL device
Nck_na CKNAND CK CKSTACK VSS nmos_lvt l=20n nfin=4 $ same as the D gate
Nck_nb CKSTACK VDD VSS VSS nmos_lvt l=20n nfin=4 $ always on, stands for the SEL device
Ncki_p CKTRUE CKNAND VDD VDD pmos_lvt l=20n nfin=3 $ same as the D inverter
Ncki_n CKTRUE CKNAND VSS VSS nmos_lvt l=20n nfin=3 $ same as the D inverter

* clock driver
Nckd_p CKDB CKTRUE VDD VDD pmos_lvt l=20n nfin=3 $ fanout about 5 into Nclk
Nckd_n CKDB CKTRUE VSS VSS nmos_lvt l=20n nfin=3 $ as Nckd_p
Nclk_p CLK CKDB VDD VDD pmos_lvt l=20n nfin=8 $ 48 fins of sampler clock load
Nclk_n CLK CKDB VSS VSS nmos_lvt l=20n nfin=8 $ as Nclk_p

* SEL and its complement
Nsi_p SELB SEL VDD VDD pmos_lvt l=20n nfin=2 $ MISS only needs a coarse edge
Nsi_n SELB SEL VSS VSS nmos_lvt l=20n nfin=2 $ as Nsi_p
Nsd_p SELD SELB VDD VDD pmos_lvt l=20n nfin=2 $ as Nsi_p
Nsd_n SELD SELB VSS VSS nmos_lvt l=20n nfin=2 $ as Nsi_p

* EARLY sampler
Ne_tail ETAIL CLK VSS VSS nmos_lvt l=20n nfin=16 $ equal to one input device
Ne_inp EP DPOS ETAIL VSS nmos_lvt l=20n nfin=16 $ matching, 3.75 mV sigma per device
Ne_inn EN DNEG ETAIL VSS nmos_lvt l=20n nfin=16 $ as Ne_inp
Ne_xn1 EOUTN EOUTP EP VSS nmos_lvt l=20n nfin=8 $ regeneration, half the input pair
Ne_xn2 EOUTP EOUTN EN VSS nmos_lvt l=20n nfin=8 $ as Ne_xn1
Ne_xp1 EOUTN EOUTP VDD VDD pmos_lvt l=20n nfin=4 $ holds the high side
Ne_xp2 EOUTP EOUTN VDD VDD pmos_lvt l=20n nfin=4 $ as Ne_xp1
Ne_r1 EOUTN CLK VDD VDD pmos_lvt l=20n nfin=2 $ reset has the whole low phase
Ne_r2 EOUTP CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1
Ne_r3 EP CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1
Ne_r4 EN CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1

* EARLY hold latch
Nel_p1 EQ EOUTN VDD VDD pmos_lvt l=20n nfin=2 $ small, settles in tens of ps
Nel_p2 EQ EQB VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_n1 EQ EOUTN ESR1 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_n2 ESR1 EQB VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_p3 EQB EOUTP VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_p4 EQB EQ VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_n3 EQB EOUTP ESR2 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nel_n4 ESR2 EQ VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Neo_p EARLY EQB VDD VDD pmos_lvt l=20n nfin=2 $ drives the wire to the logic
Neo_n EARLY EQB VSS VSS nmos_lvt l=20n nfin=2 $ as Neo_p

* MISS sampler
Nm_tail MTAIL CLK VSS VSS nmos_lvt l=20n nfin=16 $ copy of the EARLY sampler
Nm_inp MP SELB MTAIL VSS nmos_lvt l=20n nfin=16 $ copy, keeps the CK load symmetric
Nm_inn MN SELD MTAIL VSS nmos_lvt l=20n nfin=16 $ as Nm_inp
Nm_xn1 MOUTN MOUTP MP VSS nmos_lvt l=20n nfin=8 $ as Ne_xn1
Nm_xn2 MOUTP MOUTN MN VSS nmos_lvt l=20n nfin=8 $ as Ne_xn1
Nm_xp1 MOUTN MOUTP VDD VDD pmos_lvt l=20n nfin=4 $ as Ne_xp1
Nm_xp2 MOUTP MOUTN VDD VDD pmos_lvt l=20n nfin=4 $ as Ne_xp1
Nm_r1 MOUTN CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1
Nm_r2 MOUTP CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1
Nm_r3 MP CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1
Nm_r4 MN CLK VDD VDD pmos_lvt l=20n nfin=2 $ as Ne_r1

* MISS hold latch
Nml_p1 MQ MOUTN VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_p2 MQ MQB VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_n1 MQ MOUTN MSR1 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_n2 MSR1 MQB VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_p3 MQB MOUTP VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_p4 MQB MQ VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_n3 MQB MOUTP MSR2 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nml_n4 MSR2 MQ VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nmo_p MISS MQB VDD VDD pmos_lvt l=20n nfin=2 $ as Neo_p
Nmo_n MISS MQB VSS VSS nmos_lvt l=20n nfin=2 $ as Neo_p

* PASSED clock, with its own inverters on the CK pin and a copy on the D pin
* A tap inside the CK path loaded the EARLY sampler's clock and moved the offset
* by about -0.9 ps, so the flag has its own branch and D carries the same load.
Npb_p PCLKB CK VDD VDD pmos_lvt l=20n nfin=1 $ one fin on the pin
Npb_n PCLKB CK VSS VSS nmos_lvt l=20n nfin=1 $ as Npb_p
Npc_p PCLK PCLKB VDD VDD pmos_lvt l=20n nfin=2 $ fanout 5 into the flag logic
Npc_n PCLK PCLKB VSS VSS nmos_lvt l=20n nfin=2 $ as Npc_p
Nqb_p DDUMB D VDD VDD pmos_lvt l=20n nfin=1 $ copy of Npb_p on the D pin
Nqb_n DDUMB D VSS VSS nmos_lvt l=20n nfin=1 $ as Nqb_p
Nqc_p DDUM DDUMB VDD VDD pmos_lvt l=20n nfin=2 $ copy of Npc_p, keeps the DDUMB load equal
Nqc_n DDUM DDUMB VSS VSS nmos_lvt l=20n nfin=2 $ as Nqc_p
Npd1_p PCLKE PCLK VDD VDD pmos_lvt l=20n nfin=1 $ delays the flag reset past the sampler decision
Npd1_n PCLKE PCLK VSS VSS nmos_lvt l=20n nfin=1 $ as Npd1_p
Npd2_p PCLKD PCLKE VDD VDD pmos_lvt l=20n nfin=1 $ as Npd1_p
Npd2_n PCLKD PCLKE VSS VSS nmos_lvt l=20n nfin=1 $ as Npd1_p

* window seen while REF is low
* The flag is set by SEL high while PCLK is low and cleared while PCLKD is high.
* A window that closed after REF (lock) or opened after it (slow ring) never sets it.
Nws_p1 WSTACK SELB VDD VDD pmos_lvt l=20n nfin=2 $ series pair, twice the nMOS width
Nws_p2 WSET PCLK WSTACK VDD pmos_lvt l=20n nfin=2 $ as Nws_p1
Nws_n1 WSET SELB VSS VSS nmos_lvt l=20n nfin=1 $ only loads SELB lightly
Nws_n2 WSET PCLK VSS VSS nmos_lvt l=20n nfin=1 $ as Nws_n1
Nwl_p1 WSTK1 PCLKD VDD VDD pmos_lvt l=20n nfin=2 $ NOR latch, series pairs at twice the nMOS
Nwl_p2 WSEEN WSEENB WSTK1 VDD pmos_lvt l=20n nfin=2 $ as Nwl_p1
Nwl_n1 WSEEN PCLKD VSS VSS nmos_lvt l=20n nfin=1 $ clears the flag while PCLKD is high
Nwl_n2 WSEEN WSEENB VSS VSS nmos_lvt l=20n nfin=1 $ as Nwl_n1
Nwl_p3 WSTK2 WSET VDD VDD pmos_lvt l=20n nfin=2 $ as Nwl_p1
Nwl_p4 WSEENB WSEEN WSTK2 VDD pmos_lvt l=20n nfin=2 $ as Nwl_p1
Nwl_n3 WSEENB WSET VSS VSS nmos_lvt l=20n nfin=1 $ as Nwl_n1
Nwl_n4 WSEENB WSEEN VSS VSS nmos_lvt l=20n nfin=1 $ as Nwl_n1

* window flag sampler, a small StrongARM on full-swing inputs
Nw_tail WTAIL PCLK VSS VSS nmos_lvt l=20n nfin=2 $ inputs are rail to rail, no offset budget
Nw_inp WP WSEEN WTAIL VSS nmos_lvt l=20n nfin=2 $ as Nw_tail
Nw_inn WN WSEENB WTAIL VSS nmos_lvt l=20n nfin=2 $ as Nw_tail
Nw_xn1 WOUTN WOUTP WP VSS nmos_lvt l=20n nfin=2 $ regeneration
Nw_xn2 WOUTP WOUTN WN VSS nmos_lvt l=20n nfin=2 $ as Nw_xn1
Nw_xp1 WOUTN WOUTP VDD VDD pmos_lvt l=20n nfin=1 $ holds the high side
Nw_xp2 WOUTP WOUTN VDD VDD pmos_lvt l=20n nfin=1 $ as Nw_xp1
Nw_r1 WOUTN PCLK VDD VDD pmos_lvt l=20n nfin=1 $ reset has the whole low phase
Nw_r2 WOUTP PCLK VDD VDD pmos_lvt l=20n nfin=1 $ as Nw_r1
Nw_r3 WP PCLK VDD VDD pmos_lvt l=20n nfin=1 $ as Nw_r1
Nw_r4 WN PCLK VDD VDD pmos_lvt l=20n nfin=1 $ as Nw_r1

* window flag hold latch
Nwh_p1 WQ WOUTN VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_p2 WQ WQB VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_n1 WQ WOUTN WSR1 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_n2 WSR1 WQB VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_p3 WQB WOUTP VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_p4 WQB WQ VDD VDD pmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_n3 WQB WOUTP WSR2 VSS nmos_lvt l=20n nfin=2 $ as Nel_p1
Nwh_n4 WSR2 WQ VSS VSS nmos_lvt l=20n nfin=2 $ as Nel_p1

* PASSED is MISS with the window seen, so it never rises without MISS
Npo_p1 PSTACK MQB VDD VDD pmos_lvt l=20n nfin=4 $ series pair, drives the wire to the logic
Npo_p2 PASSED WQB PSTACK VDD pmos_lvt l=20n nfin=4 $ as Npo_p1
Npo_n1 PASSED MQB VSS VSS nmos_lvt l=20n nfin=2 $ as Neo_p
Npo_n2 PASSED WQB VSS VSS nmos_lvt l=20n nfin=2 $ as Neo_p

* wire loads
Cw1 CK VSS {0.15f*wscale}
Cw2 D VSS {0.15f*wscale}
Cw3 SEL VSS {0.15f*wscale}
Cw4 EARLY VSS {0.15f*wscale}
Cw5 MISS VSS {0.15f*wscale}
Cw6 DNAND VSS {0.15f*wscale}
Cw7 DSTACK VSS {0.15f*wscale}
Cw8 DTRUE VSS {0.15f*wscale}
Cw9 DDEL VSS {0.15f*wscale}
Cw10 DPOS VSS {0.15f*wscale}
Cw11 DNEG VSS {0.15f*wscale}
Cw12 CKNAND VSS {0.15f*wscale}
Cw13 CKSTACK VSS {0.15f*wscale}
Cw14 CKTRUE VSS {0.15f*wscale}
Cw15 CKDB VSS {0.15f*wscale}
Cw16 CLK VSS {0.15f*wscale}
Cw17 SELB VSS {0.15f*wscale}
Cw18 SELD VSS {0.15f*wscale}
Cw19 ETAIL VSS {0.15f*wscale}
Cw20 EP VSS {0.15f*wscale}
Cw21 EN VSS {0.15f*wscale}
Cw22 EOUTP VSS {0.15f*wscale}
Cw23 EOUTN VSS {0.15f*wscale}
Cw24 EQ VSS {0.15f*wscale}
Cw25 EQB VSS {0.15f*wscale}
Cw26 ESR1 VSS {0.15f*wscale}
Cw27 ESR2 VSS {0.15f*wscale}
Cw28 MTAIL VSS {0.15f*wscale}
Cw29 MP VSS {0.15f*wscale}
Cw30 MN VSS {0.15f*wscale}
Cw31 MOUTP VSS {0.15f*wscale}
Cw32 MOUTN VSS {0.15f*wscale}
Cw33 MQ VSS {0.15f*wscale}
Cw34 MQB VSS {0.15f*wscale}
Cw35 MSR1 VSS {0.15f*wscale}
Cw36 MSR2 VSS {0.15f*wscale}
Cw37 PASSED VSS {0.15f*wscale}
Cw38 PCLK VSS {0.15f*wscale}
Cw39 PCLKB VSS {0.15f*wscale}
Cw40 PCLKD VSS {0.15f*wscale}
Cw41 WSTACK VSS {0.15f*wscale}
Cw42 WSET VSS {0.15f*wscale}
Cw43 WSTK1 VSS {0.15f*wscale}
Cw44 WSTK2 VSS {0.15f*wscale}
Cw45 WSEEN VSS {0.15f*wscale}
Cw46 WSEENB VSS {0.15f*wscale}
Cw47 WTAIL VSS {0.15f*wscale}
Cw48 WP VSS {0.15f*wscale}
Cw49 WN VSS {0.15f*wscale}
Cw50 WOUTP VSS {0.15f*wscale}
Cw51 WOUTN VSS {0.15f*wscale}
Cw52 WQ VSS {0.15f*wscale}
Cw53 WQB VSS {0.15f*wscale}
Cw54 WSR1 VSS {0.15f*wscale}
Cw55 WSR2 VSS {0.15f*wscale}
Cw56 PSTACK VSS {0.15f*wscale}
Cw57 PCLKE VSS {0.15f*wscale}
Cw58 DDUMB VSS {0.15f*wscale}
Cw59 DDUM VSS {0.15f*wscale}
.ends
