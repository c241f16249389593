# Analog blocks

Each leaf block is one hand-written SPICE subcircuit in its own file, named after the block. The levels above (ring, mdll_core) are include files in `benches/` and are never listed as cells. The ring level also holds the four shunt resistors of the REF replica stages, written like any other resistor.

## Netlist rules

| Rule | Form |
|---|---|
| Devices | ASAP7 LVT FinFETs, `N<name> d g s b nmos_lvt l=20n nfin=<n>` (pmos_lvt alike), bulk to VSS or VDD |
| Wire load | `Cw<n> <net> VSS {0.15f*wscale}` on every net of the block except VDD and VSS, ports included |
| Resistors | ideal, written `{<value>*rscale}` |
| Capacitors | ideal, written `{<value>*cscale}` |
| Ports | as in the table below, buses MSB first (`B4 B3 B2 B1 B0`), VDD and VSS last |
| Comments | the reason for each size, short, beside the device |

There are no switches, controlled sources or behavioural elements inside a block, and one source only: a 0 V source in bias_dac between TAIL and its replica's tail gate, which carries the loop's DC path and lets a bench open the bias loop for a loop-gain run. The parameters `vdd`, `rscale`, `cscale` and `wscale` come from the corner (`signoff help spec`), and a bench that is run by hand sets them in `benches/corner_tt.inc`.

## Signals between blocks

| Signal | Level | Source | Loads |
|---|---|---|---|
| ring nodes, REFP/N | CML, high at VDD, about 235 mV single-ended swing at tt (204 at ss, 248 at ff) in a free ring at band 16, fine 64 | ring_stage | next ring_stage, cml2cmos, dcc_trim |
| REFIP/N | CML, high at VDD, about 250 mV swing | ref_buffer | first REF replica stage |
| TAIL | gate voltage of the CML tail devices | bias_dac | ring_stage (6), dcc_trim |
| CK, D, CKT, div8 CK | CMOS, full swing | cml2cmos | bbpd, div8, sel_gen |
| SEL, SELB | CMOS, complementary | sel_gen | stage 1 select switches, bbpd |
| BAND, DCC, FORCE, CHOP, EN, BIAS | CMOS, static or REF-rate | kit buffer cells driven by the logic | banks, div8, sel_gen, duty_det, bias_dac |
| FINE lines | CMOS, active low | kit inverters driven by the logic's FINE code | fine_bank |
| EARLY, MISS, PASSED, HIGH | CMOS, held for a REF cycle | bbpd, duty_det | logic, through adc_bridge |
| CKOUT_P/N | CMOS into 30 fF each | out_buffer | the PHY, duty_det |

The CML tail devices are all `nmos_lvt l=20n` on the TAIL gate voltage. bias_dac sets TAIL so that a half-stage replica of ring_stage (load, input device, select switch, main and latch tails, each at half size) holds its low level at VDD times 0.453 at the default code (8), which is the static swing of a stage steered to one side. The swing therefore follows VDD and a resistor ratio, and not R, the transistors or the temperature. A ring_stage has a 32-fin main tail, which carries about 310 µA at tt with TAIL near 0.4 V, and a 12-fin tail under its cross-coupled pair. dcc_trim has a 24-fin tail.

REFP/N comes from two replica ring_stages in series, each with its own band_bank and fine_bank on the ring's codes and a 2.7 kΩ shunt from VDD on each node. The replicas then give the REF pair of stage 1 the swing and slope of FB, which the matched converters of the detector need (`doc/notes/ring-reload-waveform.md`).
