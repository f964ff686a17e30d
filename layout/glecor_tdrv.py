"""glecor_tdrv: the template drivers, two mirrored chains either side of the input split."""

from layout import kit
from layout.kit import span

# Each chain outward from the split, LON's to the right and LOP's mirrored to the left, with the
# terminal on the stripe nearer the centre line. The predriver PMOS and both output devices have
# several fingers and are wired apart.
N_CHAIN = (("1N2", "S"), ("1N1", "S"), ("2N1", "D"), ("2N2", "D"), ("3N", "S"), ("4N", None))
P_CHAIN = (("1P2", "S"), ("1P1", "D"), ("2P1", "S"), ("2P2", "D"), ("3P", None), ("4P", None))
PREFIX = {-1: "XMP", 1: "XMN"}
OTHER = {"S": "D", "D": "S"}

# The input split on the centre line, the inverter left and the pass gate right, NMOS and PMOS with
# the terminal on their left stripes, so TPLB and TPLD leave as mirror images.
SPLIT = (("XMI0N", "D", "XMI0P", "D"), ("XMTGN", "S", "XMTGP", "S"))

# The run gate in a row pair of its own under the split, column centres in half pitches.
RUN_GATE = ((-2, "XMRGN1", "D", "XMRGP1", "S"), (0, "XMRGN2", "D", "XMRGP2", "D"), (2, "XMRIN", "S", "XMRIP", "S"))

# met2 track of each net, counted up from the bottom of its channel. The pass gate's gates reach
# VDD on the lowest track and VSS on the highest, so their leads never meet.
LEVEL = {"VDD": 0, "TPLB": 1, "TPLD": 1, "TPL": 1, "PB": 1, "NB": 1, "PA": 2, "NA": 2, "PC": 2, "NC": 2,
         "READY": 3, "EN": 4, "RUN": 4, "VSS": 5}
RUN_LEVEL = {"EN": 0, "READY": 0, "RUN": 0, "RUNB": 1}

TRACK = 0.4
PITCH = 0.6
MARGIN = 0.2
RISER = 0.3
BAR = 0.4
# A lead leaves a stripe on its far side from the gate pad; its via sits further out still.
LEAD = (0.31, 0.48)
LEAD_VIA = 0.68
JUMPER = 0.3
LINK = 0.3
TRIM = 0.4
# The run gate's rings keep clear of the chains' VSS edge, since two p+ rings must either share
# a side or stand far enough apart for their implants.
RUN_DROP = 1.0
SIDES = {"glc": 0, "grc": 0}


class Tracks:
    """Met2 tracks between two rows, one level for each net, that met1 leads drop onto by via1."""

    def __init__(self, layout, bottom, levels):
        self.layout, self.bottom, self.levels, self.ends = layout, bottom, levels, {}
        self.top = bottom + self.height(levels)

    @staticmethod
    def height(levels):
        return 2 * MARGIN + max(levels.values()) * PITCH + TRACK

    def level(self, net):
        y0 = self.bottom + MARGIN + self.levels[net] * PITCH
        return y0, y0 + TRACK

    def lead(self, net, x0, x1, start=None, via=None):
        y0, y1 = self.level(net)
        if start is not None:
            self.layout.rect("met1", x0, start, x1, (y0 + y1) / 2)
        left, right = via or (x0, x1)
        box = self.layout.via("met1", left, y0, right, y1)
        self.reach(net, box.x0, box.x1)

    def reach(self, net, x0, x1):
        self.ends.setdefault(net, []).append((x0, x1))

    def draw(self):
        for net, ends in self.ends.items():
            y0, y1 = self.level(net)
            self.layout.track(net, min(e[0] for e in ends), y0, max(e[1] for e in ends), y1)


def nets(parts, name):
    drain, gate, source, _ = parts[name].nodes
    return {"D": drain, "G": gate, "S": source}


def terminals(placed):
    """(net, stripe) of each source and drain stripe; the generator's first stripe is a source."""
    return [(placed.nets["SD"[index % 2]], stripe) for index, stripe in enumerate(placed.stripes())]


def wire(layout, row, strap, supply, channel, skip=()):
    """One row of single-finger devices: supply stripes run to the ring strap, neighbours' stripes
    of one net are joined across their shared ring side, and the nets of the channel lead out."""
    joined = set()
    for left, right in zip(row, row[1:]):
        net, a = max(terminals(left), key=lambda t: t[1].cx)
        other, b = min(terminals(right), key=lambda t: t[1].cx)
        if net != other or net == supply:
            continue
        y = (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2
        layout.rect("met1", a.x0, y - JUMPER / 2, b.x1, y + JUMPER / 2)
        joined |= {(id(left), a), (id(right), b)}
        edge = (a.x1 + b.x0) / 2
        if net in channel.levels and net not in skip:
            channel.lead(net, edge - 0.1, edge + 0.1, y, (edge - 0.16, edge + 0.16))
    for placed in row:
        for net, stripe in terminals(placed):
            if net == supply:
                layout.rect("met1", stripe.x0, stripe.cy, stripe.x1, strap.cy)
            elif (id(placed), stripe) not in joined and net in channel.levels and net not in skip:
                out = 1 if stripe.cx > placed.x else -1
                lead = sorted(placed.x + out * offset for offset in LEAD)
                via = sorted(placed.x + out * offset for offset in (LEAD[0], LEAD_VIA))
                channel.lead(net, *lead, stripe.cy, via)


def gates(layout, columns, inner, channel):
    """Gate pads of each column's NMOS and PMOS, facing each other across the channel."""
    for n, p in columns:
        pads = n.pads(inner["n"])[0], p.pads(inner["p"])[0]
        if n.nets["G"] == p.nets["G"]:
            layout.rect("met1", *span(pads))
            if n.nets["G"] in channel.levels:
                channel.lead(n.nets["G"], pads[0].x0, pads[0].x1)
        else:
            for pad, placed in zip(pads, (n, p)):
                channel.lead(placed.nets["G"], pad.x0, pad.x1, pad.cy)


def fingers(layout, placed, inward, strap):
    """A device of several fingers: its gate pads joined by bars at both ends and a strip on its
    ring side toward the centre line, its sources barred and dropped onto the ring strap. Gives the
    strip and the drain bar."""
    edge = placed.frame.x0 if inward < 0 else placed.frame.x1
    strip_x = sorted((edge + inward * 0.1, edge - inward * 0.26))
    top, bottom = span(placed.pads(1)), span(placed.pads(-1))
    for pads in (top, bottom):
        layout.rect("met1", min(pads.x0, strip_x[0]), pads.y0, max(pads.x1, strip_x[1]), pads.y1)
    strip = layout.rect("met1", strip_x[0], bottom.y0, strip_x[1], top.y1)

    stripes = placed.stripes()
    sources, drains = stripes[0::2], stripes[1::2]
    outer = 0.2 if strap.cy < placed.y else 0.8
    y0, y1 = kit.at(sources, outer, BAR)
    kit.bar(layout, sources, y0, y1)
    for stripe in sources:
        layout.rect("met2", stripe.cx - 0.16, min(y0, strap.cy), stripe.cx + 0.16, max(y1, strap.cy))
        layout.via("met1", stripe.x0, strap.y0, stripe.x1, strap.y1)
    y0, y1 = kit.at(drains, 1 - outer, BAR)
    drain = kit.bar(layout, drains, y0, y1)
    return strip, kit.Box(drain.x0, y0, drain.x1, y1)


def rail(layout, row, side):
    """A supply rail on the outer ring side of the row's tallest devices. Each run of rings of one
    height is contacted along its own outer side and linked to the rail at its middle. The shorter
    runs stop short of their ends, where a taller neighbour's gate strip or stripes pass."""
    groups = [[row[0]]]
    for unit in row[1:]:
        if abs(unit.ring(side).cy - groups[-1][-1].ring(side).cy) < 1e-6:
            groups[-1].append(unit)
        else:
            groups.append([unit])
    edges = [span(unit.ring(side) for unit in group) for group in groups]
    outer = (min if side == "bottom" else max)(edge.cy for edge in edges)
    straps = []
    for edge in edges:
        trim = 0.0 if abs(edge.cy - outer) < 1e-6 else TRIM
        straps.append(layout.via("li", edge.x0 + trim, edge.y0, edge.x1 - trim, edge.y1))
    ends = [strap for strap in straps if abs(strap.cy - outer) < 1e-6]
    line = layout.rect("met1", span(straps).x0, ends[0].y0, span(straps).x1, ends[0].y1)
    for strap in (strap for strap in straps if strap not in ends):
        # a strap nearly on the rail is filled into it, since a gap there would be too narrow
        near = abs(strap.cy - line.cy) < 2 * strap.height
        x0, x1 = (strap.x0, strap.x1) if near else (strap.cx - LINK / 2, strap.cx + LINK / 2)
        layout.rect("met1", x0, strap.cy, x1, line.cy)
    return line


def place(layout, parts, unit, x, y, left, name):
    """A single-finger device with terminal `left` on its left stripe."""
    return layout.place(unit, x, y, mirror=left == "D", nets=nets(parts, name))


def chain(layout, parts, device, side, stages, start, edge, ring):
    """One chain's row outward from x = start, each ring's outer side centred on edge."""
    units, x = [], start
    for suffix, inner in stages:
        unit = device[suffix]
        x += unit.half
        mirror = side < 0 if inner is None else (inner if side > 0 else OTHER[inner]) == "D"
        units.append(layout.place(unit, side * x, edge - unit.ring[ring].cy, mirror=mirror,
                                  nets=nets(parts, PREFIX[side] + suffix)))
        x += unit.half
    return units


def main():
    parts = kit.Parts("glecor_tdrv")

    # Every device once. The single-finger ones keep only the gate pad that faces their channel.
    # Rings of unequal height share sides here, and their side contacts would not line up, so
    # every ring is contacted at its top and bottom only.
    keys = {}
    for suffix, inner in N_CHAIN + P_CHAIN:
        parts.alike("XMN" + suffix, "XMP" + suffix)
        facing = {} if inner is None else {"botc": 0} if "N" in suffix else {"topc": 0}
        keys[suffix] = parts.mos("XMN" + suffix, **facing, **SIDES)
    for n, _, p, _ in SPLIT:
        keys[n], keys[p] = parts.mos(n, botc=0, **SIDES), parts.mos(p, topc=0, **SIDES)
    for _, n, _, p, _ in RUN_GATE:
        keys[n], keys[p] = parts.mos(n, topc=0, **SIDES), parts.mos(p, botc=0, **SIDES)
    drawn = parts.draw()
    device = {name: drawn[key] for name, key in keys.items()}
    layout = kit.Layout("glecor_tdrv")
    half = device["1N1"].half

    # Chain rows either side of the split, every ring's inner side on the channel so the gate lines
    # and leads across it stay short. The tallest NMOS stand on the VSS rail at y = 0.
    n_names = [s for s, _ in N_CHAIN] + [n for n, _, _, _ in SPLIT]
    n_edge = max(device[s].ring["top"].cy - device[s].ring["bottom"].cy for s in n_names)
    n_rows = {side: chain(layout, parts, device, side, N_CHAIN, 2 * half, n_edge, "top") for side in (-1, 1)}
    split_n = [place(layout, parts, device[n], x, n_edge - device[n].ring["top"].cy, left, n)
               for x, (n, left, _, _) in zip((-half, half), SPLIT)]
    n_all = n_rows[-1][::-1] + split_n + n_rows[1]
    channel = Tracks(layout, max(unit.ring("top").y1 for unit in n_all), LEVEL)
    p_edge = channel.top + device["1P1"].ring["bottom"].cy - device["1P1"].ring["bottom"].y0
    p_rows = {side: chain(layout, parts, device, side, P_CHAIN, 2 * half, p_edge, "bottom") for side in (-1, 1)}
    split_p = [place(layout, parts, device[p], x, p_edge - device[p].ring["bottom"].cy, left, p)
               for x, (_, _, p, left) in zip((-half, half), SPLIT)]
    p_all = p_rows[-1][::-1] + split_p + p_rows[1]
    vss = rail(layout, n_all, "bottom")
    vdd = rail(layout, p_all, "top")

    # run gate under the split, its VSS edge joined to the chains' one
    n_run = [place(layout, parts, device[n], x * half, -RUN_DROP - device[n].ring["top"].cy, left, n)
             for x, n, left, _, _ in RUN_GATE]
    run_vss = kit.ring_strap(layout, n_run, "top")
    layout.rect("met1", run_vss.x0, run_vss.y0, run_vss.x1, vss.y1)
    below = Tracks(layout, min(unit.ring("bottom").y0 for unit in n_run) - Tracks.height(RUN_LEVEL), RUN_LEVEL)
    p_low = below.bottom - max(device[p].ring["top"].y1 - device[p].ring["bottom"].cy for *_, p, _ in RUN_GATE)
    p_run = [place(layout, parts, device[p], x * half, p_low - device[p].ring["bottom"].cy, left, p)
             for x, _, _, p, left in RUN_GATE]
    floor = kit.ring_strap(layout, p_run, "bottom")

    # single-finger wiring of all four rows
    wire(layout, [unit for unit in n_all if len(unit.stripes()) == 2], vss, "VSS", channel, skip=("NC", "PC"))
    wire(layout, [unit for unit in p_all if len(unit.stripes()) == 2], vdd, "VDD", channel)
    wire(layout, n_run, run_vss, "VSS", below)
    wire(layout, p_run, floor, "VDD", below)
    columns = [pair for side in (-1, 1) for pair in zip(n_rows[side][:4], p_rows[side][:4])]
    gates(layout, columns + list(zip(split_n, split_p)), {"n": 1, "p": -1}, channel)
    gates(layout, list(zip(n_run, p_run)), {"n": -1, "p": 1}, below)

    # predriver and output stages of each chain
    risers = {}
    for side in (-1, 1):
        predriver_n, output_n = n_rows[side][4:]
        predriver_p, output_p = p_rows[side][4:]
        strip_pre, drain_pre = fingers(layout, predriver_p, -side, vdd)
        strip_n, drain_n = fingers(layout, output_n, -side, vss)
        strip_p, drain_p = fingers(layout, output_p, -side, vdd)
        first, second = predriver_p.nets["G"], output_p.nets["G"]

        # predriver gate: NMOS pad and PMOS strip onto the second gate's output track
        pad = predriver_n.pads(1)[0]
        channel.lead(first, pad.x0, pad.x1, pad.cy)
        channel.lead(first, strip_pre.x0, strip_pre.x1, strip_pre.y0)

        # predriver output: NMOS drain across to the output NMOS strip, PMOS drain on met2 to the
        # output PMOS strip, and both strips onto one track
        stripe = [box for net, box in terminals(predriver_n) if net == second][0]
        layout.rect("met1", min(stripe.x0, strip_n.x0), stripe.cy - JUMPER / 2, max(stripe.x1, strip_n.x1),
                    stripe.cy + JUMPER / 2)
        layout.rect("met2", drain_pre.cx, drain_pre.y0, strip_p.cx, drain_pre.y1)
        layout.via("met1", strip_p.x0, drain_pre.y0, strip_p.x1, drain_pre.y1)
        channel.lead(second, strip_n.x0, strip_n.x1, strip_n.y1)
        channel.lead(second, strip_p.x0, strip_p.x1, strip_p.y0)

        # output drains: one met3 riser through both drain bars up to the pin at the top edge
        x = (max(drain_n.x0, drain_p.x0) + min(drain_n.x1, drain_p.x1)) / 2
        net = output_n.nets["D"]
        for bar in (drain_n, drain_p):
            layout.track(net, min(bar.x0, x - RISER / 2), bar.y0, max(bar.x1, x + RISER / 2), bar.y1)
        risers[net] = (x, drain_n.y0, vdd.y1)

    # risers: pins and the run gate's output up to the chains' channel, supplies onto their tracks
    below.draw()
    ends = {net: (min(e[0] for e in spans), max(e[1] for e in spans)) for net, spans in below.ends.items()}
    bottom_edge = floor.y0 - 0.5
    for net, start in (("EN", bottom_edge), ("READY", bottom_edge), ("RUN", below.level("RUN")[0])):
        risers[net] = (sum(ends[net]) / 2, start, channel.level(net)[1])
    risers["TPL"] = (min(e[0] for e in channel.ends["TPL"]) + RISER / 2 + 0.1, bottom_edge, channel.level("TPL")[1])
    risers["VDD"] = (4 * half, floor.cy, vdd.cy)
    risers["VSS"] = (-4 * half, vss.cy, channel.level("VSS")[1])
    for net in ("EN", "READY", "RUN", "TPL", "VDD", "VSS"):
        x = risers[net][0]
        channel.reach(net, x - RISER / 2, x + RISER / 2)
    channel.draw()
    for net, (x, y0, y1) in risers.items():
        layout.riser(net, x, y0, y1, RISER)
    layout.rect("met1", floor.x1, floor.y0, risers["VDD"][0] + 0.25, floor.y1)
    for net, straps in (("VDD", (floor, vdd)), ("VSS", (vss,))):
        x = risers[net][0]
        for strap in straps:
            layout.stack("met1", "met3", x - RISER / 2, strap.y0, x + RISER / 2, strap.y1)

    # pins: supplies on their rails, LOP and LON at the top edge facing the quad, inputs at the bottom
    layout.label("VDD", "met1", vdd.x0 + 0.5, vdd.cy)
    layout.label("VSS", "met1", vss.x0 + 0.5, vss.cy)
    for net in ("LOP", "LON", "TPL", "EN", "READY"):
        x, low, high = risers[net]
        layout.label(net, "met3", x, high - 0.1 if net in ("LOP", "LON") else low + 0.1)
    layout.write()


if __name__ == "__main__":
    main()
