# Fine loop ran with two cycles of latency

The first controller registered EARLY and MISS on the REF edge after their decision and gave the registered copies to the fine filter, which moved the code on the edge after that. The code applied from edge k+2 therefore carried the decision made at edge k, one cycle more than the loop is designed for.
This went unnoticed while the gain stayed at 1/4 LSB after the first reversal (lock from 8 codes after 30 to 31 cycles).
With the return to 1 LSB after 8 equal votes, the longer overshoot of a true reversal is enough to trigger the return.
Put back into the current logic, the extra register makes the closed-loop testbench (`bash tests/rtl/run.sh`, logic) miss 27 of its 69 cases: relock from 8 codes takes 50 to 66 cycles from the exit request against the limit of 50, and "offset +8" locks at cycle 49 against 40.

The detector outputs now go straight into the next-state logic of the filter, the band search and the lock detector, so each decision is registered exactly once, on the next REF edge, and the code applied from edge k+1 carries the decision of edge k.
This is the timing exception written beside the vote logic in `rtl/mdll_ctrl.sv`.
Every case passes, lock from 8 codes comes after 28 to 29 cycles from the release of FORCE, and relock from 8 codes comes 39 to 47 cycles after the exit request, with or without a false first vote.
