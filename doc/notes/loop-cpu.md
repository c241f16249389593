# Loop bench CPU time

The loop bench spends almost all of its CPU time in the transistor loop deck (`benches/loop.sp`), and about 87% of that in evaluating the BSIM-CMG devices at every Newton iteration. Its cost is therefore the number of iterations, and that is set by the 2 ps maximum step and by how many iterations each step needs. We measured it with partial runs at tt, never with whole loops.

## Partial runs

Every run below is the loop deck of the first closed loop (netlists and logic as committed before the PASSED flag and the new logic) at tt, band 8, fine 91, from 0 to 20 ns. That is 10.5 ns under FORCE and four REF cycles of loop operation. All are backward Euler with a 2 ps step unless the table says otherwise. CPU seconds were taken with `/usr/bin/time` on the shared machine and vary by about 20% with its load, so the iteration counts are the better comparison.

| Settings | Result | Time points | Iterations | CPU s |
|---|---|---|---|---|
| trtol 1 (ngspice lowers it to 1 for XSPICE devices) | ran | 12121 | 44748 | 310 |
| xtrtol=3 | ran, to 31 ns | 16419 | 53444 | 465 |
| xtrtol=7, KLU | ran | 10232 | 30317 | 193 |
| xtrtol=7, KLU, reltol=2e-3 | ran | 10136 | 28879 | 157 |
| xtrtol=7, KLU, maximum step 2.5 ps | stalled at 13.17 ns | | | |
| xtrtol=7, KLU, maximum step 3 ps | stalled at 8.33 ns | | | |
| xtrtol=7, maximum step 4 ps | stalled at 3.18 ns | | | |
| trap with xmu=0.2, xtrtol=7, KLU, maximum step 4 ps | stalled at 3.18 ns | | | |

Per simulated ns that is 2237 iterations at trtol 1, 1724 at 3 and 1516 at 7. Every stall was "timestep too small" about 80 ps after a REF edge, at the detector's decision, as in `loop-timestep.md`. Trap damped by xmu stalled at the same instant as backward Euler with the same step, so it gives no room for a larger step, and we did not run it at 2 ps.

KLU saves nothing here, because factor and solve take under 10% of the time. It also warned of a singular matrix at a fine_bank switch node, and it made the ring runs (no XSPICE devices) 35% slower. Both decks keep the default Sparse solver. A looser reltol took only 5% fewer iterations, so we kept the default. The bridges were left as they are (1 ps delays into the logic, 10 ps edges out of it), because they only add time points at REF edges and code changes.

## xtrtol

With xtrtol=7 the whole first-loop deck, Sparse and KLU alike, stalled at 30.65 ns. The REF edge before it (30.576 ns at the mux) met a ring edge only 3.7 ps earlier, so the detector's decision was nearly balanced. With xtrtol=3 that deck ran past the same instant, but the present loop deck (restore path of the new logic, tt, band 8, restore fine 91) then stalled at 75.65 ns, 19 cycles after the launch. The loop had settled by then, with the fine code between 88 and 89 and a reload error of -4.0 to -6.6 ps, so every decision was close to balance. At trtol 1 the first-loop deck ran 52 cycles at tt and at ss in the sign-off run. A balanced decision comes in every cycle of a locked loop, so we keep trtol at 1 and accept its iterations. No faster setting ran through a locked window, so there was nothing to compare against the locked figures of the slower one.

## Budget

The loop deck runs the restore path of the logic: 11 REF cycles under FORCE and bias settling, 32 cycles from the launch to the phase step (of which the last 8 are the locked window), and 10 cycles after the step, about 133 ns in all. The ring runs that find the codes are 7 runs of 2.2 ns each (5 for the band, 2 for the fine code), against 13 before.

| Part | Simulated ns | Rate (CPU s per ns) | CPU s |
|---|---|---|---|
| ring runs, tt | 15 | 3.5 to 5 | about 60 (116 at ss on the loaded machine) |
| loop deck, core before the REF replica stages, xtrtol=3 | 75.65 (stalled) | 17.6 | 1330 |
| loop deck, present core with the REF replica stages, trtol 1 | under 133 | over 24 | over 3260 |
| model phase step (cocotb and Icarus) | | | about 2 |

The last loop run (`signoff sim signoff/mdll.toml loop --corner tt --at wscale=1.0`, netlists with the core's REF replica stages and the PASSED flag) used 54 CPU minutes in the loop deck and was stopped by the bench's time-out of 60 minutes before it reached 133 ns, so it gave no figure. The loop bench therefore takes about an hour of CPU a corner, six times the 10 minutes of its budget and twice the 30 minutes past which the specification allows two runs in its place: the settling run with behavioural oscillator and dividers fitted at that corner, and ten REF cycles on transistors alone started in lock. That two-run bench is not built, and the time-out of the loop bench is now 120 minutes.

The sign-off run of commit 116cde2 (the CI run on the 8-core machine) gave the first whole figures on the present core, with the codes now found at the band-search code 21. The loop deck took 4562 CPU s at tt (about 33 CPU s per ns), 3149 s at ss, 4217 s and 2938 s with the wire loads doubled at tt and ss, and more than 5100 s at ff, which was still running 85 minutes in. The loop locked at tt and ss, so the figures hold, but six such runs keep a whole `.ci/run` above its 120 minutes even on 8 cores. The two-run fallback is therefore needed at every corner, not only to meet the plan's CPU line.

## Two runs in place of the whole loop

The loop bench now runs the specification's two-run fallback at every corner, and the whole loop moved to `make loop-whole` (bench loop_whole, no rows). The settling run is the edge-time model with the logic under cocotb, fitted to the bench's own ring runs and to the locked window of the transistor run. The transistor run (`benches/loop_locked.sp`) holds every code as a DC level, so it has no XSPICE device and ngspice keeps its default trtol. It starts with the supplies up and bias_dac at its operating point, holds FORCE over the first REF edge, launches the ring at the second, and moves the fine code once, after the second decision, to the code that nulls the error read there (alter and resume in the deck's .control section). Then come four locked cycles, the 20 ps REF step and three cycles after it, ten REF cycles from the launch in all, 28 ns of simulated time.

| Run | Simulated ns | CPU s | Rate (CPU s per ns) |
|---|---|---|---|
| Whole loop at tt, sign-off run of 116cde2 | 133 | 4562 | 34 |
| Locked run at tt, codes held at fine 45, FORCE over three edges, trial on the shared machine | 33.5 | 441 | 13 |
| Loop bench at tt, eight ring runs and the locked run | 28 and 8 x 2.2 | 512 | |
| Loop bench at ss | 28 and 8 x 2.2 | 467 | |
| Loop bench at ff, locked run at 1 ps | 28 and 8 x 2.2 | 779 | |

The last three rows are `signoff sim signoff/mdll.toml loop --corner C --at wscale=1.0` on the shared machine, with two other benches running. A run with the codes held and no logic takes about a third of the CPU a simulated ns of the whole loop. The rest of the saving is the shorter start: the whole loop spent 27.5 ns under FORCE on the restore path of the logic (eight settle cycles) before its first decision.

The held code matters for the spur. Held at fine 45, two codes fast of the free-running 47.9 as the whole loop had dithered there, the ring came 3.3 ps early every cycle and the spur was -38.3 dBc at tt. The whole loop had run with the duty loop's DCC code, which loads tap 2 differently from the reset code 16 held here. After the deck's adjustment to fine 47 the window's mean error was -0.3 ps and the spur -53.5 dBc, against -53.1 dBc in the whole loop.

In the sign-off run of commit efab6ea the bench prints its ring runs and its locked run apart. The eight ring runs took 96 to 126 CPU s a corner and the locked run 355 to 479 s at tt and ss (trap at 2 ps, `loop-trap.md`) and 713 and 873 s at ff (backward Euler at 1 ps), with up to eight benches sharing the 8-core machine. Trap at 2.5 ps stalled at tt at 10.7 ns and at 3 ps at the launch, so 2 ps stays.

**Ring runs at 5 ps.** With trap, a ring run's period hardly depends on the step: at tt, band 8 fine 32 gave 312.585 ps at 2 ps, 312.650 ps at 3 ps and 312.861 ps at 5 ps (0.28 ps, about one fine code), at 15.6, 12.7 and 7.7 CPU s. The bench's ring runs only choose the band, the first held code and the period per code, and the locked run moves the code to the one that nulls the error it reads, so at tt and ss (trap) the ring runs now take 5 ps. At ff they run backward Euler, whose damping follows the step, and keep 2 ps, as does the whole loop. `signoff sim signoff/mdll.toml loop` at tt and ss, nominal and doubled wires, against the sign-off run of efab6ea:

| Figure | tt | tt w2 | ss | ss w2 |
|---|---|---|---|---|
| cpu_ring_s, 2 ps (efab6ea) | 111.8 | 110.7 | 96.3 | 105.0 |
| cpu_ring_s, 5 ps | 69.7 | 63.5 | 59.2 | 57.2 |
| fine_held, 2 ps and 5 ps | 31, 31 | 85, 85 | 100, 100 | 59, 59 |
| spur_dbc, 2 ps and 5 ps | -54.4, -54.45 | -46.4, -46.45 | -42.8, -42.83 | -39.9, -39.89 |
| model_error_pct, 2 ps and 5 ps | 13.07, 13.05 | 13.81, 13.79 | 16.82, 16.81 | 12.39, 12.37 |
| held_code_offset, 5 ps | -0.067 | -0.013 | +0.275 | +0.132 |

The band and every locked figure stayed put. fine_found came out 1.1 to 1.2 codes lower (31.62 to 30.38 at tt), as the 0.28 ps longer period predicts, and the locked run's adjustment took it back.

In the sign-off runs of d87002a the ring runs took 62, 47, 44 and 42 CPU s at tt, ss, tt w2 and ss w2 pinned to two cores (74, 101, 109 and 105 s in the run of efab6ea on the same cores), and 86 to 106 s at ff, where they still take 2 ps. No locked run needed the fallback (locked_fallback 0 at every corner and wire load).
