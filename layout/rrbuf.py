#!/usr/bin/env python3
# ==============================================================================
# rrbuf.py   rail-to-rail buffer layout from kit PCells
# ==============================================================================

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Widths are totals over all fingers. Every finger is drawn as its own
# one-finger PCell, so a device of ng fingers is ng parallel PCells.

DEVICES = {
    # name     type  w       l     ng  drain   gate    source
    "xmr":   ("n",  1.4,    4,    1,  "ibias", "ibias", "vss"),
    "xmb1":  ("n",  1.4,    4,    1,  "pb",    "ibias", "vss"),
    "xmbp":  ("p",  4.7,    4,    4,  "pb",    "pb",    "vdd"),
    "xmb2":  ("n",  1.4,    4,    1,  "pc",    "ibias", "vss"),
    "xmcp":  ("p",  0.35,   2,    1,  "pc",    "pc",    "vdd"),
    "xmb3":  ("p",  4.7,    4,    4,  "ncas",  "pb",    "vdd"),
    "xmnt":  ("n",  2,      4,    1,  "ncas",  "ncas",  "nx"),
    "xmnb":  ("n",  0.25,   4,    1,  "nx",    "nx",    "vss"),
    "xm5":   ("n",  5.6,    4,    4,  "td",    "ibias", "vss"),
    "xm1":   ("n",  10.4,   2,    8,  "fo",    "inp",   "td"),
    "xm2":   ("n",  10.4,   2,    8,  "fd",    "inn",   "td"),
    "xm6":   ("n",  5.6,    4,    4,  "ts",    "sg",    "vss"),
    "xm3":   ("n",  10.4,   2,    8,  "fo",    "inps",  "ts"),
    "xm4":   ("n",  10.4,   2,    8,  "fd",    "inns",  "ts"),
    "xmlb1": ("p",  15.275, 4,    13, "inps",  "pb",    "vdd"),
    "xmls1": ("p",  10,     1,    8,  "vss",   "inp",   "inps"),
    "xmlb2": ("p",  15.275, 4,    13, "inns",  "pb",    "vdd"),
    "xmls2": ("p",  10,     1,    8,  "vss",   "inn",   "inns"),
    "xmk1":  ("p",  1,      0.5,  1,  "vss",   "pc",    "inps"),
    "xmk2":  ("p",  1,      0.5,  1,  "vss",   "pc",    "inns"),
    "xmst":  ("n",  1.4,    4,    1,  "st",    "ibias", "vss"),
    "xms1":  ("n",  2.6,    2,    2,  "sp",    "inp",   "st"),
    "xms2":  ("n",  2.6,    2,    2,  "sp",    "inn",   "st"),
    "xmsd":  ("p",  2,      2,    2,  "sp",    "sp",    "vdd"),
    "xmsm":  ("p",  2,      2,    2,  "sd",    "sp",    "vdd"),
    "xmsr":  ("n",  1.2,    4,    1,  "sd",    "ibias", "vss"),
    "xmsx":  ("p",  2,      2,    2,  "sd",    "sd",    "vdd"),
    "xmsy":  ("p",  2,      2,    2,  "sg",    "sd",    "vdd"),
    "xmsg":  ("n",  1.4,    4,    1,  "sg",    "sg",    "vss"),
    "xmf1":  ("p",  18.8,   4,    16, "fd",    "pb",    "vdd"),
    "xmf2":  ("p",  18.8,   4,    16, "fo",    "pb",    "vdd"),
    "xmc1":  ("p",  8,      1,    4,  "c1",    "pc",    "fd"),
    "xmc2":  ("p",  8,      1,    4,  "c2",    "pc",    "fo"),
    "xmnc1": ("n",  2,      1,    2,  "c1",    "ncas",  "y1"),
    "xmnc2": ("n",  2,      1,    2,  "c2",    "ncas",  "y2"),
    "xmn1":  ("n",  0.5,    8,    1,  "y1",    "mg",    "vss"),
    "xmn2":  ("n",  0.5,    8,    1,  "y2",    "mg",    "vss"),
    "xmlf":  ("n",  8,      1,    4,  "vdd",   "c1",    "mg"),
    "xmlk":  ("n",  1.4,    4,    1,  "mg",    "ibias", "vss"),
    "xmlk2": ("n",  1.4,    4,    1,  "mg",    "ibias", "vss"),
    "xmo":   ("p",  8,      0.5,  4,  "out",   "c2",    "vdd"),
    "xml":   ("n",  16.8,   4,    12, "out",   "ibias", "vss"),
}

CAPACITOR = {"w": 31, "l": 31, "top": "c2", "bottom": "cz"}
RESISTOR = {"w": 0.5, "l": 100, "segments": 4, "ends": ("cz", "out")}

PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]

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
METAL4   = (50, 0)
METAL5   = (67, 0)
TOPMET1  = (126, 0)

TRACK    = 0.8      # Metal2 track pitch
RISER    = 0.8      # least Metal3 riser pitch
WIRE     = 0.3      # Metal2 and Metal3 width
STUB     = 0.26     # Metal1 stub width
CUT      = 0.19     # Via1 and Via2
GAP      = 0.4      # between finger actives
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
    return ["dummy:xml"] + side + middle + side[::-1] + ["dummy:xml"]


def fold_row():
    return (["dummy:xmn1"] + centroid("xmn1", "xmn2", DEVICES["xmn1"][3]) + ["dummy:xmn1"]
            + ["dummy:xmnc1"] + centroid("xmnc1", "xmnc2", DEVICES["xmnc1"][3])
            + ["dummy:xmnc1"] + ["xmlf"] * DEVICES["xmlf"][3] + ["xmnt", "xmnb"])


def cascode_row():
    return (["dummy:xmc1"] + centroid("xmc1", "xmc2", DEVICES["xmc1"][3]) + ["dummy:xmc1"]
            + ["dummy:xmsd"] + centroid("xmsd", "xmsm", 2) + centroid("xmsx", "xmsy", 2)
            + ["dummy:xmsd", "xmcp", "dummy:xmo"] + ["xmo"] * DEVICES["xmo"][3]
            + ["dummy:xmo", "dummy:xmbp"] + centroid("xmbp", "xmb3", 4) + ["dummy:xmbp"])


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


def arrange(terminals):
    """Track order by first use, never with two opposing signals side by side."""
    waiting = list(dict.fromkeys(terminals))
    order = []
    while waiting:
        last = order[-1] if order else None
        fits = [net for net in waiting if not (last in SIGNALS and net in SIGNALS
                                               and {last, net} not in TOGETHER)]
        order.append(fits[0] if fits else None)
        if fits:
            waiting.remove(fits[0])
    return order


# ------------------------------------------------------------------------------
# Row builder
# ------------------------------------------------------------------------------
# A row keeps its gates on Metal2 tracks above the devices and its sources and
# drains on tracks below, with a tie strip under those. Each device terminal
# drops a Metal1 stub to its net's track. Rows are drawn in their own cells and
# the tracks are drawn later, once the risers are placed.


class Row:
    def __init__(self, layout, name, kind):
        self.layout = layout
        self.kind = kind
        self.cell = layout.create_cell("rrbuf_" + name)
        self.sheet = Sheet(layout, self.cell)
        self.below = []     # (x, y, net) reaching down
        self.above = []     # (x, y, net) reaching up
        self.wells = []     # (left, right)
        self.tracks = []    # (net, y, left, right)
        self.stacks = []    # (x, y) of Metal3 pads at the capacitor
        self.strip = None   # (net, y, left, right) of the tie strip's Metal1
        self.plain = []     # left and right ends of fingers outside their own wells
        self.x = 0.0
        self.top = 0.0
        self.active_top = 0.0
        self.previous = None

    def finger(self, entry):
        kind, width, length, fingers, drain, gate, source = DEVICES[entry.split(":")[-1]]
        if entry.startswith("dummy:"):
            drain = gate = source = "vss" if kind == "n" else "vdd"
        pcell = self.layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev", {
            "w": f"{width / fingers:.3f}u", "l": f"{length:g}u", "ng": 1})
        active = pcell.dbbox_per_layer(self.layout.layer(*ACTIV))
        poly = pcell.dbbox_per_layer(self.layout.layer(*GATPOLY))
        shift = self.x - active.left
        self.sheet.place(pcell, shift, -active.bottom)
        left, right, top = self.x, self.x + active.width(), active.height()
        self.below.append((left + 0.15, 0.2, source))
        self.below.append((right - 0.15, 0.2, drain))
        self.active_top = max(self.active_top, top)

        # pSD bridged to the previous PMOS finger, whose own pSD would leave a gap under pSD.b
        if kind == "p" and self.previous:
            self.sheet.box(PSD, self.previous[0], -0.3, left, min(self.previous[1], top) + 0.3)
        self.previous = (right, top) if kind == "p" else None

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
        nets = arrange([net for _, _, net in terminals])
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

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# A net that meets more than one track rises on its own vertical Metal3 line,
# placed near the middle of its terminals and clear of every other riser.


def place_risers(tracks, strips, blocked):
    spans = {}
    for net, y, left, right in tracks + strips:
        spans.setdefault(net, []).append((y, left, right))
    risers = {}
    taken = list(blocked)
    order = sorted(spans, key=lambda net: (net not in SENSITIVE, net))
    for net in order:
        if len(spans[net]) < 2 and net not in PORTS:
            continue
        low = min(y for y, _, _ in spans[net])
        high = max(y for y, _, _ in spans[net])
        left = max(l for _, l, _ in spans[net])
        right = min(r for _, _, r in spans[net])
        middle = (left + right) / 2 if left < right else sorted(
            (l + r) / 2 for _, l, r in spans[net])[len(spans[net]) // 2]
        for offset in sorted((step * 0.1 for step in range(-2000, 2001)), key=abs):
            x = round(middle + offset, 2)
            if all(abs(x - other) >= RISER or high < bottom - 1 or low > top + 1
                   for other, bottom, top in taken):
                break
        else:
            raise SystemExit(f"rrbuf.py: no room for the riser of {net}")
        risers[net] = (x, low, high)
        taken.append((x, low, high))
    return risers

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def check_table():
    """Every device drawn with exactly its table's fingers, each on the 5 nm grid."""
    if RESISTOR["segments"] % 2:
        raise SystemExit("rrbuf.py: the resistor needs an even number of segments")
    entries = []
    for _, _, row in ROWS:
        for entry in row:
            entries += entry[1] if entry[0] == "well" else [entry]
    drawn = {name: entries.count(name) for name in DEVICES}
    for name, (_, width, _, fingers, *_) in DEVICES.items():
        if drawn.get(name, 0) != fingers:
            raise SystemExit(f"rrbuf.py: {name} has {fingers} fingers in DEVICES "
                             f"but {drawn.get(name, 0)} in the rows")
        finger = width / fingers * 1000
        if finger < 150 or abs(finger - 5 * round(finger / 5)) > 1e-6:
            raise SystemExit(f"rrbuf.py: {name} fingers of {finger:.2f} nm can't be drawn")


def main(path):
    check_table()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rrbuf")
    sheet = Sheet(layout, top)

    # rows, stacked and centred
    rows = []
    for name, kind, entries in ROWS:
        row = Row(layout, name, kind)
        row.build(entries)
        rows.append(row)
    width = max(row.cell.dbbox().width() for row in rows)
    tracks, strips, blocked = [], [], []
    y = 0.0
    for row in rows:
        outline = row.cell.dbbox()
        x = round((width - outline.width()) / 2 - outline.left, 1)
        y = round(y - outline.bottom, 2)
        top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(x, y)))
        tracks += [(net, y + level, x + left, x + right)
                   for net, level, left, right in row.tracks]
        if row.strip:
            net, level, left, right = row.strip
            strips.append((net, y + level, x + left, x + right))
        blocked += [(x + spot_x, y + spot_y - 1, y + spot_y + 1)
                    for spot_x, spot_y in row.stacks]
        y += outline.top + ROW_GAP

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
