Reload at the stage-1 mux of the core: one launch from FORCE and the reloads that follow

* codes, REF frequency, REF cycles, models and cells, and for the code adjustment the reload it
* follows, the held fine code, the target error and the error step of one fine code, written into
* the run folder by mdll/reload_bench.py
.include reload.inc

.param period={1/ref_hz} ring_period={period/8}
.param release=0.02n launch=0.15n
.param stop={launch + cycles*period + 0.75*ring_period + 90p}
.param adjust_at={launch + adjust_after*period + ring_period}

* supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* The extracted netlists of the kit cells stop the operating point of the whole core,
* so REF and FORCE come from plain LVT inverters of INVx2 and INVx4 strength. Each
* node carries 0.5 fF, about a kit cell's own, because without it the transient stalled
* at the inner node at ff ("timestep too small"), and the sources have 30 ps edges.
.subckt driver in out vdd vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2
Nan mid in vss vss nmos_lvt l=20n nfin=2
Nbp out mid vdd vdd pmos_lvt l=20n nfin=4
Nbn out mid vss vss nmos_lvt l=20n nfin=4
Cwmid mid vss {0.15f*wscale}
Ccellmid mid vss 0.5f
Ccellout out vss 0.5f
.ends

* REF, low at the operating point
Vrefsrc refsrc 0 PULSE(0 {vdd} {launch-15p} 30p 30p {period/2-30p} {period})
Xrefdrv refsrc ref vdig 0 driver

* FORCE released while REF is low
Vforcesrc forcesrc 0 PWL(0 {vdd} {release} {vdd} {release+30p} 0)
Xforcedrv forcesrc force vdig 0 driver

* band and fine codes, fine lines active low
Vb4 b4 0 {b4*vdd}
Vb3 b3 0 {b3*vdd}
Vb2 b2 0 {b2*vdd}
Vb1 b1 0 {b1*vdd}
Vb0 b0 0 {b0*vdd}
Vf6 f6 0 {(1-f6)*vdd}
Vf5 f5 0 {(1-f5)*vdd}
Vf4 f4 0 {(1-f4)*vdd}
Vf3 f3 0 {(1-f3)*vdd}
Vf2 f2 0 {(1-f2)*vdd}
Vf1 f1 0 {(1-f1)*vdd}
Vf0 f0 0 {(1-f0)*vdd}

* duty code 16, bias code 8 and enabled, chop low
Vhi hi 0 {vdd}
Vlo lo 0 0

Xcore ref force b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 hi lo lo lo lo hi hi lo lo lo lo
+ early miss passed high ckoutp ckoutn vdd 0 mdll_core
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* REF low and selected at the operating point, as in the ring deck
.nodeset v(xcore.xring.refp)={vdd-0.25} v(xcore.xring.refn)={vdd} v(xcore.xring.o1p)={vdd-0.25}
+ v(xcore.xring.o1n)={vdd} v(xcore.xring.o2p)={vdd-0.25} v(xcore.xring.o2n)={vdd}
+ v(xcore.xring.o3p)={vdd-0.25} v(xcore.xring.o3n)={vdd} v(xcore.xring.o4p)={vdd-0.25} v(xcore.xring.o4n)={vdd}
* The include starts the switch nets of the off band bits where REF toggling under FORCE
* leaves them, since the operating point holds REF low.

* values for the code adjustment
.csparam adjust_at={adjust_at}
.csparam ref_td={launch + adjust_after*period}
.csparam half_ring={ring_period/2}
.csparam held={held}
.csparam target={target}
.csparam code_step={code_step}
.csparam vline={vdd}
.csparam run_stop={stop}

* The core costs 5 to 16 s of CPU per simulated ns at tt, with the load on the machine, so the
* run holds five reloads: the first and the last are measured, and the code moves after the third.
* The maximum step comes from the include: 2 ps, or 1 ps where trap stalls at the
* detector's first decision with 2 ps (ff).
.tran 1p {stop} 0 {max_step}
.control
set num_threads=1

* operating point, kept as nodesets for the next run
op
set filetype=ascii
write reload_op.raw

save v(xcore.xring.refp) v(xcore.xring.refn) v(xcore.xring.o4p) v(xcore.xring.o4n)
+ v(xcore.xring.o1p) v(xcore.xring.o1n) v(xcore.sel) v(xcore.selb) v(xcore.xring.xcore.xs1.com)
+ v(xcore.xring.xcore.xs1.sref) v(xcore.xring.xcore.xs1.sfb) v(xcore.ck) v(xcore.d) v(force)
+ v(xcore.xpd.clk) v(xcore.xpd.dpos) v(xcore.xpd.dneg) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)

* Code adjustment
* The run stops a ring period after reload adjust_after and moves the fine code to the one at
* which FB minus REF at the mux comes to the detector's balance (target), as a locked loop holds
* it. The bench checks the measured error and the code against the waveforms. The lines step
* within one time step and kick the ring through the fine caps, so the next reload is not measured.
stop when time > $&adjust_at
run

* A resume after an abort would start the transient again from zero, so a stall ends the deck
let reached = time[length(time) - 1]
if reached lt adjust_at
  echo "stall: the transient ended at $&reached s, before the code adjustment at $&adjust_at s"
  quit
end
meas tran ref_cross when v(xcore.xring.refp)=v(xcore.xring.refn) rise=1 td=$&ref_td
let fb_td = ref_cross - half_ring
meas tran fb_cross when v(xcore.xring.o4n)=v(xcore.xring.o4p) rise=1 td=$&fb_td
let error = fb_cross - ref_cross
let chosen = floor(held - (error - target) / code_step + 0.5)
if chosen < 0
  let chosen = 0
end
if chosen > 127
  let chosen = 127
end
let rest = chosen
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
let line6 = vline * (1 - bit6)
let line5 = vline * (1 - bit5)
let line4 = vline * (1 - bit4)
let line3 = vline * (1 - bit3)
let line2 = vline * (1 - bit2)
let line1 = vline * (1 - bit1)
let line0 = vline * (1 - bit0)
alter vf6 dc = $&line6
alter vf5 dc = $&line5
alter vf4 dc = $&line4
alter vf3 dc = $&line3
alter vf2 dc = $&line2
alter vf1 dc = $&line1
alter vf0 dc = $&line0
let error_ps = error * 1e12
echo adjusted_error_ps = $&error_ps
echo adjusted_fine = $&chosen
delete all
resume
let reached = time[length(time) - 1]
if reached lt run_stop - 1e-12
  echo "stall: the transient ended at $&reached s, before its stop at $&run_stop s"
  quit
end

let refd = v(xcore.xring.refp)-v(xcore.xring.refn)
let fbd = v(xcore.xring.o4n)-v(xcore.xring.o4p)
let first = v(xcore.xring.o1p)-v(xcore.xring.o1n)
let sampled = v(xcore.xpd.dpos)-v(xcore.xpd.dneg)
set wr_singlescale
set wr_vecnames
wrdata reload.dat refd fbd first v(xcore.sel) v(xcore.selb) v(xcore.xring.xcore.xs1.com) v(xcore.xring.xcore.xs1.sref) v(xcore.xring.xcore.xs1.sfb) v(xcore.ck) v(xcore.d) v(force) v(xcore.xpd.clk) sampled
+ v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
echo run_complete
.endc
.end
