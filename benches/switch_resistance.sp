Tousar sampling gate resistance and time constant over the input range, on the array

.param tbase = 50n
.param tslot = 100n
.param tsettle = 60n
.param delta = 0.04

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* Staircase inputs through 100 ohm. At each level the P input steps up by
* delta and the N input, at the mirrored level, steps down, so the array's
* VCM current cancels as it does for a differential input.
Vinp inp_source 0 pwl(0 {0 - delta / 2}
+ {tbase + 0 * tslot + tsettle} {0 - delta / 2} {tbase + 0 * tslot + tsettle + 1n} {0 + delta / 2}
+ {tbase + 1 * tslot} {0 + delta / 2} {tbase + 1 * tslot + 1n} {0.03 - delta / 2}
+ {tbase + 1 * tslot + tsettle} {0.03 - delta / 2} {tbase + 1 * tslot + tsettle + 1n} {0.03 + delta / 2}
+ {tbase + 2 * tslot} {0.03 + delta / 2} {tbase + 2 * tslot + 1n} {0.2 - delta / 2}
+ {tbase + 2 * tslot + tsettle} {0.2 - delta / 2} {tbase + 2 * tslot + tsettle + 1n} {0.2 + delta / 2}
+ {tbase + 3 * tslot} {0.2 + delta / 2} {tbase + 3 * tslot + 1n} {0.3 - delta / 2}
+ {tbase + 3 * tslot + tsettle} {0.3 - delta / 2} {tbase + 3 * tslot + tsettle + 1n} {0.3 + delta / 2}
+ {tbase + 4 * tslot} {0.3 + delta / 2} {tbase + 4 * tslot + 1n} {0.4 - delta / 2}
+ {tbase + 4 * tslot + tsettle} {0.4 - delta / 2} {tbase + 4 * tslot + tsettle + 1n} {0.4 + delta / 2}
+ {tbase + 5 * tslot} {0.4 + delta / 2} {tbase + 5 * tslot + 1n} {0.5 - delta / 2}
+ {tbase + 5 * tslot + tsettle} {0.5 - delta / 2} {tbase + 5 * tslot + tsettle + 1n} {0.5 + delta / 2}
+ {tbase + 6 * tslot} {0.5 + delta / 2} {tbase + 6 * tslot + 1n} {0.6 - delta / 2}
+ {tbase + 6 * tslot + tsettle} {0.6 - delta / 2} {tbase + 6 * tslot + tsettle + 1n} {0.6 + delta / 2}
+ {tbase + 7 * tslot} {0.6 + delta / 2} {tbase + 7 * tslot + 1n} {0.7 - delta / 2}
+ {tbase + 7 * tslot + tsettle} {0.7 - delta / 2} {tbase + 7 * tslot + tsettle + 1n} {0.7 + delta / 2}
+ {tbase + 8 * tslot} {0.7 + delta / 2} {tbase + 8 * tslot + 1n} {0.8 - delta / 2}
+ {tbase + 8 * tslot + tsettle} {0.8 - delta / 2} {tbase + 8 * tslot + tsettle + 1n} {0.8 + delta / 2}
+ {tbase + 9 * tslot} {0.8 + delta / 2} {tbase + 9 * tslot + 1n} {0.9 - delta / 2}
+ {tbase + 9 * tslot + tsettle} {0.9 - delta / 2} {tbase + 9 * tslot + tsettle + 1n} {0.9 + delta / 2}
+ {tbase + 10 * tslot} {0.9 + delta / 2} {tbase + 10 * tslot + 1n} {1 - delta / 2}
+ {tbase + 10 * tslot + tsettle} {1 - delta / 2} {tbase + 10 * tslot + tsettle + 1n} {1 + delta / 2}
+ {tbase + 11 * tslot} {1 + delta / 2} {tbase + 11 * tslot + 1n} {1.17 - delta / 2}
+ {tbase + 11 * tslot + tsettle} {1.17 - delta / 2} {tbase + 11 * tslot + tsettle + 1n} {1.17 + delta / 2}
+ {tbase + 12 * tslot} {1.17 + delta / 2} {tbase + 12 * tslot + 1n} {1.2 - delta / 2}
+ {tbase + 12 * tslot + tsettle} {1.2 - delta / 2} {tbase + 12 * tslot + tsettle + 1n} {1.2 + delta / 2}
+ )
Vinn inn_source 0 pwl(0 {1.2 + delta / 2}
+ {tbase + 0 * tslot + tsettle} {1.2 + delta / 2} {tbase + 0 * tslot + tsettle + 1n} {1.2 - delta / 2}
+ {tbase + 1 * tslot} {1.2 - delta / 2} {tbase + 1 * tslot + 1n} {1.17 + delta / 2}
+ {tbase + 1 * tslot + tsettle} {1.17 + delta / 2} {tbase + 1 * tslot + tsettle + 1n} {1.17 - delta / 2}
+ {tbase + 2 * tslot} {1.17 - delta / 2} {tbase + 2 * tslot + 1n} {1 + delta / 2}
+ {tbase + 2 * tslot + tsettle} {1 + delta / 2} {tbase + 2 * tslot + tsettle + 1n} {1 - delta / 2}
+ {tbase + 3 * tslot} {1 - delta / 2} {tbase + 3 * tslot + 1n} {0.9 + delta / 2}
+ {tbase + 3 * tslot + tsettle} {0.9 + delta / 2} {tbase + 3 * tslot + tsettle + 1n} {0.9 - delta / 2}
+ {tbase + 4 * tslot} {0.9 - delta / 2} {tbase + 4 * tslot + 1n} {0.8 + delta / 2}
+ {tbase + 4 * tslot + tsettle} {0.8 + delta / 2} {tbase + 4 * tslot + tsettle + 1n} {0.8 - delta / 2}
+ {tbase + 5 * tslot} {0.8 - delta / 2} {tbase + 5 * tslot + 1n} {0.7 + delta / 2}
+ {tbase + 5 * tslot + tsettle} {0.7 + delta / 2} {tbase + 5 * tslot + tsettle + 1n} {0.7 - delta / 2}
+ {tbase + 6 * tslot} {0.7 - delta / 2} {tbase + 6 * tslot + 1n} {0.6 + delta / 2}
+ {tbase + 6 * tslot + tsettle} {0.6 + delta / 2} {tbase + 6 * tslot + tsettle + 1n} {0.6 - delta / 2}
+ {tbase + 7 * tslot} {0.6 - delta / 2} {tbase + 7 * tslot + 1n} {0.5 + delta / 2}
+ {tbase + 7 * tslot + tsettle} {0.5 + delta / 2} {tbase + 7 * tslot + tsettle + 1n} {0.5 - delta / 2}
+ {tbase + 8 * tslot} {0.5 - delta / 2} {tbase + 8 * tslot + 1n} {0.4 + delta / 2}
+ {tbase + 8 * tslot + tsettle} {0.4 + delta / 2} {tbase + 8 * tslot + tsettle + 1n} {0.4 - delta / 2}
+ {tbase + 9 * tslot} {0.4 - delta / 2} {tbase + 9 * tslot + 1n} {0.3 + delta / 2}
+ {tbase + 9 * tslot + tsettle} {0.3 + delta / 2} {tbase + 9 * tslot + tsettle + 1n} {0.3 - delta / 2}
+ {tbase + 10 * tslot} {0.3 - delta / 2} {tbase + 10 * tslot + 1n} {0.2 + delta / 2}
+ {tbase + 10 * tslot + tsettle} {0.2 + delta / 2} {tbase + 10 * tslot + tsettle + 1n} {0.2 - delta / 2}
+ {tbase + 11 * tslot} {0.2 - delta / 2} {tbase + 11 * tslot + 1n} {0.03 + delta / 2}
+ {tbase + 11 * tslot + tsettle} {0.03 + delta / 2} {tbase + 11 * tslot + tsettle + 1n} {0.03 - delta / 2}
+ {tbase + 12 * tslot} {0.03 - delta / 2} {tbase + 12 * tslot + 1n} {0 + delta / 2}
+ {tbase + 12 * tslot + tsettle} {0 + delta / 2} {tbase + 12 * tslot + tsettle + 1n} {0 - delta / 2}
+ )
Rinp inp_source vinp 100
Rinn inn_source vinn 100

* gate closed from 10 ns on, driven through 50 ohm
Vsample sample_source 0 pwl(0 0 10n 0 11n {vdd})
Rsample sample_source sample 50

* plates held at VCM, comparator held in reset
Vlow low_source 0 0
Rlow low_source low 50
Vclkc clkc_source 0 {vdd}
Rclkc clkc_source clkc 50

* device under test on its real load
Xsample vinp vinn topp topn sample vdd vss tousar_sample
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vss tousar_cdac
Xcomparator topp topn clkc cmp cmpn vdd vss tousar_comparator
XdriverP8 low low bp8 vref vcm vdd vss tousar_driver
XdriverN8 low low bn8 vref vcm vdd vss tousar_driver
XdriverP7 low low bp7 vref vcm vdd vss tousar_driver
XdriverN7 low low bn7 vref vcm vdd vss tousar_driver
XdriverP6 low low bp6 vref vcm vdd vss tousar_driver
XdriverN6 low low bn6 vref vcm vdd vss tousar_driver
XdriverP5 low low bp5 vref vcm vdd vss tousar_driver
XdriverN5 low low bn5 vref vcm vdd vss tousar_driver
XdriverP4 low low bp4 vref vcm vdd vss tousar_driver
XdriverN4 low low bn4 vref vcm vdd vss tousar_driver
XdriverP3 low low bp3 vref vcm vdd vss tousar_driver
XdriverN3 low low bn3 vref vcm vdd vss tousar_driver
XdriverP2 low low bp2 vref vcm vdd vss tousar_driver
XdriverN2 low low bn2 vref vcm vdd vss tousar_driver
XdriverP1 low low bp1 vref vcm vdd vss tousar_driver
XdriverN1 low low bn1 vref vcm vdd vss tousar_driver
XdriverP0 low low bp0 vref vcm vdd vss tousar_driver
XdriverN0 low low bn0 vref vcm vdd vss tousar_driver
Cwire_sample sample vss 10f
Cwire_cmp cmp vss 5f
Cwire_cmpn cmpn vss 5f

* Second, open gate whose top pins are swept by 0.2 V up and down: the
* current over the slope is the gate's share of top-plate capacitance, and
* the difference of the two ramps removes leakage.
Vprobe_inp probe_inp_source 0 0.03
Rprobe_inp probe_inp_source probe_vinp 100
Vprobe_inn probe_inn_source 0 1.17
Rprobe_inn probe_inn_source probe_vinn 100
Vprobe_top probe_top_source 0 pwl(0 0.5 200n 0.5 400n 0.7 600n 0.7 800n 0.5)
Vprobe_topp probe_top_source probe_topp 0
Vprobe_topn probe_top_source probe_topn 0
Xprobe probe_vinp probe_vinn probe_topp probe_topn vss vdd vss tousar_sample

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(inp_source) v(inn_source) i(vprobe_topp) i(vprobe_topn)
tran 0.1n 1.35u 0 0.1n
rusage trantime tranpoints

let tbase = 50n
let tslot = 100n
let tsettle = 60n
let delta = 0.04
let k = 0
let failures = 0
let tau_max = 0
let tau_min = 1e9
let ron_max = 0

* Time constant from the tail between 30% and 3% of the step left, so the
* 1 ns edge is over. Resistance from the drop across the gate against the
* current in the 100 ohm source at the first of those points.
foreach mv 0 30 200 300 400 500 600 700 800 900 1000 1170 1200
  let level = $mv / 1000
  let tstep = tbase + k * tslot + tsettle + 1n
  let tlimit = tstep + 39n

  let rising30 = level + 0.2 * delta
  let rising3 = level + 0.47 * delta
  let tp30 = -1
  let tp3 = -1
  meas tran tp30 when v(topp)=$&rising30 rise=1 td=$&tstep
  meas tran tp3 when v(topp)=$&rising3 rise=1 td=$&tstep
  let mirror = 1.2 - level
  let falling30 = mirror - 0.2 * delta
  let falling3 = mirror - 0.47 * delta
  let tn30 = -1
  let tn3 = -1
  meas tran tn30 when v(topn)=$&falling30 fall=1 td=$&tstep
  meas tran tn3 when v(topn)=$&falling3 fall=1 td=$&tstep

  if tp30 < tstep | tp3 < tp30 | tp3 > tlimit | tn30 < tstep | tn3 < tn30 | tn3 > tlimit
    let failures = failures + 1
    echo "step at $mv mV not measured"
  else
    meas tran vp_source find v(inp_source) at=$&tp30
    meas tran vp_input find v(vinp) at=$&tp30
    meas tran vp_top find v(topp) at=$&tp30
    meas tran vn_source find v(inn_source) at=$&tn30
    meas tran vn_input find v(vinn) at=$&tn30
    meas tran vn_top find v(topn) at=$&tn30
    let tau_p = (tp3 - tp30) / ln(10) * 1e9
    let tau_n = (tn3 - tn30) / ln(10) * 1e9
    let ron_p = 100 * (vp_input - vp_top) / (vp_source - vp_input)
    let ron_n = 100 * (vn_input - vn_top) / (vn_source - vn_input)
    let mirror_mv = 1200 - $mv
    echo "tau_ns_p_at_$mv = $&tau_p"
    echo "ron_ohm_p_at_$mv = $&ron_p"
    echo "tau_ns_n_at_$&mirror_mv = $&tau_n"
    echo "ron_ohm_n_at_$&mirror_mv = $&ron_n"
    if ron_p > ron_max
      let ron_max = ron_p
    end
    if ron_n > ron_max
      let ron_max = ron_n
    end
    if $mv >= 30 & $mv <= 1170
      if tau_p > tau_max
        let tau_max = tau_p
      end
      if tau_n > tau_max
        let tau_max = tau_n
      end
      if tau_p < tau_min
        let tau_min = tau_p
      end
      if tau_n < tau_min
        let tau_min = tau_n
      end
    end
  end
  let k = k + 1
end

let tau_spread = tau_max - tau_min

* open gate capacitance, up ramp less down ramp over twice the slope
meas tran ip_up avg i(vprobe_topp) from=250n to=350n
meas tran ip_down avg i(vprobe_topp) from=650n to=750n
meas tran in_up avg i(vprobe_topn) from=250n to=350n
meas tran in_down avg i(vprobe_topn) from=650n to=750n
let slope = 0.2 / 200n
let cp_p = (ip_up - ip_down) / (2 * slope) * 1e15
let cp_n = (in_up - in_down) / (2 * slope) * 1e15

echo "switch_measure_failures = $&failures"
echo "tau_worst_ns = $&tau_max"
echo "tau_spread_ns = $&tau_spread"
echo "ron_worst_ohm = $&ron_max"
echo "switch_top_cap_p_ff = $&cp_p"
echo "switch_top_cap_n_ff = $&cp_n"
.endc
.end
