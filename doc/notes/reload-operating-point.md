# Reload bench: operating point of the core and silent early ends

The first core deck of the reload bench drove REF, FORCE and the static control lines from kit cells (INVx2, INVx4, BUFx2, TIEHI, TIELO), as the loop deck does. Its operating point failed at tt ("Transient op failed, timestep too small") after gmin and source stepping, with every node of the first kit inverter at nan. The same core with ideal sources on those nets found its operating point by gmin stepping, and with any one kit cell added it failed again. The loop deck never meets this because it starts from zero with `uic` and waits about 8 ns for the bias, which the reload bench can't afford.

The reload decks now drive REF and FORCE from a pair of plain LVT inverters of INVx2 and INVx4 strength (2 and 4 fins), which is still a real source impedance with real edges, and hold the static lines with sources as the ring bench does. With KLU the core and ring decks found their operating point without gmin stepping, but one mismatch seed of the ring deck at ss then failed it ("Transient op failed"), while the default solver had passed the same seed before. The bench therefore writes the solver into each deck's include (KLU for the core and ring decks, the default for the detector offset deck, where KLU ran slower) and tries the other one once when the operating point fails.

Two step settings were tried to save CPU in the core deck, and both ended the transient early. With a 4 ps maximum step, ngspice stopped at 0.49 ns of a 3.06 ns run and printed no error line at all, only the node table. With 3 ps it stopped at the same time with "Timestep too small" at the REF driver. The decks therefore keep a 2 ps maximum step, and the bench checks that every waveform reaches its stop time, besides the log's error lines and end mark.

At ff the toggled ring run then stopped with "Timestep too small" at the inner node of the REF driver, 0.47 ns into the run, on the falling REF edge. Source edges of 30 ps instead of 20 ps (or `.option xmu=0.3`) let it run through. The decks use 30 ps source edges, which leave the driver's own output edge as it was.

The 2.4 GHz core run at ff still stalled there, 0.40 ns into the run. A capacitance of 0.5 fF on the driver's inner node and on its output, about what a kit cell carries on its own, cured it (a 0.7 ns cut of the same deck stopped at 0.40 ns without it and ran through with it), so every driver in the reload decks now has it.

With the regenerating ring stage, the operating point of the ring deck failed at tt as well (band 8, fine 0), with both solvers. A `.nodeset` of every ring node to the state that REF low and selected gives (P outputs at VDD less 0.25 V, N outputs at VDD) brought it back, so the ring and core decks carry one. At ff the ring deck still finds no operating point with it, nor with more gmin and source steps, a larger gmin or a pseudo-transient start of 6 ns: Newton diverges on every node in its first iterations. The bench therefore gives no figure at ff on these circuits. A start from zero with `uic` would avoid the operating point, but the bias then needs some nanoseconds to settle (TAIL stayed near 0.17 V for 1.5 ns at tt), which is more than the whole run.

On the final core the ring deck at ff finds its operating point again, and the toggle run gives 0.21 ps, but the 3.2 GHz core run stops with "Timestep too small" at the REF driver's inner node 0.39 ns into the run, with KLU, and again with the Sparse solver in a run of the bench changed to retry with it on that error (`signoff sim signoff/mdll.toml reload --corner ff`, 145 CPU s to the failure; the retry was not kept because it did not help). The cause was the detector's first decision, not the driver, and a 1 ps step at ff cured it (`reload-timestep.md`).

The first run of each deck at a corner now writes its operating point (`op` ahead of the transient), and every later run of that deck gets each circuit node of it as a `.nodeset`. Newton then converges in about 0.1 s without gmin stepping, against 4.3 s for the ring deck at tt (band 8, fine 32, run by hand), and the seeds that failed the operating point with KLU at tt and ss (seed 11 in the sign-off run of commit 116cde2) pass with it. The figures at tt and ss came out as before to the last printed digit but one (`reload-bench.md`).
