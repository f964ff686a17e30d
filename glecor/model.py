"""The error model's bench and commands: its figures against the transistors, and its plots.

`python -m glecor.model bench` is the model bench of the sign-off. `fit --corner C` and `profile
--corner C` fit the model at one corner into build/model/C and draw its range profile and gain.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from glecor import deck, measure, spice
from glecor import model_runs as runs
from glecor.model_profile import PROFILE_DELAYS, PULSE_COUNT, envelope, peak, range_profile
from glecor.model_terms import (BREAKDOWN_FREQUENCY, Model, ModelError, Railed, SignalPath, best_stretch, match,
                                quadrature_error, whole_periods_stretch, wrapped)

AMPLITUDE = runs.AMPLITUDE
PLOT_FREQUENCIES = (100e6, 200e6, 300e6, 500e6, 700e6, 1e9, 1.25e9, 1.5e9)
OUT = spice.ROOT / "build/model"


# figures of the I path

def model_figures(model, frequency=1e9, low=100e6):
    v0, v90 = (model.window_output(frequency, AMPLITUDE, phase) for phase in (0, 90))
    high, low_gain = model.gain(frequency), model.gain(low)
    flatness = {"flatness_db": measure.flatness_db(high, low_gain)} if high > 0 and low_gain > 0 else {}
    return {
        "gain_vv": high,
        "window_gain_vv": measure.correlation_gain(v0, v90, AMPLITUDE),
        "gain_100m_vv": low_gain,
        **flatness,
        "gm_eff_ms": abs(model.transconductance(frequency)) * 1e3,
        "share_ratio": model.share_ratio(frequency),
        "eta": model.eta(frequency),
        "eta_100m": model.eta(low),
        "c_eff_pf": model.c_eff * 1e12,
        "r_out_kohm": model.r_out / 1e3,
        "tau_ns": model.tau * 1e9,
        "t_out_ns": model.t_out * 1e9,
        "t_reset_ns": model.t_reset * 1e9,
        "leakage": model.leak,
        "window_ns": model.effective_window * 1e9,
        **({"i_os_ua": model.i_os * 1e6} if model.effective_window > 0 else {}),
        "noise_nv": model.noise_density(500e6) * 1e9,
        "noise_out_mv": model.output_noise(500e6) * 1e3,
        **{f"noise_{block.removeprefix('x')}_nv": value * 1e9 for block, value in model.noise_blocks.items()},
        "noise_front_end_nv": model.front_end_density() * 1e9,
        "noise_followers_mv": math.sqrt(2) * model.follower_rms * 1e3,
        "window_noise_mv": model.window_noise() * 1e3,
        **({"window_noise_nv": model.window_noise_density() * 1e9} if model.gain(BREAKDOWN_FREQUENCY) > 0 else {}),
        "delay_ps": wrapped(model.peak_phase_deg(frequency) / 360 / frequency, frequency) * 1e12,
    }


def comparison(model, v0, v90, frequency=1e9):
    """Model against the transistor windows: the error is taken on what the windows measure."""
    found = model_figures(model, frequency)
    transistors = measure.correlation_gain(v0, v90, AMPLITUDE)
    phase = measure.phase_deg(v0, v90)
    found |= {
        "transistor_gain_vv": transistors,
        "transistor_delay_ps": wrapped(phase / 360 / frequency, frequency) * 1e12,
    }
    if found["window_gain_vv"] > 0:
        found["error_db"] = 20 * math.log10(found["window_gain_vv"] / transistors)
    return found


# figures of both paths in I and Q mode

def iq_figures(paths, frequency=1e9, low=100e6):
    """Each path's gain and delay, the paths' match and the quadrature error at both frequencies, the
    window's share of it, and the 100 MHz error with the output read after whole periods."""
    in_phase, quadrature = paths["i"], paths["q"]
    found = {"iq_gain_i_vv": in_phase.gain(frequency), "iq_gain_q_vv": quadrature.gain(frequency)}
    for name, path in paths.items():
        found[f"iq_delay_{name}_ps"] = wrapped(path.peak_phase_deg(frequency) / 360 / frequency, frequency) * 1e12
        found[f"iq_t_reset_{name}_ns"] = path.t_reset * 1e9
        found[f"iq_t_out_{name}_ns"] = path.t_out * 1e9
        found[f"iq_t_release_{name}_ns"] = path.t_release * 1e9
    for band, name in ((frequency, "1g"), (low, "100m")):
        found[f"iq_match_db_{name}"], found[f"iq_match_deg_{name}"] = match(in_phase, quadrature, band)
        error = quadrature_error(in_phase, quadrature, band)
        found[f"iq_quad_error_{name}_deg"] = error
        found[f"iq_window_term_{name}_deg"] = measure.wrap_deg(
            error - quadrature_error(in_phase, quadrature, band, window_term=False))
    stretch = whole_periods_stretch(in_phase, low)
    found["iq_timed_stretch_ns"] = stretch * 1e9
    found["iq_quad_error_100m_timed_deg"] = quadrature_error(in_phase, quadrature, low, stretch=stretch)
    stretch, error = best_stretch(in_phase, quadrature, low)
    found["iq_best_stretch_ns"] = stretch * 1e9
    found["iq_quad_error_100m_best_deg"] = error
    return found


def iq_comparison(paths, transistors, frequency=1e9):
    """The model's match and quadrature error at 1 GHz against the iq bench's windows on the transistors."""
    found = iq_figures(paths, frequency)
    found |= {f"iq_transistor_{name}": value for name, value in transistors.items()}
    found["iq_match_gap_db"] = found["iq_match_db_1g"] - transistors["match_db"]
    found["iq_match_gap_deg"] = measure.wrap_deg(found["iq_match_deg_1g"] - transistors["match_deg"])
    found["iq_quadrature_gap_deg"] = measure.wrap_deg(found["iq_quad_error_1g_deg"] - transistors["quad_error_deg"])
    return found


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


# plots, with matplotlib loaded only here

def plot_gain(curves, path, generator):
    """The model's gain against frequency, a line for each label of curves, which maps a label to
    (frequencies, gains, transistor points); the points are (frequency, gain) markers in the same colour."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for label, (frequencies, gains, points) in curves.items():
        line = axes.plot(np.asarray(frequencies) / 1e9, gains, lw=1.2, label=f"{label} model")
        if len(points):
            points = np.asarray(points, float)
            axes.plot(points[:, 0] / 1e9, points[:, 1], "o", ms=4, color=line[0].get_color())
    axes.axhline(15, color="grey", lw=0.6, linestyle=":", label="specification")
    dotted = any(len(points) for _, _, points in curves.values())
    axes.set_xlabel("echo frequency (GHz)" + (", dots from the extracted core" if dotted else ""))
    axes.set_ylabel("correlation gain (V/V)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": f"{generator} (generated)"})
    pyplot.close(figure)


def plot_profile(profiles, path, generator, envelopes=None):
    """Range profiles, a line for each label of profiles, which maps a label to (delays, outputs). With
    envelopes, mapped the same way, the envelopes |I + jQ| are drawn in a second panel beside them."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = 2 if envelopes else 1
    figure, axes = pyplot.subplots(1, panels, figsize=(5 * panels, 3.2), dpi=100, sharex=True, squeeze=False)
    axes = axes[0]
    for label, (delays, profile) in profiles.items():
        axes[0].plot(np.asarray(delays) * 1e12, np.asarray(profile) * 1e3, lw=1.0, label=label)
    axes[0].set_ylabel("window output (mV)")
    axes[0].set_title(f"I path, {PULSE_COUNT} echoes of 10 mV in one window, model", fontsize=9)
    for label, (delays, values) in (envelopes or {}).items():
        axes[1].plot(np.asarray(delays) * 1e12, np.asarray(values) * 1e3, lw=1.0, label=label)
        where, height = peak(delays, values)
        axes[1].plot(where * 1e12, height * 1e3, "v", ms=4, color=axes[1].lines[-1].get_color())
    if envelopes:
        axes[1].axvline(0, color="grey", lw=0.6, linestyle=":")
        axes[1].set_ylabel("|I + jQ| (mV)")
        axes[1].set_title("envelope, TPLQ the sign of the Hilbert transform", fontsize=9)
    for panel in axes:
        panel.set_xlabel("template delay behind the echo (ps)")
        panel.grid(alpha=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": f"{generator} (generated)"})
    pyplot.close(figure)


# commands

def corner_folder(corner):
    return OUT / corner


def load_parameters(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no parameters at {path}: run python -m glecor.model fit first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not readable: {error}") from None


def load_paths(path):
    """Both paths of I and Q mode from a parameters_iq.json."""
    parameters = load_parameters(path)
    if not isinstance(parameters, dict) or set(parameters) != set(runs.PATHS):
        raise ModelError(f"{path} does not hold exactly the paths {', '.join(runs.PATHS)}")
    return {name: SignalPath(terms) for name, terms in parameters.items()}


def bench():
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = runs.fit(header, netlist, folder)
    except Railed as railed:
        # Like a window closed at zero, a railed integrator gives a gain of zero and no other figure.
        print(railed, file=sys.stderr)
        show({"gain_vv": 0.0, "window_gain_vv": 0.0})
        return
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    model = Model(parameters)
    v0, v90 = runs.transistor_windows(header, netlist, folder)
    print(f"v0 = {v0:.6g}")
    print(f"v90 = {v90:.6g}")
    show(comparison(model, v0, v90))

    terms = runs.fit_paths(header, netlist, folder)
    (folder / "parameters_iq.json").write_text(json.dumps(terms, indent=1))
    log = spice.run(runs.iq_window_deck(header, netlist), folder, "iq_windows")
    show(iq_comparison({name: SignalPath(path) for name, path in terms.items()}, runs.iq_transistor_figures(log)))


def fit_command(corner):
    folder = corner_folder(corner)
    header, netlist = deck.corner_inputs(corner, folder)
    frequencies = sorted(set(runs.BENCH_FREQUENCIES) | set(PLOT_FREQUENCIES))
    parameters = runs.fit(header, netlist, folder, frequencies)
    terms = runs.fit_paths(header, netlist, folder, frequencies)

    # parameters.json is make's target, so it is written last
    (folder / "parameters_iq.json").write_text(json.dumps(terms, indent=1))
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    show(model_figures(Model(parameters)))
    show(iq_figures({name: SignalPath(path) for name, path in terms.items()}))


def profile_command(corner):
    model = Model(load_parameters(corner_folder(corner) / "parameters.json"))
    paths = load_paths(corner_folder(corner) / "parameters_iq.json")
    delays = PROFILE_DELAYS
    profile = range_profile(model)
    magnitude = envelope(paths["i"], paths["q"])
    rows = ["delay_ps,output_mv,envelope_mv"] + [f"{delay * 1e12:.1f},{value * 1e3:.6g},{size * 1e3:.6g}"
                                                 for delay, value, size in zip(delays, profile, magnitude)]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"range_profile_{corner}.csv").write_text("\n".join(rows) + "\n")
    where, height = peak(delays, profile)
    centre, centre_height = peak(delays, np.where(np.sign(profile) == np.sign(height), 0.0, profile))
    print(f"profile_peak_delay_ps = {where * 1e12:.1f}")
    print(f"profile_peak_mv = {height * 1e3:.4g}")
    print(f"profile_centre_lobe_delay_ps = {centre * 1e12:.1f}")
    print(f"profile_centre_lobe_mv = {centre_height * 1e3:.4g}")
    where, height = peak(delays, magnitude)
    print(f"envelope_peak_delay_ps = {where * 1e12:.1f}")
    print(f"envelope_peak_mv = {height * 1e3:.4g}")
    print(f"envelope_at_centre_lobe_mv = {np.interp(centre, delays, magnitude) * 1e3:.4g}")

    frequencies = np.linspace(100e6, 1.5e9, 57)
    gains = [model.gain(frequency) for frequency in frequencies]
    place = spice.ROOT / "doc" if corner == "tt" else OUT
    generator = "python -m glecor.model profile"
    plot_gain({corner: (frequencies, gains, ())}, place / ("gain_model.png" if corner == "tt" else f"gain_model_{corner}.png"),
              generator)
    plot_profile({corner: (delays, profile)}, place / ("range_profile.png" if corner == "tt" else f"range_profile_{corner}.png"),
                 generator, {corner: (delays, magnitude)})
    print(f"gain_1g_vv = {model.gain(1e9):.4g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.model")
    parser.add_argument("command", choices=("bench", "fit", "profile"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args(argv)
    if args.command == "bench":
        bench()
    elif args.command == "fit":
        fit_command(args.corner)
    else:
        profile_command(args.corner)


if __name__ == "__main__":
    main(sys.argv[1:])
