Tousar comparator decision time and energy for 0.1 LSB
* Each small decision follows one of the other sign, so the latch must flip.

.param per = 416.67n
.param small = 0.23m
.param large = 10m

* Supply
vdd vdd 0 {vdd}

* Clock, reset first
vclk clocksource 0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
rclk clocksource clkc 50

* Inputs, changed at each rising edge: -10 mV, +0.23 mV, -0.23 mV
vinp inpsource 0 pwl(0 {vcm-large/2} {per} {vcm-large/2} {per+1n} {vcm+small/2}
+ {2*per} {vcm+small/2} {2*per+1n} {vcm-small/2})
vinn innsource 0 pwl(0 {vcm+large/2} {per} {vcm+large/2} {per+1n} {vcm-small/2}
+ {2*per} {vcm-small/2} {2*per+1n} {vcm+small/2})
rinp inpsource inp 100
rinn innsource inn 100

* Top plates, estimate
ctopp inp 0 4.7p
ctopn inn 0 4.7p

xdut inp inn clkc outp outn vdd 0 tousar_comparator

* Flip-flop D pin (2 fF in the tt Liberty) and 3 fF of wire, estimates
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1
tran 10p 1.25u 0 50p
let period = 416.67e-9
let supply = v(vdd)[0]
let half = supply / 2

* Decision times
* A wrong decision finds no crossing before the next rising edge and voids
* the run.
let start1 = 1.5 * period - 5e-9
let start2 = 2.5 * period - 5e-9
let edge2 = 2 * period
let edge3 = 3 * period
meas tran fall1 when v(clkc)=$&half fall=1 from=$&start1
meas tran fall2 when v(clkc)=$&half fall=1 from=$&start2
meas tran rise_outp when v(outp)=$&half rise=1 from=$&fall1 to=$&edge2
meas tran rise_outn when v(outn)=$&half rise=1 from=$&fall2 to=$&edge3
let decision_positive_ns = (rise_outp - fall1) * 1e9
let decision_negative_ns = (rise_outn - fall2) * 1e9
let decision_ns = decision_positive_ns
if decision_negative_ns > decision_ns
  let decision_ns = decision_negative_ns
end
print decision_positive_ns decision_negative_ns decision_ns

* Energy from VDD over each whole clock period
let edge1 = period
meas tran charge_positive integ i(vdd) from=$&edge1 to=$&edge2
meas tran charge_negative integ i(vdd) from=$&edge2 to=$&edge3
let energy_positive_pj = -charge_positive * supply * 1e12
let energy_negative_pj = -charge_negative * supply * 1e12
let energy_pj = energy_positive_pj
if energy_negative_pj > energy_pj
  let energy_pj = energy_negative_pj
end
print energy_positive_pj energy_negative_pj energy_pj
.endc

.end
