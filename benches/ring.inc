* Ring level: ref_stage and the four ring stages with their banks

.subckt ring_core REFIP REFIN SEL SELB B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 TAIL
+ REFP REFN O1P O1N O2P O2N O3P O3N O4P O4N VDD VSS

* REF replica stages
* Two ring_stage copies with the ring's banks, so that ref_stage sees an edge
* shaped like a ring edge and gives the REF pair FB's slope. Their REF pairs are
* unused, with the inputs at VDD and the switch held off by SEL at VSS, as in
* stages 2 to 4.
XPRE VDD VDD REFIP REFIN VSS VDD REFAP REFAN TAIL VDD VSS ring_stage
XBAP REFAP B4 B3 B2 B1 B0 VDD VSS band_bank
XBAN REFAN B4 B3 B2 B1 B0 VDD VSS band_bank
XFAP REFAP F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XFAN REFAN F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank

XREF VDD VDD REFAP REFAN VSS VDD REFP REFN TAIL VDD VSS ring_stage
XBRP REFP B4 B3 B2 B1 B0 VDD VSS band_bank
XBRN REFN B4 B3 B2 B1 B0 VDD VSS band_bank
XFRP REFP F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XFRN REFN F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank

* REF swing trim
* The ring reverses before its nodes settle, while the replicas settle fully
* between REF edges and would swing some 20% more than FB. A shunt on each replica
* node brings their swing down to the ring's.
RSAP VDD REFAP {2.7k*rscale}
RSAN VDD REFAN {2.7k*rscale}
RSRP VDD REFP {2.7k*rscale}
RSRN VDD REFN {2.7k*rscale}

* stage 1, ring crossed at its FB pair
XS1 REFP REFN O4N O4P SEL SELB O1P O1N TAIL VDD VSS ring_stage
XB1P O1P B4 B3 B2 B1 B0 VDD VSS band_bank
XB1N O1N B4 B3 B2 B1 B0 VDD VSS band_bank
XF1P O1P F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XF1N O1N F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank

* stages 2 to 4
XS2 VDD VDD O1P O1N VSS VDD O2P O2N TAIL VDD VSS ring_stage
XB2P O2P B4 B3 B2 B1 B0 VDD VSS band_bank
XB2N O2N B4 B3 B2 B1 B0 VDD VSS band_bank
XF2P O2P F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XF2N O2N F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank

XS3 VDD VDD O2P O2N VSS VDD O3P O3N TAIL VDD VSS ring_stage
XB3P O3P B4 B3 B2 B1 B0 VDD VSS band_bank
XB3N O3N B4 B3 B2 B1 B0 VDD VSS band_bank
XF3P O3P F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XF3N O3N F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank

XS4 VDD VDD O3P O3N VSS VDD O4P O4N TAIL VDD VSS ring_stage
XB4P O4P B4 B3 B2 B1 B0 VDD VSS band_bank
XB4N O4N B4 B3 B2 B1 B0 VDD VSS band_bank
XF4P O4P F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
XF4N O4N F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_bank
.ends
