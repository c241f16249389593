# Noise budget: random jitter estimate

The random jitter row of the specification is a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we build the figure from simulated sensitivities and device noise, in `mdll/noise_budget.py`. The model bench calls `estimate(header, netlist, folder, params)` at every corner and prints `jitter_ps` with its parts. The row reads `model.jitter_ps` at ss.

## How the estimate is made

We estimate at the code that puts the ring at 2.4 GHz (REF at 300 MHz), taken from the corner's ring tables. That is the longest reload interval, so the ring has the most time to accumulate phase.

**Impulse sensitivity.** `benches/noise_isf.sp` runs the free-running ring as in the core (SEL low, bias_dac at code 8, converters, dcc_trim and out_buffer as loads). After 1.2 ns of start-up and three quiet periods, 20 current triangles of 0.1 fC (about 2% of the node's charge swing) go into O3P, which carries no tap. They are one period and a twentieth apart, so they step through the cycle, and they alternate in sign. When the ring runs far enough from 2.4 GHz that the kicks leave a gap in the cycle, the run is repeated with the spacing taken from the period it measured. Every differential crossing of the four stages (eight edge classes) is then fitted as a class offset, a common period with a cubic drift, and the sum of the time shifts of the kicks before it. Edges within half a period after a kick are left out while the kick settles. A shift that every kick leaves whatever its sign is not linear in the charge, so it is fitted apart and dropped, and the rest is fitted as a Fourier series of five harmonics in the kick's phase. This gives the phase shift per unit charge g (rad/C). Multiplied by the node's charge swing (its capacitance from a small-signal run times its swing), it gives the usual normalised Γ. The transient uses trap with steps of at most 5 ps, because backward Euler damps the ring.

**Noise sources.** `benches/noise_stage.sp` freezes stage 3 with its band and fine banks at 12 points of a quiet cycle of the same transient. Its inputs, outputs and TAIL are held by ideal sources at the cycle's values, and the deck reads the short-circuit noise current of each output and of their difference. The white level is read at the carrier and the flicker part as the excess at 1 MHz, scaled as 1/f. `benches/noise_tail.sp` gives the TAIL voltage noise of the bias_dac loaded by the ring's tails, and a 1 µA step into TAIL at the end of the kick transient gives the ring's frequency sensitivity to it. Both noise decks use the sparse solver, because KLU gives wrong noise.

**Ring phase noise.** For white noise the phase diffuses at D = ½⟨g(x)² S_P + g(x+π)² S_N + 2 g(x) g(x+π) C_PN⟩ per stage, where S_P and S_N are the output noise densities at phase x, C_PN their cross density and g(x+π) the sensitivity of the N output. The free-running phase noise is then S_φ = 2D/ω² (single-sided, four stages). Flicker goes through the mean of the sensitivity weighted by each output's flicker amplitude over the cycle. We take stage 3 for every stage. It is the untapped stage, so its node has the least capacitance and the largest sensitivity per unit charge, and the four-stage sum errs high.

**Reload.** The REF edge clears the ring's accumulated phase every eight periods. Averaging the autocorrelation of a phase that restarts every T_REF gives the free-running spectrum times 2(1 − sin(ωT_REF)/(ωT_REF)), which is flat at low offsets and tends to twice the free-running level above f_REF, where the reset steps add their own part. The shape 1 − sin(ωT_REF)/(ωT_REF) is derived in *Multiplied Delay Locked Loop Based Fractional-N Frequency Synthesizer*, Section 2.1.1 and Appendix Section 6.1. We keep the factor 2 against the free-running ring, and `tests/test_noise_budget.py` checks the whole expression against the spectrum of a random walk that is reset at a fixed interval.

**Detector.** `benches/noise_detector.sp` drives the D converter with a CML clock at the ring's levels, period and edge time, with the detector as its load, and reads the slope of D at VDD/2. A small-signal run gives the capacitance of the detector's input nodes D and CK. Their kT/C noise over the slope of D (the same slope is taken for CK, whose converter is matched) is the detector's timing noise per decision. It is white at the REF rate and reaches the output through the fine loop, a first-order low pass at the model's loop bandwidth, or at the 40 MHz limit when the model gives none. We take the whole clock to follow the loop, which overstates it. The tracking dither is deterministic and belongs to the spur, so it is not counted here.

The spectrum of the ring after the reload plus the detector's part is integrated from 1 to 200 MHz into the rms jitter.

## Results

The figures below come from one run on the schematic netlists at ss (0.665 V, 105 °C, R and C +20%), made by running `python3 -m mdll.noise_budget --codes 6 72` through a temporary command bench under `signoff sim` at ss. Band 6 and fine 72 put the ring at 2.401 GHz there. The ring stage is the one with the cross-coupled pair and the 700 ohm loads. These are model estimates built from transistor-level sensitivities and noise, not a simulation of jitter. The phase noise by source is in `doc/plots/phase_noise.png`, drawn by `python3 -m mdll.noise_budget --plot doc/plots/phase_noise.png` from that run's `noise_budget.json`.

| Figure | Value | Limit |
|---|---|---|
| Integrated random jitter, 1 to 200 MHz (`jitter_ps`) | 1.21 ps rms | at most 5 ps |
| of which the ring after the reload (`jitter_ring_ps`) | 1.21 ps rms | |
| of which the detector (`jitter_detector_ps`) | 0.08 ps rms | |
| Free-running ring phase noise at 1 MHz | -80.9 dBc/Hz | |
| Ring jitter accumulated over eight periods (white part) | 2.0 ps rms | |
| Normalised ISF of O3P, rms and mean | 0.40, -0.012 | |
| Detector timing noise per decision | 0.14 ps rms | |
| CPU time of all runs | 55 s | |
| Integrated random jitter with wire loads doubled (same codes, ring at 2.354 GHz, two kick runs, 98 s) | 1.24 ps rms | stretch, at most 5 ps |

The ring's white noise sets the figure. The TAIL noise of the bias_dac is about 9 dB below it at 1 MHz and the ring's own flicker 24 dB below, and the detector adds almost nothing. The node's swing is 182 mV at ss.

## Checks of the method

On this ring, kicks two periods and a twentieth apart gave an rms sensitivity 3% above the one-period spacing, so the bench keeps one period to stay near a CPU minute. An earlier ring stage without the cross-coupled pair settled more slowly, and there the one-period spacing read 9% low. A spacing near a whole number of periods and a half must be avoided, because it puts consecutive kicks half a cycle apart, where they move the edges alike and the fit can no longer tell them from the drift. Steps of 2 and 4 ps gave the same sensitivity within 0.1%, and 4 and 5 ps within 1%.

## What is not counted

The noise of the reference path (ref_buffer and ref_stage) on the reload edge, the supply, dcc_trim and out_buffer, and the converters' own noise apart from kT/C at the detector's inputs are not counted. Neither is mismatch. Stage 3 stands for all four stages. ngspice has no periodic noise analysis, so none of this is checked against a direct simulation. The estimate was run at ss only, where the row is stated.
