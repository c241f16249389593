# Power by block: supply probes in the core

The loop bench reads the power of each block of the core in its locked window from zero-volt sources between VDD and each block's supply pin. Two things went wrong on the way.

With a probe on every block, no device was left on the core's own VDD node, and ngspice with KLU stopped at the start of the run with "doAnalyses: out of memory". Seven probes and one block on VDD run, so duty_det stays on VDD, and its power is the core's less the probes'.

With the probes in `benches/mdll_core.inc` itself, the locked run at ff (backward Euler at 1 ps) slowed about twofold. In a `signoff run --release` of commit 97cb78e the ff run was stopped by the bench's 30-minute limit, and the doubled-wire run had taken 996 CPU s when we stopped the whole run, against 812 and 822 s for the whole locked runs in the `.ci/run` of commit 26fa61d. At tt the same run took 386 CPU s against 410 s and gave every figure as before. We did not find out why ff slows. The likely cause is the probes' own branch currents, which Newton must now also converge, and which switch fastest at ff.

So the core include is as it was, and the loop bench defines a probed mdll_core ahead of it at tt alone (`probed_core` in `mdll/loop_bench.py`), since ngspice keeps the first definition of a subcircuit. The probe nodes get their own .ic, because uic would start them at 0 V. At tt the probed run gives the locked figures of the plain core to within 0.02 fs of reload error and 0.001 dB of spur (a `signoff sim signoff/mdll.toml loop --corner tt --at wscale=1.0` of this tree against the `.ci/run` of commit 26fa61d).
