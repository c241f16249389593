# Model bench CPU time

The model bench spends its CPU time in three kinds of transistor runs: 40 ring runs (32 bands and 8 fine DNL runs), 8 to 12 detector runs and one core run. Each costs its number of Newton iterations, about four per time point, and nearly all of an iteration is BSIM-CMG evaluation. The time points are set by the maximum step (5 ps for the ring, 2 ps for the detector and the core), because every deck stalls at longer steps. We measured each change by hand on one deck at tt first, comparing iteration counts because CPU seconds vary by about 20% with the load on the shared machine, and then on the whole bench.

## Ring runs

The hand runs below are one DNL-type ring run (band 8, fine 0 switched to 64 at 0.52 ns, 1.9 ns) on the tt header and cells of the sign-off run of commit 116cde2, with trap at 5 ps unless the table says otherwise.

| Change | Result | Time points | Iterations (of them in the operating point) | Periods at fine 0 and 64 |
|---|---|---|---|---|
| none | ran | 394 | 2100 (551) | 303.827 and 319.896 ps |
| `.option noopiter` | ran | 394 | 1881 (332) | the same to 0.001 ps |
| reltol=3e-3 | ran | 394 | 1967 (470) | the same to 0.001 ps |
| noopiter, maximum step 10 ps | stalled at 0.21 ns | | | |
| noopiter, maximum step 20 ps | stalled at 0.05 ns | | | |
| noopiter, a second band in the same process (`alter` of the band lines, `run` again) | ran | 394 | 2172 (462) for the second run | |

The plain Newton attempt at the operating point always fails on the floating fine_bank switch nodes, so `noopiter` goes straight to gmin stepping and saves 10% of the iterations with the same waveform. The whole sweep at tt gave the same figures with it, but at ss band 17 gmin stepping, true gmin stepping and source stepping all failed from the zero start ("Transient op failed"), where the sign-off run had converged after the plain Newton attempt. The ring deck therefore keeps the plain Newton attempt. A looser reltol saved only 3%, so we kept the default. Parsing the kit and the netlists takes 0.03 s of a 9 s run, and a second run in the same process solves its operating point again from the start, so one ngspice process for the whole sweep saves nothing measurable. One run per band is kept.

Every stall we looked at, at tt and ff alike, was "Timestep too small" with the trouble at `xbias.enb`, the output of the bias_dac's EN inverter. A 10 ps step also stalled on bands 20 and 31 at tt, where it would have halved the points of the slow bands. At ff band 0 the 5 ps run stalls there at 26 ps. The same run still stalled at the same node with rshunt=1e10, gmin=1e-10, vntol=1e-5, abstol from 1e-12 to 1e-8, itl4=60, chgtol=1e-12, xmu=0.3, second-order gear, a train of breakpoints every 2 ps over the first 100 ps, or twice the wire load on ENB (in a scratch copy of the cells). At 4 ps it stalled at 0.35 ns. The bias_dac alone with a 5 GHz ripple coupled into TAIL ran through at 5 ps, so the cause is not found.

## Why ff costs twice tt

In the 116cde2 sign-off run every ring run at ff (wires as drawn) stalled at 5 ps and was run again at 2 ps. Each stall cost about 6 CPU s, 1414 iterations of them at the last time point alone, and the 2 ps run then took 2.5 times the points. At ff with doubled wires, at tt and at ss only band 0 stalled, or none. The bench now gives up the 5 ps step for the rest of the sweep, the DNL runs included, once it has stalled in two runs in a row. At ff this keeps the 2 ps figures and drops 31 of the 33 stalled runs (32 bands and the DNL set), while at tt band 0 still stalls alone and the other bands keep 5 ps. The ring sweep at ff went from 801 to 581 CPU s.

## Detector runs

With `noopiter` the detector deck's operating point failed at -16 ps skew (tt, "Transient op failed"), so that deck keeps the plain Newton attempt. The bisection now starts within 4 ps of zero source skew with 6 steps and widens to 16 ps with 8 steps only when EARLY does not flip there. Both end at 0.125 ps, and the search takes 8 runs in place of 10. In the sign-off run the flip lay within 1.2 ps of zero source skew at every corner.

## Core run

A core run of 27 ns at 2 ps costs about 11 CPU s per simulated ns at tt. In the sign-off run the first launch came at 13 ns, not at the intended 10.5 ns, because (10.5 - 0.5) / 2.5 came out just above 4 before the ceiling. The schedule now rounds before the ceiling.

The bias_dac needs 6 ns at tt and 9 ns at ss to settle from the supply ramp (TAIL within 3 mV of its end value in the sign-off run), slewing its 100 fF compensation capacitor from PBIAS. An operating point of the whole core failed with dynamic and true gmin stepping, with and without rshunt=1e10 (trouble at the REF driver, `xrefa`). The core now starts with the supplies up and the bias_dac's nodes set by `.ic` to the operating point that a 10 ps ring run finds at the same corner. The first try set PBIAS and TAIL alone, and TAIL still fell to 0.14 V. With `uic` the supply node counts as 0 V in the initial charge of the compensation capacitor, so PBIAS started at 1.0 V and the DAC was off. With `.ic` on the supply nodes as well, TAIL stays within 6 mV of its end value from 40 ps on and within 1 mV from 1.5 ns on.

The ring period then still creeps up after the start, as in the ring runs, and the eighth FB edge at the first decision moves with it. Hand runs at tt with the sign-off codes (band 8 fine 29, then 4/62 and 13/53):

| First launch | window_open_ps | window_close_ps | FB minus REF at the mux | reload_error_ps | Lock-code period |
|---|---|---|---|---|---|
| 3.0 ns | 61.13 | 119.93 | -27.75 ps | 0.319 | 308.30 ps |
| 5.5 ns | 61.09 | 118.28 | -26.17 ps | 0.337 | 308.45 ps |
| 13 ns (sign-off run, supply ramp) | 61.11 | 116.69 | -24.62 ps | 0.316 | 308.57 ps |

The static reload error and the window opening stay put, because they are differences within one decision. The closing follows the eighth edge, eight periods after the launch. The first launch is now at 5.5 ns and the run is 19.5 ns long in place of 27 ns. On the whole bench the closing then came out 0.1 to 2.1 ps later than in the sign-off run (1.6 ps at tt, 2.1 ps at ss, 0.1 ps at ff), about one 2 ps step, while the model figures did not move. The second and third launches agreed with the sign-off run to 0.05 ps at the mux in the hand runs.

## Second round

The figures in this section come from `signoff sim signoff/mdll.toml model` at one corner at a time, with up to ten runs sharing the 8-core machine, so CPU seconds carry about 15% of load.

- **KLU** in place of Sparse, the default of this ngspice build, with Sparse kept for an operating point that fails (`mdll/bench.py`). Same waveform to 10 nV on a ring run, and 10 to 15% less CPU under load.
- **Ring runs at ff at 5 ps.** They had stalled at 5 ps on the converters' unloaded CMOS nodes (`ring-tap-loads.md`). The ring sweep at ff went from 494 to 235 CPU s.
- **Operating points from a nodeset.** A short run at band 0 gives the operating point, and every ring run starts its own from it. The operating point then takes about 0.5 CPU s in place of 1.5 and needs no gmin stepping.
- **Band sweep at 10 ps**, with the fine runs at the band that holds 3.2 GHz kept at 5 ps. The lock code of the core run now comes from those fine runs (`fine_for`), so the 10 ps sweep only sets the band. At ff the sweep still stalls at 10 ps and runs at 5 ps. The ring part of the bench took 217 CPU s at tt and 246 at ss, against 282 and 375 with the whole sweep at 5 ps in the same conditions.
- **Trap for the core run at tt and ss**, as in the loop bench's locked run (`loop-trap.md`), with backward Euler at 2 ps and then 1 ps kept as fallbacks, and backward Euler at 1 ps straight away at ff. The CPU hardly changed, but the core's ring now runs at the frequency that the sweep found. With backward Euler the window closing had come out 119.8 ps after the eighth edge at tt, against 91.6 ps in the loop bench's locked run. With trap it is 89.9 ps.
- **First launch at 3.0 ns**, from the table above.

The 10 ps sweep against the 5 ps sweep, same code otherwise:

| Figure | tt, 5 ps | tt, 10 ps | ss, 5 ps | ss, 10 ps | ss w2, 5 ps | ss w2, 10 ps |
|---|---|---|---|---|---|---|
| ring_fmax_ghz | 5.21496 | 5.17284 | 3.70594 | 3.69240 | 3.57338 | 3.56095 |
| ring_fmin_ghz | 1.44402 | 1.44311 | 0.965601 | 0.965369 | 0.960666 | 0.960425 |
| band_overlap_pct | 34.505 | 34.565 | 17.456 | 17.426 | 14.010 | 13.984 |

The longer step lengthens the short periods most: band 0 at tt (192 ps) comes out 0.8% slow, the slowest band 0.06%. Band overlap moved by 0.06 points at most. The model's figures moved by less than their resolution (cold lock 0.599 to 0.594 µs at tt, relock 40 cycles at both, loop bandwidth 21.51 to 21.47 MHz), though the core run changed to trap between the two runs as well.

## Third round: a band code that speeds the ring

The planted fault band_bit1_as_bit2 reran the whole bench at tt, ss and ff, 1261 CPU s in the sign-off run of efab6ea on eight cores and 1486 on two, though a band code whose bit 1 steps by three LSB makes everything after the sweep meaningless: band 4 runs faster than band 3, so the logic's band search (a bisection on the band code) and the lock code the core run is given have no meaning. The bench now checks after the band figures that every band is slower than the one below it at fine 0 and at fine 127 (`faster_bands`), and stops there when one is not. The band figures printed so far are judged as usual, and every later row fails as not measured. In the sign-off run of efab6ea the smallest carry step was 0.96 band LSB (tt) and the fault's -0.94, so the check has a wide margin on either side.

`signoff sim signoff/mdll.toml model --corner ss` of the patched copy stopped after the sweep at 153 CPU s (nominal wires) and 160 s (doubled), with band_overlap_pct at -90.8% and -91.8%, judged as missed, and cold_lock, relock, jitter and loop_bandwidth not measured. In the fault run of efab6ea on two cores the whole bench had taken 481 s at ss. A first version that exited with an error at the check gave no figure at all, since signoff reads none from a command that fails; the bench now ends normally there, so that the band figures it did measure are judged.

Core runs at ff at other steps are in `loop-trap.md`: trap at 1.5 ps ran through here at both wire loads, but stalled in one of two locked runs of the loop bench, so the core run at ff keeps backward Euler at 1 ps. A first launch at 0.5 ns (REF's first edge) failed at tt: SEL did not fall within a ring period of the eighth edge, because the ring had not reached its swing; the launch stays at 3.0 ns.

In the sign-off runs of d87002a the fault's three reruns took 470 CPU s pinned to two cores (153, 143 and 175 s at tt, ss and ff) and 486 s with eight benches at once on eight cores, with band_overlap_pct missed at each corner as before, and the whole run's CPU came to 176.8 and 179.3 minutes.
