Tousar model block run: top-plate noise while tracking and while holding, and the held top-plate capacitance

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* inputs at VCM, 100 ohm a side
Vinp inp_source 0 dc {vcm} ac 1
Rinp inp_source vinp 100
Vinn inn_source 0 dc {vcm}
Rinn inn_source vinn 100

* gate on, comparator in reset, every bottom plate at VCM
Vsample sample 0 {vdd}
Vclkc clkc 0 {vdd}
Vhold hold 0 0

.include analog/tousar.spice
Xanalog vdd vss vref vcm vinp vinn sample clkc cmp
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold tousar_analog
Ccmp cmp 0 2f

* test currents for the held capacitance, silent in .noise
Iprobep 0 xanalog.topp dc 0 ac 0
Iproben 0 xanalog.topn dc 0 ac 0

.control
set num_threads=1
set sqrnoise

* tracking: the gate on
op
noise v(xanalog.topp, xanalog.topn) vinp dec 20 1k 100G 1
setplot noise2
let tracking_noise_mv = sqrt(onoise_total) * 1e3
echo "tracking_noise_mv = $&tracking_noise_mv"

* holding: the gate off, bottom plates held by the drivers' VCM switches
* Integrated from 1 kHz, far above the off gate's own corner, so the charge
* frozen at the sampling edge is left out and only the bounce remains.
alter vsample dc = 0
op
noise v(xanalog.topp, xanalog.topn) vinp dec 20 1k 100G 1
setplot noise4
let bounce_noise_mv = sqrt(onoise_total) * 1e3
echo "bounce_noise_mv = $&bounce_noise_mv"

* held capacitance of each top plate, from its impedance at 1 MHz with the
* bottom plates at VCM
alter iprobep ac = 1
ac lin 1 1Meg 1Meg
let top_p_ff = 1e15 * abs(imag(1 / v(xanalog.topp))) / (2 * pi * 1e6)
echo "top_p_ff = $&top_p_ff"
alter iprobep ac = 0
alter iproben ac = 1
ac lin 1 1Meg 1Meg
let top_n_ff = 1e15 * abs(imag(1 / v(xanalog.topn))) / (2 * pi * 1e6)
echo "top_n_ff = $&top_n_ff"
.endc
.end
