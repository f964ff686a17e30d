"""Layout of glecor_integ, the folded-cascode integrator, built around the kit's own device cells."""

import math

import gdstk

from layout import kit
from layout.kit import Box

CELL = "glecor_integ"
NMOS = "VSS"
PMOS = "VDD"
LINE = 0.4          # met3 channel lines and core verticals
PITCH = 0.8         # between channel lines
BAR = 0.32          # met2 bars over the stripes
GAP = 0.46          # between bar centres
RAIL_WIDTH = 1.2
ROW_GAP = 2.0
ARRAY_GAP = 1.44    # between capacitor units


requests = kit.Parts(CELL)
netlist = requests.netlist
layout = kit.Layout(CELL)
shapes = {}


def place(key, x, y):
    return layout.place(shapes[key], x, y)


def device(names, nf, pads):
    """Key of one generated transistor shared by the named instances, with its gate pads on top,
    bottom or both."""
    names = [names] if isinstance(names, str) else names
    requests.size(*names)
    return requests.mos(names[0], nf, guard=1, topc=int(pads != "bottom"), botc=int(pads != "top"))


def row(keys, base):
    """Transistors side by side on a shared guard ring, centred on x = 0, ring bottom at base."""
    for key in keys:
        if abs(shapes[key].ring["bottom"].y0 - shapes[keys[0]].ring["bottom"].y0) > 1e-6:
            raise kit.LayoutError(f"{key} is not as tall as {keys[0]}")
    return kit.row(layout, [shapes[key] for key in keys], 0.0, kit.snap(base - shapes[keys[0]].ring["bottom"].y0),
                   mirrored=False)


def main():
    # sinks in one diffusion, CMFB shares in single fingers
    sinkp, sinkn, nbias = requests.matched("xm16", "xm17")
    if requests.fingers("xm16") % 2:
        raise kit.LayoutError("the sinks need an even finger count")
    sink_stripes, sink_gates = kit.interleaved(kit.centroid(requests.fingers("xm16") // 2), sinkp, sinkn, nbias, NMOS)
    sink_key = device("xm16", len(sink_gates), "top")
    _, _, cmfb = requests.matched("xm42", "xm43")
    share_pattern = "d" + kit.centroid(requests.fingers("xm42")) + "d"
    share_key = device("xm42", 1, "top")

    # sink cascodes and common-gate cascodes, ABBA in halves of each device
    requests.matched("xm18", "xm19")
    requests.matched("xm20", "xm21")
    cascode_key = device("xm18", requests.fingers("xm18") // 2, "top")
    common_key = device("xm20", requests.fingers("xm20") // 2, "top")
    cascode_dummy_key = device("xm18", 1, "top")
    common_dummy_key = device("xm20", 1, "top")

    # sources in two strips crossed, their cascodes in halves between dummy fingers
    sourcep, sourcen, pbias = requests.matched("xm22", "xm23")
    half = requests.fingers("xm22") // 2
    if half % 2:
        raise kit.LayoutError("the sources need a finger count divisible by four")
    upper = kit.interleaved(kit.centroid(half // 2), sourcep, sourcen, pbias, PMOS)
    lower = kit.interleaved(kit.swapped(kit.centroid(half // 2)), sourcep, sourcen, pbias, PMOS)
    source_key = device("xm22", len(upper[1]), "bottom")
    requests.matched("xm24", "xm25")
    top_cascode_key = device("xm24", requests.fingers("xm24") // 2, "bottom")
    top_dummy_key = device("xm24", 1, "bottom")

    # reset gate
    reset_n_key = device("xm28", 1, "top")
    reset_p_key = device("xm29", requests.fingers("xm29"), "bottom")

    # bias, sense and CMFB devices, pairs sharing a terminal
    column = [["xm44"], ["xm45"], ["xm46"], ["xm47"], ["xm48"], ["xm49"], ["xm36"], ["xm26"], ["xm1"],
              ["xm13", "xm33"], ["xm34", "xm35"], ["xm5"], ["xm4"], ["xm8"], ["xm9"], ["xm11"], ["xm12"],
              ["xm40"], ["xm41"], ["xm30", "xm31"], ["xm32"],
              ["xm50"], ["xm51"], ["xm52"], ["xm27"], ["xm2", "xm37"], ["xm3"], ["xm7", "xm10"], ["xm6"],
              ["xm14"], ["xm15"], ["xm38", "xm39"]]
    bias = []
    for names in column:
        stripes, gates = requests.pair(*names) if len(names) == 2 else requests.fold(names[0])
        body = NMOS if "nfet" in netlist[names[0]].model else PMOS
        sides_used = "both" if len(set(gates)) > 1 else ("top" if body == NMOS else "bottom")
        bias.append((names, stripes, gates, body, device(names, len(gates), sides_used)))

    # resistors and capacitors
    resistors = {name: requests.resistor(name) for name in ("xr1", "xr2", "xr3", "xr4", "xr5", "xr6")}
    caps = {name: netlist[name] for name in netlist if name.startswith("xc")}
    cap_size = {(c.parameters["w"], c.parameters["l"]) for c in caps.values()}
    if len(cap_size) != 1:
        raise kit.LayoutError(f"the capacitor units differ: {cap_size}")
    cap_w, cap_l = cap_size.pop()
    cap_key = requests.capacitor(next(iter(caps)))
    units = {net: sorted(n for n, c in caps.items() if c.nodes[0] == net) for net in ("OP", "ON")}
    if len(units["OP"]) != len(units["ON"]) or len(units["OP"]) % 2:
        raise kit.LayoutError("the capacitor units must come in pairs a side")

    shapes.update(requests.draw())

    # widths across the block, from the capacitor array out
    cap = shapes[cap_key]
    plate, tie = cap.largest(kit.LAYER["met4"]), cap.smallest(kit.LAYER["met4"])
    unit = kit.span(cap.shapes[kit.LAYER["met3"]])
    pitch = kit.snap(unit.x1 - unit.x0 + ARRAY_GAP)
    count = len(units["OP"]) + 2
    edge = kit.snap((count - 1) / 2 * pitch + unit.x1)
    op_x, on_x = (-edge - 2.7, -edge - 0.7), (edge + 0.7, edge + 2.7)
    vss_x, vdd_x = (-edge - 6.0, -edge - 4.0), (-edge - 9.0, -edge - 7.0)
    stack_x = edge + 4.0
    lanes = [kit.snap(stack_x + 3.0 + index * 3.0) for index in range(3)]

    def across(members):
        return max(shapes[key].ring["right"].x1 - shapes[key].ring["left"].x0 for *_, key in members)

    p_members = [member for member in bias if member[3] == PMOS]
    n_members = [member for member in bias if member[3] == NMOS]
    p_edge = kit.snap(lanes[-1] + 2.5)
    p_nets = ["sensecm"]
    p_nets += [net for _, stripes, gates, _, _ in p_members for net in stripes + gates if net != PMOS]
    n_nets = ["vref", "divfoot", "sensep", "sensen", "VDD"]
    n_nets += [net for _, stripes, gates, _, _ in n_members for net in stripes + gates if net != NMOS]

    # The reset lines switch rail to rail at every window. In each channel they sit between static,
    # driven lines (VDD, EN, ENB) and apart from the bias and common-mode lines, whose high-impedance
    # nodes (vref above all) their edges would kick. The P channel ends with its reset group and the N
    # channel starts with its own, so the two RSTI lines face each other across the gap.
    p_reset = [None, "rstb", "EN", "RSTI"]
    n_reset = ["RSTI", "ENB", "rstb", "VDD", "EN", None]

    def others(nets, group):
        return [net for net in dict.fromkeys(nets) if net not in group]

    p_channel = kit.Channel(layout, others(p_nets, p_reset) + p_reset, p_edge + across(p_members) + 1.5, PITCH, LINE)
    n_channel = kit.Channel(layout, n_reset + others(n_nets, n_reset), p_channel.right + 1.2, PITCH, LINE)
    n_edge = kit.snap(n_channel.right + 1.5 + across(n_members))

    def channel(net):
        return p_channel if net in p_channel.x else n_channel

    def strap(box, x, layer="met2"):
        """Run a widened rail out to a vertical power strap at x and drop a via on it."""
        layout.rect("met1", x[0], box.y0, box.x0, box.y1)
        layout.rect("met2", x[0], box.y0, box.x0, box.y1)
        layout.centred_via(layer, x[0], box.y0, x[1], box.y1)

    def exit_right(runs, side):
        """Take each gate run out through a via on its last pad, on met2 to the stack and on met4 to
        the channel."""
        found = {}
        for net, run in runs:
            found.setdefault(net, []).append(run[-1])
        for net, last in found.items():
            y = [kit.pad_via(layout, pad, side) for pad in last][0]
            layout.horizontal(net, "met2", min(pad.cx for pad in last), stack_x + 0.25, y)
            layout.stack("met2", "met4", stack_x - 0.35, y - 0.2, stack_x + 0.35, y + 0.2, centred=True)
            layout.horizontal(net, "met4", stack_x - 0.25, channel(net).land(net, y, "met4") + 0.2, y, 0.4)

    def core_row(keys, nets, gates, base, rail_net, joined=False):
        parts = row(keys, base)
        side, pad_side = ("bottom", "top") if rail_net == NMOS else ("top", "bottom")
        kit.to_rail(layout, parts, nets, rail_net, side)
        power = kit.rail(layout, parts, side, RAIL_WIDTH)
        if not joined:
            strap(power, vss_x if rail_net == NMOS else vdd_x)
        exit_right(kit.gate_runs(layout, parts, gates, pad_side, rail_net), pad_side)
        return parts

    def row_levels(parts, order):
        stripe = parts[0].stripes()[0]
        low, high = stripe.y0 + BAR / 2 + 0.2, stripe.y1 - BAR / 2 - 0.2
        step = (high - low) / (len(order) - 1)
        if step < GAP:
            raise kit.LayoutError(f"no room for {len(order)} bars")
        return {net: kit.snap(low + index * step) for index, net in enumerate(order)}

    def row_bars(parts, nets, order):
        found = row_levels(parts, order)
        span = (parts[0].ring("left").x0, parts[-1].ring("right").x1)
        kit.net_bars(layout, parts, nets, found, span)
        return found

    def abba(left, right, count, flip=False):
        a, b = requests.folded(left, count, flip), requests.folded(right, count, flip)
        return [a, b, b, a]

    # VSS rail at the bottom, NMOS rows over it
    rail_low = Box(vdd_x[0], 0.0, 0.0, 2.0)
    base = rail_low.y1 + RAIL_WIDTH - 0.1
    share_nets = [[NMOS, {"a": sinkp, "b": sinkn, "d": NMOS}[u]] for u in share_pattern]
    share_gates = [[NMOS if u == "d" else cmfb] for u in share_pattern]
    shares = core_row([share_key] * len(share_pattern), share_nets, share_gates, base, NMOS, joined=True)
    share_levels = row_bars(shares, share_nets, [sinkp, sinkn])

    base = shares[0].ring("top").y1 + ROW_GAP
    sinks = core_row([sink_key], [sink_stripes], [sink_gates], base, NMOS)
    sink_levels = row_bars(sinks, [sink_stripes], [sinkp, sinkn])

    base = sinks[0].ring("top").y1 + ROW_GAP
    # both cascode rows ABBA between dummy fingers
    ends = ([[NMOS, NMOS]], [[NMOS]])
    cascode_nets = abba("xm18", "xm19", requests.fingers("xm18") // 2)
    cascode_gates = [[netlist["xm18"].nodes[1]] * (requests.fingers("xm18") // 2)] * 4
    cascodes = core_row([cascode_dummy_key] + [cascode_key] * 4 + [cascode_dummy_key], ends[0] + cascode_nets + ends[0],
                        ends[1] + cascode_gates + ends[1], base, NMOS)[1:-1]
    dp, dn = netlist["xm18"].nodes[0], netlist["xm19"].nodes[0]
    cascode_levels = row_bars(cascodes, cascode_nets, [sinkp, sinkn, dp, dn])

    base = cascodes[0].ring("top").y1 + ROW_GAP
    common_nets = abba("xm20", "xm21", requests.fingers("xm20") // 2)
    common_gates = [[netlist["xm20"].nodes[1]] * (requests.fingers("xm20") // 2)] * 4
    commons = core_row([common_dummy_key] + [common_key] * 4 + [common_dummy_key], ends[0] + common_nets + ends[0],
                       ends[1] + common_gates + ends[1], base, NMOS)[1:-1]
    common_levels = row_bars(commons, common_nets, [dp, dn, "OP", "ON"])

    base = commons[0].ring("top").y1 + ROW_GAP
    reset_nets = [requests.folded("xm28", 1, index % 2 == 1) for index in range(requests.fingers("xm28"))]
    reset_gates = [[netlist["xm28"].nodes[1]]] * requests.fingers("xm28")
    reset_n = core_row([reset_n_key] * requests.fingers("xm28"), reset_nets, reset_gates, base, NMOS)
    stripe = reset_n[0].stripes()[0]
    reset_levels = {"OP": kit.snap(stripe.y1 - 0.56), "ON": kit.snap(stripe.y1 - 0.56 - 2 * GAP)}
    kit.net_bars(layout, reset_n, reset_nets, reset_levels, (reset_n[0].ring("left").x0, reset_n[-1].ring("right").x1))
    base = reset_n[0].ring("top").y1 + 1.2
    reset_p_nets = [requests.folded("xm29", requests.fingers("xm29"))]
    reset_p = core_row([reset_p_key], reset_p_nets, [[netlist["xm29"].nodes[1]] * requests.fingers("xm29")], base,
                       PMOS)
    reset_p_levels = row_bars(reset_p, reset_p_nets, ["ON", "OP"])

    # sense resistors beside the reset gate, their O end on the gate's O bar
    for name, y, x in (("xr5", reset_levels["OP"], reset_n[0].ring("left").x0 - 1.6),
                       ("xr6", reset_levels["ON"], reset_n[-1].ring("right").x1 + 1.6)):
        ends = shapes[resistors[name]].ends
        part = place(resistors[name], kit.snap(x), kit.snap(y - ends[1].cy))
        layout.centred_via("met1", part.ends()[1].cx - 0.125, y - BAR / 2, part.ends()[1].cx + 0.125, y + BAR / 2)
        far = part.ends()[1].cx
        layout.rect("met2", min(far, 0), y - BAR / 2, max(far, 0), y + BAR / 2)
        end, tap_net = part.ends()[0], netlist[name].nodes[1]
        tap = kit.snap(end.cy)
        layout.stack("met1", "met4", end.cx - 0.35, tap - 0.2, end.cx + 0.35, tap + 0.2, centred=True)
        line = channel(tap_net).land(tap_net, tap, "met4")
        layout.horizontal(tap_net, "met4", end.cx - 0.35, line + 0.2, tap, 0.4)
        ring = part.ring("bottom")
        if ring.y0 < reset_n[0].ring("bottom").y1 + 0.5:
            raise kit.LayoutError(f"{name} hangs below the reset gate")
        layout.centred_via("li", ring.x0, ring.y0, ring.x1, ring.y1)
        layout.rect("met1", ring.x0, reset_n[0].ring("bottom").cy, ring.x1, ring.cy)

    # capacitor array
    # Two rows of units in a checkerboard between dummy columns. Each row has an OP and an ON bus on
    # its outer side, the near one on met4 and the far one on met5, so the tabs never cross.
    low = kit.snap(reset_p[0].ring("top").y1 + RAIL_WIDTH + 0.5 + 4.8)
    row_b = kit.snap(low - unit.y0)
    row_a = kit.snap(row_b + unit.y1 - unit.y0 + 1.0)
    high = kit.snap(row_a + unit.y1)
    order = {row_a: "d" + "pn" * (count // 2 - 1) + "d", row_b: "d" + "np" * (count // 2 - 1) + "d"}
    # The near bus sits 1.6 um out so that met3 landing on it keeps the MIM plate spacing.
    levels_y = {("a", "OP"): (high + 1.6, high + 2.6), ("a", "ON"): (high + 3.2, high + 4.8),
                ("b", "ON"): (low - 2.6, low - 1.6), ("b", "OP"): (low - 4.8, low - 3.2)}
    reach = {"a": [], "b": []}
    for cy, pattern in order.items():
        side = "a" if cy == row_a else "b"
        for index, unit_kind in enumerate(pattern):
            cx = kit.snap((index - (count - 1) / 2) * pitch)
            mirror = cx < 0
            layout.top.add(gdstk.Reference(shapes[cap_key].cell, (cx, cy), rotation=math.pi if mirror else 0,
                                    x_reflection=mirror))
            own_plate = Box(cx - plate.x1, cy + plate.y0, cx - plate.x0, cy + plate.y1) if mirror \
                else plate.moved(cx, cy)
            own_tie = Box(cx - tie.x1, cy + tie.y0, cx - tie.x0, cy + tie.y1) if mirror else tie.moved(cx, cy)
            if unit_kind == "d":
                x0 = min(own_plate.x1, own_tie.x1)
                x1 = max(own_plate.x0, own_tie.x0)
                layout.rect("met4", x0 - 0.1, own_plate.y0, x1 + 0.1, own_plate.y1)
                continue
            net = "OP" if unit_kind == "p" else "ON"
            reach[side].append(cx if net == "OP" else -cx)
            bus = levels_y[(side, net)]
            far_edge = bus[1] if side == "a" else bus[0]
            if (side == "a") == (net == "OP"):
                layout.rect("met4", cx - 2.0, own_plate.cy, cx + 2.0, far_edge)
                continue
            y0, y1 = (own_plate.y1 - 2.2, own_plate.y1 - 0.4) if side == "a" else \
                (own_plate.y0 + 0.4, own_plate.y0 + 2.2)
            layout.centred_via("met4", cx - 2.0, y0, cx + 2.0, y1)
            layout.rect("met5", cx - 2.0, (y0 + y1) / 2, cx + 2.0, far_edge)
    layout.rect("met3", -edge, low, edge, high)
    layout.rect("met3", vss_x[0], (low + high) / 2 - 1.5, -edge, (low + high) / 2 + 1.5)

    # PMOS cascodes between dummy fingers, then the two source strips and the VDD rail
    base = high + 5.4
    dummy = [[PMOS, PMOS]]
    top_nets = dummy + abba("xm24", "xm25", requests.fingers("xm24") // 2) + dummy
    pcas = netlist["xm24"].nodes[1]
    top_gates = [[PMOS]] + [[pcas] * (requests.fingers("xm24") // 2)] * 4 + [[PMOS]]
    top_cascodes = core_row([top_dummy_key] + [top_cascode_key] * 4 + [top_dummy_key], top_nets, top_gates,
                            base, PMOS)
    top_levels = row_bars(top_cascodes[1:-1], top_nets[1:-1], ["OP", "ON", sourcep, sourcen])
    base = top_cascodes[0].ring("top").y1 + RAIL_WIDTH + 0.6
    source_rows = []
    for stripes, gates in (lower, upper):
        parts = core_row([source_key], [stripes], [gates], base, PMOS, joined=stripes is upper[0])
        source_rows.append((parts, row_bars(parts, [stripes], [sourcep, sourcen])))
        base = parts[0].ring("top").y1 + RAIL_WIDTH + 0.6
    rail_high = Box(vdd_x[0], base - 0.6 - 0.1, 0.0, base - 0.6 + 1.9)

    # verticals between the rows
    for index, (near, far) in enumerate(((sinkp, dp), (sinkn, dn), (sinkn, dn), (sinkp, dp))):
        x = cascodes[index].outline.cx
        layout.vertical(near, x, [share_levels[near], sink_levels[near], cascode_levels[near]])
        x = commons[index].outline.cx
        layout.vertical(far, x, [cascode_levels[far], common_levels[far]])
    reset_x = 1.5
    for net, x in (("OP", -reset_x), ("ON", reset_x)):
        bus = levels_y[("b", net)]
        layout.vertical(net, x, [common_levels[net], reset_levels[net], reset_p_levels[net], (bus[0] + bus[1]) / 2],
                 upper=[(bus[0] + bus[1]) / 2])
    top_order = (("OP", sourcep), ("ON", sourcen), ("ON", sourcen), ("OP", sourcep))
    for index, (net, source) in enumerate(top_order):
        x = top_cascodes[index + 1].outline.cx
        bus = levels_y[("a", net)]
        layout.vertical(net, x, [top_levels[net], (bus[0] + bus[1]) / 2], upper=[(bus[0] + bus[1]) / 2])
        layout.vertical(source, x, [top_levels[source]] + [levels[source] for _, levels in source_rows])
    for bus, xs in ((levels_y[("b", "OP")], [-reset_x]),
                    (levels_y[("a", "ON")], [top_cascodes[2].outline.cx, top_cascodes[3].outline.cx])):
        for x in xs:
            layout.centred_via("met4", x - 0.71, bus[0] + 0.29, x + 0.71, bus[1] - 0.29)

    # array buses and O lines
    spans = {"a": max(reach["a"] + [abs(part.outline.cx) for part in top_cascodes[1:-1]]) + 2.0,
             "b": max(reach["b"] + [reset_x]) + 2.0}
    for (side, net), (y0, y1) in levels_y.items():
        layer = "met4" if (side == "a") == (net == "OP") else "met5"
        x0, x1 = (op_x[0], spans[side]) if net == "OP" else (-spans[side], on_x[1])
        layout.rect(layer, x0, y0, x1, y1)
    layout.rect("met4", op_x[0], levels_y[("b", "OP")][0], op_x[1], levels_y[("a", "OP")][1])
    layout.rect("met4", on_x[0], levels_y[("b", "ON")][0], on_x[1], levels_y[("a", "ON")][1])
    layout.centred_via("met4", op_x[0], levels_y[("b", "OP")][0], op_x[1], levels_y[("b", "OP")][1])
    layout.centred_via("met4", on_x[0], levels_y[("a", "ON")][0], on_x[1], levels_y[("a", "ON")][1])

    # bias columns
    # P devices hang from the VDD rail and leave to the right. N devices stand on the VSS rail and
    # leave to the left. Their two channels meet in the middle.
    def column(members, edge, start, leave, downward):
        cursor, found, previous = start, [], ""
        for names, stripes, gates, body, key in members:
            shape = shapes[key]
            # native cells keep hvi.2a
            space = 0.9 if "nvt" in key + previous else 0.6
            if found:
                cursor = found[-1].outline.y0 - space if downward else found[-1].outline.y1 + space
            previous = key
            x = edge - shape.ring["right"].x1 if leave == "left" else edge - shape.ring["left"].x0
            y = cursor - shape.outline.y1 if downward else cursor - shape.outline.y0
            part = place(key, kit.snap(x), kit.snap(y))
            if found and body == PMOS:
                above, below = (found[-1].outline, part.outline) if downward else (part.outline, found[-1].outline)
                layout.top.add(gdstk.rectangle((max(above.x0, below.x0), below.y1),
                                        (min(above.x1, below.x1), above.y0), layer=64, datatype=20))
            found.append(part)
            lane = p_channel if body == PMOS else n_channel
            rail_side = "bottom" if body == NMOS else "top"
            if body in stripes:
                kit.to_rail(layout, [part], [stripes], body, rail_side)
            ring = part.ring("right" if leave == "left" else "left")
            layout.centred_via("li", ring.x0, ring.y0 + 0.6, ring.x1, ring.y1 - 0.6)
            for net, y in kit.levels(part, stripes, keep={body}).items():
                xs = [stripe.cx for stripe, name in zip(part.stripes(), stripes) if name == net]
                for x in xs:
                    layout.centred_via("met1", x - 0.115, y - BAR / 2, x + 0.115, y + BAR / 2)
                end = max(xs) + BAR / 2 if leave == "left" else min(xs) - BAR / 2
                line = lane.land(net, y)
                layout.horizontal(net, "met2", line - 0.2 if leave == "left" else line + 0.2, end, y)
            if len(set(gates)) > 1:
                taps = [(gates[0], part.pads(1)[0], "top"), (gates[-1], part.pads(-1)[-1], "bottom")]
                for pad in part.pads(1)[1:] + part.pads(-1)[:-1]:
                    if (pad.x1 - pad.x0) * (pad.y1 - pad.y0) < 0.083:
                        grow = 0.083 / (pad.x1 - pad.x0) + 0.02
                        y0, y1 = (pad.y0, pad.y0 + grow) if pad in part.pads(1) else (pad.y1 - grow, pad.y1)
                        layout.rect("met1", pad.x0, y0, pad.x1, y1)
            else:
                pad_side = "top" if body == NMOS else "bottom"
                taps = [(net, run[0] if leave == "left" else run[-1], pad_side)
                        for net, run in kit.gate_runs(layout, [part], [gates], pad_side, body)]
            for net, pad, pad_side in taps:
                y = kit.pad_via(layout, pad, pad_side)
                line = lane.land(net, y)
                layout.horizontal(net, "met2", line - 0.2 if leave == "left" else line + 0.2, pad.cx, y)
        return found

    p_parts = column(p_members, p_edge, rail_high.y0 - 1.0, "right", True)
    n_parts = column(n_members, n_edge, rail_low.y1 + 1.0, "left", False)
    if min(part.outline.y0 for part in p_parts) < rail_low.y1 + 1.0 or \
            max(part.outline.y1 for part in n_parts) > rail_high.y0 - 1.0:
        raise kit.LayoutError("a bias column is taller than the core")
    rail_high = Box(rail_high.x0, rail_high.y0, n_edge + 1.0, rail_high.y1)
    rail_low = Box(rail_low.x0, rail_low.y0, n_edge + 1.0, rail_low.y1)
    p_low = min(part.outline.y0 for part in p_parts)
    n_high = max(part.outline.y1 for part in n_parts)
    layout.rect("met1", p_edge - 1.0, p_low, p_edge + 0.23, rail_high.y0 + 0.1)
    layout.rect("met1", n_edge - 0.23, rail_low.y1 - 0.1, n_edge + 1.0, n_high)

    def free_level(net, x0, x1, y, span):
        """The level nearest y within span at which a met4 run from x0 to x1 keeps the met4 spacing from
        other nets."""
        low, high = min(x0, x1), max(x0, x1)
        for step in range(int((span[1] - span[0]) / 0.05) * 2 + 1):
            level = kit.snap(y + (step + 1) // 2 * 0.05 * (-1) ** step)
            if not span[0] <= level <= span[1]:
                continue
            if not any(other != net and layer == "met4" and box.x0 < high + 0.3 and low < box.x1 + 0.3
                       and box.y0 < level + 0.2 + 0.3 and level - 0.2 < box.y1 + 0.3
                       for other, layer, box in layout.crossings):
                return level
        raise kit.LayoutError(f"no free met4 level for {net} near {y:.2f}")

    # long resistors in lanes beside the core
    ends = {"xr3": ("vref", "VDD"), "xr1": ("sensecm", "sensep"), "xr2": ("sensecm", "sensen")}
    for lane, (name, nets_at) in enumerate(ends.items()):
        if set(nets_at) != set(netlist[name].nodes[:2]):
            raise kit.LayoutError(f"{name} no longer runs between {nets_at}")
        shape = shapes[resistors[name]]
        base = rail_low.y1 + 0.5 + lane * 0.8
        part = place(resistors[name], lanes[lane], kit.snap(base - shape.ring["bottom"].y0))
        ring = part.ring("bottom")
        layout.centred_via("li", ring.x0, ring.y0, ring.x1, ring.y1)
        layout.rect("met1", ring.x0, rail_low.y1 - 0.1, ring.x1, ring.cy)
        if part.outline.y1 > rail_high.y0 - 0.5:
            raise kit.LayoutError(f"{name} is taller than the core")
        for contact, net in zip(part.ends(), nets_at):
            if net == PMOS:
                layout.rect("met1", contact.x0, contact.cy, contact.x1, rail_high.y0 + 0.1)
                continue
            y = kit.snap(contact.y0 + 0.6) if contact == part.ends()[0] else kit.snap(contact.y1 - 0.6)
            y = free_level(net, contact.cx - 0.35, channel(net).x[net] + 0.2, y, (contact.y0 + 0.3, contact.y1 - 0.3))
            layout.stack("met1", "met4", contact.cx - 0.35, y - 0.2, contact.cx + 0.35, y + 0.2, centred=True)
            layout.horizontal(net, "met4", contact.cx - 0.2, channel(net).land(net, y, "met4") + 0.2, y, 0.4)

    # The longest resistor is taller than the core, so it lies under the VSS rail, which has no met3
    # and lets the channel lines come down to its ends.
    name = "xr4"
    shape = shapes[resistors[name]]
    left_net, right_net = "vref", "divfoot"
    if {left_net, right_net} != set(netlist[name].nodes[:2]):
        raise kit.LayoutError(f"{name} no longer runs between {left_net} and {right_net}")
    length = shape.outline.y1 - shape.outline.y0
    x = kit.snap(vdd_x[0] + 0.5 + shape.outline.y1)
    y = kit.snap(rail_low.y0 - 0.6 - shape.outline.x1)
    layout.top.add(gdstk.Reference(shapes[resistors[name]].cell, (x, y), rotation=math.pi / 2))
    turn = lambda b: Box(x - b.y1, y + b.x0, x - b.y0, y + b.x1)
    if x - shape.outline.y0 > rail_low.x1:
        raise kit.LayoutError(f"{name} is wider than the block")
    ring = turn(shape.ring["right"])
    layout.centred_via("li", ring.x0, ring.y0, ring.x1, ring.y1)
    layout.rect("met1", ring.x0, ring.cy, ring.x1, rail_low.y0 + 0.1)
    for contact, net in ((turn(shape.ends[1]), left_net), (turn(shape.ends[0]), right_net)):
        line = n_channel.x[net]
        level = kit.snap(contact.cy)
        layout.centred_via("met1", contact.cx - 0.16, level - 0.125, contact.cx + 0.16, level + 0.125)
        layout.horizontal(net, "met2", contact.cx, line + (0.2 if line > contact.cx else -0.2), level)
        n_channel.land(net, level)

    # jumpers between the channels
    taken = [box for net, layer, box in layout.crossings if layer == "met4"]
    for net in p_channel.x:
        if net not in n_channel.x:
            continue
        x0, x1 = p_channel.x[net] - 0.2, n_channel.x[net] + 0.2
        levels_used = p_channel.levels[net] + n_channel.levels[net]
        centre = sum(levels_used) / len(levels_used)
        for step in range(400):
            y = kit.snap(centre + (step // 2 + 1) * 0.8 * (-1) ** step)
            if not any(b.x0 < x1 + 0.3 and x0 < b.x1 + 0.3 and b.y0 < y + 0.5 and y - 0.5 < b.y1
                       for b in taken):
                break
        else:
            raise kit.LayoutError(f"no free level to join {net} across the channels")
        p_channel.land(net, y, "met4")
        n_channel.land(net, y, "met4")
        layout.horizontal(net, "met4", x0, x1, y, 0.4)
        taken.append(Box(x0, y - 0.2, x1, y + 0.2))

    # rails and straps
    layout.centred_via("met1", rail_low.x0, rail_low.y0, rail_low.x1, rail_low.y1)
    layout.stack("met1", "met3", rail_high.x0, rail_high.y0, rail_high.x1, rail_high.y1, centred=True)
    layout.centred_via("met2", vss_x[0], rail_low.y0, vss_x[1], rail_low.y1)
    layout.rect("met3", vss_x[0], rail_low.y0, vss_x[1], high)
    layout.rect("met3", vdd_x[0], reset_p[0].ring("top").y0, vdd_x[1], rail_high.y1)
    p_channel.draw()
    n_channel.draw({"VDD": rail_high.y0 + 1.0})

    # ports, and the sense taps that the loop-gain bench reaches
    layout.label("VDD", "met1", rail_high.cx, rail_high.cy)
    layout.label("VSS", "met1", rail_low.cx, rail_low.cy)
    layout.label("OP", "met4", sum(op_x) / 2, high)
    layout.label("ON", "met4", sum(on_x) / 2, high)
    layout.label(dp, "met2", 0.0, common_levels[dp])
    layout.label(dn, "met2", 0.0, common_levels[dn])
    for net in ("RSTI", "IBIN", "IBIP", "EN", "ENB", "gatep", "gaten"):
        layout.label(net, "met3", channel(net).x[net], channel(net).levels[net][0])

    layout.check()
    layout.write()


if __name__ == "__main__":
    main()
