# Sampling gate, capacitor array and bottom-plate drivers

The input is sampled on the top plates of two binary arrays by one LVT transmission gate a side. While the gate is closed every bottom plate sits at VCM through its driver. After the gate opens, each driver moves its group's plate to VREF, VSS or back to VCM as the logic decides.

## Array

tousar_cdac holds 512 sky130_fd_pr__cap_mim_m3_1 units of 2 x 2 um a side, about 9.2 fF each at tt (7.5 fF at ff_hot, 11.2 fF at ss_cold). Group i has 2^i units (i = 0 to 8), and one dummy unit a side keeps its bottom plate at VCM. Every unit is a separate instance, so each carries its own mismatch draw. The netlist is written by analog/gen_cdac.py and checked against a fresh copy by `make cdac-check`.

| port | function |
|---|---|
| TOPP, TOPN | top plates, the MIM's top terminal |
| BP8 .. BP0 | P-side bottom plates by group |
| BN8 .. BN0 | N-side bottom plates by group |
| VCM | dummy units' bottom plates |
| VSS | both plates of the layout's ring dummies |

The netlist holds only the units, so that LVS can compare it with the drawn array, and every bench simulates Magic's extraction of the layout in its place. The layout notes (Capacitor array layout) describe the drawing and give the extracted weights and parasitics.

## Sampling gate

tousar_sample has one gate a side. Each gate is an nfet_01v8_lvt of 14 / 0.25 um and a pfet_01v8_lvt of 44 / 0.35 um with its n-well at VDD. SAMPLE drives one small inverter, whose output reaches S (NMOS gates) through one more stage and SB (PMOS gates) through two. Both sides share S and SB, so the two gates open together.

| port | function |
|---|---|
| VINP, VINN | inputs, through the source's 100 ohm |
| TOPP, TOPN | array top plates |
| SAMPLE | high to track, from a kit flip-flop |
| VDD, VSS | supply |

The NMOS is 0.25 um long because at ff_hot an open 0.15 um LVT device leaks ten times more with its source at 0.03 V, which would make hold droop several LSB. In these LVT devices the longer channel does not cost resistance at ss_cold.

The PMOS sets a trade between the time-constant spread and the charge that the gate leaves on the plates when it opens. With 88 um the spread at ss_cold was 1.87 ns, inside the 2 ns budget, but the PMOS channel charge gave the sampled value an S-shaped error of 0.97 LSB against a straight line over the nine DC inputs of the convert bench at ss_cold (0.48 LSB at tt, 0.62 LSB at ff_hot). These scratch figures are the odd part of the error, because the first frame of that deck carried a start-up offset. That error adds directly to the converter's endpoint-fit error. At 44 um it is 0.38 LSB at ss_cold (0.23 LSB at tt, 0.35 LSB at ff_hot), and the spread grows to 2.96 ns. An estimate from the time-constant table puts the cost of the spread at 0.20 mV rms of tracking distortion for a −0.5 dBFS sine at 99.6 kHz, against 0.15 mV at 88 um. These 44 um figures were taken before the tail reset and the 10 um pull-up. So the smaller PMOS is kept, and the 2 ns spread budget is not met.

Three changes of the gate drive were tried at 88 um before the width was cut, in scratch decks at three corners. Slower gate edges (inverters of 0.5 um length) took the error at ss_cold from 0.97 to 0.3 LSB but raised it at ff_hot to 1.6 LSB. Opening the PMOS first with a slow edge, then the NMOS, gave 0.29 LSB at ss_cold, 0.66 LSB at ff_hot and 1.06 LSB at tt. A fast PMOS edge with a slow NMOS edge gave 0.80 LSB at ss_cold and 1.2 LSB at tt. None was better than the plain drive at every corner.

## Bottom-plate driver

tousar_driver selects VREF through a pfet_01v8_lvt of 10 / 0.35 um, VSS through an nfet_01v8 of 1 / 0.15 um, and VCM through an LVT gate of 8 / 0.15 um NMOS and 1 / 0.35 um PMOS. The VCM gate is open only while both selects are low. The pull-up and pull-down may close only once the VCM gate has opened, and the VCM gate closes only after both have opened, so the plate never sees two sources.

| port | function |
|---|---|
| PULL_UP | high selects VREF |
| PULL_DOWN | high selects VSS |
| BOT | group's bottom plate |
| VREF, VCM | references, through their source impedances |
| VDD, VSS | supply |

One size serves every group, and each plate needs exactly one driver instance: 18 in all, as the top level has them. The P-side driver of group i takes PULL_UP = UP[i] and PULL_DOWN = DN[i], the N-side driver the two crossed. The VCM NMOS is the largest device because it is in series with the array while the input is sampled. On group 8 (2.9 pF at ss_cold) its 220 ohm adds about 0.6 ns, and this is part of the measured sampling time constant below. The pull-up is sized to the pull-down's resistance rather than for speed. The comparator kicks about 15 mV of common mode onto both top plates as it starts to integrate, and that charge leaves through whichever switches hold the bottom plates. With a 2 um pull-up (3.8 kohm at ss_cold against the pull-down's 740 ohm) the side whose big groups sat at VREF rose further, and the kick became differential (the failure log has the case). At 10 um the kickback bench moves the comparator's threshold by under 0.02 mV between every group at VCM and every group switched, at each corner.

## Results

Every figure is from the schematic netlists, with the comparator (held in reset) as the array's load, through the bench's source impedances, on the netlist with the 10 um pull-up and the comparator's tail reset. Each bench was run with `signoff sim benches/characterise.toml BENCH --corner CORNER` (make switch-resistance, make hold-droop, make dac-settling); the record of runs gives the commit and CPU time. The column "ff_hot 1.62 V" adds `--at vdd=1.62`, the fast and hot corner at low supply.

Sampling gate, from switch_resistance. The figures are the worse of the two sides at each input level. The time constant includes the 100 ohm source and the drivers' VCM gates.

| input (V) | tt (ohm / ns) | ss_cold (ohm / ns) | ff_hot (ohm / ns) | ff_hot 1.62 V (ohm / ns) |
|---|---|---|---|---|
| 0 | 75 / 1.23 | 67 / 1.64 | 86 / 0.97 | 99 / 1.16 |
| 0.03 | 77 / 1.24 | 68 / 1.67 | 87 / 0.97 | 101 / 1.18 |
| 0.2 | 86 / 1.28 | 80 / 1.88 | 94 / 0.98 | 117 / 1.25 |
| 0.3 | 93 / 1.29 | 91 / 2.09 | 99 / 1.00 | 128 / 1.29 |
| 0.4 | 103 / 1.31 | 106 / 2.12 | 103 / 1.01 | 138 / 1.31 |
| 0.5 | 115 / 1.34 | 132 / 2.01 | 106 / 1.02 | 148 / 1.33 |
| 0.6 | 128 / 1.38 | 181 / 2.16 | 107 / 1.03 | 158 / 1.36 |
| 0.7 | 139 / 1.42 | 296 / 2.82 | 109 / 1.03 | 170 / 1.40 |
| 0.8 | 150 / 1.47 | 532 / 4.57 | 111 / 1.04 | 186 / 1.45 |
| 0.9 | 165 / 1.53 | 538 / 4.62 | 114 / 1.05 | 200 / 1.50 |
| 1.0 | 181 / 1.61 | 335 / 3.13 | 118 / 1.06 | 199 / 1.49 |
| 1.17 | 170 / 1.55 | 189 / 2.15 | 128 / 1.09 | 164 / 1.35 |
| 1.2 | 163 / 1.51 | 176 / 2.07 | 130 / 1.10 | 157 / 1.33 |

| figure | tt | ss_cold | ff_hot | ff_hot 1.62 V | budget |
|---|---|---|---|---|---|
| worst time constant, 0.03 to 1.17 V (ns) | 1.61 | 4.62 | 1.09 | 1.50 | 5 |
| time-constant spread, 0.03 to 1.17 V (ns) | 0.38 | 2.99 | 0.12 | 0.34 | 2 (missed at ss_cold) |
| worst resistance, 0 to 1.2 V (ohm) | 181 | 538 | 130 | 200 | |
| gate's top-plate capacitance a side (fF) | 17.4 | 18.7 | 16.1 | 17.1 | 33 |

Hold and sampled error, from hold_droop. Droop is the change of the differential top-plate voltage over the hold with the plates already near VCM, scaled to 4.6 us, so it overstates the droop of a real conversion. The sampling error is the departure of the sampled differential value from the line through the two ends (±1.14 V), the worst of seven inner points.

| figure | tt | ss_cold | ff_hot | ff_hot 1.62 V | budget |
|---|---|---|---|---|---|
| droop, 4.6 us (LSB) | 0.002 | 0.012 | 0.166 | 0.196 | 0.25 at ff_hot |
| sampled error at +1.14 V (LSB) | 4.37 | 2.72 | 7.02 | 7.12 | |
| common-mode shift at +1.14 V (mV) | 0.64 | −0.23 | 1.46 | 3.24 | |
| sampling error off the line (LSB) | 0.23 | 0.56 | 0.34 | 0.49 | |

The sampled error at the ends is mostly a gain error, which the converter's own full scale absorbs. Only its departure from a line adds to the endpoint-fit error.

Array and drivers, from dac_settling. The error is the distance of the differential top-plate voltage from its final value 208 ns after the clock edge, with the select edge 1 ns after the clock edge as a flip-flop's would be. Errors below about 0.002 LSB are at the simulator's tolerance and change from run to run.

| figure | tt | ss_cold | budget |
|---|---|---|---|
| 1 LSB (mV) | 2.272 | 2.283 | |
| group 8 error 20 ns after the edge (LSB) | 0.001 | 0.026 | |
| group 8 error at 208 ns (LSB) | 0.0007 | 0.0030 | 0.1 |
| group 0 error at 208 ns (LSB) | 0.00004 | 0.0011 | 0.1 |
| driver's own bottom-plate capacitance (fF) | 41.9 | 32.9 | |

With the 2 um pull-up group 8 was still 7.6 LSB (tt) and 20 LSB (ss_cold) from its final value 20 ns after the edge; the 10 um pull-up settles it within 0.03 LSB by then.

The driver's capacitance is the charge that a lone driver draws from VREF as its plate moves from VCM to VREF, over the 0.6 V swing, taken from a short run with a 0.02 ns step. It includes the 10 um pull-up's channel charge and the charge that its gate edges couple to the plate and to VREF. For the VREF energy closed form, group i's bottom-plate capacitance is the extracted array's plus one driver's 41.9 fF at tt. The closed form's unit also takes the 0.63 fF of wiring between each unit's plates.

| group | units | extracted array (fF) | with driver, tt (fF) |
|---|---|---|---|
| 8 | 256 | 155.6 | 197.5 |
| 7 | 128 | 98.7 | 140.6 |
| 6 | 64 | 61.5 | 103.4 |
| 5 | 32 | 42.5 | 84.4 |
| 4 | 16 | 47.4 | 89.3 |
| 3 | 8 | 48.5 | 90.4 |
| 2 | 4 | 45.7 | 87.6 |
| 1 | 2 | 42.7 | 84.6 |
| 0 | 1 | 30.5 | 72.4 |

Over the nine groups this is 950 fF, against 671 fF with the first cut's estimates, mostly because each plate couples to the plates beside it. The power bench measures its own driver figure at each corner it runs, and its closed form uses that one. Its probe is still integrated over the points of its long run, not a fine-step run of its own: at tt it gave 40.6 fF against 41.9 fF here (power bench and dac_settling, schematic, record of runs).

## Sampling gate layout

layout/tousar_sample.py draws the gate with klayout.db, and `make layout` writes build/layout/tousar_sample.gds. The block is 21.0 x 24.8 um (520 um²). The two gates are mirror images about the block's vertical axis, which is the macro's axis, with the P side on the left. In each gate the NMOS (two fingers of 7 um) sits below and the PMOS (four fingers of 11 um) above it in the n-well, with vertical fingers. The drains collect on metal 2 rails that run out to a trunk on the block's outer edge, so each top plate leaves on its own side toward the array. The sources collect on rails that run in to an input trunk beside the inverters, which comes down to the bottom edge.

The inverter chain sits on the axis between the two gates, its PMOS in the same n-well. S and SB run across it on metal 2 and reach each gate on metal 1 under the input trunk, so both sides see the same gate wiring. VDD runs on metal 1 along the top over the n-well's tap, and VSS along the bottom over the substrate tap.

| port | layer and place |
|---|---|
| VINP, VINN | metal 2, bottom edge, inner trunk of each side |
| TOPP, TOPN | metal 2, outer edge of each side |
| SAMPLE | metal 3, bottom edge near the axis |
| VDD, VSS | metal 1, top and bottom edges |

S and SB are labelled on metal 2 as well, so that a bench can probe them.

Magic extracts 90.9 fF of wiring capacitance in the block. The largest part is 9.6 fF between each input and its top plate, mostly the side walls of the interleaved source and drain strips (local interconnect and metal 1) along the 58 um of channel width a side. The schematic has no such term, because its devices have no source-to-drain capacitance. With the gate open this couples about 0.2% of any input change onto the plate, and while the input sits on its source it adds to the top plate's load for every DAC step.

We ran convert from a scratch copy of signoff/tousar.toml that also lists the gate's layout, on the tree of commit 0818fcd (the extracted driver and the model's balance run). The first column is `signoff sim signoff/tousar.toml convert --corner tt` on the same tree, where the gate is still its schematic.

| figure, convert | tt, schematic gate | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| dc_endpoint_error (LSB) | 0.226 | 0.309 | 0.431 | 0.598 | 1 |
| model_agreement (LSB) | 0.151 | 0.265 | 0.172 | 0.317 | 0.5 |
| CPU of the run (s) | 639 | 644 | 683 | 689 | |

On that tree every row holds. The model before its balance run took its DC transfer from held values alone, and there the same scratch runs (on commit 5b49e16, whose gate and benches are the same, with the schematic driver) gave model_agreement 0.885, 0.754 and 0.767 LSB at tt, ss_cold and ff_hot. The convert bench steps its input by about 0.25 V half way through each of its first eight conversions, and in that run at tt the top plates took an extra 0.46 mV (0.2 LSB) at each step, while the model's fitted top-plate load rose by only 2.8 fF. With just the two input couplings taken out of the extraction (the configuration's `extracted` key on an edited copy) the agreement went back to 0.269 LSB, which is how we found the cause.

On commit bfbac19, which adds the extracted comparator, the rows no longer all hold. The same scratch runs with the gate's layout gave model_agreement 0.502 LSB at tt and 0.679 LSB at ff_hot, with dc_endpoint_error 0.313 and 0.558 LSB. Without the gate's layout that tree gave 0.393 and 0.616 LSB of agreement and 0.228 and 0.416 LSB of endpoint-fit error (`signoff sim signoff/tousar.toml convert`), so the agreement at ff_hot is missed there before the gate is drawn, and the gate adds about 0.1 LSB to it. At tt the model's threshold from the comparator's own run was 0.64 mV against the converter's −0.06 mV. ss_cold was not run on that tree.

We tried the strips on a single 11 um PMOS of four fingers in Magic. Without metal 1 on the strips, each pair couples 0.82 fF instead of 1.27 fF, and strips widened from 0.29 to 0.7 um bring that to 0.62 fF at the cost of more drain junction, so no drawing of these fingers removes most of it.

The sample_hold bench holds the nine DC inputs of the convert bench on the extracted gate and the extracted array, one frame each after a warm-up frame at the last input. SAMPLE is high for two clock cycles, through 50 ohm with 1 ns edges and 10 fF of wire, and each input changes during the hold before its own frame. The bottom plates sit at VCM through 200 ohm each, standing in for a driver's VCM switch, and the comparator is a bench capacitor of 86 fF a side, its input capacitance in reset at tt from the comparator notes. We read the held differential value 200 ns after SAMPLE falls. After the last frame group 8 moves as a D9 = 1 decision would, and its step over 256 units gives the LSB at the top plates. tousar/sample_hold.py takes the endpoint-fit error of the nine held values against the applied inputs in that LSB.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| endpoint-fit error of the held value (LSB) | 0.326 | 0.448 | 0.196 | 1 |
| 1 LSB at the top plates (mV) | 2.272 | 2.283 | 2.258 | |
| gain of the held value | 1.0089 | 1.0050 | 1.0144 | |
| ngspice CPU of the run (s) | 2.8 | 2.7 | 2.0 | |

These figures are from `signoff run signoff/tousar_sample.toml`, which also found no DRC error in Magic or KLayout and an LVS match in netgen for both the gate and the array. The same bench on the schematic gate and array gave 0.351 LSB at tt (`signoff sim signoff/tousar_sample.toml sample_hold --corner tt --schematic`). A scratch run at tt with a 0.2 ns step and reltol 1e-6 gave 0.326 LSB again, so the figure is not the integrator's.

The crossings' gate benches were run on the extracted gate from scratch copies of benches/characterise.toml and benches/crossings.toml that list its layout. hold_droop now integrates with gear at reltol 1e-4. With ngspice's defaults it put the held value of one side 1.4 mV off the other at tt on the extracted gate, and the sampled error at the ends moved by 0.5 LSB against a run at reltol 1e-4. A run at reltol 1e-5 agreed with 1e-4 to 0.001 LSB.

| figure, extracted gate | tt | ss_cold | ff_hot 1.62 V | budget |
|---|---|---|---|---|
| worst time constant, 0.03 to 1.17 V (ns) | 1.72 | 4.92 | | 5 |
| time-constant spread, 0.03 to 1.17 V (ns) | 0.41 | 3.21 | | 2 |
| worst resistance, 0 to 1.2 V (ohm) | 182 | 543 | | |
| gate's top-plate capacitance a side (fF) | 30.1 | 31.3 | | 33 |
| droop, 4.6 us (LSB) | 0.001 | | 0.183 | 0.25 at ff_hot |
| sampled error at +1.14 V (LSB) | 4.62 | | 7.09 | |
| sampling error off the line (LSB) | 0.351 | | 0.428 | |

The tt column is from `signoff sim` of switch_resistance and hold_droop on the scratch copy of benches/characterise.toml, and the others from the scratch copy of benches/crossings.toml at ss_cold and ff_hot_low_supply. The gate's top-plate capacitance rose from 17.4 fF on the schematic to 30.1 fF, and the input coupling above is most of the rise. At ss_cold the time-constant spread grew from 2.99 ns on the schematic to 3.21 ns, and the worst time constant to 4.92 ns, still under its 5 ns. The same hold_droop deck on the schematic gate gave 0.347 LSB off the line at tt. These runs were made before the driver's layout was listed. On commit 0818fcd, with the driver's layout listed too, the tt runs gave a worst time constant of 1.71 ns, a spread of 0.41 ns, 30.1 fF, a droop of 0.001 LSB and 0.349 LSB off the line.

## Not run

dac_settling was run at tt and ss_cold only, and hold_droop at all three corners and at ff_hot with 1.62 V. The sampling error here was measured on DC inputs. The model's block runs add the rest at every corner: the gate's kT/C noise from .noise on the array (an estimate, 0.12 to 0.14 mV rms) and the held value of a 1.1 V sine at 15/32 of fs on the gate's real load, whose fit leaves 0.17 to 0.37 mV rms (the record of runs, model bench).
