* Select window for the stage 1 mux, retimed from TC on both edges of a ring tap
.subckt sel_gen CKT TC FORCE SEL SELB VDD VSS

* OPEN samples TC on the rising edge of CKT and SHUT samples OPEN on the falling edge,
* so SEL = OPEN and not SHUT is high for half a period. A TSPC output bumps when it
* keeps its level through a clock edge. We feed OPEN with TCB so that it never keeps
* the high level, and SHUT only bumps while OPEN is low, where SEL ignores it. FORCE
* presets OPEN high and SHUT low without a clock.

* FORCE and TC complements
Nfi_p FORCEB FORCE VDD VDD pmos_lvt l=20n nfin=1
Nfi_n FORCEB FORCE VSS VSS nmos_lvt l=20n nfin=1
Nti_p TCB TC VDD VDD pmos_lvt l=20n nfin=1
Nti_n TCB TC VSS VSS nmos_lvt l=20n nfin=1

* OPEN, rising edge, D = TCB
Noa_p1 OS1 TCB VDD VDD pmos_lvt l=20n nfin=2
Noa_p2 OA CKT OS1 VDD pmos_lvt l=20n nfin=2
Noa_n1 OA TCB VSS VSS nmos_lvt l=20n nfin=1
Nob_p OB CKT VDD VDD pmos_lvt l=20n nfin=2
Nob_n1 OB OA OS2 VSS nmos_lvt l=20n nfin=3
Nob_nf OB FORCE OS2 VSS nmos_lvt l=20n nfin=1 $ clears B while CKT is high
Nob_n2 OS2 CKT VSS VSS nmos_lvt l=20n nfin=3
Noc_p OPEN OB VDD VDD pmos_lvt l=20n nfin=4 $ sets the SEL rise
Noc_n1 OPEN CKT OS3 VSS nmos_lvt l=20n nfin=2
Noc_n2 OS3 OB VSS VSS nmos_lvt l=20n nfin=2
Noc_pf OPEN FORCEB VDD VDD pmos_lvt l=20n nfin=1 $ preset, never fights with CKT low
Noo_p OPENB OPEN VDD VDD pmos_lvt l=20n nfin=2
Noo_n OPENB OPEN VSS VSS nmos_lvt l=20n nfin=2

* SHUT, falling edge, D = OPENB
Nsa_n1 SS1 OPENB VSS VSS nmos_lvt l=20n nfin=2
Nsa_n2 SA CKT SS1 VSS nmos_lvt l=20n nfin=2
Nsa_p1 SA OPENB VDD VDD pmos_lvt l=20n nfin=1 $ A only has to rise within half a period
Nsb_n SB CKT VSS VSS nmos_lvt l=20n nfin=2
Nsb_p1 SB SA SS2 VDD pmos_lvt l=20n nfin=3 $ fast charge keeps the output dip small
Nsb_pf SB FORCEB SS2 VDD pmos_lvt l=20n nfin=1 $ sets B while CKT is low
Nsb_p2 SS2 CKT VDD VDD pmos_lvt l=20n nfin=3
Nsc_n SHUT SB VSS VSS nmos_lvt l=20n nfin=2
Nsc_p1 SHUT CKT SS3 VDD pmos_lvt l=20n nfin=3 $ sets the SEL fall
Nsc_p2 SS3 SB VDD VDD pmos_lvt l=20n nfin=3
Nsc_nf SHUT FORCE VSS VSS nmos_lvt l=20n nfin=1 $ preset, never fights with CKT high

* SHUT complement
Nsi_p SHUTB SHUT VDD VDD pmos_lvt l=20n nfin=2
Nsi_n SHUTB SHUT VSS VSS nmos_lvt l=20n nfin=2

* WINDOWB = not (OPEN and SHUTB), three stages from either CKT edge
Nw_p1 WINDOWB OPEN VDD VDD pmos_lvt l=20n nfin=3
Nw_p2 WINDOWB SHUTB VDD VDD pmos_lvt l=20n nfin=3
Nw_n1 WINDOWB OPEN WS VSS nmos_lvt l=20n nfin=4 $ two in series
Nw_n2 WS SHUTB VSS VSS nmos_lvt l=20n nfin=4

* SELB through two inverters and SEL through a pass gate and one, to match their edges
Nwm_p WINDOW_MID WINDOWB VDD VDD pmos_lvt l=20n nfin=3
Nwm_n WINDOW_MID WINDOWB VSS VSS nmos_lvt l=20n nfin=3
Npg_n WINDOWB VDD WINDOW_PASS VSS nmos_lvt l=20n nfin=3 $ stands in for the first inverter
Npg_p WINDOWB VSS WINDOW_PASS VDD pmos_lvt l=20n nfin=3
Nsbo_p SELB WINDOW_MID VDD VDD pmos_lvt l=20n nfin=6 $ two 8-fin switch gates and the route
Nsbo_n SELB WINDOW_MID VSS VSS nmos_lvt l=20n nfin=6
Nso_p SEL WINDOW_PASS VDD VDD pmos_lvt l=20n nfin=6
Nso_n SEL WINDOW_PASS VSS VSS nmos_lvt l=20n nfin=6

Cw1 CKT VSS {0.15f*wscale}
Cw2 TC VSS {0.15f*wscale}
Cw3 FORCE VSS {0.15f*wscale}
Cw4 SEL VSS {0.15f*wscale}
Cw5 SELB VSS {0.15f*wscale}
Cw6 FORCEB VSS {0.15f*wscale}
Cw7 TCB VSS {0.15f*wscale}
Cw8 OS1 VSS {0.15f*wscale}
Cw9 OA VSS {0.15f*wscale}
Cw10 OB VSS {0.15f*wscale}
Cw11 OS2 VSS {0.15f*wscale}
Cw12 OS3 VSS {0.15f*wscale}
Cw13 OPEN VSS {0.15f*wscale}
Cw14 OPENB VSS {0.15f*wscale}
Cw15 SS1 VSS {0.15f*wscale}
Cw16 SA VSS {0.15f*wscale}
Cw17 SB VSS {0.15f*wscale}
Cw18 SS2 VSS {0.15f*wscale}
Cw19 SS3 VSS {0.15f*wscale}
Cw20 SHUT VSS {0.15f*wscale}
Cw21 SHUTB VSS {0.15f*wscale}
Cw22 WS VSS {0.15f*wscale}
Cw23 WINDOWB VSS {0.15f*wscale}
Cw24 WINDOW_MID VSS {0.15f*wscale}
Cw25 WINDOW_PASS VSS {0.15f*wscale}
.ends
