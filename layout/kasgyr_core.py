#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kasgyr_core.py    gdstk layout of the input pair and gyrator core
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes follow spice/kasgyr_inpair.spice and spice/kasgyr_gyrator.spice. The
# finger width times the fingers must equal the schematic's W times m. A
# pair drawn as two fingers of half width keeps its common centroid.
#   instance    kind          drain    gate     source   body     finger W  L      fingers
DEVICES = {
    "XMT":   ("pfet_lvt",   "src",   "pbias", "vdd",   "vdd",   16.0,  2.0,   300),
    "XM1":   ("pfet",       "c1a",   "x",     "src",   "src",   20.0,  0.2,   60),
    "XM2":   ("pfet",       "c1b",   "hn",    "src",   "src",   20.0,  0.2,   60),
    "XMCA":  ("pfet_lvt",   "o1a",   "vcg",   "c1a",   "c1a",   20.0,  0.35,  60),
    "XMCB":  ("pfet_lvt",   "o1b",   "vcg",   "c1b",   "c1b",   20.0,  0.35,  60),
    "XMCR":  ("pfet_lvt",   "vcg",   "vcg",   "rep",   "rep",   16.0,  0.35,  1),
    "XMNS":  ("nfet",       "vcg",   "nbias", "vss",   "vss",   4.0,   2.0,   1),
    "XMNB":  ("nfet",       "nbias", "nbias", "vss",   "vss",   2.0,   2.0,   1),
    "XMPB":  ("pfet_lvt",   "nbias", "pbias", "vdd",   "vdd",   16.0,  2.0,   1),
    "XFIP":  ("pfet",       "fastb", "fast",  "vdd",   "vdd",   1.0,   0.15,  1),
    "XFIN":  ("nfet",       "fastb", "fast",  "vss",   "vss",   0.5,   0.15,  1),
    "XMT3":  ("pfet_lvt",   "s3",    "pbias", "vdd",   "vdd",   5.2,   2.5,   1),
    "XMT3F": ("pfet_lvt",   "s3f",   "pbias", "vdd",   "vdd",   15.6,  2.5,   1),
    "XMSF":  ("pfet",       "s3",    "fastb", "s3f",   "vdd",   4.0,   0.15,  1),
    "XMG3":  ("pfet_lvt",   "d3",    "o1a",   "s3",    "s3",    10.0,  2.0,   2),
    "XMG4":  ("pfet_lvt",   "g",     "o1b",   "s3",    "s3",    10.0,  2.0,   2),
    "XMM3":  ("nfet",       "d3",    "d3",    "vss",   "vss",   2.5,   1.0,   2),
    "XMM4":  ("nfet",       "g",     "d3",    "vss",   "vss",   2.5,   1.0,   2),
    "XMTR":  ("pfet_lvt",   "vr",    "pbias", "vdd",   "vdd",   26.0,  2.5,   2),
    "XMMR":  ("nfet",       "vr",    "vr",    "vss",   "vss",   5.0,   1.0,   20),
    "XMT5":  ("pfet_lvt",   "s5",    "pbias", "vdd",   "vdd",   5.2,   2.5,   1),
    "XMG5":  ("pfet_lvt",   "d5",    "g",     "s5",    "s5",    10.0,  2.0,   2),
    "XMG6":  ("pfet_lvt",   "xg",    "vr",    "s5",    "s5",    10.0,  2.0,   2),
    "XMM5":  ("nfet",       "d5",    "d5",    "vss",   "vss",   8.0,   4.0,   2),
    "XMM6":  ("nfet",       "xg",    "d5",    "vss",   "vss",   8.0,   4.0,   2),
    "XMH1":  ("nfet",       "x",     "hold",  "hn",    "vss",   10.0,  0.15,  1),
    "XMH2":  ("nfet",       "gz2",   "hold",  "vr",    "vss",   4.0,   0.15,  1),
    "XMSZ":  ("nfet",       "gz",    "fastb", "gz2",   "vss",   1.0,   0.15,  1),
}

# Poly resistors, body on the substrate (vss)
#   instance    width   L      ends
RESISTORS = {
    "XRLA":  (5.73,  3.1,   ("o1a", "vss")),
    "XRLB":  (5.73,  3.1,   ("o1b", "vss")),
    "XRR":   (0.35,  14.0,  ("src", "rep")),
    "XRZ":   (0.35,  11.0,  ("g",   "gz")),
    "XRZF":  (0.35,  24.0,  ("gz",  "gz2")),
    "XRB":   (0.35,  7.5,   ("x",   "hn")),
}

# MIM arrays: top plate, bottom plate, unit W = L, columns, rows
#   instance    top    bottom   unit    columns  rows
CAPACITORS = {
    "XCC":   ("x",    "hp",    25.0,   4,       6),
    "XCG":   ("gz2",  "vss",   24.0,   3,       2),
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Groups stand in two rows on either side of a routing channel, row "A"
# (pfets) above it and row "B" (nfets, resistors, Cg) below, left to right.
# A group is a stack of strips that share one well and body net; each strip
# is one diffusion with its fingers in the order that the pattern gives:
#   array       one device, fingers side by side, the sources at the ends
#   centroid    two devices on one source, ABBA by finger pairs (or by single
#               fingers where each device has two)
# Every strip has a dummy finger at each end, tied to its neighbour region.
# The well is "n", "lvt" (n with lvtn) or "" (substrate) for transistors. A
# "res" group lists its resistors from the left, where a dummy takes its
# neighbour's size, and a "mim" group names its array.
#   group          row  body    well    strips (pattern, instances, fingers)
GROUPS = [
    ("tail",       "A", "vdd",  "lvt", [("array", ("XMT",), 60)] * 5),
    ("pair",       "A", "src",  "n",   [("centroid", ("XM1", "XM2"), 120)]),
    ("cascode_a1", "A", "c1a",  "lvt", [("array", ("XMCA",), 30)]),
    ("cascode_b",  "A", "c1b",  "lvt", [("array", ("XMCB",), 60)]),
    ("cascode_a2", "A", "c1a",  "lvt", [("array", ("XMCA",), 30)]),
    ("replica",    "A", "rep",  "lvt", [("array", ("XMCR",), 1)]),
    ("sources",    "A", "vdd",  "lvt", [("array", ("XMT3",), 1), ("array", ("XMT5",), 1),
                                        ("array", ("XMTR",), 2), ("array", ("XMT3F",), 1),
                                        ("array", ("XMPB",), 1)]),
    ("switches_p", "A", "vdd",  "n",   [("array", ("XMSF",), 1), ("array", ("XFIP",), 1)]),
    ("integrator", "A", "s3",   "lvt", [("centroid", ("XMG3", "XMG4"), 4)]),
    ("transcond",  "A", "s5",   "lvt", [("centroid", ("XMG5", "XMG6"), 4)]),
    ("mirror_r",   "B", "vss",  "",    [("array", ("XMMR",), 10)] * 2),
    ("mirror_3",   "B", "vss",  "",    [("centroid", ("XMM3", "XMM4"), 4)]),
    ("mirror_5",   "B", "vss",  "",    [("centroid", ("XMM5", "XMM6"), 4)]),
    ("nbias",      "B", "vss",  "",    [("array", ("XMNS",), 1), ("array", ("XMNB",), 1)]),
    ("hold",       "B", "vss",  "",    [("array", ("XMH1",), 1), ("array", ("XMH2",), 1),
                                        ("array", ("XMSZ",), 1), ("array", ("XFIN",), 1)]),
    ("loads",      "B", "vss",  "res", ["dummy", "XRLA", "XRLB", "dummy"]),
    ("poly",       "B", "vss",  "res", ["dummy", "XRB", "XRZ", "XRZF", "XRR", "dummy"]),
    ("cg",         "B", "vss",  "mim", ["XCG"]),
]

# Channel tracks from the top down, with their widths; the port labels sit
# on these tracks
TRACKS = [
    ("vdd", 2.0), ("pbias", 0.8), ("src", 1.2), ("c1a", 0.8), ("c1b", 0.8),
    ("vcg", 0.6), ("rep", 0.6), ("nbias", 0.6), ("x", 0.8), ("hn", 0.8),
    ("o1a", 0.8), ("o1b", 0.8), ("s3", 0.6), ("s3f", 0.6), ("s5", 0.6),
    ("d3", 0.6), ("g", 0.6), ("d5", 0.6), ("xg", 0.6), ("vr", 0.6),
    ("gz", 0.6), ("gz2", 0.6), ("fastb", 0.6), ("fast", 0.6), ("hold", 0.6), ("vss", 2.0),
]

# Verticals of each net in a group where one would carry too much current
SLOTS = {("tail", "vdd"): 4, ("tail", "src"): 4, ("pair", "src"): 3, ("pair", "c1a"): 2,
         ("pair", "c1b"): 2, ("cascode_a1", "o1a"): 2, ("cascode_b", "o1b"): 2,
         ("cascode_a2", "o1a"): 2}

PORTS = ["vdd", "vss", "hp", "hn", "o1a", "o1b", "pbias", "hold", "fast", "xg", "x"]

# Groups whose gates are contacted at both ends of every finger. The pair's
# gate resistance is a noise source at the input, and the cascodes share
# its strip pattern.
BOTH_ENDS = {"pair", "cascode_a1", "cascode_b", "cascode_a2"}

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID    = 0.005
END     = 0.31     # end region: licon 0.17 between 0.06 of diff and 0.08 to the gate
MIDDLE  = 0.33     # shared region between two gates
BAND    = 0.4      # least met2 band height, a via2 with its enclosures
GAP     = 0.3      # met2 band spacing
STRAP   = 0.33     # gate bar and its li and met1 straps
ROWS    = 0.25     # between two strap rows on one side of a strip
HEAD    = 0.27     # poly head of a finger contacted on its own
TAP     = 0.29     # tap strip height
PITCH   = 1.6      # vertical slot pitch in each row; row B is offset by half
WIRE    = 0.5      # met3 vertical width
SPACE   = 2.2      # between groups in a row
HALO    = 0.3      # well and implant margin around a group


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred."""
        pitch = size + space
        columns = int((x1 - x0 + space) / pitch + 1e-6)
        rows = int((y1 - y0 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in ({x0}, {y0}) to ({x1}, {y1})")
        left = snap(x0 + (x1 - x0 - columns * pitch + space) / 2)
        bottom = snap(y0 + (y1 - y0 - rows * pitch + space) / 2)
        for i in range(columns):
            for j in range(rows):
                self.box(layer, left + i * pitch, bottom + j * pitch,
                         left + i * pitch + size, bottom + j * pitch + size)

    def text(self, layer, name, x, y):
        number, kind = TEXTS[layer]
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=kind))

    # Contact stacks
    def licons(self, x0, y0, x1, y1):
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17)

    def mcons(self, x0, y0, x1, y1):
        self.cuts("mcon", x0, y0, x1, y1, 0.17, 0.19)

    def via1s(self, x0, y0, x1, y1):
        self.cuts("via1", x0, y0, x1, y1, 0.15, 0.17)

    def via2s(self, x0, y0, x1, y1):
        self.cuts("via2", x0, y0, x1, y1, 0.2, 0.2)

    def via3s(self, x0, y0, x1, y1):
        self.cuts("via3", x0, y0, x1, y1, 0.2, 0.2)

    def strap_to_met3(self, x, y):
        """met1 strap up to a met3 vertical at (x, y): via1, met2 pad, via2."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def band_to_met3(self, x, y0, y1):
        self.via2s(x - 0.1, y0 + 0.085, x + 0.1, y1 - 0.085)


# ---------------------------------------------------------------------------
# Transistor strips
# ---------------------------------------------------------------------------
def finger_order(pattern, instances, fingers):
    """Region nets and finger gates of one strip, dummies included."""
    if pattern == "array":
        (name,) = instances
        drain, gate, source = DEVICES[name][1:4]
        regions = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        gates = [gate] * fingers
    elif fingers == 4:
        # Two fingers a device: A's drains at the ends, B's in the middle
        a, b = (DEVICES[name] for name in instances)
        regions = [a[1], a[3], b[1], a[3], a[1]]
        gates = [a[2], b[2], b[2], a[2]]
    else:
        # ABBA by finger pairs, each pair around its own drain
        a, b = (DEVICES[name] for name in instances)
        if fingers % 8:
            raise ValueError(f"{instances} need fingers in multiples of 8 for ABBA pairs")
        owners = "ABBA" * (fingers // 8)
        regions, gates = [a[3]], []
        for owner in owners:
            device = a if owner == "A" else b
            regions += [device[1], a[3]]
            gates += [device[2]] * 2
    regions = [regions[0]] + regions + [regions[-1]]
    return regions, [None] + gates + [None]


class Strip:
    """One diffusion with its gates, in its own frame: diffusion from y = 0 to w."""

    def __init__(self, kind, w, l, regions, gates, both_ends=False):
        self.kind, self.w, self.l = kind, w, l
        self.regions, self.gates = regions, gates
        self.fingers = len(gates)
        self.width = 2 * END + self.fingers * l + (self.fingers - 1) * MIDDLE
        self.nets = list(dict.fromkeys(regions))
        bars = list(dict.fromkeys(gate for gate in gates if gate))
        if len(bars) > 2:
            raise ValueError(f"a strip takes two gate nets, not {bars}")
        self.top_bar = bars[0]
        self.bottom_bar = bars[1] if len(bars) > 1 else None

        # Vertical plan
        need = len(self.nets) * BAND + (len(self.nets) - 1) * GAP
        zone = max(w, need)
        self.zone = (w / 2 - zone / 2, w / 2 + zone / 2)
        self.band = (zone - (len(self.nets) - 1) * GAP) / len(self.nets)

        # Strap rows, nearest the diffusion first. With both ends contacted
        # and two gate nets, the near row at each end reaches the other
        # net's fingers through heads of their own, and the far row is the
        # bar that its own net's fingers run through to.
        if both_ends and self.bottom_bar:
            top_rows = [(self.bottom_bar, "heads"), (self.top_bar, "bar")]
            bottom_rows = [(self.top_bar, "heads"), (self.bottom_bar, "bar")]
        elif both_ends:
            top_rows = bottom_rows = [(self.top_bar, "bar")]
        elif self.bottom_bar:
            top_rows, bottom_rows = [(self.top_bar, "bar")], [(self.bottom_bar, "bar")]
        else:
            top_rows, bottom_rows = [(self.top_bar, "bar")], []
        self.rows = []
        y = snap(max(w + 0.4, self.zone[1] + 0.25))
        for net, kind in top_rows:
            self.rows.append((net, kind, y))
            y = snap(y + STRAP + ROWS)
        top = y - ROWS
        y = snap(min(-0.4, self.zone[0] - 0.25) - STRAP)
        for net, kind in bottom_rows:
            self.rows.append((net, kind, y))
            y = snap(y - STRAP - ROWS)
        bottom = y + STRAP + ROWS if bottom_rows else min(-0.13, self.zone[0])
        self.top_tap = snap(top + 0.4)
        self.bottom_tap = snap(bottom - 0.4 - TAP)
        self.height = self.top_tap + TAP - self.bottom_tap

    def poly_x(self, i):
        return END + i * (self.l + MIDDLE)

    def region_x(self, j):
        if j == 0:
            return END - 0.165
        if j == self.fingers:
            return self.width - END + 0.165
        return self.poly_x(j - 1) + self.l + MIDDLE / 2

    def band_y(self, net):
        k = self.nets.index(net)
        bottom = self.zone[0] + k * (self.band + GAP)
        return bottom, bottom + self.band

    def reach(self, gate):
        """Lowest and highest y of a finger's poly."""
        ends = [y for net, kind, y in self.rows if net == gate]
        top = max([y + STRAP for y in ends if y > 0], default=self.w + 0.13)
        bottom = min([y for y in ends if y < 0], default=-0.13)
        return bottom, top

    def draw(self, canvas, x, y, left, right):
        """Draw with the diffusion's lower left at (x, y); bands and straps span left to right."""
        c, w, l = canvas, self.w, self.l
        implant = "psdm" if self.kind.startswith("pfet") else "nsdm"

        # Diffusion and gates
        c.box("diff", x, y, x + self.width, y + w)
        c.box(implant, x - 0.125, y - 0.125, x + self.width + 0.125, y + w + 0.125)
        for i, gate in enumerate(self.gates):
            px = x + self.poly_x(i)
            if gate is None:
                bottom, top = y - 0.13, y + w + 0.53
            else:
                bottom, top = (y + end for end in self.reach(gate))
            c.box("poly", px, bottom, px + l, top)

        # Dummy ties: gate to the outer region on li
        for i, outer in ((0, 0), (self.fingers - 1, self.fingers)):
            if self.gates[i] is not None:
                continue
            px = x + self.poly_x(i)
            if i == 0:
                pad = (px - 0.33, px + l)
                cut = (px - 0.25, px - 0.08)
            else:
                pad = (px, px + l + 0.33)
                cut = (px + l + 0.08, px + l + 0.25)
            c.box("poly", pad[0], y + w + 0.2, pad[1], y + w + 0.53)
            c.box("licon", cut[0], y + w + 0.28, cut[1], y + w + 0.45)
            c.box("npc", cut[0] - 0.1, y + w + 0.18, cut[1] + 0.1, y + w + 0.55)
            c.box("li", cut[0] - 0.08, y + w + 0.2, cut[1] + 0.08, y + w + 0.53)
            rx = x + self.region_x(outer)
            c.box("li", rx - 0.085, y + w - 0.02, rx + 0.085, y + w + 0.53)

        # Source and drain regions up to the met2 bands
        for j, net in enumerate(self.regions):
            rx = x + self.region_x(j)
            c.licons(rx - 0.085, y + 0.06, rx + 0.085, y + w - 0.06)
            c.box("li", rx - 0.085, y - 0.02, rx + 0.085, y + w + 0.02)
            c.mcons(rx - 0.085, y + 0.06, rx + 0.085, y + w - 0.06)
            c.box("met1", rx - 0.13, y + self.zone[0], rx + 0.13, y + self.zone[1])
            b0, b1 = self.band_y(net)
            c.via1s(rx - 0.075, y + b0 + 0.085, rx + 0.075, y + b1 - 0.085)
        for net in self.nets:
            b0, b1 = self.band_y(net)
            c.box("met2", left, y + b0, right, y + b1)

        # Gate straps: a bar across a net's fingers, or a head on each
        # finger where the other net's fingers pass through the row
        covers = {}
        for net, kind, strap in self.rows:
            ends = [x + self.poly_x(i) for i, gate in enumerate(self.gates) if gate == net]
            s0, s1 = y + strap, y + strap + STRAP
            if kind == "bar":
                x0, x1 = ends[0], ends[-1] + l
                if x1 - x0 < STRAP:
                    middle = (x0 + x1) / 2
                    x0, x1 = middle - STRAP / 2, middle + STRAP / 2
                c.box("poly", x0, s0, x1, s1)
                c.licons(x0 + 0.05, s0 + 0.08, x1 - 0.05, s1 - 0.08)
            else:
                for px in ends:
                    middle = px + l / 2
                    c.box("poly", middle - HEAD / 2, s0, middle + HEAD / 2, s1)
                    c.box("licon", middle - 0.085, s0 + 0.08, middle + 0.085, s1 - 0.08)
                x0, x1 = ends[0] + l / 2 - HEAD / 2, ends[-1] + l / 2 + HEAD / 2
            c.box("li", x0, s0, x1, s1)
            c.mcons(x0 + 0.03, s0 + 0.06, x1 - 0.03, s1 - 0.06)
            c.box("met1", left, s0, right, s1)

            # Rows on one side share one npc, since two would sit closer
            # than npc spacing
            cover = (x0 - 0.05, s0 - 0.02, x1 + 0.05, s1 + 0.02)
            side = strap > 0
            if side in covers:
                old = covers[side]
                cover = (min(old[0], cover[0]), min(old[1], cover[1]),
                         max(old[2], cover[2]), max(old[3], cover[3]))
            covers[side] = cover
        for cover in covers.values():
            c.box("npc", *cover)

    def pins(self):
        """(net, kind, y0, y1) in the strip's frame: met2 bands, met1 gate straps."""
        found = [(net, "band", *self.band_y(net)) for net in self.nets]
        found += [(net, "strap", strap, strap + STRAP) for net, kind, strap in self.rows]
        return found


def tap_strip(canvas, well, x0, x1, y):
    """A substrate or well tap from x0 to x1 with its met1 strap."""
    c = canvas
    c.box("tap", x0, y, x1, y + TAP)
    c.box("nsdm" if well else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    c.licons(x0 + 0.12, y + 0.06, x1 - 0.12, y + TAP - 0.06)
    c.box("li", x0, y, x1, y + TAP)
    c.mcons(x0 + 0.06, y + 0.06, x1 - 0.06, y + TAP - 0.06)
    c.box("met1", x0, y, x1, y + TAP)


# ---------------------------------------------------------------------------
# Poly resistors
# ---------------------------------------------------------------------------
class Resistor:
    """A res_high_po of the kit's fixed width, body along y, in a frame centred at x = 0."""

    HEAD = 2.0

    def __init__(self, width, length):
        self.width, self.length = width, length
        self.rpm = width / 2 + 0.46
        self.cell_width = max(2 * self.rpm + 0.84, width + 2 * 0.775 + 0.4, 3 * PITCH)
        self.height = length + 2 * (self.HEAD + 0.08)

    def draw(self, canvas, x, y):
        """Body centred on (x, y). Returns the head centres (top, bottom)."""
        c, half, body = canvas, self.width / 2, self.length / 2
        reach = body + self.HEAD + 0.08
        c.box("poly", x - half, y - reach, x + half, y + reach)
        c.box("polyres", x - half, y - body, x + half, y + body)
        c.box("rpm", x - self.rpm, y - reach - 0.2, x + self.rpm, y + reach + 0.2)
        c.box("psdm", x - half - 0.775, y - reach - 0.775, x + half + 0.775, y + reach + 0.775)
        c.box("npc", x - half - 0.095, y - reach - 0.095, x + half + 0.095, y + reach + 0.095)
        slots = max(1, int((self.width - 0.35) / 0.71 + 1e-6) + 1)
        span = (slots - 1) * 0.71 + 0.19
        heads = []
        for sign in (1, -1):
            near, far = y + sign * body, y + sign * (body + self.HEAD)
            for k in range(slots):
                sx = x - span / 2 + k * 0.71
                c.box("licon", sx, near, sx + 0.19, far)
            c.box("li", x - half, near - sign * 0.08, x + half, far + sign * 0.08)
            inner = max(half - 0.06, 0.085)
            c.mcons(x - inner, min(near, far) + 0.07, x + inner, max(near, far) - 0.07)
            metal = max(half - 0.02, 0.125)
            c.box("met1", x - metal, min(near, far) + 0.01, x + metal, max(near, far) - 0.01)
            heads.append(y + sign * (body + self.HEAD / 2))
        return heads


# ---------------------------------------------------------------------------
# MIM arrays
# ---------------------------------------------------------------------------
class Mim:
    """Units of cap_mim_m3_1 on one met3 plate, top plates joined on met4.

    The plate has a ledge along its lower side, outside every capm, where
    via3 join it to a met4 strip for its connection."""

    SPACE = 1.5
    LEDGE = 1.6

    def __init__(self, unit, columns, rows):
        self.unit, self.columns, self.rows = unit, columns, rows
        self.pitch = unit + self.SPACE
        self.width = columns * self.pitch - self.SPACE + 0.6
        self.height = rows * self.pitch - self.SPACE + 0.6 + self.LEDGE

    def plate(self, canvas, x, y):
        """The met3 plate and its ledge contact, lower left at (x, y)."""
        c = canvas
        c.box("met3", x, y, x + self.width, y + self.height)
        c.via3s(x + 0.3, y + 0.3, x + self.width - 0.3, y + self.LEDGE - 0.5)
        c.box("met4", x + 0.2, y + 0.2, x + self.width - 0.2, y + self.LEDGE - 0.4)

    def unit_origin(self, x, y, i, j):
        return x + 0.3 + i * self.pitch, y + self.LEDGE + 0.3 + j * self.pitch

    def draw(self, canvas, x, y):
        c, u = canvas, self.unit
        self.plate(c, x, y)
        for i in range(self.columns):
            for j in range(self.rows):
                cx, cy = self.unit_origin(x, y, i, j)
                c.box("capm", cx, cy, cx + u, cy + u)
                c.box("met4", cx + 0.2, cy + 0.2, cx + u - 0.2, cy + u - 0.2)
                for k in range(int(u / 2.0)):
                    for m in range(int(u / 2.0)):
                        vx, vy = cx + 0.9 + k * 2.0, cy + 0.9 + m * 2.0
                        c.box("via3", vx, vy, vx + 0.2, vy + 0.2)
                if i + 1 < self.columns:
                    c.box("met4", cx + u - 0.2, cy + u / 2 - 1.0, cx + self.pitch + 0.2, cy + u / 2 + 1.0)
                if j + 1 < self.rows:
                    c.box("met4", cx + u / 2 - 1.0, cy + u - 0.2, cx + u / 2 + 1.0, cy + self.pitch + 0.2)


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
class Group:
    """One well's worth of strips, a row of resistors, or Cg, with its verticals."""

    def __init__(self, name, row, body, well, parts):
        self.name, self.row, self.body, self.well, self.parts = name, row, body, well, parts
        self.pins = []      # (net, kind, x0, x1, y0, y1) in core coordinates
        self.slots = {}     # net: [x, ...]
        if well in ("n", "lvt", ""):
            self.strips = []
            for pattern, instances, fingers in parts:
                kinds = {DEVICES[name][0] for name in instances}
                sizes = {DEVICES[name][5:7] for name in instances}
                if len(kinds) > 1 or len(sizes) > 1:
                    raise ValueError(f"{name}: {instances} differ in kind or size")
                (kind,), ((w, l),) = kinds, sizes
                if any(DEVICES[name][4] != body for name in instances):
                    raise ValueError(f"group {self.name} has its well on {body}, unlike {instances}")
                self.strips.append(Strip(kind, w, l, *finger_order(pattern, instances, fingers),
                                         both_ends=self.name in BOTH_ENDS))
            natural = max(strip.width for strip in self.strips) + 1.0
            self.height = sum(strip.height - TAP for strip in self.strips) + TAP
        elif well == "res":
            self.resistors = [Resistor(*self.resistor_size(index)) for index in range(len(parts))]
            natural = sum(r.cell_width for r in self.resistors)
            self.height = max(r.height for r in self.resistors) + 2.6 + TAP
        else:
            (name,) = parts
            top, bottom, unit, columns, rows = CAPACITORS[name]
            self.mim = Mim(unit, columns, rows)
            natural = self.mim.width
            self.height = self.mim.height + 4.0
        nets = self.nets()
        needed = sum(SLOTS.get((self.name, net), 1) for net in nets)
        self.width = snap(max(natural, needed * PITCH + 1.0))

    def resistor_size(self, index):
        name = self.parts[index]
        if name == "dummy":
            neighbour = self.parts[index + 1] if index == 0 else self.parts[index - 1]
            return RESISTORS[neighbour][:2]
        return RESISTORS[name][:2]

    def nets(self):
        if self.well == "res":
            found = [net for name in self.parts if name != "dummy" for net in RESISTORS[name][2]]
            return list(dict.fromkeys(found + ["vss"]))
        if self.well == "mim":
            top, bottom = CAPACITORS[self.parts[0]][:2]
            return [top, bottom]
        found = []
        for strip in self.strips:
            found += strip.nets + [strip.top_bar] + ([strip.bottom_bar] if strip.bottom_bar else [])
        return list(dict.fromkeys(found + [self.body]))

    def draw(self, canvas, x, edge):
        """Place with its left side at x and its channel side at the given y."""
        self.x0, self.x1 = x, x + self.width
        if self.row == "A":
            self.y0, self.y1 = edge, edge + self.height
        else:
            self.y0, self.y1 = edge - self.height, edge
        if self.well == "res":
            self.draw_resistors(canvas)
        elif self.well == "mim":
            self.draw_mim(canvas)
        else:
            self.draw_strips(canvas)

    def draw_strips(self, canvas):
        c = canvas
        order = self.strips if self.row == "A" else list(reversed(self.strips))
        y = self.y0
        for strip in order:
            sx = self.x0 + (self.width - strip.width) / 2
            origin = y - strip.bottom_tap
            strip.draw(c, sx, origin, self.x0, self.x1)
            for net, kind, p0, p1 in strip.pins():
                self.pins.append((net, kind, self.x0, self.x1, origin + p0, origin + p1))
            for tap in (strip.bottom_tap, strip.top_tap):
                tap_strip(c, self.well != "", self.x0, self.x1, origin + tap)
                self.pins.append((self.body, "strap", self.x0, self.x1, origin + tap, origin + tap + TAP))
            y += strip.height - TAP
        if self.well:
            c.box("nwell", self.x0 - HALO, self.y0 - HALO, self.x1 + HALO, self.y1 + HALO)
        if self.well == "lvt":
            c.box("lvtn", self.x0 - 0.1, self.y0 + TAP + 0.3, self.x1 + 0.1, self.y1 - TAP - 0.3)

    def draw_resistors(self, canvas):
        c = canvas
        tap_y = self.y1 - TAP if self.row == "B" else self.y0
        tap_strip(c, False, self.x0, self.x1, tap_y)
        self.pins.append(("vss", "strap", self.x0, self.x1, tap_y, tap_y + TAP))
        x = self.x0 + (self.width - sum(r.cell_width for r in self.resistors)) / 2
        for name, resistor in zip(self.parts, self.resistors):
            cx = x + resistor.cell_width / 2
            if self.row == "B":
                cy = tap_y - 1.3 - resistor.height / 2
            else:
                cy = tap_y + TAP + 1.3 + resistor.height / 2
            heads = resistor.draw(c, cx, cy)
            ends = ("vss", "vss") if name == "dummy" else RESISTORS[name][2]
            for net, head in zip(ends, heads):
                self.pins.append((net, "head", cx - resistor.cell_width / 2 + 0.2,
                                  cx + resistor.cell_width / 2 - 0.2, head, head, cx))
            x += resistor.cell_width

    def draw_mim(self, canvas):
        """Cg: the plate away from the channel, a met4 tab from the top plates towards it."""
        c, mim = canvas, self.mim
        top, bottom = CAPACITORS[self.parts[0]][:2]
        px = self.x0 + (self.width - mim.width) / 2
        py = self.y0 if self.row == "B" else self.y1 - mim.height
        mim.draw(c, px, py)
        self.pins.append((bottom, "plate", px, px + mim.width, py, py + mim.height))
        ux, uy = mim.unit_origin(px, py, 0, mim.rows - 1)
        tab = py + mim.height + 2.0
        c.box("met4", ux + 0.2, uy + mim.unit - 1.0, ux + 2.2, tab + 1.0)
        self.pins.append((top, "tab", ux + 0.2, px + mim.width, tab, tab + 1.0))

    def claims(self):
        """(net, x0, x1): one slot each, in order from the left."""
        if self.well == "res":
            found, x = [], self.x0 + (self.width - sum(r.cell_width for r in self.resistors)) / 2
            for name, resistor in zip(self.parts, self.resistors):
                ends = ("vss",) if name == "dummy" else RESISTORS[name][2]
                found += [(net, x, x + resistor.cell_width) for net in dict.fromkeys(ends)]
                x += resistor.cell_width
            return found
        return [(net, self.x0, self.x1) for net in self.nets()
                for _ in range(SLOTS.get((self.name, net), 1))]

    def verticals(self, canvas, first_slot, tracks):
        """Claim slots and run met3 from every pin of a net in reach to its track."""
        c, slot = canvas, first_slot
        for net, low, high in self.claims():
            while slot < low + 0.4:
                slot += PITCH
            if slot + WIRE / 2 > high - 0.2:
                raise ValueError(f"group {self.name} has no slot left for {net}")
            self.slots.setdefault(net, []).append(snap(slot))
            slot += PITCH
        for net, xs in self.slots.items():
            track = tracks[net]
            for sx in xs:
                mine = [pin for pin in self.pins if pin[0] == net and pin[2] <= sx <= pin[3]]
                ends = [pin[4] for pin in mine] + [pin[5] for pin in mine]
                if self.row == "A":
                    y0, y1 = track[0], max(ends) + 0.3
                else:
                    y0, y1 = min(ends) - 0.3, track[1]
                plates = [pin for pin in mine if pin[1] == "plate"]
                if plates:
                    y0 = plates[0][5] - 1.0
                c.box("met3", sx - WIRE / 2, y0, sx + WIRE / 2, y1)
                c.via3s(sx - 0.15, track[0] + 0.1, sx + 0.15, track[1] - 0.1)
                for pin in mine:
                    self.connect(c, pin, sx)

    def connect(self, canvas, pin, sx):
        c = canvas
        net, kind, x0, x1, y0, y1 = pin[:6]
        if kind == "band":
            c.band_to_met3(sx, y0, y1)
        elif kind == "strap":
            c.strap_to_met3(sx, (y0 + y1) / 2)
        elif kind == "head":
            hx = pin[6]
            c.via1s(hx - 0.075, y0 - 0.4, hx + 0.075, y0 + 0.4)
            c.box("met2", min(hx, sx) - 0.2, y0 - 0.45, max(hx, sx) + 0.2, y0 + 0.45)
            c.box("via2", sx - 0.1, y0 - 0.1, sx + 0.1, y0 + 0.1)
        elif kind == "tab":
            c.box("met4", x0, y0, sx + 0.4, y1)
            c.via3s(sx - 0.15, y0 + 0.2, sx + 0.15, y1 - 0.2)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("kasgyr", unit=1e-6, precision=1e-9)
    cell = library.new_cell("kasgyr_core")
    c = Canvas(cell)
    groups = [Group(*entry) for entry in GROUPS]

    # Every finger of the device table is placed once
    placed = dict.fromkeys(DEVICES, 0)
    for entry in GROUPS:
        for part in entry[4]:
            if isinstance(part, tuple):
                pattern, instances, fingers = part
                for name in instances:
                    placed[name] += fingers // len(instances)
    wrong = [f"{name} ({count} of {DEVICES[name][7]})" for name, count in placed.items()
             if count != DEVICES[name][7]]
    if wrong:
        raise ValueError(f"fingers placed differ from the device table: {', '.join(wrong)}")

    # Channel tracks
    tracks, y = {}, 0.0
    for net, width in TRACKS:
        tracks[net] = (snap(y - width), snap(y))
        y -= width + 0.4
    channel_top, channel_bottom = 1.0, y + 0.4 - 1.0

    # Rows
    x = {"A": 4.0, "B": 4.0}
    for group in groups:
        edge = channel_top + 2.0 if group.row == "A" else channel_bottom - 2.0
        group.draw(c, x[group.row], edge)
        x[group.row] += group.width + SPACE
        group.verticals(c, 0.0 if group.row == "A" else PITCH / 2, tracks)
    right = max(x.values())

    # Coupling capacitor at the left, its dummy plate on hn at the right
    top, bottom, unit, columns, rows = CAPACITORS["XCC"]
    cc = Mim(unit, columns, rows)
    row_top = max(group.y1 for group in groups if group.row == "A")
    cy = snap(row_top + 4.0)
    cc.draw(c, 4.0, cy)
    dummy_x = snap(right - 4.0 - cc.width)
    cc.plate(c, dummy_x, cy)
    c.text("met4", bottom, 4.0 + cc.width / 2, cy + cc.LEDGE / 2 - 0.1)

    # Drops to the channel outside the rows: the top plates down the left
    # edge to x, the dummy plate's ledge down the right edge to hn
    ux, uy = cc.unit_origin(4.0, cy, 0, 0)
    c.box("met4", 0.0, uy + unit / 2 - 1.0, ux + 1.0, uy + unit / 2 + 1.0)
    c.box("met4", 0.0, tracks["x"][0], 2.0, uy + unit / 2 + 1.0)
    c.box("met4", dummy_x + cc.width - 2.0, cy + 0.2, right + 2.0, cy + cc.LEDGE - 0.4)
    c.box("met4", right, tracks["hn"][0], right + 2.0, cy + cc.LEDGE - 0.4)

    # Tracks from their leftmost to their rightmost vertical
    spans = {}
    for group in groups:
        for net, xs in group.slots.items():
            low, high = spans.get(net, (min(xs), max(xs)))
            spans[net] = (min(low, min(xs)), max(high, max(xs)))
    spans["x"] = (0.0, spans["x"][1])
    spans["hn"] = (spans["hn"][0], right + 2.0)
    for net, (t0, t1) in tracks.items():
        if net not in spans:
            raise ValueError(f"track {net} has no vertical")
        low, high = spans[net]
        c.box("met4", low - 0.5, t0, high + 0.5, t1)
        if net in PORTS:
            c.text("met4", net, (low + high) / 2, (t0 + t1) / 2)
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/kasgyr_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))


if __name__ == "__main__":
    main()
