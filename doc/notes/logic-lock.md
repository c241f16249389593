# Lock detector passed a slewing code

The first lock detector set LOCK after 16 decisions with the integer fine code inside a span of 4, no MISS, no rail, and both early and late votes seen.
The closed-loop testbench (`tests/rtl/run.sh`, case "slewing code -0.4") locked 22 cycles while the code was still slewing at 1/4 LSB per decision.
The window that passed held the reversal at its start (4 early votes) followed by 12 late votes, and a 1/4 LSB slew moves the code only 3 codes in 16 decisions, so both checks were met.
We now open the window only once the filter is tracking and require the early and late votes in the window to balance to within 6 (at most 1.5 LSB of net movement).
Every case now passes, and lock from an 8-code offset comes after 30 to 31 cycles.
A balance limit of 4 also rejected the slewing code but moved lock to 46 cycles, because the first tracking window still holds the overshoot from acquisition.

# Loss of lock after the return to 1 LSB

Since the gain returns to 1 LSB after 8 equal votes, the loop follows a drift of up to 1 code per REF cycle.
The "loss of lock" case of the closed-loop testbench drifted the ring by 0.5 codes per cycle, which the loop now tracks without 32 equal votes, so it no longer lost lock.
The case drifts by 1.5 codes per cycle instead, loses lock 31 cycles into the drift, and relocks through band search after 224 cycles with LOL still set until it is cleared through STATUS.
In the same way, the "ring fast at code 127" case no longer sits at the rail: it never locks in its starting band, hops one band up and locks there.
