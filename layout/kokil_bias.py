import sys

import kokil_core as core
from kokil_core import Island, Row, dummy, rect, label, cuts, snap, via12, via23
from kokil_core import POLY, LICON, LI, MCON, MET1, MET2, MET3, PSDM, NPC

POLY_RES, RPM = (66, 13), (86, 20)    # poly resistor marker and its implant

# SIZES THAT FOLLOW THE SCHEMATIC
UNIT_W, UNIT_L = 2.0, 4.0       # reference diode and K-branch units (xm1, xm2a...)
MIRROR_W, MIRROR_L = 4.0, 4.0   # PMOS mirror (xm3, xm4)
RES_W, RES_L = 0.35, 45.5       # each res_high_po segment (xr1, xr2)

# RESISTOR STRIPS
# The strips lie along x, bottom to top, each with the nets of its left and right heads. The
# outer two are dummies with both heads on vss, which LVS drops. mid joins its heads on one side.
STRIPS = [("vss", "vss"), ("src", "mid"), ("vss", "mid"), ("vss", "vss")]
STRIP_PITCH = 0.83     # 0.48 um of poly between strips
HEAD = 2.08            # poly beyond the marker at each end: a 2 um contact slot and its 0.08 um end

# NETS OF THE SPINES
PORTS = ["vbn", "vdd", "vss"]
LEFT = {"vbn", "kick", "src"}
RIGHT = {"vbp", "vdd"}
BOTH = {"vss"}
FIRST = ["vss", "src"]
LABELLED = ["vbp", "src", "kick"]   # inner nets, labelled so that benches can probe them


def use_nets():
    """The stack and spine helpers read their net tables from the core's module."""
    core.PORTS, core.LEFT, core.RIGHT, core.BOTH = PORTS, LEFT, RIGHT, BOTH
    core.FIRST, core.PARTNER, core.MIRROR = FIRST, {}, {}


# ROWS

def bias_rows():
    mirror = Island(["vbp", "vbp", "vdd", "vbp", "vbn"], MIRROR_W, MIRROR_L, name="xm3 xm4")
    kick = Island(["kick", "vbn", "vbp"], 0.42, 4, name="xmkick")
    sense = Island(["kick", "vbn", "vss"], 1, 1, name="xmsense")
    start = Island(["vss", "kick", "vbp"], 0.42, 1, name="xmstart")
    # K branch in common centroid about the reference diode: four units each side, drain
    # columns shared in pairs
    branch = ["src", "vbn", "vbp", "vbn", "src", "vbn", "vbp", "vbn", "src"]
    left = Island(branch, UNIT_W, UNIT_L, name="xm2a-xm2d")
    diode = Island(["vss", "vbn", "vbn"], UNIT_W, UNIT_L, name="xm1")
    right = Island(branch, UNIT_W, UNIT_L, name="xm2e-xm2h")
    return [
        Row("p", [dummy(MIRROR_W, MIRROR_L, "vdd"), mirror, dummy(MIRROR_W, MIRROR_L, "vdd")], "pmos mirror"),
        Row("p", [kick], "start-up p"),
        Row("n", [sense, 1.0, start], "start-up n"),
        Row("n", [dummy(UNIT_W, UNIT_L, "vss"), left, diode, right, dummy(UNIT_W, UNIT_L, "vss")], "matched row"),
    ]


# RESISTORS

def strip_heights(stack_top):
    y0 = snap(stack_top + 2.0)
    return [snap(y0 + STRIP_PITCH * k) for k in range(len(STRIPS))]


def draw_resistors(heights, xs):
    """The res_high_po strips as the kit's generator draws them: poly with its resistor marker over
    the body, psdm and rpm over the whole array, npc a strip, and licon slots in the heads."""
    half, half_w = RES_L / 2, RES_W / 2
    end = snap(half + HEAD)
    for y in heights:
        rect(POLY, -end, y - half_w, end, y + half_w)
        rect(POLY_RES, -half, y - half_w, half, y + half_w)
        rect(NPC, -end - 0.095, y - 0.27, end + 0.095, y + 0.27)
        for sign in (-1, 1):
            rect(LICON, sign * half, y - 0.095, sign * (half + 2.0), y + 0.095)
            rect(LI, sign * (half - 0.08), y - half_w, sign * end, y + half_w)
            x0, x1 = sorted((sign * half, sign * (half + 2.0)))
            cuts(MCON, x0, y - 0.085, x1, y + 0.085, 0.17, 0.19)
            rect(MET1, sign * (half - 0.055), y - 0.125, sign * (end - 0.03), y + 0.125)
    rect(PSDM, -end - 0.11, heights[0] - 0.285, end + 0.11, heights[-1] + 0.285)
    rect(RPM, -end - 0.2, heights[0] - 0.635, end + 0.2, heights[-1] + 0.635)

    # heads: spined nets by via stacks to their spines, mid by a met1 bar over its heads
    heads = {}
    for y, nets in zip(heights, STRIPS):
        for side, net in zip("LR", nets):
            heads.setdefault(net, []).append((side, y))
    hx = snap(half + 1.0)
    for net, found in heads.items():
        if net == "mid":
            sides = {side for side, _ in found}
            if len(sides) != 1:
                raise ValueError("mid heads lie on both sides")
            x = -hx if sides == {"L"} else hx
            low, high = min(y for _, y in found), max(y for _, y in found)
            rect(MET1, x - 0.15, low - 0.125, x + 0.15, high + 0.125)
            label(MET1, "mid", x, (low + high) / 2)
            continue
        for side, y in found:
            x = -hx if side == "L" else hx
            spine = xs[(net, side)]
            rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            via12(x, y)
            rect(MET2, min(x, spine) - 0.2, y - 0.15, max(x, spine) + 0.2, y + 0.15)
            via23(spine, y)


def spine_tops(heights):
    """The highest head of each spined net on each side."""
    tops = {}
    for y, nets in zip(heights, STRIPS):
        for side, net in zip("LR", nets):
            if net != "mid":
                tops[(net, side)] = max(tops.get((net, side), y), y)
    return tops


# MAIN

def main(path, png=None):
    core.start("kokil_bias")
    use_nets()
    rows = bias_rows()
    top_nets = {}
    for nets in STRIPS:
        for side, net in zip("LR", nets):
            if net != "mid":
                top_nets.setdefault(net, set()).add(side)
    geometry, levels, spined, reach, stack_top, xl, xr = core.build_stack(rows, top_nets)
    heights = strip_heights(stack_top)
    column = core.assign_columns(reach, spine_tops(heights))
    xs = core.route_stack(rows, geometry, levels, spined, reach, column, xl, xr)
    draw_resistors(heights, xs)

    # ports at the foot of their spines, inner nets at the foot of theirs
    for net in PORTS:
        key = (net, "L") if (net, "L") in xs else (net, "R")
        label(MET3, net, xs[key], -1.0)
    for net in LABELLED:
        key = (net, "L") if (net, "L") in xs else (net, "R")
        label(MET3, net, xs[key], reach[key][0] + 0.3)

    core.layout.write(path)
    box = core.top.dbbox()
    print(f"kokil_bias: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{len(rows)} rows, {len(xs)} spines")
    if png:
        core.picture(path, png, height=700)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or arguments[0].startswith("-") or len(arguments) not in (1, 3) or len(arguments) == 3 and arguments[1] != "--png":
        sys.exit("usage: kokil_bias.py OUT.gds [--png OUT.png]")
    main(arguments[0], arguments[2] if len(arguments) == 3 else None)
