# A stalled transient ran again from zero

The locked deck (`benches/loop_locked.sp`) and the reload deck (`benches/reload.sp`) pause their transient with `stop when` and go on with `resume`. When the transient aborted with "Timestep too small", the next `resume` started it again from time zero with the codes already changed, so one stalled attempt at tt ran six more times before the bench's fallback began. In the sign-off run in `.ci/run` of 192043d the tt locked run took 1081 CPU s, of which about 770 s were these reruns.

Each deck now reads the last time point after every `run` and `resume`. If the transient ended before the point it was meant to reach, the deck prints a line starting with "stall:" and quits, and the bench goes on to its next integration setting. `test_a_stall_ends_the_locked_deck_after_one_transient` runs the locked deck with a stand-in core (`tests/cases/stall_core.inc`) that stalls at 11.5 ns: the log holds one transient and stops before the second window slot. The same stand-in run on the deck of 192043d started the transient seven times.

## The tt stall

The tt locked run stalled with trap at 2 ps at 18.159 ns, on the detector's decisions after the step to the second window's code. As at ff, the node that ngspice names (xrefa.n_m0_d) is the first unknown of the matrix and not the cause (`ff-step.md`). The default chgtol of 1e-14 C is larger than the whole charge of a sampler drain (about 0.5 fF at 0.7 V), so the step control never sees those nodes. With `.option chgtol=1e-16` the same deck ran through at 2 ps in 384 CPU s (one ngspice by hand, three other runs on the machine) with the same votes in all seven window slots. The tt locked run now starts with trap at 2 ps and chgtol=1e-16, and keeps trap at 1.8 ps and backward Euler at 1 ps as its fallbacks. The ring runs that set its codes keep the default chgtol. Runs at chgtol=1e-15 and 1e-17 stalled at the same instant or ran too slowly to finish, so they were stopped.

## Singular-matrix warnings

In the sign-off run of 319a81b no locked deck and no model core deck printed a singular-matrix warning. The reload decks still print 12 each, all during the dynamic gmin stepping of their operating point and none in a transient. The nodes named are the inner drains (`#di`) of MOS devices used as capacitors, whose drain and source are tied together: NDLP and NDLN in cml2cmos (the gate loads on OUTB) and NC5 and NC6 in the fine bank. The stepping ends and the operating point converges, so these devices were left as they are.

## The end check

The first `.ci/run` with the stall check (commit 9b4a4d5) failed every loop bench run. The deck compared the last time point with the stop time exactly, and the last point lands within rounding of the stop (4.362E-08 against 4.362E-08 s), so every completed run was taken for a stall. The end check now allows 1 ps, as the reload deck's already did, and `test_the_locked_deck_runs_to_its_end_without_a_stall` runs the stand-in core with its stall moved past the stop. That test fails on the exact comparison.

## Runs

In the sign-off run in `.ci/run` of 319a81b every locked run ran through with its first integration (locked_fallback 0 at all six corners and wire scales). The tt locked run took 339 CPU s with trap at 2 ps and chgtol=1e-16, and the whole tt loop bench 367 CPU s, against 1052 s in the run of 6c106a9. At ff the locked runs still use trap at 1.5 ps (`ff-step.md`).
