# Layout of the SAR logic

The SAR logic, tousar_sar, is placed and routed by the kit's stock OpenROAD flow scripts (ORFS, under $FLOW_HOME) on the sky130hd platform. One script, flow/run.sh, runs the flow to the finished GDS and then times the routed block at the slow and the fast corner. `make flow` runs it, and the flow bench (`make flow-bench`, the command bench "flow" in signoff/tousar.toml) reads its reports and prints route_violations, setup_slack_ns and hold_slack_ns.

## Netlist

ORFS does not synthesise the RTL here. It takes build/logic/tousar_sar.v from Yosys (SYNTH_NETLIST_FILES), and `make logic` then writes the power bench's SPICE netlist and the macro's LVS netlist from the routed netlist that the flow writes (6_final.v), so the layout and those simulations describe the same logic, clock tree and buffers included. The co-simulated benches still take the synthesised netlist (the design note on the co-simulated logic). Two settings keep the synthesised netlist whole:

- The delay cells that the RTL puts on each DN bit (hold_delay) are set dont_touch before global placement (flow/global_place.tcl). Otherwise remove_buffers takes all nine out.
- The ports are not buffered (DONT_BUFFER_PORTS). The registers that drive UP, DN and SAMPLE then sit right at the analog blocks' inputs, as in simulation.

The routed netlist is therefore the synthesised one plus buffers. On the clock-gated logic these are the nine clock-tree buffers, four hold buffers (a dlygate4sd3_1 after RST_N, after SCAN_IN and before EOC, and a buf_16 that drives the reset net), two buf_2 from timing-driven placement, and one clkbuf_4 (load_slew8) behind CMP. figures.py checks this on every run. Every instance of the synthesised netlist must be in the routed one with the same cell, and only buffers and delay cells may be added, or the bench fails. Under sign-off it also checks that the SPICE netlist being simulated has the cells of the routed one, so a netlist without the tree or any buffer of the flow fails the bench.

The buffer behind CMP comes from the repair after global routing. CMP has 11 loads on the clock-gated logic, one more than before, and with the nor2_1 that the SDC gives as its driver the net broke the slew and capacitance limits. So in the layout CMP drives three mux2i_1 and one clkbuf_4, which drives the other eight loads. The power benches simulate it so, while in the co-simulated benches CMP drives its 11 gates directly.

## Floorplan

| item | value |
|---|---|
| core utilisation, placement density | 35%, 0.55 |
| aspect ratio, core margin | 1, 4 um |
| die | 84.4 × 84.4 um |
| cells | 162 synthesised (46 registers, 12 clock gates, 9 delay cells), 9 clock buffers, 4 hold buffers, 2 placement buffers, 1 buffer on CMP, 72 tap cells |
| utilisation after routing | 41% |
| pins on the left edge, towards the comparator and the drivers | CMP, CLKC, SAMPLE, UP[8:0], DN[8:0] |
| pins on the right edge | CLK, RST_N, TEST_EN, SCAN_EN, SCAN_IN, SCAN_OUT, EOC, DEC, DOUT[9:0] |

## Constraints

flow/tousar_sar.sdc defines one clock, clk on CLK, with the 416.667 ns period of the 2.4 MHz clock and an uncertainty of 0.2 ns for setup and 0.05 ns for hold. CLKC, the comparator's clock, is a combinational generated clock on its output port.

| ports | constraint |
|---|---|
| RST_N, TEST_EN, SCAN_EN, SCAN_IN | input delay 41.7 ns (10% of the period) max and 0 min, from the registers' mean clock arrival, 1 ns transition |
| CMP | input delay 150 ns max and 0 min after CLKC falls, driven by a nor2_1 |
| SAMPLE, UP, DN, DOUT, EOC, DEC, SCAN_OUT | output delay 41.7 ns max and 0 min, from the registers' mean clock arrival, 20 fF load |
| CLKC | none |

The comparator evaluates while CLKC is low and its latch moves only after CLKC falls, so CMP counts from that edge. 150 ns is the comparator's decision budget at ss_cold, where the schematic decides 0.23 mV in 78 ns. CLKC carries a clock to the comparator and no data, and check_setup lists it as an output without an output delay. figures.py accepts that one name and fails on any other unconstrained port or endpoint.

Port delays count from the registers' mean clock arrival (at_mean_arrival from signoff's sdc.tcl), so they move with the built tree. The flow's own repair after CTS is therefore off (SKIP_CTS_REPAIR_TIMING), and flow/post_cts.tcl reads the SDC again with the tree built and then repairs. Every cell and net delay is derated by 5%, 0.95 early and 1.05 late, in the flow and in the timing of the bench.

One check belongs to the analog side. SAMPLE holds CLKC high across the sampling edge, so it must fall only after CLK has risen at the OR gate that makes CLKC (comparator_clock). If it falls first, CLKC dips low just as the top plates are released and the comparator starts an evaluation. A data check from CLK rising at the gate's A pin to SAMPLE falling at its B pin, with a hold of zero on the same edge, makes this a hold path that the flow repairs and the bench reports.

## Clock tree

The tree uses clkbuf_2 and clkbuf_4 only, without latency balancing and without dummy loads (CTS_ARGS). The stock settings built a tree of clkbuf_16 and then added 13 balancing delay buffers, eight of them in front of the OR gate, which made CLK reach the gate after SAMPLE had fallen (the failure log has the figures).

CTS builds a tree on CLK and on every gated clock behind it, and its smallest tree is a root buffer and two leaf buffers. Each of the nine UP and DN groups has a clock gate of its own (group[g].gate) that clocks two flip-flops, so CTS would put three buffers on each group clock. flow/pre_cts.tcl therefore hands every clock gate output with two sinks or fewer to CTS as a net to skip, and the gate drives its flip-flops directly. At the slow corner their clock pins see 0.11 to 0.13 ns edges, within the 0.09 to 0.28 ns at the tree's leaves. CTS skips a net with one sink on its own, which covers DEC's gate.

| clock net | sinks | buffers |
|---|---|---|
| CLK | 20 (flip-flops and clock gates) | 3 clkbuf_4 |
| code_clock | 10 | 3 clkbuf_4 |
| dout_clock | 10 | 3 clkbuf_4 |
| group_clock[8:0] | 2 each | none |
| dec_clock | 1 | none |

The OR gate that makes CLKC sits on the same leaf of CLK as the SAMPLE register.

CTS names a buffer on a bit of a bus after that bit with bare brackets (clkbuf_0_group_clock[0]), while every other name in the database has them escaped. write_spef escapes the name, and read_spef then finds no such instance and leaves the buffer's nets without their wire. flow/post_cts.tcl renames any such instance with the brackets dropped (clkbuf_0_group_clock_0). Nothing on this RTL needs it once the group clocks have no tree, but a bus of gated clocks with more sinks would.

## Power estimate

`make flow-power` estimates the routed block's power with OpenSTA at tt, with CMP switching 0.5 times a cycle and the other inputs 0.01. It stops if a net lacks its parasitics. OpenSTA gives a gated clock the clock's rate scaled by the probability of its enable, and it estimates that probability from the input activities, not from the frame's schedule. It makes the group clocks and code_clock busier than they are, and dout_clock quieter. The script therefore prints a second estimate with the gated clocks at their rate in a normal conversion: a group's gate passes 2 of the 12 edges of a frame, DOUT's gate 1, and the gates of the code register and DEC none.

| routed logic | clock network (uW) | in all (uW) | clock network, conversion rates (uW) | in all, conversion rates (uW) |
|---|---|---|---|---|
| 3 clock gates (flow of commit 88dc210, rerun from a copy of it) | 1.99 | 5.39 | 1.84 | 5.06 |
| 12 clock gates, a tree on each group clock, the tree's pins unread (commit 80df95d) | 3.27 | 6.29 | | |
| the same with every net's parasitics read (buffers renamed) | 3.44 | 6.46 | | |
| 12 clock gates, no tree on the group clocks (commit 23d2d23) | 2.50 | 5.49 | 2.27 | 4.59 |
| stock tree on the 3-gate logic, trial run before commit 80d021e | 11.79 | 15.36 | | |

The first row comes from the current script on a fresh run of the flow of commit 88dc210, exported to a scratch folder, which printed the same slacks as that commit's bench. The second row is the estimate on commit 80df95d, and the third is from the run with the renamed buffers alone, before the group clocks lost their trees.

The clock network of the gated logic still draws more than that of the 3-gate logic, because OpenSTA counts the clock gates in it, and the nine new gates take about 0.08 uW each with CLK at every edge. What they save shows up in the flip-flops: the sequential part falls from 2.96 to 2.14 uW at OpenSTA's rates, and from 2.79 to 1.61 uW at conversion rates. At conversion rates the routed logic draws 0.47 uW less than before, close to the 0.61 uW that the power bench found with every cell as transistors.

The nine tree buffers, with the wire and pins they drive, take 1.2 uW (conversion rates) to 1.3 uW (OpenSTA's rates) of the estimate above. The power bench now simulates the routed netlist with every cell as transistors, so its logic supply carries the tree, the hold and placement buffers and the buffer behind CMP. `signoff sim signoff/tousar.toml power --corner tt` read 5.292 uW for the logic, 1.156 uW more than the 4.136 uW of the synthesised netlist in the timed CI run of commit 26b4a41, which is close to OpenSTA's figure for the tree. The wires in that simulation are still the estimated loads of the SPICE netlist, not the routed extraction.

## Corners

| corner | Liberty | RC rules for timing |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The flow repairs at both corners in one session (CORNERS = slow fast) with a hold margin of 0.1 ns, on its own parasitic estimates. The timing that the bench reports is separate from it. run.sh opens one OpenROAD session a corner with that corner's Liberty alone, extracts the routed database again with the kit's max or min RC rules, reads the SDC with the tree built, and writes the parasitic annotation, check_setup, the worst setup and hold slack and the worst paths to build/flow/timing/CORNER.rpt. One corner a session keeps the latency of CLKC from mixing the corners. The bench prints the worst of the two.

The extraction reaches OpenSTA through a SPEF file, which timing.tcl writes and reads back. A name that read_spef cannot match leaves a net timed without its wire, and OpenSTA only warns. figures.py therefore fails a report in which report_parasitic_annotation counts any driver without its parasitics, or only part of them, and a report with any warning or error outside check_setup.

## Results

`signoff sim signoff/tousar.toml flow --corner tt` on commit 23d2d23, from an empty build/flow, with every driver's parasitics read at both corners:

| figure | slow | fast | printed | limit |
|---|---|---|---|---|
| violations after detailed routing (DRC and antenna) | | | 0 | 0 |
| worst setup slack (ns) | 55.570 | 57.187 | 55.570 | ≥ 0 |
| worst hold slack (ns) | 0.472 | 0.125 | 0.125 | ≥ 0 |
| CLKC gate check (ns) | 0.850 | 0.232 | | |

The setup path that binds runs from CMP, 150 ns after CLKC falls, through its buffer and the decision logic into UP[3]. The hold path that binds is SAMPLE at its output port at the fast corner, and at the slow corner RST_N into the code register. The run took 125 s of CPU (114.2 s user and 10.9 s system) and 123 s of wall time on one thread, on a machine shared with other runs. On the 3-gate logic (commit 88dc210) the same bench printed 54.559 ns and 0.138 ns, with a CLKC gate check of 0.735 ns (slow) and 0.195 ns (fast).

![Routed SAR logic](flow_logic.png)

flow/picture.py drew the picture from that run's 6_final.gds (`make flow-picture`): local interconnect in grey, met1 blue, met2 green, met3 gold and the met4 straps in outline.

## Not covered

The flow bench reads only the router's own DRC and antenna counts. The GDS is checked whole inside the macro (signoff/tousar_macro.toml, the macro layout note): Magic and KLayout DRC, the implant's enclosure of diffusion and tap (layout/implants.py in `make test`), and LVS against the routed netlist as kit cells. Magic's full rules found licon.8a errors in the kit's a2111oi_0 and buf_16, so synthesis and hold repair now leave those two out. The power bench of signoff/tousar.toml simulates the routed netlist with estimated wire loads, and the macro's power run the routed wires as extracted.
