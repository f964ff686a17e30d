"""The first window's gain after a supply ramp under power-down, from every node at one rail.

The wake bench is run with its supply ramped from 0 V while PD is high and every node of both channels
held at VSS or at VDD by .ic (no uic, so the first point is solved with the nodes held). PD then falls
at 10 ns as in the wake bench, and the first window after READY is set against the fourth. Each rail is
a bench of its own (`python -m glecor.ramp vss|vdd`), run by the sign-off command as a command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import re
import sys
from pathlib import Path

from glecor import deck, post, spice, startup

WAKE = spice.ROOT / "bench/wake.sp"
RAMP = "VDD vdd 0 pwl(0 0 8n {vdd})"

# both instances of the wake bench, powered up, for the list of their nodes
NODES = """VDD vdd 0 {vdd}
IREF vdd iref 20u
IREF90 vdd iref90 20u
VEN en 0 {vdd}
VENQ enq 0 0
VREADY ready 0 0
VRSTI rsti 0 {vdd}
VTPL tpl 0 0
VTPLQ tplq 0 0
RINP inp 0 50
RINN inn 0 50
RINP90 inp90 0 50
RINN90 inn90 0 50
xdut vdd 0 inp inn tpl tplq iref en enq rsti ready outp outn outqp outqn glecor_iq
xdut90 vdd 0 inp90 inn90 tpl iref90 en rsti ready outp90 outn90 glecor_channel
.control
op
print all
.endc"""


def bodies():
    return f"{deck.channel_body()}\n{deck.channel_body('glecor_iq')}"


def ramped(text, header, netlist):
    """The wake bench with the supply ramped, the models and cells of the sign-off run, and no .end.
    The run stops at the end of the fourth window, since the closing reset serves only the O common
    mode's figure, which is left out."""
    if not re.search(r"(?m)^VDD vdd 0 \{vdd\}\s*$", text):
        raise spice.SimulationError("the wake bench has no plain VDD source to ramp")
    text = re.sub(r"(?m)^VDD vdd 0 \{vdd\}\s*$", RAMP, text)
    text, count = re.subn(r"(?m)^.*\bocm\w*\b.*\n", "", text)
    if not count:
        raise spice.SimulationError("the wake bench has no O common-mode lines to leave out")
    last = re.search(r"(?m)^meas tran e4 find vd at=(\d+(?:\.\d+)?)n\s*$", text)
    if not last:
        raise spice.SimulationError("the wake bench has no end of its fourth window")
    end = f"{float(last[1]) + 0.1:g}n"

    # From nodes held at VDD with the supply at 0 V, .tran 5p stops at once with "timestep too small".
    # A print step of 0.1 ns with the wake bench's own step limit starts, and keeps the windows as
    # fine as there.
    stop = re.search(r"(?m)^\.tran\s+5p\s+(\S+)\s+0\s+(\S+)\s*$", text)
    if not stop:
        raise spice.SimulationError("the wake bench has no .tran 5p line with a step limit")
    text = text.replace(stop[0], f".tran 0.1n {end} 0 {stop[2]}")
    title, body = deck.title_and_body(text, drop_leaves=True)
    return f"{title}\n.include {header}\n.include {netlist}\n{bodies()}\n{body}\n"


def held(nodes, level):
    """.ic lines for every node, at one level."""
    return "\n".join(f".ic v({node})={level}" for node in nodes)


def main(argv):
    if len(argv) != 1 or argv[0] not in ("vss", "vdd"):
        sys.exit("usage: python -m glecor.ramp vss|vdd")
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    level = 0.0 if argv[0] == "vss" else float(os.environ["SIGNOFF_VDD"])
    circuit = f".include {header}\n.include {netlist}\n{bodies()}\n{NODES}"
    nodes = [node for node in startup.node_names(header, netlist, folder, circuit) if node.startswith(("xdut.", "xdut90."))]
    if not any(node.startswith("xdut90.") for node in nodes):
        raise spice.SimulationError("the operating point listed no node of the 90 degree channel")
    text = ramped(deck.linked_sequencer(deck.resolved(WAKE), folder), header, netlist)
    log = spice.run(f"{text}\n{held(nodes, level)}\n.end\n", folder, f"ramp_{argv[0]}", minutes=60)
    found = post.figures("wake", log)
    print(f"nodes_held = {len(nodes)}")
    print(f"first_gain_vv = {found['first_gain_vv']:.5g}")
    print(f"gain_error_pct = {found['gain_error_pct']:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
