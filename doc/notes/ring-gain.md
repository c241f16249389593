# Ring stage gain

The first ring, with 16-fin pair devices and 1 kohm loads, did not oscillate at tt.
A DC sweep of one stage gave a differential gain of only 1.13, below the 1.41 that a four-stage ring needs.
At 0.7 V the tail sits in triode with about 0.16 V across it, so it carries about 170 uA instead of 250 uA, and 16 fins per device run well out of weak inversion.
We moved to 64-fin pairs, 48-fin select switches and 1.1 kohm loads.
The same DC sweep now gives a gain of 2.48 at tt and 2.02 at ss (0.665 V, 105 C, R x1.2), and the ring starts at every corner.
The swing in the ring is 160 to 170 mV at tt, short of the 250 mV in the plan, because the tail current is lower and the ring never settles to the full I·R.
The stage has since been changed to 48-fin pairs with a cross-coupled pair and 700 Ω loads (`ring-reload-waveform.md`).
