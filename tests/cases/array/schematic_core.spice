* The analog core and a small array as schematics: MIM units and no wiring
.subckt tousar_analog VSS VCM VINP VINN SAMPLE BP1 BP0 BN1 BN0
X0 TOPP SAMPLE VINP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25
X1 TOPN SAMPLE VINN VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25
Xcdac TOPP TOPN BP1 BP0 BN1 BN0 VCM VSS small_cdac
CwireSample SAMPLE VSS 10f
.ends tousar_analog

.subckt small_cdac TOPP TOPN BP1 BP0 BN1 BN0 VCM VSS
XP1_0 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XP1_1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XP0_0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPD TOPP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XN1_0 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XN1_1 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XN0_0 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XND TOPN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends small_cdac
