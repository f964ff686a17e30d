"""Device sizes in cir/ from gm/ID targets and the device tables.

`python -m glecor.size` sets w and nf of every device in TARGETS from its gm/ID, L and drain current,
and ad, as, pd and ps of every MOSFET in the leaves from its w and nf. `--check` changes nothing and
fails if a leaf differs from what the tables give. Run `make tables` first.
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


TARGETS = {}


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
        if not reader.fieldnames or not {"l_um", "vgs", "id_per_um", "gm_id"} <= set(reader.fieldnames):
            raise SizeError(f"{path} lacks the columns l_um, vgs, id_per_um, gm_id")
        for row in reader:
            try:
                values = [float(row[key]) for key in ("l_um", "vgs", "id_per_um", "gm_id")]
            except (TypeError, ValueError):
                raise SizeError(f"{path}: unreadable row {row}") from None
            if not all(map(math.isfinite, values)) or values[2] <= 0 or values[3] <= 0:
                raise SizeError(f"{path}: bad values in row {row}")
            rows.setdefault(values[0], []).append(values[1:])
    table = {}
    for length, points in rows.items():
        points.sort()
        gm_id = np.array([point[2] for point in points])
        density = np.array([point[1] for point in points])
        # walk down from the highest VGS while gm/ID still rises, which stops short of subthreshold ripples
        gm_id, density = gm_id[::-1], density[::-1]
        rising = np.nonzero(np.diff(gm_id) <= 0)[0]
        stop = rising[0] + 1 if len(rising) else len(gm_id)
        gm_id, density = gm_id[:stop], density[:stop]
        if len(gm_id) < 10:
            raise SizeError(f"{path}: gm/ID does not fall steadily with VGS at L = {length}")
        table[length] = (gm_id, density)
    if not table:
        raise SizeError(f"{path} holds no rows")
    return table


def density(table, gm_id, length):
    """Drain current per um of width at this gm/ID and L, interpolated in log density (and in L between rows)."""
    lengths = sorted(table)
    if not lengths[0] <= length <= lengths[-1]:
        raise SizeError(f"L = {length} um lies outside the table's {lengths[0]} to {lengths[-1]} um")

    def at(row_length):
        ratios, densities = table[row_length]
        if not ratios[0] <= gm_id <= ratios[-1]:
            raise SizeError(f"gm/ID {gm_id} is out of reach at L = {row_length} um ({ratios[0]:.3g} to {ratios[-1]:.3g})")
        return math.log(np.interp(gm_id, ratios, densities))

    below = max(value for value in lengths if value <= length)
    above = min(value for value in lengths if value >= length)
    if below == above:
        return math.exp(at(below))
    share = (math.log(length) - math.log(below)) / (math.log(above) - math.log(below))
    return math.exp((1 - share) * at(below) + share * at(above))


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


def sized(cell, text, tables):
    """The leaf's text with the sizes that the targets and tables give."""
    lines, seen = [], set()
    for line in text.split("\n"):
        match = MOSFET.match(line)
        if match:
            target = TARGETS.get((cell, match[1].lower()))
            if target:
                if target.device != match[2].lower():
                    raise SizeError(f"{cell} {match[1]} is a {match[2]}, not a {target.device}")
                seen.add(match[1].lower())
                line = _set(_set(_set(line, "w", width(tables[target.device], target)), "l", target.length), "nf", target.fingers)
            w, fingers = _get(line, "w"), int(_get(line, "nf"))
            for key, value in junctions(w, fingers).items():
                line = _set(line, key, round(value, 4))
        lines.append(line)
    missing = sorted(instance for (owner, instance) in TARGETS if owner == cell and instance not in seen)
    if missing:
        raise SizeError(f"{cell} has no device {', '.join(missing)}")
    return "\n".join(lines)


def main(argv):
    check = "--check" in argv
    tables = {device: load_table(TABLES / f"{device}.csv") for device in ("nfet_01v8", "pfet_01v8")}
    changed = []
    for cell in LEAVES:
        path = ROOT / "cir" / f"{cell}.spice"
        text = path.read_text()
        new = sized(cell, text, tables)
        if new != text:
            changed.append(path.name)
            if not check:
                path.write_text(new)
    for (cell, instance), target in sorted(TARGETS.items()):
        w = width(tables[target.device], target)
        print(f"{cell} {instance}: gm/ID {target.gm_id:g}, L {target.length:g} um, {target.current * 1e6:g} uA, "
              f"nf {target.fingers} -> w {w:g} um")
    if check and changed:
        sys.exit(f"the sizes in {', '.join(changed)} differ from what the tables give: run python -m glecor.size")
    print(("checked" if check else "sized") + f" {len(LEAVES)} leaves, {len(changed)} {'differ' if check else 'changed'}")


if __name__ == "__main__":
    main(sys.argv[1:])
