Tousar hold droop over 4.6 us with the input at each end of the range, and the sampled error across it

.param tclk = {1 / 2.4e6}
.param tq = 1n
.param warm = 520n
.param ta0 = 1u
.param ra2 = {ta0 + 2 * tclk}
.param ra3 = {ta0 + 3 * tclk}
.param tb0 = 6.5u
.param rb2 = {tb0 + 2 * tclk}
.param rb3 = {tb0 + 3 * tclk}
.param tc0 = 12u
.param tshort = 1.3u
.param swing = 0.57

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* Inputs through 100 ohm a side: +0.57 V a side for the first long frame,
* -0.57 V for the second, then seven short frames at three quarters, half
* and a quarter of that, zero, and the same below.
Vinp inp_source 0 pwl(0 {vcm + swing} {tb0} {vcm + swing} {tb0 + 1n} {vcm - swing}
+ {tc0 + 0 * tshort} {vcm - swing} {tc0 + 0 * tshort + 1n} {vcm + 0.75 * swing}
+ {tc0 + 1 * tshort} {vcm + 0.75 * swing} {tc0 + 1 * tshort + 1n} {vcm + 0.5 * swing}
+ {tc0 + 2 * tshort} {vcm + 0.5 * swing} {tc0 + 2 * tshort + 1n} {vcm + 0.25 * swing}
+ {tc0 + 3 * tshort} {vcm + 0.25 * swing} {tc0 + 3 * tshort + 1n} {vcm}
+ {tc0 + 4 * tshort} {vcm} {tc0 + 4 * tshort + 1n} {vcm + -0.25 * swing}
+ {tc0 + 5 * tshort} {vcm + -0.25 * swing} {tc0 + 5 * tshort + 1n} {vcm + -0.5 * swing}
+ {tc0 + 6 * tshort} {vcm + -0.5 * swing} {tc0 + 6 * tshort + 1n} {vcm + -0.75 * swing}
+ )
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 {vcm - swing} {tb0} {vcm - swing} {tb0 + 1n} {vcm + swing}
+ {tc0 + 0 * tshort} {vcm + swing} {tc0 + 0 * tshort + 1n} {vcm - 0.75 * swing}
+ {tc0 + 1 * tshort} {vcm - 0.75 * swing} {tc0 + 1 * tshort + 1n} {vcm - 0.5 * swing}
+ {tc0 + 2 * tshort} {vcm - 0.5 * swing} {tc0 + 2 * tshort + 1n} {vcm - 0.25 * swing}
+ {tc0 + 3 * tshort} {vcm - 0.25 * swing} {tc0 + 3 * tshort + 1n} {vcm}
+ {tc0 + 4 * tshort} {vcm} {tc0 + 4 * tshort + 1n} {vcm - -0.25 * swing}
+ {tc0 + 5 * tshort} {vcm - -0.25 * swing} {tc0 + 5 * tshort + 1n} {vcm - -0.5 * swing}
+ {tc0 + 6 * tshort} {vcm - -0.5 * swing} {tc0 + 6 * tshort + 1n} {vcm - -0.75 * swing}
+ )
Rinn inn_source vinn 100

* SAMPLE through 50 ohm: one warm-up pulse, then two cycles high at the
* start of each frame
Vsample sample_source 0 pwl(0 0 20n 0 21n {vdd} {warm} {vdd} {warm + 1n} 0
+ {ta0 + tq} 0 {ta0 + tq + 1n} {vdd} {ra2 + tq} {vdd} {ra2 + tq + 1n} 0
+ {tb0 + tq} 0 {tb0 + tq + 1n} {vdd} {rb2 + tq} {vdd} {rb2 + tq + 1n} 0
+ {tc0 + 0 * tshort + tq} 0 {tc0 + 0 * tshort + tq + 1n} {vdd} {tc0 + 0 * tshort + 2 * tclk + tq} {vdd} {tc0 + 0 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 1 * tshort + tq} 0 {tc0 + 1 * tshort + tq + 1n} {vdd} {tc0 + 1 * tshort + 2 * tclk + tq} {vdd} {tc0 + 1 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 2 * tshort + tq} 0 {tc0 + 2 * tshort + tq + 1n} {vdd} {tc0 + 2 * tshort + 2 * tclk + tq} {vdd} {tc0 + 2 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 3 * tshort + tq} 0 {tc0 + 3 * tshort + tq + 1n} {vdd} {tc0 + 3 * tshort + 2 * tclk + tq} {vdd} {tc0 + 3 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 4 * tshort + tq} 0 {tc0 + 4 * tshort + tq + 1n} {vdd} {tc0 + 4 * tshort + 2 * tclk + tq} {vdd} {tc0 + 4 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 5 * tshort + tq} 0 {tc0 + 5 * tshort + tq + 1n} {vdd} {tc0 + 5 * tshort + 2 * tclk + tq} {vdd} {tc0 + 5 * tshort + 2 * tclk + tq + 1n} 0
+ {tc0 + 6 * tshort + tq} 0 {tc0 + 6 * tshort + tq + 1n} {vdd} {tc0 + 6 * tshort + 2 * tclk + tq} {vdd} {tc0 + 6 * tshort + 2 * tclk + tq + 1n} 0
+ )
Rsample sample_source sample 50
Cwire_sample sample vss 10f

* In the long frames every group takes its final state for the input at
* R3, so the top plates sit near VCM, with the most voltage across the open
* gate, for the whole hold. That is 504 units down and 7 up a side in the
* first frame (code 1009) and the reverse in the second (code 14). The
* short frames move nothing.
Vdn8 dn8_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn8 dn8_source dn8 50
Cwire_dn8 dn8 vss 10f
Vup8 up8_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup8 up8_source up8 50
Cwire_up8 up8 vss 10f
Vdn7 dn7_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn7 dn7_source dn7 50
Cwire_dn7 dn7 vss 10f
Vup7 up7_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup7 up7_source up7 50
Cwire_up7 up7 vss 10f
Vdn6 dn6_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn6 dn6_source dn6 50
Cwire_dn6 dn6 vss 10f
Vup6 up6_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup6 up6_source up6 50
Cwire_up6 up6 vss 10f
Vdn5 dn5_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn5 dn5_source dn5 50
Cwire_dn5 dn5 vss 10f
Vup5 up5_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup5 up5_source up5 50
Cwire_up5 up5 vss 10f
Vdn4 dn4_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn4 dn4_source dn4 50
Cwire_dn4 dn4 vss 10f
Vup4 up4_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup4 up4_source up4 50
Cwire_up4 up4 vss 10f
Vdn3 dn3_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rdn3 dn3_source dn3 50
Cwire_dn3 dn3 vss 10f
Vup3 up3_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rup3 up3_source up3 50
Cwire_up3 up3 vss 10f
Vdn2 dn2_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rdn2 dn2_source dn2 50
Cwire_dn2 dn2 vss 10f
Vup2 up2_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rup2 up2_source up2 50
Cwire_up2 up2 vss 10f
Vdn1 dn1_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rdn1 dn1_source dn1 50
Cwire_dn1 dn1 vss 10f
Vup1 up1_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rup1 up1_source up1 50
Cwire_up1 up1 vss 10f
Vdn0 dn0_source 0 pwl(0 0 {rb3 + tq} 0 {rb3 + tq + 1n} {vdd} {tc0 + tq} {vdd} {tc0 + tq + 1n} 0)
Rdn0 dn0_source dn0 50
Cwire_dn0 dn0 vss 10f
Vup0 up0_source 0 pwl(0 0 {ra3 + tq} 0 {ra3 + tq + 1n} {vdd} {tb0 + tq} {vdd} {tb0 + tq + 1n} 0)
Rup0 up0_source up0 50
Cwire_up0 up0 vss 10f
XdriverP8 up8 dn8 bp8 vref vcm vdd vss tousar_driver
XdriverN8 dn8 up8 bn8 vref vcm vdd vss tousar_driver
XdriverP7 up7 dn7 bp7 vref vcm vdd vss tousar_driver
XdriverN7 dn7 up7 bn7 vref vcm vdd vss tousar_driver
XdriverP6 up6 dn6 bp6 vref vcm vdd vss tousar_driver
XdriverN6 dn6 up6 bn6 vref vcm vdd vss tousar_driver
XdriverP5 up5 dn5 bp5 vref vcm vdd vss tousar_driver
XdriverN5 dn5 up5 bn5 vref vcm vdd vss tousar_driver
XdriverP4 up4 dn4 bp4 vref vcm vdd vss tousar_driver
XdriverN4 dn4 up4 bn4 vref vcm vdd vss tousar_driver
XdriverP3 up3 dn3 bp3 vref vcm vdd vss tousar_driver
XdriverN3 dn3 up3 bn3 vref vcm vdd vss tousar_driver
XdriverP2 up2 dn2 bp2 vref vcm vdd vss tousar_driver
XdriverN2 dn2 up2 bn2 vref vcm vdd vss tousar_driver
XdriverP1 up1 dn1 bp1 vref vcm vdd vss tousar_driver
XdriverN1 dn1 up1 bn1 vref vcm vdd vss tousar_driver
XdriverP0 up0 dn0 bp0 vref vcm vdd vss tousar_driver
XdriverN0 dn0 up0 bn0 vref vcm vdd vss tousar_driver

* comparator held in reset as the array's load
Vclkc clkc_source 0 {vdd}
Rclkc clkc_source clkc 50
Cwire_cmp cmp vss 5f
Cwire_cmpn cmpn vss 5f

Xsample vinp vinn topp topn sample vdd vss tousar_sample
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vss tousar_cdac
Xcomparator topp topn clkc cmp cmpn vdd vss tousar_comparator

* Gear and a tight reltol, because with the defaults the held value of one
* side moved by 1.4 mV with the extracted gate and the two ends differed by
* 0.5 LSB from a run at reltol 1e-4.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(inp_source) v(inn_source) v(vcm_source)
tran 1n 21.1u 0 2n
rusage trantime tranpoints
let vdiff = v(topp) - v(topn)
let vcommon = (v(topp) + v(topn)) / 2
let vinput = v(inp_source) - v(inn_source)

let tclk = 1 / 2.4e6
let hold = 4.6u
let moved = 497
let failures = 0

* long frames: droop and the sampled error at both ends
foreach frame 0 1
  let start = 1u + $frame * 5.5u
  let r2 = start + 2 * tclk
  let r3 = start + 3 * tclk
  let before = r3 - 2n
  let settled = r3 + 100n
  let last = r2 + hold
  let vd_before = 1e9
  let vd_settled = 1e9
  let vd_last = 1e9
  meas tran vd_before find vdiff at=$&before
  meas tran vd_settled find vdiff at=$&settled
  meas tran vd_last find vdiff at=$&last
  meas tran vc_before find vcommon at=$&before
  meas tran vi_before find vinput at=$&before
  meas tran vcm_level find v(vcm_source) at=$&before
  if vd_before > 10 | vd_settled > 10 | vd_last > 10
    let failures = failures + 1
  end

  * The change from R3 + 100 ns to the end of the hold is scaled to the
  * whole 4.6 us. The gate leaks least before R3, so this overstates droop.
  let lsb = abs(vd_settled - vd_before) / moved
  let droop = (vd_last - vd_settled) / lsb * hold / (last - settled)
  let sampled_error = (vd_before - vi_before) / lsb
  let common_shift = (vc_before - vcm_level) * 1000
  if $frame = 0
    let lsb_top = lsb
    let droop_top = droop
    let input_top = vi_before
    let error_top = vd_before - vi_before
    echo "droop_top_input_lsb = $&droop"
  else
    let droop_bottom = droop
    let input_bottom = vi_before
    let error_bottom = vd_before - vi_before
    echo "droop_bottom_input_lsb = $&droop"
  end
  echo "sampled_error_lsb_frame$frame = $&sampled_error"
  echo "common_shift_mv_frame$frame = $&common_shift"
end

let worst = abs(droop_top)
if abs(droop_bottom) > worst
  let worst = abs(droop_bottom)
end
let lsb_mv = lsb_top * 1000

* Short frames: the sampled error against the line through the two ends.
* Its departure from that line is what the gate adds to the converter's
* endpoint-fit error.
let slope = (error_top - error_bottom) / (input_top - input_bottom)
let inl_max = 0
foreach step 0 1 2 3 4 5 6
  let start = 12u + $step * 1.3u
  let probe = start + 2 * tclk + 300n
  let vd_short = 1e9
  meas tran vd_short find vdiff at=$&probe
  meas tran vi_short find vinput at=$&probe
  if vd_short > 10
    let failures = failures + 1
  end
  let error_short = vd_short - vi_short
  let inl = (error_short - error_bottom - slope * (vi_short - input_bottom)) / lsb_top
  echo "sampling_inl_lsb_step$step = $&inl"
  if abs(inl) > inl_max
    let inl_max = abs(inl)
  end
end

echo "lsb_mv = $&lsb_mv"
echo "droop_measure_failures = $&failures"
echo "droop_lsb = $&worst"
echo "sampling_inl_lsb = $&inl_max"
.endc
.end
