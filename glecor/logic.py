"""The sequencer's self-checking bench and its reset test, in Icarus.

Both benches are compiled with the kit's functional cell models, as for d_cosim, and run in
$SIGNOFF_DIR, or in the folder given as argument (make logic uses build/logic).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ROOT / "rtl" / "glecor_seq.sv"

# top, sources besides the RTL, summary lines, and those that must be positive
BENCHES = {
    "glecor_seq_tb": (["bench/glecor_seq_tb.sv", "bench/glecor_seq_ref.sv"],
                      ("checks", "gated_clock_edges", "wakes_i", "wakes_iq", "failures"),
                      ("checks", "wakes_i", "wakes_iq")),
    "glecor_seq_reset_tb": (["bench/glecor_seq_reset_tb.sv"], ("samples", "unknown_outputs"), ("samples",)),
}


class BenchError(Exception):
    pass


def summary(text, names, positives):
    """Counts from a bench's summary lines, each present exactly once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(r"\s*\w+\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"garbled summary line {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    for name in positives:
        if found[name] == 0:
            raise BenchError(f"{name} = 0, the bench checked nothing")
    return found


def run(top, folder):
    sources, names, positives = BENCHES[top]
    image = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image),
                       *(str(ROOT / source) for source in sources), str(RTL),
                       str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
    for step, command in (("iverilog", compile_command), ("vvp", ["vvp", "-n", str(image)])):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError(f"{step} is not installed") from None
        (folder / f"{top}.{step}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{step} failed on {top}:\n{done.stdout}{done.stderr}")
    return done.stdout, summary(done.stdout, names, positives)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top in BENCHES:
            text, counts = run(top, folder)
            for line in text.splitlines():
                if line.startswith(("mismatch", "unknown output")):
                    print(f"{top}: {line}")
            figures.update(counts)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
