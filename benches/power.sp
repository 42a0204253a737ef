Tousar power bench: eight conversions on bin centres across full scale after one to settle

.include benches/harness.sp
.param tchange = {tfirst + 6 * tclk}
.param tedge = 10n

* centres of eight bins of 128 codes, the first converted twice
.param code0 = 64
.param code1 = 64
.param code2 = 192
.param code3 = 320
.param code4 = 448
.param code5 = 576
.param code6 = 704
.param code7 = 832
.param code8 = 960
.param vid0 = {(code0 - 511.5) * lsb}
.param vid1 = {(code1 - 511.5) * lsb}
.param vid2 = {(code2 - 511.5) * lsb}
.param vid3 = {(code3 - 511.5) * lsb}
.param vid4 = {(code4 - 511.5) * lsb}
.param vid5 = {(code5 - 511.5) * lsb}
.param vid6 = {(code6 - 511.5) * lsb}
.param vid7 = {(code7 - 511.5) * lsb}
.param vid8 = {(code8 - 511.5) * lsb}

.include analog/tousar.spice

* the logic on a supply source of its own, for its share
Vvdd_logic vdd_logic 0 {vdd}

* test inputs held low through 50 ohm
Vtest test_source 0 0
Rtest test_source test_en 50
Rscan_en test_source scan_en 50
Rscan_in test_source scan_in 50

* input steps half way through each conversion, 100 ohm a side
Vinp inp_source 0 pwl(0 {vcm + vid0 / 2}
+ {tchange + 0 * tframe} {vcm + vid0 / 2} {tchange + 0 * tframe + tedge} {vcm + vid1 / 2}
+ {tchange + 1 * tframe} {vcm + vid1 / 2} {tchange + 1 * tframe + tedge} {vcm + vid2 / 2}
+ {tchange + 2 * tframe} {vcm + vid2 / 2} {tchange + 2 * tframe + tedge} {vcm + vid3 / 2}
+ {tchange + 3 * tframe} {vcm + vid3 / 2} {tchange + 3 * tframe + tedge} {vcm + vid4 / 2}
+ {tchange + 4 * tframe} {vcm + vid4 / 2} {tchange + 4 * tframe + tedge} {vcm + vid5 / 2}
+ {tchange + 5 * tframe} {vcm + vid5 / 2} {tchange + 5 * tframe + tedge} {vcm + vid6 / 2}
+ {tchange + 6 * tframe} {vcm + vid6 / 2} {tchange + 6 * tframe + tedge} {vcm + vid7 / 2}
+ {tchange + 7 * tframe} {vcm + vid7 / 2} {tchange + 7 * tframe + tedge} {vcm + vid8 / 2})
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 {vcm - vid0 / 2}
+ {tchange + 0 * tframe} {vcm - vid0 / 2} {tchange + 0 * tframe + tedge} {vcm - vid1 / 2}
+ {tchange + 1 * tframe} {vcm - vid1 / 2} {tchange + 1 * tframe + tedge} {vcm - vid2 / 2}
+ {tchange + 2 * tframe} {vcm - vid2 / 2} {tchange + 2 * tframe + tedge} {vcm - vid3 / 2}
+ {tchange + 3 * tframe} {vcm - vid3 / 2} {tchange + 3 * tframe + tedge} {vcm - vid4 / 2}
+ {tchange + 4 * tframe} {vcm - vid4 / 2} {tchange + 4 * tframe + tedge} {vcm - vid5 / 2}
+ {tchange + 5 * tframe} {vcm - vid5 / 2} {tchange + 5 * tframe + tedge} {vcm - vid6 / 2}
+ {tchange + 6 * tframe} {vcm - vid6 / 2} {tchange + 6 * tframe + tedge} {vcm - vid7 / 2}
+ {tchange + 7 * tframe} {vcm - vid7 / 2} {tchange + 7 * tframe + tedge} {vcm - vid8 / 2})
Rinn inn_source vinn 100

Xdut vdd vdd_logic vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar_core

* one array unit on a ramp, for the unit capacitance of this corner
Vunit_ramp unit_top 0 pwl(0 0 1u 1)
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) i(vvdd) i(vvdd_logic) i(vvref) i(vvcm) i(vunit_ramp) v(dout0) v(dout9)
tran 1n 45.63u 0 20n
rusage trantime tranpoints
meas tran unit_current find i(vunit_ramp) at=0.5u
let unit_capacitance_ff = -unit_current * 1e6 * 1e15
echo "unit_capacitance_ff = $&unit_capacitance_ff"
wrdata power.txt v(eoc) i(vvdd) i(vvdd_logic) i(vvref) i(vvcm)
.endc
.end
