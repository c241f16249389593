# Band range after the ring stage change

With the latched ring stage and the 19 fF fixed capacitor, band 31 at fine 127 ran at 2.59 GHz at ff, so 2.4 GHz was out of reach there, while band 0 at fine 0 ran at 4.35 GHz at ss. A larger fixed capacitor alone could not fix both ends, because it also narrows the range. We raised the fixed capacitor to 24 fF and scaled the five band capacitors and their switches by 1.15.

| Corner | Band 0, fine 0 | Band 31, fine 127 |
|---|---|---|
| ss | 3.68 GHz | |
| ff | | 2.26 GHz |
| tt, before the rescale | 6.07 GHz | 1.67 GHz |

These are runs of `benches/ring.sp` at the two codes (copies of the signoff run deck with the code changed). The fine bank was not scaled, so the fine span is now about 1/1.15 of its former share of a band step, about 1.2 to 1.35 band steps at ss by the ratios in `ring-overlap.md`. The overlap of adjacent bands must be confirmed with the full band sweep, which was not run here.
