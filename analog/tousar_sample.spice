* Tousar sampling gate: one LVT transmission gate a side onto the top plates

.subckt tousar_sample VINP VINN TOPP TOPN SAMPLE VDD VSS

* Gate drive
* SAMPLE comes from a kit flip-flop, so it sees one small inverter only.
* S reaches the NMOS gates after two stages and SB the PMOS gates after
* three, so both devices open within about one stage delay of each other.
XI1P SAMPLE_B SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N SAMPLE_B SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* drives the 20 fF input of the PMOS-gate inverter
XI2P SAMPLE_D SAMPLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2N SAMPLE_D SAMPLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* SB carries about 280 fF of PMOS gate. The inverter was sized for twice
* that and kept, because neither slower nor faster edges lowered the
* sampled error at every corner.
XI3P SB SAMPLE_D VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XI3N SB SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* S carries about 70 fF of NMOS gate
XI4P S SAMPLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XI4N S SAMPLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* P side gate
* NMOS L = 0.25 um leaks a tenth of L = 0.15 um at ff_hot with the gate at
* the input's 0.03 V, and halo doping gives it no more resistance at ss_cold.
* The PMOS is held to 44 um because its channel charge, released onto the
* plate as it opens, is the largest nonlinear error of the sampled input.
* That costs time-constant spread at ss_cold (3 ns against 2 ns at 88 um)
* and keeps the worst time constant under 5 ns. Drains face the top plate,
* so it gets the fewer diffusion strips. The PMOS n-well stays at VDD.
XSNP TOPP S VINP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16
XSPP TOPP SB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=4
+ ad=6.38 as=9.57 pd=45.16 ps=67.74

* N side gate, the same devices, so that injection at equal inputs is
* common mode
XSNN TOPN S VINN VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16
XSPN TOPN SB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=4
+ ad=6.38 as=9.57 pd=45.16 ps=67.74

.ends tousar_sample
