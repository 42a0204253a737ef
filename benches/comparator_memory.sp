Tousar comparator memory of its last decision
* Two successive approximations of the threshold, each trial preceded by a
* decision forced with 10 mV, high for the first search and low for the
* second. Inputs between the two thresholds make decisions that alternate.

.param per = 416.67n

* Supply and common mode
vdd vdd 0 {vdd}
vcmref cmref 0 dc {vcm}

* Clock, reset first
vclk clocksource 0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
rclk clocksource clkc 50

* Inputs, with the top plates as estimated capacitors
vinp inpsource 0 dc {vcm}
vinn innsource 0 dc {vcm}
rinp inpsource inp 100
rinn innsource inn 100
ctopp inp 0 4.7p
ctopn inn 0 4.7p

xdut inp inn clkc outp outn vdd 0 tousar_comparator

* Flip-flop D pin (2 fF in the tt Liberty) and 3 fF of wire, estimates
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1

* First decision at zero input
let period = 416.67e-9
stop when time > 421.67e-9
tran 0.1n 30e-6 0 0.2n
let supply = v(vdd)[0]
let common = v(cmref)[0]
let step = 0
let prior = 1
let after_high_mv = 0
let after_low_mv = 0

* Searches over +-4 mV, after a high and then after a low decision
repeat 2
  let low = -4e-3
  let high = 4e-3
  let force = 10e-3 * prior
  repeat 14
    let positive = common + force / 2
    let negative = common - force / 2
    alter vinp dc = $&positive
    alter vinn dc = $&negative
    let step = step + 1
    let readout = (step + 1) * period + 5e-9
    delete all
    stop when time > $&readout
    resume
    let trial = (low + high) / 2
    let positive = common + trial / 2
    let negative = common - trial / 2
    alter vinp dc = $&positive
    alter vinn dc = $&negative
    let step = step + 1
    let readout = (step + 1) * period + 5e-9
    delete all
    stop when time > $&readout
    resume
    let last = length(time) - 1
    if v(outp)[last] > supply / 2
      let high = trial
    else
      let low = trial
    end
  end
  let threshold = (low + high) / 2 * 1e3
  if prior > 0
    let after_high_mv = threshold
  else
    let after_low_mv = threshold
  end
  let prior = -1
end

* A threshold at a window edge lies outside it, and no figure is printed.
if abs(after_high_mv) < 3.9 & abs(after_low_mv) < 3.9
  let memory_mv = after_high_mv - after_low_mv
  print after_high_mv after_low_mv memory_mv
else
  echo "error: a threshold at the edge of the +-4 mV window"
end
.endc
.end
