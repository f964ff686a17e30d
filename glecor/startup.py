"""Start-up of the channel's common modes after a supply ramp under power-down.

Two runs: every node starting at VSS, and every node starting at VDD. The starting levels are set with
.ic and no uic, so ngspice solves the first point with those nodes held and then lets them go. The time
from release until the transconductor and integrator common modes stay within 10 mV of their final
values is the figure, and it is set against the READY time that the sequencer's counts give. Run by the
sign-off command as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import re
from pathlib import Path

from glecor import deck, measure, spice

RELEASE = 100e-9
RUN_AFTER = 600e-9
TOLERANCE = 0.01
STIMULUS = spice.ROOT / "bench/startup.inc"

CLOCK_PERIOD = 10e-9
SYNC_CYCLES = 2


def wake_counts(macro=spice.ROOT / "bench/macro.inc"):
    """CNT_BIAS and CNT_CM as the macro benches give them to the sequencer."""
    match = re.search(r"(?m)^\.param\s+cnt_bias=(\d+)\s+cnt_cm=(\d+)\s*$", Path(macro).read_text())
    if not match:
        raise spice.SimulationError(f"{macro} gives no cnt_bias and cnt_cm")
    return int(match[1]), int(match[2])


def ready_after_release(macro=spice.ROOT / "bench/macro.inc"):
    """READY's time after PD falls, from the wake-up counts that the macro benches give the sequencer."""
    return (SYNC_CYCLES + sum(wake_counts(macro))) * CLOCK_PERIOD


PROBES = {"gm": ("xdut.xp", "xdut.xn"), "integ": ("xdut.op", "xdut.on")}
FORCED = {"vdd", "en", "ready", "rsti", "tpl", "iref"}


def body(header, netlist):
    return f".include {header}\n.include {netlist}\n{deck.channel_body()}\n{STIMULUS.read_text()}\n"


def node_names(header, netlist, folder, circuit=None):
    """Every node of the powered-up channel, or of the circuit given, from an operating point."""
    circuit = circuit or f"{body(header, netlist)}\n.control\nalterparam release=0\nreset\nop\nprint all\n.endc"
    text = f"""* node list
{circuit}
.end
"""
    log = spice.run(text, folder, "nodes")
    names = re.findall(r"(?m)^\s*([a-z_][\w.#\[\]]*)\s*=\s*[-+0-9.e]+\s*$", log)
    nodes = [name for name in names if "#" not in name and not name.startswith(("i(", "@")) and name not in FORCED]
    if not any(name.startswith("xdut.") for name in nodes):
        raise spice.SimulationError("the operating point listed no node of the channel")
    return nodes


def waveform_run(header, netlist, folder, name, initial):
    saves = " ".join(f"v({node})" for pair in PROBES.values() for node in pair)
    text = f"""* start-up from every node at {name}
{body(header, netlist)}
{initial}
.tran 0.1n {(RELEASE + RUN_AFTER) * 1e9:.1f}n
.control
save {saves}
run
wrdata {name}.txt {saves}
.endc
.end
"""
    spice.run(text, folder, name)
    rows = spice.read_wrdata(Path(folder) / f"{name}.txt", 2 * 2 * len(PROBES))
    times, columns = rows[:, 0], rows[:, 1::2]
    settled = {}
    for index, block in enumerate(PROBES):
        common = (columns[:, 2 * index] + columns[:, 2 * index + 1]) / 2
        settled[block] = measure.settle_time(times, common, TOLERANCE, start=RELEASE)
    return settled


def main():
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    nodes = node_names(header, netlist, folder)
    worst = 0.0
    for name, level in (("vss", 0.0), ("vdd", vdd)):
        initial = "\n".join(f".ic v({node})={level}" for node in nodes)
        for block, seconds in waveform_run(header, netlist, folder, name, initial).items():
            print(f"settle_{block}_from_{name}_ns = {seconds * 1e9:.4g}")
            worst = max(worst, seconds)
    print(f"nodes_set = {len(nodes)}")
    ready = ready_after_release()
    print(f"ready_after_release_ns = {ready * 1e9:.4g}")
    print(f"settle_ns = {worst * 1e9:.4g}")
    print(f"margin_ns = {(ready - worst) * 1e9:.4g}")


if __name__ == "__main__":
    main()
