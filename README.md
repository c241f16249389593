# MDLL clock multiplier

A multiplying DLL that clocks a DRAM PHY. It multiplies a 300 to 400 MHz reference (REF) by 8 to a 2.4 to 3.2 GHz differential clock, corrects its duty cycle and drives 30 fF on each CMOS output. A four-stage differential CML ring runs freely for seven periods, and on the eighth a glitch-free selector in the first stage launches the REF edge in place of the ring's own edge (reference reload), so jitter builds up over one reference period at most. A sense-amplifier bang-bang detector compares the ring's would-be eighth edge with REF, and logic clocked by REF trims the ring with a 5-bit band code and a 7-bit fine code until the two coincide. The design is pre-layout on the ASAP7 LVT FinFET models at 0.7 V ±5%, from -20 to 105 °C.

```
REF ─► ref_buffer ─► ref_stage ─► REFP/N ─► stage 1 mux ─► ring (4 × ring_stage, band_bank, fine_bank) ─┬─► dcc_trim ─► out_buffer ─► CKOUT_P/N
                                     │                       ▲ SEL                                       │ FB                             │
                                     └─► cml2cmos ─► CK ─► bbpd ◄── cml2cmos ◄── FB                      │                   duty_det ◄───┘
                                                            ├─► EARLY     sel_gen ◄── div8 ◄── cml2cmos ◄┘ taps
                                                            └─► MISS        ▲ FORCE
bias_dac ─► every CML tail
mdll_ctrl (SystemVerilog, clocked by REF) ─► BAND, FINE, FORCE, LOCK
```

## Results

All figures are from ngspice on the schematic netlists (ASAP7 has no layout here), with the wire loads of the netlist rules, unless the table says logic. Loop figures are from `python3 -m mdll.loop_bench` run by `signoff sim signoff/mdll.toml loop --corner C`, block figures from the block benches at tt run by `signoff sim signoff/mdll.toml BENCH --corner tt`. The loop's noise figures are not simulated: ngspice's devices are silent in transient, and the jitter estimate is not built yet.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
LOOP_ROWS| Ring range, band 0 fine 0 to band 31 fine 127 | 5.27 to 1.50 GHz | covers 2.4 to 3.2 | ring bench at tt, every band by hand | transistors |
| Codes for 3.2 GHz (tt, ss, ff) | band 8, 1, 20 | | loop bench ring runs | transistors |
| Ring swing and current | 160 mV, 1.09 mA (5 stages) | | ring bench at tt | transistors |
| Detector offset (D against CK where EARLY flips) | +0.10 ps (tt), -0.64 ps (ss), +0.53 ps (ff) | | detector bench | transistors |
| cml2cmos delay and duty at 3.2 GHz | 26.4 ps, 50.6% | 47 to 53% | cml bench at tt | transistors |
| Select window at 3.2 GHz | rises 61 ps before and falls 94 ps after the eighth edge | ±78 ps nominal | divider bench at tt | transistors |
| Duty trim range and step | 42.0 to 57.6%, about 0.5% a code | | duty bench at tt, codes 0 to 31 | transistors |
| Logic testbenches | 16 passed, 0 failed | no failure | rtl bench (Icarus) | logic |

Only the loop rows come from a run of the whole loop. Rows of the specification that need the model, the band search, the duty loop or the flow are not measured yet and stand in `signoff/pending`.

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT/asap7`, Icarus Verilog with ngspice's `ivlng` co-simulation library, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed with the kit. `signoff` judges every figure against the locked limits in `signoff/mdll.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, bench and fault that is not met or not built yet.

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner on transistors, printing its figures (about 20 minutes) |
| `make test` | pytest (measurement code and the logic testbenches), then `signoff run` on each configuration in `signoff/` |
| `make plots` | the lock transient plot from the last `make loop` |

Block benches are run one corner at a time while designing, for example `signoff sim signoff/mdll.toml ring --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit for each leaf block, with the netlist rules in its README |
| `benches/` | block benches, the ring and core include levels, behavioural stand-ins used for the first loop closure |
| `rtl/` | loop logic and its d_cosim wrapper |
| `mdll/` | the loop bench, its measurements and the plot generator |
| `tests/` | pytest tests, Icarus testbenches (`tests/rtl`), test inputs (`tests/cases`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
