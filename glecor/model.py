"""Error model of the correlation gain, its terms from block runs at one corner.

    G(f) = (2/pi) |Y_D(f) h_D(0) / h_D(f)| (T_w / C_eff) eta(f) L(T_w)
    T_w = T - t_reset - t_out,   L(T) = (tau/T)(1 - exp(-T/tau))
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from glecor import deck, measure, offset, spice

WINDOW = 20e-9
WINDOW_START, WINDOW_END = 20e-9, 40e-9
AMPLITUDE = 0.01
INJECTED = 2e-6
IDEAL_SIGN = 4 / math.pi
TEMPLATE_EDGE = 50e-12

# A PMOS pair near gm/ID 11.5 hands its current over within about 2/(gm/ID) = 0.17 V of gate
# difference. eta moves by less than 0.1% for any span from 0.05 to 0.4 V at 1 GHz.
STEERING_SPAN = 0.2

# frequencies of the block runs
AC_POINTS, AC_TOP = 401, 4e9
LOAD_LOW, LOAD_CAPACITIVE, LOAD_DELAY = 1e3, 1e6, 5e6
NOISE_FREQUENCIES = (490e6, 500e6, 510e6)
BENCH_FREQUENCIES = (1e9, 100e6)
PLOT_FREQUENCIES = (100e6, 200e6, 300e6, 500e6, 700e6, 1e9, 1.25e9, 1.5e9)
TEMPLATE_PERIODS = 3

# range profile: five pulses 4 ns apart (250 MHz repetition) in the window
PULSE_CENTRE = 1e9
PULSE_SPACING = 4e-9
PULSE_COUNT = 5
PROFILE_DELAYS = np.arange(-1500, 1500.1, 5) * 1e-12

OUT = spice.ROOT / "build/model"

# noise by block: the noise bench's own circuit at 500 MHz, and the followers alone into the ADC load
NOISE_BENCH = spice.ROOT / "bench/noise.sp"
BREAKDOWN_FREQUENCY = 500e6
BLOCKS = ("source", "xbias", "xgm", "xgmq", "xquad", "xtdrv", "xinteg", "xobuf", "adc")
OUTPUT_BLOCKS = ("xobuf", "adc")
FOLLOWER_BAND = (1e6, 50e9)


class ModelError(ValueError):
    """A parameter or waveform that can't give a figure."""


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


# terms of the model

def transconductance(phase_a, phase_b):
    """Y_D from the two static phases, so that the commutation's sign is in it."""
    return (np.asarray(phase_a) - np.asarray(phase_b)) / 2


def output_terms(frequencies, impedance):
    """R_out, C_eff and the output's delay t_out from D to OUTP - OUTN, from the AC run of the integrator
    with its followers. Y = 1/Z is taken as (1/R_out + jw C_eff) exp(jw t_out), each at the sweep's
    point nearest its frequency."""
    frequencies, impedance = np.asarray(frequencies, float), np.asarray(impedance, complex)

    def at(frequency):
        index = int(np.argmin(np.abs(np.log(frequencies / frequency))))
        if abs(math.log(frequencies[index] / frequency)) > 0.05:
            raise ModelError(f"the load run has no point near {frequency:g} Hz")
        return 2 * math.pi * frequencies[index], 1 / impedance[index]

    # Each term leans a little on the others, so three rounds settle all three.
    delay = 0.0
    for _ in range(3):
        omega, low = at(LOAD_LOW)
        conductance = (low * np.exp(-1j * omega * delay)).real
        omega, middle = at(LOAD_CAPACITIVE)
        capacitance = (middle * np.exp(-1j * omega * delay)).imag / omega
        if not conductance > 0 or not capacitance > 0:
            raise ModelError(f"the integrator shows {conductance:g} S and {capacitance:g} F at D")
        omega, admittance = at(LOAD_DELAY)
        delay = float(np.angle(admittance / complex(conductance, omega * capacitance)) / omega)
    return 1 / conductance, capacitance, delay


def leakage(window, tau):
    """L(T): what the integrator's own leak leaves of an ideal ramp over the window."""
    if not window >= 0 or not tau > 0:
        raise ModelError(f"need a window of zero or more and a positive time constant, not {window:g} and {tau:g}")
    if window == 0:
        return 1.0
    return tau / window * -math.expm1(-window / tau)


def steering(lop, lon, span=STEERING_SPAN):
    """Share of each S node's signal current steered into its phase-A drain, minus the rest: linear in
    the gate difference LON - LOP over the span, and +1 or -1 beyond it."""
    if not span > 0:
        raise ModelError("the steering span must be positive")
    return np.clip((np.asarray(lon) - np.asarray(lop)) / span, -1.0, 1.0)


def fundamental(times, values, frequency, periods=2):
    """Complex amplitude c of the fundamental over the last whole periods, values ~ Re(c exp(jwt))."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    period = 1 / frequency
    start = times[-1] - periods * period
    if start < times[0] - 1e-15:
        raise ModelError(f"the waveform is shorter than {periods} periods at {frequency:g} Hz")
    grid = start + (np.arange(periods * 2000) + 0.5) * period / 2000
    sampled = np.interp(grid, times, values)
    return 2 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))


def commutation(times, lop, lon, frequency, span=STEERING_SPAN):
    """eta and the complex fundamental of the steering function, against an ideal sign."""
    coefficient = fundamental(times, steering(lop, lon, span), frequency)
    return abs(coefficient) / IDEAL_SIGN, coefficient


def sign_phase_center(frequency):
    """Middle of the template's high half-period, as the window decks' TPL pulse draws it."""
    return 0.25 / frequency + TEMPLATE_EDGE / 2


def wrapped(delay, frequency):
    """A delay folded into (-half, +half] of a period."""
    period = 1 / frequency
    return delay - period * math.floor(delay / period + 0.5)


# parameters

REQUIRED = ("frequencies_hz", "y_a_re", "y_a_im", "y_b_re", "y_b_im", "share_re", "share_im", "r_out_ohm", "c_eff_f",
            "t_out_s", "t_reset_s", "v_os_v", "eta_frequencies_hz", "eta", "steering_re", "steering_im", "noise_frequencies_hz", "noise_v",
            "noise_blocks_v", "follower_rms_v")


def checked(parameters):
    """The parameters as arrays, or ModelError for a missing key, a garbled or a non-finite value."""
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    found = {}
    for key in REQUIRED:
        try:
            value = np.asarray(parameters[key], float)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not numeric") from None
        if not np.all(np.isfinite(value)):
            raise ModelError(f"parameter {key} is not finite")
        found[key] = value
    lists = ("frequencies_hz", "y_a_re", "y_a_im", "y_b_re", "y_b_im", "share_re", "share_im")
    if len({found[key].shape for key in lists}) != 1 or found["frequencies_hz"].ndim != 1:
        raise ModelError("the transconductance lists differ in length")
    if len({found[key].shape for key in ("eta_frequencies_hz", "eta", "steering_re", "steering_im")}) != 1:
        raise ModelError("the commutation lists differ in length")
    if found["noise_frequencies_hz"].shape != found["noise_v"].shape:
        raise ModelError("the noise lists differ in length")
    if found["noise_blocks_v"].shape != (len(BLOCKS),) or np.any(found["noise_blocks_v"] < 0):
        raise ModelError(f"the noise breakdown needs one density of zero or more for each of {', '.join(BLOCKS)}")
    if not found["follower_rms_v"] >= 0:
        raise ModelError("the followers' noise must be zero or more")
    if np.any(np.diff(found["frequencies_hz"]) <= 0) or np.any(np.diff(found["eta_frequencies_hz"]) <= 0):
        raise ModelError("frequencies must rise")
    if found["frequencies_hz"][0] != 0:
        raise ModelError("the drive and share sweeps must start at 0 Hz")
    if not np.all(np.abs(found["share_re"] + 1j * found["share_im"]) > 0):
        raise ModelError("the D node's share is zero somewhere")
    return found


def exactly_at(frequencies, values, frequency, what):
    """The value run at this very frequency, since these figures don't interpolate."""
    match = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-9))[0]
    if len(match) == 0:
        raise ModelError(f"no {what} at {frequency:g} Hz")
    return values[match[0]]


class Model:
    def __init__(self, parameters, window=WINDOW):
        self.parameters = dict(parameters)
        found = checked(parameters)
        self.window = window
        self.frequencies = found["frequencies_hz"]
        self.y_d = transconductance(found["y_a_re"] + 1j * found["y_a_im"], found["y_b_re"] + 1j * found["y_b_im"])
        self.share = found["share_re"] + 1j * found["share_im"]
        self.delivered_list = self.y_d * self.share[0] / self.share
        self.r_out, self.c_eff = float(found["r_out_ohm"]), float(found["c_eff_f"])
        self.t_out, self.t_reset = float(found["t_out_s"]), float(found["t_reset_s"])
        self.v_os = float(found["v_os_v"])
        self.eta_frequencies, self.etas = found["eta_frequencies_hz"], found["eta"]
        self.steering_coefficients = found["steering_re"] + 1j * found["steering_im"]
        self.noise_frequencies, self.noise_densities = found["noise_frequencies_hz"], found["noise_v"]
        self.noise_blocks = dict(zip(BLOCKS, found["noise_blocks_v"].tolist()))
        self.follower_rms = float(found["follower_rms_v"])
        if not self.c_eff > 0 or not self.r_out > 0:
            raise ModelError("C_eff and R_out must be positive")
        self.tau = self.c_eff * self.r_out
        # A railed integrator shows no ramp for the injected current, and the fit then puts the start
        # of integration outside the window. Such a window integrates nothing, so it is closed at zero.
        self.effective_window = min(window, max(0.0, window - self.t_reset - self.t_out))
        self.leak = leakage(self.effective_window, self.tau)

    def transconductance(self, frequency):
        """Y_D, as the meters read it with the quad in one static phase."""
        return self._interpolated(self.y_d, frequency)

    def delivered(self, frequency):
        """Y_D scaled to the D node's share at DC, where the commutated product reaches the integrator."""
        return self._interpolated(self.delivered_list, frequency)

    def share_ratio(self, frequency):
        return abs(self.share[0] / self._interpolated(self.share, frequency))

    def _interpolated(self, values, frequency):
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise ModelError(f"no small-signal run covers {frequency:g} Hz")
        return complex(np.interp(frequency, self.frequencies, values.real), np.interp(frequency, self.frequencies, values.imag))

    def eta(self, frequency):
        if not self.eta_frequencies[0] <= frequency <= self.eta_frequencies[-1]:
            raise ModelError(f"no template run covers {frequency:g} Hz")
        return float(np.interp(frequency, self.eta_frequencies, self.etas))

    def steering_coefficient(self, frequency):
        return complex(exactly_at(self.eta_frequencies, self.steering_coefficients, frequency, "template run"))

    def driver_delay(self, frequency):
        """Delay from TPL to the middle of the steering function's phase A, from the template run."""
        steering_center = -np.angle(self.steering_coefficient(frequency)) / (2 * math.pi * frequency)
        return wrapped(steering_center - sign_phase_center(frequency), frequency) % (1 / frequency)

    @property
    def i_os(self):
        if self.effective_window == 0:
            raise ModelError("a closed window gives no offset current")
        return self.v_os * self.c_eff / (self.effective_window * self.leak)

    @property
    def transimpedance(self):
        """Output volts per ampere of steady current at D over the window."""
        return self.effective_window / self.c_eff * self.leak

    def gain(self, frequency):
        return 2 / math.pi * abs(self.delivered(frequency)) * self.transimpedance * self.eta(frequency)

    def peak_phase_deg(self, frequency):
        """Echo phase (of the window decks' sine) at which the window peaks."""
        angle = math.pi / 2 + np.angle(self.steering_coefficient(frequency)) - np.angle(self.delivered(frequency))
        return math.degrees(math.remainder(angle, 2 * math.pi))

    def window_output(self, frequency, amplitude, phase_deg):
        """The window's differential output for an echo A sin(wt + phase), offset included."""
        echo = amplitude * np.exp(1j * math.radians(phase_deg - 90))
        current = 0.5 * (self.steering_coefficient(frequency) * np.conj(self.delivered(frequency) * echo)).real
        return current * self.transimpedance + self.v_os

    def noise_density(self, frequency):
        return float(exactly_at(self.noise_frequencies, self.noise_densities, frequency, "noise figure"))

    def output_noise(self, frequency):
        """rms at the output after one window correlating at frequency: the template's fundamental picks
        the input noise density near its frequency, so the variance is G^2 S / T."""
        return self.gain(frequency) * self.noise_density(frequency) / math.sqrt(self.window)


    def front_end_density(self):
        """Input-referred density at 500 MHz of every block ahead of the followers."""
        return math.sqrt(sum(value ** 2 for block, value in self.noise_blocks.items() if block not in OUTPUT_BLOCKS))

    def window_noise(self):
        """rms of one window's output: the front end through the window's gain over the square root of
        the window, and the followers' and ADC load's noise sampled at the window's start and end."""
        front = self.gain(BREAKDOWN_FREQUENCY) * self.front_end_density() / math.sqrt(self.window)
        return math.hypot(front, math.sqrt(2) * self.follower_rms)

    def window_noise_density(self):
        """The window's output noise referred back to the input as a density, to set beside the .noise figure."""
        gain = self.gain(BREAKDOWN_FREQUENCY)
        if gain == 0:
            raise ModelError("a window with no gain has no input-referred noise")
        return self.window_noise() * math.sqrt(self.window) / gain


# range profiles

def gaussian_derivative(times, sigma, order):
    """The order-th derivative of exp(-t^2 / 2 sigma^2), for order 1 or 3."""
    x = np.asarray(times, float) / sigma
    envelope = np.exp(-x ** 2 / 2)
    if order == 1:
        return -x * envelope / sigma
    if order == 3:
        return (3 * x - x ** 3) * envelope / sigma ** 3
    raise ModelError(f"no Gaussian derivative of order {order}")


def sigma_for(frequency, order):
    """Width at which the order-th Gaussian derivative's spectrum peaks at frequency."""
    return math.sqrt(order) / (2 * math.pi * frequency)


def shifted(values, step, delay):
    """A sampled waveform delayed by delay, zero outside."""
    grid = np.arange(len(values)) * step
    return np.interp(grid - delay, grid, values, left=0.0, right=0.0)


def correlation(echo, template, step, delays, sign=True, weights=None):
    """Sum over t of echo(t) times the template delayed by each delay (its sign unless told), times step."""
    echo, template = np.asarray(echo, float), np.asarray(template, float)
    if echo.shape != template.shape or echo.ndim != 1:
        raise ModelError("echo and template must be equal one-dimensional arrays")
    weights = np.ones_like(echo) if weights is None else np.asarray(weights, float)
    found = []
    for delay in delays:
        moved = shifted(template, step, delay)
        found.append(np.sum(echo * weights * (np.sign(moved) if sign else moved)) * step)
    return np.array(found)


def normalised_correlation(echo, template, step, delays):
    """Analog correlation over the geometric mean of the two energies."""
    energy = math.sqrt(np.sum(np.square(echo)) * np.sum(np.square(template))) * step
    if not energy > 0:
        raise ModelError("a waveform of zero energy has no normalised correlation")
    return correlation(echo, template, step, delays, sign=False) / energy


def shaped(model, echo, step):
    """The differential current at D for the echo, through the model's delivered transconductance and
    commutation loss; above the AC run's last frequency the channel passes nothing."""
    count = len(echo)
    frequencies = np.fft.rfftfreq(count, step)
    inside = frequencies <= model.frequencies[-1]
    response = np.zeros(len(frequencies), complex)
    response[inside] = np.interp(frequencies[inside], model.frequencies, model.delivered_list.real) + 1j * np.interp(
        frequencies[inside], model.frequencies, model.delivered_list.imag)
    response *= np.interp(frequencies, model.eta_frequencies, model.etas)
    return np.fft.irfft(np.fft.rfft(echo) * response, count)


def range_profile(model, amplitude=AMPLITUDE, step=1e-12, delays=PROFILE_DELAYS, frequency=PULSE_CENTRE):
    """Output of one window against the delay of TPL behind the echo, for PULSE_COUNT echoes of a
    first-derivative Gaussian centred on frequency (peak amplitude A, differential), each against the
    sign of the third derivative of the same Gaussian, repeated every PULSE_SPACING. The drivers' own
    delay at the centre frequency is added to the template's."""
    sigma = sigma_for(frequency, 1)
    times = np.arange(-8e-9, 8e-9, step)
    echo = gaussian_derivative(times, sigma, 1)
    echo *= amplitude / np.max(np.abs(echo))
    folded = (times + PULSE_SPACING / 2) % PULSE_SPACING - PULSE_SPACING / 2
    template = gaussian_derivative(folded, sigma, 3)
    single = correlation(shaped(model, echo, step), template, step, np.asarray(delays) + model.driver_delay(frequency))

    # each pulse leaks for the rest of the window after it
    ages = model.effective_window - (np.arange(PULSE_COUNT) + 0.5) * PULSE_SPACING
    weights = np.exp(-np.clip(ages, 0.0, None) / model.tau)
    return single * np.sum(weights) / model.c_eff


def peak(delays, profile):
    """Delay and value of the profile's largest magnitude."""
    index = int(np.argmax(np.abs(profile)))
    return float(delays[index]), float(profile[index])


# block runs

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


def fit(header, netlist, folder, eta_frequencies=BENCH_FREQUENCIES):
    """Every parameter of the model from block runs in folder."""
    folder = Path(folder)
    spice.run(small_signal_deck(header, netlist), folder, "small_signal")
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


# figures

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


def plot_profile(profiles, path, generator):
    """Range profiles, a line for each label of profiles, which maps a label to (delays, outputs)."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for label, (delays, profile) in profiles.items():
        axes.plot(np.asarray(delays) * 1e12, np.asarray(profile) * 1e3, lw=1.0, label=label)
    axes.set_xlabel("template delay behind the echo (ps)")
    axes.set_ylabel("window output (mV)")
    axes.set_title(f"{PULSE_COUNT} echoes of 10 mV in one window, model", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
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


def bench():
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    parameters = fit(header, netlist, folder)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    model = Model(parameters)
    v0, v90 = transistor_windows(header, netlist, folder)
    print(f"v0 = {v0:.6g}")
    print(f"v90 = {v90:.6g}")
    show(comparison(model, v0, v90))


def fit_command(corner):
    folder = corner_folder(corner)
    header, netlist = deck.corner_inputs(corner, folder)
    frequencies = sorted(set(BENCH_FREQUENCIES) | set(PLOT_FREQUENCIES))
    parameters = fit(header, netlist, folder, frequencies)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    show(model_figures(Model(parameters)))


def profile_command(corner):
    model = Model(load_parameters(corner_folder(corner) / "parameters.json"))
    delays = PROFILE_DELAYS
    profile = range_profile(model)
    rows = ["delay_ps,output_mv"] + [f"{delay * 1e12:.1f},{value * 1e3:.6g}" for delay, value in zip(delays, profile)]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"range_profile_{corner}.csv").write_text("\n".join(rows) + "\n")
    where, height = peak(delays, profile)
    centre, centre_height = peak(delays, np.where(np.sign(profile) == np.sign(height), 0.0, profile))
    print(f"profile_peak_delay_ps = {where * 1e12:.1f}")
    print(f"profile_peak_mv = {height * 1e3:.4g}")
    print(f"profile_centre_lobe_delay_ps = {centre * 1e12:.1f}")
    print(f"profile_centre_lobe_mv = {centre_height * 1e3:.4g}")

    frequencies = np.linspace(100e6, 1.5e9, 57)
    gains = [model.gain(frequency) for frequency in frequencies]
    place = spice.ROOT / "doc" if corner == "tt" else OUT
    generator = "python -m glecor.model profile"
    plot_gain({corner: (frequencies, gains, ())}, place / ("gain_model.png" if corner == "tt" else f"gain_model_{corner}.png"),
              generator)
    plot_profile({corner: (delays, profile)},
                 place / ("range_profile.png" if corner == "tt" else f"range_profile_{corner}.png"), generator)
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
