* The analog blocks deciding once a clock, with the groups moved by up0 .. up8 and dn0 .. dn8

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
