"""Draws the mekloop quantizer core: python3 layout/mekloop_quantizer.py OUT.gds"""
import os
import sys

import klayout.db as db

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "m1pin": (68, 16), "m1label": (68, 5), "m2pin": (69, 16), "m2label": (69, 5),
    "m3pin": (70, 16), "m3label": (70, 5),
}

PITCH = 0.52          # strap columns
TRACK = 0.46          # channel tracks
LICON = 0.17

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mekloop_quantizer")
lay = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(lay[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2))))


def rect(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# via stacks, each centred on (x, y)

def mcon(x, y):
    rect("mcon", x, y, 0.17, 0.17)
    rect("li", x, y, 0.33, 0.33)
    rect("m1", x, y, 0.23, 0.29)


def via1(x, y, m2_along="x"):
    rect("via1", x, y, 0.15, 0.15)
    rect("m1", x, y, 0.26, 0.32)
    rect("m2", x, y, 0.32, 0.26) if m2_along == "x" else rect("m2", x, y, 0.26, 0.32)


def via2(x, y):
    rect("via2", x, y, 0.2, 0.2)
    rect("m2", x, y, 0.37, 0.28)
    rect("m3", x, y, 0.33, 0.33)


def via3(x, y):
    rect("via3", x, y, 0.2, 0.2)
    rect("m3", x, y, 0.5, 0.5)
    rect("m4", x, y, 0.33, 0.33)


def licon_column(x, y1, y2):
    """Contacts along a diffusion column from y1 to y2, under a li strip."""
    count = max(1, int((y2 - y1 - 0.12 - LICON) / 0.34 + 1e-6) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.34 / 2
    for i in range(count):
        rect("licon", x, first + i * 0.34, LICON, LICON)
    return first - 0.085, first + (count - 1) * 0.34 + 0.085


# devices
# A device is one finger with its gate vertical. Its source, drain and gate
# each get a pin: a point on met1 from which a strap runs to the channel,
# on the side given by 'toward' (+1 up, -1 down). Short devices move their
# source and drain pins one column out on li, so the three straps clear one
# another. Terminals named in 'rail' join the row's rail on li instead.

class Row:
    def __init__(self, kind, diff_edge, toward, rail_li, kit_y=None):
        self.kind = kind              # "n" or "p"
        self.diff_edge = diff_edge    # diffusion edge nearest the rail
        self.toward = toward          # +1: channel above, -1: channel below
        self.rail_li = rail_li        # y of the rail's li strip edge
        self.kit_y = kit_y            # ground rail of the kit cells in this row
        self.pins = []                # (x, y, net)
        self.shields = []             # (x, net whose strap it guards)

    def device(self, x, w, l, nets, rail=(), shield=False):
        """nets: [source, gate, drain]; returns the x after the device.

        With shield, the source pin moves one more column out and a grounded
        line runs between it and the gate's strap."""
        toward = self.toward
        length = 0.58 + l
        y1, y2 = (self.diff_edge, self.diff_edge + w) if toward > 0 else (self.diff_edge - w, self.diff_edge)
        near, far = (y2, y1) if toward > 0 else (y1, y2)
        box("diff", x, y1, x + length, y2)
        gx = x + 0.29 + l / 2
        jog = near + toward * 0.3
        pad = near + toward * 0.85

        # source and drain, with li reaching 0.08 past the contacts except
        # toward a short gate, where the two strips would come too close
        outward = 0.08 if l > 0.2 else 0
        columns = ((nets[0], x + 0.15, 0.08, outward, gx - PITCH * (2 if shield else 1)),
                   (nets[2], x + length - 0.15, outward, 0.08, gx + PITCH))
        for side, (net, cx, left, right, target) in enumerate(columns):
            lo, hi = licon_column(cx, y1, y2)
            if net in rail:
                box("li", cx - 0.085 - left, min(lo - 0.08, self.rail_li), cx + 0.085 + right,
                    max(hi + 0.08, self.rail_li))
                continue
            px = min(cx, target) if side == 0 else max(cx, target)
            if shield and side == 0:
                self.shields.append((gx - PITCH, net))
            if toward > 0:
                box("li", cx - 0.085 - left, lo - 0.08, cx + 0.085 + right, jog + 0.165)
            else:
                box("li", cx - 0.085 - left, jog - 0.165, cx + 0.085 + right, hi + 0.08)
            box("li", min(px, cx - 0.085 - left), jog - 0.165, max(px, cx + 0.085 + right), jog + 0.165)
            mcon(px, jog)
            self.pins.append((px, jog, net))

        # gate, widened to a contacted pad beyond a neck
        neck = near + toward * 0.3
        box("poly", gx - l / 2, far - toward * 0.13, gx + l / 2, neck)
        pad_w = max(l, 0.27)
        box("poly", gx - pad_w / 2, neck, gx + pad_w / 2, pad + toward * 0.165)
        rect("licon", gx, pad, LICON, LICON)
        rect("npc", gx, pad, 0.37, 0.37)
        if nets[1] in rail:
            # dummies: gate to the source column on li
            rect("li", gx, pad, 0.33, 0.33)
            sx = x + 0.15
            box("li", sx - 0.085, pad - 0.085, gx, pad + 0.085)
            box("li", sx - 0.085, near - toward * 0.3, sx + 0.085, pad)
        else:
            mcon(gx, pad)
            self.pins.append((gx, pad, nets[1]))
        return x + length

    def implant(self, layer, x1, x2):
        """An implant or threshold layer over the devices from x1 to x2."""
        grow = 0.18 if layer == "lvtn" else 0.125
        y1, y2 = (self.diff_edge, self.diff_edge + 2) if self.toward > 0 else (self.diff_edge - 2, self.diff_edge)
        box(layer, x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def tap_strip(kind, x1, x2, y):
    """A substrate (kind "p") or well (kind "n") tap under a met1 rail, centred on y."""
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    box("li", x1, y - 0.165, x2, y + 0.165)
    count = int((x2 - x1 - 0.41) / 0.34) + 1
    for i in range(count):
        cx = x1 + 0.205 + i * 0.34
        rect("licon", cx, y, LICON, LICON)
        if i % 2 == 0:
            rect("mcon", cx, y, LICON, LICON)
    box("m1", x1, y - 0.24, x2, y + 0.24)


# kit cells
# Each pin is reached by a contact at a point inside its li shape, and a
# strap column x, both relative to the cell's origin.
KIT = {
    "inv_1": (1.38, {"A": (0.47, 1.195, 0.47), "Y": (0.885, 1.7, 0.885)}),
    "clkinv_1": (1.38, {"A": (0.205, 1.0, 0.205), "Y": (0.68, 1.8, 0.68)}),
    "clkinv_2": (1.84, {"A": (0.7, 1.18, 0.7), "Y": (1.14, 2.0, 1.14)}),
    "nand2_1": (1.38, {"B": (0.26, 1.19, 0.26), "Y": (0.7, 1.8, 0.7), "A": (1.11, 1.2, 1.11)}),
    "nor2_1": (1.38, {"B": (0.26, 1.2, 0.26), "Y": (0.69, 1.2, 0.69), "A": (1.12, 1.2, 1.12)}),
    "nor3_1": (1.84, {"C": (0.255, 1.16, 0.255), "B": (0.71, 1.7, 0.71), "Y": (1.23, 1.0, 1.23),
                      "A": (1.64, 1.5, 1.64)}),
    "nand2b_1": (2.3, {"A_N": (0.265, 1.195, 0.265), "B": (0.85, 1.195, 0.85), "Y": (1.985, 1.2, 1.985)}),
    "tapvpwrvgnd_1": (0.46, {}),
}

kit_library = db.Layout()
kit_library.read(KIT_GDS)
kit_cells = {}


def kit(row, name, x, nets):
    """Places a kit cell with its ground rail on row.kit_y; returns the x after it."""
    full = "sky130_fd_sc_hd__" + name
    if full not in kit_cells:
        kit_cells[full] = layout.create_cell(full)
        kit_cells[full].copy_tree(kit_library.cell(full))
    y0 = row.kit_y
    top.insert(db.DCellInstArray(kit_cells[full].cell_index(), db.DTrans(snap(x), snap(y0))))
    width, pins = KIT[name]
    bridge = y0 - 0.24 - 0.14 - 0.17
    for pin, net in nets.items():
        px, py, sx = pins[pin]
        rect("mcon", x + px, y0 + py, 0.17, 0.17)
        rect("m1", x + px, y0 + py, 0.23, 0.29)
        if abs(sx - px) > 0.01:
            box("m1", x + min(px, sx) - 0.115, y0 + py - 0.145, x + max(px, sx) + 0.115, y0 + py + 0.145)
        via1(x + sx, y0 + py, "y")
        box("m2", x + sx - 0.07, bridge, x + sx + 0.07, y0 + py)
        via1(x + sx, bridge, "y")
        row.pins.append((x + sx, bridge, net))
    return x + width


# channel
# Pins of the row below run up and pins of the row above run down on met1 to
# their net's met2 track. Drops arrive from above on met3 (or met4) and land
# on the track through via2 (and via3). The nets of each balanced group get
# tracks of one length, reach extends a track (the shields) beyond its pins.

def channel(y0, pins, tracks, drops=(), reach=None, balance=()):
    spans = {net: list(xs) for net, xs in (reach or {}).items()}
    straps = []
    for x, py, net in pins:
        ty = y0 + tracks[net] * TRACK
        box("m1", x - 0.085, min(py, ty), x + 0.085, max(py, ty))
        via1(x, ty)
        spans.setdefault(net, []).append(x)
        straps.append((x, min(py, ty), max(py, ty), net))
    for x, net, metal in drops:
        ty = y0 + tracks[net] * TRACK
        via2(x, ty)
        if metal == "m4":
            via3(x, ty)
        spans.setdefault(net, []).append(x)
    for group in balance:
        ends = [min(spans[net]) for net in group] + [max(spans[net]) for net in group]
        for net in group:
            spans[net] += [min(ends), max(ends)]
    for net, xs in spans.items():
        ty = y0 + tracks[net] * TRACK
        box("m2", min(xs) - 0.2, ty - 0.13, max(xs) + 0.2, ty + 0.13)

    # the track and column plan must not short two nets
    for a in range(len(straps)):
        for b in range(a + 1, len(straps)):
            xa, lo_a, hi_a, net_a = straps[a]
            xb, lo_b, hi_b, net_b = straps[b]
            if net_a != net_b and abs(xa - xb) < 0.399 and lo_a < hi_b + 0.2 and lo_b < hi_a + 0.2:
                raise ValueError(f"straps of {net_a} and {net_b} meet near x = {xa:.2f}")
    used = {}
    for net, xs in spans.items():
        used.setdefault(tracks[net], []).append((min(xs) - 0.2, max(xs) + 0.2, net))
    for index, segments in used.items():
        segments.sort()
        for (a1, a2, na), (b1, b2, nb) in zip(segments, segments[1:]):
            if b1 < a2 + 0.3:
                raise ValueError(f"tracks of {na} and {nb} overlap on track {index}")
    return {net: min(xs) for net, xs in spans.items()}


# comparator
# NMOS on the left of its section, PMOS, latch cells and hold capacitors on
# the right. Each input pair is ABBA, two fingers of 2 um a device on their
# own diffusions, mirrored about the centre, with a dummy at each end. Shared
# drains would give the outer device twice the drain area of the inner one,
# which unbalanced the integrating nodes by about 3 fF. Every pair of
# devices that serves the two sides (latch, precharge) is mirrored, so each
# side's straps have the same neighbours, and the two sides' tracks are
# drawn to equal length. One femtofarad of difference between pa and pb
# moves the threshold by about 5 mV.

def comparator(x0, name, n_row, p_row, refp, refn, q, reach, balance):
    net = {k: f"{name}.{k}" for k in ("gip", "gin", "grp", "grn", "sa", "sb", "ta", "tb",
                                      "pa", "pb", "xa", "xb", "xab", "xbb", "sn", "rn", "qn")}
    net.update(inp="vinp", inn="vinn", refp=refp, refn=refn, q=q, clk="clkc",
               clkn="clkn", clkp="clkp", vdd="vdd", vss="vss")
    n = lambda *keys: [net[k] for k in keys]

    # shield tracks, tied to the substrate rail
    for i in range(8):
        n_row.pins.append((x0 + i * PITCH, 0.24, f"{name}.sh{i}"))
    x = x0 + 8 * PITCH + 1.0
    for source, held in (("inp", "gip"), ("inn", "gin"), ("refp", "grp"), ("refn", "grn")):
        x = n_row.device(x, 1, 0.15, n(source, "clkn", held), shield=True) + 2.0
    for a, b, tail in (("gip", "grp", "sa"), ("grn", "gin", "sb")):
        x = n_row.device(x, 2, 2, ["vss"] * 3, rail=("vss",)) + 0.4
        for gate, drain, mirrored in ((a, "pa", False), (b, "pb", True), (b, "pb", False), (a, "pa", True)):
            nets = n(drain, gate, tail) if mirrored else n(tail, gate, drain)
            x = n_row.device(x, 2, 2, nets) + 0.4
        x = n_row.device(x, 2, 2, ["vss"] * 3, rail=("vss",)) + 0.4
    n_row.implant("lvtn", x0, x - 0.4)
    x += 0.6
    for tail, node in (("sa", "ta"), ("sb", "tb")):
        x = n_row.device(x, 0.42, 4, n(tail, "vdd", node)) + 0.6
        x = n_row.device(x, 0.42, 0.15, n(node, "clk", "vss"), rail=("vss",)) + 0.9
    x += 1.4
    x = n_row.device(x, 2, 0.5, n("pa", "xb", "xa")) + 0.6
    x = n_row.device(x, 2, 0.5, n("xb", "xa", "pb")) + 2.0
    n_row.implant("nsdm", x0, x - 0.6)
    n_row.pins.append((x, 0.24, "vss"))

    x += 1.2
    p_start = x
    for source, held in (("inp", "gip"), ("inn", "gin"), ("refp", "grp"), ("refn", "grn")):
        x = p_row.device(x, 1, 0.35, n(source, "clkp", held), shield=True) + 2.0
    p_row.implant("lvtn", p_start, x - 2.0)
    x = p_row.device(x, 2, 0.5, n("vdd", "xb", "xa"), rail=("vdd",)) + 0.6
    x = p_row.device(x, 2, 0.5, n("xb", "xa", "vdd"), rail=("vdd",)) + 0.6
    for left, right in (("xa", "xb"), ("pa", "pb")):
        x = p_row.device(x, 0.42, 0.15, n("vdd", "clk", left), rail=("vdd",)) + 0.9
        x = p_row.device(x, 0.42, 0.15, n(right, "clk", "vdd"), rail=("vdd",)) + 0.9
    p_row.implant("psdm", p_start, x - 0.6)
    p_row.pins.append((x, p_row.kit_y + 4.0, "vdd"))
    x += 1.0

    # latch cells, from a well and substrate tap
    kit_start = x
    x = kit(p_row, "tapvpwrvgnd_1", x, {})
    x = kit(p_row, "inv_1", x, {"A": net["xa"], "Y": net["xab"]})
    x = kit(p_row, "inv_1", x, {"A": net["xab"], "Y": net["sn"]})
    x = kit(p_row, "nand2_1", x, {"A": net["sn"], "B": net["qn"], "Y": net["q"]})
    x = kit(p_row, "nand2_1", x, {"A": net["rn"], "B": net["q"], "Y": net["qn"]})
    x = kit(p_row, "inv_1", x, {"A": net["xbb"], "Y": net["rn"]})
    x = kit(p_row, "inv_1", x, {"A": net["xb"], "Y": net["xbb"]})
    kit_rails(p_row, kit_start, x)
    for i in range(8):
        reach[f"{name}.sh{i}"] = [x0, x]
    for group in (("gip", "grp", "grn", "gin"), ("sa", "sb"), ("pa", "pb"), ("xa", "xb"), ("xab", "xbb"),
                  ("sn", "rn")):
        balance.append([net[k] for k in group])
    return x + 1.0


def kit_rails(row, x1, x2):
    """Ground and supply of a run of kit cells, to the vss track and the supply rail."""
    y0 = row.kit_y
    row.pins.append((x1 + 0.23, y0, "vss"))
    box("m1", x1, y0 + 2.72, x1 + 0.46, y0 + 4.0)
    box("m1", x2 - 0.46, y0 + 2.72, x2, y0 + 4.0)


# hold capacitors
# Four cap_mim_m3_1 of 5 x 5 um on one bottom plate (vss). Each top plate
# drops on met4 to its net's track, and the bottom plate does the same from
# a column of via3 beside the last capacitor.

def hold_caps(x0, y0, nets, track_y, drops):
    right = x0 + 3 * 7.2 + 5
    box("m3", x0 - 0.2, y0 - 0.2, right + 1.9, y0 + 5.2)
    for i, net in enumerate(nets):
        x = x0 + i * 7.2
        box("capm", x, y0, x + 5, y0 + 5)
        box("m4", x + 0.195, y0 + 0.195, x + 4.805, y0 + 4.805)
        for vx in range(11):
            for vy in range(11):
                rect("via3", x + 0.5 + vx * 0.4, y0 + 0.5 + vy * 0.4, 0.2, 0.2)
        box("m4", x + 2.2, track_y[net], x + 2.8, y0 + 0.5)
        drops.append((x + 2.5, net, "m4"))
    bx = right + 1.2
    for vy in range(11):
        rect("via3", bx, y0 + 0.5 + vy * 0.4, 0.2, 0.2)
    box("m4", bx - 0.24, track_y["vss"], bx + 0.24, y0 + 4.7)
    drops.append((bx, "vss", "m4"))


# ladder
# Seven res_high_po units of two 0.69 um segments each, folded so that every
# tap sits at the bottom, with a dummy unit at each end. A unit's segments
# are joined at the top; neighbouring units share the tap between them.

SEGMENT = 25.48   # body length for 25 kohm a unit with four heads
HEAD = 2.08


def resistor_head(x, y, up):
    """The contacted head of a 0.69 um segment whose body ends at y."""
    sign = 1 if up else -1
    span = lambda a, b: (min(y + sign * a, y + sign * b), max(y + sign * a, y + sign * b))
    y1, y2 = span(0, HEAD)
    box("poly", x - 0.345, y1, x + 0.345, y2)
    slot1, slot2 = span(0.08, HEAD - 0.08)
    box("licon", x - 0.095, slot1, x + 0.095, slot2)
    li1, li2 = span(-0.08, HEAD)
    box("li", x - 0.345, li1, x + 0.345, li2)
    for column in (-0.18, 0.18):
        for row in range(5):
            rect("mcon", x + column, (y1 + y2) / 2 + (row - 2) * 0.36, 0.17, 0.17)
    box("m1", x - 0.295, y1 + 0.025, x + 0.295, y2 - 0.025)


def ladder(x0, y0, track_y, drops):
    pitch = 1.2
    segments = 18
    x_end = x0 + (segments - 1) * pitch
    body1, body2 = y0 + HEAD, y0 + HEAD + SEGMENT
    for i in range(segments):
        x = x0 + i * pitch
        box("poly", x - 0.345, body1, x + 0.345, body2)
        box("polyres", x - 0.345, body1, x + 0.345, body2)
        resistor_head(x, body1, up=False)
        resistor_head(x, body2, up=True)
    box("rpm", x0 - 0.635, y0 - 0.2, x_end + 0.635, body2 + HEAD + 0.2)
    box("psdm", x0 - 0.455, y0 - 0.11, x_end + 0.455, body2 + HEAD + 0.11)
    box("npc", x0 - 0.44, y0 - 0.095, x_end + 0.44, body2 + HEAD + 0.095)

    # links: top within a unit, bottom between units
    for unit in range(9):
        left = x0 + 2 * unit * pitch
        box("li", left, body2 + 0.3, left + pitch, body2 + 1.8)
    taps = (("vss", 0, 1), ("vqn", 2, 2), ("t1", 3, 4), ("t2", 5, 6), ("t3", 7, 8), ("t4", 9, 10),
            ("t5", 11, 12), ("t6", 13, 14), ("vqp", 15, 15), ("vss", 16, 17))
    for net, first, last in taps:
        x1, x2 = x0 + first * pitch, x0 + last * pitch
        if last > first:
            box("li", x1, body1 - 1.8, x2, body1 - 0.3)
        xd = (x1 + x2) / 2
        yd = body1 - 1.05
        box("m1", x1 - 0.295, yd - 0.4, x2 + 0.295, yd + 0.4)
        via1(xd, yd)
        via2(xd, yd)
        box("m3", xd - 0.165, track_y[net], xd + 0.165, yd)
        drops.append((xd, net, "m3"))
        if net in ("vqn", "vqp"):
            label(net, "m3", xd, yd - 1.0)
    return x_end


# matrix
# Each transmission gate has its NMOS and PMOS gates on one column, so their
# source and drain straps meet on the same tracks. The o lines' tracks lie
# below those of the complementary lines, so the two gate straps of a column
# never meet.

TAPS = ["vqn", "t1", "t2", "t3", "t4", "t5", "t6", "vqp"]
MATRIX = (("rpl", lambda k: k), ("rnl", lambda k: 7 - k), ("rpm", lambda k: k + 2),
          ("rnm", lambda k: 5 - k), ("rph", lambda k: k + 4), ("rnh", lambda k: 3 - k))


def matrix(x0, n_row, p_row):
    x = x0
    for ref, tap in MATRIX:
        for k in range(4):
            n_end = n_row.device(x, 2, 0.15, [TAPS[tap(k)], f"o{k}", ref])
            p_end = p_row.device(x - 0.1, 2, 0.35, [TAPS[tap(k)], f"o{k}n", ref])
            x += 1.7
    # each row's implants run to its own last diffusion edge: a PMOS of
    # 0.35 um gate has 0.93 um of diffusion and starts 0.1 um left of its
    # NMOS of 0.15 um gate, which has 0.73 um
    for row, layer, end in ((n_row, "nsdm", n_end), (p_row, "psdm", p_end)):
        row.implant(layer, x0 - 0.1, end)
        row.implant("lvtn", x0 - 0.1, end)
    return x


# retiming flip-flops
# Each flip-flop is drawn from single devices like the matrix, NMOS in the
# bottom row and PMOS above, joined through the channel. A transmission
# gate's two devices share a column where its NMOS gate (cb) has the lower
# track; the two gates switched the other way round get a column each, so
# no two gate straps meet.

RETIME = (
    ((("vss", "clk", "cb"), 0.65), (("vdd", "clk", "cb"), 1.0)),
    ((("vss", "cb", "c"), 0.65), (("vdd", "cb", "c"), 1.0)),
    ((("d", "cb", "m"), 0.42), (("d", "c", "m"), 0.42)),
    ((("vss", "m", "mb"), 0.42), (("vdd", "m", "mb"), 0.42)),
    ((("vss", "mb", "mf"), 0.42), (("vdd", "mb", "mf"), 0.42)),
    ((("mf", "c", "m"), 0.42), None),
    (None, (("mf", "cb", "m"), 0.42)),
    ((("mb", "c", "s"), 0.65), None),
    (None, (("mb", "cb", "s"), 0.65)),
    ((("vss", "s", "q"), 0.65), (("vdd", "s", "q"), 1.0)),
    ((("vss", "q", "sf"), 0.42), (("vdd", "q", "sf"), 0.42)),
    ((("sf", "cb", "s"), 0.42), (("sf", "c", "s"), 0.42)),
)
RETIME_LOCAL = ["cb", "c", "m", "mb", "mf", "s", "sf"]


def retime(x0, n_row, p_row):
    x = x0
    end = {}
    for name, d, q in (("f0", "ql", "d0"), ("f1", "qm", "d1"), ("f2", "qh", "d2")):
        net = {k: f"{name}.{k}" for k in RETIME_LOCAL}
        net.update(d=d, q=q, clk="clkn", vss="vss", vdd="vdd")
        for n_device, p_device in RETIME:
            for row, device, rail in ((n_row, n_device, "vss"), (p_row, p_device, "vdd")):
                if device:
                    nets, w = device
                    end[row.kind] = row.device(x, w, 0.15, [net[k] for k in nets], rail=(rail,))
            x += 1.7
    # as in the matrix, each row's implant runs to its own last diffusion edge
    n_row.implant("nsdm", x0, end["n"])
    p_row.implant("psdm", x0, end["p"])
    return x


def logic(x0, p_row):
    """Clock buffers and the one-hot decoder."""
    cells = (("tapvpwrvgnd_1", {}),
             ("clkinv_1", {"A": "clk", "Y": "clkn"}), ("clkinv_1", {"A": "clkn", "Y": "clkp"}),
             ("clkinv_1", {"A": "clkp", "Y": "clkd"}), ("clkinv_2", {"A": "clkd", "Y": "clkc"}),
             ("tapvpwrvgnd_1", {}),
             ("nor3_1", {"A": "d0", "B": "d1", "C": "d2", "Y": "o0"}), ("inv_1", {"A": "o0", "Y": "o0n"}),
             ("nor2_1", {"A": "d1", "B": "d2", "Y": "n12"}), ("nand2_1", {"A": "d0", "B": "n12", "Y": "o1n"}),
             ("inv_1", {"A": "o1n", "Y": "o1"}), ("nand2b_1", {"A_N": "d2", "B": "d1", "Y": "o2n"}),
             ("inv_1", {"A": "o2n", "Y": "o2"}), ("inv_1", {"A": "d2", "Y": "o3n"}),
             ("inv_1", {"A": "o3n", "Y": "o3"}), ("tapvpwrvgnd_1", {}))
    x = x0
    for name, nets in cells:
        x = kit(p_row, name, x, nets)
    kit_rails(p_row, x0, x)
    return x


# channel tracks, from the N row's rail upwards
# Each comparator's held gates lie between shield tracks, so they see equal
# and quiet neighbours, and its two integrating nodes and latch nodes are
# ordered symmetrically. Shields (g0 to g2) also keep the clocks and latch
# outputs off the inputs and references, whose glitch at the sampling
# instant becomes a threshold error. The same indices carry the taps, o
# lines and logic nets beside the matrix.
LOCAL = ["sh0", "gip", "sh1", "grp", "sh2", "grn", "sh3", "gin", "sh4", "sa", "ta", "tb", "sb", "sh5",
         "pa", "pb", "sh6", "xa", "xb", "sh7", "xab", "sn", "rn", "xbb", "qn"]
GLOBAL = {"vss": 0, "clkn": 1, "g0": 2, "vinp": 3, "vinn": 4, "g1": 30, "rpl": 31, "rnl": 32, "rpm": 33,
          "rnm": 34, "rph": 35, "rnh": 36, "g2": 37, "ql": 38, "qm": 39, "qh": 40, "clkc": 41, "d0": 42,
          "d1": 43, "d2": 44, "clkp": 45, "vdd": 46}
RIGHT = {net: 3 + i for i, net in enumerate(TAPS)}
RIGHT.update({f"o{k}": 11 + k for k in range(4)})
RIGHT.update({f"o{k}n": 15 + k for k in range(4)})
RIGHT.update({"clk": 19, "clkd": 20, "n12": 21})
for name in ("f0", "f1", "f2"):
    RIGHT.update({f"{name}.{net}": 22 + i for i, net in enumerate(RETIME_LOCAL)})


def main(path):
    tracks = dict(GLOBAL)
    for name in "lmh":
        tracks.update({f"{name}.{net}": 5 + i for i, net in enumerate(LOCAL)})
    tracks.update(RIGHT)
    channel_y = 4.6
    top_track = channel_y + max(GLOBAL.values()) * TRACK
    kit_y = top_track + 1.1
    track_y = {net: channel_y + i * TRACK for net, i in tracks.items()}
    n_row = Row("n", 1.0, +1, 0.24)
    p_row = Row("p", kit_y + 3.5, -1, kit_y + 4.0, kit_y)
    drops = []
    reach = {}
    balance = []

    # comparators, with their hold capacitors above the supply rail
    x = 0
    for name, refp, refn, q in (("l", "rpl", "rnl", "ql"), ("m", "rpm", "rnm", "qm"), ("h", "rph", "rnh", "qh")):
        start = x
        x = comparator(x, name, n_row, p_row, refp, refn, q, reach, balance)
        hold_caps(start + 33, kit_y + 5.0, [f"{name}.{k}" for k in ("gip", "gin", "grp", "grn")],
                  track_y, drops)

    # matrix, ladder above it, then the logic
    comparators_end = x
    x += 0.6
    matrix_start = x
    x = matrix(x, n_row, p_row)
    matrix_end = x
    ladder(matrix_start + 8, kit_y + 5.2, track_y, drops)
    x = retime(x + 1.2, n_row, p_row)
    x = logic(x + 1.2, p_row) + 0.6

    # rails, wells and the channel
    tap_strip("p", -3.0, x, 0.24)
    tap_strip("n", -3.0, x, kit_y + 4.0)
    box("nwell", -3.2, kit_y + 1.305, x + 0.2, kit_y + 4.4)
    n_row.pins.append((-0.6, 0.24, "vss"))
    for i, shield in enumerate(("g0", "g1", "g2")):
        n_row.pins.append((-1.12 - i * PITCH, 0.24, shield))
    reach.update(g0=[comparators_end], g1=[matrix_end], g2=[matrix_end])

    # grounded lines between each sampling switch's clock strap and its source strap
    for px, guarded in n_row.shields:
        box("m1", px - 0.085, 0.48, px + 0.085, track_y[guarded] + 0.4)
    for px, guarded in p_row.shields:
        box("m1", px - 0.085, track_y[guarded] - 0.4, px + 0.085, kit_y + 3.76)
    starts = channel(channel_y, n_row.pins + p_row.pins, tracks, drops, reach, balance)

    # ports
    for net in ("vinp", "vinn", "clk", "d0", "d1", "d2"):
        label(net, "m2", starts[net], track_y[net])
    label("vss", "m1", -2.5, 0.24)
    label("vdd", "m1", -2.5, kit_y + 4.0)
    layout.write(path)


def label(net, layer, x, y):
    rect(layer + "pin", x, y, 0.14, 0.14)
    top.shapes(lay[layer + "label"]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


if __name__ == "__main__":
    main(sys.argv[1])
