# Loop deck: no operating point

The whole loop deck failed its operating point ("Transient op failed, timestep too small"), because the TSPC counter, the detector's SR latches and the converters' cross-coupled pairs have no unique DC state. The loop deck now starts from zero with `uic` and ramps both supplies in 0.2 ns, and the logic holds FORCE for the first 9 ns so that the bias settles (about 5 ns at tt) before the ring is released. The short ring runs have no such latch in the ring itself, so they keep the operating point and kick the ring with an initial condition on stage 1. With `uic` there, the bias loop started from zero nodes and settled at a TAIL of 0.14 V, where the ring does not oscillate.
