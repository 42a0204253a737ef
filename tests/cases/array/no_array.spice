* A sampling gate's extraction and a ring of dummies: top plates and MIM units,
* but no unit joins a top plate to a bottom plate
.subckt gate_case VINP TOPP SAMPLE VDD VSS
X0 TOPP SAMPLE VINP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25
Cw0 TOPP SAMPLE 0.3f
Cw1 TOPP VSS 2f
.ends gate_case

.subckt ring_case VCM VREF VSS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 VCM VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 VCM VSS 1f
.ends ring_case
