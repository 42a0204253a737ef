* driver with plain port names and a gnd only in comments and the control block
.subckt driver_case PULL_UP PULL_DOWN BOT VREF VCM VDD VSS
* not a gnd node
XMN BOT PULL_DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.control
let gnd = 0
.endc
