# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Comparator metastable at the start of a bench
A scratch deck started with the clock low, and the operating point left the StrongARM balanced and undecided. Every comparator bench now starts with CLKC high, in reset.

## SR latch loaded the StrongARM unevenly
OA and OB first drove the inner PMOS of each NOR gate, whose gate load depends on the latch's state. A 1 mV input was then decided the way of the previous decision at tt. OA and OB now drive the PMOS next to VDD, whose terminals sit at VDD in either state.

## Comparator too slow at ss_cold
An input pair with W/L of 6.7 decided 0.23 mV in 144 ns at ss_cold, against 150 ns. The pair's W/L went to 29 and the cross-coupled NMOS to LVT, and the decision now takes 92 ns.

## Comparator offset sigma above 3 mV
A 9 um² pair with 1 um² cross-coupled PMOS gave a sample sigma of 3.47 mV over 30 seeds. The kit's 5.86 mV·um is one device's sigma, not the pair's, so the pair went to 11.2 um² and the PMOS to 2 um², which gives 3.04 mV.

## Noise bench bias missed at ff_hot
The NMOS sink that holds the integrating nodes was too weak at ff_hot, missed the bias by about 1 V, and the run still printed a figure. The sink is stronger, and the run is voided if the bias misses by more than 1 mV.

## Bench devices counted as comparator noise
The sinks and resistors of the noise bench carried 23 to 80% of the total output noise. Their per-device totals are now subtracted, and two different sinks give the same comparator figure within 1%.

## Sampling gate leaked too much at ff_hot
An LVT NMOS of 0.15 um length would have drooped about 1.6 LSB over a conversion at ff_hot (an estimate from its leakage). The NMOS is 0.25 um long, which leaks ten times less and costs no resistance at ss_cold.

## Hold droop at ff_hot with 1.62 V
An 18 um NMOS gave 0.268 LSB of droop at ff_hot with 1.62 V, against 0.25 LSB. At 14 um it gives 0.196 LSB.

## Charge injection of the sampling gate
With an 88 um PMOS the sampled value had an S-shaped error of 0.97 LSB at ss_cold over the nine DC inputs. Slower gate edges, opening the PMOS first, and a slow NMOS edge each helped one corner and hurt another. Halving the PMOS to 44 um gave 0.38 LSB at ss_cold and cut the gate's top-plate capacitance from 30 to 18.7 fF, at the cost of a 2.96 ns time-constant spread at ss_cold against the 2 ns budget.

## Switch bench reported a false spread
The switch-resistance bench started its running minimum of the time constant at 1 ns, below every real value, so the spread came out wrong. The minimum now starts high.

## A deck parameter named ln
A parameter named ln collides with ngspice's logarithm, and tran inside .control does not expand {param}. The benches use other names and compute control-block values with let.

## Trapezoidal ringing on the floating top plates
The first whole-converter run at tt gave nine good codes but an endpoint-fit error of 4 LSB. The residues before the last decision were up to 9.5 mV, and a probe run showed the differential top-plate voltage jumping by 18 mV during one comparator regeneration and staying there, which no charge path explains. It was trapezoidal integration ringing on the floating plates. With method=gear the same conversion makes every decision agree with the sign of its residue, and the converter benches use gear.

## Hold race from DN into DOUT
DOUT is clocked through a clock gate, about 0.4 ns after CLK, while DN clears at the same R0. The hold margin was only about 100 ps at tt and ff_hot. A dlygate4sd3_1 on each DN bit into DOUT now gives 564 ps at ff_hot to 971 ps at ss_cold.

## Missed flip-flop edges in ngspice
With gear integration, a 20 ns TMAX and the default trtol, one run of the logic netlist at tt missed a counter increment, and the frame came out 13 cycles long. Another, with the trapezoidal rule, skipped a counter state. ngspice took 0.25 to 0.5 ns steps inside the 1 ns clock edge, and flip-flop internal nodes reached −1.44 V. trtol=1 gave correct runs at every corner.

## Command bench refused
signoff refused the logic command bench because it never read $SIGNOFF_NETLIST. The bench now compares that SPICE netlist with the synthesised Verilog, and a stale netlist counts as a failure.

## Comparator kick turned differential by unequal bottom-plate switches
The first whole-converter runs with gear integration converted the nine inputs at every corner but missed the endpoint-fit error: 1.75 LSB at tt, 2.24 LSB at ss_cold and 1.88 LSB at ff_hot (convert bench, schematic, driver pull-up of 2 um). The residues before the last decision grew with the input, to 8.8 mV at the top code at ff_hot, and single decisions of up to 6.5 mV had gone the wrong way. The top plates showed why: as the comparator's tail rose, both plates were kicked up by 10 to 17 mV, and the differential voltage fell by 8 mV within the first nanosecond of the evaluation and came back only over 30 ns. The kick leaves through the bottom-plate switches, and with the code near full scale the big groups of one side sat on a 3.8 kohm PMOS to VREF (at ss_cold) and those of the other on a 740 ohm NMOS to VSS, so the side on VREF rose further. The threshold moved by more than 3 mV at tt and ff_hot between every group at VCM and every group switched, and by 0.28 mV at ss_cold, where the 90 ns decision outlasts the kick (kickback bench). The pull-up is now a 10 um LVT PMOS, matched to the pull-down rather than sized for speed, and the threshold moves by 0.05 mV at tt and by less than 0.01 mV at ss_cold and ff_hot.

## Floating comparator tail shifted the sampled input
With the 10 um pull-up every decision of the convert bench agreed with its residue, yet the endpoint-fit error stayed at 2.07 LSB at tt and 2.33 LSB at ff_hot. In reset the tail switch was off and the tail floated, so it settled at a voltage that depended on the input and on how long the comparator had rested: about 0.25 V after the long sampling phase, 0.66 V after one evaluation at ff_hot. The first evaluation of a frame then charged the tail, the pair's gates and its n-well from that voltage, and the charge it pulled through the pair's gate capacitance stayed on the floating top plates. In a scratch deck a sampled 1 V differential input moved by 5.6 mV and a 0.5 V input by 1.5 mV, a shift that grows faster than the input and so bends the transfer curve. A minimum NMOS now holds the tail and the pair's n-well at VSS while CLKC is high, so every evaluation starts from the same state, and the same deck moves the input by less than 0.03 mV.

## Driver charge read off a coarse time step
After the pull-up went to 10 um, dac_settling gave the lone driver's bottom-plate share as 43.6 fF at tt but 2.4 fF at ss_cold. The charge was the integral of the VREF probe's current over the points of the 5 us run, whose 1 ns maximum step leaves the current ringing after the select edge, and the integral follows the ringing. A short run of the probe alone with a 0.02 ns step gives 32.3 fF at ss_cold, and 0.01 ns, tighter tolerances or gear integration all give the same within 0.3%. The bench now takes the charge from that short run before the long one.

## Lost output change in the co-simulated logic
The first convert run with the logic in Icarus through d_cosim gave good_codes = 7 at tt, with 605 for 733 and 400 for 402. d_cosim in ngspice 45 keeps only the last of two output changes made within one analog time step, and the first is lost for good. With each input bridge at the delay of the first cell behind it, the cleared UP7 reached Icarus 6 ps before the cleared DN0 at the start of a frame. The fall of UP7's next state was lost, group 7 moved up at the next edge before its own decision, and the code came out 128 low. Every input bridge now has the same 1 ps delay, so the inputs seen at one time point reach Icarus together, and the cells' delay sits in the output delay and the output bridges' edges.

## Power bench settling code
With the settling conversion on code 64, the first bin's centre, the two first codes could not both rise with the input, so the power bench's codes could never all count as good. The settling conversion is on code 32.

## Array layout wiring favoured some groups
In the first layout, plate metal ran under the metal 4 bridges between units, so a unit's wiring to its top plate depended on whether its neighbour belonged to the same group. The small groups came out light and the worst DNL of the extracted weights was 0.153 LSB at tt. Holes under every bridge make each unit's wiring the same, at about 11 fF of extra Cp, and the worst DNL fell to 0.095 LSB. Moving group 7 rather than group 8 into the outer columns, next to the ring, brought it to 0.076 LSB.

## Energy split counted reverse current
The comparator's energy split first counted 70 fC too much charge into VSS at ff_hot. ngspice reports the BSIM4 drain current positive in whichever direction the channel conducts, and at the start of reset OA is kicked 0.13 V below VSS, so its NMOS conducts backwards. The split signs each current by its own drain-source voltage, and the bench fails unless the split adds up to the supply's charge within 2%.

## Co-simulated outputs lost inside the output delay
With the extracted array, the co-simulated convert bench at ff_hot lost group moves in two frames, one of which came out 384 for 406. Every input reached Icarus at the same 1 ps, but the cells' delay sat on d_cosim's own output (0.334 ns), so the outputs of several evaluations were pending at once and two of them fell into one time step. Icarus now answers within 1 ps, before the next input can arrive, and each output's cell delay sits in an XSPICE d_buffer.

## Co-simulated logic too fast for the boundary's hold time
After that change the converter at ss_cold with low R and C (a crossing, make crossings-convert) read 1.58 LSB of endpoint-fit error, because group 1 never moved in the frame for code 406 (400 for 402). Icarus gives its cells no delay, so a gate's output reached a boundary flip-flop's data input only the gate's own delay after the clock, 0.05 to 0.1 ns, inside the 0.17 to 0.27 ns of hold of an ss flip-flop. In the converter that path starts at a register, so a gate's buffer now adds the fastest register's clock-to-output delay at tt.

## Test-mode levels below the normal ones (first cut)
The first cut's testmode run at ff_hot put every test-mode level 0.31 to 0.58 LSB below the normal one. Its deck read DEC with `let above = v(dec)[last] > supply / 2`, and in ngspice's control language `>` on a let line redirects the output to a file (here one named supply) rather than comparing, so `above` held DEC's own voltage. With the logic as transistors a low DEC sits at about 0.2 uV, which `if above` takes as true, so every test-mode decision read as above and every bisection walked to the bottom of its window. A rerun of that deck at ff_hot (T(512) and T(256), whole logic as transistors, extracted array) shows it: DEC at 0.19 uV counted as above, and the test level came out at the window's lower edge, while the normal conversions, which compare inside an if, bisected normally. The same deck with the logic co-simulated got the right answers only because a bridge drives DEC to exactly 0 V. The testmode bench now makes every comparison in an if and sets a flag.

## Gain run's inputs written twice
The gain run's deck set its six inputs to ±0.9, ±0.45 and ±0.1 V, while the model fitted the held values against ±0.95 V for the outer pair, so the fit of the held value took the wrong abscissa for two of its six points. It was seen in the deck before the first convert runs with the model had finished, and those runs were stopped. The deck no longer holds the inputs. The model sets them as parameters and fits against the same numbers.

## Clock tree made CLKC glitch at the sampling edge
With the stock CTS settings the routed block met every check, yet CLK reached the OR gate that makes CLKC through eight latency-balancing delay buffers, after the SAMPLE register had already switched. With derates and uncertainty, SAMPLE fell 0.26 ns (fast) to 0.50 ns (slow) before CLK rose at the gate, so CLKC could dip low as the top plates are released. Nothing checked the gate. The SDC now holds a data check that SAMPLE falls after CLK rises at the gate, and the tree is built without balancing, which puts the gate on the SAMPLE register's leaf.

## Stock clock tree drew twice the logic's budget
The stock tree was built of clkbuf_16 with 13 delay buffers, and OpenSTA put the clock network at 11.8 uW at tt, against 5.5 uW for the whole logic. The tree now uses clkbuf_2 and clkbuf_4 without balancing or dummy loads, which gives 11 clkbuf_4 and 2.0 uW.

## Flow removed the delay cells on DN
remove_buffers in global placement took out the nine dlygate4sd3_1 cells that the RTL puts on DN for the hold race into DOUT, and the flow's hold repair put other buffers elsewhere. The layout no longer matched the netlist that the benches simulate. The cells are now dont_touch in the flow, the ports are left unbuffered, and the flow bench fails if the routed netlist lost, resized or added anything but buffers.

## Lost data change at the ff_hot_low_supply crossing
At ff with 1.62 V and 105 C the converter printed no figure, because in one frame group 0's two drivers pulled at once. DN0 had been set at R1, during sampling. Its data was the complement of the clear and the group's own output, so after R0 it rose until the old DN0 fell and then fell again. The flip-flop took a stale 1 at R1, so the co-simulation lost a change on that path, either DN0's fall on its way into Icarus or the data's fall on its way out. d_cosim loses changes that come close together (the design note on co-simulation). The clock-gated register gives a group's flip-flops data that does not depend on the clear and no clock between the clear and the group's decision, and the crossing now meets every row (the design note on the crossings).

## Clock buffers timed without their wire
On the clock-gated logic the flow bench printed positive slacks from timing reports with 434 warnings each. CTS named the buffers on the group clocks after the bus bit with bare brackets (clkbuf_0_group_clock[0]), where the rest of the database escapes them, so write_spef escaped the name and read_spef found no such instance. The 36 nets at those 27 buffers were timed without all their wire, and the bench never looked at the warnings. The flow now renames such buffers after CTS, and the bench fails a report that holds a warning or in which report_parasitic_annotation counts a driver without all its parasitics. The slacks did not move once every net was read.

## Three clock buffers for two flip-flops
CTS puts at least a root and two leaf buffers on every gated clock with two sinks, so once each UP and DN group had its own clock gate the tree grew by 27 buffers, and `make flow-power` put the clock network at 3.27 uW against 1.99 uW before. The flow now tells CTS to skip any clock gate output with two sinks or fewer, and each group's gate drives its flip-flops directly. The estimate fell to 2.50 uW, and the rest of the rise is the nine gates themselves, which see every CLK edge.

## Model's kT/C noise of mixed kinds
The model added the top plates' whole noise with the gate on (0.134 mV rms at tt) once a conversion. With the bottom plates held through the drivers' switches that is kT over the plate's parasitics, three times the charge that the sampling edge freezes. The kT/C run now measures the bounce with the gate off and each plate's held capacitance, and the model draws kT/Cp + kT/Cn once a conversion and the bounce at each decision.

## Model's DC transfer bent where the transistors did not
A cubic fitted to six held voltages bent by 0.73 LSB from its endpoint line at a quarter of full scale at tt, while the transistors bent by a few hundredths. A held voltage is not what a conversion balances, because the array's steps depend on where the top plates sit. The DC transfer is now fitted to ten conversions forced to their codes (the balance run), and the agreement at ff_hot fell from 0.416 to 0.276 LSB.

## Driver layout's first checks
The first drawing of the driver failed DRC and LVS. Two metal 1 pads on one source, joined by a narrower stub, left a 0.05 um notch, every diffusion contact of a row had a metal 1 contact 0.17 um from the next against 0.19 um, the VCM gate's drain row stopped 0.055 um short of BOT, and the n-well reached the cell's sides, cutting the VCM gate's NMOS off from the only p-tap (Magic's LU.2). Pads are now joined at full width, every second contact gets metal 1, the gap is closed, and a second p-tap with its own VSS rail sits above the NMOS, tied to the lower rail on metal 4.

## Driver wiring estimates were low
The extracted driver's internal nets carry 2.1 to 4.7 fF each against the schematic's estimates of 0.3 to 0.5 fF, so each select pulse draws about 32 fC more from VDD, and total power at tt rose from 6.044 to 6.287 uW. The extraction carries these loads now.

## Comparator wiring set its offset
The first drawing of the comparator gave each net its own track height in the wiring channels. With no mismatch the extraction moved the threshold from 0.011 mV (schematic) to 6.96 mV, and six of the 30 seeds failed the 10 mV offset row, worst 13.1 mV. Mirror nets saw different neighbours, and the tail switch and tail reset on the axis have different diffusions on each side. Mirror nets now share one split height or heights mirrored about the channel, every track is as long as its mirror's, and the side devices sit 1.5 um clear of the middle ones. The threshold is 0.64 mV and the worst seed 6.67 mV.

## Comparator remembered its last decision
The latch outputs hold the last decision and couple unevenly into OA, OB, DP and DN of the extracted comparator. With the input held for eleven decisions at tt, decisions alternate over inputs from 0.24 to 0.60 mV, about 0.1 LSB. Removing the output couplings from the extracted netlist removed the alternation. Five other floorplans either moved the threshold by several mV or failed DRC or LVS. The entry below gives the redrawn wiring that removed it.

## Hold droop read at the default tolerance
The hold_droop deck ran with ngspice's defaults (trapezoidal, reltol 1e-3). On the extracted gate at tt one side's held value landed 1.4 mV off the other's, so the ends read 4.08 and −4.70 LSB and the sampling error off the line 0.68 LSB. With gear and reltol 1e-4 they read ±4.62 LSB and 0.351 LSB, and reltol 1e-5 agrees to 0.001 LSB. The schematic figures recorded before were also taken at the default tolerance.

## Input coupling of the drawn gate
Magic extracts 9.6 fF from each input to its top plate, from the side walls of the interleaved source and drain strips, a term that the schematic's devices lack. With the gate open, each input step in the middle of a conversion of the convert bench puts 0.46 mV (0.2 LSB) on the plates, and on the model fitted to held voltages the agreement at tt went from 0.254 to 0.885 LSB. Removing only that coupling from the extraction gave 0.269 LSB. Dropping metal 1 or widening the strips cuts it by half at most, so it stays, and the balance run, whose inputs step as the convert bench's do, carries it into the model.

## Comparator wiring unbalanced by crossing nets and the middle devices
With mirror nets at heights mirrored about each channel's middle, the extracted comparator read 0.64 mV with no mismatch at tt and 1.16 mV at ff_hot with 1 ns clock edges, but 0.54 and 0.67 mV with 0.2 ns edges, and it remembered its last decision over 0.16 to 0.64 mV at tt. In the converter the model's threshold, taken from the comparator's own run, then missed the converter's, and model_agreement read 0.616 LSB at ff_hot. The stubs to a track at the top of a mirrored group passed under tracks that its mirror's stubs never met, the latch outputs sat beside CLKC on one side only, and the tail switch showed VDD to DP and TAIL to DN. Every mirror pair now shares one height split at the axis, with a second split height for nets that reach the other side. OA, OB, OUTP and OUTN cross once on metal 4 straps whose links are all equally long, and VDD shields separate the latch outputs from DP, DN and CLKC. The tail switch is two fingers with TAIL outside. At tt the threshold is 0.04 mV for both edges and the memory 0.03 mV, as on the schematic. At ff_hot the schematic itself remembers over 0.18 mV, and a DP and DN imbalance of about 0.07 fF leaves the 1 ns search at −0.167 mV.

## Balance run placed on the ideal codes
The first balance run held each frame at the ideal centre of its code. The converter's gain differs from nominal by about 17 codes at the outer inputs, so the forced conversions ended up to 18 LSB from balance and the run was refused. Each input is now the centre of its code on the model's own DAC, placed through the held-voltage fit, and the frames end within a fraction of an LSB of balance.

## Energy split refused the drawn tail switch
The comparator's energy split expected exactly one device a part, and the redrawn tail switch is two fingers, so the split stopped on the extraction. A part now takes any whole multiple of its schematic count, and a missing device of a pair still fails.

## Co-simulated logic lost under a folder with capitals
The convert bench writes its own deck, with the co-simulation's model file as an absolute path in sim_args. ngspice lowercases that string, so in a clone under /tmp/tmp.oW89TJxuEl the logic never loaded, the bench found no conversions at tt and hung at ff_hot. Every earlier run had been in folders without capitals. The runner now links each model file into the run folder as cosimN.vvp and names it by that relative path, as signoff does for its own decks.

## Core's first checks
The first drawing of tousar_analog failed DRC and LVS. Each top plate left the array through a via4 on a unit's own metal 4, and Magic then extracted that unit's top plate as a net of its own, so LVS found 22 MIM devices against 20. The via4 now lands on a pad on the column bridge in the row gap below the unit. The metal 3 shield under the comparator's input hops came 0.25 um from the input tabs' via pads, against 0.3 um, and now keeps 0.34 um.

## Routed logic's pins begin inside the block
The macro's metal 3 stubs into the routed logic's left pins stopped at the pins' centres, 0.4 um inside the block's edge, while the router's metal 3 at each pin begins at 0.46 um. The stubs and the pins were 0.06 um apart, which Magic and KLayout flagged as spacing errors, and LVS found every analog net of the logic open. The stubs now run to the pins' inner edges, 0.8 um in.

## Kit cells that fail Magic's rules
Magic's full rules found licon.8a errors in the flow's routed GDS, three of them, inside the kit's a2111oi_0 and buf_16, which the flow's own checks do not run. The macro carries every cell of the routed block, so synthesis leaves out a2111oi cells and the flow's hold repair leaves out buf_16. The routed block then passed both rule decks.

## Macro script shadowed the measurement package
The layout tests put layout/ first on Python's path, and once layout/tousar.py existed, every test that imports the tousar package imported the macro's script instead and stopped at collection. The layout folder now goes after the project root.

## LEF origin read the other way
The first LEF writer put the negated boundary corner in FOREIGN, reading the point as the GDS origin's place in the macro. KLayout's LEF reader places the foreign cell at minus that point, so the point is where the macro's origin lies in the GDS cell. A copy of the driver moved by (5, 7.5) then showed that signoff's lef check, like Magic's LEF reader, ignores the point and compares the LEF with the GDS as drawn. The macro is therefore drawn with its boundary at the GDS origin, where FOREIGN is 0 0, and the writer warns when it is not.

## Routed clock tree as transistors skewed the co-simulated registers
The first cut of the routed netlist kept the clock tree's clkbuf_4 cells as transistors. The convert bench at tt then saw EOC every 8 cycles and codes of 0 to 63, and stopped at the second frame after 545 s of CPU. Icarus switches its registers 1 ps after their clock, and with the tree in SPICE its registers took their clocks through separate bridges from four leaves, each crossing VDD/2 at its own time, so some registers saw others' new values at the same edge. The tree and the clock gates now run in Icarus, which clocks every register at one instant, with their Liberty delays at tt in the output bridges. The same bench then gave the nine codes of the synthesised netlist at all three corners.

## Comparator's outputs and clock side by side in the core
The first core ran CLKC and CMP down the channel side by side, 0.5 um apart, and CLKC's track beside DN0's: the extraction gave 17.6 fF from CLKC to CMP and 14.8 fF from CLKC to DN0. The testmode bench at tt, with the co-simulation then cut from the routed netlist, ran 67 searches and more than 26 minutes of CPU where it ran 38 in under 14 minutes on the blocks apart, and we stopped it. With CLKC moved away from CMP the same bench ran 38 searches in 684 s, but the routed cut later lost the test-mode decision on its own (below), so we cannot say how much of the first run's trouble the coupling caused. CLKC now drops 2.3 um from CMP beyond the VDD strap, VSS tracks lie between CLKC, the comparator's outputs and the data, and CLKC's column in the macro keeps one empty column from each neighbour.

## Converter's threshold moved by the core's wiring
On the extracted core the convert bench at tt resolved the converter's threshold at −0.78 mV against the comparator's 0.04 mV alone, and model_agreement missed at 0.535 LSB. CMP carried its route to the logic, about 30 fF, while CMPN had none; giving CMPN a twin route of the same length did not move the threshold. The comparator offset bench run on the core itself, with the gate tracking, read −0.46 mV. The extraction showed why: CLKC's route and VDD's stub left the comparator on its left side only, over the OA half of the latch, which then took 0.054 fF more from CLKC and 0.045 fF more from VDD than OB. CLKC's bar and VDD's stub now run on to the right as far as to the left, and the same run reads 0.071 mV.

## Routed co-simulation lost the test-mode decision
With the co-simulation cut from the routed netlist and the blocks extracted apart, the convert and testmode benches passed at tt. On the extracted core the convert bench still gave its nine codes, but the testmode bench at tt never saw DEC change in a test frame, moved both test-mode windows four times and ended with both transitions unlocated after 33 minutes of CPU. The same core with the cut from the synthesised netlist located both within 0.031 LSB in 711 s. d_cosim reported outputs scheduled with impossible delays at every frame's end in both runs, and we did not find which change was lost. The co-simulated benches take the synthesised netlist again, and the item stays open in signoff/pending.

## Comparator offset at ff_hot
Run with 30 seeds at every corner, the extracted comparator's worst offset was 15.42 mV at ff_hot (sample 1) against 10 mV, with 8.33 mV at tt and 5.86 mV at ss_cold. The row had been run at tt alone. The kit's mismatch on these devices is a threshold shift only (their mobility term is commented out in the models), so a device's share is its threshold sigma times the offset that one millivolt of its threshold makes. We found those sensitivities on the same extraction with the mismatch off, moving each device's delvto by ±10 mV, and with the kit's draws of seed 1 put back in the same way the run read −15.42 mV again. The input pair gave 2.5 mV of sigma at every corner. The largest share at ff_hot came from the four minimum reset switches. The kit scales a 0.42 / 0.15 nfet_01v8's threshold sigma by 4.2 for its size, to 56 mV, and the switches on OA and OB still hold those nodes while the tail turns on during CLKC's 1 ns fall. At ff_hot, where the pair integrated for only 1.09 ns, 0.046 of each switch's threshold reached the input. They made 8.3 mV of seed 1's 15.4 mV. The cross-coupled PMOS and NMOS reached the input at 0.37 and 0.21 of their thresholds there, twice their tt figures.

| sigma from each group (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input pair | 2.49 | 2.48 | 2.52 |
| reset switches on OA and OB, 0.42 / 0.15 um | 1.34 | 0.58 | 3.59 |
| reset switches on DP and DN, 0.42 / 0.15 um | 0.22 | 0.14 | 0.66 |
| cross-coupled PMOS | 1.03 | 0.45 | 2.20 |
| cross-coupled NMOS | 0.40 | 0.20 | 1.64 |
| all | 3.04 | 2.60 | 5.22 |

Sizes were then tried by editing the same extraction, with 30 seeds at ff_hot and the decision bench at ss_cold (134.8 ns before). Reset switches of 2 / 0.15 um gave a sample sigma of 3.38 mV, 1 / 0.5 um 3.24 mV, 0.42 / 1 um 3.07 mV (143 ns at ss_cold), 0.42 / 1.5 um 2.83 mV (148 ns) and 0.42 / 2 um 2.64 mV (154 ns). With 1 / 0.5 um switches, a longer tail switch (0.5 / 1 um a finger) or cross-coupled devices of twice the area brought the sigma to 2.81 and 2.53 mV but took the ss_cold decision to 158 and 185 ns. Long switches work twice, because the weaker switches also give way to the pair current earlier in CLKC's fall, and the pair then integrates for 3.1 ns at ff_hot. The reset switches are now 0.42 / 1.5 um, with a 7.4 mV threshold sigma. The comparator grew 2.7 um on each side, and the core's VDD strap and CLKC drop moved 1.6 um outward. Redrawn and extracted, the worst of the 30 seeds is 7.33, 7.69 and 6.83 mV at tt, ss_cold and ff_hot, and the sigma left is 2.61, 2.51 and 3.12 mV, of which the pair is 2.5 mV.

## Energy bench stopped on a timestep too small
With the long reset switches, comparator_energy at tt failed at the last point of its transient, which ended 10 ps before a clock edge, with a timestep too small. The deck now stops 50 ns before that edge, past the end of the window it reads, and the ss_cold and ff_hot figures did not change.

## Driver's p-taps and pull-down drain at the cell's sides
The driver's implants run from side to side. Its p-taps ran to the sides too, and the pull-down's drain stopped 0.12 um short of the right one, so the implant enclosed them by 0 and 0.12 um against the kit's 0.125 um (nsd.5a, psd.5a). The kit's KLayout deck has neither rule, so sign-off passed the cell, the core and the macro. The p-taps now stop 0.14 um from the sides and the drain 0.13 um, and tests/test_implants.py checks the two rules on every drawn layout.
