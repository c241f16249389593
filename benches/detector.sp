bbpd: offset, votes, PASSED flag, decision time and current

* positive skew puts the D edge before the CK edge
.param skew_ps=10

* supplies
Vdd VDD 0 {vdd}
Vbbpd VDDP 0 {vdd}

* CK at 400 MHz, rising at the pins near 0.3 ns and 2.8 ns. The first edge sees SEL
* low, so it sets MISS and clears EARLY before the edge under test.
Vcks CKS 0 PULSE({vdd} 0 0.3n 20p 20p 1.23n 2.5n)
Xckbuf 0 VDD CKS CK INVx2_ASAP7_75t_L

* D at 3.2 GHz, one edge skew_ps ahead of each CK edge
Vds DS 0 PULSE({vdd} 0 {0.3n-skew_ps*1p} 20p 20p 136.25p 312.5p)
Xdbuf 0 VDD DS D INVx2_ASAP7_75t_L

* SEL T/2 wide, centred on the second compared edge. The vote run goes on to a
* window that closes 100 ps before the third edge (ring fast) and one that opens
* 100 ps after it (ring slow), which the fourth edge sees.
.param wa={2.8n-78p-skew_ps*1p}
Vsels SELS 0 PWL(0 {vdd} {wa} {vdd} {wa+20p} 0 {wa+156p} 0 {wa+176p} {vdd}
+ 5.04n {vdd} 5.06n 0 5.2n 0 5.22n {vdd} 5.42n {vdd} 5.44n 0 5.58n 0 5.6n {vdd})
Xselbuf 0 VDD SELS SEL INVx2_ASAP7_75t_L

Xdut CK D SEL EARLY MISS PASSED VDDP 0 bbpd

* wires from the converters and sel_gen
Cwck CK 0 {0.15f*wscale}
Cwd D 0 {0.15f*wscale}
Cwsel SEL 0 {0.15f*wscale}

* logic inputs
Aearly [EARLY MISS PASSED] [early_d miss_d passed_d] tologic
.model tologic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=5p fall_delay=5p)

.control
save v(CK) v(D) v(SEL) v(EARLY) v(MISS) v(PASSED) v(VDD) i(Vbbpd)
setplot const
let half = 0
let early_at_plus = 0
let early_at_minus = 0
let miss_when_sel_low = 0
let passed_at_lock = 1
let passed_when_fast = 0
let miss_when_fast = 0
let passed_when_slow = 1
let miss_when_slow = 0
let tpassed_ps = 0
let tdecide_ps = 0
let tmiss_ps = 0
let pin_skew_ps = 0
let ibbpd_ua = 0
let offset_ps = 0
let lo = -20
let hi = 20
let k = 0
let tslow = 0

* D 10 ps early
alterparam skew_ps = 10
reset
tran 1p 3.1n 0 1p
let half = v(VDD)[0]/2
let last = length(v(EARLY)) - 1
let early_at_plus = v(EARLY)[last] gt half
meas tran tck2 when v(CK)=$&half rise=2
meas tran td2 when v(D)=$&half rise=9
meas tran tearly when v(EARLY)=$&half rise=1 td=2.6n
meas tran tmiss when v(MISS)=$&half fall=1 td=2.6n
meas tran missmid find v(MISS) at=2.6n
meas tran ibbpd avg i(Vbbpd) from=0.55n to=3.05n
let miss_when_sel_low = missmid gt half
let tdecide_ps = (tearly - tck2)*1e12
let tmiss_ps = (tmiss - tck2)*1e12
let pin_skew_ps = (tck2 - td2)*1e12
let ibbpd_ua = -ibbpd*1e6
destroy

* D 10 ps late
alterparam skew_ps = -10
reset
tran 1p 3.1n 0 1p
let last = length(v(EARLY)) - 1
let early_at_minus = v(EARLY)[last] gt half
destroy

* votes over four REF edges: in window, ring fast, ring slow
alterparam skew_ps = 10
reset
tran 1p 8.1n 0 1p
meas tran passed_lock find v(PASSED) at=5.25n
meas tran passed_fast find v(PASSED) at=7.75n
meas tran miss_fast find v(MISS) at=7.75n
meas tran passed_slow find v(PASSED) at=8.05n
meas tran miss_slow find v(MISS) at=8.05n
meas tran tck3 when v(CK)=$&half rise=3
meas tran tpassed when v(PASSED)=$&half rise=1 td=5.3n
let passed_at_lock = passed_lock gt half
let passed_when_fast = passed_fast gt half
let miss_when_fast = miss_fast gt half
let passed_when_slow = passed_slow gt half
let miss_when_slow = miss_slow gt half
let tpassed_ps = (tpassed - tck3)*1e12
destroy

* bisection on the EARLY flip, keeping the slowest decision
while k < 10
  let mid = (lo + hi)/2
  alterparam skew_ps = $&mid
  reset
  tran 1p 3.1n 0 1p
  let last = length(v(EARLY)) - 1
  if v(EARLY)[last] gt half
    let hi = mid
    meas tran tck2 when v(CK)=$&half rise=2
    meas tran tsearch when v(EARLY)=$&half rise=1 td=2.6n
    let tnow = (tsearch - tck2)*1e12
    if tnow gt tslow
      let tslow = tnow
    end
  else
    let lo = mid
  end
  let k = k + 1
  destroy
end
let offset_ps = (lo + hi)/2 + pin_skew_ps - 10

echo "offset_ps = $&offset_ps"
echo "early_at_plus = $&early_at_plus"
echo "early_at_minus = $&early_at_minus"
echo "miss_when_sel_low = $&miss_when_sel_low"
echo "tdecide_ps = $&tdecide_ps"
echo "tmiss_ps = $&tmiss_ps"
echo "tdecide_near_flip_ps = $&tslow"
echo "pin_skew_ps = $&pin_skew_ps"
echo "passed_at_lock = $&passed_at_lock"
echo "passed_when_fast = $&passed_when_fast"
echo "miss_when_fast = $&miss_when_fast"
echo "passed_when_slow = $&passed_when_slow"
echo "miss_when_slow = $&miss_when_slow"
echo "tpassed_ps = $&tpassed_ps"
echo "ibbpd_ua = $&ibbpd_ua"
.endc
.end
