"""Each path's first window after READY in I and Q mode, from one macro on the sequencer."""

import os
from pathlib import Path

from glecor import deck, measure, spice

WINDOWS = spice.ROOT / "bench/iq.inc"
WAKE = spice.ROOT / "bench/iq_wake.sp"

# TPLQ a quarter period late, so the Q path reads the 90 degree projection in the same window
PEAK = """.tran 20p 30.1n
.control
save v(outp) v(outn) v(outqp) v(outqn)
alterparam window_start = 10n
alterparam late = 1
reset
run
let vi = v(outp) - v(outn)
let vq = v(outqp) - v(outqn)
meas tran i_start find vi at=10n
meas tran i_end find vi at=30n
meas tran q_start find vq at=10n
meas tran q_end find vq at=30n
let i_window = i_end - i_start
let q_window = q_end - q_start
echo "i_window = $&i_window"
echo "q_window = $&q_window"
.endc"""


def peak_deck(header, netlist):
    """One window of the powered-up macro in quadrature operation, echo at 0 degrees."""
    _, body = deck.title_and_body(deck.resolved(WINDOWS))
    return (f"* glecor iq wake: settled peak of both paths\n.include {header}\n.include {netlist}\n"
            f"{deck.channel_body('glecor_iq')}\n{body}\n{PEAK}\n.end\n")


def peak_phase(log):
    """Echo phase in degrees at which the paths peak when settled, from the peak deck's log."""
    values = spice.figures(log, ("i_window", "q_window"))
    return measure.phase_deg(values["i_window"], values["q_window"])


def wake_deck(header, netlist, phase, folder):
    """The iq wake bench with the echo at phase, and the models and cells of the sign-off run."""
    title, body = deck.title_and_body(deck.linked_sequencer(deck.resolved(WAKE), folder), drop_leaves=True)
    if "{phase}" not in body:
        raise spice.SimulationError(f"{WAKE} takes no echo phase")
    return (f"{title}\n.include {header}\n.include {netlist}\n{deck.channel_body('glecor_iq')}\n{body}\n"
            f".param phase={phase:.4f}\n.end\n")


def figures(log, phase):
    values = spice.figures(log, ("amp_v", "ready_ns", "ready_margin_ns") + tuple(
        f"{path}_{window}" for path in "iq" for window in ("first", "settled", "settled_90")))
    if values["ready_margin_ns"] <= 0:
        raise spice.SimulationError(f"the first window opens {-values['ready_margin_ns']:.1f} ns before READY")
    found = {"ready_ns": values["ready_ns"], "ready_margin_ns": values["ready_margin_ns"], "echo_phase_deg": phase}
    alignments = []
    for path in "iq":
        first, settled, turned = (values[f"{path}_{window}"] for window in ("first", "settled", "settled_90"))
        error, alignment = measure.one_window_error_pct(first, settled, turned)
        settled_gain = measure.correlation_gain(settled, turned, values["amp_v"])
        found[f"gain_{path}_settled_vv"] = settled_gain
        found[f"gain_{path}_first_vv"] = settled_gain * (1 + error / 100)
        found[f"gain_error_{path}_pct"] = abs(error)
        found[f"alignment_{path}_deg"] = alignment
        alignments.append(abs(alignment))
    found["alignment_deg"] = max(alignments)
    return found


# A window gives one projection of a path's response, and a second macro taking the echo at 90 degrees
# would double the run. So we find the echo phase at which both paths peak when settled, from one
# window of the powered-up macro in quadrature operation, whose quadrature error is a tenth of a
# degree or less, and run the wake with the echo there. The first window over the settled window at
# that phase is then the gain ratio to second order in the phase that the first window moves by.
# With the echo within 3 degrees of the settled peak, which the wake bench's last window checks, a
# first window that moves by 1.5 degrees reads at most 0.2% off.
def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    phase = peak_phase(spice.run(peak_deck(header, netlist), folder, "peak", minutes=20))
    log = spice.run(wake_deck(header, netlist, phase, folder), folder, "wake", minutes=60)
    for name, value in figures(log, phase).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
