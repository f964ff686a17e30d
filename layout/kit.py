"""Device cells from the kit's own generators, drawn by Magic in batch, and the wiring rules that the
layout scripts share."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
GRID = 0.005

LAYER = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
         "met5": (72, 20)}
LABEL = {name: (layer, 5) for name, (layer, _) in LAYER.items()}
STACK = ("li", "met1", "met2", "met3", "met4", "met5")
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


@dataclass(frozen=True)
class Cut:
    layer: tuple
    size: float
    space: float
    below: float
    above: float


# Enclosures are the larger of each rule's two values on every side, which keeps the arrays legal in
# any direction.
CUT = {
    "li": Cut((67, 44), 0.17, 0.19, 0.0, 0.06),
    "met1": Cut((68, 44), 0.15, 0.17, 0.085, 0.085),
    "met2": Cut((69, 44), 0.2, 0.2, 0.085, 0.065),
    "met3": Cut((70, 44), 0.2, 0.2, 0.09, 0.065),
    "met4": Cut((71, 44), 0.8, 0.8, 0.19, 0.31),
}


class LayoutError(RuntimeError):
    """A device that Magic did not draw, or a schematic that can't be read."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a metal by name, corners in any order, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return x0, y0, x1, y1


def via(cell, lower, x0, y0, x1, y1):
    """Cuts from metal `lower` to the next one up, filling the rectangle, with both metals over it."""
    cut = CUT[lower]
    upper = STACK[STACK.index(lower) + 1]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    margin = max(cut.below, cut.above)
    columns = max(1, int((x1 - x0 - 2 * margin + cut.space) // (cut.size + cut.space)))
    rows = max(1, int((y1 - y0 - 2 * margin + cut.space) // (cut.size + cut.space)))
    pitch = cut.size + cut.space
    # the array's corner is snapped once, so every cut keeps the same pitch
    left = snap((x0 + x1) / 2 - (columns * pitch - cut.space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * pitch - cut.space) / 2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = snap(left + column * pitch), snap(bottom + row * pitch)
            cell.add(gdstk.rectangle((cx, cy), (snap(cx + cut.size), snap(cy + cut.size)),
                                     layer=cut.layer[0], datatype=cut.layer[1]))
    span = (min(x0, left - margin), min(y0, bottom - margin),
            max(x1, left + columns * pitch - cut.space + margin), max(y1, bottom + rows * pitch - cut.space + margin))
    rect(cell, lower, *widened(span, WIDTH[lower]))
    rect(cell, upper, *widened(span, WIDTH[upper]))
    return span


def widened(span, least):
    """A rectangle grown about its centre to at least a metal's minimum width each way."""
    x0, y0, x1, y1 = span
    grow_x, grow_y = max(0.0, least - (x1 - x0)) / 2, max(0.0, least - (y1 - y0)) / 2
    return x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias through every metal from `lower` up to `upper` over one rectangle."""
    first, last = STACK.index(lower), STACK.index(upper)
    for layer in STACK[first:last]:
        via(cell, layer, x0, y0, x1, y1)


def label(cell, text, layer, x, y):
    """A port name on a metal's label purpose, at a point on the shape that carries the net."""
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def generate(devices, folder):
    """{key: (device, {parameter: value})} -> {key: gdstk.Cell}, each drawn once by the kit's generator.

    The device is the generator's name without the library prefix, for example
    sky130_fd_pr__nfet_01v8 or sky130_fd_pr__res_high_po_0p35. Each is placed 1 mm from the last so
    the references in Magic's scratch cell come back in the order given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    keys = list(devices)
    lines = ["load scratch"]
    for index, key in enumerate(keys):
        device, parameters = devices[key]
        values = " ".join(f"{name} {value}" for name, value in parameters.items())
        lines += [f"box {index * 1000}um 0um {index * 1000}um 0um",
                  f"magic::gencell sky130::{device} d{index} {values}"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    (folder / "generate.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "generate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "devices.gds").exists():
        raise LayoutError(f"Magic failed, see {folder / 'generate.log'}")
    library = gdstk.read_gds(str(folder / "devices.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "scratch")
    placed = sorted(top.references, key=lambda reference: reference.origin[0])
    if len(placed) != len(keys):
        raise LayoutError(f"Magic drew {len(placed)} of {len(keys)} devices, see {folder / 'generate.log'}")
    return {key: reference.cell for key, reference in zip(keys, placed)}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)


def schematic(cell):
    """The instances of a leaf in cir/, with their nodes, model and numeric parameters."""
    path = ROOT / "cir" / f"{cell}.spice"
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        text = raw.split(" $ ")[0].strip()
        if text.lower().startswith(f".subckt {cell}"):
            inside = True
        elif text.lower().startswith(".ends"):
            inside = False
        elif inside and text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif inside and text and not text.startswith("*"):
            lines.append(text)
    if not lines:
        raise LayoutError(f"{path} holds no subcircuit {cell}")
    instances = []
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                name, value = word.split("=", 1)
                try:
                    parameters[name.lower()] = float(value)
                except ValueError:
                    raise LayoutError(f"{path}: {words[0]} has {word}") from None
        instances.append(Instance(words[0], positional[:-1], positional[-1], parameters))
    return {instance.name.lower(): instance for instance in instances}


def finger(instance):
    """Width of one finger of a schematic MOSFET, on the grid that the generator needs."""
    w, fingers = instance.parameters["w"], int(instance.parameters.get("nf", 1))
    value = snap(w / fingers)
    if abs(value * fingers - w) > 0.01 * w:
        raise LayoutError(f"{instance.name}: w = {w} does not split into {fingers} fingers on the grid")
    return value


def write(top, path):
    """The top cell and everything under it as GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
