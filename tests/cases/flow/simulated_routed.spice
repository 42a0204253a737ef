* The cells of tests/cases/flow/routed_buffered.v as sign-off would simulate them
.subckt tousar_sar CLK RST_N TEST_EN SCAN_EN UP3 DN4 SCAN_OUT VDD VSS
Xn001 SCAN_EN TEST_EN VSS VSS VDD VDD n000 sky130_fd_sc_hd__nand2_1
Xclkbuf_0_CLK CLK VSS VSS VDD VDD clknet_0_CLK sky130_fd_sc_hd__clkbuf_4
Xcode_9 clknet_0_CLK n000 RST_N VSS VSS VDD VDD SCAN_OUT open1 sky130_fd_sc_hd__dfrtp_1
Xn002 n000 n000 VSS VSS VDD VDD net1 sky130_fd_sc_hd__nand2_1
Xoutput1 net1 VSS VSS VDD VDD UP3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xhold2 n000 VSS VSS VDD VDD net2 sky130_fd_sc_hd__dlygate4sd3_1
XDN_4 clknet_0_CLK net2 RST_N VSS VSS VDD VDD DN4 open2 sky130_fd_sc_hd__dfrtp_1
Cwire_n000 n000 VSS 1f
.ends tousar_sar
