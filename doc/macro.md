# Macro layout

The macro tousar is the analog core tousar_analog and the routed logic tousar_sar inside a VSS ring and a VDD ring. layout/tousar_analog.py places the four drawn blocks and wires them, and layout/tousar.py places the core and the flow's routed GDS, joins them and draws the rings and the pins. `make layout` writes build/layout/tousar_analog.gds, build/layout/tousar.gds and the LEF build/layout/tousar.lef (the note on the macro abstract). Both scripts draw straight boxes at positions they name, and neither searches for a path.

![Layout of the macro](layout_macro.png)

The picture is drawn from the GDS by `make layout-picture`: metal 1 blue, metal 2 green, metal 3 yellow, capm purple, metal 4 red and metal 5 grey.

## Floorplan

The array sits in the middle with its P side on the left. We widened the space between its two sides from 3 um to 34 um, and the sampling gate and the comparator sit in that channel on the array's axis, the gate above the comparator. Each top plate then reaches both blocks from its own side, and every clocked or data wire leaves the channel away from the top plates: SAMPLE and the inputs upward, CLKC and CMP downward. With both blocks above the array, one of them would have had to send a clocked wire across a top plate, because each block spans both top plates.

| block | place | orientation |
|---|---|---|
| tousar_cdac | origin, 289.2 x 75.9 um | as drawn |
| tousar_sample | on the axis, top 1.6 um under the array's top edge | mirrored in y, so that VINP, VINN and SAMPLE leave upward |
| tousar_comparator | on the axis under the gate, inputs at its top | as drawn |
| 18 x tousar_driver | one row under the bottom-plate buses, P8 to P0 from the left under the P side, N0 to N8 under the N side | as drawn, rails abutted |
| tousar_sar | right of the driver row, its analog pins facing the core | as routed |

## Top plates

Each top plate leaves the array on metal 5, over the array's ring of dummies, from a pad on the column bridge of the innermost column in the gap under row 4. Magic splits a unit's top plate when a via4 sits on the unit's own metal 4, so the via4 lands in the row gap. In the channel the plate runs on metal 4 as a spine up the gate's side, into the gate's metal 2 trunk through a metal 3 tab, and as a hop along the comparator's top to its input bar. Metal 3 at VSS lies under the spine and the hop, tied to a tab of the ring's dummies. The P and N routes are mirror images, except that the comparator's two input bars are stacked, so the N hop is 0.8 um longer.

## Wiring

| net | route |
|---|---|
| BP8..BP0, BN8..BN0 | each driver's plate output up a metal 2 riser to its group's metal 3 bus, three risers moved sideways clear of the array's own metal 2 drops |
| UP8..UP0, DN8..DN0 | metal 3 tracks under the driver row, each driver input down a metal 2 stub to its track; the N drivers take UP and DN crossed |
| CLKC | from the comparator's left side, beyond the VDD strap, down the channel on metal 2 to the lowest track; its bar runs on to the right as far, with nothing beyond |
| CMP, CMPN | CMP from the comparator's left side and CMPN from its right, mirror images, down the channel to two tracks side by side of the same length; CMPN ends at the core's edge |
| VSS tracks | one between the data and the comparator's outputs, one between those and CLKC, tied to the array's ring frame |
| SAMPLE | up from the gate on metal 3, along the array's top edge 2.6 um above it and down its right side |
| VINP, VINN | metal 2 straight up from the gate to the top edge |
| VDD | metal 1 strap down the channel's left from the gate's rail to the comparator and the driver row's rail; the stub into the comparator's VDD bar has a mirror image on the right |
| VSS | metal 2 strap down the channel's right from the comparator to the driver row's rail; the gate's rail up to the array's VSS strap; the array's ring frame down to the driver row on metal 4 |
| VREF, VCM | the driver row's abutted rails, 1.8 and 1.3 um wide, out to the left edge; VCM up to the array's VCM bus in the channel |

Between the core and the logic each of the 21 nets has its own metal 2 column, with metal 3 into the core's pin and the logic's. CMP's column and CLKC's each keep an empty column from their neighbours.

The model bench prints, from the core's extraction at every corner, the capacitance from each of SAMPLE, CLKC, CMP, CMPN, UP8..UP0 and DN8..DN0 to each top plate. In the CI of commit 835d30f the worst was 0.0061 fF, from SAMPLE to TOPN, against the plan's 0.05 fF, and Magic extracted no capacitance at all from any other of them.

The comparator is sensitive to fractions of a femtofarad on one side of its latch, so every wire that leaves it has a mirror image on the other side. With CLKC and the VDD stub on the left only, OA took 0.054 fF more from CLKC and 0.045 fF more from VDD than OB, and the converter's threshold moved by −0.8 mV (the failure log). The logic's own VDD and VSS straps on metal 5 run out to the rings' right sides, and the core's rails to their left sides. The logic's other pins run out on metal 3 to the right edge.

## Checks

The checks below come from `signoff run signoff/tousar_macro.toml` in the timed CI of commit 503cd7b, the implant row from tests/test_implants.py in the same run, and the sizes from the layouts that `make layout` drew there.

| check | tousar_analog | tousar |
|---|---|---|
| Magic DRC, full rules | 0 errors | 0 errors |
| KLayout DRC | 0 errors | 0 errors |
| implant enclosure, nsd.5a and psd.5a (layout/implants.py, not in the KLayout deck) | 0 misses | 0 misses |
| netgen LVS | matches analog/tousar.spice | matches analog/tousar.spice with the routed logic as kit cells |
| size | 294.3 x 114.8 um | 416.23 x 130.8 um, 0.0544 mm² |

The kit's a2111oi_0 and buf_16 each fail Magic's full rules (licon.8a), which the flow's own checks do not run, so synthesis and hold repair leave them out and the macro carries no such cell.
