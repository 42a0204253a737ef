# Co-simulated logic

The synthesised logic holds about 2,300 of the converter's 2,800 MOSFETs and takes nearly all of a transient's time. The convert bench therefore runs most of tousar_sar in Icarus through ngspice's d_cosim, and keeps as kit transistors every cell where the logic meets an analog block. The power bench still runs every logic cell as transistors, because the specification counts the logic as kit cells.

## What runs where

logic/netlist_to_cosim.py cuts the synthesised netlist (build/logic/tousar_sar.v) in two, so the co-simulation can never drift from the gate netlist that the power bench simulates.

| part | cells | file |
|---|---|---|
| kept as extracted kit cells | the flip-flops driving UP8 .. UP0, DN8 .. DN0 and SAMPLE, the OR gate that makes CLKC, and every cell with an input on CMP (including the DOUT0 flip-flop) | build/logic/tousar_sar_boundary.spice |
| Icarus | everything else, with the kit's functional cell models | build/logic/tousar_sar_cosim.v, compiled to tousar_sar_cosim.vvp |
| bridges and the d_cosim instance | tousar_sar_cosim, with the ports of tousar_sar | build/logic/tousar_sar_cosim.spice |

No bridge drives or loads an analog block. Bridges connect Icarus only to kit cells or to the bench's pins (DOUT9 .. DOUT1, EOC, DEC and SCAN_OUT out; CLK, RST_N, TEST_EN, SCAN_EN and SCAN_IN in, after their 50 ohm). The script stops if a cell in Icarus would load CMP or drive an input of an analog block, or if UP, DN or SAMPLE is not driven by a register.

The analog blocks are written once, as tousar_analog in analog/tousar.spice. The macro top (tousar), the power bench's top with its own logic supply (tousar_core) and the co-simulated top (tousar_cosim) each instantiate it as Xcore, so a probe such as v(xdut.xcore.topp) works in every bench. tousar_cosim has the ports of tousar. A deck that uses it includes the bridges by their path under $ROOT:

```
.include analog/tousar.spice
.include $ROOT/build/logic/tousar_sar_cosim.spice
Xdut vdd vss vref vcm vinp vinn clk rst_n test_en scan_en scan_in
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dec scan_out tousar_cosim
```

signoff replaces $ROOT with the project's root and links the .vvp file into each run's folder. The boundary cells are a [[cell]] of their own in signoff/tousar.toml (tousar_sar_boundary), because signoff drops a deck's own copies of kit cells and would otherwise simulate the kit's netlists, which have no junction areas.

## Timing and loads

Icarus runs the cells with no delay, so the delays sit in XSPICE buffers behind it, taken from the kit's tt Liberty at an input transition of 0.1 ns.

| element | value | stands for |
|---|---|---|
| adc_bridge delay | 1 ps | none; see below |
| d_cosim output delay | 1 ps | none; see below |
| registers inside Icarus | 1 ps after their clock | only orders the registers, so that none sees another's new value at the same edge |
| d_buffer delay, a net driven by a register or clock gate in Icarus | 0.15 to 0.45 ns | its clock-to-output delay at the net's load |
| d_buffer delay, a net driven by a gate in Icarus | the gate's delay plus 0.334 ns | the gate at its load, after the fastest register's clock-to-output delay (sky130_fd_sc_hd__dfrtp_1) |
| dac_bridge rise and fall time | 0.03 to 0.32 ns, a net each | output transition of the cell that drives the net, at the net's load |

d_cosim in ngspice 45 loses an output change when another output changes within the same analog time step: its output call clears the flag that an earlier call in that step set. In the first co-simulated run, with each input bridge at the delay of the first cell behind it and the cells' delay on the d_cosim output, the cleared UP7 reached Icarus 6 ps before the cleared DN0 at the start of a frame. The fall of UP7's next state was lost, group 7 moved up at the next edge, before its decision, and the code came out 128 low (605 for 733). Giving every input the same 1 ps fixed that run, but with the extracted array the ff_hot run still lost group moves in two frames, because the outputs of several evaluations were still pending inside the 0.334 ns output delay. Now every input reaches Icarus 1 ps after the time point that saw it and Icarus answers 1 ps later, so each evaluation's outputs are out before the next input arrives, and the cells' delays sit in one d_buffer a net, which XSPICE schedules on its own.

A gate's buffer adds the fastest register's clock-to-output delay because Icarus gives the path before the gate no time. With the gate's own delay alone, the boundary flip-flops' data moved 0.05 to 0.1 ns after the clock, inside the 0.17 to 0.27 ns of hold that the ss_n40C_1v60 Liberty asks for, and the converter at ss_cold with low R and C lost the move of group 1 in one frame (400 for 402).

Each net that a boundary cell drives keeps the wire load of the whole netlist (0.5 fF plus 0.5 fF a fanout, counting the loads in Icarus too), and a capacitor equal to the input pins of the cells in Icarus that it feeds (tt Liberty), so that CLK, UP, DN and SAMPLE see the edges they see in the whole netlist. The thresholds of the input bridges are VDD/2. Liberty values are at tt at every corner, so at ss_cold and ff_hot the cells in Icarus are as fast as at tt, while the boundary cells follow the corner. The tightest case is hold at ss_cold, where the data inputs of the boundary flip-flops move at least 0.38 ns after the clock crosses VDD/2.

## Cost

One transient of nine conversions takes 500 to 560 s of CPU a corner with the logic co-simulated and KLU with bypass, against 3,051 to 3,761 s with the whole logic as transistors on the sparse solver. Most of it is the boundary cells: a frame takes about 2,300 accepted time points and five Newton iterations each, and the matrix load, nearly all of it the clocked flip-flops, is 70% of the time. The power bench, with every cell as transistors, KLU with bypass and five conversions, took 928 s, and 717 s once each group of the SAR register had a clock gate of its own. The record of runs has the figures of each run.

## The routed netlist in co-simulation

We also cut the co-simulation from the routed netlist (6_final.v), with the clock tree and the clock gates in Icarus and their tt Liberty delays in the output buffers, because with the tree's clkbuf_4 cells as transistors the registers took their clocks through separate bridges at different times and saw each other's new values at the same edge. That cut gave the nine codes of the synthesised one at all three corners on the separately extracted blocks. On the extracted core, though, the testmode bench at tt never saw DEC change in a test frame: both test-mode searches moved their windows four times and ended unlocated, 33 minutes of CPU, while the same core with the cut from the synthesised netlist located both transitions within 0.031 LSB in 711 s. d_cosim reported outputs scheduled with impossible delays at each frame's end in both runs. The co-simulated benches therefore take the synthesised netlist again, and the clock tree, the hold buffers and the buffer behind CMP are simulated only in the power bench and the macro's power run, as transistors. signoff/pending keeps the item open.
