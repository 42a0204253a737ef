Tousar model block run: array, sampling gate, drivers and comparator with fixed decisions

.include benches/model_frame.sp

* six frames, decisions all high in even frames and all low in odd ones
* The inputs vid0 to vid5 are set by model/blocks.py, which fits against them.

* inputs, each changed half way through the frame before, 100 ohm a side
.param tchange = {tfirst - 6 * tclk}
Vinp inp_source 0 pwl(0 {vcm + vid0 / 2}
+ {tchange + 1 * tframe} {vcm + vid0 / 2} {tchange + 1 * tframe + 10n} {vcm + vid1 / 2}
+ {tchange + 2 * tframe} {vcm + vid1 / 2} {tchange + 2 * tframe + 10n} {vcm + vid2 / 2}
+ {tchange + 3 * tframe} {vcm + vid2 / 2} {tchange + 3 * tframe + 10n} {vcm + vid3 / 2}
+ {tchange + 4 * tframe} {vcm + vid3 / 2} {tchange + 4 * tframe + 10n} {vcm + vid4 / 2}
+ {tchange + 5 * tframe} {vcm + vid4 / 2} {tchange + 5 * tframe + 10n} {vcm + vid5 / 2})
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 {vcm - vid0 / 2}
+ {tchange + 1 * tframe} {vcm - vid0 / 2} {tchange + 1 * tframe + 10n} {vcm - vid1 / 2}
+ {tchange + 2 * tframe} {vcm - vid1 / 2} {tchange + 2 * tframe + 10n} {vcm - vid2 / 2}
+ {tchange + 3 * tframe} {vcm - vid2 / 2} {tchange + 3 * tframe + 10n} {vcm - vid3 / 2}
+ {tchange + 4 * tframe} {vcm - vid3 / 2} {tchange + 4 * tframe + 10n} {vcm - vid4 / 2}
+ {tchange + 5 * tframe} {vcm - vid4 / 2} {tchange + 5 * tframe + 10n} {vcm - vid5 / 2})
Rinn inn_source vinn 100

.include benches/model_decisions.sp

* group g moves at R(11 - g) and returns to VCM at the next R0
.param tset8 = {tfirst + 3 * tclk + tdq}
.param tset7 = {tfirst + 4 * tclk + tdq}
.param tset6 = {tfirst + 5 * tclk + tdq}
.param tset5 = {tfirst + 6 * tclk + tdq}
.param tset4 = {tfirst + 7 * tclk + tdq}
.param tset3 = {tfirst + 8 * tclk + tdq}
.param tset2 = {tfirst + 9 * tclk + tdq}
.param tset1 = {tfirst + 10 * tclk + tdq}
.param tset0 = {tfirst + 11 * tclk + tdq}
Vdn8 dn8 0 pulse(0 {vdd} {tset8} {tedge} {tedge} {9 * tclk} {2 * tframe})
Vdn7 dn7 0 pulse(0 {vdd} {tset7} {tedge} {tedge} {8 * tclk} {2 * tframe})
Vdn6 dn6 0 pulse(0 {vdd} {tset6} {tedge} {tedge} {7 * tclk} {2 * tframe})
Vdn5 dn5 0 pulse(0 {vdd} {tset5} {tedge} {tedge} {6 * tclk} {2 * tframe})
Vdn4 dn4 0 pulse(0 {vdd} {tset4} {tedge} {tedge} {5 * tclk} {2 * tframe})
Vdn3 dn3 0 pulse(0 {vdd} {tset3} {tedge} {tedge} {4 * tclk} {2 * tframe})
Vdn2 dn2 0 pulse(0 {vdd} {tset2} {tedge} {tedge} {3 * tclk} {2 * tframe})
Vdn1 dn1 0 pulse(0 {vdd} {tset1} {tedge} {tedge} {2 * tclk} {2 * tframe})
Vdn0 dn0 0 pulse(0 {vdd} {tset0} {tedge} {tedge} {1 * tclk} {2 * tframe})
Vup8 up8 0 pulse(0 {vdd} {tset8 + tframe} {tedge} {tedge} {9 * tclk} {2 * tframe})
Vup7 up7 0 pulse(0 {vdd} {tset7 + tframe} {tedge} {tedge} {8 * tclk} {2 * tframe})
Vup6 up6 0 pulse(0 {vdd} {tset6 + tframe} {tedge} {tedge} {7 * tclk} {2 * tframe})
Vup5 up5 0 pulse(0 {vdd} {tset5 + tframe} {tedge} {tedge} {6 * tclk} {2 * tframe})
Vup4 up4 0 pulse(0 {vdd} {tset4 + tframe} {tedge} {tedge} {5 * tclk} {2 * tframe})
Vup3 up3 0 pulse(0 {vdd} {tset3 + tframe} {tedge} {tedge} {4 * tclk} {2 * tframe})
Vup2 up2 0 pulse(0 {vdd} {tset2 + tframe} {tedge} {tedge} {3 * tclk} {2 * tframe})
Vup1 up1 0 pulse(0 {vdd} {tset1 + tframe} {tedge} {tedge} {2 * tclk} {2 * tframe})
Vup0 up0 0 pulse(0 {vdd} {tset0 + tframe} {tedge} {tedge} {1 * tclk} {2 * tframe})

* one array unit on a ramp, for the unit capacitance of this corner
Vunit_ramp unit_top 0 pwl(0 0 1u 1)
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.option method=gear klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xanalog.topp) v(xanalog.topn) i(vunit_ramp)
let tstop = 0.5 / 2.4e6 + 6 * 12 / 2.4e6
tran 1n $&tstop 0 20n
rusage trantime tranpoints
meas tran unit_current find i(vunit_ramp) at=0.5u
let unit_capacitance_ff = -unit_current / 1e6 * 1e15
echo "unit_capacitance_ff = $&unit_capacitance_ff"
wrdata gain.txt v(xanalog.topp) v(xanalog.topn)
.endc
.end
