# ------------------------------------------------------------------------------
# core.py    Comparator and driver3 layouts from kit PCells
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# The kit's PCell library and the cni layer under it
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]
CUT    = 0.19   # Via1 to Via4


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high, pad=0.0):
    """Cuts from metal index low to high (0 is Metal1); with pad, square pads
    on every metal, 0.29 um on Metal1."""
    if pad:
        for level in range(low, high + 1):
            square(cell, METALS[level], x, y, 0.29 if level == 0 else pad)
    for level in range(low, high):
        square(cell, VIAS[level], x, y, CUT)


def label(cell, layer, text, x, y, port=True):
    """Magic reads text on the pin purpose as a port and on the text purpose
    as a plain net name, so a port also gets a pin shape."""
    number = LAYERS[layer][0]
    index = cell.layout().layer(number, PIN_PURPOSE if port else TEXT_PURPOSE)
    if port:
        cell.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} {params}")
    return cell


def mosfet(layout, kind, w, l, fingers=1):
    cell = pcell(layout, kind, w=f"{w}u", l=f"{l}u", ng=fingers)
    # The kit's PCells can come out without contacts and KLayout carries on,
    # so every device is checked for them here.
    if db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"]))).is_empty():
        raise RuntimeError(f"{kind} w={w} l={l} drawn without contacts")
    return cell


def place(parent, child, x, y, mirror=False):
    """Places child at (x, y), mirrored about the x axis if asked."""
    trans = db.DCplxTrans(1, 0, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


# ------------------------------------------------------------------------------
# Comparator devices
# ------------------------------------------------------------------------------

WIRE  = 0.2     # Metal2 to Metal4 width
END   = 0.145   # wire end beyond a via centre, for the 0.05 um end enclosure
STUB  = 0.72    # shortest wire that meets the 0.144 um2 area rule
PITCH = 0.52    # track pitch, leaves 0.23 um between facing stub ends
GAP   = 0.4     # between devices in a row


def vertical(cell, layer, x, y1, y2):
    """Wire from a pad at y1 to a track at y2; a short one grows past the pad."""
    low, high = min(y1, y2) - END, max(y1, y2) + END
    if high - low < STUB:
        if y1 < y2:
            low = high - STUB
        else:
            high = low + STUB
    box(cell, layer, x - WIRE / 2, low, x + WIRE / 2, high)


def horizontal(cell, layer, x1, x2, y):
    low, high = min(x1, x2) - END, max(x1, x2) + END
    if high - low < STUB:
        middle = round((low + high) / 2, 2)
        low, high = middle - STUB / 2, middle + STUB / 2
    box(cell, layer, low, y - WIRE / 2, high, y + WIRE / 2)


class Device:
    """One single-gate MOSFET from the kit, gate contact on its local bottom side."""

    def __init__(self, parent, kind, w, l, x, y, flip):
        self.parent = parent
        layout = parent.layout()
        cell = mosfet(layout, kind, w, l)
        self.trans = place(parent, cell, x, y, flip)

        # The PCell draws each source and drain strip twice.
        metal1 = cell.shapes(layout.layer(*LAYERS["Metal1"]))
        strips = {tuple(round(value, 3) for value in (box_.left, box_.bottom, box_.right, box_.top))
                  for box_ in (shape.dbox for shape in metal1.each())}
        self.strips = sorted(strips)
        if len(self.strips) != 2:
            raise RuntimeError(f"{kind} w={w} l={l}: expected two strips, got {self.strips}")
        self.gate = cell.dbbox_per_layer(layout.layer(*LAYERS["GatPoly"]))

    def local(self, layer, x1, y1, x2, y2):
        corners = self.trans * db.DBox(x1, y1, x2, y2)
        box(self.parent, layer, corners.left, corners.bottom, corners.right, corners.top)

    def strip_pad(self, side):
        """Via1 pad at the far end of a strip; returns its centre."""
        x1, _, x2, top = self.strips[side]
        centre = (x1 + x2) / 2
        self.local("Metal1", centre - 0.145, top - 0.245, centre + 0.145, top + 0.115)
        self.local("Via1", centre - CUT / 2, top - 0.195, centre + CUT / 2, top - 0.005)
        return self.trans * db.DPoint(centre, top - 0.1)

    def strip_to(self, side, y):
        """Extends a strip to a rail at absolute height y."""
        x1, _, x2, top = self.strips[side]
        end = self.trans * db.DBox(x1, top - 0.01, x2, top)
        box(self.parent, "Metal1", end.left, end.center().y, end.right, y)

    def gate_contact(self):
        """Poly pad and contact below the gate; returns the local centre x."""
        gate = self.gate
        centre = gate.center().x
        self.local("GatPoly", gate.left, -0.3, gate.right, gate.bottom + 0.01)
        self.local("GatPoly", min(gate.left, centre - 0.15), -0.51, max(gate.right, centre + 0.15), -0.21)
        self.local("Cont", centre - 0.08, -0.44, centre + 0.08, -0.28)
        return centre

    def gate_pad(self):
        """Gate contact with a Via1 pad; returns its centre."""
        centre = self.gate_contact()
        self.local("Metal1", centre - 0.155, -0.515, centre + 0.155, -0.205)
        self.local("Via1", centre - CUT / 2, -0.455, centre + CUT / 2, -0.265)
        return self.trans * db.DPoint(centre, -0.36)

    def tie_gate(self):
        """Dummy gate tied to its left strip in Metal1."""
        centre = self.gate_contact()
        x1, bottom, x2, _ = self.strips[0]
        self.local("Metal1", x1, -0.515, centre + 0.155, -0.205)
        self.local("Metal1", x1, -0.515, x2, bottom + 0.01)


# name, w, l, left strip, gate, right strip; "dummy" ties every terminal to the rail
P_ROW = [
    ("XMlimit",       1.0,  5.0,  "vdda",   "vss",   "limit"),
    ("XMtail",        0.5,  0.13, "limit",  "run_b", "tail"),
    ("XMclock_p",     1.0,  0.13, "vdda",   "clk",   "clk_b"),
    ("XMrun_p1",      0.3,  0.13, "vdda",   "clk",   "run_b"),
    ("XMrun_p2",      0.3,  0.13, "run_b",  "ready", "vdda"),
    ("XMready_p1",    0.3,  0.13, "vdda",   "set",   "ready_stack_1"),
    ("XMready_p2",    0.3,  0.13, "ready_stack_1", "clear", "ready"),
    ("XMset_p",       0.6,  0.13, "vdda",   "out_n", "set"),
    ("XMlatch_pp",    0.5,  0.13, "vdda",   "out_n", "out_p"),
    ("XMprecharge_p", 0.15, 0.13, "vdda",   "clk",   "out_p"),
    ("dummy",         4.25, 0.7,  "vdda",   "vdda",  "vdda"),
    ("XMinput_p",     4.25, 0.7,  "tail",   "inp",   "di_p"),
    ("XMinput_n",     4.25, 0.7,  "di_n",   "inn",   "tail"),
    ("XMinput_n",     4.25, 0.7,  "tail",   "inn",   "di_n"),
    ("XMinput_p",     4.25, 0.7,  "di_p",   "inp",   "tail"),
    ("dummy",         4.25, 0.7,  "vdda",   "vdda",  "vdda"),
    ("XMprecharge_n", 0.15, 0.13, "out_n",  "clk",   "vdda"),
    ("XMlatch_pn",    0.5,  0.13, "out_n",  "out_p", "vdda"),
    ("XMclear_p",     0.6,  0.13, "clear",  "out_p", "vdda"),
    ("XMready_p4",    0.3,  0.13, "ready",  "set",   "ready_stack_2"),
    ("XMready_p3",    0.3,  0.13, "ready_stack_2", "clear", "vdda"),
    ("XMkeep_decb_p", 0.3,  0.13, "decb",   "dec",   "vdda"),
    ("XMkeep_dec_p",  0.3,  0.13, "dec",    "decb",  "vdda"),
]

N_ROW = [
    ("XMclock_n",     0.5,  0.13, "vss",    "clk",   "clk_b"),
    ("XMrun_n2",      0.6,  0.13, "vss",    "ready", "run_stack"),
    ("XMrun_n1",      0.6,  0.13, "run_stack", "clk", "run_b"),
    ("XMready_n1",    0.3,  0.13, "vss",    "set",   "ready"),
    ("XMset_pull",    0.6,  0.13, "vss",    "set",   "decb"),
    ("XMkeep_decb_n", 0.3,  0.13, "decb",   "dec",   "vss"),
    ("XMset_n",       0.3,  0.13, "vss",    "out_n", "set"),
    ("XMreset_p",     0.3,  0.13, "vss",    "clk_b", "di_p"),
    ("dummy",         0.5,  1.0,  "vss",    "vss",   "vss"),
    ("XMfoot_p",      0.5,  1.0,  "vss",    "di_p",  "foot_p"),
    ("XMlatch_np",    0.5,  0.13, "foot_p", "out_n", "out_p"),
    ("XMlatch_nn",    0.5,  0.13, "out_n",  "out_p", "foot_n"),
    ("XMfoot_n",      0.5,  1.0,  "foot_n", "di_n",  "vss"),
    ("XMfoot_n",      0.5,  1.0,  "vss",    "di_n",  "foot_n"),
    ("XMlatch_nn",    0.5,  0.13, "foot_n", "out_p", "out_n"),
    ("XMlatch_np",    0.5,  0.13, "out_p",  "out_n", "foot_p"),
    ("XMfoot_p",      0.5,  1.0,  "foot_p", "di_p",  "vss"),
    ("dummy",         0.5,  1.0,  "vss",    "vss",   "vss"),
    ("XMreset_n",     0.3,  0.13, "di_n",   "clk_b", "vss"),
    ("XMclear_n",     0.3,  0.13, "clear",  "out_p", "vss"),
    ("XMkeep_dec_n",  0.3,  0.13, "vss",    "decb",  "dec"),
    ("XMclear_pull",  0.6,  0.13, "dec",    "clear", "vss"),
    ("XMready_n2",    0.3,  0.13, "ready",  "clear", "vss"),
]


def row_positions(layout, kind, row):
    """Left edges, centred on the dummies that frame the matched devices."""
    widths = [mosfet(layout, kind, w, l).dbbox_per_layer(layout.layer(*LAYERS["Activ"])).right
              for _, w, l, *_ in row]
    edges, x = [], 0.0
    for width in widths:
        edges.append(x)
        x += width + GAP
    dummies = [i for i, entry in enumerate(row) if entry[0] == "dummy"]
    centre = (edges[dummies[0]] + edges[dummies[-1]] + widths[dummies[-1]]) / 2
    return [round(edge - centre, 2) for edge in edges]


# ------------------------------------------------------------------------------
# Comparator wiring
# ------------------------------------------------------------------------------

# Track index in each channel, counted away from the row that feeds it. In the
# middle channel a PMOS gate's track must lie above the track of any NMOS gate
# within 0.4 um of it, because their stubs would otherwise overlap.
TOP_TRACKS = {
    "tail": 0, "out_n": 0, "clear": 0, "dec": 0,
    "limit": 1, "clk_b": 1, "set": 1, "out_p": 1, "decb": 1,
    "run_b": 2, "ready_stack_1": 2, "ready_stack_2": 2,
    "di_p": 3,
    "di_n": 4,
    "ready": 6,
}
MIDDLE_TRACKS = {
    "run_b": 0, "inp": 0,
    "inn": 1, "ready": 1,
    "clk": 2,
    "set": 3,
    "dec": 4,
    "decb": 5,
    "clear": 6,
    "out_n": 8,
    "out_p": 9,
    "clk_b": 11,
    "di_p": 13,
    "di_n": 14,
}
BOTTOM_TRACKS = {
    "foot_p": 0, "clk_b": 0, "set": 0, "clear": 0, "dec": 0,
    "out_p": 1, "run_stack": 1,
    "out_n": 2,
    "foot_n": 3, "run_b": 3,
    "ready": 4,
    "decb": 5,
    "di_p": 6, "di_n": 6,
}

# Grounded Metal3 tracks on both sides of di and out. Without them clk_b, which
# falls as the comparator fires, kicked out_p 0.16 V low through 2.4 fF.
SHIELDS = [
    ("top", 2, -2.8, 2.8), ("top", 5, -2.8, 2.8),
    ("middle", 7, -10.7, 10.7), ("middle", 10, -10.7, 10.7),
    ("middle", 12, -5.8, 5.8), ("middle", 15, -5.8, 5.8),
]

# Metal4 links between the channels, at mirrored places for mirrored nets
LINKS = {
    "run_b": -15.3, "clk_b": -13.9, "ready": -11.5, "set": -9.5, "out_p": -6.5, "di_p": -2.6,
    "vss": 0.0, "di_n": 2.6, "out_n": 6.5, "clear": 9.5, "dec": 11.6, "decb": 14.6,
}

MIRRORED = [("di_p", "di_n"), ("out_p", "out_n")]

# Metal3 labels for the ports and for the nets that the noise testbench probes
PORTS = ["inp", "inn", "clk", "dec", "decb", "vdda", "vss"]
LABELS = {
    "inp": "middle", "inn": "middle", "clk": "middle", "dec": "middle", "decb": "middle",
    "di_p": "top", "di_n": "top", "run_b": "middle", "out_p": "middle", "out_n": "middle",
}


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def draw_comparator(layout):
    top = layout.create_cell("comparator")
    p_edges, n_edges = row_positions(layout, "pmos", P_ROW), row_positions(layout, "nmos", N_ROW)

    # Heights
    middle_y = [-1.0 - PITCH * i for i in range(max(MIDDLE_TRACKS.values()) + 2)]
    tap_p = max(w for _, w, *_ in P_ROW) + 1.0
    top_y = [tap_p + 1.62 + PITCH * i for i in range(max(TOP_TRACKS.values()) + 1)]
    n_top = middle_y[-1] - 1.0
    tap_n = n_top - max(w for _, w, *_ in N_ROW) - 0.9 - 0.78
    bottom_y = [tap_n - 0.6 - PITCH * i for i in range(max(BOTTOM_TRACKS.values()) + 1)]
    rail_p, rail_n = tap_p + 0.39, tap_n + 0.39
    stubs = {"top": {}, "middle": {}, "bottom": {}}

    # Rails and taps
    p_left, p_right = p_edges[0], p_edges[-1] + 0.9
    n_left, n_right = n_edges[0] - 1.5, n_edges[-1] + 0.9
    box(top, "Metal1", p_left, rail_p - 0.3, p_right, rail_p + 0.3)
    box(top, "Metal1", n_left, rail_n - 0.3, n_right, rail_n + 0.3)
    ntap = pcell(layout, "ntap1", w="1u", l="0.78u")
    ptap = pcell(layout, "ptap1", w="0.78u", l="0.78u")
    # Taps stay 1 um inside the row's ends, clear of the buried layer that the
    # DRC deck generates under the wide NWell, to avoid narrow nBuLay steps.
    for x in [p_left + 1.5 + 4.0 * k for k in range(int((p_right - p_left - 3.43) / 4.0) + 1)]:
        place(top, ntap, x, tap_p)
    for x in [n_left + 4.0 * k for k in range(int((n_right - n_left - 0.78) / 4.0) + 1)]:
        place(top, ptap, x, tap_n)
    box(top, "NWell", p_left - 0.31, -0.31, p_right + 0.31, tap_p + 1.02)
    box(top, "pSD", p_left - 0.18, -0.3, p_right + 0.18, tap_p - 0.7)

    # Devices
    for (name, w, l, left, gate, right), x in zip(P_ROW, p_edges):
        device = Device(top, "pmos", w, l, x, 0.0, False)
        for side, net in ((0, left), (1, right)):
            if net == "vdda":
                device.strip_to(side, rail_p)
            else:
                stubs["top"].setdefault(net, []).append(device.strip_pad(side))
        if name == "dummy":
            device.tie_gate()
        elif gate == "vss":
            # straight down to the NMOS rail, left of the NMOS row
            pad = device.gate_pad()
            vertical(top, "Metal2", pad.x, pad.y, rail_n)
            via(top, pad.x, rail_n, 0, 1)
        else:
            stubs["middle"].setdefault(gate, []).append(device.gate_pad())

    for (name, w, l, left, gate, right), x in zip(N_ROW, n_edges):
        device = Device(top, "nmos", w, l, x, n_top, True)
        for side, net in ((0, left), (1, right)):
            if net == "vss":
                device.strip_to(side, rail_n)
            else:
                stubs["bottom"].setdefault(net, []).append(device.strip_pad(side))
        if name == "dummy":
            device.tie_gate()
        else:
            stubs["middle"].setdefault(gate, []).append(device.gate_pad())

    # Channels
    link_y = {net: [] for net in LINKS}
    tracks = {}
    for channel, table, heights in (("top", TOP_TRACKS, top_y), ("middle", MIDDLE_TRACKS, middle_y),
                                    ("bottom", BOTTOM_TRACKS, bottom_y)):
        spans = {}
        for net, pads in stubs[channel].items():
            y = heights[table[net]]
            xs = [pad.x for pad in pads]
            for pad in pads:
                vertical(top, "Metal2", pad.x, pad.y, y)
                via(top, pad.x, y, 1, 2)
            if net in LINKS:
                xs.append(LINKS[net])
                via(top, LINKS[net], y, 2, 3)
                link_y[net].append(y)
            spans[net] = (min(xs), max(xs), y)

        # A mirrored pair gets mirrored tracks, so each also covers its partner's reflection.
        for net, partner in MIRRORED:
            (x1, x2, y), (u1, u2, v) = spans[net], spans[partner]
            spans[net], spans[partner] = (min(x1, -u2), max(x2, -u1), y), (min(u1, -x2), max(u2, -x1), v)
        for net, (x1, x2, y) in spans.items():
            horizontal(top, "Metal3", x1, x2, y)
            tracks[net, channel] = (x1, x2, y)

    for channel, index, x1, x2 in SHIELDS:
        y = {"top": top_y, "middle": middle_y}[channel][index]
        horizontal(top, "Metal3", x1, x2, y)
        via(top, LINKS["vss"], y, 2, 3)
        link_y["vss"].append(y)

    # Integration capacitors over the PMOS row, mirrored about the axis, bottom
    # plates joined by a bridge. Their grounded Metal5 shields the wiring below.
    island_y = 1.0
    plate_y = island_y + 0.31 + 0.6
    mim_y = plate_y + 0.6
    cap = pcell(layout, "cmim", w="6.6u", l="6.6u")
    for net, x in (("di_p", -7.35), ("di_n", 0.75)):
        place(top, cap, x, mim_y)
        tab = LINKS[net]
        box(top, "TopMetal1", tab - 0.82, island_y - 0.63, tab + 0.82, mim_y + 0.65)
        square(top, "Metal5", tab, island_y, 0.62)
        square(top, "TopVia1", tab, island_y, 0.42)
        via(top, tab, island_y, 3, 4)
        link_y[net].append(island_y)
    box(top, "Metal5", -0.3, plate_y, 0.3, plate_y + 0.6)
    via(top, LINKS["vss"], rail_n, 0, 3, pad=0.38)
    via(top, LINKS["vss"], plate_y + 0.3, 3, 4)
    link_y["vss"] += [rail_n, plate_y + 0.3]

    for net, x in LINKS.items():
        vertical(top, "Metal4", x, min(link_y[net]), max(link_y[net]))

    # Labels
    label(top, "Metal1", "vdda", p_left + 0.5, rail_p)
    label(top, "Metal1", "vss", n_left + 0.5, rail_n)
    for net, channel in LABELS.items():
        x1, x2, y = tracks[net, channel]
        label(top, "Metal3", net, round((x1 + x2) / 2, 2), y, net in PORTS)
    return top


# ------------------------------------------------------------------------------
# Driver cell
# ------------------------------------------------------------------------------

# The arrays are assumed on a 4.0 um unit pitch: the cap_cmim PCell's Metal5
# plate is 3.7 um square for a 2.5 um unit, plus Metal5 spacing. Two unit pitches
# a driver puts ten drivers under 20 columns, and 20 x 26 sites hold 513 units
# and 7 dummies in a nearly square array.
UNIT_PITCH   = 4.0
DRIVER_PITCH = 2 * UNIT_PITCH
DRIVER_COUNT = 20

CELL_WIDTH  = DRIVER_PITCH
CELL_HEIGHT = 12.6

# rails (y ranges) and wells
VDDA_RAIL  = (0.10, 0.70)
VSS_RAIL   = (5.45, 6.05)
VBETA_RAIL = (8.45, 8.85)
VR_RAIL    = (11.90, 12.50)
VDDA_WELL  = (0.00, 2.36)
VR_WELL    = (8.70, CELL_HEIGHT)

# device rows
P_TOP      = 2.05      # logic PMOS, tops aligned
N_BOTTOM   = 4.65      # logic NMOS, bottoms aligned
OUT_BOTTOM = 6.75      # XMgnd and XMbeta
VR_BOTTOM  = 9.55      # XMvr

P_GATE_Y   = 2.40
N_GATE_Y   = 4.30
OUT_GATE_Y = 6.40
VR_GATE_Y  = 9.20

HI_TRACK   = 2.88      # Metal3 gate buses
MID_TRACK  = 3.34
MIDB_TRACK = 3.80
JOG_Y      = 3.35      # Metal1 drain jogs


def poly(cell, x1, y1, x2, y2):
    box(cell, "GatPoly", x1, y1, x2, y2)


def poly_contact(cell, x, y):
    """Poly contact with a Via1 on top, so the gate lands on Metal2."""
    square(cell, "Cont", x, y, 0.16)
    square(cell, "GatPoly", x, y, 0.30)
    square(cell, "Metal1", x, y, 0.31)
    via(cell, x, y, 0, 1, pad=0.29)


def tap_contacts(cell, y, x1, x2, pitch=0.5):
    x = x1
    while x <= x2 + 1e-6:
        square(cell, "Cont", x, y, 0.16)
        x += pitch


def drain_vias(cell, x, y1, y2):
    """Widened drain strip with a column of Via1 and its Metal2 line."""
    box(cell, "Metal1", x - 0.145, y1, x + 0.145, y2)
    count = int((y2 - y1 - 0.40) / 0.41) + 1
    step = (y2 - y1 - 0.40) / max(count - 1, 1)
    for k in range(count):
        square(cell, "Via1", x, round(y1 + 0.20 + k * step, 2), CUT)
    box(cell, "Metal2", x - 0.10, y1 + 0.05, x + 0.10, y2 - 0.05)


def rail(cell, y1, y2):
    box(cell, "Metal1", 0.0, y1, CELL_WIDTH, y2)


def draw_driver3(layout):
    cell = layout.create_cell("driver3")
    w = CELL_WIDTH

    # wells, taps and rails
    # The VR switch gets its own n-well on vr, so that a reference that leads
    # VDDA cannot forward-bias its source. The wells are 6.3 um apart (NW.b1
    # asks 1.8 um between wells on different nets).
    box(cell, "NWell", 0.0, VDDA_WELL[0], w, VDDA_WELL[1])
    box(cell, "NWell", 0.0, VR_WELL[0], w, VR_WELL[1])

    box(cell, "Activ", 0.35, 0.24, w - 0.35, 0.54)
    tap_contacts(cell, 0.39, 0.5, w - 0.5)
    rail(cell, *VDDA_RAIL)

    box(cell, "Activ", 0.20, 5.60, w - 0.20, 5.90)
    box(cell, "pSD", 0.17, 5.57, w - 0.17, 5.93)
    tap_contacts(cell, 5.75, 0.5, w - 0.5)
    rail(cell, *VSS_RAIL)

    rail(cell, *VBETA_RAIL)

    box(cell, "Activ", 0.35, 12.05, w - 0.35, 12.35)
    tap_contacts(cell, 12.20, 0.5, w - 0.5)
    rail(cell, *VR_RAIL)

    # logic PMOS: pgp, mip, g1-g2 and b1-b2 in series on shared diffusion
    place(cell, mosfet(layout, "pmos", 1.0, 0.13), 0.55, P_TOP - 1.0)       # XMpgp
    place(cell, mosfet(layout, "pmos", 0.6, 0.13), 1.76, P_TOP - 0.6)       # XMmip
    place(cell, mosfet(layout, "pmos", 0.3, 0.50), 2.97, P_TOP - 0.3)       # XMg1
    place(cell, mosfet(layout, "pmos", 0.3, 0.50), 3.85, P_TOP - 0.3)       # XMg2
    place(cell, mosfet(layout, "pmos", 0.3, 0.50), 5.43, P_TOP - 0.3)       # XMb1
    place(cell, mosfet(layout, "pmos", 0.3, 0.50), 6.31, P_TOP - 0.3)       # XMb2
    box(cell, "pSD", 0.37, 0.75, 7.67, P_TOP + 0.30)

    # logic NMOS: pgn, min, gn1-gn2 and bn1-bn2 sharing their drains
    place(cell, mosfet(layout, "nmos", 0.3, 0.50), 0.20, N_BOTTOM)          # XMpgn
    place(cell, mosfet(layout, "nmos", 0.3, 0.13), 1.76, N_BOTTOM)          # XMmin
    place(cell, mosfet(layout, "nmos", 0.6, 0.13), 3.32, N_BOTTOM)          # XMgn1
    place(cell, mosfet(layout, "nmos", 0.6, 0.13), 3.83, N_BOTTOM)          # XMgn2
    place(cell, mosfet(layout, "nmos", 0.6, 0.13), 5.78, N_BOTTOM)          # XMbn1
    place(cell, mosfet(layout, "nmos", 0.6, 0.13), 6.29, N_BOTTOM)          # XMbn2

    # output switches
    place(cell, mosfet(layout, "nmos", 1.5, 0.13), 3.32, OUT_BOTTOM)        # XMgnd
    place(cell, mosfet(layout, "nmos", 1.0, 0.13), 5.78, OUT_BOTTOM)        # XMbeta
    place(cell, mosfet(layout, "pmos", 4.0, 0.13, fingers=2), 3.32, VR_BOTTOM)  # XMvr

    # logic gates: poly up or down to a contact beside the gate
    top, bottom = P_GATE_Y + 0.15, N_GATE_Y - 0.15
    poly(cell, 0.55, P_GATE_Y - 0.15, 1.02, top)                # pgp, jog left
    poly(cell, 0.89, P_TOP, 1.02, top)
    poly(cell, 1.76, P_GATE_Y - 0.15, 2.23, top)                # mip, jog left
    poly(cell, 2.10, P_TOP, 2.23, top)
    for left in (3.31, 4.19, 5.77, 6.65):                       # g1 g2 b1 b2
        poly(cell, left, P_TOP, left + 0.50, top)
    poly(cell, 0.54, bottom, 1.04, N_BOTTOM)                    # pgn
    poly(cell, 1.76, bottom, 2.23, N_GATE_Y + 0.15)             # min, jog left
    poly(cell, 2.10, bottom, 2.23, N_BOTTOM)
    poly(cell, 3.32, bottom, 3.79, N_GATE_Y + 0.15)             # gn1, jog left
    poly(cell, 3.66, bottom, 3.79, N_BOTTOM)
    poly(cell, 4.17, bottom, 4.64, N_GATE_Y + 0.15)             # gn2, jog right
    poly(cell, 4.17, bottom, 4.30, N_BOTTOM)
    poly(cell, 5.78, bottom, 6.25, N_GATE_Y + 0.15)             # bn1, jog left
    poly(cell, 6.12, bottom, 6.25, N_BOTTOM)
    poly(cell, 6.63, bottom, 7.10, N_GATE_Y + 0.15)             # bn2, jog right
    poly(cell, 6.63, bottom, 6.76, N_BOTTOM)

    p_gates = {"pgp": 0.70, "mip": 1.91, "g1": 3.47, "g2": 4.35, "b1": 5.93, "b2": 6.81}
    n_gates = {"pgn": 0.70, "min": 1.91, "gn1": 3.47, "gn2": 4.49, "bn1": 5.93, "bn2": 6.95}
    for x in p_gates.values():
        poly_contact(cell, x, P_GATE_Y)
    for x in n_gates.values():
        poly_contact(cell, x, N_GATE_Y)

    # output gates: poly under the device to a contact on the drain side
    poly(cell, 3.66, OUT_GATE_Y - 0.15, 4.13, OUT_GATE_Y + 0.15)  # XMgnd
    poly(cell, 3.66, OUT_GATE_Y - 0.15, 3.79, OUT_BOTTOM)
    poly(cell, 6.12, OUT_GATE_Y - 0.15, 6.59, OUT_GATE_Y + 0.15)  # XMbeta
    poly(cell, 6.12, OUT_GATE_Y - 0.15, 6.25, OUT_BOTTOM)
    poly_contact(cell, 3.98, OUT_GATE_Y)
    poly_contact(cell, 6.44, OUT_GATE_Y)

    poly(cell, 2.85, VR_GATE_Y - 0.15, 4.30, VR_GATE_Y + 0.15)    # XMvr, both fingers
    poly(cell, 3.66, VR_GATE_Y - 0.15, 3.79, VR_BOTTOM)
    poly(cell, 4.17, VR_GATE_Y - 0.15, 4.30, VR_BOTTOM)
    poly_contact(cell, 3.00, VR_GATE_Y)

    # sources to the rails
    for x, bottom_ in ((0.70, 1.05), (1.91, 1.45), (3.12, 1.75), (5.58, 1.75)):
        box(cell, "Metal1", x - 0.08, VDDA_RAIL[1] - 0.1, x + 0.08, bottom_ + 0.1)
    for x, top_ in ((0.35, 4.95), (1.91, 4.95), (3.47, 5.25), (4.49, 5.25),
                    (5.93, 5.25), (6.95, 5.25)):
        box(cell, "Metal1", x - 0.08, top_ - 0.1, x + 0.08, VSS_RAIL[0] + 0.1)
    box(cell, "Metal1", 3.39, VSS_RAIL[1] - 0.1, 3.55, OUT_BOTTOM + 0.1)      # XMgnd
    box(cell, "Metal1", 5.85, 7.65, 6.01, VBETA_RAIL[0] + 0.1)               # XMbeta
    for x in (3.47, 4.49):                                                    # XMvr
        box(cell, "Metal1", x - 0.08, VR_BOTTOM + 1.9, x + 0.08, VR_RAIL[0] + 0.1)

    # the series nodes' strips are too small alone for M1.d
    for x in (4.00, 6.46):
        box(cell, "Metal1", x - 0.08, 1.40, x + 0.08, P_TOP)

    # drains, pgate and midb straight, ngate and bgate with a jog
    box(cell, "Metal1", 1.13, 2.00, 1.31, 4.70)                  # pgate
    box(cell, "Metal1", 2.34, 2.00, 2.50, 4.70)                  # midb
    box(cell, "Metal1", 4.80, 2.00, 4.96, JOG_Y + 0.10)          # ngate
    box(cell, "Metal1", 3.90, JOG_Y - 0.10, 4.96, JOG_Y + 0.10)
    box(cell, "Metal1", 3.90, JOG_Y - 0.10, 4.06, 4.70)
    box(cell, "Metal1", 7.26, 2.00, 7.42, JOG_Y + 0.10)          # bgate
    box(cell, "Metal1", 6.36, JOG_Y - 0.10, 7.42, JOG_Y + 0.10)
    box(cell, "Metal1", 6.36, JOG_Y - 0.10, 6.52, 4.70)

    # gate pairs on Metal2, hi and mid down to the cell's lower edge
    box(cell, "Metal2", 0.60, 0.00, 0.80, N_GATE_Y + 0.145)      # hi
    box(cell, "Metal2", 1.81, 0.00, 2.01, N_GATE_Y + 0.145)      # mid
    box(cell, "Metal2", 3.37, P_GATE_Y - 0.145, 3.57, N_GATE_Y + 0.145)
    box(cell, "Metal2", 4.205, P_GATE_Y - 0.145, 4.635, N_GATE_Y + 0.145)
    box(cell, "Metal2", 5.83, P_GATE_Y - 0.145, 6.03, N_GATE_Y + 0.145)
    box(cell, "Metal2", 6.665, P_GATE_Y - 0.145, 7.095, N_GATE_Y + 0.145)

    # Metal3 gate buses, bare Via2 cuts inside the Metal2 lines and the buses
    for x in (0.70, 3.47, 5.93):
        via(cell, x, HI_TRACK, 1, 2)
    box(cell, "Metal3", 0.55, HI_TRACK - 0.10, 6.08, HI_TRACK + 0.10)
    for x in (1.91, 4.42):
        via(cell, x, MID_TRACK, 1, 2)
    box(cell, "Metal3", 1.76, MID_TRACK - 0.10, 4.57, MID_TRACK + 0.10)
    via(cell, 2.42, MIDB_TRACK, 0, 1, pad=0.29)
    box(cell, "Metal2", 2.275, MIDB_TRACK - 0.25, 2.565, MIDB_TRACK + 0.25)
    for x in (2.42, 6.88):
        via(cell, x, MIDB_TRACK, 1, 2)
    box(cell, "Metal3", 2.27, MIDB_TRACK - 0.10, 7.03, MIDB_TRACK + 0.10)

    # pgate, ngate and bgate up to the output switches
    via(cell, 1.23, 4.80, 0, 1, pad=0.29)
    box(cell, "Metal2", 1.13, 4.655, 1.33, VR_GATE_Y + 0.10)
    box(cell, "Metal2", 1.13, VR_GATE_Y - 0.10, 3.00, VR_GATE_Y + 0.10)
    via(cell, 3.98, 5.05, 0, 1, pad=0.29)
    box(cell, "Metal2", 3.88, 5.05, 4.08, OUT_GATE_Y)
    via(cell, 6.44, 5.05, 0, 1, pad=0.29)
    box(cell, "Metal2", 6.34, 5.05, 6.54, OUT_GATE_Y)

    # out: three drains and up to the cell's upper edge
    drain_vias(cell, 3.98, OUT_BOTTOM, OUT_BOTTOM + 1.5)          # XMgnd
    drain_vias(cell, 6.44, OUT_BOTTOM, OUT_BOTTOM + 1.0)          # XMbeta
    drain_vias(cell, 3.98, VR_BOTTOM, VR_BOTTOM + 2.0)            # XMvr
    box(cell, "Metal2", 3.88, OUT_BOTTOM + 0.05, 4.08, CELL_HEIGHT)
    box(cell, "Metal2", 3.88, 8.00, 6.54, 8.20)
    box(cell, "Metal2", 6.34, 7.60, 6.54, 8.20)

    # ports: hi and mid at the lower edge, out at the upper edge, rails at both sides
    label(cell, "Metal2", "hi", 0.70, 0.15)
    label(cell, "Metal2", "mid", 1.91, 0.15)
    label(cell, "Metal2", "out", 3.98, CELL_HEIGHT - 0.15)
    label(cell, "Metal1", "vr", 0.30, sum(VR_RAIL) / 2)
    label(cell, "Metal1", "vbeta", 0.30, sum(VBETA_RAIL) / 2)
    label(cell, "Metal1", "vdda", 0.30, sum(VDDA_RAIL) / 2)
    label(cell, "Metal1", "vss", 0.30, sum(VSS_RAIL) / 2)
    return cell


# ------------------------------------------------------------------------------
# Row of twenty
# ------------------------------------------------------------------------------

def draw_driver_row(layout, driver):
    """Ten drivers under each array, abutted so that the rails run through."""
    row = layout.create_cell("driver_row")
    row.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(0, 0),
                                 db.DVector(DRIVER_PITCH, 0), db.DVector(0, 0),
                                 DRIVER_COUNT, 1))
    for name, rail_ in (("vr", VR_RAIL), ("vbeta", VBETA_RAIL),
                        ("vdda", VDDA_RAIL), ("vss", VSS_RAIL)):
        label(row, "Metal1", name, 0.30, sum(rail_) / 2)
    return row


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_top(layout, cell):
    path = os.path.join(ROOT, "build", "gds", f"{cell.name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    options.write_context_info = False
    layout.write(path, options)
    print(f"{os.path.relpath(path)}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    comparator = draw_comparator(layout)
    driver = draw_driver3(layout)
    row = draw_driver_row(layout, driver)
    for cell in (comparator, driver, row):
        write_top(layout, cell)


if __name__ == "__main__":
    main()
