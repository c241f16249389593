# MDLL clock multiplier

A multiplying DLL that clocks a DRAM PHY. It multiplies a 300 to 400 MHz reference (REF) by 8 to a 2.4 to 3.2 GHz differential clock, corrects its duty cycle and drives 30 fF on each CMOS output. A four-stage differential CML ring runs freely for seven periods, and on the eighth a glitch-free selector in the first stage launches the REF edge in place of the ring's own edge (reference reload), so jitter builds up over one reference period at most. A sense-amplifier bang-bang detector compares the ring's would-be eighth edge with REF, and logic clocked by REF trims the ring with a 5-bit band code and a 7-bit fine code until the two coincide. The design is pre-layout on the ASAP7 LVT FinFET models at 0.7 V ±5%, from -20 to 105 °C.

```
REF ─► ref_buffer ─► 2 replica stages ─► REFP/N ─► stage 1 mux ─► ring (4 × ring_stage, band_bank, fine_bank) ─┬─► dcc_trim ─► out_buffer ─► CKOUT_P/N
                                │                     ▲ SEL                                                  │ FB                             │
                                └─► cml2cmos ─► CK ─► bbpd ◄── cml2cmos ◄── FB                               │                   duty_det ◄───┘
                                                      ├─► EARLY, PASSED    sel_gen ◄── div8 ◄── cml2cmos ◄───┘ taps                  └─► HIGH
                                                      └─► MISS             ▲ FORCE
bias_dac ─► every CML tail
mdll_ctrl (SystemVerilog, clocked by REF): sequencer, band search, fine filter, lock, registers, duty loop
   ─► BAND, FINE, DCC, CHOP, FORCE, RING_EN, BIAS_EN, BIAS, LOCK, READY, CAL_FAIL, LOL
```

## Results

The figures below come from the `signoff run signoff/mdll.toml` that `.ci/run` made of commit 4fceb5f (on a clean clone, eight benches at once on eight cores), at tt, ss and ff, on the schematic netlists with the estimated wire loads (no layout exists on ASAP7). Every row of the specification is met but for one case of the relock row, described below. The tail bias is a replica bias that holds the static swing of every CML stage at a resistor ratio of VDD, so the ring works at every corner and crossing of the specification's ranges (`doc/notes/bias-replica.md`). The specification's relock row is not met from lock points within 8 codes of a rail, where a hop is part of the relock: it takes 55 cycles at ss against 50, and 56 with doubled wires (`doc/notes/relock-rail.md`). The project's row ring_swing_passives_low is not met either, since at ss with R and C at -20% the ring swings 19.8% below its tt swing against ±15%. Both are listed in `signoff/pending` with the other open items, so a whole run ends in SIGNOFF OPEN. Every planted fault is caught. The logic ends every sequence: a rail counts when the fine code sat on it in half of the last 8 decisions, a watchdog restarts band search and then raises CAL_FAIL, and a SymbiYosys proof shows that every state outside LOCK, CAL_FAIL, SLEEP and OVERRIDE ends within its bound (`doc/notes/sequences-watchdog.md`). The loop bench runs the specification's two-run fallback: the edge-time model with the logic settles from preset codes, fitted to the bench's own ring runs at the corner, and sixteen REF cycles on transistors, started in lock, hold the two fine codes that bracket the transistor detector's balance, found from its own votes, and show the count of ring edges, the spur (the worse of the two codes), the power and the response to a 20 ps REF step. Model figures are the edge-time model closed around the logic under cocotb, fitted at each corner to transistor runs. Jitter is an estimate. `doc/datasheet.md` has every row with the doubled wire loads and its margin, the spur before and after the change to the detector's balance, the reload conditions, the crossings, the block figures and the CPU of each bench.

| Figure | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Loop locked | yes (model LOCK at cycle 38, transistors bracket the detector's balance at band 7, fine 74 and 75) | yes (39, band 1, fine 67 and 68) | yes (38, band 19, fine 43 and 44) | lock at every corner | loop | model with the logic, and transistors |
| Reference spur, worse of the two codes at the detector's balance | -44.9 dBc | -39.3 dBc | -49.1 dBc | at most -35 dBc | loop | transistors |
| Power, locked at 3.2 GHz | 3.12 mW (ring 2.47, output buffer 0.43, bias 0.19) | | | at most 15 mW at tt | loop | transistors |
| Ring swing at band 16, fine 64, stage gain, bias phase margin | 235 mV, 5.8, 83° | 204 mV (-13%), 3.2, 88° | 248 mV (+6%), 9.5, 77° | swing within ±15% of tt, gain at least 2, at least 45° | model | transistors |
| Model against transistors, 20 ps REF step | 1.6% | 1.8% | 1.3% | at most 20% | loop | model against transistors |
| Band range | 1.53 to 4.86 GHz | 1.07 to 3.58 GHz | 2.28 to 7.06 GHz (2.37 to 7.49 at 105 °C) | covers 2.4 to 3.2 GHz | model | transistors |
| Smallest band overlap | 48.5% | 22.2% | 66.2% (63.8% at 105 °C) | at least 10% | model | transistors |
| Cold lock, worst REF at the band junctions (65 to 99 points) | 0.73 µs | 0.81 µs | 0.68 µs (0.79 µs at 105 °C, 300 to 400 MHz) | at most 2 µs | model | model |
| Junction REF points with no LOCK or CAL_FAIL in 3 µs | 0 | 0 | 0 | none | model | model |
| Relock from held codes ±8 steps, with and without a wrong first vote | 42 cycles | 43 cycles | 42 cycles | at most 50 | model | model |
| Relock from lock points within 8 codes of a rail (hop included) | 52 cycles | 55 cycles | 52 cycles | at most 50 at ss (not met) | model | model |
| Fine-loop bandwidth | 21.4 MHz | 21.8 MHz | 20.8 MHz | at most 40 MHz | model | model |
| Integrated jitter, 1 to 200 MHz | | 1.37 ps | | at most 5 ps at ss | model | estimate |
| Duty after trim, eight seeds, each output | 49.56 to 50.65% | 49.02 to 50.78% | 49.71 to 50.69% | 48 to 52% | dcc | transistors and logic |
| Static reload error, no mismatch | 0.78 ps | 1.16 ps | 1.40 ps | within 3 ps | reload | transistors |
| Select window margin, share of T/8, worse of the first and a locked reload | 175% | 138% | 170% | at least 100% | reload | transistors |
| Logic bench around the model | 49 cases, 0 failed, no unknown output after reset | | | no failure | logic | logic with the model |
| Proof that every sequence ends and LOCK rises only on a steady code | 0 of 16 assertions failed or undecided, k-induction depth 1 | | | none | formal | logic (SymbiYosys) |
| Logic through the stock OpenROAD flow on asap7 | no router violation, setup slack 111 ps (slow) and 180 ps (fast), hold slack 31 and 18 ps, 2.5 ns period, 5% derate | | | no violation, no negative slack | flow | routed logic |
| Reset testbench on the synthesised and routed netlists | 0 of 7 checks failed on each | | | no failure | flow | gate-level logic, zero delay |

Every row met with the wires as estimated also holds with every wire load doubled, with 8.1% of margin left on the highest band frequency at ss (3.46 GHz) and 0.15 dB on the spur at ss (-35.1 dBc at the worse bracketing code). The reload rows are met at the first reload after FORCE and at a locked reload, and at ss and ff also with doubled wires (select margin at least 117% of T/8). The static reload error over eight mismatch seeds reaches 7.34, 9.65 and 6.57 ps at tt, ss and ff, so the specification's 5 ps stretch row, which gates nothing, is still missed. At the crossings of the specification's ranges that the sign-off corners leave out every block works, with one exception: at ss, -20 °C and 0.665 V with the wires at their estimate the reload bench stops on a stall at a kit driver cell's mid node. At ff, 105 °C and 0.735 V, where the slowest code runs fastest, the bands reach 2.367 GHz and the model locks from 300 to 400 MHz, since each band bit holds a MOS capacitor beside its capacitor (`doc/notes/band_bank-fast-hot.md`). At ss with R and C at -20%, where the old bias let the ring's swing collapse, the stage gain is 2.27 and the duty after trim 49.0 to 50.3%. The REF swing parts from the ring's by 7 to 11% at four crossings, and the ring's swing lies 19.8% below its tt value at ss with R and C at -20% and 15.2% below it at ff, 105 °C and 0.735 V (`doc/crossings.md`). These are listed in `signoff/pending`. The sum of cpu_s over the sign-off run, with wall times standing in for the two parts that print none, was 298 CPU minutes against 180, on a machine that ran about twice as slow as in earlier runs (146.8 minutes in the run of 4586e59), so the budget is listed in `signoff/pending` (`doc/datasheet.md`). A release run adds about 15 minutes for the layout fault. The core decks at ff run at 1.5 ps, since 2 ps stalls there (`signoff/pending`, `doc/notes/ff-step.md`). The power of each block at tt is in `doc/datasheet.md`. The lock transients are in `doc/plots/lock_transient_tt.png` (and `_ss`, `_ff`), the tuning curves in `doc/plots/tuning_curves.png` and the phase noise by source in `doc/plots/phase_noise.png`, drawn from the run folders of that run, and the routed logic in `doc/plots/mdll_ctrl_layout.png`.

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT/asap7`, Icarus Verilog with ngspice's `ivlng` co-simulation library, Yosys, OpenROAD with the stock OpenROAD flow and its asap7 platform under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt` (numpy, matplotlib, pytest and cocotb, which `make deps` installs), and `signoff`, the sign-off command installed with the kit. `signoff` judges every figure against the locked limits in `signoff/mdll.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, bench and fault that is not met or not built yet.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest (measurement code, model and logic testbenches), then `signoff run` on each configuration in `signoff/` |
| `make loop CORNER=tt` | the loop bench at one corner, with the doubled-wire run beside it: the model settling with the logic, and sixteen REF cycles on transistors started in lock at the detector's balance (five to ten CPU minutes a run) |
| `make loop-whole CORNER=tt` | the whole closed loop on transistors with the logic in d_cosim (about an hour of CPU, outside CI) |
| `make logic` | the logic closed around the edge-time model under cocotb and Icarus |
| `make formal` | the SymbiYosys proof that every sequence of the logic ends within its bound and that LOCK rises only on a steady fine code, with the detector flags and the register port free |
| `make model-cases` | the model parameter files of the logic bench (`tests/cases/model_tt.json`, `model_tt_w2.json`) and the reload carry that the model and loop benches read (`model_ss.json`, `model_ff.json` and the `_w2` files), fitted by the model bench at tt, ss and ff with both wire loads from the current netlists, whose hashes each file keeps (about 35 CPU minutes) |
| `make flow` | the logic through the stock OpenROAD flow on asap7, timed at the slow and fast corners with a 5% derate (about 17 CPU minutes) |
| `make flow-layout` | the picture of the routed logic from the last `make flow` |
| `make plots CORNER=tt` | the lock transient from the last `make loop` (or `make loop-whole`), and the phase noise by source from the last model bench at ss |
| `make tuning` | the tuning curves of every band from the model bench folders of the last `signoff run` (or `RUN=FOLDER`) |
| `make votes-long` | forty detector decisions at fixed codes, REF 300 and 400 MHz, bands 8, 16 and 20, at ss (outside CI) |
| `make votes-compare VOTES=... VOTES_PARAMS=...` | those sequences against the edge-time model at the same codes, with the ss parameters of a model bench run |
| `make dcc-sweep`, `make dcc-r2` | duty against every DCC code, and the duty loop with a 3-sigma comparator offset (outside CI) |
| `make crossings JOBS=2` | each block's shortest bench and the reload bench at the five crossings of the specification's ranges, with the wire loads at their estimate and doubled, the model and dcc benches standing in where signoff can't set a deck bench, and the model bench's band sweep and cold lock at ff, 105 °C and 0.735 V, judged into `doc/crossings.md` (outside CI, about two hours of CPU) |
| `make bias-start CORNER=ss` | the core on transistors from the bias enable through 8 REF cycles of FORCE to the third reload: TAIL's settling, its level at the release and the first three reload errors (outside CI, `SETTLE_CYCLES`, `BAND` and `FINE` optional) |
| `make rail-check` | cold lock with the logic at every REF that puts a band's balance between fine codes 118 and 127 in quarter codes, from the model bench folders of the last `signoff run` (or `RUN=FOLDER`), outside CI (the model bench itself runs the rails and search points of every band junction) |
| `make margins VALUES=... RUN_NAME=...` | the margin table of the datasheet from the `spec/values.csv` of a whole `signoff run` |

Block benches are run one corner at a time while designing, for example `signoff sim signoff/mdll.toml ring --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit for each leaf block, with the netlist rules in its README |
| `benches/` | block benches, the ring and core include levels, and the plain decks of the command benches |
| `rtl/` | the controller, its register block and duty loop, and the d_cosim wrapper |
| `flow/` | the configuration, constraints and scripts that take the logic through the stock OpenROAD flow and time it |
| `mdll/` | the command benches (loop, model, reload, dcc, logic, rtl, flow), their measurements, the edge-time model, the noise budget and the plot generator |
| `tests/` | pytest tests, Icarus testbenches (`tests/rtl`), test inputs (`tests/cases`) |
| `signoff/` | the sign-off configuration, the locked limits, the planted faults and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
