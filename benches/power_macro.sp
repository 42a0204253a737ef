Tousar macro power bench: the extracted macro, its logic as transistors, on the power bench's conversions

.include benches/harness.sp
.include benches/nine_inputs.sp

* the conversions of the power bench
.param code0 = 32
.param code1 = 128
.param code2 = 384
.param code3 = 640
.param code4 = 896
.param code5 = 896
.param code6 = 896
.param code7 = 896
.param code8 = 896
.include analog/tousar.spice

* the logic draws from VDD inside the macro, so its share is not apart here
Xdut vdd vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar

* one driver on a VREF source of its own, for the driver's share of a
* bottom plate's capacitance at this corner
Vprobe_vref probe_vref 0 {vref}
Vprobe_up probe_up 0 pwl(0 0 1u 0 1.001u {vdd})
Xprobe_driver probe_up vss probe_bottom probe_vref vcm vdd vss tousar_driver

* one array unit on a ramp, for the unit capacitance of this corner
Vunit_ramp unit_top 0 pwl(0 0 1u 1)
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(eoc) i(vvdd) i(vvref) i(vvcm) i(vunit_ramp) i(vprobe_vref) v(probe_vref) v(vcm)
save v(xdut.xcore_topp) v(xdut.xcore_topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 25.63u 0 20n
rusage trantime tranpoints
meas tran unit_current find i(vunit_ramp) at=0.5u
let unit_capacitance_ff = -unit_current / 1e6 * 1e15
echo "unit_capacitance_ff = $&unit_capacitance_ff"
meas tran driver_charge integ i(vprobe_vref) from=0.9u to=1.5u
let swing = v(probe_vref)[0] - v(vcm)[0]
let driver_capacitance_ff = -driver_charge / swing * 1e15
echo "driver_capacitance_ff = $&driver_capacitance_ff"
wrdata power.txt v(eoc) i(vvdd) i(vvref) i(vvcm)
wrdata codes.txt v(clk) v(eoc) v(xdut.xcore_topp) v(xdut.xcore_topn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
