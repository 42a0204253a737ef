* Stand-in for an extracted cell, with an output the netlist leaves open
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
