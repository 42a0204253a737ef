* driver whose pull-down select port is named gnd
.subckt driver_case PULL_UP GND BOT VREF VCM VDD VSS
XMN BOT GND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
Xd up gnd bot vref vcm vdd vss driver_case
