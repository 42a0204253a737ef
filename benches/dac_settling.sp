Tousar DAC settling: group 8 and group 0 steps on the sampled array, error 208 ns after the clock edge

.param tclk = {1 / 2.4e6}
.param tstart = 20n
.param tq = 1n
.param r2 = {tstart + 2 * tclk}
.param r3 = {tstart + 3 * tclk}
.param r11 = {tstart + 11 * tclk}

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* both inputs at VCM through 100 ohm
Vinp inp_source 0 {vcm}
Rinp inp_source vinp 100
Vinn inn_source 0 {vcm}
Rinn inn_source vinn 100

* flip-flop outputs through 50 ohm with 1 ns edges, 1 ns after the clock edge
* SAMPLE falls at R2, DN8 rises at R3 and UP0 at R11. Every other select stays low.
Vsample sample_source 0 pwl(0 0 {tstart + tq} 0 {tstart + tq + 1n} {vdd}
+ {r2 + tq} {vdd} {r2 + tq + 1n} 0)
Rsample sample_source sample 50
Vdn8 dn8_source 0 pwl(0 0 {r3 + tq} 0 {r3 + tq + 1n} {vdd})
Rdn8 dn8_source dn8 50
Vup0 up0_source 0 pwl(0 0 {r11 + tq} 0 {r11 + tq + 1n} {vdd})
Rup0 up0_source up0 50
Vlow low_source 0 0
Rlow low_source low 50

* comparator held in reset as the array's load
Vclkc clkc_source 0 {vdd}
Rclkc clkc_source clkc 50

* device under test: gate, array, drivers and comparator as in the core
Xsample vinp vinn topp topn sample vdd vss tousar_sample
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vss tousar_cdac
Xcomparator topp topn clkc cmp cmpn vdd vss tousar_comparator

XdriverP8 low dn8 bp8 vref vcm vdd vss tousar_driver
XdriverN8 dn8 low bn8 vref vcm vdd vss tousar_driver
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
XdriverP0 up0 low bp0 vref vcm vdd vss tousar_driver
XdriverN0 low up0 bn0 vref vcm vdd vss tousar_driver

* select and comparator wires from the logic, estimates as in the core
Cwire_sample sample vss 10f
Cwire_dn8 dn8 vss 20f
Cwire_up0 up0 vss 20f
Cwire_cmp cmp vss 5f
Cwire_cmpn cmpn vss 5f

* A lone driver, with nothing on its plate but its own devices, pulled from
* VCM to VREF at 100 ns. The charge it draws from VREF over the 0.6 V swing
* is its share of the group's bottom-plate capacitance.
Vprobe_up probe_up_source 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
Rprobe_up probe_up_source probe_up 50
Vprobe_vref vref probe_vref 0
Xprobe probe_up low probe_bot probe_vref vcm vdd vss tousar_driver

.control
set num_threads=1
save v(topp) v(topn) i(vprobe_vref) v(probe_bot)

* The lone driver's charge first, in a short run of its own with a fine
* step: integrated over the long run's points, which ring on the 1 ns edge,
* the same charge came out 2.4 fF at ss_cold, against 32 to 33 fF with a
* step of 0.02 ns or 0.01 ns, tighter tolerances or gear.
tran 0.01n 200n 0 0.02n
meas tran probe_charge integ i(vprobe_vref) from=95n to=195n
meas tran probe_low find v(probe_bot) at=95n
meas tran probe_high find v(probe_bot) at=195n
let driver_cb = probe_charge / (probe_high - probe_low) * 1e15
set driver_cb_ff = "$&driver_cb"

tran 0.5n 5.02u 0 1n
rusage trantime tranpoints
let vdiff = v(topp) - v(topn)

let tclk = 1 / 2.4e6
let r3 = 20n + 3 * tclk
let r11 = 20n + 11 * tclk
let check8 = r3 + 208n
let final8 = r11 - 2n
let check0 = r11 + 208n
let final0 = 20n + 12 * tclk - 2n
let before8 = r3 - 2n
let early8 = r3 + 20n

meas tran vd_before find vdiff at=$&before8
meas tran vd_check8 find vdiff at=$&check8
meas tran vd_early8 find vdiff at=$&early8
meas tran vd_final8 find vdiff at=$&final8
meas tran vd_check0 find vdiff at=$&check0
meas tran vd_final0 find vdiff at=$&final0

* One LSB is the group 8 step over 256 units in this very run.
let lsb = abs(vd_final8 - vd_before) / 256
let step8 = (vd_final8 - vd_before) / lsb
let step0 = (vd_final0 - vd_final8) / lsb
let error8 = abs(vd_check8 - vd_final8) / lsb
let early_error8 = abs(vd_early8 - vd_final8) / lsb
let error0 = abs(vd_check0 - vd_final0) / lsb
let worst = error8
if error0 > worst
  let worst = error0
end
let lsb_mv = lsb * 1000

echo "lsb_mv = $&lsb_mv"
echo "step8_lsb = $&step8"
echo "step0_lsb = $&step0"
echo "group8_error_at_20ns_lsb = $&early_error8"
echo "settling_group8_lsb = $&error8"
echo "settling_group0_lsb = $&error0"
echo "settling_lsb = $&worst"
echo "driver_cb_ff = $driver_cb_ff"
.endc
.end
