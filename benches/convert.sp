Tousar convert bench: nine DC inputs converted one after another in one transient

.include benches/harness.sp
* codes code0 .. code8 are set by runners/convert.py, from benches/nine_codes.sp unless it is given others
.include benches/nine_inputs.sp

.include analog/tousar.spice
.include $ROOT/build/logic/tousar_sar_cosim.spice

Xdut vdd vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar_cosim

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
