# ============================================================================
# amp.py  layout of the capacitive-feedback amplifier
# ============================================================================

import os
import sys

import klayout.db as db

# ============================================================================
# Layers and rules (um)
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "li":    (67, 20), "mcon":  (67, 44), "m1":    (68, 20), "via":   (68, 44),
    "m2":    (69, 20), "via2":  (69, 44), "m3":    (70, 20), "via3":  (70, 44),
    "m4":    (71, 20), "capm":  (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {"li": ("mcon", 0.17), "m1": ("via", 0.15), "m2": ("via2", 0.20), "m3": ("via3", 0.20)}
PAD    = {"li": 0.33, "m1": 0.32, "m2": 0.40, "m3": 0.50, "m4": 0.50}

GRID     = 0.005
SD       = 0.40     # contacted diffusion between gates
GAP      = 0.30     # uncontacted diffusion inside a series stack
ENDCAP   = 0.15
BRIDGE   = (0.30, 0.80)   # poly strap above the diffusion that joins a device's gates
LICON    = 0.17
PITCH    = 0.36     # licon and mcon pitch along a column
TRACK    = 0.80     # channel track pitch
SPACING  = 1.50     # between devices of a row
TAP_GAP  = 0.60     # diffusion to its body tap


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.label_index = {layer: self.layout.layer(*spec) for layer, spec in LABELS.items()}
        self.origin, self.flip = (0.0, 0.0), False
        self.dry = False

    # ------------------------------------------------------------------------
    # Primitives, in local coordinates while a device is drawn
    # ------------------------------------------------------------------------

    def place(self, x, y, flip=False):
        self.origin, self.flip = (x, y), flip

    def to_global(self, x, y):
        return self.origin[0] + x, self.origin[1] + (-y if self.flip else y)

    def box(self, layer, x1, y1, x2, y2):
        if self.dry:
            return
        x1, y1 = self.to_global(x1, y1)
        x2, y2 = self.to_global(x2, y2)
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def wire(self, layer, x1, y1, x2, y2, width=0.30):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        x, y = self.to_global(x, y)
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def via(self, x, y, low, high):
        """Cuts and pads from metal low up to metal high at one point."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.square(METALS[level], x, y, PAD[METALS[level]])
        for level in range(first, last):
            cut, side = CUTS[METALS[level]]
            self.square(cut, x, y, side)

    def column(self, x, y1, y2, metal=True):
        """Licons down a diffusion column, with li, mcons and m1; returns the m1 span."""
        count = max(1, int((y2 - y1 - 0.12 - LICON) / PITCH) + 1)
        start = (y1 + y2) / 2 - (count - 1) * PITCH / 2
        centres = [start + k * PITCH for k in range(count)]
        for y in centres:
            self.square("licon", x, y, LICON)
        self.box("li", x - 0.125, centres[0] - 0.165, x + 0.125, centres[-1] + 0.165)
        if not metal:
            return None
        for y in centres:
            self.square("mcon", x, y, 0.17)
        self.box("m1", x - 0.15, centres[0] - 0.145, x + 0.15, centres[-1] + 0.145)
        return centres[0] - 0.145, centres[-1] + 0.145

    def poly_contact(self, x, y):
        self.square("licon", x, y, LICON)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.square("m1", x, y, 0.30)

    def tap(self, x1, y1, x2, y2, kind):
        """A tap strip with licons along it; kind "n" sits in an n-well."""
        self.box("tap", x1, y1, x2, y2)
        self.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        along = x2 - x1 >= y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        count = max(1, int((length - 0.24 - LICON) / 0.5) + 1)
        for k in range(count):
            offset = (k - (count - 1) / 2) * 0.5
            x = (x1 + x2) / 2 + (offset if along else 0)
            y = (y1 + y2) / 2 + (0 if along else offset)
            self.square("licon", x, y, LICON)
            self.square("mcon", x, y, 0.17)
        self.box("li", x1, y1, x2, y2)
        self.box("m1", x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, kind, width=0.5):
        """A closed tap ring whose inner edge is the given box."""
        self.tap(x1 - width, y1 - width, x2 + width, y1, kind)
        self.tap(x1 - width, y2, x2 + width, y2 + width, kind)
        self.tap(x1 - width, y1, x1, y2, kind)
        self.tap(x2, y1, x2 + width, y2, kind)

    # ------------------------------------------------------------------------
    # MOS strip
    # ------------------------------------------------------------------------

    def strip(self, x, y, w, nets, lengths, kind, flip=False, body=None):
        """One diffusion strip cut by gates that share one net, from (x, y) along +x.

        nets names each diffusion region, None for an uncontacted one inside a
        series stack. A poly strap past the top edge joins the gates, and with
        flip the strip is mirrored so that the strap faces down. Returns the
        stub ends as (x, y, net) in global coordinates, the gate's as "gate".
        """
        self.place(x, y, flip)
        regions, gates, at = [], [], 0.0
        for position, net in enumerate(nets):
            width = GAP if net is None else SD
            regions.append((at + width / 2, net))
            at += width
            if position < len(lengths):
                gates.append((at, at + lengths[position]))
                at += lengths[position]
        self.box("diff", 0, 0, at, w)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, -0.125, -0.125, at + 0.125, w + 0.125)
        for start, end in gates:
            self.box("poly", start, -ENDCAP, end, w + BRIDGE[1])
        self.box("poly", gates[0][0], w + BRIDGE[0], gates[-1][1], w + BRIDGE[1])

        ends = []
        for centre, net in regions:
            if net is None:
                continue
            low, high = self.column(centre, 0, w)
            self.box("m1", centre - 0.15, low, centre + 0.15, w + BRIDGE[1] + 0.3)
            ends.append((centre, w + BRIDGE[1] + 0.3, net))
        gate_x = (gates[0][0] + gates[0][1]) / 2
        gate_y = w + (BRIDGE[0] + BRIDGE[1]) / 2
        if min(lengths) < 0.9:
            # Short gates leave no room for the gate's stub between the
            # contact columns, so the strap runs on past the strip's end.
            gate_x = at + 0.45
            self.box("poly", gates[-1][1], w + BRIDGE[0], at + 0.7, w + BRIDGE[1])
        self.poly_contact(gate_x, gate_y)
        self.box("m1", gate_x - 0.15, gate_y, gate_x + 0.15, w + BRIDGE[1] + 0.3)
        ends.append((gate_x, w + BRIDGE[1] + 0.3, "gate"))

        left, bottom = 0.0, -0.4
        if body is not None:
            tap_x = left = -TAP_GAP - 0.5
            tap_kind = "n" if kind == "p" else "p"
            self.tap(tap_x, 0, -TAP_GAP, max(w, 0.42), tap_kind)
            centre = tap_x + 0.25
            self.box("m1", centre - 0.15, 0, centre + 0.15, w + BRIDGE[1] + 0.3)
            ends.append((centre, w + BRIDGE[1] + 0.3, body))
            if at > 12:
                # Magic wants every diffusion within 15 um of a tap, so long
                # strips get a tap rail along their far side.
                self.tap(tap_x, -TAP_GAP - 0.5, at + 0.5, -TAP_GAP, tap_kind)
                self.box("m1", tap_x, -TAP_GAP, -TAP_GAP, 0)
                self.box("nsdm" if kind == "p" else "psdm",
                         tap_x - 0.125, -TAP_GAP - 0.125, -TAP_GAP + 0.125, 0.125)
                bottom = -TAP_GAP - 0.9
        if kind == "p":
            self.box("nwell", left - 0.4, bottom, at + 1.1, w + 0.4)
        terminals = [(*self.to_global(px, py), net) for px, py, net in ends]
        self.place(0, 0)
        return {"terminals": terminals, "length": at}


# ============================================================================
# Channel between the bias rows
# ============================================================================

class Channel:
    """Horizontal m2 tracks, one net each, that m1 stubs from the rows drop onto."""

    def __init__(self, d, y, nets):
        self.d, self.y, self.nets = d, y, nets
        self.reach = {net: [] for net in nets}
        self.stubs = []

    def track_y(self, net):
        return self.y + self.nets.index(net) * TRACK

    def connect(self, x, y, net, side):
        target = self.track_y(net)
        for other_x, low, high, other_net, other_side in self.stubs:
            overlap = low < max(y, target) + 0.5 and high > min(y, target) - 0.5
            if abs(other_x - x) < 0.8 and other_side != side and overlap:
                raise ValueError(f"stub of {net} at {x:.2f} meets {other_net}")
        self.stubs.append((x, min(y, target), max(y, target), net, side))
        self.d.wire("m1", x, y, x, target)
        self.d.via(x, target, "m1", "m2")
        self.reach[net].append(x)

    def clear(self, x, side):
        """True when a stub at x from this side meets none from the other side."""
        return all(abs(other_x - x) >= 0.8 or other_side == side for other_x, *_, other_side in self.stubs)

    def extend(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                self.d.wire("m2", min(xs), self.track_y(net), max(xs), self.track_y(net))


# ============================================================================
# Bias rows
# ============================================================================

# name, nets of the diffusion regions, gate lengths, width, gate net
NMOS_ROW = [
    ("XMR",  ["ibn_amp", None, "fgate"],      [13, 13],         0.42, "fbias"),
    ("XMNB", ["fbias", "ibn_aux"],            [2],              2.0,  "fbias"),
    ("XMND", ["nbias", "vss"],                [2],              2.0,  "nbias"),
    ("XMQP", ["pgate", None, "vss"],          [17, 17],         0.42, "nbias"),
    ("XMQD", ["pgate", "vss"],                [1],              1.0,  "pgate"),
]
PMOS_ROW = [
    ("XMB",  ["fbias", None, None, None, "vdd"], [17, 17, 17, 17], 0.42, "ibn_aux"),
    ("XMC",  ["nbias", None, None, None, "vdd"], [17, 17, 17, 17], 0.42, "ibn_aux"),
    ("XMGT", ["rfs", None, None, None, "vdd"],   [17, 17, 17, 17], 0.42, "ibn_aux"),
    ("XMA",  ["ibn_aux", "vdd"],                 [20],             1.0,  "ibn_aux"),
    ("XMCG", ["vdd", "vdd"],                     [20],             20.0, "fgate"),
]
TRACKS = ["vss", "ibn_amp", "fgate", "fbias", "ibn_aux", "nbias", "rfs", "pgate", "ps", "vdd"]
ROW_Y  = 100.0
STUB   = BRIDGE[1] + 0.3


def terminals_of(d, x, y, w, nets, lengths, kind, flip, body):
    d.dry = True
    found = d.strip(x, y, w, nets, lengths, kind, flip, body)
    d.dry = False
    return found


def draw_nmos_row(d, channel):
    x = 0.0
    for name, nets, lengths, w, gate in NMOS_ROW:
        device = d.strip(x + TAP_GAP + 0.5, ROW_Y, w, nets, lengths, "n", body="vss")
        for tx, ty, net in device["terminals"]:
            channel.connect(tx, ty, gate if net == "gate" else net, "n")
        x += TAP_GAP + 0.5 + device["length"] + SPACING
    return x


def place_pmos(d, channel, x, pmos_top, device, body):
    """The device moves right until none of its stubs meets one from below."""
    name, nets, lengths, w, gate = device
    y = pmos_top + w + STUB
    while True:
        trial = terminals_of(d, x + TAP_GAP + 0.5, y, w, nets, lengths, "p", True, body)
        if all(channel.clear(tx, "p") for tx, _, _ in trial["terminals"]):
            break
        x += 0.5
    drawn = d.strip(x + TAP_GAP + 0.5, y, w, nets, lengths, "p", flip=True, body=body)
    for tx, ty, net in drawn["terminals"]:
        channel.connect(tx, ty, gate if net == "gate" else net, "p")
    return x + TAP_GAP + 0.5 + drawn["length"]


def draw_pmos_row(d, channel, pmos_top):
    x = 0.0
    for device in PMOS_ROW:
        x = place_pmos(d, channel, x, pmos_top, device, "vdd") + SPACING
    return x


# ============================================================================
# Top source: 50 units of XMT/XMTC around the XMD/XMDC diode
# ============================================================================

UNITS      = 50
UNIT_W     = 1.0      # XMT, XMTC, XMD and XMDC
UNIT_L     = 20.0     # XMT and XMD
CASCODE_L  = 1.0      # XMTC and XMDC
UNIT_PITCH = UNIT_W + 0.5


def draw_top_source(d, channel, x0, bottom):
    """Units run along x as vdd, long gate, mtc, cascode gate, ps."""
    long_gate = (x0 + SD, x0 + SD + UNIT_L)
    short_gate = (long_gate[1] + SD, long_gate[1] + SD + CASCODE_L)
    right = short_gate[1] + SD
    vdd_x, mtc_x, ps_x = x0 + SD / 2, long_gate[1] + SD / 2, right - SD / 2
    fgate_x, diode_gate_x = sum(long_gate) / 2, sum(short_gate) / 2

    rows, y = [], bottom + 0.8
    for unit in range(UNITS + 1):
        rows.append(y)
        if unit == UNITS // 2 - 1:
            y += UNIT_W + 0.8
        elif unit == UNITS // 2:
            y += UNIT_W + 1.4
        else:
            y += UNIT_PITCH
    diode = rows[UNITS // 2]
    top = rows[-1] + UNIT_W

    for row, y in enumerate(rows):
        d.box("diff", x0, y, right, y + UNIT_W)
        d.column(vdd_x, y, y + UNIT_W)
        if row == UNITS // 2:
            d.column(ps_x, y, y + UNIT_W, metal=False)
        else:
            d.column(mtc_x, y, y + UNIT_W)
            d.column(ps_x, y, y + UNIT_W)
    d.box("psdm", x0 - 0.125, rows[0] - 0.125, right + 0.125, top + 0.125)

    # gates: fgate below and above the diode, each part strapped at its far end
    for start, end in (long_gate, short_gate):
        d.box("poly", start, bottom, end, diode - 0.8 + ENDCAP)
        d.box("poly", start, diode - ENDCAP, end, diode + UNIT_W + BRIDGE[1])
        d.box("poly", start, rows[UNITS // 2 + 1] - ENDCAP, end, top + BRIDGE[1])
    for y1, y2 in ((bottom, bottom + 0.5), (diode + UNIT_W + BRIDGE[0], diode + UNIT_W + BRIDGE[1]),
                   (top + BRIDGE[0], top + BRIDGE[1])):
        d.box("poly", long_gate[0], y1, short_gate[1], y2)
    d.poly_contact(fgate_x, bottom + 0.25)
    d.poly_contact(fgate_x, top + 0.55)
    d.wire("m1", fgate_x, bottom + 0.25, fgate_x, top + 0.55)

    # diode drain and gate on ibn_amp
    gate_y = diode + UNIT_W + 0.55
    d.poly_contact(diode_gate_x, gate_y)
    d.box("li", diode_gate_x - 0.165, gate_y - 0.165, ps_x + 0.125, gate_y + 0.165)
    d.box("li", ps_x - 0.125, diode + 0.2, ps_x + 0.125, gate_y + 0.165)
    d.wire("m1", diode_gate_x, gate_y, diode_gate_x, bottom - 0.3)

    # contact lines
    for x in (vdd_x, mtc_x, ps_x):
        d.wire("m1", x, rows[0] + 0.3, x, rows[-1] + 0.7)
    for x in (vdd_x, ps_x):
        d.wire("m1", x, rows[0] + 0.3, x, bottom - 0.3)

    # body taps either side, in one well
    for tap_x in (x0 - 1.1, right + 0.6):
        d.tap(tap_x, rows[0], tap_x + 0.5, top, "n")
        d.wire("m1", tap_x + 0.25, rows[0], tap_x + 0.25, bottom - 0.3)
        channel.connect(tap_x + 0.25, bottom - 0.3, "vdd", "p")
    d.box("nwell", x0 - 1.5, bottom + 0.4, right + 1.5, top + 0.4)

    channel.connect(vdd_x, bottom - 0.3, "vdd", "p")
    channel.connect(ps_x, bottom - 0.3, "ps", "p")
    channel.connect(fgate_x, bottom + 0.25, "fgate", "p")
    channel.connect(diode_gate_x, bottom - 0.3, "ibn_amp", "p")
    return right + 1.5, top


# ============================================================================
# Ci/Cf array
# ============================================================================

# 6 by 6 common-centroid core inside a ring of dummies, rows from the bottom.
# The T-network units sit beside the Rf pair instead of in the centre, so
# that rfm and rfg see no decoupling below them and no long lines.
CORE = [
    "CCCCCC",
    "CCCCCC",
    "CCDDCC",
    "CCDDCC",
    "CCCCCC",
    "CCCCCC",
]
ARRAY     = 8
CAP_PITCH = 11.5
CAP_SIDE  = 7.07
CAP_AT    = 1.0                                  # capm corner inside its pitch box
LINE_AT   = {"C": 0.45, "D": 2.25}              # bottom-plate m2 lines, from the plate's right edge
SPINE_AT  = 3.3                                  # X spine in the same gap
X_BAR_Y   = 10.28                                # between the first two rows
BUS_Y     = {"D": -1.5, "C": -2.5}               # vss and in buses on m1


def unit_kind(col, row):
    if col in (0, ARRAY - 1) or row in (0, ARRAY - 1):
        return "D"
    return CORE[row - 1][col - 1]


def mim(d, x, y, side, step=1.0):
    """capm with its lower-left corner at (x, y) on its met3 plate, via3s to an m4 top."""
    d.box("capm", x, y, x + side, y + side)
    d.box("m3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    count = max(1, int((side - 0.8) / step) + 1)
    pitch = (side - 0.8) / max(1, count - 1)
    for i in range(count):
        for j in range(count):
            d.square("via3", x + 0.4 + i * pitch, y + 0.4 + j * pitch, 0.2)
    d.box("m4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)


def draw_array(d):
    lines = {}
    for col in range(ARRAY):
        for row in range(ARRAY):
            kind = unit_kind(col, row)
            x, y = col * CAP_PITCH + CAP_AT, row * CAP_PITCH + CAP_AT
            mim(d, x, y, CAP_SIDE)
            edge, middle = x + CAP_SIDE + 0.2, y + CAP_SIDE / 2
            line = edge + LINE_AT[kind]
            d.box("m3", edge - 0.1, middle - 0.4, line + 0.25, middle + 0.4)
            d.via(line, middle, "m2", "m3")
            lines.setdefault((col, kind), []).append(middle)
            if kind == "D":
                # A dummy's plates are shorted to each other and to vss, so that LVS drops it.
                short = edge + 0.5
                d.square("via3", short, middle, 0.2)
                d.box("m4", x + CAP_SIDE - 0.3, middle - 0.4, short + 0.25, middle + 0.4)
            else:
                spine = x - CAP_PITCH + CAP_SIDE + 0.2 + SPINE_AT
                d.box("m4", spine, middle - 0.5, x + 0.5, middle + 0.5)

    # bottom-plate lines down to their buses
    ends = {}
    for (col, kind), ys in lines.items():
        line = col * CAP_PITCH + CAP_AT + CAP_SIDE + 0.2 + LINE_AT[kind]
        d.wire("m2", line, BUS_Y[kind], line, max(ys))
        d.via(line, BUS_Y[kind], "m1", "m2")
        ends[kind] = max(ends.get(kind, line), line)
    for kind in ("C", "D"):
        d.wire("m1", DECAP_X - 0.2, BUS_Y[kind], ends[kind] + 0.2, BUS_Y[kind], 0.5)

    # X spines in the gaps left of the active columns, joined by a bar under row 1
    top = (ARRAY - 2) * CAP_PITCH + CAP_AT + CAP_SIDE / 2
    spines = [col * CAP_PITCH + CAP_AT + CAP_SIDE + 0.2 + SPINE_AT for col in range(ARRAY - 2)]
    for x in spines:
        d.wire("m4", x, X_BAR_Y, x, top + 0.5, 0.5)
    return {"spines": spines, "vss_end": ends["D"]}


# ============================================================================
# Decoupling of ps under the array
# ============================================================================

DECAP = (24.0, 20.0)      # XMDC width and length
DECAP_STRIPS, DECAP_GATES = 3, 4
DECAP_X, DECAP_Y = 2.0, 1.5


def draw_decoupling(d):
    """XMDC0 to XMDC11 as three strips of four gates, ptap strips between."""
    w, pitch = DECAP[0], DECAP[0] + BRIDGE[1] + 2.2
    lengths = [DECAP[1]] * DECAP_GATES
    gate_x = None
    columns = set()
    for strip in range(DECAP_STRIPS):
        y = DECAP_Y + strip * pitch
        device = d.strip(DECAP_X, y, w, ["vss"] * (DECAP_GATES + 1), lengths, "n")
        for tx, ty, net in device["terminals"]:
            if net == "gate":
                gate_x, gate_top = tx, ty
                d.via(tx, ty, "m1", "m2")
            else:
                columns.add(tx)
        tap_y = y + w + BRIDGE[1] + 0.7
        d.tap(DECAP_X - 0.6, tap_y, DECAP_X + device["length"] + 0.6, tap_y + 0.5, "p")
    right = DECAP_X + device["length"]
    d.tap(DECAP_X - 0.6, DECAP_Y - 1.1, right + 0.6, DECAP_Y - 0.6, "p")
    top = DECAP_Y + (DECAP_STRIPS - 1) * pitch + w + BRIDGE[1] + 1.2
    for x in sorted(columns):
        d.wire("m1", x, BUS_Y["D"], x, top - 0.25)
    return {"gate_x": gate_x, "gate_top": gate_top}


# ============================================================================
# Inverter and its coupling capacitor, left of the array
# ============================================================================

INPUT_N  = (20.0, 5.0)     # XMN width and length
INPUT_P  = (25.0, 4.0)     # XMP
XCP_SIDE = 35.4
XMN_AT, XMP_AT, XCP_AT = (-20.0, 20.0), (-35.0, 18.0), (-48.0, 52.0)


def draw_inverter(d):
    """XMN in a ptap ring; XMP in its own n-well on ps, ringed by ps and then vss."""
    xmn = d.strip(*XMN_AT, INPUT_N[0], ["out", "vss"], [INPUT_N[1]], "n")
    (out_n_x, out_n_y, _), (vss_n_x, _, _), (gate_n_x, gate_n_y, _) = xmn["terminals"]
    n_ring = (XMN_AT[0] - 1.0, XMN_AT[1] - 1.0, XMN_AT[0] + xmn["length"] + 1.0, gate_n_y + 1.0)
    d.ring(*n_ring, "p")
    d.wire("m1", vss_n_x, XMN_AT[1] + INPUT_N[0] / 2, n_ring[2], XMN_AT[1] + INPUT_N[0] / 2)

    xmp = d.strip(*XMP_AT, INPUT_P[0], ["ps", "out"], [INPUT_P[1]], "p")
    (ps_p_x, _, _), (out_p_x, out_p_y, _), (gate_p_x, gate_p_y, _) = xmp["terminals"]
    p_ring = (XMP_AT[0] - 1.0, XMP_AT[1] - 1.0, XMP_AT[0] + xmp["length"] + 1.0, gate_p_y + 1.0)
    d.ring(*p_ring, "n")
    d.box("nwell", p_ring[0] - 0.9, p_ring[1] - 0.9, p_ring[2] + 0.9, p_ring[3] + 0.9)
    d.wire("m1", p_ring[0], XMP_AT[1] + INPUT_P[0] / 2, ps_p_x, XMP_AT[1] + INPUT_P[0] / 2)
    outer = (p_ring[0] - 2.0, p_ring[1] - 2.0, p_ring[2] + 2.0, p_ring[3] + 2.0)
    d.ring(*outer, "p")

    # out between the drains
    out_y = max(out_n_y, out_p_y)
    d.via(out_p_x, out_p_y, "m1", "m2")
    d.via(out_n_x, out_n_y, "m1", "m2")
    d.wire("m2", out_p_x, out_p_y, out_p_x, out_y)
    d.wire("m2", out_p_x, out_y, out_n_x, out_y)
    d.wire("m2", out_n_x, out_n_y, out_n_x, out_y)
    d.label("m2", "out", out_n_x, out_y)

    # XCP above, X on its top plate and pgate on a plate tab
    mim(d, *XCP_AT, XCP_SIDE, step=2.0)
    d.via(gate_p_x, gate_p_y, "m1", "m3")
    d.wire("m3", gate_p_x, gate_p_y, gate_p_x, XCP_AT[1], 0.8)

    # X from XMN's gate down to the array's bar and up to XCP
    d.via(gate_n_x, gate_n_y, "m1", "m4")
    d.wire("m4", gate_n_x, X_BAR_Y, gate_n_x, XCP_AT[1] + 1.0, 0.6)
    return {"ps": (p_ring[0] - 0.25, XMP_AT[1] + 8.0), "pgate": (gate_p_x, gate_p_y + 2.5),
            "vss": [(n_ring[2] + 0.25, XMN_AT[1] + 1.0), (n_ring[0] - 0.25, XMN_AT[1] + 1.0),
                    (outer[2] + 0.25, XMN_AT[1] + 1.0)],
            "x": gate_n_x, "left": outer[0] - 0.5}


# ============================================================================
# Rf network, right of the array
# ============================================================================

# Devices as name, nets of the diffusion regions, gate lengths, width, gate
# net, kind, body; the T network's and the gate coupling's MIM units as name,
# top plate, bottom plate, side. The units sit next to the pair and the rfg
# devices, to keep rfm and rfg short. The fb arm's units are larger than the
# x arm's by about the pair's n-well capacitance to vss, so that rfm stays
# halfway between x and fb at the carrier (cells/amp.spice gives the sizes).
ARM_X  = 6.56
ARM_FB = 7.26
RF_ROW = [
    # XMFA0 to XMFA8 (x) and XMFB0 to XMFB8 (fb) as fingers around rfm
    ("XMF",  ["x", "rfm", "fb", "rfm"] * 4 + ["x", "rfm", "fb"], [0.25] * 18, 8.0, "rfg", "p", "rfm"),
    ("XCBB0", "x",   "rfm", ARM_X),
    ("XCBA0", "fb",  "rfm", ARM_FB),
    ("XCBB1", "x",   "rfm", ARM_X),
    ("XCBA1", "fb",  "rfm", ARM_FB),
    ("XCRM0", "rfm", "rfg", CAP_SIDE),
    ("XCRM1", "rfm", "rfg", CAP_SIDE),
    ("XCBB2", "x",   "rfm", ARM_X),
    ("XCBA2", "fb",  "rfm", ARM_FB),
    ("XCBB3", "x",   "rfm", ARM_X),
    ("XCBA3", "fb",  "rfm", ARM_FB),
    ("XCRM2", "rfm", "rfg", CAP_SIDE),
    ("XCRM3", "rfm", "rfg", CAP_SIDE),
    ("XMSF", ["fb", "x"],                  [0.5],        0.42, "hold",  "n", "vss"),
    ("XMSM", ["rfm", "x"],                 [0.5],        0.42, "hold",  "n", "vss"),
    ("XMGI", ["rfg", "rfd"],               [1],          0.42, "rfm",   "n", "vss"),
    ("XMGF", ["vss", "rfs"],               [0.25],       8.0,  "rfm",   "p", "rfs"),
    ("XMGM", ["rfr", "rfs"],               [0.25],       8.0,  "rfr",   "p", "rfs"),
    ("XMGR", ["rfd", "rfr"],               [0.25],       8.0,  "rfd",   "p", "rfr"),
    ("XMGS", ["rfd", None, None, "vss"],   [17, 17, 17], 0.42, "nbias", "n", "vss"),
]
RF_TRACKS = ["x", "vss", "hold", "nbias", "rfd", "rfr", "rfs", "rfg", "rfm", "fb"]
RF_TOP    = -5.5      # fb track
RF_X      = 30.0


def draw_rf_network(d, drops):
    """Below the array: a short channel, with the devices and MIMs hanging from it.

    drops are m1 lines that come down onto the channel from above, as
    (x, y, net); each device moves right until its stubs clear them.
    """
    channel = Channel(d, RF_TOP - (len(RF_TRACKS) - 1) * TRACK, RF_TRACKS)
    for x, y, net in drops:
        channel.connect(x, y, net, "p")
    hang = channel.y - 0.9
    x = RF_X
    for entry in RF_ROW:
        if len(entry) == 4:
            name, top, bottom, side = entry
            base = hang - 1.5 - side
            mim(d, x, base, side)
            for tab_x, net, metal in ((x + 1.0, bottom, "m3"), (x + side - 1.0, top, "m4")):
                y = channel.track_y(net)
                d.wire(metal, tab_x, base + side - 0.5, tab_x, y, 0.5)
                d.via(tab_x, y, "m2", metal)
                channel.extend(net, tab_x)
            x += side + 3.0
            continue

        name, nets, lengths, w, gate, kind, body = entry
        y = hang - w - STUB
        while True:
            trial = terminals_of(d, x + TAP_GAP + 0.5, y, w, nets, lengths, kind, False, body)
            if all(channel.clear(tx, "n") for tx, _, _ in trial["terminals"]):
                break
            x += 0.5
        device = d.strip(x + TAP_GAP + 0.5, y, w, nets, lengths, kind, body=body)
        for tx, ty, net in device["terminals"]:
            channel.connect(tx, ty, gate if net == "gate" else net, "n")
        x += TAP_GAP + 0.5 + device["length"] + 3.0
    return channel


# ============================================================================
# Top level
# ============================================================================

LEFT_DROPS = {"vss": -6.0, "pgate": -7.0, "ps": -8.0}
PS_SPUR_Y  = -6.0


def draw(path):
    d = Drawing("amp")
    array = draw_array(d)
    decap = draw_decoupling(d)
    inverter = draw_inverter(d)

    channel = Channel(d, ROW_Y + 2.0 + STUB + 0.9, TRACKS)
    pmos_top = channel.track_y(TRACKS[-1]) + 0.9

    # nets that leave the channel on its left end
    channel.connect(LEFT_DROPS["vss"], BUS_Y["D"], "vss", "n")
    d.wire("m1", LEFT_DROPS["vss"], BUS_Y["D"], DECAP_X, BUS_Y["D"], 0.5)
    for x, y in inverter["vss"]:
        d.via(x, y, "m1", "m2")
    d.wire("m2", LEFT_DROPS["vss"], inverter["vss"][0][1], inverter["vss"][-1][0], inverter["vss"][0][1])
    d.via(LEFT_DROPS["vss"], inverter["vss"][0][1], "m1", "m2")

    pgate_x, pgate_y = inverter["pgate"]
    channel.connect(LEFT_DROPS["pgate"], pgate_y, "pgate", "n")
    d.via(LEFT_DROPS["pgate"], pgate_y, "m1", "m2")
    d.wire("m2", LEFT_DROPS["pgate"], pgate_y, pgate_x, pgate_y)
    d.via(pgate_x, pgate_y, "m2", "m3")

    ps_x, ps_y = inverter["ps"]
    channel.connect(LEFT_DROPS["ps"], PS_SPUR_Y, "ps", "n")
    d.via(ps_x, ps_y, "m1", "m2")
    d.via(LEFT_DROPS["ps"], ps_y, "m1", "m2")
    d.wire("m2", ps_x, ps_y, LEFT_DROPS["ps"], ps_y)
    d.via(LEFT_DROPS["ps"], PS_SPUR_Y, "m1", "m2")
    d.wire("m2", LEFT_DROPS["ps"], PS_SPUR_Y, decap["gate_x"], PS_SPUR_Y)
    d.wire("m2", decap["gate_x"], PS_SPUR_Y, decap["gate_x"], decap["gate_top"])
    d.label("m2", "ps", decap["gate_x"], PS_SPUR_Y)

    # X from the inverter across the array
    d.wire("m4", inverter["x"], X_BAR_Y, max(array["spines"]), X_BAR_Y, 0.6)
    d.label("m4", "x", inverter["x"], X_BAR_Y)

    # Rf network: X down a spine, vss from the bus, and nbias and rfs from the
    # bias channel past the NMOS row
    nmos_end = draw_nmos_row(d, channel)
    above = RF_TOP + 0.9
    drops = [(array["vss_end"] - 1.0, BUS_Y["D"], "vss")]
    for offset, net in enumerate(("nbias", "rfs")):
        x = max(nmos_end, ARRAY * CAP_PITCH) + 3.0 + offset
        channel.connect(x, above, net, "n")
        drops.append((x, above, net))
    rf = draw_rf_network(d, drops)
    spine = min(array["spines"], key=lambda x: abs(x - RF_X - 6.0))
    d.wire("m4", spine, X_BAR_Y, spine, rf.track_y("x"), 0.5)
    d.via(spine, rf.track_y("x"), "m2", "m4")
    rf.extend("x", spine)
    rf.draw()

    pmos_end = draw_pmos_row(d, channel, pmos_top)
    column_x = pmos_end + 1.5
    column_right, column_top = draw_top_source(d, channel, column_x, pmos_top + 0.6)
    row_top = pmos_top + max(device[3] for device in PMOS_ROW) + STUB + 1.6
    d.box("nwell", -0.4, pmos_top + 0.7, column_right, row_top)
    channel.draw()

    # ports
    for net in ("vdd", "vss", "ibn_amp", "ibn_aux"):
        d.label("m2", net, min(channel.reach[net]), channel.track_y(net))
    d.label("m1", "in", DECAP_X, BUS_Y["C"])
    for net in ("fb", "hold"):
        d.label("m2", net, min(rf.reach[net]), rf.track_y(net))

    # inner nets that benches may probe
    for net in ("fgate", "fbias", "nbias", "rfs", "pgate"):
        d.label("m2", net, min(channel.reach[net]), channel.track_y(net))
    for net in ("rfg", "rfm", "rfr", "rfd"):
        d.label("m2", net, min(rf.reach[net]), rf.track_y(net))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    d.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/amp.gds")
