"""doc/datasheet.md from the last sign-off run under build/signoff and the error model.

`python -m glecor.datasheet [--run build/signoff]` reads the values that `signoff run` left for each
configuration, the logs of the command benches, and the parameters that the model bench fitted at each
corner, draws the plots into doc/ and writes the datasheet.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from glecor import deck, model, model_profile, spice, startup

ROOT = spice.ROOT
RUN = ROOT / "build/signoff"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TRIED = re.compile(r"^tried\s+([-+0-9.eE]+)\s*mV:\s*([-+0-9.eE]+)\s*V/V\s*$")

# where each bench's figures come from
SOURCES = {
    "model": "model, with the extracted core's transistors for comparison",
    "logic": "RTL in Icarus",
    "flow": "routed sequencer",
    "sleep": "extracted core and the synthesised sequencer as kit cells",
    "gmcm": "extracted transconductor and quad",
    "typ": "extracted core, sequencer RTL in d_cosim",
    "wake": "extracted core, sequencer RTL in d_cosim",
    "ramp": "extracted core, sequencer RTL in d_cosim",
}
NO_CORNER = {"logic_bench": "none", "logic_reset": "none", "flow_slack": "slow and fast Liberty",
             "flow_violations": "none"}
CORE = "extracted core"
# conditions of a row's figure that the row's own text leaves out: the wake benches open their first
# window after READY with the template drivers already switching, and the corr bench reads one echo phase
WAKE_WINDOW = "first window 24 ns after READY"
IQ_WAKE_WINDOW = "first window 25 ns after READY"
CONDITIONS = {"wake_gain": WAKE_WINDOW, "wake_after_ramp_vss": WAKE_WINDOW, "wake_after_ramp_vdd": WAKE_WINDOW,
              "iq_wake_gain_i": IQ_WAKE_WINDOW, "iq_wake_gain_q": IQ_WAKE_WINDOW,
              "corr_flatness": "at one echo phase against the window"}
GENERATOR = "python -m glecor.datasheet"


class DatasheetError(ValueError):
    """A sign-off result that the datasheet needs is missing or can't be read."""


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    path = Path(config)
    text = tomllib.loads(path.read_text())
    found = []
    if "include" in text:
        found += rows(ROOT / text["include"])
    return found + text.get("spec", [])


def values(path):
    """The values.csv of one configuration's run: row name to a list of (where, value, unit)."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is {value}")
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return found


def margin(value, row):
    """How far a value lies inside its limits, in the row's unit; negative when outside."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    if not room:
        raise DatasheetError(f"{row['name']} has no limit")
    return min(room)


def worst(row, measured):
    """The (where, value) of a row that lies least inside its limits."""
    if not measured:
        raise DatasheetError(f"{row['name']} has no value")
    where, value, _ = min(measured, key=lambda item: margin(item[1], row))
    return where, value


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"within {row['max']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def status(row, value):
    inside = margin(value, row) >= 0
    if row.get("stretch"):
        return "met (stretch)" if inside else "missed (stretch, gates nothing)"
    return "met" if inside else "missed"


def log_figures(path, names=()):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        return spice.figures(path.read_text(), names)
    except spice.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None


def compression_curve(path):
    """The (amplitude in mV, gain in V/V) that the compression bench tried, sorted by amplitude."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    points = []
    for line in path.read_text().splitlines():
        if line.startswith("tried"):
            match = TRIED.match(line)
            if not match:
                raise DatasheetError(f"{path}: can't read {line!r}")
            points.append((float(match[1]), float(match[2])))
    if len(points) < 2:
        raise DatasheetError(f"{path} has fewer than two tried amplitudes")
    return sorted(points)


def command_log(run, bench, corner):
    """The output of a command bench, or of a deck's post script, at one corner."""
    folder = Path(run) / "glecor/spec" / bench / corner
    for name in ("command.log", "post.log"):
        if (folder / name).exists():
            return folder / name
    raise DatasheetError(f"{folder} holds no command.log or post.log")


def revision(checkout=ROOT):
    """The commit of the checkout that made the run, and whether its tree differs from it outside doc/."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=checkout, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"))
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("this checkout has no git history to name the run by") from None
    return commit + (" with local changes" if dirty else "")


def performance(configs, run):
    """Every row of the configurations, with its worst value, corner, source and status."""
    lines = []
    for config in configs:
        name = Path(config).stem
        measured = values(Path(run) / name / "spec/values.csv")
        for row in rows(config):
            bench = row["figure"].split(".")[0]
            if row["name"] not in measured:
                lines.append((row, None, None, "not measured"))
                continue
            where, value = worst(row, measured[row["name"]])
            where = NO_CORNER.get(row["name"], where)
            source = SOURCES.get(bench, CORE) if name == "glecor" else f"extracted {name}"
            lines.append((row, where, value, source))
    return lines


def row_text(row):
    """A row's text as the specification gives it, with the conditions of its figure after a comma."""
    return ", ".join(filter(None, (row["about"], CONDITIONS.get(row["name"]))))


def check_conditions(lines):
    """The performance lines, once every row that CONDITIONS names is among them."""
    unknown = set(CONDITIONS) - {row["name"] for row, *_ in lines}
    if unknown:
        raise DatasheetError(f"conditions are given for rows that no configuration holds: {', '.join(sorted(unknown))}")
    return lines


def performance_table(lines):
    text = ["| Row | Limit | Worst | Unit | Corner | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row, where, value, source in lines:
        if value is None:
            text.append(f"| {row_text(row)} | {limit_text(row)} | | | | | {source} |")
            continue
        text.append(f"| {row_text(row)} | {limit_text(row)} | {number(value)} | {row.get('unit', '')} | {where} "
                    f"| {source} | {status(row, value)} |")
    return "\n".join(text)


def plot_compression(curves, path):
    """Gain against input amplitude at each corner, from the compression bench's own tries."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, (points, small_gain, p1db) in curves.items():
        amplitudes, gains = zip(*points)
        drawn = axes.plot(amplitudes, [20 * math.log10(gain / small_gain) for gain in gains], "o-", ms=3, label=corner)
        axes.axvline(p1db, color=drawn[0].get_color(), lw=0.6, ls=":")
    axes.axhline(-1.0, color="grey", lw=0.6)
    axes.set_xlabel("input, mV peak differential")
    axes.set_ylabel("gain against 5 mV, dB")
    axes.set_ylim(-6, 0.5)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": f"{GENERATOR} (generated)"})
    pyplot.close(figure)


PINS = """| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | supply and ground |
| INP, INN | input | AC-coupled inside | echo from the LNA, differential, each side driven from 50 ohm |
| TPL | input | CMOS, 50 ps edges | template sign, high for the positive half of the template |
| TPLQ | input | CMOS, 50 ps edges | the Q path's template sign, driven like TPL |
| IREF | input | 20 uA into the pin | bias reference, turned off by the platform in sleep |
| PD | input | CMOS | power-down, high to sleep, asynchronous |
| CLK | input | CMOS, 100 MHz | sequencer clock, may keep running in sleep |
| RSTW | input | CMOS | window reset, high holds the integrator in reset |
| CNT_BIAS[4:0] | input | CMOS, static | bias settling count, in CLK cycles |
| CNT_CM[4:0] | input | CMOS, static | common-mode settling count, in CLK cycles |
| QEN | input | CMOS, static | mode, high for I and Q, low for I alone; sampled on the edge that raises EN, ignored while awake |
| READY | output | CMOS, kit buf_2 | high once the channel has settled |
| OUTP, OUTN | output | analog | integrated output for the ADC, which loads each with 100 ohm in series with 1 pF to VSS |
| OUTQP, OUTQN | output | analog | the Q path's integrated output, into the same ADC load |"""

WAKE = """| Event | Rising CLK edge after PD falls | Outputs |
|---|---|---|
| PD high | none, asynchronous | EN and READY low, RSTI high, flops' clock stopped |
| synchroniser | 1 and 2 | unchanged |
| bias on | 3 | EN high, the template drivers hold one static phase |
| common-mode settling | 3 + max(CNT_BIAS, 1) | RSTI still high, the CMFB settles O in reset |
| ready | 3 + max(CNT_BIAS, 1) + max(CNT_CM, 1) | READY high, the template drivers follow TPL, RSTI follows RSTW |"""


def corner_models(run):
    """The error model of each corner, as the model bench fitted it in the sign-off run: the I path on
    the channel, and both paths of I and Q mode on the macro."""
    found, paths = {}, {}
    for corner in CORNERS:
        folder = Path(run) / "glecor/spec/model" / corner
        try:
            found[corner] = model.Model(model.load_parameters(folder / "parameters.json"))
            paths[corner] = model.load_paths(folder / "parameters_iq.json")
        except model.ModelError as error:
            raise DatasheetError(str(error)) from None
    return found, paths


def verdict(run, name):
    path = Path(run) / name / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    try:
        return json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path} has no verdict") from None


def pending():
    """The open items of signoff/pending, as (key, reason)."""
    found = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            found.append((key, reason.strip()))
    return found


MODEL_NAMES = ("gain_vv", "transistor_gain_vv", "error_db", "flatness_db", "c_eff_pf", "tau_ns", "i_os_ua",
               "noise_nv", "delay_ps", "transistor_delay_ps")
IQ_MODEL_NAMES = ("iq_delay_i_ps", "iq_delay_q_ps", "iq_t_reset_i_ns", "iq_t_out_i_ns", "iq_match_db_1g", "iq_match_deg_1g",
                  "iq_quad_error_1g_deg", "iq_quad_error_100m_deg", "iq_window_term_100m_deg", "iq_timed_stretch_ns",
                  "iq_quad_error_100m_timed_deg", "iq_best_stretch_ns", "iq_quad_error_100m_best_deg")
IQ_ROWS = ("iq_gain_i", "iq_gain_q", "iq_match_gain", "iq_match_phase", "iq_match_gain_100m", "iq_match_phase_100m",
           "iq_quadrature")
NOISE_NAMES = ("noise_source_nv", "noise_gm_nv", "noise_gmq_nv", "noise_quad_nv", "noise_integ_nv", "noise_bias_nv",
               "noise_tdrv_nv", "noise_obuf_nv", "noise_adc_nv", "noise_front_end_nv", "noise_followers_mv",
               "window_noise_mv", "window_noise_nv")


def collect(run, configs):
    run = Path(run)
    data = {"revision": revision(run.parent.parent), "verdicts": {Path(config).stem: verdict(run, Path(config).stem) for config in configs}}
    data["rows"] = check_conditions(performance(configs, run))
    data["values"] = values(run / "glecor/spec/values.csv")
    data["model"] = {corner: log_figures(command_log(run, "model", corner), MODEL_NAMES + NOISE_NAMES + IQ_MODEL_NAMES)
                     for corner in CORNERS}
    data["iq_printed"] = {corner: log_figures(command_log(run, "iq", corner), ("quad_error_100m_deg",)) for corner in CORNERS}
    data["compression"] = {}
    for corner in CORNERS:
        path = command_log(run, "compress", corner)
        figures = log_figures(path, ("small_gain_vv", "p1db_mv"))
        data["compression"][corner] = (compression_curve(path), figures["small_gain_vv"], figures["p1db_mv"])
    data["points"] = {}
    for corner in CORNERS:
        figures = log_figures(command_log(run, "corr", corner), ("gain_vv", "gain_100m_vv"))
        data["points"][corner] = [(1e9, figures["gain_vv"]), (100e6, figures["gain_100m_vv"])]
    data["models"], data["paths"] = corner_models(run)
    data["profiles"] = {corner: (model_profile.PROFILE_DELAYS, model_profile.range_profile(fitted))
                        for corner, fitted in data["models"].items()}
    data["envelopes"] = {corner: (model_profile.PROFILE_DELAYS, model_profile.envelope(paths["i"], paths["q"]))
                         for corner, paths in data["paths"].items()}
    data["sleep"] = log_figures(run / "glecor/spec/sleep/ff_hot/run.log", ("idd_ua", "seq_ua"))
    data["pending"] = pending()
    return data


def corner_table(data):
    text = ["| Corner | Model gain | Transistor gain | Model error | Model flatness | C_eff | tau | Offset current "
            "| Input noise, 500 MHz |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in data["model"].items():
        text.append(f"| {corner} | {figures['gain_vv']:.1f} V/V | {figures['transistor_gain_vv']:.1f} V/V "
                    f"| {figures['error_db']:+.2f} dB | {figures['flatness_db']:.2f} dB | {figures['c_eff_pf']:.2f} pF "
                    f"| {figures['tau_ns']:.0f} ns | {figures['i_os_ua']:.2f} uA | {figures['noise_nv']:.1f} nV/rtHz |")
    return "\n".join(text)


def noise_table(data):
    text = ["| Corner | .noise figure | Source | Transconductor | Q transconductor, asleep | Quad | Integrator "
            "| Bias and drivers | Followers | ADC load | Front end | One window, model | Window, input-referred |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in data["model"].items():
        bias = math.hypot(figures["noise_bias_nv"], figures["noise_tdrv_nv"])
        shares = " | ".join(f"{value:.2f}" for value in (
            figures["noise_source_nv"], figures["noise_gm_nv"], figures["noise_gmq_nv"], figures["noise_quad_nv"],
            figures["noise_integ_nv"], bias, figures["noise_obuf_nv"], figures["noise_adc_nv"],
            figures["noise_front_end_nv"]))
        text.append(f"| {corner} | {row_value(data, 'noise', corner):.1f} | {shares} | {figures['window_noise_mv']:.2f} mV "
                    f"| {figures['window_noise_nv']:.1f} |")
    return "\n".join(text)


def delay_table(data):
    text = ["| Corner | Peak delay, transistors | Peak delay, model | Range profile peak, model |", "|---|---|---|---|"]
    for corner, figures in data["model"].items():
        where, height = model_profile.peak(*data["profiles"][corner])
        text.append(f"| {corner} | {figures['transistor_delay_ps']:.0f} ps | {figures['delay_ps']:.0f} ps "
                    f"| {height * 1e3:+.1f} mV at {where * 1e12:.0f} ps |")
    return "\n".join(text)


def envelope_table(data):
    text = ["| Corner | Envelope peak, model | Envelope at the I profile's centre lobe, model |", "|---|---|---|"]
    for corner, (delays, values) in data["envelopes"].items():
        where, height = model_profile.peak(delays, values)
        _, profile = data["profiles"][corner]
        lobe = model_profile.peak(delays, np.where(np.sign(profile) == np.sign(model_profile.peak(delays, profile)[1]),
                                                   0.0, profile))[0]
        at_lobe = float(np.interp(lobe, delays, values))
        text.append(f"| {corner} | {height * 1e3:.1f} mV at {where * 1e12:.0f} ps | {at_lobe * 1e3:.1f} mV at {lobe * 1e12:.0f} ps |")
    return "\n".join(text)


def modes_table(data):
    """Supply current in each mode, from the typ, iq and sleep rows of the sign-off run."""
    supply = spice.CORNERS["tt"][2]
    single = row_value(data, "active_power", "tt") / supply
    both = row_value(data, "iq_power", "tt") / supply
    return "\n".join([
        "| Mode | QEN | PD | Paths awake | Outputs | Supply current |",
        "|---|---|---|---|---|---|",
        f"| I | low | low | I | OUTP, OUTN; OUTQP and OUTQN at their power-down levels | {single:.2f} mA at tt (typ bench) |",
        f"| I and Q | high | low | I and Q | all four | {both:.2f} mA at tt (iq bench) |",
        f"| Sleep | either | high | none | power-down levels | {data['sleep']['idd_ua']:.2f} uA at ff_hot (sleep bench) |",
    ])


def iq_table(data):
    """Both paths' figures at each corner: the iq bench on the extracted core and the model's prediction."""
    text = ["| Corner | Gain I, Q | Match, 1 GHz | Match, 100 MHz | Quadrature error, 1 GHz | Quadrature error, 100 MHz "
            "| Model: match, quadrature error at 1 GHz and 100 MHz |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        value = {name: row_value(data, name, corner) for name in IQ_ROWS}
        figures = data["model"][corner]
        text.append(
            f"| {corner} | {value['iq_gain_i']:.2f}, {value['iq_gain_q']:.2f} V/V "
            f"| {value['iq_match_gain']:+.3f} dB, {value['iq_match_phase']:+.3f} deg "
            f"| {value['iq_match_gain_100m']:+.3f} dB, {value['iq_match_phase_100m']:+.3f} deg "
            f"| {value['iq_quadrature']:+.2f} deg | {data['iq_printed'][corner]['quad_error_100m_deg']:+.2f} deg "
            f"| {figures['iq_match_db_1g']:+.3f} dB, {figures['iq_quad_error_1g_deg']:+.2f} and "
            f"{figures['iq_quad_error_100m_deg']:+.2f} deg |")
    return "\n".join(text)


def timing_table(data):
    """TPL and TPLQ against the echo at 1 GHz, and the model's read delays that take the window term off."""
    text = ["| Corner | Peak delay I, Q | t_reset, t_out | Window term, 100 MHz "
            "| Read after whole periods | Best read delay |", "|---|---|---|---|---|---|"]
    for corner, figures in data["model"].items():
        text.append(
            f"| {corner} | {figures['iq_delay_i_ps']:.0f}, {figures['iq_delay_q_ps']:.0f} ps "
            f"| {figures['iq_t_reset_i_ns']:.2f}, {figures['iq_t_out_i_ns']:.2f} ns | {figures['iq_window_term_100m_deg']:+.2f} deg "
            f"| {figures['iq_timed_stretch_ns']:.2f} ns later, {figures['iq_quad_error_100m_timed_deg']:+.2f} deg "
            f"| {figures['iq_best_stretch_ns']:.2f} ns later, {figures['iq_quad_error_100m_best_deg']:+.2f} deg |")
    return "\n".join(text)


def row_value(data, name, corner):
    for where, value, _ in data["values"].get(name, ()):
        if where == corner:
            return value
    raise DatasheetError(f"no {name} at {corner} in the sign-off values")


def document(data):
    verdicts = ", ".join(f"{name} {verdict}" for name, verdict in data["verdicts"].items())
    core = [line for line in data["rows"] if not line[3].startswith("extracted glecor_")]
    blocks = [line for line in data["rows"] if line[3].startswith("extracted glecor_")]
    ready = row_value(data, "wake_time", "tt")
    counts = startup.wake_counts()
    power = row_value(data, "active_power", "tt")
    open_items = "\n".join(f"- {key}: {reason}" for key, reason in data["pending"]) or "- none"
    return f"""# glecor datasheet

<!-- generated by python -m glecor.datasheet (make datasheet) from the sign-off run; do not edit -->

glecor is the correlating back end of one antenna channel of a UWB radar for breast imaging, a hard
macro on SKY130 for 1.62 to 1.98 V and 0 to 85 C. The echo from the LNA is converted to current by a
degenerated NMOS transconductor, multiplied by the sign of a pulse template in a folded PMOS switch
quad that is fed through MIM capacitors, and integrated on 2.1 pF a side over a 20 ns window. Native
source followers drive the ADC. A small sequencer wakes the channel from power-down and raises READY
once it has settled. A second path of the same blocks, Q, correlates the same echo with a second
template, TPLQ, when QEN is high, so that one window gives the in-phase and the quadrature output.
The macro draws {power:.2f} mW at 1.8 V and 27 C with the Q path asleep.

Every figure here comes from one sign-off run (`signoff run` on each configuration in signoff/) of
commit {data['revision']}, which ended {verdicts}.
All six leaves (the bias, the transconductor, the quad, the template drivers, the integrator and the
followers) are simulated from their extracted layout, which this datasheet calls the extracted core,
joined by estimated loads on the wires between them.
Each row says whether its figure comes from the model, the extracted core or the sequencer's RTL
and routed netlist.

## Pins

{PINS}

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

## Operation

A window starts when RSTW falls, which releases the integrator's reset (RSTI follows RSTW once READY
is high). For 20 ns the quad steers the echo current to one integrating capacitor or the other as TPL
is high or low, and the ADC samples OUTP - OUTN at the end of the window. The differential output is
the correlation gain times the echo's amplitude for a sine of peak differential amplitude A at the
template's frequency, aligned for the largest output, plus the offset. RSTW then resets the
integrator for the next window. For the largest output at 1 GHz, TPL must rise later than the
rising zero crossing of the echo (INP - INN) by the delay below, which aligns the template's sign with
the echo's current at the quad.

{delay_table(data)}

The delays come from the model bench at each corner. The transistors' figure is the phase of two
1 GHz windows on the extracted core, 90 degrees apart, and the model's comes from its own phases. The
range profile is a model figure for five echoes in one window, 4 ns apart, each a first-derivative
Gaussian pulse of 10 mV peak centred on 1 GHz, against the sign of a third-derivative Gaussian
template with the same repetition. Its largest lobe is given, and the whole profile is plotted below
beside the envelope |I + jQ| of both paths, with TPLQ the sign of the Hilbert transform of the
template. The triangles mark each envelope's peak. With one-bit templates the envelope does not peak
at the echo's delay through the channel, where the I profile has its centre lobe. It dips there and
peaks on either side of it, as the table below gives.

{envelope_table(data)}

## Wake-up

PD high puts the macro to sleep at once. CLK may keep running, because the sequencer's clock gate
stops its flops. After PD falls, the events follow the rising edges of CLK.

{WAKE}

With CNT_BIAS = {counts[0]} and CNT_CM = {counts[1]}, READY rose {ready:.1f} ns after PD fell at tt, with CLK at 100 MHz.
The template drivers start switching at READY, so the first-window figures hold for a window that
opens about 24 ns after READY. A window that opens as READY rises reads a lower gain, and was not run.

## Modes

{modes_table(data)}

QEN is sampled on the CLK edge that raises EN after PD falls, and it is ignored while the macro is
awake, so the mode changes only through power-down. RSTI and READY serve both paths, so both windows
open and close on the same edges, and the wake-up counts above hold in both modes. In I mode the Q
path's bias branches are switched off and clamped as in sleep.

### TPLQ timing

TPLQ has the level and edges of TPL and drives its own template drivers. For a sine echo TPLQ is TPL
delayed by a quarter of the echo's period (250 ps at 1 GHz, 2.5 ns at 100 MHz), so a fixed delay is
in quadrature at one frequency only. For a pulse echo TPLQ is the sign of the Hilbert transform of the
template. The Q path then reads the quadrature projection, and the magnitude |I + jQ| and the echo's
phase atan2(Q, I) come from one window. The quadrature error is phase(I) - phase(Q) - 90 degrees,
wrapped to +-180, with each phase taken from two windows with the echo 90 degrees apart, so a Q path
that lags I by exactly a quarter period reads 0 and a swapped TPLQ reads 180. Each window's zero-input
output is taken off first, since a path's offset alone would move its phase by degrees.

### Figures in I and Q mode

The iq bench runs the macro with both paths awake, one 20 ns window per run, first with the same
template on TPL and TPLQ (the paths' match, the Q path's complex gain over the I path's) and then with
TPLQ a quarter period late (the quadrature error). Its figures below come from the extracted core in
the sign-off run named above. The 100 MHz quadrature error is printed by the bench and held by no row.
The last column is the error model's prediction from its own block runs at the same corner, and the
model bench holds it within 0.1 dB and 0.5 degrees of its own run of the 1 GHz windows.

{iq_table(data)}

### Window timing at low frequencies

A window integrates from t_reset after RSTI falls (the reset switch opening), and its output reaches
OUTP - OUTN through the followers about t_out later. So over a 20 ns window each path integrates
20 ns - t_reset - t_out, which is not a whole number of template periods. The product of the echo and
the template's sign carries a ripple at twice the echo frequency, and the partial period at the window's
edges keeps some of it. Since TPLQ is a quarter period late, the Q path's ripple is in antiphase with
the I path's, so I and Q move apart. At 1 GHz the window holds about 19 periods and the term is a few
tenths of a degree, but at 100 MHz it holds fewer than two and the term is several degrees. It is the
same in every window with the same timing, and the paths' match, taken with one template on both,
carries none of it.
The same term moves each path's 100 MHz gain with the echo's phase against the window, so the
flatness figure holds at the corr bench's phase alone.

The platform removes most of the term by timing the ADC's sample. Reading OUTP - OUTN after the 20 ns
window plus the time that makes 20 ns - t_reset - t_out up to whole periods brings the model's 100 MHz
error down to the column below, and the best read delay within one ripple period brings it lower still.
The rest is the followers' lag, which ends the window more softly than the reset starts it. RSTI
follows RSTW through the sequencer's logic, so a sample timed from RSTW adds that delay to t_reset.
A longer window shrinks the term in proportion to its number of periods. These are figures of the
model at each corner, and the later reads were not run on the transistors.

{timing_table(data)}

## Performance

{performance_table(core)}

In power-down the macro drew {data['sleep']['idd_ua']:.2f} uA at ff_hot with CLK running, of which
{data['sleep']['seq_ua']:.2f} uA went to the sequencer, simulated as its routed netlist in the kit's
cells. The rest is the leaves' leakage, both paths asleep. A split by leaf at ff_hot, run outside the
sign-off, puts most of it in the template drivers' third inverters and in the transconductors' lvt
reference PMOS leaking into their clamped REF node, a little in the integrators, and almost none in the
bias, the quads and the followers. The offset row is the mean and 3 sigma of 30 fixed-seed mismatch samples at 0 and 85 C.

Each leaf is also signed off alone, from its own extraction, with zero DRC errors in Magic and KLayout
and an LVS match in netgen, and one row of its own.

{performance_table(blocks)}

## Noise

The noise row is a .noise estimate at 500 MHz with the switches held static, since ngspice has no
periodic noise analysis. It is a stretch row and gates nothing. The table splits it by block, each
block's devices added in power and referred to the input, in nV/rtHz, from the model bench's run of the
noise bench's circuit with a summary of every device. With the switches static the integrator's
capacitors shunt 500 MHz, so the followers, their sinks and the ADC load's resistors dominate the
static figure, while the front end (the source's own 50 ohm, the transconductors, the quad and the
integrator) gives the part that the window correlates.

The model's window estimate takes the front end's density through the window's gain over the square
root of the 20 ns window, and adds the noise of the followers and the ADC load at the ADC's capacitors
(a .noise run of the followers alone, integrated from 1 MHz to 50 GHz), sampled once at each end of
the window. The last column refers that rms back to the input as a density, to set beside the .noise
figure.

{noise_table(data)}

## Error model

The model gives each path's correlation gain as (2/pi) |Y_D h_D(0) / h_D(f)| (T_w / C_eff) eta L(T_w). Y_D
is the current that the quad delivers into the integrator per volt of echo, h_D the share of it that
passes the drain node, C_eff the integrator's capacitance seen at the output, eta the commutation loss
of the template's finite edges and L the integrator's leakage. T_w is the 20 ns window less the
reset's release and the followers' delay. The parameters come from block simulations at the same
corner in the model bench, which also runs the two 1 GHz windows on the transistors. The table is
the I path on the channel. For I and Q mode the bench fits both paths again on the macro, and predicts
each path's phase from the phases of Y_D and of its steering function, and the window term by
integrating the echo current times the template's sign from t_reset to the end of the window through
a first-order lag of t_out.

{corner_table(data)}

![Correlation gain against frequency](datasheet_gain.png)

The lines are the model at each corner, the dots the corr bench on the extracted core at 100 MHz and
1 GHz.

![Range profile](datasheet_profile.png)

## Compression

![Compression](datasheet_compression.png)

The gain at each amplitude that the compression bench tried, against its gain at 5 mV, at the echo
phase that peaks the window. The dotted lines mark the 1 dB points.

## Layout

![glecor_gm](glecor_gm.png) ![glecor_quad](glecor_quad.png) ![glecor_integ](glecor_integ.png)

The transconductor, the quad and the integrator, from left to right (`make pictures`).

## Open items

These are the open items of the sign-off at this commit.

{open_items}
"""


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.datasheet")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args(argv)
    configs = [ROOT / "signoff/glecor.toml"] + [ROOT / f"signoff/{name}.toml" for name in deck.LEAVES]
    data = collect(args.run, configs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    frequencies = [frequency * 1e6 for frequency in range(100, 1001, 20)]
    curves = {corner: (frequencies, [fitted.gain(frequency) for frequency in frequencies], data["points"][corner])
              for corner, fitted in data["models"].items()}
    model.plot_gain(curves, out / "datasheet_gain.png", GENERATOR)
    model.plot_profile(data["profiles"], out / "datasheet_profile.png", GENERATOR, data["envelopes"])
    plot_compression(data["compression"], out / "datasheet_compression.png")
    (out / "datasheet.md").write_text(document(data))
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    main(sys.argv[1:])
