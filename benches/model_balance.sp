Tousar model block run: array, sampling gate, drivers and comparator, each frame with its ideal code's decisions

.param tclk = {1 / 2.4e6}
.param tfirst = {tclk / 2}
.param tframe = {12 * tclk}
.param tdq = 0.35n
.param tedge = 0.2n

* The inputs (Vinp, Vinn) and the decisions (up0 to up8, dn0 to dn8) change
* from frame to frame, so model/blocks.py writes them, with the frame count
* as the parameter frames.

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* inputs, 100 ohm a side
Rinp inp_source vinp 100
Rinn inn_source vinn 100

* SAMPLE as its register drives it, high from R0 to R2 of each frame
Vsample sample_source 0 pulse({vdd} 0 {tfirst + 2 * tclk + tdq} {tedge} {tedge} {10 * tclk - tedge} {tframe})
Rsample sample_source sample 50

* CLKC, low while CLK is low in cycles 2 to 11, from the frame's R0 plus one edge
Vclkc clkc_source 0 pwl(0 {vdd}
+ {2.5 * tclk - 1n} {vdd} {2.5 * tclk} 0 {3 * tclk - 1n} 0 {3 * tclk} {vdd}
+ {3.5 * tclk - 1n} {vdd} {3.5 * tclk} 0 {4 * tclk - 1n} 0 {4 * tclk} {vdd}
+ {4.5 * tclk - 1n} {vdd} {4.5 * tclk} 0 {5 * tclk - 1n} 0 {5 * tclk} {vdd}
+ {5.5 * tclk - 1n} {vdd} {5.5 * tclk} 0 {6 * tclk - 1n} 0 {6 * tclk} {vdd}
+ {6.5 * tclk - 1n} {vdd} {6.5 * tclk} 0 {7 * tclk - 1n} 0 {7 * tclk} {vdd}
+ {7.5 * tclk - 1n} {vdd} {7.5 * tclk} 0 {8 * tclk - 1n} 0 {8 * tclk} {vdd}
+ {8.5 * tclk - 1n} {vdd} {8.5 * tclk} 0 {9 * tclk - 1n} 0 {9 * tclk} {vdd}
+ {9.5 * tclk - 1n} {vdd} {9.5 * tclk} 0 {10 * tclk - 1n} 0 {10 * tclk} {vdd}
+ {10.5 * tclk - 1n} {vdd} {10.5 * tclk} 0 {11 * tclk - 1n} 0 {11 * tclk} {vdd}
+ {11.5 * tclk - 1n} {vdd} {11.5 * tclk} 0 {12 * tclk - 1n} 0 {12 * tclk} {vdd}) r=0 td={tfirst + 1n}
Rclkc clkc_source clkc 50

.include analog/tousar.spice
Xanalog vdd vss vref vcm vinp vinn sample clkc cmp
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tousar_analog

* D pin of the register that reads the decision
Ccmp cmp 0 2f

.tran 1n {tfirst + frames * tframe} 0 20n

.option method=gear klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xanalog.topp) v(xanalog.topn)
run
rusage trantime tranpoints
wrdata balance.txt v(xanalog.topp) v(xanalog.topn)
.endc
.end
