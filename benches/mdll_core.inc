* MDLL core: ring with its converters, counter, select, detector, bias and output path

* Ring, taps and duty trim, as loaded in the core
.subckt mdll_ring REFIP REFIN SEL SELB B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 TAIL
+ DC4 DC3 DC2 DC1 DC0 CK D CKDIV CKT DCP DCN VDD VSS
Xcore REFIP REFIN SEL SELB B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 TAIL REFP REFN
+ O1P O1N O2P O2N O3P O3N O4P O4N VDD VSS ring_core

* detector clock and data through matched converters (FBP is O4N)
Xc2cck REFP REFN CK VDD VSS cml2cmos
Xc2cd O4N O4P D VDD VSS cml2cmos

* counter clock on tap 1 (T/8 after the ring input edge), select retiming on tap 5
Xc2cdiv O1P O1N CKDIV VDD VSS cml2cmos
Xc2ct O1N O1P CKT VDD VSS cml2cmos

* output tap
Xdcc O2P O2N DC4 DC3 DC2 DC1 DC0 DCP DCN TAIL VDD VSS dcc_trim
.ends

* Converter taps into gates the size of their next stage's input
* Runs of the ring alone load CK, D, CKDIV and CKT with these in place of the detector, counter
* and select blocks, whose dynamic nodes would hold the runs to 1 or 2 ps steps. The ring sees
* these loads only through its converters. Fins from the bbpd, div8 and sel_gen inputs.
.subckt tap_loads CK D CKDIV CKT VDD VSS
NCKP VDD CK VDD VDD pmos_lvt l=20n nfin=5
NCKN VSS CK VSS VSS nmos_lvt l=20n nfin=5
NDP VDD D VDD VDD pmos_lvt l=20n nfin=5
NDN VSS D VSS VSS nmos_lvt l=20n nfin=5
NDIVP VDD CKDIV VDD VDD pmos_lvt l=20n nfin=16
NDIVN VSS CKDIV VSS VSS nmos_lvt l=20n nfin=20
NTP VDD CKT VDD VDD pmos_lvt l=20n nfin=10
NTN VSS CKT VSS VSS nmos_lvt l=20n nfin=9
.ends

.subckt mdll_core REF FORCE B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 DC4 DC3 DC2 DC1 DC0
+ EN BC3 BC2 BC1 BC0 CHOP EARLY MISS PASSED HIGH CKOUTP CKOUTN VDD VSS
Xbias EN BC3 BC2 BC1 BC0 TAIL VDD VSS bias_dac
Xrefbuf REF REFIP REFIN VDD VSS ref_buffer
Xring REFIP REFIN SEL SELB B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 TAIL
+ DC4 DC3 DC2 DC1 DC0 CK D CKDIV CKT DCP DCN VDD VSS mdll_ring

* reload control and detection
Xdiv CKDIV FORCE Q2 Q1 Q0 TC VDD VSS div8
Xsel CKT TC FORCE SEL SELB VDD VSS sel_gen
Xpd CK D SEL EARLY MISS PASSED VDD VSS bbpd

* output path
Xout DCP DCN CKOUTP CKOUTN VDD VSS out_buffer
Xduty CKOUTP CKOUTN CHOP REF HIGH VDD VSS duty_det
.ends
