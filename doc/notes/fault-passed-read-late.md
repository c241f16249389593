# The planted fault passed_read_late is no longer caught

The fault makes the vote ignore PASSED (`signoff/faults/passed_read_late.patch`). It was caught while the edge-time model let a fast ring run past its select window and raised MISS and PASSED, because the faulty logic then counted a late vote and band search cleared the bit of a trial that was too fast.

Since the model stalls a fast ring on REF as the transistor core does (`model-window-stall.md`), a ring up to nearly twice fast reloads at the next REF edge and votes early with neither flag. PASSED needs a window that opens while REF is high and closes in its low half, and a ring fast enough for that stalls in its next window before REF, so none of the logic bench's 35 cases raises PASSED. With the fault applied to a copy, every case passed: `python3 -m mdll.logic_bench --only 'cold lock' --check` printed no FAIL and exited 0 in the `signoff run --release` of commit 1d8152e, and the whole bench on a patched copy passed 35 of 35.

The fault stays in `signoff/mdll.toml` and is listed in `signoff/pending` as a miss. The logic keeps counting PASSED as early, because the detector still raises it (detector bench rows passed_when_fast and no_passed_in_lock), and the new logic fault miss_no_relaunch is caught instead: with MISS left out of the relaunch, LOCK was high in 170 of the 200 cycles of the case "ring 70% slow never locks on MISS" while MISS votes came in, on a patched copy.

## Caught again

The logic bench case "restore twice fast, PASSED reads early" restores a band far too fast, so the ring runs nearly twice fast and PASSED decides the vote. With the fault applied to a clean clone of 9903c6c, `python3 -m mdll.logic_bench --only 'restore twice fast' --check` printed `FAIL restore twice fast` (the code was sped up from 23 to 0 and locked at band 0, fine 2) and exited 1. The unpatched tree passes the same case. The fault entry now runs this case, and the fault has left `signoff/pending`.
