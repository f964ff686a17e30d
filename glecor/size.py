"""Device sizes in cir/ from gm/ID targets and the device tables.

`python -m glecor.size` sets w, l and nf of every device in TARGETS from its gm/ID, L and drain current
(a mirror copy takes its master's finger), the template drivers' last two stages from the inverter
table's edges, and ad, as, pd and ps of every MOSFET in the leaves from its w and nf. `--check` changes nothing and fails if a leaf differs from what the tables give. Run
`make tables` first.
"""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glecor.spice import ROOT

TABLES = ROOT / "build/tables"
LEAVES = ("glecor_bias", "glecor_gm", "glecor_quad", "glecor_tdrv", "glecor_integ", "glecor_obuf")
GRID_UM = 0.01
MIN_FINGER_UM = 0.42
DIFFUSION_UM = 0.29


@dataclass(frozen=True)
class Target:
    device: str
    gm_id: float
    length: float
    current: float
    fingers: int


@dataclass(frozen=True)
class Follow:
    """A mirror copy: the master's device, L and finger width, with fingers of its own."""
    master: str
    fingers: int


N, P, NLVT, PLVT, NATIVE = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"

# gm/ID is read at the tables' bias (VDS 0.9 V, source on its rail), so a cascode or switch whose
# source sits off the rail works a little above or below its figure here.


def _pair(first, second, target):
    return {first: target, second: target}


TARGETS = {
    "glecor_gm": {
        **_pair("xm1", "xm2", Target(N, 15, 0.2, 1.2e-3, 24)),
        "xmr": Follow("xm1", 2),
        **_pair("xm5", "xm6", Target(N, 12, 0.3, 1.2e-3, 60)),
        "xmt0": Follow("xm5", 1),
        "xmt1": Follow("xm5", 1),
        **_pair("xm3", "xm4", Target(NLVT, 17.5, 0.3, 1.2e-3, 60)),
        "xmc0": Follow("xm3", 1),
        "xmc1": Follow("xm3", 1),
        **_pair("xm7", "xm8", Target(PLVT, 6, 0.5, 1.0e-3, 50)),
        **_pair("xm9", "xm10", Follow("xm7", 10)),
        **{f"xmp{unit}": Follow("xm7", 1) for unit in range(6)},
    },
    "glecor_quad": {
        # The sources' VSD follows VDD - S while the diode sits at its VSG, so they are long enough to
        # hold the ratio within 4% from 1.62 to 1.98 V, at low gm/ID to keep their drains small on S.
        **_pair("xm1", "xm2", Target(PLVT, 4.5, 1.0, 200e-6, 10)),
        "xm0": Follow("xm1", 1),
        **{f"xm{switch}": Target(P, 11.5, 0.15, 200e-6, 8) for switch in range(3, 7)},
    },
    "glecor_integ": {
        # The CMFB's share of the sinks is a third of their current, so it covers the mismatch of the
        # sources, the sinks and the quad between them, and their drift over the corners.
        **_pair("xm16", "xm17", Target(N, 11, 2, 313e-6, 16)),
        "xm4": Follow("xm16", 3),
        **_pair("xm18", "xm19", Target(N, 14, 0.3, 390e-6, 6)),
        **_pair("xm20", "xm21", Target(N, 13, 0.25, 190e-6, 2)),
        # Regular PMOS sources, whose threshold matches nearly twice as well as the lvt device's at this
        # area. Their drains keep the same room, since the cascode replica sets it.
        **_pair("xm22", "xm23", Target(P, 8.5, 2, 190e-6, 24)),
        "xm6": Follow("xm22", 4),
        **_pair("xm24", "xm25", Target(PLVT, 11.5, 0.5, 190e-6, 20)),
        "xm1": Target(N, 9.5, 1, 20e-6, 1),
        "xm5": Target(N, 9.5, 1, 33e-6, 2),
        **{name: Target(N, 9.5, 1, 10e-6, 1) for name in ("xm13", "xm33", "xm34", "xm35")},
        "xm2": Target(PLVT, 7.5, 1, 20e-6, 1),
        "xm3": Target(PLVT, 7.5, 1, 60e-6, 4),
        **{name: Target(PLVT, 7.5, 1, 10e-6, 1) for name in ("xm7", "xm10")},
        "xm37": Follow("xm2", 3),
        **{name: Target(NATIVE, 9.5, 0.9, 10e-6, 1) for name in ("xm30", "xm31", "xm32")},
        **_pair("xm38", "xm39", Target(PLVT, 8, 0.5, 30e-6, 1)),
        **_pair("xm40", "xm41", Target(N, 8, 2, 30e-6, 1)),
        **_pair("xm42", "xm43", Follow("xm41", 3)),
    },
    "glecor_obuf": {
        # The sinks' noise current reaches the ADC through the followers' output resistance, so the
        # sinks run at low gm/ID (as far as their saturation at the lowest O allows) and the
        # followers at high gm/ID, close to the 101 um that the native model's bins allow.
        "xm1": Target(N, 8, 1, 20e-6, 1),
        **_pair("xm2", "xm3", Follow("xm1", 6)),
        **_pair("xm4", "xm5", Target(NATIVE, 16, 0.9, 120e-6, 8)),
    },
    "glecor_bias": {
        "xmnr1": Target(N, 14.5, 1, 20e-6, 2),
        **{name: Follow("xmnr1", 2) for name in ("xmni1", "xmnp1", "xmnq1", "xmnip1", "xmnqq1", "xmnipq1")},
        "xmnr2": Target(N, 14.5, 0.5, 20e-6, 1),
        **{name: Follow("xmnr2", 1) for name in ("xmni2", "xmnq2", "xmnip2", "xmnqq2", "xmnipq2")},
        "xmpr1": Target(PLVT, 7.5, 1, 20e-6, 2),
        **{name: Follow("xmpr1", 2) for name in ("xmpn1", "xmpg1", "xmpin1", "xmpo1", "xmpgq1", "xmpinq1", "xmpoq1")},
        "xmpr2": Target(PLVT, 9.5, 1, 20e-6, 4),
        **{name: Follow("xmpr2", 4) for name in ("xmpg2", "xmpin2", "xmpo2", "xmpgq2", "xmpinq2", "xmpoq2")},
    },
}
DEVICES = (N, P, NLVT, PLVT, NATIVE)

# signal-path devices whose fT is printed at their bias
SIGNAL_PATH = {"glecor_gm": ("xm1",), "glecor_quad": ("xm3",), "glecor_integ": ("xm20",), "glecor_obuf": ("xm4",)}

# Template driver taper, from the unit inverter's 20 to 80 % edges at ss_hot. The lines fall fast and
# rise slowly, so both switches of a pair conduct for a moment at every edge and S never floats.
INVERTER = TABLES / "inverter.csv"
EDGE_CORNER = "ss_hot"
OUTPUT_FALL_PS = 60
OUTPUT_RISE_PS = 85
PREDRIVER_EDGE_PS = 100
OUTPUT_FINGER_UM = 4.0
PREDRIVER_P_FINGERS = 2
TEMPLATE_WIRE_FF = 25
UNIT_GATE_UM = 3.0
DRIVERS = {"output": ("xmp4n", "xmp4p", "xmn4n", "xmn4p"), "predriver": ("xmp3n", "xmp3p", "xmn3n", "xmn3p")}


class SizeError(ValueError):
    """A table or a leaf that can't be sized."""


def load_table(path):
    """{length: (gm/ID ascending, current density per um)} on the strong-inversion side of the peak gm/ID."""
    path = Path(path)
    if not path.exists():
        raise SizeError(f"no table {path}: run make tables")
    rows = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"l_um", "vgs", "id_per_um", "gm_id", "ft_ghz"} <= set(reader.fieldnames):
            raise SizeError(f"{path} lacks the columns l_um, vgs, id_per_um, gm_id, ft_ghz")
        for row in reader:
            try:
                values = [float(row[key]) for key in ("l_um", "vgs", "id_per_um", "gm_id", "ft_ghz")]
            except (TypeError, ValueError):
                raise SizeError(f"{path}: unreadable row {row}") from None
            if not all(map(math.isfinite, values)) or min(values[2:]) <= 0:
                raise SizeError(f"{path}: bad values in row {row}")
            rows.setdefault(values[0], []).append(values[1:])
    table = {}
    for length, points in rows.items():
        points.sort()
        gm_id = np.array([point[2] for point in points])
        density = np.array([point[1] for point in points])
        ft = np.array([point[3] for point in points])
        # walk down from the highest VGS while gm/ID still rises, which stops short of subthreshold ripples
        gm_id, density, ft = gm_id[::-1], density[::-1], ft[::-1]
        rising = np.nonzero(np.diff(gm_id) <= 0)[0]
        stop = rising[0] + 1 if len(rising) else len(gm_id)
        gm_id, density, ft = gm_id[:stop], density[:stop], ft[:stop]
        if len(gm_id) < 10:
            raise SizeError(f"{path}: gm/ID does not fall steadily with VGS at L = {length}")
        table[length] = (gm_id, density, ft)
    if not table:
        raise SizeError(f"{path} holds no rows")
    return table


def _in_length(table, gm_id, length, column):
    """A column of the table at this gm/ID and L, interpolated in log value (and in log L between rows)."""
    lengths = sorted(table)
    if not lengths[0] <= length <= lengths[-1]:
        raise SizeError(f"L = {length} um lies outside the table's {lengths[0]} to {lengths[-1]} um")

    def at(row_length):
        ratios = table[row_length][0]
        if not ratios[0] <= gm_id <= ratios[-1]:
            raise SizeError(f"gm/ID {gm_id} is out of reach at L = {row_length} um ({ratios[0]:.3g} to {ratios[-1]:.3g})")
        return math.log(np.interp(gm_id, ratios, table[row_length][column]))

    below = max(value for value in lengths if value <= length)
    above = min(value for value in lengths if value >= length)
    if below == above:
        return math.exp(at(below))
    share = (math.log(length) - math.log(below)) / (math.log(above) - math.log(below))
    return math.exp((1 - share) * at(below) + share * at(above))


def density(table, gm_id, length):
    """Drain current per um of width at this gm/ID and L."""
    return _in_length(table, gm_id, length, 1)


def ft_ghz(table, gm_id, length):
    """Transit frequency at this gm/ID and L, at the tables' bias."""
    return _in_length(table, gm_id, length, 2)


def width(table, target):
    """Total width in um for a target, each finger on the grid and no narrower than the kit allows."""
    if target.fingers < 1 or target.current <= 0:
        raise SizeError(f"{target}: fingers and current must be positive")
    finger = target.current / density(table, target.gm_id, target.length) / target.fingers
    finger = max(MIN_FINGER_UM, round(finger / GRID_UM) * GRID_UM)
    return round(finger * target.fingers, 4)


def junctions(w, fingers):
    """ad, as, pd, ps with drains on the inner strips and sources on the outer ones."""
    finger = w / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drains * finger * DIFFUSION_UM, "as": sources * finger * DIFFUSION_UM,
            "pd": 2 * drains * (finger + DIFFUSION_UM), "ps": 2 * sources * (finger + DIFFUSION_UM)}


MOSFET = re.compile(r"(?i)^(x\S+)\s.*\bsky130_fd_pr__([np]fet\w*)\b")


def _set(line, key, value):
    text = f"{value:.4g}" if isinstance(value, float) else str(value)
    pattern = re.compile(rf"(?i)(?<=\s){key}\s*=\s*\S+")
    if not pattern.search(line.split(" $ ")[0]):
        raise SizeError(f"no {key}= on the line: {line.strip()}")
    return pattern.sub(f"{key}={text}", line, count=1)


def _get(line, key):
    match = re.search(rf"(?i)(?<=\s){key}\s*=\s*([-+0-9.eE]+)", line.split(" $ ")[0])
    if not match:
        raise SizeError(f"no {key}= on the line: {line.strip()}")
    return float(match[1])


def resolve(targets, tables):
    """{instance: (device, L, w, fingers)} for a cell's targets, copies after their masters."""
    sizes = {}
    for instance, target in targets.items():
        if isinstance(target, Target):
            if target.device not in tables:
                raise SizeError(f"{instance}: no table for {target.device}")
            sizes[instance] = (target.device, target.length, width(tables[target.device], target), target.fingers)
    for instance, target in targets.items():
        if isinstance(target, Follow):
            master = targets.get(target.master)
            if not isinstance(master, Target) or target.fingers < 1:
                raise SizeError(f"{instance} follows {target.master}, which has no gm/ID target of its own")
            device, length, w, fingers = sizes[target.master]
            sizes[instance] = (device, length, round(w / fingers * target.fingers, 4), target.fingers)
    return sizes


def load_inverter(path, corner=EDGE_CORNER):
    """(fanouts, fall edges, rise edges, input capacitance of the unit inverter) at one corner."""
    path = Path(path)
    if not path.exists():
        raise SizeError(f"no table {path}: run make tables")
    rows = []
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"corner", "fanout", "tf_ps", "tr_ps", "cin_ff"} <= set(reader.fieldnames):
            raise SizeError(f"{path} lacks the columns corner, fanout, tf_ps, tr_ps, cin_ff")
        for row in reader:
            if row["corner"] != corner:
                continue
            try:
                values = [float(row[key]) for key in ("fanout", "tf_ps", "tr_ps", "cin_ff")]
            except (TypeError, ValueError):
                raise SizeError(f"{path}: unreadable row {row}") from None
            if not all(map(math.isfinite, values)) or min(values) <= 0:
                raise SizeError(f"{path}: bad values in row {row}")
            rows.append(values)
    if len(rows) < 2:
        raise SizeError(f"{path} holds fewer than two fanouts at {corner}")
    rows.sort()
    fanouts, falls, rises, inputs = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(falls) <= 0) or np.any(np.diff(rises) <= 0):
        raise SizeError(f"{path}: edges do not slow with fanout at {corner}")
    return fanouts, falls, rises, float(np.mean(inputs))


def fanout_for(edge_ps, fanouts, edges):
    """Fanout at which the unit inverter's edge takes edge_ps, interpolated in the table."""
    if not edges[0] <= edge_ps <= edges[-1]:
        raise SizeError(f"an edge of {edge_ps} ps lies outside the table's {edges[0]:.3g} to {edges[-1]:.3g} ps")
    return float(np.interp(edge_ps, edges, fanouts))


def driver_sizes(inverter, switch_width):
    """{instance: (device, L, w, fingers)} of the template drivers' last two stages, both lines alike.

    A stage's NMOS is the unit's 1 um scaled to meet the fall edge into its load, and its PMOS the
    unit's 2 um scaled to meet the rise edge. Loads are counted in unit-inverter inputs.
    """
    fanouts, falls, rises, unit_ff = inverter
    gate_ff_per_um = unit_ff / UNIT_GATE_UM
    load = (2 * switch_width * gate_ff_per_um + TEMPLATE_WIRE_FF) / unit_ff
    n_out = math.ceil(load / fanout_for(OUTPUT_FALL_PS, fanouts, falls) / OUTPUT_FINGER_UM)
    p_out = math.ceil(2 * load / fanout_for(OUTPUT_RISE_PS, fanouts, rises) / OUTPUT_FINGER_UM)
    output = ((N, 0.15, n_out * OUTPUT_FINGER_UM, n_out), (P, 0.15, p_out * OUTPUT_FINGER_UM, p_out))
    load = (n_out + p_out) * OUTPUT_FINGER_UM * gate_ff_per_um / unit_ff
    n_pre = max(MIN_FINGER_UM, round(load / fanout_for(PREDRIVER_EDGE_PS, fanouts, falls) / GRID_UM) * GRID_UM)
    p_finger = 2 * load / fanout_for(PREDRIVER_EDGE_PS, fanouts, rises) / PREDRIVER_P_FINGERS
    p_finger = max(MIN_FINGER_UM, round(p_finger / GRID_UM) * GRID_UM)
    predriver = ((N, 0.15, round(n_pre, 4), 1), (P, 0.15, round(p_finger * PREDRIVER_P_FINGERS, 4), PREDRIVER_P_FINGERS))
    sizes = {}
    for stage, sized_pair in (("output", output), ("predriver", predriver)):
        for index, instance in enumerate(DRIVERS[stage]):
            sizes[instance] = sized_pair[index % 2]
    return sizes


def cell_sizes(cell, tables, inverter):
    """Every size that the targets, and for the template drivers the edge table, give a leaf."""
    sizes = resolve(TARGETS.get(cell, {}), tables)
    if cell == "glecor_tdrv":
        switch = resolve(TARGETS["glecor_quad"], tables)["xm3"]
        sizes |= driver_sizes(inverter, switch[2])
    return sizes


def sized(cell, text, tables, targets=None, sizes=None):
    """The leaf's text with the sizes that the targets and tables give, or with sizes given whole."""
    if sizes is None:
        sizes = resolve(TARGETS.get(cell, {}) if targets is None else targets, tables)
    lines, seen = [], set()
    for line in text.split("\n"):
        match = MOSFET.match(line)
        if match:
            instance = match[1].lower()
            if instance in sizes:
                device, length, w, fingers = sizes[instance]
                if device != match[2].lower():
                    raise SizeError(f"{cell} {match[1]} is a {match[2]}, not a {device}")
                seen.add(instance)
                line = _set(_set(_set(line, "w", w), "l", length), "nf", fingers)
            w, fingers = _get(line, "w"), int(_get(line, "nf"))
            for key, value in junctions(w, fingers).items():
                line = _set(line, key, round(value, 4))
        lines.append(line)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizeError(f"{cell} has no device {', '.join(missing)}")
    return "\n".join(lines)


def main(argv):
    check = "--check" in argv
    tables = {device: load_table(TABLES / f"{device}.csv") for device in DEVICES}
    inverter = load_inverter(INVERTER)
    changed = []
    for cell in LEAVES:
        path = ROOT / "cir" / f"{cell}.spice"
        text = path.read_text()
        sizes = cell_sizes(cell, tables, inverter)
        new = sized(cell, text, tables, sizes=sizes)
        if new != text:
            changed.append(path.name)
            if not check:
                path.write_text(new)
        targets = TARGETS.get(cell, {})
        for instance, (device, length, w, fingers) in sizes.items():
            target = targets.get(instance)
            if isinstance(target, Target):
                intent = f"gm/ID {target.gm_id:g}, {target.current * 1e6:g} uA"
                if instance in SIGNAL_PATH.get(cell, ()):
                    intent += f", fT {ft_ghz(tables[device], target.gm_id, length):.3g} GHz"
            elif isinstance(target, Follow):
                intent = f"copy of {target.master}"
            else:
                intent = f"template edge at {EDGE_CORNER}"
            print(f"{cell} {instance}: {device}, {intent}, L {length:g} um, nf {fingers} -> w {w:g} um")
    if check and changed:
        sys.exit(f"the sizes in {', '.join(changed)} differ from what the tables give: run python -m glecor.size")
    print(("checked" if check else "sized") + f" {len(LEAVES)} leaves, {len(changed)} {'differ' if check else 'changed'}")


if __name__ == "__main__":
    main(sys.argv[1:])
