# ff steps: a runaway Newton iterate at the detector's decisions

At ff (ff models, 0.735 V, -20 °C) the core decks stall with trap at 2 ps, so the locked run, the reload bench's core runs and the model bench's core run take 1 ps there. The stalls start at the decisions of the detector's StrongARM samplers, whose input drains (EP and EN in the EARLY sampler, MP and MN in the MISS sampler) are the fastest nodes of the core at ff. Capacitance on those drains lets every ff deck run with trap at 2 ps, but it also moves the detector's offset by up to 0.8 ps and takes it out of its row at ss. So bbpd is unchanged. The ff core runs now take trap at 1.5 ps, with backward Euler at 1 ps as their fallback, in place of backward Euler at 1 ps (below).

## How a run stalls

The stall is a NaN. After a failed run of the 3.2 GHz reload core deck, `show all` gave NaN derivatives and absurd operating points for three devices of the MISS sampler, and sane ones for every other device. Nm_inp showed a vdseff of 11762 V and a gate current of 2.6e38 A, and Nml_p1 and Nm_xp2 had vdseff of 210 V and 30 V. So one Newton iterate had left the rails by kilovolts, and the BSIM-CMG gate-current exponentials overflowed there.

ngspice then can't recover, because it evaluates OSDI devices at the last Newton iterate and not at the last accepted point (its built-in devices predict their voltages from the accepted points instead). Every retry at a shorter step starts from the same NaN, and the step falls to 2.5e-24 s. The node named in "trouble with node" is simply the first unknown of the matrix (xrefdrv.mid in the reload deck, a node of xrefa or xrefb in the locked deck). This is why earlier runs seemed to point at the REF driver and the kit cells.

Options did not remove it. With trtol=1e4, vntol=1e-4, itl4=3 or Sparse, the 3.2 GHz deck still stalled at 0.288 ns, and xmu=0.3 moved the stall to 2.786 ns. The Jacobians dumped with `mdump` at the accepted points just before a stall had no small singular value (the smallest were 4.7e-5 S in the locked deck and 2.5e-4 S in the reload deck, about a floating node's 2C/h). The circuit is not singular, and the runaway happens inside the failing step.

## Where it starts

The largest slopes of the whole core, taken between the points of a run (transistor):

| Node | ff, 3.2 GHz core deck, 1 ps | tt, 2.4 GHz core deck, 2 ps |
|---|---|---|
| EP | 0.41 V/ps | 0.20 V/ps |
| EN | 0.36 V/ps | 0.20 V/ps |
| MTAIL | 0.29 V/ps | 0.17 V/ps |
| MP, MN | 0.26, 0.25 V/ps | 0.17, 0.17 V/ps |
| ETAIL | 0.23 V/ps | 0.15 V/ps |

The next nodes at ff are EARLY and DDUM (0.26 V/ps) and a few sel_gen and div8 nodes near 0.24 V/ps. A drain carries only its wire load and the devices' own capacitance, about 0.5 fF at ff (operating point, transistor), since the kit's cards have no junction capacitance. At 0.41 V/ps the 16-fin input pair would take it across VDD in less than one 2 ps step.

Every stall we saw fell on a sampler decision. It came at 0.288 ns and 0.392 ns in the 3.2 and 2.4 GHz core decks (the first decision), at 35.9 ps in the locked deck (the samplers settling from the uic start), and at 10.643 ns in a locked run with 0.4 fF on each drain. A 1 ps run of that last deck showed EP falling at 0.33 V/ps at 10.6445 ns, its fastest slope in the run.

## The tied devices

The kit's cards set rdsmod=0, rgeomod=0 and rshs=rshd=0, so every device keeps two inner nodes, each tied to its terminal by the model's floor of 1 mΩ (one nmos_lvt at ff and -20 °C drops 0.36 µV at 357 µA). In the fine_bank capacitors, NDLP and NDLN of cml2cmos and the tap_loads devices, drain and source share one net. There both inner nodes hang from that net through 1000 S each, while the channel joins them with 4.1 nS at Vgs=0 and 46 pS at Vgs=-0.1 V (8 fins, Vds=0, transistor). These devices give the singular-matrix warnings of the operating point at every corner, and gmin stepping finds the operating point in the end. ngspice prints their inner nodes shifted by one, so `#t` is the drain side and `#di` the source side.

Putting each tied source on its own net through 100 Ω removed those warnings, but every stall stayed at the same instant (0.288 ns in the 3.2 GHz core, 35.9 ps in the locked deck). With ideal capacitors in place of the tied devices, the 3.2 GHz core stalled at 2.828 ns and the whole locked deck at 5.70 ns. The tied devices play no part in the stalls.

## Trials

These were hand runs of the ff decks from `signoff sim signoff/mdll.toml reload --corner ff` and `... loop --corner ff --at wscale=1.0` of 90e8091, with trap at 2 ps and one ngspice each. The reload cores ran at 3.2 GHz (band 20, fine 51) and 2.4 GHz (band 31, fine 83), and the locked deck at band 21, fine 26 (codes of backward Euler ring runs). The capacitors went into copies of the run's cells.spice. First come diagnostic copies, which only located the trouble.

| Change in bbpd | 3.2 GHz core | Locked deck |
|---|---|---|
| none | stalled at 0.288 ns | stalled at 35.9 ps |
| 1 fF on MP and MN, on MTAIL, or on MOUTP and MOUTN | stalled at 0.288 ns | not run |
| 3 fF on EOUTP, EOUTN, MOUTP and MOUTN | stalled at 0.288 ns | not run |
| 10 fF on CLK | stalled at 0.354 ns | not run |
| 1 fF on ETAIL alone, or on EP and EN | ran through | not run |
| 1 fF on each hold latch node (EQ, EQB, MQ, MQB, WQ, WQB) | not run | stalled at 35.9 ps |
| 0.25 fF on ETAIL, MTAIL, EP, EN, MP and MN | ran through | ran through |

Unchanged, the 2.4 GHz core stalled at 0.392 ns. We then tried three fixes in the design.

| Fix | Hand runs at ff, trap 2 ps | Whole benches with the ff tables at 2 ps |
|---|---|---|
| 1. 1 fF on ETAIL and MTAIL | 3.2 GHz core ran through, locked deck stalled at 0.709 ns | not run |
| 2. 0.5 fF on EP, EN, MP and MN, `{0.5f*cscale}` in the benches (0.4 fF at ff) | both cores and the locked deck ran through with 0.5 fF | the loop bench's locked run (band 20, fine 48, trap ring runs) stalled at 10.643 ns and was run again with backward Euler at 1 ps. The detector offset at ss went from -0.64 to -1.70 ps |
| 3. `{1f*cscale}` on the same drains, and Ndd2 at 18 fins in place of 15 | the deck that stalled in fix 2 ran through (with Ndd2 still at 15) | every ff run at 2 ps ran through (loop at both wire loads, reload, model) |

The change of Ndd2 in fix 3 took back the tt offset. Before and after fix 3, from `signoff sim` of 90e8091 with and without it at each corner (transistor):

| Figure | tt | ss | ff |
|---|---|---|---|
| detector offset_ps (row: -1 to 1) | 0.10 to 0.21 | -0.64 to -1.04 | 0.53 to 0.96 |
| detector tdecide_ps | 41.2 to 43.3 | 53.7 to 56.9 | 33.0 to 34.1 |
| reload static_nominal_ps | 0.88 to 0.80 | 1.02 to 1.81 | 1.13 to 1.75 (core at 1 ps, then 2 ps) |
| loop window, spur, held code | same within 0.001 ps and 0.002 dB | same within 0.001 ps and 0.002 dB | moved with the method |

Fix 3 keeps the loop's figures at tt and ss, but it moves the detector. The capacitors slow the samplers most at ss, and Ndd2 shifts the offset at every corner together, so the offset's spread over the corners grows from 1.17 to 1.99 ps. The ss offset leaves its row, and the reload bench's static error at ss grows by 0.8 ps. So we left bbpd as it was. A fix along these lines needs the samplers' timing to be set again at every corner, not just a capacitor on the drains.

## Steps and CPU at ff

The runs below were on the unchanged design, apart from the 2 ps column, which needs fix 3. Integration is trap unless marked. CPU seconds are for one ngspice on the shared 8-core machine, with three to six processes running.

| Run | 1 ps | 1.25 ps | 1.5 ps | 2 ps |
|---|---|---|---|---|
| locked run, 28.6 ns, band 21, fine 26 | 375, backward Euler | 292 | 258 | stalled at 35.9 ps, 209 with fix 3 (bench, band 20) |
| locked run, band 20, fine 48 | not run | not run | 279 | stalled at 10.643 ns with fix 2, 186 with fix 3 |
| locked run, doubled wires | 375, backward Euler (bench) | not run | 256 | 193 with fix 3 (bench) |
| reload core, 3.2 GHz, 2.97 ns | 29.8 (bench) | 29.4 | 22.5 | stalled at 0.288 ns, 19.1 with fix 3 (bench) |
| reload core, 2.4 GHz, 3.89 ns | 32.7 (bench) | 27.2 | 24.8 | stalled at 0.392 ns, 17.8 with fix 3 (bench) |
| model core, 17 ns | 121.5, backward Euler (bench) | not run | 92.2 | stalled at 5.647 ns, 82.1 with fix 3 (bench) |

On the unchanged design, trap at 1.5 ps ran through every ff deck we tried, at about three quarters of the CPU of 1 ps. An earlier bench run at 1.5 ps stalled at 13.1 ns (`loop-trap.md`), so a 1.5 ps step at ff still needs the benches' fallback to backward Euler at 1 ps. The loop bench's locked run, the model bench's core run and the reload bench's core and figure runs at ff now take trap at 1.5 ps with that fallback (`LOCKED_RUNS`, `CORE_RUNS`, `FIGURE_STEPS`). In the sign-off run of a3d63f5 the locked runs at both wire loads and the model bench's core runs went through at 1.5 ps, and so did the reload bench's runs with doubled wires. With nominal wires the reload bench's 3.2 GHz core run stalled at 1.5 ps after 74 CPU s and went through when run again at 1 ps (113 CPU s), and its toggled ring run did the same, as it did before. Fix 3 would have cut the ff runs of one sign-off by about 6 CPU minutes (loop 404 to 265 s and 429 to 247 s at the two wire loads, reload 117 to 109 s, model 236 to 190 s).

## Attempt 4: chgtol

Hand runs at ff of the decks of the sign-off run of 192043d, trap at 2 ps, one ngspice each (transistor). With the default chgtol the locked deck stalled at 35.9 ps and the reload core at 2.4 GHz at 0.392 ns, as before. With `.option chgtol=1e-16` the locked deck stalled at 8.142 ns, the locked deck with doubled wires at 5.652 ns and the reload core at 6.978 ns. The smaller charge tolerance makes the step control follow the samplers' drains, which removed the tt stall (`stall-restart.md`), but at ff it only delays the runaway. The ff core decks keep trap at 1.5 ps.

## What was not run

The model bench at ff with doubled wires, its ring sweep at 10 ps (its ring deck has no detector, and trap at 10 ps stalled there on a converter before), the noise budget's detector deck and the whole `signoff run` were not run. The reload bench's ring deck has no detector either. Its toggled run at ff stalled at 1.5 ps on the unchanged design and at 2 ps with fix 2, and ran through at 2 ps with fix 3, so its 1.5 ps at ff stays.

## With the replica bias

The loop bench's locked deck at ff, trap at 1.5 ps, stalled at 3.14 ns in the REF driver's kit inverter (xrefa.n_m0_d), the node of the old tt stall, and its backward-Euler fallback at 1 ps ran the ring 0.5% fast: the held codes 46 and 47 read -12.6 and -10.9 ps of reload error, every vote was early and the windows found no bracket (`signoff sim signoff/mdll.toml loop --corner ff --at wscale=1.0` of 838ad08). The same deck with chgtol=1e-16 at 1.5 ps ran to its end, and so did trap at 1.2 ps as far as it was run (26 ns). The locked run at ff now tries chgtol=1e-16 at 1.5 ps, then trap at 1 ps, and backward Euler last. A run of the bias start deck at ff stalled at 1.5 ps after the third reload in two of three runs, and that deck runs trap at 1 ps there.
