# Reload bench: timestep too small at ff

At ff the 3.2 GHz core run of the reload bench stopped 0.388 ns into the run with "Timestep too small ... trouble with node xrefdrv.mid", with KLU and with Sparse (`signoff sim signoff/mdll.toml reload --corner ff`, band 19 fine 66). The named node is the inner node of the REF driver, but that driver had finished its edge 120 ps earlier and its inner node sat at 0 V. A cut of the same deck to 0.45 ns with every node saved showed what moved at the last accepted point: the detector's sampler clock was rising through 0.39 V for its first decision after the launch, and the sampler's inner nodes had been pushed 30 mV above VDD. From that point Newton failed for every step down to 2.5e-24 s. This is the same trap stall at the detector's decision as in the loop deck (`loop-timestep.md`).

## Trials

Every trial below is the ff core deck at band 19 fine 66 and 400 MHz, run by hand on the schematic netlists. CPU seconds are from the shared machine.

| Setting | Result | CPU s |
|---|---|---|
| trap, 2 ps (the bench before) | stalled at 0.388 ns | 20 to the stall |
| trap, 2 ps, trtol=1 | stalled at 0.388 ns | 27 to the stall |
| trap, 2 ps, xmu=0.3 | past the launch, stalled at 2.886 ns (the decision at the reload) | 53 to the stall |
| backward Euler, 2 ps, run to 0.6 ns | ran through | 12.3 |
| trap, 1 ps, run to 0.6 ns | ran through | 17.9 |
| trap, 1 ps, whole run (3.13 ns) | ran through | 70.8 |

Backward Euler and second-order gear damp the ring. At tt, gear with 2 ps moved the 3.2 GHz select margin from 129.1% to 125.3% and the launch error from 9.0 to 10.2 ps, where trap with 1 ps moved them to 130.2% and 8.7 ps. We therefore kept trap and took the shorter step.

## Fix

At ff the core runs use a maximum step of 1 ps. The ring deck needs a shorter step there as well. Its toggled run ran through with 2 ps when its operating point came from gmin stepping, and stalled with 2 ps once the operating point came from nodesets (`reload-bench.md`). With 1.5 ps the quiet and toggled runs and all eight seeds ran through at ff, and the crossing shift and the seed errors agreed with the 1 ps runs within 0.07 ps, so the ring deck's figure runs (quiet, toggled and seeds) take 1.5 ps at ff. The quiet run keeps the same step as the toggled run, since the crossing shift compares the two. The runs that only fit the ring period (the three probes and the 2.4 GHz code check) keep 2 ps, and tt and ss keep 2 ps throughout, so their figures are as before.

The core deck at 1.5 ps also ran through at ff, at both codes, and moved the 3.2 GHz select margin from 159.1% to 158.5% and the static error by 0.13 ps. We kept 1 ps for it, because its stall at 2 ps came at the same instant in every trial and the margin to it should not be thin.

| ff run, hand runs of the bench's decks | 1 ps | 1.5 ps |
|---|---|---|
| core, 3.2 GHz: select margin, COM, static error | 159.1%, 21.96 mV, -1.307 ps | 158.5%, 22.14 mV, -1.18 ps |
| ring: crossing shift from a REF toggle | 0.2127 ps | 0.2123 ps |
| ring: static error of seed 97 (the worst) | -6.911 ps | -6.936 ps |

With this, the bench gives every reload row at ff (`signoff sim signoff/mdll.toml reload --corner ff`, figures in `reload-bench.md`).
