* Tousar bottom-plate driver: VREF, VSS or VCM onto one group's plate

.subckt tousar_driver PULL_UP PULL_DOWN BOT VREF VCM VDD VSS

* Pull-up enable
* G_UPB may fall only once VCM_OFF is high, that is after the VCM gate has
* opened. Minimum devices, the load is 10 um of PMOS gate.
XUAP G_UPB PULL_UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUBP G_UPB VCM_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUAN G_UPB PULL_UP UP_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUBN UP_MID VCM_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pull-down enable, same gating
XDAP DN_B PULL_DOWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBP DN_B VCM_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDAN DN_B PULL_DOWN DN_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBN DN_MID VCM_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDIP G_DN DN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDIN G_DN DN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull-up state, fed back to the VCM gate
XOIP UP_ON G_UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOIN UP_ON G_UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCM enable
* NOR of both requests and both output gates: the VCM gate closes only
* after the pull-up and pull-down have opened, so the plate never sees two
* sources at once. Four PMOS in series at twice minimum, because the slow
* rising edge only returns the plate to VCM at the start of sampling.
XVAP V_P1 PULL_UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XVBP V_P2 PULL_DOWN V_P1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XVCP V_P3 UP_ON V_P2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XVDP VCM_ON G_DN V_P3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XVAN VCM_ON PULL_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVBN VCM_ON PULL_DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVCN VCM_ON UP_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVDN VCM_ON G_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVIP VCM_OFF VCM_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVIN VCM_OFF VCM_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output to VREF
* Sized to the pull-down's resistance, not for speed. The comparator kicks
* about 15 mV of common mode onto both top plates as it starts to integrate,
* and that charge leaves through whichever switches hold the bottom plates.
* With a 2 um PMOS (3.8 kohm at ss_cold) against the 740 ohm NMOS, the side
* whose big groups sat at VREF rose 8 mV more than the other for the first
* nanoseconds, and decisions of up to 6 mV went the wrong way at ff_hot.
* At 10 um the comparator's threshold moves by under 0.1 mV between all
* groups at VCM and all switched, at each corner. Two fingers share the
* drain on the plate. One size serves every group.
XPU BOT G_UPB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* Output to VSS, 740 ohm at ss_cold
XPD BOT G_DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output to VCM
* The plates sit here while the input is sampled, so the NMOS sets group 8's
* share of the sampling time constant: 220 ohm at ss_cold on 2.9 pF is
* 0.6 ns. At 0.6 V the PMOS conducts little at any corner, so it is kept
* at 1 um to spare the plate its junction.
XVN BOT VCM_ON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XVP BOT VCM_OFF VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tousar_driver
