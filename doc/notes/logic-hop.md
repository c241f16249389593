# Rail hop keeps the ring running

A fine code held at 0 or 127 for 8 counted decisions moves the band by one step and the fine code by 85 codes the other way, so the ring period stays where it was to within the carry error of that band step.
We make this change on a REF edge like any fine step and do not pulse FORCE, because the hop can come in lock while the PHY runs, and a FORCE pulse would hold the output for a REF cycle.
LOCK is kept, the filter returns to 1 LSB per decision with its fraction cleared, and loss of lock is masked for the next 40 counted decisions.

The closed-loop testbench (`bash tests/rtl/run.sh`, logic) ramps the ring by 0.15 codes per cycle across the band boundary in both directions and keeps LOCK throughout.
With a band step of 78 codes instead of 85, the hop lands 7 codes off. The loop recovers at 1 LSB per decision within the mask and LOCK holds, but the code is up to 8.1 codes from the target for a few cycles while LOCK is high.
With a band step of 60 codes the hop lands 25 codes off, and the 8 equal votes at the rail plus the 25 after the hop would make 33 in a row. The mask keeps LOCK (up to 26.1 codes of error for about 25 cycles), and without it the testbench loses lock and restarts band search.
A hop needed at band 0 or band 31 is impossible, so it raises CAL_FAIL instead, and LOCK never comes.

## Hop carry before any measurement

A hop in a direction whose carry the logic has not measured yet, with the other direction's carry at 75 codes or more, moves the fine code by BAND_STEP. With the replica bias the carries at ss read 82.5, 95.0, 95.2 and 96.8 codes across the odd and even band boundaries, and a relock after a cold lock that hopped from band 3 at fine 0 down to band 2 with 85 codes landed at 85 against a target of 96.1, 11.1 codes off, over the hop_landing row of 10 (model bench at ss, `make model-cases` run of 793e708's netlists). BAND_STEP is now 89, between the ss carries of 83 and 97. The model with the logic then reads 7.1 codes at ss and 3.1 with doubled wires, and every other figure of the model runs, relock_rail included, is unchanged (`python3 -m mdll.model_runs` on the six case files with the new constant).
