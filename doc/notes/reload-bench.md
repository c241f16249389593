# Reload at the stage-1 mux: bench and first figures

The reload bench (`python3 -m mdll.reload_bench`, run as `signoff sim signoff/mdll.toml reload --corner tt`) measures the reload where it happens, at the inputs of stage 1 in the whole core on transistors. Short runs of the ring with its REF path find the codes for 3.2 and 2.4 GHz at the corner. The core deck (`benches/reload.sp`) then releases FORCE while REF is low, lets the REF edge launch the ring, and runs to the reload one REF cycle later. A run of the ring deck (`benches/reload_ring.sp`) with one REF pulse while the selector holds the ring gives the crossing shift of stage 1, and the detector deck (`benches/reload_offset.sp`) finds the detector's own offset by a skew search. Every figure below is from the schematics (transistors).

## Figures

The tt and ss columns come from `signoff sim signoff/mdll.toml reload --corner tt` (and `--corner ss`) on the circuits with the regenerating ring stage and its COM capacitor. They measure the first reload after FORCE is released.

| Figure | Limit | tt | ss |
|---|---|---|---|
| Smallest select margin, share of T/8 | at least 100% | 136% | 87% |
| COM move when SEL switches | under 30 mV | 16.8 mV | 13.6 mV |
| Stage-1 crossing shift from a REF toggle (3.2 GHz) | under 0.5 ps | 0.21 ps | 0.27 ps |
| REF swing against FB swing | within 5% | +2.3% | +4.6% |
| REF slope against FB slope | within 10% | -5.3% | -8.5% |
| Static reload error, no mismatch, worst of 2.4 and 3.2 GHz | within 3 ps | -0.64 ps | -0.23 ps |
| Static reload error, worst of eight seeds (3.2 GHz) | within 5 ps (stretch) | 3.85 ps | 3.72 ps |

At ss and 3.2 GHz the window opens 34 ps before the earlier crossing and closes 49 ps before FB's next crossing, both under T/8 (39 ps), so the select margin is the one row that is missed there. At ff the bench did not get past its first ring run, because ngspice found no operating point for the ring deck (see `reload-operating-point.md`).

On the circuits of the first closed loop the same bench gave, at tt, a select margin of 5%, a COM move of 204 mV, a crossing shift of 1.2 ps, REF 37% above FB in swing and 23% in slope, and a static error of -5.6 ps at 3.2 GHz. The loop bench had settled at -5.5 ps there, so the decomposition below agrees with the closed loop. The seeds then spread the static error from -30 to +12 ps, mostly through the two cml2cmos converters, whose 1- and 2-fin devices carry 10 to 15 mV of threshold sigma against an input slope of 3 to 4 mV/ps.

## How the static error is measured

The detector balances when its sampler sees the clock edge and the crossing of its data pair a fixed skew apart. FB minus REF at the mux is then that skew plus the REF path (mux crossing to the sampler clock) minus the FB path (mux crossing to the crossing of the data pair). The core run gives both paths at the real reload, and the detector deck gives the skew by bisection, so the bench needs no run of the loop. For a seed, only the ring deck is rerun with every device drawn with 15 mV over the root of its fins, and the change of its two paths from the nominal ring run is added to the nominal error. The sampler's own skew keeps its nominal value in the seeds.

## CPU

A corner took 318 to 322 s of CPU on the shared machine (load near 8), against the 180 s that the bench was planned for. Under that load the core deck ran at 12 to 16 s of CPU per simulated ns and the ring deck at 12 to 23 s, where a quieter machine had given 8.6 and about 6 s. At those rates a corner would take about 170 s. Each run's CPU and simulated time are in `cpu.csv` in the run folder.

| Run | Simulated | Count |
|---|---|---|
| ring probes | 0.8 to 1.5 ns each | 3 |
| code checks at 3.2 and 2.4 GHz | 0.88 and 1.05 ns | 2, and one more each when the fine code moves |
| toggled ring run | 0.88 ns | 1 |
| core deck, 3.2 and 2.4 GHz | 3.13 and 4.05 ns | 2 |
| detector skew search | 0.45 ns each | 5 |
| mismatch seeds | 0.57 to 0.59 ns each | 8 |

## What is not covered

The margins are taken at the first reload after FORCE, where the ring's first period from rest leaves FB 5 to 12 ps after REF. A later reload in lock would have FB within the static error of REF. The crossing shift is measured at 3.2 GHz only, and only for the REF input toggling while FB is selected.
