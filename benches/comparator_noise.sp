Tousar comparator input-referred noise, an estimate from .noise
* ngspice devices are silent in a transient, so the noise of the integration
* phase is estimated from .noise on a copy biased at its middle.

.param per = 416.67n

* Supply
vdd vdd 0 {vdd}

* Clocked comparator
vclk clocksource 0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
rclk clocksource clkc 50
vinp inpsource 0 dc {vcm}
vinn innsource 0 dc {vcm}
rinp inpsource inp 100
rinn innsource inn 100

* Top plates, estimate
ctopp inp 0 4.7p
ctopn inn 0 4.7p

xdut inp inn clkc outp outn vdd 0 tousar_comparator

* Flip-flop D pin (2 fF in the tt Liberty) and 3 fF of wire, estimates
cloadp outp 0 5f
cloadn outn 0 5f

* Copy held at mid-integration
* Its clock sits low and a kit NMOS on each integrating node sinks the
* pair current, so the pair keeps the drain voltage it had halfway through
* the integration. The top-plate capacitors are left off here, because they
* would roll off the gain and inflate the input-referred density above
* 340 MHz.
vclkb clockbias 0 dc 0
rclkb clockbias clkb 50
vinpb inpbsource 0 dc {vcm} ac 1
vinnb innbsource 0 dc {vcm}
rinpb inpbsource inpb 100
rinnb innbsource innb 100

xbias inpb innb clkb outpb outnb vdd 0 tousar_comparator
cloadpb outpb 0 5f
cloadnb outnb 0 5f

* Long and driven hard, so it passes 20 uA at ff_hot with a modest share of
* the noise, and 0.3 uA at ss_cold
vsink sinkgate 0 dc 0
vsensep xbias.dp sinkp 0
vsensen xbias.dn sinkn 0
xsinkp sinkp sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn sinkn sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Integration phase from the second evaluation
let tstop = 2 * 416.67e-9
tran 10p $&tstop 0 20p
let supply = v(vdd)[0]
let vhalf = supply / 2
set supply = "$&supply"
let drains = (v(xdut.dp) + v(xdut.dn)) / 2
let outputs = (v(xdut.oa) + v(xdut.ob)) / 2
meas tran clock_fall when v(clkc)=$&vhalf fall=2

* Takeover
* The cross-coupled pair has taken over once the latch outputs have left
* reset by 25 mV.
meas tran takeover when outputs=25m rise=1 from=$&clock_fall
meas tran takeover_v find drains at=$&takeover

* Middle of the integration
let level40 = 0.4 * takeover_v
let level50 = 0.5 * takeover_v
let level60 = 0.6 * takeover_v
meas tran time40 when drains=$&level40 rise=1 from=$&clock_fall
meas tran time50 when drains=$&level50 rise=1 from=$&clock_fall
meas tran time60 when drains=$&level60 rise=1 from=$&clock_fall
meas tran tail_mid_v find v(xdut.tail) at=$&time50

* The tail limits the current for the first nanosecond at tt, so the span
* from CLKC falling overstates the integration. T is the shorter of it and
* the takeover voltage over the slope at mid-integration.
let span_clock = takeover - clock_fall
let span_slope = (time60 - time40) / 0.2
let span = span_clock
if span_slope < span_clock
  let span = span_slope
end
if span <= 0
  echo "error: no integration phase found"
  quit 1
end
let integration_ns = span * 1e9
let bandwidth_mhz = 0.5 / span / 1e6
let dp_mid_v = level50
let integration_clock_ns = span_clock * 1e9
let fstop = 0.5 / span
set target = "$&dp_mid_v"
set fstop = "$&fstop"
print integration_ns integration_clock_ns bandwidth_mhz dp_mid_v tail_mid_v

* Sink gate for the mid-integration drain voltage
set low = 0
set high = "$supply"
repeat 30
  let gate = ($low + $high) / 2
  set gate = "$&gate"
  alter vsink dc = $gate
  op
  let drain = v(xbias.dp)
  if drain > $target
    set low = "$gate"
  else
    set high = "$gate"
  end
  destroy
end
op
let bias_drain_error_mv = (v(xbias.dp) - $target) * 1e3
let tail_bias_v = v(xbias.tail)
let side_current_ua = i(vsensep) * 1e6
print bias_drain_error_mv tail_bias_v side_current_ua
if abs(bias_drain_error_mv) > 1
  echo "error: the sinks cannot hold the drains at mid-integration"
  quit 1
end

* Noise from 10 Hz to 1/(2T)
* The bench's resistors and sinks stand in for noiseless integrating
* capacitors and the array, so their share is taken out.
set sqrnoise
noise v(xbias.dp, xbias.dn) vinpb dec 20 10 $fstop 1
setplot noise2
let bench = inoise_total_rinpb + inoise_total_rinnb + inoise_total_rclkb
let bench = bench + "inoise_total.m.xsinkp.msky130_fd_pr__nfet_01v8"
let bench = bench + "inoise_total.m.xsinkn.msky130_fd_pr__nfet_01v8"
let comparator = inoise_total - bench
let input_noise_mv = sqrt(comparator) * 1e3
let bench_share_pct = 100 * bench / inoise_total
print input_noise_mv bench_share_pct

* Input capacitance, integrating and in reset
* The inputs are driven in antiphase, as the array moves them.
alter vinnb acmag = 1
alter vinnb acphase = 180
ac lin 1 $fstop $fstop
let cin_integration_ff = abs(imag(i(vinpb))) / (2 * pi * $fstop) * 1e15
print cin_integration_ff
alter vclkb dc = $supply
ac lin 1 $fstop $fstop
let cin_reset_ff = abs(imag(i(vinpb))) / (2 * pi * $fstop) * 1e15
print cin_reset_ff
.endc

.end
