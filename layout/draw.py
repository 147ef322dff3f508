import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", KIT)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# size, space, enclosure below, enclosure above
VIA_RULE = {n: (0.19, 0.22, 0.05, 0.05) for n in range(1, 5)}
VIA_RULE[5] = (0.42, 0.42, 0.1, 0.42)


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def metal(self, level, x0, y0, x1, y1):
        return self.box(METAL[level], x0, y0, x1, y1)

    def vias(self, level, x0, y0, x1, y1):
        """fill a rectangle with cuts of via level (1 = Via1 ... 5 = TopVia1)"""
        size, space, below, above = VIA_RULE[level]
        margin = max(below, above)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
        nx = int((width + space) / (size + space) + 1e-6)
        ny = int((height + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for via{level} in {x0, y0, x1, y1}")
        xs = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        ys = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = xs + i * (size + space)
                y = ys + j * (size + space)
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """metal on every level from low to high and vias between them"""
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def label(self, text, level, x0, y0, x1, y1):
        layer, _ = METAL[level]
        self.box((layer, 2), x0, y0, x1, y1)
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=2))
        self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))

    def pcell(self, name, params):
        """kit pcell as a list of (layer, polygon points) in its own coordinates"""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise ValueError(f"no pcell {name} {params}")
            shapes = []
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                if info.datatype == 2 or info.layer == 63:
                    continue
                region = pya.Region(cell.begin_shapes_rec(index)).merged()
                for polygon in region.each():
                    points = [(p.x * 0.001, p.y * 0.001) for p in polygon.to_simple_polygon().each_point()]
                    shapes.append(((info.layer, info.datatype), points))
            self.pcells[key] = shapes
        return self.pcells[key]

    def place(self, name, params, x, y, flip=False, turn=False):
        """place a pcell at (x, y), mirrored in y when flip, turned 90 degrees when turn"""
        boxes = {}
        sign = -1 if flip else 1
        for layer, points in self.pcell(name, params):
            if turn:
                points = [(-py, px) for px, py in points]
            moved = [(snap(x + px), snap(y + sign * py)) for px, py in points]
            self.cell.add(gdstk.Polygon(moved, layer=layer[0], datatype=layer[1]))
            xs = [p[0] for p in moved]
            ys = [p[1] for p in moved]
            boxes.setdefault(layer, []).append((min(xs), min(ys), max(xs), max(ys)))
        for layer in boxes:
            boxes[layer].sort()
        return boxes


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Mos:
    """multi-finger transistor with a shorted dummy finger at each end

    Sources and drains are strapped on Metal2 over the fingers and collected by
    Metal3 columns into a source bus below and a drain bus above (both Metal4).
    The gate is a poly bar on top, brought out on a Metal2 line."""

    def __init__(self, canvas, kind, finger, length, fingers, x, y, flip=False, bus=1.0, gap=0.8,
                 straps=None, spread=0.9):
        self.canvas = canvas
        c = canvas
        self.x, self.y, self.sign = x, y, (-1 if flip else 1)
        w = finger
        total = fingers + 2
        boxes = c.place(kind, {"w": um(w * total), "l": um(length), "ng": total}, x, y, flip)
        strips = [self.local(b) for b in boxes[METAL[1]]]
        polys = [self.local(b) for b in boxes[POLY]]
        assert len(strips) == total + 1 and len(polys) == total, (len(strips), len(polys))
        net = ["s"] + ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
        net.append(net[-1])
        self.strip_net = net
        centers = [(p[0] + p[2]) / 2 for p in polys]
        scx = [(s[0] + s[2]) / 2 for s in strips]

        # gate bar over the active fingers
        first, last = centers[1], centers[fingers]
        self.box(POLY, first - 0.15, w + 0.18, last + 0.15, w + 0.54)
        self.box(METAL[1], first - 0.13, w + 0.215, last + 0.13, w + 0.6)
        for cx in centers[1:fingers + 1]:
            self.box(CONT, cx - 0.08, w + 0.28, cx + 0.08, w + 0.44)
            self.box(VIA[1], cx - 0.095, w + 0.265, cx + 0.095, w + 0.455)
        self.gate = self.box(METAL[2], first - 0.2, w + 0.19, last + 0.2, w + 0.53)

        # dummy gates tied to the outer strips
        for finger_index, strip_index in ((0, 0), (total - 1, total)):
            cx = centers[finger_index]
            s = strips[strip_index]
            self.box(POLY, cx - 0.15, w + 0.18, cx + 0.15, w + 0.54)
            self.box(CONT, cx - 0.08, w + 0.28, cx + 0.08, w + 0.44)
            self.box(METAL[1], min(s[0], cx - 0.13), w + 0.215, max(s[2], cx + 0.13), w + 0.505)
            self.box(METAL[1], s[0], w - 0.1, s[2], w + 0.3)

        # metal2 straps, source first; short fingers take their source strap below the active
        left, right = strips[0][0] - 0.2, strips[-1][2] + 0.2
        if w < 1.5:
            plan = [("s", -0.505, 0.29), ("d", w / 2, 0.29)]
            for k, s in enumerate(strips):
                if net[k] == "s":
                    self.box(METAL[1], s[0], -0.65, s[2], s[1] + 0.1)
        else:
            count = straps or max(2, int(round(w / 0.85)))
            pitch = w / count
            width = min(0.4, max(0.29, pitch - 0.25))
            plan = [("s" if j % 2 == 0 else "d", (j + 0.5) * pitch, width) for j in range(count)]
        local = {"s": [], "d": []}
        self.straps = {"s": [], "d": []}
        for n, yc, width in plan:
            local[n].append((left, yc - width / 2, right, yc + width / 2))
            self.straps[n].append(self.box(METAL[2], *local[n][-1]))
            for k, cx in enumerate(scx):
                if net[k] == n:
                    self.box(METAL[1], cx - 0.105, yc - 0.145, cx + 0.105, yc + 0.145)
                    self.box(VIA[1], cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)

        # metal3 columns into the buses
        step = 1
        while step * (scx[1] - scx[0]) < spread:
            step += 2
        picks = list(range(1, total + 1, step))
        if len({net[k] for k in picks}) < 2:
            step = 1
            picks = list(range(1, total + 1))
        column = 0.5 if step * (scx[1] - scx[0]) >= 1.0 else 0.3
        low, high = -gap - bus, w + gap + bus
        bus_local = {"s": (left, low, right, -gap), "d": (left, w + gap, right, high)}
        self.bus = {n: self.box(METAL[4], *bus_local[n]) for n in "sd"}
        for k in picks:
            cx = scx[k]
            n = net[k]
            if n == "s":
                col = self.box(METAL[3], cx - column / 2, low, cx + column / 2, local["s"][-1][3])
            else:
                col = self.box(METAL[3], cx - column / 2, local["d"][0][1], cx + column / 2, high)
            for strap in self.straps[n]:
                c.vias(2, col[0], strap[1], col[2], strap[3])
            c.vias(3, col[0], self.bus[n][1], col[2], self.bus[n][3])
        self.width = right - left
        self.left, self.right = x + left, x + right

    def local(self, b):
        x0, y0, x1, y1 = b
        y0, y1 = sorted(((y0 - self.y) * self.sign, (y1 - self.y) * self.sign))
        return (x0 - self.x, y0, x1 - self.x, y1)

    def global_box(self, b):
        x0, y0, x1, y1 = b
        y0, y1 = sorted((self.y + self.sign * y0, self.y + self.sign * y1))
        return (self.x + x0, y0, self.x + x1, y1)

    def box(self, layer, *b):
        return self.canvas.box(layer, *self.global_box(b))

