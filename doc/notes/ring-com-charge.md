# Stage-1 COM at the select switchover (R11)

With its switch off, the source node of the REF pair (SREF) floats up to about 0.54 V. When SEL rose, COM fell from about 290 to 85 mV and the stage-1 output stalled about 30 ps at every reload (open-loop run of the first core at tt, band 8, fine 86). Two things pull COM down at the switchover. SEL and SELB cross near VDD/2, well below COM plus a threshold, so for some picoseconds neither switch conducts while the tail keeps drawing its current. And the pair that comes on first has to bring its parked source node down to COM.

We now hang 100 fF from COM to VSS in every ring_stage, several times the capacitance of a source node. It carries the tail through the switchover and takes the parked charge with a small step. We did not hold the off pair's source near COM with a bleed current, because the off pair would then conduct part of the tail and a REF edge in mid-cycle would move the stage-1 crossings.

| Run | COM at the switchover | Stage-1 delay at the reload | Toggle of the unselected REF |
|---|---|---|---|
| scratch core, tt, band 6 fine 93, no capacitor | dip to about 80 mV |  |  |
| scratch core, tt, band 8 fine 85, 100 fF (earlier 32-fin latch) | 216 to 243 mV against 211 to 238 mV in a plain cycle | 41.1 ps against 41.5 ps | |
| scratch core, ss, band 2 fine 86, 100 fF (earlier 32-fin latch) | 212 to 229 mV against 214 to 226 mV | 40.8 ps against 41.4 ps | |
| reload bench, tt | 17.0 mV at 3.2 GHz, 17.1 mV at 2.4 GHz |  | 0.19 ps |
| reload bench, ss | 15.3 mV at 3.2 GHz, 13.9 mV at 2.4 GHz |  | 0.25 ps |

The scratch runs are the open-loop core with FORCE released, 3 REF cycles at 400 MHz, trap at 1 ps. The reload bench rows are `signoff sim signoff/mdll.toml reload --corner tt` and `--corner ss`.
