# out_buffer common duty error

With equal first inverters (2 fins each side) both outputs sat at 48.8% at ss and 49.4% at tt at the balanced code, an error common to CKOUT_P and CKOUT_N that the detector can't see.
The amplifier output averages about 0.40 V, above the inverter trip point, so both paths stayed high for less than half the cycle.
The weak cross-coupled pair did not remove an error of this size.
We raised the first inverter pMOS to 3 fins, which moves its trip point to the amplifier midlevel, and the common error dropped to 0.2% at tt and 0.1% at ss.
Shown by the duty at the first inverter outputs and at CKOUT_P/N in a 5 ns transient at code 16, tt and ss.
