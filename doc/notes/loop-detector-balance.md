# Locked run at the detector's balance

The loop bench's transistor run used to move its fine code once, at the second decision, to the code where an ideal measurement of the two mux crossings put FB minus REF at zero. The spur of every earlier run was therefore the spur of a perfect detector. The real loop settles where the transistor detector's votes change sign, and that point sits 0.5 to 3.6 ps late of the ideal zero at ss (sampler offset, converter paths and the reference-rate pattern of R30 together).

## How the run finds the balance now

No measurement of the mux crossings chooses a code. The run holds three windows of three REF cycles each and reads the detector's own votes (EARLY, MISS and PASSED, as the logic counts them) 0.4 ns after each REF edge:

1. The first window holds the starting code over the third to fifth reloads. The launch's first period from rest still pulls the first two reloads late, so they are left out. The starting code is the free-running fine code from the bench's ring runs plus a small offset by corner (`START_OFFSETS`).
2. The second window holds the next code toward the balance, one step in the direction of the first window's last vote.
3. If the second window's last vote agrees with the first's, the third window takes one more step. If not, it holds the second window's code.

The two windows on neighbouring codes whose last votes differ bracket the balance, and `bracket_ok` says so. It is part of the `lock` row, together with the settling run, the edge counts and a clean vote on the 20 ps REF step that follows the third window. The spur row takes the worse of the two windows, and the power, select window and model comparison come from the third window, which holds its code into the step. Each window prints its eight ring periods (`ring_period_a1_ps` to `ring_period_b8_ps`), period 1 being the first whole output period after the REF crossing at the mux. A cycle closed by the moved REF edge is left out of them.

The bench used to check every vote in the window against the sign of the ideal error wherever that error exceeded 2 ps. At the detector's balance at ss the ideal error is 2 to 3.6 ps, so that check no longer applies, and the bracket takes its place.

## What did not work

The first version walked the code one step per decision from the second reload on and stopped at the first reversal, then held the code before the last step and its neighbour. At ss with doubled wires the walk read LATE at code 38 in the cycle after its step, while the window held at 38 later voted EARLY three times, so the two held codes (37 and 38) were both early and did not bracket the balance (`signoff run` of 5f51131).

A second version judged each window by its majority. The same case held 37 (three early), stepped to 38 and read late, late and early there, so it stayed at 38 and again held two early codes. Its record shows why. A code step leaves the reload error settling over several cycles: after the step from 37 to 38 the error read 2.65, 2.48, 2.37, 2.29, 2.23, 2.20 and 2.18 ps on successive reloads (transistor, ss with doubled wires), a tail of about 0.5 ps that decays by about 0.7 a cycle, close to the 7 ns time constant of the band bits' switch nets (`reload-first-cycle.md`). The detector balanced at about 2.3 ps there, so the tail alone turned the first two votes. The last vote of a window comes three cycles after the step, where the tail has fallen to about 0.15 ps, so the run now judges each window by it. The same case then steps on to 39, which votes late, and the bracket closes.

## Results

Transistor figures of the loop bench, without mismatch: the `signoff run` of a3d63f5, and at tt with nominal wires `signoff sim signoff/mdll.toml loop --corner tt --at wscale=1.0` of 45b0c12. The spur before is from the release run of 1d8152e, at the ideal-crossing code.

| Configuration | First window: code, early votes | Bracket (lower early, higher late) | FB minus REF at the mux, lower / higher code | Spur, lower / higher code | Spur row now | Spur before |
|---|---|---|---|---|---|---|
| tt | 64, 3 of 3 | 64 and 65 | -0.30 / +1.59 ps | -55.32 / -46.92 dBc | -46.92 dBc | -55.56 dBc |
| ss | 83, 0 of 3 | 82 and 83 | +0.52 / +2.42 ps | -47.48 / -42.27 dBc | -42.27 dBc | -46.84 dBc |
| ff | 50, 3 of 3 | 51 and 52 | -0.17 / +1.52 ps | -57.30 / -48.70 dBc | -48.70 dBc | -54.23 dBc |
| tt, doubled wires | 39, 3 of 3 | 40 and 41 | +0.88 / +2.45 ps | -46.64 / -40.97 dBc | -40.97 dBc | -48.15 dBc |
| ss, doubled wires | 37, 3 of 3 | 38 and 39 | +2.38 / +3.63 ps | -37.47 / -35.44 dBc | -35.44 dBc | -44.37 dBc |
| ff, doubled wires | 30, 3 of 3 | 30 and 31 | -1.47 / +0.23 ps | -46.34 / -61.63 dBc | -46.34 dBc | -56.37 dBc |

Every configuration brackets its balance, and the spur row (-35 dBc) is met everywhere, with 0.44 dB left at ss with doubled wires (a stretch row). The spur grows with the distance of the code from the zero at the mux, and at ss the detector wants FB later than the ideal crossing. model_agreement, fitted at the third window's code, reads 10.19, 15.62 and 8.54% (11.57, 18.37 and 8.35% with doubled wires) against 9.80, 14.09 and 9.03% before. The periods of a window show the R30 pattern: periods 1 and 4 after the REF crossing are short, by about 1.5 and 0.6 ps at ss, and period 8 takes up the reload error.

The run is 43.6 ns long against 28.6 ns before, because three windows of three with a cycle between them replace one adjustment and one window of four, so it costs about half as much CPU again (258 to 365 CPU s a locked run at its first step in the sign-off run of a3d63f5).


## Integration

At tt the run stalls with trap at 2 ps on the detector's decisions after the step to the second window's code (18.16 ns, 0.16 ns after a REF source edge), the runaway Newton iterate of `ff-step.md`. Reading the votes 0.8 or 1.2 ns after the REF edge, so that the code moves later in the cycle, still stalled at 2 ps (at 15.66 and 20.66 ns). With trap at 1.5 ps the run crawled for over 30 CPU minutes in the sign-off run of a3d63f5 and was stopped by hand. With trap at 1.8 ps it ran through in 307 CPU s (hand runs of that run's deck, one ngspice each). A stalled run is therefore run again with trap at 1.8 ps, and only then with backward Euler at 1 ps, so a stall costs the time to the stall and not a whole backward-Euler run. The stalled run's log is kept as `loop_locked_stalled1.log` and locked_fallback counts the reruns. The bench once printed a notice of the stall as well, and signoff then took the whole run as failed (the `.ci/run` of 68b5b5a, spec ERROR with the five tt rows unjudged although the bench printed `locked = 1`). At ff the run starts with trap at 1.5 ps. The other five configurations ran through at their first step.
