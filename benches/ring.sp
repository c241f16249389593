* Free-running ring: frequency, swing and current at one band and fine code
.param band=16 fine=64

.include ring.inc
.option method=trap

* supplies, ring current measured apart from the taps
Vring vring 0 {vdd}
Vload vload 0 {vdd}

* tail bias at the default code
Xbias vload vload 0 0 0 tail vload 0 bias_dac

* REF held static, selector on the ring feedback
Vrefp refip 0 {vdd}
Vrefn refin 0 {vdd-0.25}
Vsel sel 0 0
Vselb selb 0 {vdd}

* band code
Vb4 b4 0 {floor(band/16) > 0.5 ? vdd : 0}
Vb3 b3 0 {floor(band/8) - 2*floor(band/16) > 0.5 ? vdd : 0}
Vb2 b2 0 {floor(band/4) - 2*floor(band/8) > 0.5 ? vdd : 0}
Vb1 b1 0 {floor(band/2) - 2*floor(band/4) > 0.5 ? vdd : 0}
Vb0 b0 0 {band - 2*floor(band/2) > 0.5 ? vdd : 0}

* fine code, lines active low
Vf6 f6 0 {floor(fine/64) > 0.5 ? 0 : vdd}
Vf5 f5 0 {floor(fine/32) - 2*floor(fine/64) > 0.5 ? 0 : vdd}
Vf4 f4 0 {floor(fine/16) - 2*floor(fine/32) > 0.5 ? 0 : vdd}
Vf3 f3 0 {floor(fine/8) - 2*floor(fine/16) > 0.5 ? 0 : vdd}
Vf2 f2 0 {floor(fine/4) - 2*floor(fine/8) > 0.5 ? 0 : vdd}
Vf1 f1 0 {floor(fine/2) - 2*floor(fine/4) > 0.5 ? 0 : vdd}
Vf0 f0 0 {fine - 2*floor(fine/2) > 0.5 ? 0 : vdd}

XRING refip refin sel selb b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail
+ refp refn o1p o1n o2p o2n o3p o3n o4p o4n vring 0 ring_core

* taps as they hang on the ring in the core
Xc2cck refp refn ck vload 0 cml2cmos
Xc2cd o4n o4p d vload 0 cml2cmos
Xc2cdiv o1p o1n ckdiv vload 0 cml2cmos
Xc2ct o1n o1p ckt vload 0 cml2cmos
Xdcc o2p o2n vload 0 0 0 0 dcp dcn tail vload 0 dcc_trim

* kick into oscillation
* The ring nodes start 20 mV either side of their mean level, so the band
* switch nets start near 0 V, where their keepers hold them.
.ic v(o1p)={vdd-0.10} v(o1n)={vdd-0.14} v(o2p)={vdd-0.10} v(o2n)={vdd-0.14}
+ v(o3p)={vdd-0.14} v(o3n)={vdd-0.10} v(o4p)={vdd-0.14} v(o4n)={vdd-0.10}

.tran 2p 3n 0 2p

.control
run
let vd = v(o4p) - v(o4n)

* frequency over the second half of the run
* The first period in the window sets how many whole periods fit, so the same
* window serves every band. Measures go to /dev/null, so that only the three
* figures below are printed as name = number.
meas tran tfirst when vd=0 rise=1 td=1.5n > /dev/null
meas tran tsecond when vd=0 rise=2 td=1.5n > /dev/null
meas tran tlast when vd=0 rise=last > /dev/null
let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
let freq = periods/(tlast - tfirst)/1e9

* swing on a node without taps, and the current of the five stages
meas tran vhigh max v(o3p) from=1.5n to=3n > /dev/null
meas tran vlow min v(o3p) from=1.5n to=3n > /dev/null
meas tran iavg avg i(Vring) from=1.5n to=3n > /dev/null
let swing = (vhigh - vlow)*1e3
let iring = -iavg*1e6
echo freq_ghz = $&freq
echo swing_mv = $&swing
echo iring_ua = $&iring
.endc
.end
