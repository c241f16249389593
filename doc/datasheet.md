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

Loop figures come from the loop bench in `signoff run signoff/mdll.toml`, block figures from the block benches at tt (`signoff sim signoff/mdll.toml BENCH --corner tt`), all on the schematic netlists with the wire loads of the netlist rules. Noise is not simulated (ngspice's devices are silent in transient), and no jitter figure is given yet.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock held for 16 REF cycles (tt / ss / ff) | 1 / 0 / not finished | at least 1 | loop bench, `signoff run` | transistors |
| LOCK rises at REF cycle after release (tt / ss / ff) | 27 / never / not finished |  | loop bench, `signoff run` | transistors |
| Cycles until the reload error stays within 5 ps of its locked value | 5 / 41 / not finished |  | loop bench, `signoff run` | transistors |
| Static reload error in lock, ring edge minus REF edge (tt / ss / ff) | -5.5 ps / -15.4 ps / not finished |  | loop bench, `signoff run` | transistors |
| Reference spur at 400 MHz offset (tt / ss / ff) | -33.0 dBc / -20.2 dBc / not finished | at most -35 dBc | loop bench, `signoff run` | transistors |
| Power, locked at 3.2 GHz, CKOUT into 30 fF each (tt) | 1.46 mW | at most 15 mW | loop bench, `signoff run` | transistors |
| Lock and spur with wire loads doubled (tt / ss / ff) | 1 / 0 / not finished; -32.1 dBc / -18.0 dBc / not finished | stretch | loop bench, `signoff run` | transistors |
| Loop bench CPU per corner (tt / ss / ff) | 2854 s / 1899 s / not finished |  | loop bench, `signoff run` | transistors |

The ff runs of this `signoff run` had not finished when the table was written, so their cells say so. At ss the loop starts about 20 codes from its lock code, slews at a quarter step after an early vote reversal, and does not lock within 52 cycles. The lock transient at tt is in `doc/plots/lock_transient.png` (made by `make plots RECORD=...` from the run's `cycles.csv`).
| Ring range, band 0 fine 0 to band 31 fine 127 | 5.27 to 1.50 GHz | covers 2.4 to 3.2 | ring bench at tt, every band by hand, before the fine bank lost its inverters (not run again) | transistors |
| Ring swing and current | 160 mV, 1.09 mA (5 stages) | 250 mV planned | ring bench at tt, same netlist as above | transistors |
| Detector offset (D against CK where EARLY flips) | +0.10 ps (tt), -0.64 ps (ss), +0.53 ps (ff) | | detector bench, driven by kit inverters | transistors |
| cml2cmos delay and duty at 3.2 GHz | 26.4 ps, 50.6% | 47 to 53% | cml bench at tt | transistors |
| Select window at 3.2 GHz | rises 61 ps before and falls 94 ps after the eighth edge | ±78 ps nominal | divider bench at tt, with a stand-in converter delay of 28 ps | transistors |
| Duty trim range and step | 42.0 to 57.6%, about 0.5% a code | | duty bench at tt, codes 0 to 31 | transistors |
| Logic testbenches | 16 passed, 0 failed | no failure | rtl bench (Icarus) | logic |

## Not yet in this datasheet

The relock sequence after self-refresh, the register map and the margins with doubled wire loads need the full sequencer, the registers and the model, which are not built. `signoff/pending` lists each of them.
