# Operating point of the detector noise deck

The detector noise deck (`benches/noise_detector.sp`) had its gmin stepping turned off, because gmin stepping through the detector's latches had taken seconds in the first version of the deck, and its operating point went straight to source stepping. After the select window and band bank changes, the model bench at ss stopped in the noise budget: source stepping failed with a singular matrix at the inner node of a converter's dummy gate load ("Transient op failed, timestep too small"), 35 CPU s into the deck.

The same deck with the same include (the levels, period and edge of that run) found its operating point by gmin stepping and ran through in 2.8 CPU s. The deck now uses ngspice's default, gmin stepping with source stepping after it.
