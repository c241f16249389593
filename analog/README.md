# Analog blocks

Each leaf block is one hand-written SPICE subcircuit in its own file, named after the block. The levels above (ring, mdll_core) are include files in `benches/` and are never listed as cells.

## Netlist rules

| Rule | Form |
|---|---|
| Devices | ASAP7 LVT FinFETs, `N<name> d g s b nmos_lvt l=20n nfin=<n>` (pmos_lvt alike), bulk to VSS or VDD |
| Wire load | `Cw<n> <net> VSS {0.15f*wscale}` on every net of the block except VDD and VSS, ports included |
| Resistors | ideal, written `{<value>*rscale}` |
| Capacitors | ideal, written `{<value>*cscale}` |
| Ports | as in the table below, buses MSB first (`B4 B3 B2 B1 B0`), VDD and VSS last |
| Comments | the reason for each size, short, beside the device |

There are no sources, switches, controlled sources or behavioural elements inside a block. The parameters `vdd`, `rscale`, `cscale` and `wscale` come from the corner (`signoff help spec`), and a bench that is run by hand sets them in `benches/corner_tt.inc`.

## Signals between blocks

| Signal | Level | Source | Loads |
|---|---|---|---|
| ring nodes, REFP/N | CML, high at VDD, 250 mV single-ended swing | ring_stage, ref_buffer | next ring_stage, cml2cmos, dcc_trim |
| TAIL | gate voltage of the CML tail devices | bias_dac | ring_stage (5), dcc_trim |
| CK, D, CKT, div8 CK | CMOS, full swing | cml2cmos | bbpd, div8, sel_gen |
| SEL, SELB | CMOS, complementary | sel_gen | stage 1 select switches, bbpd |
| BAND, DCC, FORCE, CHOP, EN, BIAS | CMOS, static or REF-rate | kit buffer cells driven by the logic | banks, div8, sel_gen, duty_det, bias_dac |
| FINE lines | CMOS, active low | kit inverters driven by the logic's FINE code | fine_bank |
| EARLY, MISS, HIGH | CMOS, held for a REF cycle | bbpd, duty_det | logic, through adc_bridge |
| CKOUT_P/N | CMOS into 30 fF each | out_buffer | the PHY, duty_det |

The CML tail devices are all `nmos_lvt l=20n` on the TAIL gate voltage, whose diode in bias_dac carries 31.25 µA per fin at the default code (8). A ring tail has 8 fins and, because it sits in triode with about 0.28 V across it, carries about 218 µA at tt rather than 250 µA (`doc/notes/bias-headroom.md`).
