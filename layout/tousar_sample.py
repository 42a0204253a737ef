"""Draws the sampling gate tousar_sample as GDS with klayout.db."""

import math

import kit
from kit import Canvas, new_layout

# Device rules in um
STRIP = 0.29
LICON = 0.17
LICON_PITCH = 0.36
TAP_PITCH = 0.34
IMPLANT = 0.125
LVT_MARGIN = 0.18
ENDCAP = 0.13
BAR_GAP = 0.3
BAR = 0.33
PAD_OFFSET = 0.5
STRIP_METAL = 0.26
VIA1 = 0.15
VIA2 = 0.2
RAIL = 0.6

# Rows
VSS_RAIL = (0.0, 0.6)
NMOS_TOP = 8.5
PMOS_BOTTOM = 12.3
VDD_RAIL = (23.9, 24.6)
WELL_BOTTOM = 11.4
WELL_TOP = 24.8
S_LEVEL = NMOS_TOP + BAR_GAP + BAR / 2
SB_LEVEL = PMOS_BOTTOM - BAR_GAP - BAR / 2

# Inverter links between the rows
SAMPLE_D_LEVEL = 10.2
SAMPLE_B_LEVEL = 10.9

# Gate columns, left side; the right side is their mirror image
EDGE = -10.4
TOP_TRUNK = (-10.4, -9.8)
DEVICE_LEFT = -9.0
INPUT_TRUNK = (-5.4, -4.8)
GATE_VIA_X = -4.4


class Device:
    """One MOSFET with vertical fingers, strips of diffusion between them and a gate bar on one side."""

    def __init__(self, canvas, left, bottom, width, length, fingers, channel, lvt=False, bar="top"):
        self.canvas = canvas
        self.left = left
        self.bottom = bottom
        self.width = width
        self.length = length
        self.fingers = fingers
        self.top = bottom + width
        self.right = left + fingers * length + (fingers + 1) * STRIP
        self.pitch = STRIP + length
        self.strips = [left + STRIP / 2 + index * self.pitch for index in range(fingers + 1)]
        self.gates = [left + STRIP + index * self.pitch for index in range(fingers)]

        c = canvas
        c.box("diff", left, bottom, self.right, self.top)
        implant = "nsdm" if channel == "n" else "psdm"
        c.box(implant, left - IMPLANT, bottom - IMPLANT, self.right + IMPLANT, self.top + IMPLANT)
        if lvt:
            c.box("lvtn", self.gates[0] - LVT_MARGIN, bottom - LVT_MARGIN,
                  self.gates[-1] + length + LVT_MARGIN, self.top + LVT_MARGIN)

        # Fingers, reaching the bar on one side
        self.bar_side = bar
        if bar == "top":
            self.bar_level = self.top + BAR_GAP + BAR / 2
            low, high = bottom - ENDCAP, self.bar_level + BAR / 2
        elif bar == "bottom":
            self.bar_level = bottom - BAR_GAP - BAR / 2
            low, high = self.bar_level - BAR / 2, self.top + ENDCAP
        else:
            low, high = bottom - ENDCAP, self.top + ENDCAP
        for gate in self.gates:
            c.box("poly", gate, low, gate + length, high)

        # Strips: licons, local interconnect and metal 1
        count = max(1, math.floor((width - 0.24 - LICON) / LICON_PITCH) + 1)
        first = bottom + (width - (count - 1) * LICON_PITCH - LICON) / 2
        self.contacts = [first + index * LICON_PITCH for index in range(count)]
        for x in self.strips:
            for y in self.contacts:
                c.box("licon", x - LICON / 2, y, x + LICON / 2, y + LICON)
                c.box("mcon", x - LICON / 2, y, x + LICON / 2, y + LICON)
            c.box("li", x - LICON / 2, bottom - 0.02, x + LICON / 2, self.top + 0.02)
            c.box("met1", x - STRIP_METAL / 2, self.contacts[0] - 0.06,
                  x + STRIP_METAL / 2, self.contacts[-1] + LICON + 0.06)

        if bar in ("top", "bottom"):
            first, last = self.gates[0] + length / 2, self.gates[-1] + length / 2
            c.box("poly", first - BAR / 2, self.bar_level - BAR / 2, last + BAR / 2, self.bar_level + BAR / 2)
            for gate in self.gates:
                contact(c, gate + length / 2, self.bar_level)
            c.box("npc", first - 0.185, self.bar_level - 0.185, last + 0.185, self.bar_level + 0.185)
            c.box("li", first - BAR / 2, self.bar_level - BAR / 2, last + BAR / 2, self.bar_level + BAR / 2)
            c.box("met1", self.gates[0] + length / 2 - 0.175, self.bar_level - BAR / 2,
                  self.gates[-1] + length / 2 + 0.175, self.bar_level + BAR / 2)

    def strip_metal(self, index, low, high):
        """Metal 1 on a strip, stretched to reach a rail or a link."""
        x = self.strips[index]
        self.canvas.box("met1", x - STRIP_METAL / 2, low, x + STRIP_METAL / 2, high)

    def pad(self, level, side):
        """Gate contact beside the fingers, out on one side, at a level between the rows."""
        c = self.canvas
        if side == "right":
            x = self.gates[-1] + self.length + PAD_OFFSET
            c.box("poly", self.gates[-1], level - BAR / 2, x + BAR / 2, level + BAR / 2)
        else:
            x = self.gates[0] - PAD_OFFSET
            c.box("poly", x - BAR / 2, level - BAR / 2, self.gates[0] + self.length, level + BAR / 2)
        if self.fingers > 1:
            c.box("poly", self.gates[0], level - BAR / 2, self.gates[-1] + self.length, level + BAR / 2)
        contact(c, x, level)
        c.box("met1", x - 0.175, level - 0.145, x + 0.175, level + 0.145)
        return x


def contact(c, x, y):
    """Poly contact up to metal 1: licon under npc, local interconnect, mcon."""
    half = LICON / 2
    c.box("licon", x - half, y - half, x + half, y + half)
    c.box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    c.box("li", x - BAR / 2, y - BAR / 2, x + BAR / 2, y + BAR / 2)
    c.box("mcon", x - half, y - half, x + half, y + half)


def via1(c, x, y, rows=1):
    """Via1 array centred at (x, y), one column, with its metal 1 and metal 2 landings."""
    span = rows * VIA1 + (rows - 1) * 0.17
    for index in range(rows):
        bottom = y - span / 2 + index * (VIA1 + 0.17)
        c.box("via1", x - VIA1 / 2, bottom, x + VIA1 / 2, bottom + VIA1)
    c.box("met1", x - VIA1 / 2 - 0.055, y - span / 2 - 0.085, x + VIA1 / 2 + 0.055, y + span / 2 + 0.085)
    c.box("met2", x - VIA1 / 2 - 0.055, y - span / 2 - 0.085, x + VIA1 / 2 + 0.055, y + span / 2 + 0.085)


def via2(c, x, y):
    half = VIA2 / 2
    c.box("via2", x - half, y - half, x + half, y + half)
    c.box("met2", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
    c.box("met3", x - 0.15 - 0.015, y - 0.15 - 0.015, x + 0.15 + 0.015, y + 0.15 + 0.015)


def tap_row(c, implant, left, right, bottom, top):
    """Substrate or well tap under a supply rail."""
    c.box("tap", left, bottom, right, top)
    c.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    middle = (bottom + top) / 2
    count = math.floor((right - left - 0.24 - LICON) / TAP_PITCH) + 1
    first = left + (right - left - (count - 1) * TAP_PITCH) / 2
    for index in range(count):
        x = first + index * TAP_PITCH
        c.box("licon", x - LICON / 2, middle - LICON / 2, x + LICON / 2, middle + LICON / 2)
    c.box("li", left, middle - BAR / 2, right, middle + BAR / 2)
    count = math.floor((right - left - 0.24 - LICON) / LICON_PITCH) + 1
    first = left + (right - left - (count - 1) * LICON_PITCH) / 2
    for index in range(count):
        x = first + index * LICON_PITCH
        c.box("mcon", x - LICON / 2, middle - LICON / 2, x + LICON / 2, middle + LICON / 2)


def gate_side(c, side):
    """One transmission gate, left of the axis in its own coordinates, with its trunks and ports."""
    nmos = Device(c, DEVICE_LEFT, NMOS_TOP - 7.0, 7.0, 0.25, 2, "n", lvt=True, bar="top")
    pmos = Device(c, DEVICE_LEFT, PMOS_BOTTOM, 11.0, 0.35, 4, "p", lvt=True, bar="bottom")

    # Drains to the top-plate trunk on the outer edge, sources to the input trunk
    top_rails = [nmos.bottom + 5.0, nmos.bottom + 6.4, pmos.bottom + 2.5, pmos.bottom + 5.5, pmos.bottom + 8.5]
    input_rails = [nmos.bottom + 0.8, nmos.bottom + 2.6, pmos.bottom + 1.0, pmos.bottom + 4.0, pmos.bottom + 7.0,
                   pmos.bottom + 10.0]
    for device in (nmos, pmos):
        drains = range(1, device.fingers + 1, 2)
        sources = range(0, device.fingers + 1, 2)
        for y in top_rails:
            if device.bottom < y < device.top:
                c.box("met2", TOP_TRUNK[0], y - RAIL / 2, device.strips[max(drains)] + 0.16, y + RAIL / 2)
                for index in drains:
                    via1(c, device.strips[index], y, rows=2)
        for y in input_rails:
            if device.bottom < y < device.top:
                c.box("met2", device.strips[0] - 0.16, y - RAIL / 2, INPUT_TRUNK[1], y + RAIL / 2)
                for index in sources:
                    via1(c, device.strips[index], y, rows=2)
    c.box("met2", TOP_TRUNK[0], top_rails[0] - RAIL / 2, TOP_TRUNK[1], top_rails[-1] + RAIL / 2)
    c.box("met2", INPUT_TRUNK[0], VSS_RAIL[0], INPUT_TRUNK[1], input_rails[-1] + RAIL / 2)
    c.pin("met2", f"TOP{side}", TOP_TRUNK[0], top_rails[0] - RAIL / 2, TOP_TRUNK[1], top_rails[0] + RAIL / 2)
    c.pin("met2", f"VIN{side}", INPUT_TRUNK[0], VSS_RAIL[0], INPUT_TRUNK[1], VSS_RAIL[0] + 0.6)

    # Gate lines on metal 1 under the input trunk, then metal 2 to the drive
    for device, level in ((nmos, S_LEVEL), (pmos, SB_LEVEL)):
        c.box("met1", device.gates[-1], level - BAR / 2, GATE_VIA_X + 0.2, level + BAR / 2)
        via1(c, GATE_VIA_X, level)
        c.box("met2", GATE_VIA_X - 0.16, level - 0.15, 0.0, level + 0.15)


def drive(c):
    """Inverter chain on the axis: SAMPLE to SAMPLE_B, then S in one more stage and SB in two."""

    def inverter(left, n_width, p_width, fingers):
        nmos = Device(c, left, NMOS_TOP - n_width, n_width, 0.15, fingers, "n", bar=None)
        pmos = Device(c, left, PMOS_BOTTOM, p_width, 0.15, fingers, "p", bar=None)
        for gate in nmos.gates:
            c.box("poly", gate, nmos.top, gate + 0.15, pmos.bottom)
        return nmos, pmos

    def supplies(nmos, pmos, sources):
        for index in sources:
            nmos.strip_metal(index, VSS_RAIL[0], nmos.top - 0.1)
            pmos.strip_metal(index, pmos.bottom + 0.1, VDD_RAIL[1])

    def output(nmos, pmos, index):
        nmos.strip_metal(index, nmos.contacts[0], pmos.contacts[-1] + LICON)
        return nmos.strips[index]

    # XI3: SAMPLE_D to SB, two fingers
    n3, p3 = inverter(-3.6, 2.0, 4.0, 2)
    supplies(n3, p3, (0, 2))
    sb_x = output(n3, p3, 1)
    pad3 = n3.pad(SAMPLE_D_LEVEL, "right")

    # XI2: SAMPLE_B to SAMPLE_D
    n2, p2 = inverter(-1.5, 1.5, 3.0, 1)
    supplies(n2, p2, (1,))
    sample_d_x = output(n2, p2, 0)
    pad2 = n2.pad(SAMPLE_B_LEVEL, "right")

    # XI1: SAMPLE to SAMPLE_B
    n1, p1 = inverter(0.2, 0.5, 1.0, 1)
    supplies(n1, p1, (1,))
    sample_b_x = output(n1, p1, 0)
    pad1 = n1.pad(SAMPLE_D_LEVEL, "right")

    # XI4: SAMPLE_B to S
    n4, p4 = inverter(2.2, 1.5, 3.0, 1)
    supplies(n4, p4, (0,))
    s_x = output(n4, p4, 1)
    pad4 = n4.pad(SAMPLE_B_LEVEL, "left")

    # Links between the stages on metal 1
    c.box("met1", pad3, SAMPLE_D_LEVEL - 0.13, sample_d_x, SAMPLE_D_LEVEL + 0.13)
    c.box("met1", pad2, SAMPLE_B_LEVEL - 0.13, pad4, SAMPLE_B_LEVEL + 0.13)

    # Outputs onto the gate lines
    via1(c, s_x, S_LEVEL)
    via1(c, sb_x, SB_LEVEL)
    c.label("met2", "S", s_x, S_LEVEL)
    c.label("met2", "SB", sb_x, SB_LEVEL)

    # SAMPLE up to metal 3 and down to the bottom edge, over the gate lines
    via1(c, pad1, SAMPLE_D_LEVEL)
    via2(c, pad1, SAMPLE_D_LEVEL)
    c.box("met3", pad1 - 0.165, VSS_RAIL[0], pad1 + 0.165, SAMPLE_D_LEVEL + 0.165)
    c.pin("met3", "SAMPLE", pad1 - 0.165, VSS_RAIL[0], pad1 + 0.165, VSS_RAIL[0] + 0.6)
    return sample_b_x


def build(output):
    layout, cell = new_layout("tousar_sample")
    left = Canvas(layout, cell)
    right = Canvas(layout, cell, mirror_x=0.0)

    # Gates mirrored about the axis, P on the left
    gate_side(left, "P")
    gate_side(right, "N")
    drive(left)

    # Supplies: substrate taps under VSS, the n-well and its taps under VDD
    tap_row(left, "psdm", EDGE + 0.3, -EDGE - 0.3, 0.1, 0.5)
    left.box("met1", EDGE, VSS_RAIL[0], -EDGE, VSS_RAIL[1])
    left.box("nwell", EDGE, WELL_BOTTOM, -EDGE, WELL_TOP)
    tap_row(left, "nsdm", EDGE + 0.3, -EDGE - 0.3, 24.05, 24.45)
    left.box("met1", EDGE, VDD_RAIL[0], -EDGE, VDD_RAIL[1])
    left.pin("met1", "VSS", -1.0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    left.pin("met1", "VDD", -1.0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
    left.box("boundary", EDGE, VSS_RAIL[0] - 0.2, -EDGE, WELL_TOP)

    layout.write(output)


if __name__ == "__main__":
    kit.run(build, __doc__)
