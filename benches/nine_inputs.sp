* Tousar nine-input stimulus: test inputs held low and the differential input
* stepped half way through each conversion to the centre of codes code0 .. code8

.param tchange = {tfirst + 6 * tclk}
.param tedge = 10n
.param vid0 = {(code0 - 511.5) * lsb}
.param vid1 = {(code1 - 511.5) * lsb}
.param vid2 = {(code2 - 511.5) * lsb}
.param vid3 = {(code3 - 511.5) * lsb}
.param vid4 = {(code4 - 511.5) * lsb}
.param vid5 = {(code5 - 511.5) * lsb}
.param vid6 = {(code6 - 511.5) * lsb}
.param vid7 = {(code7 - 511.5) * lsb}
.param vid8 = {(code8 - 511.5) * lsb}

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
