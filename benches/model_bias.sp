Tail bias loop, ring stage gain and ring swing at one corner

* corner header, cells, ring level and any seed, written by mdll.bias_figures
.param code=8
.csparam op_only=0
.include model_bias.inc
.option method=trap

Vdd vdd 0 {vdd}

* tail bias at its code
Xbias vdd c3 c2 c1 c0 tail vdd 0 bias_dac
Vc3 c3 0 {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
Vc2 c2 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
Vc1 c1 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
Vc0 c0 0 {code - 2*floor(code/2) > 0.5 ? vdd : 0}

* REF held static, selector on the ring feedback
Vrefp refip 0 {vdd}
Vrefn refin 0 {vdd-0.25}
Vsel sel 0 0
Vselb selb 0 {vdd}

* band 16, fine 64 (lines active low)
Vb4 b4 0 {vdd}
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vf6 f6 0 0
Vf5 f5 0 {vdd}
Vf4 f4 0 {vdd}
Vf3 f3 0 {vdd}
Vf2 f2 0 {vdd}
Vf1 f1 0 {vdd}
Vf0 f0 0 {vdd}

XRING refip refin sel selb b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 tail
+ refp refn o1p o1n o2p o2n o3p o3n o4p o4n vdd 0 ring_core

* taps as they hang on the ring in the core
Xc2cck refp refn ck vdd 0 cml2cmos
Xc2cd o4n o4p d vdd 0 cml2cmos
Xc2cdiv o1p o1n ckdiv vdd 0 cml2cmos
Xc2ct o1n o1p ckt vdd 0 cml2cmos
Xdcc o2p o2n vdd 0 0 0 0 dcp dcn tail vdd 0 dcc_trim

* kick into oscillation, used by the transient alone
.ic v(o1p)={vdd-0.10} v(o1n)={vdd-0.14} v(o2p)={vdd-0.10} v(o2n)={vdd-0.14}
+ v(o3p)={vdd-0.14} v(o3n)={vdd-0.10} v(o4p)={vdd-0.14} v(o4n)={vdd-0.10}

.control
set wr_singlescale
set wr_vecnames

* operating point: bias levels, output stage saturation, ring stage 3 small signal
* BSIM-CMG gives vdssat of a pMOS as a positive source-drain voltage.
op
let vdd_v = v(vdd)
let tail_v = v(tail)
let repo_v = v(xbias.repo)
let noutp_vdssat_v = @n.xbias.noutp[vdssat]
let noutn_vdssat_v = @n.xbias.noutn[vdssat]
let stage_imbalance_v = v(o3p) - v(o3n)
let n3_gm_s = @n.xring.xs3.n3[gm]
let n3_gds_s = @n.xring.xs3.n3[gds]
let n8_gm_s = @n.xring.xs3.n8[gm]
let n8_gds_s = @n.xring.xs3.n8[gds]
let n1_gds_s = @n.xring.xs3.n1[gds]
let load_ohm = @r.xring.xs3.r2[resistance]
echo vdd_v = $&vdd_v
echo tail_v = $&tail_v
echo repo_v = $&repo_v
echo noutp_vdssat_v = $&noutp_vdssat_v
echo noutn_vdssat_v = $&noutn_vdssat_v
echo stage_imbalance_v = $&stage_imbalance_v
echo n3_gm_s = $&n3_gm_s
echo n3_gds_s = $&n3_gds_s
echo n8_gm_s = $&n8_gm_s
echo n8_gds_s = $&n8_gds_s
echo n1_gds_s = $&n1_gds_s
echo load_ohm = $&load_ohm

if op_only < 0.5
  * loop gain by series voltage injection at the replica's tail gate
  * TAIL carries every tail gate and its own capacitor, so it is the low-impedance side.
  alter @v.xbias.vloop[acmag] = 1
  ac dec 40 10 100g
  let loop = -v(tail)/v(xbias.rtg)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata model_bias_loop.dat loop_re loop_im

  * free ring, second half of the run
  tran 2p 3n 0 2p
  let vd = v(o4p) - v(o4n)
  meas tran tfirst when vd=0 rise=1 td=1.5n > /dev/null
  meas tran tsecond when vd=0 rise=2 td=1.5n > /dev/null
  meas tran tlast when vd=0 rise=last > /dev/null
  let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
  let ring_ghz = periods/(tlast - tfirst)/1e9
  meas tran vhigh max v(o3p) from=1.5n to=3n > /dev/null
  meas tran vlow min v(o3p) from=1.5n to=3n > /dev/null
  meas tran tail_mean avg v(tail) from=1.5n to=3n > /dev/null
  meas tran tail_high max v(tail) from=1.5n to=3n > /dev/null
  meas tran tail_low min v(tail) from=1.5n to=3n > /dev/null
  let ring_swing_v = vhigh - vlow
  let tail_ripple_v = tail_high - tail_low
  echo ring_ghz = $&ring_ghz
  echo ring_swing_v = $&ring_swing_v
  echo tail_mean_v = $&tail_mean
  echo tail_ripple_v = $&tail_ripple_v
end
echo run_complete
.endc
.end
