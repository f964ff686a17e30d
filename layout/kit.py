"""Shared layout helpers: the kit's device cells drawn by Magic, their terminals, and the placing,
strapping and via rules that every block's floorplan uses."""

import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
GRID = 0.005

LAYER = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
         "met5": (72, 20)}
LABEL = {name: (layer, 5) for name, (layer, _) in LAYER.items()}
STACK = ("li", "met1", "met2", "met3", "met4", "met5")
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
DIFFUSION = (65, 20)
TAP = (65, 44)
CAPM = (89, 44)
NWELL = (64, 20)


@dataclass(frozen=True)
class Cut:
    layer: tuple
    size: float
    space: float
    below: float
    above: float


# Enclosures are the larger of each rule's two values on every side, which keeps the arrays legal in
# any direction.
CUT = {
    "li": Cut((67, 44), 0.17, 0.19, 0.0, 0.06),
    "met1": Cut((68, 44), 0.15, 0.17, 0.085, 0.085),
    "met2": Cut((69, 44), 0.2, 0.2, 0.085, 0.065),
    "met3": Cut((70, 44), 0.2, 0.2, 0.09, 0.065),
    "met4": Cut((71, 44), 0.8, 0.8, 0.19, 0.31),
}


class LayoutError(RuntimeError):
    """A device that Magic did not draw, a schematic that can't be read, or a floorplan that doesn't fit."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box(NamedTuple):
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def span(boxes):
    """The smallest box around all of `boxes`."""
    boxes = list(boxes)
    return Box(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
               max(b[3] for b in boxes))


def widened(box, least):
    """A rectangle grown about its centre to at least a metal's minimum width each way."""
    x0, y0, x1, y1 = box
    grow_x, grow_y = max(0.0, least - (x1 - x0)) / 2, max(0.0, least - (y1 - y0)) / 2
    return Box(x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


# drawing into a cell

def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a metal by name, corners in any order, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return Box(x0, y0, x1, y1)


def via(cell, lower, x0, y0, x1, y1):
    """Cuts from metal `lower` to the next one up, filling the rectangle, with both metals over it."""
    cut = CUT[lower]
    upper = STACK[STACK.index(lower) + 1]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    margin = max(cut.below, cut.above)
    columns = max(1, int((x1 - x0 - 2 * margin + cut.space) // (cut.size + cut.space)))
    rows = max(1, int((y1 - y0 - 2 * margin + cut.space) // (cut.size + cut.space)))
    pitch = cut.size + cut.space
    # the array's corner is snapped once, so every cut keeps the same pitch
    left = snap((x0 + x1) / 2 - (columns * pitch - cut.space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * pitch - cut.space) / 2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = snap(left + column * pitch), snap(bottom + row * pitch)
            cell.add(gdstk.rectangle((cx, cy), (snap(cx + cut.size), snap(cy + cut.size)),
                                     layer=cut.layer[0], datatype=cut.layer[1]))
    extent = Box(min(x0, left - margin), min(y0, bottom - margin),
                 max(x1, left + columns * pitch - cut.space + margin), max(y1, bottom + rows * pitch - cut.space + margin))
    rect(cell, lower, *widened(extent, WIDTH[lower]))
    rect(cell, upper, *widened(extent, WIDTH[upper]))
    return extent


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias through every metal from `lower` up to `upper` over one rectangle."""
    first, last = STACK.index(lower), STACK.index(upper)
    for layer in STACK[first:last]:
        via(cell, layer, x0, y0, x1, y1)


def label(cell, text, layer, x, y):
    """A port name on a metal's label purpose, at a point on the shape that carries the net."""
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def write(top, path):
    """The top cell and everything under it as GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


class Layout:
    """A block's top cell, with the drawing helpers bound to it."""

    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.landings = []
        self.lines = []
        self.crossings = []

    def rect(self, layer, x0, y0, x1, y1):
        return rect(self.top, layer, x0, y0, x1, y1)

    def via(self, lower, x0, y0, x1, y1):
        return via(self.top, lower, x0, y0, x1, y1)

    def centred_via(self, lower, x0, y0, x1, y1):
        """A via over a rectangle first narrowed by one grid step where its centre is off the grid.

        The cuts are snapped from the array's centre, so an array centred between two grid points
        comes out 5 nm off its metal on one side."""
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        if round((x0 + x1) / GRID) % 2:
            x1 = snap(x1 - GRID)
        if round((y0 + y1) / GRID) % 2:
            y1 = snap(y1 - GRID)
        return via(self.top, lower, x0, y0, x1, y1)

    def stack(self, lower, upper, x0, y0, x1, y1, centred=False):
        draw = self.centred_via if centred else self.via
        for layer in STACK[STACK.index(lower):STACK.index(upper)]:
            draw(layer, x0, y0, x1, y1)

    def cut(self, lower, x, y):
        """A single via cut at (x, y). The wires that meet there give the enclosures."""
        size = CUT[lower].size
        layer, datatype = CUT[lower].layer
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        self.top.add(gdstk.rectangle((x0, y0), (snap(x0 + size), snap(y0 + size)), layer=layer, datatype=datatype))

    def label(self, text, layer, x, y):
        label(self.top, text, layer, x, y)

    def place(self, device, x, y, mirror=False, turn=0, nets=None):
        return Placed(self.top, device, x, y, mirror, turn, nets)

    def write(self):
        write(self.top, ROOT / "build/gds" / f"{self.name}.gds")

    # met3 risers that drop onto the met2 tracks of their own net

    def track(self, net, x0, y0, x1, y1):
        """A met2 strap that risers of the same net drop onto."""
        self.rect("met2", x0, y0, x1, y1)
        self.landings.append((net, x0, y0, x1, y1))

    def riser(self, net, x, y0, y1, width=0.6):
        """A met3 line at x with via2 onto every track of its net that it crosses."""
        self.rect("met3", x - width / 2, y0, x + width / 2, y1)
        low, high = sorted((y0, y1))
        for name, lx0, ly0, lx1, ly1 in self.landings:
            if name == net and lx0 <= x - width / 2 and x + width / 2 <= lx1 and low <= ly0 and ly1 <= high:
                self.via("met2", x - width / 2, ly0, x + width / 2, ly1)

    # lines recorded by net, so that a block can check its own spacing before DRC

    def horizontal(self, net, layer, x0, x1, y, width=0.32):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)
        self.crossings.append((net, layer, Box(min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)))

    def vertical(self, net, x, ys, lower="met2", upper=(), width=0.4):
        """A met3 line at x over the levels ys, with a via2 to met2 at each level (or a via3 to met4 at
        the levels in `upper`)."""
        low, high = min(ys), max(ys)
        box = self.rect("met3", x - width / 2, low - 0.2, x + width / 2, high + 0.2)
        self.lines.append((net, box))
        for y in ys:
            self.cut("met3" if y in upper else lower, x, y)

    def check(self):
        """Different nets keep their spacing on the recorded met3 lines and on met2 and met4 wires."""
        clashes(self.lines, "met3", 0.3)
        clashes(self.crossings, "met2 and met4", 0.14)

    def substrate(self, x, y, length=2.0):
        """A p+ tap on the substrate, which is VSS, with li and met1 over it."""
        width, cut = 0.5, 0.17
        x0, y0, x1, y1 = x - length / 2, y - width / 2, x + length / 2, y + width / 2
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=TAP[0], datatype=TAP[1]))
        self.top.add(gdstk.rectangle((x0 - 0.125, y0 - 0.125), (x1 + 0.125, y1 + 0.125), layer=94, datatype=20))
        # licon at twice its size apart, 0.12 inside the tap
        cuts = int((length - 0.24 + cut) // (2 * cut))
        start = x - (cuts * 2 * cut - cut) / 2
        for index in range(cuts):
            cx = snap(start + index * 2 * cut)
            self.top.add(gdstk.rectangle((cx, snap(y - cut / 2)), (snap(cx + cut), snap(y + cut / 2)),
                                         layer=66, datatype=44))
        self.rect("li", x0 + 0.05, y - 0.165, x1 - 0.05, y + 0.165)
        return self.via("li", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085)


# device cells and their terminals

class Device:
    """Terminals of one generated cell in its own frame.

    stripes are the met1 source and drain stripes over the diffusion, left to right, the first being
    what the generator calls a source; top and bottom are the met1 pads above and below it (a
    resistor's two end contacts, a transistor's gate pads); ring holds the li sides of the guard
    ring and frame its centre line."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {}
        for polygon in cell.get_polygons(depth=None):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            self.shapes.setdefault((polygon.layer, polygon.datatype), []).append(Box(x0, y0, x1, y1))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outline = Box(x0, y0, x1, y1)
        metal = sorted(self.shapes.get(LAYER["met1"], []), key=lambda b: (b.x0, b.y0))
        diffusion = self.shapes.get(DIFFUSION)
        low, high = (span(diffusion).y0, span(diffusion).y1) if diffusion else (-0.1, 0.1)
        self.stripes = [b for b in metal if low - 0.01 <= b.cy <= high + 0.01]
        self.top = [b for b in metal if b.cy > high + 0.01]
        self.bottom = [b for b in metal if b.cy < low - 0.01]
        self.ends = sorted(metal, key=lambda b: b.cy) if not diffusion else []
        li = self.shapes.get(LAYER["li"], [])
        flat = [b for b in li if b.width > b.height]
        tall = [b for b in li if b.height > b.width]
        self.ring = {}
        if flat and tall:
            self.ring = {"bottom": min(flat, key=lambda b: b.y0), "top": max(flat, key=lambda b: b.y1),
                         "left": min(tall, key=lambda b: b.x0), "right": max(tall, key=lambda b: b.x1)}
        taps = self.shapes.get(TAP)
        inset = CUT["li"].size / 2
        self.frame = Box(*(value + sign * inset for value, sign in zip(span(taps), (1, 1, -1, -1)))) \
            if taps else self.outline

    @property
    def half(self):
        """Half the width between the ring's centre lines, which is what two neighbours share."""
        return self.frame.x1

    def largest(self, layer):
        return max(self.shapes[layer], key=lambda b: b.width * b.height)

    def smallest(self, layer):
        return min(self.shapes[layer], key=lambda b: b.width * b.height)


class Placed:
    """A reference to a device, turned by a multiple of 90 degrees and mirrored left to right if asked,
    with its terminals in the top cell's coordinates."""

    def __init__(self, top, device, x, y, mirror=False, turn=0, nets=None):
        self.device, self.x, self.y, self.mirror, self.turn = device, x, y, mirror, turn
        self.nets = nets or {}
        rotation = (turn * math.pi / 2 + (math.pi if mirror else 0)) % (2 * math.pi)
        top.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

    def point(self, px, py):
        if self.mirror:
            px = -px
        for _ in range(self.turn % 4):
            px, py = -py, px
        return px + snap(self.x), py + snap(self.y)

    def box(self, b):
        x0, y0 = self.point(b[0], b[1])
        x1, y1 = self.point(b[2], b[3])
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def stripes(self):
        """Source and drain stripes in the device's own left-to-right order."""
        return [self.box(b) for b in self.device.stripes]

    def pads(self, side):
        """Met1 pads on the device's top (side 1) or bottom (side -1), in its own order."""
        return [self.box(b) for b in (self.device.top if side > 0 else self.device.bottom)]

    def ends(self):
        """A resistor's end contacts, the device's bottom one first."""
        return [self.box(b) for b in self.device.ends]

    def ring(self, side):
        """One li side of the guard ring: "top", "bottom", "left" or "right", in the device's frame."""
        return self.box(self.device.ring[side])

    @property
    def frame(self):
        return self.box(self.device.frame)

    @property
    def outline(self):
        return self.box(self.device.outline)

    def largest(self, layer):
        return self.box(self.device.largest(layer))


def ring_strap(layout, placed, side):
    """Contacts along one side ("top" or "bottom") of a ring, or of a row of shared rings."""
    edges = [unit.ring(side) for unit in placed]
    return layout.centred_via("li", *span(edges))


def row(layout, devices, x, y, about=None, mirrored=True):
    """Devices side by side on shared guard-ring edges at height y, with unit `about` (or the whole
    row) centred on x, and the units right of x mirrored."""
    positions = [0.0]
    for before, after in zip(devices, devices[1:]):
        positions.append(positions[-1] + before.half + after.half)
    if about is None:
        shift = x - (positions[0] - devices[0].half + positions[-1] + devices[-1].half) / 2
    else:
        shift = x - positions[about]
    return [layout.place(device, position + shift, y, mirror=mirrored and position + shift > x + 1e-6)
            for device, position in zip(devices, positions)]


class Row:
    """A matched row of units with their nets, centred on x with the right half mirrored, its ring
    sides contacted, its dummies tied to the ring, and met2 straps that pick up one net each.

    Each unit's nets name its source "S", drain "D" and gate "G"; a unit with "dummy" set has every
    terminal on the ring. Even stripes are sources."""

    TRACK = 0.5
    BAR = 0.32

    def __init__(self, layout, units, x, y):
        self.layout = layout
        self.units = row(layout, [device for device, _ in units], x, y)
        for placed, (_, nets) in zip(self.units, units):
            placed.nets = nets
        self.x, self.y = x, y
        frames = [unit.frame for unit in self.units]
        self.left, self.right = frames[0].x0, frames[-1].x1
        self.ring = Box(self.left, frames[0].y0, self.right, frames[0].y1)
        self.ties = [ring_strap(layout, self.units, side) for side in ("bottom", "top")]
        self.bar = {}
        for unit in self.units:
            if unit.nets.get("dummy"):
                stripes = unit.stripes()
                layout.rect("met1", stripes[0][0], self.ring[1], stripes[-1][2], self.ring[3])

    def netted(self, unit):
        """(net, stripe) of every source and drain stripe of a unit."""
        return [(unit.nets.get("S" if index % 2 == 0 else "D"), stripe) for index, stripe in enumerate(unit.stripes())]

    def pads(self, side):
        return [pad for unit in self.units if not unit.nets.get("dummy") for pad in unit.pads(side)]

    def bars(self, net, reach=()):
        """One gate bar above and one below the row on met1 and met2, for a row with one gate net."""
        for side in (1, -1):
            pads = self.pads(side)
            x0, x1 = min([b[0] for b in pads] + list(reach)), max([b[2] for b in pads] + list(reach))
            y = min(b[1] for b in pads) if side > 0 else max(b[3] for b in pads)
            self.layout.rect("met1", x0, y, x1, y + side * self.BAR)
            self.layout.via("met1", x0, min(y, y + side * self.BAR), x1, max(y, y + side * self.BAR))
            self.bar[side] = (x0, min(y, y + side * self.TRACK), x1, max(y, y + side * self.TRACK))
            self.layout.landings.append((net, *self.bar[side]))

    def straps(self, net, dy, height=None, x0=None, x1=None, gates=False):
        """A met2 track across the row at y + dy with via1 onto every stripe (or gate strip) of net."""
        height = self.TRACK if height is None else height
        y0, y1 = self.y + dy - height / 2, self.y + dy + height / 2
        self.layout.track(net, self.left if x0 is None else x0, y0, self.right if x1 is None else x1, y1)
        for unit in self.units:
            if gates:
                if unit.nets.get("G") == net and not unit.nets.get("dummy"):
                    self.layout.via("met1", unit.strip[0], y0, unit.strip[2], y1)
                continue
            for name, stripe in self.netted(unit):
                if name == net:
                    self.layout.via("met1", stripe[0], y0, stripe[2], y1)

    def gates(self):
        """Gate pads of each unit joined by a strip inside its outer ring, for rows of two gate nets."""
        for unit in self.units:
            if unit.nets.get("dummy"):
                continue
            frame = unit.frame
            strip = (frame[2] - 0.26, frame[2] + 0.1) if unit.mirror else (frame[0] - 0.1, frame[0] + 0.26)
            tops, bottoms = unit.pads(1), unit.pads(-1)
            high = min(b[1] for b in tops) + self.BAR
            low = max(b[3] for b in bottoms) - self.BAR
            for pads, y0, y1 in ((tops, high - self.BAR, high), (bottoms, low, low + self.BAR)):
                x0 = min([b[0] for b in pads] + [strip[0]])
                x1 = max([b[2] for b in pads] + [strip[1]])
                self.layout.rect("met1", x0, y0, x1, y1)
            unit.strip = (strip[0], low, strip[1], high)
            self.layout.rect("met1", *unit.strip)


class Channel:
    """Vertical met3 lines, one a net, that the exits of a column of devices land on."""

    def __init__(self, layout, nets, x0, pitch=0.8, width=0.4):
        self.layout, self.width = layout, width
        # None leaves a free track
        self.x = {net: snap(x0 + index * pitch) for index, net in enumerate(nets) if net is not None}
        self.levels = {net: [] for net in self.x}
        self.right = x0 + (len(nets) - 1) * pitch + width / 2

    def land(self, net, y, layer="met2"):
        """A via from a met2 (or met4) exit onto the net's line at height y; gives the line's x."""
        x = self.x[net]
        self.layout.cut("met2" if layer == "met2" else "met3", x, y)
        self.levels[net].append(y)
        return x

    def draw(self, ends=None):
        for net, ys in self.levels.items():
            if not ys:
                continue
            low, high = min(ys) - 0.3, max(ys) + 0.3
            if ends and net in ends:
                low, high = min(low, ends[net]), max(high, ends[net])
            box = self.layout.rect("met3", self.x[net] - self.width / 2, low, self.x[net] + self.width / 2, high)
            self.layout.lines.append((net, box))


def centroid(units):
    """Order of `units` A and `units` B, with 'd' for a dummy, whose centroids coincide."""
    if units % 2 == 0:
        return "abba" * (units // 2)
    if units >= 3:
        return "abbdaab" + "abba" * ((units - 3) // 2)
    raise LayoutError("a single unit a side has no common centroid")


def swapped(pattern):
    return pattern.translate(str.maketrans("ab", "ba"))


def interleaved(pattern, a, b, gate, rail):
    """Stripe and gate nets of one diffusion of two-finger units around each drain of a centroid
    pattern, rail stripes between and a dummy finger at each end."""
    stripes, gates = [rail, rail], [rail]
    for unit in pattern:
        if unit == "d":
            stripes += [rail]
            gates += [rail]
        else:
            stripes += [a if unit == "a" else b, rail]
            gates += [gate, gate]
    stripes += [rail]
    gates += [rail]
    return stripes, gates


def to_rail(layout, parts, nets, rail, side):
    """Stripes on the rail net run on met1 to the guard ring, which is contacted along that side."""
    ring_strap(layout, parts, side)
    for part, stripes in zip(parts, nets):
        ring = part.ring(side)
        for stripe, net in zip(part.stripes(), stripes):
            if net == rail and side == "bottom":
                layout.rect("met1", stripe.x0, ring.cy, stripe.x1, stripe.y0 + 0.1)
            elif net == rail:
                layout.rect("met1", stripe.x0, stripe.y1 - 0.1, stripe.x1, ring.cy)


def net_bars(layout, parts, nets, levels, span=None, height=0.32):
    """A met2 bar for each net at its level, with a via on every stripe of that net."""
    for net, y in levels.items():
        xs = [stripe.cx for part, stripes in zip(parts, nets)
              for stripe, name in zip(part.stripes(), stripes) if name == net]
        for x in xs:
            layout.centred_via("met1", x - 0.115, y - height / 2, x + 0.115, y + height / 2)
        x0, x1 = min(xs) - height / 2, max(xs) + height / 2
        if span:
            x0, x1 = min(x0, span[0]), max(x1, span[1])
        layout.rect("met2", x0, y - height / 2, x1, y + height / 2)


def levels(part, nets, keep=(), height=0.32, gap=0.46):
    """Evenly spaced bar levels over a device's stripes for every net that is not in `keep`."""
    names = [net for net in dict.fromkeys(nets) if net not in keep]
    stripe = part.stripes()[0]
    low, high = stripe.y0 + height / 2, stripe.y1 - height / 2
    if len(names) > 1 and (high - low) / (len(names) - 1) < gap:
        raise LayoutError(f"no room for {len(names)} bars over {high - low + height:.2f} um of stripe")
    if len(names) == 1:
        return {names[0]: snap((low + high) / 2)}
    return {net: snap(low + index * (high - low) / (len(names) - 1)) for index, net in enumerate(names)}


def gate_runs(layout, parts, gates, side, rail):
    """Join the gate pads of each run of fingers on one net, and tie dummy gates to the ring on that
    side ("top" or "bottom"). Returns [(net, [pad, ...])] in order."""
    runs, previous = [], None
    for part, nets in zip(parts, gates):
        found = part.pads(1 if side == "top" else -1)
        if len(found) != len(nets):
            raise LayoutError(f"{len(found)} gate pads on the {side} for {len(nets)} fingers")
        ring = part.ring(side)
        for pad, net in zip(found, nets):
            if net == rail:
                layout.rect("met1", pad.x0, min(pad.cy, ring.cy), pad.x1, max(pad.cy, ring.cy))
                layout.centred_via("li", pad.x0, ring.y0, pad.x1, ring.y1)
            elif previous == net:
                runs[-1][1].append(pad)
            else:
                runs.append((net, [pad]))
            previous = net
    for _, run in runs:
        layout.rect("met1", run[0].x0, run[0].y0, run[-1].x1, run[-1].y1)
    return runs


def pad_via(layout, pad, side):
    """A via1 on a gate pad, pushed out towards the ring and away from the stripes. Returns its y."""
    if side == "top":
        layout.centred_via("met1", pad.cx - 0.16, pad.y0, pad.cx + 0.16, pad.y0 + 0.32)
        return snap(pad.y0 + 0.16)
    layout.centred_via("met1", pad.cx - 0.16, pad.y1 - 0.32, pad.cx + 0.16, pad.y1)
    return snap(pad.y1 - 0.16)


def rail(layout, parts, side, width):
    """The contacted ring side of a row, widened outwards on met1 and met2 into a supply rail."""
    strap = ring_strap(layout, parts, side)
    ring = parts[0].ring(side)
    y0, y1 = (ring.y0 - width, ring.cy) if side == "bottom" else (ring.cy, ring.y1 + width)
    layout.rect("met1", strap[0], y0, strap[2], y1)
    layout.rect("met2", strap[0], y0, strap[2], y1)
    if side == "bottom":
        layout.centred_via("met1", strap[0], y0 + 0.15, strap[2], y1)
    else:
        layout.centred_via("met1", strap[0], y0, strap[2], y1 - 0.15)
    return Box(strap[0], y0, strap[2], y1)


def side_clamp(layout, device, x, y, tie):
    """A one-finger power-down clamp beside a row, at (x, y): its source up to its own ring and over
    to the row's top tie on met1, its top gate pad widened to the met1 area rule and the bottom one run
    down as the gate pin. Gives the placed clamp, a via pad on its drain and the gate pin."""
    placed = layout.place(device, x, y)
    source, drain = placed.stripes()
    ring = ring_strap(layout, [placed], "top")
    leg = source[0] - 0.3
    layout.rect("met1", leg - 0.2, source[1], source[2], source[3])
    layout.rect("met1", leg - 0.2, source[1], leg, tie[3])
    layout.rect("met1", tie[0], tie[1], ring[2], tie[3])
    pad = layout.via("met1", *drain)
    upper = placed.pads(1)[0]
    layout.rect("met1", upper[0], upper[1], upper[2] + 0.3, upper[3])
    lower = placed.pads(-1)[0]
    pin = layout.rect("met1", lower[0] - 0.1, placed.outline.y0 - 0.8, lower[2] + 0.1, lower[3])
    return placed, pad, pin


def at(stripes, fraction, height):
    """A bar's y range at a fraction of the way up the stripes' common met1."""
    low, high = max(s[1] for s in stripes), min(s[3] for s in stripes)
    middle = low + fraction * (high - low)
    return middle - height / 2, middle + height / 2


def bar(layout, stripes, y0, y1):
    """Vias from met1 stripes up to one met2 bar between y0 and y1; gives the bar's extent."""
    for stripe in stripes:
        if stripe[1] > y0 or stripe[3] < y1:
            raise LayoutError(f"a bar at y {y0:.3f} to {y1:.3f} misses a stripe")
    extent = span([layout.via("met1", s[0], y0, s[2], y1) for s in stripes])
    layout.rect("met2", extent[0], y0, extent[2], y1)
    return extent


def clashes(found, what, space):
    """Shapes of different nets on one layer must keep `space` apart. found holds (net, box) or
    (net, layer, box); raises on the first clash."""
    for index, (net, *rest) in enumerate(found):
        box = rest[-1]
        for other, *more in found[index + 1:]:
            near = more[-1]
            if other == net or (len(rest) == 2 and rest[0] != more[0]):
                continue
            if box.x0 < near.x1 + space and near.x0 < box.x1 + space and box.y0 < near.y1 + space \
                    and near.y0 < box.y1 + space:
                raise LayoutError(f"{what}: {net} at {box} runs into {other} at {near}")


# the schematic and the generator calls

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return int(self.parameters.get("nf", 1))


def schematic(cell):
    """The instances of a leaf in cir/, with their nodes, model and numeric parameters."""
    path = ROOT / "cir" / f"{cell}.spice"
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        text = raw.split(" $ ")[0].strip()
        if text.lower().startswith(f".subckt {cell}"):
            inside = True
        elif text.lower().startswith(".ends"):
            inside = False
        elif inside and text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif inside and text and not text.startswith("*"):
            lines.append(text)
    if not lines:
        raise LayoutError(f"{path} holds no subcircuit {cell}")
    instances = []
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                name, value = word.split("=", 1)
                try:
                    parameters[name.lower()] = float(value)
                except ValueError:
                    raise LayoutError(f"{path}: {words[0]} has {word}") from None
        instances.append(Instance(words[0], positional[:-1], positional[-1], parameters))
    return {instance.name.lower(): instance for instance in instances}


def finger(instance):
    """Width of one finger of a schematic MOSFET, on the grid that the generator needs."""
    w, fingers = instance.parameters["w"], instance.fingers
    value = snap(w / fingers)
    if abs(value * fingers - w) > 0.01 * w:
        raise LayoutError(f"{instance.name}: w = {w} does not split into {fingers} fingers on the grid")
    return value


def generate(devices, folder):
    """{key: (device, {parameter: value})} -> {key: gdstk.Cell}, each drawn once by the kit's generator.

    The device is the generator's name without the library prefix, for example
    sky130_fd_pr__nfet_01v8 or sky130_fd_pr__res_high_po_0p35. Each is placed 1 mm from the last so
    the references in Magic's scratch cell come back in the order given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    keys = list(devices)
    lines = ["load scratch"]
    for index, key in enumerate(keys):
        device, parameters = devices[key]
        values = " ".join(f"{name} {value}" for name, value in parameters.items())
        lines += [f"box {index * 1000}um 0um {index * 1000}um 0um",
                  f"magic::gencell sky130::{device} d{index} {values}"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    (folder / "generate.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "generate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "devices.gds").exists():
        raise LayoutError(f"Magic failed, see {folder / 'generate.log'}")
    library = gdstk.read_gds(str(folder / "devices.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "scratch")
    placed = sorted(top.references, key=lambda reference: reference.origin[0])
    if len(placed) != len(keys):
        raise LayoutError(f"Magic drew {len(placed)} of {len(keys)} devices, see {folder / 'generate.log'}")
    return {key: reference.cell for key, reference in zip(keys, placed)}


class Parts:
    """The generator calls a block needs, read from its schematic, each distinct call drawn once."""

    def __init__(self, cell):
        self.cell = cell
        self.netlist = schematic(cell)
        self.calls = {}

    def __getitem__(self, name):
        try:
            return self.netlist[name.lower()]
        except KeyError:
            raise LayoutError(f"{self.cell} has no instance {name}") from None

    def _call(self, model, parameters):
        key = model.removeprefix("sky130_fd_pr__") + "".join(f"_{k}{v}" for k, v in parameters.items())
        self.calls[key] = (model, parameters)
        return key

    def mos(self, name, fingers=None, **options):
        """A transistor of the schematic with `fingers` fingers (all of them by default)."""
        instance = self[name]
        parameters = {"w": finger(instance), "l": instance.parameters["l"],
                      "nf": instance.fingers if fingers is None else fingers}
        return self._call(instance.model, {**parameters, **options})

    def units(self, name, count, **options):
        """One of `count` equal units of a transistor."""
        instance = self[name]
        if instance.fingers % count:
            raise LayoutError(f"{name}: nf = {instance.fingers} does not split into {count} equal units")
        return self.mos(name, instance.fingers // count, **options)

    def resistor(self, name):
        """A res_high_po of the schematic, from the generator of its fixed width."""
        instance = self[name]
        width = f"{instance.parameters['w']:.2f}".replace(".", "p")
        return self._call(f"{instance.model}_{width}", {"l": instance.parameters["l"]})

    def capacitor(self, name):
        instance = self[name]
        return self._call(instance.model, {"w": instance.parameters["w"], "l": instance.parameters["l"]})

    def fingers(self, name):
        return self[name].fingers

    def size(self, *names):
        """Model, finger width and length shared by the named instances."""
        found = {(self[n].model, finger(self[n]), self[n].parameters["l"]) for n in names}
        if len(found) != 1:
            raise LayoutError(f"{', '.join(names)} differ in model, finger or length: {found}")
        return found.pop()

    def matched(self, left, right):
        """The drains and the gate of two matched instances, checked for one size and one gate."""
        self.size(left, right)
        a, b = self[left], self[right]
        if a.fingers != b.fingers or a.nodes[1] != b.nodes[1]:
            raise LayoutError(f"{left} and {right} are not a matched pair")
        return a.nodes[0], b.nodes[0], a.nodes[1]

    def folded(self, name, count, flip=False):
        """Stripe nets of `count` fingers of an instance, source on the outside (drain when flipped)."""
        drain, _, source, _ = self[name].nodes
        first, second = (drain, source) if flip else (source, drain)
        return [first if index % 2 == 0 else second for index in range(count + 1)]

    def fold(self, name, shared=None):
        """Stripe and gate nets of one instance, folded so that its `shared` terminal is outermost."""
        drain, gate, source, _ = self[name].nodes
        outer = shared or source
        inner = drain if outer == source else source
        stripes = [outer if index % 2 == 0 else inner for index in range(self[name].fingers + 1)]
        return stripes, [gate] * self[name].fingers

    def pair(self, left, right):
        """Two instances in one diffusion, joined on the terminal they share."""
        shared = set(self[left].nodes[0:3:2]) & set(self[right].nodes[0:3:2])
        if len(shared) != 1:
            raise LayoutError(f"{left} and {right} share no single source or drain")
        net = shared.pop()
        first, gates = self.fold(left, net)
        second, more = self.fold(right, net)
        return first[::-1] + second[1:], gates[::-1] + more

    def alike(self, first, *others):
        """Raise unless every named instance has the model and sizes of `first`."""
        a = self[first]
        for other in others:
            b = self[other]
            if (a.model, a.parameters) != (b.model, b.parameters):
                raise LayoutError(f"{first} and {other} are drawn alike but differ in the schematic")

    def draw(self):
        """{key: Device} for every call made so far."""
        cells = generate(self.calls, ROOT / "build/layout" / self.cell)
        return {key: Device(cell) for key, cell in cells.items()}
