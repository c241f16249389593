# Select window against the real converters (R10)

The select window is OPEN and not SHUT, set by a rising and the next falling edge of CKT (tap 5, the complement of O1), so it is half a period wide and its position is tap 5 plus the delay of cml2cmos and sel_gen. That delay must put SEL's rise at least T/8 from FB's previous crossing and from the eighth-edge crossings, and its fall at least T/8 from the later of the REF and FB crossings and from FB's next crossing. For tap 5 this means a delay of at most T/4 (78 ps at 3.2 GHz). sel_gen had been tuned on the divider bench with a stand-in converter of 20 ps, while the first cml2cmos took 55 ps at tt and 64 to 84 ps at ss, so the window opened only 3 to 6 ps before the REF crossing at ss.

We first moved CKT to tap 4 (the complement of O4), which centers the window for a delay near 80 ps. It broke the launch after FORCE. Under FORCE the ring follows REF, and the falling edge of tap 4 follows REF's falling edge through four stages and a converter, some 300 ps. The logic releases FORCE just after REF falls, so that edge reached SHUT after the release, SEL fell, and the ring ran free before the REF launch (scratch core at tt, FORCE released 125 ps after REF fell). With tap 5 the falling edge of CKT follows REF's rising edge, which is the launch, so tap 5 stays.

We sped the converter up instead, with three times the fins and current in both amplifiers. The converter delay at the mux dropped from about 52 ps to 26 ps at ss, and the window now sits about T/8 earlier.

| Run (3.2 GHz, scratch core unless stated) | SEL rise after FB's previous crossing | SEL rise before the eighth edge | SEL fall after it | SEL fall before FB's next crossing |
|---|---|---|---|---|
| ss, first converter | 132.6 ps | 22.5 ps | 131.6 ps | 23.0 ps |
| ss, converter with twice the fins | 114.7 ps | 41.2 ps | 112.5 ps | 43.1 ps |
| ss, converter with three times the fins (ring 0.6% slow) | 110.6 ps | 36.7 ps | 97.5 ps | 48.2 ps |
| ff, final netlists, band 19 fine 66 | 86.6 ps | 69.1 ps | 85.1 ps | 71.0 ps |
| tt, reload bench | 95.6 ps | 50.4 ps | 85.1 ps | 61.9 ps |
| ss, reload bench | 111.5 ps | 25.2 ps | 91.8 ps | 46.9 ps |

The limit at 3.2 GHz is 39 ps. The scratch runs are the open-loop core with FORCE released, 3 REF cycles at 400 MHz, trap at 1 ps, and the three at ss used an earlier ring stage with a 32-fin latch on a 12-fin tail. The reload bench runs one launch and the reload after it at the code it fits for 3.2 GHz.

At ss the reload bench still misses the margin before the eighth edge at 3.2 GHz (25.2 ps, 65% of T/8). In that run FB came 17.7 ps after REF, and the margin is taken from the earlier crossing, REF. The window moves with the ring, so in lock, with FB on REF, it would open some 43 ps before the edge, but that was not run. At 2.4 GHz the margins are 111.6, 86.1, 101.3 and 98.3 ps at tt and 128, 58.5, 105.5 and 81.3 ps at ss, against a limit of 52 ps.
