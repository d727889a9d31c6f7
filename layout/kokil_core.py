import math
import os
import sys

import klayout.db as db

# SIZES THAT FOLLOW THE SCHEMATIC
# Parts of the schematic that may still change are kept here.
NEUT_SIDE = 1.55       # side of each neutralisation MIM, um (xcn1, xcn2)
REF_STACK = 8          # series 2 x 4 um nfet units of the DAC reference on vbn (xmr0a...)
REF_W, REF_L = 2.0, 4.0
REF_SPLIT = 4          # gates per diffusion strip of that stack
MIRROR_W, MIRROR_L = 1.0, 8.0   # PMOS 1:1 mirror of the DAC reference (xmr1, xmr2)
DIODE_UNITS = 16       # unit sources in the DAC diode (xmd*)
UNIT_W, UNIT_L = 1.0, 6.0       # DAC unit source
SWITCH_W, SWITCH_L = 0.42, 0.15  # DAC steering switches
DAC_COLUMNS = 8        # units in one row of the DAC array, dummies aside
CS_SIDE = 11.0         # sense units (Cs and Cr), two each
CO_SIDE = 12.0         # preamp output pole capacitors
CDSUB_SIDE, CDPM_SIDE = 1.43, 3.01  # dummy electrode

# LAYERS (GDS number, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, LVTN, CAPM = (93, 44), (94, 20), (95, 20), (125, 44), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

GRID = 0.005
SHIELD = "shield"      # a level of an order that holds a vss track across the whole stack
SD = 0.29              # source/drain length with one contact column (the schematic's ad = 0.29 w)
SD_SPLIT = 0.35        # between two short gates of different nets, so that their heads clear
TRACK_PITCH = 0.5      # met2 tracks, 0.3 wide
SPINE_PITCH = 0.9      # met3 spines, 0.4 wide
M4_PITCH = 0.9         # met4 lines above the stack, 0.4 wide

layout = top = None
_index = {}


def start(name):
    """A new layout with the top cell that the drawing helpers below draw into."""
    global layout, top, _index
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    _index = {}


def snap(value):
    """The nearest point of the 5 nm grid."""
    return round(value / GRID) * GRID


def down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def _dbu(value):
    units = round(value * 1000)
    if units % 5 or abs(units - value * 1000) > 0.01:
        raise ValueError(f"{value} is off the 5 nm grid")
    return units


def layer(spec):
    if spec not in _index:
        _index[spec] = layout.layer(*spec)
    return _index[spec]


def rect(spec, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(layer(spec)).insert(db.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)))


def label(spec, text, x, y):
    top.shapes(layer(LABEL[spec])).insert(db.Text(text, db.Trans(_dbu(snap(x)), _dbu(snap(y)))))


def cuts(spec, x0, y0, x1, y1, size, space):
    """An array of square cuts, centred in the box, as many as fit."""
    count = [max(1, int((span - size) / (size + space) + 1e-6) + 1) for span in (x1 - x0, y1 - y0)]
    start = [down(low + (span - n * size - (n - 1) * space) / 2) for low, span, n in zip((x0, y0), (x1 - x0, y1 - y0), count)]
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = start[0] + i * (size + space), start[1] + j * (size + space)
            rect(spec, x, y, x + size, y + size)


# VIAS

def via12(x, y):
    """via1 centred on (x, y); the caller draws met1 and met2 around it."""
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via23(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via34(x, y):
    rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack_3_4(x, y):
    """A via3 from a met3 spine end up to met4, with landing pads on both."""
    via34(x, y)
    rect(MET3, x - 0.2, y - 0.35, x + 0.2, y + 0.35)
    rect(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# MIM UNIT

def mim(x0, y0, w, l, pad="C", size=2.0):
    """A cap_mim_m3_1 of w x l: capm with a met4 contact pad of up to size x size on one side
    (L, R, B, T) or in the centre (C), joined to the capm by via3 cuts. The rest of the top plate
    is the capm alone, so no met4 lies over it: met4 there would add nothing real, and Magic
    would count it as met4 over met3. The caller draws the met3 bottom plate, at least 0.14 um
    around the capm. Returns the pad's box."""
    rect(CAPM, x0, y0, x0 + w, y0 + l)
    a, b = min(size, w), min(size, l)
    xc, yc = snap(x0 + w / 2), snap(y0 + l / 2)
    px = {"L": x0, "R": x0 + w - a}.get(pad, snap(xc - a / 2))
    py = {"B": y0, "T": y0 + l - b}.get(pad, snap(yc - b / 2))
    rect(MET4, px, py, px + a, py + b)
    cuts(VIA3, px + 0.25, py + 0.25, px + a - 0.25, py + b - 0.25, 0.2, 0.2)
    return px, py, px + a, py + b


# TRANSISTOR ROWS

class Island:
    """One diffusion strip: nets = [sd, gate, sd, gate, ..., sd], all gates w x l."""

    def __init__(self, nets, w, l, lvt=False, well=None, name="", split=False):
        """split: short gates are spaced as if on different nets, so that a dummy matches its device."""
        if len(nets) % 2 == 0 or len(nets) < 3:
            raise ValueError(f"{name}: nets alternate source/drain and gate")
        self.nets, self.w, self.l, self.lvt, self.well, self.name = list(nets), w, l, lvt, well, name
        self.tied = len(set(nets)) == 1
        gates = self.nets[1::2]
        self.sd = [SD] + [SD_SPLIT if l < 0.27 and (split or gates[i] != gates[i + 1]) else SD
                          for i in range(len(gates) - 1)] + [SD]
        self.width = snap(sum(self.sd) + l * len(gates))
        self.x0 = 0.0

    def columns(self):
        """(net, centre x) of each source/drain column."""
        x, found = self.x0, []
        for i, length in enumerate(self.sd):
            found.append((self.nets[2 * i], snap(x + length / 2)))
            x += length + self.l
        return found

    def gates(self):
        """(net, left x) of each gate."""
        x, found = self.x0, []
        for i in range(len(self.sd) - 1):
            x += self.sd[i]
            found.append((self.nets[2 * i + 1], snap(x)))
            x += self.l
        return found

    def runs(self):
        """Runs of neighbouring gates on one net: (net, first index, last index)."""
        found = []
        for i, (net, _) in enumerate(self.gates()):
            if found and found[-1][0] == net:
                found[-1][2] = i
            else:
                found.append([net, i, i])
        return found


class Row:
    """Islands of one kind side by side, centred on x = 0, with one tap rail a well."""

    def __init__(self, kind, items, name, space_below=0.0, order=(), gate_order=()):
        """order and gate_order: source/drain and gate tracks that take the lowest levels, one level
        a group of net names or SHIELD, so that mirrored nets can be given alternate places from
        row to row. A level that holds a named net takes no other."""
        self.kind, self.name, self.space_below = kind, name, space_below
        self.order, self.gate_order = order, gate_order
        self.islands, x = [], 0.0
        gap = None
        for item in items:
            if isinstance(item, Island):
                x += 0.5 if gap is None and self.islands else (gap or 0.0)
                item.x0 = snap(x)
                x = item.x0 + item.width
                self.islands.append(item)
                gap = None
            else:
                gap = item
        shift = snap(-x / 2)
        for island in self.islands:
            island.x0 = snap(island.x0 + shift)
        self.xa, self.xb = self.islands[0].x0, self.islands[-1].x0 + self.islands[-1].width
        self.wmax = max(island.w for island in self.islands)
        for island in self.islands:
            if island.well is None:
                island.well = "vss" if kind == "n" else "vdd"

    def segments(self):
        """Contiguous islands on one rail net: (net, x0, x1)."""
        found = []
        for island in self.islands:
            if found and found[-1][0] == island.well:
                found[-1][2] = island.x0 + island.width
            else:
                found.append([island.well, island.x0, island.x0 + island.width])
        return found

    def points(self):
        """Connections that need tracks: {'g': [(net, x)], 's': [(net, x)]}, and rail columns."""
        gate_points, sd_points, rail_columns = [], [], []
        for island in self.islands:
            if island.tied:
                continue
            for net, x in island.columns():
                (rail_columns if net == island.well else sd_points).append((net, x))
            gates = island.gates()
            for net, first, last in island.runs():
                middle = (first + last) // 2
                gate_points.append((net, snap(gates[middle][1] + island.l / 2)))
        return {"g": gate_points, "s": sd_points, "rail": rail_columns}


def draw_row(row, yb, gate_levels, sd_levels, single):
    """Draw a row at base yb. gate_levels and sd_levels map a net to its track's level.
    Nets in single have one column only and get no met1. Returns the row's geometry in y."""
    ng = max(gate_levels.values(), default=-1) + 1
    ns = max(sd_levels.values(), default=-1) + 1
    yb = yb + row.space_below
    gate_y = {net: yb + 0.45 + TRACK_PITCH * level for net, level in gate_levels.items()}
    yhc = yb + 0.45 + TRACK_PITCH * (ng - 1) + 0.65 if ng else yb + 0.6
    yd = yhc + 0.55
    sd_y = {net: yd + row.wmax + 0.45 + TRACK_PITCH * level for net, level in sd_levels.items()}
    yt = yd + row.wmax + 0.45 + TRACK_PITCH * (ns - 1) + 0.55 if ns else yd + row.wmax + 0.45
    rail_y = yt + 0.205
    top_y = yt + 0.71
    well_implant, tap_implant = (NSDM, PSDM) if row.kind == "n" else (PSDM, NSDM)

    for island in row.islands:
        x0, w, l = island.x0, island.w, island.l
        rect(DIFF, x0, yd, x0 + island.width, yd + w)
        gates = island.gates()
        for net, gx in gates:
            rect(POLY, gx, yhc - 0.165, gx + l, yd + w + 0.13)
        # gate heads: a poly bar a run, a licon and an li pad a gate
        for net, first, last in island.runs():
            c0 = gates[first][1] + l / 2
            c1 = gates[last][1] + l / 2
            rect(POLY, snap(min(gates[first][1], c0 - 0.135)), yhc - 0.165, snap(max(gates[last][1] + l, c1 + 0.135)), yhc + 0.165)
            for _, gx in gates[first:last + 1]:
                c = snap(gx + l / 2)
                rect(LICON, c - 0.085, yhc - 0.085, c + 0.085, yhc + 0.085)
                if not island.tied:
                    rect(MCON, c - 0.085, yhc - 0.085, c + 0.085, yhc + 0.085)
            if not island.tied:
                rect(LI, snap(c0) - 0.095, yhc - 0.165, snap(c1) + 0.095, yhc + 0.165)
                rect(MET1, snap(c0) - 0.13, yhc - 0.2, snap(c1) + 0.13, yhc + 0.145)
                cx = snap(gates[(first + last) // 2][1] + l / 2)
                ty = gate_y[net]
                rect(MET1, cx - 0.13, ty - 0.16, cx + 0.13, yhc)
                via12(cx, ty)
        # source and drain columns
        n = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = 0.34 * n - 0.17
        ly0 = yd + down((w - span) / 2)
        for net, cx in island.columns():
            for k in range(n):
                y = ly0 + 0.34 * k
                rect(LICON, cx - 0.085, y, cx + 0.085, y + 0.17)
            li0, li1 = ly0 - 0.08, ly0 + span + 0.08
            if li1 - li0 < 0.4:
                li1 = li0 + 0.4
            rect(LI, cx - 0.085, yhc - 0.165 if island.tied else li0, cx + 0.085, li1)
            if net in single and net != island.well:
                continue
            m = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1)
            mspan = 0.36 * m - 0.19
            my0 = li0 + down((li1 - li0 - mspan) / 2)
            for k in range(m):
                y = my0 + 0.36 * k
                rect(MCON, cx - 0.085, y, cx + 0.085, y + 0.17)
            if net == island.well:
                rect(MET1, cx - 0.13, my0 - 0.06, cx + 0.13, rail_y)
            else:
                ty = sd_y[net]
                rect(MET1, cx - 0.13, my0 - 0.06, cx + 0.13, ty + 0.16)
                via12(cx, ty)
        if island.tied:
            rect(LI, island.columns()[0][1] - 0.085, yhc - 0.165, island.columns()[-1][1] + 0.085, yhc + 0.165)
    # implants, threshold marker, nitride cut over the gate heads
    rect(well_implant, row.xa - 0.125, yd - 0.125, row.xb + 0.125, yd + row.wmax + 0.125)
    if any(island.lvt for island in row.islands):
        if not all(island.lvt for island in row.islands):
            raise ValueError(f"{row.name}: lvt and standard devices in one row")
        rect(LVTN, row.xa - 0.2, yd - 0.2, row.xb + 0.2, yd + row.wmax + 0.2)
    rect(NPC, row.xa, yhc - 0.185, row.xb, yhc + 0.185)
    # tap rails and wells
    rails = []
    for net, x0, x1 in row.segments():
        rect(TAP, x0, yt, x1, yt + 0.41)
        rect(tap_implant, x0 - 0.125, yt - 0.125, x1 + 0.125, yt + 0.535)
        count = int((x1 - x0 - 0.17 - 0.2) / 0.51) + 1
        start = down(x0 + (x1 - x0 - (count - 1) * 0.51 - 0.17) / 2)
        for k in range(count):
            x = start + 0.51 * k
            rect(LICON, x, yt + 0.12, x + 0.17, yt + 0.29)
            rect(MCON, x, yt + 0.12, x + 0.17, yt + 0.29)
        rect(LI, x0 + 0.05, yt + 0.04, x1 - 0.05, yt + 0.37)
        if row.kind == "p":
            rect(NWELL, x0 - 0.6, yb, x1 + 0.6, top_y)
        rails.append((net, x0, x1))
    return {"gate_y": gate_y, "sd_y": sd_y, "rail_y": rail_y, "rails": rails, "top": top_y, "yd": yd}


def pack(intervals, order=()):
    """Left-edge packing: {key: (x0, x1)} to {key: level}, with 0.6 um between neighbours.
    Keys named in order[k], whole or but for a trailing number, take level k."""
    ends, levels = [-math.inf] * len(order), {}
    for key, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[1][1], str(item[0]))):
        fixed = next((k for k, group in enumerate(order) if key in group or key.rstrip("0123456789") in group), None)
        if fixed is not None:
            if ends[fixed] + 0.6 > x0:
                raise ValueError(f"{key} overlaps another track on its fixed level")
            ends[fixed], levels[key] = x1, fixed
    ends = [math.inf if level in levels.values() else end for level, end in enumerate(ends)]
    for key, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[1][1], str(item[0]))):
        if key in levels:
            continue
        for level, end in enumerate(ends):
            if end + 0.6 <= x0:
                ends[level] = x1
                levels[key] = level
                break
        else:
            levels[key] = len(ends)
            ends.append(x1)
    used = sorted(set(levels.values()))
    return {key: used.index(level) for key, level in levels.items()}


# BLOCKS
# Nets carry the core's flat names: the preamp's tail is pa_tail, the latch's regeneration nodes
# are la_op and la_on, the DAC's unit gate is da_vgu, and so on.

MIRROR = {}
for left, right in [("elec", "eref"), ("outp", "outn"), ("vpre", "vpref"), ("la_dip", "la_din"), ("la_op", "la_on"),
                    ("la_setb", "la_resetb"), ("la_q", "la_qb"), ("la_qmid", "la_qbmid")]:
    MIRROR[left], MIRROR[right] = right, left


def mirrored(island, name=""):
    """The island for the other half: nets reversed and exchanged with their mirror nets."""
    nets = [MIRROR.get(net, net) for net in reversed(island.nets)]
    well = MIRROR.get(island.well, island.well) if island.well else None
    return Island(nets, island.w, island.l, island.lvt, well, name or island.name + "_m")


def dummy(w, l, net, lvt=False):
    """A dummy with every terminal on one net. LVS drops it, as the schematic holds no dummies."""
    return Island([net] * 3, w, l, lvt, net if net not in ("vss",) else None, "dummy")


def sense_rows():
    left = Island(["elec", "rst_n", "vpre"], 0.42, 0.35, lvt=True, well="vpre", name="xmrs")
    return [Row("p", [left, 5.0, mirrored(left, "xmrr")], "reset switches", space_below=1.4)]


def preamp_rows():
    tail = Island(["vss", "vbn", "pa_tail", "vbn", "vss", "vbn", "pa_tail"], 2, 4, name="xmt1-3")
    bias = Island(["vss", "vbn", "pa_vbp"], 1, 4, name="xmb0")
    pair1 = Island(["outn", "elec", "pa_tail", "eref", "outp", "eref", "pa_tail", "elec", "outn"], 2, 1, name="xm1 xm2 a")
    pair2 = Island(["outp", "eref", "pa_tail", "elec", "outn", "elec", "pa_tail", "eref", "outp"], 2, 1, name="xm1 xm2 b")
    loads = Island(["outp", "outp", "vdd", "outn", "outn"], 1, 8, lvt=True, name="xm4 xm3")
    bleed = Island(["outp", "pa_vbp", "vdd", "pa_vbp", "outn", "pa_vbp", "vdd", "pa_vbp", "outp"], 1, 4, name="xmp2 xmp1")
    diode = Island(["vdd", "pa_vbp", "pa_vbp"], 1, 4, name="xmp0")
    return [
        Row("n", [dummy(2, 4, "vss"), tail, dummy(2, 4, "vss"), 1.0, bias], "preamp tail"),
        Row("n", [dummy(2, 1, "vss"), pair1, dummy(2, 1, "vss")], "preamp pair a", order=[("outp",), ("pa_tail",), ("outn",)]),
        Row("n", [dummy(2, 1, "vss"), pair2, dummy(2, 1, "vss")], "preamp pair b", order=[("outn",), ("pa_tail",), ("outp",)]),
        Row("p", [dummy(1, 8, "vdd", True), loads, dummy(1, 8, "vdd", True)], "preamp loads"),
        Row("p", [dummy(1, 4, "vdd"), bleed, dummy(1, 4, "vdd"), 1.0, diode], "preamp bleeders"),
    ]


def regeneration_order(kind, lower=(), upper=()):
    """Track levels of the latch rows. The regeneration nodes la_op and la_on lie between vss
    shields on the levels that no other net's contacts cross, and the clock, the SR latch and
    hit keep to the outer levels. Their gate tracks overlap in the middle, so they take two
    levels, which alternate between the rows."""
    if kind == "g":
        return [SHIELD, lower, SHIELD, upper, SHIELD, ("la_setb", "la_resetb"), ("la_q",), ("la_qb",),
                ("clk",), ("la_clkb",)]
    # la_dip and la_din take the top level, below the input pair's gate tracks
    return [SHIELD, ("la_op", "la_on"), SHIELD, ("la_setb", "la_resetb"), ("la_q", "la_qb"), ("hit",),
            ("la_clkb",), ("la_tail",), ("la_dip", "la_din")]


def latch_rows():
    q = Island(["la_q", "la_setb", "la_qmid", "la_qb", "vss"], 0.84, 0.5, name="xmq1n xmq2n")
    s = Island(["vss", "la_op", "la_setb"], 0.42, 0.15, name="xmsn")
    rd = Island(["la_dip", "la_clkb", "vss"], 0.42, 0.5, name="xmrdp")
    ro = Island(["la_op", "la_clkb", "vss"], 0.42, 0.5, name="xmrop")
    cn = Island(["vss", "la_on", "la_op"], 1, 0.3, name="xmcnp")
    # The clock inverter and the hit driver turn their supply columns outwards, towards la_op and
    # la_on. They change sides in the p row, so that the gate heads of clk and la_qb each lie once
    # beside la_op's and once beside la_on's.
    ck = Island(["vss", "clk", "la_clkb"], 0.5, 0.5, name="xmckn")
    hit = Island(["hit", "la_qb", "vss"], 0.5, 0.5, name="xmhn")
    left = [q, s, rd, ro, cn]
    nrow = Row("n", left + [ck, hit] + [mirrored(one) for one in reversed(left)], "latch n",
               order=regeneration_order("s"), gate_order=regeneration_order("g", ("la_op",), ("la_on",)))
    qp = Island(["vdd", "la_setb", "la_q", "la_qb", "vdd"], 0.42, 0.5, name="xmq1p xmq2p")
    sp = Island(["vdd", "la_op", "la_setb"], 0.42, 0.15, name="xmsp")
    cp = Island(["la_dip", "la_on", "la_op"], 1, 0.3, name="xmcpp")
    hitp = Island(["vdd", "la_qb", "hit"], 1, 0.5, name="xmhp")
    tail = Island(["vdd", "la_clkb", "la_tail"], 2, 0.5, name="xmtail")
    ckp = Island(["la_clkb", "clk", "vdd"], 1, 0.5, name="xmckp")
    left = [qp, sp, cp]
    prow = Row("p", left + [hitp, tail, ckp] + [mirrored(one) for one in reversed(left)], "latch p",
               order=regeneration_order("s"), gate_order=regeneration_order("g", ("la_on",), ("la_op",)))
    pair = Island(["la_dip", "outp", "la_tail", "outn", "la_din"], 5, 1, lvt=True, well="la_tail", name="xminp xminn")
    lvt = Row("p", [dummy(5, 1, "la_tail", True), pair, dummy(5, 1, "la_tail", True)], "latch input", space_below=1.4)
    return [nrow, prow, lvt]


def dac_plan():
    """Rows of the unit array, bottom to top: lists of 'k' (a unit of bit k), 'd' (diode), 'h' (half step)
    and '-' (dummy).
    Groups that fill whole rows take rows in mirrored pairs, the largest outermost; the rest share
    the middle rows, placed in point-mirrored pairs from the centre out, the smallest innermost."""
    counts = {str(k): 2 ** k for k in range(6)} | {"d": DIODE_UNITS, "h": 1}
    whole = sorted([g for g, n in counts.items() if n % (2 * DAC_COLUMNS) == 0], key=lambda g: -counts[g])
    rest = [g for g in sorted(counts, key=lambda g: counts[g]) if g not in whole]
    pairs = [g for g in whole for _ in range(counts[g] // (2 * DAC_COLUMNS))]
    middle_units = sum(counts[g] for g in rest)
    middle_rows = 2 * math.ceil(middle_units / (2 * DAC_COLUMNS))
    rows = len(pairs) * 2 + middle_rows
    grid = [["-"] * DAC_COLUMNS for _ in range(rows)]
    for i, g in enumerate(pairs):
        grid[i] = [g] * DAC_COLUMNS
        grid[rows - 1 - i] = [g] * DAC_COLUMNS
    first = len(pairs)
    centre = ((rows - 1) / 2, (DAC_COLUMNS - 1) / 2)
    slots = sorted(((r, c) for r in range(first, first + middle_rows // 2) for c in range(DAC_COLUMNS)),
                   key=lambda rc: ((rc[0] - centre[0]) ** 2 + (rc[1] - centre[1]) ** 2, rc[1]))
    for g in rest:
        if g == "h":
            continue
        for _ in range(math.ceil(counts[g] / 2)):
            r, c = slots.pop(0)
            grid[r][c] = g
            if counts[g] % 2 == 0 or _ < counts[g] // 2:
                grid[rows - 1 - r][DAC_COLUMNS - 1 - c] = g
            elif g == "0":
                # the half step takes the place mirrored to the lone unit of bit 0
                grid[rows - 1 - r][DAC_COLUMNS - 1 - c] = "h"
    placed = {g: sum(row.count(g) for row in grid) for g in counts}
    if placed != counts:
        raise ValueError(f"DAC plan places {placed}, not {counts}")
    return grid


def dac_rows():
    plan = dac_plan()
    rows, unit = [], 0

    def dummy_unit():
        return [dummy(UNIT_W, UNIT_L, "vss"), Island(["vss"] * 5, SWITCH_W, SWITCH_L, name="dummy", split=True)]

    edge = sum([dummy_unit() for _ in range(DAC_COLUMNS + 2)], [])
    rows.append(Row("n", edge, "dac dummies bottom"))
    for r, line in enumerate(plan):
        items = dummy_unit()
        for g in line:
            if g == "-":
                items += dummy_unit()
            elif g == "h":
                items += [Island(["vss", "da_vgu", "da_hmid", "da_vgu", "da_hsrc"], UNIT_W, UNIT_L, name="xhs1 xhs2"),
                          Island(["outp", "th", "da_hsrc", "da_thb", "outn"], SWITCH_W, SWITCH_L, name="xhp xhn")]
            elif g == "d":
                items += [Island(["vss", "da_vgu", "da_vgu"], UNIT_W, UNIT_L, name="xmd"),
                          Island(["vss"] * 5, SWITCH_W, SWITCH_L, name="dummy", split=True)]
            else:
                src = f"da_src{unit}"
                unit += 1
                items += [Island(["vss", "da_vgu", src], UNIT_W, UNIT_L, name=f"xu{g} xms"),
                          Island(["outp", f"t{g}", src, f"da_t{g}b", "outn"], SWITCH_W, SWITCH_L, name=f"xu{g} xmp xmn")]
        items += dummy_unit()
        # outp and outn, kept apart by the unit sources' track, swap levels from row to row so
        # that each sees the same neighbours
        ends = [("outp",), ("outn",)] if r % 2 == 0 else [("outn",), ("outp",)]
        rows.append(Row("n", items, f"dac array {r}", order=[ends[0], ("da_src",), ends[1]]))
    rows.append(Row("n", edge, "dac dummies top"))
    # complements and unit reference
    stack = ["da_pref"] + sum([["vbn", f"da_ref{i + 1}"] for i in range(REF_STACK - 1)], []) + ["vbn", "vss"]
    strips = []
    for first in range(0, REF_STACK, REF_SPLIT):
        strips.append(Island(stack[2 * first: 2 * min(first + REF_SPLIT, REF_STACK) + 1], REF_W, REF_L, name="xmr0"))
    inverters_n = [Island(["vss", f"t{k}", f"da_t{k}b"], 0.42, 0.15, name=f"xmin{k}") for k in range(6)]
    inverters_n.append(Island(["vss", "th", "da_thb"], 0.42, 0.15, name="xminh"))
    rows.append(Row("n", inverters_n + [1.0] + strips, "dac complements n"))
    inverters_p = [Island(["vdd", f"t{k}", f"da_t{k}b"], 0.84, 0.15, name=f"xmip{k}") for k in range(6)]
    inverters_p.append(Island(["vdd", "th", "da_thb"], 0.84, 0.15, name="xmiph"))
    mirror = Island(["da_pref", "da_pref", "vdd", "da_pref", "da_vgu"], MIRROR_W, MIRROR_L, name="xmr1 xmr2")
    rows.append(Row("p", inverters_p + [1.0, mirror], "dac complements p"))
    return rows


# SPINE SIDES
LEFT = {"outp", "vpre", "la_dip", "la_op", "la_setb", "la_q",
        "vbn", "da_vgu", "th"} | {f"t{k}" for k in range(6)}
RIGHT = {"outn", "vpref", "la_din", "la_on", "la_resetb", "la_qb", "pa_vbp", "da_pref", "da_thb"} | {f"da_t{k}b" for k in range(6)}
# The latch's clock, tail and output nets take both sides, so that they meet la_op and la_on, and
# outp and outn, alike.
BOTH = {"vss", "vdd", "pa_tail", "rst_n", "clk", "la_clkb", "la_tail", "hit"}
PORTS = ["elec", "eref", "vpre", "vpref", "rst_n", "clk", "t0", "t1", "t2", "t3", "t4", "t5", "th", "hit", "vbn", "vdd", "vss"]
# The floating nodes take no spine: their met4 buses come straight down from the sense array over
# the preamp, and drop to each track of theirs with a via stack.
BUSES = {"elec": "L", "eref": "R"}
# Spines taken first, innermost: outp and outn between the supplies, then the latch's la_op and
# la_on between vdd and rst_n, which is still while the latch decides.
FIRST = ["vss", "outp", "vdd", "la_op", "rst_n"]
# Nets whose spines take the same column on both sides.
PARTNER = dict(MIRROR) | {f"t{k}": f"da_t{k}b" for k in range(6)} | {f"da_t{k}b": f"t{k}" for k in range(6)} \
    | {"th": "da_thb", "da_thb": "th"}


def shield_key(kind, level):
    return f"vss {kind}{level}"


def net_of(key):
    """The net of a track key. A shield's key also names its level."""
    return key.split()[0]


def sides(net):
    if net in BOTH:
        return "LR"
    if net in LEFT:
        return "L"
    if net in RIGHT:
        return "R"
    raise ValueError(f"no spine side for {net}")


# STACK AND SPINES

def build_stack(rows, top_nets):
    """Draw the rows bottom up with their tracks, and the spines that join them.
    top_nets: {net: side} that must reach above the stack. Returns (spine x by (net, side), stack top y, spine ends)."""
    points = [row.points() for row in rows]
    groups, counts = {}, {}
    for r, (row, found) in enumerate(zip(rows, points)):
        for kind in ("g", "s"):
            for net, _ in found[kind]:
                groups.setdefault(net, set()).add((r, kind))
                counts[net] = counts.get(net, 0) + 1
        for net, _, _ in row.segments():
            groups.setdefault(net, set()).add((r, "rail"))
            counts[net] = counts.get(net, 0) + 2
    spined = {net for net, found in groups.items() if (len(found) > 1 or net in PORTS or net in top_nets) and net not in BUSES}
    single = {net for net, count in counts.items() if count == 1 and net not in spined}
    xl = min(row.xa for row in rows) - 1.4
    xr = max(row.xb for row in rows) + 1.4

    # tracks: a level each, after packing; a spined net's track runs to the stack's edge on its sides
    levels = []
    for r, (row, found) in enumerate(zip(rows, points)):
        level = {}
        for kind in ("g", "s"):
            spans = {}
            for net, x in found[kind]:
                x0, x1 = spans.get(net, (x, x))
                spans[net] = (min(x0, x), max(x1, x))
            for net in list(spans):
                x0, x1 = spans[net]
                if net in spined:
                    x0 = xl if "L" in sides(net) else x0
                    x1 = xr if "R" in sides(net) else x1
                elif net in BUSES:
                    x0, x1 = min(x0, bus_x(net)), max(x1, bus_x(net))
                elif x0 == x1:
                    del spans[net]
                    continue
                spans[net] = (x0 - 0.2, x1 + 0.2)
            order = row.gate_order if kind == "g" else row.order
            for k, group in enumerate(order):
                if group == SHIELD:
                    spans[shield_key(kind, k)] = (xl - 0.2, xr + 0.2)
            order = [(shield_key(kind, k),) if group == SHIELD else group for k, group in enumerate(order)]
            level[kind] = (spans, pack(spans, order))
        levels.append(level)

    # rows
    y, geometry = 0.0, []
    for row, level in zip(rows, levels):
        drawn = draw_row(row, y, level["g"][1], level["s"][1], single)
        geometry.append(drawn)
        y = drawn["top"]
    stack_top = y

    # spine intervals
    reach = {}
    for r, (drawn, level) in enumerate(zip(geometry, levels)):
        for kind, key in (("g", "gate_y"), ("s", "sd_y")):
            for net in level[kind][0]:
                if net in spined:
                    for side in sides(net):
                        low, high = reach.get((net, side), (math.inf, -math.inf))
                        reach[(net, side)] = (min(low, drawn[key][net]), max(high, drawn[key][net]))
        for net, x0, x1 in drawn["rails"]:
            for side in sides(net):
                low, high = reach.get((net, side), (math.inf, -math.inf))
                reach[(net, side)] = (min(low, drawn["rail_y"]), max(high, drawn["rail_y"]))
    for (net, side), (low, high) in list(reach.items()):
        if net in PORTS:
            low = -1.2
        if net in top_nets and side in top_nets[net]:
            high = stack_top + 1.0
        reach[(net, side)] = (low - 0.25, high + 0.25)

    # mirrored spines span the same heights
    for (net, side), (low, high) in list(reach.items()):
        twin = (MIRROR.get(net), "R" if side == "L" else "L")
        if twin in reach:
            reach[(net, side)] = (min(low, reach[twin][0]), max(high, reach[twin][1]))
    return geometry, levels, spined, reach, stack_top, xl, xr


def assign_columns(reach, top_levels):
    """Spine columns, counted outwards on each side; partners share an index. top_levels raise some ends."""
    for key, y in top_levels.items():
        low, high = reach[key]
        reach[key] = (low, max(high, y + 0.25))
    items = {}
    for net, side in reach:
        anchor = min(net, PARTNER.get(net, net))
        items.setdefault(anchor, []).append((net, side))
    ends = {"L": [], "R": []}
    column = {}
    first = lambda keys: next((FIRST.index(net) for net, _ in keys if net in FIRST), len(FIRST))
    order = sorted(items.values(), key=lambda keys: (first(keys), min(reach[k][0] for k in keys), keys[0]))
    for keys in order:
        low = min(reach[k][0] for k in keys)
        high = max(reach[k][1] for k in keys)
        used = {side for _, side in keys}
        k = 0
        while any(k < len(ends[s]) and ends[s][k] + 0.6 > low for s in used):
            k += 1
        for s in used:
            while len(ends[s]) <= k:
                ends[s].append(-math.inf)
            ends[s][k] = high
        for key in keys:
            column[key] = k
    return column


def bus_x(net):
    return -places()[1] if BUSES[net] == "L" else places()[1]


def spine_x(side, k, xl, xr):
    return snap(xl - 0.2 - SPINE_PITCH * k) if side == "L" else snap(xr + 0.2 + SPINE_PITCH * k)


def route_stack(rows, geometry, levels, spined, reach, column, xl, xr):
    xs = {key: spine_x(key[1], k, xl, xr) for key, k in column.items()}
    bus_low = {}
    for key, x in xs.items():
        low, high = reach[key]
        rect(MET3, x - 0.2, low, x + 0.2, high)
    for row, drawn, level in zip(rows, geometry, levels):
        for kind, key in (("g", "gate_y"), ("s", "sd_y")):
            spans = level[kind][0]
            for track, (x0, x1) in spans.items():
                y, net = drawn[key][track], net_of(track)
                if net in spined:
                    for side in sides(net):
                        x = xs[(net, side)]
                        x0, x1 = min(x0, x - 0.2), max(x1, x + 0.2)
                        via23(x, y)
                if net in BUSES:
                    x = bus_x(net)
                    via23(x, y)
                    stack_3_4(x, y)
                    bus_low[net] = min(bus_low.get(net, math.inf), y)
                rect(MET2, x0, y - 0.15, x1, y + 0.15)
        for net, x0, x1 in drawn["rails"]:
            y = drawn["rail_y"]
            a, b = x0, x1
            for side in sides(net):
                x = xs[(net, side)]
                a, b = min(a, x - 0.3), max(b, x + 0.3)
                via12(x, y)
                rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                via23(x, y)
            rect(MET1, a, y - 0.17, b, y + 0.17)
    return xs, bus_low


# CAPACITORS ABOVE THE STACK

def places():
    """x of the capacitor region: array pitch, bus centre, inner edge of the output capacitors,
    and on the right, inner edges of the neutralisation capacitor and of the pm dummy's plate."""
    p = CS_SIDE + 2.5
    bus = CS_SIDE / 2 + 1.25
    neut = bus + 1.4
    return p, bus, p + CS_SIDE / 2 + 2.5, neut, snap(neut + NEUT_SIDE + 0.3 + 1.25)


def cdpm_x0():
    return places()[4] + 1.8


def top_points():
    """The met4 exits of the capacitor region: (level, net, x), innermost lowest."""
    p, bus, co_x, neut, _ = places()
    neut += NEUT_SIDE / 2
    co = co_x + CO_SIDE / 2
    found = [
        (1, "outp", -neut), (1, "outn", neut),
        # the dummy electrode's vdd line, and its mirror on the left, which only balances the lines
        (2, "vdd", snap(cdpm_x0() + CDPM_SIDE / 2)), (2, "vdd", -snap(cdpm_x0() + CDPM_SIDE / 2)),
        (3, "outp", -co), (3, "outn", co),
        (4, "vss", -(co + CO_SIDE / 2 + 0.8)), (4, "vss", co + CO_SIDE / 2 + 0.8),
    ]
    return [(level, net, snap(x)) for level, net, x in found]


def draw_capacitors(stack_top, xs, bus_low):
    """The sense array, the preamp's capacitors and the dummy electrode, with their met4 exits
    to the spines. Returns where the elec and eref labels go."""
    p = CS_SIDE + 2.5
    half = CS_SIDE / 2
    points = top_points()
    level_y = {k: snap(stack_top + 1.5 + M4_PITCH * k) for k in range(5)}
    ym = snap(level_y[4] + 1.5)
    side = lambda x: "L" if x < 0 else "R"

    # met4 lines from each exit down to its level and across to its spine
    exit_top = {}
    for level, net, x in points:
        y = level_y[level]
        sx = xs[(net, side(x))]
        stack_3_4(sx, y)
        rect(MET4, min(sx, x) - 0.2, y - 0.2, max(sx, x) + 0.2, y + 0.2)
        exit_top[(net, x)] = y

    # cap row: neutralisation capacitors each side, dummy electrode's pm capacitor on the right
    bus = half + 1.25
    for sign, top_net, bottom_net in ((-1, "elec", "outp"), (1, "eref", "outn")):
        s = NEUT_SIDE
        inner = places()[3]
        x0 = snap(-(inner + s)) if sign < 0 else snap(inner)
        cy0 = ym + 2.0
        mim(x0, cy0, s, s)
        rect(MET3, x0 - 0.3, ym, x0 + s + 0.3, cy0 + s + 0.3)
        xc = snap(x0 + s / 2)
        cuts(VIA3, xc - 0.2, ym + 0.45, xc + 0.2, ym + 0.75, 0.2, 0.2)
        rect(MET4, xc - 0.3, ym + 0.35, xc + 0.3, ym + 0.85)
        rect(MET4, xc - 0.2, exit_top[(bottom_net, xc)], xc + 0.2, ym + 0.85)
        # top plate to the bus
        ymid = snap(cy0 + s / 2)
        a, b = sorted((x0 + s / 2, sign * bus))
        rect(MET4, a, ymid - 0.3, b, ymid + 0.3)
    # dummy electrode: 3.01 um to vdd on an eref plate, right of the eref capacitor. Its vdd
    # contact is one via3 at the capm's lower edge, so that little vdd met4 lies over the capm:
    # Magic takes met4 over a capm for met4 over the eref plate, which would unbalance the two
    # nodes' coupling to vdd. The plate reaches left, where a via3 takes it up to a line to the
    # eref bus that passes above the neutralisation capacitor's outn plate; the elec bus has the
    # same line, open at its end.
    x0, cy0, s = cdpm_x0(), ym + 2.0, CDPM_SIDE
    plate = places()[4]
    rect(CAPM, x0, cy0, x0 + s, cy0 + s)
    xv = snap(x0 + s / 2)
    rect(MET4, xv - 0.25, cy0, xv + 0.25, cy0 + 0.5)
    via34(xv, cy0 + 0.25)
    rect(MET3, plate, cy0 - 0.3, x0 + s + 0.3, cy0 + s + 0.3)
    yline = snap(cy0 + NEUT_SIDE + 0.3 + 0.9)
    cuts(VIA3, plate + 0.3, yline - 0.2, plate + 0.8, yline + 0.2, 0.2, 0.2)
    for sign in (-1, 1):
        a, b = sorted((sign * (bus - 0.25), sign * (plate + 0.9)))
        rect(MET4, a, yline - 0.3, b, yline + 0.3)
    rect(MET4, xv - 0.2, exit_top[("vdd", xv)], xv + 0.2, cy0 + 0.5)

    # sense array: 3 columns by 6 rows; Cs (elec) and Cr (eref) in the middle column as A B B A
    ysb = snap(ym + 2.0 + max(NEUT_SIDE, CDPM_SIDE) + 1.7)
    y0 = snap(ysb + 1.5 + CDSUB_SIDE + 1.5)
    co_x = places()[2]
    sheet = (-(co_x + CO_SIDE + 1.5), ysb, co_x + CO_SIDE + 1.5, y0 + 5 * p + CS_SIDE + 1.5)
    # the sheet leaves a slot under each bus, which keeps the floating nodes' wiring off vss
    plate = db.Region(db.Box(*map(_dbu, sheet)))
    slot_top = snap(y0 + 4 * p + half + 1.5)
    for sign in (-1, 1):
        plate -= db.Region(db.Box(_dbu(sign * bus - 0.75), _dbu(sheet[1]), _dbu(sign * bus + 0.75), _dbu(slot_top)))
    top.shapes(layer(MET3)).insert(plate)
    role = {(1, 1): "elec", (1, 4): "elec", (1, 2): "eref", (1, 3): "eref"}
    for c in range(3):
        for r in range(6):
            x0, ry = snap((c - 1) * p - half), snap(y0 + r * p)
            net = role.get((c, r))
            side = {"elec": "L", "eref": "R"}.get(net) or ("L" if c == 0 else "R" if c == 2 else "B" if r == 0 else "T")
            mim(x0, ry, CS_SIDE, CS_SIDE, side)
            yc = snap(ry + half)
            if net == "elec":
                rect(MET4, -bus - 0.25, yc - 0.7, x0, yc + 0.7)
                # the electrode's landing on met5, beside the capm so that via4 stays off via3
                xv = snap((-bus - 0.25 + x0) / 2)
                rect(VIA4, xv - 0.4, yc - 0.4, xv + 0.4, yc + 0.4)
                rect(MET5, xv - 1.2, yc - 1.1, xv + 1.2, yc + 1.1)
            elif net == "eref":
                rect(MET4, x0 + CS_SIDE, yc - 0.7, bus + 0.25, yc + 0.7)
            else:
                # a dummy, its top plate tied to the vss sheet on the array's outer side, so
                # that LVS drops it
                xc = snap(x0 + half)
                if c == 0:
                    rect(MET4, x0 - 1.2, yc - 2, x0, yc + 2)
                    cuts(VIA3, x0 - 1.0, yc - 1.8, x0 - 0.4, yc + 1.8, 0.2, 0.2)
                elif c == 2:
                    rect(MET4, x0 + CS_SIDE, yc - 2, x0 + CS_SIDE + 1.2, yc + 2)
                    cuts(VIA3, x0 + CS_SIDE + 0.4, yc - 1.8, x0 + CS_SIDE + 1.0, yc + 1.8, 0.2, 0.2)
                elif r == 0:
                    rect(MET4, xc - 2, ry - 1.2, xc + 2, ry)
                    cuts(VIA3, xc - 1.8, ry - 1.0, xc + 1.8, ry - 0.4, 0.2, 0.2)
                else:
                    rect(MET4, xc - 2, ry + CS_SIDE, xc + 2, ry + CS_SIDE + 1.2)
                    cuts(VIA3, xc - 1.8, ry + CS_SIDE + 0.4, xc + 1.8, ry + CS_SIDE + 1.0, 0.2, 0.2)
    # the buses, from the upper A unit down to their lowest tracks
    ytop = snap(y0 + 4 * p + half + 1.0)
    rect(MET4, -bus - 0.25, bus_low["elec"] - 0.3, -bus + 0.25, ytop)
    rect(MET4, bus - 0.25, bus_low["eref"] - 0.3, bus + 0.25, ytop)
    # shield over Cr on vss, held by a met4 strip between the two Cr units
    gy0, gy1 = snap(y0 + 2 * p + CS_SIDE), snap(y0 + 3 * p)
    gc = snap((gy0 + gy1) / 2)
    rect(MET4, -4.0, gc - 0.6, 4.0, gc + 0.6)
    cuts(VIA3, -3.8, gc - 0.1, 3.8, gc + 0.1, 0.2, 0.2)
    for x in (-3.0, -1.0, 1.0, 3.0):
        rect(VIA4, x - 0.4, gc - 0.4, x + 0.4, gc + 0.4)
    rect(MET5, -half, snap(y0 + 2 * p), half, snap(y0 + 3 * p + CS_SIDE))
    # dummy electrode to the substrate: under the array, right of the eref bus; its mirror on
    # the elec side is a met4 stub of the same length
    dx0, dy0 = snap(bus + 0.4 + 1.45), snap(ysb + 1.5)
    mim(dx0, dy0, CDSUB_SIDE, CDSUB_SIDE)
    dyc = snap(dy0 + CDSUB_SIDE / 2)
    rect(MET4, bus, dyc - 0.3, dx0, dyc + 0.3)
    rect(MET4, -dx0 - CDSUB_SIDE, dyc - 0.3, -bus, dyc + 0.3)
    # output pole capacitors in the sheet, left (outp) and right (outn)
    yc = snap(y0 + (5 * p + CS_SIDE) / 2)
    for sign, net in ((-1, "outp"), (1, "outn")):
        x0 = -co_x - CO_SIDE if sign < 0 else co_x
        mim(x0, yc - CO_SIDE / 2, CO_SIDE, CO_SIDE, "B")
        xc = snap(x0 + CO_SIDE / 2)
        rect(MET4, xc - 0.2, exit_top[(net, xc)], xc + 0.2, yc - CO_SIDE / 2 + 0.5)
        # the sheet's own exit to vss, outside the capacitor
        xv = snap(sign * (co_x + CO_SIDE + 0.8))
        cuts(VIA3, xv - 0.2, ysb + 0.3, xv + 0.2, ysb + 1.1, 0.2, 0.2)
        rect(MET4, xv - 0.3, exit_top[("vss", xv)], xv + 0.3, ysb + 1.2)
    return {"elec": (MET5, snap(-bus + 0.5), snap(y0 + p + half)), "eref": (MET4, bus, snap(level_y[0] + 3.0))}, sheet


def main(path, png=None):
    start("kokil_core")
    rows = dac_rows() + latch_rows() + preamp_rows() + sense_rows()
    top_nets = {}
    for level, net, x in top_points():
        top_nets.setdefault(net, set()).add("L" if x < 0 else "R")
    geometry, levels, spined, reach, stack_top, xl, xr = build_stack(rows, top_nets)
    level_y = {k: snap(stack_top + 1.5 + M4_PITCH * k) for k in range(5)}
    raised = {}
    for level, net, x in top_points():
        key = (net, "L" if x < 0 else "R")
        raised[key] = max(raised.get(key, -math.inf), level_y[level])
    column = assign_columns(reach, raised)
    xs, bus_low = route_stack(rows, geometry, levels, spined, reach, column, xl, xr)
    where, sheet = draw_capacitors(stack_top, xs, bus_low)
    for net in PORTS:
        if net in where:
            spec, x, y = where[net]
            label(spec, net, x, y)
        else:
            key = (net, "L") if (net, "L") in xs else (net, "R")
            label(MET3, net, xs[key], -1.0)
    layout.write(path)
    box = top.dbbox()
    print(f"kokil_core: {box.width():.2f} x {box.height():.2f} um, {len(rows)} rows, {len(xs)} spines")
    if png:
        picture(path, png)


def picture(gds, png, height=1400):
    """A PNG of the GDS in the kit's layer colours, on white."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(png, round(height * box.width() / box.height()), height)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or arguments[0].startswith("-") or len(arguments) not in (1, 3) or len(arguments) == 3 and arguments[1] != "--png":
        sys.exit("usage: kokil_core.py OUT.gds [--png OUT.png]")
    main(arguments[0], arguments[2] if len(arguments) == 3 else None)
