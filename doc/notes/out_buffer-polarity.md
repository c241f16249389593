# out_buffer polarity

In the first netlist CKOUT_P followed INN, so a higher DCC code lowered the CKOUT_P duty.
The amplifier output follows the gate on its diode side, and we had put INP there.
We swapped the amplifier inputs so that CKOUT_P follows INP, and a higher code now raises the CKOUT_P duty.
Shown by the duty at codes 0 and 31 in a 5 ns transient of dcc_trim and out_buffer at tt.
