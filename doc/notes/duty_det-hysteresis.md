# duty_det hysteresis

The first comparator answered HIGH = 1 for an input of -1.75 mV while it got -0.25 mV right.
The NAND hold latch hung directly on the sense-amplifier outputs O1 and O2, and its input capacitance depends on the state it holds, so the last decision loaded one side more than the other.
We now drive a NOR latch from a pair of inverters on O1 and O2, which load both sides equally in every state.
After the change the comparator resolves ±0.1 mV, the smallest input tried, at tt.
Shown by a 9 ns run of six comparators with fixed inputs of ±1.75, ±0.25 and ±0.1 mV around VDD/2.
