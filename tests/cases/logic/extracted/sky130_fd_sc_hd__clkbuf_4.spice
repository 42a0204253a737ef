* Stand-in for an extracted cell
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
