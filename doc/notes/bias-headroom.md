# bias_dac: tail current short at a 0.15 V drain

At code 8 and tt the bias_dac sets TAIL to 590 mV, where its output diode carries 31.2 µA per fin. An 8-fin tail with its drain at 0.15 V then carries only 159 µA, not 250 µA (bias bench at tt). The cause is the current density. At 0.15 V the tail is in triode, and even with its gate at VDD an 8-fin nmos_lvt carries about 191 µA at tt, so no TAIL voltage can meet 250 µA there. The same density leaves the DAC's pMOS sources about 110 mV of headroom below VDD, so they run in triode and the code steps compress (about 12 µA per code at code 0 and 2 µA at code 15 for a saturated tail at tt, monotonic at every corner). We tried pMOS sources with four times the fins, which did not help because the headroom is the same. The fix is at the architecture level: tails of at least 16 fins at 15.6 µA per fin (output diode of 4 fins in bias_dac, no other change), or a tail drain near 0.35 V.

We have since moved to that fix. The output diode has 4 fins and a ring tail 16, and the tail at 0.22 V (where COM sits in the ring at tt) carries 297 µA against 331 µA at 0.35 V (`signoff sim signoff/mdll.toml bias --corner tt`, after the bench's loads were changed to the new tails). The DAC sources gain headroom from the lower TAIL (507 mV at tt), so the diode current at code 8 rose from 62.5 to about 87 µA at tt. The bias now settles in 5.7 ns at tt and 9.0 ns at ss, against about 5 ns before, because TAIL carries more gate capacitance. dcc_trim keeps its 12-fin tail on the same TAIL and therefore runs at a lower current density than before.
