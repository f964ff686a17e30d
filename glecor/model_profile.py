"""Range profiles of a pulse echo from the error model: the I path's sign correlation, and the envelope
|I + jQ| with TPLQ the sign of the template's Hilbert transform."""

import math

import numpy as np

from glecor.model_terms import ModelError

AMPLITUDE = 0.01

# five pulses 4 ns apart (250 MHz repetition) in the window
PULSE_CENTRE = 1e9
PULSE_SPACING = 4e-9
PULSE_COUNT = 5
PROFILE_DELAYS = np.arange(-1500, 1500.1, 5) * 1e-12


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


def hilbert(values):
    """Hilbert transform of a waveform taken as one period of a periodic signal, so cos becomes sin."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise ModelError("the Hilbert transform needs a one-dimensional waveform")
    spectrum = np.fft.rfft(values)
    spectrum *= -1j
    spectrum[0] = 0
    if len(values) % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, len(values))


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


def shaped(path, echo, step):
    """The differential current at D for the echo, through the path's delivered transconductance and
    commutation loss; above the AC run's last frequency the channel passes nothing."""
    count = len(echo)
    frequencies = np.fft.rfftfreq(count, step)
    inside = frequencies <= path.frequencies[-1]
    response = np.zeros(len(frequencies), complex)
    response[inside] = np.interp(frequencies[inside], path.frequencies, path.delivered_list.real) + 1j * np.interp(
        frequencies[inside], path.frequencies, path.delivered_list.imag)
    response *= np.interp(frequencies, path.eta_frequencies, path.etas)
    return np.fft.irfft(np.fft.rfft(echo) * response, count)


def range_profile(path, amplitude=AMPLITUDE, step=1e-12, delays=PROFILE_DELAYS, frequency=PULSE_CENTRE, quadrature=False):
    """Output of one window against the delay of the template behind the echo, for PULSE_COUNT echoes
    of a first-derivative Gaussian centred on frequency (peak amplitude A, differential), each against
    the sign of the third derivative of the same Gaussian, repeated every PULSE_SPACING, or with
    quadrature against the sign of its Hilbert transform. The drivers' own delay at the centre
    frequency is added to the template's."""
    sigma = sigma_for(frequency, 1)
    times = np.arange(-8e-9, 8e-9, step)
    echo = gaussian_derivative(times, sigma, 1)
    echo *= amplitude / np.max(np.abs(echo))
    folded = (times + PULSE_SPACING / 2) % PULSE_SPACING - PULSE_SPACING / 2
    if quadrature:
        # the transform is taken over exactly one repetition, where the template is periodic
        count = int(round(PULSE_SPACING / step))
        cycle = np.arange(count) * step - PULSE_SPACING / 2
        template = np.interp(folded, cycle, hilbert(gaussian_derivative(cycle, sigma, 3)), period=PULSE_SPACING)
    else:
        template = gaussian_derivative(folded, sigma, 3)
    single = correlation(shaped(path, echo, step), template, step, np.asarray(delays) + path.driver_delay(frequency))

    # each pulse leaks for the rest of the window after it
    ages = path.effective_window - (np.arange(PULSE_COUNT) + 0.5) * PULSE_SPACING
    weights = np.exp(-np.clip(ages, 0.0, None) / path.tau)
    return single * np.sum(weights) / path.c_eff


def envelope(in_phase, quadrature, **settings):
    """|I + jQ| over the template delay, each path with its own terms and the Q path on the Hilbert sign."""
    return np.abs(range_profile(in_phase, **settings) + 1j * range_profile(quadrature, quadrature=True, **settings))


def peak(delays, profile):
    """Delay and value of the profile's largest magnitude."""
    index = int(np.argmax(np.abs(profile)))
    return float(delays[index]), float(profile[index])
