* The array's own extraction, cut down by hand to two groups a side, with a
* ring dummy on VSS
.subckt tousar_cdac TOPP TOPN BP1 BP0 BN1 BN0 VCM VSS
Cw0 BP0 BP1 2f
Cw1 BP0 TOPP 0.5f
Cw2 BP1 TOPP 1f
Cw3 TOPP untied_substrate 30f
Cw4 BP1 untied_substrate 3f
Cw5 BN0 TOPP 0.25f
Cw6 TOPN untied_substrate 30f
Cw7 BN1 untied_substrate 3f
Rsubstrate untied_substrate 0 1m
X0 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends tousar_cdac
