#!/usr/bin/env python3
# ==============================================================================
# rrbuf.py   rail-to-rail buffer layout from kit PCells
# ==============================================================================

import os
import pathlib
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Widths are totals over all fingers. Every finger is drawn as its own
# one-finger PCell, so a device of ng fingers is ng parallel PCells. The table
# is read against the schematic before anything is drawn.

SCHEMATIC = pathlib.Path(__file__).resolve().parents[1] / "cells" / "rrbuf.spice"

MODELS = {
    # type  model            PCell     least finger
    "n":   ("sg13_lv_nmos", "nmos",   0.15),
    "p":   ("sg13_lv_pmos", "pmos",   0.15),
    "nh":  ("sg13_hv_nmos", "nmosHV", 0.30),
    "ph":  ("sg13_hv_pmos", "pmosHV", 0.30),
}

DEVICES = {
    # name     type  w       l     ng  drain     gate      source
    "xmr":   ("n",  1.4,    4,    1,  "ibias",  "ibias",  "vss"),
    "xmb1":  ("n",  1.4,    4,    1,  "pbx",    "ibias",  "vss"),
    "xmbp":  ("p",  4.7,    4,    4,  "pb",     "pb",     "vdd"),
    "xmb2":  ("n",  1.4,    4,    1,  "pcx",    "ibias",  "vss"),
    "xmcp":  ("p",  0.35,   2,    1,  "pc",     "pc",     "vdd"),
    "xmb3":  ("p",  4.7,    4,    4,  "ncas",   "pb",     "vdd"),
    "xmnt":  ("n",  2,      4,    1,  "ncas",   "ncas",   "nx"),
    "xmnb":  ("n",  0.25,   4,    1,  "nx",     "nx",     "vss"),
    "xm5":   ("n",  5.6,    4,    4,  "td",     "ibias",  "vss"),
    "xm1":   ("n",  10.4,   2,    8,  "fo",     "inp",    "td"),
    "xm2":   ("n",  10.4,   2,    8,  "fd",     "inn",    "td"),
    "xm6":   ("n",  5.6,    4,    4,  "ts",     "sg",     "vss"),
    "xm3":   ("n",  10.4,   2,    8,  "fo",     "inps",   "ts"),
    "xm4":   ("n",  10.4,   2,    8,  "fd",     "inns",   "ts"),
    "xmlb1": ("p",  15.275, 4,    13, "inps",   "pb",     "vdd"),
    "xmls1": ("p",  10,     1,    8,  "vss",    "inp",    "inps"),
    "xmlb2": ("p",  15.275, 4,    13, "inns",   "pb",     "vdd"),
    "xmls2": ("p",  10,     1,    8,  "vss",    "inn",    "inns"),
    "xmk1":  ("p",  1,      0.5,  1,  "vss",    "pc",     "inps"),
    "xmk2":  ("p",  1,      0.5,  1,  "vss",    "pc",     "inns"),
    "xmst":  ("n",  1.4,    4,    1,  "st",     "ibias",  "sts"),
    "xms1":  ("n",  2.6,    2,    2,  "sp",     "inp",    "st"),
    "xms2":  ("n",  2.6,    2,    2,  "sp",     "inn",    "st"),
    "xmsd":  ("p",  2,      2,    2,  "sp",     "sp",     "vdd"),
    "xmsm":  ("p",  2,      2,    2,  "sd",     "sp",     "vdd"),
    "xmsr":  ("n",  1.2,    4,    1,  "sd",     "ibias",  "srs"),
    "xmsx":  ("p",  2,      2,    2,  "sd",     "sd",     "vdd"),
    "xmsy":  ("p",  2,      2,    2,  "sg",     "sd",     "vdd"),
    "xmsg":  ("n",  1.4,    4,    1,  "sg",     "sg",     "vss"),
    "xmf1":  ("p",  18.8,   4,    16, "fd",     "pb",     "vdd"),
    "xmf2":  ("p",  18.8,   4,    16, "fo",     "pb",     "vdd"),
    "xmc1":  ("p",  8,      1,    4,  "c1",     "pc",     "fd"),
    "xmc2":  ("p",  8,      1,    4,  "c2",     "pc",     "fo"),
    "xmnc1": ("n",  2,      1,    2,  "c1",     "ncas",   "y1"),
    "xmnc2": ("n",  2,      1,    2,  "c2",     "ncas",   "y2"),
    "xmn1":  ("n",  0.5,    8,    1,  "y1",     "mg",     "vss"),
    "xmn2":  ("n",  0.5,    8,    1,  "y2",     "mg",     "vss"),
    "xmlf":  ("n",  8,      1,    4,  "lfd",    "c1",     "mg"),
    "xmlk":  ("n",  1.4,    4,    1,  "mg",     "ibias",  "vss"),
    "xmlk2": ("n",  1.4,    4,    1,  "mg",     "ibias",  "vss"),
    "xmo":   ("p",  8,      0.5,  4,  "out",    "c2",     "vdd"),
    "xml":   ("n",  16.8,   4,    12, "out",    "ibias",  "vss"),

    # standby, all thick oxide
    "xsi1n": ("nh", 0.3,    0.45, 1,  "stby_n", "stby",   "vss"),
    "xsi1p": ("ph", 0.3,    0.45, 1,  "stby_n", "stby",   "vdd"),
    "xsi2n": ("nh", 0.3,    0.45, 1,  "stby_d", "stby_n", "vss"),
    "xsi2p": ("ph", 0.3,    4,    1,  "stby_d", "stby_n", "vdd"),
    "xss1":  ("nh", 1,      0.45, 1,  "pb",     "stby_n", "pbx"),
    "xss2":  ("nh", 1,      0.45, 1,  "pc",     "stby_n", "pcx"),
    "xss3":  ("nh", 1.2,    0.45, 1,  "srs",    "stby_n", "vss"),
    "xss4":  ("nh", 1.4,    0.45, 1,  "sts",    "stby_n", "vss"),
    "xss5":  ("ph", 1,      0.45, 1,  "lfd",    "stby",   "vdd"),
    "xspi":  ("nh", 0.3,    0.45, 1,  "ibias",  "stby",   "vss"),
    "xspn":  ("nh", 0.3,    0.45, 1,  "ncas",   "stby",   "vss"),
    "xsp1":  ("nh", 0.3,    0.45, 1,  "c1",     "stby",   "vss"),
    "xspm":  ("nh", 0.3,    0.45, 1,  "mg",     "stby",   "vss"),
    "xspb":  ("ph", 0.3,    0.45, 1,  "pb",     "stby_n", "vdd"),
    "xspc":  ("ph", 0.3,    0.45, 1,  "pc",     "stby_n", "vdd"),
    "xspd":  ("ph", 0.3,    0.45, 1,  "sd",     "stby_n", "vdd"),
    "xsp2":  ("ph", 1,      0.45, 1,  "c2",     "stby_n", "vdd"),
    "xspo":  ("nh", 0.3,    2,    1,  "out",    "stby_d", "vss"),
}

CAPACITOR = {"w": 31, "l": 31, "top": "c2", "bottom": "cz"}
RESISTOR = {"w": 0.5, "l": 100, "segments": 4, "ends": ("cz", "out")}

PORTS = ["inp", "inn", "out", "ibias", "stby", "vdd", "vss"]

# high-impedance nets, given the first choice of riser place
SENSITIVE = ["inps", "inns", "fo", "fd", "c1", "c2", "y1", "y2", "mg", "cz"]

# Signal tracks never lie side by side, except pairs that move together; a
# quiet track or an empty one goes between them to keep coupling down.
SIGNALS = SENSITIVE + ["inp", "inn", "out"]
TOGETHER = [{"inp", "inps"}, {"inn", "inns"}, {"inn", "out"}, {"cz", "out"}]

# ------------------------------------------------------------------------------
# Layers and pitches
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
METAL3P  = (30, 2)
METAL3T  = (30, 25)
PSD      = (14, 0)
NWELL    = (31, 0)
THICKOX  = (44, 0)
METAL4   = (50, 0)
METAL5   = (67, 0)
TOPMET1  = (126, 0)

TRACK    = 0.8      # Metal2 track pitch
RISER    = 0.8      # least Metal3 riser pitch
WIRE     = 0.3      # Metal2 and Metal3 width
STUB     = 0.26     # Metal1 stub width
CUT      = 0.19     # Via1 and Via2
GAP      = 0.4      # between finger actives
OXIDE    = 1.2      # between thin and thick finger actives
ROW_GAP  = 1.0      # between row outlines

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------


def centroid(first, second, count):
    """Fingers of two devices as ABBA ABBA, so both centroids coincide."""
    order = []
    for index in range(count):
        order += [first, second] if index % 2 == 0 else [second, first]
    return order


def bias_row():
    side = ["xml", "xm6", "xml", "xm5", "xml", "xml", "xm6", "xml", "xm5", "xml"]
    middle = ["xmb2", "xmlk", "xmst", "xmsg", "xmr", "xmsr", "xmlk2", "xmb1"]
    # standby switches and pulls outside the dummies
    return (["xspi", "dummy:xml"] + side + middle + side[::-1]
            + ["dummy:xml", "xss2", "xss4", "xss3", "xss1", "xspo"])


def fold_row():
    # c1 and mg pulls between the cascodes and the follower, to keep both nets short
    return (["dummy:xmn1"] + centroid("xmn1", "xmn2", DEVICES["xmn1"][3]) + ["dummy:xmn1"]
            + ["dummy:xmnc1"] + centroid("xmnc1", "xmnc2", DEVICES["xmnc1"][3])
            + ["dummy:xmnc1", "xsp1", "xspm"] + ["xmlf"] * DEVICES["xmlf"][3]
            + ["xmnt", "xmnb", "xspn", "xsi1n", "xsi2n"])


def cascode_row():
    # c2 and sd pull-ups between the c2 cascode and the switch mirrors, the other
    # standby PMOS at the far end
    return (["dummy:xmc1"] + centroid("xmc1", "xmc2", DEVICES["xmc1"][3]) + ["dummy:xmc1"]
            + ["xsp2", "xspd", "dummy:xmsd"] + centroid("xmsd", "xmsm", 2)
            + centroid("xmsx", "xmsy", 2)
            + ["dummy:xmsd", "xmcp", "dummy:xmo"] + ["xmo"] * DEVICES["xmo"][3]
            + ["dummy:xmo", "dummy:xmbp"] + centroid("xmbp", "xmb3", 4) + ["dummy:xmbp"]
            + ["xspb", "xspc", "xss5", "xsi1p", "xsi2p"])


def fold_source_row():
    return ["dummy:xmf1"] + centroid("xmf1", "xmf2", DEVICES["xmf1"][3]) + ["dummy:xmf1"]


def pair_row():
    direct = centroid("xm1", "xm2", DEVICES["xm1"][3])
    shifted = centroid("xm3", "xm4", DEVICES["xm3"][3])
    replica = centroid("xms1", "xms2", DEVICES["xms1"][3])
    half, ends = len(direct) // 2, len(replica) // 2
    return (["dummy:xm1"] + replica[:ends] + direct[:half] + shifted + direct[half:]
            + replica[ends:] + ["dummy:xm1"])


def shifter_row():
    # each source as one block beside its clamp, to keep inps and inns short
    clamps = ["xmk1"] * DEVICES["xmk1"][3] + ["xmk2"] * DEVICES["xmk2"][3]
    return (["dummy:xmlb1"] + ["xmlb1"] * DEVICES["xmlb1"][3] + clamps
            + ["xmlb2"] * DEVICES["xmlb2"][3] + ["dummy:xmlb2"])


def output_row():
    first = ["tap:inps"] + ["xmls1"] * DEVICES["xmls1"][3] + ["tap:inps"]
    second = ["tap:inns"] + ["xmls2"] * DEVICES["xmls2"][3] + ["tap:inns"]
    return [("well", first), ("well", second), ("passives",)]


ROWS = [
    ("bias",    "n", bias_row()),
    ("fold",    "n", fold_row()),
    ("cascode", "p", cascode_row()),
    ("sources", "p", fold_source_row()),
    ("pairs",   "n", pair_row()),
    ("shifter", "p", shifter_row()),
    ("output",  "mixed", output_row()),
]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def arrange(spans, outer=()):
    """Track order by first use, never with two opposing signals side by side."""
    def beside(net, other):
        return max(0.0, min(spans[net][1], spans[other][1]) - max(spans[net][0], spans[other][0]))

    waiting = [net for net in spans if net not in outer] + [net for net in spans if net in outer]
    order = []
    while waiting:
        last = order[-1] if order else None
        fits = [net for net in waiting if not (last in SIGNALS and net in SIGNALS
                                               and {last, net} not in TOGETHER)]
        if not fits:
            order.append(None)
            continue
        net = fits[0]

        # after a high-impedance track, the one that runs least beside it and the next
        if last in SENSITIVE:
            near = [last] + [other for other in waiting if other in SENSITIVE][:1]
            net = min(fits, key=lambda other: sum(beside(other, track) for track in near))

        # A shorter quiet track is slipped in before a high-impedance one, unless it
        # is the last quiet track left to part the signals still waiting.
        elif net in SENSITIVE and last is not None:
            quiet = [other for other in fits if other not in SIGNALS]
            later = [other for other in waiting if other in SIGNALS and other != net]
            if len(quiet) > 1 or quiet and not later:
                best = min(quiet, key=lambda other: beside(other, net))
                if beside(best, net) < beside(last, net):
                    net = best

        order.append(net)
        waiting.remove(net)
    return order


# ------------------------------------------------------------------------------
# Row builder
# ------------------------------------------------------------------------------
# A row keeps its gates on Metal2 tracks above the devices and its sources and
# drains on tracks below, with a tie strip under those. Each device terminal
# drops a Metal1 stub to its net's track. Rows are drawn in their own cells and
# the tracks are drawn later, once the risers are placed. A track's run out to
# its riser counts when its neighbours are chosen, so every row is built twice.


class Row:
    def __init__(self, layout, name, kind, risers=None):
        self.layout = layout
        self.name = name
        self.kind = kind
        self.risers = risers  # x of each net's riser in the row, once known
        self.cell = layout.create_cell("rrbuf_" + name)
        self.sheet = Sheet(layout, self.cell)
        self.below = []     # (x, y, net) reaching down
        self.above = []     # (x, y, net) reaching up
        self.wells = []     # (left, right)
        self.tracks = []    # (net, y, left, right)
        self.stacks = []    # (x, y) of Metal3 pads at the capacitor
        self.strip = None   # (net, y, left, right) of the tie strip's Metal1
        self.plain = []     # left and right ends of fingers outside their own wells
        self.oxides = []    # thick-oxide outline of each run of hv fingers
        self.thick = None   # oxide of the last finger
        self.fingers = []   # (left, right, thick) in drawing order
        self.x = 0.0
        self.top = 0.0
        self.active_top = 0.0
        self.previous = None

    def finger(self, entry):
        kind, width, length, fingers, drain, gate, source = DEVICES[entry.split(":")[-1]]
        channel, name = kind[0], MODELS[kind][1]
        if entry.startswith("dummy:"):
            drain = gate = source = "vss" if channel == "n" else "vdd"
        pcell = self.layout.create_cell(name, "SG13_dev", {
            "w": f"{width / fingers:.3f}u", "l": f"{length:g}u", "ng": 1})
        active = pcell.dbbox_per_layer(self.layout.layer(*ACTIV))
        poly = pcell.dbbox_per_layer(self.layout.layer(*GATPOLY))
        oxide = pcell.dbbox_per_layer(self.layout.layer(*THICKOX))
        thick = not oxide.empty()
        if self.thick is not None and thick != self.thick:
            self.x += OXIDE - GAP
            self.previous = None
        shift = self.x - active.left
        self.sheet.place(pcell, shift, -active.bottom)
        left, right, top = self.x, self.x + active.width(), active.height()
        self.fingers.append((left, right, thick))
        self.below.append((left + 0.15, 0.2, source))
        self.below.append((right - 0.15, 0.2, drain))
        self.active_top = max(self.active_top, top)

        # pSD bridged to the previous PMOS finger, whose own pSD would leave a gap under pSD.b
        enclosure = 0.4 if thick else 0.3
        if channel == "p" and self.previous:
            self.sheet.box(PSD, self.previous[0], -enclosure, left,
                           min(self.previous[1], top) + enclosure)
        self.previous = (right, top) if channel == "p" else None

        # one thick-oxide outline over each run of hv fingers, which leaves no notch under TGO.e
        if thick:
            oxide = oxide.moved(shift, -active.bottom)
            if self.thick:
                self.oxides[-1] += oxide
            else:
                self.oxides.append(oxide)
        self.thick = thick

        # gate contact
        centre = shift + poly.center().x
        contact = top + 0.45
        self.sheet.box(GATPOLY, shift + poly.left, poly.top - active.bottom - 0.01,
                       shift + poly.right, contact + 0.23)
        self.sheet.cut(CONT, centre, contact + 0.08, 0.16)
        self.sheet.box(METAL1, centre - 0.13, contact - 0.05, centre + 0.13, contact + 0.21)
        self.above.append((centre, contact + 0.08, gate))
        self.top = max(self.top, contact + 0.21)
        self.x = right + GAP

    def well(self, entries):
        if self.wells or self.plain:
            self.x += 3.6
        left = self.x
        tap = self.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1.25u"})
        for entry in entries:
            if entry.startswith("tap:"):
                self.sheet.place(tap, self.x + 0.3, 0.0)
                self.below.append((self.x + 0.8, 0.3, entry[4:]))
                self.x += 1.6 + GAP
                self.previous = None
            else:
                self.finger(entry)
        self.wells.append((left - 0.5, self.x - GAP + 0.5))
        self.x += 3.6

    def passives(self):
        # resistor segments in series, both ends at the bottom
        segment = RESISTOR["l"] / RESISTOR["segments"]
        pcell = self.layout.create_cell("rppd", "SG13_dev", {
            "w": f"{RESISTOR['w']}u", "l": f"{segment:g}u", "b": 0})
        self.x += 1.0
        heads = []
        for index in range(RESISTOR["segments"]):
            x = self.x + 2.0 * index
            self.sheet.place(pcell, x, 0.8)
            heads.append((x + RESISTOR["w"] / 2, 0.8 - 0.28, 0.8 + segment + 0.28))
        for index in range(RESISTOR["segments"] - 1):
            y = heads[index][2] if index % 2 == 0 else heads[index][1]
            self.sheet.box(METAL1, heads[index][0] - 0.23, y - 0.15,
                           heads[index + 1][0] + 0.23, y + 0.15)
        self.below.append((heads[0][0], heads[0][1], RESISTOR["ends"][0]))
        self.below.append((heads[-1][0], heads[-1][1], RESISTOR["ends"][1]))
        self.x = heads[-1][0] + 4.0

        # capacitor, top plate brought down through a stack beside the bottom plate
        pcell = self.layout.create_cell("cmim", "SG13_dev", {
            "w": f"{CAPACITOR['w']}u", "l": f"{CAPACITOR['l']}u"})
        origin = (self.x + 0.6, 4.0)
        self.sheet.place(pcell, *origin)
        bottom_stack = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1})
        top_stack = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1})
        bottom_x, top_x = origin[0] + 3.0, origin[0] + CAPACITOR["w"] - 5.0
        bottom_y, top_y = 1.6, 1.0
        self.sheet.box(METAL5, bottom_x - 0.6, bottom_y - 0.5, bottom_x + 0.6, origin[1] - 0.3)
        self.sheet.place(bottom_stack, bottom_x, bottom_y)
        self.sheet.box(TOPMET1, top_x - 0.82, top_y, top_x + 0.82, origin[1] + 1.5)
        self.sheet.place(top_stack, top_x, top_y)
        # the one-cut stacks leave Metal2 to Metal4 below M2.d's least area
        for x, y in ((bottom_x, bottom_y), (top_x, top_y)):
            self.stacks.append((x, y))
            for layer in (METAL2, METAL3, METAL4):
                self.sheet.box(layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.below.append((bottom_x, bottom_y, CAPACITOR["bottom"]))
        self.below.append((top_x, top_y, CAPACITOR["top"]))
        self.x = origin[0] + CAPACITOR["w"] + 0.6 + GAP

    def stubs(self, terminals, start, step):
        spans = {}
        for x, _, net in terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # quiet nets that never leave the row take the outer tracks
        outer = ()
        if self.risers is not None:
            for net, (low, high) in spans.items():
                if net in self.risers:
                    spans[net] = (min(low, self.risers[net]), max(high, self.risers[net]))
            outer = [net for net in spans if net not in self.risers and net not in SIGNALS]

        nets = arrange(spans, outer)
        level = {net: start + step * index for index, net in enumerate(nets) if net}
        reach = 0.155 if step < 0 else -0.155
        for x, y, net in terminals:
            self.sheet.box(METAL1, x - STUB / 2, y, x + STUB / 2, level[net] - reach)
            self.sheet.cut(VIA1, x, level[net])
        for net, y in level.items():
            spots = [x for x, _, other in terminals if other == net]
            self.tracks.append((net, y, min(spots), max(spots)))
        return start + step * (len(nets) - 1) if nets else start - step

    def tie(self, y):
        left, right = min(self.plain), max(self.plain)
        if self.kind == "n":
            height, net, name = 0.78, "vss", "ptap1"
        else:
            height, net, name = 1.0, "vdd", "ntap1"
        pcell = self.layout.create_cell(name, "SG13_dev",
                                        {"w": f"{right - left:.3f}u", "l": f"{height}u"})
        bottom = y - height
        self.sheet.place(pcell, left, bottom)
        self.strip = (net, bottom + height / 2, left + 0.5, right - 0.5)
        if self.kind == "p":
            self.sheet.box(NWELL, left - 0.5, bottom - 0.5, right + 0.5, self.active_top + 0.4)

    def flanks(self):
        """Widths of the thick-oxide runs at either end of the row."""
        thin = [index for index, (_, _, thick) in enumerate(self.fingers) if not thick]
        if not thin:
            return 0.0, 0.0
        left = self.fingers[thin[0]][0] - self.fingers[0][0]
        right = self.fingers[-1][1] - self.fingers[thin[-1]][1]
        return left, right

    def build(self, entries):
        for entry in entries:
            if isinstance(entry, tuple) and entry[0] == "well":
                self.well(entry[1])
            elif isinstance(entry, tuple):
                self.passives()
            else:
                self.plain.append(self.x)
                self.finger(entry)
                self.plain.append(self.x - GAP)
        lowest = self.stubs(self.below, -0.8, -TRACK)
        self.stubs(self.above, self.top + 0.6, TRACK)
        if self.kind in ("n", "p"):
            self.tie(lowest - 0.55)
        for left, right in self.wells:
            self.sheet.box(NWELL, left, -0.6, right, self.active_top + 0.6)
        for oxide in self.oxides:
            self.sheet.box(THICKOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# A net that meets more than one track rises on its own vertical Metal3 line,
# placed where its tracks need the least Metal2 and clear of every other riser.
# A high-impedance riser keeps one riser place empty on either side.


def aim(spans):
    """Middle of the tracks' common run, else the best place nearest their median."""
    left = max(l for _, l, _ in spans)
    right = min(r for _, _, r in spans)
    if left < right:
        return (left + right) / 2

    def extension(x):
        return sum(max(0.0, l - x) + max(0.0, x - r) for _, l, r in spans)

    median = sorted((l + r) / 2 for _, l, r in spans)[len(spans) // 2]
    ends = sorted({end for _, l, r in spans for end in (l, r)})
    least = min(extension(x) for x in ends)
    best = [x for x in ends if extension(x) < least + 1e-6]
    return min(max(median, best[0]), best[-1])


def place_risers(tracks, strips, blocked):
    spans = {}
    for net, y, left, right in tracks + strips:
        spans.setdefault(net, []).append((y, left, right))
    risers = {}
    taken = [(x, bottom, top, None) for x, bottom, top in blocked]
    order = sorted(spans, key=lambda net: (net not in SENSITIVE, net))
    for net in order:
        if len(spans[net]) < 2 and net not in PORTS:
            continue
        low = min(y for y, _, _ in spans[net])
        high = max(y for y, _, _ in spans[net])
        middle = aim(spans[net])
        for offset in sorted((step * 0.1 for step in range(-2000, 2001)), key=abs):
            x = round(middle + offset, 2)
            if all(abs(x - other) >= (2 * RISER if {net, owner} & set(SENSITIVE) else RISER)
                   or high < bottom - 1 or low > top + 1
                   for other, bottom, top, owner in taken):
                break
        else:
            raise SystemExit(f"rrbuf.py: no room for the riser of {net}")
        risers[net] = (x, low, high)
        taken.append((x, low, high, net))
    return risers

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def drawn_entries():
    entries = []
    for _, _, row in ROWS:
        for entry in row:
            entries += entry[1] if entry[0] == "well" else [entry]
    return entries


def check_table():
    """Every device drawn with exactly its table's fingers, each on the 5 nm grid."""
    if RESISTOR["segments"] % 2:
        raise SystemExit("rrbuf.py: the resistor needs an even number of segments")
    entries = drawn_entries()
    drawn = {name: entries.count(name) for name in DEVICES}
    for name, (kind, width, _, fingers, *_) in DEVICES.items():
        if drawn.get(name, 0) != fingers:
            raise SystemExit(f"rrbuf.py: {name} has {fingers} fingers in DEVICES "
                             f"but {drawn.get(name, 0)} in the rows")
        finger = width / fingers * 1000
        least = MODELS[kind][2] * 1000
        if finger < least - 1e-6 or abs(finger - 5 * round(finger / 5)) > 1e-6:
            raise SystemExit(f"rrbuf.py: {name} fingers of {finger:.2f} nm can't be drawn")

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
# LVS drops the shorted dummies, so they are compared here by size too.

UNITS = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def microns(value):
    number = value.rstrip("mupnf")
    return round(float(number) * UNITS[value[len(number):]] * 1e6, 6)


def read_schematic(path=SCHEMATIC, cell="rrbuf"):
    """Ports and elements (name, nets, model, parameters) of one subcircuit."""
    cards = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)
    starts = [index for index, card in enumerate(cards)
              if card.lower().split()[:2] == [".subckt", cell]]
    if not starts:
        raise SystemExit(f"rrbuf.py: {path.name} has no subcircuit {cell}")
    ports, elements = cards[starts[0]].split()[2:], []
    for card in cards[starts[0] + 1:]:
        if card.lower().startswith(".ends"):
            return ports, elements
        fields = [field for field in card.split() if "=" not in field]
        parameters = dict(field.split("=", 1) for field in card.split() if "=" in field)
        elements.append((fields[0].lower(), fields[1:-1], fields[-1], parameters))
    raise SystemExit(f"rrbuf.py: subcircuit {cell} in {path.name} has no .ends")


def check_schematic():
    """DEVICES, ports, passives and dummies exactly as the schematic has them."""
    ports, elements = read_schematic()
    if ports != PORTS:
        raise SystemExit(f"rrbuf.py: ports {' '.join(PORTS)}, "
                         f"but the schematic has {' '.join(ports)}")

    # bodies of the fingers in their own wells
    bodies = {}
    for _, _, row in ROWS:
        for entry in row:
            if entry[0] == "well":
                taps = [item[4:] for item in entry[1] if item.startswith("tap:")]
                bodies.update({item: taps[0] for item in entry[1] if not item.startswith("tap:")})

    kinds = {model: kind for kind, (model, _, _) in MODELS.items()}
    found, dummies = set(), []
    for name, nets, model, parameters in elements:
        sizes = tuple(microns(parameters.get(key, "0")) for key in ("w", "l"))
        if model in kinds and len(set(nets)) == 1:
            dummies.append((kinds[model], *sizes))
            continue
        if model in kinds and name in DEVICES:
            kind, width, length, fingers, drain, gate, source = DEVICES[name]
            rail = "vss" if kind[0] == "n" else "vdd"
            table = (kind, width, length, fingers, [drain, gate, source, bodies.get(name, rail)])
            same = table == (kinds[model], *sizes, int(parameters.get("ng", "1")), nets)
        elif model == "cap_cmim":
            same = (nets == [CAPACITOR["top"], CAPACITOR["bottom"]]
                    and sizes == (CAPACITOR["w"], CAPACITOR["l"]))
        elif model == "rppd":
            same = nets[:2] == list(RESISTOR["ends"]) and sizes == (RESISTOR["w"], RESISTOR["l"])
        else:
            raise SystemExit(f"rrbuf.py: {name} ({model}) of the schematic is not drawn")
        if not same:
            raise SystemExit(f"rrbuf.py: {name} differs between DEVICES and the schematic")
        found.add(name)

    missing = sorted(set(DEVICES) - found)
    if missing:
        raise SystemExit(f"rrbuf.py: {', '.join(missing)} not in the schematic")
    drawn = []
    for entry in drawn_entries():
        if isinstance(entry, str) and entry.startswith("dummy:"):
            kind, width, length, fingers, *_ = DEVICES[entry[6:]]
            drawn.append((kind, round(width / fingers, 6), length))
    if sorted(drawn) != sorted(dummies):
        raise SystemExit("rrbuf.py: the drawn dummies differ from the schematic's")


def assemble(layout, risers=None):
    """Rows stacked in a new top cell, with their tracks, tie strips and keep-outs."""
    top = layout.create_cell("rrbuf")

    # Rows are stacked and centred without their thick-oxide ends. Centring on the
    # whole row would pull the cascode row aside and lengthen fo and fd by 50 um.
    rows = []
    for name, kind, entries in ROWS:
        row = Row(layout, name, kind, None if risers is None else risers[name])
        row.build(entries)
        rows.append(row)
    width = max(row.cell.dbbox().width() for row in rows)
    tracks, strips, blocked, offsets = [], [], [], {}
    y = 0.0
    for row in rows:
        outline = row.cell.dbbox()
        left, right = row.flanks()
        x = round((width - outline.width() - left + right) / 2 - outline.left, 1)
        y = round(y - outline.bottom, 2)
        offsets[row.name] = x
        top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(x, y)))
        tracks += [(net, y + level, x + left, x + right)
                   for net, level, left, right in row.tracks]
        if row.strip:
            net, level, left, right = row.strip
            strips.append((net, y + level, x + left, x + right))
        blocked += [(x + spot_x, y + spot_y - 1, y + spot_y + 1)
                    for spot_x, spot_y in row.stacks]
        y += outline.top + ROW_GAP
    return top, tracks, strips, blocked, offsets


def main(path):
    check_table()
    check_schematic()

    # draft for the risers
    draft = pya.Layout()
    draft.dbu = 0.001
    _, tracks, strips, blocked, offsets = assemble(draft)
    risers = place_risers(tracks, strips, blocked)
    local = {name: {net: place[0] - x for net, place in risers.items()}
             for name, x in offsets.items()}

    layout = pya.Layout()
    layout.dbu = 0.001
    top, tracks, strips, blocked, _ = assemble(layout, local)
    sheet = Sheet(layout, top)
    risers = place_risers(tracks, strips, blocked)

    # tracks on Metal2, each reaching its riser
    for net, level, left, right in tracks:
        if net in risers:
            x = risers[net][0]
            left, right = min(left, x), max(right, x)
            sheet.cut(VIA2, x, level)
        right = max(right, left + 0.4)
        sheet.box(METAL2, left - 0.15, level - WIRE / 2, right + 0.15, level + WIRE / 2)

    # tie strips to their rail's riser
    for net, level, left, right in strips:
        x = risers[net][0]
        if not left <= x <= right:
            raise SystemExit(f"rrbuf.py: the {net} riser misses a tie strip")
        sheet.cut(VIA1, x, level)
        sheet.box(METAL2, x - 0.15, level - 0.25, x + 0.15, level + 0.25)
        sheet.cut(VIA2, x, level)

    # risers and ports
    for net, (x, low, high) in risers.items():
        sheet.box(METAL3, x - WIRE / 2, low - 0.15, x + WIRE / 2, max(high + 0.15, low + 0.6))
    for net in PORTS:
        x, low, _ = risers[net]
        sheet.box(METAL3P, x - WIRE / 2, low - 0.15, x + WIRE / 2, low + 0.45)
        top.shapes(layout.layer(*METAL3T)).insert(pya.DText(net, x, low + 0.15))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
