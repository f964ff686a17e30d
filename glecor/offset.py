"""The zero-input offset of one mismatch sample of the channel, broken into its terms.

`python -m glecor.offset [--seed N] [--corner tt]` runs the offset window (no echo, template at 1 GHz)
with the kit's mismatch models and one fixed seed, and meters the quad's differential drain current on
its way into the integrator. Two runs without mismatch inject a differential current of +-1 uA at D and
give the integrator's own transimpedance over the window. The terms are then:

- followers: OUTP - OUTN less OP - ON at the end of the window;
- reset residue: OP - ON as the window opens;
- quad: the window's mean differential drain current times the integrator's transimpedance, which with
  the template running is mostly the switches' charge pumping, since the sources' mismatch averages out;
- integrator sinks and sources: what the window adds at O beyond the quad's share.

The same sample is run once more with READY low, so the quad holds one phase and its sources'
mismatch shows as a current of its own, for comparison.
"""

import argparse
import re
import sys

from glecor import deck, spice

WINDOW_START, WINDOW_END = 20e-9, 40e-9
INJECTED = 1e-6
CAPACITANCE = 2.1e-12


def metered_channel(plus="{inject/2}", minus="{-inject/2}"):
    """The channel with zero-volt meters between the quad's drains and the integrator, and a
    differential current source at the integrator's side, set by the parameter inject unless other
    source values are given."""
    text = deck.channel_body()
    pattern = r"(?m)^(xinteg VDD VSS )DP DN "
    if not re.search(pattern, text):
        raise spice.SimulationError("the channel's integrator line is not as expected")
    text = re.sub(pattern, r"\1DPM DNM ", text)
    meters = f"VMDP DP DPM 0\nVMDN DN DNM 0\nIINJP VSS DPM {plus}\nIINJN VSS DNM {minus}\n"
    return text.replace("\n.ends", f"\n{meters}.ends", 1)


def window_run(corner, mismatch, seed, folder, name, inject=0.0, ready=True):
    models = spice.models(corner, mismatch=mismatch)
    window = deck.resolved(deck.WINDOW)
    if not ready:
        window = re.sub(r"(?m)^VREADY ready_s 0 \{vdd\}$", "VREADY ready_s 0 0", window)
    text = f"""* offset window, {name}
{models}
.include {spice.ROOT / 'cir/glecor_channel.spice'}
{metered_channel().replace('.subckt glecor_channel', '.subckt glecor_metered', 1)}
{window.replace(' glecor_channel', ' glecor_metered')}
.param amp=0 inject={inject:g}
.tran 5p {WINDOW_END * 1e9 + 0.1:g}n
.control
save v(outp) v(outn) v(xdut.op) v(xdut.on) i(v.xdut.vmdp) i(v.xdut.vmdn)
run
let vd = v(outp) - v(outn)
let vo = v(xdut.op) - v(xdut.on)
let iq = i(v.xdut.vmdp) - i(v.xdut.vmdn)
meas tran out_start find vd at={WINDOW_START:g}
meas tran out_end find vd at={WINDOW_END:g}
meas tran o_start find vo at={WINDOW_START:g}
meas tran o_end find vo at={WINDOW_END:g}
meas tran iq_mean avg iq from={WINDOW_START:g} to={WINDOW_END:g}
echo "out_end_v = $&out_end"
echo "o_start_v = $&o_start"
echo "o_end_v = $&o_end"
echo "iq_mean_a = $&iq_mean"
.endc
.end
"""
    init = [f"set rndseed={seed}"] if mismatch else []
    log = spice.run(text, folder, name, init=init)
    return spice.figures(log, ("out_end_v", "o_start_v", "o_end_v", "iq_mean_a"))


def terms(sample, plus, minus):
    """Offset terms in mV from the mismatch sample and the two injected nominal runs."""
    transimpedance = ((plus["o_end_v"] - plus["o_start_v"]) - (minus["o_end_v"] - minus["o_start_v"])) / (2 * INJECTED)
    if not transimpedance > 0:
        raise spice.SimulationError(f"the integrator's transimpedance came out {transimpedance:g} ohm")
    window = sample["o_end_v"] - sample["o_start_v"]
    quad = transimpedance * sample["iq_mean_a"]
    found = {
        "total": sample["out_end_v"],
        "followers": sample["out_end_v"] - sample["o_end_v"],
        "reset_residue": sample["o_start_v"],
        "quad": quad,
        "integrator": window - quad,
    }
    return {name: value * 1e3 for name, value in found.items()}, transimpedance


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.offset")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args(argv)
    folder = spice.ROOT / "build/offset" / f"{args.corner}_seed{args.seed}"
    sample = window_run(args.corner, True, args.seed, folder, "sample")
    static = window_run(args.corner, True, args.seed, folder, "static", ready=False)
    plus = window_run(args.corner, False, 0, folder, "plus", inject=INJECTED)
    minus = window_run(args.corner, False, 0, folder, "minus", inject=-INJECTED)
    found, transimpedance = terms(sample, plus, minus)
    print(f"transimpedance_kohm = {transimpedance / 1e3:.4g}")
    print(f"window_over_capacitance_kohm = {(WINDOW_END - WINDOW_START) / CAPACITANCE / 1e3:.4g}")
    print(f"quad_current_running_ua = {sample['iq_mean_a'] * 1e6:.4g}")
    print(f"quad_current_static_ua = {static['iq_mean_a'] * 1e6:.4g}")
    for name, value in found.items():
        print(f"{name}_mv = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
