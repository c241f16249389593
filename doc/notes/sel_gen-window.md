# Select window against the real converters (R10)

The select window is set by a rising and the next falling edge of CKT (tap 5, the complement of O1), so it is half a period wide and its position is tap 5 plus the delay of cml2cmos and sel_gen. In the first sel_gen it was OPEN and not SHUT, two TSPC flops on the two edges of CKT (see the last section for the gate that replaced them). That delay must put SEL's rise at least T/8 from FB's previous crossing and from the eighth-edge crossings, and its fall at least T/8 from the later of the REF and FB crossings and from FB's next crossing. For tap 5 this means a delay of at most T/4 (78 ps at 3.2 GHz). sel_gen had been tuned on the divider bench with a stand-in converter of 20 ps, while the first cml2cmos took 55 ps at tt and 64 to 84 ps at ss, so the window opened only 3 to 6 ps before the REF crossing at ss.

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

With the TSPC window the reload bench still missed the margin before the eighth edge at ss and 3.2 GHz (25.2 ps, 65% of T/8). In that run FB came 17.7 ps after REF, and the margin is taken from the earlier crossing, REF. The window moves with the ring, so in lock, with FB on REF, it would open some 43 ps before the edge, but that was not run. At 2.4 GHz the margins were 111.6, 86.1, 101.3 and 98.3 ps at tt and 128, 58.5, 105.5 and 81.3 ps at ss, against a limit of 52 ps.

## Gated window

With doubled wires at ss the window sat still later (12 ps before the eighth edge, 34 ps before FB's next crossing), and both margins need it some 20 to 27 ps earlier. Another tap moves it by T/8, which is too much at 2.4 GHz, and the delay of the converter and sel_gen grows at ss while T/8 does not. We therefore took the delay out of sel_gen instead. OPEN and SHUT went through two TSPC stages each before the window gate. Now a static latch passes TC to EN while CKT is low and holds it while CKT is high, and WINDOWB is not (EN and CKT, or FORCE), one AOI gate. Both edges of SEL then follow CKT through that gate and the output stage, which is the ring's own tap plus one converter and two gates. TC changes only while CKT is low, so the gate can't glitch. FORCE presets EN and holds WINDOWB low, so SEL stays high after the release until the launch edge brings CKT down, as before. CKT still sees 10 p and 9 n fins, the load of the tap dummy in the ring runs.

A release while CKT is still low from the last REF high phase drops SEL for the moment until CKT rises. The ring is then driven by FB toward the state that REF's falling edge gives it anyway, and SEL is back before the launch. A hand run of the core at ss that held FORCE for 12 REF cycles and released it 150 ps after REF fell (6 ps before CKT rose) launched and reloaded normally. In a second one, released 40 ps after REF fell at its source and so before REF had fallen at the mux, SEL dropped for 92 ps and came back with CKT. CKT and CKDIV made no other edge before the launch, and SEL and TC fell at the launch as they should. That run stopped with "timestep too small" 1.1 ns after the launch, with singular-matrix warnings at the converters' gate-load dummies, so its reload was not measured.

On the divider bench the gate moved the SEL rise after CKT from 29.2 to 16.2 ps and the fall from 29.3 to 18.0 ps at tt (21.6 and 23.9 ps at ss). In the core at ss (3.2 GHz, band 2 fine 5, hand runs of the core deck) the window moved 14.4 ps (rise) and 15.3 ps (fall) earlier against FB. The reload bench below also starts the band nets settled and checks the 3.2 GHz code to one fine code (`reload-first-cycle.md`), which brings FB nearer to REF at the first reload.

| Run (reload bench, gated window) | SEL rise after FB's previous crossing | SEL rise before the eighth edge | SEL fall after it | SEL fall before FB's next crossing | FB minus REF |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 84.3 ps | 66.9 ps | 79.0 ps | 72.5 ps | 4.7 ps |
| ss, 3.2 GHz | 97.2 ps | 53.1 ps | 89.8 ps | 60.8 ps | 5.6 ps |
| ff, 3.2 GHz | 77.5 ps | 74.5 ps | 73.3 ps | 79.0 ps | 4.0 ps |
| ss, 3.2 GHz, doubled wires | 107.4 ps | 42.0 ps | 96.9 ps | 51.5 ps | 6.7 ps |
| ff, 3.2 GHz, doubled wires | 82.6 ps | 69.6 ps | 78.0 ps | 74.4 ps | 3.9 ps |
| tt, 2.4 GHz | 100.4 ps | 101.6 ps | 94.2 ps | 108.7 ps | 6.2 ps |
| ss, 2.4 GHz | 113.7 ps | 84.2 ps | 102.6 ps | 96.2 ps | 10.6 ps |
| ff, 2.4 GHz | 93.6 ps | 111.6 ps | 90.6 ps | 115.1 ps | 2.8 ps |
| ss, 2.4 GHz, doubled wires | 124.4 ps | 74.0 ps | 111.9 ps | 86.5 ps | 10.0 ps |
| ff, 2.4 GHz, doubled wires | 98.9 ps | 106.9 ps | 96.0 ps | 110.3 ps | 2.2 ps |

The limits are 39 ps at 3.2 GHz and 52 ps at 2.4 GHz, so every side holds at least T/8. The tightest side is the rise before the eighth edge at ss with doubled wires (107%). The runs are `signoff sim signoff/mdll.toml reload --corner tt` (and `ss` and `ff`, those two also with `--at wscale=2.0`), on the band bank as resized for the carries. The doubled-wire figures are printed only and are not rows.

The model bench reads the window from its own core run. At ss (`signoff sim signoff/mdll.toml model --corner ss`) it measured the window open 58.7 ps before the eighth edge and closing 84.9 ps after it, and the far-fast and far-slow votes came out as before (EARLY when fast, MISS when slow, no PASSED in either, as in the earlier run with doubled wires). Cold lock over the REF sweep took at most 0.68 µs (203 cycles at 300 MHz, 224 cycles at most) and relock from codes 8 steps off 38 to 41 cycles. With doubled wires the rows gave 0.654 µs and 41 cycles. That run stopped afterwards in the noise budget at nominal wires, whose detector deck (cml2cmos and bbpd only) found no operating point, with a singular matrix at a converter's gate-load dummy, so its nominal rows were not printed.
