* bias_dac: resistor-referenced tail bias with a 4-bit current DAC
.subckt bias_dac EN CODE3 CODE2 CODE1 CODE0 TAIL VDD VSS

* Control inverters
NENBP ENB EN VDD VDD pmos_lvt l=20n nfin=1    ; minimum, static control
NENBN ENB EN VSS VSS nmos_lvt l=20n nfin=1
NC3P C3B CODE3 VDD VDD pmos_lvt l=20n nfin=1    ; minimum, static control
NC3N C3B CODE3 VSS VSS nmos_lvt l=20n nfin=1
NC2P C2B CODE2 VDD VDD pmos_lvt l=20n nfin=1
NC2N C2B CODE2 VSS VSS nmos_lvt l=20n nfin=1
NC1P C1B CODE1 VDD VDD pmos_lvt l=20n nfin=1
NC1N C1B CODE1 VSS VSS nmos_lvt l=20n nfin=1
NC0P C0B CODE0 VDD VDD pmos_lvt l=20n nfin=1
NC0N C0B CODE0 VSS VSS nmos_lvt l=20n nfin=1

* Reference voltage, a fixed fraction of VDD
* We set it near the TAIL level so that the reference pMOS sees about the
* same drain voltage as the DAC sources, which all run close to triode.
RDIVT VDD VDIV {18k*rscale}
RDIVB VDIV DIVS {122k*rscale}
NDIVSW DIVS EN VSS VSS nmos_lvt l=20n nfin=2   ; 5 uA, drop of a few mV

* Error amplifier, resistor tail so it needs no start-up
NAMPA AMPD X AMPS VSS nmos_lvt l=20n nfin=2    ; about 5 uA per side
NAMPB PBIAS VDIV AMPS VSS nmos_lvt l=20n nfin=2
NAMPLD AMPD AMPD VDD VDD pmos_lvt l=20n nfin=1    ; 1 fin puts AMPD near PBIAS, which cuts the mirror offset
NAMPLO PBIAS AMPD VDD VDD pmos_lvt l=20n nfin=1
RAMPT AMPS AMPT {25k*rscale}                     ; about 10 uA
NAMPSW AMPT EN VSS VSS nmos_lvt l=20n nfin=2
CCOMP PBIAS VDD {100f*cscale}                    ; dominant pole, sets loop bandwidth

* Reference branch, I = VDIV / R
NREF REFD PBIAS VDD VDD pmos_lvt l=20n nfin=4    ; four DAC units
NREFSW X ENB REFD VDD pmos_lvt l=20n nfin=4      ; copies the DAC switch drop
RREF X VSS {33.5k*rscale}

* DAC, 8 fixed units plus 8 4 2 1 switched units
NBASE BASED PBIAS VDD VDD pmos_lvt l=20n nfin=8    ; 1 fin per 3.9 uA unit
NBASESW TAIL ENB BASED VDD pmos_lvt l=20n nfin=8    ; same fins as its source, equal drop in every branch
NB3 B3D PBIAS VDD VDD pmos_lvt l=20n nfin=8    ; 8 units
NB3SW TAIL C3B B3D VDD pmos_lvt l=20n nfin=8
NB2 B2D PBIAS VDD VDD pmos_lvt l=20n nfin=4    ; 4 units
NB2SW TAIL C2B B2D VDD pmos_lvt l=20n nfin=4
NB1 B1D PBIAS VDD VDD pmos_lvt l=20n nfin=2    ; 2 units
NB1SW TAIL C1B B1D VDD pmos_lvt l=20n nfin=2
NB0 B0D PBIAS VDD VDD pmos_lvt l=20n nfin=1    ; 1 unit
NB0SW TAIL C0B B0D VDD pmos_lvt l=20n nfin=1

* Output diode, about 22 uA per fin at code 8 and tt
NDIODE TAIL TAIL VSS VSS nmos_lvt l=20n nfin=4

* Disable clamps
NPBOFF PBIAS EN VDD VDD pmos_lvt l=20n nfin=1    ; only has to win against leakage
NTAILOFF TAIL ENB VSS VSS nmos_lvt l=20n nfin=1    ; only has to win against leakage

* Wire load
Cw1 EN VSS {0.15f*wscale}
Cw2 CODE3 VSS {0.15f*wscale}
Cw3 CODE2 VSS {0.15f*wscale}
Cw4 CODE1 VSS {0.15f*wscale}
Cw5 CODE0 VSS {0.15f*wscale}
Cw6 TAIL VSS {0.15f*wscale}
Cw7 ENB VSS {0.15f*wscale}
Cw8 C3B VSS {0.15f*wscale}
Cw9 C2B VSS {0.15f*wscale}
Cw10 C1B VSS {0.15f*wscale}
Cw11 C0B VSS {0.15f*wscale}
Cw12 VDIV VSS {0.15f*wscale}
Cw13 DIVS VSS {0.15f*wscale}
Cw14 AMPD VSS {0.15f*wscale}
Cw15 AMPS VSS {0.15f*wscale}
Cw16 AMPT VSS {0.15f*wscale}
Cw17 PBIAS VSS {0.15f*wscale}
Cw18 X VSS {0.15f*wscale}
Cw19 REFD VSS {0.15f*wscale}
Cw20 BASED VSS {0.15f*wscale}
Cw21 B3D VSS {0.15f*wscale}
Cw22 B2D VSS {0.15f*wscale}
Cw23 B1D VSS {0.15f*wscale}
Cw24 B0D VSS {0.15f*wscale}
.ends bias_dac
