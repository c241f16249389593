# MDLL clock multiplier datasheet

The IP multiplies a 300 to 400 MHz reference (REF) by exactly 8 to a 2.4 to 3.2 GHz differential clock for a DRAM PHY, corrects its duty cycle and drives 30 fF on each CMOS output. It is a multiplying DLL with reference reload. A four-stage differential CML ring runs freely for seven periods, and on the eighth a glitch-free selector in the first stage launches the REF edge in place of the ring's own edge, so jitter builds up over one reference period at most. A sense-amplifier bang-bang detector compares the ring's would-be eighth edge with REF, and logic clocked by REF trims the ring with a 5-bit band code and a 7-bit fine code until the two coincide. The design is pre-layout on the ASAP7 LVT FinFET models at 0.7 V ±5%, from -20 to 105 °C.

Every figure here names the run that made it and says whether it comes from the transistors (schematic netlists with the estimated wire loads of `analog/README.md`, no layout), the logic (Icarus), or the model (the Python edge-time loop closed around the logic). Jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient.

## Block diagram

```
REF ─► ref_buffer ─► 2 replica ring stages ─► REFP/N ─► stage 1 mux ─► ring: 4 × ring_stage, band_bank, fine_bank ─┬─► dcc_trim ─► out_buffer ─► CKOUT_P/N (30 fF each)
                                     │                        ▲ SEL                                  │ FB                              │
                                     └─► cml2cmos ─► CK ─► bbpd ◄── cml2cmos ◄── FB, SEL             │              duty_det ◄──────────┘
                                                           ├─► EARLY, PASSED    sel_gen ◄── div8 ◄── cml2cmos ◄── ring taps           ─► HIGH
                                                           └─► MISS        ▲ FORCE
bias_dac ─► ring, replica and CML tails
mdll_ctrl (SystemVerilog, clocked by REF): sequencer, band search, fine filter, lock and loss of lock, registers, duty loop
   EARLY, MISS, PASSED, HIGH ─► mdll_ctrl ─► BAND, FINE, DCC, CHOP, FORCE, RING_EN, BIAS_EN, BIAS, LOCK, READY, CAL_FAIL, LOL
```

## Ports

The analog core (`benches/mdll_core.inc`) and the controller (`rtl/mdll_ctrl.sv`) meet at the code and flag lines. The code lines are driven through kit buffer cells, and the fine lines are active low at the banks.

| Port | Direction | Level | Function |
|---|---|---|---|
| REF | in | CMOS | reference clock, 300 to 400 MHz |
| CKOUT_P, CKOUT_N | out | CMOS | 2.4 to 3.2 GHz clock, 30 fF each |
| rst_n | in | CMOS, REF domain | asynchronous reset of the controller, released through a two-flop synchroniser |
| sr_req | in | CMOS | self-refresh: 1 stops the ring and holds the codes, 0 relocks from them |
| restore, restore_band, restore_fine | in | CMOS | at reset release, start as on self-refresh exit from these codes (no band search) |
| reg_wr, reg_rd, reg_addr[3:0], reg_wdata[7:0] | in | REF domain | register port |
| reg_rdata[7:0], reg_err | out | REF domain | read data, refused access |
| LOCK, READY, CAL_FAIL, LOL | out | REF domain | status (see the register map) |

Inside the IP the controller drives BAND[4:0], FINE[6:0], DCC[4:0], CHOP, FORCE, RING_EN, BIAS_EN and BIAS[3:0], and reads EARLY, MISS, PASSED (bbpd) and HIGH (duty_det). EARLY, MISS and PASSED come from SR latches that settle within tens of picoseconds of the REF edge on which the detector decides, so the controller registers them once on the next REF edge with no synchroniser. This is a timing exception.

## Operation

After reset the controller holds FORCE, which keeps SEL high and presets div8 to its terminal count, so the ring waits on REF. It enables the bias and waits 16 REF cycles for the tails to settle. FORCE only ever changes while REF is low, so the first ring edge after every start is a REF edge, and the vote taken at that launch is discarded.

Band search then runs a binary search over the 5 band bits with the fine code at 21, a quarter of a band step, so the target of the chosen band lies between fine codes 21 and 106. Every band change pulses FORCE so that REF relaunches the ring. A trial lasts 16 REF cycles from its first vote. The fine loop follows at 1 LSB a decision, drops to 1/4 LSB at the first reversal of the votes (keeping the fraction), and returns to 1 LSB after 8 equal votes in a row, clearing the fraction. LOCK needs the filter in tracking and 16 decisions with the integer fine code inside a span of 4, early and late votes balanced within 6, no MISS and no rail. After LOCK the duty loop finds the DCC trip code with CHOP low and with CHOP high, waiting 40 REF cycles after every change for duty_det's RC averages, and sets DCC to their mean, which cancels the comparator's offset. READY follows.

MISS means that REF came before the select window opened (a ring more than about 3% slow) and counts as a late vote. PASSED means that the window opened and closed while REF was low and counts as early. In both cases the ring was not reloaded, so the controller pulses FORCE for one REF cycle and REF relaunches it. Outside lock such a vote moves the fine code by 4 codes. A fine code held at a rail for 8 decisions hops one band and moves the fine code 85 codes the other way. Band search ending at band 0 or 31 with the fine code railed raises CAL_FAIL, and LOCK never comes. Loss of lock (32 equal votes in a row outside the 40 votes after a hop) clears LOCK, sets the sticky LOL bit and restarts band search.

## Relock after self-refresh

In self-refresh the controller raises FORCE, then turns off the ring and its tails and holds every code. The exit, counted in REF rising edges after sr_req falls, runs as below (read from `rtl/mdll_ctrl.sv`; the totals come from the logic closed around the model).

| REF edge | What happens |
|---|---|
| 1 and 2 | sr_req passes the two-flop synchroniser |
| 3 | bias and ring enabled under FORCE, band and fine held |
| 3 to 10 | bias settles for SETTLE_EXIT cycles (8 by default) |
| between 10 and 11 | FORCE falls while REF is low |
| 11 | REF launches the ring, and the vote at this launch is discarded |
| from 12 | fine loop at 1 LSB a decision from the held code, 1/4 LSB after the first reversal |
| about 40 | LOCK, after 16 tracking decisions |

From codes 8 fine steps off, relock takes 40 REF cycles in the model at tt (`python3 -m mdll.model_runs tests/cases/model_tt.json`, limit 50), and 39 to 47 cycles in the Icarus testbench over the four fraction phases with and without a false first vote (`bash tests/rtl/run.sh`).

## Register map

The register block is on REF, with one write and one read port, each 8 bits wide with a 4-bit address. A write takes effect from the next cycle, and `reg_rdata` holds a read until the next read.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | STATUS | 0 | lock | RO | 0 | LOCK output |
| 0x0 | STATUS | 1 | ready | RO | 0 | LOCK and, with the duty loop enabled, its trim done |
| 0x0 | STATUS | 2 | cal_fail | RO | 0 | the fine code railed at band 0 or 31 |
| 0x0 | STATUS | 3 | lol | W1C | 0 | sticky loss of lock, cleared by writing 1 |
| 0x0 | STATUS | 4 | tracking | RO | 0 | the fine filter runs at 1/4 LSB a decision |
| 0x0 | STATUS | 7:5 | phase | RO | 0 | 0 bias settle, 1 band search, 2 fine loop, 3 calibration failed, 4 self-refresh, 5 override |
| 0x1 | BAND | 4:0 | band | RO | 16 | band code driven to the ring |
| 0x2 | FINE | 6:0 | fine | RO | 21 | integer fine code driven to the ring |
| 0x3 | CONTROL | 0 | override | RW | 0 | drive BAND_OVERRIDE and FINE_OVERRIDE and stop the loop (test) |
| 0x3 | CONTROL | 1 | duty_enable | RW | 1 | run the duty loop after LOCK, otherwise drive DCC_MANUAL |
| 0x4 | BAND_OVERRIDE | 4:0 | band_override | RW | 16 | band code in override |
| 0x5 | FINE_OVERRIDE | 6:0 | fine_override | RW | 64 | fine code in override |
| 0x6 | BIAS | 3:0 | bias | RW | 8 | tail current code of bias_dac |
| 0x7 | SETTLE_COLD | 7:0 | settle_cold | RW | 16 | REF cycles of bias settling under FORCE after reset |
| 0x8 | SETTLE_EXIT | 7:0 | settle_exit | RW | 8 | REF cycles of bias settling on self-refresh exit or restore |
| 0x9 | DCC | 4:0 | dcc | RO | 16 | duty code driven to dcc_trim |
| 0xA | DCC_MANUAL | 4:0 | dcc_manual | RW | 16 | duty code while the duty loop is disabled |

Addresses 0xB to 0xF are unused. A write to an unused address, to a register with no writable field, or setting a bit outside the writable fields is refused whole and sets `reg_err`, and so does a read of an unused address. For example, writing 0x01 to STATUS is refused, while writing 0x08 to STATUS clears lol. The restore inputs are sampled on every REF rising edge up to the second one after `rst_n` rises, so they must be stable until then. CAL_FAIL comes within 320 REF cycles of `rst_n` rising when REF is outside every band (1.07 µs at 300 MHz), and LOL within 32 counted votes of REF moving out of reach, at most 4 REF cycles each. `doc/register_map.md` gives the reasoning behind these bounds.

## Results

All figures in this section come from one `signoff run signoff/mdll.toml` of commit d87002a (a `.ci/run` on a clean clone, pinned to two cores of the 8-core machine with `taskset -c 0,1`, so that signoff ran two benches at once), unless a row names another run. It ended in SIGNOFF OPEN. The spec group passed 40 of 42 items in 4925 s, and both failing items are listed in `signoff/pending`. The faults passed 3 of 3 in 748 s, and the layout fault runs only at a release. Every figure of the model, dcc and reload benches came out as in the run of efab6ea on eight cores, to the printed digits but for fine_dnl_lsb in its sixth; the loop bench's locked figures moved in their last digit, because its ring runs at tt and ss now take 5 ps (`doc/notes/loop-cpu.md`). The benches run at tt (0.7 V, 25 °C, R and C nominal), ss (0.665 V, 105 °C, R and C +20%) and ff (0.735 V, -20 °C, R and C -20%), and the model, loop and dcc benches also with every wire load doubled (w2). Rows marked pending are listed in `signoff/pending` with their reasons.

### Loop in two runs

A whole closed loop on transistors with the logic in d_cosim takes 49 to 90 CPU minutes a corner (`make loop-whole`, `doc/notes/loop-cpu.md`), so the loop bench runs the specification's two-run fallback at every corner. Each of its figures names its run.

- The settling run is the edge-time model with the logic under cocotb. Its ring line comes from the bench's own ring runs at the corner (band search code, fine slope), moved to the balance code that the transistor run's locked window shows. It starts from the held codes on the restore path, 4 fine codes slow, with REF moved 30 ps against the ring after the launch, and must reach LOCK and hold it for 16 cycles with the error settled (settle_locked).
- The transistor run (`benches/loop_locked.sp`) holds every code, driven through kit cells as the logic drives it, and starts with bias_dac at its operating point. It integrates with trap at 2 ps at tt and ss, and with backward Euler at 1 ps at ff, where every longer step stalled in one run or another (`doc/notes/loop-trap.md`); a run that stalls is run once more with backward Euler at 1 ps (locked_fallback, 0 in every run here). The ring runs that set its codes use the same integration, at 5 ps at tt and ss and 2 ps at ff. REF launches the ring at its second edge, the fine code is moved once to the code that nulls the error read at the second decision, then come four locked cycles, a 20 ps REF step and three cycles after it. The run must show eight ring edges and one SEL pulse in every cycle, EARLY for the moved edge and votes that agree with the error's sign in the window, and a held code within one code of its balance.
- locked is 1 when both hold. The spur, the power and the select window come from the locked window, and model_agreement compares the model at the held codes with the transistors after the step.

### Rows of the specification

| Row | Limit | tt | ss | ff | Wires doubled (tt / ss / ff) | Bench | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the bands (range_low) | at most 2.4 GHz | 1.443 | 0.965 | 2.260 | 1.435 / 0.960 / 2.245 | model | transistors |
| Highest frequency of the bands (range_high) | at least 3.2 GHz | 5.173 | 3.692 | 7.678 | 4.976 / 3.561 / 7.357 | model | transistors |
| Smallest band overlap (band_overlap) | at least 10% | 34.6% | 17.4% | 60.9% | 29.4 / 14.0 / 57.1% | model | transistors |
| Cold lock, worst of 35 REF frequencies (cold_lock) | at most 2 µs | 0.59 µs | 0.66 µs | 0.57 µs | 0.62 µs / no lock at 338.4 MHz within 3 µs / 0.53 µs | model | model with the logic, fitted to transistors |
| Relock from held codes ±8 steps (relock) | at most 50 cycles | 40 | 41 | 40 | 40 / 41 / 40 | model | model with the logic |
| Fine-loop bandwidth (loop_bandwidth) | at most 40 MHz | 21.5 MHz | 21.0 MHz | 21.7 MHz | 21.4 / 21.5 / 21.5 MHz | model | model with the logic |
| Integrated jitter, 1 to 200 MHz (jitter) | at most 5 ps at ss | | 1.19 ps | | 1.23 ps at ss | model | estimate from transistor ISF and .noise |
| Duty after trim, both outputs, eight seeds (duty_low, duty_high) | 48 to 52% | 49.55 to 50.65% | 49.21 to 50.70% | 49.70 to 50.65% | 49.48–50.66 / 49.10–50.64 / 49.66–50.64% | dcc | transistors and logic |
| Loop locked (lock, lock_typical) | 1 | 1 | 1 | 1 | 1 / 1 / 1 | loop | model with the logic, and transistors |
| Settling run: LOCK cycle after reset, held 16 cycles | | 42 | 43 | 43 | 42 / 43 / 43 | loop | model with the logic |
| Transistor run: held fine code, distance from its balance | within 1 code | 31, -0.07 | 100, +0.28 | 30, +0.91 | 85, -0.01 / 59, +0.13 / 55, +0.36 | loop | transistors |
| Reference spur in the locked window (spur) | at most -35 dBc | -54.4 dBc | -42.8 dBc | -45.8 dBc | -46.4 / -39.9 / -51.5 dBc | loop | transistors |
| Power locked at 3.2 GHz, CKOUT into 30 fF each (power) | at most 15 mW | 2.95 mW | 2.03 mW | 4.25 mW | 2.96 mW / 2.04 mW / 4.26 mW | loop | transistors |
| Model edge-time error after a 20 ps REF step, share of the step (model_agreement) | at most 20% | 13.1% | 16.8% | 10.5% | 13.8 / 12.4 / 10.0% | loop | model against transistors |
| Reload error in the locked window, ring edge minus REF edge | | -0.12 ps | +0.47 ps | +1.71 ps | -0.02 / +0.23 / +0.68 ps | loop | transistors |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 35 | | | | logic | logic with the model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | | logic | logic (Icarus) |
| Router violations (flow_violations) | 0 | 0 | | | | flow | routed logic |
| Setup slack, slow and fast corner, 5% derate (flow_setup_slow, flow_setup_fast) | at least 0 | 0.117 ns and 0.184 ns | | | | flow | routed logic, OpenSTA |
| Hold slack, slow and fast corner, 5% derate (flow_hold_slow, flow_hold_fast) | at least 0 | 0.022 ns and 0.023 ns | | | | flow | routed logic, OpenSTA |
| Period and derate (flow_period, flow_derate) | 2.5 ns, at least 5% | 2.5 ns, 5% | | | | flow | flow script |

The tuning curves of every band at the three corners, with the wires as estimated and doubled, are in `doc/plots/tuning_curves.png`, drawn by `make tuning` from the model bench folders of the same run (the drawing came out byte for byte as the one from the run of efab6ea).

The jitter figure is an estimate. The ring's phase noise comes from its impulse sensitivity function (charge kicks in one transient) and from .noise of a stage frozen at points of its cycle, the reload resets the accumulated phase every REF cycle, and the detector adds its kT/C noise through the converter slope (`mdll/noise_budget.py`, `doc/notes/noise-budget.md`). The ring part is 1.23 ps and the detector part 0.08 ps at ss. It leaves out the REF path, the supply and the converters beyond kT/C. The phase noise by source is plotted in `doc/plots/phase_noise.png`.

The model meets the step response within 16.8% at every corner. The transistors keep a memory of the early edge across the reload that the model's reload does not have, so most of what is left sits in the cycle after the step (`doc/notes/loop-model-agreement.md`). Backward Euler had added to it by damping the ring, and the row was missed at ss (20.6%) until the locked run moved to trap (`doc/notes/loop-trap.md`).

The lock transients at tt, ss and ff, with the settling run, the 20 ps REF step and the model's response to it, are in `doc/plots/lock_transient_tt.png`, `_ss.png` and `_ff.png`, made by `python3 -m mdll.plots CYCLES.csv OUT.png` (or `make plots RECORD=...`) from the run's per-cycle records.

The logic through the stock flow has 2036 cells, 207 of them flip-flops, and 230.8 µm² of cells in a 597 µm² core (`doc/notes/flow-closing.md`). Its routed layout is drawn in `doc/plots/mdll_ctrl_layout.png` by `make flow-layout`.

### Reload at the stage-1 mux

The reload bench (`mdll/reload_bench.py`) runs the core open loop with FORCE released and reads the first reload after the launch, at the code it fits for 2.4 and 3.2 GHz. Its rows are the project's own and hold the review findings R10 to R12.

| Figure | Limit | tt 3.2 / 2.4 GHz | ss 3.2 / 2.4 GHz | ff |
|---|---|---|---|---|
| SEL rise after FB's previous crossing | at least T/8 | 95.6 / 111.5 ps | 111.4 / 127.8 ps | 86.4 / 102.5 ps |
| SEL rise before the eighth-edge crossing | at least T/8 | 50.5 / 86.2 ps | 25.3 / 58.6 ps | 62.2 / 100.8 ps |
| SEL fall after the eighth-edge crossing | at least T/8 | 85.0 / 101.2 ps | 91.6 / 105.4 ps | 78.0 / 96.6 ps |
| SEL fall before FB's next crossing | at least T/8 | 62.0 / 98.3 ps | 47.0 / 81.4 ps | 70.8 / 106.8 ps |
| Smallest margin, share of T/8 (reload_select_margin) | at least 100% | 129% | 65% (pending) | 159% |
| COM excursion (reload_com) | under 30 mV | 17.0 / 17.1 mV | 15.3 / 13.9 mV | 22.0 / 22.2 mV |
| Stage-1 shift when the unselected REF toggles (reload_toggle) | under 0.5 ps | 0.19 ps | 0.25 ps | 0.21 ps |
| REF against FB swing (reload_swing) | within 5% | +3.2 / +2.8% | +7.2 / +9.4% (pending) | +4.3 / +4.4% |
| REF against FB slope (reload_slope) | within 10% | -8.2 / -6.3% | -9.1 / -6.9% | -3.8 / -2.7% |
| Static reload error without mismatch (reload_static_nominal) | within 3 ps | 0.76 / 1.12 ps | 0.24 / 0.80 ps | 1.32 / 1.40 ps |
| Static reload error, worst of eight seeds (reload_static, stretch) | within 5 ps | 5.89 ps | 6.85 ps | 6.51 ps |

At ff trap stalls at the detector's first decision with a 2 ps step, so the core runs take 1 ps and the ring runs that give figures 1.5 ps there (`doc/notes/reload-timestep.md`). At ss the window opens only 25 ps before the eighth edge at 3.2 GHz in this first reload after FORCE, where FB still lags REF by 17.7 ps because the ring is still slow from rest. Hand runs of the core deck with FB moved onto REF gave about 42 ps (108% of T/8) and a swing error of +0.4 to +3.8%, but the bench reads the first reload, so both rows stay pending. The stretch row reload_static misses at every corner, at seed 41 at tt (5.89 ps), seed 23 at ss (6.85 ps) and seed 97 at ff (6.51 ps). The loaded converter dummies (`doc/notes/ring-tap-loads.md`) added devices, and ngspice draws the offsets in netlist order, so every seed now gives most devices other offsets than in the run of 5ef5fc9, where the worst were 5.26, 4.70 and 6.94 ps.

### Blocks

| Figure | Value | Run | Source |
|---|---|---|---|
| Detector offset, CK after D where EARLY flips | +0.10 ps (tt), -0.64 ps (ss), +0.53 ps (ff) | detector bench, `signoff run` | transistors |
| PASSED for a window that closed 100 ps before REF, and not in lock or for a slow ring | as required at tt, ss and ff | detector bench, `signoff run` | transistors |
| Fine step and DNL at the 3.2 GHz band | 0.224 ps and 0.12 LSB (tt), 0.221 ps and 0.05 LSB (ss), 0.233 ps and 0.01 LSB (ff) | model bench, `signoff run` | transistors |
| Worst band carry over the band LSB | 1.43 (tt), 1.49 (ss), 1.47 (ff) | model bench, `signoff run` | transistors |
| Select window against the eighth edge at 3.2 GHz (open before, close after) | 60 and 90 ps (tt), 44 and 99 ps (ss), 70 and 96 ps (ff) | model bench, `signoff run` | transistors |
| Common duty error of CKOUT_P and CKOUT_N after trim, worst seed | 0.50% (tt), 0.62% (ss), 0.44% (ff) | dcc bench, `signoff run` | transistors |
| Duty trim range and step | 41 to 57% at tt, 0.46 to 0.61% a code | `make dcc-sweep` at tt, run once outside CI on the ring before its last change (570 Ω loads) | transistors |
| Core supply power, open loop at 2.76 GHz (band 11, fine 61) | 2.92 mW at tt | a hand run of the open-loop core, outside CI | transistors |
| Logic testbenches | 89 cases, 0 failed | rtl bench, `signoff run` | logic |

### CPU of each bench

Each bench prints its CPU seconds (`cpu_s`, the simulators' user and system time). The figures are from the same run, pinned to two cores with two benches at once.

| Bench | tt | ss | ff | tt w2 | ss w2 | ff w2 | Budget a corner |
|---|---|---|---|---|---|---|---|
| loop (two runs) | 535 s | 470 s | 914 s | 450 s | 458 s | 930 s | 600 s |
| model | 383 s | 469 s | 627 s | 379 s | 450 s | 570 s | 300 s |
| dcc | 203 s | 182 s | 179 s | 231 s | 185 s | 206 s | 240 s |
| reload | 174 s | 190 s | 266 s | | | | 180 s |
| flow, logic, rtl | 938 s, 5.2 s and 0.9 s, once | | | | | | 480 s for the flow |

The spec group sums to 9394 CPU s (156.6 minutes), and the faults add 1215 CPU s (20.3 minutes): band_bit1_as_bit2 reruns the model bench at three corners in 470 s, since the bench now stops after the band figures when a band runs faster than the one below it (`doc/notes/model_bench-cpu.md`), reload_com_cap the reload bench at three in 742 s, and passed_read_late the logic bench in 2.5 s. That makes 10609 CPU s, 176.8 minutes, against the 180 CPU minutes of the plan. The whole `.ci/run` took 94.8 minutes of wall time, within the 120-minute limit for two cores.

The margin is small against the spread between runs. The same decks took up to 22% more or 12% less CPU in this run than in the run of efab6ea pinned to the same two cores (the model bench's ring sweep at tt 196 s against 161 s, the reload bench at ss 190 s against 156 s, the model bench at ss with doubled wires 450 s against 513 s), and three copies of one ring run started together on three idle cores took 11.2, 13.2 and 14.4 CPU s. The run of efab6ea took 11329 CPU s (189 minutes) on two cores and 11800 (197 minutes) with eight benches at once on eight cores. Against it, this commit saves about 1000 CPU s for the fault band_bit1_as_bit2 and about 40% of the loop bench's ring runs, which now take 5 ps under trap at tt and ss (`doc/notes/loop-cpu.md`). The same commit on the 8-core machine with eight benches at once, in a second clean clone, took 10755 CPU s (179.3 minutes: 9589 s in the spec group and 1167 s in the faults), with the same verdict and the same figures, and its `.ci/run` 36.6 minutes of wall time. Both runs are under the budget, by 3.2 and 0.7 minutes, which is well inside the spread between runs, so a run on a slower or busier machine can come out over it.

The largest items are the runs at ff, where every run on the whole core takes 1 ps, because longer steps stalled with trap and with backward Euler alike (`doc/notes/loop-trap.md`): the loop bench takes 914 and 930 CPU s there against 450 to 535 s at the other corners, and the model bench's core run 343 and 301 s against 148 to 165 s. The flow's detailed router takes about 10 of its 15.6 minutes.
