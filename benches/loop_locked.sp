MDLL loop on transistors started in lock, codes held
* loop_locked.inc holds the corner's models and cells, the first held codes (band, fine,
* dcc, bias), the FORCE release (force_end), the windows (vote_read, window), the REF
* phase step (step_edge, step) and the run length (loop_stop). The loop bench
* writes it into its run folder, and this deck is run from there.

.include "loop_locked.inc"
.include "ring.inc"
.include "mdll_core.inc"
.param ref_period=2.5n

* supplies: the IP's blocks on vdd, kit cells and the REF driver on vdig
* The run starts with the supplies up and bias_dac at its operating point (.ic in the include,
* from a ring run at the same corner). From a supply ramp the bias took 5 ns at tt and longer
* at ss to settle. The supply nodes need their own .ic, or uic charges the compensation
* capacitor as if they started at 0 V.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
.ic v(vdd)={vdd} v(vdig)={vdd}

* REF with real edges from kit inverters
* The second pulse source takes over at REF edge step_edge (counted from 0) and moves
* that edge and every later one late by step.
Vrefa refsrc refmid PULSE(0 {vdd} 0.5n 20p 20p 1.23n {ref_period} {step_edge})
Vrefb refmid 0 PULSE(0 {vdd} {0.5n + step_edge*ref_period + step} 20p 20p 1.23n {ref_period})
Xrefa 0 vdig refsrc refb INVx2_ASAP7_75t_L
Xrefb 0 vdig refb ref INVx4_ASAP7_75t_L

* FORCE through a kit buffer
* Released just after a REF edge, as the sequencer does, so the next edge launches the ring.
Vforce lforce 0 PWL(0 {vdd} {force_end} {vdd} {force_end + 20p} 0)
Xbforce 0 vdig lforce force BUFx2_ASAP7_75t_L

* held codes at the logic's levels, into the code lines through kit cells as from the
* logic, fine lines active low
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight)) > 0.5 ? vdd : 0}
Vlb4 lb4 0 {bit(band, 16)}
Vlb3 lb3 0 {bit(band, 8)}
Vlb2 lb2 0 {bit(band, 4)}
Vlb1 lb1 0 {bit(band, 2)}
Vlb0 lb0 0 {bit(band, 1)}
Vlf6 lf6 0 {bit(fine, 64)}
Vlf5 lf5 0 {bit(fine, 32)}
Vlf4 lf4 0 {bit(fine, 16)}
Vlf3 lf3 0 {bit(fine, 8)}
Vlf2 lf2 0 {bit(fine, 4)}
Vlf1 lf1 0 {bit(fine, 2)}
Vlf0 lf0 0 {bit(fine, 1)}
Vldc4 ldc4 0 {bit(dcc, 16)}
Vldc3 ldc3 0 {bit(dcc, 8)}
Vldc2 ldc2 0 {bit(dcc, 4)}
Vldc1 ldc1 0 {bit(dcc, 2)}
Vldc0 ldc0 0 {bit(dcc, 1)}
Vlen len 0 {vdd}
Vlbc3 lbc3 0 {bit(bias, 8)}
Vlbc2 lbc2 0 {bit(bias, 4)}
Vlbc1 lbc1 0 {bit(bias, 2)}
Vlbc0 lbc0 0 {bit(bias, 1)}
Vlchop lchop 0 0

Xbb4 0 vdig lb4 b4 BUFx2_ASAP7_75t_L
Xbb3 0 vdig lb3 b3 BUFx2_ASAP7_75t_L
Xbb2 0 vdig lb2 b2 BUFx2_ASAP7_75t_L
Xbb1 0 vdig lb1 b1 BUFx2_ASAP7_75t_L
Xbb0 0 vdig lb0 b0 BUFx2_ASAP7_75t_L
Xbf6 0 vdig lf6 f6 INVx2_ASAP7_75t_L
Xbf5 0 vdig lf5 f5 INVx2_ASAP7_75t_L
Xbf4 0 vdig lf4 f4 INVx2_ASAP7_75t_L
Xbf3 0 vdig lf3 f3 INVx2_ASAP7_75t_L
Xbf2 0 vdig lf2 f2 INVx2_ASAP7_75t_L
Xbf1 0 vdig lf1 f1 INVx2_ASAP7_75t_L
Xbf0 0 vdig lf0 f0 INVx2_ASAP7_75t_L
Xbdc4 0 vdig ldc4 dc4 BUFx2_ASAP7_75t_L
Xbdc3 0 vdig ldc3 dc3 BUFx2_ASAP7_75t_L
Xbdc2 0 vdig ldc2 dc2 BUFx2_ASAP7_75t_L
Xbdc1 0 vdig ldc1 dc1 BUFx2_ASAP7_75t_L
Xbdc0 0 vdig ldc0 dc0 BUFx2_ASAP7_75t_L
Xben 0 vdig len en BUFx2_ASAP7_75t_L
Xbbc3 0 vdig lbc3 bc3 BUFx2_ASAP7_75t_L
Xbbc2 0 vdig lbc2 bc2 BUFx2_ASAP7_75t_L
Xbbc1 0 vdig lbc1 bc1 BUFx2_ASAP7_75t_L
Xbbc0 0 vdig lbc0 bc0 BUFx2_ASAP7_75t_L
Xbchop 0 vdig lchop chop BUFx2_ASAP7_75t_L

* values for the windows
.csparam vote_read={vote_read}
.csparam window={window}
.csparam ref_period={ref_period}
.csparam held={fine}
.csparam vline={vdd}
.csparam probes={probes}
.csparam loop_stop={loop_stop}

* core, outputs into 30 fF each
Xcore ref force b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 dc4 dc3 dc2 dc1 dc0 en bc3 bc2 bc1 bc0 chop
+ early miss passed high ckoutp ckoutn vdd 0 mdll_core
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* uic, because the dynamic latches leave the operating point undefined. The include sets the
* integration, trap at 2 ps, or backward Euler at 1 ps at ff, where trap and longer steps stall.
.tran {locked_step} {loop_stop} uic

.control
save v(xcore.xring.refp) v(xcore.xring.refn) v(xcore.xring.o4p) v(xcore.xring.o4n)
+ v(xcore.xring.o1p) v(xcore.xring.o1n) v(xcore.xring.o2p) v(xcore.xring.o2n) v(xcore.tail)
+ v(xcore.sel) v(ckoutp) v(force) v(early) v(miss) v(passed) i(vdd)
+ v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)

* Windows on the detector's votes
* The first window holds the starting code over the third to fifth reloads (the first
* ones still carry the launch's late first period). Its last vote sets the second
* window's code one step toward the balance. If the second window's last vote agrees with
* the first's, the third window takes one more step; else it holds the second window's
* code. After a code step the reload error settles over a few cycles, so a window's last
* vote stands for it. Each code change waits one cycle before its window, and votes are
* read 0.4 ns after each REF source edge. A late vote is MISS, or no EARLY without PASSED.
* Comparisons are written gt and lt, since the control language takes > and < as
* redirections.
let slot = 0
let code = held
let side_first = 0
let last_slot = 2 * window
while slot le last_slot
  let at = vote_read + slot * ref_period
  stop when time > $&at
  if slot = 0
    run
  else
    resume
  end

  * A resume after an abort would start the transient again from zero, so a stall ends the deck
  * and the bench goes on to its next integration setting.
  let reached = time[length(time) - 1]
  if reached lt at
    echo "stall: the transient ended at $&reached s, before the window slot at $&at s"
    quit
  end
  let n = length(v(early)) - 1
  let vote = 2 * (v(early)[n] gt vline / 2) - 1
  if v(passed)[n] gt vline / 2
    let vote = 1
  end
  if v(miss)[n] gt vline / 2
    let vote = -1
  end

  * next code
  let change = 0
  if slot = window - 1
    let side_first = vote
    let code = held + side_first
    let change = 1
  end
  if slot = last_slot
    if vote = side_first
      let code = held + 2 * side_first
      let change = 1
    end
  end
  if code lt 0
    let code = 0
  end
  if code gt 127
    let code = 127
  end
  if change = 1
    let rest = code
    let bit6 = floor(rest / 64)
    let rest = rest - 64 * bit6
    let bit5 = floor(rest / 32)
    let rest = rest - 32 * bit5
    let bit4 = floor(rest / 16)
    let rest = rest - 16 * bit4
    let bit3 = floor(rest / 8)
    let rest = rest - 8 * bit3
    let bit2 = floor(rest / 4)
    let rest = rest - 4 * bit2
    let bit1 = floor(rest / 2)
    let bit0 = rest - 2 * bit1
    let line6 = vline * bit6
    let line5 = vline * bit5
    let line4 = vline * bit4
    let line3 = vline * bit3
    let line2 = vline * bit2
    let line1 = vline * bit1
    let line0 = vline * bit0
    alter vlf6 dc = $&line6
    alter vlf5 dc = $&line5
    alter vlf4 dc = $&line4
    alter vlf3 dc = $&line3
    alter vlf2 dc = $&line2
    alter vlf1 dc = $&line1
    alter vlf0 dc = $&line0
  end
  echo window_slot $&slot vote $&vote code $&code
  delete all
  let slot = slot + 1
end
resume
* The last point lands within rounding of the stop, so a stall is one that ends a step short
let reached = time[length(time) - 1]
if reached lt loop_stop - 1e-12
  echo "stall: the transient ended at $&reached s, before its stop at $&loop_stop s"
  quit
end

let refd = v(xcore.xring.refp)-v(xcore.xring.refn)
let fbd = v(xcore.xring.o4n)-v(xcore.xring.o4p)
let first = v(xcore.xring.o1p)-v(xcore.xring.o1n)
let tap = v(xcore.xring.o2p)-v(xcore.xring.o2n)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop_locked.dat refd fbd first tap v(xcore.sel) v(ckoutp) v(force) v(early) v(miss) v(passed) supply
+ v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xcore.tail)

* At tt the include defines mdll_core with a supply probe on each block (see the loop bench)
if probes gt 0
  let p_bias = i(v.xcore.vpbias)
  let p_ref_buffer = i(v.xcore.vpref_buffer)
  let p_ring = i(v.xcore.vpring)
  let p_div8 = i(v.xcore.vpdiv8)
  let p_sel_gen = i(v.xcore.vpsel_gen)
  let p_bbpd = i(v.xcore.vpbbpd)
  let p_out_buffer = i(v.xcore.vpout_buffer)
  wrdata loop_power.dat p_bias p_ref_buffer p_ring p_div8 p_sel_gen p_bbpd p_out_buffer
end
echo run_complete
.endc
.end
