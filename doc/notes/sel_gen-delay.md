# sel_gen output delay

The first cut placed the select window late at ss. With taps 1 and 5 at 3.2 GHz, SEL rose only 41 ps before the eighth edge instead of 78 ps (a hand run of the divider bench at ss with a 300 MHz REF). Most of the delay was in the WINDOWB NAND and in the 4-fin output inverters, which drive two 8-fin switch gates, the detector input and the route. We widened the NAND, the pass gate and the middle inverter and moved to 6-fin output inverters. This cut sel_rise_ps at tt from 36 to 29 ps, and `signoff sim signoff/mdll.toml divider --corner ss` now gives sel_lead_ps = 50.
