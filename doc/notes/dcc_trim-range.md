# dcc_trim trim range

The first dcc_trim moved the CMOS duty by only 48.5 to 50.9% from code 0 to code 31 at tt, against about ±6% wanted.
The stage output had fast, nearly trapezoidal edges, so the offset from the switched loads was worth little time at the crossing.
We added 50 fF from each output to VSS, which rounds the output toward a sine, and raised the load steps (unit branch 75 kΩ).
The range is now 42.1 to 57.6% at tt, 45.1 to 55.0% at ff and 37.7 to 61.2% at ss, so the step grows from 0.32% at ff to 0.76% at ss.
Shown by a 5 ns transient of dcc_trim and out_buffer into 30 fF at codes 0 and 31, before and after the change.

Driven by the real ring instead of a pulse source, the range depends on the ring's edges. With the ring at its 250 mV swing, the dcc bench (`signoff sim signoff/mdll.toml dcc --corner CORNER --at wscale=1.0`, transistors, eight seeds) gives a CKOUT_P duty for seed 1 of 41.1% at code 0 and 56.5% at code 31 at tt (band 8), 35.4% and 60.2% at ss (band 2) and 44.2% and 54.2% at ff (band 20). A code is then worth 0.32% at ff, 0.50% at tt and 0.80% at ss. The chosen codes of the eight seeds lie between 9 and 20 at every corner, because mismatch moves the balance by about the same number of codes at every corner. That leaves at least nine codes of margin at the low end, where seed 8 sits.
