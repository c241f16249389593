# dcc_trim trim range

The first dcc_trim moved the CMOS duty by only 48.5 to 50.9% from code 0 to code 31 at tt, against about ±6% wanted.
The stage output had fast, nearly trapezoidal edges, so the offset from the switched loads was worth little time at the crossing.
We added 50 fF from each output to VSS, which rounds the output toward a sine, and raised the load steps (unit branch 75 kΩ).
The range is now 42.1 to 57.6% at tt, 45.1 to 55.0% at ff and 37.7 to 61.2% at ss, so the step grows from 0.32% at ff to 0.76% at ss.
Shown by a 5 ns transient of dcc_trim and out_buffer into 30 fF at codes 0 and 31, before and after the change.
