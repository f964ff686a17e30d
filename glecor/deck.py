"""Composing runnable decks from the project's benches."""

import os
import re
from pathlib import Path

from glecor import spice
from glecor.spice import ROOT

CHANNEL = ROOT / "cir/glecor_channel.spice"
WINDOW = ROOT / "bench/window.inc"
LEAVES = ("glecor_bias", "glecor_gm", "glecor_quad", "glecor_tdrv", "glecor_integ", "glecor_obuf")


def resolved(path, root=ROOT):
    """A bench's text with $ROOT and other variables filled in, the bench folder's own includes written
    out in place and every other include made absolute, so it runs from any folder."""
    path = Path(path).resolve()
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text())

    def absolute(match):
        target = Path(os.path.expandvars(match[2]))
        target = target if target.is_absolute() else (path.parent / target).resolve()
        if target.parent == (Path(root) / "bench").resolve():
            return resolved(target, root)
        return f"{match[1]}{target}"

    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def linked_sequencer(text, folder):
    """The text with the sequencer's image linked into folder, since ngspice lowers the case of sim_args."""
    def link(match):
        place = Path(folder) / "sequencer"
        place.unlink(missing_ok=True)
        place.symlink_to(Path(match[2]))
        return f'{match[1]}./sequencer"'

    Path(folder).mkdir(parents=True, exist_ok=True)
    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)"', link, text)


def title_and_body(text, drop_leaves=False):
    """A bench's title line and the rest without its .end, for decks that put lines between them.
    With drop_leaves the bench's own includes of cir/ leave too, for decks that bring other cells."""
    if drop_leaves:
        text = re.sub(r"(?im)^\.include\s+\S*/cir/glecor_\w+\.spice\s*$", "", text)
    lines = text.split("\n")
    return lines[0], "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def corner_inputs(corner, folder, extracted=True):
    """The model header and the leaves' includes of one corner, written into folder as sign-off would give
    them to a command bench. With extracted every leaf comes from its merged extraction in build/merged
    (make merged)."""
    lines = []
    for cell in LEAVES:
        path = ROOT / ("build/merged" if extracted else "cir") / f"{cell}.spice"
        if not path.exists():
            raise spice.SimulationError(f"no netlist {path}: run make merged first")
        lines.append(f".include {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.models(corner))
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    return folder / "header.spice", folder / "cells.spice"


def channel_body(name="glecor_channel"):
    """One subcircuit of the channel file without the leaves, for decks that take the leaves from
    elsewhere: glecor_channel (the I path) or glecor_iq (the whole macro)."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", CHANNEL.read_text())
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} in {CHANNEL}")
    return found[0]


def window_deck(header, netlist, params, stop="40.1n", start="20n", end="40n", limit=None):
    """One correlation window with the given parameters; prints window_v, the differential output gained.
    limit, where given, is the step limit; the print step of 5 ps is the limit otherwise."""
    settings = "\n".join(f".param {name}={value}" for name, value in params.items())
    analysis = f".tran 5p {stop}" + (f" 0 {limit}" if limit else "")
    return f"""* one correlation window
.include {header}
.include {netlist}
{channel_body()}
{resolved(WINDOW)}
{settings}
{analysis}
.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
meas tran window_start find vd at={start}
meas tran window_finish find vd at={end}
let window_v = window_finish - window_start
echo "window_v = $&window_v"
.endc
.end
"""
