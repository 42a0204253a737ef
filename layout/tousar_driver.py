"""Draws the bottom-plate driver tousar_driver as GDS with klayout.db."""

import kit
from kit import Canvas, new_layout

WIDTH = 11.4
HEIGHT = 14.3

# Contact and via sizes
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2

# Logic row. Every diffusion contact sits 0.38 um from its gate, so that a
# metal 1 stub passing a gate contact keeps 0.15 um of space.
PITCH = 0.76
END = 0.38
BREAK = 1.32
DIFF_END = 0.145
NMOS_TOP = 2.4
PMOS_BOTTOM = 6.8
TRACK_FIRST = 2.85
TRACK_PITCH = 0.5
TRACK = 0.26

# Rails
VSS_Y = 0.5
VDD_Y = 9.055
VSS_TOP_Y = 13.85
RAIL = 0.48
VREF_RAIL = (9.6, 11.4)
VCM_RAIL = (11.9, 13.2)

# Channel tracks, bottom up
TRACKS = ["PULL_UP", "PULL_DOWN", "G_UPB", "DN_B", "VCM_ON", "UP_ON", "G_DN", "VCM_OFF"]


def track_y(net):
    return TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH


class Driver:
    def __init__(self, canvas):
        self.c = canvas
        self.reach = {}

    # Contacts and vias

    def licons(self, x, bottom, top):
        """A column of diffusion contacts between bottom and top, with its local interconnect."""
        count = int((top - bottom - LICON) / LICON_PITCH + 1e-6) + 1
        spread = (count - 1) * LICON_PITCH + LICON
        start = (bottom + top - spread) / 2
        for index in range(count):
            y = start + index * LICON_PITCH
            self.c.box("licon", x - LICON / 2, y, x + LICON / 2, y + LICON)
        self.c.box("li", x - 0.085, start - 0.08, x + 0.085, start + spread + 0.08)
        return start + LICON / 2, start + spread - LICON / 2

    def row_licons(self, left, right, y):
        """A row of diffusion contacts centred on y, for the output devices."""
        count = int((right - left - LICON) / LICON_PITCH + 1e-6) + 1
        spread = (count - 1) * LICON_PITCH + LICON
        start = (left + right - spread) / 2
        for index in range(count):
            x = start + index * LICON_PITCH
            self.c.box("licon", x, y - LICON / 2, x + LICON, y + LICON / 2)
            if index % 2 == 0:
                self.c.box("mcon", x, y - MCON / 2, x + MCON, y + MCON / 2)
        self.c.box("li", start - 0.08, y - 0.085, start + spread + 0.08, y + 0.085)
        self.c.box("met1", start - 0.06, y - 0.13, start + spread + 0.06, y + 0.13)

    def mcon(self, x, y):
        self.c.box("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        self.c.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def mcons(self, x, low, high):
        """Contacts to metal 1 at both ends of a source or drain, joined at full width."""
        self.mcon(x, low)
        if high - low >= 0.36:
            self.mcon(x, high)
        self.c.box("met1", x - 0.115, low - 0.145, x + 0.115, high + 0.145)

    def via1(self, x, y):
        self.c.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.c.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        self.c.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.via1(x, y)
        self.c.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.c.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def via3(self, x, y):
        self.via2(x, y)
        c = self.c
        c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        c.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        c.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def gate_contact(self, x, y):
        """Poly pad, contact, local interconnect and metal 1 at (x, y)."""
        self.c.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.c.box("licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        self.c.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.c.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        self.c.box("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        self.c.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    def stub(self, x, y0, y1):
        self.c.box("met1", x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))

    def to_track(self, net, x):
        """Via onto the net's channel track, which grows to reach x."""
        y = track_y(net)
        self.via1(x, y)
        left, right = self.reach.get(net, (x, x))
        self.reach[net] = (min(left, x), max(right, x))

    def draw_tracks(self):
        for net, (left, right) in self.reach.items():
            y = track_y(net)
            self.c.box("met2", left - 0.16, y - TRACK / 2, right + 0.16, y + TRACK / 2)

    # Logic row

    def logic(self):
        c = self.c
        # Gate columns, named after the schematic's devices
        gates = {}
        x = END + DIFF_END + 0.19
        names = ["OI", "UB", "UA", "DA", "DB", "DI", "VD", "VC", "VB", "VA", "VI", "PD"]
        for name in names:
            gates[name] = x
            x += BREAK if name in ("UA", "DI", "VI") else PITCH
        self.gates = gates
        g = gates

        # Gate nets and widths
        nets = {"OI": "G_UPB", "UB": "VCM_OFF", "UA": "PULL_UP", "DA": "PULL_DOWN", "DB": "VCM_OFF",
                "DI": "DN_B", "VD": "G_DN", "VC": "UP_ON", "VB": "PULL_DOWN", "VA": "PULL_UP",
                "VI": "VCM_ON", "PD": "G_DN"}
        nmos_w = {"OI": 0.42, "UB": 0.84, "UA": 0.84, "DA": 0.84, "DB": 0.84, "DI": 0.42,
                  "VD": 0.42, "VC": 0.42, "VB": 0.42, "VA": 0.42, "VI": 0.42, "PD": 1.0}
        pmos_w = {"OI": 0.84, "UB": 0.84, "UA": 0.84, "DA": 0.84, "DB": 0.84, "DI": 0.84,
                  "VD": 1.68, "VC": 1.68, "VB": 1.68, "VA": 1.68, "VI": 0.84}

        # Diffusion shared along each run of gates
        nmos_runs = [["OI", "UB", "UA"], ["DA", "DB", "DI"], ["VD", "VC", "VB", "VA", "VI"], ["PD"]]
        pmos_runs = [["OI", "UB", "UA", "DA", "DB", "DI"], ["VD", "VC", "VB", "VA", "VI"]]
        for runs, widths, top_aligned in ((nmos_runs, nmos_w, True), (pmos_runs, pmos_w, False)):
            for run in runs:
                xs = [g[name] for name in run]
                edges = [xs[0] - END - DIFF_END]
                edges += [(a + b) / 2 for a, b in zip(xs, xs[1:])]
                # The pull-down PD's drain ends 0.01 um short, so that the NMOS
                # implant, which stops at the cell's side, encloses it by 0.13 um;
                # its contacts keep 0.05 um of diffusion there, 0.06 um above and below.
                edges += [xs[-1] + END + DIFF_END - (0.01 if run[-1] == "PD" else 0.0)]
                for name, left, right in zip(run, edges, edges[1:]):
                    w = widths[name]
                    if top_aligned:
                        c.box("diff", left, NMOS_TOP - w, right, NMOS_TOP)
                    else:
                        c.box("diff", left, PMOS_BOTTOM, right, PMOS_BOTTOM + w)

        # Poly columns
        for name, x in g.items():
            bottom = NMOS_TOP - nmos_w[name] - 0.13
            top = PMOS_BOTTOM + pmos_w[name] + 0.13 if name in pmos_w else track_y(nets[name])
            if name in ("UA", "DA"):
                bottom = 1.2
            c.box("poly", x - 0.075, bottom, x + 0.075, top)
            self.gate_contact(x, track_y(nets[name]))
            self.via1(x, track_y(nets[name]))
            left, right = self.reach.get(nets[name], (x, x))
            self.reach[nets[name]] = (min(left, x), max(right, x))

        # Inputs from the bottom edge onto their first gates
        for name, net in (("UA", "PULL_UP"), ("DA", "PULL_DOWN")):
            x = g[name]
            self.gate_contact(x, 1.2)
            self.via1(x, 1.2)
            c.box("met2", x - 0.13, 0.0, x + 0.13, 1.33)
            c.pin("met2", net, x - 0.13, 0.0, x + 0.13, 0.4)

        # Source and drain contacts
        def between(a, b):
            return (g[a] + g[b]) / 2

        def nmos_contact(x, w):
            return self.licons(x, NMOS_TOP - w + 0.06, NMOS_TOP - 0.06)

        def pmos_contact(x, w):
            return self.licons(x, PMOS_BOTTOM + 0.06, PMOS_BOTTOM + w - 0.06)

        # NMOS to VSS
        for x, w in ((between("OI", "UB"), 0.42), (between("DB", "DI"), 0.42), (g["VD"] - END, 0.42),
                     (between("VC", "VB"), 0.42), (between("VA", "VI"), 0.42), (g["PD"] - END, 1.0)):
            low, _ = nmos_contact(x, w)
            c.box("li", x - 0.085, VSS_Y, x + 0.085, low)

        # PMOS to VDD
        for x in (between("OI", "UB"), between("UA", "DA"), between("DB", "DI"), between("VA", "VI")):
            _, high = pmos_contact(x, 0.84)
            c.box("li", x - 0.085, high, x + 0.085, VDD_Y)

        # NMOS drains up to the channel
        for x, w, net in ((g["UA"] + END, 0.84, "G_UPB"), (g["DA"] - END, 0.84, "DN_B"),
                          (between("VD", "VC"), 0.42, "VCM_ON"), (between("VB", "VA"), 0.42, "VCM_ON")):
            _, high = nmos_contact(x, w)
            self.mcon(x, high)
            self.stub(x, high, track_y(net))
            self.to_track(net, x)

        # PMOS drains down to the channel
        self.pmos_exit = {}
        for x, w, net in ((between("UB", "UA"), 0.84, "G_UPB"), (between("DA", "DB"), 0.84, "DN_B"),
                          (g["VD"] - END, 1.68, "VCM_ON")):
            low, high = pmos_contact(x, w)
            self.mcons(x, low, high)
            self.stub(x, low, track_y(net))
            self.to_track(net, x)
            self.pmos_exit[net] = (x, high)

        # Inverter outputs, NMOS and PMOS joined across the channel
        for x, wn, net in ((g["OI"] - END, 0.42, "UP_ON"), (g["DI"] + END, 0.42, "G_DN"),
                           (g["VI"] + END, 0.42, "VCM_OFF")):
            _, high = nmos_contact(x, wn)
            low, top = pmos_contact(x, 0.84)
            self.mcon(x, high)
            self.mcons(x, low, top)
            self.stub(x, high, low)
            self.to_track(net, x)
            self.pmos_exit[net] = (x, top)

        # Pull-down output drain to BOT
        x = g["PD"] + END
        _, high = nmos_contact(x, 1.0)
        self.mcon(x, high)
        self.stub(x, high, 7.2)
        self.via1(x, 7.2)
        self.bot_x = x

        self.draw_tracks()

        # Implants
        c.box("nsdm", 0.0, NMOS_TOP - 1.0 - 0.125, WIDTH, NMOS_TOP + 0.125)
        c.box("psdm", 0.0, PMOS_BOTTOM - 0.125, WIDTH, PMOS_BOTTOM + 1.68 + 0.125)

    def rails(self):
        c = self.c
        # The n-tap stops 0.18 um from the cell's sides, the well's enclosure of it.
        # The p-taps stop 0.14 um from them: their implant, which ends at the sides,
        # encloses them by more than its 0.125 um, and abutted copies keep 0.28 um
        # between taps, over the 0.27 um tap spacing.
        for y, inset, implant in ((VSS_Y, 0.14, "psdm"), (VDD_Y, 0.18, "nsdm"), (VSS_TOP_Y, 0.14, "psdm")):
            c.box("tap", inset, y - 0.205, WIDTH - inset, y + 0.205)
            c.box(implant, 0.0, y - 0.33, WIDTH, y + 0.33)
            c.box("li", 0.0, y - 0.17, WIDTH, y + 0.17)
            c.box("met1", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
            x = 0.3
            while x + LICON < WIDTH - 0.3:
                c.box("licon", x, y - LICON / 2, x + LICON, y + LICON / 2)
                c.box("mcon", x, y - MCON / 2, x + MCON, y + MCON / 2)
                x += 0.48
        c.pin("met1", "VSS", 0.0, VSS_Y - RAIL / 2, 0.6, VSS_Y + RAIL / 2)
        c.pin("met1", "VDD", 0.0, VDD_Y - RAIL / 2, 0.6, VDD_Y + RAIL / 2)

        # The nwell band cuts the substrate in two, so the p-tap above the VCM
        # gate gets its own VSS rail, tied to the lower one on metal 4.
        for y in (VSS_Y, VSS_TOP_Y):
            self.via3(0.8, y)
        c.box("met4", 0.5, VSS_Y - 0.3, 1.1, VSS_TOP_Y + 0.3)
        c.box("nwell", 0.0, PMOS_BOTTOM - 0.18, WIDTH, 11.55)
        for name, (bottom, top) in (("VREF", VREF_RAIL), ("VCM", VCM_RAIL)):
            c.box("met3", 0.0, bottom, WIDTH, top)
            c.pin("met3", name, 0.0, bottom, 0.6, top)

    # Output devices

    def outputs(self):
        c = self.c
        gate_up, _ = self.pmos_exit["G_UPB"]
        gate_on, _ = self.pmos_exit["VCM_ON"]
        gate_off, _ = self.pmos_exit["VCM_OFF"]

        # Pull-up to VREF, two 5 um fingers around one drain
        left = gate_up + 0.48
        right = left + 5.0
        c.box("diff", left, 9.7, right, 11.33)
        for bottom in (10.0, 10.68):
            c.box("poly", gate_up - 0.2, bottom, right + 0.13, bottom + 0.35)
        self.finger_bar(gate_up, 10.0, 11.03, (10.175, 10.855))
        self.row_licons(left + 0.05, right - 0.05, 9.845)
        self.row_licons(left + 0.05, right - 0.05, 10.515)
        self.row_licons(left + 0.05, right - 0.05, 11.185)
        self.rise(self.pmos_exit["G_UPB"], 10.175)
        for x in (left + 0.5, left + 1.5, left + 2.5, left + 4.5):
            self.via2(x, 9.845)
            self.via2(x, 11.185)
        pull_up_left = left

        # VCM gate PMOS, its drain on the pull-up's drain row
        right = gate_off - 0.48
        left = right - 1.0
        c.box("diff", left, 10.35, right, 11.33)
        c.box("poly", left - 0.13, 10.68, gate_off + 0.135, 11.03)
        c.box("licon", gate_off - LICON / 2, 10.77, gate_off + LICON / 2, 10.94)
        c.box("npc", gate_off - 0.185, 10.67, gate_off + 0.185, 11.04)
        c.box("li", gate_off - 0.085, 10.685, gate_off + 0.085, 11.025)
        self.mcon(gate_off, 10.855)
        self.rise(self.pmos_exit["VCM_OFF"], 10.855)
        self.row_licons(left + 0.05, right - 0.05, 10.515)
        self.row_licons(left + 0.05, right - 0.05, 11.185)
        c.box("met1", pull_up_left, 10.385, right - 0.05, 10.645)
        c.box("psdm", 0.0, 9.575, WIDTH, 11.455)
        vcm_pmos_left = left

        # VCM gate NMOS, two 4 um fingers around one drain
        left = gate_on + 0.62
        right = left + 4.0
        c.box("diff", left, 11.95, right, 13.18)
        for bottom in (12.25, 12.73):
            c.box("poly", gate_on - 0.2, bottom, right + 0.13, bottom + 0.15)
        self.finger_bar(gate_on, 12.16, 12.97, (12.325, 12.805))
        self.rise(self.pmos_exit["VCM_ON"], 12.325)
        self.row_licons(left + 0.05, right - 0.05, 12.095)
        self.row_licons(left + 0.05, right - 0.05, 12.565)
        self.row_licons(left + 0.05, right - 0.05, 13.035)
        c.box("met1", left + 1.4, 12.435, self.bot_x + 0.13, 12.695)
        self.via1(self.bot_x, 12.565)
        for x in (left + 0.4, left + 1.4, left + 2.4, left + 3.4):
            self.via2(x, 12.095)
            self.via2(x, 13.035)
        c.box("nsdm", 0.0, 11.825, WIDTH, 13.305)
        c.box("lvtn", gate_up - 0.42, 9.6, right + 0.35, 13.1)

        # VCM gate PMOS source up to the NMOS source
        c.box("met1", vcm_pmos_left + 0.6, 11.055, vcm_pmos_left + 0.85, 12.225)

        # BOT from the pull-down's drain to the top edge, with a branch to the upper drains
        x = self.bot_x
        branch = vcm_pmos_left + 0.23
        c.box("met2", x - 0.13, 7.2, x + 0.13, HEIGHT)
        c.box("met2", branch - 0.13, 11.47, x + 0.13, 11.73)
        c.box("met2", branch - 0.13, 10.515, branch + 0.13, 11.73)
        self.via1(branch, 10.515)
        c.pin("met2", "BOT", x - 0.13, HEIGHT - 0.4, x + 0.13, HEIGHT)

    def finger_bar(self, x, bottom, top, contacts):
        """Poly bar joining two fingers, with a contact on each and metal 1 on the first."""
        c = self.c
        c.box("poly", x - 0.2, bottom, x + 0.2, top)
        for y in contacts:
            c.box("licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        c.box("npc", x - 0.185, contacts[0] - 0.185, x + 0.185, contacts[-1] + 0.185)
        c.box("li", x - 0.085, contacts[0] - 0.165, x + 0.085, contacts[-1] + 0.165)
        c.box("mcon", x - MCON / 2, contacts[0] - MCON / 2, x + MCON / 2, contacts[0] + MCON / 2)
        c.box("met1", x - 0.13, contacts[0] - 0.17, x + 0.13, contacts[0] + 0.17)

    def rise(self, start, y):
        """Metal 2 from a PMOS drain in the logic row up to a gate contact at y."""
        x, bottom = start
        self.via1(x, bottom)
        self.c.box("met2", x - 0.13, bottom, x + 0.13, y)
        self.via1(x, y)


def build(output):
    layout, cell = new_layout("tousar_driver")
    canvas = Canvas(layout, cell)
    driver = Driver(canvas)
    driver.logic()
    driver.rails()
    driver.outputs()
    canvas.box("boundary", 0.0, 0.0, WIDTH, HEIGHT)
    layout.write(output)


if __name__ == "__main__":
    kit.run(build, __doc__)
