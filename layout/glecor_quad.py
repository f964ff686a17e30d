"""glecor_quad: the PMOS switch quad, its current sources and the MIM decoupling array."""

from layout import kit
from layout.kit import span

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


def draw_devices(parts):
    """Each distinct device once, keyed by its part in the layout."""
    parts.alike("xm3", "xm4", "xm5", "xm6")
    parts.alike("xm1", "xm2")
    parts.alike("xccp1", "xccp2", "xccn1", "xccn2")
    keys = {
        "switch": parts.mos("xm3", **ODD_UP),
        "xm1": parts.units("xm1", 2, **ODD_UP),
        "xm2": parts.units("xm2", 2, **EVEN_UP),
        "diode": parts.mos("xm0", **EVEN_UP),
        "dummy": parts.mos("xm1", 1, **EVEN_UP),
        "clamp": parts.mos("xms1"),
        "cap": parts.capacitor("xccp1"),
    }
    devices = parts.draw()
    return {name: devices[key] for name, key in keys.items()}


def quad(layout, device):
    """The four switches as a 2 x 2 cross with their straps."""
    column_x = device.outline.x1 + CHANNEL / 2
    row_y = device.ring["top"].y1 - kit.CUT["li"].size / 2

    # neighbouring rows share one guard ring edge
    switches = {}
    for name, (drain, gate, source) in SWITCHES.items():
        side = COLUMN[gate]
        switches[name] = layout.place(device, side * column_x, ROW[source] * row_y, mirror=side > 0)

    gate_x = column_x + device.outline.x1 + 0.6
    vdd_x = gate_x + 0.9
    risers = {net: [] for net in (*RISER, "SN", *COLUMN)}

    for name, (drain, gate, source) in SWITCHES.items():
        placed = switches[name]
        stripes = placed.stripes()
        drains, sources = stripes[0::2], stripes[1::2]
        inward = -COLUMN[gate]

        # source bar, joined across the channel to its neighbour in the row
        y0, y1 = kit.at(sources, 0.5, BAR)
        extent = kit.bar(layout, sources, y0, y1)
        layout.rect("met2", extent[0] if inward > 0 else 0, y0, 0 if inward > 0 else extent[2], y1)
        if source == "SP":
            layout.via("met2", RISER["SP"] - 0.1, y0, RISER["SP"] + 0.1, y1)
            risers["SP"].append((y0 + y1) / 2)
        else:
            for x in (-SN_RISER, SN_RISER):
                layout.via("met2", x - 0.1, y0, x + 0.1, y1)
            risers["SN"].append((y0 + y1) / 2)

        # Drain bar out to the riser of its net. The bottom row's drains cross in the channel, so
        # its right switch takes a lower bar than the left one.
        y0, y1 = kit.at(drains, 0.3 if ROW[source] < 0 and COLUMN[gate] > 0 else 0.7, BAR)
        extent = kit.bar(layout, drains, y0, y1)
        target = RISER[drain]
        start = extent[2] if inward > 0 else extent[0]
        layout.rect("met2", start, y0, target + inward * RISER_HALF, y1)
        layout.via("met2", target - 0.1, y0, target + 0.1, y1)
        risers[drain].append((y0 + y1) / 2)

        # gate pads to a stack outside the column
        for side in (1, -1):
            pads = span(placed.pads(side))
            x = -inward * gate_x
            layout.rect("met1", min(pads[0], x), pads[1], max(pads[2], x), pads[3])
            layout.stack("met1", "met3", x - 0.1, pads[1], x + 0.1, pads[3])
            risers[gate].append((pads[1] + pads[3]) / 2)

    # guard ring edges, joined across the quad to the VDD verticals
    edges = [kit.ring_strap(layout, [placed], side) for placed in switches.values() for side in ("top", "bottom")]
    height = max(e[3] - e[1] for e in edges)
    for y in sorted({round((e[1] + e[3]) / 2, 4) for e in edges}):
        layout.rect("met1", -vdd_x - 0.25, y - height / 2, vdd_x + 0.25, y + height / 2)

    top_edge = max(p.outline[3] for p in switches.values())
    bottom_edge = min(p.outline[1] for p in switches.values())
    port_y = bottom_edge - PORT_DROP

    for net, side in COLUMN.items():
        ys = risers[net]
        layout.rect("met3", side * gate_x - RISER_HALF, min(ys) - 0.2, side * gate_x + RISER_HALF, max(ys) + 0.2)
    for net in ("DP", "DN"):
        x = RISER[net]
        layout.rect("met3", x - RISER_HALF, port_y, x + RISER_HALF, max(risers[net]) + 0.2)

    return {"top": top_edge, "gate_x": gate_x, "vdd_x": vdd_x, "ring_bottom": min(e[1] for e in edges),
            "sp_y": min(risers["SP"]), "sn_y": min(risers["SN"]), "port_y": port_y}


def sources(layout, devices, bottom):
    """The current sources and the diode in one row with shared guard rings, dummies at the ends."""
    units = [devices["diode" if key == "xm0" else key] for key in ROW_ORDER]
    height = max(unit.outline.y1 for unit in units)
    centre = len(ROW_ORDER) // 2
    y = bottom + height
    row = list(zip(ROW_ORDER, kit.row(layout, units, 0.0, y, about=centre)))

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
    bars = {"SP": kit.at(upper, 0.2, BAR), "SN": kit.at([stripe for group in lower for stripe in group], 0.5, BAR)}
    kit.bar(layout, sp, *bars["SP"])
    for group in lower:
        extent = kit.bar(layout, group, *bars["SN"])
        # The diode parts the xm2 units, so their bars run in over it to the SN risers.
        if group in inner:
            side = 1 if extent[0] > 0 else -1
            layout.rect("met2", side * (SN_RISER - RISER_HALF), bars["SN"][0], extent[2 if side < 0 else 0],
                        bars["SN"][1])

    # gate bars on IBQ, from the first source finger to the last
    gated = [placed for key, placed in row if key != "dummy"]
    gate_bars = {side: layout.rect("met1", *span([pad for placed in gated for pad in placed.pads(side)]))
                 for side in (1, -1)}

    # diode: drains down to the gate bar
    for drain in dict(row)["xm0"].stripes()[1::2]:
        layout.rect("met1", drain[0], gate_bars[-1][3] - 0.05, drain[2], drain[1] + 0.1)

    placed = [unit for _, unit in row]
    edges = {1: kit.ring_strap(layout, placed, "top"), -1: kit.ring_strap(layout, placed, "bottom")}
    for stripe in stubs:
        low = layout.via("met1", stripe[0], stripe[3] - BAR, stripe[2], stripe[3])
        high = layout.via("met1", stripe[0], edges[1][1], stripe[2], edges[1][3])
        layout.rect("met2", low[0], low[1], low[2], high[3])

    # dummies: gate, source and drain on the ring
    for key, unit in row:
        if key != "dummy":
            continue
        stripes = span(unit.stripes())
        for side in (1, -1):
            inner_end = stripes[3] - 0.1 if side > 0 else stripes[1] + 0.1
            ring = edges[side][1] if side > 0 else edges[side][3]
            layout.rect("met1", stripes[0], inner_end, stripes[2], ring)

    right = max(unit.outline[2] for unit in placed)
    straps = sorted(unit.x for key, unit in row if key == "xm2")
    return {"y": y, "top": y + height, "edges": edges, "gate_bars": gate_bars, "right": right, "bars": bars,
            "straps": straps}


def clamp(layout, device, row):
    """The power-down clamp to the right of the source row, tying IBQ to VDD while EN is low."""
    x = row["right"] + CLAMP_GAP + device.outline.x1
    _, pad, en = kit.side_clamp(layout, device, x, row["y"], row["edges"][1])

    # drain on IBQ, over to the sources' gate bar on met2
    gate = row["gate_bars"][1]
    landing = layout.via("met1", gate[2] - 0.4, gate[1], gate[2], gate[3])
    ibq = layout.rect("met2", landing[0], landing[1], pad[2], landing[3])
    layout.rect("met2", pad[0], pad[1], pad[2], landing[3])
    return {"ibq": ibq, "en": en}


def capacitors(layout, device, bottom):
    """The 1 pF units as a 2 x 2 cross, P N over N P."""
    plate = span(device.shapes[kit.LAYER["met3"]])[2:]
    gap = CAP_GAP / 2
    centre = bottom + 2 * plate[1] + gap
    grid = {"TL": (-1, 1), "TR": (1, 1), "BL": (-1, -1), "BR": (1, -1)}
    caps = {corner: layout.place(device, cx * (plate[0] + gap), centre + cy * (plate[1] + gap), mirror=cx > 0)
            for corner, (cx, cy) in grid.items()}

    # The four plate pairs cross once each near the centre: XP on met4 and XN on met5 across the
    # horizontal gap, SP on met3 and SN on met2 across the vertical one. The crossings are narrow
    # and apart, because every overlap between the two sides costs differential gain.
    tl = caps["TL"].largest(kit.LAYER["met4"])
    plate_x, plate_y = -tl[2], tl[1] - centre
    capm = -caps["TL"].largest(kit.CAPM)[2]

    # XP: a narrow met4 run between the corners of TL and BR
    layout.rect("met4", -plate_x - 1.0, centre - 0.2, plate_x + 1.0, centre + 0.2)
    layout.rect("met4", -plate_x - 1.0, centre - 0.2, -plate_x - 0.6, centre + plate_y + 0.3)
    layout.rect("met4", plate_x + 0.6, centre - plate_y - 0.3, plate_x + 1.0, centre + 0.2)

    # XN: met5 from the corner of BL up to the corner of TR, clear of the SP riser
    size = kit.CUT["met4"].size + 2 * max(kit.CUT["met4"].below, kit.CUT["met4"].above)
    width = kit.WIDTH["met5"]
    xn_low = layout.via("met4", -plate_x - size, centre - plate_y - size, -plate_x, centre - plate_y)
    xn_high = layout.via("met4", plate_x, centre + plate_y, plate_x + size, centre + plate_y + size)
    right = -gap + 0.05 + width
    layout.rect("met5", xn_low[0], xn_low[1], right, xn_low[1] + width)
    layout.rect("met5", right - width, xn_low[1], right, xn_high[3])
    layout.rect("met5", right - width, xn_high[3] - width, xn_high[2], xn_high[3])

    # SP: met3 from TL down the vertical gap to BR, right of the met5
    riser = (right + 0.45, right + 0.95)
    layout.rect("met3", -gap - 0.3, centre + 4.0, riser[1], centre + 5.0)
    layout.rect("met3", riser[0], centre - 3.5, riser[1], centre + 5.0)
    layout.rect("met3", riser[0], centre - 3.5, gap + 0.3, centre - 2.5)

    # SN: met2 from TR down to BL, its vias in the plate margins clear of the MIM
    margin = (gap + 0.2, capm - 0.35)
    layout.via("met2", margin[0], centre + 2.75, margin[1], centre + 3.25)
    layout.via("met2", -margin[1], centre - 3.25, -margin[0], centre - 2.75)
    column = (right - width + 0.55, right - width + 1.05)
    layout.rect("met2", column[0], centre + 2.75, margin[1], centre + 3.25)
    layout.rect("met2", column[0], centre - 3.25, column[1], centre + 3.25)
    layout.rect("met2", -margin[1], centre - 3.25, column[1], centre - 2.75)

    return {"xp": (plate_x + 0.8, centre), "xn": xn_high}


def main():
    layout = kit.Layout("glecor_quad")
    devices = draw_devices(kit.Parts("glecor_quad"))

    # floorplan, bottom up: the switch cross, the source row with its clamp, the capacitor cross
    switches = quad(layout, devices["switch"])
    row = sources(layout, devices, switches["top"] + ROW_GAP)
    power = clamp(layout, devices["clamp"], row)
    array = capacitors(layout, devices["cap"], row["top"] + ROW_GAP)

    # VDD verticals from the quad's rings to the row's
    for side in (-1, 1):
        x = side * switches["vdd_x"]
        layout.rect("met1", x - 0.25, switches["ring_bottom"], x + 0.25, row["edges"][-1][3])

    # SP and SN risers from the quad up to the row's bars
    low, high = row["bars"]["SP"]
    layout.rect("met3", RISER["SP"] - RISER_HALF, switches["sp_y"], RISER["SP"] + RISER_HALF, high)
    layout.via("met2", RISER["SP"] - 0.1, low, RISER["SP"] + 0.1, high)
    low, high = row["bars"]["SN"]
    for x in (-SN_RISER, SN_RISER):
        layout.rect("met3", x - RISER_HALF, switches["sn_y"], x + RISER_HALF, high)
        layout.via("met2", x - 0.1, low, x + 0.1, high)

    # bottom plates down to the row over the xm2 units: BL is SN, BR is SP
    for net, x in zip(("SN", "SP"), row["straps"]):
        low, high = row["bars"][net]
        layout.rect("met3", x - 0.5, low, x + 0.5, row["top"] + ROW_GAP + 0.3)
        layout.via("met2", x - 0.5, low, x + 0.5, high)

    tie = layout.substrate(-switches["gate_x"], switches["port_y"] + 0.5)

    # pins
    edge = row["edges"][1]
    layout.label("VDD", "met1", edge.cx, edge.cy)
    layout.label("VSS", "met1", tie.cx, tie.cy)
    layout.label("XP", "met4", *array["xp"])
    layout.label("XN", "met4", array["xn"].cx, array["xn"].cy)
    for net, side in COLUMN.items():
        layout.label(net, "met3", side * switches["gate_x"], 0.0)
    for net in ("DP", "DN"):
        layout.label(net, "met3", RISER[net], switches["port_y"] + 0.2)
    layout.label("IBQ", "met2", power["ibq"].cx, power["ibq"].cy)
    en = power["en"]
    layout.label("EN", "met1", en.cx, en[1] + 0.1)

    # ENB drives nothing here, but every port needs a labelled shape
    enb = layout.rect("met1", en[2] + 0.6, en[1], en[2] + 1.1, en[1] + 0.5)
    layout.label("ENB", "met1", enb.cx, enb.cy)

    layout.write()


if __name__ == "__main__":
    main()
