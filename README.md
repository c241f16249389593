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

Every figure below comes from one `signoff run signoff/mdll.toml`, whose loop bench (`python3 -m mdll.loop_bench`) runs the whole loop on transistors at each corner: ngspice on the schematic netlists (ASAP7 has no layout here) with the wire loads of the netlist rules, and the logic in Icarus through d_cosim. Noise is not simulated, because ngspice's devices are silent in transient, and no jitter figure is given yet.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock held for 16 REF cycles (tt / ss / ff) | 1 / 0 / not finished | at least 1 | loop bench, `signoff run` | transistors |
| LOCK rises at REF cycle after release (tt / ss / ff) | 27 / never / not finished |  | loop bench, `signoff run` | transistors |
| Cycles until the reload error stays within 5 ps of its locked value | 5 / 41 / not finished |  | loop bench, `signoff run` | transistors |
| Static reload error in lock, ring edge minus REF edge (tt / ss / ff) | -5.5 ps / -15.4 ps / not finished |  | loop bench, `signoff run` | transistors |
| Reference spur at 400 MHz offset (tt / ss / ff) | -33.0 dBc / -20.2 dBc / not finished | at most -35 dBc | loop bench, `signoff run` | transistors |
| Power, locked at 3.2 GHz, CKOUT into 30 fF each (tt) | 1.46 mW | at most 15 mW | loop bench, `signoff run` | transistors |
| Lock and spur with wire loads doubled (tt / ss / ff) | 1 / 0 / not finished; -32.1 dBc / -18.0 dBc / not finished | stretch | loop bench, `signoff run` | transistors |
| Loop bench CPU per corner (tt / ss / ff) | 2854 s / 1899 s / not finished |  | loop bench, `signoff run` | transistors |

The ff runs of this `signoff run` had not finished when the table was written, so their cells say so. At ss the loop starts about 20 codes from its lock code, slews at a quarter step after an early vote reversal, and does not lock within 52 cycles. The lock transient at tt is in `doc/plots/lock_transient.png` (made by `make plots RECORD=...` from the run's `cycles.csv`).


The block benches' figures (ring range, detector offset, converters, select window, duty trim, logic testbenches) are in `doc/datasheet.md`. Only the loop rows come from a run of the whole loop. Rows of the specification that need the model, the band search, the duty loop or the flow are not measured yet and stand in `signoff/pending`.

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT/asap7`, Icarus Verilog with ngspice's `ivlng` co-simulation library, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed with the kit. `signoff` judges every figure against the locked limits in `signoff/mdll.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, bench and fault that is not met or not built yet.

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner on transistors, with the doubled-wire run beside it, printing its figures (about 45 minutes on two cores) |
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
