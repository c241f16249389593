# Model against transistors after the REF phase step

The loop bench moves every REF edge 20 ps late once the loop is locked and compares the reload error of each following cycle on transistors with the edge-time model at the same codes. The row model_agreement takes the largest difference as a share of the step, and allows 20%.

## What differs

In the cycle of the step both agree within a fraction of a picosecond, because the ring's eighth edge simply comes 20 ps before the moved REF edge. The difference sits in the next cycle. The transistors' eighth edge then comes late, by 2.9 ps at tt, 4.0 ps at ss and 2.1 ps at ff against the cycles before the step (loop bench runs `signoff sim signoff/mdll.toml loop --corner C --at wscale=1.0` of the two-run bench). The model's reload starts every cycle exactly at REF, so its next cycle returns to the locked error at once. The reload on transistors keeps a memory of how early the eighth edge was, and the cycle after a reload at an early edge runs long.

| Run | tt | ss | ff |
|---|---|---|---|
| Whole loop with the logic, sign-off run of 116cde2 | 28.5% | 31.3% | 15.5% |
| Two-run bench, codes held, FORCE over three edges and 1 ns supply ramp | 14.7% | 20.1% (constant supplies) | stalled |
| Two-run bench, bias started at its operating point, code lines from DC sources (1b29d14) | 15.2% | 20.6% | 10.4% |
| Two-run bench, code lines through kit cells (5ef5fc9) | 15.2% | 20.6% | 10.5% |
| Two-run bench with trap at tt and ss (`loop-trap.md`) | 13.1% | 16.8% | 10.45% (backward Euler, as before) |

In the whole loop the logic also moved the fine code by one after the early vote of the step cycle, which adds about 1.8 ps to the next cycle in both the model and the transistors but made the overshoot larger against the model's simpler code response. With the codes held the difference is the reload memory alone.

## Fix

Part of the memory was backward Euler's damping of the ring. With trap in the locked run and its ring runs at tt and ss, the model met the transistors within 16.8% at ss and 12.4% at ss with doubled wires, so the row is met. The reload memory that is left is still not in the model.

## Fix not made

A reload-memory term in the model (the launch delayed by a fraction of the eighth edge's lead on REF) would cover it, with a fraction of about 0.15 at tt and 0.2 at ss from the figures above. It must be fitted from a block run at the corner, not from the step that it is judged on, for example from a core run of the model bench with a ring a few codes fast, where every reload sees an early edge. That run is not built, so the row stays pending at ss.
