Tousar testmode bench: transition levels from normal conversions and from single test-mode decisions

* Each transition T(k) is first predicted from one frame's residue and then
* bisected over +-0.5 LSB to 1/16 LSB, in normal mode and in test mode, inside
* one transient. The analog inputs and the scan inputs are DC sources that the
* control block alters between frames, so their steps land while the sampling
* gate is tracking (analog) or half a clock away from the rising edge (scan).

.include benches/harness.sp
.include analog/tousar.spice

* inputs through 100 ohm a side, scan inputs through 50 ohm
Vinp inp_source 0 dc {vcm}
Rinp inp_source vinp 100
Vinn inn_source 0 dc {vcm}
Rinn inn_source vinn 100
Vtest_en test_en_source 0 dc 0
Rtest_en test_en_source test_en 50
Vscan_en scan_en_source 0 dc 0
Rscan_en scan_en_source scan_en 50
Vscan_in scan_in_source 0 dc 0
Rscan_in scan_in_source scan_in 50

Xdut vdd vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar

.control
set num_threads=1
compose transitions values 512 256 768 513
let steps = 4
let frames = steps + 1
let count = length(transitions)
let period = 1 / 2.4e6
let first = period / 2
let total_edges = count * (12 * frames + 11 + 12 * frames) + 2
let tstop = first + total_edges * period
let common = 0.6
let supply = 1.8
let nominal_step = 1.2 / 512 * 0.97
let normal_level = vector(count)
let test_level = vector(count)
let unit_step = vector(count)
let misses = 0
let edge = 0

save v(clk) v(xdut.xcore.topp) v(xdut.xcore.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dec) v(vdd) v(vcm)

* first input, then run to the end of the first frame
let level = (transitions[0] - 512) * nominal_step
let positive = common + level / 2
let negative = common - level / 2
alter vinp dc = $&positive
alter vinn dc = $&negative
let edge = 12
let until = first + edge * period + 5e-9
stop when time > $&until
tran 1n $&tstop 0 20n
let supply = v(vdd)[0]
let common = v(vcm)[0]

* normal mode, one transition after another
let index = 0
while index < count
  let k = transitions[index]
  let trial = 0
  while trial < frames
    let last = length(time) - 1
    let code = 0
    let weight = 1
    let bit = 0
    foreach name dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
      if v($name)[last] > supply / 2
        let code = code + weight
      end
      let weight = weight * 2
    end
    if trial = 0
      * residue before the last two decisions of the frame just ended
      let start = first + (edge - 12) * period
      let at_last = start + 11.5 * period - 5e-9
      let at_previous = start + 10.5 * period - 5e-9
      meas tran plast find v(xdut.xcore.topp) at=$&at_last
      meas tran nlast find v(xdut.xcore.topn) at=$&at_last
      meas tran pprev find v(xdut.xcore.topp) at=$&at_previous
      meas tran nprev find v(xdut.xcore.topn) at=$&at_previous
      let residue = plast - nlast
      let unit = abs(residue - (pprev - nprev))
      let odd = code - 2 * floor(code / 2)
      let predicted = level - residue - (code - odd + 1 - k) * unit
      let low = predicted - unit / 2
      let high = predicted + unit / 2
      let moves_up = 0
    else
      if code >= k
        let high = level
      else
        let low = level
        let moves_up = moves_up + 1
      end
    end
    let trial = trial + 1
    if trial < frames
      let level = (low + high) / 2
    else
      if moves_up = 0 | moves_up = steps
        let misses = misses + 1
      end
      let normal_level[index] = (low + high) / 2
      let unit_step[index] = unit
      if index + 1 < count
        let level = (transitions[index + 1] - 512) * nominal_step
      end
    end
    if trial < frames | index + 1 < count
      let positive = common + level / 2
      let negative = common - level / 2
      alter vinp dc = $&positive
      alter vinn dc = $&negative
      let edge = edge + 12
      let until = first + edge * period + 5e-9
      delete all
      stop when time > $&until
      resume
    end
  end
  let index = index + 1
end

* test mode: load each code by scan, then its frames
let index = 0
while index < count
  let k = transitions[index]
  let rest = k
  let j = 0
  while rest = 2 * floor(rest / 2)
    let rest = rest / 2
    let j = j + 1
  end

  * ten shifts, MSB first, from the edge after this one
  let level = normal_level[index]
  let positive = common + level / 2
  let negative = common - level / 2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  alter vtest_en dc = $&supply
  alter vscan_en dc = $&supply
  let bit = 9
  while bit >= 0
    let value = floor(k / 2 ^ bit) - 2 * floor(k / 2 ^ (bit + 1))
    let drive = value * supply
    alter vscan_in dc = $&drive
    let until = first + (edge + 10 - bit) * period + period / 2
    delete all
    stop when time > $&until
    resume
    let bit = bit - 1
  end
  alter vscan_en dc = 0
  alter vscan_in dc = 0

  * frames start at the first edge after SCAN_EN falls
  let edge = edge + 11
  let trial = 0
  while trial < frames
    let edge = edge + 12
    let until = first + edge * period + 5e-9
    delete all
    stop when time > $&until
    resume
    let last = length(time) - 1
    let above = v(dec)[last] > supply / 2
    if trial = 0
      let decision_time = first + (edge - 12 + 11 - j) * period + period / 2 - 5e-9
      meas tran pj find v(xdut.xcore.topp) at=$&decision_time
      meas tran nj find v(xdut.xcore.topn) at=$&decision_time
      let predicted = level - (pj - nj)
      let low = predicted - unit_step[index] / 2
      let high = predicted + unit_step[index] / 2
      let moves_up = 0
    else
      if above
        let high = level
      else
        let low = level
        let moves_up = moves_up + 1
      end
    end
    let trial = trial + 1
    if trial < frames
      let level = (low + high) / 2
      let positive = common + level / 2
      let negative = common - level / 2
      alter vinp dc = $&positive
      alter vinn dc = $&negative
    end
  end
  if moves_up = 0 | moves_up = steps
    let misses = misses + 1
  end
  let test_level[index] = (low + high) / 2
  let index = index + 1
end

* results
let delta = abs(test_level - normal_level) / unit_step
let index = 0
while index < count
  let k = transitions[index]
  let normal_mv = normal_level[index] * 1e3
  let test_mv = test_level[index] * 1e3
  let delta_lsb = delta[index]
  echo "normal_mv_$&k = $&normal_mv"
  echo "test_mv_$&k = $&test_mv"
  echo "delta_lsb_$&k = $&delta_lsb"
  let index = index + 1
end
let transition_delta_lsb = vecmax(delta)
echo "bracket_misses = $&misses"
rusage trantime
if misses = 0
  echo "transition_delta_lsb = $&transition_delta_lsb"
else
  echo "testmode: a bisection ended at the edge of its window, so no transition is located"
end
.endc
.end
