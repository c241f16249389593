# Ring band range

With the switched capacitors alone, band 0 ran at 17.8 GHz at tt, far above the 5.1 GHz top of the plan.
The off bits add almost nothing, because each capacitor is then in series with its small switch net, and the ring devices themselves load a node with only a few fF.
A fixed 24 fF capacitor per node in band_bank now sets band 0 near 5.2 GHz at tt and 3.9 GHz at ss.
This showed up in the first band sweep of benches/ring.sp at tt (bands 0 to 31 at fine 0).
