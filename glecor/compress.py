"""Input at 1 dB compression of the integrated output at 1 GHz.

The echo phase that peaks the window is found at 5 mV from two windows 90 degrees apart, and the
amplitude is then bisected at that phase. Run by the sign-off command as a command bench: it takes the
models from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR.
"""

import math
import os
from pathlib import Path

from glecor import deck, measure, spice

SMALL = 5e-3
HIGH = 100e-3
STEPS = 5

# A 20 ps step limit gives the 1 dB point within 0.1% of a 5 ps one, in a third of the time.
STEP_LIMIT = "20p"


class Window:
    def __init__(self, header, netlist, folder, freq=1e9):
        self.header, self.netlist, self.folder, self.freq = header, netlist, Path(folder), freq
        self.count = 0

    def __call__(self, amplitude, phase):
        self.count += 1
        text = deck.window_deck(self.header, self.netlist, {"amp": f"{amplitude:.6g}", "phase": f"{phase:.4f}", "freq": f"{self.freq:.6g}"},
                                 limit=STEP_LIMIT)
        log = spice.run(text, self.folder, f"window{self.count}")
        return spice.figures(log, ("window_v",))["window_v"]


def p1db(window):
    v0, v90 = window(SMALL, 0.0), window(SMALL, 90.0)
    phase = measure.phase_deg(v0, v90)
    small_gain = measure.correlation_gain(v0, v90, SMALL)
    point, tried, bound = measure.compression_point(lambda amplitude: abs(window(amplitude, phase)) / amplitude,
                                                    SMALL, HIGH, small_gain, steps=STEPS)
    return {"small_gain_vv": small_gain, "phase_deg": phase, "p1db_mv": point * 1e3, "p1db_is_bound": int(bound)}, tried


def main():
    window = Window(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    found, tried = p1db(window)
    for amplitude, gain in tried:
        print(f"tried {amplitude * 1e3:.3f} mV: {gain:.4g} V/V")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
