Tousar model block run: the sampling gate on its real load, holding a near-Nyquist sine

.include benches/model_frame.sp

* -0.5 dB of a 1.165 V full scale at 15/32 of 200 kS/s, so that 32 frames hold
* 32 phases spread evenly over the sine
.param amplitude = 1.0998
.param fin = {15 / 32 / tframe}

* the sine, 100 ohm a side
Vinp inp_source 0 sin({vcm} {amplitude / 2} {fin})
Rinp inp_source vinp 100
Vinn inn_source 0 sin({vcm} {-amplitude / 2} {fin})
Rinn inn_source vinn 100

* comparator held in reset and every bottom plate at VCM, as up to the first evaluation
Vclkc clkc 0 {vdd}
Vhold hold 0 0

.include analog/tousar.spice
Xanalog vdd vss vref vcm vinp vinn sample clkc cmp
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold tousar_analog
Ccmp cmp 0 2f

.option method=gear klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xanalog.topp) v(xanalog.topn)
let tstop = 0.5 / 2.4e6 + 32 * 12 / 2.4e6
tran 1n $&tstop 0 20n
rusage trantime tranpoints
wrdata sampling.txt v(xanalog.topp) v(xanalog.topn)
.endc
.end
