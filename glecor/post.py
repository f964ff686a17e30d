"""Figures computed from what a bench deck printed.

Run as `python -m glecor.post BENCH [LOG]`. The log defaults to run.log in $SIGNOFF_DIR, where the
sign-off command leaves each run of a deck.
"""

import os
import sys
from pathlib import Path

from glecor import measure, spice


def corr(values):
    amplitude = values["amp_v"]
    high = measure.correlation_gain(values["v0_hi"], values["v90_hi"], amplitude)
    low = measure.correlation_gain(values["v0_lo"], values["v90_lo"], amplitude)
    return {"gain_vv": high, "gain_100m_vv": low, "flatness_db": measure.flatness_db(high, low),
            "phase_deg": measure.phase_deg(values["v0_hi"], values["v90_hi"])}


def typ(values):
    return {"gain_vv": measure.correlation_gain(values["v0"], values["v90"], values["amp_v"])}


def wake(values):
    amplitude = values["amp_v"]
    first = measure.correlation_gain(values["v0_w1"], values["v90_w1"], amplitude)
    before = measure.correlation_gain(values["v0_w3"], values["v90_w3"], amplitude)
    settled = measure.correlation_gain(values["v0_w4"], values["v90_w4"], amplitude)
    return {"first_gain_vv": first, "settled_gain_vv": settled,
            "gain_error_pct": abs(measure.gain_error_pct(first, settled)),
            "settled_drift_pct": measure.windows_agree_pct(before, settled)}


NEEDS = {
    corr: ("amp_v", "v0_hi", "v90_hi", "v0_lo", "v90_lo"),
    typ: ("amp_v", "v0", "v90"),
    wake: ("amp_v", "v0_w1", "v90_w1", "v0_w3", "v90_w3", "v0_w4", "v90_w4"),
}
BENCHES = {function.__name__: function for function in NEEDS}


def figures(bench, log_text):
    function = BENCHES[bench]
    values = spice.figures(log_text, NEEDS[function])
    return function(values)


def main(argv):
    if not argv or argv[0] not in BENCHES:
        sys.exit(f"usage: python -m glecor.post {{{'|'.join(BENCHES)}}} [LOG]")
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    for name, value in figures(argv[0], log.read_text()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
