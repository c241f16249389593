# dcc bench

The duty path is dcc_trim on the stage 2 outputs of the ring, out_buffer into 30 fF on each output, and duty_det, which averages CKOUT_P and CKOUT_N through two RC poles each, swaps them with the chop switch after the averages and compares them once per REF cycle. The duty loop in `rtl/duty_loop.sv` finds the trip code by successive approximation with CHOP low and again with CHOP high, and sets DCC to the mean of the two. The bench (`python3 -m mdll.dcc_bench`, run through `signoff sim signoff/mdll.toml dcc --corner CORNER`) measures the duty of each output at VDD/2 after that loop has trimmed, over eight mismatch seeds, and prints `dcc.duty_min_pct` and `dcc.duty_max_pct` as the worst over seeds and both outputs.

## How it runs

Every device of dcc_trim, out_buffer and duty_det gets a delvtrand drawn with a sigma of 15 mV/√fins for each of the seeds 1 to 8. A draw depends only on the seed, the cell and the device name, so adding a device elsewhere does not move the others. The ring, bias_dac, ref_buffer and the kit cells are nominal, because all eight seeds share one ring.

| Step | Deck | What it gives |
|---|---|---|
| ring | `benches/dcc_ring.sp` | frequency of the stage 1 outputs at bands 8 and 16 (and a third band when the target lies outside), the band nearest 3.2 GHz at fine code 64, and the ring's running common mode |
| sweep | `benches/dcc_paths.sp` | duty at VDD/2 and mean voltage of CKOUT_P and CKOUT_N for every seed at DCC codes 0, 8, 16, 24 and 31, each held 0.9 ns (0.3 ns to settle, then a 0.6 ns window) |
| trip | `benches/dcc_trip.sp` | each seed's comparator trip in INP minus INN with CHOP low and high, three rounds of four levels from ±48 mV down to a bracket of 1.3 mV |
| loop | `rtl/duty_loop.sv` under Icarus | the chosen code of each seed, from HIGH tables built from the interpolated mean difference and the trips |
| final | `benches/dcc_paths.sp` | duty at VDD/2 of both outputs of every seed at its chosen code |

The paths deck hangs two seeded paths on each of the four stage outputs of the ring, so every ring node carries two trim inputs more than in the core. The ring starts from a small kick about its running common mode (`dcc-ring-start.md`). The comparator runs start from initial conditions at 0.4 ns a REF cycle, and we read the second decision. The testbench answers HIGH on every REF edge from the code applied at that edge, with SETTLE at 40 cycles.

The include files of each run (`dcc_ring.inc`, `dcc_paths.inc`, `dcc_trip.inc`, `dcc_mismatch.inc`) are written into the run folder, together with `dcc_sweep.csv`, `dcc_final.csv`, the testbench and its log, and `dcc_cpu.txt` with the CPU seconds of every ngspice run.

## Sense of HIGH and CHOP

On transistors, at every corner run, HIGH is 1 with CHOP low when INP is above INN by more than the trip, and 1 with CHOP high when it is below (`sense_chop0 = 1`, `sense_chop1 = -1`), and a higher DCC code raises the duty of CKOUT_P and lowers that of CKOUT_N for every seed (`code_raises_p = 1`). This is the sense that `rtl/duty_loop.sv` assumes.

## Results

Transistors (schematic netlists, wire loads at 0.15 fF), ring at fine code 64, eight seeds, from `signoff sim signoff/mdll.toml dcc --corner CORNER --at wscale=1.0`.

| Corner | Band, ring | Duty min | Duty max | Largest common error | Largest trip | Chosen codes, seeds 1 to 8 | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 8, 3.037 GHz | 49.55% | 50.65% | 0.50% | 11.5 mV | 18 17 19 14 14 16 17 10 | 280 |
| ss | 1, 3.174 GHz | 49.21% | 50.70% | 0.62% | 10.2 mV | 18 18 20 14 13 16 17 9 | 278 |
| ff | 19, 3.118 GHz | 49.70% | 50.65% | 0.44% | 11.5 mV | 18 17 20 14 13 17 17 10 | 299 |

These rows were run last, on the ring with 700 Ω loads. The rows with doubled wire loads below, the R2 case (`duty_det-r2.md`) and the every-code run were made shortly before on the ring with 570 Ω loads, where the rows above read 49.58 to 50.56% at tt, 49.20 to 50.72% at ss and 49.73 to 50.57% at ff.

With the wire loads doubled (`--at wscale=2.0`, a stretch row), the same bench gives:

| Corner | Band, ring | Duty min | Duty max | Largest common error | Chosen codes, seeds 1 to 8 | cpu_s |
|---|---|---|---|---|---|---|
| tt | 8, 3.033 GHz | 49.52% | 50.55% | 0.45% | 17 17 19 14 14 16 17 10 | 284 |
| ss | 2, 3.010 GHz | 49.08% | 50.64% | 0.59% | 18 18 19 14 13 16 17 9 | 264 |
| ff | 19, 3.102 GHz | 49.68% | 50.58% | 0.40% | 18 17 19 14 13 16 17 10 | 304 |

The common error is the mean of the two outputs' duties minus 50%, which the detector can't see. The largest trip is the comparator offset before chopping, and the chopped pair of trips cancels it. The duty loop takes 431 REF cycles (1.08 µs at 400 MHz) with SETTLE at 40.

The ring deck probes the ring without the seeded paths, whose extra trim inputs slow it a little in the paths deck, and the band step is coarse, so the ring runs at 3.0 to 3.17 GHz rather than 3.2 GHz. A code is worth 0.32 to 0.80% of duty at that rate (`dcc_trim-range.md`).

The CPU figures come from a machine shared with other simulations (load between 7 and 11 on 8 cores), where the same ring run took between 4.3 and 12.8 s. The paths deck ran at 21 to 28 CPU s per simulated ns (5.0 ns for the sweep, 1.4 ns for the final run), the ring deck at 6 to 8 s per ns (1.6 ns a probe, two or three probes), and a comparator run (0.6 ns, eight comparators, 24 runs) took about 3 s, of which 0.7 s is start-up. That is 278 to 299 s a corner in the runs of the table (244 to 309 s over every run), against a budget of 240 s.

## Every code

`DCC_CODES=all signoff sim signoff/mdll.toml dcc --corner tt --at wscale=1.0` sweeps all 32 codes in the paths deck instead of five (29.3 ns, 588 CPU s for the sweep and 736 s in all). At tt every seed's CKOUT_P duty rises monotonically by 0.46 to 0.61% a code (0.52% on average), with no larger step at the carry from 15 to 16. Linear interpolation between the five codes of the normal run misses the mean difference by at most 1.2 mV, a fifth of a code. With every code measured the loop chose the same codes except for seed 1 (18 instead of 17), and the duty after trim was again 49.58 to 50.56%. This run is not part of CI.

## Not covered

The ring and bias are nominal, so the ring's own mismatch is not in the seeds. The testbench gives HIGH without the delay of the RC averages, so it does not check that SETTLE covers them. The duty between the swept codes is interpolated, while the final run is at the chosen code on transistors. The comparator is checked with DC inputs, not with the averages of a running clock, so any offset from kickback over many REF cycles is not included.
