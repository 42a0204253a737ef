* Tousar 10-bit SAR ADC, top level
.subckt tousar VDD VSS VREF VCM VINP VINN CLK RST_N TEST_EN SCAN_EN SCAN_IN
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT
Xcore VDD VSS VREF VCM VINP VINN SAMPLE CLKC CMP
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 tousar_analog
Xsar CLK RST_N TEST_EN SCAN_EN SCAN_IN CMP SAMPLE CLKC
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT VDD VSS tousar_sar
.ends tousar

* The logic's supply is a port of its own here only so that the power bench can
* measure the logic's share. The macro ties it to VDD.
.subckt tousar_core VDD VDD_LOGIC VSS VREF VCM VINP VINN CLK RST_N TEST_EN SCAN_EN SCAN_IN
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT
Xcore VDD VSS VREF VCM VINP VINN SAMPLE CLKC CMP
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 tousar_analog
Xsar CLK RST_N TEST_EN SCAN_EN SCAN_IN CMP SAMPLE CLKC
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT VDD_LOGIC VSS tousar_sar
.ends tousar_core

* The converter with its logic co-simulated in Icarus, for the long benches. A deck
* that uses it also includes $ROOT/build/logic/tousar_sar_cosim.spice. Its ports are those
* of tousar, so a bench changes only the subcircuit it instantiates.
.subckt tousar_cosim VDD VSS VREF VCM VINP VINN CLK RST_N TEST_EN SCAN_EN SCAN_IN
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT
Xcore VDD VSS VREF VCM VINP VINN SAMPLE CLKC CMP
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 tousar_analog
Xsar CLK RST_N TEST_EN SCAN_EN SCAN_IN CMP SAMPLE CLKC
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC DEC SCAN_OUT VDD VSS tousar_sar_cosim
.ends tousar_cosim

* Analog blocks, shared by every top
.subckt tousar_analog VDD VSS VREF VCM VINP VINN SAMPLE CLKC CMP
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0

* sampling gate and array
Xsample VINP VINN TOPP TOPN SAMPLE VDD VSS tousar_sample
Xcdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCM VSS tousar_cdac

* comparator
Xcomparator TOPP TOPN CLKC CMP CMPN VDD VSS tousar_comparator

* bottom-plate drivers, the N side takes UP and DN crossed
XdriverP8 UP8 DN8 BP8 VREF VCM VDD VSS tousar_driver
XdriverN8 DN8 UP8 BN8 VREF VCM VDD VSS tousar_driver
XdriverP7 UP7 DN7 BP7 VREF VCM VDD VSS tousar_driver
XdriverN7 DN7 UP7 BN7 VREF VCM VDD VSS tousar_driver
XdriverP6 UP6 DN6 BP6 VREF VCM VDD VSS tousar_driver
XdriverN6 DN6 UP6 BN6 VREF VCM VDD VSS tousar_driver
XdriverP5 UP5 DN5 BP5 VREF VCM VDD VSS tousar_driver
XdriverN5 DN5 UP5 BN5 VREF VCM VDD VSS tousar_driver
XdriverP4 UP4 DN4 BP4 VREF VCM VDD VSS tousar_driver
XdriverN4 DN4 UP4 BN4 VREF VCM VDD VSS tousar_driver
XdriverP3 UP3 DN3 BP3 VREF VCM VDD VSS tousar_driver
XdriverN3 DN3 UP3 BN3 VREF VCM VDD VSS tousar_driver
XdriverP2 UP2 DN2 BP2 VREF VCM VDD VSS tousar_driver
XdriverN2 DN2 UP2 BN2 VREF VCM VDD VSS tousar_driver
XdriverP1 UP1 DN1 BP1 VREF VCM VDD VSS tousar_driver
XdriverN1 DN1 UP1 BN1 VREF VCM VDD VSS tousar_driver
XdriverP0 UP0 DN0 BP0 VREF VCM VDD VSS tousar_driver
XdriverN0 DN0 UP0 BN0 VREF VCM VDD VSS tousar_driver

.ends tousar_analog
