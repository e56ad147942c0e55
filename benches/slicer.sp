Moori slicer bench: resolve time and offset DAC step at the corner's own common mode

* KLU, because Sparse finds the DAC's gate nodes singular at ss 0 C and loses the operating point
.options klu

.param vcm=0.55
.param level1=0 level2=0 level3=0 level4=0 level5=0
.param dac_p0=0 dac_p1=0 dac_p2=0 dac_p3=0 dac_p4=0 dac_p5=0 dac_p6=0
.param dac_n0=0 dac_n1=0 dac_n2=0 dac_n3=0 dac_n4=0 dac_n5=0

* supplies and bias
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
Vdddac vdddac 0 {vdd}
Vssdac vssdac 0 0
Iref vddbias iref 20u
Xbias iref vbn1 vbn2 vbdac vddbias 0 bias_gen

* front end at the transmitter's common mode, for the slicer's common mode only
Vtx tx 0 0.45
Rtxp tx padp 50
Rtxn tx padn 50
Xterm padp padn tp tn 0 vdd 0 rx_term
Xctle1 tp tn c1p c1n vbn1 vdd 0 ctle_stage1
Xctle2 c1p c1n fep fen vbn2 vdd 0 ctle_stage2

* 8 GHz clock, 12 ps edges through 100 ohm
Vclk clksrc 0 pulse(0 {vdd} 94p 12p 12p 50.5p 125p)
Rclk clksrc clk 100

* input levels, each settled in the reset half period before its edge
* Level k is sampled by the rising clock edge at 100 ps + (k - 1) x 125 ps.
Vinp srcp 0 pwl(0 {vcm+level1/2} 169p {vcm+level1/2} 189p {vcm+level2/2} 294p {vcm+level2/2}
+ 314p {vcm+level3/2} 419p {vcm+level3/2} 439p {vcm+level4/2} 544p {vcm+level4/2}
+ 564p {vcm+level5/2})
Vinn srcn 0 pwl(0 {vcm-level1/2} 169p {vcm-level1/2} 189p {vcm-level2/2} 294p {vcm-level2/2}
+ 314p {vcm-level3/2} 419p {vcm-level3/2} 439p {vcm-level4/2} 544p {vcm-level4/2}
+ 564p {vcm-level5/2})

* ctle_stage2 output impedance, its load resistor and drain capacitance
Rsrcp srcp inp {295*res_scale}
Rsrcn srcn inn {295*res_scale}
Csrcp inp 0 12.6f
Csrcn inn 0 12.6f

* DAC lines, one side enabled at a time
Vp0 p0 0 {vdd*dac_p0}
Vp1 p1 0 {vdd*dac_p1}
Vp2 p2 0 {vdd*dac_p2}
Vp3 p3 0 {vdd*dac_p3}
Vp4 p4 0 {vdd*dac_p4}
Vp5 p5 0 {vdd*dac_p5}
Vp6 p6 0 {vdd*dac_p6}
Vn0 n0 0 {vdd*dac_n0}
Vn1 n1 0 {vdd*dac_n1}
Vn2 n2 0 {vdd*dac_n2}
Vn3 n3 0 {vdd*dac_n3}
Vn4 n4 0 {vdd*dac_n4}
Vn5 n5 0 {vdd*dac_n5}

* slicer, DAC and select latch on the plus inputs
Xslicer inp inn clk outp outn dacp dacn vdd 0 slicer
Xdac p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 vbdac dacp dacn vdddac vssdac offset_dac
Xlatch outp outn 0 0 vdd 0 clk qp qn vdd 0 select_latch

* wire
Cw_fep fep 0 {wire_ff*cap_scale*1f}
Cw_fen fen 0 {wire_ff*cap_scale*1f}
Cw_padp padp 0 {wire_ff*cap_scale*1f}
Cw_padn padn 0 {wire_ff*cap_scale*1f}
Cw_tp tp 0 {wire_ff*cap_scale*1f}
Cw_tn tn 0 {wire_ff*cap_scale*1f}
Cw_c1p c1p 0 {wire_ff*cap_scale*1f}
Cw_c1n c1n 0 {wire_ff*cap_scale*1f}
Cw_vbn1 vbn1 0 {wire_ff*cap_scale*1f}
Cw_vbn2 vbn2 0 {wire_ff*cap_scale*1f}
Cw_vbdac vbdac 0 {wire_ff*cap_scale*1f}
Cw_iref iref 0 {wire_ff*cap_scale*1f}
Cw_inp inp 0 {wire_ff*cap_scale*1f}
Cw_inn inn 0 {wire_ff*cap_scale*1f}
Cw_clk clk 0 {wire_ff*cap_scale*1f}
Cw_outp outp 0 {wire_ff*cap_scale*1f}
Cw_outn outn 0 {wire_ff*cap_scale*1f}
Cw_dacp dacp 0 {wire_ff*cap_scale*1f}
Cw_dacn dacn 0 {wire_ff*cap_scale*1f}
Cw_qp qp 0 {wire_ff*cap_scale*1f}
Cw_qn qn 0 {wire_ff*cap_scale*1f}

.control
* Values pass between runs as text, so they keep 8 digits
set numdgt=8

* common mode from the front end
op
let cm = (v(fep) + v(fen)) / 2
let half = v(vdd) / 2
set cm = "$&cm"
set half = "$&half"
alterparam vcm = $cm
destroy all

* thresholds by bisection, each tried level after a decision of 0 at 40 mV below it
* Ten halvings of +-320 mV leave 0.63 mV, and a threshold at the end of the span is an error.
set found = 0
foreach code 0 -32 31 63 -64
  * lines p0 .. p6 n0 .. n5 of the code, as moori.decode gives them
  if $code = 0
    set lines = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 )
  end
  if $code = -32
    set lines = ( 0 0 0 0 0 1 0 0 0 0 0 0 0 )
  end
  if $code = 31
    set lines = ( 0 0 0 0 0 0 0 1 1 1 1 1 0 )
  end
  if $code = 63
    set lines = ( 0 0 0 0 0 0 0 1 1 1 1 1 1 )
  end
  if $code = -64
    set lines = ( 0 0 0 0 0 0 1 0 0 0 0 0 0 )
  end
  alterparam dac_p0 = $lines[1]
  alterparam dac_p1 = $lines[2]
  alterparam dac_p2 = $lines[3]
  alterparam dac_p3 = $lines[4]
  alterparam dac_p4 = $lines[5]
  alterparam dac_p5 = $lines[6]
  alterparam dac_p6 = $lines[7]
  alterparam dac_n0 = $lines[8]
  alterparam dac_n1 = $lines[9]
  alterparam dac_n2 = $lines[10]
  alterparam dac_n3 = $lines[11]
  alterparam dac_n4 = $lines[12]
  alterparam dac_n5 = $lines[13]
  set low = -0.32
  set high = 0.32
  repeat 10
    let low = $low
    let high = $high
    let mid = (low + high) / 2
    let before = mid - 0.04
    set mid = "$&mid"
    alterparam level1 = $&before
    alterparam level2 = $mid
    alterparam level3 = $mid
    alterparam level4 = $mid
    alterparam level5 = $mid
    reset
    tran 1p 285p
    meas tran trial_p find v(outp) at=279p
    meas tran trial_n find v(outn) at=279p
    if trial_p > trial_n
      set high = "$mid"
    else
      set low = "$mid"
    end
    destroy all
  end
  let low = $low
  let high = $high
  let threshold = (low + high) / 2
  if abs(threshold) > 0.316
    echo threshold of code $code at the end of the span
  else
    let found = $found + 1
    set found = "$&found"
  end
  if $code = 0
    set t0 = "$&threshold"
  end
  if $code = -32
    set tm32 = "$&threshold"
  end
  if $code = 31
    set t31 = "$&threshold"
  end
  if $code = 63
    set t63 = "$&threshold"
  end
  if $code = -64
    set tm64 = "$&threshold"
  end
end

* resolve time 20 mV and 10 mV beyond the threshold, each after the opposite decision
set slow20 = 0
set slow10 = 0
set right = 0
foreach code 0 -64 63
  if $code = 0
    let threshold = $t0
    set lines = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 )
  end
  if $code = -64
    let threshold = $tm64
    set lines = ( 0 0 0 0 0 0 1 0 0 0 0 0 0 )
  end
  if $code = 63
    let threshold = $t63
    set lines = ( 0 0 0 0 0 0 0 1 1 1 1 1 1 )
  end
  alterparam dac_p0 = $lines[1]
  alterparam dac_p1 = $lines[2]
  alterparam dac_p2 = $lines[3]
  alterparam dac_p3 = $lines[4]
  alterparam dac_p4 = $lines[5]
  alterparam dac_p5 = $lines[6]
  alterparam dac_p6 = $lines[7]
  alterparam dac_n0 = $lines[8]
  alterparam dac_n1 = $lines[9]
  alterparam dac_n2 = $lines[10]
  alterparam dac_n3 = $lines[11]
  alterparam dac_n4 = $lines[12]
  alterparam dac_n5 = $lines[13]
  let level = threshold - 0.02
  alterparam level1 = $&level
  let level = threshold + 0.02
  alterparam level2 = $&level
  let level = threshold - 0.02
  alterparam level3 = $&level
  let level = threshold + 0.01
  alterparam level4 = $&level
  let level = threshold - 0.01
  alterparam level5 = $&level
  reset
  tran 0.5p 680p
  meas tran up20 trig v(clk) val=$half rise=1 td=200p targ v(outp) val=$half rise=1 td=200p
  meas tran down20 trig v(clk) val=$half rise=1 td=325p targ v(outn) val=$half rise=1 td=325p
  meas tran up10 trig v(clk) val=$half rise=1 td=450p targ v(outp) val=$half rise=1 td=450p
  meas tran down10 trig v(clk) val=$half rise=1 td=575p targ v(outn) val=$half rise=1 td=575p
  meas tran right_up20 find v(outp) at=279p
  meas tran right_down20 find v(outn) at=404p
  meas tran right_up10 find v(outp) at=529p
  meas tran right_down10 find v(outn) at=654p
  if right_up20 > $half & right_down20 > $half & right_up10 > $half & right_down10 > $half
    let right = $right + 1
    set right = "$&right"
  end
  let slow = $slow20
  if up20 > slow
    let slow = up20
  end
  if down20 > slow
    let slow = down20
  end
  set slow20 = "$&slow"
  let slow = $slow10
  if up10 > slow
    let slow = up10
  end
  if down10 > slow
    let slow = down10
  end
  set slow10 = "$&slow"
  destroy all
end

* supply of the bias and of one DAC at full code, its sink current included
op
let bias_power_uw = -i(vddbias) * v(vdd) * 1e6
let dac_power_uw = i(vssdac) * v(vdd) * 1e6

* figures
let common_mode_v = $cm
let threshold_code0_mv = $t0 * 1e3
let threshold_plus63_mv = $t63 * 1e3
let threshold_minus64_mv = $tm64 * 1e3
print common_mode_v threshold_code0_mv threshold_plus63_mv threshold_minus64_mv
print bias_power_uw dac_power_uw
if $found = 5
  let dac_step_mv = ($t31 - $tm32) / 63 * 1e3
  let dac_reach_mv = abs($t63) * 1e3
  if abs($tm64) < abs($t63)
    let dac_reach_mv = abs($tm64) * 1e3
  end
  print dac_step_mv dac_reach_mv
end
if $right = 3
  let resolve_ps = $slow20 * 1e12
  let resolve_10mv_ps = $slow10 * 1e12
  print resolve_ps resolve_10mv_ps
else
  echo a resolve run decided the wrong way
end
.endc
.end
