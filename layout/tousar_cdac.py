"""Draws the capacitor array tousar_cdac as GDS with klayout.db."""

import klayout.db as db

import kit

LAYERS = {
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "met3_pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4_pin": (71, 16),
    "capm": (89, 44),
}

# Unit geometry in um. Magic keeps metal 3 1.34 um from any capm that it does
# not surround, so plates of different groups sit 1.6 um apart and every row
# and column gap is made the same.
UNIT = 2.0
RIM = 0.2
GAP = 1.6
PITCH = UNIT + GAP
ROWS = 16
COLUMNS = 32

# The two middle columns hold the small groups, whose tracks run in a wider
# gap beside them so that they pass under no other group's plate.
MIXED = (15, 16)
TRACK_GAP = 5.0

# The gap below the last row takes each column's via2 clear of the ring's capm
BOTTOM_GAP = 2.4

# The sampling gate and the comparator sit between the sides, on the axis
SIDE_SPACE = 34.0

# Routing widths
WIRE = 0.3
BRIDGE = 0.6
STRAP = 0.4
BUS = 0.5
BUS_PITCH = 1.0
TRACK_PITCH = 0.5
VIA2 = 0.2
VIA1 = 0.15
ENCLOSURE = 0.085

# Column groups by distance from the edge, the same on both halves of a side
PAIR_GROUPS = [7, 8, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]

# The middle columns from the top row down, mirrored about the array's centre
MIXED_ROWS = {
    15: [4, 4, 4, 4, 3, 3, 2, 1, 0, 2, 3, 3, 4, 4, 4, 4],
    16: [4, 4, 4, 4, 3, 3, 2, "VCM", 1, 2, 3, 3, 4, 4, 4, 4],
}

# Tracks beside a middle column, nearest the column last
TRACK_ORDER = {15: [4, 3, 2, 1, 0], 16: [4, 3, 2, 1, "VCM"]}

BUS_ORDER = [8, 7, 6, 5, 4, 3, 2, 1, 0, "VCM"]


def group_of(column, row):
    if column in MIXED:
        return MIXED_ROWS[column][row]
    pair = min(column, COLUMNS - 1 - column)
    return PAIR_GROUPS[pair]


def net_name(side, group):
    return "VCM" if group == "VCM" else f"B{side}{group}"


def column_positions():
    """Left edge of each unit column, ring columns included at -1 and COLUMNS."""
    x = {-1: 0.0}
    for column in range(COLUMNS + 1):
        gap = TRACK_GAP if column in (MIXED[0], MIXED[1] + 1) else GAP
        x[column] = x[column - 1] + UNIT + gap
    return x


def row_positions():
    """Bottom edge of each unit row, ring rows included at -1 and ROWS."""
    y = {row: -row * PITCH for row in range(ROWS)}
    y[-1] = y[0] + UNIT + GAP
    y[ROWS] = y[ROWS - 1] - BOTTOM_GAP - UNIT
    return y


class Side:
    """One side of the array in its own coordinates, mirrored in x for the N side."""

    def __init__(self, cell, layout, side, origin, mirror):
        self.cell = cell
        self.layout = layout
        self.side = side
        self.origin = origin
        self.mirror = mirror
        self.x = column_positions()
        self.y = row_positions()
        self.width = self.x[COLUMNS] + UNIT

    def box(self, layer, left, bottom, right, top):
        if self.mirror:
            left, right = self.width - right, self.width - left
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(self.origin + left, bottom, self.origin + right, top))

    def label(self, layer, text, x, y):
        if self.mirror:
            x = self.width - x
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(self.origin + x, y))))

    def top_contacts(self, left, bottom):
        """Capm with a 2 x 2 via3 array and a metal 4 patch over it."""
        self.box("capm", left, bottom, left + UNIT, bottom + UNIT)
        for dx in (0.6, 1.2):
            for dy in (0.6, 1.2):
                self.box("via3", left + dx, bottom + dy, left + dx + 0.2, bottom + dy + 0.2)
        self.box("met4", left, bottom, left + UNIT, bottom + UNIT)

    def via2_stack(self, x, y):
        """Via2 centred at (x, y) with its metal 2 pad."""
        half = VIA2 / 2
        self.box("via2", x - half, y - half, x + half, y + half)
        self.box("met2", x - half - ENCLOSURE, y - half - ENCLOSURE, x + half + ENCLOSURE, y + half + ENCLOSURE)

    def via1(self, x, y):
        half = VIA1 / 2
        self.box("via1", x - half, y - half, x + half, y + half)
        self.box("met1", x - half - ENCLOSURE, y - half - ENCLOSURE, x + half + ENCLOSURE, y + half + ENCLOSURE)

    def bus_y(self, group):
        top = self.y[ROWS] - 1.6
        return top - BUS_ORDER.index(group) * BUS_PITCH - BUS / 2

    def drop(self, x, top, group):
        """Metal 2 from top down to its group's bus, with the via2 onto it."""
        bottom = self.bus_y(group)
        self.box("met2", x - WIRE / 2, bottom - VIA2 / 2 - ENCLOSURE, x + WIRE / 2, top)
        half = VIA2 / 2
        self.box("via2", x - half, bottom - half, x + half, bottom + half)

    def draw_units(self):
        for column in range(COLUMNS):
            left = self.x[column]
            for row in range(ROWS):
                self.top_contacts(left, self.y[row])

            # Top plates down the column, and across to the next column in the first row
            centre = left + UNIT / 2
            for row in range(ROWS - 1):
                self.box("met4", centre - BRIDGE / 2, self.y[row + 1] + UNIT, centre + BRIDGE / 2, self.y[row])
            if column < COLUMNS - 1:
                middle = self.y[0] + UNIT / 2
                self.box("met4", left + UNIT, middle - BRIDGE / 2, self.x[column + 1], middle + BRIDGE / 2)

            # Bottom plates by segment of one group
            segments = []
            for row in range(ROWS):
                group = group_of(column, row)
                if segments and segments[-1][0] == group:
                    segments[-1][2] = row
                else:
                    segments.append([group, row, row])
            for _, first, last in segments:
                for row in range(first, last + 1):
                    self.box("met3", left - RIM, self.y[row] - RIM, left + UNIT + RIM, self.y[row] + UNIT + RIM)
                for row in range(first, last):
                    self.straps(left, row)
            if column in MIXED:
                self.draw_tracks(column, segments)
            else:
                self.draw_column_drop(column)

    def straps(self, left, row):
        """Metal 3 at the sides of a row gap, leaving a hole under the top-plate bridge.

        Every bridge then crosses a gap without plate metal under it, as the
        bridges between two groups of a middle column must, so each unit
        carries the same wiring capacitance to its top plate.
        """
        bottom, top = self.y[row + 1] + UNIT, self.y[row]
        self.box("met3", left - RIM, bottom, left - RIM + STRAP, top)
        self.box("met3", left + UNIT + RIM - STRAP, bottom, left + UNIT + RIM, top)

    def label_top(self):
        left, bottom = self.x[0], self.y[0]
        self.box("met4_pin", left, bottom, left + UNIT, bottom + UNIT)
        self.label("met4_pin", f"TOP{self.side}", left + UNIT / 2, bottom + UNIT / 2)

    def draw_column_drop(self, column):
        """Full column: metal 3 below the last row, via2, then metal 2 to the gap beside it."""
        left = self.x[column]
        bottom = self.y[ROWS - 1]
        self.box("met3", left - RIM, bottom - 0.7, left + UNIT + RIM, bottom)
        toward_left = column < COLUMNS // 2
        via_x = left + 0.1 if toward_left else left + UNIT - 0.1
        via_y = bottom - 0.5
        self.via2_stack(via_x, via_y)
        gap_x = left - GAP / 2 if toward_left else left + UNIT + GAP / 2
        self.box("met2", min(gap_x, via_x) - WIRE / 2, via_y - WIRE / 2, max(gap_x, via_x) + WIRE / 2, via_y + WIRE / 2)
        self.drop(gap_x, via_y + WIRE / 2, group_of(column, ROWS - 1))

    def draw_tracks(self, column, segments):
        """Middle column: each segment taps its group's track in the wide gap beside it."""
        left = self.x[column]
        toward_left = column == MIXED[0]
        edge = left if toward_left else left + UNIT
        outward = -1 if toward_left else 1
        order = TRACK_ORDER[column]
        # track centres about the middle of the gap, away from both columns' top plates
        start = edge + outward * (TRACK_GAP + (len(order) - 1) * TRACK_PITCH) / 2
        track_x = {group: start - outward * index * TRACK_PITCH for index, group in enumerate(order)}
        track_top = {}
        for group, first, last in segments:
            row_bottom = self.y[last]
            tab_inner = edge + outward * RIM
            tab_outer = edge + outward * (RIM + 0.6)
            self.box("met3", min(tab_inner, tab_outer), row_bottom + 0.2, max(tab_inner, tab_outer), row_bottom + 1.8)
            via_x = edge + outward * 0.6
            self.via2_stack(via_x, row_bottom + 1.4)
            self.box("met2", via_x - 0.185, row_bottom + 0.4, via_x + 0.185, row_bottom + 1.585)
            jumper_y = row_bottom + 0.575
            self.via1(via_x, jumper_y)
            self.via1(track_x[group], jumper_y)
            self.box("met1", min(via_x, track_x[group]) - 0.16, jumper_y - 0.16,
                     max(via_x, track_x[group]) + 0.16, jumper_y + 0.16)
            track_top[group] = max(track_top.get(group, -1e9), jumper_y + 0.16)
        for group, top in track_top.items():
            self.drop(track_x[group], top, group)

    def draw_ring(self):
        """Dummies around the side, both plates on VSS through their own via3."""
        places = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
        places += [(column, row) for column in (-1, COLUMNS) for row in range(ROWS)]
        for column, row in places:
            left, bottom = self.x[column], self.y[row]
            self.top_contacts(left, bottom)
            self.box("met3", left - RIM, bottom - RIM, left + UNIT + RIM, bottom + UNIT + RIM)
            if column in (-1, COLUMNS):
                outward = -1 if column == -1 else 1
                edge = left if column == -1 else left + UNIT
                inner, outer = edge + outward * RIM, edge + outward * (RIM + 0.6)
                self.box("met3", min(inner, outer), bottom + 0.5, max(inner, outer), bottom + 1.5)
                via_x = edge + outward * 0.6
                for dy in (0.6, 1.2):
                    self.box("via3", via_x - 0.1, bottom + dy, via_x + 0.1, bottom + dy + 0.2)
                inner, outer = edge - outward * 0.3, via_x + outward * 0.165
                self.box("met4", min(inner, outer), bottom + 0.535, max(inner, outer), bottom + 1.465)
            else:
                outward = 1 if row == -1 else -1
                edge = bottom + UNIT if row == -1 else bottom
                inner, outer = edge + outward * RIM, edge + outward * (RIM + 0.6)
                self.box("met3", left + 0.5, min(inner, outer), left + 1.5, max(inner, outer))
                via_y = edge + outward * 0.6
                for dx in (0.6, 1.2):
                    self.box("via3", left + dx, via_y - 0.1, left + dx + 0.2, via_y + 0.1)
                inner, outer = edge - outward * 0.3, via_y + outward * 0.165
                self.box("met4", left + 0.535, min(inner, outer), left + 1.465, max(inner, outer))

        # Metal 4 frame joining the dummies' top plates
        for row in (-1, ROWS):
            bottom = self.y[row] + UNIT / 2 - BRIDGE / 2
            self.box("met4", self.x[-1], bottom, self.x[COLUMNS] + UNIT, bottom + BRIDGE)
        for column in (-1, COLUMNS):
            centre = self.x[column] + UNIT / 2
            self.box("met4", centre - BRIDGE / 2, self.y[ROWS], centre + BRIDGE / 2, self.y[-1] + UNIT)

    def draw_buses(self):
        """Horizontal metal 3 buses under the side, with their port labels."""
        for group in BUS_ORDER:
            centre = self.bus_y(group)
            # the VCM bus runs on across the space between the sides
            reach = SIDE_SPACE / 2 + 0.5 if group == "VCM" else 0.0
            left, right = self.x[-1], self.x[COLUMNS] + UNIT + reach
            self.box("met3", left, centre - BUS / 2, right, centre + BUS / 2)
            if group != "VCM":
                name = net_name(self.side, group)
                pin_x = self.x[-1] + UNIT / 2
                self.box("met3_pin", pin_x - 0.5, centre - BUS / 2, pin_x + 0.5, centre + BUS / 2)
                self.label("met3_pin", name, pin_x, centre)


def build(output):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tousar_cdac")

    positive = Side(cell, layout, "P", 0.0, mirror=False)
    negative = Side(cell, layout, "N", positive.width + SIDE_SPACE, mirror=True)
    for side in (positive, negative):
        side.draw_units()
        side.label_top()
        side.draw_ring()

    positive.draw_buses()
    negative.draw_buses()
    vcm = positive.bus_y("VCM")
    positive.box("met3_pin", positive.x[-1], vcm - BUS / 2, positive.x[-1] + 1.0, vcm + BUS / 2)
    positive.label("met3_pin", "VCM", positive.x[-1] + 0.5, vcm)

    # VSS on the P side's ring frame
    frame = positive.y[-1] + UNIT / 2
    positive.box("met4_pin", positive.x[-1], frame - BRIDGE / 2, positive.x[-1] + UNIT, frame + BRIDGE / 2)
    positive.label("met4_pin", "VSS", positive.x[-1] + UNIT / 2, frame)

    # Both rings are one VSS net through a metal 4 strap over the space between
    positive.box("met4", positive.width - 0.3, frame - BRIDGE / 2,
                 positive.width + SIDE_SPACE + 0.3, frame + BRIDGE / 2)

    layout.write(output)


if __name__ == "__main__":
    kit.run(build, __doc__)
