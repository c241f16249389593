* cml2cmos: CML to full-swing CMOS, self-biased
.subckt cml2cmos INP INN OUT VDD VSS

* Amplifier A, OA falls when INP rises
NAIP OA INP SA VSS nmos_lvt l=20n nfin=6    ; 6 fins, about 30 ps at ss so the select window stays centered
NAIN DA INN SA VSS nmos_lvt l=20n nfin=6
NALD DA DA VDD VDD pmos_lvt l=20n nfin=6    ; matched to the pair for a symmetric mirror
NALO OA DA VDD VDD pmos_lvt l=20n nfin=6
NAT SA VDD VSS VSS nmos_lvt l=20n nfin=3       ; gate at VDD, about 90 uA per amplifier at tt

* Amplifier B, the mirror image, OB falls when INN rises
NBIN OB INN SB VSS nmos_lvt l=20n nfin=6    ; as NAIP
NBIP DB INP SB VSS nmos_lvt l=20n nfin=6
NBLD DB DB VDD VDD pmos_lvt l=20n nfin=6    ; matched to the pair for a symmetric mirror
NBLO OB DB VDD VDD pmos_lvt l=20n nfin=6
NBT SB VDD VSS VSS nmos_lvt l=20n nfin=3

* Cross-coupled inverters
* Each amplifier is slow on its rising edge through the mirror and fast on its
* falling edge, and the latch averages the two so the duty stays near 50%.
NXAP OA OB VDD VDD pmos_lvt l=20n nfin=1    ; 1 fin, restores full swing without slowing the amplifiers
NXAN OA OB VSS VSS nmos_lvt l=20n nfin=1
NXBP OB OA VDD VDD pmos_lvt l=20n nfin=1    ; 1 fin, restores full swing without slowing the amplifiers
NXBN OB OA VSS VSS nmos_lvt l=20n nfin=1

* Output inverter, and a dummy to balance OB
NOUTP OUT OA VDD VDD pmos_lvt l=20n nfin=2    ; 2 fins drive a 16-fin gate and wire in about 10 ps
NOUTN OUT OA VSS VSS nmos_lvt l=20n nfin=2
NDUMP OUTB OB VDD VDD pmos_lvt l=20n nfin=2    ; copies the OUT inverter load on OB
NDUMN OUTB OB VSS VSS nmos_lvt l=20n nfin=2
NDLP VDD OUTB VDD VDD pmos_lvt l=20n nfin=8    ; gate load as on OUT, so OB sees OA's Miller charge
NDLN VSS OUTB VSS VSS nmos_lvt l=20n nfin=8    ; as NDLP

* Wire load
Cw1 INP VSS {0.15f*wscale}
Cw2 INN VSS {0.15f*wscale}
Cw3 OUT VSS {0.15f*wscale}
Cw4 OA VSS {0.15f*wscale}
Cw5 OB VSS {0.15f*wscale}
Cw6 DA VSS {0.15f*wscale}
Cw7 DB VSS {0.15f*wscale}
Cw8 SA VSS {0.15f*wscale}
Cw9 SB VSS {0.15f*wscale}
Cw10 OUTB VSS {0.15f*wscale}
.ends cml2cmos
