* Tousar comparator: PMOS-input StrongARM with a NOR SR latch

.subckt tousar_comparator INP INN CLKC OUTP OUTN VDD VSS

* Tail switch
* Long and narrow on purpose: it limits the pair current at tt and ff_hot,
* where the pair alone would draw 300 uA, and still drops only a few mV at
* the 0.6 uA of ss_cold.
XMTAIL TAIL CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair
* 11 um2 a device gives a 2.5 mV pair sigma from the kit's 5.86 mV um, and
* about 55 fF at the input while integrating. W/L of 29 keeps the ss_cold
* decision within 150 ns, where the pair runs below threshold. The n-well is
* the tail, so no body effect eats the 80 mV of overdrive left at ss_cold.
XM1 DP INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=18 l=0.62 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16
XM2 DN INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=18 l=0.62 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16

* Cross-coupled PMOS
* 2 um2 a device, its 4.2 mV threshold sigma reaching the input at 0.13 of
* its value at tt and 0.28 at ff_hot
XM3 OA OB DP VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XM4 OB OA DN VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7
+ ad=0.812 as=0.812 pd=6.18 ps=6.18

* Cross-coupled NMOS
* LVT, so regeneration starts 0.2 V earlier at ss_cold
XM5 OA OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OB OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail reset
* Holds the tail, and so the pair's n-well, at VSS through every reset and
* through sampling. Left floating, the tail settled wherever the last input
* left it (0.25 V after a long hold, 0.66 V one evaluation later at ff_hot
* with 1 V across the inputs), and the pair's gate charge moved with it: the
* first evaluation shifted a 1 V sampled input by 5.6 mV and a 0.5 V one by
* 1.5 mV, which bent the transfer by 2 LSB. With the tail at VSS both gates
* sit in accumulation over a fixed body in every reset, and the shift is
* below 0.03 mV. Minimum size: it only has to discharge about 0.2 pF.
XMRT TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset switches
* Long on purpose. At 0.42 / 0.15 the kit gives each a 56 mV threshold sigma,
* and on OA and OB that alone was 3.6 mV of offset sigma at ff_hot, where the
* switches still hold the nodes while the tail turns on. At 1.5 um the sigma
* is 7 mV, and the weaker switches let go earlier in CLKC's fall, so the pair
* integrates for 3 ns instead of 1 ns at ff_hot and the latch's mismatch
* reaches the input less.
XMRP DP CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN DN CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRA OA CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB OB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* OB rises when INP > INN, so it sets OUTP. OA and OB drive the PMOS next
* to VDD, whose source and drain sit at VDD in either state of the latch,
* so the load on the StrongARM does not depend on the last decision.
* Minimum NMOS, and PMOS at twice minimum because two sit in series.
XLPA1 LP1 OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPA2 OUTP OUTN LP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNA1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNA2 OUTP OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XLPB1 LN1 OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPB2 OUTN OUTP LN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNB1 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNB2 OUTN OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tousar_comparator
