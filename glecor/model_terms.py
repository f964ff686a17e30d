"""Equations of the error model: one path's gain and phase from its terms, and the match and
quadrature error of two paths.

    G(f) = (2/pi) |Y_D(f) h_D(0) / h_D(f)| (T_w / C_eff) eta(f) L(T_w)
    T_w = T - t_reset - t_out,   L(T) = (tau/T)(1 - exp(-T/tau))
"""

import math

import numpy as np

from glecor import measure

WINDOW = 20e-9
IDEAL_SIGN = 4 / math.pi
TEMPLATE_EDGE = 50e-12

# A PMOS pair near gm/ID 11.5 hands its current over within about 2/(gm/ID) = 0.17 V of gate
# difference. eta moves by less than 0.1% for any span from 0.05 to 0.4 V at 1 GHz.
STEERING_SPAN = 0.2

# hard starts that stand for the reset's release, within 0.1% of the linear release's ripple at 2 GHz
RELEASE_POINTS = 41

# noise by block
BREAKDOWN_FREQUENCY = 500e6
BLOCKS = ("source", "xbias", "xgm", "xgmq", "xquad", "xtdrv", "xinteg", "xobuf", "adc")
OUTPUT_BLOCKS = ("xobuf", "adc")


class ModelError(ValueError):
    """A parameter or waveform that can't give a figure."""


class Railed(ModelError):
    """An integrator that has railed, so it integrates nothing."""


# terms

def transconductance(phase_a, phase_b):
    """Y_D from the two static phases, so that the commutation's sign is in it."""
    return (np.asarray(phase_a) - np.asarray(phase_b)) / 2


def output_terms(frequencies, impedance, low=1e3, capacitive=1e6, delayed=5e6):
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
        omega, admittance = at(low)
        conductance = (admittance * np.exp(-1j * omega * delay)).real
        omega, admittance = at(capacitive)
        capacitance = (admittance * np.exp(-1j * omega * delay)).imag / omega
        if not conductance > 0 or not capacitance > 0:
            raise ModelError(f"the integrator shows {conductance:g} S and {capacitance:g} F at D")
        omega, admittance = at(delayed)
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


def quarter(frequency):
    """How late TPLQ runs behind TPL for a sine echo at frequency."""
    return 0.25 / frequency


def sign_window(frequency, phase, start, end, tau):
    """The integral from start to end of sign(cos(wt + phase)) exp(jwt) exp((t - end)/tau), so that a
    current Re(K exp(jwt)) steered by that sign and weighted by the exponential gives Re(K J). Taken
    piece by piece between the sign's edges, so it is exact."""
    omega = 2 * math.pi * frequency
    pole = 1j * omega + 1 / tau
    first = math.ceil((omega * start + phase - math.pi / 2) / math.pi)
    last = math.floor((omega * end + phase - math.pi / 2) / math.pi)
    edges = [(math.pi / 2 + k * math.pi - phase) / omega for k in range(first, last + 1)]
    bounds = [start] + [edge for edge in edges if start < edge < end] + [end]
    total = 0j
    for left, right in zip(bounds[:-1], bounds[1:]):
        sign = 1.0 if math.cos(omega * (left + right) / 2 + phase) > 0 else -1.0
        total += sign * (np.exp(pole * (right - end)) - np.exp(pole * (left - end))) / pole
    return complex(total * np.exp(1j * omega * end))


# parameters

GAIN_TERMS = ("frequencies_hz", "y_a_re", "y_a_im", "y_b_re", "y_b_im", "share_re", "share_im", "r_out_ohm", "c_eff_f",
              "t_out_s", "t_reset_s", "eta_frequencies_hz", "eta", "steering_re", "steering_im")
OFFSET_AND_NOISE = ("v_os_v", "noise_frequencies_hz", "noise_v", "noise_blocks_v", "follower_rms_v")
REQUIRED = GAIN_TERMS + OFFSET_AND_NOISE


def checked(parameters, required=REQUIRED):
    """The parameters as arrays, or ModelError for a missing key, a garbled or a non-finite value."""
    missing = [key for key in required if key not in parameters]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    found = {}
    for key in required:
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
    if np.any(np.diff(found["frequencies_hz"]) <= 0) or np.any(np.diff(found["eta_frequencies_hz"]) <= 0):
        raise ModelError("frequencies must rise")
    if found["frequencies_hz"][0] != 0:
        raise ModelError("the drive and share sweeps must start at 0 Hz")
    if not np.all(np.abs(found["share_re"] + 1j * found["share_im"]) > 0):
        raise ModelError("the D node's share is zero somewhere")
    if "noise_v" in required:
        if found["noise_frequencies_hz"].shape != found["noise_v"].shape:
            raise ModelError("the noise lists differ in length")
        if found["noise_blocks_v"].shape != (len(BLOCKS),) or np.any(found["noise_blocks_v"] < 0):
            raise ModelError(f"the noise breakdown needs one density of zero or more for each of {', '.join(BLOCKS)}")
        if not found["follower_rms_v"] >= 0:
            raise ModelError("the followers' noise must be zero or more")
    return found


def exactly_at(frequencies, values, frequency, what):
    """The value run at this very frequency, since these figures don't interpolate."""
    match = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-9))[0]
    if len(match) == 0:
        raise ModelError(f"no {what} at {frequency:g} Hz")
    return values[match[0]]


# one path

class SignalPath:
    """Gain and phase of one signal path from its fitted terms."""

    required = GAIN_TERMS

    def __init__(self, parameters, window=WINDOW):
        self.parameters = dict(parameters)
        found = checked(parameters, self.required)
        self.window = window
        self.frequencies = found["frequencies_hz"]
        self.y_d = transconductance(found["y_a_re"] + 1j * found["y_a_im"], found["y_b_re"] + 1j * found["y_b_im"])
        self.share = found["share_re"] + 1j * found["share_im"]
        self.delivered_list = self.y_d * self.share[0] / self.share
        self.r_out, self.c_eff = float(found["r_out_ohm"]), float(found["c_eff_f"])
        self.t_out, self.t_reset = float(found["t_out_s"]), float(found["t_reset_s"])
        self.t_release = self._release(parameters)
        self.eta_frequencies, self.etas = found["eta_frequencies_hz"], found["eta"]
        self.steering_coefficients = found["steering_re"] + 1j * found["steering_im"]
        if not self.c_eff > 0 or not self.r_out > 0:
            raise ModelError("C_eff and R_out must be positive")
        self.tau = self.c_eff * self.r_out
        # A railed integrator shows no ramp for the injected current, and the fit then puts the start
        # of integration outside the window. Such a window integrates nothing, so it is closed at zero.
        self.effective_window = min(window, max(0.0, window - self.t_reset - self.t_out))
        self.leak = leakage(self.effective_window, self.tau)

    @staticmethod
    def _release(parameters):
        """The reset's release time, zero where the fit gives none."""
        try:
            value = float(parameters.get("t_release_s", 0.0))
        except (TypeError, ValueError):
            raise ModelError("parameter t_release_s is not numeric") from None
        if not 0 <= value < 5e-9:
            raise ModelError(f"the reset's release time must lie between 0 and 5 ns, not {value:g} s")
        return value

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

    def steering_coefficient(self, frequency, late=0.0):
        """The steering function's fundamental, for a template late by late behind TPL's timing."""
        coefficient = complex(exactly_at(self.eta_frequencies, self.steering_coefficients, frequency, "template run"))
        return coefficient * complex(np.exp(-2j * math.pi * frequency * late))

    def driver_delay(self, frequency):
        """Delay from the template to the middle of the steering function's phase A, from the template run."""
        steering_center = -np.angle(self.steering_coefficient(frequency)) / (2 * math.pi * frequency)
        return wrapped(steering_center - sign_phase_center(frequency), frequency) % (1 / frequency)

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

    def window_output(self, frequency, amplitude, phase_deg, late=0.0):
        """The window's differential output for an echo A sin(wt + phase), from the product's DC part."""
        echo = amplitude * np.exp(1j * math.radians(phase_deg - 90))
        current = 0.5 * (self.steering_coefficient(frequency, late) * np.conj(self.delivered(frequency) * echo)).real
        return current * self.transimpedance

    def response(self, frequency, late=0.0):
        """V(0) + jV(90) per volt of echo, as the iq bench reads a path, without the window term."""
        return complex(SignalPath.window_output(self, frequency, 1.0, 0, late), SignalPath.window_output(self, frequency, 1.0, 90, late))

    def window_response(self, frequency, start=0.0, late=0.0, stretch=0.0):
        """V(0) + jV(90) per volt of echo with the window term. The echo current at the quad, times a sign
        at the steering function's phase and of its fundamental's size, is integrated with the leak
        from t_reset after the window opens at start, and the output is read stretch after the 20 ns
        through a first-order lag of t_out. The reset lets go linearly over t_release around t_reset.
        The quad's drain share is taken at DC for every product term."""
        if not 0 <= self.t_out < self.tau:
            raise ModelError(f"the output lag must lie between zero and tau, not {self.t_out:g} s")
        read = start + self.window + stretch
        if read <= start + self.t_reset + self.t_release / 2:
            return 0j
        coefficient = self.steering_coefficient(frequency, late)
        phase = float(np.angle(coefficient))

        # A linear release is the mean of hard starts spread evenly over it. The leak of the integrator
        # less the lag's own response makes a steady ramp read t_out late.
        count = RELEASE_POINTS if self.t_release > 0 else 1
        integral = 0j
        for index in range(count):
            opened = start + self.t_reset + self.t_release * ((index + 0.5) / count - 0.5)
            part = sign_window(frequency, phase, opened, read, self.tau)
            if self.t_out > 0:
                part = (part - sign_window(frequency, phase, opened, read, self.t_out)) / (1 - self.t_out / self.tau)
            integral += part / count

        # V(phase) = Re(carried exp(j(phase - 90 degrees))), so V(0) is its imaginary part
        carried = self.delivered(frequency) * abs(coefficient) / IDEAL_SIGN * integral / self.c_eff
        return complex(carried.imag, carried.real)


class Model(SignalPath):
    """One path with its zero-input offset and its noise, as the model bench fits the I path."""

    required = REQUIRED

    def __init__(self, parameters, window=WINDOW):
        super().__init__(parameters, window)
        found = checked(parameters, self.required)
        self.v_os = float(found["v_os_v"])
        self.noise_frequencies, self.noise_densities = found["noise_frequencies_hz"], found["noise_v"]
        self.noise_blocks = dict(zip(BLOCKS, found["noise_blocks_v"].tolist()))
        self.follower_rms = float(found["follower_rms_v"])

    def window_output(self, frequency, amplitude, phase_deg, late=0.0):
        """The window's differential output for an echo A sin(wt + phase), offset included."""
        return super().window_output(frequency, amplitude, phase_deg, late) + self.v_os

    @property
    def i_os(self):
        if self.effective_window == 0:
            raise ModelError("a closed window gives no offset current")
        return self.v_os * self.c_eff / (self.effective_window * self.leak)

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


# two paths

def match(in_phase, quadrature, frequency, start=0.0):
    """The Q path's complex gain over the I path's with the same template on both, as (dB, degrees)."""
    return measure.path_match(in_phase.window_response(frequency, start), quadrature.window_response(frequency, start))


def quadrature_error(in_phase, quadrature, frequency, start=0.0, stretch=0.0, window_term=True):
    """phase(I) - phase(Q) - 90 degrees with TPLQ a quarter period late, with the window term unless
    told; stretch reads the output that much after the 20 ns."""
    late = quarter(frequency)
    if window_term:
        responses = (in_phase.window_response(frequency, start, stretch=stretch),
                     quadrature.window_response(frequency, start, late, stretch))
    else:
        responses = (in_phase.response(frequency), quadrature.response(frequency, late))
    return measure.quadrature_error_deg(*responses)


def best_stretch(in_phase, quadrature, frequency, step=25e-12):
    """The read delay within one period of the product's ripple that gives the least quadrature error,
    as (stretch, error in degrees)."""
    stretches = np.arange(0, 0.5 / frequency, step)
    errors = [quadrature_error(in_phase, quadrature, frequency, stretch=stretch) for stretch in stretches]
    best = int(np.argmin(np.abs(errors)))
    return float(stretches[best]), errors[best]


def whole_periods_stretch(path, frequency):
    """How much later than the 20 ns to read the output so that the path integrates whole periods."""
    period = 1 / frequency
    integrated = path.window - path.t_reset - path.t_out
    return math.ceil(integrated / period - 1e-9) * period - integrated
