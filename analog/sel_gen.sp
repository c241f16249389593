* Select window for the stage 1 mux, a ring tap gated by the terminal count
.subckt sel_gen CKT TC FORCE SEL SELB VDD VSS

* A latch passes TC to EN while CKT is low and holds it while CKT is high, and SEL is
* EN and CKT, so the window opens and closes on the two edges of CKT, one gate after
* the converter. TC only changes while CKT is low, so SEL can't glitch. FORCE holds SEL
* high and presets EN, so SEL stays high after the release until the launch edge
* brings CKT down.

* FORCE and CKT complements
Nfi_p FORCEB FORCE VDD VDD pmos_lvt l=20n nfin=1
Nfi_n FORCEB FORCE VSS VSS nmos_lvt l=20n nfin=1
Nci_p CKTB CKT VDD VDD pmos_lvt l=20n nfin=2 $ only clocks the latch
Nci_n CKTB CKT VSS VSS nmos_lvt l=20n nfin=1

* enable latch, transparent while CKT is low
Nlt_n TC CKTB HOLD VSS nmos_lvt l=20n nfin=1
Nlt_p TC CKT HOLD VDD pmos_lvt l=20n nfin=1
Nlh_p HOLDB HOLD VDD VDD pmos_lvt l=20n nfin=1
Nlh_n HOLDB HOLD VSS VSS nmos_lvt l=20n nfin=1
Nlf_p1 HFP HOLDB VDD VDD pmos_lvt l=20n nfin=1 $ feedback, on while CKT is high
Nlf_p2 HOLD CKTB HFP VDD pmos_lvt l=20n nfin=1
Nlf_n2 HOLD CKT HFN VSS nmos_lvt l=20n nfin=1
Nlf_n1 HFN HOLDB VSS VSS nmos_lvt l=20n nfin=1
Nlp HOLD FORCEB VDD VDD pmos_lvt l=20n nfin=2 $ preset, beats the 1-fin feedback stack
Nen_p EN HOLDB VDD VDD pmos_lvt l=20n nfin=2
Nen_n EN HOLDB VSS VSS nmos_lvt l=20n nfin=2

* WINDOWB = not (EN and CKT or FORCE)
* CKT sits next to the output in both stacks because it is the late input. With the
* latch and inverter above, CKT carries 10 p and 9 n fins, as the tap load in the ring runs.
Nw_nc WINDOWB CKT WS VSS nmos_lvt l=20n nfin=7 $ sets the SEL rise
Nw_ne WS EN VSS VSS nmos_lvt l=20n nfin=7
Nw_nf WINDOWB FORCE VSS VSS nmos_lvt l=20n nfin=2
Nw_pf WP FORCE VDD VDD pmos_lvt l=20n nfin=7
Nw_pc WINDOWB CKT WP VDD pmos_lvt l=20n nfin=7 $ sets the SEL fall
Nw_pe WINDOWB EN WP VDD pmos_lvt l=20n nfin=3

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
Cw7 CKTB VSS {0.15f*wscale}
Cw8 HOLD VSS {0.15f*wscale}
Cw9 HOLDB VSS {0.15f*wscale}
Cw10 HFP VSS {0.15f*wscale}
Cw11 HFN VSS {0.15f*wscale}
Cw12 EN VSS {0.15f*wscale}
Cw13 WS VSS {0.15f*wscale}
Cw14 WP VSS {0.15f*wscale}
Cw15 WINDOWB VSS {0.15f*wscale}
Cw16 WINDOW_MID VSS {0.15f*wscale}
Cw17 WINDOW_PASS VSS {0.15f*wscale}
.ends
