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

Band search then runs a binary search over the 5 band bits with the fine code at 16, so the target of the chosen band lies between fine code 16 and 16 plus the carry into the next band. Among the bands that hold 2.4 to 3.2 GHz the worst carry is 62 fine codes at tt, 95 at ss and 38 at ff with nominal wires (62, 91 and 40 with doubled wires), so the target lies at most at code 111, which keeps 4 codes and the 7 codes that a reload trim may move the lock point from either rail (rows landing_low and landing_high). Every band change pulses FORCE so that REF relaunches the ring. A trial lasts 16 REF cycles from its first vote. The fine loop follows at 1 LSB a decision, drops to 1/4 LSB at the first reversal of the votes (keeping the fraction), and returns to 1 LSB after 8 equal votes in a row, clearing the fraction. A reversal on the second vote after a load does not count, so a wrong first vote costs two cycles. LOCK needs the filter in tracking and 16 decisions with the integer fine code inside a span of 4, early and late votes balanced within 6, no MISS and no rail. After LOCK the duty loop finds the DCC trip code with CHOP low and with CHOP high, waiting 40 REF cycles after every change for duty_det's RC averages, and sets DCC to their mean, which cancels the comparator's offset. READY follows.

MISS means that REF came before the select window opened (a ring more than about 3% slow) and counts as a late vote. A fast ring opens its window while REF is still low. Stage 1 then follows REF, which holds the ring until REF rises, so the next REF edge reloads it and the detector votes early (`doc/notes/model-window-stall.md`). PASSED means that the window opened and closed while REF was low, which takes a window that opened while REF was still high, so a ring close to twice fast. It counts as early. After MISS or PASSED the ring was not reloaded, so the controller pulses FORCE for one REF cycle and REF relaunches it. Outside lock such a vote moves the fine code by 4 codes. A fine code that sat on a rail in at least half of the last 8 decisions hops one band and moves the fine code by one carry the other way, and the vote in flight at the hop is dropped. The logic measures the carries itself, because they range from 35 codes at ff to 95 at ss. After band search, at the fine loop's first counted reversal, it moves into the neighbouring band by the carry it has (the band above for a balance in the upper half, the one below otherwise), walks to the balance there and comes back, and keeps the distance as the carry of that direction (registers CARRY_UP and CARRY_DOWN). A balance that lies in one band only rails that walk, and no carry is kept. Every hop also measures the carry it crossed, from the code of the first vote reversal in the new band. A hop takes the carry of its own direction, or the other direction's if that one is below 75 codes, or else 89 codes, in which case it walks at 4 LSB a decision to its first reversal. At the slow corner the carries into bit 0 and into bit 1 of the band code differ by up to 14 codes (83 and 97), and 89 lies between them. Band search ending at band 0 or 31 with the fine code railed raises CAL_FAIL, and LOCK never comes. Loss of lock (32 equal votes in a row, or 8 counted votes in a row with MISS or PASSED, outside the 40 votes after a hop) clears LOCK, sets the sticky LOL bit and restarts band search.

Every sequence ends. A watchdog counts REF cycles in the fine loop outside LOCK, the carry measurement included, and once it has counted 256 it restarts band search at the next cycle in which the loop is back in its own band. A second expiry before any LOCK raises CAL_FAIL, and the SEQUENCE register tells that cause from a railed band 0 or 31. A SymbiYosys proof of the logic, with EARLY, MISS, PASSED and HIGH free, shows that no state outside LOCK, CAL_FAIL, SLEEP and OVERRIDE lasts longer than its bound and that LOCK never rises while the fine code moves more than 4 codes in 16 cycles (`make formal`, row formal_liveness). Cold lock was run in the model with the logic at every REF that puts a band's balance at fine 0.5, 1.5, 125.5 and 126.5 and at the next band's search point ± 0.5 code, for every band junction between 2.4 and 3.2 GHz, and at the 35 points of the earlier sweep (`doc/notes/sequences-watchdog.md`).

## Relock after self-refresh

In self-refresh the controller raises FORCE, then turns off the ring and its tails and holds every code. The exit, counted in REF rising edges after sr_req falls, runs as below (read from `rtl/mdll_ctrl.sv`; the totals come from the logic closed around the model).

| REF edge | What happens |
|---|---|
| 1 and 2 | sr_req passes the two-flop synchroniser |
| 3 | bias and ring enabled under FORCE, band and fine held |
| 3 to 11 | bias settles for SETTLE_EXIT cycles (8 by default) |
| between 11 and 12 | FORCE falls while REF is low |
| 12 | REF launches the ring, and the vote at this launch is discarded |
| from 13 | fine loop at 1 LSB a decision from the held code, 1/4 LSB after the first reversal |
| about 40 | LOCK, after 16 tracking decisions |

From codes 8 fine steps off, over the four fraction phases with and without a wrong first vote, relock takes at most 42 REF cycles at tt and ff and 43 at ss in the model with the logic (row relock, limit 50). From held codes within 8 of a rail the new balance can lie at or past the rail, so the relock includes a hop. The model bench runs that case after a cold lock and two self-refreshes, so the carries that the part measured are held: every hop lands within 1.2 codes of its target at tt, 7.1 at ss and 1.7 at ff (row hop_landing, limit 10), but the relock with a hop takes up to 52 cycles at tt and ff and 55 at ss, because the exit, the walk to the rail, the rail votes and the lock window alone come close to 50. The specification's relock row is therefore not met from lock points within 8 codes of a rail: 55 cycles at ss against 50, and 56 with doubled wires (relock_rail, held at ss where the carries are largest, `doc/notes/relock-rail.md`).

## Register map

The register block is on REF, with one write and one read port, each 8 bits wide with a 4-bit address. A write takes effect from the next cycle, and `reg_rdata` holds a read until the next read.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | STATUS | 0 | lock | RO | 0 | LOCK output |
| 0x0 | STATUS | 1 | ready | RO | 0 | LOCK and, with the duty loop enabled, its trim done |
| 0x0 | STATUS | 2 | cal_fail | RO | 0 | the fine code railed at band 0 or 31, or the watchdog expired twice without LOCK |
| 0x0 | STATUS | 3 | lol | W1C | 0 | sticky loss of lock, cleared by writing 1 |
| 0x0 | STATUS | 4 | tracking | RO | 0 | the fine filter runs at 1/4 LSB a decision |
| 0x0 | STATUS | 7:5 | phase | RO | 0 | 0 bias settle, 1 band search, 2 fine loop, 3 calibration failed, 4 self-refresh, 5 override |
| 0x1 | BAND | 4:0 | band | RO | 16 | band code driven to the ring |
| 0x2 | FINE | 6:0 | fine | RO | 21 | integer fine code driven to the ring, 16 from the first REF cycle after reset |
| 0x3 | CONTROL | 0 | override | RW | 0 | drive BAND_OVERRIDE and FINE_OVERRIDE and stop the loop (test) |
| 0x3 | CONTROL | 1 | duty_enable | RW | 1 | run the duty loop after LOCK, otherwise drive DCC_MANUAL |
| 0x4 | BAND_OVERRIDE | 4:0 | band_override | RW | 16 | band code in override |
| 0x5 | FINE_OVERRIDE | 6:0 | fine_override | RW | 64 | fine code in override |
| 0x6 | BIAS | 3:0 | bias | RW | 8 | swing trim of bias_dac, the static CML swing at VDD × (0.4168 + bias/221), 1% of the swing a code |
| 0x7 | SETTLE_COLD | 7:0 | settle_cold | RW | 16 | REF cycles of bias settling under FORCE after reset |
| 0x8 | SETTLE_EXIT | 7:0 | settle_exit | RW | 8 | REF cycles of bias settling on self-refresh exit or restore |
| 0x9 | DCC | 4:0 | dcc | RO | 16 | duty code driven to dcc_trim |
| 0xA | DCC_MANUAL | 4:0 | dcc_manual | RW | 16 | duty code while the duty loop is disabled |
| 0xB | SEQUENCE | 0 | watchdog_expired | RO | 0 | the watchdog expired since the last LOCK |
| 0xB | SEQUENCE | 1 | watchdog_fail | RO | 0 | CAL_FAIL came from the watchdog |
| 0xB | SEQUENCE | 2 | known_up | RO | 0 | CARRY_UP has been measured |
| 0xB | SEQUENCE | 3 | known_down | RO | 0 | CARRY_DOWN has been measured |
| 0xC | CARRY_UP | 6:0 | carry_up | RO | 89 | fine codes of the carry into the band above, measured after band search or at the last hop up |
| 0xD | CARRY_DOWN | 6:0 | carry_down | RO | 89 | fine codes of the carry into the band below, measured after band search or at the last hop down |

Addresses 0xE and 0xF are unused. A write to an unused address, to a register with no writable field, or setting a bit outside the writable fields is refused whole and sets `reg_err`, and so does a read of an unused address. For example, writing 0x01 to STATUS is refused, while writing 0x08 to STATUS clears lol. The restore inputs are sampled on every REF rising edge up to the second one after `rst_n` rises, so they must be stable until then. CAL_FAIL comes within 320 REF cycles of `rst_n` rising when REF is outside every band (1.07 µs at 300 MHz), and LOL within 32 counted votes of REF moving out of reach, at most 4 REF cycles each. `doc/register_map.md` gives the reasoning behind these bounds.

## Results

All figures in this section come from the `signoff run signoff/mdll.toml` that `.ci/run` made of commit 4fceb5f on a clean clone with an empty HOME, on the 8-core machine with eight benches at once and nothing else running, unless a row names another run. Its spec group ended OPEN, with 75 of 78 items passed: the three that failed, relock_rail, relock_rail_w2 and ring_swing_passives_low, are listed in `signoff/pending` (see What is not met). Its fault group passed, with every planted fault caught. The layout fault period_in_ns runs only with `--release`, and the release run of commit 1d8152e caught it (setup slack -1.395 ns at the slow corner). The benches run at tt (0.7 V, 25 °C, R and C nominal), ss (0.665 V, 105 °C, R and C +20%) and ff (0.735 V, -20 °C, R and C -20%), the model, loop and dcc benches also with every wire load doubled (w2), the reload bench with doubled wires at ss and ff, the dcc bench also at ss with R and C at -20%, and the model bench also at ff at 105 °C. Jitter, phase noise and the logic's power are estimates. What is not met is listed in `signoff/pending` with its reason and summed up at the end of this section.

### Loop in two runs

A whole closed loop on transistors with the logic in d_cosim took 49 to 90 CPU minutes a corner in earlier runs and 21 at ss in the run of e7450b3 (`make loop-whole`, `doc/notes/loop-cpu.md`), which is more than the CPU budget leaves for six corners and wire scales, so the loop bench runs the specification's two-run fallback at every corner. The whole loop at ss with the reload carry in the model reads 8.78% on model_agreement, and 4.17% with doubled wires (`doc/notes/loop-model-agreement.md`). Each of its figures names its run.

- The settling run is the edge-time model with the logic under cocotb. Its ring line comes from the bench's own ring runs at the corner (band search code, fine slope), moved so that the transistor run's third window shows the same error at its code. It starts from the held codes on the restore path, 4 fine codes slow, with REF moved 30 ps against the ring after the launch, and must reach LOCK and hold it for 16 cycles with the error settled (settle_locked).
- The transistor run (`benches/loop_locked.sp`) holds every code, driven through kit cells as the logic drives it, and starts with bias_dac at its operating point. It integrates with trap at 2 ps at tt (with chgtol=1e-16) and ss, and at 1.5 ps with chgtol=1e-16 at ff, where 2 ps stalls on a runaway Newton iterate at the detector's samplers (`doc/notes/ff-step.md`). A stall ends the deck at once, and the run is made again with the next integration, trap at a shorter step, then backward Euler at 1 ps (locked_fallback counts the reruns, 0 at every corner in the run named above, `doc/notes/stall-restart.md`). The ring runs that set its codes use trap too, at 5 ps at tt and ss and 2 ps at ff. REF launches the ring at its second edge. The fine code then follows the transistor detector's own votes, never a measurement of the mux crossings: three windows of three REF cycles hold codes one step apart, each chosen from the last vote of the window before, and the two neighbouring codes whose last votes differ bracket the detector's balance (bracket_ok, `doc/notes/loop-detector-balance.md`). A 20 ps REF step and three cycles follow the third window. The run must show eight ring edges and one SEL pulse in every cycle, no MISS or PASSED in the two windows, EARLY for the moved edge, and the bracket.
- locked is 1 when both hold. The spur is the worse of the two bracketing windows. The power and the select window come from the third window, and model_agreement compares the model at its code with the transistors after the step.

### Rows of the specification

| Row | Limit | tt | ss | ff | Wires doubled (tt / ss / ff) | Bench | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the bands (range_low) | at most 2.4 GHz | 1.529 | 1.075 | 2.283 | 1.520 / 1.069 / 2.268 | model | transistors |
| Highest frequency of the bands (range_high) | at least 3.2 GHz | 4.857 | 3.575 | 7.063 | 4.688 / 3.459 / 6.786 | model | transistors |
| Smallest band overlap (band_overlap) | at least 10% | 48.5% | 22.2% | 66.2% | 46.5 / 25.8 / 65.3% | model | transistors |
| Cold lock, worst of 79, 65 and 99 REF frequencies (81, 65 and 101 with doubled wires) at the band junctions and across two band steps (cold_lock) | at most 2 µs | 0.73 µs | 0.81 µs | 0.68 µs | 0.72 / 0.75 / 0.68 µs | model | model with the logic, fitted to transistors |
| Junction points that end in neither LOCK nor CAL_FAIL within 3 µs (hung_points) | 0 | 0 | 0 | 0 | 0 / 0 / 0 | model | model with the logic |
| Landing margins, s - 4 - m and 123 - m - s - c (landing_low, landing_high) | at least 0 codes | 5 and 36.8 | 5 and 3.5 | 5 and 59.0 | 34.3 / 8.5 / 57.9 (high) | model | transistor sweep |
| Relock from held codes ±8 steps, four fraction phases, with and without a wrong first vote (relock) | at most 50 cycles | 42 | 43 | 42 | 42 / 43 / 42 | model | model with the logic |
| Relock from lock points within 8 codes of a rail after a cold lock, 512 cases (relock_rail, held at ss) | at most 50 cycles | 52 | 55 | 52 | 61 / 56 / 54 | model | model with the logic |
| Hop landing against its target in those relocks (hop_landing) | at most 10 codes | 1.2 | 7.1 | 1.7 | 2.9 / 3.0 / 3.8 | model | model with the logic |
| At ff, 105 °C and 0.735 V with R and C at -20%: lowest band frequency, band overlap and cold lock from 300 to 400 MHz (range_low_fast_hot, band_overlap_fast_hot, cold_lock_fast_hot) | at most 2.4 GHz, at least 10%, at most 2 µs | | | 2.366 GHz, 63.8%, 0.79 µs | | model | transistors, and model with the logic |
| Fine-loop bandwidth (loop_bandwidth) | at most 40 MHz | 21.4 MHz | 21.8 MHz | 20.8 MHz | 21.4 / 20.7 / 21.3 MHz | model | model with the logic |
| Integrated jitter, 1 to 200 MHz (jitter) | at most 5 ps at ss | | 1.37 ps | | 1.37 ps at ss | model | estimate from transistor ISF and .noise |
| Duty after trim, both outputs, eight seeds (duty_low, duty_high) | 48 to 52% | 49.56 to 50.65% | 49.02 to 50.78% | 49.71 to 50.69% | 49.50–50.60 / 48.91–50.77 / 49.66–50.68% | dcc | transistors and logic |
| Loop locked (lock, lock_typical) | 1 | 1 | 1 | 1 | 1 / 1 / 1 | loop | model with the logic, and transistors |
| Settling run: LOCK cycle after reset, held 16 cycles | | 38 | 39 | 38 | 39 / 40 / 38 | loop | model with the logic |
| Transistor run: band and the two fine codes that bracket the detector's balance (bracket_ok) | lower code early, higher late | 7, 74 and 75 | 1, 67 and 68 | 19, 43 and 44 | 7, 50 and 51 / 1, 26 and 27 / 19, 25 and 26 | loop | transistors |
| Reference spur, worse of the two bracketing codes (spur) | at most -35 dBc | -44.9 dBc | -39.3 dBc | -49.1 dBc | -39.5 / -35.1 / -46.8 dBc | loop | transistors |
| Power locked at 3.2 GHz, CKOUT into 30 fF each (power) | at most 15 mW | 3.12 mW | 2.31 mW | 4.36 mW | 3.13 / 2.32 / 4.37 mW | loop | transistors |
| Model edge-time error after a 20 ps REF step, share of the step (model_agreement) | at most 20% | 1.6% | 1.8% | 1.3% | 2.7 / 2.0 / 1.0% | loop | model against transistors |
| Reload error at the two bracketing codes, ring edge minus REF edge at the mux | | -0.69 and +1.33 ps | +1.33 and +2.65 ps | -0.28 and +1.36 ps | +0.31 and +2.29 / +2.21 and +3.54 / -0.14 and +1.49 ps | loop | transistors |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 49 | | | | logic | logic with the model |
| Formal proof of the logic, failed or undecided assertions (formal_liveness) | 0 | 0 of 16, 2 covers reached, k-induction depth 1 | | | | formal | logic (SymbiYosys) |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | | logic | logic (Icarus) |
| Router violations (flow_violations) | 0 | 0 | | | | flow | routed logic |
| Setup slack, slow and fast corner, 5% derate (flow_setup_slow, flow_setup_fast) | at least 0 | 0.111 ns and 0.180 ns | | | | flow | routed logic, OpenSTA |
| Hold slack, slow and fast corner, 5% derate (flow_hold_slow, flow_hold_fast) | at least 0 | 0.031 ns and 0.018 ns | | | | flow | routed logic, OpenSTA |
| Period and derate (flow_period, flow_derate) | 2.5 ns, at least 5% | 2.5 ns, 5% | | | | flow | flow script |
| Reset testbench on the synthesised and the routed netlist, failed checks (flow_gate_reset, flow_routed_reset) | 0 | 0 of 7 and 0 of 7 | | | | flow | gate-level logic (Icarus, kit cell models, zero delay) |

With the band search at fine 16, the landing rule holds at every corner and wire scale, with 3.5 codes to spare at ss. The model with the logic locks at every REF point of the band junctions. The bands reach 2.4 GHz with 1.4% to spare at ff, 105 °C and 0.735 V (2.366 GHz), where the slowest code runs fastest, and 4.9% at the ff corner (2.283 GHz), and 3.2 GHz with 11.7% to spare at ss (3.575 GHz) and 8.1% with doubled wires. Each band bit holds a MOS capacitor beside its capacitor for that reach at ff (`doc/notes/band_bank-fast-hot.md`).

### Spur at the detector's balance

Until commit a3d63f5 the locked run held the code where an ideal measurement of the mux crossings put FB minus REF at zero, so its spur was that of a perfect detector. It now holds the two codes that bracket the transistor detector's own balance, and the spur row takes the worse (`doc/notes/loop-detector-balance.md`). Every line is a transistor figure of the loop bench, without mismatch. The replica bias lines are from the run named at the top of this section.

| Spur (dBc) | tt | ss | ff | tt w2 | ss w2 | ff w2 |
|---|---|---|---|---|---|---|
| Before, ideal-crossing code (release run of 1d8152e) | -55.56 | -46.84 | -54.23 | -48.15 | -44.37 | -56.37 |
| After, worse of the two bracketing codes, bias of 7188d3a | -46.50 | -42.27 | -48.70 | -40.97 | -35.44 | -46.34 |
| The other bracketing code, bias of 7188d3a | -55.63 | -47.48 | -57.30 | -46.64 | -37.47 | -61.63 |
| Replica bias, worse of the two bracketing codes | -44.94 | -39.28 | -49.08 | -39.48 | -35.15 | -46.75 |
| Replica bias, the other bracketing code | -54.60 | -42.79 | -55.21 | -45.04 | -36.95 | -56.91 |

With the replica bias the detector balances with FB 1.3 to 2.6 ps after REF at the mux at ss and 2.2 to 3.5 ps with doubled wires, and the worse code leaves 0.15 dB to the limit there (0.52 dB before the MOS capacitors of the band bank, in the run of 77ac2e6). The loop bench prints the eight periods of a locked REF cycle of the spur's window at stage 1, at the output tap (dcc_trim's input) and at CKOUTP, as deviations from their mean, and TAIL's ripple over the cycle. Period 8 holds the reload error, and periods 1 and 4 after the REF crossing are the short ones (R30):

| Period deviation (ps), window b | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | TAIL ripple |
|---|---|---|---|---|---|---|---|---|---|
| ss, stage 1, bias of 7188d3a (fine 82) | -0.73 | +0.19 | +0.23 | -0.18 | +0.09 | +0.22 | +0.22 | -0.04 | 0.589 mV |
| ss, CKOUTP, bias of 7188d3a | -1.48 | +0.20 | +0.22 | -0.43 | +0.30 | +0.22 | +0.22 | +0.74 | |
| ss, stage 1, replica bias (fine 68) | -0.57 | +0.58 | +0.64 | +0.18 | +0.50 | +0.65 | +0.65 | -2.63 | 0.035 mV |
| ss, output tap, replica bias | -0.79 | +0.60 | +0.64 | +0.06 | +0.62 | +0.64 | +0.65 | -2.43 | |
| ss, CKOUTP, replica bias | -0.36 | +0.60 | +0.65 | -0.03 | +0.72 | +0.64 | +0.65 | -2.87 | |
| tt, stage 1, replica bias (fine 75) | -0.60 | +0.33 | +0.35 | +0.04 | +0.26 | +0.35 | +0.35 | -1.09 | 0.061 mV |
| tt, CKOUTP, replica bias | -0.29 | +0.35 | +0.34 | -0.05 | +0.38 | +0.35 | +0.36 | -1.44 | |
| ff, stage 1, replica bias (fine 44) | -0.47 | +0.22 | +0.23 | -0.00 | +0.19 | +0.23 | +0.23 | -0.64 | 0.110 mV |
| ff, CKOUTP, replica bias | -0.29 | +0.23 | +0.23 | -0.06 | +0.24 | +0.22 | +0.23 | -0.81 | |

The before lines are the loop bench on the netlists of 7188d3a with these rows added. Measured from the mean of periods 2, 3, 6 and 7, period 1 at ss is short by 1.20 ps at stage 1 and 0.99 ps at CKOUTP with the replica bias, against 0.94 and 1.70 ps before, so the output path no longer adds to the stage-1 pattern. TAIL's ripple fell from 0.59 to 0.035 mV with its 400 fF, which R37 showed does not set the pattern. What changed the output path's share was not traced. The cause of the short first period is not found yet, and the reload offset calibration starts from these figures.

The tuning curves of every band at the three corners, with the wires as estimated and doubled, and at ff at 105 °C, are in `doc/plots/tuning_curves.png`, drawn by `make tuning` from the model bench folders of the same run.

The jitter figure is an estimate. The ring's phase noise comes from its impulse sensitivity function (charge kicks in one transient) and from .noise of a stage frozen at points of its cycle, the reload resets the accumulated phase every REF cycle, and the detector adds its kT/C noise through the converter slope (`mdll/noise_budget.py`, `doc/notes/noise-budget.md`). The ring part is 1.37 ps and the detector part 0.07 ps at ss. It leaves out the REF path, the supply and the converters beyond kT/C. The phase noise by source is plotted in `doc/plots/phase_noise.png`.

The model meets the step response within 2.65% at every corner and wire scale. The transistors keep a memory of the early edge across the reload, and the model's reload carries the same share of it into the next cycle (reload_carry 0.091 at tt, 0.127 at ss and 0.075 at ff, 0.097, 0.137 and 0.080 with doubled wires), fitted by the model bench from a 20 ps REF step (`make model-cases`) and read from the model case files. Without it the same transistor runs read 15.6% at ss and 18.4% at ss with doubled wires (`doc/notes/loop-model-agreement.md`). Backward Euler had added to the difference by damping the ring, and the row was missed at ss (20.6%) until the locked run moved to trap (`doc/notes/loop-trap.md`).

The lock transients at tt, ss and ff, with the settling run, the 20 ps REF step and the model's response to it, are in `doc/plots/lock_transient_tt.png`, `_ss.png` and `_ff.png`, made by `python3 -m mdll.plots CYCLES.csv OUT.png` (or `make plots RECORD=...`) from the per-cycle records of the runs named at the top of this section.

The logic through the stock flow has 2036 cells, 207 of them flip-flops, and 230.8 µm² of cells in a 597 µm² core (`doc/notes/flow-closing.md`). Its routed layout is drawn in `doc/plots/mdll_ctrl_layout.png` by `make flow-layout`.

The flow bench also runs the logic bench's reset testbench on the flow's synthesised netlist (`1_2_yosys.v`) and on its routed netlist (`6_final.v`), under Icarus with the kit's Verilog cell models. The kit ships these models for its RVT cells only, so the bench renames them to the LVT cells that the flow maps to, which have the same functions. Icarus skips the models' specify blocks (it reports that it can't handle their ifnone paths), so these runs have zero delay. They check the netlists' function through reset, a cold start and a restore, and OpenSTA judges their timing. All 7 checks pass on both netlists, with no unknown output.

### Margins

Every row of the specification and of the project's configuration, with its worst figure and its margin to the limit at each corner, with the wires as estimated and doubled. A stretch row gates nothing, and a row with no doubled-wire twin has no doubled-wire figure.

<!-- margins: begin -->
Generated by `python3 -m mdll.margins` from the signoff run of 4fceb5f. Each cell is the worst figure and, in parentheses, its margin to the limit in the row's unit (negative where missed).

| Row | Limit | Bench | tt | ss | ff | tt w2 | ss w2 | ff w2 |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | model | 1.529 (+0.871) | 1.075 (+1.33) | 2.283 (+0.117) | 1.52 (+0.88) | 1.069 (+1.33) | 2.268 (+0.132) |
| range_high | at least 3.2 GHz | model | 4.857 (+1.66) | 3.575 (+0.375) | 7.063 (+3.86) | 4.688 (+1.49) | 3.459 (+0.259) | 6.786 (+3.59) |
| band_overlap | at least 10 % | model | 48.5 (+38.5) | 22.19 (+12.2) | 66.18 (+56.2) | 46.49 (+36.5) | 25.81 (+15.8) | 65.26 (+55.3) |
| cold_lock | at most 2 us | model | 0.7264 (+1.27) | 0.81 (+1.19) | 0.6786 (+1.32) | 0.7247 (+1.28) | 0.7493 (+1.25) | 0.675 (+1.32) |
| relock | at most 50 cycles | model | 42 (+8) | 43 (+7) | 42 (+8) | 42 (+8) | 43 (+7) | 42 (+8) |
| jitter | at most 5 ps | model |  | 1.374 (+3.63) |  |  | 1.368 (+3.63) |  |
| loop_bandwidth | at most 40 MHz | model | 21.4 (+18.6) | 21.8 (+18.2) | 20.8 (+19.2) | 21.37 (+18.6) | 20.65 (+19.3) | 21.31 (+18.7) |
| spur | at most -35 dBc | loop | -44.94 (+9.94) | -39.28 (+4.28) | -49.08 (+14.1) | -39.48 (+4.48) | -35.15 (+0.15) | -46.75 (+11.8) |
| duty_low | at least 48 % | dcc | 49.56 (+1.56) | 49.02 (+1.02) | 49.71 (+1.71) | 49.5 (+1.5) | 48.91 (+0.911) | 49.66 (+1.66) |
| duty_high | at most 52 % | dcc | 50.65 (+1.35) | 50.78 (+1.22) | 50.69 (+1.31) | 50.6 (+1.4) | 50.77 (+1.23) | 50.67 (+1.33) |
| power | at most 15 mW | loop | 3.125 (+11.9) |  |  | 3.134 (+11.9) |  |  |
| model_agreement | at most 20 % | loop | 1.63 (+18.4) | 1.84 (+18.2) | 1.32 (+18.7) | 2.65 (+17.4) | 2 (+18) | 0.96 (+19) |
| lock | at least 1 | loop | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| lock_typical | at least 1 | loop | 1 (+0) |  |  |  |  |  |
| logic_bench | at most 0 | logic | 0 (+0) |  |  |  |  |  |
| logic_cases | at least 6 | logic | 49 (+43) |  |  |  |  |  |
| logic_reset | at most 0 | logic | 0 (+0) |  |  |  |  |  |
| flow_violations | at most 0 | flow | 0 (+0) |  |  |  |  |  |
| flow_setup_slow | at least 0 ns | flow | 0.1113 (+0.111) |  |  |  |  |  |
| flow_hold_slow | at least 0 ns | flow | 0.03096 (+0.031) |  |  |  |  |  |
| flow_setup_fast | at least 0 ns | flow | 0.1804 (+0.18) |  |  |  |  |  |
| flow_hold_fast | at least 0 ns | flow | 0.01841 (+0.0184) |  |  |  |  |  |
| flow_period | at most 2.5 ns | flow | 2.5 (+0) |  |  |  |  |  |
| flow_derate | at least 5 % | flow | 5 (+0) |  |  |  |  |  |
| reload_static (stretch) | at most 5 ps | reload | 7.342 (-2.34) | 9.651 (-4.65) | 6.571 (-1.57) |  |  |  |
| ring_swing_passives_low | -15 to 15 % | dcc |  | -19.83 (-4.83) |  |  |  |  |
| stage_gain_passives_low | at least 2 | dcc |  | 2.267 (+0.267) |  |  |  |  |
| amp_margin_passives_low | at least 50 mV | dcc |  | 76.86 (+26.9) |  |  |  |  |
| bias_phase_margin_passives_low | at least 45 deg | dcc |  | 92.89 (+47.9) |  |  |  |  |
| duty_low_passives_low | at least 48 % | dcc |  | 49.01 (+1.01) |  |  |  |  |
| duty_high_passives_low | at most 52 % | dcc |  | 50.26 (+1.74) |  |  |  |  |
| reload_select_margin | at least 100 % | reload | 174.6 (+74.6) | 137.7 (+37.7) | 170.3 (+70.3) |  | 116.7 (+16.7) | 176.8 (+76.8) |
| reload_com | at most 30 mV | reload | 13.17 (+16.8) | 10.47 (+19.5) | 23.37 (+6.63) |  | 13.12 (+16.9) | 20.03 (+9.97) |
| reload_toggle | at most 0.5 ps | reload | 0.2965 (+0.204) | 0.3714 (+0.129) | 0.2339 (+0.266) |  |  |  |
| reload_swing | -5 to 5 % | reload | -1.696 (+3.3) | 2.888 (+2.11) | 0.9523 (+4.05) |  | 3.028 (+1.97) | 1.035 (+3.96) |
| reload_slope | -10 to 10 % | reload | -9.154 (+0.846) | -9.407 (+0.593) | -7.363 (+2.64) |  | -9.507 (+0.493) | -7.298 (+2.7) |
| reload_static_nominal | at most 3 ps | reload | 0.7793 (+2.22) | 1.157 (+1.84) | 1.395 (+1.6) |  |  |  |
| hung_points | at most 0 | model | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| rail_quarter_hung | at most 0 | model | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| landing_low | at least 0 codes | model | 5 (+5) | 5 (+5) | 5 (+5) |  |  |  |
| landing_high | at least 0 codes | model | 36.83 (+36.8) | 3.476 (+3.48) | 59.04 (+59) | 34.28 (+34.3) | 8.547 (+8.55) | 57.93 (+57.9) |
| relock_rail | at most 50 cycles | model |  | 55 (-5) |  |  | 56 (-6) |  |
| hop_landing | at most 10 codes | model | 1.241 (+8.76) | 7.108 (+2.89) | 1.728 (+8.27) |  |  |  |
| range_low_fast_hot | at most 2.4 GHz | model |  |  | 2.366 (+0.0337) |  |  |  |
| band_overlap_fast_hot | at least 10 % | model |  |  | 63.79 (+53.8) |  |  |  |
| cold_lock_fast_hot | at most 2 us | model |  |  | 0.7933 (+1.21) |  |  |  |
| ring_swing | -15 to 15 % | model | 0 (+15) | -13.05 (+1.95) | 5.734 (+9.27) | 0.1377 (+14.9) | -12.87 (+2.13) | 5.864 (+9.14) |
| stage_gain | at least 2 | model | 5.828 (+3.83) | 3.194 (+1.19) | 9.451 (+7.45) | 5.828 (+3.83) | 3.194 (+1.19) | 9.451 (+7.45) |
| amp_margin | at least 50 mV | model | 217.3 (+167) | 158.9 (+109) | 263.2 (+213) | 217.3 (+167) | 158.9 (+109) | 263.2 (+213) |
| bias_phase_margin | at least 45 deg | model | 83.22 (+38.2) | 88.38 (+43.4) | 76.59 (+31.6) | 83.15 (+38.1) | 88.36 (+43.4) | 76.49 (+31.5) |
| replica_swing_seeds_low | at least -15 % | model |  | -7.482 (+7.52) |  |  |  |  |
| replica_swing_seeds_high | at most 15 % | model |  | 0.3718 (+14.6) |  |  |  |  |
| rtl_testbenches | at most 0 | rtl | 0 (+0) |  |  |  |  |  |
| relock_held_code_slow | at least 1 | rtl | 1 (+0) |  |  |  |  |  |
| relock_held_code_fast | at least 1 | rtl | 1 (+0) |  |  |  |  |  |
| no_lock_while_slewing | at most 0 | rtl | 0 (+0) |  |  |  |  |  |
| no_lock_slow_ring | at least 1 | rtl | 1 (+0) |  |  |  |  |  |
| rail_hop_keeps_lock | at least 1 | rtl | 1 (+0) |  |  |  |  |  |
| band_search_relaunch | at least 1 | rtl | 1 (+0) |  |  |  |  |  |
| formal_liveness | at most 0 | formal | 0 (+0) |  |  |  |  |  |
| flow_gate_reset | at most 0 | flow | 0 (+0) |  |  |  |  |  |
| flow_routed_reset | at most 0 | flow | 0 (+0) |  |  |  |  |  |
| detector_offset | -1 to 1 ps | detector | 0.09766 (+0.902) | -0.6445 (+0.355) | 0.5273 (+0.473) |  |  |  |
| passed_when_fast | at least 1 | detector | 1 (+0) | 1 (+0) | 1 (+0) |  |  |  |
| no_passed_in_lock | at most 0 | detector | 0 (+0) | 0 (+0) | 0 (+0) |  |  |  |
| no_passed_when_slow | at most 0 | detector | 0 (+0) | 0 (+0) | 0 (+0) |  |  |  |
| miss_when_slow | at least 1 | detector | 1 (+0) | 1 (+0) | 1 (+0) |  |  |  |
<!-- margins: end -->

### Tail bias

bias_dac holds the static swing of every CML stage at VDD × (0.4168 + code/221), 0.453 VDD at the default code 8, through a half-stage replica of ring_stage and an amplifier that drives TAIL (`doc/notes/bias-replica.md`). The BIAS register trims that swing by 1% a code, from -8% at code 0 to +7% at code 15. The figures below are the model bench's bias deck (`benches/model_bias.sp`) at band 16, fine 64 and code 8 in the sign-off run named at the top of this section, and at ss with R and C at -20% the dcc bench's, in the same run. The ring's swing is the peak-to-peak of a free ring node, the stage gain is stage 3's DC gain at its balanced point from gm and gds, and the margins are the amplifier's output pMOS and nMOS above saturation. The before column is the same deck on the bias of commit 7188d3a (16 and 6-fin tails), cut to the figures that bias has.

| Figure | Row | tt | ss | ff | ss, R and C -20% | Before: tt / ss / ff / ss, R and C -20% |
|---|---|---|---|---|---|---|
| Ring swing (mV) | | 234.5 | 203.9 | 248.0 | 188.0 | 227.5 / 178.0 / 246.8 / 44.4 |
| Ring swing against tt | ±15% | 0% | -13.0% | +5.7% | -19.8% (pending) | |
| Stage DC gain | at least 2 | 5.83 | 3.19 | 9.45 | 2.27 | 5.50 / 2.78 / 9.71 / 1.59 |
| TAIL (mV) | | 404.9 | 407.2 | 405.9 | 486.0 | 507.4 / 492.1 / 517.3 / 511.4 |
| Replica static swing (mV) | | 314.4 | 298.9 | 330.7 | 290.7 | |
| Amplifier margin, high / low (mV) | at least 50 | 217 / 310 | 159 / 297 | 263 / 318 | 77 / 367 | |
| Loop gain, crossover, phase margin | at least 45 degrees | 36.3 dB, 181 MHz, 83.2° | 31.6 dB, 57.7 MHz, 88.4° | 38.4 dB, 457 MHz, 76.6° | 22.9 dB, 48.4 MHz, 92.9° | |
| TAIL ripple in the free ring (mV) | | 0.024 | 0.016 | 0.037 | 0.020 | |
| Free ring (GHz) | | 2.319 | 1.648 | 3.434 | 3.095 | 2.298 / 1.554 / 3.552 / 2.951 |

With every wire load doubled the ring swings 234.9, 204.3 and 248.3 mV (+0.14, -12.9 and +5.9%), with the same gain and margins and phase margins of 83.1, 88.4 and 76.5 degrees. Over the eight mismatch seeds at ss the replica's static swing lies 7.5% below to 0.4% above its tt value (rows replica_swing_seeds_low and _high, ±15%), where the nominal part reads -4.9%, the 5% of the lower supply. The ring settles to a smaller share of its static swing where its gain is low (74% at tt, 67% at ss, 62% at ss with R and C at -20%), so at the two hot crossings with low passives the ring's swing lies about 20% below its tt value, and at ff, 105 °C and 0.735 V 15.2% below it. That row is listed in `signoff/pending`. From EN with every node at zero, TAIL settles within 1% in 4.3 ns at tt, 12.1 ns at ss and 1.7 ns at ff, against the 20 ns of 8 REF cycles at 400 MHz, and at the FORCE release 8 REF cycles after EN the stage current is within 0.1% of its final value (`make bias-start CORNER=C BAND= FINE=` at tt 7/86, ss 1/71 and ff 20/46 on the netlists of f3aaa89, whose REF shunts were still 3.3 kΩ, transistors). The first reload after that release lands 7 to 10 ps late at every corner, and as late with 16 settle cycles, since it is the ring's first period from rest (`doc/notes/reload-first-cycle.md`).

### Reload at the stage-1 mux

The reload bench (`mdll/reload_bench.py`) runs the core open loop with FORCE released, at the codes it fits for 2.4 and 3.2 GHz and checks on the ring to within one fine code, for five REF cycles in one transient a frequency. It reads the first reload after the launch, moves the fine code after the third reload to the one where FB minus REF at the mux comes to the detector's balance (the sampler's skew plus the REF path less the FB path), and reads the fifth reload at that code (`doc/notes/reload-locked.md`). Every reload row takes the worse of the two reloads at both frequencies. The rows are the project's own and hold the review findings R10 to R12 and R22, at ss and ff also with every wire load doubled. The switch nets of the off band bits start where FORCE leaves them, about half the pair's swing from 0 V, because under FORCE the ring keeps following REF (`doc/notes/reload-first-cycle.md`). The figures are from the sign-off run named at the top of this section.

| Figure | Limit | tt | ss | ff | ss w2 | ff w2 |
|---|---|---|---|---|---|---|
| Smallest select margin, share of T/8, first reload, 3.2 / 2.4 GHz | at least 100% | 175 / 181% | 138 / 167% | 183 / 170% | 117 / 147% | 177 / 180% |
| Smallest select margin, locked reload, 3.2 / 2.4 GHz | at least 100% | 183 / 192% | 151 / 180% | 197 / 179% | 124 / 161% | 189 / 189% |
| FB after REF at the first reload, 3.2 / 2.4 GHz | | 3.1 / 6.2 ps | 5.0 / 7.3 ps | 5.7 / 4.9 ps | 3.3 / 7.5 ps | 4.7 / 4.6 ps |
| FB after REF at the locked reload, 3.2 / 2.4 GHz | | -0.18 / 0.81 ps | -0.16 / 0.59 ps | 0.57 / -0.58 ps | 0.73 / 0.29 ps | -0.35 / 0.47 ps |
| COM excursion, worst of both reloads (reload_com) | under 30 mV | 13.2 mV | 10.5 mV | 23.4 mV | 13.1 mV | 20.0 mV |
| Stage-1 shift when the unselected REF toggles (reload_toggle) | under 0.5 ps | 0.30 ps | 0.37 ps | 0.23 ps | 0.27 ps | 0.21 ps |
| REF against FB swing, first / locked reload, worse frequency (reload_swing) | within 5% | -1.3 / -1.7% | +2.9 / +1.9% | +1.0 / +0.5% | +3.0 / +1.9% | +1.0 / +0.7% |
| REF against FB slope, first / locked reload, worse frequency (reload_slope) | within 10% | -9.1 / -9.2% | -9.3 / -9.4% | -7.3 / -7.4% | -9.5 / -9.5% | -7.2 / -7.3% |
| Static reload error without mismatch, first / locked reload (reload_static_nominal is the first) | within 3 ps | -0.78 / +0.50 ps | +1.16 / +1.61 ps | -1.40 / -0.28 ps | +2.58 / +2.43 ps | -0.44 / +0.54 ps |
| Static reload error, worst of eight seeds (reload_static, stretch) | within 5 ps | 7.34 ps | 9.65 ps | 6.57 ps | not run | not run |

The tightest side of the window is SEL's rise before the earlier of the REF and eighth-edge crossings at ss with doubled wires and 3.2 GHz: 45.6 ps at the first reload and 48.6 ps at the locked one, against T/8 of 39 ps. At the first reload FB comes 3.1 to 7.5 ps after REF, because the ring's first period from the state FORCE leaves is long: every stage starts from its settled swing. This comes once per FORCE release and is no fault of the reload path. At the locked reload FB lies within 1 ps of REF and the swing matches to within 2.5%. At ff trap stalls at the detector's decisions with a 2 ps step, so the core runs and the ring runs that give figures take 1.5 ps there (`doc/notes/ff-step.md`), and a run that stalls is run once more at two thirds of its step. With doubled wires the bench leaves out the eight seeds, since no doubled-wire row reads them. The stretch row reload_static misses at every corner: 7.34 ps at tt, 9.65 ps at ss and 6.57 ps at ff, where the band bank before its MOS capacitors read 5.04, 5.89 and 6.04 ps in the run of 77ac2e6. The seeds draw their offsets in netlist order, so the added devices give every seed other offsets. With the offsets of the band bank's MOS capacitors set to zero and every draw kept in its place, the ss seeds read the same (9.651 ps at seed 37), so the rise comes from the other devices' new offsets and not from the MOS capacitors.

### Crossings

The sign-off corners pair slow transistors with a hot chip and high passives, and fast ones with a cold chip and low passives. `make crossings` runs each block's shortest bench once, outside CI, at the five other pairings that the specification's ranges allow, with the wire loads as estimated and doubled, and writes every figure with its run to `doc/crossings.md`. The table is from its run on the netlists of 4fceb5f (commit 45293de, one run repeated from 06bf32d). Fast transistors, hot, at the high supply is where the slowest code runs fastest, so the model bench also runs there for its band sweep and its cold lock from 300 to 400 MHz.

| Crossing | Process, °C, V, R and C | Result |
|---|---|---|
| slow_cold | ss, -20, 0.665, +20% | the reload bench stops with the wires at their estimate: its 3.2 GHz core run stalls at 1.5 ps in the SEL driver and its rerun fails its operating point. With doubled wires reload_swing misses at -8.4% and reload_slope at -12.7%. Every other block works |
| fast_hot_low | ff, 105, 0.665, -20% | every block works, reload_swing misses at +8.0% (+7.4% with doubled wires) |
| slow_passives_low | ss, 105, 0.665, -20% | every block works: stage gain 2.27, duty after trim 49.0 to 50.3%. The ring swings 19.8% below its tt value (ring_swing, ±15%) and reload_swing misses at +9.2% |
| fast_passives_high | ff, -20, 0.735, +20% | every block works and every row is met (reload_swing +3.2%) |
| fast_hot_high | ff, 105, 0.735, -20% | band 31 at fine 127 runs at 2.367 GHz, the bands overlap by 63.8% and the model locks from 300 to 400 MHz within 0.79 µs. The ring swings 15.2% below its tt value (14.99% with doubled wires) and reload_swing misses at +11.2% (+10.7%) |

Before the MOS capacitors in the band bank, band 31 at fine 127 ran at 2.438 GHz at fast_hot_high, so REF from 300 to 304.8 MHz had no band and cold lock ended in CAL_FAIL at 300 MHz (`doc/notes/band_bank-fast-hot.md`). Before the replica bias the ring at slow_passives_low swung 44 mV with a stage gain of 1.59, and no CKOUT toggled. The replica bias holds the static swing of the ring and the REF replicas alike, but the ring settles to a share of it that moves with its gain and speed, while the replicas settle fully, so a fixed shunt leaves the REF swing 7 to 11% off at four crossings (`doc/notes/reload-swing-crossings.md`). The stall at slow_cold is at the mid node of a kit driver cell, as at ff (`doc/notes/ff-step.md`), and the same run ended in 395 CPU s on the band bank before the MOS capacitors. These misses are listed in `signoff/pending`, as is a limit of the sign-off command: it refuses to set R and C for the ring, bias and duty decks, and the wire scale for the ring deck, so at the two passive crossings the model and dcc benches stand in for them.

### Blocks

| Figure | Value | Run | Source |
|---|---|---|---|
| Detector offset, CK after D where EARLY flips | +0.10 ps (tt), -0.64 ps (ss), +0.53 ps (ff) | detector bench, `signoff run` | transistors |
| PASSED for a window that closed 100 ps before REF, and not in lock or for a slow ring | as required at tt, ss and ff | detector bench, `signoff run` | transistors |
| Fine step at the 3.2 GHz code of the loop bench, and the fine DNL of the model bench | 0.216 ps and 0.12 LSB (tt), 0.203 ps and 0.08 LSB (ss), 0.226 ps and 0.05 LSB (ff) | loop and model benches, `signoff run` | transistors |
| Worst band carry over the mean step of bit 0, nominal and doubled wires | 1.07 and 1.14 (tt), 1.07 and 1.14 (ss), 1.08 and 1.17 (ff) | model bench, `signoff run` | transistors |
| Worst band carry in fine codes, nominal and doubled wires | 68 and 69 (tt), 105 and 106 (ss), 41 and 42 (ff) | model bench case files of `make model-cases` on these netlists | transistors |
| Select window against the eighth edge at 3.2 GHz (open before, close after), in the model bench's core run | 71 and 85 ps (tt), 59 and 90 ps (ss), 79 and 75 ps (ff) | model bench, `signoff run` | transistors |
| Common duty error of CKOUT_P and CKOUT_N after trim, worst seed | 0.46% (tt), 0.61% (ss), 0.43% (ff), 0.63% at ss with R and C -20% | dcc bench, `signoff run` | transistors |
| Duty trim range and step | 41 to 57% at tt, 0.46 to 0.61% a code | `make dcc-sweep` at tt, run once outside CI on the ring before its last change (570 Ω loads) | transistors |
| Logic testbenches | 89 cases, 0 failed | rtl bench, `signoff run` | logic |

### Power by block

Power of each block at tt in the transistor run's third window at 3.2 GHz (fine code 75 of band 7, the sign-off run named at the top of this section), with CKOUT_P and CKOUT_N into 30 fF each. Each block has its own zero-volt supply probe in that run (`doc/notes/power-probes.md`), and duty_det's figure is the core's less the probes'. The kit cells that drive the codes are left out, as the logic drives them in the product.

| Block | Power (mW) | Share of the core | Bias of 7188d3a (mW) |
|---|---|---|---|
| ring: four stages with the REF replicas, band and fine banks, four CML-to-CMOS converters and dcc_trim | 2.472 | 79.1% | 2.387 |
| out_buffer | 0.426 | 13.6% | 0.433 |
| bias_dac, with its replica half-stage | 0.189 | 6.0% | 0.083 |
| ref_buffer | 0.022 | 0.7% | 0.022 |
| div8 | 0.0065 | 0.2% | 0.0065 |
| bbpd | 0.0063 | 0.2% | 0.0062 |
| sel_gen | 0.0025 | 0.1% | 0.0025 |
| duty_det | 0.0004 | 0.0% | 0.0004 |
| core | 3.125 | 100% | 2.941 |

The logic draws 0.392 mW at the slow corner and 0.585 mW at the fast corner by OpenSTA's report_power of the routed logic at 400 MHz with its default, vectorless activity (flow bench of 319a81b, whose logic differs from this one's only in the constant BAND_STEP). This is an estimate, and the flow has no typical library, so no logic figure is given at tt.

### What is not met

Every item below is listed in `signoff/pending` with its reason, and the sign-off run still runs and prints it.

| Item | State |
|---|---|
| ring_swing_passives_low (project row, ±15% of the tt swing at ss with R and C at -20%) | The ring at band 16, fine 64 swings 188.0 mV against 234.5 mV at tt (-19.8%), while the replica holds the static swing within 4 mV. The ring settles to 62% of its static swing there against 74% at tt. Five attempts are recorded in `doc/notes/bias-replica.md`. |
| reload_static (stretch row, 5 ps) | The static reload error of the worst of eight mismatch seeds is 7.34 ps at tt, 9.65 ps at ss and 6.57 ps at ff. The row gates nothing. Reload offset calibration is the planned fix. |
| reload_swing and reload_slope at the crossings, the ring's swing at fast_hot_high, the reload bench at slow_cold | reload_swing -8.4% at slow_cold with doubled wires, +8.0% at fast_hot_low, +9.2% at slow_passives_low and +11.2% at fast_hot_high, and reload_slope -12.7% at slow_cold with doubled wires, against ±5% and ±10%. The ring swings 15.2% below its tt value at fast_hot_high against ±15%. At slow_cold with the wires at their estimate the reload bench stops on a stall in the SEL driver (`doc/crossings.md`). |
| The passive crossings of the ring, bias and duty decks | The sign-off command does not set R and C for these decks, nor the wire scale for the ring deck, so the model and dcc benches stand in for them at the two passive crossings. |
| The specification's relock row from lock points within 8 codes of a rail (relock_rail, 50 cycles, held at ss) | The specification's relock row covers every self-refresh exit from retained codes 8 fine steps off, and it is not met from lock points within 8 codes of a rail. A relock from such a lock point whose balance moved 8 codes towards the rail takes 55 cycles at ss, 56 with doubled wires (52 at tt and ff). Before the replica bias it read 150 cycles at ss, a balance half a code inside the low rail leaving the walk dithering between fine 0 and 1. The worst case has not been traced again. Six attempts are recorded in `doc/notes/relock-rail.md`. |
| Mismatch seeds | A seed draws its offsets in netlist order, so the reload and dcc benches' seeds are different parts, and the loop bench runs without mismatch. |
| The layout fault period_in_ns | Caught in the release run of 1d8152e (setup slack -1.395 ns at the slow corner), but it runs only with `--release`, because its rerun of the flow would take one `.ci/run` close to the CPU budget. |
| ff step (project row ff_step) | The core decks at ff run trap at 1.5 ps, not at the 2 ps of tt and ss, and the locked run there takes chgtol=1e-16, since plain trap at 1.5 ps stalled in the REF driver with the replica bias (`doc/notes/ff-step.md`). |
| Long vote sequences against the model | `make votes-long` ran at ss before the replica bias. Every sequence starts with MISS and has a MISS at least every second decision in the transistors and in the model, but the model reproduces the whole 40-decision sequence in two of the six cases (`doc/notes/votes-long.md`). |
| CPU budget (project's own, 180 CPU minutes a sign-off run) | The `.ci/run` of 4fceb5f summed 298 CPU minutes on a machine that ran about twice as slow as in earlier runs (see CPU of each bench). |

### CPU of each bench

Each command bench prints its CPU seconds (`cpu_s`, the simulators' and solvers' user and system time). The table gives the `.ci/run` of 4fceb5f on a clean clone with an empty HOME, on the 8-core machine with eight benches at once and nothing else running. A budget line is the simulated time of a bench's decks times their measured CPU rate, and each time limit is at least three times the longest wall time of its bench in this run.

| Bench | tt | ss | ff | tt w2 | ss w2 | ff w2 | Longest wall time | Time limit |
|---|---|---|---|---|---|---|---|---|
| loop (two runs) | 706 s | 662 s | 1019 s | 873 s | 810 s | 1089 s | 1116 s | 60 min |
| model | 471 s | 567 s | 582 s | 554 s | 690 s | 724 s | 777 s | 40 min |
| model at ff, 105 °C | | | 622 s | | | | 629 s | |
| dcc | 219 s | 213 s | 204 s | 274 s | 239 s | 280 s | 281 s | 20 min |
| dcc at ss with R and C -20% | | 245 s | | | | | | |
| reload | 447 s | 494 s | 1280 s | | 484 s | 552 s | 1353 s | 70 min |
| flow, logic, rtl, formal | 1703 s, 4.0 s, 1.5 s and 52.4 s, once | | | | | | 1119 s for the flow | 60, 10, 30 and 5 min |

The spec group's benches print 16061 CPU s, band_bit1_as_bit2 reruns the model bench's sweep at three corners in 509 s, and the logic faults take 4 s. Two parts print no cpu_s, and their wall times stand in for them, since each runs one ngspice at a time: the detector bench took 341 s over its three corners, and reload_com_cap 937 s for its clean and planted runs. That makes about 17850 s, 298 CPU minutes, which is over the 180 allowed. The whole `.ci/run` took 56.0 minutes of wall time.

The machine ran about twice as slow as in the sign-off run of 4586e59: the flow bench, whose logic and flow did not change, took 1703 CPU s against 856 s there, and the same ring deck on the earlier band bank took 15.3 s alone in the morning and 20 to 21 s when this run had ended. The run of 4586e59 came to 146.8 CPU minutes with 8808 s. The design added to that as well: the band bank's MOS capacitors add 16% to the instructions of a ring transient (callgrind of `benches/ring.sp` at ff, 105 °C and 0.735 V, 0.8 ns of transient against the band bank of a708213), and the model bench runs once more, at ff and 105 °C (about 360 CPU s at the earlier machine's speed). The budget is listed in `signoff/pending` until a run on an otherwise idle machine shows the sum under 180 minutes.
