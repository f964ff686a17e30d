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
            "phase_deg": measure.phase_deg(values["v0_hi"], values["v90_hi"]), **_currents(values, ("",))}


# the meters of the transconductor's two tail sinks and the quad's two sources, as the corr and iq
# benches print them, in A
CURRENTS = {"tail": ("ma", 1e3), "quad": ("ua", 1e6)}


def _meters(paths):
    return tuple(f"{branch}{path}_{half}_a" for path in paths for branch in CURRENTS for half in "pn")


def _currents(values, paths):
    """Each path's tail current in mA and quad source current in uA."""
    found = {}
    for path in paths:
        for branch, (unit, scale) in CURRENTS.items():
            halves = (values[f"{branch}{path}_p_a"], values[f"{branch}{path}_n_a"])
            found[f"{branch}{'_' + path if path else ''}_{unit}"] = scale * measure.branch_current(*halves)
    return found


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


# bias lines that a power-down clamp holds, in both paths, as the sleep bench prints them
HELD_LOW = ("iref", "vcn", *(f"{line}{path}" for path in ("", "q")
                             for line in ("ibg", "ref", "ibin", "ibo", "nbias", "ncas", "cgate", "cmfb", "foldp")))
HELD_HIGH = ("pg", "vcp", *(f"{line}{path}" for path in ("", "q") for line in ("vbp", "g", "ibq", "ibip", "pbias", "pcas")))


def sleep(values):
    """The clamped line farthest from its rail in power-down, in mV."""
    supply = values["supply_v"]
    distances = {f"low_{line}": abs(values[f"low_{line}"]) for line in HELD_LOW}
    distances |= {f"high_{line}": abs(supply - values[f"high_{line}"]) for line in HELD_HIGH}
    return {"clamp_mv": 1000 * max(distances.values())}


def _paths(values, setting, band):
    return {path: measure.path_response(values[f"{path}_{setting}_0_{band}"], values[f"{path}_{setting}_90_{band}"],
                                        values[f"{path}_{setting}_zero_{band}"]) for path in "iq"}


def iq(values):
    amplitude = values["amp_v"]
    quadrature = _paths(values, "quad", "hi")
    found = {f"gain_{path}_vv": measure.correlation_gain(response.real, response.imag, amplitude)
             for path, response in quadrature.items()}
    for band, name in (("hi", "1g"), ("lo", "100m")):
        same = _paths(values, "match", band)
        found[f"match_db_{name}"], found[f"match_deg_{name}"] = measure.path_match(same["i"], same["q"])
    found["quad_error_deg"] = measure.quadrature_error_deg(quadrature["i"], quadrature["q"])
    low = _paths(values, "quad", "lo")
    found["quad_error_100m_deg"] = measure.quadrature_error_deg(low["i"], low["q"])
    return found | _currents(values, ("", "q"))


def iq_mismatch(values):
    same = _paths(values, "match", "hi")
    decibels, degrees = measure.path_match(same["i"], same["q"])
    return {"match_db_1g": decibels, "match_deg_1g": degrees}


def _windows(settings, bands):
    return tuple(f"{path}_{setting}_{window}_{band}" for path in "iq" for setting in settings
                 for window in ("zero", "0", "90") for band in bands)


NEEDS = {
    corr: ("amp_v", "v0_hi", "v90_hi", "v0_lo", "v90_lo", *_meters(("",))),
    typ: ("amp_v", "v0", "v90"),
    wake: ("amp_v", "v0_w1", "v90_w1", "v0_w3", "v90_w3", "v0_w4", "v90_w4"),
    sleep: ("supply_v", *(f"low_{line}" for line in HELD_LOW), *(f"high_{line}" for line in HELD_HIGH)),
    iq: ("amp_v",) + _windows(("match", "quad"), ("hi", "lo")) + _meters(("", "q")),
    iq_mismatch: _windows(("match",), ("hi",)),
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
