# MDLL clock multiplier datasheet

This is the datasheet of the first closed loop. Every figure names the run that made it and says whether it comes from the transistors (schematic netlists with estimated wire loads, no layout), the logic alone, or the model. The model, the band search, the duty loop and the registers are not built yet, so their rows have no figure.

## Operation

REF (300 to 400 MHz, CMOS) enters ref_buffer and a replica ring stage, whose CML output is one input of the stage-1 mux of a four-stage CML ring. The divider counts eight ring periods and sel_gen opens the select window for half a period around the eighth edge, so the REF edge replaces that edge. The bang-bang detector samples the ring feedback at the REF edge (EARLY) and samples the select window (MISS). The logic registers both on the next REF edge and moves the fine code by one step a decision until the votes first reverse, then by a quarter step. The duty trim and the CML-to-CMOS buffer drive CKOUT_P/N.

At start-up the logic holds FORCE, which keeps SEL high and presets the divider, so the ring follows REF and stands still while REF is low. FORCE is released on a falling edge of REF, so the first ring edge after a start is a REF edge. Votes taken under FORCE and at that launch edge are discarded.

## Ports of the core

| Port | Direction | Level | Function |
|---|---|---|---|
| REF | in | CMOS | reference clock, 300 to 400 MHz |
| FORCE | in | CMOS | holds SEL high and presets the divider |
| B4..B0 | in | CMOS, active high | band code, capacitor bank on every ring node |
| F6..F0 | in | CMOS, active low | fine code lines, driven by kit inverters from the logic's FINE code |
| DC4..DC0 | in | CMOS | duty trim code, 16 is no trim |
| EN, BC3..BC0 | in | CMOS | bias enable and current code, 8 is nominal |
| CHOP | in | CMOS | swaps the duty comparator inputs |
| EARLY, MISS | out | CMOS | detector votes, held for a REF cycle |
| HIGH | out | CMOS | duty comparator decision |
| CKOUT_P, CKOUT_N | out | CMOS | 2.4 to 3.2 GHz clock, 30 fF each |

## Results

RESULTS_TABLE

## Not yet in this datasheet

The relock sequence after self-refresh, the register map and the margins with doubled wire loads need the full sequencer, the registers and the model, which are not built. `signoff/pending` lists each of them.
