# Bottom-plate driver layout

The bottom-plate driver tousar_driver is drawn by layout/tousar_driver.py with klayout.db, and `make layout` writes build/layout/tousar_driver.gds. One cell serves all 18 drivers, so every group and side sees the same driver. The cell is 11.4 um wide and 14.3 um tall (163 um²), and 18 copies in a row take 205 um under the array's 260 um.

The circuit, its sizes and its timing are described in the design note on the sampling network (Sampling gate, capacitor array and bottom-plate drivers, section Bottom-plate driver). In short, two NAND gates with inverters make the pull-up and pull-down gate drives, a four-input NOR with an inverter makes the VCM gate's drive, and the feedback through UP_ON, G_DN and VCM_OFF gives break before make. The schematic has lost its estimated wire loads, because LVS fails any ideal element, and the extraction now carries them.

## Floorplan

The cell is a stack of horizontal bands. Rails run through the cell from edge to edge, so abutted copies join them.

| band, from the bottom (um) | content |
|---|---|
| 0.26 to 0.74 | VSS rail, metal 1 over a p-tap |
| 1.0 to 2.4 | PULL_UP and PULL_DOWN gate contacts, then the logic's NMOS and the 1 um pull-down |
| 2.6 to 6.6 | routing channel, eight metal 2 tracks |
| 6.8 to 8.5 | the logic's PMOS |
| 8.8 to 9.3 | VDD rail, metal 1 over an n-tap |
| 9.6 to 11.4 | VREF rail on metal 3, over the pull-up (two 5 um fingers) and the VCM gate's PMOS |
| 11.9 to 13.2 | VCM rail on metal 3, over the VCM gate's NMOS (two 4 um fingers) |
| 13.6 to 14.1 | a second VSS rail over a p-tap |

The logic is one row of twelve poly columns, each gating an NMOS below the channel and a PMOS above it, as in a standard cell. Neighbouring devices share their diffusion wherever the nets allow, so the series stacks of the NANDs and the NOR need no contacts inside. Every diffusion contact is centred 0.38 um from its gate, so a metal 1 stub can pass a gate contact with 0.15 um to spare. Each gate contact sits on its net's track in the channel, and the stubs from the diffusions reach the tracks on metal 1. The pull-down shares the logic row at its right end. Its drain climbs on metal 1 and then metal 2 at the cell's right side, past the end of every track, and joins the drains of the pull-up and the VCM gate on its way to the top edge.

The pull-up's gate drive, VCM_ON and VCM_OFF leave the logic upward on metal 2 from their PMOS drains, so they cross no track. The output devices have their fingers along the cell, and each gate drive arrives at the poly bar that joins its fingers.

The n-well runs across the whole cell, from the logic's PMOS to the pull-up, and so cuts the substrate under the VCM gate's NMOS off from the lower p-tap inside the cell. Magic's latch-up rule asks for a p-tap within 15 um in that region, so a second p-tap with its own VSS rail sits above the NMOS. A metal 4 strap at the cell's left side ties that rail to the lower one, so the cell needs no outside joint.

| port | layer | where |
|---|---|---|
| PULL_UP, PULL_DOWN | metal 2 | bottom edge, toward the logic |
| BOT | metal 2 | top edge, toward the array's buses |
| VSS, VDD | metal 1 | rails through both sides, labelled at the left |
| VREF, VCM | metal 3 | rails through both sides, labelled at the left |

## Checks and extraction

`signoff run signoff/tousar_driver.toml` on commit 21eab13 found no DRC error in Magic's full rules or the kit's KLayout deck, and LVS matched 26 devices and 7 ports. Magic extracts each 5 um or 4 um finger as a device of its own, and netgen merges each pair into the schematic's nf = 2 device. The extraction carries 38.4 fF of wiring capacitance. Rerunning signoff's own Magic scripts under `time`, the extraction of the cell took 0.35 s of CPU and Magic's DRC 1.1 s. A scratch row of three abutted copies also passed both DRC decks (`signoff run --only drc`). tests/test_driver_layout.py checks the width, the ports, the rails and the spacing that abutted copies keep across their common edge. The kit's KLayout deck has no rule for the implant's enclosure of diffusion and tap (nsd.5a and psd.5a, 0.125 um), and tests/test_implants.py checks it with layout/implants.py. The implants run from side to side, so the two p-taps stop 0.14 um from the sides, and the pull-down's drain ends 0.13 um from the right side; abutted copies keep 0.28 um between their p-taps.

## Settling on the extracted array

The driver_settling bench (benches/driver_settling.sp) has all 18 extracted drivers on the extracted array, with VREF through 50 ohm and VCM through 200 ohm. A kit NMOS on each top plate holds it at VCM until 200 ns and then opens, so the top plates float as in a conversion. Group 8's P select then moves its plate from VCM to VREF, back to VCM, to VSS and back to VCM, one move every 1.3 us, with 0.1 ns select edges. The other 17 drivers hold their plates at VCM.

The error is the distance of the differential top-plate voltage from its settled value, 208 ns after a move to VREF or VSS and 833 ns after each return to VCM. The settled value is read 1.3 us after the move, just before the next one. One LSB is group 8's settled step to VREF over 256. Only the P side moves, so this LSB is half the converter's, and each error here is twice what it would be in the converter's LSB. error_lsb is the worst of the four reads.

`signoff run signoff/tousar_driver.toml` on commit 21eab13:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| error_lsb (LSB) | 2.0e-12 | 8.6e-5 | 8.6e-5 | 0.1 |
| 1 LSB (mV) | 1.162 | 1.163 | 1.160 | |
| step to VSS (LSB) | −255.999 | −255.999 | −255.998 | |
| error 10 ns after the move to VREF (LSB) | 0.011 | 2.20 | 0.18 | |
| error 10 ns after the move to VSS (LSB) | 0.033 | 1.80 | 0.16 | |
| transient CPU (s) | 22.8 | 26.2 | 26.5 | |

By 50 ns every move has settled to the 0.1 uV that is left at 208 ns, so the figure is at the simulator's resolution. A run at ss_cold with reltol = 1e-4 gave the same 8.6e-5 LSB at 50 ns and 208 ns, and 2.12 LSB at 10 ns. The whole run, with extraction and DRC of both cells, took 88 s of CPU. Other simulations shared the machine, and the same run on commit 8096e0a, with the same figures, took 18 to 21 s of transient CPU a corner and 73 s in all.

## Characterisation benches on the extracted driver

benches/dac_settling.sp runs unchanged with the extracted driver, because it probes no net inside the driver. We ran it with `signoff sim` on a scratch copy of benches/characterise.toml that lists the driver's layout, at tt on commit 8096e0a and at ss_cold on commit 21eab13, which draw the same driver. The schematic column is from the design note on the sampling network.

| figure | tt, extracted | ss_cold, extracted | tt, schematic | ss_cold, schematic |
|---|---|---|---|---|
| 1 LSB (mV) | 2.278 | 2.287 | 2.272 | 2.283 |
| group 8 error 20 ns after the edge (LSB) | 0.0018 | 0.050 | 0.001 | 0.026 |
| group 8 error at 208 ns (LSB) | 0.0014 | 0.0010 | 0.0007 | 0.0030 |
| group 0 error at 208 ns (LSB) | 0.0010 | 0.0002 | 0.00004 | 0.0011 |
| driver's own bottom-plate capacitance (fF) | 49.2 | 39.9 | 41.9 | 32.9 |
| CPU (s) | 77 | 80 | | |

The errors at 208 ns are at the simulator's tolerance either way. The drawn driver adds 7 fF to each group's bottom plate, its wiring and drain junctions, and the power bench's closed form takes the driver's share from its own run.

The same scratch copy ran switch_resistance at ss_cold and kickback at tt on commit f2d81cb. The worst sampling time constant was 4.882 ns with a spread of 3.164 ns, against 4.884 and 3.172 ns with the schematic driver on the same commit, so the drawn VCM gate costs the sampling network nothing. Both are above the 4.62 and 2.99 ns in the design note on the sampling network, which were measured on commit 637a70a (the record of runs). kickback moved the comparator's threshold by −0.006 mV between every group at VCM and every group switched.

## The converter on the extracted driver

With a scratch copy of signoff/tousar.toml that gives the driver its layout key, `signoff sim` ran convert and model at tt on commit c45ac0e and power at tt on commit 3142196, which differ only in this note. The record of runs gives the figures with the schematic driver on commit baf5fbb.

| figure | extracted driver | schematic driver, baf5fbb | limit |
|---|---|---|---|
| codes | 72 182 292 402 512 622 732 842 952 | 72 182 292 402 512 622 732 842 952 | |
| dc_endpoint_error (LSB) | 0.236 | 0.231 | 1 |
| model_agreement (LSB) | 0.225 | 0.286 | 0.5 |
| sndr (dB) | 59.78 | 59.74 | 56 |
| dnl, worst of 200 draws (LSB) | 0.150 | 0.150 | 0.6 |
| total_power (uW) | 6.287 | 6.065 | 10 |
| vref_energy (%) | 5.19 | 4.88 | 15 |
| CPU (s) | 634 (convert), 75 (model), 879 (power) | | |

The codes, linearity and SNDR do not move. Power does. On commit 3142196 the power bench with the schematic driver gave 6.044 uW in all and 1.539 uW from VDD, against 6.287 and 1.735 uW with the extracted driver. A scratch run of one driver at tt shows why: each select pulse draws 114 fC from VDD with the extracted driver (UP) against 81 fC with the schematic, and 85 fC against 54 fC for DN. The nets inside the driver that switch with each pulse (G_UPB or DN_B and G_DN, UP_ON, VCM_ON, VCM_OFF) carry 2.1 to 4.7 fF of wiring each, where the schematic's estimates were 0.3 to 0.5 fF. At 18 pulses a conversion this is the 0.2 uW. The total stays well under the 10 uW row, and the 6 uW stretch, which the logic already missed, is now missed by 0.29 uW.

## Not run

testmode has not been run with the extracted driver, and convert, model and power ran at tt only. dac_settling ran on it at tt and ss_cold only, and no bench ran at the crossings of benches/crossings.toml.
