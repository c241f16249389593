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

All figures in this section come from one `signoff run signoff/mdll.toml` of commit 5ef5fc9 (a `.ci/run` on a clean clone on the 8-core machine), unless a row names another run. It ended in SIGNOFF OPEN. The spec group passed 39 of 42 items in 1774 s, and every failing item is listed in `signoff/pending`. The faults passed 3 of 3 in 1757 s, and the layout fault runs only at a release. The benches run at tt (0.7 V, 25 °C, R and C nominal), ss (0.665 V, 105 °C, R and C +20%) and ff (0.735 V, -20 °C, R and C -20%), and the model, loop and dcc benches also with every wire load doubled (w2). Rows marked pending are listed in `signoff/pending` with their reasons.

### Loop in two runs

A whole closed loop on transistors with the logic in d_cosim takes 49 to 90 CPU minutes a corner (`make loop-whole`, `doc/notes/loop-cpu.md`), so the loop bench runs the specification's two-run fallback at every corner. Each of its figures names its run.

- The settling run is the edge-time model with the logic under cocotb. Its ring line comes from the bench's own ring runs at the corner (band search code, fine slope), moved to the balance code that the transistor run's locked window shows. It starts from the held codes on the restore path, 4 fine codes slow, with REF moved 30 ps against the ring after the launch, and must reach LOCK and hold it for 16 cycles with the error settled (settle_locked).
- The transistor run (`benches/loop_locked.sp`) holds every code as a DC level and starts with bias_dac at its operating point. REF launches the ring at its second edge, the fine code is moved once to the code that nulls the error read at the second decision, then come four locked cycles, a 20 ps REF step and three cycles after it. The run must show eight ring edges and one SEL pulse in every cycle, EARLY for the moved edge and votes that agree with the error's sign in the window, and a held code within one code of its balance.
- locked is 1 when both hold. The spur, the power and the select window come from the locked window, and model_agreement compares the model at the held codes with the transistors after the step.

### Rows of the specification

| Row | Limit | tt | ss | ff | Wires doubled (tt / ss / ff) | Bench | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the bands (range_low) | at most 2.4 GHz | 1.444 | 0.966 | 2.261 | 1.436 / 0.961 / 2.245 | model | transistors |
| Highest frequency of the bands (range_high) | at least 3.2 GHz | 5.227 | 3.706 | 7.721 | 5.015 / 3.573 / 7.357 | model | transistors |
| Smallest band overlap (band_overlap) | at least 10% | 34.5% | 17.5% | 60.9% | 29.4 / 14.0 / 57.1% | model | transistors |
| Cold lock, worst of 35 REF frequencies (cold_lock) | at most 2 µs | 0.60 µs | 0.66 µs | 0.57 µs | 0.63 µs / no lock at 339.0 MHz within 3 µs / 0.53 µs | model | model with the logic, fitted to transistors |
| Relock from held codes ±8 steps (relock) | at most 50 cycles | 40 | 41 | 40 | 40 / 41 / 40 | model | model with the logic |
| Fine-loop bandwidth (loop_bandwidth) | at most 40 MHz | 21.5 MHz | 21.0 MHz | 21.7 MHz | 21.4 / 21.5 / 21.5 MHz | model | model with the logic |
| Integrated jitter, 1 to 200 MHz (jitter) | at most 5 ps at ss | | 1.23 ps | | 1.20 ps at ss | model | estimate from transistor ISF and .noise |
| Duty after trim, both outputs, eight seeds (duty_low, duty_high) | 48 to 52% | 49.55 to 50.65% | 49.21 to 50.70% | 49.70 to 50.65% | 49.48–50.66 / 49.10–50.64 / 49.66–50.64% | dcc | transistors and logic |
| Loop locked (lock, lock_typical) | 1 | 1 | 1 | 1 | 1 / 1 / 1 | loop | model with the logic, and transistors |
| Settling run: LOCK cycle after reset, held 16 cycles | | 42 | 43 | 43 | 43 / 43 / 43 | loop | model with the logic |
| Transistor run: held fine code, distance from its balance | within 1 code | 47, -0.16 | 116, +0.60 | 30, +0.90 | 101, +0.16 / 75, +0.38 / 55, +0.36 | loop | transistors |
| Reference spur in the locked window (spur) | at most -35 dBc | -53.6 dBc | -40.4 dBc | -45.8 dBc | -44.8 / -37.8 / -51.6 dBc | loop | transistors |
| Power locked at 3.2 GHz, CKOUT into 30 fF each (power) | at most 15 mW | 2.94 mW | 2.03 mW | 4.24 mW | 2.95 mW / 2.04 mW / 4.26 mW | loop | transistors |
| Model edge-time error after a 20 ps REF step, share of the step (model_agreement) | at most 20% | 15.2% | 20.6% (pending) | 10.5% | 16.2 / 16.2 / 10.0% | loop | model against transistors |
| Reload error in the locked window, ring edge minus REF edge | | -0.29 ps | +1.07 ps | +1.70 ps | +0.29 / +0.68 / +0.68 ps | loop | transistors |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 35 | | | | logic | logic with the model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | | logic | logic (Icarus) |
| Router violations (flow_violations) | 0 | 0 | | | | flow | routed logic |
| Setup slack, slow and fast corner, 5% derate (flow_setup_slow, flow_setup_fast) | at least 0 | 0.117 ns and 0.184 ns | | | | flow | routed logic, OpenSTA |
| Hold slack, slow and fast corner, 5% derate (flow_hold_slow, flow_hold_fast) | at least 0 | 0.022 ns and 0.023 ns | | | | flow | routed logic, OpenSTA |
| Period and derate (flow_period, flow_derate) | 2.5 ns, at least 5% | 2.5 ns, 5% | | | | flow | flow script |

The jitter figure is an estimate. The ring's phase noise comes from its impulse sensitivity function (charge kicks in one transient) and from .noise of a stage frozen at points of its cycle, the reload resets the accumulated phase every REF cycle, and the detector adds its kT/C noise through the converter slope (`mdll/noise_budget.py`, `doc/notes/noise-budget.md`). The ring part is 1.23 ps and the detector part 0.08 ps at ss. It leaves out the REF path, the supply and the converters beyond kT/C. The phase noise by source is plotted in `doc/plots/phase_noise.png`.

The model misses the step response at ss by 0.6 points: in the cycle after the step the transistors' eighth edge comes 4.0 ps late, a memory of the early edge across the reload that the model's reload does not have (`doc/notes/loop-model-agreement.md`).

The lock transients at tt, ss and ff, with the settling run, the 20 ps REF step and the model's response to it, are in `doc/plots/lock_transient_tt.png`, `_ss.png` and `_ff.png`, made by `python3 -m mdll.plots CYCLES.csv OUT.png` (or `make plots RECORD=...`) from the run's per-cycle records.

The logic through the stock flow has 2036 cells, 207 of them flip-flops, and 230.8 µm² of cells in a 597 µm² core (`doc/notes/flow-closing.md`). Its routed layout is drawn in `doc/plots/mdll_ctrl_layout.png` by `make flow-layout`.

### Reload at the stage-1 mux

The reload bench (`mdll/reload_bench.py`) runs the core open loop with FORCE released and reads the first reload after the launch, at the code it fits for 2.4 and 3.2 GHz. Its rows are the project's own and hold the review findings R10 to R12.

| Figure | Limit | tt 3.2 / 2.4 GHz | ss 3.2 / 2.4 GHz | ff |
|---|---|---|---|---|
| SEL rise after FB's previous crossing | at least T/8 | 95.6 / 111.6 ps | 111.5 / 128 ps | 86.5 / 102.6 ps |
| SEL rise before the eighth-edge crossing | at least T/8 | 50.4 / 86.1 ps | 25.2 / 58.5 ps | 62.1 / 100.7 ps |
| SEL fall after the eighth-edge crossing | at least T/8 | 85.1 / 101.3 ps | 91.8 / 105.5 ps | 78.1 / 96.7 ps |
| SEL fall before FB's next crossing | at least T/8 | 61.9 / 98.3 ps | 46.9 / 81.3 ps | 70.8 / 106.7 ps |
| Smallest margin, share of T/8 (reload_select_margin) | at least 100% | 129% | 65% (pending) | 159% |
| COM excursion (reload_com) | under 30 mV | 17.0 / 17.1 mV | 15.3 / 13.9 mV | 22.0 / 22.2 mV |
| Stage-1 shift when the unselected REF toggles (reload_toggle) | under 0.5 ps | 0.19 ps | 0.25 ps | 0.21 ps |
| REF against FB swing (reload_swing) | within 5% | +3.2 / +2.8% | +7.2 / +9.4% (pending) | +4.3 / +4.4% |
| REF against FB slope (reload_slope) | within 10% | -8.2 / -6.3% | -9.1 / -6.9% | -3.8 / -2.7% |
| Static reload error without mismatch (reload_static_nominal) | within 3 ps | 0.69 / 1.09 ps | 0.15 / 0.76 ps | 1.31 / 1.36 ps |
| Static reload error, worst of eight seeds (reload_static, stretch) | within 5 ps | 5.26 ps | 4.70 ps | 6.94 ps |

At ff trap stalls at the detector's first decision with a 2 ps step, so the core runs take 1 ps and the ring runs that give figures 1.5 ps there (`doc/notes/reload-timestep.md`). At ss the window opens only 25 ps before the eighth edge at 3.2 GHz in this first reload after FORCE, where FB still lags REF by 17.7 ps because the ring is still slow from rest. Hand runs of the core deck with FB moved onto REF gave about 42 ps (108% of T/8) and a swing error of +0.4 to +3.8%, but the bench reads the first reload, so both rows stay pending. The stretch row reload_static misses at tt (5.26 ps) and ff (6.94 ps), both at seed 97.

### Blocks

| Figure | Value | Run | Source |
|---|---|---|---|
| Detector offset, CK after D where EARLY flips | +0.10 ps (tt), -0.64 ps (ss), +0.53 ps (ff) | detector bench, `signoff run` | transistors |
| PASSED for a window that closed 100 ps before REF, and not in lock or for a slow ring | as required at tt, ss and ff | detector bench, `signoff run` | transistors |
| Fine step and DNL at the 3.2 GHz band | 0.224 ps and 0.06 LSB (tt), 0.221 ps and 0.03 LSB (ss), 0.234 ps and 0.02 LSB (ff) | model bench, `signoff run` | transistors |
| Worst band carry over the band LSB | 1.43 (tt), 1.49 (ss), 1.47 (ff) | model bench, `signoff run` | transistors |
| Select window against the eighth edge at 3.2 GHz (open before, close after) | 61 and 118 ps (tt), 45 and 125 ps (ss), 70 and 91 ps (ff) | model bench, `signoff run` | transistors |
| Common duty error of CKOUT_P and CKOUT_N after trim, worst seed | 0.50% (tt), 0.62% (ss), 0.44% (ff) | dcc bench, `signoff run` | transistors |
| Duty trim range and step | 41 to 57% at tt, 0.46 to 0.61% a code | `make dcc-sweep` at tt, run once outside CI on the ring before its last change (570 Ω loads) | transistors |
| Core supply power, open loop at 2.76 GHz (band 11, fine 61) | 2.92 mW at tt | a hand run of the open-loop core, outside CI | transistors |
| Logic testbenches | 89 cases, 0 failed | rtl bench, `signoff run` | logic |

### CPU of each bench

Each bench prints its CPU seconds (`cpu_s`, the simulators' user and system time). The figures are from the same run, on the 8-core machine with up to eight benches at once.

| Bench | tt | ss | ff | tt w2 | ss w2 | ff w2 | Budget a corner |
|---|---|---|---|---|---|---|---|
| loop (two runs) | 625 s | 549 s | 966 s | 611 s | 570 s | 893 s | 600 s |
| model | 556 s | 620 s | 949 s | 529 s | 638 s | 551 s | 300 s |
| dcc | 239 s | 248 s | 217 s | 249 s | 241 s | 231 s | 240 s |
| reload | 194 s | 196 s | 261 s | | | | 180 s |
| flow, logic, rtl | 883 s, 3.3 s and 1.1 s, once | | | | | | 480 s for the flow |

The spec group sums to 11022 CPU s (184 minutes), and the faults add 3024 CPU s (50 minutes) (band_bit1_as_bit2 reruns the model bench at three corners, reload_com_cap the reload bench at three), for 14046 CPU s (234 minutes) in all, against the 180 CPU minutes of the plan. The spec group took 30 minutes and the whole `.ci/run` 59 minutes on eight cores. On two cores the same sum would take over two hours, so the budget stays pending. The loop bench was the largest item before the two-run fallback (49 to 90 CPU minutes a run). Now the model bench is, because its ring sweep of 40 runs stalls at any step over 5 ps (`doc/notes/model_bench-cpu.md`), and the flow's detailed router takes about 6 of its 17 minutes.
