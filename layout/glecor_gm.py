"""Transconductor layout: the kit's devices in matched rows, strapped on met1 to met3."""

from layout import kit


def rail(layout, span, x):
    """A tie line carried on met1 to the vertical rail at x, with vias up to met3."""
    x0, y0, x1, y1 = span
    layout.rect("met1", min(x0, x), y0, max(x1, x), y1)
    layout.stack("met1", "met3", x - 0.9, y0, x + 0.9, y1)


def clamp(layout, device, x, y, mirror, nets, drop=1.6, reach=1.5):
    """A one-finger switch with its source on its top tie; returns the drain and gate ends on met2.

    Only the top of the ring is contacted, since the gate leaves through the bottom on met1."""
    placed = layout.place(device, x, y, mirror=mirror, nets=nets)
    tie = kit.ring_strap(layout, [placed], "top")
    # The unused top gate pad fails met1.6 alone, so it is lengthened.
    pad = placed.pads(1)[0]
    layout.rect("met1", pad[0], pad[1], pad[2], pad[1] + 0.3)
    side = -1 if mirror else 1
    source, drain = placed.stripes()
    if side > 0:
        layout.rect("met1", source[0] - 0.265, source[1], source[2], source[3])
        layout.rect("met1", source[0] - 0.265, source[1], source[0] - 0.105, tie[3])
    else:
        layout.rect("met1", source[0], source[1], source[2] + 0.265, source[3])
        layout.rect("met1", source[2] + 0.105, source[1], source[2] + 0.265, tie[3])
    end = x + side * reach
    layout.rect("met1", min(drain[0], end), y - 0.1, max(drain[2], end), y + 0.1)
    layout.via("met1", end - 0.3, y - 0.3, end + 0.3, y + 0.3)
    gate = placed.pads(-1)[0]
    layout.rect("met1", gate[0], y - drop, gate[2], gate[3])
    layout.via("met1", x - 0.3, y - drop - 0.3, x + 0.3, y - drop + 0.3)
    return tie, (end, y), (x, y - drop)


def piece(row, net, dy, x0, x1, height=0.32):
    """A met2 track of one net over part of a row, with via1 only onto that net's stripes inside it."""
    y0, y1 = row.y + dy - height / 2, row.y + dy + height / 2
    row.layout.track(net, x0, y0, x1, y1)
    for unit in row.units:
        for name, stripe in row.netted(unit):
            if name == net and x0 <= stripe[0] and stripe[2] <= x1:
                row.layout.via("met1", stripe[0], y0, stripe[2], y1)


def main():
    parts = kit.Parts("glecor_gm")

    # every size from the schematic; the matched devices in two units a side
    keys = {
        "pair": parts.units("XM1", 2), "cascode": parts.units("XM3", 2), "tail": parts.units("XM5", 2),
        "load": parts.units("XM7", 2), "common_mode": parts.units("XM9", 2),
        "pair_dummy": parts.mos("XM1", 2), "cascode_dummy": parts.mos("XM3", 2), "tail_dummy": parts.mos("XM5", 2),
        "load_dummy": parts.mos("XM7", 2),
        "reference_load": parts.units("XMP0", 1), "reference_cascode": parts.mos("XMC0"),
        "reference_tail": parts.mos("XMT0"), "replica": parts.units("XMR", 1),
        "clamp_n": parts.units("XMS1", 1), "clamp_p": parts.units("XMS3", 1),
        "degeneration": parts.resistor("XRD1"), "sense": parts.resistor("XRSP"),
        "gate_bias": parts.resistor("XRBP"), "tail_resistor": parts.resistor("XRT"),
        "input": parts.capacitor("XCIP1"), "cross": parts.capacitor("XCNP"),
    }
    for first, others in (("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XM7", "XM8"), ("XM9", "XM10"),
                          ("XMP0", "XMP1 XMP2 XMP3 XMP4 XMP5"), ("XMC0", "XMC1"), ("XMT0", "XMT1"),
                          ("XMS1", "XMS2"), ("XMS3", "XMS4"), ("XRD1", "XRD2 XRD3 XRD4"), ("XRSP", "XRSN"),
                          ("XRBP", "XRBN"), ("XCIP1", "XCIP2 XCIN1 XCIN2"), ("XCNP", "XCNN")):
        parts.alike(first, *others.split())
    drawn = parts.draw()
    device = {name: drawn[key] for name, key in keys.items()}
    half = {name: d.outline[3] for name, d in device.items()}

    layout = kit.Layout("glecor_gm")

    def matched(unit, dummy, a, b, rail_net, middle=()):
        """Dummy A B | B A dummy, so both halves share one centroid, with any `middle` units at the centre."""
        end = (device[dummy], {"S": rail_net, "D": rail_net, "G": rail_net, "dummy": True})
        return [end, (device[unit], a), (device[unit], b), *middle, (device[unit], b), (device[unit], a), end]

    # floorplan, bottom up: input capacitors, tail, cascode, pair, common-mode load, sense, load
    gap = 6.0
    cap_x, cap_y = device["input"].outline[2], half["input"]
    x_cap = gap / 2 + cap_x
    y_lower = 0.2 + cap_y
    y_upper = y_lower + 2 * cap_y + gap
    low, high, inner = y_lower + cap_y, y_upper - cap_y, gap / 2
    y_tail = y_upper + cap_y + 1.5 + half["tail"]
    y_cascode = y_tail + half["tail"] + 1.5 + half["cascode"]
    y_pair = y_cascode + half["cascode"] + 2.0 + half["pair"]
    y_cm = y_pair + half["pair"] + 3.0 + half["common_mode"]
    sense_length, sense_width = half["sense"], device["sense"].outline[2]
    y_sense = y_cm + half["common_mode"] + 1.5 + sense_width
    y_load = y_sense + sense_width + 1.5 + half["load"]

    # matched rows, symmetric about x = 0
    load = kit.Row(layout, matched("load", "load_dummy", {"S": "VDD", "D": "XP", "G": "VBP"},
                               {"S": "VDD", "D": "XN", "G": "VBP"}, "VDD"), 0, y_load)
    cm = kit.Row(layout, matched("common_mode", "load_dummy", {"S": "VDD", "D": "XP", "G": "G"},
                             {"S": "VDD", "D": "XN", "G": "G"}, "VDD"), 0, y_cm)
    pair = kit.Row(layout, matched("pair", "pair_dummy", {"S": "SP", "D": "XP", "G": "GP"},
                               {"S": "SN", "D": "XN", "G": "GN"}, "VSS"), 0, y_pair)
    # The tail references are single units at the centres of the rows they copy to: XMT0 and XMT1
    # among the tail units, XMC0 and XMC1 among the cascodes.
    references = [(device["reference_cascode"], {"S": "TR", "D": "IBG", "G": "IBG"}),
                  (device["reference_cascode"], {"S": "TB", "D": "VBP", "G": "IBG"})]
    cascode = kit.Row(layout, matched("cascode", "cascode_dummy", {"S": "TP", "D": "SP", "G": "IBG"},
                                  {"S": "TN", "D": "SN", "G": "IBG"}, "VSS", references), 0, y_cascode)
    references = [(device["reference_tail"], {"S": "VSS", "D": "TR", "G": "IBG"}),
                  (device["reference_tail"], {"S": "VSS", "D": "TB", "G": "IBG"})]
    tail = kit.Row(layout, matched("tail", "tail_dummy", {"S": "VSS", "D": "TP", "G": "IBG"},
                               {"S": "VSS", "D": "TN", "G": "IBG"}, "VSS", references), 0, y_tail)

    # side devices of the pair row: degeneration, cross-coupled capacitor, gate bias, mirror images
    degeneration_width = device["degeneration"].outline[2]
    x_degeneration = (pair.right + 1.0 + degeneration_width, pair.right + 2.0 + 3 * degeneration_width)
    x_cross = x_degeneration[1] + degeneration_width + 1.0 + device["cross"].outline[2]
    x_bias = x_cross + 7.7
    rail_x = x_bias + 3.2

    # bias rows at the sides
    x_reference = -(x_cap + cap_x + 5.4)
    reference = kit.Row(layout, [(device["reference_load"], {"S": "VDD", "D": "VBP", "G": "VBP"})]
                    + [(device["reference_load"], {"S": "VDD", "D": "REF", "G": "VBP"})] * 5,
                    x_reference + 6.5, y_cm)

    replica = kit.Row(layout, [(device["replica"], {"S": "RT", "D": "REF", "G": "REF"})], -x_reference + 2.5, y_upper)
    x_ibg, x_vbp = x_reference - 2.5, x_reference + 2.5

    # gates
    load.bars("VBP")
    cm.bars("G")
    cascode.bars("IBG")
    tail.bars("IBG")
    pair.gates()
    reference.bars("VBP", reach=(x_vbp - 0.3, x_vbp + 0.3))
    replica.bars("REF", reach=(replica.x - 0.4, replica.x + 0.4))

    # source and drain straps; the supply straps run out to the rails
    edge = rail_x + 1.1
    # In the load row VDD runs between the outputs, so XP and XN straps do not lie side by side.
    load.straps("XP", 1.1)
    load.straps("VDD", 0.0, x0=-edge, x1=edge)
    load.straps("XN", -1.1)
    cm.straps("XP", 1.1)
    cm.straps("XN", 0.0)
    cm.straps("VDD", -1.1, x0=-edge, x1=edge)
    x_clamp3 = reference.left - 4.2
    reference.straps("VBP", 1.1, x0=x_clamp3 + 1.2)
    reference.straps("REF", 0.0)
    reference.straps("VDD", -1.1)
    reach = x_degeneration[1] + degeneration_width - 0.5
    pair.straps("XP", 2.5, x0=pair.left, x1=x_cross - 2.3)
    pair.straps("XN", -0.5, x0=-x_cross + 2.3, x1=pair.right)
    pair.straps("SP", -1.5, x0=-reach, x1=reach)
    pair.straps("SN", -2.5, x0=-reach, x1=reach)
    pair.straps("GP", 0.5, gates=True, x0=-x_bias - 0.4)
    pair.straps("GN", 1.5, gates=True, x1=x_bias + 0.4)
    for net, dy in (("SP", 2.25), ("SN", 0.75), ("TP", -0.75), ("TN", -2.25)):
        cascode.straps(net, dy)
    tail.straps("TP", 0.6, height=0.4)
    tail.straps("TN", 0.0, height=0.4)

    # The reference drains face each other at the centre and leave on met3 at the drains' x. The
    # tail row's VSS strap is parted there for them, and the cascode row has free levels between its
    # four straps: TR and TB at -1.5, IBG at 0 and VBP at 1.5, which runs out to the VBP riser.
    drains = {net: stripe for unit in tail.units for net, stripe in tail.netted(unit) if net in ("TR", "TB")}
    x_tr, x_tb = drains["TR"].cx, drains["TB"].cx
    piece(tail, "VSS", -0.6, -edge, x_tr - 0.42, height=0.4)
    piece(tail, "VSS", -0.6, x_tb + 0.42, edge, height=0.4)
    piece(tail, "TR", -0.6, x_tr - 0.25, x_tr + 0.25, height=0.4)
    piece(tail, "TB", -0.6, x_tb - 0.25, x_tb + 0.25, height=0.4)
    sources = {net: stripe for unit in cascode.units for net, stripe in cascode.netted(unit) if net in ("TR", "TB")}
    piece(cascode, "TR", -1.5, sources["TR"][0], x_tr + 0.25)
    piece(cascode, "TB", -1.5, x_tb - 0.25, sources["TB"][2])
    piece(cascode, "IBG", 0.0, x_tr - 0.25, x_tr + 0.25)
    piece(cascode, "VBP", 1.5, x_vbp - 0.3, x_tb + 0.25)
    layout.riser("TR", x_tr, y_tail - 0.9, y_cascode - 1.2, width=0.4)
    layout.riser("TB", x_tb, y_tail - 0.9, y_cascode - 1.2, width=0.4)
    layout.riser("IBG", x_tr, y_cascode - 0.2, cascode.bar[1][3], width=0.4)
    replica.straps("REF", 1.0, x1=x_bias + 0.3)
    replica.straps("RT", -1.0, x1=-x_reference + 8.3)

    # degeneration units, SP on their upper ends; rings tied down to the cascode row
    for x in (-x_degeneration[1], -x_degeneration[0], x_degeneration[0], x_degeneration[1]):
        unit = layout.place(device["degeneration"], x, y_pair - 2.0)
        upper, lower = unit.pads(1)[0], unit.pads(-1)[0]
        layout.via("met1", upper[0], y_pair - 1.75, upper[2], y_pair - 1.25)
        layout.via("met1", lower[0], y_pair - 2.75, lower[2], y_pair - 2.25)
        tie = kit.ring_strap(layout, [unit], "bottom")
        layout.rect("met1", x - 1.0, cascode.ties[1][1], x + 1.0, tie[3])

    # cross-coupled capacitors and gate bias resistors; the top plate is reached on met4 well
    # clear of the bottom plate (capm.11)
    for side, drain_dy in ((-1, -0.5), (1, 2.5)):
        x = side * x_cross
        cap = layout.place(device["cross"], x, y_pair, mirror=side > 0)
        plate = cap.box(max(device["cross"].shapes[kit.LAYER["met4"]], key=lambda b: b[2] - b[0]))
        strip = sorted((x - side * 2.4, x - side * 3.4))
        layout.via("met2", strip[0], y_pair + drain_dy - 0.25, strip[1], y_pair + drain_dy + 0.25)
        gate_y = y_pair + (0.5 if side < 0 else 1.5)
        stack = sorted((x + side * 5.2, x + side * 5.8))
        layout.rect("met4", stack[0] if side < 0 else plate[2] - 0.5, gate_y - 0.3,
                    plate[0] + 0.5 if side < 0 else stack[1], gate_y + 0.3)
        layout.stack("met2", "met4", stack[0], gate_y - 0.3, stack[1], gate_y + 0.3)
        bias = layout.place(device["gate_bias"], side * x_bias, y_pair, mirror=side > 0)
        upper = bias.pads(1)[0]
        lower = bias.pads(-1)[0]
        layout.rect("met2", side * x_bias - 0.3, gate_y - 0.25, side * x_bias + 0.3, upper[1] + 1.0)
        layout.via("met1", upper[0], upper[1] + 0.2, upper[2], upper[1] + 1.0)
        layout.stack("met1", "met4", upper[0] - 0.005, lower[1] + 0.5, upper[2] + 0.005, lower[1] + 1.3)
        layout.rect("met4", side * x_bias - 0.3, lower[1] + 0.5, side * x_bias + 0.3, y_cm + 2.9)
        rail(layout, kit.ring_strap(layout, [bias], "bottom"), side * rail_x)
    layout.rect("met4", -x_bias - 0.3, y_cm + 2.2, x_bias + 0.3, y_cm + 2.9)

    # common-mode sense resistors between the load rows, G between them
    ends = []
    for side in (-1, 1):
        unit = layout.place(device["sense"], side * (sense_length + 0.55), y_sense, mirror=side > 0, turn=1)
        ends.append(sorted((unit.pads(1)[0], unit.pads(-1)[0]),
                           key=lambda b: abs(b[0] + b[2])))
    (inner_p, outer_p), (inner_n, outer_n) = ends
    layout.rect("met1", min(inner_p[0], inner_n[0]), y_sense - 0.125, max(inner_p[2], inner_n[2]), y_sense + 0.125)
    layout.stack("met1", "met3", -0.3, y_sense - 0.3, 0.3, y_sense + 0.3)
    for end, net in ((outer_p, "XP"), (outer_n, "XN")):
        centre = (end[0] + end[2]) / 2
        layout.stack("met1", "met3", centre - 0.3, y_sense - 0.3, centre + 0.3, y_sense + 0.3)
        layout.riser(net, centre, y_sense - 0.3, y_load + 1.6)

    # power-down clamps, EN and ENB on met4
    tie3, _, gate3 = clamp(layout, device["clamp_p"], x_clamp3, y_cm + 1.1, False,
                              {"S": "VDD", "D": "VBP", "G": "EN"}, drop=1.5)
    tie4, drain4, gate4 = clamp(layout, device["clamp_p"], cm.right + 3.1, cm.bar[1][1] + 0.25, True,
                                   {"S": "VDD", "D": "G", "G": "EN"})
    tie1, drain1, gate1 = clamp(layout, device["clamp_n"], x_reference, y_upper - 12.0, True,
                                   {"S": "VSS", "D": "IBG", "G": "ENB"}, reach=2.5)
    tie2, drain2, gate2 = clamp(layout, device["clamp_n"], replica.x - 3.0, y_upper - 12.0, False,
                                   {"S": "VSS", "D": "REF", "G": "ENB"})
    layout.rect("met2", cm.bar[1][2] - 1.0, cm.bar[1][1], drain4[0] + 0.3, cm.bar[1][3])
    layout.landings.append(("IBG", drain1[0] - 0.3, drain1[1] - 0.3, drain1[0] + 0.3, drain1[1] + 0.3))
    layout.stack("met2", "met4", drain2[0] - 0.3, drain2[1] - 0.3, drain2[0] + 0.3, drain2[1] + 0.3)
    layout.rect("met4", drain2[0] - 0.3, drain2[1] - 0.3, x_bias + 0.3, drain2[1] + 0.3)
    layout.rect("met4", x_bias - 0.3, drain2[1] - 0.3, x_bias + 0.3, y_cm + 2.9)
    y_en, y_enb = y_cm - 2.8, -1.8
    for (x, y), bottom in ((gate3, y_en), (gate4, y_en), (gate1, y_enb), (gate2, y_enb)):
        layout.stack("met2", "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        layout.rect("met4", x - 0.3, bottom, x + 0.3, y + 0.3)
    layout.rect("met4", gate3[0] - 0.3, y_en, gate4[0] + 0.3, y_en + 0.6)
    layout.rect("met4", gate1[0] - 0.3, y_enb, gate2[0] + 0.3, y_enb + 0.6)

    # reference and bias wiring
    x_ref = reference.x + 1.0
    layout.stack("met2", "met4", x_ref - 0.3, y_cm - 0.3, x_ref + 0.3, y_cm + 0.3)
    layout.rect("met4", x_ref - 0.3, y_cm - 0.3, x_ref + 0.3, y_cm + 2.9)
    layout.stack("met2", "met4", x_bias - 0.3, replica.y + 0.75, x_bias + 0.3, replica.y + 1.25)
    layout.riser("REF", replica.x, replica.bar[-1][1] - 0.1, replica.bar[1][3] + 0.1)
    resistor_unit = layout.place(device["tail_resistor"], replica.x + 5.5, y_lower + 4.5)
    upper = resistor_unit.pads(1)[0]
    lower = resistor_unit.pads(-1)[0]
    layout.stack("met1", "met3", upper[0], upper[1] + 0.5, upper[2], upper[1] + 1.3)
    layout.riser("RT", resistor_unit.x, upper[1] + 0.5, replica.y - 0.75)
    rail(layout, (lower[0], lower[1] + 0.55, lower[2], lower[1] + 1.35), rail_x)
    rail(layout, kit.ring_strap(layout, [resistor_unit], "bottom"), rail_x)

    # input capacitors, a 2 x 2 cross with the bottom plate contacts outwards. The gates go on the
    # top plates, so the bottom plates' capacitance to the substrate loads the 50 ohm source and not
    # the gates.
    for x, y, mirror in ((-x_cap, y_upper, True), (x_cap, y_upper, False),
                         (-x_cap, y_lower, True), (x_cap, y_lower, False)):
        layout.place(device["input"], x, y, mirror=mirror)
    # GP on met4 through the middle, GN over it on met5
    layout.rect("met4", -inner - 0.9, high + 0.65, 0.3, high + 1.45)
    layout.rect("met4", -0.3, low - 1.35, 0.3, high + 1.45)
    layout.rect("met4", -0.3, low - 1.35, inner + 0.9, low - 0.55)
    layout.rect("met4", 1.0, high + 1.15, inner + 0.9, high + 2.75)
    layout.rect("met4", -inner - 0.9, low - 2.35, -1.0, low - 0.75)
    layout.via("met4", 1.0, high + 1.15, 2.6, high + 2.75)
    layout.via("met4", -2.6, low - 2.35, -1.0, low - 0.75)
    layout.rect("met5", 1.0, low - 2.35, 2.6, high + 2.75)
    layout.rect("met5", -2.6, low - 2.35, 2.6, low - 0.75)
    # INP on met3 through the middle, INN under it on met2
    layout.rect("met3", -inner - 0.5, high + 0.05, 0.3, high + 0.65)
    layout.rect("met3", -0.3, low - 0.65, 0.3, high + 0.65)
    layout.rect("met3", -0.3, low - 0.65, inner + 0.5, low - 0.05)
    layout.rect("met3", 2.0, high - 1.25, inner + 0.5, high + 0.35)
    layout.rect("met3", -inner - 0.5, low - 0.35, -2.0, low + 1.25)
    layout.via("met2", 2.1, high - 1.15, 2.7, high - 0.55)
    layout.via("met2", -2.7, low + 0.55, -2.1, low + 1.15)
    layout.rect("met2", 2.1, low + 0.55, 2.7, high - 0.55)
    layout.rect("met2", -2.7, low + 0.55, 2.7, low + 1.15)

    # risers between the rows, mirror images
    cap_top = y_upper + cap_y
    for side, (x_net, s_net, t_net) in ((-1, ("XP", "SP", "TP")), (1, ("XN", "SN", "TN"))):
        layout.riser(x_net, side * 6, y_pair + (1.25 if side < 0 else -0.75), y_load + 1.6)
        layout.riser(s_net, side * 6, y_cascode + 0.5, y_pair - 1.25)
        layout.riser(t_net, side * 6, y_tail - 0.25, y_cascode - 0.5)
    layout.riser("G", 0, y_cm - 2.5, y_sense + 0.3)
    layout.riser("VBP", x_vbp, y_cascode + 1.2, y_load + 2.5)
    layout.riser("IBG", x_ibg, drain1[1] - 0.4, y_cascode + 3.8)

    # GP and GN from the upper top plates on met4, two levels above the straps they cross
    for side, dy in ((-1, 0.5), (1, 1.5)):
        x = side * 10
        layout.rect("met4", x - 0.3, cap_top - 1.0, x + 0.3, y_pair + dy + 0.25)
        layout.stack("met2", "met4", x - 0.3, y_pair + dy - 0.25, x + 0.3, y_pair + dy + 0.25)

    # body ties: the lower NMOS rows meet the tail row, whose source strap reaches the rails
    for x in (cascode.left, cascode.right):
        layout.rect("met1", x - 0.145, tail.ties[1][1], x + 0.145, cascode.ties[0][3])
    for x in (pair.left, pair.right):
        layout.rect("met1", x - 0.145, cascode.ties[1][1], x + 0.145, pair.ties[0][3])
    for span in reference.ties:
        layout.rect("met1", span[2], span[1], cm.ties[0][0], span[3])
    for span in tail.ties + [tie1, tie3]:
        rail(layout, span, -rail_x)
    for span in tail.ties + replica.ties + [tie2, tie4]:
        rail(layout, span, rail_x)
    for x in (-rail_x, rail_x):
        layout.riser("VDD", x, y_cm - 3.8, y_load + 3.5, width=2.0)
        layout.riser("VSS", x, y_enb - 0.2, y_pair + 5.2, width=2.0)

    # ports, and G for the bench's probes
    for text, layer, x, y in (("VDD", "met3", -rail_x, y_load), ("VSS", "met3", -rail_x, y_tail),
                              ("XP", "met3", -6, y_cm - 2.0), ("XN", "met3", 6, y_cm - 2.0),
                              ("IBG", "met3", x_ibg, cap_top), ("G", "met3", 0, y_sense - 1.5),
                              ("INP", "met3", -x_cap - cap_x + 0.25, y_upper),
                              ("INN", "met3", x_cap + cap_x - 0.25, y_upper),
                              ("EN", "met4", -10, y_en + 0.3), ("ENB", "met4", 0, y_enb + 0.3)):
        layout.label(text, layer, x, y)

    layout.write()



if __name__ == "__main__":
    main()
