"""The sequencer through the stock OpenROAD flow, timed at its slow and fast corners.

We run OpenROAD-flow-scripts on glecor_seq with flow/config.mk into a work folder, then time the
routed netlist with its extracted parasitics in OpenSTA, one session per corner with that corner's
Liberty alone and the committed constraints (5% derate). Run by the sign-off command in $SIGNOFF_DIR,
or by hand with the folder as argument (make flow uses build/flow).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "glecor_seq"
PLATFORM = "sky130hd"
VARIANT = "base"
CORES = 2
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
ANTENNA = re.compile(r"Found (\S+) (net|pin) violations\.")
ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")

STA_SCRIPT = """if {{[catch {{
    read_liberty {liberty}
    read_verilog {results}/6_final.v
    link_design {design}
    read_sdc {sdc}
    set_propagated_clock [all_clocks]
    read_spef {results}/6_final.spef
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay min_max -digits 4
}} message]}} {{
    puts "sta failed: $message"
    exit 1
}}
"""


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a number")
    return value


# report parsers

def slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA session's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        found[kind] = number(value, f"worst {kind} slack")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the report")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slack(timing):
    """Least setup or hold slack over the corners, from {corner: slacks(...)}."""
    if not timing:
        raise FlowError("no corner was timed")
    return min(min(found.values()) for found in timing.values())


def route_drc(text):
    """Violations left by the detailed router, from its DRC report (empty when there are none)."""
    count = len(DRC_ENTRY.findall(text))
    if count == 0 and text.strip():
        raise FlowError("the router's DRC report has text but no violation entries")
    return count


def antenna(text):
    """Net and pin antenna violations of the last check in the routing log."""
    found = {}
    for value, kind in ANTENNA.findall(text):
        if not value.isdigit():
            raise FlowError(f"antenna {kind} count {value!r} is not a whole number")
        found[kind] = int(value)
    if set(found) != {"net", "pin"}:
        raise FlowError("no antenna check in the routing log")
    return found


def electrical(text):
    """The flow's final slew, capacitance and fanout violation counts, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    counts = {}
    for key in ELECTRICAL:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"final metrics: {key} is {value!r}")
        counts[key.rsplit("__", 1)[1]] = value
    return counts


# running the flow

class Flow:
    def __init__(self, folder):
        home = os.environ.get("FLOW_HOME")
        if not home or not Path(home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
        self.home = Path(home)
        self.folder = Path(folder).resolve()
        self.results = self.stage("results")
        self.reports = self.stage("reports")
        self.logs = self.stage("logs")

    def stage(self, kind):
        return self.folder / kind / PLATFORM / DESIGN / VARIANT

    def make(self, *targets, log=None):
        command = ["make", "-f", str(self.home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={self.folder}", f"NUM_CORES={CORES}", *targets]
        if log is None:
            return subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        with open(log, "w") as out:
            return subprocess.run(command, cwd=self.folder, stdout=out, stderr=subprocess.STDOUT, text=True)

    def run(self):
        # A stale stage would let make skip the RTL or the constraints just changed.
        self.folder.mkdir(parents=True, exist_ok=True)
        for kind in ("logs", "objects", "reports", "results"):
            shutil.rmtree(self.stage(kind), ignore_errors=True)
        log = self.folder / "flow.log"
        if self.make("finish", log=log).returncode != 0:
            raise FlowError(f"the flow failed, see {log}")

    def liberty(self, corner):
        name = f"{corner.upper()}_LIB_FILES"
        done = self.make(f"print-{name}")
        match = re.search(rf"^{name}: (\S+)\s*$", done.stdout, re.M)
        if done.returncode != 0 or not match:
            raise FlowError(f"the flow gives no {name}")
        return match.group(1)

    def read(self, path):
        if not path.is_file():
            raise FlowError(f"missing {path}")
        return path.read_text()

    def timing(self, corner):
        for name in ("6_final.v", "6_final.spef"):
            self.read(self.results / name)
        script = self.folder / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(liberty=self.liberty(corner), results=self.results,
                                            design=DESIGN, sdc=SDC))
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=self.folder,
                              capture_output=True, text=True)
        (self.folder / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise FlowError(f"OpenSTA failed at the {corner} corner, see sta_{corner}.log")
        return slacks(done.stdout)

    def violations(self):
        counts = {"route_drc": route_drc(self.read(self.reports / "5_route_drc.rpt"))}
        for kind, value in antenna(self.read(self.logs / "5_2_route.log")).items():
            counts[f"antenna_{kind}s"] = value
        counts.update(electrical(self.read(self.logs / "6_report.json")))
        return counts


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow"))
    try:
        flow = Flow(folder)
        flow.run()
        timing = {corner: flow.timing(corner) for corner in CORNERS}
        counts = flow.violations()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, found in timing.items():
        for kind, value in found.items():
            print(f"{kind}_slack_{corner}_ns = {value:.4f}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"netlist: {flow.results / '6_final.v'}")
    print(f"slack_ns = {worst_slack(timing):.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
