"""Draws the Copmix mixer core (copmix_mixer) as GDS with klayout.db."""

import sys

import klayout.db as db

# SIZES
# Every size of the core comes from here and the placement follows from it.
# Keep it equal to cells/copmix_micromixer.spice, cells/copmix_quad.spice and cells/copmix_mixer.spice.
SIZES = {
    "q_nf": 20,           # Q1 to Q4
    "q_w": 4.0,           # finger width of Q1 to Q4
    "tail_nf": 5,         # T_A and T_B, and the replica unit T_r of one finger
    "tail_w": 4.0,
    "tail_l": 2.0,
    "sw_nf": 10,          # M1 to M4
    "sw_w": 4.0,
    "gate_l": 0.15,
    "rif_w": 1.41,        # R_IF, res_high_po
    "rif_l": 3.9,
    "rd_w": 1.41,         # R_D, res_high_po
    "rd_l": 3.9,
    "rg_w": 0.35,         # gate bias resistors, res_high_po
    "rg_l": 21.0,
    "rs_w": 2.85,         # IF series resistors, res_high_po
    "rs_l": 8.5,
    "rt_w": 0.35,         # tail bias resistor segments, res_high_po
    "rt_l": 52.0,
    "rt_segments": 4,
    "cif_side": 29.0,     # C_IF, cap_mim_m3_1
    "clo_side": 22.0,     # C_LO
    "ccg_side": 30.0,     # C_CG
    "cs_side": 9.0,       # C_SA and C_SB, 0 when not fitted
    "cc_side": 20.0,      # RF coupling capacitors
    "ct_side": 39.6,      # each half of the tail bias capacitor
    "rq_w": 0.35,         # replica gate filter, res_high_po
    "rq_l": 21.0,
    "cq_side": 10.0,
    "rf_w": 0.35,         # mirror gate load, res_high_po in two halves
    "rf_l": 40.0,
    "cx_side": 22.0,      # replica loop capacitor
    "copy_w": 4.0,        # Q2 and Q1 copies and the follower, one finger each
    "mirror_units": (3, 9),   # two-finger units of the diode and output sides of the PMOS mirror
    "mirror_w": 4.0,
    "mirror_l": 1.0,
}

# LAYERS (GDS layer, datatype)
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
SD = 0.31            # source and drain column width
BAR = 0.37           # gate poly bar height
BAR_GAP = 0.34       # diffusion edge to gate bar
EXT_IN = 0.03        # bar segment past its last gate, towards the next segment
EXT_OUT = 0.35       # bar segment past the row's end
TAP_W = 0.41
M3_W = 0.8           # trunk width on met3
M2_W = 0.6           # bus height on met2


def snap(value):
    return round(value / GRID) * GRID


class Core:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        self.sign = 1
        self.swap = False

    def mirrored(self):
        """The same cell seen through a mirror about x = 0."""
        view = Core.__new__(Core)
        view.__dict__.update(self.__dict__)
        view.sign = -self.sign
        return view

    def transposed(self):
        """The same cell with x and y exchanged, so a row drawn along x stands along y."""
        view = Core.__new__(Core)
        view.__dict__.update(self.__dict__)
        view.swap = not self.swap
        return view

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        if self.swap:
            x0, y0, x1, y1 = y0, x0, y1, x1
        x0, x1 = self.sign * x0, self.sign * x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, x, y, text):
        pin = PIN[layer]
        if pin not in self.layers:
            self.layers[pin] = self.layout.layer(*pin)
        self.box(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if self.swap:
            x, y = y, x
        position = db.DVector(snap(self.sign * x), snap(y))
        self.cell.shapes(self.layers[pin]).insert(db.DText(text, db.DTrans(position)))

    def write(self, path):
        self.layout.write(path)

    # CUTS

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fills the box with an array of square cuts, centred."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        ox = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        oy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * pitch
                y = oy + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.box(MET1, x0, y0, x1, y1)
        self.box(MET2, x0, y0, x1, y1)
        self.cuts(VIA1, 0.15, 0.17, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def via2(self, x0, y0, x1, y1):
        self.box(MET2, x0, y0, x1, y1)
        self.box(MET3, x0, y0, x1, y1)
        self.cuts(VIA2, 0.2, 0.2, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def via3(self, x0, y0, x1, y1):
        self.box(MET3, x0, y0, x1, y1)
        self.box(MET4, x0, y0, x1, y1)
        self.cuts(VIA3, 0.2, 0.2, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)

    def stack(self, low, high, x0, y0, x1, y1):
        """Vias and landing pads from metal `low` to metal `high` (1 to 4) over one box."""
        metals = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
        for level in range(low, high + 1):
            self.box(metals[level], x0, y0, x1, y1)
        for level in range(low, high):
            (self.via1, self.via2, self.via3)[level - 1](x0, y0, x1, y1)

    # WIRES

    def hwire(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


# DEVICES

def fingers(core, x0, y0, width, gates, columns, straps=False, length=None, kind="n"):
    """Multi-finger row of kind 'n' or 'p' with every gate contacted at both ends. gates[i] is the net
    of finger i, and a run of fingers on one net shares a bar segment above and below the row. columns
    are the nets of the n + 1 source and drain columns. straps joins the two bars on met1 at both row ends."""
    length = length or SIZES["gate_l"]
    pitch = SD + length
    n = len(gates)
    x1 = x0 + n * pitch + SD
    y1 = y0 + width
    core.box(DIFF, x0, y0, x1, y1)
    core.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # columns
    column_x = []
    count = int((width - 0.12 - 0.17) / 0.34) + 1
    offset = (width - 0.12 - 0.17 - (count - 1) * 0.34) / 2
    for i in range(n + 1):
        cx = x0 + i * pitch + SD / 2
        column_x.append(cx)
        licon_y0 = y0 + 0.06
        for j in range(count):
            y = licon_y0 + offset + j * 0.34
            core.box(LICON, cx - 0.085, y, cx + 0.085, y + 0.17)
        li_y0 = licon_y0 + offset - 0.08
        li_y1 = licon_y0 + offset + (count - 1) * 0.34 + 0.17 + 0.08
        core.box(LI, cx - 0.085, li_y0, cx + 0.085, li_y1)
        core.cuts(MCON, 0.17, 0.19, cx - 0.085, li_y0, cx + 0.085, li_y1)
        core.box(MET1, cx - 0.13, y0 + 0.03, cx + 0.13, y1 - 0.03)

    # gates
    for i in range(n):
        gx = x0 + SD + i * pitch
        core.box(POLY, gx, y0 - BAR_GAP, gx + length, y1 + BAR_GAP)

    # bar segments
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    segments = {"top": [], "bot": []}
    for side, by0 in (("top", y1 + BAR_GAP), ("bot", y0 - BAR_GAP - BAR)):
        by1 = by0 + BAR
        for net, first, last in runs:
            bx0 = x0 + SD + first * pitch - (EXT_OUT if first == 0 else EXT_IN)
            bx1 = x0 + SD + last * pitch + length + (EXT_OUT if last == n - 1 else EXT_IN)
            core.box(POLY, bx0, by0, bx1, by1)
            core.cuts(LICON, 0.17, 0.17, bx0 + 0.08, by0 + 0.1, bx1 - 0.08, by1 - 0.1)
            core.box(LI, bx0, by0, bx1, by1)
            core.cuts(MCON, 0.17, 0.19, bx0 + 0.06, by0 + 0.1, bx1 - 0.06, by1 - 0.1)
            core.box(MET1, bx0, by0 + 0.04, bx1, by1 - 0.04)
            segments[side].append((net, (bx0, by0, bx1, by1)))
        core.box(NPC, segments[side][0][1][0], by0, segments[side][-1][1][2], by1)
    if straps:
        bottom, top = segments["bot"], segments["top"]
        for sx0, sx1, low, high in ((x0 - 0.55, x0 - 0.25, bottom[0][1], top[0][1]),
                                    (x1 + 0.25, x1 + 0.55, bottom[-1][1], top[-1][1])):
            core.box(MET1, sx0, low[1] + 0.04, sx1, high[3] - 0.04)
            for bar in (low, high):
                core.box(MET1, min(sx0, bar[0]), bar[1] + 0.04, max(sx1, bar[2]), bar[3] - 0.04)
    return {"x": column_x, "nets": columns, "box": (x0, y0, x1, y1), "segments": segments}


def bus(core, device, net, y, x0, x1, height=M2_W):
    """Met2 bus across a finger row, with vias down to the columns of its net."""
    core.hwire(MET2, y, x0, x1, height)
    for cx, column_net in zip(device["x"], device["nets"]):
        if column_net == net:
            core.via1(cx - 0.13, y - height / 2, cx + 0.13, y + height / 2)


def ring(core, x0, y0, x1, y1, kind):
    """Tap ring of kind 'p' (p+ in p-well or substrate) or 'n' (n+ in n-well), with li and met1."""
    t = TAP_W
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        core.box(TAP, sx0, sy0, sx1, sy1)
        core.box(LI, sx0, sy0, sx1, sy1)
        core.box(MET1, sx0, sy0, sx1, sy1)
    core.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + t + 0.125)
    core.box(implant, x0 - 0.125, y1 - t - 0.125, x1 + 0.125, y1 + 0.125)
    core.box(implant, x0 - 0.125, y0 - 0.125, x0 + t + 0.125, y1 + 0.125)
    core.box(implant, x1 - t - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    # cuts, kept off the corners
    for sx0, sy0, sx1, sy1 in sides[:2]:
        core.cuts(LICON, 0.17, 0.17, sx0 + t + 0.1, sy0 + 0.12, sx1 - t - 0.1, sy1 - 0.12)
        core.cuts(MCON, 0.17, 0.19, sx0 + t + 0.1, sy0 + 0.12, sx1 - t - 0.1, sy1 - 0.12)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        core.cuts(LICON, 0.17, 0.17, sx0 + 0.12, sy0 + t + 0.1, sx1 - 0.12, sy1 - t - 0.1)
        core.cuts(MCON, 0.17, 0.19, sx0 + 0.12, sy0 + t + 0.1, sx1 - 0.12, sy1 - t - 0.1)


def isolated_well(core, x0, y0, x1, y1):
    """Isolated p-well around the inner box: p-tap ring (body), then the n-well ring with its
    n-taps over the edge of the deep n-well. Returns the inner ring and the n-tap ring boxes."""
    ring(core, x0, y0, x1, y1, "p")
    gap = 0.5
    nx0, ny0, nx1, ny1 = x0 - gap - 1.6, y0 - gap - 1.6, x1 + gap + 1.6, y1 + gap + 1.6
    core.box(NWELL, nx0, ny0, nx1, ny0 + 1.6)
    core.box(NWELL, nx0, ny1 - 1.6, nx1, ny1)
    core.box(NWELL, nx0, ny0, nx0 + 1.6, ny1)
    core.box(NWELL, nx1 - 1.6, ny0, nx1, ny1)
    core.box(DNWELL, nx0 + 0.4, ny0 + 0.4, nx1 - 0.4, ny1 - 0.4)
    tx0, ty0, tx1, ty1 = nx0 + 0.6, ny0 + 0.6, nx1 - 0.6, ny1 - 0.6
    ring(core, tx0, ty0, tx1, ty1, "n")
    return (x0, y0, x1, y1), (tx0, ty0, tx1, ty1), (nx0, ny0, nx1, ny1)


def resistor(core, x, y0, width, length):
    """Vertical res_high_po centred on x. Returns the two head boxes (bottom, top) on met1."""
    head = 2.2
    y1 = y0 + 2 * head + length
    core.box(POLY, x - width / 2, y0, x + width / 2, y1)
    core.box(POLYRES, x - width / 2, y0 + head, x + width / 2, y1 - head)
    core.box(NPC, x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, y1 + 0.095)
    half = max(width / 2 + 0.2, 0.64)
    core.box(RPM, x - half, y0 - 0.2, x + half, y1 + 0.2)
    core.box(PSDM, x - half, y0 - 0.2, x + half, y1 + 0.2)
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for hy0, hy1 in ((y0, y0 + head), (y1 - head, y1)):
        for k in range(slots):
            sx = x - span / 2 + k * 0.71
            if hy0 == y0:
                core.box(LICON, sx, hy0 + 0.08, sx + 0.19, hy0 + 2.08)
            else:
                core.box(LICON, sx, hy1 - 2.08, sx + 0.19, hy1 - 0.08)
        lw = max(width, 0.35) / 2
        core.box(LI, x - lw, hy0, x + lw, hy1)
        core.cuts(MCON, 0.17, 0.19, x - lw + 0.04, hy0 + 0.1, x + lw - 0.04, hy1 - 0.1)
        core.box(MET1, x - lw, hy0, x + lw, hy1)
        heads.append((x - lw, hy0, x + lw, hy1))
    return heads


def strap(view, head, y, x_trunk):
    """A resistor head joined on met2 to a vertical met3 trunk at x_trunk."""
    view.via1(head[0], y - 0.3, head[2], y + 0.3)
    view.hwire(MET2, y, head[0], x_trunk + M3_W / 2, M2_W)
    view.via2(x_trunk - M3_W / 2, y - 0.3, x_trunk + M3_W / 2, y + 0.3)


def mim(core, x0, y0, side, margin=1.0):
    """cap_mim_m3_1 of side x side. Returns the bottom plate (met3) and top plate (met4) boxes."""
    core.box(CAPM, x0, y0, x0 + side, y0 + side)
    bottom = (x0 - margin, y0 - margin, x0 + side + margin, y0 + side + margin)
    core.box(MET3, *bottom)
    core.box(MET4, x0, y0, x0 + side, y0 + side)
    step = 1.6
    count = max(1, int((side - 0.28 - 0.2) / step) + 1)
    offset = (side - (count - 1) * step - 0.2) / 2
    for i in range(count):
        for j in range(count):
            vx = x0 + offset + i * step
            vy = y0 + offset + j * step
            core.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    return bottom, (x0, y0, x0 + side, y0 + side)


# PLACEMENT

PITCH = SD + SIZES["gate_l"]
RING_X = 0.9 + TAP_W           # diffusion to the outer edge of a tap ring
RING_Y = BAR_GAP + BAR + 0.4 + TAP_W
WELL = 0.5 + 1.6               # tap ring to the outer edge of the n-well ring
NEAR = BAR_GAP + BAR / 2       # diffusion edge to the gate line over a bar
FAR = NEAR + M2_W + 0.2        # diffusion edge to the second gate line
RING_Y_SW = FAR + M2_W / 2 + 0.15 + TAP_W


def row_width(count):
    return count * PITCH + SD


def centroid_rows(units):
    """Rows of a common-centroid pair of two-finger units, units of each device. An even count
    fits one ABBA row. An odd count cannot mirror in one row, so it takes two, ABA.. over BAB..,
    each symmetric about the axis."""
    if units % 2 == 0:
        half = ["ABBA"[i % 4] for i in range(units)]
        return [half + half[::-1]]
    return [["AB"[i % 2] for i in range(units)], ["BA"[i % 2] for i in range(units)]]


def bus_levels(width, count):
    """Heights of count met2 buses spread over a finger of the given width."""
    step = (width - 0.6) / (count - 1)
    return [0.3 + i * step for i in range(count)]


def matched_pair(core, y0, width, order, net_a, net_b, x_a, x_b, gate, x_gate, span=0.0):
    """Row of two-finger units in the given order of A and B on a common VSS source, with a dummy
    at each end, in its own p-tap ring at least span wide. The A drains run on met2 to x_a, the B drains to x_b, and both gate bars to x_gate.
    Returns the device and the ring box."""
    gates = ["VSS"]
    columns = ["VSS", "VSS"]
    for unit in order:
        gates += [gate, gate]
        columns += [net_a if unit == "A" else net_b, "VSS"]
    gates.append("VSS")
    columns.append("VSS")
    row = row_width(len(gates))
    dev = fingers(core, -row / 2, y0, width, gates, columns)
    half = max(row / 2 + RING_X, span / 2)
    gx0, gy0, gx1, gy1 = -half, y0 - RING_Y, half, y0 + width + RING_Y
    ring(core, gx0, gy0, gx1, gy1, "p")
    if width > 6:
        levels = {"VSS": (0.8, 4.8, 8.8), net_a: (2.1, 6.1), net_b: (3.4, 7.4)}
    else:
        low, middle, high = bus_levels(width, 3)
        levels = {"VSS": (low,), net_a: (middle,), net_b: (high,)}
    for y in levels["VSS"]:
        bus(core, dev, "VSS", y0 + y, gx0, gx1)
        core.via1(gx0, y0 + y - 0.3, gx0 + TAP_W, y0 + y + 0.3)
        core.via1(gx1 - TAP_W, y0 + y - 0.3, gx1, y0 + y + 0.3)
    for net, x in ((net_a, x_a), (net_b, x_b)):
        for y in levels[net]:
            bus(core, dev, net, y0 + y, min(x - M3_W / 2, -row / 2), max(x + M3_W / 2, row / 2))
            core.via2(x - M3_W / 2, y0 + y - 0.3, x + M3_W / 2, y0 + y + 0.3)
    for side in ("top", "bot"):
        for net, (bx0, by0, bx1, by1) in dev["segments"][side]:
            if net == "VSS":
                edge = gx0 if bx0 < 0 else gx1
                core.box(MET1, min(edge, bx0), by0 + 0.04, max(edge, bx1), by1 - 0.04)
            else:
                core.via1(bx0, by0 + 0.04, bx1, by1 - 0.04)
                core.box(MET2, min(x_gate - M3_W / 2, bx0), by0 + 0.04, max(x_gate + M3_W / 2, bx1), by1 - 0.04)
                core.via2(x_gate - M3_W / 2, by0, x_gate + M3_W / 2, by1)
    return dev, (gx0, gy0, gx1, gy1)


def gate_stub(core, bar, y_to):
    """Takes a gate bar up to met2 and runs met2 straight up or down to y_to."""
    bx0, by0, bx1, by1 = bar
    mid = (bx0 + bx1) / 2
    core.via1(mid - 0.3, by0 + 0.04, mid + 0.3, by1 - 0.04)
    core.box(MET2, mid - 0.3, min(by0, y_to), mid + 0.3, max(by1, y_to))
    return mid


TAIL_RING = BAR_GAP + BAR + 1.2 + TAP_W   # finger end to the outer edge of the tail column's ring
TAIL_VIA = BAR_GAP + BAR + 0.6             # finger end to VBR's vias, beside the VBT bar lines


def tail_column(core, y_vbr, sizes):
    """Draws T_r, T_a and T_b as one column centred on the axis, T_r's VBR column at y_vbr.
    Returns the VBT line's height, the height of the SA and SB lines out of the column, and its ring."""
    view = core.transposed()
    width, length, count = sizes["tail_w"], sizes["tail_l"], sizes["tail_nf"]
    v0 = -width / 2

    # replica unit, drain and gate on VBR
    u_r = y_vbr - SD / 2
    replica = fingers(view, u_r, v0, width, ["VBR"], ["VBR", "VSS"], length=length)
    cx = replica["x"][0]
    view.box(MET1, cx - 0.13, -width / 2 - TAIL_VIA - 0.25, cx + 0.13, width / 2 + TAIL_VIA + 0.25)
    for v in (-width / 2 - TAIL_VIA, width / 2 + TAIL_VIA):
        view.via1(cx - 0.25, v - 0.25, cx + 0.25, v + 0.25)

    # tails, drain columns alternating SA and SB with a single finger at each end
    columns = ["VSS" if i % 2 else ("SA", "SB")[(i // 2) % 2] for i in range(2 * count + 1)]
    assert sum(1 for i in range(2 * count) if "SA" in (columns[i], columns[i + 1])) == count
    u_t = u_r + 2 * SD + length + 1.0
    tails = fingers(view, u_t, v0, width, ["VBT"] * (2 * count), columns, length=length)
    u_end = tails["box"][2]

    # ring, VSS bus and the drain buses
    ring_box = (u_r - RING_X, -width / 2 - TAIL_RING, u_end + RING_X, width / 2 + TAIL_RING)
    ring(view, *ring_box, "p")
    u_exit = ring_box[2] + 0.8
    v_sa, v_vss, v_sb = (v0 + level for level in bus_levels(width, 3))
    for device in (replica, tails):
        bus(view, device, "VSS", v_vss, ring_box[0], ring_box[2])
    for u in (ring_box[0], ring_box[2] - TAP_W):
        view.via1(u, v_vss - 0.3, u + TAP_W, v_vss + 0.3)
    for net, v in (("SA", v_sa), ("SB", v_sb)):
        bus(view, tails, net, v, u_t, u_exit + M2_W / 2)

    # gate bars down to the VBT line
    u_vbt = ring_box[0] - 0.7
    for side in ("top", "bot"):
        for net, (bx0, by0, bx1, by1) in tails["segments"][side]:
            view.via1(bx0, by0 + 0.04, bx1, by1 - 0.04)
            view.box(MET2, u_vbt - M2_W / 2, by0 + 0.04, bx1, by1 - 0.04)
    swapped = (ring_box[1], ring_box[0], ring_box[3], ring_box[2])
    return u_vbt, u_exit, swapped


def replica(core, sizes, x_in, y_in, y_vbr, x_vbr, x_vdd, y_vbcg, xq1):
    """The tail-bias replica on the right of the core, beside C_SB: the gate filter of the Q2 copy, the
    Q2 and Q1 copies, the follower, the PMOS mirror and the loop capacitor. IN comes up at x_in from
    y_in, VBR leaves the tail column at y_vbr and climbs at x_vbr, and VDD is the trunk at -x_vdd."""
    x_vdd = -x_vdd
    w = sizes["copy_w"]

    # RESISTORS
    # R_q, then R_f in two halves joined at the top
    y0 = y_vbr - 0.3
    x_rq = x_vbr + 7.05
    rq = resistor(core, x_rq, y0, sizes["rq_w"], sizes["rq_l"])
    rf = [resistor(core, x_rq + 2.2 * k, y0, sizes["rf_w"], sizes["rf_l"] / 2) for k in (1, 2)]
    core.box(MET1, rf[0][1][0], rf[0][1][1], rf[1][1][2], rf[0][1][3])
    y_line = y_vbr + 1.3
    core.via2(x_in - M3_W / 2, y_in - 0.2, x_in + M3_W / 2, y_in + 0.2)
    core.vwire(MET3, x_in, y_in - 0.2, y_line + 0.3, M3_W)
    core.via2(x_in - M3_W / 2, y_line - 0.3, x_in + M3_W / 2, y_line + 0.3)
    core.hwire(MET2, y_line, x_in, x_rq + 0.2, M2_W)
    core.via1(rq[0][0], y_line - 0.3, rq[0][2], y_line + 0.3)

    # CAPACITORS
    x_cq = x_rq + 6.5 + 1.0
    cq_bottom, cq_top = mim(core, x_cq, y0 + 1.0, sizes["cq_side"])
    x_cx = cq_bottom[2] + 0.4 + 1.0
    cx_bottom, cx_top = mim(core, x_cx, y0 + 1.0, sizes["cx_side"])

    # R_f's ends: the mirror gate climbs on met3 between the two halves, VSS goes onto C_q's bottom plate
    x_mg = x_rq + 3.3
    y_low = y_vbr + 1.3
    core.via1(rf[0][0][0], y_low - 0.3, rf[0][0][2], y_low + 0.3)
    core.hwire(MET2, y_low, rf[0][0][0], x_mg, M2_W)
    core.via2(x_mg - M3_W / 2, y_low - 0.3, x_mg + M3_W / 2, y_low + 0.3)
    core.via1(rf[1][0][0], y_vbr - 0.3, rf[1][0][2], y_vbr + 0.3)
    core.hwire(MET2, y_vbr, rf[1][0][0], cq_bottom[0] + 0.8, M2_W)
    core.via2(cq_bottom[0], y_vbr - 0.3, cq_bottom[0] + 0.8, y_vbr + 0.3)

    # Q1 COPY, ISOLATED WELL
    wx0 = cq_bottom[0] + 0.2
    wy0 = cq_bottom[3] + 1.5
    inner_x0 = wx0 + WELL
    d1x = inner_x0 + RING_X
    d1y = wy0 + WELL + RING_Y
    q1 = fingers(core, d1x, d1y, w, ["VBCG"], ["copy_s", "copy_d"])
    inner, taps, nwell = isolated_well(core, inner_x0, wy0 + WELL, d1x + row_width(1) + RING_X, d1y + w + RING_Y)

    # Q2 COPY AND FOLLOWER, ONE P-TAP RING
    ny0 = nwell[3] + 9.0
    x_q2 = inner_x0 + 0.6
    x_f = x_q2 + 3.5
    q2 = fingers(core, x_q2, ny0, w, ["copy_g"], ["VSS", "copy_s"])
    follower = fingers(core, x_f, ny0, w, ["copy_d"], ["mirror_g", "VDD"])
    ring_n = (x_q2 - RING_X, ny0 - RING_Y, x_f + row_width(1) + RING_X, ny0 + w + RING_Y)
    ring(core, *ring_n, "p")
    y = ny0 + bus_levels(w, 3)[0]
    bus(core, q2, "VSS", y, ring_n[0], x_q2 + SD)
    core.via1(ring_n[0], y - 0.3, ring_n[0] + TAP_W, y + 0.3)

    # PMOS MIRROR
    # Two rows of two-finger units in one n-well, the diode's units spread between the output's.
    diode, output = sizes["mirror_units"]
    units = diode + output
    per_row = (units + 1) // 2
    rows = [["M"] * per_row, ["M"] * (units - per_row)]
    spots = [(0, 2), (0, per_row - 3), (1, (units - per_row) // 2)]
    for row, spot in spots[:diode]:
        rows[row][spot] = "D"
    ml, mw = sizes["mirror_l"], sizes["mirror_w"]
    px0 = cx_bottom[0] + 1.1
    py0 = cx_bottom[3] + 1.0 + RING_Y
    levels = bus_levels(mw, 3)
    mirror_rows = []
    y = py0
    for order in rows:
        columns = ["VDD"]
        for unit in order:
            columns += ["copy_d" if unit == "D" else "VBR", "VDD"]
        dev = fingers(core, px0, y, mw, ["mirror_g"] * (2 * len(order)), columns, straps=True,
                      length=ml, kind="p")
        x1 = dev["box"][2]
        box = (px0 - RING_X, y - RING_Y, x1 + RING_X, y + mw + RING_Y)
        ring(core, *box, "n")
        for net, level in zip(("VDD", "copy_d", "VBR"), levels):
            bus(core, dev, net, y + level, box[0] if net == "VDD" else px0, box[2] if net == "VDD" else x1)
        core.via1(box[0], y + levels[0] - 0.3, box[0] + TAP_W, y + levels[0] + 0.3)
        core.via1(box[2] - TAP_W, y + levels[0] - 0.3, box[2], y + levels[0] + 0.3)
        mirror_rows.append((dev, box))
        y = box[3] - TAP_W + RING_Y
    core.box(NWELL, px0 - RING_X - 0.2, py0 - RING_Y - 0.2, x1 + RING_X + 0.2, box[3] + 0.2)
    for (low, _), (high, _) in zip(mirror_rows, mirror_rows[1:]):
        y_a, y_b = low["box"][3] + NEAR, high["box"][1] - NEAR
        half = (BAR - 0.08) / 2
        core.via1(px0 - 0.55, y_a - half, px0, y_a + half)
        core.via1(px0 - 0.55, y_b - half, px0, y_b + half)
        core.box(MET2, px0 - 0.55, y_a - half, px0, y_b + half)
    x_vbr_riser = px0 + 1.0
    x_cd_riser = px0 + 2.6
    for dev, box in mirror_rows:
        yb = dev["box"][1]
        core.via2(x_vbr_riser - M3_W / 2, yb + levels[2] - 0.3, x_vbr_riser + M3_W / 2, yb + levels[2] + 0.3)
        core.via2(x_cd_riser - M3_W / 2, yb + levels[1] - 0.3, x_cd_riser + M3_W / 2, yb + levels[1] + 0.3)
    first_box = mirror_rows[0][0]["box"]
    y_cd = first_box[1] - RING_Y - 0.2 + 0.4
    y_top = mirror_rows[-1][1][3] + 2.5

    # VBR
    core.hwire(MET2, y_vbr, sizes["tail_w"] / 2 + TAIL_VIA, x_vbr + M3_W / 2, M2_W)
    core.via2(x_vbr - M3_W / 2, y_vbr - 0.3, x_vbr + M3_W / 2, y_vbr + 0.3)
    core.vwire(MET3, x_vbr, y_vbr - 0.3, y_top + 0.3, M3_W)
    core.via2(x_vbr - M3_W / 2, y_top - 0.3, x_vbr + M3_W / 2, y_top + 0.3)
    core.hwire(MET2, y_top, x_vbr, x_vbr_riser + M3_W / 2, M2_W)
    core.via2(x_vbr_riser - M3_W / 2, y_top - 0.3, x_vbr_riser + M3_W / 2, y_top + 0.3)
    core.vwire(MET3, x_vbr_riser, first_box[1] + levels[2] - 0.3, y_top + 0.3, M3_W)

    # COPY_D: Q1 copy's drain, follower gate, diode side of the mirror, C_x
    x_cd = d1x + row_width(1) + RING_X + 0.9
    yq = d1y + levels[2]
    bus(core, q1, "copy_d", yq, d1x, x_cd + M3_W / 2)
    core.via2(x_cd - M3_W / 2, yq - 0.3, x_cd + M3_W / 2, yq + 0.3)
    fbar = follower["segments"]["bot"][0][1]
    y_fg = (fbar[1] + fbar[3]) / 2
    core.vwire(MET3, x_cd, yq - 0.3, y_fg + 0.2, M3_W)
    core.via1(fbar[0], fbar[1] + 0.04, fbar[2], fbar[3] - 0.04)
    core.box(MET2, fbar[0], fbar[1] + 0.04, x_cd + M3_W / 2, fbar[3] - 0.04)
    core.via2(x_cd - M3_W / 2, fbar[1], x_cd + M3_W / 2, fbar[3])
    core.via3(x_cd - M3_W / 2, y_cd - 0.4, x_cd + M3_W / 2, y_cd + 0.4)
    core.hwire(MET4, y_cd, x_cd - M3_W / 2, x_cd_riser + M3_W / 2, M3_W)
    core.via3(x_cd_riser - M3_W / 2, y_cd - 0.4, x_cd_riser + M3_W / 2, y_cd + 0.4)
    core.vwire(MET3, x_cd_riser, y_cd - 0.4, mirror_rows[-1][0]["box"][1] + levels[1] + 0.3, M3_W)
    core.vwire(MET4, x_cd_riser, cx_top[3] - 1.0, y_cd + 0.4, M3_W)

    # COPY_S: Q2 copy's drain to the Q1 copy's source and body
    x_cs = d1x - 0.41
    yq = d1y + levels[0]
    core.via1(inner[0], yq - 0.3, inner[0] + TAP_W, yq + 0.3)
    bus(core, q1, "copy_s", yq, inner[0], max(x_cs + M3_W / 2, d1x + SD))
    core.via2(x_cs - M3_W / 2, yq - 0.3, x_cs + M3_W / 2, yq + 0.3)
    yq2 = ny0 + levels[1]
    bus(core, q2, "copy_s", yq2, x_q2, x_cs + M3_W / 2)
    core.via2(x_cs - M3_W / 2, yq2 - 0.3, x_cs + M3_W / 2, yq2 + 0.3)
    core.vwire(MET3, x_cs, d1y + levels[0] - 0.3, yq2 + 0.3, M3_W)

    # COPY_G: R_q's top, C_q's top plate, Q2 copy's gate
    x_cg = x_rq + 5.7
    y_cg = rq[1][1] + 0.4
    core.via1(rq[1][0], y_cg - 0.3, rq[1][2], y_cg + 0.3)
    core.hwire(MET2, y_cg, rq[1][0], x_cg, M2_W)
    core.via2(x_cg - M3_W / 2, y_cg - 0.3, x_cg + M3_W / 2, y_cg + 0.3)
    gbar = q2["segments"]["bot"][0][1]
    y_g2 = (gbar[1] + gbar[3]) / 2
    y_plate = cq_top[1] + sizes["cq_side"] / 2
    core.vwire(MET3, x_cg, y_plate - 0.4, y_g2 + 0.2, M3_W)
    core.via3(x_cg - M3_W / 2, y_plate - 0.4, x_cg + M3_W / 2, y_plate + 0.4)
    core.hwire(MET4, y_plate, x_cg, cq_top[0] + 1.0, M3_W)
    core.via1(gbar[0], gbar[1] + 0.04, gbar[2], gbar[3] - 0.04)
    core.box(MET2, x_cg - M3_W / 2, gbar[1] + 0.04, gbar[2], gbar[3] - 0.04)
    core.via2(x_cg - M3_W / 2, gbar[1], x_cg + M3_W / 2, gbar[3])

    # MIRROR GATE: R_f's end, follower source, the mirror's bars
    y_mg = first_box[1] - NEAR
    core.vwire(MET3, x_mg, y_low - 0.3, y_mg + 0.3, M3_W)
    core.via2(x_mg - M3_W / 2, y_mg - 0.3, x_mg + M3_W / 2, y_mg + 0.3)
    bar_height = BAR - 0.08
    core.hwire(MET2, y_mg, x_mg, px0, bar_height)
    core.via1(px0 - 0.55, y_mg - bar_height / 2, px0, y_mg + bar_height / 2)
    x_fs = x_f + SD / 2
    x_mgf = d1x + 1.19
    yf = ny0 + levels[0]
    bus(core, follower, "mirror_g", yf, x_mgf - M3_W / 2, x_fs + 0.13)
    core.via2(x_mgf - M3_W / 2, yf - 0.3, x_mgf + M3_W / 2, yf + 0.3)
    core.vwire(MET3, x_mgf, y_mg - 0.3, yf + 0.3, M3_W)
    core.via2(x_mgf - M3_W / 2, y_mg - 0.3, x_mgf + M3_W / 2, y_mg + 0.3)

    # VDD: the mirror's ring, the follower's drain, the Q1 copy's n-well
    y_vdd = mirror_rows[0][1][3] - TAP_W / 2
    core.hwire(MET2, y_vdd, x_vdd - M3_W / 2, mirror_rows[0][1][0] + TAP_W, M2_W)
    core.via2(x_vdd - M3_W / 2, y_vdd - 0.3, x_vdd + M3_W / 2, y_vdd + 0.3)
    core.via1(mirror_rows[0][1][0], y_vdd - 0.3, mirror_rows[0][1][0] + TAP_W, y_vdd + 0.3)
    x_v = x_cd + 2.4
    yf = ny0 + levels[2]
    bus(core, follower, "VDD", yf, x_f, x_v + M3_W / 2)
    core.via2(x_v - M3_W / 2, yf - 0.3, x_v + M3_W / 2, yf + 0.3)
    y_well = taps[3] - TAP_W / 2
    core.hwire(MET2, y_well, taps[2] - TAP_W, x_v + M3_W / 2, M2_W)
    core.via1(taps[2] - TAP_W, y_well - 0.3, taps[2], y_well + 0.3)
    core.via2(x_v - M3_W / 2, y_well - 0.3, x_v + M3_W / 2, y_well + 0.3)
    core.vwire(MET3, x_v, y_well - 0.3, yf + 0.3, M3_W)
    core.via2(x_v - M3_W / 2, y_vdd - 0.3, x_v + M3_W / 2, y_vdd + 0.3)

    # VB_CG to the Q1 copy's gate, up a trunk right of Q4
    x_cg_trunk = -xq1 + 6.0
    gbar = q1["segments"]["bot"][0][1]
    y_g1 = (gbar[1] + gbar[3]) / 2
    core.hwire(MET2, y_vbcg, -xq1, x_cg_trunk + M3_W / 2, M2_W)
    core.via2(x_cg_trunk - M3_W / 2, y_vbcg - 0.3, x_cg_trunk + M3_W / 2, y_vbcg + 0.3)
    core.vwire(MET3, x_cg_trunk, y_vbcg - 0.3, y_g1 + 0.2, M3_W)
    core.via2(x_cg_trunk - M3_W / 2, gbar[1], x_cg_trunk + M3_W / 2, gbar[3])
    core.via1(gbar[0], gbar[1] + 0.04, gbar[2], gbar[3] - 0.04)
    core.box(MET2, x_cg_trunk - M3_W / 2, gbar[1] + 0.04, gbar[2], gbar[3] - 0.04)
    core.box(MET3, cq_bottom[2], cq_bottom[1], cx_bottom[0], cq_bottom[1] + 1.0)
    return max(box[3], y_top + 0.3), cx_bottom, ring_n


def draw(sizes=SIZES):
    core = Core("copmix_mixer")
    q_units = sizes["q_nf"] // 2
    q_w, sw_w = sizes["q_w"], sizes["sw_w"]

    # Q2 AND Q3 COMMON CENTROID
    x_in = -row_width(2 * q_units * 2 + 2) / 2 - RING_X - 1.2 - M3_W / 2
    (order,) = centroid_rows(q_units)
    mirror_dev, (gx0, gy0, gx1, gy1) = matched_pair(core, 0, q_w, order, "IN", "MB", x_in, -x_in, "IN", x_in)
    core.label(MET1, 0, gy0 + TAP_W / 2, "VSS")
    core.vwire(MET3, x_in, -BAR_GAP - BAR, q_w, M3_W)
    core.vwire(MET3, -x_in, 0, q_w, M3_W)
    core.label(MET3, x_in, q_w / 2, "IN")
    core.label(MET3, -x_in, q_w / 2, "MB")
    bar = mirror_dev["segments"]["top"][1][1]
    x_riser = -x_in + M3_W + 0.375
    core.box(MET2, bar[2] - 0.5, bar[1] + 0.04, x_riser + M3_W / 2, bar[3] - 0.04)
    core.via2(x_riser - M3_W / 2, bar[1], x_riser + M3_W / 2, bar[3])

    # VB_CG LINE
    y_vbcg = -RING_Y - WELL - 1.2
    q_width = row_width(sizes["q_nf"])
    xq1 = x_in - M3_W / 2 - 1.4 - WELL - RING_X
    core.hwire(MET2, y_vbcg, xq1 - q_width / 2 - 0.3, -xq1 + q_width / 2 + 0.3, M2_W)
    core.label(MET2, 0, y_vbcg, "VBCG")

    # Q1 AND Q4, ISOLATED WELLS
    # Drawn once and mirrored, so the two branches see the same layout.
    branch = {1: ("IN", "DA"), -1: ("MB", "DB")}
    cs_bottoms = {}
    source_low, drain_level, source_high = bus_levels(q_w, 3)
    for sign, view in ((1, core), (-1, core.mirrored())):
        source, drain = branch[sign]
        x0 = xq1 - q_width
        columns = [source if i % 2 == 0 else drain for i in range(sizes["q_nf"] + 1)]
        dev = fingers(view, x0, 0, q_w, ["VBCG"] * sizes["q_nf"], columns, straps=True)
        inner, taps, nwell = isolated_well(view, x0 - RING_X, -RING_Y, xq1 + RING_X, q_w + RING_Y)
        x_sa = nwell[0] - 1.4
        x_da = x_sa - 2.0
        x_vdd = x_sa - 4.0
        for y in (source_low, source_high):
            bus(view, dev, source, y, x0, x_in + M3_W / 2)
            view.via1(inner[2] - TAP_W, y - 0.3, inner[2], y + 0.3)
            view.via2(x_in - M3_W / 2, y - 0.3, x_in + M3_W / 2, y + 0.3)
        bus(view, dev, drain, drain_level, x_da - M3_W / 2, xq1)
        view.via2(x_da - M3_W / 2, drain_level - 0.3, x_da + M3_W / 2, drain_level + 0.3)
        view.label(MET3, x_da, drain_level, drain)
        gate_stub(view, dev["segments"]["bot"][0][1], y_vbcg)
        view.hwire(MET2, -2.0, x_vdd - M3_W / 2, taps[0] + TAP_W, M2_W)
        view.via1(taps[0], -2.3, taps[0] + TAP_W, -1.7)
        view.via2(x_vdd - M3_W / 2, -2.3, x_vdd + M3_W / 2, -1.7)

        # DRAIN LOADS
        x_rd = x_vdd - 2.0
        low, high = resistor(view, x_rd, 0, sizes["rd_w"], sizes["rd_l"])
        y = (low[1] + low[3]) / 2
        strap(view, low, y, x_da)
        y_rd = (high[1] + high[3]) / 2
        strap(view, high, y_rd, x_vdd)
        view.vwire(MET3, x_da, y_vbcg - 1.4, drain_level + 0.3, M3_W)

        # C_SA AND C_SB
        cs_side = sizes["cs_side"]
        if cs_side > 0:
            x_cs = x_rd - max(sizes["rd_w"] / 2 + 0.2, 0.64) - 2.5 - cs_side
            y_cs = 0.5
            bottom, top = mim(view, x_cs, y_cs, cs_side)
            y = y_cs + cs_side / 2
            view.hwire(MET4, y, top[2] - 1.0, x_sa + M3_W / 2, M3_W)
            view.via3(x_sa - M3_W / 2, y - M3_W / 2, x_sa + M3_W / 2, y + M3_W / 2)
            cs_bottoms[sign] = bottom

    # TAIL BIAS RESISTOR
    # The R_bt segments step right from VBR's end, joined on met1 at alternate ends, over C_SA. With an
    # even count VBT leaves from the last bottom head too, above VBR's line.
    x_rt = x_rd - 2.5
    x_vbt = x_rt + 0.9
    count = sizes["rt_segments"]
    y_rt = (cs_bottoms[1][3] if cs_bottoms else 2 * 2.2 + sizes["rd_l"]) + 0.5
    y_vbr = y_rt + 0.3
    segments = [resistor(core, x_rt - 2.2 * (count - 1 - k), y_rt, sizes["rt_w"], sizes["rt_l"])
                for k in range(count)]
    head = segments[0][0]
    core.via1(head[0], y_vbr - 0.3, head[2], y_vbr + 0.3)
    for k in range(count - 1):
        near, far = segments[k][1 - k % 2], segments[k + 1][1 - k % 2]
        core.box(MET1, near[0], near[1], far[2], near[3])
    head = segments[-1][count % 2]
    y_bt = head[1] + 1.2 if count % 2 == 0 else (head[1] + head[3]) / 2
    core.via1(head[0], y_bt - 0.3, head[2], y_bt + 0.3)
    core.hwire(MET2, y_bt, head[0], x_vbt, M2_W)
    core.via2(x_vbt - M3_W / 2, y_bt - 0.3, x_vbt + M3_W / 2, y_bt + 0.3)

    # TAILS
    # T_A, T_B and the replica unit T_r stand as one column of horizontal fingers across the axis, so every
    # finger's centre is on it. T_r's drain and gate sit on VBR's line, the tails follow in A B A B A B
    # drain order, and their gate bars run down to the VBT line under the column.
    y_vbt, y_exit, tail_ring = tail_column(core, y_vbr, sizes)
    core.hwire(MET2, y_vbt, x_vbt - M3_W / 2, -x_vbt + M3_W / 2, M2_W)
    core.label(MET2, 0, y_vbt, "VBT")
    x_tv = sizes["tail_w"] / 2 + TAIL_VIA
    core.hwire(MET2, y_vbr, segments[0][0][0], -x_tv, M2_W)
    core.label(MET2, -x_tv - 1.0, y_vbr, "VBR")
    for sign, view in ((1, core), (-1, core.mirrored())):
        view.via2(x_vbt - M3_W / 2, y_vbt - 0.3, x_vbt + M3_W / 2, y_vbt + 0.3)
        view.hwire(MET2, y_exit, x_sa - M3_W / 2, -1.4, M2_W)
        view.via2(x_sa - M3_W / 2, y_exit - 0.3, x_sa + M3_W / 2, y_exit + 0.3)
    for x in (-tail_ring[2] + TAP_W / 2, tail_ring[2] - TAP_W / 2):
        core.vwire(MET1, x, gy1 - TAP_W, tail_ring[1] + TAP_W, 0.3)

    # TAIL BIAS REPLICA
    replica_top, cx_bottom, ring_n = replica(core, sizes, x_riser, (bar[1] + bar[3]) / 2, y_vbr, -x_da, x_vdd, y_vbcg, xq1)

    # SWITCH PAIRS, ISOLATED WELLS
    # Pair A holds M1 (GP, drain_p) and M2 (GN, drain_n) in alternate two-finger units, pair B
    # mirrors it with M3 (GP, drain_n) and M4 (GN, drain_p). Each gate line meets its mirror on the axis.
    # Above the row GP takes the near line and GN the far one, below it the other way round, and the
    # source buses lie between the gate lines and the IF buses. The IF buses swap heights from pair A to
    # pair B, so each IF node runs once on the GP side of the row and once on the GN side.
    x_lo = 3.0                      # GP and GN trunks, one each side of the axis
    sw_width = row_width(2 * sizes["sw_nf"])
    xs1 = -(x_lo + M3_W / 2 + 1.0 + WELL + RING_X)
    ys0 = max(tail_ring[3], y_exit + 0.3) + 3.0 + WELL + RING_Y_SW
    source_low, level_low, level_high, source_high = bus_levels(sw_w, 4)
    pair = {1: ("SA", "IFP", "IFN"), -1: ("SB", "IFN", "IFP")}
    lines = {"top": {"GP": ys0 + sw_w + NEAR, "GN": ys0 + sw_w + FAR},
             "bot": {"GN": ys0 - NEAR, "GP": ys0 - FAR}}
    for sign, view in ((1, core), (-1, core.mirrored())):
        source, gp_drain, gn_drain = pair[sign]
        x0 = xs1 - sw_width
        gates, columns = [], [source]
        for k in range(sizes["sw_nf"]):
            gate, drain = ("GP", gp_drain) if k % 2 == 0 else ("GN", gn_drain)
            gates += [gate, gate]
            columns += [drain, source]
        dev = fingers(view, x0, ys0, sw_w, gates, columns)
        inner, taps, nwell = isolated_well(view, x0 - RING_X, ys0 - RING_Y_SW, xs1 + RING_X,
                                           ys0 + sw_w + RING_Y_SW)
        for y in (source_low, source_high):
            bus(view, dev, source, ys0 + y, x_sa - M3_W / 2, xs1)
            view.via1(inner[0], ys0 + y - 0.3, inner[0] + TAP_W, ys0 + y + 0.3)
            view.via2(x_sa - M3_W / 2, ys0 + y - 0.3, x_sa + M3_W / 2, ys0 + y + 0.3)
        # IF buses, drain_n under drain_p in pair A and the other way round in pair B
        for net, level in ((gn_drain, level_low), (gp_drain, level_high)):
            end = M3_W / 2 if net == "IFP" else -M3_W / 2 - 0.4
            bus(view, dev, net, ys0 + level, x0, end)
        for side, sign_y in (("top", 1), ("bot", -1)):
            near_net = "GP" if side == "top" else "GN"
            for net, (bx0, by0, bx1, by1) in dev["segments"][side]:
                y_line = lines[side][net]
                if net == near_net:
                    view.via1(bx0, by0 + 0.04, bx1, by1 - 0.04)
                else:
                    view.box(MET1, bx0, by0 + 0.04, bx1, y_line + sign_y * M2_W / 2)
                    view.via1(bx0, y_line - M2_W / 2, bx1, y_line + M2_W / 2)
            first = dev["segments"][side][0][1][0]
            for y_line in lines[side].values():
                view.hwire(MET2, y_line, first, 0, M2_W)
        view.vwire(MET3, x_sa, y_vbcg - 3.0, ys0 + source_high + 0.3, M3_W)
        view.label(MET3, x_sa, ys0 + source_high, source)
        view.hwire(MET2, ys0 - 3.0, x_vdd - M3_W / 2, taps[0] + TAP_W, M2_W)
        view.via1(taps[0], ys0 - 3.3, taps[0] + TAP_W, ys0 - 2.7)
        view.via2(x_vdd - M3_W / 2, ys0 - 3.3, x_vdd + M3_W / 2, ys0 - 2.7)
    pair_top = nwell[3]

    # LO SECTION
    # The GP and GN trunks run up from the gate lines to the LO capacitors as mirror images, and
    # the IF trunks go up the axis between them (drain_p on met3, drain_n on met4 above it), so
    # each IF node sees both LO phases alike.
    lo_side = sizes["clo_side"]
    pad = pair_top + 1.5
    y_lo = pad + 2.2
    x_rg = -(x_lo - 0.5 + lo_side + 1.0 + 1.5)
    rg_y0 = pad + 0.3 - 1.1
    for sign, view, lo_net, gate_net in ((1, core, "LOP", "GP"), (-1, core.mirrored(), "LON", "GN")):
        view.vwire(MET3, -x_lo, lines["bot"]["GP"] - M2_W / 2, pad + M3_W, M3_W)
        for y_line in (lines["bot"][gate_net], lines["top"][gate_net]):
            view.via2(-x_lo - M3_W / 2, y_line - M2_W / 2, -x_lo + M3_W / 2, y_line + M2_W / 2)
        view.via3(-x_lo - M3_W / 2, pad, -x_lo + M3_W / 2, pad + M3_W)
        view.vwire(MET4, -x_lo, pad, y_lo + 1.0, M3_W)
        view.label(MET3, -x_lo, pad + 0.4, gate_net)
        bottom, top = mim(view, -(x_lo - 0.5) - lo_side, y_lo, lo_side)
        view.label(MET3, -(x_lo - 0.5) - lo_side / 2, y_lo - 0.5, lo_net)
        low, high = resistor(view, x_rg, rg_y0, sizes["rg_w"], sizes["rg_l"])
        view.via2(-x_lo - M3_W / 2, pad, -x_lo + M3_W / 2, pad + M2_W)
        view.hwire(MET2, pad + 0.3, low[0], -x_lo, M2_W)
        view.via1(low[0], pad, low[2], pad + M2_W)
        y_vbsw = (high[1] + high[3]) / 2
        view.via1(high[0], y_vbsw - 0.3, high[2], y_vbsw + 0.3)
    core.hwire(MET2, y_vbsw, x_rg, -x_rg, M2_W)
    core.label(MET2, x_rg + 2.0, y_vbsw, "VBSW")
    lo_top = bottom[3]

    # IF TRUNKS
    # The IF buses cross over on the axis. drain_p takes both of its buses into the met3 trunk,
    # and drain_n steps up to a met4 plate over the crossing from one side of it each.
    y_low, y_high = ys0 + level_low, ys0 + level_high
    y_res = lo_top + 8.5
    y_if = y_res + 1.1
    for y in (y_low, y_high):
        core.via2(-M3_W / 2, y - 0.3, M3_W / 2, y + 0.3)
    core.vwire(MET3, 0, y_low - 0.3, y_if + 0.4, M3_W)
    core.hwire(MET3, y_if, -2.0, 0, M3_W)
    core.label(MET3, 0, y_high + 1.0, "drain_p")
    for x, y in ((-1.2, y_low), (1.2, y_high)):
        core.via2(x - M3_W / 2, y - 0.3, x + M3_W / 2, y + 0.3)
        core.via3(x - M3_W / 2, y - 0.3, x + M3_W / 2, y + 0.3)
    core.box(MET4, -1.6, y_low - 0.3, 1.6, y_high + 0.3)
    core.vwire(MET4, 0, y_high, y_if + 0.4, M3_W)
    core.hwire(MET4, y_if, 0, 2.0, M3_W)
    core.label(MET4, 0, y_high + 2.0, "drain_n")

    # IF LOADS
    # Everything here that leaves the axis stays more than 8 um (Magic's coupling halo) from the LO lines.
    if_side = sizes["cif_side"]
    x_rif = -4.2
    half_rif = max(sizes["rif_w"] / 2 + 0.2, 0.64)
    x_rs = x_rif - half_rif - 1.0 - max(sizes["rs_w"] / 2 + 0.2, 0.64)
    bottoms = {}
    for sign, view in ((1, core), (-1, core.mirrored())):
        view.stack(2, 4, -2.0 - M3_W / 2, y_if - M3_W / 2, -2.0 + M3_W / 2, y_if + M3_W / 2)
        rif = resistor(view, x_rif, y_res, sizes["rif_w"], sizes["rif_l"])
        rs = resistor(view, x_rs, y_res, sizes["rs_w"], sizes["rs_l"])
        view.hwire(MET2, y_if, rs[0][0], -2.0, M2_W)
        for head in (rif[0], rs[0]):
            view.via1(head[0], y_if - 0.3, head[2], y_if + 0.3)
        head = rif[1]
        y_vdd = (head[1] + head[3]) / 2
        view.via1(head[0], y_vdd - 0.3, head[2], y_vdd + 0.3)
        high = rs[1]
        view.via1(high[0], high[1], high[2], high[1] + 0.6)
        view.via2(x_rs - M3_W / 2, high[1], x_rs + M3_W / 2, high[1] + 0.6)
        view.vwire(MET3, x_rs, high[1], high[1] + 2.0, M3_W)
        view.label(MET3, x_rs, high[1] + 1.4, "IFP" if sign == 1 else "IFN")
        x_cif = x_vbt - max(sizes["rt_w"] / 2 + 0.2, 0.64) - 3.0 - if_side
        bottom, top = mim(view, x_cif, max(y_if + 2.0 - if_side, replica_top + 1.5), if_side)
        bottoms[sign] = bottom
        view.hwire(MET4, y_if, top[2] - 1.0, -2.0, M3_W)
    core.hwire(MET2, y_vdd, x_vdd - M3_W / 2, -x_vdd + M3_W / 2, M2_W)
    core.label(MET2, 0, y_vdd, "VDD")
    for x in (x_vdd, -x_vdd):
        core.vwire(MET3, x, -2.3, y_vdd + 0.3, M3_W)
        core.via2(x - M3_W / 2, y_vdd - 0.3, x + M3_W / 2, y_vdd + 0.3)

    # VB_CG DECOUPLING
    cg_side = sizes["ccg_side"]
    y_cg = y_vbcg - 0.3 - 0.4 - 1.2 - 1.0 - cg_side - 0.6
    x_pad = -(q_width / 2 + 2.0)
    mim(core, -cg_side / 2, y_cg, cg_side)
    core.vwire(MET4, x_pad, y_cg + cg_side - 1.0, y_vbcg + 0.4, M3_W)
    core.via3(x_pad - M3_W / 2, y_vbcg - 0.4, x_pad + M3_W / 2, y_vbcg + 0.4)
    core.via2(x_pad - M3_W / 2, y_vbcg - 0.3, x_pad + M3_W / 2, y_vbcg + 0.3)
    core.vwire(MET3, 0, y_cg + cg_side, -RING_Y + TAP_W, 1.2)
    core.stack(1, 3, -0.6, -RING_Y, 0.6, -RING_Y + TAP_W)

    # RF COUPLING
    # Bottom plates on SA and SB, where those trunks end. The drains come down onto the top plates on met4.
    cc_side = sizes["cc_side"]
    x_cc = -(cg_side / 2 + 4.0) - cc_side
    for view in (core, core.mirrored()):
        mim(view, x_cc, y_cg + cg_side - cc_side, cc_side)
        view.via3(x_da - M3_W / 2, y_vbcg - 1.4, x_da + M3_W / 2, y_vbcg - 0.6)
        view.vwire(MET4, x_da, y_cg + cg_side - 1.0, y_vbcg - 0.6, M3_W)

    # TAIL BIAS CAPACITORS
    # One half in each lower corner. The VBT trunk comes down beside C_SA and enters the top plate from the side.
    ct_side = sizes["ct_side"]
    y_top = (cs_bottoms[1][1] if cs_bottoms else 0.0) - 1.4
    x_right = x_cc - 1.0 - 0.5 - 1.0
    ct_bottoms = {}
    for sign, view in ((1, core), (-1, core.mirrored())):
        view.vwire(MET3, x_vbt, y_top + 1.4, max(y_vbt, y_bt) + 0.3, M3_W)
        view.via3(x_vbt - M3_W / 2, y_top + 1.4, x_vbt + M3_W / 2, y_top + 1.4 + M3_W)
        view.vwire(MET4, x_vbt, y_top - 0.9, y_top + 1.4 + M3_W, M3_W)
        view.hwire(MET4, y_top - 0.5, x_right - 1.0, x_vbt, M3_W)
        ct_bottoms[sign], top = mim(view, x_right - ct_side, y_top - ct_side, ct_side)

    # SUBSTRATE RING
    # Kept symmetric about the axis, so every mirrored strap meets it at -ox1.
    box = core.cell.dbbox()
    ox1 = max(-box.left, box.right) + 1.5
    oy0, oy1 = box.bottom - 1.5, box.top + 1.5
    ring(core, -ox1, oy0, ox1, oy1, "p")
    for sign, view in ((1, core), (-1, core.mirrored())):
        for bottom in (ct_bottoms[sign], cs_bottoms.get(sign), bottoms[sign]):
            if bottom is None:
                continue
            y = (bottom[1] + bottom[3]) / 2
            view.hwire(MET3, y, -ox1, bottom[0], 2.0)
            view.stack(1, 3, -ox1, y - 1.0, -ox1 + TAP_W, y + 1.0)
    y = (cx_bottom[1] + cx_bottom[3]) / 2
    core.hwire(MET3, y, cx_bottom[2], ox1, 2.0)
    core.stack(1, 3, ox1 - TAP_W, y - 1.0, ox1, y + 1.0)

    # the replica's p-tap ring up to C_IF's bottom plate
    x = (ring_n[0] + ring_n[2]) / 2
    y = bottoms[-1][1] + 0.45
    core.vwire(MET1, x, ring_n[3] - TAP_W, y + 0.35, 0.6)
    core.stack(1, 3, x - M3_W / 2, y - 0.35, x + M3_W / 2, y + 0.35)
    core.vwire(MET3, 0, oy0, y_cg, 2.0)
    core.stack(1, 3, -1.0, oy0, 1.0, oy0 + TAP_W)
    return core


def main():
    core = draw()
    core.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/copmix_mixer.gds")


if __name__ == "__main__":
    main()
