# dcc bench: duty drift after the ring starts

The first dcc runs started the ring with a full-swing kick (stage 1 outputs held 250 mV apart for the operating point), as the ring bench does. The duty of the seeded paths then drifted by up to 2% over the first 3 ns, in opposite directions on CKOUT_P and CKOUT_N, most on the paths hung on stage 4.
The cause is in band_bank. At the operating point every ring node sits half a swing from its running common mode, and the nets behind the off band switches follow it through their capacitors. They then return through their 100 kΩ keepers with a time constant of about 4 ns, and while they do, the P and N nodes of each stage carry different loads. A sweep measured in that window chose codes up to three steps off.
The paths deck now starts the ring from 5 mV about its running common mode on all eight ring nodes, with the common mode taken from the ring run of the same corner. The trim outputs are held apart and the detector averages at VDD/2 for the operating point only, which keeps it solvable. The duty of every path now settles within 0.7 ns and then moves by less than 0.05% a nanosecond.
Shown by a 3.5 ns run of the paths deck at fixed codes at tt, before and after the change (transistors).
The same start-up transient happens on the chip after every FORCE release. It is over long before the duty loop starts, so it does not affect the trimmed duty.
