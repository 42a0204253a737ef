* A flat extraction of the analog core, cut down by hand: one transistor for
* each block's part, and groups of one unit but group 8's two
.subckt tousar_analog VDD VSS VREF VCM VINP VINN SAMPLE CLKC CMP
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0

* sampling gate
X0 Xsample_SAMPLE_B SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X1 Xsample_SAMPLE_D Xsample_SAMPLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X2 Xsample_SB Xsample_SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 Xsample_S Xsample_SAMPLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X4 TOPP Xsample_S VINP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25
X5 TOPN Xsample_S VINN VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25

* comparator
X6 Xcomparator_OA TOPP Xcomparator_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X7 Xcomparator_OB TOPN Xcomparator_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X8 Xcomparator_TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 CMP Xcomparator_OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 CMPN Xcomparator_OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* drivers
X11 BP8 DN8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 BP7 DN7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X13 BP6 DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 BP5 DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 BP4 DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X16 BP3 DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X17 BP2 DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X18 BP1 DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X19 BP0 DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X20 BN8 UP8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X21 BN7 UP7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X22 BN6 UP6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X23 BN5 UP5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X24 BN4 UP4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X25 BN3 UP3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X26 BN2 UP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X27 BN1 UP1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X28 BN0 UP0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X29 BP8 VCM VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* array, top plates first, and a ring dummy
X30 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X31 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X32 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X33 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X34 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X35 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X36 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X37 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X38 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X39 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X40 TOPP VCM sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X41 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X42 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X43 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X44 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X45 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X46 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X47 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X48 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X49 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X50 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X51 TOPN VCM sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X52 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X53 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4

* wiring: top plates
Cw0 BP8 TOPP 1.6f
Cw1 BP0 TOPP 0.7f
Cw2 BN8 TOPN 1.6f
Cw3 BN0 TOPN 0.7f
Cw4 TOPP VSS 10f
Cw5 TOPN VSS 10f
Cw6 TOPP untied_substrate 30f
Cw7 TOPN untied_substrate 30f
Cw8 TOPP VCM 0.7f
Cw9 TOPN BP8 0.2f
Cw10 TOPP TOPN 0.1f
Cw11 CLKC TOPP 0.031f
Cw12 UP3 TOPN 0.02f
Cw13 Xsample_SB TOPP 0.012f
Cw14 Xsample_S TOPN 0.004f

* wiring: bottom plates and the rest
Cw15 BP8 BP7 2f
Cw16 BP8 VSS 3f
Cw17 BP7 VSS 1f
Cw18 BP6 VSS 1f
Cw19 BP5 VSS 1f
Cw20 BP4 VSS 1f
Cw21 BP3 VSS 1f
Cw22 BP2 VSS 1f
Cw23 BP1 VSS 1f
Cw24 BP0 VSS 1f
Cw25 BN8 untied_substrate 3f
Cw26 BN7 VSS 1f
Cw27 BN6 VSS 1f
Cw28 BN5 VSS 1f
Cw29 BN4 VSS 1f
Cw30 BN3 VSS 1f
Cw31 BN2 VSS 1f
Cw32 BN1 VSS 1f
Cw33 BN0 VSS 1f
Cw34 CMP CMPN 0.5f
Cw35 SAMPLE VSS 2f
Cw36 VSS untied_substrate 20f
Rsubstrate untied_substrate 0 1m
.ends tousar_analog
