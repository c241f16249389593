# Ring band overlap over corners

With the fine span set to 1.5 band steps at tt, the bands left gaps at ss (bands 8 to 10, near 2 GHz) and the overlap was 2% of a step near 2.4 GHz.
The fine bank uses MOS capacitors, whose switched capacitance is 0.78 times the tt value in the ss models and 1.34 times in the ff models, while the band capacitors follow cscale (1.2 at ss, 0.8 at ff).
The ratio of fine span to band step therefore falls to 0.65 times its tt value at ss and rises to 1.7 times at ff.
We now set the ratio to 2.0 to 2.2 at tt, which gives 1.37 to 1.55 at ss and 3.2 to 3.5 at ff (benches/ring.sp swept over the bands at fine 0 and 127 at each corner).
