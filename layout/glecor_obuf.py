"""glecor_obuf: the native output followers over their sinks, strapped on met1 to met3."""

from layout import kit

CELL = "glecor_obuf"

VSS_TIE = {"S": "VSS", "D": "VSS", "G": "VSS", "dummy": True}
ROW_GAP = 2.0
CLAMP_GAP = 1.5
RISER = 0.6
PORT_MARGIN = 2.0

# track heights over each row's centre line
SINK_TRACKS = {"VSS": (1.05, -1.05), "OUTP": (0.35,), "OUTN": (-0.35,)}
FOLLOWER_TRACKS = {"VDD": (4.6, -4.6), "OP": (2.4,), "OUTP": (0.6,), "OUTN": (-0.6,), "ON": (-2.4,)}


def draw_devices(parts):
    """Each distinct device once, keyed by its part in the layout."""
    parts.alike("XM2", "XM3")
    parts.alike("XM4", "XM5")
    keys = {
        "follower": parts.units("XM4", 2),
        "follower_dummy": parts.mos("XM4", 1),
        "sink": parts.units("XM2", 2),
        "sink_dummy": parts.mos("XM2", 1),
        "diode": parts.mos("XM1"),
        "clamp": parts.mos("XM6"),
    }
    devices = parts.draw()
    return {name: devices[key] for name, key in keys.items()}


def sinks(layout, devices, y):
    """The sinks as A B diode B A, dummies at the ends, gates on bars above and below."""
    outp = (devices["sink"], {"S": "VSS", "D": "OUTP", "G": "IBO"})
    outn = (devices["sink"], {"S": "VSS", "D": "OUTN", "G": "IBO"})
    diode = (devices["diode"], {"S": "VSS", "D": "IBO", "G": "IBO"})
    dummy = (devices["sink_dummy"], VSS_TIE)
    row = kit.Row(layout, [dummy, outp, outn, diode, outn, outp, dummy], 0.0, y)
    row.bars("IBO")

    # diode drain up to its gate bar
    drain = row.units[3].stripes()[1]
    layout.rect("met1", drain[0], drain[3] - 0.1, drain[2], row.bar[1][1] + 0.1)

    for net, heights in SINK_TRACKS.items():
        for dy in heights:
            row.straps(net, dy, height=0.45)
    return row


def followers(layout, devices, y):
    """The followers as A B B A, dummies at the ends, each unit's gate on its own strip.

    VDD takes the outer stripes of each unit, so the gate strips between the units run beside
    VDD and not beside the other side's output, and the outputs see less junction."""
    outp = (devices["follower"], {"S": "VDD", "D": "OUTP", "G": "OP"})
    outn = (devices["follower"], {"S": "VDD", "D": "OUTN", "G": "ON"})
    dummy = (devices["follower_dummy"], VSS_TIE)
    row = kit.Row(layout, [dummy, outp, outn, outn, outp, dummy], 0.0, y)
    row.gates()
    for net, heights in FOLLOWER_TRACKS.items():
        for dy in heights:
            row.straps(net, dy, gates=net in ("OP", "ON"))
    return row


def clamp(layout, device, row):
    """The power-down clamp right of the sink row, holding IBO at VSS while ENB is high."""
    x = row.right + CLAMP_GAP + device.frame.x1
    _, pad, enb = kit.side_clamp(layout, device, x, row.y, row.ties[1])

    # drain on IBO, over to the end of the upper gate bar on met2
    bar = row.bar[1]
    layout.rect("met2", bar[2] - 0.5, bar[1], pad[2], bar[3])
    layout.rect("met2", pad[0], pad[1], pad[2], bar[3])
    return enb


def main():
    layout = kit.Layout(CELL)
    devices = draw_devices(kit.Parts(CELL))

    # floorplan, bottom up: sinks with their clamp, then followers
    sink_half = devices["sink"].frame.y1
    follower_half = devices["follower"].frame.y1
    sink = sinks(layout, devices, 0.0)
    follower = followers(layout, devices, sink_half + ROW_GAP + follower_half)
    enb = clamp(layout, devices["clamp"], sink)

    bottom = sink.ring.y0 - PORT_MARGIN
    top = follower.ring.y1 + PORT_MARGIN

    # Outputs down to the bottom edge and inputs up to the top one, in mirror-image columns. The
    # outputs run over the middle VDD stripe of the inner followers, which lies over a VSS stripe
    # of the sinks, and the inputs over the dummies, so no column couples one side of the pair to
    # the other. The two risers of a pair span the same height.
    out_x = -follower.units[2].stripes()[2].cx
    in_x = -follower.units[0].x
    out_top = follower.y + FOLLOWER_TRACKS["OUTP"][0] + 0.5
    in_bottom = follower.y + FOLLOWER_TRACKS["ON"][0] - 0.5
    for side, output, gate in ((-1, "OUTP", "OP"), (1, "OUTN", "ON")):
        layout.riser(output, side * out_x, bottom, out_top, width=RISER)
        layout.riser(gate, side * in_x, in_bottom, top, width=RISER)

    # VDD down the axis, over both of its tracks
    layout.riser("VDD", 0.0, follower.y + FOLLOWER_TRACKS["VDD"][1] - 0.5, top, width=1.0)

    # rings of both rows joined at the ends, VSS on met1
    for edge in (sink.left, sink.right):
        layout.rect("met1", edge - 0.3, sink.ties[1][1], edge + 0.3, follower.ties[0][3])

    # pins
    layout.label("VSS", "met1", sink.ties[0].cx, sink.ties[0].cy)
    layout.label("VDD", "met3", 0.0, top - 0.3)
    for side, output, gate in ((-1, "OUTP", "OP"), (1, "OUTN", "ON")):
        layout.label(output, "met3", side * out_x, bottom + 0.3)
        layout.label(gate, "met3", side * in_x, top - 0.3)
    ibo = sink.bar[-1]
    layout.label("IBO", "met2", ibo[0] + 0.3, (ibo[1] + ibo[3]) / 2)
    layout.label("ENB", "met1", enb.cx, enb.y0 + 0.1)

    # EN drives nothing here, but every port needs a labelled shape
    en = layout.rect("met1", enb.x1 + 0.6, enb.y0, enb.x1 + 1.1, enb.y0 + 0.5)
    layout.label("EN", "met1", en.cx, en.cy)

    layout.write()


if __name__ == "__main__":
    main()
