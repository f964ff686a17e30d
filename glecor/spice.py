"""Running ngspice from the project's own scripts."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                   r"Unable to open|could not find a valid modelname|failed!$", re.M)


CORNERS = {
    "tt": ("tt", None, 1.8, 27),
    "ss_cold": ("ss", "high", 1.62, 0),
    "ss_hot": ("ss", "high", 1.62, 85),
    "ff_hot": ("ff", "low", 1.98, 85),
}

# crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    "ff_lowv_hot": ("ff", "low", 1.62, 85),
    "ff_lowv_cold_highrc": ("ff", "high", 1.62, 0),
    "ss_highv_cold_lowrc": ("ss", "low", 1.98, 0),
    "ss_hot_lowrc": ("ss", "low", 1.62, 85),
    "ff_hot_highrc": ("ff", "high", 1.98, 85),
}
CORNERS |= CROSSINGS


def _section(path, name):
    """A section of the kit's library as plain include lines, which load far faster than its .lib call."""
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner="tt", mismatch=False):
    """Model, temperature and supply lines for one of the project's corners."""
    process, passives, vdd, temp = CORNERS[corner]
    text = "\n".join(_section(KIT_LIB, process + ("_mm" if mismatch else "")))
    if passives:
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return f"{text}\n.temp {temp}\n.param vdd={vdd}\n"


class SimulationError(RuntimeError):
    """ngspice failed, or left out a figure that was asked for."""


def run(deck, folder, name="run", minutes=30, init=()):
    """Run a deck in folder and return its log. Any error line in the log raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: {bad[0] if bad else f'exit code {done.returncode}'}")
    return log


def figures(log, names=()):
    """The 'name = number' lines of a log, last value kept. Every name asked for must be there."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """A wrdata file as an array of rows, every value finite and every row of the given width."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns:
            raise SimulationError(f"{path}:{number}: {len(values)} values, not {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return table
