Detector offset at its pins, CK and D from their converters, by bisection on the D skew

* codes, models and cells, written into the run folder by mdll/reload_bench.py
.include reload_offset.inc

* positive skew puts the D source edge after the CK source edge
.param skew_ps=0 edge=0.15n

* drivers as in the core deck
.subckt driver in out vdd vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2
Nan mid in vss vss nmos_lvt l=20n nfin=2
Nbp out mid vdd vdd pmos_lvt l=20n nfin=4
Nbn out mid vss vss nmos_lvt l=20n nfin=4
Cwmid mid vss {0.15f*wscale}
Ccellmid mid vss 0.5f
Ccellout out vss 0.5f
.ends

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* one rising edge on each side, CML levels from ref_buffer
Vcksrc cksrc 0 PWL(0 0 {edge-15p} 0 {edge+15p} {vdd})
Vdsrc dsrc 0 PWL(0 0 {edge+skew_ps*1p-15p} 0 {edge+skew_ps*1p+15p} {vdd})
Xckdrv cksrc ckcmos vdig 0 driver
Xddrv dsrc dcmos vdig 0 driver
Xckbuf ckcmos ckp ckn vdd 0 ref_buffer
Xdbuf dcmos dp dn vdd 0 ref_buffer
Xc2cck ckp ckn ck vdd 0 cml2cmos
Xc2cd dp dn d vdd 0 cml2cmos

* SEL held high, so the window is open
Vsel sel 0 {vdd}
Xpd ck d sel early miss passed vdd 0 bbpd
Cwck ck 0 {0.15f*wscale}
Cwd d 0 {0.15f*wscale}

.csparam span={span_ps} steps={steps} vdd={vdd} stop={edge+0.3n}

.control
set num_threads=1
save v(ck) v(d) v(early) v(xpd.clk) v(xpd.dpos) v(xpd.dneg)
setplot const
let half = vdd/2
let low = -span
let high = span
let low_pin = 0
let high_pin = 0
let low_inner = 0
let high_inner = 0
let early_count = 0
let late_count = 0
let step = 0

while step < steps
  let middle = (low + high)/2
  alterparam skew_ps = $&middle
  reset
  tran 1p $&stop 0 1p
  let last = length(v(early)) - 1
  if time[last] lt stop - 1p
    echo "error: the run ended at $&time[last] s, before its stop"
  end
  meas tran tck when v(ck)=$&half rise=1
  meas tran td when v(d)=$&half rise=1
  meas tran tclk when v(xpd.clk)=$&half rise=1
  meas tran tdx when v(xpd.dpos)=v(xpd.dneg) rise=1
  if v(early)[last] gt half
    let early_count = early_count + 1
    let low = middle
    let low_pin = (td - tck)*1e12
    let low_inner = (tdx - tclk)*1e12
  else
    let late_count = late_count + 1
    let high = middle
    let high_pin = (td - tck)*1e12
    let high_inner = (tdx - tclk)*1e12
  end
  let step = step + 1
  destroy
end

echo "early_votes = $&early_count"
echo "late_votes = $&late_count"
echo "low_pin_ps = $&low_pin"
echo "high_pin_ps = $&high_pin"
echo "low_inner_ps = $&low_inner"
echo "high_inner_ps = $&high_inner"
rusage time
echo run_complete
.endc
.end
