* bias_dac: replica bias that holds the CML swing, 4-bit swing trim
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

* Reference swing, VDD times (0.4168 + code/221), 1% of the swing a code
* A string of 35 kohm: the swing is a resistor ratio, so it follows VDD and
* neither R nor the transistors. Code 8 gives 0.453 VDD, 15% above the static
* swing of the 16-fin tails at tt, for stage gain at slow corners with low R.
RTOP VDD T0 {14.587k*rscale}
RU0 T0 T1 {158.6*rscale}
RU1 T1 T2 {158.6*rscale}
RU2 T2 T3 {158.6*rscale}
RU3 T3 T4 {158.6*rscale}
RU4 T4 T5 {158.6*rscale}
RU5 T5 T6 {158.6*rscale}
RU6 T6 T7 {158.6*rscale}
RU7 T7 T8 {158.6*rscale}
RU8 T8 T9 {158.6*rscale}
RU9 T9 T10 {158.6*rscale}
RU10 T10 T11 {158.6*rscale}
RU11 T11 T12 {158.6*rscale}
RU12 T12 T13 {158.6*rscale}
RU13 T13 T14 {158.6*rscale}
RU14 T14 T15 {158.6*rscale}
RBOT T15 DIVS {17.69k*rscale}                    ; 18.035k less the switch
NDIVSW DIVS EN VSS VSS nmos_lvt l=20n nfin=8   ; about 0.35 kohm, off with EN

* Tap selector, a pMOS tree
* The taps sit 0.27 to 0.3 V below VDD, where a pMOS with its gate at VSS
* conducts at every corner and an nMOS does not. Its only load is a gate.
NM00 M0 CODE0 T0 VDD pmos_lvt l=20n nfin=1       ; gate load only, minimum
NM01 M0 C0B T1 VDD pmos_lvt l=20n nfin=1
NM02 M1 CODE0 T2 VDD pmos_lvt l=20n nfin=1
NM03 M1 C0B T3 VDD pmos_lvt l=20n nfin=1
NM04 M2 CODE0 T4 VDD pmos_lvt l=20n nfin=1
NM05 M2 C0B T5 VDD pmos_lvt l=20n nfin=1
NM06 M3 CODE0 T6 VDD pmos_lvt l=20n nfin=1
NM07 M3 C0B T7 VDD pmos_lvt l=20n nfin=1
NM08 M4 CODE0 T8 VDD pmos_lvt l=20n nfin=1
NM09 M4 C0B T9 VDD pmos_lvt l=20n nfin=1
NM10 M5 CODE0 T10 VDD pmos_lvt l=20n nfin=1
NM11 M5 C0B T11 VDD pmos_lvt l=20n nfin=1
NM12 M6 CODE0 T12 VDD pmos_lvt l=20n nfin=1
NM13 M6 C0B T13 VDD pmos_lvt l=20n nfin=1
NM14 M7 CODE0 T14 VDD pmos_lvt l=20n nfin=1
NM15 M7 C0B T15 VDD pmos_lvt l=20n nfin=1
NM20 L0 CODE1 M0 VDD pmos_lvt l=20n nfin=1
NM21 L0 C1B M1 VDD pmos_lvt l=20n nfin=1
NM22 L1 CODE1 M2 VDD pmos_lvt l=20n nfin=1
NM23 L1 C1B M3 VDD pmos_lvt l=20n nfin=1
NM24 L2 CODE1 M4 VDD pmos_lvt l=20n nfin=1
NM25 L2 C1B M5 VDD pmos_lvt l=20n nfin=1
NM26 L3 CODE1 M6 VDD pmos_lvt l=20n nfin=1
NM27 L3 C1B M7 VDD pmos_lvt l=20n nfin=1
NM30 K0 CODE2 L0 VDD pmos_lvt l=20n nfin=1
NM31 K0 C2B L1 VDD pmos_lvt l=20n nfin=1
NM32 K1 CODE2 L2 VDD pmos_lvt l=20n nfin=1
NM33 K1 C2B L3 VDD pmos_lvt l=20n nfin=1
NM40 VREF CODE3 K0 VDD pmos_lvt l=20n nfin=1
NM41 VREF C3B K1 VDD pmos_lvt l=20n nfin=1

* Amplifier bias, apart from TAIL so that zero current is no state
RAB VDD NB {40k*rscale}                          ; about 10 uA at 0.7 V
NABSW NB ENB VSS VSS nmos_lvt l=20n nfin=1      ; holds NB low while off
NABD NB NB VSS VSS nmos_lvt l=20n nfin=4

* Error amplifier, nMOS pair on a pMOS mirror
* Pair and mirror are 40 fins each for about 5 mV of offset (sigma). RG
* holds the first stage's gain near 3, so that its pole at PBIAS sits
* several times above the loop's crossover with TAIL's capacitor dominant.
NAT AMPS NB VSS VSS nmos_lvt l=20n nfin=4       ; copy of NABD, about 10 uA
NAREF AMPD VREF AMPS VSS nmos_lvt l=20n nfin=40
NAREP PBIAS REPO AMPS VSS nmos_lvt l=20n nfin=40
NAMD AMPD AMPD VDD VDD pmos_lvt l=20n nfin=40
NAMO PBIAS AMPD VDD VDD pmos_lvt l=20n nfin=40
RG PBIAS AMPD {15k*rscale}

* Output stage, common source into TAIL
* NOUTP has the mirror's current density at NOUTN's current, so a balanced
* first stage leaves no systematic offset. It can pull TAIL up with some
* hundred uA at start-up, and NOUTN pulls it down with its 5 uA.
NOUTP TAIL PBIAS VDD VDD pmos_lvt l=20n nfin=40
NOUTN TAIL NB VSS VSS nmos_lvt l=20n nfin=2     ; half of NAT
CTAIL TAIL VSS {400f*cscale}                     ; dominant pole of the loop

* Replica half-stage
* Half of a ring_stage in its steered state: the load, the input device on
* at VDD, its select switch and the main tail, and the latch device that
* holds the low side with the latch tail. Its low level is the stage's.
RREP VDD REPO {1.4k*rscale}                      ; twice the stage load
NRIN REPO VDD RS VSS nmos_lvt l=20n nfin=24     ; half the stage's input device
NRSW RS VDD RCOM VSS nmos_lvt l=20n nfin=24     ; half the select switch
NRT RCOM RTG VSS VSS nmos_lvt l=20n nfin=16     ; half the main tail, 16 fins for matching
NRL REPO VDD RX VSS nmos_lvt l=20n nfin=10      ; half the latch device
NRLT RX RTG VSS VSS nmos_lvt l=20n nfin=6       ; half the latch tail
CRCOM RCOM VSS {75f*cscale}                      ; half of CCOM

* Loop probe
* A 0 V source in the loop, so that a bench can open the loop for its gain.
VLOOP RTG TAIL 0

* Disable clamps
NPBOFF PBIAS EN VDD VDD pmos_lvt l=20n nfin=1    ; only has to win against leakage
NTAILOFF TAIL ENB VSS VSS nmos_lvt l=20n nfin=2  ; only has to win against leakage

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
Cw12 DIVS VSS {0.15f*wscale}
Cw13 T0 VSS {0.15f*wscale}
Cw14 T1 VSS {0.15f*wscale}
Cw15 T2 VSS {0.15f*wscale}
Cw16 T3 VSS {0.15f*wscale}
Cw17 T4 VSS {0.15f*wscale}
Cw18 T5 VSS {0.15f*wscale}
Cw19 T6 VSS {0.15f*wscale}
Cw20 T7 VSS {0.15f*wscale}
Cw21 T8 VSS {0.15f*wscale}
Cw22 T9 VSS {0.15f*wscale}
Cw23 T10 VSS {0.15f*wscale}
Cw24 T11 VSS {0.15f*wscale}
Cw25 T12 VSS {0.15f*wscale}
Cw26 T13 VSS {0.15f*wscale}
Cw27 T14 VSS {0.15f*wscale}
Cw28 T15 VSS {0.15f*wscale}
Cw29 M0 VSS {0.15f*wscale}
Cw30 M1 VSS {0.15f*wscale}
Cw31 M2 VSS {0.15f*wscale}
Cw32 M3 VSS {0.15f*wscale}
Cw33 M4 VSS {0.15f*wscale}
Cw34 M5 VSS {0.15f*wscale}
Cw35 M6 VSS {0.15f*wscale}
Cw36 M7 VSS {0.15f*wscale}
Cw37 L0 VSS {0.15f*wscale}
Cw38 L1 VSS {0.15f*wscale}
Cw39 L2 VSS {0.15f*wscale}
Cw40 L3 VSS {0.15f*wscale}
Cw41 K0 VSS {0.15f*wscale}
Cw42 K1 VSS {0.15f*wscale}
Cw43 VREF VSS {0.15f*wscale}
Cw44 NB VSS {0.15f*wscale}
Cw45 AMPS VSS {0.15f*wscale}
Cw46 AMPD VSS {0.15f*wscale}
Cw47 PBIAS VSS {0.15f*wscale}
Cw48 REPO VSS {0.15f*wscale}
Cw49 RS VSS {0.15f*wscale}
Cw50 RCOM VSS {0.15f*wscale}
Cw51 RX VSS {0.15f*wscale}
Cw52 RTG VSS {0.15f*wscale}
.ends bias_dac
