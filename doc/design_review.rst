Design review
=============

The plan was reviewed before design by reading and hand calculation, against the specification, in three passes (ordinary operation, limits and mode changes, budgets). A second reading of the plan added cases S1 to S4. No simulation was part of either review. The table keeps each failing case, its severity, the fix taken into the design, and the test or run that covers it today. Where nothing covers a case yet, the part that will cover it is named and the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search at the mid fine code keeps a band whose target lies up to 1.6 band steps above its base, beyond a fine span of 1.25 steps. For about a third of reference frequencies the fine code rails and LOCK never comes.
     - blocks cold lock
     - Search at fine code 21, fine span 1.5 band steps, rail hop allowed in every state.
     - Not covered yet. The band search and the model's cold-lock sweep come with the model bench (pending ``cold_lock``).
   * - R2
     - A bang-bang duty loop with a plain comparator parks at the comparator offset, 2 to 5% of duty. Chopping ahead of the RC averages never lets them settle.
     - risks duty rows
     - duty_det senses CKOUT_P/N, chops at the comparator inputs after the averages, and the loop averages the trip codes of both chop states with 5 time constants per decision.
     - Block built (``duty_det``, ``benches/duty.sp``). The dcc bench over eight seeds is not built yet (pending ``duty_low``, ``duty_high``).
   * - R3
     - The 0.15 fF wire load on each switch net sits in series with its band capacitor, so carry steps grow and band overlap falls to 6 to 12%, with a gap when wires double. Small fine cells lose most of their step.
     - blocks band overlap
     - Each band bit sized from its simulated step with wires, fine span 1.5 times the largest measured band step, fine cells driven by the code lines.
     - Ring bench at tt (``benches/ring.sp``). The sweep of every band at every corner and both wire scales comes with the model bench (pending ``band_overlap``).
   * - R4
     - The detector decides a few ps after its clock, and a sharp REF edge steers the mux sooner than the ring's own edge, so the reload period is short by 4 to 10.6 ps with no mismatch.
     - risks spur
     - REF pair driven by a replica ring stage with its own band bank, detector clock and data through matched cml2cmos converters, a fixed clock delay in the detector, 16-fin detector inputs.
     - Loop bench spur row at every corner (``loop.spur_dbc``). In the loop the static reload error is still several ps at tt and about 18 ps at ss (``doc/notes/loop-closure.md``), so the spur row is pending. The reload bench over seeds, which must find the cause, is not built yet (stretch row ``reload_static``).
   * - R5
     - For a ring 55 to 100% slow, votes tie and LOCK can assert near 1.2 to 1.5 GHz.
     - risks cold lock, false LOCK
     - MISS latch samples SEL at REF, a MISS counts as late and drops the next vote, LOCK needs no MISS.
     - RTL testbench case with a 70% slow ring that must never lock (``tests/rtl``). The transistor vote-sequence bench comes with the model bench.
   * - R6
     - After self-refresh exit the divider and select generator wake in unknown states, and relock takes 48 to 60 cycles.
     - risks relock
     - FORCE holds SEL high with div8 preset and is released while REF is low, so the first ring edge is a REF edge.
     - The loop bench's transistor run starts from FORCE at every corner and counts eight ring edges and one SEL pulse in every cycle after the launch (``loop.count_ok``). The model bench's relock row runs from held codes ±8 steps at every corner (``relock``, 40 to 41 cycles in the sign-off run of commit efab6ea). The whole loop on the restore path is ``make loop-whole``, which reports the launch (``loop_whole.launch_ps``).
   * - R7
     - With two cycles of latency the acquisition limit cycle spans four to six codes, so a lock window referenced to its first code may never fill.
     - risks cold lock and relock
     - One cycle of latency, gain 1/4 at the first vote reversal, LOCK on a code span of at most 4 over 16 decisions.
     - RTL testbench cases at offsets of 8 and 40 codes and a target between codes (``tests/rtl``).
   * - R8
     - A rail hop in lock to a mid code lands 0.375 band step away and loses lock while the PHY runs.
     - minor, loses lock
     - Hop by one band step in fine codes (85), 1 LSB per decision after a hop, loss of lock masked for 40 decisions.
     - Not covered yet. The hop belongs to the full sequencer (pending ``rail_hop``).
   * - R9
     - The doubled-wire rows and the planted faults push CI to about 274 CPU minutes, over the limit on a 2-core machine.
     - blocks CI
     - Loop deck started within 2 LSB of lock, short block benches, every bench prints its CPU time.
     - The loop bench prints ``cpu_s``. A timed whole run on two cores is not made yet.
   * - S1
     - The launch edge after FORCE always votes early, because the ring holds FB high. With a slow held code the next true vote counts as a reversal, the gain drops to 1/4 LSB too soon, and relock ends in a loss of lock.
     - risks relock
     - Votes sampled during FORCE and at the launch edge are discarded, and reversal detection starts after them.
     - RTL testbench relock cases at +8 and -8 codes (``tests/rtl``), held as rows ``relock_held_code_slow`` and ``relock_held_code_fast`` of the rtl bench.
   * - S2
     - At 1/4 LSB, 16 equal votes move the code by only 4, so LOCK can rise while the code is still slewing after a false reversal.
     - risks lock rows
     - LOCK also needs both early and late votes within its 16 decisions.
     - RTL testbench cases with a code slewing at 0.3 to 0.6 codes a cycle that must not lock (``tests/rtl``), held as row ``no_lock_while_slewing``. The lock rule was made stricter for it (``doc/notes/logic-lock.md``). The model's settled-error condition comes with the model.
   * - S3
     - After a slow band trial the ring's lag carries into the next band, so MISS keeps voting late on a band that is already fast, and loss of lock restarts the search.
     - risks cold lock
     - Pulse FORCE at every band change so that REF relaunches the ring, and discard the votes up to and including that launch.
     - Not covered yet. Band search is not built (pending ``band_change_relaunch``).
   * - S4
     - duty_det compares the averages of CKOUT_P and CKOUT_N, so a duty error common to both outputs (each high for 53%) reads as 50%.
     - risks duty rows
     - Duty is defined at VDD/2 on each output separately and the worst counts. out_buffer has cross-coupling that forces its outputs to be complementary.
     - out_buffer built with the cross-coupling. The dcc bench that measures each output is not built yet (pending ``duty_common_mode``).

Review after the first closed loop
----------------------------------

The first transistor loop was read as a designer would, with open-loop runs of its core at tt (band 8, fine 86) and ss (band 1, fine 106) and the stage-1 mux nodes saved (R10 to R14). A second reading of the revised plan worked its changes through by hand (R15 to R19).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The select window opened only 33 ps before the REF crossing (3 to 6 ps at ss) and closed 127 ps after it, during FB's next edge, because sel_gen was timed against a 28 ps stand-in for a converter that takes 55 ps at tt and up to 84 ps at ss. At ss every REF then came before the window (MISS) and the loop did not lock.
     - blocks spur and lock at ss
     - Window defined by crossings (R16), tap and sel_gen timing set from the real converter delay.
     - Reload bench rows ``reload_select_margin`` at every corner, 2.4 and 3.2 GHz. Met at tt (129%) and ff (159%) in the sign-off runs of commits 5ef5fc9 and efab6ea. Pending at ss, where the first reload after FORCE opens the window 25 ps before the eighth edge at 3.2 GHz, because FB still lags REF by 17.7 ps there (``doc/notes/sel_gen-window.md``).
   * - R11
     - The REF pair's source node parked at 0.54 V with its switch off, so COM fell from about 290 to 85 mV when SEL rose and stage 1 stalled about 30 ps at every reload.
     - blocks spur
     - COM held with charge, the off pair kept cut off (R18).
     - Reload bench rows ``reload_com`` (17 mV at tt, 15 mV at ss, 22 mV at ff) and ``reload_toggle`` (0.19, 0.25 and 0.21 ps), met at every corner. A 100 fF COM capacitor in every stage (``doc/notes/ring-com-charge.md``).
   * - R12
     - REFP/N swung 216 mV at 4.0 mV/ps against FB's 161 mV at 3.2 mV/ps (ss: 177 against 113 mV), so the matched converters delayed REF and FB differently and the detector balanced with FB 5.5 ps early at tt and 15 to 19 ps early at ss.
     - blocks spur
     - REF and FB swing within 5% and slope within 10% at every corner and both band ends.
     - Reload bench rows ``reload_swing``, ``reload_slope`` and ``reload_static_nominal``. A cross-coupled pair makes the ring settle near I·R, and two replica stages shape REF (``doc/notes/ring-reload-waveform.md``). Static error without mismatch within 1.1 ps at tt, 0.8 ps at ss and 1.4 ps at ff, and the slope within -9.1% at every corner (rows met). The loop locks at tt, ss and ff with spurs of -54.4, -42.8 and -45.8 dBc in the two-run bench of commit efab6ea (rows ``lock`` and ``spur`` met). The swing misses at ss (+9.4%) in the first reload after FORCE, so ``reload_swing`` is pending.
   * - R13
     - At ss the loop started 20 codes from lock, a false reversal dropped the gain to 1/4 LSB, and it did not lock in 52 cycles.
     - blocks lock at ss
     - The gain returns to 1 LSB after 8 equal counted votes.
     - Icarus case of a false reversal 20 codes from lock (``tests/rtl``) and the logic bench case of the same name around the model.
   * - R14
     - The loop deck ran at 14 to 17 CPU s per simulated ns, and a whole CI run took 267 CPU minutes, over 120 minutes on two cores.
     - blocks CI
     - Budget lines from simulated ns times the measured rate of each deck, loop bench at most 10 CPU minutes a corner, long sweeps as recorded make targets.
     - Every bench prints ``cpu_s``. The whole-loop deck still runs above 30 CPU s per ns, because every faster setting stalled, so the loop bench runs the specification's two-run fallback at every corner: the model with the logic settling from preset codes, and ten REF cycles on transistors started in lock with the codes held, at about 13 CPU s per ns (``doc/notes/loop-cpu.md``). The whole loop is ``make loop-whole``. A whole ``signoff run`` of commit d87002a took 176.8 CPU minutes pinned to two cores and 179.3 with eight benches at once (197 for efab6ea, 234 for 5ef5fc9), under the 180 of the plan but by less than the spread between runs. Pinned to two cores the whole ``.ci/run`` took 94.8 minutes, within the 120-minute limit. The last saving came from the model bench stopping after the band figures under a band code that speeds the ring, which cut the planted band fault's reruns from 1486 to 470 CPU s, and from the loop bench's ring runs at 5 ps under trap. The runs at ff need 1 ps throughout (``doc/notes/loop-trap.md``).
   * - R15
     - A ring more than about 3% fast lets the window close before REF, SEL reads low and MISS votes late, so band search runs down to band 0 and raises CAL_FAIL.
     - blocks cold lock
     - PASSED flag in the bbpd, counted early ahead of MISS. The model bench then showed that the votes after any missed reload follow the drifting window, so every counted MISS or PASSED is now followed by a one-cycle FORCE relaunch from REF, and the vote in flight is dropped (``doc/notes/logic-relaunch.md``).
     - Detector bench rows ``passed_when_fast``, ``no_passed_in_lock``, ``no_passed_when_slow`` and ``miss_when_slow``, and the logic bench's band trials five bands fast and slow. In the transistor core a ring 20% fast stalls on REF inside the window and votes early without PASSED, and the edge-time model now stalls it the same way (``doc/notes/model-window-stall.md``).
   * - R16
     - A window required to settle to 10% on both inputs with 15 ps margins leaves 0 to 7 ps at 3.2 GHz.
     - risks spur
     - Window defined by crossings, at least T/8 from each, and the static error judges the rest.
     - Reload bench margins measured from crossings (``mdll/reload_measure.py``).
   * - R17
     - The 40-cycle vote cases, the model-row fault and the loop bench pushed the CPU sum to 244 to 293 minutes.
     - blocks CI
     - Long vote cases as a recorded make target with a short version in CI, faults on short benches.
     - The long vote runs are the make target ``votes-long`` (pending ``model_votes_long``), and the faults aim at the reload bench, the model bench's band overlap and the logic bench.
   * - R18
     - Holding the off pair's source near COM with a bleed current makes it conduct 18% of the tail (26% at 105 °C), and a mid-cycle REF edge then moves stage 1 by about 14 ps.
     - risks spur
     - The off pair stays cut off and COM is held with charge.
     - Reload bench row ``reload_toggle``: a REF toggle on the off pair moves stage 1 by 0.19 ps at tt.
   * - R19
     - Returning to 1 LSB after 8 equal votes fires on a true overshoot when the fraction is kept, and relock from 8 codes low with a false first vote took 52 cycles.
     - risks relock
     - The fraction is cleared whenever the gain is set to 1 LSB.
     - Icarus and logic bench cases of relock at each of the four fraction phases, with and without a false first vote (at most 47 cycles).

Review after logic, model and corners
-------------------------------------

The landed design was read again, with runs its own benches did not make: the model and logic at REF frequencies between the sweep points and with doubled wires at ss, the reload bench at ss and ff with doubled wires, and the transistor run started in lock with its held code set for a given static error (R20 to R23, R29, R30). A fresh reading of the revised plan worked the calibration through by hand (R24 to R28). Most of these cases belong to parts that are not built yet, and the table says so for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The spur row holds only without mismatch. Over eight seeds the static reload error reaches 5.89, 6.85 and 6.51 ps (tt, ss, ff), and a transistor run held at 6.36 ps at ss reads -31.1 dBc. A seed number also draws other offsets in the loop deck than in the reload deck.
     - blocks spur over mismatch
     - Detector path sized for at most 5 ps over eight seeds, then calibrated with pd_swap, pd_trim and a trip-code search in the logic. The same offsets in every deck that simulates a seed.
     - Not built yet. The reload bench prints the uncalibrated error over eight seeds (stretch row ``reload_static``, 7.90 ps at ss in the release run of 1d8152e). The calibration and per-device offsets are not built, and the loop bench runs without mismatch (pending ``seed_parts``).
   * - R21
     - At ss with doubled wires, REF between 338.28 and 338.48 MHz leaves the fine code dithering at 126 and 127, the lock window restarts at every rail vote and the hop waits for 8 rail votes in a row, so nothing fires for 3 µs and beyond.
     - blocks cold lock (doubled wires)
     - Landing rule s + c ≤ 123 - m, a rail counted on half of the last 8 decisions, a watchdog that restarts band search and then raises CAL_FAIL, and a formal check that every state outside LOCK, CAL_FAIL, SLEEP and OVERRIDE ends.
     - Built. A rail counts on half of the last 8 decisions, a watchdog of 256 REF cycles restarts band search and its second expiry raises CAL_FAIL, and band search runs at fine 16. The model bench prints the landing margins (rows ``landing_low``, ``landing_high``, ``landing_high_w2``) and runs cold lock at the rails and search points of every band junction in range (rows ``hung_points``, ``hung_points_w2``, ``cold_lock``, ``cold_lock_w2``). The formal check (row ``formal_liveness``) and the logic bench cases "rail dither" and "votes that never settle" cover the logic (``doc/notes/sequences-watchdog.md``).
   * - R22
     - The reload rows were met only at the first reload after FORCE and at nominal wires. At ss with doubled wires the select margin was 30.8% of T/8 and REF swung 9.5% above FB, and at the first reload FB came 17.7 ps late.
     - risks lock and spur at ss
     - Select window taken from the ring's own tap through one converter and one gate (``doc/notes/sel_gen-window.md``), band nets started where FORCE leaves them (``doc/notes/reload-first-cycle.md``), and the rows judged at the first reload and at a locked reload, at both wire scales.
     - Reload bench: the core runs five REF cycles and moves the fine code to the detector's balance after the third reload, and every reload row takes the worse of the first and the fifth reload at 2.4 and 3.2 GHz (``doc/notes/reload-locked.md``). Rows ``reload_select_margin_w2``, ``reload_com_w2``, ``reload_swing_w2`` and ``reload_slope_w2`` at ss and ff. What is left at the first reload is the ring's first period from the state FORCE leaves, 4.3 to 9.1 ps longer than after a reload, and no fault.
   * - R23
     - Relock keeps 3 to 4 cycles of margin at ss from codes 8 steps slow with a fraction of 0.5 and a wrong first vote (46 and 47 cycles against 50).
     - risks relock
     - Relock measured in the model with the wrong first vote and the four fraction phases at every corner, and a gain rule that loses fewer cycles to one false reversal.
     - Built. A reversal on the second vote after a load no longer starts tracking, and the model bench relocks at the four fraction phases with and without a wrong first vote at every corner and wire scale (row ``relock``, 42 to 43 cycles).
   * - R24
     - With SWAP high the sampler would be clocked by FB at all eight ring edges, so every swapped vote reads alike and the trim search runs to a rail.
     - blocks spur
     - SEL qualification on whichever path carries FB, so the sampler is clocked once a REF cycle in both SWAP states.
     - Not built yet. pd_swap and its detector path bench are part of the calibration.
   * - R25
     - A swapped majority at a held integer fine code leaves 1.5 to 1.9 ps of residual error against the 1 ps row.
     - risks the calibrated row
     - Trip-code search of TRIM at a held code in each SWAP state, TRIM set to their mean.
     - Not built yet (calibration in the logic).
   * - R26
     - TRIM[4:0] in 0.5 ps steps spans only ±7.75 ps, and at ff a switched load's step shrinks, so a 3-sigma part saturates the trim.
     - risks the calibrated row
     - TRIM[6:0], at most 0.5 ps a step where largest and at least ±13 ps where smallest.
     - Not built yet (pd_trim and its bench).
   * - R27
     - A fixed hop of 85 codes against carries of up to 108 codes lands 19 codes from the target, and relock then takes about 57 cycles.
     - risks relock
     - Carries within 85 ± 10 codes or a hop by the measured carry, and relock from lock points near each rail.
     - Partly. The logic measures the carry into a neighbouring band after band search and at every hop, one for hops up and one for hops down (registers CARRY_UP, CARRY_DOWN), and a direction with no measurement takes the other's below 75 codes or else 85. In the model bench's 512 relocks near the rails at each corner and wire scale every hop lands within 8.1 codes of its target (row ``hop_landing``), but the relock with a hop takes up to 59 cycles at ss (pending ``relock_rail``, ``doc/notes/relock-rail.md``).
   * - R28
     - The calibration runs as planned would take the CPU sum past 180 minutes.
     - risks CI
     - Budget lines from simulated ns times each deck's rate, both SWAP states in one transient, the ff stall's cause removed.
     - Partly. A stall at ff is a Newton iterate that runs away at a detector sampler's decision, not the tied devices (``doc/notes/ff-step.md``). Three recorded attempts on bbpd let ff run at 2 ps only by moving the detector offset at ss out of its row, so the core decks at ff run trap at 1.5 ps (pending ``ff_step``). The CPU of each bench is in the datasheet. Both SWAP states in one transient come with the calibration.
   * - R29
     - The loop bench's transistor run held its fine code where an ideal measurement of the mux crossings put the error at zero, so every spur figure was that of a perfect detector. At ss with seed 23 the mismatched detector balanced between +7.05 and +8.52 ps, not at 1.17 ps.
     - blocks the spur row's meaning
     - The held codes are the transistor detector's balance: the two codes that bracket it are run, and the spur row takes the worse.
     - Loop bench: three windows of three REF cycles each hold fine codes one step apart, each chosen from the last of the detector's own votes in the window before, and the two windows on neighbouring codes whose last votes differ bracket the balance (``loop.bracket_ok``, part of the ``lock`` row). The spur rows take the worse of the two (``doc/notes/loop-detector-balance.md``). Mismatch in the loop deck comes with the calibration.
   * - R30
     - At zero static error the locked runs read -42.8 dBc at ss and -45.8 at ff, far above what the error alone gives, so a reference-rate pattern in the ring periods sets a floor.
     - blocks the calibrated spur row at ss
     - Find the pattern's cause from the eight periods of a locked REF cycle and remove it.
     - Partly. The loop bench prints the eight ring periods of each window at every corner (``ring_period_a1_ps`` to ``ring_period_b8_ps``). The cause is not found yet.
   * - R31
     - The tail bias did not regulate. Its error amplifier sat at its output floor at every corner, so the tail current was set by the transistors and barely followed R. At ss, 105 °C, 0.665 V with R and C at -20% the stage gain fell to 1.59, the ring swung 44 mV at band 16, fine 64, and no CKOUT toggled.
     - blocks the product at a legal crossing
     - Replica bias in bias_dac: a half-stage replica whose low level an amplifier holds at VDD times 0.453, driving TAIL (``doc/notes/bias-replica.md``).
     - Model bench at every corner and wire scale and dcc bench at ss with R and C at -20% (rows ``ring_swing``, ``stage_gain``, ``amp_margin``, ``bias_phase_margin``, their ``_w2`` and ``_passives_low`` rows, and ``duty_low_passives_low``, ``duty_high_passives_low``). At the crossing the stage gain is now 2.27, the ring swings 186 mV and the duty after trim is 49.0 to 50.3%. The ring's swing there is 20.6% below its tt value against the ±15% row, listed in ``signoff/pending``.
   * - R32
     - The regulated current did not fit the 16-fin tails: 300 to 360 µA at slow transistors with low R needed TAIL within 65 mV of VDD.
     - blocks the design
     - Main tails of 32 fins and latch tails of 12, dcc_trim's of 24, and an nMOS-pair amplifier with a common-source output stage, compensated by TAIL's 400 fF.
     - TAIL reads 405, 407 and 406 mV at tt, ss and ff and 486 mV at the crossing, where the amplifier's output pMOS keeps 77 mV above saturation (``amp_margin``, at least 50 mV). The loop's phase margin is 76.6 to 92.9 degrees (``bias_phase_margin``).
   * - R33
     - The swing followed the amplifier's offset, about 18 to 26 mV sigma with 1 and 2-fin devices, and low DAC codes dropped the stage gain below 2 at ss.
     - loses range over mismatch
     - Amplifier pair and mirror of 40 fins, replica main tail of 16 fins. The 4-bit code trims the reference swing by 1% a step (-8 to +7% around code 8) through a pMOS tap selector on a resistor string.
     - Replica swing over eight mismatch seeds at ss against its tt value (rows ``replica_swing_seeds_low`` and ``replica_swing_seeds_high``, ±15%). The ss top band reads 3.59 GHz and 3.47 GHz with doubled wires (``range_high``).
   * - R34
     - The calibration can't remove an offset born of a REF waveform unlike FB's.
     - costs the calibrated spur
     - reload_swing met by design at the corners, with the REF replicas' shunts set again to 2.7 kΩ, and listed with its figures at the crossings.
     - Reload bench at every corner and both wire scales: reload_swing -1.4, +3.9 and +1.1% at tt, ss and ff. The crossings are in ``doc/crossings.md`` and ``signoff/pending`` (``crossing_reload_swing``).
   * - R35
     - The COM dip grows with the tail current, so the current that low R needs would take reload_com past 30 mV.
     - loses reload_com at a crossing
     - CCOM grown from 100 to 150 fF.
     - Reload bench: reload_com 13.6, 10.5 and 23.4 mV at tt, ss and ff, at most 20.2 mV with doubled wires, and the crossings in ``doc/crossings.md``.
   * - R36
     - The swing, gain and bias figures could not run where they matter, because signoff refuses ``--at cscale`` for the ring and bias decks.
     - loses rows
     - The figures come from a plain deck (``benches/model_bias.sp``) that the model bench runs at every corner and wire scale and the dcc bench runs at the crossing, both command benches.
     - The rows of R31, in CI.
   * - R37
     - TAIL's ripple and duty_det's REF clock do not set the reference-rate pattern of R30.
     - narrows R30
     - The search starts at the ring's waveform after a reload and at the output path's conversion of swing and slope into delay.
     - Loop bench: the eight periods of a locked REF cycle at stage 1, at the output tap and at CKOUTP, and TAIL's ripple. At ss with the replica bias period 1 reads -0.60, -0.82 and -0.44 ps at the three places (before: -0.73 at stage 1 and -1.48 at CKOUTP), and TAIL ripples 0.035 mV (before: 0.59 mV).
   * - R38
     - A relock whose balance lies within a code of a rail dithers onto it for ever (band 1 at fine 125.75, REF 354.80 MHz at ss with doubled wires), with no LOCK, hop or CAL_FAIL.
     - blocks relock on some parts
     - The rail rule and the watchdog of R21.
     - Model bench relocks after a cold lock from lock points 1.5 to 8.5 and 118.5 to 125.5, with the balance moved 8 codes either way in quarter codes, at every corner and wire scale (``model.relock_rail_cycles``), and the logic bench's rail dither cases at balances 0.5 and 126.5. Relocks through restore from held codes 119, 126, 8 and 1 whose balance lies within a code of the rail, in quarter codes, with and without a wrong first vote, all end in LOCK, a hop or CAL_FAIL within the watchdog's bound at every corner and wire scale (rows ``rail_quarter_hung`` and ``rail_quarter_hung_w2``). With the reload carry of R40 in the model a relock after a cold lock whose balance lies half a code inside the low rail dithers between fine 0 and 1 and reads 150 cycles, the length of the run, at ss (59 without the carry), so relock_rail stays in ``signoff/pending`` (``doc/notes/relock-rail.md``).
   * - R39
     - The sign-off run did not finish within its own time limits on a loaded machine. The locked deck stalled at 2 ps at tt, and each ``resume`` after the abort started the transient again from zero, so one stalled attempt ran several times. The fault reload_com_cap reran the reload bench at three corners one after another.
     - blocks CI on a loaded or slower machine
     - A stall ends the locked and reload decks at once and the bench goes to its next integration. The tt locked run starts with trap at 2 ps and chgtol=1e-16, which ran through. reload_com_cap is judged by one reload run at tt. Every time limit is at least three times the bench's wall time with eight benches at once.
     - ``test_a_stall_ends_the_locked_deck_after_one_transient`` and ``test_the_locked_deck_runs_to_its_end_without_a_stall``, and the two runs of ``.ci/run`` in the datasheet's CPU section (319a81b with the machine otherwise idle, 24.1 minutes and 119.9 CPU minutes, and e7450b3 beside two whole-loop runs at ss, 27.9 minutes and 128.3 CPU minutes), both SIGNOFF OPEN with no locked run stalled. The ff core decks still run trap at 1.5 ps (pending ``ff_step``, ``doc/notes/ff-step.md``).
   * - R40
     - After the 20 ps REF step the transistors carry a share of the reload error into the next cycle (+3.65 ps at ss against the model's +0.52), which the edge-time model lacked. model_agreement read 15.6% at ss and 18.4% with doubled wires, and the whole loop at ss 30%.
     - costs the model row's margin
     - A reload inside the window launches the next cycle late by ``reload_carry`` times the eighth edge's lead on REF. The model bench fits it at each corner and wire scale from a 20 ps REF step at the lock code against a run without it (``make model-cases``), and the model and loop benches read it from the model case files.
     - model_agreement at every corner and wire scale in the sign-off run in ``.ci/run`` of 319a81b: 1.0% at tt, 1.5% at ss and 2.5% at ff, 2.1, 1.6 and 1.1% with doubled wires. ``make loop-whole`` at ss of e7450b3 reads 8.78%, and 4.17% with doubled wires (``doc/notes/loop-model-agreement.md``).
   * - R41
     - At ff, 105 °C and 0.735 V the slowest code ran 2.438 GHz, so REF from 300 to 304.8 MHz had no band.
     - loses range at a crossing
     - A MOS capacitor in each band bit (``doc/notes/band_bank-fast-hot.md``).
     - ``range_low_fast_hot``, ``band_overlap_fast_hot``, ``cold_lock_fast_hot``.
   * - R42
     - The self-refresh exit table ran one REF edge early, FINE's reset read 16 against the filter's 21, and the relock row was called met near a rail.
     - misleads the PHY team
     - Datasheet and README corrected.
     - ``rtl/mdll_ctrl.sv`` and ``rtl/fine_filter.sv``, read.
