* Detector input nodes D and CK: their capacitance and the slope of D from its converter
.include noise_detector.inc

* Parameters from the include
* high, low        CML levels of the ring nodes that feed the converters
* period           ring period
* edge             10 to 90% transition time of a ring node

Vdd vdd 0 {vdd}
Vhigh high 0 {high}
Vlow low 0 {low}

* ring nodes for the D converter, as a CML clock with the ring's edges
Vringp ringp 0 PULSE({low} {high} 0.1n {edge/0.8} {edge/0.8} {period/2-edge/0.8} {period})
Vringn ringn 0 PULSE({high} {low} 0.1n {edge/0.8} {edge/0.8} {period/2-edge/0.8} {period})

* converters as in the core, CK held low so the samplers rest in reset, SEL low
Xc2cck low high ck vdd 0 cml2cmos
Xc2cd ringp ringn d vdd 0 cml2cmos
Xpd ck d 0 early miss passed vdd 0 bbpd

* unit test currents, one node at a time
Itestd 0 d DC 0 AC 1
Itestck 0 ck DC 0 AC 0

.csparam stop_time={period+0.1n}

.control
set wr_singlescale
set wr_vecnames

* small-signal runs first, at the operating point where the pulses sit at their first value
ac lin 1 1e9 1e9
let d_admittance = 1/v(d)
alter itestd acmag = 0
alter itestck acmag = 1
ac lin 1 1e9 1e9
let ck_admittance = 1/v(ck)
let c_d = imag(ac1.d_admittance)/(2*pi*1e9)
let c_ck = imag(ck_admittance)/(2*pi*1e9)
wrdata noise_detector.dat c_d c_ck

tran 2p $&stop_time 0 2p
wrdata noise_detector_d.dat v(d)
echo run_complete
.endc
.end
