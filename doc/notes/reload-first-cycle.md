# The first reload after FORCE

The reload bench reads the first reload after FORCE, because every band change and every self-refresh exit starts the loop there. At ss and 3.2 GHz it had FB crossing 17.7 ps after REF at that reload (2.4 GHz: 20.6 ps), which cost the select margin and the swing row. Three things added up, and only the last one belongs to the ring itself.

## Band nets started from the wrong state

The switch net of an off band bit (X0 to X4 in band_bank) hangs between its capacitor and the off switch, with a 100 kΩ keeper to VSS. It follows its ring node through the capacitor, so over many cycles it settles around 0 V while the node swings about the pair's mean. Under FORCE the ring follows REF, and REF keeps toggling, so this is also the state the ring has when FORCE is released.

The reload decks started from an operating point with REF held low, which leaves every such net at 0 V with its node at a rest level. When the ring then runs, the node's mean moves by half the pair's swing (about 0.12 V at ss) and the nets move with it, to about -0.12 V on the nodes that rest high and +0.12 V on those that rest low. They relax through the keepers with a time constant of about 7 ns at ss, and while they do the ring period moves. It started fast and slowed by 1.5 ps a period over the first 8 ns (core deck at ss, band 2 fine 5, three REF cycles: ring periods from 312.7 to 314.1 ps in the first cycle and 314.2 ps in the third). The REF replicas' nets did the same to the REF path, whose first cycle at the mux came out 1.9 ps short.

Both reload decks now take the operating point of the ring at rest once per corner and start the switch net of every off bit at half its pair's swing, below 0 V on a node that rests low and above 0 V on one that rests high (`.ic`, written by the bench). The ring then runs at a steady period from its first cycle. As a check, one hand run of the core deck at ss held FORCE for 12 REF cycles with REF toggling, released it 150 ps after a falling REF edge and launched on the next rising edge.

| ss, 3.2 GHz, band 2 fine 5, core deck | REF period at the mux | first ring period | next seven periods | FB minus REF at the first reload |
|---|---|---|---|---|
| operating point with REF low (as before) | 2498.18 ps | 323.15 ps | 2193.94 ps | 18.91 ps |
| band nets started at half the swing | 2500.16 ps | 321.84 ps | 2198.77 ps | 20.45 ps |
| 30 ns of FORCE with REF toggling | 2499.58 ps | 322.57 ps | 2199.68 ps | 22.67 ps |

The started nets come within 2.2 ps of the long run. Under FORCE the nets settle some 20 mV above 0 V rather than at 0 V (the switches still pump them a little), and the started nets leave out that remainder. The long run took about 5 minutes on the shared machine, so the bench does not repeat it. All three runs use the gated select window below.

A keeper from each switch net to its own ring node instead of VSS would remove the history altogether, because the net would then follow the node's mean at DC. A hand run of the core at ss with that change ran at a steady period from the first cycle (316.6 ps at band 2 fine 5, against 314.2 ps with the keepers to VSS), so the band steps would have to be trimmed again. It was not taken into band_bank here.

## Code for 3.2 GHz

The bench fits its codes from short ring runs and checks the 3.2 GHz code once more on the ring. It accepted a code up to three fine codes off, about 5 ps at the first reload at ss. With the band nets settled, the check run and the core run agree within 0.3 ps a period (3.2004 against 3.203 GHz at ss), so the bench now moves the code whenever it is more than one code off, with up to three check runs.

## The ring's first period from rest

What is left is the ring's own first period. Under FORCE every stage settles to its full swing and its COM to its rest level between REF edges, while a running stage reverses at about 0.92 of its swing. The launch edge therefore passes each stage about 2 ps later than a running edge, and REF to O1 takes 44.8 ps at the launch against 40.0 ps at a reload (ss, 3.2 GHz). The first period comes out 7.2 ps long at 3.2 GHz and 12.6 ps long at 2.4 GHz (reload bench at ss, r2 below), and the first reload is late by about that much at the code the loop would hold. A hand run without the COM capacitor in stages 2 to 4 cut the 3.2 GHz figure by 1.6 ps only, so most of it is the settled swing.

## What is left at the first reload

The core deck now runs past the first reload at the same code up to the third (`reload-locked.md`), so the first cycle can be set against the third one period by period. The difference between the two reloads splits into the first period after the launch, the seven periods after it, and the REF cycle at the mux. Nearly all of it is the first period. The seven later periods add at most 0.5 ps (the band nets' remainder above), and REF's first cycle at the mux is up to 0.5 ps long, which takes about as much back.

| Run | FB minus REF, reload 1 / reload 3 | first period, after the launch / after reload 2 | seven later periods, cycle 1 less cycle 3 | REF cycle at the mux, cycle 1 less cycle 3 |
|---|---|---|---|---|
| tt, 3.2 GHz | 4.74 / 0.17 ps | +4.67 / +0.34 ps | +0.11 ps | -0.13 ps |
| tt, 2.4 GHz | 6.18 / 0.48 ps | +6.75 / +1.29 ps | +0.07 ps | -0.16 ps |
| ss, 3.2 GHz | 5.65 / -0.71 ps | +6.60 / +0.22 ps | +0.47 ps | +0.51 ps |
| ss, 2.4 GHz | 10.56 / 1.86 ps | +11.31 / +2.59 ps | +0.41 ps | +0.43 ps |
| ff, 3.2 GHz | 4.01 / -0.24 ps | +4.79 / +0.46 ps | +0.31 ps | +0.39 ps |
| ff, 2.4 GHz | 2.82 / -2.06 ps | +5.13 / +0.52 ps | +0.02 ps | -0.24 ps |
| ss, doubled wires, 3.2 GHz | 6.66 / -0.47 ps | +5.93 / -1.19 ps | +0.43 ps | +0.44 ps |
| ss, doubled wires, 2.4 GHz | 10.00 / 0.93 ps | +10.72 / +1.65 ps | +0.38 ps | +0.38 ps |

The periods are given against T/8. So what remains at the first reload is the ring's first period from the state FORCE leaves, 4.3 to 9.1 ps longer than the first period after a reload, and longest at ss and on the slow bands. It is not a fault in the reload path or the bench. It comes once per FORCE release, where it makes the first vote LATE for any code within a few codes of the balance. At the fifth reload, at the balance code, FB minus REF is -0.9 to +1.7 ps (`reload-locked.md`). The figures are from `signoff sim signoff/mdll.toml reload --corner tt` (and `ss`, `ff`, and `ss` with `--at wscale=2.0`). The first period does not limit any row now (`reload-bench.md`), so ring_stage was not changed.

## Results

`signoff sim signoff/mdll.toml reload --corner ss` on the gated sel_gen (`sel_gen-window.md`). r1 and r2 ran on the band bank as it was, r3 on the band bank as resized for the carries, which moved the codes.

| Run | 3.2 / 2.4 GHz code | FB minus REF, 3.2 / 2.4 GHz | select margin | swing error, 3.2 / 2.4 GHz | slope error |
|---|---|---|---|---|---|
| before (TSPC window, band nets at 0 V, code within 3) | band 2 fine 5 / band 6 fine 79 | 17.7 / 20.6 ps | 64.8% | +7.2 / +9.4% | -9.1% |
| r1: band nets started, code within 3 | band 1 fine 103 / band 6 fine 73 | 14.87 / 11.61 ps | 113.5% | +5.45 / +6.23% | -7.3% |
| r2: code within 1 | band 1 fine 98 / band 6 fine 73 | 5.78 / 11.61 ps | 135.3% | +2.50 / +6.23% | -7.9% |
| r3: as r2, resized band bank | band 0 fine 81 / band 5 fine 94 | 5.65 / 10.56 ps | 135.9% | +1.20 / +4.71% | -8.1% |
| r3 with doubled wires | band 0 fine 36 / band 5 fine 57 | 6.66 / 10.00 ps | 107.4% | +1.59 / +4.79% | -8.2% |

Both rows are met at ss in r3, but the swing error at 2.4 GHz has only 0.3% left. It is set by the first period from rest: FB crosses 10.6 ps after REF there, and its peak after the crossing is cut short by that much. In r2 the same figure was +6.23% at band 6 (12.6 ps of first-period excess). The window does not touch it, and the 2.4 GHz code was already within a code there (the core ran at 2.401 GHz). A hand run of the core at ss and 2.4 GHz (band 6 fine 73) without the COM capacitor in stages 2 to 4 shortened the first period by 1.0 ps only. More room needs the first period from rest shortened in ring_stage, or the replica shunts set nearer the ring's first-cycle swing.

At tt and ff the first reload came 4.7 and 4.0 ps late at 3.2 GHz (6.2 and 2.8 ps at 2.4 GHz), and the swing errors were +2.3% and +4.3% (`reload-bench.md`).
