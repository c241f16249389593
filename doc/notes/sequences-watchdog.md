# Every sequence ends: the rail rule and the watchdog

## Case

At ss with doubled wires, a REF of 338.28 to 338.48 MHz put band 3's balance at fine 126.4. The 1/4 LSB filter then dithered between 126 and 127, with three votes in six on the rail. Every visit to 127 restarted the lock window, and the hop waited for 8 rail votes in a row, so neither fired. Nothing else did either: no LOCK, no hop, no CAL_FAIL and no LOL for 3 µs and beyond. A relock from a held code can land in the same place wherever drift in self-refresh has moved the balance (band 1 at fine 125.75, REF 354.80 MHz at ss with doubled wires, 3000 cycles with nothing). A clock IP that hangs with no flag leaves the PHY waiting for ever.

## Cause

The rail was only counted when the code sat on it for 8 decisions in a row, and a balance within a code of the rail never gives that. Band search also landed close to the rail: the search code was 21 and the carry into the next band reached 95 codes at ss, so the target could sit at 116 before the reload trim moves it.

## Fix

- A rail now counts when the integer fine code sat on it in at least half of the last 8 counted decisions, this one included. A balance within about a code of a rail hops.
- A watchdog counts REF cycles in the fine loop outside LOCK. After 256 it restarts band search, and a second expiry before any LOCK raises CAL_FAIL. The SEQUENCE register tells the two CAL_FAIL causes apart. The carry measurement after band search is bounded by its own count of 64 cycles.
- Band search runs at fine 16. With the worst carry of the bands that hold 2.4 to 3.2 GHz (95.1 codes at ss, 91.1 with doubled wires), the target then lies between 16 and 111, which keeps 4 codes plus the trim's 7 from either rail. The model bench prints both margins as rows.
- Eight counted MISS or PASSED votes in a row now clear LOCK. With the faster hop, a 6% REF jump in lock hopped before 32 equal votes came, and LOCK stayed high with the ring 6% off for hundreds of cycles.

The model bench now runs cold lock at every REF that puts a band's balance at fine 0.5, 1.5, 125.5 and 126.5, and at the next band's search point ± 0.5 code, for every junction inside 2.4 to 3.2 GHz. Every point locked within 0.73 µs at every corner and wire scale, and none hung (`python3 -m mdll.model_runs` on the parameter files of `signoff sim signoff/mdll.toml model` at each corner and wire scale, logic of this change). A SymbiYosys proof with the detector flags, the self-refresh and restore inputs and the register port free shows that every run of REF cycles outside LOCK, CAL_FAIL, SLEEP and OVERRIDE ends within its bound, and that LOCK rises only when the fine code stayed within 4 codes over the 16 cycles before (`make formal`, `formal/mdll_ctrl_live.sv`). The bound is the reset release, the longest settle, and two passes of a band search (5 trials of 20 cycles) and a fine loop (256 cycles, and the carry measurement's 68 on top): 1108 REF cycles with the settle registers at 255, and 869 with the default SETTLE_COLD of 16, which is 2.9 µs at 300 MHz. The k-induction closes at depth 1 with 16 helper assertions that tie the count to the design's own counters, in about 18 s of wall time and 30 CPU s. A covers task shows that LOCK and CAL_FAIL are both reachable under the same assumptions.

The first version of the watchdog restarted at the carry measurement, so a fine loop could run 255 + 68 + 256 cycles, and the proof's bound came to 1618 cycles, over 3 µs at 400 MHz. The watchdog now runs through the measurement and restarts only when the fine loop is left.
