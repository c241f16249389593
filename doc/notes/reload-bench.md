# Reload at the stage-1 mux: bench and first figures

The reload bench (`python3 -m mdll.reload_bench`, run as `signoff sim signoff/mdll.toml reload --corner tt`) measures the reload where it happens, at the inputs of stage 1 in the whole core on transistors. Short runs of the ring with its REF path find the codes for 3.2 and 2.4 GHz at the corner. The core deck (`benches/reload.sp`) then releases FORCE while REF is low, lets the REF edge launch the ring, and runs five REF cycles. After the third reload it moves the fine code to the balance code, so the fifth reload is one that the locked loop makes (`reload-locked.md`). A run of the ring deck (`benches/reload_ring.sp`) with one REF pulse while the selector holds the ring gives the crossing shift of stage 1, and the detector deck (`benches/reload_offset.sp`) finds the detector's own offset by a skew search. Every figure below is from the schematics (transistors).

## Figures

The columns come from `signoff sim signoff/mdll.toml reload --corner tt` (and `ss`, `ff`) with the gated sel_gen, the band nets started settled and the 3.2 GHz code checked to one fine code (`reload-first-cycle.md`). The window, COM and waveform figures are taken at the first reload after FORCE is released and at the fifth, and each row takes the worse of the two at 2.4 and 3.2 GHz. The bench prints both as well (for example `select_margin_first_pct` and `select_margin_locked_pct`). The static error without mismatch is taken at the first reload as before.

| Figure | Limit | tt, first / fifth | ss, first / fifth | ff, first / fifth |
|---|---|---|---|---|
| Smallest select margin, share of T/8 | at least 100% | 171.3% / 183.2% | 135.9% / 149.6% | 173.8% / 179.6% |
| COM move when SEL switches | under 30 mV | 16.3 / 16.3 mV | 13.5 / 13.5 mV | 20.9 / 21.1 mV |
| REF swing against FB swing | within 5% | +2.3% / +1.6% | +4.7% / +2.8% | +4.3% / +3.7% |
| REF slope against FB slope | within 10% | -6.4% / -6.5% | -8.1% / -8.3% | -4.0% / -4.0% |
| Static reload error, no mismatch, worst of 2.4 and 3.2 GHz | within 3 ps | -0.88 / 0.62 ps | 1.02 / 1.67 ps | -1.13 / -0.33 ps |

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Stage-1 crossing shift from a REF toggle (3.2 GHz) | under 0.5 ps | 0.19 ps | 0.24 ps | 0.22 ps |
| Static reload error, worst of eight seeds (3.2 GHz) | within 5 ps (stretch) | 5.37 ps | 7.90 ps | 6.29 ps |

The codes were band 7 fine 64 and band 15 fine 37 at tt, band 0 fine 81 and band 5 fine 94 at ss, and band 20 fine 51 and band 31 fine 83 at ff (3.2 and 2.4 GHz), on the band bank as resized for the carries. The balance codes of the fifth reload were fine 64 and 37 at tt, 82 and 94 at ss, and 51 and 84 at ff. FB crossed 4.7 and 6.2 ps after REF at the first reload at tt, 5.6 and 10.6 ps at ss, and 4.0 and 2.8 ps at ff. The worst seeds were 41 at tt, 23 at ss and 97 at ff. The seeds draw their offsets in netlist order, and band_bank and sel_gen now hold other devices than before, so each seed is another part than in earlier runs.

With doubled wires (`--at wscale=2.0`) the bench runs neither the seeds nor prints their figures, because no row reads them there. The same runs gave:

| Figure | Limit | ss, first / fifth | ff, first / fifth |
|---|---|---|---|
| Smallest select margin, share of T/8 | at least 100% | 107.4% / 123.1% | 178.1% / 187.9% |
| COM move when SEL switches | under 30 mV | 15.7 / 15.7 mV | 25.1 / 25.1 mV |
| REF swing against FB swing | within 5% | +4.8% / +3.0% | +3.8% / +3.6% |
| REF slope against FB slope | within 10% | -8.2% / -8.4% | -3.5% / -3.5% |
| Static reload error, no mismatch | within 3 ps | 1.82 / 2.38 ps | -0.35 / 0.40 ps |

The smallest margin with doubled wires at ss is the SEL rise before REF's crossing at the first reload and 3.2 GHz (41.95 ps, where FB came 6.7 ps after REF). The largest swing error in every run is at the first reload and 2.4 GHz, where FB comes latest.

### Select margin and swing at ss

Before these changes FB crossed 17.7 ps after REF at ss and 3.2 GHz, the margin before the edge was 25.2 ps (64.5%) and REF swung 7.2% (9.4% at 2.4 GHz) above FB. The window moves with the ring and the margin before the edge is taken from the earlier crossing, REF. FB's swing at the mux also depends on how late FB comes, because its peak after the crossing is cut short when REF has already reloaded the ring. Hand runs of the core deck at ss and 3.2 GHz with the old sel_gen, at faster codes that brought FB nearer to REF, showed both rows following the launch error:

| Code | FB minus REF at the reload | SEL rise before the earlier crossing | Select margin | FB swing (REF 186.5 mV) | Swing error | Slope error |
|---|---|---|---|---|---|---|
| band 2 fine 5 (the bench's code then) | +17.7 ps | 25.2 ps | 64.5% | 174.3 mV | +7.2% | -9.1% |
| band 1 fine 101 | +9.1 ps | 33.3 ps | 85.3% | 179.7 mV | +3.8% | -9.5% |
| band 1 fine 93 | -5.4 ps | 41.6 ps | 106.5% | 185.6 mV | +0.4% | -9.9% |

Most of the 17.7 ps came from the bench (band nets started from an operating point with REF held low, and a code three fine codes slow), and the rest is the ring's first period from rest, about 7 ps at 3.2 GHz and 12 ps at 2.4 GHz at ss (`reload-first-cycle.md`). The swing error at ss and 2.4 GHz (+4.7%) is what that first period leaves, so it has little room.

On the circuits of the first closed loop the same bench gave, at tt, a select margin of 5%, a COM move of 204 mV, a crossing shift of 1.2 ps, REF 37% above FB in swing and 23% in slope, and a static error of -5.6 ps at 3.2 GHz. The loop bench had settled at -5.5 ps there, so the decomposition below agrees with the closed loop. The seeds then spread the static error from -30 to +12 ps, mostly through the two cml2cmos converters, whose 1- and 2-fin devices carry 10 to 15 mV of threshold sigma against an input slope of 3 to 4 mV/ps.

## How the static error is measured

The detector balances when its sampler sees the clock edge and the crossing of its data pair a fixed skew apart. FB minus REF at the mux is then that skew plus the REF path (mux crossing to the sampler clock) minus the FB path (mux crossing to the crossing of the data pair). The core run gives both paths at the real reload, and the detector deck gives the skew by bisection, so the bench needs no run of the loop. For a seed, only the ring deck is rerun with every device drawn with 15 mV over the root of its fins, and the change of its two paths from the nominal ring run is added to the nominal error. The sampler's own skew keeps its nominal value in the seeds.

## Steps, operating points and CPU

Every run is trap. Runs that only fit the ring period take a maximum step of 2 ps. At tt and ss every run does. At ff the core runs take 1 ps and the ring deck's figure runs (quiet, toggled and the seeds) take 1.5 ps, because trap stalls at the detector's decisions there with 2 ps (`reload-timestep.md`). The first run of each deck at a corner writes its operating point, and later runs of that deck start Newton from it as nodesets, which saves some 4 s of gmin stepping in every ring run (`reload-operating-point.md`). The first ring run is the rest run, which stops 10 ps in and gives the node pairs that start the band nets of every later run. A run that stops with "timestep too small" is run once more with two thirds of its step. In the ff run above the toggled run stalled at 1.5 ps after the band nets were started settled and ran through at 1 ps. The 1 and 1.5 ps runs gave the same crossing shift within 0.001 ps before (`reload-timestep.md`).

CPU seconds from `cpu.csv` in each run folder, for the bench before the locked reload (one reload, run from a copy of the committed tree) and with it (the runs above). Both sets ran on the shared machine at a load of 3 to 7 on 8 cores, and the same run has varied by up to 20% between bench runs before (an earlier set at a higher load took 216 to 315 s a corner before the change).

| Runs | Simulated, each | tt, before / after | ss, before / after | ff, before / after |
|---|---|---|---|---|
| ring runs (rest, three probes, code checks, toggled) | 0.01 to 1.6 ns | 31.7 / 28.9 | 31.9 / 29.5 | 39.2 / 36.1 |
| detector skew search | five of 0.45 ns | 6.2 / 8.0 | 14.6 / 12.9 | 8.3 / 7.7 |
| core run, 3.2 GHz | 2.97 ns before, 12.97 ns after | 19.6 / 68.5 | 19.4 / 63.0 | 28.5 / 119.0 |
| core run, 2.4 GHz | 3.89 ns before, 17.22 ns after | 17.0 / 78.0 | 19.8 / 72.0 | 30.7 / 144.8 |
| eight mismatch seeds | 0.45 to 0.48 ns | 13.9 / 13.6 | 18.3 / 17.7 | 20.4 / 16.0 |
| whole bench (cpu_s) | | 88.4 / 196.9 | 103.9 / 195.1 | 127.1 / 323.7 |

The core costs 4.2 to 5.3 CPU s per simulated ns at tt and ss and 8.4 to 9.2 at ff, where it takes 1 ps steps. The four added REF cycles are 23.3 ns per corner. With doubled wires the bench took 100.3 s before and 179.9 s after at ss, and 120.4 s before and 302.1 s after at ff, without the seeds. Once, at ff with the code taken at the second reload, the 2.4 GHz core run stalled at 1 ps and was run again at 0.67 ps, and the two attempts took 302 s. A stalled run's log is now kept as `TAG_stalled.log`.

The sign-off run of commit 116cde2 took 309 s at tt and 337 s at ss. Besides the nodesets, the runs are shorter where nothing they measure happens. The ring deck releases the ring 20 ps into the run (was 50 ps) and the core deck releases FORCE at 20 ps and launches at 150 ps (was 120 and 250 ps), with the same spacing, because before those events the circuit sits at its operating point. The core runs stop three quarters of a ring period and 90 ps after the last reloading REF edge leaves its source (was 150 ps). At ss the last point they measure comes 31 ps before that. A seed stops 40 ps after the later sampler edge of the toggled run (was 120 ps), while the seeds moved those edges by under 15 ps at every corner. When the 2.4 GHz code check moves the code, it is no longer run again, because the core run gives the ring frequency at the moved code (`ring_ghz_first_2g4`).

## What is not covered

The fifth reload stands for lock, but it is reached by one code move and not by the detector's votes, and its balance comes from the ring run's paths at 3.2 GHz, so it lies within one code step of the balance rather than on it (`reload-locked.md`). The crossing shift is measured at 3.2 GHz only, and only for the REF input toggling while FB is selected.
