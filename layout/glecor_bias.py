"""glecor_bias: mirror units in common-centroid rows, cascodes, Q switches, path joins, clamps and inverters."""

from layout import kit
from layout.kit import span

# Unit rows from the end to the centre; the other half is the mirror image. Each line's I and Q
# units sit side by side, so that the order reads I Q ... Q I about the reference.
NMOS_UNITS = ("dummy", "XMNP1", "XMNI1", "XMNIP1", "XMNIPQ1", "XMNQ1", "XMNQQ1", "XMNR1")
PMOS_UNITS = ("dummy", "XMPN1", "XMPO1", "XMPOQ1", "XMPIN1", "XMPINQ1", "XMPG1", "XMPGQ1", "XMPR1")

# cascode rows, left to right, the Q branches mirroring the I branches
NMOS_CASCODES = ("XMNIP2", "XMNQ2", "XMNR2", "XMNI2", "XMNQQ2", "XMNIPQ2")
PMOS_CASCODES = ("XMPO2", "XMPIN2", "XMPG2", "XMPR2", "XMPGQ2", "XMPINQ2", "XMPOQ2")
PMOS_SWITCHES = ("XMPGQS", "XMPINQS", "XMPOQS")

# Path joins, a transmission gate a line: the lines sourced by the PMOS cascodes in a band over the
# PMOS units, the sunk lines in a band under the NMOS units. Each gate sits in its band's row at x,
# and each side of its line has a met3 level of its own in the band (I, Q), so no two lines meet.
JOINS = {
    "top": {"IBIN": (-6.6, (-0.35, 0.35)), "IBG": (0.0, (-1.75, -1.05)), "IBO": (6.6, (1.05, 1.75))},
    "bottom": {"IBIP": (-3.3, (0.35, 1.05)), "IBQ": (3.3, (-1.05, -0.35))},
}
JOIN_DEVICES = {"IBG": "XMJG", "IBQ": "XMJQ", "IBIN": "XMJIN", "IBIP": "XMJIP", "IBO": "XMJO"}
ENQ_JOIN_X, ENQB_JOIN_X = 2.5, -1.5
SUPPLY_X = 18.9

# spines that run past the cascode rows, and the switches' gate stubs
VCP_X, VCN_X = -8.0, 7.6
ENQ_X, ENQB_X = 6.4, 9.0
INVERTER_X = -16.0
CLAMP_X = {"XMCL1": -6.8, "XMCL2": 12.2, "pair": -3.5}
SWITCH_X = 4.5

HALF = 0.185   # half height of a met2 strap, enough for a via2
LAND = 0.25    # half width of a spine's landing
SPINE = 0.4
GAP = {"A": 1.5, "B": 3.0, "C": 7.0, "D": 2.5, "E": 1.5}
BUSES = ("ENB", "ENQ", "ENQB", "EN")


class Bias:
    def __init__(self, parts, devices):
        self.parts, self.devices = parts, devices
        self.layout = kit.Layout("glecor_bias")

    def nets(self, name):
        drain, gate, source, _ = self.parts[name].nodes
        return drain, gate, source

    # straps and landings

    def run(self, net, stripes, y, reach=()):
        """A met2 strap at y over `stripes` and out to the spines at `reach`; spines of its net land on it."""
        for stripe in stripes:
            self.layout.via("met1", stripe.x0, y - 0.16, stripe.x1, y + 0.16)
        xs = [stripe.cx for stripe in stripes] + list(reach)
        box = kit.Box(min(xs) - LAND, y - HALF, max(xs) + LAND, y + HALF)
        self.layout.track(net, *box)
        self.layout.crossings.append((net, "met2", box))
        return box

    def gates(self, net, units, side, reach=()):
        """Met1 bars over the gate pads at both ends, widened outwards for their area, and a met2
        strap over the pads at `side`."""
        for end in (1, -1):
            pads = span(pad for unit in units for pad in unit.pads(end))
            y0, y1 = (pads.y0, pads.y0 + 0.32) if end > 0 else (pads.y1 - 0.32, pads.y1)
            self.layout.rect("met1", pads.x0, y0, pads.x1, y1)
            if end == side:
                for unit in units:
                    for pad in unit.pads(end):
                        self.layout.via("met1", pad.x0, y0, pad.x1, y1)
                low = y0 if side > 0 else y1 - 2 * HALF
                xs = [pads.x0 + LAND, pads.x1 - LAND] + list(reach)
                box = kit.Box(min(xs) - LAND, low, max(xs) + LAND, low + 2 * HALF)
                self.layout.track(net, *box)
                self.layout.crossings.append((net, "met2", box))
        return low + HALF

    def tie(self, unit, stripe):
        """A source stripe on met1 to the nearer side of its guard ring."""
        edge = min((unit.ring("left"), unit.ring("right")), key=lambda side: abs(side.cx - stripe.cx))
        y0, y1 = stripe.y0 + 0.2, stripe.y1 - 0.2
        self.layout.via("li", edge.x0, y0, edge.x1, y1)
        self.layout.rect("met1", min(edge.cx, stripe.x0), y0, max(edge.cx, stripe.x1), y1)

    def spine(self, net, x, y0, y1):
        low, high = sorted((y0, y1))
        self.layout.riser(net, x, low - 0.2, high + 0.2, width=SPINE)
        self.layout.lines.append((net, kit.Box(x - SPINE / 2, low - 0.2, x + SPINE / 2, high + 0.2)))

    # rows

    def units(self, order, key, y, gate_side):
        """A common-centroid row of single-finger mirror units; gives its drains by net, the gate
        strap's height and the ring straps."""
        names = list(order) + list(reversed(order))
        placed = kit.row(self.layout, [self.devices[key]] * len(names), 0.0, y)
        drains = {}
        for name, unit in zip(names, placed):
            source, drain = unit.stripes()
            if name == "dummy":
                stripes = span(unit.stripes())
                self.layout.rect("met1", stripes.x0, unit.ring("bottom").y0, stripes.x1, unit.ring("top").y1)
                continue
            self.tie(unit, source)
            drains.setdefault(self.nets(name)[0], []).append(drain)
        straps = {side: kit.ring_strap(self.layout, placed, side) for side in ("top", "bottom")}
        active = [unit for name, unit in zip(names, placed) if name != "dummy"]
        return drains, self.gates(self.nets(order[-1])[1], active, gate_side), straps

    def cascodes(self, order, key, y):
        """A row of cascodes on shared rings; gives them by name and the ring straps."""
        placed = kit.row(self.layout, [self.devices[key]] * len(order), 0.0, y)
        straps = {side: kit.ring_strap(self.layout, placed, side) for side in ("top", "bottom")}
        return dict(zip(order, placed)), straps

    def small(self, names, key, x, y, ring, mirror=False):
        """Equal small devices on shared rings at x, their sources tied to the ring; gives them by
        name and the strap on the ring's side that faces the nearest row."""
        if mirror:
            placed = [self.layout.place(self.devices[key], x, y, mirror=True)]
        else:
            placed = kit.row(self.layout, [self.devices[key]] * len(names), x, y)
        for name, unit in zip(names, placed):
            if self.nets(name)[2] in ("VSS", "VDD"):
                self.tie(unit, unit.stripes()[0])
        return dict(zip(names, placed)), kit.ring_strap(self.layout, placed, ring)

    def single(self, name, key, x, y, ring, mirror=False):
        placed, strap = self.small([name], key, x, y, ring, mirror)
        return placed[name], strap

    def diode(self, unit):
        """Drain up to the top gate pad on met1."""
        drain, pad = unit.stripes()[1], unit.pads(1)[0]
        self.layout.rect("met1", min(drain.x0, pad.x1 - 0.3), drain.y1 - 0.3, max(drain.x1, pad.x0 + 0.3), pad.y1)


def draw_devices(parts):
    njoins = [f"{name}1" for name in JOIN_DEVICES.values()]
    pjoins = [f"{name}2" for name in JOIN_DEVICES.values()]
    for group in (NMOS_UNITS[1:], PMOS_UNITS[1:], NMOS_CASCODES, PMOS_CASCODES, ("XMNR3", "XMNI3"),
                  ("XMEN1", "XMENQ1", "XMNQQS", "XMNIPQS"), ("XMEN2", "XMENQ2", *PMOS_SWITCHES, *pjoins), njoins,
                  ("XMCL1", "XMCL2"), ("XMCL3", "XMCL4")):
        parts.alike(*group)
    keys = {
        "nunit": parts.units("XMNR1", 2), "punit": parts.units("XMPR1", 2),
        "ncascode": parts.mos("XMNR2"), "pcascode": parts.mos("XMPR2"),
        "startup": parts.mos("XMNR3"), "nswitch": parts.mos("XMNQQS"), "pswitch": parts.mos("XMPGQS"),
        "nclamp": parts.mos("XMCL1"), "pclamp": parts.mos("XMCL3"), "njoin": parts.mos("XMJG1"),
        "ndiode": parts.mos("XMDN"), "pdiode": parts.mos("XMDP"),
    }
    drawn = parts.draw()
    return {name: drawn[key] for name, key in keys.items()}


def joins(bias, lines, y, ports, supply):
    """One band of path joins centred at height y. Each gate is its NMOS and PMOS side by side, the
    I stripes on one met2 bridge and the Q stripes on another; met3 runs each side to its line's met4
    riser at x_I or x_Q, which climbs to the port at ports[net]. The NMOS gates take ENQ from the
    top, the PMOS gates ENQB from the bottom; `supply` names the rail reached on met4 and its side."""
    layout, devices = bias.layout, bias.devices
    risers = []
    for net, (x, (level_i, level_q)) in lines.items():
        nmos = layout.place(devices["njoin"], x - 1.4, y)
        pmos = layout.place(devices["pswitch"], x + 1.4, y)
        prefix = JOIN_DEVICES[net]
        for name, unit in ((f"{prefix}1", nmos), (f"{prefix}2", pmos)):
            drain, _, source = bias.nets(name)
            if (drain, source) != (net, f"{net}Q"):
                raise kit.LayoutError(f"{name} does not join {net} to {net}Q")

        # bridges, each run out past its end of the gate to a via onto its met3 level
        for level, stripe, reach in ((level_i, 0, x - 2.7), (level_q, 1, x + 2.7)):
            ends = [unit.stripes()[stripe] for unit in (nmos, pmos)]
            for end in ends:
                layout.via("met1", end.x0, y + level - 0.16, end.x1, y + level + 0.16)
            low, high = min(ends[0].x0, reach - 0.25), max(ends[1].x1, reach + 0.25)
            layout.rect("met2", low, y + level - 0.16, high, y + level + 0.16)
            layout.via("met2", reach - 0.25, y + level - 0.185, reach + 0.25, y + level + 0.185)
            target = ports[net if stripe == 0 else f"{net}Q"]
            layout.rect("met3", min(reach, target[0]) - 0.2, y + level - 0.18, max(reach, target[0]) + 0.2, y + level + 0.18)
            layout.via("met3", target[0] - 0.2, y + level - 0.2, target[0] + 0.2, y + level + 0.2)
            risers.append((target, y + level))

        # gates: ENQ on the NMOS top pads, ENQB on the PMOS bottom pads, each out to its met4 line
        bias.gates("ENQ", [nmos], 1, reach=[ENQ_JOIN_X])
        bias.gates("ENQB", [pmos], -1, reach=[ENQB_JOIN_X])

        # rings: the NMOS on VSS, the PMOS on VDD, each towards its rail
        for unit, net in ((nmos, "VSS"), (pmos, "VDD")):
            side, edge = supply[net]
            ring = kit.ring_strap(layout, [unit], "top" if side > 0 else "bottom")
            layout.rect("met1", ring.cx - 0.25, min(ring.cy, edge), ring.cx + 0.25, max(ring.cy, edge))
            if supply.get("bus") == net:
                layout.stack("met1", "met4", ring.cx - 0.3, edge - 0.3, ring.cx + 0.3, edge + 0.3)

    # gate tabs clear of the met3 levels, stacked up to the ENQ and ENQB lines
    tabs = {}
    for net, x, side in (("ENQ", ENQ_JOIN_X, 1), ("ENQB", ENQB_JOIN_X, -1)):
        strap = y + side * 2.35
        tab = y + side * 3.3
        layout.rect("met2", x - 0.3, min(strap, tab), x + 0.3, max(strap, tab))
        layout.stack("met2", "met4", x - 0.3, tab - 0.3, x + 0.3, tab + 0.3)
        tabs[net] = tab

    # met4 risers of both sides, each from its port's spine to its met3 level
    for (x, port), level in risers:
        layout.via("met3", x - 0.2, port - 0.2, x + 0.2, port + 0.2)
        layout.rect("met4", x - 0.2, min(port, level) - 0.2, x + 0.2, max(port, level) + 0.2)
    return tabs


def main():
    parts = kit.Parts("glecor_bias")
    devices = draw_devices(parts)
    bias = Bias(parts, devices)
    layout = bias.layout
    height = {name: device.outline.y1 for name, device in devices.items()}
    x = {}

    # floorplan, bottom up: NMOS units, NMOS cascodes, NMOS small devices, the enable buses, PMOS
    # small devices, PMOS cascodes, PMOS units
    small_n = max(height[key] for key in ("startup", "nswitch", "nclamp", "ndiode"))
    small_p = max(height[key] for key in ("pswitch", "pclamp", "pdiode"))
    y1 = 0.0
    y2 = y1 + height["nunit"] + GAP["A"] + height["ncascode"]
    y3 = y2 + height["ncascode"] + GAP["B"] + small_n
    y4 = y3 + small_n + GAP["C"] + small_p
    y5 = y4 + small_p + GAP["D"] + height["pcascode"]
    y6 = y5 + height["pcascode"] + GAP["E"] + height["punit"]
    channel = y3 + small_n
    bus = {net: channel + 2.0 + 0.8 * index for index, net in enumerate(BUSES)}
    jog = y2 + height["ncascode"] + 1.2
    port_n, port_q = channel + 1.0, channel + GAP["C"] - 1.0
    port_i = y5 - height["pcascode"] - 1.2

    # mirror unit rows, gates strapped on the side that faces the middle
    ndrains, iref_y, nring = bias.units(NMOS_UNITS, "nunit", y1, 1)
    pdrains, pg_y, pring = bias.units(PMOS_UNITS, "punit", y6, -1)

    # NMOS cascodes, sources below the drains
    ncas, ncas_ring = bias.cascodes(NMOS_CASCODES, "ncascode", y2)
    for name, unit in ncas.items():
        drain_net, _, source_net = bias.nets(name)
        source, drain = unit.stripes()
        bias.run(source_net, [source], y2 - 2.0)
        bias.run(drain_net, [drain], y2 + 2.0)
        x[source_net], x[drain_net] = source.cx, drain.cx
    vcn_y = bias.gates("VCN", list(ncas.values()), 1, reach=[VCN_X])

    # PMOS cascodes, drains below the sources; each line's spine sits on the drain nearer the centre
    pcas, pcas_ring = bias.cascodes(PMOS_CASCODES, "pcascode", y5)
    for name, unit in pcas.items():
        drain_net, _, source_net = bias.nets(name)
        sources = sorted(unit.stripes()[0::2], key=lambda stripe: stripe.cx)
        drains = sorted(unit.stripes()[1::2], key=lambda stripe: stripe.cx)
        bias.run(source_net, sources, y5 + 1.5)
        bias.run(drain_net, drains, y5 - 1.5)
        # PR leaves from the outer source, clear of PG
        x[source_net] = sources[0].cx if drain_net == "PG" else unit.x
        x.setdefault(drain_net, drains[-1].cx if unit.x < 0 else drains[0].cx)
    vcp_y = bias.gates("VCP", list(pcas.values()), -1, reach=[VCP_X])

    # start-up devices over the reference cascodes, on the same spines
    startups, startup_ring = bias.small(["XMNR3", "XMNI3"], "startup", 0.0, y3, "bottom")
    for name, unit in startups.items():
        drain_net, _, source_net = bias.nets(name)
        source, drain = unit.stripes()
        if abs(source.cx - x[source_net]) > 1e-6 or abs(drain.cx - x[drain_net]) > 1e-6:
            raise kit.LayoutError(f"{name} is off the spines of its cascode")
        bias.run(source_net, [source], y3 - 0.26)
        bias.run(drain_net, [drain], y3 + 0.26)
    startup_y = bias.gates("IREF", list(startups.values()), 1)

    # NMOS clamps and the VCN diode
    clamp1, clamp1_ring = bias.single("XMCL1", "nclamp", CLAMP_X["XMCL1"], y3, "bottom")
    bias.run("IREF", [clamp1.stripes()[1]], y3 + 0.26, reach=[x["IREF"]])
    clamp1_y = bias.gates("ENB", [clamp1], 1)
    diode_x = VCN_X + devices["ndiode"].stripes[1].cx
    diode_n, diode_n_ring = bias.single("XMDN", "ndiode", diode_x, y3, "bottom", mirror=True)
    bias.diode(diode_n)
    bias.run("VCN", [diode_n.stripes()[1]], y3)
    clamp2, clamp2_ring = bias.single("XMCL2", "nclamp", CLAMP_X["XMCL2"], y3, "bottom", mirror=True)
    bias.run("VCN", [clamp2.stripes()[1]], y3, reach=[VCN_X])
    clamp2_y = bias.gates("ENB", [clamp2], 1)

    # NMOS Q switches; their inputs jog across channel B from the cascode drains
    switches, switch_ring = bias.small(["XMNQQS", "XMNIPQS"], "nswitch", SWITCH_X, y3, "bottom")
    inputs = {}
    for name, unit in switches.items():
        out, _, inner = bias.nets(name)
        source, drain = unit.stripes()
        bias.run(inner, [source], y3 - 0.6)
        bias.run(out, [drain], y3 + 0.6)
        bias.run(inner, [], jog, reach=[x[inner], source.cx])
        inputs[inner], x[out] = source.cx, drain.cx
    enq_y = bias.gates("ENQ", list(switches.values()), 1, reach=[ENQ_X])

    # PMOS clamps and the VCP diode
    pair, pair_ring = bias.small(["XMCL4", "XMCL3"], "pclamp", CLAMP_X["pair"], y4, "top")
    for name, unit in pair.items():
        drain_net = bias.nets(name)[0]
        bias.run(drain_net, [unit.stripes()[1]], y4, reach=[VCP_X if drain_net == "VCP" else x[drain_net]])
    pair_y = bias.gates("EN", list(pair.values()), -1)
    diode_p, diode_p_ring = bias.single("XMDP", "pdiode", VCP_X - devices["pdiode"].stripes[1].cx, y4, "top")
    bias.diode(diode_p)
    bias.run("VCP", [diode_p.stripes()[1]], y4)

    # PMOS Q switches under their cascodes' drain spines
    pswitches, pswitch_rings = [], []
    for name in PMOS_SWITCHES:
        out, _, inner = bias.nets(name)
        unit, ring = bias.single(name, "pswitch", x[inner] - devices["pswitch"].stripes[0].cx, y4, "top")
        source, drain = unit.stripes()
        bias.run(inner, [source], y4 + 1.3)
        bias.run(out, [drain], y4 - 1.3)
        x[out] = drain.cx
        pswitches.append(unit)
        pswitch_rings.append(ring)
    enqb_y = bias.gates("ENQB", pswitches, -1, reach=[ENQB_X])

    # enable inverters, NMOS under PMOS, their gates jogged out to spines of their own
    gate_x, gate_y = {}, {}
    inverter_n, inverter_n_ring = bias.small(["XMEN1", "XMENQ1"], "nswitch", INVERTER_X, y3, "bottom")
    inverter_p, inverter_p_ring = bias.small(["XMEN2", "XMENQ2"], "pswitch", INVERTER_X, y4, "top")
    for group, level, side in ((inverter_n, y3 + 0.6, 1), (inverter_p, y4 - 1.3, -1)):
        for name, unit in group.items():
            drain_net, gate_net, _ = bias.nets(name)
            drain = unit.stripes()[1]
            bias.run(drain_net, [drain], level)
            x[drain_net] = drain.cx
            gate_x[gate_net] = unit.x + (1.0 if unit.x > INVERTER_X else -1.0)
            gate_y.setdefault(gate_net, []).append(bias.gates(gate_net, [unit], side, reach=[gate_x[gate_net]]))

    # unit rows' drain tracks, evenly up the stripes
    tracks = {}
    for drains, reach in ((ndrains, {"VCP": VCP_X}), (pdrains, {"VCN": VCN_X})):
        stripe = next(iter(drains.values()))[0]
        low, high = stripe.y0 + 0.35, stripe.y1 - 0.35
        for index, net in enumerate(drains):
            tracks[net] = low + index * (high - low) / (len(drains) - 1)
            bias.run(net, drains[net], tracks[net], reach=[reach.get(net, x.get(net))])

    # enable buses across channel C
    bus_reach = {
        "ENB": [x["ENB"], clamp1.x, clamp2.x], "ENQ": [gate_x["ENQ"], ENQ_X],
        "ENQB": [x["ENQB"], ENQB_X], "EN": [gate_x["EN"], CLAMP_X["pair"]],
    }
    for net, xs in bus_reach.items():
        bias.run(net, [], bus[net], reach=xs)

    # spines: NMOS mirror
    for net in ("SNQ", "SNQQ", "SNIP", "SNIPQ"):
        bias.spine(net, x[net], tracks[net], y2 - 2.0)
    for net in ("NR", "SNI"):
        bias.spine(net, x[net], tracks[net], y3 - 0.26)
    bias.spine("IREF", x["IREF"], iref_y, startup_y)
    bias.spine("PG", x["PG"], y2 + 2.0, pg_y)
    bias.spine("VCP", VCP_X, tracks["VCP"], vcp_y)
    bias.spine("VCN", VCN_X, vcn_y, tracks["VCN"])

    # outputs: I lines straight to their ports, Q lines through their switches
    for net in ("IBQ", "IBIP"):
        bias.spine(net, x[net], y2 + 2.0, port_n)
    for net in ("SWQQ", "SWIPQ"):
        bias.spine(net, x[net], y2 + 2.0, jog)
        bias.spine(net, inputs[net], jog, y3 - 0.6)
    for net in ("IBQQ", "IBIPQ"):
        bias.spine(net, x[net], y3 + 0.6, port_n)
    for name in PMOS_CASCODES:
        drain_net, _, source_net = bias.nets(name)
        bias.spine(source_net, x[source_net], y5 + 1.5, tracks[source_net])
        if drain_net.startswith("SW"):
            bias.spine(drain_net, x[drain_net], y5 - 1.5, y4 + 1.3)
        elif drain_net != "PG":
            bias.spine(drain_net, x[drain_net], y5 - 1.5, port_i)
    for net in ("IBGQ", "IBINQ", "IBOQ"):
        bias.spine(net, x[net], y4 - 1.3, port_q)

    # enables
    bias.spine("ENQ", ENQ_X, enq_y, bus["ENQ"])
    bias.spine("ENQB", ENQB_X, enqb_y, bus["ENQB"])
    bias.spine("EN", CLAMP_X["pair"], pair_y, bus["EN"])
    bias.spine("ENB", clamp1.x, clamp1_y, bus["ENB"])
    bias.spine("ENB", clamp2.x, clamp2_y, bus["ENB"])
    for net in ("ENB", "ENQB"):
        bias.spine(net, x[net], y3 + 0.6, y4 - 1.3)
    for net, ys in gate_y.items():
        bias.spine(net, gate_x[net], *ys)

    # rings: every small group onto the nearest row's ring on met1
    for near, far in ((nring["top"], ncas_ring["bottom"]), (pcas_ring["top"], pring["bottom"])):
        layout.rect("met1", -0.25, near.cy, 0.25, far.cy)
    cascode_ring = ncas_ring["top"]
    for ring in (startup_ring, clamp1_ring, diode_n_ring, clamp2_ring, switch_ring, inverter_n_ring):
        below = cascode_ring if cascode_ring.x0 + 0.5 < ring.cx < cascode_ring.x1 - 0.5 else nring["top"]
        layout.rect("met1", ring.cx - 0.25, below.cy, ring.cx + 0.25, ring.cy)
    for ring in (pair_ring, diode_p_ring, inverter_p_ring, *pswitch_rings):
        layout.rect("met1", ring.cx - 0.25, ring.cy, ring.cx + 0.25, pcas_ring["bottom"].cy)

    # path joins, in a band over the PMOS units and a band under the NMOS units
    ports = {net: (x[net], y) for y, nets in ((port_n, ("IBQ", "IBIP", "IBQQ", "IBIPQ")),
                                              (port_i, ("IBG", "IBIN", "IBO")),
                                              (port_q, ("IBGQ", "IBINQ", "IBOQ"))) for net in nets}
    # the upper band's wells 1.27 um or more from the units' well
    top_band = y6 + height["punit"] + 1.7 + height["pswitch"]
    bottom_band = y1 - height["nunit"] - 1.2 - height["pswitch"]
    vdd_bus, vss_bus = bottom_band - 4.6, top_band + 4.6
    top_tabs = joins(bias, JOINS["top"], top_band, ports,
                     {"VSS": (1, vss_bus), "VDD": (-1, pring["top"].cy), "bus": "VSS"})
    bottom_tabs = joins(bias, JOINS["bottom"], bottom_band, ports,
                        {"VSS": (1, nring["bottom"].cy), "VDD": (-1, vdd_bus), "bus": "VDD"})

    # ENQ and ENQB on met4 from band to band, stacked onto their buses in channel C
    for net, x_line in (("ENQ", ENQ_JOIN_X), ("ENQB", ENQB_JOIN_X)):
        layout.stack("met2", "met4", x_line - 0.3, bus[net] - 0.2, x_line + 0.3, bus[net] + 0.2)
        layout.rect("met4", x_line - 0.3, bottom_tabs[net] - 0.3, x_line + 0.3, top_tabs[net] + 0.3)

    # the far rails on met4: VDD down to the lower band's PMOS rings, VSS up to the upper band's NMOS
    for net, x_rail, near, far in (("VDD", -SUPPLY_X, pring["top"].cy, vdd_bus),
                                   ("VSS", SUPPLY_X, nring["bottom"].cy, vss_bus)):
        # a tab off the row's outer ring, clear of the dummies' met1
        outward = 1 if net == "VDD" else -1
        tab = near + outward * 0.75
        layout.rect("met1", x_rail - 0.3, min(near, tab + outward * 0.25), x_rail + 0.3, max(near, tab + outward * 0.25))
        layout.stack("met1", "met4", x_rail - 0.3, tab - 0.25, x_rail + 0.3, tab + 0.25)
        near = tab
        xs = [unit_x for lines in JOINS.values() for unit_x, _ in lines.values()]
        low, high = min(xs) - 2.0, max(xs) + 2.0
        layout.rect("met4", min(x_rail, low) - 0.3, far - 0.3, max(x_rail, high) + 0.3, far + 0.3)
        layout.rect("met4", x_rail - 0.3, min(near, far) - 0.3, x_rail + 0.3, max(near, far) + 0.3)

    layout.check()

    # ports
    layout.label("VSS", "met1", nring["bottom"].cx, nring["bottom"].cy)
    layout.label("VDD", "met1", pring["top"].cx, pring["top"].cy)
    layout.label("IREF", "met3", x["IREF"], y2 - height["ncascode"] - GAP["A"] / 2)
    for net in BUSES:
        layout.label(net, "met2", min(bus_reach[net]), bus[net])
    for y, nets in ((port_n, ("IBQ", "IBIP", "IBQQ", "IBIPQ")), (port_i, ("IBG", "IBIN", "IBO")),
                    (port_q, ("IBGQ", "IBINQ", "IBOQ"))):
        for net in nets:
            layout.label(net, "met3", x[net], y)

    layout.write()


if __name__ == "__main__":
    main()
