"""glecor_quad: the PMOS switch quad, its current sources and the MIM decoupling array."""

import math

import gdstk

from layout import kit

CELL = "glecor_quad"
FOLDER = kit.ROOT / "build/layout" / CELL
GDS = kit.ROOT / "build/gds" / f"{CELL}.gds"
CAPM = (89, 44)

# Switch nets as drain, gate, source. A switch is placed in the column of its gate and the row
# of its source, and its drain bar runs to the riser of its drain net.
SWITCHES = {
    "xm3": ("DP", "LOP", "SP"),
    "xm4": ("DN", "LON", "SP"),
    "xm5": ("DN", "LOP", "SN"),
    "xm6": ("DP", "LON", "SN"),
}
COLUMN = {"LOP": -1, "LON": 1}
ROW = {"SP": 1, "SN": -1}

# risers in the channel between the switch columns
RISER = {"DP": -1.0, "SP": 0.0, "DN": 1.0}
SN_RISER = 2.0
RISER_HALF = 0.2

# The generator's contacts to met1 cover a little under half of each stripe, the odd stripes at
# one end and the even ones at the other, so that no source stripe runs beside a drain stripe on
# met1. The generator calls the odd stripes sources; "-" is the top end and "+" the bottom one.
ODD_UP = {"viasrc": "-45", "viadrn": "+45"}
EVEN_UP = {"viasrc": "+45", "viadrn": "-45"}

# the source row, left to right, with the right half mirrored
ROW_ORDER = ("dummy", "xm1", "xm2", "xm0", "xm2", "xm1", "dummy")

BAR = 0.4
CHANNEL = 4.0
ROW_GAP = 2.0
CLAMP_GAP = 1.5
CAP_GAP = 3.0
PORT_DROP = 2.0


class Placed:
    """A device reference, with its shapes in the top cell's coordinates."""

    def __init__(self, top, cell, x, y, mirror=False):
        self.cell, self.x, self.y, self.mirror = cell, x, y, mirror
        top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def box(self, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = -x1, -x0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def local(self, layer):
        boxes = []
        for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
        return sorted(boxes)

    def stripes(self):
        """Source and drain stripes on met1, in the device's own left-to-right order."""
        return [self.box(*b) for b in self.local(kit.LAYER["met1"]) if b[3] - b[1] > b[2] - b[0]]

    def pads(self, side):
        """Gate pads on met1 at the top (side 1) or the bottom (side -1)."""
        return [self.box(*b) for b in self.local(kit.LAYER["met1"])
                if b[3] - b[1] <= b[2] - b[0] and (b[1] + b[3] > 0) == (side > 0)]

    def ring(self, side):
        """The guard ring's li edge at the top (side 1) or the bottom (side -1)."""
        return self.box(*max(self.local(kit.LAYER["li"]), key=lambda b: side * (b[1] + b[3])))

    def outline(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.box(x0, y0, x1, y1)

    def largest(self, layer):
        return self.box(*max(self.local(layer), key=lambda b: (b[2] - b[0]) * (b[3] - b[1])))


def fingers(instance):
    return int(instance.parameters.get("nf", 1))


def mos(instance, count=None, options=None):
    """Generator call for a schematic MOSFET, as one device or as one of `count` equal units."""
    total = fingers(instance)
    if count and total % count:
        raise kit.LayoutError(f"{instance.name}: nf = {total} does not split into {count} equal units")
    parameters = {"w": kit.finger(instance), "l": instance.parameters["l"], "nf": total // count if count else total}
    return (instance.model, {**parameters, **(options or {})})


def half_size(cell, layer):
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)


def span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def at(stripes, fraction, height=BAR):
    """A bar's y range at a fraction of the way up the stripes' common met1."""
    low, high = max(s[1] for s in stripes), min(s[3] for s in stripes)
    middle = low + fraction * (high - low)
    return middle - height / 2, middle + height / 2


def bar(top, stripes, y0, y1):
    """Vias from met1 stripes up to one met2 bar between y0 and y1; gives the bar's extent."""
    for stripe in stripes:
        if stripe[1] > y0 or stripe[3] < y1:
            raise kit.LayoutError(f"a bar at y {y0:.3f} to {y1:.3f} misses a stripe")
    extent = span([kit.via(top, "met1", s[0], y0, s[2], y1) for s in stripes])
    kit.rect(top, "met2", extent[0], y0, extent[2], y1)
    return extent


def draw_devices(devices):
    """Each distinct device once, keyed by its part in the layout."""
    wanted = {
        "switch": mos(devices["xm3"], options=ODD_UP),
        "xm1": mos(devices["xm1"], 2, ODD_UP),
        "xm2": mos(devices["xm2"], 2, EVEN_UP),
        "diode": mos(devices["xm0"], options=EVEN_UP),
        "dummy": mos(devices["xm1"], fingers(devices["xm1"]), EVEN_UP),
        "clamp": mos(devices["xms1"]),
        "cap": (devices["xccp1"].model, {"w": devices["xccp1"].parameters["w"],
                                         "l": devices["xccp1"].parameters["l"]}),
    }
    for name in SWITCHES:
        if mos(devices[name], options=ODD_UP) != wanted["switch"]:
            raise kit.LayoutError(f"{name} differs from xm3, but the quad is drawn as four equal switches")
    if mos(devices["xm2"], 2, ODD_UP) != wanted["xm1"]:
        raise kit.LayoutError("xm2 differs from xm1, but the two sources are drawn as one matched row")
    for name in ("xccp2", "xccn1", "xccn2"):
        if devices[name].parameters != devices["xccp1"].parameters:
            raise kit.LayoutError(f"{name} differs from xccp1, but the capacitors are drawn as one array")

    distinct = {}
    for key, value in wanted.items():
        distinct.setdefault(repr(value), key)
    drawn = kit.generate({key: wanted[key] for key in distinct.values()}, FOLDER)
    return {key: drawn[distinct[repr(value)]] for key, value in wanted.items()}


def quad(top, cell):
    """The four switches as a 2 x 2 cross with their straps."""
    ring_y = half_size(cell, kit.LAYER["li"])[1]
    half_width = cell.bounding_box()[1][0]
    column_x = half_width + CHANNEL / 2
    row_y = ring_y - kit.CUT["li"].size / 2

    # neighbouring rows share one guard ring edge
    switches = {}
    for name, (drain, gate, source) in SWITCHES.items():
        side = COLUMN[gate]
        switches[name] = Placed(top, cell, side * column_x, ROW[source] * row_y, mirror=side > 0)

    gate_x = column_x + half_width + 0.6
    vdd_x = gate_x + 0.9
    risers = {net: [] for net in (*RISER, "SN", *COLUMN)}

    for name, (drain, gate, source) in SWITCHES.items():
        placed = switches[name]
        stripes = placed.stripes()
        drains, sources = stripes[0::2], stripes[1::2]
        inward = -COLUMN[gate]

        # source bar, joined across the channel to its neighbour in the row
        y0, y1 = at(sources, 0.5)
        extent = bar(top, sources, y0, y1)
        kit.rect(top, "met2", extent[0] if inward > 0 else 0, y0, 0 if inward > 0 else extent[2], y1)
        if source == "SP":
            kit.via(top, "met2", RISER["SP"] - 0.1, y0, RISER["SP"] + 0.1, y1)
            risers["SP"].append((y0 + y1) / 2)
        else:
            for x in (-SN_RISER, SN_RISER):
                kit.via(top, "met2", x - 0.1, y0, x + 0.1, y1)
            risers["SN"].append((y0 + y1) / 2)

        # Drain bar out to the riser of its net. The bottom row's drains cross in the channel, so
        # its right switch takes a lower bar than the left one.
        y0, y1 = at(drains, 0.3 if ROW[source] < 0 and COLUMN[gate] > 0 else 0.7)
        extent = bar(top, drains, y0, y1)
        target = RISER[drain]
        start = extent[2] if inward > 0 else extent[0]
        kit.rect(top, "met2", start, y0, target + inward * RISER_HALF, y1)
        kit.via(top, "met2", target - 0.1, y0, target + 0.1, y1)
        risers[drain].append((y0 + y1) / 2)

        # gate pads to a stack outside the column
        for side in (1, -1):
            pads = span(placed.pads(side))
            x = -inward * gate_x
            kit.rect(top, "met1", min(pads[0], x), pads[1], max(pads[2], x), pads[3])
            kit.stack(top, "met1", "met3", x - 0.1, pads[1], x + 0.1, pads[3])
            risers[gate].append((pads[1] + pads[3]) / 2)

    # guard ring edges, joined across the quad to the VDD verticals
    edges = [kit.via(top, "li", *placed.ring(side)) for placed in switches.values() for side in (1, -1)]
    height = max(e[3] - e[1] for e in edges)
    for y in sorted({round((e[1] + e[3]) / 2, 4) for e in edges}):
        kit.rect(top, "met1", -vdd_x - 0.25, y - height / 2, vdd_x + 0.25, y + height / 2)

    top_edge = max(p.outline()[3] for p in switches.values())
    bottom_edge = min(p.outline()[1] for p in switches.values())
    port_y = bottom_edge - PORT_DROP

    for net, side in COLUMN.items():
        ys = risers[net]
        kit.rect(top, "met3", side * gate_x - RISER_HALF, min(ys) - 0.2, side * gate_x + RISER_HALF, max(ys) + 0.2)
    for net in ("DP", "DN"):
        x = RISER[net]
        kit.rect(top, "met3", x - RISER_HALF, port_y, x + RISER_HALF, max(risers[net]) + 0.2)

    return {"top": top_edge, "gate_x": gate_x, "vdd_x": vdd_x, "ring_bottom": min(e[1] for e in edges),
            "sp_y": min(risers["SP"]), "sn_y": min(risers["SN"]), "port_y": port_y}


def sources(top, cells, bottom):
    """The current sources and the diode in one row with shared guard rings, dummies at the ends."""
    units = []
    for key in ROW_ORDER:
        cell = cells["diode" if key == "xm0" else key]
        units.append((key, cell, half_size(cell, kit.LAYER["li"])[0]))

    # Neighbours share one guard ring edge, so the row is centred on the diode.
    shared = kit.CUT["li"].size
    centre = len(ROW_ORDER) // 2
    positions = [0.0] * len(ROW_ORDER)
    for index in range(centre + 1, len(ROW_ORDER)):
        positions[index] = positions[index - 1] + units[index - 1][2] + units[index][2] - shared
    for index in range(centre - 1, -1, -1):
        positions[index] = positions[index + 1] - units[index + 1][2] - units[index][2] + shared

    height = max(cell.bounding_box()[1][1] for _, cell, _ in units)
    y = bottom + height
    row = [(key, Placed(top, cell, positions[index], y, mirror=index > centre))
           for index, (key, cell, _) in enumerate(units)]

    # Met2 bars. SP is reached at the top end of the stripes, where xm2 and the diode show only
    # VDD, and each xm2 unit has its own SN bar at the bottom end, joined through the quad, so SP
    # and SN run side by side only over the diode, half the stripe apart. The VDD stripes at the
    # top end go straight up to the ring.
    sp, upper, lower, inner, stubs = [], [], [], [], []
    for index, (key, placed) in enumerate(row):
        even, odd = placed.stripes()[0::2], placed.stripes()[1::2]
        if key == "xm1":
            sp += odd
            upper += odd
            dummy = row[index - 1 if index < centre else index + 1][1]
            lower.append(even + dummy.stripes()[1::2])
        else:
            upper += even
        if key == "xm2":
            lower.append(odd)
            inner.append(odd)
        if key in ("xm2", "xm0"):
            stubs += even
    bars = {"SP": at(upper, 0.2), "SN": at([stripe for group in lower for stripe in group], 0.5)}
    bar(top, sp, *bars["SP"])
    for group in lower:
        extent = bar(top, group, *bars["SN"])
        # The long diode parts the xm2 units, so their bars run in over it to the SN risers.
        if group in inner:
            side = 1 if extent[0] > 0 else -1
            kit.rect(top, "met2", side * (SN_RISER - RISER_HALF), bars["SN"][0], extent[2 if side < 0 else 0],
                     bars["SN"][1])

    # gate bars on IBQ, from the first source finger to the last
    gated = [placed for key, placed in row if key != "dummy"]
    gate_bars = {side: kit.rect(top, "met1", *span([pad for placed in gated for pad in placed.pads(side)]))
                 for side in (1, -1)}

    # diode: drains down to the gate bar
    for drain in dict(row)["xm0"].stripes()[1::2]:
        kit.rect(top, "met1", drain[0], gate_bars[-1][3] - 0.05, drain[2], drain[1] + 0.1)

    edges = {side: kit.via(top, "li", *span([placed.ring(side) for _, placed in row])) for side in (1, -1)}
    for stripe in stubs:
        low = kit.via(top, "met1", stripe[0], stripe[3] - BAR, stripe[2], stripe[3])
        high = kit.via(top, "met1", stripe[0], edges[1][1], stripe[2], edges[1][3])
        kit.rect(top, "met2", low[0], low[1], low[2], high[3])

    # dummies: gate, source and drain on the ring
    for key, placed in row:
        if key != "dummy":
            continue
        stripes = span(placed.stripes())
        for side in (1, -1):
            inner = stripes[3] - 0.1 if side > 0 else stripes[1] + 0.1
            ring = edges[side][1] if side > 0 else edges[side][3]
            kit.rect(top, "met1", stripes[0], inner, stripes[2], ring)

    right = max(placed.outline()[2] for _, placed in row)
    straps = sorted(placed.x for key, placed in row if key == "xm2")
    return {"y": y, "top": y + height, "edges": edges, "gate_bars": gate_bars, "right": right, "bars": bars,
            "straps": straps}


def clamp(top, cell, row):
    """The power-down clamp to the right of the source row, tying IBQ to VDD while EN is low."""
    half_width = cell.bounding_box()[1][0]
    placed = Placed(top, cell, row["right"] + CLAMP_GAP + half_width, row["y"])
    source, drain = placed.stripes()

    # source out to the left and up to the clamp's ring, then on to the row's ring
    ring = kit.via(top, "li", *placed.ring(1))
    leg = source[0] - 0.3
    kit.rect(top, "met1", leg - 0.2, source[1], source[2], source[3])
    kit.rect(top, "met1", leg - 0.2, source[1], leg, row["edges"][1][3])
    kit.rect(top, "met1", row["edges"][1][0], row["edges"][1][1], ring[2], row["edges"][1][3])

    # drain on IBQ, over to the sources' gate bar on met2
    pad = kit.via(top, "met1", *drain)
    gate = row["gate_bars"][1]
    landing = kit.via(top, "met1", gate[2] - 0.4, gate[1], gate[2], gate[3])
    ibq = kit.rect(top, "met2", landing[0], landing[1], pad[2], landing[3])
    kit.rect(top, "met2", pad[0], pad[1], pad[2], landing[3])

    # gate: the top pad widened to its minimum area, the bottom one down to the EN pin
    upper = placed.pads(1)[0]
    kit.rect(top, "met1", upper[0], upper[1], upper[2] + 0.3, upper[3])
    lower = placed.pads(-1)[0]
    en = kit.rect(top, "met1", lower[0] - 0.1, placed.outline()[1] - 0.8, lower[2] + 0.1, lower[3])
    return {"ibq": ibq, "en": en}


def capacitors(top, cell, bottom):
    """The 1 pF units as a 2 x 2 cross, P N over N P."""
    plate = half_size(cell, kit.LAYER["met3"])
    gap = CAP_GAP / 2
    centre = bottom + 2 * plate[1] + gap
    grid = {"TL": (-1, 1), "TR": (1, 1), "BL": (-1, -1), "BR": (1, -1)}
    caps = {corner: Placed(top, cell, cx * (plate[0] + gap), centre + cy * (plate[1] + gap), mirror=cx > 0)
            for corner, (cx, cy) in grid.items()}

    # The four plate pairs cross once each near the centre: XP on met4 and XN on met5 across the
    # horizontal gap, SP on met3 and SN on met2 across the vertical one. The crossings are narrow
    # and apart, because every overlap between the two sides costs differential gain.
    tl = caps["TL"].largest(kit.LAYER["met4"])
    plate_x, plate_y = -tl[2], tl[1] - centre
    capm = -caps["TL"].largest(CAPM)[2]

    # XP: a narrow met4 run between the corners of TL and BR
    kit.rect(top, "met4", -plate_x - 1.0, centre - 0.2, plate_x + 1.0, centre + 0.2)
    kit.rect(top, "met4", -plate_x - 1.0, centre - 0.2, -plate_x - 0.6, centre + plate_y + 0.3)
    kit.rect(top, "met4", plate_x + 0.6, centre - plate_y - 0.3, plate_x + 1.0, centre + 0.2)

    # XN: met5 from the corner of BL up to the corner of TR, clear of the SP riser
    size = kit.CUT["met4"].size + 2 * max(kit.CUT["met4"].below, kit.CUT["met4"].above)
    width = kit.WIDTH["met5"]
    xn_low = kit.via(top, "met4", -plate_x - size, centre - plate_y - size, -plate_x, centre - plate_y)
    xn_high = kit.via(top, "met4", plate_x, centre + plate_y, plate_x + size, centre + plate_y + size)
    right = -gap + 0.05 + width
    kit.rect(top, "met5", xn_low[0], xn_low[1], right, xn_low[1] + width)
    kit.rect(top, "met5", right - width, xn_low[1], right, xn_high[3])
    kit.rect(top, "met5", right - width, xn_high[3] - width, xn_high[2], xn_high[3])

    # SP: met3 from TL down the vertical gap to BR, right of the met5
    riser = (right + 0.45, right + 0.95)
    kit.rect(top, "met3", -gap - 0.3, centre + 4.0, riser[1], centre + 5.0)
    kit.rect(top, "met3", riser[0], centre - 3.5, riser[1], centre + 5.0)
    kit.rect(top, "met3", riser[0], centre - 3.5, gap + 0.3, centre - 2.5)

    # SN: met2 from TR down to BL, its vias in the plate margins clear of the MIM
    margin = (gap + 0.2, capm - 0.35)
    kit.via(top, "met2", margin[0], centre + 2.75, margin[1], centre + 3.25)
    kit.via(top, "met2", -margin[1], centre - 3.25, -margin[0], centre - 2.75)
    column = (right - width + 0.55, right - width + 1.05)
    kit.rect(top, "met2", column[0], centre + 2.75, margin[1], centre + 3.25)
    kit.rect(top, "met2", column[0], centre - 3.25, column[1], centre + 3.25)
    kit.rect(top, "met2", -margin[1], centre - 3.25, column[1], centre - 2.75)

    return {"xp": (plate_x + 0.8, centre), "xn": xn_high}


def substrate(top, x, y):
    """A p+ tap on the substrate, which is VSS."""
    length, width, cut = 2.0, 0.5, 0.17
    x0, y0, x1, y1 = x - length / 2, y - width / 2, x + length / 2, y + width / 2
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=65, datatype=44))
    top.add(gdstk.rectangle((x0 - 0.125, y0 - 0.125), (x1 + 0.125, y1 + 0.125), layer=94, datatype=20))

    # licon at twice its size apart, 0.12 inside the tap
    cuts = int((length - 0.24 + cut) // (2 * cut))
    start = x - (cuts * 2 * cut - cut) / 2
    for index in range(cuts):
        cx = kit.snap(start + index * 2 * cut)
        top.add(gdstk.rectangle((cx, kit.snap(y - cut / 2)), (kit.snap(cx + cut), kit.snap(y + cut / 2)),
                                layer=66, datatype=44))
    kit.rect(top, "li", x0 + 0.05, y - 0.165, x1 - 0.05, y + 0.165)
    return kit.via(top, "li", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085)


def main():
    devices = kit.schematic(CELL)
    cells = draw_devices(devices)
    top = gdstk.Cell(CELL)

    switches = quad(top, cells["switch"])
    row = sources(top, cells, switches["top"] + ROW_GAP)
    power = clamp(top, cells["clamp"], row)
    array = capacitors(top, cells["cap"], row["top"] + ROW_GAP)

    # VDD verticals from the quad's rings to the row's
    for side in (-1, 1):
        x = side * switches["vdd_x"]
        kit.rect(top, "met1", x - 0.25, switches["ring_bottom"], x + 0.25, row["edges"][-1][3])

    # SP and SN risers from the quad up to the row's bars
    low, high = row["bars"]["SP"]
    kit.rect(top, "met3", RISER["SP"] - RISER_HALF, switches["sp_y"], RISER["SP"] + RISER_HALF, high)
    kit.via(top, "met2", RISER["SP"] - 0.1, low, RISER["SP"] + 0.1, high)
    low, high = row["bars"]["SN"]
    for x in (-SN_RISER, SN_RISER):
        kit.rect(top, "met3", x - RISER_HALF, switches["sn_y"], x + RISER_HALF, high)
        kit.via(top, "met2", x - 0.1, low, x + 0.1, high)

    # bottom plates down to the row over the xm2 units: BL is SN, BR is SP
    for net, x in zip(("SN", "SP"), row["straps"]):
        low, high = row["bars"][net]
        kit.rect(top, "met3", x - 0.5, low, x + 0.5, row["top"] + ROW_GAP + 0.3)
        kit.via(top, "met2", x - 0.5, low, x + 0.5, high)

    tie = substrate(top, -switches["gate_x"], switches["port_y"] + 0.5)

    # pins
    edge = row["edges"][1]
    kit.label(top, "VDD", "met1", (edge[0] + edge[2]) / 2, (edge[1] + edge[3]) / 2)
    kit.label(top, "VSS", "met1", (tie[0] + tie[2]) / 2, (tie[1] + tie[3]) / 2)
    kit.label(top, "XP", "met4", *array["xp"])
    kit.label(top, "XN", "met4", (array["xn"][0] + array["xn"][2]) / 2, (array["xn"][1] + array["xn"][3]) / 2)
    for net, side in COLUMN.items():
        kit.label(top, net, "met3", side * switches["gate_x"], 0.0)
    for net in ("DP", "DN"):
        kit.label(top, net, "met3", RISER[net], switches["port_y"] + 0.2)
    ibq = power["ibq"]
    kit.label(top, "IBQ", "met2", (ibq[0] + ibq[2]) / 2, (ibq[1] + ibq[3]) / 2)
    en = power["en"]
    kit.label(top, "EN", "met1", (en[0] + en[2]) / 2, en[1] + 0.1)

    # ENB drives nothing here, but every port needs a labelled shape
    enb = kit.rect(top, "met1", en[2] + 0.6, en[1], en[2] + 1.1, en[1] + 0.5)
    kit.label(top, "ENB", "met1", (enb[0] + enb[2]) / 2, (enb[1] + enb[3]) / 2)

    kit.write(top, GDS)


if __name__ == "__main__":
    main()
