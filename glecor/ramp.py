"""The first window's gain after a supply ramp under power-down, from every node at VSS and at VDD.

The wake bench is run twice more with its supply ramped from 0 V while PD is high and every node of both
channels held at one rail by .ic (no uic, so the first point is solved with the nodes held). PD then falls
at 10 ns as in the wake bench, and the first window after READY is set against the fourth. Run by the
sign-off command as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import re
from pathlib import Path

from glecor import deck, post, spice, startup

WAKE = spice.ROOT / "bench/wake.sp"
RAMP = "VDD vdd 0 pwl(0 0 8n {vdd})"


def ramped(text, header, netlist):
    """The wake bench with the supply ramped, the models and cells of the sign-off run, and no .end."""
    if not re.search(r"(?m)^VDD vdd 0 \{vdd\}\s*$", text):
        raise spice.SimulationError("the wake bench has no plain VDD source to ramp")
    text = re.sub(r"(?m)^VDD vdd 0 \{vdd\}\s*$", RAMP, text)

    # From nodes held at VDD with the supply at 0 V, .tran 5p stops at once with "timestep too small".
    # A print step of 0.1 ns with a 5 ps step limit starts, and keeps the windows as fine as before.
    stop = re.search(r"(?m)^\.tran\s+5p\s+(\S+)\s*$", text)
    if not stop:
        raise spice.SimulationError("the wake bench has no .tran 5p line")
    text = text.replace(stop[0], f".tran 0.1n {stop[1]} 0 5p")
    title, body = deck.title_and_body(text, drop_leaves=True)
    return f"{title}\n.include {header}\n.include {netlist}\n{deck.channel_body()}\n{body}\n"


def held(nodes, level):
    """.ic lines for every node of both channels, the 0 and the 90 degree one, at one level."""
    lines = []
    for node in nodes:
        lines.append(f".ic v({node})={level}")
        if node.startswith("xdut."):
            lines.append(f".ic v(xdut90.{node[5:]})={level}")
    return "\n".join(lines)


def main():
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    nodes = [node for node in startup.node_names(header, netlist, folder) if node.startswith("xdut.")]
    text = ramped(deck.linked_sequencer(deck.resolved(WAKE), folder), header, netlist)
    worst = 0.0
    for name, level in (("vss", 0.0), ("vdd", vdd)):
        log = spice.run(f"{text}\n{held(nodes, level)}\n.end\n", folder, f"ramp_{name}", minutes=60)
        found = post.figures("wake", log)
        print(f"first_gain_from_{name}_vv = {found['first_gain_vv']:.5g}")
        print(f"gain_error_from_{name}_pct = {found['gain_error_pct']:.4g}")
        worst = max(worst, found["gain_error_pct"])
    print(f"nodes_held = {len(nodes)}")
    print(f"gain_error_pct = {worst:.4g}")


if __name__ == "__main__":
    main()
