# Flow bench inputs

These files come from one run of `signoff sim signoff/mdll.toml flow` (logic, routed on asap7), taken from its run folder `build/signoff/mdll.sim.flow/spec/flow/tt/orfs/`.

| File | Contents | Taken from |
|---|---|---|
| `5_2_route.log` | the detailed router's iteration lines, cut from its log with `grep -E "DRT-019[4-9]"` | `logs/asap7/mdll_ctrl/base/5_2_route.log` |
| `7_time_slow.rpt` | timing of the routed database at the slow corner, written by `flow/time.tcl` | `reports/asap7/mdll_ctrl/base/7_time_slow.rpt` |
| `7_time_fast.rpt` | the same at the fast corner | `reports/asap7/mdll_ctrl/base/7_time_fast.rpt` |
| `6_finish.rpt` | the report_power section of the finish report, from a later run of the same command (the `.ci/run` of commit 26fa61d) | `reports/asap7/mdll_ctrl/base/6_finish.rpt` |

`floating_ctrl.v` is written by hand: `mdll_ctrl` with its ports and no cells, so that the reset testbench must find every output unknown.
