Tousar convert bench: nine DC inputs converted one after another in one transient

.include benches/harness.sp
.param tchange = {tfirst + 6 * tclk}
.param tedge = 10n

* centres of nine codes of the nominal transfer
.param code0 = 88
.param code1 = 194
.param code2 = 300
.param code3 = 406
.param code4 = 512
.param code5 = 618
.param code6 = 724
.param code7 = 830
.param code8 = 936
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

Xdut vdd vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(eoc) v(xdut.xcore.topp) v(xdut.xcore.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 45.63u 0 20n
rusage trantime tranpoints
wrdata convert.txt v(clk) v(eoc) v(xdut.xcore.topp) v(xdut.xcore.topn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
