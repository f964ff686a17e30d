"""Block runs of the error model: the simulations that fit each term, and the transistor windows
that the model is held against."""

import math
import re
from pathlib import Path

import numpy as np

from glecor import deck, measure, offset, spice
from glecor.model_terms import BLOCKS, BREAKDOWN_FREQUENCY, ModelError, Railed, commutation, output_terms

WINDOW_START, WINDOW_END = 20e-9, 40e-9
AMPLITUDE = 0.01
INJECTED = 2e-6

# frequencies of the block runs
AC_POINTS, AC_TOP = 401, 4e9
LOAD_LOW = 1e3
NOISE_FREQUENCIES = (490e6, 500e6, 510e6)
BENCH_FREQUENCIES = (1e9, 100e6)
TEMPLATE_PERIODS = 3

# noise by block: the noise bench's own circuit at 500 MHz, and the followers alone into the ADC load
NOISE_BENCH = spice.ROOT / "bench/noise.sp"
FOLLOWER_BAND = (1e6, 50e9)


# parsers

def read_complex(path, count):
    """Frequencies and count complex vectors from a wrdata file of an AC run."""
    table = spice.read_wrdata(path, 3 * count)
    frequencies = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 3 * index], frequencies):
            raise ModelError(f"{path}: the vectors do not share one frequency axis")
    return frequencies, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def read_waveforms(path, count):
    """Time and count real waveforms from a wrdata file of a transient run."""
    table = spice.read_wrdata(path, 2 * count)
    times = table[:, 0]
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"{path}: time does not run forward")
    return times, [table[:, 2 * index + 1] for index in range(count)]


# the I path on the channel

STATIC = """
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
VREADY ready 0 {vdd}
VRSTI rsti 0 0
VTPL tpl 0 {tplv*vdd}
VINP inp_s 0 dc 0 ac {drive_p}
VINN inn_s 0 dc 0 ac {drive_n}
RINP inp_s inp 50
RINN inn_s inn 50
xdut vdd 0 inp inn tpl iref en rsti ready outp outn glecor_metered
RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p
"""


def metered():
    """The metered channel with AC and DC sources at the integrator's side of the meters, and AC
    sources at the quad's side for the D node's share."""
    text = offset.metered_channel("dc {inject/2} ac {inject_ac/2}", "dc {-inject/2} ac {-inject_ac/2}")
    share = "ISHP VSS DP dc 0 ac {share_ac/2}\nISHN VSS DN dc 0 ac {-share_ac/2}\n"
    text = text.replace("\n.ends", f"\n{share}.ends", 1)
    return text.replace(".subckt glecor_channel", ".subckt glecor_metered", 1)


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def small_signal_deck(header, netlist):
    """Both static phases driven from the echo sources, the integrator driven at D, and the noise."""
    sweep = f"ac lin {AC_POINTS} 0 {AC_TOP:g}"
    noise = " ".join(f"{frequency:g}" for frequency in (NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]))
    return f"""* error model: small-signal runs of the metered channel, template static
{includes(header, netlist)}{metered()}
.param tplv=1 drive_p=1 drive_n=0 inject=0 inject_ac=0 share_ac=0
{STATIC}
.control
op
let o_split = v(xdut.op) - v(xdut.on)
echo "o_split_v = $&o_split"
noise v(outp,outn) vinp lin {len(NOISE_FREQUENCIES)} {noise}
setplot noise1
wrdata noise.txt inoise_spectrum
alterparam drive_p=0.5
alterparam drive_n=-0.5
reset
{sweep}
let yd = i(v.xdut.vmdp) - i(v.xdut.vmdn)
wrdata drive_a.txt yd
alterparam tplv=0
reset
{sweep}
let yd = i(v.xdut.vmdp) - i(v.xdut.vmdn)
wrdata drive_b.txt yd
alterparam tplv=1
alterparam drive_p=0
alterparam drive_n=0
alterparam inject_ac=1
reset
ac dec 20 {LOAD_LOW:g} 1e9
let z = v(outp) - v(outn)
wrdata load.txt z
alterparam inject_ac=0
alterparam share_ac=1
reset
{sweep}
let h = i(v.xdut.vmdp) - i(v.xdut.vmdn)
wrdata share.txt h
.endc
.end
"""


def offset_deck(header, netlist, phase, inject, name):
    """One window with no echo and the template held in one phase, reset released as in the window
    decks, with a steady differential current injected at D."""
    window = deck.resolved(deck.WINDOW).replace(" glecor_channel", " glecor_metered")
    pattern = r"(?m)^VTPL tpl_s 0 pulse\(.*\)$"
    if not re.search(pattern, window):
        raise spice.SimulationError("the window bench has no TPL pulse line to hold")
    window = re.sub(pattern, f"VTPL tpl_s 0 {{{phase}*vdd}}", window)
    return f"""* error model: window with the template held
{includes(header, netlist)}{metered()}
{window}
.param amp=0 inject={inject:g} inject_ac=0 share_ac=0
.tran 5p {WINDOW_END * 1e9 + 0.1:g}n
.control
save v(outp) v(outn) v(xdut.op) v(xdut.on)
run
let vd = v(outp) - v(outn)
let vo = v(xdut.op) - v(xdut.on)
meas tran window_start find vd at={WINDOW_START:g}
meas tran window_finish find vd at={WINDOW_END:g}
let window_v = window_finish - window_start
echo "window_v = $&window_v"
linearize vo
wrdata {name}.txt vo
.endc
.end
"""


def breakdown_deck(header, netlist):
    """The noise bench with a summary of every device's share at 500 MHz."""
    title, body = deck.title_and_body(deck.resolved(NOISE_BENCH), drop_leaves=True)
    control = f""".control
noise v(outp,outn) vns lin 1 {BREAKDOWN_FREQUENCY:g} {BREAKDOWN_FREQUENCY:g} 1
setplot noise1
print all > noise_parts.txt
.endc"""
    body, count = re.subn(r"(?s)^\.control.*?^\.endc", control, body, flags=re.M)
    if count != 1:
        raise spice.SimulationError("the noise bench has no single .control block")
    return f"{title}\n{includes(header, netlist)}{deck.channel_body()}\n{body}\n.end\n"


def block_of(device):
    """The channel's block that a noise source of the breakdown belongs to."""
    if device in ("rinp", "rinn"):
        return "source"
    if device in ("radcp", "radcn"):
        return "adc"
    match = re.match(r"[a-z]\.xdut\.(x\w+)\.", device)
    if not match or match[1] not in BLOCKS:
        raise ModelError(f"noise source {device} belongs to no block of the channel")
    return match[1]


def noise_by_block(text):
    """Input-referred density of each block from the breakdown's printout: the devices' output shares
    added in power, over the gain from input to output."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"garbled noise line {line!r}") from None
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if not values.get(key, 0) > 0:
            raise ModelError(f"the breakdown gives no {key}")
    sources = {name[7:]: value for name, value in values.items()
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    # a device's total is followed by its own parts (name.id, name_thermal ...), which are left out
    totals = {name: value for name, value in sources.items()
              if not any(name != other and name.startswith((other + ".", other + "_")) for other in sources)}
    if not totals:
        raise ModelError("the breakdown lists no device")
    output = values["onoise_spectrum"]
    if not math.isclose(math.sqrt(sum(value ** 2 for value in totals.values())), output, rel_tol=0.01):
        raise ModelError("the devices' shares do not add up to the output noise")
    power = dict.fromkeys(BLOCKS, 0.0)
    for name, value in totals.items():
        power[block_of(name)] += value ** 2
    gain = output / values["inoise_spectrum"]
    return {block: math.sqrt(share) / gain for block, share in power.items()}


def follower_deck(header, netlist):
    """The followers and their sinks alone, their gates held at the O common mode, into the ADC load."""
    low, high = FOLLOWER_BAND
    return f"""* error model: noise of the followers and the ADC load at the ADC's capacitors
{includes(header, netlist)}VDD vdd 0 {{vdd}}
IREF vdd iref 20u
VEN en 0 {{vdd}}
xbias vdd 0 iref en enb ibg ibq ibin ibip ibo 0 enqb ibgq ibqq ibinq ibipq iboq glecor_bias
VOP op 0 dc {{vdd/2+0.05}} ac 1
VON on 0 {{vdd/2+0.05}}
xobuf vdd 0 op on outp outn ibo en enb glecor_obuf
RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p
.control
noise v(adcp,adcn) vop dec 20 {low:g} {high:g}
setplot noise2
let follower_rms_v = onoise_total
echo "follower_rms_v = $&follower_rms_v"
.endc
.end
"""


def integration_start(times, steady, injected, start=WINDOW_START + 5e-9, end=WINDOW_END - 2e-9):
    """When the O nodes begin to integrate an injected current: the ramp that the injection adds, fitted
    between start and end and taken back to zero."""
    times = np.asarray(times, float)
    ramp = np.asarray(injected, float) - np.asarray(steady, float)
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 10:
        raise ModelError("the injected window holds too few points to fit")
    slope, intercept = np.polyfit(times[inside], ramp[inside], 1)
    if slope == 0 or not math.isfinite(slope):
        raise ModelError("the injected current gives no ramp at O")
    return -intercept / slope


def release_width(times, steady, injected, opened, settled=(2.5e-9, 3e-9)):
    """How long the reset takes to let go: the rise of the injected ramp's slope from 10% to 90% of
    its settled value, the last rise through 10% before 90% is first reached, over 0.8 as for a linear
    rise. The settled slope is taken from settled after the window opens."""
    times = np.asarray(times, float)
    slope = np.gradient(np.asarray(injected, float) - np.asarray(steady, float), times)
    after = times - opened
    late = (after >= settled[0]) & (after <= settled[1])
    if np.count_nonzero(late) < 3 or not np.mean(slope[late]) > 0:
        raise ModelError("the injected current gives no settled ramp at O")
    share = slope / np.mean(slope[late])
    inside = np.nonzero((after >= 0) & (share >= 0.9))[0]
    if len(inside) == 0:
        raise ModelError("the ramp never reaches 90% of its settled slope")
    top = inside[0]
    low = np.nonzero((after[:top] >= -1e-9) & (share[:top] < 0.1))[0]
    if len(low) == 0:
        raise ModelError("the ramp's slope starts above 10%")
    return float(times[top] - times[low[-1]]) / 0.8


def template_deck(header, netlist, frequency, name):
    """The template drivers at frequency into the quad, with no echo and the integrator held in reset."""
    period = 1 / frequency
    return f"""* error model: template drivers at {frequency:g} Hz
{includes(header, netlist)}{deck.channel_body()}
{deck.resolved(deck.WINDOW)}
.param amp=0 freq={frequency:g}
.tran {period / 500:g} {TEMPLATE_PERIODS * period:g}
.control
save v(xdut.lop) v(xdut.lon)
run
linearize v(xdut.lop) v(xdut.lon)
wrdata {name}.txt v(xdut.lop) v(xdut.lon)
.endc
.end
"""


# Half the O range at ss_cold (0.41 to 1.18 V). A working integrator rests within millivolts of
# balance with the template held, so a wider split means it has railed.
RAILED_SPLIT = 0.4


def check_integrating(split):
    """Raise Railed where the O nodes' split at the small-signal runs' operating point shows a railed
    integrator, whose AC runs then measure no integrator at all."""
    if not math.isfinite(split):
        raise ModelError(f"the O nodes' split is not a number: {split!r}")
    if abs(split) > RAILED_SPLIT:
        raise Railed(f"the integrator has railed: its O nodes sit {split:+.3f} V apart with the template held")


def fit(header, netlist, folder, eta_frequencies=BENCH_FREQUENCIES):
    """Every parameter of the model from block runs in folder."""
    folder = Path(folder)
    log = spice.run(small_signal_deck(header, netlist), folder, "small_signal")
    check_integrating(spice.figures(log, ("o_split_v",))["o_split_v"])
    frequencies, (phase_a,) = read_complex(folder / "drive_a.txt", 1)
    other, (phase_b,) = read_complex(folder / "drive_b.txt", 1)
    if not np.array_equal(frequencies, other):
        raise ModelError("the two phases were swept on different frequencies")
    share_frequencies, (share,) = read_complex(folder / "share.txt", 1)
    if not np.array_equal(frequencies, share_frequencies):
        raise ModelError("the share was swept on other frequencies than the drive")
    load_frequencies, (impedance,) = read_complex(folder / "load.txt", 1)
    r_out, c_eff, t_out = output_terms(load_frequencies, impedance)
    noise = spice.read_wrdata(folder / "noise.txt", 2)
    spice.run(breakdown_deck(header, netlist), folder, "noise_breakdown")
    path = folder / "noise_parts.txt"
    if not path.exists():
        raise ModelError("the noise breakdown wrote no summary")
    blocks = noise_by_block(path.read_text())
    log = spice.run(follower_deck(header, netlist), folder, "follower_noise")
    follower_rms = spice.figures(log, ("follower_rms_v",))["follower_rms_v"]

    windows, ramps = [], []
    for phase, inject in ((1, 0.0), (0, 0.0), (1, INJECTED)):
        name = f"held_{phase}_{inject * 1e6:g}u"
        log = spice.run(offset_deck(header, netlist, phase, inject, name), folder, name)
        windows.append(spice.figures(log, ("window_v",))["window_v"])
        ramps.append(read_waveforms(folder / f"{name}.txt", 1))
    (times, (steady,)), (other, (injected,)) = ramps[0], ramps[2]
    if not np.array_equal(times, other):
        raise ModelError("the held windows were sampled on different grids")
    t_reset = integration_start(times, steady, injected) - WINDOW_START

    etas, coefficients = [], []
    for frequency in sorted(eta_frequencies):
        name = f"template_{frequency / 1e6:g}m"
        spice.run(template_deck(header, netlist, frequency, name), folder, name)
        times, (lop, lon) = read_waveforms(folder / f"{name}.txt", 2)
        eta, coefficient = commutation(times, lop, lon, frequency)
        etas.append(eta)
        coefficients.append(coefficient)

    return {
        "frequencies_hz": frequencies.tolist(),
        "y_a_re": phase_a.real.tolist(), "y_a_im": phase_a.imag.tolist(),
        "y_b_re": phase_b.real.tolist(), "y_b_im": phase_b.imag.tolist(),
        "share_re": share.real.tolist(), "share_im": share.imag.tolist(),
        "r_out_ohm": r_out, "c_eff_f": c_eff, "t_out_s": t_out, "t_reset_s": t_reset,
        "v_os_v": float(np.mean(windows[:2])), "v_os_phases_v": windows[:2],
        "eta_frequencies_hz": sorted(eta_frequencies), "eta": etas,
        "steering_re": [value.real for value in coefficients], "steering_im": [value.imag for value in coefficients],
        "noise_frequencies_hz": noise[:, 0].tolist(), "noise_v": noise[:, 1].tolist(),
        "noise_blocks_v": [blocks[block] for block in BLOCKS], "follower_rms_v": follower_rms,
    }


def transistor_windows(header, netlist, folder, frequency=1e9):
    found = {}
    for phase in (0, 90):
        text = deck.window_deck(header, netlist, {"amp": f"{AMPLITUDE:g}", "phase": f"{phase}", "freq": f"{frequency:g}"})
        log = spice.run(text, folder, f"window{phase}")
        found[phase] = spice.figures(log, ("window_v",))["window_v"]
    return found[0], found[90]




# both paths on the macro in I and Q mode

IQ_WINDOWS = spice.ROOT / "bench/iq.inc"
PATHS = {"i": "", "q": "Q"}
IQ_START = 10e-9

IQ_STATIC = """
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
VENQ enq 0 {vdd}
VREADY ready 0 {vdd}
VRSTI rsti 0 0
VTPL tpl 0 {tplv*vdd}
VTPLQ tplq 0 {tplv*vdd}
VINP inp_s 0 dc 0 ac {drive_p}
VINN inn_s 0 dc 0 ac {drive_n}
RINP inp_s inp 50
RINN inn_s inn 50
xdut vdd 0 inp inn tpl tplq iref en enq rsti ready outp outn outqp outqn glecor_iq_metered
RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p
RADCQP outqp adcqp 100
CADCQP adcqp 0 1p
RADCQN outqn adcqn 100
CADCQN adcqn 0 1p
"""
IQ_SOURCES = ".param tplv=1 drive_p=0 drive_n=0 " + " ".join(
    f"inject_{path}=0 inject_ac_{path}=0 share_ac_{path}=0" for path in PATHS)
OUTPUTS = {"i": "v(outp) - v(outn)", "q": "v(outqp) - v(outqn)"}
O_NODES = {"i": "v(xdut.op) - v(xdut.on)", "q": "v(xdut.opq) - v(xdut.onq)"}


def metered_macro():
    """glecor_iq with zero-volt meters between each path's quad and integrator, DC and AC current
    sources at the integrator's side and AC sources at the quad's side, each path on its own parameters."""
    text = deck.channel_body("glecor_iq")
    sources = []
    for path, suffix in PATHS.items():
        pattern = rf"(?m)^(xinteg{suffix.lower()} VDD VSS )DP{suffix} DN{suffix} "
        if not re.search(pattern, text):
            raise spice.SimulationError(f"the macro's {path.upper()} integrator line is not as expected")
        text = re.sub(pattern, rf"\1DP{suffix}M DN{suffix}M ", text)
        sources += [f"VMDP{suffix} DP{suffix} DP{suffix}M 0", f"VMDN{suffix} DN{suffix} DN{suffix}M 0",
                    f"IINJP{suffix} VSS DP{suffix}M dc {{inject_{path}/2}} ac {{inject_ac_{path}/2}}",
                    f"IINJN{suffix} VSS DN{suffix}M dc {{-inject_{path}/2}} ac {{-inject_ac_{path}/2}}",
                    f"ISHP{suffix} VSS DP{suffix} dc 0 ac {{share_ac_{path}/2}}",
                    f"ISHN{suffix} VSS DN{suffix} dc 0 ac {{-share_ac_{path}/2}}"]
    text = text.replace("\n.ends", "\n" + "\n".join(sources) + "\n.ends", 1)
    return text.replace(".subckt glecor_iq", ".subckt glecor_iq_metered", 1)


def meter(path):
    suffix = PATHS[path].lower()
    return f"i(v.xdut.vmdp{suffix}) - i(v.xdut.vmdn{suffix})"


def iq_small_signal_deck(header, netlist):
    """Both paths' static phases driven from the echo sources, then each path's integrator and drain
    share on its own."""
    sweep = f"ac lin {AC_POINTS} 0 {AC_TOP:g}"
    lines = ["alterparam drive_p=0.5", "alterparam drive_n=-0.5"]
    for name, level in (("drive_a", 1), ("drive_b", 0)):
        lines += [f"alterparam tplv={level}", "reset", sweep, f"let yd_i = {meter('i')}", f"let yd_q = {meter('q')}",
                  f"wrdata {name}.txt yd_i yd_q"]
    lines += ["alterparam tplv=1", "alterparam drive_p=0", "alterparam drive_n=0"]
    for path in PATHS:
        lines += [f"alterparam inject_ac_{path}=1", "reset", f"ac dec 20 {LOAD_LOW:g} 1e9", f"let z = {OUTPUTS[path]}",
                  f"wrdata load_{path}.txt z", f"alterparam inject_ac_{path}=0"]
    for path in PATHS:
        lines += [f"alterparam share_ac_{path}=1", "reset", sweep, f"let h = {meter(path)}", f"wrdata share_{path}.txt h",
                  f"alterparam share_ac_{path}=0"]
    control = "\n".join(lines)
    return f"""* error model: small-signal runs of both paths, templates static
{includes(header, netlist)}{metered_macro()}
{IQ_SOURCES}
{IQ_STATIC}
.control
{control}
.endc
.end
"""


def iq_window_body():
    """The iq bench's window circuit on the metered macro, with both templates held high."""
    _, body = deck.title_and_body(deck.resolved(IQ_WINDOWS))
    body = body.replace(" glecor_iq", " glecor_iq_metered")
    for name in ("VTPL tpl_s", "VTPLQ tplq_s"):
        pattern = rf"(?m)^{name} 0 pulse\(.*\)$"
        if not re.search(pattern, body):
            raise spice.SimulationError(f"the iq windows have no {name.split()[0]} pulse line to hold")
        body = re.sub(pattern, f"{name} 0 {{vdd}}", body)
    return body


def iq_held_deck(header, netlist):
    """Two windows with no echo and both templates held, a steady current injected at D of one path
    in the first and of the other in the second, each path's O written out."""
    stop = IQ_START + WINDOW_END - WINDOW_START
    lines = []
    for path, other in (("i", "q"), ("q", "i")):
        lines += [f"alterparam inject_{path}={INJECTED:g}", f"alterparam inject_{other}=0", "reset", "run",
                  f"let vo_i = {O_NODES['i']}", f"let vo_q = {O_NODES['q']}", "linearize vo_i vo_q",
                  f"wrdata held_{path}.txt vo_i vo_q"]
    control = "\n".join(lines)
    return f"""* error model: both paths' windows with the templates held
{includes(header, netlist)}{metered_macro()}
{iq_window_body()}
{IQ_SOURCES}
.param amp=0 echo=0 window_start={IQ_START:g}
.tran 5p {stop * 1e9 + 0.1:g}n
.control
save v(xdut.op) v(xdut.on) v(xdut.opq) v(xdut.onq)
{control}
.endc
.end
"""


def iq_template_deck(header, netlist, frequency, name):
    """Both template drivers on the same template at frequency, no echo, the integrators in reset."""
    period = 1 / frequency
    _, body = deck.title_and_body(deck.resolved(IQ_WINDOWS))
    lines = ("v(xdut.lop)", "v(xdut.lon)", "v(xdut.lopq)", "v(xdut.lonq)")
    return f"""* error model: both template drivers at {frequency:g} Hz
{includes(header, netlist)}{deck.channel_body('glecor_iq')}
{body}
.param amp=0 echo=0 late=0 freq={frequency:g}
.tran {period / 500:g} {TEMPLATE_PERIODS * period:g}
.control
save {' '.join(lines)}
run
linearize {' '.join(lines)}
wrdata {name}.txt {' '.join(lines)}
.endc
.end
"""


def fit_paths(header, netlist, folder, eta_frequencies=BENCH_FREQUENCIES):
    """The gain and phase terms of both paths in I and Q mode, from block runs of the macro in folder."""
    folder = Path(folder)
    spice.run(iq_small_signal_deck(header, netlist), folder, "iq_small_signal")
    frequencies, phase_a = read_complex(folder / "drive_a.txt", 2)
    other, phase_b = read_complex(folder / "drive_b.txt", 2)
    if not np.array_equal(frequencies, other):
        raise ModelError("the two phases were swept on different frequencies")

    spice.run(iq_held_deck(header, netlist), folder, "iq_held")
    (times, injected_i), (other, injected_q) = (read_waveforms(folder / f"held_{path}.txt", 2) for path in PATHS)
    if not np.array_equal(times, other):
        raise ModelError("the held windows were sampled on different grids")
    end = IQ_START + WINDOW_END - WINDOW_START
    ramps = {"i": (injected_i[0], injected_q[0]), "q": (injected_q[1], injected_i[1])}

    steering = {path: [] for path in PATHS}
    for frequency in sorted(eta_frequencies):
        name = f"iq_template_{frequency / 1e6:g}m"
        spice.run(iq_template_deck(header, netlist, frequency, name), folder, name)
        times_run, lines = read_waveforms(folder / f"{name}.txt", 4)
        steering["i"].append(commutation(times_run, lines[0], lines[1], frequency))
        steering["q"].append(commutation(times_run, lines[2], lines[3], frequency))

    found = {}
    for index, path in enumerate(PATHS):
        share_frequencies, (share,) = read_complex(folder / f"share_{path}.txt", 1)
        if not np.array_equal(frequencies, share_frequencies):
            raise ModelError(f"the {path.upper()} share was swept on other frequencies than the drive")
        load_frequencies, (impedance,) = read_complex(folder / f"load_{path}.txt", 1)
        r_out, c_eff, t_out = output_terms(load_frequencies, impedance)
        injected, steady = ramps[path]
        start = integration_start(times, steady, injected, IQ_START + 5e-9, end - 2e-9)
        width = release_width(times, steady, injected, IQ_START)
        found[path] = {
            "frequencies_hz": frequencies.tolist(),
            "y_a_re": phase_a[index].real.tolist(), "y_a_im": phase_a[index].imag.tolist(),
            "y_b_re": phase_b[index].real.tolist(), "y_b_im": phase_b[index].imag.tolist(),
            "share_re": share.real.tolist(), "share_im": share.imag.tolist(),
            "r_out_ohm": r_out, "c_eff_f": c_eff, "t_out_s": t_out, "t_reset_s": start - IQ_START,
            "t_release_s": width, "eta_frequencies_hz": sorted(eta_frequencies), "eta": [eta for eta, _ in steering[path]],
            "steering_re": [value.real for _, value in steering[path]],
            "steering_im": [value.imag for _, value in steering[path]],
        }
    return found


IQ_RUNS = {"match_zero": (0, 0, 0), "match_0": (0, 1, 0), "match_90": (0, 1, 90),
           "quad_zero": (1, 0, 0), "quad_0": (1, 1, 0), "quad_90": (1, 1, 90)}


def iq_window_deck(header, netlist, frequency=1e9):
    """The iq bench's six windows at one frequency on the transistors: the same template on both paths,
    then TPLQ a quarter period late, each with no echo and with the echo at 0 and 90 degrees."""
    _, body = deck.title_and_body(deck.resolved(IQ_WINDOWS))
    stop = IQ_START + WINDOW_END - WINDOW_START
    lines = []
    for label, (late, echo, phase) in IQ_RUNS.items():
        lines += [f"alterparam late={late}", f"alterparam echo={echo}", f"alterparam phase={phase}", "reset",
                  f"tran 20p {stop * 1e9 + 0.1:g}n 0 20p", "let vi = v(outp) - v(outn)", "let vq = v(outqp) - v(outqn)",
                  f"meas tran i_start find vi at={IQ_START:g}", f"meas tran i_end find vi at={stop:g}",
                  f"meas tran q_start find vq at={IQ_START:g}", f"meas tran q_end find vq at={stop:g}",
                  "let i_window = i_end - i_start", "let q_window = q_end - q_start",
                  f'echo "i_{label} = $&i_window"', f'echo "q_{label} = $&q_window"']
    control = "\n".join(lines)
    return f"""* error model: the iq bench's windows at {frequency:g} Hz
{includes(header, netlist)}{deck.channel_body('glecor_iq')}
{body}
.param freq={frequency:g} window_start={IQ_START:g}
.tran 20p {stop * 1e9 + 0.1:g}n
.control
save v(outp) v(outn) v(outqp) v(outqn)
{control}
.endc
.end
"""


def iq_transistor_figures(log):
    """Match and quadrature error as the iq bench reads them, from the log of iq_window_deck."""
    values = spice.figures(log, tuple(f"{path}_{label}" for path in PATHS for label in IQ_RUNS))
    responses = {(path, setting): measure.path_response(values[f"{path}_{setting}_0"], values[f"{path}_{setting}_90"],
                                                        values[f"{path}_{setting}_zero"])
                 for path in PATHS for setting in ("match", "quad")}
    decibels, degrees = measure.path_match(responses["i", "match"], responses["q", "match"])
    return {"match_db": decibels, "match_deg": degrees,
            "quad_error_deg": measure.quadrature_error_deg(responses["i", "quad"], responses["q", "quad"])}
