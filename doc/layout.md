# Capacitor array layout

The array tousar_cdac is drawn by layout/tousar_cdac.py with klayout.db, and `make layout` writes build/layout/tousar_cdac.gds. The two sides are mirror images, P on the left and N on the right, 289 x 76 um in all, with a 34 um channel between them for the sampling gate and the comparator (the macro layout note). Each side holds 32 columns of 16 sky130_fd_pr__cap_mim_m3_1 units of 2 x 2 um at a 3.6 um pitch, inside a ring of 100 dummy units.

![Layout of tousar_cdac](layout_cdac.png)

The picture is drawn from the GDS by `make layout-picture` (layout/plot_cdac.py): metal 1 blue, metal 2 green, metal 3 yellow, capm purple and metal 4 red.

## Placement

Groups are placed by column, so every full column has the same length and the same ends, and its y gradient is the array's own. Columns are assigned in mirrored pairs, counted from the side's outer edge:

| pair | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| group | 7 | 8 | 8 | 6 | 8 | 7 | 8 | 5 | 8 | 7 | 8 | 6 | 8 | 7 | 8 | mixed |

The two middle columns (pair 15) hold groups 4 to 0 and the VCM dummy, from the top row down:

| column | rows 0 to 3 | 4, 5 | 6 | 7 | 8 | 9 | 10, 11 | 12 to 15 |
|---|---|---|---|---|---|---|---|---|
| left | 4 | 3 | 2 | 1 | 0 | 2 | 3 | 4 |
| right | 4 | 3 | 2 | VCM | 1 | 2 | 3 | 4 |

Every group from 1 to 8 then has its centroid exactly at the centre of its side (tests/test_cdac_layout.py checks this). Group 0 and the VCM dummy are single units beside the centre.

## Plates and routing

Each bottom plate is metal 3 around its capm with a 0.2 um rim. Units of one group in a column are joined by two metal 3 straps at the sides of each row gap, which leave a hole under the top-plate bridge. A bridge between two groups in a middle column crosses a gap with no plate metal under it, so the holes give every unit the same wiring capacitance to its top plate.

A full column drops below its last row through a via2 onto a metal 2 wire in the gap beside it, which runs down between the ring dummies to the group's metal 3 bus under the side. Each segment of a middle column has a metal 3 tab into a 5 um gap beside it, where the tracks of groups 4 to 0 (and VCM) run on metal 2 in the middle of the gap. A metal 1 jumper under the other tracks joins a tab to its own track. No metal 2 lies under another net's plate, and the layout tests trace the nets to show it.

Top plates are contacted by a 2 x 2 via3 array on each capm and joined on metal 4, by a 0.6 um bridge between the units of a column and by bridges between the columns along the first row. Metal 4 of a top plate lies over its own side's units and the gaps between them only. The ring dummies have both plates on VSS, through a via3 on a tab of their own bottom plate and a metal 4 frame, and a strap over the space between the sides joins the two rings.

Magic keeps metal 3 1.34 um from any capm that it does not surround, which sets the 1.6 um gap between units. The gap below the last row is 2.4 um, so that each column's via2 stays clear of the ring's capm.

| port | label |
|---|---|
| TOPP, TOPN | metal 4 over the first unit of each side |
| BP8 .. BP0, BN8 .. BN0 | metal 3 buses under each side |
| VCM | metal 3 bus under both sides |
| VSS | metal 4 ring frame of the P side |

## Checks and extraction

`signoff run signoff/tousar_cdac.toml` finds no DRC error in Magic's full rules or the kit's KLayout deck, and LVS matches 1024 devices and 22 ports. The schematic holds only the 1024 units, and LVS drops the 200 ring dummies, whose plates are shorted. Magic extracts capacitance only. Its netlist gives the substrate as a node that signoff ties to ground.

The cdac_weights bench drives one port at a time with 1 V at 1 MHz on the extracted array alone and reads the charge on every other port. tousar/cdac.py turns this into each group's weight in units of the side's mean unit, the top-plate parasitic Cp, each group's bottom-plate parasitic Cb (all of a plate's capacitance except that to its own top plate), and the worst DNL of the differential group weights against the endpoint LSB, without mismatch.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| group 8 weight (units) | 255.981 | 255.984 | 255.978 | extracted |
| group 7 weight | 127.967 | 127.973 | 127.960 | extracted |
| group 6 weight | 64.000 | 64.000 | 64.000 | extracted |
| group 5 weight | 32.000 | 32.000 | 32.000 | extracted |
| group 4 weight | 16.017 | 16.015 | 16.021 | extracted |
| group 3 weight | 8.006 | 8.005 | 8.007 | extracted |
| group 2 weight | 4.004 | 4.003 | 4.005 | extracted |
| group 1 weight | 2.009 | 2.008 | 2.011 | extracted |
| group 0 weight | 1.006 | 1.005 | 1.008 | extracted |
| Cp a side (fF) | 43.1 | 43.1 | 43.1 | extracted |
| Cp a side (% of the array) | 0.85 | 0.71 | 1.03 | extracted |
| worst DNL, no mismatch (LSB) | 0.076 | 0.063 | 0.092 | extracted |

The worst code is 255 (256 at ss_cold, which is as wide). Group 7 is light because the two outer columns of each side, both group 7, have a VSS ring column beside them in place of another top plate, and the small groups are heavy by a few hundredths of a unit from the wiring of the middle columns. With group 8 in the outer columns the worst DNL was 0.095 LSB at tt, at code 511. The wiring between a top plate and its own bottom plates adds 0.63 fF to each unit. The two sides give the same figures.

| group | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| Cb (fF) | 155.6 | 98.7 | 61.5 | 42.5 | 47.4 | 48.5 | 45.7 | 42.7 | 30.5 |

Cb holds each plate's coupling to the plates beside it, about 200 fF a side in all. The extracted wiring is the same at every corner, so Cb and Cp in fF do not move between corners, and only the MIM units follow the corner. Cp at ff_hot is just over the plan's 1% for wiring, because the units are smallest there.

The layout fault tests/faults/cdac_unit_on_wrong_group.patch draws the group 0 unit of each side on group 1's plate, and lvs catches it.
