"""Draws the analog core tousar_analog: the drawn blocks placed and wired, as GDS with klayout.db."""

import argparse
import os

import klayout.db as db

from kit import Canvas, new_layout, via

BLOCKS = ("tousar_cdac", "tousar_sample", "tousar_comparator", "tousar_driver")

# Array, in its own coordinates, which are the core's
SIDE = 127.6
SPACE = 34.0
AXIS = SIDE + SPACE / 2
ARRAY_TOP = 6.4
ROW_PITCH = 3.6
RING_TAB = 0.8
VCM_BUS = (-69.5, -69.0)


def bus_y(group):
    return -60.25 - (8 - group)


def unit_left(column):
    """Left edge of a P-side unit column; the N side is its mirror image."""
    gaps = sum(1 for wide in (15, 17) if column >= wide)
    return 3.6 * (column + 1) + 3.4 * gaps


# Sampling gate, mirrored so that its inputs and SAMPLE leave upward
SAMPLE_TOP = 4.8
SAMPLE_HALF = 10.4
SAMPLE_TRUNK = (-10.4, -9.8)
SAMPLE_VDD = (-19.8, -19.1)
SAMPLE_VSS = (4.2, 4.8)
SAMPLE_IN = {"VINP": (-5.4, -4.8), "VINN": (4.8, 5.4)}
SAMPLE_GATE_DRIVE = (0.975, 1.305)

# Comparator, inputs at its top, just under the top-plate hops
COMPARATOR_SHIFT = -59.265
INP_BAR = -23.66
INN_BAR = -24.26
CLKC_BAR = (-5.47, -51.88, -51.58)
OUT_BAR = (-7.39, -56.915, -56.615)
VDD_BAR = (-7.95, -46.48, -46.18)
VSS_BAR = (8.68, -56.315, -56.015)

# Top plates: a hop over the comparator's inputs and a spine up the gate's side,
# both on metal 4 over metal 3 at VSS, and a metal 5 bridge over the array's ring
HOP = (-23.4, -22.2)
HOP_INNER = 1.6
SPINE = (12.2, 13.6)
SPINE_TOP = -8.6
TRUNK_CONTACT = -9.0
BRIDGE_ROW = 4
SHIELD_MARGIN = 0.4
SHIELD_TAB_ROW = 5

# Channel straps, offsets from the axis
VDD_STRAP = (-13.2, -12.4)
VSS_STRAP = (10.8, 11.6)
CLKC_DROP = (-13.95, -13.65)
CMP_DROP = (-9.55, -9.25)
CMPN_DROP = (9.25, 9.55)
VCM_RISER = (13.2, 14.0)

# Drivers in one row under the buses, P from group 8 inward, N mirrored
DRIVER_WIDTH = 11.4
DRIVER_HEIGHT = 14.3
ROW_BOTTOM = -85.0
P_ROW_LEFT = SIDE - 9 * DRIVER_WIDTH
N_ROW_LEFT = SIDE + SPACE
BOT_X = 11.035
PULL_UP_X = 2.235
PULL_DOWN_X = 3.555
PIN_WIDTH = 0.32
RAILS = {"VSS": ("met1", 0.26, 0.74), "VDD": ("met1", 8.815, 9.295),
         "VREF": ("met3", 9.6, 11.4), "VCM": ("met3", 11.9, 13.2)}
JOG = (-70.45, -70.15)

# Risers clear of the array's metal 2 drops, which sit in its column gaps
RISER_X = {("P", 6): 60.135, ("P", 5): 70.735, ("N", 5): 229.085}

# Control tracks under the driver row, top down. CMPN runs as CMP's twin, so that
# the comparator's two outputs carry the same wiring, and VSS tracks keep CLKC's
# edges off CMP and the data.
TRACK_FIRST = ROW_BOTTOM - 1.2
TRACK_PITCH = 0.8
TRACK = 0.4
DATA = [name for group in range(8, -1, -1) for name in (f"UP{group}", f"DN{group}")]
TRACKS = DATA + ["SHIELD_OUTPUTS", "CMP", "CMPN", "SHIELD_CLOCK", "CLKC"]
SHIELDS = ("SHIELD_OUTPUTS", "SHIELD_CLOCK")

# SAMPLE runs above the array and down its right side
SAMPLE_RUN = (9.0, 9.4)
SAMPLE_DROP = (292.8, 293.2)
SAMPLE_PIN_Y = -20.0
RIGHT = 293.5
TOP = 10.4
LEFT = -0.8
BOTTOM = TRACK_FIRST - TRACK_PITCH * (len(TRACKS) - 1) - 0.6

def mirrored(x):
    return 2 * AXIS - x


def place(layout, top, name, x, y, mirror=False):
    cell = layout.cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))


def top_plates(c):
    """Each top plate from the array, over the ring on metal 5, to the gate's trunk and the comparator."""
    for side, sign in (("P", -1), ("N", 1)):
        def x(offset):
            return AXIS + sign * offset

        def span(a, b):
            return sorted((x(a), x(b)))

        def box(layer, a, b, bottom, top):
            left, right = span(a, b)
            c.box(layer, left, bottom, right, top)

        # comparator input: metal 2 bar up through a metal 3 tab to the hop
        pin_x, pin_y = (AXIS - 1.9, INP_BAR) if side == "P" else (AXIS + 1.9, INN_BAR)
        via(c, pin_x, pin_y, "met2", "met3")
        c.box("met3", pin_x - 0.25, pin_y - 0.25, pin_x + 0.25, -22.75)
        via(c, pin_x, -23.0, "met3", "met4")

        # hop and spine on metal 4
        box("met4", HOP_INNER, SPINE[0] + 0.7, *HOP)
        box("met4", SPINE[0], SPINE[1], HOP[0], SPINE_TOP)

        # into the gate's trunk on metal 3
        spine_x = x((SPINE[0] + SPINE[1]) / 2)
        via(c, spine_x, TRUNK_CONTACT, "met3", "met4")
        trunk_x = x(-(SAMPLE_TRUNK[0] + SAMPLE_TRUNK[1]) / 2)
        via(c, trunk_x, TRUNK_CONTACT, "met2", "met3")
        left, right = sorted((spine_x, trunk_x))
        c.box("met3", left, TRUNK_CONTACT - 0.2, right, TRUNK_CONTACT + 0.2)

        # metal 5 bridge from a pad on the innermost column's bridge in a row gap,
        # because Magic splits a unit's top plate under a via4
        unit_x = unit_left(31) + 1.0 if side == "P" else mirrored(unit_left(31) + 1.0)
        bridge_y = -ROW_PITCH * BRIDGE_ROW + 2.8
        c.box("met4", unit_x - 0.6, bridge_y - 0.8, unit_x + 0.6, bridge_y + 0.8)
        via(c, unit_x, bridge_y, "met4", "met5")
        via(c, spine_x, bridge_y, "met4", "met5")
        left, right = sorted((unit_x, spine_x))
        c.box("met5", left - 0.8, bridge_y - 0.8, right + 0.8, bridge_y + 0.8)

        # metal 3 shield at VSS under the spine and the hop, tied to a ring dummy's tab
        box("met3", SPINE[0] - SHIELD_MARGIN, SPINE[1] + SHIELD_MARGIN, HOP[0] - SHIELD_MARGIN,
            TRUNK_CONTACT - 0.6)
        box("met3", 2.6, SPINE[1] + SHIELD_MARGIN, HOP[0] - SHIELD_MARGIN, HOP[1] + SHIELD_MARGIN)
        tab_bottom = -ROW_PITCH * SHIELD_TAB_ROW + 0.6
        ring_edge = SPACE / 2 - RING_TAB + 0.2
        box("met3", ring_edge, SPINE[1] + SHIELD_MARGIN, tab_bottom, tab_bottom + 0.8)

        c.label("met4", f"TOP{side}", spine_x, (HOP[0] + SPINE_TOP) / 2)


def channel_supplies(c):
    """VDD down the left of the channel, VSS down the right, to the driver row's rails."""
    left, right = AXIS + VDD_STRAP[0], AXIS + VDD_STRAP[1]
    vdd_rail = ROW_BOTTOM + (RAILS["VDD"][1] + RAILS["VDD"][2]) / 2
    c.box("met1", left, vdd_rail, right, SAMPLE_VDD[1])
    c.box("met1", left, SAMPLE_VDD[0], AXIS - SAMPLE_HALF, SAMPLE_VDD[1])
    bar_x, bottom, top = VDD_BAR
    via(c, (left + right) / 2, (bottom + top) / 2, "met1", "met2")
    c.box("met2", (left + right) / 2, bottom, AXIS + bar_x + 0.1, top)
    # and its mirror image, so that the latch's two sides see the same metal
    c.box("met2", AXIS - bar_x - 0.1, bottom, mirrored((left + right) / 2), top)

    # VSS on metal 2, because it crosses the VDD rail
    left, right = AXIS + VSS_STRAP[0], AXIS + VSS_STRAP[1]
    vss_rail = ROW_BOTTOM + (RAILS["VSS"][1] + RAILS["VSS"][2]) / 2
    bar_x, bottom, top = VSS_BAR
    c.box("met2", AXIS + bar_x - 0.1, bottom, right, top)
    c.box("met2", left, vss_rail, right, top)
    via(c, (left + right) / 2, vss_rail, "met1", "met2")

    # the gate's VSS rail up to the array's strap between the rings
    for offset in (-2.5, 2.5):
        via(c, AXIS + offset, (SAMPLE_VSS[0] + SAMPLE_VSS[1]) / 2, "met1", "met4")


def comparator_outputs(c):
    """CLKC and CMP leave the comparator's left side, CMPN its right, and drop to their tracks.

    CLKC drops beyond the VDD strap, 4.1 um from CMP, because side by side the
    two took 17.6 fF from each other.
    """
    outn_bar = (-OUT_BAR[0], OUT_BAR[1], OUT_BAR[2])
    for (bar_x, bottom, top), (left, right), name in ((CLKC_BAR, CLKC_DROP, "CLKC"), (OUT_BAR, CMP_DROP, "CMP"),
                                                      (outn_bar, CMPN_DROP, "CMPN")):
        outer = AXIS + (left if bar_x < 0 else right)
        into_bar = AXIS + bar_x + (0.1 if bar_x < 0 else -0.1)
        c.box("met2", min(outer, into_bar), bottom, max(outer, into_bar), top)
        track = track_y(name)
        c.box("met2", AXIS + left, track - 0.2, AXIS + right, top)
        via(c, AXIS + (left + right) / 2, track, "met2", "met3")

    # CLKC's bar runs on to the right as far as to the left, because CLKC over one
    # side of the latch alone moved the converter's threshold by -0.8 mV
    bar_x, bottom, top = CLKC_BAR
    c.box("met2", AXIS - bar_x - 0.1, bottom, AXIS - CLKC_DROP[0], top)


def track_y(name):
    return TRACK_FIRST - TRACK_PITCH * TRACKS.index(name)


def drivers(layout, top, c):
    """The 18 drivers, each plate's riser to its bus and each input's stub to its track."""
    reach = {}
    for side in ("P", "N"):
        for slot in range(9):
            group = 8 - slot if side == "P" else slot
            left = (P_ROW_LEFT if side == "P" else N_ROW_LEFT) + slot * DRIVER_WIDTH
            place(layout, top, "tousar_driver", left, ROW_BOTTOM)

            bot = left + BOT_X
            riser = RISER_X.get((side, group), bot)
            c.box("met2", bot - 0.15, ROW_BOTTOM + DRIVER_HEIGHT - 0.4, bot + 0.15, JOG[1])
            c.box("met2", min(bot, riser) - 0.15, JOG[0], max(bot, riser) + 0.15, JOG[1])
            c.box("met2", riser - 0.15, JOG[0], riser + 0.15, bus_y(group) + 0.185)
            c.box("via2", riser - 0.1, bus_y(group) - 0.1, riser + 0.1, bus_y(group) + 0.1)

            # the N side takes UP and DN crossed
            up, down = (f"UP{group}", f"DN{group}") if side == "P" else (f"DN{group}", f"UP{group}")
            for offset, net in ((PULL_UP_X, up), (PULL_DOWN_X, down)):
                x, y = left + offset, track_y(net)
                c.box("met2", x - PIN_WIDTH / 2, y - 0.185, x + PIN_WIDTH / 2, ROW_BOTTOM + 0.5)
                c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                reach[net] = min(reach.get(net, x), x)

    # rails joined across the channel and run to the core's left edge
    for name, (layer, bottom, top_edge) in RAILS.items():
        c.box(layer, 0.0, ROW_BOTTOM + bottom, N_ROW_LEFT, ROW_BOTTOM + top_edge)
        c.pin(layer, name, 0.0, ROW_BOTTOM + bottom, 1.0, ROW_BOTTOM + top_edge)

    # VCM rail up to the array's VCM bus
    vcm_top = ROW_BOTTOM + RAILS["VCM"][2]
    c.box("met3", AXIS + VCM_RISER[0], vcm_top - 0.5, AXIS + VCM_RISER[1], VCM_BUS[1])

    # the array's VSS frame down to the row's VSS rail
    vss_rail = ROW_BOTTOM + (RAILS["VSS"][1] + RAILS["VSS"][2]) / 2
    # and on down to the VSS tracks
    c.box("met4", 0.7, track_y(SHIELDS[-1]) - 0.25, 1.3, -58.0)
    via(c, 1.0, vss_rail, "met1", "met4")
    for name in SHIELDS:
        via(c, 1.0, track_y(name), "met3", "met4")
        reach[name] = 1.0

    reach["CLKC"] = AXIS + CLKC_DROP[0]
    reach["CMP"] = reach["CMPN"] = AXIS + CMP_DROP[0]
    for name in TRACKS:
        y = track_y(name)
        c.box("met3", reach[name] - 0.2, y - TRACK / 2, RIGHT, y + TRACK / 2)
        if name in SHIELDS or name == "CMPN":
            continue
        c.pin("met3", name, RIGHT - 1.0, y - TRACK / 2, RIGHT, y + TRACK / 2)


def sample_route(c):
    """SAMPLE up from the gate, over the array's top edge and down its right side; the inputs straight up."""
    left, right = AXIS + SAMPLE_GATE_DRIVE[0], AXIS + SAMPLE_GATE_DRIVE[1]
    c.box("met3", left, SAMPLE_TOP - 0.2, right, SAMPLE_RUN[1])
    c.box("met3", left, SAMPLE_RUN[0], SAMPLE_DROP[1], SAMPLE_RUN[1])
    c.box("met3", SAMPLE_DROP[0], SAMPLE_PIN_Y - 0.2, SAMPLE_DROP[1], SAMPLE_RUN[1])
    c.box("met3", SAMPLE_DROP[0], SAMPLE_PIN_Y - 0.2, RIGHT, SAMPLE_PIN_Y + 0.2)
    c.pin("met3", "SAMPLE", RIGHT - 1.0, SAMPLE_PIN_Y - 0.2, RIGHT, SAMPLE_PIN_Y + 0.2)

    for name, (low, high) in SAMPLE_IN.items():
        c.box("met2", AXIS + low, SAMPLE_TOP - 0.2, AXIS + high, TOP)
        c.pin("met2", name, AXIS + low, TOP - 0.6, AXIS + high, TOP)


def build(output, blocks):
    layout, top = new_layout("tousar_analog")
    for name in BLOCKS:
        layout.read(os.path.join(blocks, f"{name}.gds"))
    c = Canvas(layout, top)

    place(layout, top, "tousar_cdac", 0.0, 0.0)
    place(layout, top, "tousar_sample", AXIS, SAMPLE_TOP, mirror=True)
    place(layout, top, "tousar_comparator", AXIS, COMPARATOR_SHIFT)

    top_plates(c)
    channel_supplies(c)
    comparator_outputs(c)
    drivers(layout, top, c)
    sample_route(c)
    c.box("boundary", LEFT, BOTTOM, RIGHT, TOP)
    layout.write(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--blocks", default="build/layout", help="where the drawn blocks' GDS files are")
    args = parser.parse_args(argv)
    build(args.output, args.blocks)


if __name__ == "__main__":
    main()
