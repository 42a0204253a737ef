Tousar comparator energy of one decision, split by where the charge from VDD goes
* The set-up is that of the decision bench. The split is taken over the
* +0.23 mV decision, from 5 ns before its evaluation to 5 ns before the
* next one, so the window holds one evaluation and the reset that clears it.
* The deck writes every node voltage and device current over that window,
* and tousar.comparator_energy finds each device by the nets it joins, so
* the split reads the schematic and the extracted comparator alike.

.param per = 416.67n
.param small = 0.23m
.param large = 10m
.options savecurrents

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

* VSS through its own zero source, so its charge can be counted
vvss vss 0 0
xdut inp inn clkc outp outn vdd vss tousar_comparator

* Flip-flop D pin (2 fF in the tt Liberty) and 3 fF of wire, estimates
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Only the window and a margin are kept. Some saved device quantities
* have no points in a transient, and wrdata refuses them. The run stops
* 50 ns short of the next clock edge, because a stop 10 ps before it
* failed on a timestep too small at tt.
tran 10p 1.2u 0.6u 50p
remzerovec
wrdata energy.txt all
.endc

.end
