import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONT, METAL, NWELL, POLY, VIA, Canvas, Mos  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"

c = Canvas("core")

# rows of 2 um fingers in the vdd well, rows of 5 um fingers above them
GAP, BUS = 0.8, 1.0
SMALL_STEP = 2 * (2.0 + GAP) + BUS
BIG_STEP = 2 * (5.0 + GAP) + BUS
# one source and one drain strap per 5 um finger and sparse columns: every extra strap
# added 10 to 15 fF of extracted wiring on g1, g2, d1 and out
BIG = {"straps": 2, "spread": 2.5}
SHARE = 2 * GAP + BUS
BASE = 7.5
LOAD_ROWS = [BASE, BASE + SMALL_STEP, BASE + SMALL_STEP + SHARE, BASE + 2 * SMALL_STEP + SHARE]
VDD_RAILS = [(BASE - GAP - BUS, BASE - GAP), (LOAD_ROWS[1] + GAP, LOAD_ROWS[1] + GAP + BUS),
             (LOAD_ROWS[3] + GAP, LOAD_ROWS[3] + GAP + BUS)]
WELL_TOP = VDD_RAILS[2][1]
BIG_ROWS = [WELL_TOP + 4.0 + GAP + BUS]
BIG_ROWS.append(BIG_ROWS[0] + BIG_STEP)
BAND_TOP = BIG_ROWS[1] + GAP + BUS
VS_LINE = (BAND_TOP + 1.0, BAND_TOP + 1.6)
RES_Y = BAND_TOP + 3.0
SENSE_Y = RES_Y + 3.1
CC_Y = BAND_TOP + 6.0
CC = 44.7
TOP = CC_Y + CC + 1.2

# bias channel below the vdd well
TRACK = {"vss": (0.0, 1.5), "vbpf": (2.1, 2.7), "vbp": (3.3, 3.9), "ibias": (4.5, 5.1)}
FOLLOWER_WIDTH = CC + 2.4

# servo rows between the well and the vs line: the pair's drains face the mirror's
MATCH_PITCH = 8.7
PAIR_ROW = WELL_TOP + 8.9
TAIL_ROW = PAIR_ROW + 4.6
DRIVE_ROW = WELL_TOP + 6.8
INTEGRATOR = 36.6
REPLICA_TAIL_ROWS = [WELL_TOP + 3.1, WELL_TOP + 7.7]
REPLICA_PAIR_ROW = WELL_TOP + 11.7
# cell 1's drain runs to the next coupling capacitor on metal5 between these two, so servo wiring
# crosses it on metal3
BELOW_LINK = (CC_Y - 1.7, CC_Y - 0.3)
ABOVE_LINK = (CC_Y + 4.9, CC_Y + 6.3)


def rows(kind, finger, length, counts, x, ys, **options):
    devices = []
    for index, (count, y) in enumerate(zip(counts, ys)):
        devices.append(Mos(c, kind, finger, length, count, x, y, flip=index % 2 == 1, **options))
    return devices


def tap(kind, x0, x1, y0, y1, top):
    """tap strip wired up to metal top over its whole length"""
    c.place(kind, {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"}, x0, y0)
    c.stack(1, top, x0 + 0.16, y0 + 0.03, x1 - 0.16, y1 - 0.03)


def riser(devices, x0, x1, low=None, high=None):
    """metal3 riser at x0..x1 joining the gate lines of stacked rows"""
    lines = [d.gate for d in devices]
    low = min(g[1] for g in lines) if low is None else min(low, min(g[1] for g in lines))
    high = max(g[3] for g in lines) if high is None else max(high, max(g[3] for g in lines))
    for g in lines:
        c.metal(2, min(g[0], x0), g[1], max(g[2], x1), g[3])
        c.vias(2, x0, g[1], x1, g[3])
    return c.metal(3, x0, low, x1, high)


def strap(level, x0, x1, boxes, low=None, high=None):
    """vertical strap on metal5 (or metal3) with vias down onto metal4 boxes"""
    low = min([b[1] for b in boxes] + ([low] if low is not None else []))
    high = max([b[3] for b in boxes] + ([high] if high is not None else []))
    line = c.metal(level, x0, low, x1, high)
    for b in boxes:
        c.vias(4 if level == 5 else 3, x0, max(b[1], low), x1, min(b[3], high))
    return line


def extend(boxes, x):
    """stretch metal4 buses sideways to x"""
    out = []
    for b in boxes:
        out.append(c.metal(4, min(b[0], x), b[1], max(b[2], x), b[3]))
    return out


def track(name, x0, x1):
    y0, y1 = TRACK[name]
    return (x0, y0, x1, y1)


def join_rails(x0, x1):
    return strap(5, x0, x1, [(x0, y0, x1, y1) for y0, y1 in VDD_RAILS])


def resistor(length, x, y):
    """upright rhigh of w=0.5u, its lower and upper terminals"""
    r = c.place("rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0}, x, y)
    return sorted(r[METAL[1]], key=lambda b: b[1])


def matched(kind, count, x, y, flip):
    """one-finger w=4u l=2u units side by side in one orientation, sources joined"""
    units = [Mos(c, kind, 4.0, 2.0, 1, x + MATCH_PITCH * k, y, flip) for k in range(count)]
    first, last = units[0].bus["s"], units[-1].bus["s"]
    c.metal(4, first[0], first[1], last[2], first[3])
    return units


def tap_gate(device, y):
    """metal3 from the middle of a gate line to y"""
    g = device.gate
    middle = (g[0] + g[2]) / 2
    c.metal(2, middle - 0.3, g[1], middle + 0.3, g[3])
    c.vias(2, middle - 0.15, g[1], middle + 0.15, g[3])
    return c.metal(3, middle - 0.15, min(g[1], y), middle + 0.15, max(g[3], y))


def follower(x):
    width = 30.6
    x0 = x + FOLLOWER_WIDTH - 5.6 - width

    # current source, 167 fingers in four rows of the vdd well
    xmcs = rows("pmos", 2.0, 0.3, [42, 42, 42, 41], x0, LOAD_ROWS)
    left = min(d.left for d in xmcs)
    right = max(d.right for d in xmcs)
    for y0, y1 in VDD_RAILS:
        tap("ntap1", left + 0.5, right - 0.5, y0, y1, 3)
    c.box(NWELL, left - 1.0, VDD_RAILS[0][0] - 1.0, right + 1.0, VDD_RAILS[2][1] + 1.0)
    vbpf = riser(xmcs, left - 1.4, left - 0.9, low=TRACK["vbpf"][0])
    c.vias(3, vbpf[0], TRACK["vbpf"][0], vbpf[2], TRACK["vbpf"][1])

    # follower device, well on its source
    xmf = rows("pmos", 5.0, 0.13, [40, 40], x0, BIG_ROWS, **BIG)
    fright = max(d.right for d in xmf)
    fleft = min(d.left for d in xmf)
    sources = [xmf[0].bus["s"], xmf[1].bus["s"]]
    for b in sources:
        tap("ntap1", fleft + 0.5, fright - 0.5, b[1], b[3], 3)
    c.box(NWELL, fleft - 1.0, sources[0][1] - 1.0, fright + 1.0, sources[1][3] + 1.0)

    # gate node: cc top plate, rb and both rows
    fg = riser(xmf, fright + 0.9, fright + 1.4, high=CC_Y - 0.8)
    cc = (x + 1.2, CC_Y + 0.6)
    c.place("cmim", {"w": f"{CC}u", "l": f"{CC}u"}, *cc)
    plate = (cc[0] - 0.6, cc[1] - 0.6, cc[0] + CC + 0.6, cc[1] + CC + 0.6)
    middle = (fg[0] + fg[2]) / 2
    c.metal(6, middle - 1.0, CC_Y - 2.2, middle + 1.0, cc[1] + 2.0)
    c.stack(3, 5, middle - 1.0, CC_Y - 2.2, middle + 1.0, CC_Y - 0.8)
    c.vias(5, middle - 1.0, CC_Y - 2.2, middle + 1.0, CC_Y - 0.8)
    rb = c.place("rhigh", {"w": "0.5u", "l": "19u", "b": 0}, middle + 0.6, RES_Y, turn=True)
    ends = rb[METAL[1]]
    end = ends[-1]
    c.stack(1, 3, end[0], end[1], fg[2], end[3])
    end = ends[0]
    c.stack(1, 4, end[0] - 0.6, end[1], end[2], end[3])
    c.metal(4, end[0] - 0.6, VS_LINE[0], end[0] - 0.1, end[3])

    # output strap at the right edge, below the capacitor
    edge = x + FOLLOWER_WIDTH - 2.0
    outs = extend(sources + [xmcs[0].bus["d"], xmcs[2].bus["d"]], edge + 2.0)
    out = strap(5, edge, edge + 2.0, outs)

    # drain bus to the vss track on the left
    drain = extend([xmf[0].bus["d"]], x + 1.0)
    strap(5, x + 1.0, x + 3.0, drain + [track("vss", x + 1.0, x + 3.0)])
    join_rails(x + 4.0, x + 6.0)
    return {"fg": fg, "out": out, "plate": plate, "rb": end[0] - 0.6, "right": x + FOLLOWER_WIDTH}


def apcell(x, g_from, feeds_capacitor):
    # load, 100 fingers in four rows of the vdd well
    load = rows("pmos", 2.0, 0.13, [25, 25, 25, 25], x + 2.0, LOAD_ROWS)
    left = min(d.left for d in load)
    right = max(d.right for d in load)
    for y0, y1 in VDD_RAILS:
        tap("ntap1", left + 0.5, right - 0.5, y0, y1, 3)
    c.box(NWELL, left - 1.0, VDD_RAILS[0][0] - 1.0, right + 1.0, VDD_RAILS[2][1] + 1.0)
    vbp = riser(load, right + 0.9, right + 1.4, low=TRACK["vbp"][0])
    c.vias(3, vbp[0], TRACK["vbp"][0], vbp[2], TRACK["vbp"][1])

    join_rails(x - 1.2, x + 0.8)

    # m1, 40 fingers in two rows, substrate tie on the left
    m1 = rows("nmos", 5.0, 0.13, [20, 20], x + 3.6, BIG_ROWS, **BIG)
    mleft = min(d.left for d in m1)
    mright = max(d.right for d in m1)
    low, high = m1[0].bus["s"][1], m1[1].bus["s"][3]
    tap_x = mleft - 1.6
    tap("ptap1", tap_x, tap_x + 1.0, low, high, 1)
    for y0 in (low, high - 1.5):
        c.stack(1, 5, tap_x, y0, tap_x + 1.0, y0 + 1.5)
    strap(5, tap_x, tap_x + 1.0, [track("vss", tap_x, tap_x + 1.0)], high=high)

    # r1 between the source strap and the drain strap
    r1 = c.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, mright + 0.6, RES_Y)
    bottom, top = r1[METAL[1]][0], r1[METAL[1]][1]
    if bottom[1] > top[1]:
        bottom, top = top, bottom
    c.stack(1, 4, *bottom)
    c.stack(1, 4, *top)

    # gate node: riser on the left, fed from the follower and r1
    link_y = BIG_ROWS[0] + 2.0
    g = riser(m1, left - 1.4, left - 0.9, low=link_y, high=top[3] + 0.3)
    c.metal(4, g[0], top[1], top[2], top[3])
    c.vias(3, g[0], top[1], g[2], top[3])
    c.metal(4, g_from[0], link_y, g[2], link_y + 1.0)
    c.vias(4, g_from[0], link_y, g_from[2], link_y + 1.0)
    c.vias(3, g[0], link_y, g[2], link_y + 1.0)

    # servo sense resistors standing on r1's gate end and beside its drain end
    edge = right + 3.0
    gate_end, gate_far = resistor(6, top[0] + 0.5, SENSE_Y)
    c.metal(1, gate_end[0], top[1], gate_end[2], gate_end[3])
    drain_end, drain_far = resistor(6, top[0] + 2.1, SENSE_Y)
    stub = c.metal(2, drain_end[0], drain_end[1] - 0.09, edge + 2.0, drain_end[3] + 0.05)
    c.metal(1, drain_end[0], stub[1], drain_end[2], stub[3])
    c.vias(1, drain_end[0], stub[1], drain_end[2], stub[3])
    c.stack(2, 5, edge, stub[1], edge + 2.0, stub[3])

    # drain strap at the right edge
    drains = extend([load[0].bus["d"], load[2].bus["d"], m1[0].bus["d"]], edge + 2.0)
    drains.append(c.metal(4, bottom[0], bottom[1], edge + 2.0, bottom[3]))
    d = strap(5, edge, edge + 2.0, drains, high=CC_Y + 4.0 if feeds_capacitor else stub[3])

    # source strap up to the top edge, sized for 5 mA
    middle = (mleft + mright) / 2
    src = strap(5, middle - 3.0, middle + 3.0, [m1[0].bus["s"], m1[1].bus["s"]], high=TOP)
    return {"g": g, "d": d, "src": src, "sense": {"d": drain_far, "g": gate_far}, "right": edge + 2.0}


def replica(x):
    # load and current source in the vdd well, load in the bottom row
    load = Mos(c, "pmos", 2.0, 0.13, 25, x + 2.6, LOAD_ROWS[0])
    xmcs = Mos(c, "pmos", 2.0, 0.3, 42, x + 2.6, LOAD_ROWS[2])
    left, right = load.left, xmcs.right
    for y0, y1 in VDD_RAILS:
        tap("ntap1", left + 0.5, (right if y0 > VDD_RAILS[0][0] else load.right) - 0.5, y0, y1, 3)
    c.box(NWELL, left - 1.0, VDD_RAILS[0][0] - 1.0, right + 1.0, VDD_RAILS[2][1] + 1.0)
    vbp = riser([load], left - 1.4, left - 0.9, low=TRACK["vbp"][0])
    c.vias(3, vbp[0], TRACK["vbp"][0], vbp[2], TRACK["vbp"][1])
    vbpf = riser([xmcs], right + 0.9, right + 1.4, low=TRACK["vbpf"][0])
    c.vias(3, vbpf[0], TRACK["vbpf"][0], vbpf[2], TRACK["vbpf"][1])

    # m1 at a quarter of the cell, in the row of cell 2 and in its orientation
    m1 = Mos(c, "nmos", 5.0, 0.13, 10, x + 2.6, BIG_ROWS[0], **BIG)
    gate = riser([m1], m1.right + 0.9, m1.right + 1.4, high=m1.gate[3] + 3.0)
    tap_x = m1.right + 2.0
    low, high = m1.bus["s"][1], m1.bus["d"][3]
    tap("ptap1", tap_x, tap_x + 1.0, low, high, 1)
    for y0 in (low, high - 1.5):
        c.stack(1, 5, tap_x, y0, tap_x + 1.0, y0 + 1.5)
    strap(5, tap_x, tap_x + 1.0, [track("vss", tap_x, tap_x + 1.0)], high=high)

    # follower at a quarter, well on its source
    xmf = Mos(c, "pmos", 5.0, 0.13, 20, x + 16.5, BIG_ROWS[0], **BIG)
    source = xmf.bus["s"]
    tap("ntap1", xmf.left + 0.5, xmf.right - 0.5, source[1], source[3], 3)
    c.box(NWELL, xmf.left - 1.0, source[1] - 1.0, xmf.right + 1.0, xmf.bus["d"][3] + 1.0)
    step = riser([xmf], xmf.right + 0.9, xmf.right + 1.4)
    vss = extend([xmf.bus["d"]], xmf.right + 4.0)
    strap(5, xmf.right + 2.4, xmf.right + 4.0, vss + [track("vss", xmf.right + 2.4, xmf.right + 4.0)])
    join_rails(xmf.right + 5.0, xmf.right + 7.0)

    # r1, two strings of eight cell units
    ends = {"bottom": [], "top": []}
    pitch = 3.0
    for column in range(2):
        rx = x + 2.8 + 5.0 * column
        previous = None
        for k in range(8):
            r = c.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, rx, RES_Y + 1.0 + pitch * k)
            lower, upper = sorted(r[METAL[1]], key=lambda b: b[1])
            if previous is None:
                ends["bottom"].append(lower)
            else:
                c.metal(1, lower[0], previous[1], lower[2], lower[3])
            previous = upper
        ends["top"].append(previous)
    for side in ends:
        for b in ends[side]:
            c.stack(1, 4, *b)
    bottom = ends["bottom"]
    top = ends["top"]

    # d_r strap on the left
    drains = extend([load.bus["d"], m1.bus["d"]], x)
    drains.append(c.metal(4, x, bottom[0][1], bottom[1][2], bottom[0][3]))
    d_r = strap(5, x, x + 1.6, drains)

    # g_r strap between m1 and the follower
    gx = tap_x + 2.0
    links = [xmcs.bus["d"]] + extend([source], gx)
    links.append(c.metal(4, gate[0], gate[3] - 1.2, gx + 1.6, gate[3] - 0.2))
    c.vias(3, gate[0], gate[3] - 1.2, gate[2], gate[3] - 0.2)
    links.append(c.metal(4, top[0][0], top[0][1], gx + 1.6, top[0][3]))
    g_r = strap(5, gx, gx + 1.6, links)

    # source loss bars, src_r comb on top and vss comb below
    bx = xmf.left + 3.0
    bars = []
    for k in range(2):
        r = c.place("rppd", {"w": "40u", "l": "0.5u", "b": 0}, bx + 3.0 * k, RES_Y + 1.0, turn=True)
        bars.append(sorted(r[METAL[1]]))
    combs = {"src": (RES_Y + 41.5, RES_Y + 42.5), "vss": (RES_Y - 0.5, RES_Y + 0.5)}
    for pair in bars:
        for b, name in zip(pair, ("src", "vss")):
            y0, y1 = combs[name]
            c.stack(1, 2, *b)
            c.metal(2, b[0], min(b[1], y0), b[2], max(b[3], y1))
    x0, x1 = bars[0][0][0] - 0.5, bars[-1][1][2] + 0.5
    for name, (y0, y1) in combs.items():
        c.metal(2, x0, y0, x1, y1)
        c.stack(2, 5, x0, y0, x0 + 1.6, y1)
    strap(5, x0, x0 + 1.6, [vss[0]], high=combs["vss"][1])
    src = m1.bus["s"]
    mx = (m1.left + m1.right) / 2
    strap(5, mx - 1.0, mx + 1.0, [src], high=combs["src"][1])
    c.metal(5, mx - 1.0, combs["src"][0], x0 + 1.6, combs["src"][1])
    return {"d_r": d_r, "g_r": g_r, "step": step, "right": max(x1, xmf.right + 7.0, right + 4.4)}


def servo(x, cell, rb):
    ux = x + 3.0

    # mirror in the vdd well: mirror_out, then the diode
    mirror_out, mirror = matched("pmos", 2, ux, LOAD_ROWS[3], True)
    tap("ntap1", mirror_out.left + 0.5, mirror.right - 0.5, *VDD_RAILS[2], 3)
    c.box(NWELL, mirror_out.left - 1.0, mirror_out.bus["d"][1] - 1.0, mirror.right + 1.0, VDD_RAILS[2][1] + 1.0)
    c.metal(2, mirror_out.gate[0], mirror_out.gate[1], mirror.gate[2], mirror.gate[3])
    diode = tap_gate(mirror, mirror.bus["d"][1])
    c.vias(3, diode[0], mirror.bus["d"][1], diode[2], mirror.bus["d"][3])

    # pair over the mirror in the same order, tail on the pair's sources
    pair_d, pair_g = matched("nmos", 2, ux, PAIR_ROW, True)
    tail = Mos(c, "nmos", 0.5, 8.0, 1, ux, TAIL_ROW, flip=True)
    c.metal(4, pair_d.left, pair_d.bus["s"][3], pair_g.right, tail.bus["d"][1])
    riser([tail], x, x + 0.5, low=TRACK["ibias"][0])
    c.vias(3, x, TRACK["ibias"][0], x + 0.5, TRACK["ibias"][1])

    # substrate tie above the tail
    tie = (tail.bus["s"][3] + 0.6, tail.bus["s"][3] + 1.6)
    tap("ptap1", x + 1.0, tail.right, *tie, 1)
    c.stack(1, 4, x + 1.0, tie[0], x + 2.0, tie[1])
    vss = extend([tail.bus["s"]], x + 1.0)
    strap(5, x + 1.0, x + 2.0, vss + [track("vss", x + 1.0, x + 2.0), (x + 1.0, tie[0], x + 2.0, tie[1])])

    # drive in its own well, tied to vdd beside it
    drive = Mos(c, "pmos", 5.0, 0.5, 3, x + 30.8, DRIVE_ROW)
    well_tap = (drive.right + 0.6, drive.right + 1.6)
    tap("ntap1", *well_tap, drive.bus["s"][1], drive.bus["d"][3], 4)
    c.box(NWELL, drive.left - 1.0, drive.bus["s"][1] - 1.0, well_tap[1] + 1.0, drive.bus["d"][3] + 1.0)
    vx0, vx1 = well_tap[0] + 0.16, well_tap[1] - 0.16
    strap(5, vx0, vx1, [(vx0, VDD_RAILS[2][0], vx1, VDD_RAILS[2][1]),
                        (vx0, drive.bus["s"][1] + 0.03, vx1, drive.bus["d"][3] - 0.03)], high=BELOW_LINK[1])

    # degeneration from vdd into the drive's source
    lower, upper = resistor(15, x + 22.0, VDD_RAILS[0][1] + 1.0)
    c.stack(1, 4, lower[0], VDD_RAILS[0][0] + 0.1, lower[2], lower[3])
    source = extend([drive.bus["s"]], upper[0])[0]
    c.stack(1, 3, upper[0], upper[1], upper[2], upper[1] + 0.4)
    c.metal(3, upper[0], upper[1], upper[2], source[3])
    c.vias(3, upper[0], source[1], upper[2], source[3])

    # vs: rx, cbias, the drive's drain and the line to the follower's rb
    lower, upper = resistor(15, x + 24.0, VDD_RAILS[0][1] + 1.0)
    c.stack(1, 3, lower[0], lower[3] - 0.4, lower[2], lower[3])
    c.metal(3, lower[0], TRACK["vss"][0], lower[2], lower[3])
    c.vias(3, lower[0], TRACK["vss"][0], lower[2], TRACK["vss"][1])
    c.stack(1, 4, upper[0], upper[1], upper[2], upper[1] + 0.6)
    link = c.metal(4, upper[0], upper[1], x + 33.0, upper[1] + 0.6)
    cbias = (x + 26.0, VDD_RAILS[0][1] + 1.5)
    c.place("cmim", {"w": "12.9u", "l": "12.9u"}, *cbias)
    strap(5, cbias[0] - 0.6, cbias[0] + 1.0, [track("vss", cbias[0] - 0.6, cbias[0] + 1.0)], high=cbias[1])
    pad = (x + 31.0, link[1] - 0.55, x + 33.0, link[1] + 0.85)
    c.metal(6, pad[0], cbias[1] + 11.0, pad[2], pad[3])
    c.vias(5, *pad)
    line = c.metal(4, rb, VS_LINE[0], pad[2], VS_LINE[1])
    vs = strap(5, pad[0], pad[2], [link, drive.bus["d"], line], low=pad[1])

    # out: the left column, the drive's gate and the integrator
    out_line = c.metal(4, ux + 0.5, tie[1] + 1.0, x + 30.1, tie[1] + 1.6)
    g = drive.gate
    c.metal(2, x + 29.6, g[1], g[2], g[3])
    c.vias(2, x + 29.6, g[1], x + 30.1, g[3])
    c.metal(3, x + 29.6, g[1], x + 30.1, out_line[3])
    c.vias(3, x + 29.6, out_line[1], x + 30.1, out_line[3])
    strap(5, ux + 0.5, ux + 2.0, [mirror_out.bus["d"], pair_d.bus["d"], out_line], high=BELOW_LINK[1])
    strap(5, pair_g.x + 0.5, pair_g.x + 2.0, [mirror.bus["d"], pair_g.bus["d"]])

    # integrator in the capacitor row, bottom plate on vdd
    y = CC_Y + 0.6 + CC - INTEGRATOR
    c.place("cmim", {"w": f"{INTEGRATOR}u", "l": f"{INTEGRATOR}u"}, x + 1.2, y)
    c.stack(3, 5, ux + 0.5, BELOW_LINK[0], ux + 2.0, BELOW_LINK[1])
    c.metal(3, ux + 0.5, BELOW_LINK[0], ux + 2.0, ABOVE_LINK[1])
    c.stack(3, 5, ux, ABOVE_LINK[0], ux + 2.0, ABOVE_LINK[1])
    c.vias(5, ux, ABOVE_LINK[0], ux + 2.0, ABOVE_LINK[1])
    c.metal(6, ux, ABOVE_LINK[0], ux + 2.0, y + 2.0)
    c.stack(3, 5, vx0, BELOW_LINK[0], vx1, BELOW_LINK[1])
    c.metal(3, vx0, BELOW_LINK[0], vx1, y + 1.0)
    c.stack(3, 5, vx0, y - 0.4, vx1, y + 1.0)

    # sense lines from the resistors' far ends to the pair's gates
    for name, unit, rise in (("d", pair_d, 0.0), ("g", pair_g, 1.0)):
        end = cell["sense"][name]
        y0 = end[1] - 0.1 + rise
        c.metal(1, end[0], min(end[1], y0), end[2], max(end[3], y0 + 0.4))
        c.vias(1, end[0], y0, end[2], y0 + 0.4)
        up = tap_gate(unit, y0 + 0.4)
        c.metal(2, end[0], y0, up[2], y0 + 0.4)
        c.vias(2, up[0], y0, up[2], y0 + 0.4)
    return {"vs": vs, "right": cbias[0] + 13.5}


def replica_servo(x, rep):
    ux = x + 3.0

    # mirror in the vdd well, a b b a: mirror_out at the ends, the diode in the middle
    mirror = matched("pmos", 4, ux, LOAD_ROWS[3], True)
    tap("ntap1", mirror[0].left + 0.5, mirror[-1].right - 0.5, *VDD_RAILS[2], 3)
    c.metal(2, mirror[0].gate[0], mirror[0].gate[1], mirror[-1].gate[2], mirror[0].gate[3])
    for unit in mirror[1:3]:
        diode = tap_gate(unit, unit.bus["d"][1])
        c.vias(3, diode[0], unit.bus["d"][1], diode[2], unit.bus["d"][3])

    # tail in two rows under the pair, ties on both sides
    tail = rows("nmos", 1.0, 1.0, [16, 16], ux, REPLICA_TAIL_ROWS)
    riser(tail, x, x + 0.5, low=TRACK["ibias"][0])
    c.vias(3, x, TRACK["ibias"][0], x + 0.5, TRACK["ibias"][1])
    low, high = tail[0].bus["s"][1], tail[0].bus["s"][3]
    tap("ptap1", x + 1.0, x + 2.0, low, tail[1].bus["s"][3], 1)
    tap("ptap1", tail[0].right + 0.7, tail[0].right + 1.7, low, tail[1].bus["s"][3], 1)
    for y0, y1 in (tail[0].bus["s"][1::2], tail[1].bus["s"][1::2]):
        c.stack(1, 4, x + 1.0, y0, x + 2.0, y1)
    c.stack(1, 4, tail[0].right + 0.7, low, tail[0].right + 1.7, high)
    vss = extend([tail[1].bus["s"]], x + 1.0)
    strap(5, x + 1.0, x + 2.0, vss + [track("vss", x + 1.0, x + 2.0), (x + 1.0, low, x + 2.0, high)])

    # pair over the tail, a b b a: pair_d at the ends on d_r, pair_g in the middle on g_r
    pair = matched("nmos", 4, ux, REPLICA_PAIR_ROW, False)
    for unit in pair[:3]:
        strap(5, unit.x + 5.5, unit.x + 7.0, [tail[0].bus["d"], unit.bus["s"]])

    # hold switch, inverter and drive in a column on the right
    sx = x + 42.0
    invp = Mos(c, "pmos", 1.0, 0.13, 1, sx, LOAD_ROWS[0])
    switch_p = Mos(c, "pmos", 2.0, 0.13, 1, sx, VDD_RAILS[1][1] + 2.1)
    invn = Mos(c, "nmos", 0.5, 0.13, 1, sx, REPLICA_TAIL_ROWS[0])
    switch_n = Mos(c, "nmos", 1.0, 0.13, 1, sx, REPLICA_TAIL_ROWS[0] + 5.2)
    drive = Mos(c, "pmos", 6.0, 0.5, 4, sx, REPLICA_TAIL_ROWS[0] + 10.8)
    tap("ntap1", invp.right + 0.5, invp.right + 3.5, *VDD_RAILS[0], 4)
    c.box(NWELL, mirror[0].left - 1.0, mirror[0].bus["d"][1] - 1.0, mirror[-1].right + 1.0, VDD_RAILS[2][1] + 1.0)
    c.box(NWELL, sx - 1.0, VDD_RAILS[0][0] - 1.0, invp.right + 4.5, VDD_RAILS[2][1] + 1.0)
    source = drive.bus["s"]
    tap("ntap1", drive.left + 0.5, drive.right - 0.5, source[1], source[3], 3)
    c.box(NWELL, drive.left - 1.0, source[1] - 1.0, drive.right + 1.0, drive.bus["d"][3] + 1.0)
    c.metal(4, x + 1.0, low, invn.right, high)

    # drains: a columns with the switches on out, b columns on mirror
    out_line = c.metal(4, pair[0].x + 0.5, switch_p.bus["d"][1], x + 45.5, switch_p.bus["d"][3])
    for upper, lower in zip(pair, mirror):
        boxes = [lower.bus["d"], upper.bus["d"]]
        strap(5, upper.x + 0.5, upper.x + 2.0, boxes + ([out_line] if upper in (pair[0], pair[3]) else []))
    for units in (mirror, pair):
        inner = units[1].bus["d"]
        c.metal(4, inner[2], inner[1], units[2].bus["d"][0], inner[3])
    strap(5, x + 44.5, x + 45.5, [out_line] + extend([switch_n.bus["d"]], x + 45.5))

    # gates from the replica: d_r to the ends, g_r to the middle
    for strap_box, (y0, y1), units in ((rep["d_r"], VS_LINE, [pair[0], pair[3]]),
                                       (rep["g_r"], (VS_LINE[0] - 1.8, VS_LINE[0] - 1.2), pair[1:3])):
        ups = [tap_gate(unit, y1) for unit in units]
        c.metal(4, strap_box[0], y0, ups[-1][2], y1)
        c.vias(4, strap_box[0], y0, strap_box[2], y1)
        for up in ups:
            c.vias(3, up[0], y0, up[2], y1)

    # hold and hold_b lanes on the left of the column
    hold = riser([invp, switch_p, invn], x + 39.0, x + 39.5)
    g = switch_n.gate
    c.metal(2, x + 40.3, g[1], g[2], g[3])
    c.stack(2, 4, x + 40.3, g[1], x + 41.3, g[3])
    strap(5, x + 40.3, x + 41.3, extend([invp.bus["d"], invn.bus["d"]], x + 40.3) + [(x + 40.3, g[1], x + 41.3, g[3])])

    # hold capacitor above the pair, the held lane and vdd at its right edge
    cap = (x + 10.0, VS_LINE[1] + 1.1)
    c.place("cmim", {"w": "36.6u", "l": "36.6u"}, *cap)
    strap(5, x + 46.3, x + 47.3, [(x + 46.3, VDD_RAILS[2][0], x + 47.3, VDD_RAILS[2][1]), source], high=cap[1])
    g = drive.gate
    c.metal(2, g[0], g[1], x + 49.3, g[3])
    c.stack(2, 4, x + 48.3, g[1], x + 49.3, g[3])
    pad = (x + 48.3, cap[1] + 0.4, x + 50.3, cap[1] + 1.8)
    held = strap(5, x + 48.3, x + 49.3, extend([switch_p.bus["s"], switch_n.bus["s"]], x + 49.3) +
                 [(x + 48.3, g[1], x + 49.3, g[3])], high=pad[3])
    c.metal(5, *pad)
    c.vias(5, *pad)
    c.metal(6, x + 44.0, pad[1], pad[2], pad[3] + 0.6)
    return {"hold": hold, "held": held, "vbr": drive.bus["d"], "right": x + 51.0}


# dac mirrors, one stage per bit, in common-centroid rows with a dummy unit at each end.
# D marks a diode unit, O a fixed output unit and S a switched one
STAGES = [("nmos", 1.0, 1.0, ("ibias", "a0", "s0"), ["ODODODODOSOODODODODO"]),
          ("pmos", 1.0, 2.0, ("a0", "a1", "s1"), ["ODODODODODODSODODOD", "DODOSDODODSODODODO"]),
          ("nmos", 1.0, 2.0, ("a1", "a2", "s2"), ["DODODOSDOSDOD", "ODSODODSODODO"]),
          ("pmos", 1.0, 2.0, ("a2", "a3", "s3"), ["ODSDOSDODOSODODS", "ODSOSDSDOSDOSDO"]),
          ("nmos", 3.0, 2.0, ("a3", "vbp", "s4"), ["SDSODSDSOSDSSDOSOSOSDS", "SOSOSDSOSDSDSDOSDSDSOS"])]
SPINES = ["vss", "vdd", "ibias", "a0", "s0", "a1", "s1", "a2", "s2", "a3", "s3", "vbp", "s4"]
# the channel's height places the code and ibias ports
CHANNEL = 49.5
TRACKS = ["s4", "s3", "s2", "s1", "s0", "vbp", "ibias", "vss", "vdd", "code0", "code1", "code2", "code3", "code4",
          "n0", "n1", "n2", "n3", "n4", "a0", "a1", "a2", "a3"]
# steering pair of each bit: kind, finger width, fingers
SWITCHES = [("nmos", 1.0, 1), ("pmos", 2.0, 1), ("nmos", 2.0, 1), ("pmos", 2.0, 2), ("nmos", 2.0, 22)]


def unit(kind, w, l, x, y, dummy):
    """one unit, source strip down to the tap; a dummy has every terminal on its source"""
    c.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y)
    c.metal(1, x + 0.07, y - 2.0, x + 0.23, y + 0.1)
    if dummy:
        c.metal(1, x + l + 0.45, y - 2.0, x + l + 0.61, y + 0.1)
        c.box(POLY, x + 0.34, y + w + 0.18, x + l + 0.34, y + w + 0.54)
        c.box(CONT, x + 0.5, y + w + 0.28, x + 0.66, y + w + 0.44)
        c.metal(1, x + 0.07, y + w - 0.1, x + 0.79, y + w + 0.505)


def unit_row(kind, w, l, pattern, nets, x, y, spine):
    """one row of units; returns the metal2 ends of its gate, output and switched lines at their spines"""
    count = len(pattern)
    xs = [x + (l + 1.0) * k for k in range(count + 2)]
    for k, ux in enumerate(xs):
        unit(kind, w, l, ux, y, k in (0, count + 1))
    first, last = xs[1], xs[-2]
    drain = l + 0.53
    c.box(POLY, first + 0.34, y + w + 0.18, last + l + 0.34, y + w + 0.54)
    c.metal(1, first + 0.5, y + w + 0.215, last + drain + 0.08, y + w + 0.505)
    gate, out, switched = nets
    lines = {"D": (gate, y + w + 0.19, y + w + 0.53), "O": (out, y - 0.75, y - 0.45), "S": (switched, y - 1.3, y - 1.0)}
    ends = []
    for net, y0, y1 in lines.values():
        c.metal(2, spine[net][0], y0, last + drain + (0.08 if net == gate else 0.27), y1)
        ends.append((net, (spine[net][0], y0, spine[net][1], y1)))
    for ux, role in zip(xs[1:-1], pattern):
        middle = ux + 0.34 + l / 2
        c.box(CONT, middle - 0.08, y + w + 0.28, middle + 0.08, y + w + 0.44)
        c.box(VIA[1], middle - 0.095, y + w + 0.265, middle + 0.095, y + w + 0.455)
        dx = ux + drain
        if role == "D":
            c.metal(1, dx - 0.08, y + w - 0.1, dx + 0.08, y + w + 0.3)
            continue
        _, y0, y1 = lines[role]
        c.metal(1, dx - 0.08, y0, dx + 0.08, y + 0.1)
        c.metal(1, dx - 0.105, y0, dx + 0.105, y1)
        c.box(VIA[1], dx - 0.095, y0 + 0.055, dx + 0.095, y1 - 0.055)

    # tap strip under the row, out to its rail spine
    rail = "vss" if kind == "nmos" else "vdd"
    x0, x1 = spine[rail]
    east = xs[-1] + l + 1.68
    tap("ptap1" if kind == "nmos" else "ntap1", xs[0] - 1.0, east, y - 2.6, y - 1.6, 1)
    c.metal(1, x0, y - 2.57, xs[0], y - 1.63)
    box = c.metal(2, x0, y - 2.57, x1, y - 1.63)
    c.vias(1, *box)
    ends.append((rail, box))
    return ends, east


def dac(x):
    # master and stack copies in the vdd well
    master = Mos(c, "pmos", 2.0, 0.13, 1, x + 2.6, LOAD_ROWS[0])
    ivb = Mos(c, "pmos", 2.0, 0.13, 10, master.right + 1.5, LOAD_ROWS[0])
    ivbr = Mos(c, "pmos", 2.0, 0.13, 10, ivb.right + 1.5, LOAD_ROWS[0])
    copies = [master, ivb, ivbr]
    tap("ntap1", master.left + 0.5, ivbr.right - 0.5, *VDD_RAILS[0], 3)
    c.box(NWELL, master.left - 1.0, VDD_RAILS[0][0] - 1.0, ivbr.right + 1.0, master.bus["d"][3] + 1.0)
    vbp = riser(copies, master.left - 1.4, master.left - 0.9, low=TRACK["vbp"][0], high=master.bus["d"][3])
    c.vias(3, vbp[0], TRACK["vbp"][0], vbp[2], TRACK["vbp"][1])
    diode = extend([master.bus["d"]], vbp[0])[0]
    c.vias(3, vbp[0], diode[1], vbp[2], diode[3])

    # metal3 spines west of the mirror rows, the rails wider
    spine = {}
    sx = x + 7.0
    for name in SPINES:
        width = 1.0 if name in ("vss", "vdd") else 0.4
        spine[name] = (sx, sx + width)
        sx += width + (0.6 if width > 0.5 else 0.4)
    xa = sx + 1.0
    track_y = {name: CHANNEL + 1.0 * k for k, name in enumerate(TRACKS)}

    # mirror rows bottom up, nmos and pmos stages apart for the wells
    links = {name: [] for name in SPINES}
    y = WELL_TOP - 11.1
    east = xa
    widest = max((len(pattern) + 2) * (l + 1.0) for _, _, l, _, patterns in STAGES for pattern in patterns)
    for kind, w, l, nets, patterns in STAGES:
        y += 2.0
        bottom = y - 2.6
        for pattern in patterns:
            start = xa + (widest - (len(pattern) + 2) * (l + 1.0)) / 2
            ends, row_east = unit_row(kind, w, l, pattern, nets, start, y, spine)
            for net, box in ends:
                links[net].append(box)
            east = max(east, row_east)
            top = y + w + 0.54
            y += w + 3.6
        if kind == "pmos":
            c.box(NWELL, xa - 1.6, bottom - 0.6, east + 0.6, top + 0.6)
    for name in SPINES:
        x0, x1 = spine[name]
        ty = track_y[name]
        low = min([b[1] for b in links[name]] + [ty])
        high = max([b[3] for b in links[name]] + [ty + 0.5])
        c.metal(3, x0, low, x1, high)
        for b in links[name]:
            c.vias(2, *b)
        c.vias(3, x0, ty, x1, ty + 0.5)

    # switch row: the five inverters, then the steering pairs, pmos in one well
    # keep the row's metal4 buses above the track channel, which short mirror rows no longer fill
    row = max(top + 3.0, CHANNEL + len(TRACKS) + 1.8)
    cursor = xa
    drops = []
    for bit in range(5):
        invn = Mos(c, "nmos", 0.74, 0.13, 1, cursor, row)
        drops.append((invn, "vss", f"n{bit}", f"code{bit}"))
        cursor = invn.right + 1.8
    for bit in (0, 2, 4):
        _, finger, fingers = SWITCHES[bit]
        on = Mos(c, "nmos", finger, 0.13, fingers, cursor, row)
        off = Mos(c, "nmos", finger, 0.13, fingers, on.right + 1.8, row)
        drops += [(on, f"s{bit}", "vbp" if bit == 4 else f"a{bit}", f"code{bit}"), (off, f"s{bit}", "vdd", f"n{bit}")]
        cursor = off.right + 1.8
    tie_segments = [(xa - 3.0, cursor - 1.0)]
    well = cursor + 1.0
    cursor = well + 2.2
    for bit in range(5):
        invp = Mos(c, "pmos", 1.12, 0.13, 1, cursor, row)
        drops.append((invp, "vdd", f"n{bit}", f"code{bit}"))
        cursor = invp.right + 1.8
    tap_box = (well, invp.bus["s"][1], well + 1.0, row + 1.12)
    c.place("ntap1", {"w": "1u", "l": f"{tap_box[3] - tap_box[1]:.3f}u"}, tap_box[0], tap_box[1])
    c.stack(1, 4, tap_box[0] + 0.16, tap_box[1] + 0.03, tap_box[2] - 0.16, tap_box[1] + 1.0)
    c.metal(4, tap_box[0] + 0.16, invp.bus["s"][1], invp.right, invp.bus["s"][3])
    for bit in (1, 3):
        _, finger, fingers = SWITCHES[bit]
        on = Mos(c, "pmos", finger, 0.13, fingers, cursor, row)
        off = Mos(c, "pmos", finger, 0.13, fingers, on.right + 1.8, row)
        drops += [(on, f"s{bit}", f"a{bit}", f"n{bit}"), (off, f"s{bit}", "vss", f"code{bit}")]
        cursor = off.right + 1.8

    # second well tap east of the pmos switches
    c.place("ntap1", {"w": "1u", "l": f"{tap_box[3] - tap_box[1]:.3f}u"}, cursor, tap_box[1])
    c.stack(1, 4, cursor + 0.16, tap_box[1] + 0.03, cursor + 0.84, tap_box[1] + 1.0)
    strap(5, cursor + 0.16, cursor + 0.84, [(cursor + 0.16, tap_box[1] + 0.03, cursor + 0.84, tap_box[1] + 1.0),
                                            (cursor + 0.16, track_y["vdd"], cursor + 0.84, track_y["vdd"] + 0.5)])
    cursor += 2.0
    c.box(NWELL, tap_box[0] - 0.5, tap_box[1] - 0.5, cursor - 0.5, drops[-1][0].bus["d"][3] + 0.5)
    for device, source, drain, gate in drops:
        for net, x0, bus in ((source, device.left + 0.2, device.bus["s"]),
                             (drain, device.right - 0.8, device.bus["d"])):
            ty = track_y[net]
            strap(5, x0, x0 + 0.6, [bus, (x0, ty, x0 + 0.6, ty + 0.5)])
        g = device.gate
        gx = device.right + 0.6
        c.metal(2, g[0], g[1], gx + 0.5, g[3])
        c.vias(2, gx, g[1], gx + 0.5, g[3])
        ty = track_y[gate]
        c.metal(3, gx, ty, gx + 0.5, g[3])
        c.vias(3, gx, ty, gx + 0.5, ty + 0.5)

    # substrate ties above the nmos half of the switch row
    tie_y = max(d.bus["d"][3] for d, *_ in drops) + 1.5
    for x0, x1 in tie_segments:
        tap("ptap1", x0, x1, tie_y, tie_y + 1.0, 4)

    # tracks, and straps to the rails and the bias channel
    west = x
    straps = {name: x + 0.5 + 2.5 * k for k, name in enumerate(["vss", "vdd", "vbp"])}
    span = max(cursor + 1.0, east + 1.0)
    for name, ty in track_y.items():
        c.metal(4, west, ty, span, ty + 0.5)
    x0 = tie_segments[0][0] + 0.5
    strap(5, x0, x0 + 1.6, [(x0, tie_y + 0.03, x0 + 1.6, tie_y + 0.97),
                            (x0, track_y["vss"], x0 + 1.6, track_y["vss"] + 0.5)])
    vx = straps["vss"]
    strap(5, vx, vx + 1.5, [track("vss", vx, vx + 1.5), (vx, track_y["vss"], vx + 1.5, track_y["vss"] + 0.5)])
    vx = straps["vdd"]
    strap(5, vx, vx + 1.5, [(vx, y0, vx + 1.5, y1) for y0, y1 in VDD_RAILS] +
          [(vx, track_y["vdd"], vx + 1.5, track_y["vdd"] + 0.5)])
    vx = straps["vbp"]
    strap(5, vx, vx + 1.5, [track("vbp", vx, vx + 1.5), (vx, track_y["vbp"], vx + 1.5, track_y["vbp"] + 0.5)])

    # ibias down to the bias channel for the servo tails
    ty = track_y["ibias"]
    c.metal(4, west - 1.6, ty, west, ty + 0.5)
    strap(5, west - 1.6, west - 0.4, [track("ibias", west - 1.6, west - 0.4), (west - 1.6, ty, west - 0.4, ty + 0.5)])

    # vbp decoupling over the mirror rows, bottom plate on vbp and top plate on vdd
    side = 30.0
    cx, cy = east - side - 4.0, VDD_RAILS[0][0] + 2.0
    c.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, cx + 0.6, cy + 0.6)
    c.metal(5, vx, cy + 2.0, cx + 2.0, cy + 4.0)
    tab = (cx + side + 2.0, VDD_RAILS[1][0], cx + side + 5.0, VDD_RAILS[2][1])
    c.metal(6, cx + side - 2.0, tab[1], tab[2], tab[3])
    c.metal(5, tab[0] + 0.4, tab[1], tab[2], tab[3])
    c.vias(5, tab[0] + 0.4, tab[1], tab[2], tab[3])
    for y0, y1 in VDD_RAILS[1:]:
        c.vias(4, tab[0] + 0.4, y0, tab[2], y1)
    ports = {"ibias": (west, track_y["ibias"], west + 1.0, track_y["ibias"] + 0.5),
             "ivb": ivb.bus["d"], "ivbr": ivbr.bus["d"]}
    for bit in range(5):
        ports[f"code{bit}"] = (west, track_y[f"code{bit}"], west + 1.0, track_y[f"code{bit}"] + 0.5)
    return {"ports": ports, "right": max(tab[2], span)}


fol1 = follower(0.0)
cell1 = apcell(fol1["right"] + 2.0, fol1["out"], True)
servo1 = servo(cell1["right"] + 2.0, cell1, fol1["rb"])
fol2 = follower(servo1["right"] + 2.0)
cell2 = apcell(fol2["right"] + 2.0, fol2["out"], False)
servo2 = servo(cell2["right"] + 2.0, cell2, fol2["rb"])
rep = replica(servo2["right"] + 2.0)
servor = replica_servo(rep["right"] + 2.0, rep)
trim = dac(servor["right"] + 2.0)
right = trim["right"]

# cell 1 drain into the second coupling capacitor
d1 = cell1["d"]
c.metal(5, d1[0], CC_Y + 1.0, fol2["plate"][0] + 1.0, CC_Y + 4.0)

# rails and tracks across the row
for y0, y1 in VDD_RAILS:
    c.metal(4, -1.0, y0, right, y1)
for name in TRACK:
    c.metal(4, -1.0, TRACK[name][0], right, TRACK[name][1])

# ports
c.label("in", 5, *fol1["plate"])
c.label("fg1", 3, *fol1["fg"])
c.label("g1", 3, *cell1["g"])
c.label("g2", 3, *cell2["g"])
c.label("d1", 5, *cell1["d"])
c.label("out", 5, *cell2["d"])
c.label("src1", 5, *cell1["src"])
c.label("src2", 5, *cell2["src"])
c.label("vs1", 5, *servo1["vs"])
c.label("vs2", 5, *servo2["vs"])
c.label("d_r", 5, *rep["d_r"])
c.label("rstep", 3, *rep["step"])
c.label("hold", 3, *servor["hold"])
c.label("held", 5, *servor["held"])
c.label("vbr", 4, *servor["vbr"])
for name, box in trim["ports"].items():
    c.label(name, 4, *box)
c.label("vbpf", 4, -1.0, TRACK["vbpf"][0], 1.0, TRACK["vbpf"][1])
c.label("vbp", 4, -1.0, TRACK["vbp"][0], 1.0, TRACK["vbp"][1])
c.label("vss", 4, -1.0, TRACK["vss"][0], 1.0, TRACK["vss"][1])
c.label("vdd", 4, -1.0, VDD_RAILS[0][0], 1.0, VDD_RAILS[0][1])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(c.cell)
library.write_gds(OUTPUT)
