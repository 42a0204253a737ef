Tousar kickback bench: comparator threshold with every group at VCM and with every group switched

* The comparator kicks common-mode charge onto both top plates as it starts
* to integrate. That charge leaves through the bottom-plate switches, so if
* the switches of the two sides differ, part of the kick becomes differential
* and moves the threshold with the code held on the array. The bench finds
* the threshold by bisection in two states: every group at VCM (both sides
* alike), and every group switched as for an input near positive full scale
* (P side at VSS, N side at VREF). The shift between them is the
* code-dependent part; the rest is the comparator's own offset at the corner.

* gear, as in the converter benches: the trapezoidal rule rings on floating plates
.option method=gear trtol=1

.param vid = 0
.param switched = 0

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* the input sits at +1 V differential and the sampling gate is open
Vinp vinp 0 {vcm + 0.5}
Vinn vinn 0 {vcm - 0.5}
Vsample sample 0 0

* CLKC through the logic's OR gate as in the converter: reset until 20 ns,
* then one evaluation of 205 ns, about the converter's half period. signoff
* supplies the kit's netlist of the gate, without the extracted capacitance
* that the logic netlist carries, so CLKC falls faster than in the converter
* and the comparator's own offset at ff_hot differs from the converter's.
Vclk clk_source 0 pulse({vdd} 0 20n 1n 1n 205n 420n)
Rclk clk_source clk 50
Xclock clk sample vss vss vdd vdd clkc sky130_fd_sc_hd__or2_2
Cclkc clkc vss 10f

Xsample vinp vinn topp topn sample vdd vss tousar_sample
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss tousar_cdac
Xcomparator topp topn clkc cmp cmpn vdd vss tousar_comparator
* CMP drives a flip-flop's D pin and the logic's wire
Ccmp cmp vss 7f
Ccmpn cmpn vss 5f

* switched = 1 pulls every P-side group down (the N side takes UP and DN crossed)
Vup up 0 0
Vdn dn 0 {switched * vdd}
XdriverP8 up dn bp8 vref vcm vdd vss tousar_driver
XdriverN8 dn up bn8 vref vcm vdd vss tousar_driver
XdriverP7 up dn bp7 vref vcm vdd vss tousar_driver
XdriverN7 dn up bn7 vref vcm vdd vss tousar_driver
XdriverP6 up dn bp6 vref vcm vdd vss tousar_driver
XdriverN6 dn up bn6 vref vcm vdd vss tousar_driver
XdriverP5 up dn bp5 vref vcm vdd vss tousar_driver
XdriverN5 dn up bn5 vref vcm vdd vss tousar_driver
XdriverP4 up dn bp4 vref vcm vdd vss tousar_driver
XdriverN4 dn up bn4 vref vcm vdd vss tousar_driver
XdriverP3 up dn bp3 vref vcm vdd vss tousar_driver
XdriverN3 dn up bn3 vref vcm vdd vss tousar_driver
XdriverP2 up dn bp2 vref vcm vdd vss tousar_driver
XdriverN2 dn up bn2 vref vcm vdd vss tousar_driver
XdriverP1 up dn bp1 vref vcm vdd vss tousar_driver
XdriverN1 dn up bn1 vref vcm vdd vss tousar_driver
XdriverP0 up dn bp0 vref vcm vdd vss tousar_driver
XdriverN0 dn up bn0 vref vcm vdd vss tousar_driver

* top plates 3 mV above VCM, as the sampling gate leaves them; vid in mV
.ic v(topp)={vcm + 0.003 + vid / 2000} v(topn)={vcm + 0.003 - vid / 2000}

.control
set num_threads=1
let misses = 0
let state = 0
while state < 2
  alterparam switched = $&state
  * the bracket: -3 mV must decide low and +3 mV high
  let lo = -3
  let hi = 3
  let dlo = 0
  let dhi = 0
  let side = 0
  while side < 2
    let trial = lo
    if side eq 1
      let trial = hi
    end
    alterparam vid = $&trial
    reset
    tran 20p 226n 0 0.2n
    let out = v(cmp)[length(v(cmp)) - 1]
    let dd = v(topp) - v(topn)
    meas tran before find dd at=19n
    if side eq 0
      if out > 0.8
        let misses = misses + 1
      end
      let dlo = before
    else
      if out < 0.8
        let misses = misses + 1
      end
      let dhi = before
    end
    destroy all
    let side = side + 1
  end
  * ten halvings leave 6 uV of bracket
  let k = 0
  while k < 10
    let mid = (lo + hi) / 2
    alterparam vid = $&mid
    reset
    tran 20p 226n 0 0.2n
    let out = v(cmp)[length(v(cmp)) - 1]
    let dd = v(topp) - v(topn)
    meas tran before find dd at=19n
    if out > 0.8
      let hi = mid
      let dhi = before
    else
      let lo = mid
      let dlo = before
    end
    destroy all
    let k = k + 1
  end
  * the threshold in measured top-plate volts, not in the requested vid
  if state eq 0
    let threshold_vcm_mv = 500 * (dlo + dhi)
  else
    let threshold_switched_mv = 500 * (dlo + dhi)
  end
  let state = state + 1
end
let bracket_misses = misses
print bracket_misses
if misses eq 0
  let threshold_shift_mv = threshold_switched_mv - threshold_vcm_mv
  print threshold_vcm_mv
  print threshold_switched_mv
  print threshold_shift_mv
end
.endc
.end
