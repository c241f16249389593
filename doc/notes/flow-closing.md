# Controller through the stock flow on asap7

The controller (mdll_ctrl and the modules below it, without the d_cosim wrapper) goes through the kit's OpenROAD flow by `flow/run.sh`, which the command bench `flow` runs in its own run folder.
The flow synthesises at the slow corner (CORNER = WC) on the LVT cells, repairs setup and hold at both the slow (SS, 0.63 V, 100 C) and the fast (FF, 0.77 V, 25 C) NLDM libraries with a hold margin of 20 ps, and routes on M2 to M7 (it used M2 to M5).
`flow/time.tcl` then reads the routed database with the extracted parasitics into one openroad session a corner, applies a derate of 0.95 early and 1.05 late, and writes the report that `mdll/flow_bench.py` reads.
That report also holds the output of `check_setup`, and the bench fails if it lists anything (a port without a delay, an unclocked register, a loop), because the worst slack leaves such paths out.

## Port budgets

The budgets in `flow/constraint.sdc` count from the mean clock arrival at the registers, so they hold the same after the clock tree as before it.
The tree exists only from CTS on, so the flow skips its own repair after CTS, and `flow/post_cts.tcl` reads the SDC again with the tree built and repairs there.
The derate of the SDC is carried from stage to stage, so the flow repairs against the same 5% that `flow/time.tcl` applies at the end.
The worst setup path at both corners is FORCE, which leaves on the falling edge of REF and has to reach its port 1000 ps ahead of the next rising edge, 250 ps after launch.

## Results

These come from `signoff sim signoff/mdll.toml flow` with NUM_CORES=2 (logic, routed, with the parasitics that the flow extracts). Three runs of the final setup gave the same layout and the same figures. The layout holds 207 flip-flops and 2036 cells in all (230.8 µm², 39% of a 597 µm² core), of which 85 are buffers that the flow added, most of them at the ports.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 117 ps | 184 ps |
| Worst hold slack | 21.8 ps | 22.6 ps |
| Router violations | 0 | |
| Period, derate | 2.5 ns, 5% | 2.5 ns, 5% |

The worst hold paths are the removal check of the reset synchroniser from rst_n at the slow corner and the second stage of the HIGH synchroniser at the fast one. No stage of the flow found a setup or hold violation to repair.
`doc/plots/mdll_ctrl_layout.png` shows the routed metal of this run (M1 to M7), drawn by `flow/layout_png.py` from the run's `6_final.gds`.

With the planted fault `period_in_ns` applied to a copy (the period typed as 2.5 in the ps SDC), the same command gave a setup slack of -1.395 ns at the slow corner and -1.209 ns at the fast one, so the row flow_setup_slow fails as intended. Timing repair after CTS and after global routing added about four minutes to that run, which took 17 minutes of wall time and 1697 CPU s.

## Run time

The detailed router takes most of the time. In the last of the three runs it took 348 s of the 654 s of wall time, and the bench used 1008 CPU s in all (986 to 1085 s over the three), against about 8 CPU minutes planned for the flow.
Its first iteration alone takes 3.4 CPU minutes on the 230 µm² of cells. A sparser floorplan (CORE_UTILIZATION 35 and PLACE_DENSITY 0.50 against 40 and 0.60 in a first run by hand) left 381 instead of 442 violations after that iteration but saved no time (10.7 to 11.7 against 11.4 minutes of wall time).
