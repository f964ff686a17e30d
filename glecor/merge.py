"""Magic's extraction of a drawn leaf with the fingers of each transistor merged into one instance.

`python -m glecor.merge CELL ...` reads build/extracted/CELL.spice, which `signoff extract` writes, and
writes build/merged/CELL.spice. Magic gives every gate finger an instance of its own, which made the
channel's benches six to eight times slower than the schematic. Fingers with the same model, L and
finger width between the same gate, bulk and pair of diffusion nets become one instance with nf
fingers, the summed width and the summed junction areas and perimeters. Every other line, the
parasitic capacitors among them, is kept as it is. The sign-off command matches the merged netlist
against the schematic and against Magic's capacitance before it simulates it.
"""

import re
import sys
from pathlib import Path

from glecor.spice import ROOT

SOURCE = ROOT / "build/extracted"
TARGET = ROOT / "build/merged"
MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\s+(.*)$", re.I)
JUNCTIONS = ("ad", "pd", "as", "ps")


class MergeError(ValueError):
    """A line of the extraction that can't be read as Magic writes it."""


def parameters(text, line):
    found = {}
    for word in text.split():
        name, _, value = word.partition("=")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"unreadable parameter {word!r} in: {line}") from None
    missing = {"w", "l", *JUNCTIONS} - set(found)
    if missing:
        raise MergeError(f"no {', '.join(sorted(missing))} in: {line}")
    return found


def merged(text):
    """The netlist with parallel fingers merged, in the order of each device's first finger."""
    groups, order, lines = {}, [], []
    for line in text.splitlines():
        match = MOSFET.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        if values.get("nf", 1) != 1 or "m" in values:
            raise MergeError(f"a finger is expected, not: {line}")
        ends = (drain, source)
        key = (model.lower(), values["l"], values["w"], gate, bulk, frozenset(ends))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "w": 0.0, "l": values["l"], "nf": 0, **{junction: 0.0 for junction in JUNCTIONS}}
            order.append(key)
            lines.append(key)
        device = groups[key]
        flipped = drain != device["nets"][0] and drain != source
        device["w"] += values["w"]
        device["nf"] += 1
        device["ad"] += values["as" if flipped else "ad"]
        device["pd"] += values["ps" if flipped else "pd"]
        device["as"] += values["ad" if flipped else "as"]
        device["ps"] += values["pd" if flipped else "ps"]
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        device = groups[line]
        nets = " ".join(device["nets"])
        junctions = " ".join(f"{junction}={device[junction]:.6g}" for junction in JUNCTIONS)
        out.append(f"{device['name']} {nets} {device['model']} w={device['w']:.6g} l={device['l']:.6g} "
                   f"nf={device['nf']} {junctions}")
    return "\n".join(out) + "\n"


def main(cells):
    if not cells:
        sys.exit("usage: python -m glecor.merge CELL ...")
    TARGET.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = SOURCE / f"{cell}.spice"
        if not source.exists():
            sys.exit(f"no extraction {source}: run signoff extract first")
        text = source.read_text()
        result = merged(text)
        (TARGET / f"{cell}.spice").write_text(result)
        before = sum(1 for line in text.splitlines() if MOSFET.match(line))
        after = sum(1 for line in result.splitlines() if MOSFET.match(line))
        print(f"{cell}: {before} fingers into {after} transistors")


if __name__ == "__main__":
    main(sys.argv[1:])
