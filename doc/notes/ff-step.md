# ff steps: the tied devices are not the cause

At ff the core, locked and reload decks run at 1 ps because longer steps stall, and ngspice's warning of a singular matrix often names an inner node of a device whose drain and source are tied (fine_bank NC0 to NC6, NDLP and NDLN in cml2cmos, the eight devices of tap_loads). We looked for the cause of that warning and tried a device form without it. The warning went away but not one stall moved, so the step tables are unchanged and the devices are as before.

## Why the warning names these devices

The kit's model cards set rdsmod=0 and rgeomod=0 with rshs=rshd=0, so the source and drain resistances of BSIM-CMG fall to the model's floor of 1 mΩ. Every device therefore keeps two inner nodes, each joined to its terminal by 1000 S. (The thermal, gate and NQS nodes collapse.) A single nmos_lvt at ff and -20 °C with 0.5 V on its drain and 0.1 V on its source and the gate on shows a drop of 0.36 µV at 357 µA, which is the 1 mΩ.

When drain and source are on one net, both inner nodes hang from that net alone and only the channel joins them. An 8-fin nmos_lvt at ff and -20 °C with Vds=0 has a channel conductance of 4.1 nS at Vgs=0 and 46 pS at Vgs=-0.1 V (operating points of one device, transistor). This is 11 to 13 decades below the 1000 S in the same column. In our reading the factorization then finds no usable pivot there in the first iterations of the operating point, and ngspice warns. Gmin stepping finds the operating point in the end. The same warnings appear at tt and ss (ring bench at tt, model bench at ss with doubled wires), where nothing stalls.

ngspice names an instance's inner nodes by position after the collapse, so the name is shifted by one. The node printed as `#t` is the drain-side inner node and `#di` is the source side. In the device above, `na#t` sat at 0.4999996 V and `na#di` at 0.1000004 V.

## Trials

Hand runs of the benches' ff decks, copied from `signoff sim signoff/mdll.toml reload --corner ff` and `... loop --corner ff` of the current tree, one ngspice process each. "Source through 100 Ω" puts each tied device's source on its own net with a wire load, joined to the tied net by `{100*rscale}`. The added RC is at most 0.4 fs (64 fins and 100 Ω), so the load is the same, and the form removed every warning at these devices (the ring deck gave no singular warning at all). "Ideal capacitors" replaces every tied device by 0.06 fF per fin to VSS. It is not a design, because the fine bank no longer tunes, but it shows what is left when the devices are gone.

| Deck, integration and step | Tied, as now | Source through 100 Ω | Ideal capacitors |
|---|---|---|---|
| model ring deck, band 0, fine 0 to 127, trap 10 ps | stalled at 72.8 ps | stalled at 72.8 ps | stalled at 102.8 ps |
| reload core, 3.2 GHz (band 19, fine 66), trap 2 ps | stalled at 0.288 ns | stalled at 0.288 ns | stalled at 2.828 ns (Sparse, the KLU operating point failed) |
| loop locked (band 20, fine 34), trap 2 ps, first 3 ns | stalled at 35.9 ps | stalled at 35.9 ps | ran through |
| loop locked, trap 2 ps, whole run of 28.6 ns | not run | not run | stalled at 5.70 ns |
| loop locked, backward Euler 2 ps | stalled at 0.709 ns | stalled at 31.2 ps | not run |

Each stall ended with "Timestep too small" at steps of 1e-23 s or less. With the source through 100 Ω the singular warning at the stall moved to a device of the detector's latch (`xpd.ne_xn2`) in the reload deck and to a kit buffer (`xbb3`) in the loop deck, at the same instant. The capacitors' pass of the first 3 ns of the locked deck proves little, because the unchanged deck with wires 2% heavier (wscale=1.02) also ran past 35.9 ps. That stall follows the path of the solution, as `loop-trap.md` found. Run in whole at trap 2 ps, the deck with heavier wires stalled at 5.66 ns and the one with capacitors at 5.70 ns. The reload core with the source through 1 kΩ in place of 100 Ω stalled at 0.288 ns as well.

At the last accepted point of the reload deck the detector's sampler clock rose from 0.20 to 0.40 V in one step and its tail node fell by 0.24 V, with the precharged latch nodes 20 to 35 mV above VDD. In the locked deck the detector's latches were halfway through a decision (EOUTP at 0.12 V, EOUTN at 0.59 V). In the ring deck, which has no detector, the D converter's OA fell from 0.66 to 0.35 V in one 10 ps step. The stalls are at fast switching events, and the tied devices play no part in them.

## Result

After these three trials the tables stay as they were (`CORE_RUNS`, `SWEEP_STEPS`, `LOCKED_RUNS`, `RING_STEPS` and `FIGURE_STEPS` at ff), and no CPU is saved. For reference, the ff runs of the current tree took 226.3 CPU s for the reload bench (69.0 and 57.4 s of it in the two core runs at 1 ps), and 922.4 and 899.4 CPU s for the loop bench at nominal and doubled wires (808 and 780 s of it in the locked runs). Whole benches with a changed device form were not run, and neither were the model bench at ff and the tt and ss checks, since nothing in the design or the tables changed.
