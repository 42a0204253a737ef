"""Draws the comparator tousar_comparator as GDS with klayout.db."""

import kit
from kit import Canvas, new_layout

# Device geometry in um
CONTACTED = 0.29
LICON = 0.17
MCON = 0.17
HEAD_LIFT = 0.235
ENDCAP = 0.13
ISLAND_GAP = 0.34
# The middle devices of the lower rows are not symmetric, so they keep clear of both sides
MIDDLE_GAP = 2.0
IMPLANT = 0.125
WELL = 0.18
STUB = 0.26
VIA1 = 0.15
VIA2 = 0.2

# Channels of horizontal metal 2 tracks between the rows
TRACK = 0.3
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.7
SPACE = 1.5
LINK = 0.33
# A shield is a track at VDD, as wide as the widest track, joined to VDD at both ends
SHIELD = "VDD~"

MIRROR = {"DP": "DN", "DN": "DP", "OA": "OB", "OB": "OA", "OUTP": "OUTN", "OUTN": "OUTP",
          "LP1": "LN1", "LN1": "LP1", "INP": "INN", "INN": "INP"}

# Left half of each row from the axis outward: (kind, w, l, diffusions and gates from left to right).
# The right half is its mirror image with the sides' nets exchanged.
LATCH_N = [("n", 0.42, 0.15, ["VSS", "OUTN", "OUTP"]), ("n", 0.42, 0.15, ["OUTP", "OA", "VSS"])]
RESETS = [("n", 0.42, 1.5, ["OA", "CLKC", "VSS"]), ("n", 0.42, 1.5, ["VSS", "CLKC", "DP"])]
# The cross-coupled NMOS turn VSS to the tail reset, whose diffusions differ left and right
NMOS_ROW = [("nlvt", 2.0, 0.5, ["OA", "OB", "VSS"]), *reversed(RESETS), *reversed(LATCH_N)]
NMOS_MIDDLE = ("n", 0.42, 0.15, ["VSS", "CLKC", "TAIL"])

PMOS_ROW = [("p", 2.8, 0.7, ["OA", "OB", "DP"]),
            ("p", 0.84, 0.15, ["LP1", "OUTN", "OUTP"]),
            ("p", 0.84, 0.15, ["VDD", "OA", "LP1"])]
# The tail switch is two 0.5 um fingers with TAIL outside, so DP and DN face the same diffusion
PMOS_MIDDLE = ("p", 0.5, 0.5, ["TAIL", "CLKC", "VDD", "CLKC", "TAIL"])

# Input pair, A B B A with a shorted dummy at each end
PAIR_SIDE = ("p", 9.0, 0.62, ["TAIL", "TAIL", "TAIL", "INP", "DP"])
PAIR_MIDDLE = ("p", 9.0, 0.62, ["DN", "INN", "TAIL", "INN", "DN"])

# Metal 3 links between channels, at x for a net's left-hand tracks and at
# the second x, if any, for its right-hand ones; the mirror net takes -x.
# A net with tracks on both sides crosses the axis once, on a metal 4 strap.
# OA and OB cross below the block, and the latch outputs over the middle of
# the PMOS row, where each output's strap passes over both sides alike.
LINKS = {"OA": (-0.8, 4.0), "DP": (-1.6,), "TAIL": (-2.4, 2.4), "CLKC": (-3.2, 3.2), "OUTP": (-6.0, 6.7)}
STRAPS = {"OA": -1.0, "OB": -1.8}
OUTPUT_STRAPS = {"OUTP": -0.4, "OUTN": 0.4}
# VSS lines beside the OA and OB straps, so that both see the same neighbours
GUARDS = (-0.2, -2.6)
GUARD_REACH = 5.3
VIA3 = 0.2
STRAP = 0.4


def width_of(spec):
    _, _, length, nets = spec
    gates = len(nets) // 2
    return gates * length + (gates + 1) * CONTACTED


def mirrored(spec, swap):
    """The spec seen in a mirror, with the sides' nets exchanged where swap is set."""
    kind, w, length, nets = spec
    return kind, w, length, [MIRROR.get(net, net) if swap else net for net in reversed(nets)]


class Drawing:
    def __init__(self, layout, cell):
        self.canvas = Canvas(layout, cell)
        self.downward = []   # (channel, net, x, top of the stub) of every diffusion contact
        self.upward = []     # (channel, net, x, bottom of the stub) of every gate contact
        self.below = 0
        self.latch_middle = []

    def box(self, layer, left, bottom, right, top):
        self.canvas.box(layer, left, bottom, right, top)

    def contact_column(self, x, bottom, top):
        """Licons, local interconnect and mcons up a diffusion or tap column."""
        count = int((top - bottom - 0.12 - LICON) / 0.34) + 1
        start = (bottom + top - LICON - (count - 1) * 0.34) / 2
        for n in range(count):
            y = start + n * 0.34
            self.box("licon", x - LICON / 2, y, x + LICON / 2, y + LICON)
        self.box("li", x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
        count = int((top - bottom + 0.04 - MCON) / 0.36) + 1
        start = (bottom + top - MCON - (count - 1) * 0.36) / 2
        for n in range(count):
            y = start + n * 0.36
            self.box("mcon", x - MCON / 2, y, x + MCON / 2, y + MCON)
        self.box("met1", x - STUB / 2, start - 0.06, x + STUB / 2, start + (count - 1) * 0.36 + MCON + 0.06)
        return start - 0.06

    def island(self, left, bottom, spec):
        """One diffusion strip with its gates, contacted below for diffusions and above for gates."""
        kind, w, length, nets = spec
        top = bottom + w
        self.box("diff", left, bottom, left + width_of(spec), top)
        x = left
        columns = []
        for index, net in enumerate(nets):
            if index % 2 == 0:
                centre = x + CONTACTED / 2
                stub_top = self.contact_column(centre, bottom, top)
                columns.append(centre)
                x += CONTACTED
                continue
            self.gate(x, length, bottom, top, kind)
            centre = x + length / 2
            head = top + HEAD_LIFT
            if net == nets[index - 1] and index == 1:
                # shorted dummy, its gate tied to its own outer diffusion
                self.box("li", columns[-1] - 0.085, top, columns[-1] + 0.085, head + 0.2)
                self.box("li", columns[-1] - 0.085, head, centre, head + 0.2)
            elif net == nets[index + 1] and index == len(nets) - 2:
                outer = x + length + CONTACTED / 2
                self.box("li", outer - 0.085, top, outer + 0.085, head + 0.2)
                self.box("li", centre, head, outer, head + 0.2)
            else:
                self.box("mcon", centre - MCON / 2, head, centre + MCON / 2, head + MCON)
                self.box("met1", centre - STUB / 2, head - 0.06, centre + STUB / 2, head + MCON + 0.06)
                self.upward.append((self.below + 1, net, centre, head + MCON + 0.06))
            x += length
        for index, centre in enumerate(columns):
            net = nets[2 * index]
            if net in ("LP1", "LN1"):
                self.latch_middle.append((net, centre, bottom))
                continue
            self.downward.append((self.below, net, centre, stub_top))
        return left + width_of(spec)

    def gate(self, left, length, bottom, top, kind):
        """Poly finger with a contacted head above the diffusion."""
        centre = left + length / 2
        head = top + HEAD_LIFT
        half = max(length, 0.33) / 2
        self.box("poly", left, bottom - ENDCAP, left + length, head)
        self.box("poly", centre - half, head - 0.08, centre + half, head + LICON + 0.08)
        self.box("licon", centre - LICON / 2, head, centre + LICON / 2, head + LICON)
        self.box("npc", centre - 0.185, head - 0.1, centre + 0.185, head + LICON + 0.1)
        self.box("li", centre - max(half, 0.165), head, centre + max(half, 0.165), head + 0.2)
        if kind == "nlvt":
            self.box("lvtn", left - 0.18, bottom - 0.18, left + length + 0.18, top + 0.18)

    def tap(self, left, bottom, top, net):
        self.box("tap", left, bottom, left + 0.41, top)
        stub_top = self.contact_column(left + 0.205, bottom, top)
        self.downward.append((self.below, net, left + 0.205, stub_top))

    def row(self, bottom, side_specs, middle, tap_net, swap=True):
        """A row mirrored about x = 0: the middle island, then each side from the axis outward."""
        kind = middle[0]
        left_edge = -width_of(middle) / 2
        self.island(left_edge, bottom, middle)
        right_edge = -left_edge
        for number, spec in enumerate(side_specs):
            gap = MIDDLE_GAP if number == 0 and swap else ISLAND_GAP
            left_edge -= gap + width_of(spec)
            self.island(left_edge, bottom, spec)
            right_edge = self.island(right_edge + gap, bottom, mirrored(spec, swap))
        height = max(spec[1] for spec in [middle, *side_specs])
        tap_bottom, tap_top = bottom, bottom + max(height, 1.0)
        gap = 0.5
        self.tap(left_edge - gap - 0.41, tap_bottom, tap_top, tap_net)
        self.tap(right_edge + gap, tap_bottom, tap_top, tap_net)

        # Implants, the taps' meeting the devices' halfway across the gap
        device, tapping = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
        outer = gap / 2
        self.box(device, left_edge - outer, bottom - IMPLANT, right_edge + outer, bottom + height + IMPLANT)
        for edge, sign in ((left_edge, -1), (right_edge, 1)):
            near, far = edge + sign * outer, edge + sign * (gap + 0.41 + IMPLANT)
            self.box(tapping, min(near, far), tap_bottom - IMPLANT, max(near, far), tap_top + IMPLANT)
        if kind == "p":
            reach = gap + 0.41 + WELL
            self.box("nwell", left_edge - reach, bottom - WELL, right_edge + reach, bottom + height + WELL)

    def latch_bridges(self):
        """Local interconnect under the gap between the two NOR PMOS of each side."""
        for net in ("LP1", "LN1"):
            (_, first, bottom), (_, second, _) = sorted(item for item in self.latch_middle if item[0] == net)
            self.box("li", first - 0.085, bottom - 0.25, second + 0.085, bottom - 0.02)
            self.canvas.label("li", net, (first + second) / 2, bottom - 0.135)


def channel(bottom, order):
    """Track heights of a channel by net and side (-1, 0 for both, +1), and the channel's top.

    An entry is a net, a pair of nets sharing one height split at the axis
    (the first left of it), or None for a wider space.
    """
    heights = []
    y = 0.0
    for entry in order:
        if entry is None:
            y += SPACE - TRACK_PITCH
            continue
        heights.append((entry, y))
        y += TRACK_PITCH
    span = y - TRACK_PITCH
    tracks = {}
    for number, (entry, depth) in enumerate(heights):
        y = bottom + CHANNEL_MARGIN + span - depth
        if isinstance(entry, tuple):
            tracks[(entry[0], -1)] = tracks[(entry[1], 1)] = y
        else:
            tracks[(f"{SHIELD}{number}" if entry == SHIELD else entry, 0)] = y
    return tracks, bottom + 2 * CHANNEL_MARGIN + span


def build(output):
    layout, cell = new_layout("tousar_comparator")
    drawing = Drawing(layout, cell)

    # Channels from the bottom, each under the row named beside it. Mirror
    # nets share one height split at the axis, so every stub and neighbour on
    # one side has its mirror image on the other, and shields at VDD keep
    # the latch outputs off the integrating nodes and CLKC. DP and DN, which
    # the A B B A pair spreads over both sides, take full tracks of equal
    # length. The first floorplan gave each net a height of its own and read
    # 7 mV of offset with no mismatch, and the next, with crossing nets at
    # heights mirrored about a middle, 0.64 mV and a memory of the last decision.
    plan = [
        (["VSS", ("OUTP", "OUTN"), ("OA", "OB"), ("DP", "DN"), "TAIL"], (NMOS_ROW, NMOS_MIDDLE, "VSS")),
        (["VDD", "TAIL", ("DP", "DN"), SHIELD, ("OUTP", "OUTN"), ("OA", "OB"), ("OB", "OA"), ("OUTN", "OUTP"),
          SHIELD, "CLKC"], (PMOS_ROW, PMOS_MIDDLE, "VDD")),
        (["TAIL", SHIELD, "DP", "DN", SHIELD, ("OA", "OB"), ("OB", "OA"), ("OUTN", "OUTP"), SHIELD, "CLKC"],
         ([PAIR_SIDE], PAIR_MIDDLE, "TAIL")),
        (["INP", "INN"], None),
    ]
    channels = []
    y = 0.0
    for index, (order, row) in enumerate(plan):
        tracks, y = channel(y, order)
        channels.append(tracks)
        if row is None:
            break
        specs, middle, tap_net = row
        drawing.below = index
        bottom = y + 0.3
        # the pair's outer fingers are both the A device
        drawing.row(bottom, specs, middle, tap_net, swap=tap_net != "TAIL")
        y = bottom + max(spec[1] for spec in [middle, *specs]) + HEAD_LIFT + 0.5
    drawing.latch_bridges()

    draw_wires(drawing, channels)
    layout.write(output)


def track_of(tracks, net, x):
    """The key of the track that a contact of net at x lands on."""
    side = (net, -1 if x < 0 else 1)
    return side if side in tracks else (net, 0)


def links_of(net):
    if net in LINKS:
        return LINKS[net]
    return tuple(-x for x in LINKS[MIRROR[net]])


def draw_wires(drawing, channels):
    box = drawing.box
    reach = {}
    # on the 10 nm grid, or KLayout reads the vias a grid step narrow
    middle = round((max(channels[1].values()) + min(channels[2].values())) / 2, 2)
    straps = {**STRAPS, **{net: middle + offset for net, offset in OUTPUT_STRAPS.items()}}

    # Stubs onto the tracks
    for index, net, x, stub_top in drawing.downward:
        key = track_of(channels[index], net, x)
        y = channels[index][key]
        box("met1", x - STUB / 2, y - VIA1 / 2 - 0.085, x + STUB / 2, stub_top)
        box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        reach.setdefault((index, key), []).append(x)
    for index, net, x, stub_bottom in drawing.upward:
        key = track_of(channels[index], net, x)
        y = channels[index][key]
        box("met1", x - STUB / 2, stub_bottom, x + STUB / 2, y + VIA1 / 2 + 0.085)
        box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        reach.setdefault((index, key), []).append(x)

    # Metal 3 links between channels, down to the net's strap if it has one
    for net in ["OA", "OB", "DP", "DN", "OUTP", "OUTN", "TAIL", "CLKC"]:
        xs = links_of(net)
        for x in xs:
            keys = [(index, track_of(tracks, net, x)) for index, tracks in enumerate(channels)]
            keys = [(index, key) for index, key in keys if key in channels[index]]
            ys = [channels[index][key] for index, key in keys]
            # a link runs past its own strap to its mirror's, so both are as long
            if net in straps:
                ys += [straps[net], straps[MIRROR[net]]]
            box("met3", x - LINK / 2, min(ys) - LINK / 2, x + LINK / 2, max(ys) + LINK / 2)
            for index, key in keys:
                y = channels[index][key]
                box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
                reach.setdefault((index, key), []).append(x)
        if net in straps:
            y = straps[net]
            box("met4", min(xs) - STRAP / 2, y - STRAP / 2, max(xs) + STRAP / 2, y + STRAP / 2)
            for x in xs:
                box("met3", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
                box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)

    # Guards at VSS beside the straps below the block
    top = channels[0][("VSS", 0)]
    for y in GUARDS:
        box("met4", -GUARD_REACH - STRAP / 2, y - STRAP / 2, GUARD_REACH + STRAP / 2, y + STRAP / 2)
    for x in (-GUARD_REACH, GUARD_REACH):
        box("met3", x - LINK / 2, min(GUARDS) - STRAP / 2, x + LINK / 2, top + LINK / 2)
        box("via2", x - VIA2 / 2, top - VIA2 / 2, x + VIA2 / 2, top + VIA2 / 2)
        for y in GUARDS:
            box("met3", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
            box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)

    # Shields, joined to the VDD track outside every link
    edge = max(abs(x) for xs in LINKS.values() for x in xs) + 1.0
    reach[(1, ("VDD", 0))] += [-edge, edge]
    shields = [y for tracks in channels for (net, _), y in tracks.items() if net.startswith(SHIELD)]
    for y in shields:
        box("met2", -edge - 0.25, y - TRACK / 2, edge + 0.25, y + TRACK / 2)
    ys = shields + [channels[1][("VDD", 0)]]
    for x in (-edge, edge):
        box("met3", x - LINK / 2, min(ys) - LINK / 2, x + LINK / 2, max(ys) + LINK / 2)
        for y in ys:
            box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)

    # Tracks, each as long as its mirror's; a split track stays on its own side
    for index, tracks in enumerate(channels):
        for (net, side), y in tracks.items():
            if net.startswith(SHIELD):
                continue
            mirror = (MIRROR.get(net, net), -side)
            xs = reach[(index, (net, side))] + [-x for x in reach.get((index, mirror), [])]
            left, right = min(xs) - 0.25, max(xs) + 0.25
            if side and left < 0 < right:
                raise ValueError(f"{net}'s split track crosses the axis")
            box("met2", left, y - TRACK / 2, right, y + TRACK / 2)

    # Ports, then the inner nets that the benches probe
    for net, index in {"INP": 3, "INN": 3, "CLKC": 1, "OUTP": 0, "OUTN": 0, "VDD": 1, "VSS": 0}.items():
        key = track_of(channels[index], net, -1 if net != "OUTN" else 1)
        x, y = min(reach[(index, key)]), channels[index][key]
        drawing.canvas.pin("met2", net, x - 0.25, y - TRACK / 2, x + 0.25, y + TRACK / 2)
    for net in ["DP", "DN", "TAIL", "OA", "OB"]:
        key = track_of(channels[0], net, -1 if net in ("DP", "OA") else 1)
        drawing.canvas.label("met2", net, min(reach[(0, key)]), channels[0][key])


if __name__ == "__main__":
    kit.run(build, __doc__)
