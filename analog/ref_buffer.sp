* ref_buffer: CMOS REF to complementary CML levels
.subckt ref_buffer REF REFP REFN VDD VSS

* Input inverter, isolates the kit driver
NINP REFB REF VDD VDD pmos_lvt l=20n nfin=1    ; minimum load on the kit driver
NINN REFB REF VSS VSS nmos_lvt l=20n nfin=1

* Phase splitter
* The true path has two inverters and the complement path an inverter and a
* pass gate, so both reach the drivers at about the same time.
NT1P T1 REF VDD VDD pmos_lvt l=20n nfin=1
NT1N T1 REF VSS VSS nmos_lvt l=20n nfin=1
NT2P DRVN T1 VDD VDD pmos_lvt l=20n nfin=2    ; drives the cross-coupled pair and a 2-fin driver
NT2N DRVN T1 VSS VSS nmos_lvt l=20n nfin=2
NPGN DRVP VDD REFB VSS nmos_lvt l=20n nfin=1
NPGP DRVP VSS REFB VDD pmos_lvt l=20n nfin=1

* Weak cross-coupled pair aligns the two driver inputs
NXAP DRVN DRVP VDD VDD pmos_lvt l=20n nfin=1    ; weak, must not overpower the splitter
NXAN DRVN DRVP VSS VSS nmos_lvt l=20n nfin=1
NXBP DRVP DRVN VDD VDD pmos_lvt l=20n nfin=1    ; weak, must not overpower the splitter
NXBN DRVP DRVN VSS VSS nmos_lvt l=20n nfin=1

* Output drivers, on-resistance well below the divider
NDPP DP DRVP VDD VDD pmos_lvt l=20n nfin=2    ; on-resistance small against the 11.6 kohm leg
NDPN DP DRVP VSS VSS nmos_lvt l=20n nfin=2
NDNP DN DRVN VDD VDD pmos_lvt l=20n nfin=2    ; on-resistance small against the 11.6 kohm leg
NDNN DN DRVN VSS VSS nmos_lvt l=20n nfin=2

* Dividers set the CML levels
* The high level is VDD because both legs then return to VDD. The low level
* is VDD*RLO/(RHI+RLO), about VDD-250 mV, and tracks VDD with no bias.
RPHI VDD REFP {8k*rscale}
RPLO REFP DP {11.6k*rscale}
RNHI VDD REFN {8k*rscale}
RNLO REFN DN {11.6k*rscale}

* Wire load
Cw1 REF VSS {0.15f*wscale}
Cw2 REFP VSS {0.15f*wscale}
Cw3 REFN VSS {0.15f*wscale}
Cw4 REFB VSS {0.15f*wscale}
Cw5 T1 VSS {0.15f*wscale}
Cw6 DRVP VSS {0.15f*wscale}
Cw7 DRVN VSS {0.15f*wscale}
Cw8 DP VSS {0.15f*wscale}
Cw9 DN VSS {0.15f*wscale}
.ends ref_buffer
