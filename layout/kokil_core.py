import math
import os
import re
import sys

import klayout.db as db

# SIZES THAT FOLLOW THE SCHEMATIC
NEUT_SIDE = 1.55                 # xcn1, xcn2
REF_STACK = 8                    # series 2 x 4 um units of the DAC reference on vbn (xmr0a...)
REF_W, REF_L = 2.0, 4.0
TAIL_W, TAIL_L = 2.0, 4.0        # xmt1-3, and xmb0 at half the width
BLEED_W, BLEED_L = 1.0, 4.0      # xmp0, xmp1a..., xmp2a...
LOAD_W, LOAD_L = 1.0, 8.0        # xm3, xm4
MIRROR_W, MIRROR_L = 1.0, 8.0    # xmr1, xmr2
DIODE_UNITS = 16                 # unit sources in the DAC diode (xmd*)
UNIT_W, UNIT_L = 1.0, 6.0        # DAC unit source
DAC_COLUMNS = 20                 # units in one row of the DAC array, dummies aside
DUMMY_L = 1.5                    # rows of dummies below and above the DAC array
CS_SIDE = 11.0                   # sense units (Cs and Cr), two each
CO_SIDE = 12.0                   # preamp output pole capacitors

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
TRACK_PITCH = 0.5      # met2 tracks beside the diffusion
BAND_PITCH = 0.42      # met2 tracks over the long gates of a column row, 0.28 wide
COLUMN_GAP = 0.5       # between columns that share their poly
HEAD_GAP = 0.9         # beside a gate contact
GROUP_GAP = 1.3        # between groups, with a gate contact on each side
CORE_SPINE_PITCH = 0.4 # met1 spines of the core, 0.26 wide
WELL_GAP = 1.2         # between n and p islands of one row
WELL_SPACE = 1.3       # between rows whose n-wells are on different nets
RAISE = 0.5            # a rail closed in by others reaches its spine on met2 this far above the rail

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


# TRANSISTOR ROWS

class Island:
    """One diffusion strip: nets = [sd, gate, sd, gate, ..., sd], all gates w x l."""

    def __init__(self, nets, w, l, lvt=False, well=None, name="", split=False, kind=None):
        """split: short gates are spaced as if on different nets, so that a dummy matches its device.
        kind: n or p where it differs from its row's."""
        if len(nets) % 2 == 0 or len(nets) < 3:
            raise ValueError(f"{name}: nets alternate source/drain and gate")
        self.nets, self.w, self.l, self.lvt, self.well, self.name, self.kind = list(nets), w, l, lvt, well, name, kind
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

    def __init__(self, kind, items, name, space_below=0.0, order=(), gate_order=(), pitch=TRACK_PITCH, extra=()):
        """order and gate_order: source/drain and gate tracks that take the lowest levels, one level
        a group of net names or SHIELD, so that mirrored nets can be given alternate places from
        row to row. A level that holds a named net takes no other. pitch: of the tracks. extra:
        (kind, net, x) of points that the row's tracks must reach beyond its own devices."""
        self.kind, self.name, self.space_below, self.pitch, self.extra = kind, name, space_below, pitch, extra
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
            island.kind = island.kind or kind
            if island.well is None:
                island.well = "vss" if island.kind == "n" else "vdd"

    def draw(self, yb, gate_levels, sd_levels, single):
        return draw_row(self, yb, gate_levels, sd_levels, single)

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
        for kind, net, x in self.extra:
            (gate_points if kind == "g" else sd_points).append((net, x))
        return {"g": gate_points, "s": sd_points, "rail": rail_columns}


def draw_row(row, yb, gate_levels, sd_levels, single):
    """Draw a row at base yb. gate_levels and sd_levels map a net to its track's level.
    Nets in single have one column only and get no met1. Returns the row's geometry in y."""
    ng = max(gate_levels.values(), default=-1) + 1
    ns = max(sd_levels.values(), default=-1) + 1
    yb = yb + row.space_below
    gate_y = {net: yb + 0.45 + row.pitch * level for net, level in gate_levels.items()}
    yhc = yb + 0.45 + row.pitch * (ng - 1) + 0.65 if ng else yb + 0.6
    yd = yhc + 0.55
    sd_y = {net: yd + row.wmax + 0.45 + row.pitch * level for net, level in sd_levels.items()}
    yt = yd + row.wmax + 0.45 + row.pitch * (ns - 1) + 0.55 if ns else yd + row.wmax + 0.45
    rail_y = yt + 0.205
    top_y = yt + 0.71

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
    # implants and threshold marker over each run of neighbouring islands alike, nitride cut over
    # the gate heads
    for key, spec, grow in ((lambda island: island.kind, None, 0.125), (lambda island: island.lvt, LVTN, 0.2)):
        runs = []
        for island in row.islands:
            if runs and runs[-1][0] == key(island):
                runs[-1][2] = island.x0 + island.width
            else:
                runs.append([key(island), island.x0, island.x0 + island.width])
        for value, x0, x1 in runs:
            if spec is None:
                rect(NSDM if value == "n" else PSDM, x0 - grow, yd - grow, x1 + grow, yd + row.wmax + grow)
            elif value:
                rect(spec, x0 - grow, yd - grow, x1 + grow, yd + row.wmax + grow)
    rect(NPC, row.xa, yhc - 0.185, row.xb, yhc + 0.185)
    # tap rails and wells
    rails = []
    for net, x0, x1 in row.segments():
        kind = next(island.kind for island in row.islands if island.x0 >= x0 - 1e-6)
        tap_implant = PSDM if kind == "n" else NSDM
        rect(TAP, x0, yt, x1, yt + 0.41)
        rect(tap_implant, x0 - 0.125, yt - 0.125, x1 + 0.125, yt + 0.535)
        count = int((x1 - x0 - 0.17 - 0.2) / 0.51) + 1
        start = down(x0 + (x1 - x0 - (count - 1) * 0.51 - 0.17) / 2)
        for k in range(count):
            x = start + 0.51 * k
            rect(LICON, x, yt + 0.12, x + 0.17, yt + 0.29)
            rect(MCON, x, yt + 0.12, x + 0.17, yt + 0.29)
        rect(LI, x0 + 0.05, yt + 0.04, x1 - 0.05, yt + 0.37)
        if kind == "p":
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


# COLUMN ROWS
# Long gates are drawn across their row: the diffusion runs up, the poly along x, and neighbouring
# columns on one gate net share a poly band. Tracks of the row run over the gates.

class Column:
    """One device: diffusion w wide from the bottom contact up to the top contact, gate l long.
    head: sides (L, R) of its poly band that take a gate contact. switch: a steering pair (left,
    gate_left, gate_right, right) above the top contact, whose middle is the top net."""

    def __init__(self, bottom, gate, top, w, l, head="", switch=None, lvt=False, name=""):
        self.bottom, self.gate, self.top, self.w, self.l = bottom, gate, top, w, l
        self.head, self.switch, self.lvt, self.name = head, switch, lvt, name
        self.x0 = 0.0

    def centre(self):
        return snap(self.x0 + self.w / 2)


def contact_columns(x0, w):
    """Licon columns across a diffusion w wide: (first x, span, count)."""
    n = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = 0.34 * n - 0.17
    return x0 + down((w - span) / 2), span, n


class ColumnRow:
    """Columns side by side over one tap rail at the bottom."""

    def __init__(self, kind, items, name, gate_order=(), order=(), space_below=0.0):
        self.kind, self.name, self.space_below = kind, name, space_below
        self.rail = "vss" if kind == "n" else "vdd"
        self.gate_order, self.order = gate_order, order
        self.columns, gaps, x, gap = [], [], 0.0, None
        for item in items:
            if isinstance(item, Column):
                if self.columns:
                    gaps.append(COLUMN_GAP if gap is None else gap)
                    x += gaps[-1]
                item.x0 = snap(x)
                x = item.x0 + item.w
                self.columns.append(item)
                gap = None
            else:
                gap = item
        shift = snap(-x / 2)
        for column in self.columns:
            column.x0 = snap(column.x0 + shift)
        self.pieces = []
        for i, column in enumerate(self.columns):
            if i and column.gate == self.columns[i - 1].gate and gaps[i - 1] <= COLUMN_GAP + 1e-6:
                self.pieces[-1][2] = i
            else:
                self.pieces.append([column.gate, i, i])
        self.xa = snap(self.columns[0].x0 - 0.8)
        self.xb = snap(self.columns[-1].x0 + self.columns[-1].w + 0.8)
        # nets on the same end of two neighbouring columns and nowhere else take an li jumper
        ends = {}
        for i, column in enumerate(self.columns):
            for end, net in (("b", column.bottom), ("t", column.top)):
                if net != self.rail and not (end == "t" and column.switch):
                    ends.setdefault(net, []).append((i, end))
        self.local = {net: found for net, found in ends.items()
                      if len(found) == 2 and found[0][1] == found[1][1] and found[1][0] == found[0][0] + 1}

    def head_x(self, piece):
        """(side, contact x) of each gate contact of a poly piece."""
        net, first, last = piece
        found = []
        if "L" in self.columns[first].head:
            found.append(("L", snap(self.columns[first].x0 - 0.32)))
        if "R" in self.columns[last].head:
            found.append(("R", snap(self.columns[last].x0 + self.columns[last].w + 0.32)))
        if not found:
            raise ValueError(f"{self.name}: the poly of {net} has no contact")
        return found

    def points(self):
        gate_points, sd_points = [], []
        for piece in self.pieces:
            if piece[0] != self.rail:
                gate_points += [(piece[0], x) for _, x in self.head_x(piece)]
        for column in self.columns:
            cx = column.centre()
            if column.bottom != self.rail and column.bottom not in self.local:
                gate_points.append((column.bottom, cx))
            if column.switch:
                left, gate_left, gate_right, right = column.switch
                gate_points += [(gate_left, snap(cx - 0.34)), (gate_right, snap(cx + 0.34))]
                sd_points += [(left, snap(cx - 0.47)), (right, snap(cx + 0.47))]
            elif column.top != self.rail and column.top not in self.local:
                gate_points.append((column.top, cx))
        return {"g": gate_points, "s": sd_points, "rail": []}

    def segments(self):
        return [[self.rail, self.xa, self.xb]]

    def draw(self, yb, gate_levels, sd_levels, single):
        yb = yb + self.space_below
        yt = yb + 0.35
        yd = yt + 0.71
        lmin = min(column.l for column in self.columns)
        gate_y = {net: snap(yd + 0.64 + BAND_PITCH * level) for net, level in gate_levels.items()}
        if gate_y and max(gate_y.values()) + 0.15 > yd + 0.29 + lmin:
            raise ValueError(f"{self.name}: {len(gate_y)} tracks do not fit over the gates")
        tops = [snap(yd + 0.58 + column.l) for column in self.columns]
        switched = [column for column in self.columns if column.switch]
        ysw = snap(max(tops) + 0.7) if switched else None
        sd_y = {net: snap(ysw + 0.67 + BAND_PITCH * level) for net, level in sd_levels.items()}
        if sd_y:
            top_y = max(sd_y.values()) + 0.3
        elif switched:
            top_y = ysw + 0.9
        else:
            top_y = max(tops) + 0.35
        diff_implant, tap_implant = (NSDM, PSDM) if self.kind == "n" else (PSDM, NSDM)

        # gates
        for net, first, last in self.pieces:
            band = min(column.l for column in self.columns[first:last + 1])
            for i in range(first, last + 1):
                column = self.columns[i]
                rect(POLY, column.x0 - 0.13, yd + 0.29, column.x0 + column.w + 0.13, yd + 0.29 + column.l)
                if i < last:
                    rect(POLY, column.x0 + column.w, yd + 0.29, self.columns[i + 1].x0, yd + 0.29 + band)
            for side, hx in self.head_x((net, first, last)):
                edge = self.columns[first].x0 if side == "L" else self.columns[last].x0 + self.columns[last].w
                if net == self.rail:
                    hy = snap(min(tops[first:last + 1]) - 0.29 - 0.4)
                else:
                    hy = gate_y[net]
                rect(POLY, edge, hy - 0.165, hx + (0.165 if side == "R" else -0.165), hy + 0.165)
                rect(LICON, hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
                rect(NPC, hx - 0.185, hy - 0.185, hx + 0.185, hy + 0.185)
                if net == self.rail:
                    # dummies: gate, top contacts and tap joined on li
                    ytop = min(tops[first:last + 1])
                    rect(LI, hx - 0.085, yt + 0.04, hx + 0.085, ytop + 0.02)
                    x0 = contact_columns(self.columns[first].x0, self.columns[first].w)[0]
                    lx, span, _ = contact_columns(self.columns[last].x0, self.columns[last].w)
                    rect(LI, min(hx - 0.085, x0), ytop - 0.31, max(hx + 0.085, lx + span), ytop + 0.02)
                else:
                    rect(LI, hx - 0.085, hy - 0.165, hx + 0.085, hy + 0.165)
                    rect(MCON, hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
                    rect(MET1, hx - 0.145, hy - 0.16, hx + 0.145, hy + 0.16)
                    via12(hx, hy)

        runs = []
        for i, column in enumerate(self.columns):
            if column.lvt:
                if runs and runs[-1][1] == i - 1:
                    runs[-1][1] = i
                else:
                    runs.append([i, i])
        for first, last in runs:
            rect(LVTN, self.columns[first].x0 - 0.18, yd + 0.11, self.columns[last].x0 + self.columns[last].w + 0.18,
                 yd + 0.47 + max(column.l for column in self.columns[first:last + 1]))

        # diffusion and contacts
        for i, column in enumerate(self.columns):
            x0, w, cx, ytop = column.x0, column.w, column.centre(), tops[i]
            rect(DIFF, x0, yd, x0 + w, ytop)
            lx, span, n = contact_columns(x0, w)
            for y in (yd + 0.06, ytop - 0.23):
                for k in range(n):
                    rect(LICON, lx + 0.34 * k, y, lx + 0.34 * k + 0.17, y + 0.17)
                rect(LI, lx, y - 0.08, lx + span, y + 0.25)
            if column.bottom == self.rail:
                rect(LI, cx - 0.085, yt + 0.04, cx + 0.085, yd + 0.31)
            elif column.bottom not in self.local:
                ty = gate_y[column.bottom]
                rect(MCON, cx - 0.085, yd + 0.06, cx + 0.085, yd + 0.23)
                rect(MET1, cx - 0.145, yd, cx + 0.145, yd + 0.29)
                rect(MET1, cx - 0.07, yd, cx + 0.07, ty)
                rect(MET1, cx - 0.13, ty - 0.16, cx + 0.13, ty + 0.16)
                via12(cx, ty)
            if column.switch:
                self.draw_switch(column, ytop, ysw, gate_y, sd_y)
            elif column.top != self.rail and column.top not in self.local:
                ty = gate_y[column.top]
                rect(MCON, cx - 0.085, ytop - 0.23, cx + 0.085, ytop - 0.06)
                rect(MET1, cx - 0.145, ty - 0.16, cx + 0.145, ytop - 0.03)
                via12(cx, ty)
            elif column.top == self.rail and column.gate != self.rail:
                raise ValueError(f"{self.name}: a top contact on the rail needs a dummy's gate")
        for net, ((a, end), (b, _)) in self.local.items():
            y = yd + 0.06 if end == "b" else tops[a] - 0.23
            x0 = contact_columns(self.columns[a].x0, self.columns[a].w)[0]
            lx, span, _ = contact_columns(self.columns[b].x0, self.columns[b].w)
            rect(LI, x0, y - 0.08, lx + span, y + 0.25)

        # implants and well
        implant_top = (ysw + 0.42 if switched else max(tops)) + 0.125
        rect(diff_implant, self.xa, yd - 0.125, self.xb, implant_top)
        rect(tap_implant, self.xa - 0.125, yt - 0.125, self.xb + 0.125, yt + 0.535)
        if self.kind == "p":
            # the well steps down over short columns, which leaves the room above them free
            rect(NWELL, self.xa - 0.6, yb, self.xb + 0.6, min(tops) + 0.35)
            tall = []
            for i, column in enumerate(self.columns):
                if tops[i] > min(tops):
                    if tall and column.x0 - tall[-1][1] < 2.5:
                        tall[-1][1:] = [column.x0 + column.w, max(tall[-1][2], tops[i])]
                    else:
                        tall.append([column.x0, column.x0 + column.w, tops[i]])
            for x0, x1, y1 in tall:
                rect(NWELL, x0 - 0.6, yb, x1 + 0.6, y1 + 0.35)

        # tap rail
        rail_y = yt + 0.205
        rect(TAP, self.xa, yt, self.xb, yt + 0.41)
        count = int((self.xb - self.xa - 0.17 - 0.2) / 0.51) + 1
        start_x = down(self.xa + (self.xb - self.xa - (count - 1) * 0.51 - 0.17) / 2)
        for k in range(count):
            x = start_x + 0.51 * k
            rect(LICON, x, yt + 0.12, x + 0.17, yt + 0.29)
            rect(MCON, x, yt + 0.12, x + 0.17, yt + 0.29)
        rect(LI, self.xa + 0.05, yt + 0.04, self.xb - 0.05, yt + 0.37)
        return {"gate_y": gate_y, "sd_y": sd_y, "rail_y": rail_y, "rails": [(self.rail, self.xa, self.xb)],
                "top": top_y, "yd": yd}

    def draw_switch(self, column, ytop, ysw, gate_y, sd_y):
        """The steering pair, its gate contacts below it towards the source, and its outer
        contacts up to the row's upper tracks. The source's drain reaches the middle on li."""
        left, gate_left, gate_right, right = column.switch
        cx = column.centre()
        yh = snap(ytop + 0.36)
        rect(DIFF, cx - 0.615, ysw, cx + 0.615, ysw + 0.42)
        for sign, net in ((-1, gate_left), (1, gate_right)):
            rect(POLY, cx + sign * 0.175, yh - 0.165, cx + sign * 0.325, ysw + 0.55)
            hx = snap(cx + sign * 0.34)
            rect(POLY, hx - 0.135, yh - 0.165, hx + 0.135, yh + 0.165)
            rect(LICON, hx - 0.085, yh - 0.085, hx + 0.085, yh + 0.085)
            rect(LI, hx - 0.085, yh - 0.165, hx + 0.085, yh + 0.165)
            rect(MCON, hx - 0.085, yh - 0.085, hx + 0.085, yh + 0.085)
            rect(MET1, hx - 0.145, gate_y[net] - 0.16, hx + 0.145, yh + 0.145)
            via12(hx, gate_y[net])
        rect(NPC, cx - 0.525, yh - 0.185, cx + 0.525, yh + 0.185)
        rect(LICON, cx - 0.085, ysw + 0.125, cx + 0.085, ysw + 0.295)
        rect(LI, cx - 0.085, ytop - 0.31, cx + 0.085, ysw + 0.375)
        for sign, net in ((-1, left), (1, right)):
            ox = snap(cx + sign * 0.47)
            rect(LICON, ox - 0.085, ysw + 0.125, ox + 0.085, ysw + 0.295)
            rect(LI, ox - 0.085, ysw + 0.045, ox + 0.085, ysw + 0.375)
            rect(MCON, ox - 0.085, ysw + 0.125, ox + 0.085, ysw + 0.295)
            rect(MET1, ox - 0.145, ysw + 0.065, ox + 0.145, sd_y[net] + 0.16)
            via12(ox, sd_y[net])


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
    return Island(nets, island.w, island.l, island.lvt, well, name or island.name + "_m", kind=island.kind)


def dummy(w, l, net, lvt=False):
    """A dummy with every terminal on one net. LVS drops it, as the schematic holds no dummies."""
    return Island([net] * 3, w, l, lvt, net if net not in ("vss",) else None, "dummy")


def sense_rows():
    """The preamp pair, xm1 and xm2 as e r r e r e e r with two fingers of 2 um a device in each
    island, between the reset switches. The row's tracks also take the drops of the sense
    capacitors above."""
    pair1 = Island(["outn", "elec", "pa_tail", "eref", "outp", "eref", "pa_tail", "elec", "outn"], 2, 1, name="xm1 xm2 a")
    pair2 = Island(["outp", "eref", "pa_tail", "elec", "outn", "elec", "pa_tail", "eref", "outp"], 2, 1, name="xm1 xm2 b")
    switch = Island(["elec", "rst_n", "vpre"], 0.42, 0.35, lvt=True, well="vpre", name="xmrs", kind="p")
    extra = [("s", net, x) for net, found in drop_points().items() for x in found]
    items = [switch, WELL_GAP, dummy(2, 1, "vss"), pair1, pair2, dummy(2, 1, "vss"), WELL_GAP, mirrored(switch, "xmrr")]
    # a vss track keeps outn's track, which runs on to the right spines, from eref's
    return [Row("n", items, "preamp pair and reset switches", pitch=BAND_PITCH, extra=extra,
                order=[("outp",), ("pa_tail",), ("outn",), SHIELD, ("elec", "eref")])]


def bias_row():
    """The tail, the bleeders' bias and the DAC reference stack on one vbn poly each."""
    def edge(head):
        return Column("vss", "vss", "vss", TAIL_W, TAIL_L, head=head, name="dummy")

    tails = [Column("vss", "vbn", "pa_tail", TAIL_W, TAIL_L, head=head, name=f"xmt{k + 1}")
             for k, head in enumerate(("L", "", "R"))]
    bias = Column("vss", "vbn", "pa_vbp", TAIL_W / 2, TAIL_L, head="R", name="xmb0")
    chain = ["vss"] + [f"da_ref{k}" for k in range(REF_STACK - 1, 0, -1)] + ["da_pref"]
    stack = []
    for k in range(REF_STACK):
        bottom, top = (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k])
        head = "L" if k == 0 else "R" if k == REF_STACK - 1 else ""
        stack.append(Column(bottom, "vbn", top, REF_W, REF_L, head=head, name="xmr0"))
    return [ColumnRow("n", [edge("L"), HEAD_GAP] + tails + [HEAD_GAP, edge("R"), GROUP_GAP, bias, GROUP_GAP] + stack,
                      "vbn devices")]


def load_rows():
    """Bleeders as 2 1 0 1 2 about their diode, lvt loads, and the DAC reference mirror."""
    def edge(head, l, lvt=False):
        return Column("vdd", "vdd", "vdd", BLEED_W, l, head=head, lvt=lvt, name="dummy")

    bleeders = [Column("vdd", "pa_vbp", net, BLEED_W, BLEED_L, head=head, name=name) for net, head, name in
                [("outp", "L", "xmp2a"), ("outn", "", "xmp1a"), ("pa_vbp", "", "xmp0"), ("outn", "", "xmp1b"), ("outp", "R", "xmp2b")]]
    loads = [Column("vdd", "outp", "outp", LOAD_W, LOAD_L, head="L", lvt=True, name="xm4"),
             Column("vdd", "outn", "outn", LOAD_W, LOAD_L, head="R", lvt=True, name="xm3")]
    mirror = [Column("vdd", "da_pref", "da_pref", MIRROR_W, MIRROR_L, name="xmr1"),
              Column("vdd", "da_pref", "da_vgu", MIRROR_W, MIRROR_L, head="R", name="xmr2")]
    items = [edge("L", BLEED_L), HEAD_GAP] + bleeders + [HEAD_GAP, edge("R", BLEED_L), GROUP_GAP,
             edge("L", LOAD_L, True), HEAD_GAP] + loads + [HEAD_GAP, edge("R", LOAD_L, True), GROUP_GAP] + mirror
    return [ColumnRow("p", items, "preamp loads and mirror")]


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
    """The latch's n and p devices in one row, the p devices between the two n halves."""
    q = Island(["la_q", "la_setb", "la_qmid", "la_qb", "vss"], 0.84, 0.5, name="xmq1n xmq2n")
    s = Island(["vss", "la_op", "la_setb"], 0.42, 0.15, name="xmsn")
    rd = Island(["la_dip", "la_clkb", "vss"], 0.42, 0.5, name="xmrdp")
    ro = Island(["la_op", "la_clkb", "vss"], 0.42, 0.5, name="xmrop")
    cn = Island(["vss", "la_on", "la_op"], 1, 0.3, name="xmcnp")
    # The clock inverter and the hit driver turn their supply columns outwards. The n and p
    # devices of each take opposite sides, so that the gate heads of clk and la_qb each lie once
    # beside la_op's and once beside la_on's.
    ck = Island(["vss", "clk", "la_clkb"], 0.5, 0.5, name="xmckn")
    hit = Island(["hit", "la_qb", "vss"], 0.5, 0.5, name="xmhn")
    qp = Island(["vdd", "la_setb", "la_q", "la_qb", "vdd"], 0.42, 0.5, name="xmq1p xmq2p", kind="p")
    sp = Island(["vdd", "la_op", "la_setb"], 0.42, 0.15, name="xmsp", kind="p")
    cp = Island(["la_dip", "la_on", "la_op"], 1, 0.3, name="xmcpp", kind="p")
    hitp = Island(["vdd", "la_qb", "hit"], 1, 0.5, name="xmhp", kind="p")
    tail = Island(["vdd", "la_clkb", "la_tail"], 2, 0.5, name="xmtail", kind="p")
    ckp = Island(["la_clkb", "clk", "vdd"], 1, 0.5, name="xmckp", kind="p")
    left, middle = [q, s, rd, ro, cn], [qp, sp, cp]
    right = [mirrored(one) for one in reversed(middle)]
    items = left + [ck, WELL_GAP] + middle + [hitp, tail, ckp] + right + [WELL_GAP, hit] + [mirrored(one) for one in reversed(left)]
    row = Row("n", items, "latch", order=regeneration_order("s"), gate_order=regeneration_order("g", ("la_op",), ("la_on",)),
              pitch=BAND_PITCH, space_below=WELL_SPACE)
    # input pair as two fingers of 2.5 um a device, in common centroid
    pair = Island(["la_dip", "outp", "la_tail", "outn", "la_din", "outn", "la_tail", "outp", "la_dip"], 2.5, 1, lvt=True,
                  well="la_tail", name="xminp xminn")
    # The input pair lies below the latch, away from the sense units: the extraction couples a
    # capm unit to a well under it through the plane.
    lvt = Row("p", [dummy(2.5, 1, "la_tail", True), pair, dummy(2.5, 1, "la_tail", True)], "latch input", pitch=BAND_PITCH,
              space_below=WELL_SPACE)
    return [lvt, row]


def complement_rows():
    bits = [f"t{k}" for k in range(6)] + ["th"]
    inverters_n = [Island(["vss", bit, f"da_{bit}b"], 0.42, 0.15, name=f"xmin {bit}") for bit in bits]
    inverters_p = [Island(["vdd", bit, f"da_{bit}b"], 0.84, 0.15, name=f"xmip {bit}", kind="p") for bit in bits]
    return [Row("n", inverters_n + [2.0] + inverters_p, "dac complements", pitch=BAND_PITCH)]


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
    """The unit array as dac_plan places it, each unit a column with its steering pair above it,
    a dummy column at each end of a row and a row of dummies below and above."""
    def edge(head):
        return Column("vss", "vss", "vss", UNIT_W, UNIT_L, head=head, name="dummy")

    plan, rows, unit = dac_plan(), [], 0
    def line():
        return [Column("vss", "vss", "vss", UNIT_W, DUMMY_L, head="L" if c == 0 else "", name="dummy")
                for c in range(DAC_COLUMNS + 2)]

    rows.append(ColumnRow("n", line(), "dac dummies bottom"))
    for r, groups in enumerate(plan):
        units = []
        for g in groups:
            if g == "d":
                units.append(Column("vss", "da_vgu", "da_vgu", UNIT_W, UNIT_L, name="xmd"))
            elif g == "h":
                units += [Column("vss", "da_vgu", "da_hmid", UNIT_W, UNIT_L, name="xhs1"),
                          Column("da_hmid", "da_vgu", "da_hsrc", UNIT_W, UNIT_L, switch=("outp", "th", "da_thb", "outn"), name="xhs2")]
            else:
                units.append(Column("vss", "da_vgu", f"da_src{unit}", UNIT_W, UNIT_L,
                                    switch=("outp", f"t{g}", f"da_t{g}b", "outn"), name=f"xu{g}"))
                unit += 1
        units[0].head, units[-1].head = "L", "R"
        # outp and outn swap levels from row to row, so that each sees the same neighbours
        order = [("outp",), ("outn",)] if r % 2 == 0 else [("outn",), ("outp",)]
        rows.append(ColumnRow("n", [edge("L"), 1.0] + units + [1.0, edge("R")], f"dac array {r}",
                              gate_order=[("da_hmid",), ("da_vgu",)], order=order))
    rows.append(ColumnRow("n", line(), "dac dummies top"))
    return rows


# SPINE SIDES
# The trim bits and their complements take the right side only, which leaves the corner beside the
# complements free for the column lines' fan-out.
TRIM = [f"t{k}" for k in range(6)] + ["th"] + [f"da_t{k}b" for k in range(6)] + ["da_thb"]
LEFT = {"outp", "vpre", "la_dip", "la_op", "la_setb", "la_q", "vbn", "da_vgu", "elec"}
RIGHT = {"outn", "vpref", "la_din", "la_on", "la_resetb", "la_qb", "pa_vbp", "da_pref", "eref"} | set(TRIM)
# The latch's clock, tail and output nets take both sides, so that they meet la_op and la_on, and
# outp and outn, alike.
BOTH = {"vss", "vdd", "pa_tail", "rst_n", "clk", "la_clkb", "la_tail", "hit"}
PORTS = ["elec", "eref", "vpre", "vpref", "rst_n", "clk", "t0", "t1", "t2", "t3", "t4", "t5", "th", "hit", "vbn", "vdd", "vss"]
CLOCKS = [f"clocks{k}" for k in range(16)]
# Spines taken first, innermost: outp and outn between the supplies, then the latch's la_op and
# la_on between vdd and rst_n, which is still while the latch decides.
FIRST = ["vss", "outp", "vdd", "la_op", "rst_n"]
# Nets whose spines take the same column on both sides.
PARTNER = dict(MIRROR)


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

def build_stack(rows, top_nets, down=None, bottom=-1.2):
    """Draw the rows bottom up with their tracks, and find the spans of the spines that join them.
    top_nets: {net: sides} that must reach above the stack; down: nets whose spines run to the
    bottom edge (at bottom), the ports unless given."""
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
    spined = {net for net, found in groups.items() if len(found) > 1 or net in PORTS or net in top_nets}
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
                    for side, edge in (("L", xl), ("R", xr)):
                        if side in sides(net):
                            x0, x1 = min(x0, edge), max(x1, edge)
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
        drawn = row.draw(y, level["g"][1], level["s"][1], single)
        geometry.append(drawn)
        y = drawn["top"]
    stack_top = y

    # spine intervals
    reach = {}
    for r, (drawn, level) in enumerate(zip(geometry, levels)):
        for kind, key in (("g", "gate_y"), ("s", "sd_y")):
            for name in level[kind][0]:
                net = net_of(name)
                if net in spined:
                    for side in sides(net):
                        low, high = reach.get((net, side), (math.inf, -math.inf))
                        reach[(net, side)] = (min(low, drawn[key][name]), max(high, drawn[key][name]))
        for i, (net, x0, x1) in enumerate(sorted(drawn["rails"], key=lambda rail: rail[1])):
            y = drawn["rail_y"] + (RAISE if 0 < i < len(drawn["rails"]) - 1 else 0.0)
            for side in sides(net):
                low, high = reach.get((net, side), (math.inf, -math.inf))
                reach[(net, side)] = (min(low, y), max(high, y))
    for (net, side), (low, high) in list(reach.items()):
        if net in (PORTS if down is None else down):
            low = bottom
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


def spine_x(side, k, xl, xr, pitch):
    return snap(xl - 0.2 - pitch * k) if side == "L" else snap(xr + 0.2 + pitch * k)


def route_stack(rows, geometry, levels, spined, reach, column, xl, xr, spine=MET3, lines=None):
    """Spines, tracks and rails. Spines on met3 (the bias) cross everything. Spines on met1 (the
    core, under its vss plane) take the tracks by via1, and the rails reach them on met2 from their
    ends. lines: {(net, side): x} of supply lines beyond the spines that the rails run on to."""
    pitch, half = (0.9, 0.2) if spine == MET3 else (CORE_SPINE_PITCH, 0.13)
    track = 0.15 if spine == MET3 else 0.14
    xs = {key: spine_x(key[1], k, xl, xr, pitch) for key, k in column.items()}
    via = via23 if spine == MET3 else via12
    for key, x in xs.items():
        low, high = reach[key]
        rect(spine, x - half, low, x + half, high)
    for row, drawn, level in zip(rows, geometry, levels):
        for kind, key in (("g", "gate_y"), ("s", "sd_y")):
            spans = level[kind][0]
            for name, (x0, x1) in spans.items():
                y, net = drawn[key][name], net_of(name)
                if net in spined:
                    for side in sides(net):
                        x = xs[(net, side)]
                        x0, x1 = min(x0, x - 0.2), max(x1, x + 0.2)
                        via(x, y)
                rect(MET2, x0, y - track, x1, y + track)
        y = drawn["rail_y"]
        rails = sorted(drawn["rails"], key=lambda rail: rail[1])
        for i, (net, x0, x1) in enumerate(rails):
            a, b = x0, x1
            for side in sides(net):
                x = xs[(net, side)]
                if spine == MET3:
                    a, b = min(a, x - 0.3), max(b, x + 0.3)
                    via12(x, y)
                    rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                    via23(x, y)
                    continue
                end = snap(x0 + 0.2 if side == "L" else x1 - 0.2)
                if (side == "L" and i > 0) or (side == "R" and i < len(rails) - 1):
                    # a rail between two others of its row reaches no spine on that side at its
                    # own level; one closed in on both sides reaches its first side above the row
                    if any(i == (0 if other == "L" else len(rails) - 1) for other in sides(net)) or side != sides(net)[0]:
                        continue
                    via12(end, y)
                    rect(MET2, end - 0.16, y - 0.16, end + 0.16, y + RAISE)
                    via12(x, y + RAISE)
                    rect(MET2, min(end, x) - 0.2, y + RAISE - track, max(end, x) + 0.2, y + RAISE + track)
                    continue
                far = (lines or {}).get((net, side), x)
                via12(end, y)
                via12(x, y)
                rect(MET2, min(end, far) - 0.2, y - track, max(end, far) + 0.2, y + track)
                if far != x:
                    via12(far, y)
            rect(MET1, a, y - 0.17, b, y + 0.17)
    return xs


# CAPACITORS, PLANE AND ELECTRODE
# The sense units lie in one row over the top of the stack, Cs on the outer units and Cr on the
# inner ones, with the neutralisation capacitors between them. Only xcn1 and xcn2 drop through
# holes of the met3 vss plane, onto mirrored tracks of the reset switches' row, and every hole
# lies inside the stack, away from the spines and the clocks bus. The output capacitors sit over
# the latch and drop onto the loads' outp and outn tracks, and the eref dummy lies over the DAC.
# The electrode plate on met5 covers the core but for vss shields over Cr and xcn2, over the
# output capacitors, over the eref dummy and its strap, and over the column lines' via stacks.
SLOT = 10.0            # free square kept in the plate region for the charge-packet block
DUMMY_WIDTH, DUMMY_HEIGHT = 40.0, 13.1  # eref dummy plate on met4 under a vss shield, sized from the extraction
# Cs (elec), Cr (eref) and the neutralisation capacitors xcn1 (-1) and xcn2 (1) under the reset
# switches' tracks: (kind, width, gap to the next)
SENSE_ROW = [("elec", CS_SIDE, 1.9), (-1, NEUT_SIDE, 1.9), ("eref", CS_SIDE, 1.2), ("eref", CS_SIDE, 1.9),
             (1, NEUT_SIDE, 1.9), ("elec", CS_SIDE, 0.0)]
NEUTRALISATION = ((-1, "elec", "outp"), (1, "eref", "outn"))  # side, top and bottom plate of xcn1, xcn2
CO_INNER = 0.5         # inner edge of the output capacitors
PLANE_CLEAR = 1.34     # met3 apart from a bottom plate, from its capm (0.14 + 1.2)
GUARD, GAP5 = 1.6, 1.6


def drop(x, y):
    """met4 at (x, y) down to the met2 track under it, through a met3 island."""
    via34(x, y)
    via23(x, y)
    rect(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(MET2, x - 0.3, y - 0.14, x + 0.3, y + 0.14)
    return db.Box(*(_dbu(v) for v in (x - 0.3, y - 0.3, x + 0.3, y + 0.3)))


def pad(x0, y0, x1, y1):
    """A met4 contact of a top plate inside its capm."""
    rect(MET4, x0, y0, x1, y1)
    cuts(VIA3, x0 + 0.25, y0 + 0.25, x1 - 0.25, y1 - 0.25, 0.2, 0.2)


def via_4(x, y):
    """via4 with its met4 pad; the caller draws the met5."""
    rect(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect(MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)


def tie_down(x, y):
    """A met5 vss shape down to the plane: via4, met4 and via3."""
    via_4(x, y)
    cuts(VIA3, x - 0.5, y - 0.5, x + 0.5, y + 0.5, 0.2, 0.2)


def sense_row():
    """The capacitors under the reset switches' tracks, left to right and centred on the stack:
    (net or sign, x0, width). A unit is named by its net, a neutralisation capacitor by its side."""
    found, x = [], snap(-sum(width + gap for _, width, gap in SENSE_ROW) / 2)
    for kind, width, gap in SENSE_ROW:
        found.append((kind, x, width))
        x = snap(x + width + gap)
    return found


def neutralisation_x(x0, sign):
    """Centre of a neutralisation capacitor at x0, and its top and bottom plates' drops."""
    xc = snap(x0 + NEUT_SIDE / 2)
    return xc, snap(xc - sign * 0.5), snap(xc + sign * 0.7)


def drop_points():
    """x of every drop onto the reset switches' tracks, by net. Only the neutralisation
    capacitors drop: Cs joins xcn1 and the plate, Cr joins xcn2."""
    found = {}
    for kind, x0, width in sense_row():
        if kind in (-1, 1):
            _, top_net, bottom_net = next(n for n in NEUTRALISATION if n[0] == kind)
            _, xt, xb = neutralisation_x(x0, kind)
            found[top_net], found[bottom_net] = [xt], [xb]
    return found


def draw_capacitors(band, tracks, strap_x):
    """Returns the met3 islands (holes of the plane) and the vss shields. tracks: of the loads' row,
    which the output capacitors drop onto; strap_x: the eref strap under the guard."""
    islands, shields = db.Region(), []
    half = CS_SIDE / 2
    yc1 = snap(min(band.values()) - 0.3 - PLANE_CLEAR - 0.05)
    yc0 = yc1 - CS_SIDE
    row = sense_row()

    # sense units: a unit beside a neutralisation capacitor on its own net joins its top plate on
    # met4, and every elec unit reaches the plate
    for k, (kind, x0, width) in enumerate(row):
        if kind not in ("elec", "eref"):
            continue
        rect(CAPM, x0, yc0, x0 + CS_SIDE, yc1)
        for other in (k - 1, k + 1):
            if 0 <= other < len(row) and row[other][0] in (-1, 1) and NEUTRALISATION[row[other][0] > 0][1] == kind:
                edge, inward = (x0, 2.0) if other < k else (x0 + CS_SIDE, -2.0)
                pad(min(edge, edge + inward), yc1 - 2.0, max(edge, edge + inward), yc1)
                rect(MET4, edge, yc1 - 1.2, row[other][1] + NEUT_SIDE / 2, yc1 - 0.4)
        xc = snap(x0 + half)
        if kind == "elec":
            # the plate's via4 lies over the capm, clear of the pad's via3
            pad(xc - 1.0, yc1 - 2.0, xc + 1.0, yc1)
            via_4(xc, snap(yc1 - 2.6))
        else:
            pad(xc - 1.0, yc0, xc + 1.0, yc0 + 2.0)
    cr = [x0 for kind, x0, _ in row if kind == "eref"]
    neut = {kind: x0 for kind, x0, _ in row if kind in (-1, 1)}

    # one shield over Cr, xcn2 and their drops; over Cr it ends at the units, which leaves the plate
    # room above the stack, and over xcn2 it runs on up over the drops. Its tie lies between Cr and
    # xcn2, below their met4 link.
    _, _, xb = neutralisation_x(neut[1], 1)
    shields.append(((cr[0] - 0.5, yc0 - 1.5, xb + 0.8, yc1 + 0.5), (snap((cr[1] + CS_SIDE + neut[1]) / 2), yc0 + 4.0)))
    shields.append(((neut[1] - 0.5, yc1, xb + 0.8, max(band.values()) + 0.5), None))
    rect(MET4, cr[0] + half - 1.0, yc0 - 1.0, cr[1] + half + 1.0, yc0 + 2.0)

    # neutralisation capacitors: top plate to elec or eref, bottom plate an outp or outn island
    for sign, top_net, bottom_net in NEUTRALISATION:
        x0 = neut[sign]
        xc, xt, xb = neutralisation_x(x0, sign)
        y0 = yc1 - NEUT_SIDE
        rect(CAPM, x0, y0, x0 + NEUT_SIDE, yc1)
        pad(x0, y0, x0 + NEUT_SIDE, yc1)
        rect(MET4, xt - 0.3, yc1 - 0.5, xt + 0.3, band[top_net] + 0.3)
        islands.insert(drop(xt, band[top_net]))
        plate = db.Region(db.Box(*(_dbu(v) for v in (x0 - 0.14, y0 - 0.14, x0 + NEUT_SIDE + 0.14, yc1 + 0.14))))
        plate += db.Region(db.Box(*(_dbu(v) for v in (xb - 0.3, yc1, xb + 0.3, band[bottom_net] + 0.3))))
        top.shapes(layer(MET3)).insert(plate)
        via23(xb, band[bottom_net])
        rect(MET2, xb - 0.3, band[bottom_net] - 0.14, xb + 0.3, band[bottom_net] + 0.14)
        islands += plate.sized(_dbu(PLANE_CLEAR - 0.14 - 0.45))

    # Output capacitors over the latch, as high as Cr's shield leaves room, dropping onto the
    # loads' tracks. The extraction couples a plate to the wells and diffusions under the plane,
    # so the latch's switching nodes lie under these shields rather than under the plate.
    y0 = down(yc0 - 1.5 - 3 * GAP5 - 0.5 - CO_SIDE)
    if y0 < max(tracks.values()) + 0.3 + PLANE_CLEAR:
        raise ValueError("the output capacitors leave the plate no room below Cr's shield")
    for sign, net in ((-1, "outp"), (1, "outn")):
        y = tracks[net]
        x0 = -CO_INNER - CO_SIDE if sign < 0 else CO_INNER
        # the drop lies on the side towards the stack's middle
        xc = snap(x0 + CO_SIDE - 1.0) if sign < 0 else snap(x0 + 1.0)
        rect(CAPM, x0, y0, x0 + CO_SIDE, y0 + CO_SIDE)
        pad(xc - 1.0, y0, xc + 1.0, y0 + 2.0)
        rect(MET4, xc - 0.3, y - 0.3, xc + 0.3, y0 + 1.0)
        islands.insert(drop(xc, y))
        tie = x0 + 0.6 if sign < 0 else x0 + CO_SIDE - 0.6
        shields.append(((x0 - 0.5, y - 0.8, x0 + CO_SIDE + 0.5, y0 + CO_SIDE + 0.5), (tie, y + 0.1)))

    # The eref dummy lies below the output capacitors, over the DAC, where no net switches while
    # the channel counts: the extraction couples a met4 plate to the wells under the plane. It
    # joins Cr's lower pads through a strap under the guard at the right edge.
    top_y = snap(min(tracks.values()) - 0.8 - 3 * GAP5 - 1.0)
    rect(MET4, -DUMMY_WIDTH / 2, top_y - DUMMY_HEIGHT, DUMMY_WIDTH / 2, top_y)
    shields.append(((-DUMMY_WIDTH / 2 - 0.5, top_y - DUMMY_HEIGHT - 2.5, DUMMY_WIDTH / 2 + 0.5, top_y + 0.5),
                    (-DUMMY_WIDTH / 2 + 0.4, top_y - DUMMY_HEIGHT - 1.6)))
    rect(MET4, cr[1] + half, yc0 - 1.0, strap_x + 0.3, yc0 - 0.4)
    rect(MET4, strap_x - 0.3, top_y - 1.0, strap_x + 0.3, yc0 - 0.4)
    rect(MET4, DUMMY_WIDTH / 2 - 0.5, top_y - 1.0, strap_x + 0.3, top_y - 0.4)
    shields.append(((xb + 0.8, yc0 - 1.5, strap_x + 2.0, yc0 + 0.1), None))
    shields.append(((DUMMY_WIDTH / 2, top_y - 1.5, strap_x + 2.0, top_y + 0.5), None))
    return islands, shields


def draw_planes(box, islands, shields, vss_ties):
    """The met3 vss plane with its holes, the met5 guard and shields tied down to it, and the
    electrode plate over the rest. box: the core's outline."""
    outline = db.Region(box)
    plane = outline - islands.sized(_dbu(0.45))
    plane = plane.sized(-_dbu(0.2)).sized(_dbu(0.2))
    top.shapes(layer(MET3)).insert(plane)
    for x, y in vss_ties:
        via23(x, y)
        rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    guard = outline - outline.sized(-_dbu(GUARD))
    b = box.to_dtype(layout.dbu)
    step = 12.0
    holes = islands.sized(_dbu(1.2))
    for k in range(int((b.width() - 2 * GUARD) / step) + 1):
        x = snap(b.left + GUARD + 1.0 + k * step)
        for y in (snap(b.bottom + GUARD / 2), snap(b.top - GUARD / 2)):
            if not holes.interacting(db.Region(db.Box(_dbu(x), _dbu(y), _dbu(x) + 1, _dbu(y) + 1))):
                tie_down(x, y)
    shield = db.Region()
    for (x0, y0, x1, y1), tie in shields:
        shield.insert(db.Box(*(_dbu(snap(v)) for v in (x0, y0, x1, y1))))
        if tie:
            tie_down(snap(tie[0]), snap(tie[1]))
    # shields closer than the met5 spacing to each other or to the guard join them
    vss = (shield + guard).merged()
    vss = vss.sized(_dbu(GAP5 / 2)).sized(-_dbu(GAP5 / 2)) & outline
    top.shapes(layer(MET5)).insert(vss)
    plate = outline.sized(-_dbu(GUARD + GAP5)) - vss.sized(_dbu(GAP5))
    plate = plate.sized(-_dbu(GUARD / 2)).sized(_dbu(GUARD / 2)).merged()
    if plate.count() != 1:
        raise ValueError(f"the electrode plate falls into {plate.count()} pieces: {[str(piece.bbox()) for piece in plate.each()]}")
    top.shapes(layer(MET5)).insert(plate)
    return plate


# COLUMN LINES ON MET4
# The strip carries the column lines on met4, above the logic's routing. At each end of the core the
# clocks lines step out of their 0.3 um bus one at a time, the line next to vss first, and run on met2
# to a row of via stacks at 0.65 um pitch under the met5 guard.
FAN_FIRST, FAN_STEP, FAN_PITCH, FAN_STACK, FAN_SHIELD = 1.65, 0.47, 0.65, 0.4, 9.6


def via_stack(x, y, low, net):
    """A via stack from met1 (low = 1) or met2 up to met4 at (x, y). Its met3 pad is an island of the
    plane unless it is on vss."""
    if low == 1:
        via12(x, y)
    rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    via23(x, y)
    via34(x, y)
    half = 0.2 if net == "vss" else 0.175
    rect(MET4, x - half, y - 0.4, x + half, y + 0.4)
    rect(MET3, x - half, y - 0.36, x + half, y + 0.36)
    if net == "vss":
        return db.Region()
    return db.Region(db.Box(*(_dbu(v) for v in (x - half, y - 0.36, x + half, y + 0.36))))


def fan_out(column_lines, edge, sign):
    """Fan-out of the column lines at the core's edge (sign 1 at the bottom, -1 at the top).
    Returns the met3 islands, a vss shield over the stacks and the met4 x of each line at the edge."""
    islands, strip_x = db.Region(), {}
    y_stack = snap(edge + sign * FAN_STACK)
    x_vss = column_lines["vss"]
    for k, net in enumerate(CLOCKS):
        x, y = column_lines[net], snap(edge + sign * (FAN_FIRST + FAN_STEP * k))
        target = snap(x_vss + 0.75 + FAN_PITCH * k)
        rect(MET1, x - 0.07, y - 0.16, x + 0.28, y + 0.16)
        via12(snap(x + 0.15), y)
        rect(MET2, x + 0.02, y - 0.16, x + 0.28, y + 0.16)
        rect(MET2, x + 0.02, y - 0.07, target + 0.1, y + 0.07)
        rect(MET2, target - 0.1, y, target + 0.1, y_stack)
        islands += via_stack(target, y_stack, 2, net)
        rect(MET4, target - 0.15, edge, target + 0.15, y_stack)
        strip_x[net] = target
    for net in ("vss", "vdd"):
        x = column_lines[net]
        islands += via_stack(x, y_stack, 1, net)
        rect(MET4, x - 0.2, edge, x + 0.2, y_stack)
        strip_x[net] = x
    # at the top a vss track keeps the lines apart from the tracks of the reset switches; at the
    # bottom the complements' vss rail does so
    if sign < 0:
        y = snap(edge - FAN_FIRST - FAN_STEP * (len(CLOCKS) - 1) - 0.5)
        rect(MET2, column_lines[CLOCKS[0]] - 0.2, y - 0.14, strip_x[CLOCKS[-1]] + 4.0, y + 0.14)
        via12(x_vss, y)
    # the shield keeps the plate beyond the extraction's side halo (8 um) from the stacks
    far = snap(edge + sign * FAN_SHIELD)
    shield = ((column_lines[CLOCKS[0]] - 1.0, min(edge, far), strip_x[CLOCKS[-1]] + FAN_SHIELD, max(edge, far)),
              (strip_x[CLOCKS[len(CLOCKS) // 2]], snap(edge + sign * 2.0)))
    return islands, shield, strip_x


# MAIN

def main(path, png=None):
    strip = strip_height()
    start("kokil_core")
    # the pair lies between the quiet vbn row and the reset switches, away from the latch's tracks
    rows = complement_rows() + dac_rows() + load_rows() + latch_rows() + bias_row() + sense_rows()
    # vbn's spine ends with its tracks: run on to the core's edges it would cross the fan-outs
    geometry, levels, spined, reach, stack_top, xl, xr = build_stack(rows, {}, (), bottom=-0.25)
    band = {net: geometry[-1]["sd_y"][net] for net in ("outp", "elec", "eref", "outn")}
    # the fan-out at the bottom lies beside the complements, whose tracks all run to the right; the
    # top one needs a band of its own above the stack
    if rows[0].name != "dac complements" or any(sides(net) != "R" for net, _ in rows[0].points()["g"] + rows[0].points()["s"]):
        raise ValueError("the bottom row leaves no room for the column lines' fan-out")
    y0 = -0.5
    if geometry[0]["rail_y"] - 0.35 < y0 + FAN_FIRST + FAN_STEP * (len(CLOCKS) - 1) + 0.16:
        raise ValueError("the column lines' fan-out reaches the rail of the bottom row")
    y1 = snap(max(stack_top, max(band.values())) + max(1.1 + FAN_FIRST + FAN_STEP * (len(CLOCKS) - 1), SLOT + GUARD + GAP5 + 0.4))
    column = assign_columns(reach, {})
    outer = {side: spine_x(side, max(k for (_, s), k in column.items() if s == side), xl, xr, CORE_SPINE_PITCH) for side in "LR"}
    lines = {("vss", "L"): snap(outer["L"] - 0.7), ("vdd", "R"): snap(outer["R"] + 0.7)}
    clocks_x = snap(lines[("vss", "L")] - 0.65 - 0.3 * (len(CLOCKS) - 1))
    xs = route_stack(rows, geometry, levels, spined, reach, column, xl, xr, spine=MET1, lines=lines)
    if any(not xl + 0.6 <= x <= xr - 0.6 for found in drop_points().values() for x in found):
        raise ValueError("a drop of the sense row lies outside the stack")

    # the outline is the column's pitch, so that the guard rings and planes of neighbouring tiles meet
    _, last, width = sense_row()[-1]
    x0 = snap(clocks_x - 0.5)
    x1 = snap(max(lines[("vdd", "R")] + 0.5, top.dbbox().right + 0.3, last + width + 0.3))
    if x1 - x0 > TILE_PITCH:
        raise ValueError(f"the core is {x1 - x0:.2f} um wide, more than the column's pitch")
    x0, x1 = snap(x0 - (TILE_PITCH - (x1 - x0)) / 2), snap(x0 - (TILE_PITCH - (x1 - x0)) / 2 + TILE_PITCH)
    loads = next(drawn["gate_y"] for row, drawn in zip(rows, geometry) if row.name == "preamp loads and mirror")
    islands, shields = draw_capacitors(band, loads, snap(x1 - GUARD / 2))

    # column lines: the clocks bus, vss between it and the spines, vdd on the right; each end
    # fans out onto met4 for the strip
    column_lines = {net: x for (net, _), x in lines.items()}
    column_lines |= {net: snap(clocks_x + 0.3 * k) for k, net in enumerate(CLOCKS)}
    strip_x = {}
    for edge, sign in ((y0, 1), (y1, -1)):
        found, shield, strip_x = fan_out(column_lines, edge, sign)
        islands += found
        shields.append(shield)
    for net, x in column_lines.items():
        half = 0.2 if net in ("vss", "vdd") else 0.07
        if net in CLOCKS:
            k = CLOCKS.index(net)
            rect(MET1, x - half, snap(y0 + FAN_FIRST + FAN_STEP * k - 0.16), x + half, snap(y1 - FAN_FIRST - FAN_STEP * k + 0.16))
        else:
            rect(MET1, x - half, y0, x + half, y1)
        label(MET1, net, x, snap((y0 + y1) / 2))
    for net in PORTS + ["outp", "outn"]:
        if net not in ("vss", "vdd"):
            key = (net, "L") if (net, "L") in xs else (net, "R")
            label(MET1, net, xs[key], reach[key][0] + 0.3)
    capm = db.Region(top.begin_shapes_rec(layer(CAPM))).sized(_dbu(0.5))
    ties = [(lines[("vss", "L")], drawn["rail_y"]) for row, drawn in zip(rows, geometry)
            if drawn["rails"] and min(drawn["rails"], key=lambda rail: rail[1])[0] == "vss"]
    ties = [(x, y) for x, y in ties if not capm.interacting(db.Region(db.Box(_dbu(x), _dbu(y), _dbu(x) + 1, _dbu(y) + 1)))]
    plate = draw_planes(db.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)), islands, shields, ties)

    # the free slot: nothing but the plane and the plate over it, above the stack and right of the
    # shield over the top fan-out
    slot_x, slot_y = snap(strip_x[CLOCKS[-1]] + FAN_SHIELD + GAP5 + 0.2), snap(y1 - GUARD - GAP5 - 0.1 - SLOT)
    slot = db.Box(_dbu(slot_x), _dbu(slot_y), _dbu(slot_x + SLOT), _dbu(slot_y + SLOT))
    if not (plate & db.Region(slot)).area() == slot.area():
        raise ValueError("the free slot is not wholly under the plate")
    for spec in (NWELL, DIFF, TAP, POLY, LI, MET1, MET2, MET4, CAPM, VIA1, VIA2, VIA3, VIA4, MCON, LICON):
        if not (db.Region(top.begin_shapes_rec(layer(spec))) & db.Region(slot)).is_empty():
            raise ValueError(f"the free slot holds shapes on {spec}")

    layout.write(path)
    box = top.dbbox()
    print(f"kokil_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {len(rows)} rows, "
          f"{len(xs)} spines, plate {plate.area() * layout.dbu ** 2:.0f} um2, free slot at {slot.to_dtype(layout.dbu)}")
    draw_tile(os.path.join(os.path.dirname(path), "kokil_tile.gds"), strip_x, strip)
    if png:
        picture(path, png, height=800)


# TILE
# The core over the tile's logic strip, at the column's pitch. The strip's height is the die of
# the pixel logic's flow. The column lines run on through the strip, and the strip stays empty
# for the logic.
TILE_PITCH = 60.0
PIXEL_LOGIC = "flow/kokil_pixel_logic.mk"
BOUNDARY = (235, 4)


def strip_height():
    if not os.path.exists(PIXEL_LOGIC):
        sys.exit(f"kokil_core.py: {PIXEL_LOGIC} is missing, so the logic strip has no height")
    found = re.findall(r"^\s*export\s+DIE_AREA\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", open(PIXEL_LOGIC).read(), re.M)
    if len(found) != 1:
        sys.exit(f"kokil_core.py: {PIXEL_LOGIC} holds no single DIE_AREA line of four numbers")
    try:
        x0, y0, x1, y1 = map(float, found[0])
    except ValueError:
        sys.exit(f"kokil_core.py: the DIE_AREA of {PIXEL_LOGIC} is not four numbers")
    if (x0, y0, x1) != (0.0, 0.0, TILE_PITCH) or y1 <= 0:
        sys.exit(f"kokil_core.py: the DIE_AREA of {PIXEL_LOGIC} is not 0 0 {TILE_PITCH:g} H")
    return snap(y1)


def draw_tile(path, column_lines, height):
    """kokil_tile: the strip, height tall, at the bottom and the core above it. Every port of the
    core is labelled again in the tile's own cell, on a pad over the core's label."""
    global top
    core = top
    box = core.dbbox()
    left = snap((TILE_PITCH - box.width()) / 2)
    shift = db.DTrans(left - box.left, height - box.bottom)
    tile = layout.create_cell("kokil_tile")
    tile.insert(db.DCellInstArray(core.cell_index(), shift))
    top = tile
    for net, x in column_lines.items():
        half = 0.2 if net in ("vss", "vdd") else 0.15
        rect(MET4, x + shift.disp.x - half, 0.0, x + shift.disp.x + half, height)
        label(MET4, net, x + shift.disp.x, 0.2)
    for text in core.each_shape(layer(LABEL[MET1])):
        name = text.text.string
        if name in PORTS and name not in ("vss", "vdd"):
            x, y = snap(text.text.x * layout.dbu + shift.disp.x), snap(text.text.y * layout.dbu + shift.disp.y)
            rect(MET1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
            label(MET1, name, x, y)
    rect(BOUNDARY, 0.0, 0.0, TILE_PITCH, snap(height + box.height()))
    layout.write(path)
    top = core
    tile_box = tile.dbbox()
    print(f"kokil_tile: {tile_box.width():.2f} x {tile_box.height():.2f} um, {tile_box.width() * tile_box.height():.0f} um2, strip {height:g} um")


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
