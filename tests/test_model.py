import json
import math
from pathlib import Path

import numpy as np
import pytest

from glecor import model, spice
from glecor import model_profile as profile
from glecor import model_runs as runs
from glecor import model_terms as terms

STEP = 0.25e-12


def ideal(y=5e-3, c=3e-12, r=1e15, t_out=0.0, t_reset=0.0, eta=1.0, driver=0.0, v_os=0.0, group=0.0, share=1.0):
    # flat transconductance, an ideal sign from the drivers, no leak unless r is given
    frequencies = np.linspace(0, 4e9, 401)
    y_d = y * np.exp(-2j * np.pi * frequencies * group)
    sign_frequencies = [100e6, 1e9, 4e9]
    coefficients = [terms.IDEAL_SIGN * eta * np.exp(-2j * np.pi * f * (terms.sign_phase_center(f) + driver)) for f in sign_frequencies]
    return {
        "frequencies_hz": frequencies.tolist(),
        "y_a_re": y_d.real.tolist(), "y_a_im": y_d.imag.tolist(),
        "y_b_re": (-y_d.real).tolist(), "y_b_im": (-y_d.imag).tolist(),
        "share_re": np.where(frequencies > 0, share, 1.0).tolist(), "share_im": [0.0] * len(frequencies),
        "r_out_ohm": r, "c_eff_f": c, "t_out_s": t_out, "t_reset_s": t_reset, "v_os_v": v_os,
        "eta_frequencies_hz": sign_frequencies, "eta": [eta] * 3,
        "steering_re": [value.real for value in coefficients], "steering_im": [value.imag for value in coefficients],
        "noise_frequencies_hz": [500e6], "noise_v": [10e-9],
        "noise_blocks_v": [0.0] * len(terms.BLOCKS), "follower_rms_v": 0.0,
    }


# known answers

def test_first_and_third_derivative_correlate_to_three_over_root_fifteen():
    sigma = profile.sigma_for(1e9, 1)
    times = np.arange(-12 * sigma, 12 * sigma, STEP)
    echo = profile.gaussian_derivative(times, sigma, 1)
    template = profile.gaussian_derivative(times, sigma, 3)
    cross = profile.normalised_correlation(echo, template, STEP, [0.0])[0]
    auto = profile.normalised_correlation(echo, echo, STEP, [0.0])[0]
    assert auto == pytest.approx(1.0, rel=1e-6)
    assert cross / auto == pytest.approx(-3 / math.sqrt(15), rel=1e-3)


def test_inverted_template_gives_the_negative():
    sigma = profile.sigma_for(1e9, 1)
    times = np.arange(-12 * sigma, 12 * sigma, STEP)
    echo = profile.gaussian_derivative(times, sigma, 1)
    template = profile.gaussian_derivative(times, profile.sigma_for(1e9, 3), 3)
    delays = [-100e-12, 0.0, 150e-12]
    for sign in (True, False):
        forward = profile.correlation(echo, template, STEP, delays, sign=sign)
        inverted = profile.correlation(echo, -template, STEP, delays, sign=sign)
        assert np.all(np.abs(forward) > 0)
        assert inverted == pytest.approx(-forward, rel=1e-9)


def test_gain_of_an_ideal_channel():
    found = terms.Model(ideal())
    assert found.gain(1e9) == pytest.approx(2 / math.pi * 5e-3 * 20e-9 / 3e-12, rel=1e-6)
    assert found.eta(1e9) == pytest.approx(1.0)


def test_capacitance_or_window_doubled():
    base = terms.Model(ideal()).gain(1e9)
    assert terms.Model(ideal(c=6e-12)).gain(1e9) == pytest.approx(base / 2, rel=1e-6)
    assert terms.Model(ideal(), window=40e-9).gain(1e9) == pytest.approx(base * 2, rel=1e-6)
    # C doubled and R_out halved keep tau, so the leak stays and the gain halves exactly
    leaky = terms.Model(ideal(r=100e3)).gain(1e9)
    assert terms.Model(ideal(c=6e-12, r=50e3)).gain(1e9) == pytest.approx(leaky / 2, rel=1e-9)


def test_leak_and_late_start_lower_the_gain():
    tau = 300e3 * 3e-12
    expected = 2 / math.pi * 5e-3 * 19e-9 / 3e-12 * tau / 19e-9 * (1 - math.exp(-19e-9 / tau))
    assert terms.Model(ideal(r=300e3, t_out=0.6e-9, t_reset=0.4e-9)).gain(1e9) == pytest.approx(expected, rel=1e-9)


def test_share_of_the_d_node_lifts_the_gain():
    # a static share of 0.9 at the echo frequency against 1 at DC, where the product is integrated
    base = terms.Model(ideal()).gain(1e9)
    found = terms.Model(ideal(share=0.9))
    assert found.share_ratio(1e9) == pytest.approx(1 / 0.9)
    assert found.gain(1e9) == pytest.approx(base / 0.9, rel=1e-9)
    assert found.transconductance(1e9) == pytest.approx(5e-3)


def test_share_must_start_at_dc():
    parameters = ideal()
    parameters["frequencies_hz"] = (np.asarray(parameters["frequencies_hz"]) + 1e6).tolist()
    with pytest.raises(terms.ModelError):
        terms.Model(parameters)


def test_leakage_known_answers():
    assert terms.leakage(20e-9, 20e-9) == pytest.approx(1 - math.exp(-1))
    assert terms.leakage(20e-9, 1e-3) == pytest.approx(1 - 10e-6, rel=1e-6)
    assert terms.leakage(0.0, 20e-9) == 1.0
    for window, tau in ((20e-9, -1.0), (-1e-9, 20e-9), (float("nan"), 20e-9)):
        with pytest.raises(terms.ModelError):
            terms.leakage(window, tau)


def test_railed_integrator_closes_the_window():
    # a start of integration fitted past the window's end, as a railed integrator gives
    late = terms.Model(ideal(t_reset=300e-9, c=3e-12))
    assert late.effective_window == 0 and late.gain(1e9) == 0
    figures = model.model_figures(late)
    assert figures["gain_vv"] == 0 and figures["window_ns"] == 0 and "i_os_ua" not in figures
    with pytest.raises(terms.ModelError):
        late.i_os
    early = terms.Model(ideal(t_reset=-300e-9))
    assert early.effective_window == pytest.approx(terms.WINDOW)
    assert early.gain(1e9) == pytest.approx(terms.Model(ideal()).gain(1e9))


def test_windows_give_the_gain_and_peak_where_the_phase_says():
    found = terms.Model(ideal(group=123e-12, driver=40e-12))
    v0, v90 = (found.window_output(1e9, 0.01, phase) for phase in (0, 90))
    assert math.hypot(v0, v90) / 0.01 == pytest.approx(found.gain(1e9), rel=1e-9)
    phases = np.arange(-180, 180, 0.25)
    outputs = [found.window_output(1e9, 0.01, phase) for phase in phases]
    assert phases[int(np.argmax(outputs))] == pytest.approx(found.peak_phase_deg(1e9), abs=0.25)
    assert math.degrees(math.atan2(v90, v0)) == pytest.approx(found.peak_phase_deg(1e9), abs=1e-6)


def test_swapped_phases_invert_the_window_but_keep_the_gain():
    parameters = ideal(group=50e-12)
    swapped = dict(parameters, y_a_re=parameters["y_b_re"], y_a_im=parameters["y_b_im"],
                   y_b_re=parameters["y_a_re"], y_b_im=parameters["y_a_im"])
    forward, backward = terms.Model(parameters), terms.Model(swapped)
    assert backward.gain(1e9) == pytest.approx(forward.gain(1e9))
    for phase in (0, 30, 90):
        assert backward.window_output(1e9, 0.01, phase) == pytest.approx(-forward.window_output(1e9, 0.01, phase))


def test_offset_adds_to_both_windows():
    clean, offset = terms.Model(ideal()), terms.Model(ideal(v_os=2e-3))
    for phase in (0, 90):
        assert offset.window_output(1e9, 0.01, phase) - clean.window_output(1e9, 0.01, phase) == pytest.approx(2e-3)
    assert offset.i_os == pytest.approx(2e-3 * 3e-12 / 20e-9, rel=1e-6)


# commutation

def lines(frequency, edge, skew=0.0, vdd=1.8, periods=3, step=0.5e-12):
    # LOP and LON as trapezoids with 0-100% edges, LON = VDD - LOP, phase A while TPL is high
    times = np.arange(0, periods / frequency, step)
    phase = (times * frequency) % 1.0
    period = 1 / frequency
    high = np.clip(np.minimum(phase * period / edge, (0.5 - phase) * period / edge + 1), 0, 1)
    high = np.maximum(high, np.clip((phase - 1) * period / edge + 1, 0, 1))
    lon = vdd * np.interp(times - skew, times, high)
    return times, vdd - lon, lon


def test_sharp_edges_give_eta_of_one_and_slow_edges_less():
    times, lop, lon = lines(1e9, 5e-12)
    sharp, _ = terms.commutation(times, lop, lon, 1e9)
    times, lop, lon = lines(1e9, 300e-12)
    slow, _ = terms.commutation(times, lop, lon, 1e9)
    assert sharp == pytest.approx(1.0, abs=2e-3)
    assert slow < sharp - 0.005


def test_swapped_lines_turn_the_steering_over():
    times, lop, lon = lines(1e9, 60e-12)
    _, forward = terms.commutation(times, lop, lon, 1e9)
    _, swapped = terms.commutation(times, lon, lop, 1e9)
    assert swapped == pytest.approx(-forward, rel=1e-9)


def test_steering_is_linear_then_clipped():
    assert terms.steering([0.9, 0.9, 0.0], [0.95, 0.7, 1.8], span=0.2) == pytest.approx([0.25, -1.0, 1.0])
    with pytest.raises(terms.ModelError):
        terms.steering([0.0], [1.0], span=0.0)


def test_fundamental_of_a_delayed_sign():
    frequency, delay = 1e9, 100e-12
    times = np.arange(0, 3e-9, 0.1e-12)
    square = np.sign(np.cos(2 * np.pi * frequency * (times - delay)))
    coefficient = terms.fundamental(times, square, frequency)
    assert abs(coefficient) == pytest.approx(terms.IDEAL_SIGN, rel=1e-3)
    assert -np.angle(coefficient) / (2 * np.pi * frequency) == pytest.approx(delay, abs=0.5e-12)


def test_driver_delay_from_the_steering_phase():
    assert terms.Model(ideal(driver=224e-12)).driver_delay(1e9) == pytest.approx(224e-12, abs=1e-15)


# output terms of the integrator

def test_output_terms_known_answer():
    frequencies = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequencies
    impedance = 165e3 / (1 + 1j * omega * 165e3 * 3.1e-12) * np.exp(-1j * omega * 0.8e-9)
    r_out, c_eff, delay = terms.output_terms(frequencies, impedance)
    assert r_out == pytest.approx(165e3, rel=1e-3)
    assert c_eff == pytest.approx(3.1e-12, rel=1e-3)
    assert delay == pytest.approx(0.8e-9, rel=1e-3)


def test_output_terms_refuse_a_short_sweep_or_negative_resistance():
    frequencies = np.logspace(5, 9, 41)
    with pytest.raises(terms.ModelError):
        terms.output_terms(frequencies, 1 / (1j * 2 * np.pi * frequencies * 3e-12))
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(terms.ModelError):
        terms.output_terms(frequencies, 1 / (-1e-6 + 1j * 2 * np.pi * frequencies * 3e-12))


# range profile

def test_profile_moves_with_the_channel_and_driver_delays():
    delays = np.arange(-600, 601, 5) * 1e-12
    base = profile.range_profile(terms.Model(ideal()), step=0.5e-12, delays=delays)
    late = profile.range_profile(terms.Model(ideal(group=200e-12)), step=0.5e-12, delays=delays + 200e-12)
    early = profile.range_profile(terms.Model(ideal(driver=100e-12)), step=0.5e-12, delays=delays - 100e-12)
    assert late == pytest.approx(base, rel=1e-3, abs=1e-4 * np.max(np.abs(base)))
    assert early == pytest.approx(base, rel=1e-3, abs=1e-4 * np.max(np.abs(base)))


def test_profile_lobes_of_a_sign_template():
    # the sign of the third derivative steps at 0 and at +-sqrt(3) sigma, so the lobes sit there
    delays = np.arange(-600, 601, 2) * 1e-12
    found = profile.range_profile(terms.Model(ideal()), step=0.5e-12, delays=delays)
    centre = found[np.argmin(np.abs(delays))]
    side = math.sqrt(3) * profile.sigma_for(1e9, 1)
    assert centre < 0
    where, height = profile.peak(delays, found)
    assert abs(where) == pytest.approx(side, abs=60e-12) and height > abs(centre)


def test_profile_scales_with_capacitance():
    delays = np.array([0.0])
    base = profile.range_profile(terms.Model(ideal()), step=0.5e-12, delays=delays)
    double = profile.range_profile(terms.Model(ideal(c=6e-12)), step=0.5e-12, delays=delays)
    assert double == pytest.approx(base / 2, rel=1e-9)


# parameters

@pytest.mark.parametrize("key", ["c_eff_f", "y_a_re", "eta", "v_os_v"])
def test_missing_parameter_raises(key):
    parameters = ideal()
    del parameters[key]
    with pytest.raises(terms.ModelError, match=key):
        terms.Model(parameters)


@pytest.mark.parametrize("key, value", [("r_out_ohm", float("nan")), ("eta", [1.0, float("nan"), 1.0]),
                                        ("c_eff_f", "three pF"), ("t_out_s", None)])
def test_garbled_parameter_raises(key, value):
    with pytest.raises(terms.ModelError):
        terms.Model(dict(ideal(), **{key: value}))


def test_unequal_lists_raise():
    parameters = ideal()
    parameters["y_b_im"] = parameters["y_b_im"][:-1]
    with pytest.raises(terms.ModelError):
        terms.Model(parameters)


def test_no_figure_outside_the_runs():
    found = terms.Model(ideal())
    with pytest.raises(terms.ModelError):
        found.transconductance(5e9)
    with pytest.raises(terms.ModelError):
        found.peak_phase_deg(700e6)


def test_wrapped_delay():
    assert terms.wrapped(700e-12, 1e9) == pytest.approx(-300e-12)
    assert terms.wrapped(-200e-12, 1e9) == pytest.approx(-200e-12)


# parsers

def test_read_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e8 1.0 -2.0 1e8 3.0 4.0\n 2e8 0.5 0.25 2e8 -1.0 0.0\n")
    frequencies, (first, second) = runs.read_complex(path, 2)
    assert frequencies == pytest.approx([1e8, 2e8])
    assert first == pytest.approx([1 - 2j, 0.5 + 0.25j])
    assert second == pytest.approx([3 + 4j, -1 + 0j])


def test_read_complex_refuses_two_axes(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e8 1 0 1e8 1 0\n 2e8 1 0 3e8 1 0\n")
    with pytest.raises(terms.ModelError):
        runs.read_complex(path, 2)


def test_read_waveforms_needs_rising_time(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0 1 0 2\n 1e-12 1 1e-12 2\n 1e-12 1 1e-12 2\n")
    with pytest.raises(terms.ModelError):
        runs.read_waveforms(path, 2)
    path.write_text(" 0 1 0 2\n 1e-12 1.5 1e-12 2.5\n")
    times, (lop, lon) = runs.read_waveforms(path, 2)
    assert lop == pytest.approx([1, 1.5]) and lon == pytest.approx([2, 2.5])


def test_parameters_file_must_be_there_and_readable(tmp_path):
    with pytest.raises(terms.ModelError):
        model.load_parameters(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(terms.ModelError):
        model.load_parameters(tmp_path / "bad.json")


def test_gain_plot_takes_transistor_points(tmp_path):
    frequencies = np.linspace(100e6, 1.5e9, 15)
    gains = 30 - 5 * frequencies / 1e9
    model.plot_gain({"tt": (frequencies, gains, [(1e9, 26.0), (100e6, 31.5)])}, tmp_path / "gain.png", "test")
    model.plot_gain({"tt": (frequencies, gains, ())}, tmp_path / "bare.png", "test")
    assert (tmp_path / "gain.png").stat().st_size > 1000
    assert (tmp_path / "gain.png").read_bytes() != (tmp_path / "bare.png").read_bytes()


# noise by block

PARTS = """frequency = 5.0e+08
inoise_spectrum = 2.0e-09
onoise_spectrum = 5.0e-09
onoise.m.xdut.xgm.x1.msky130_fd_pr__nfet_01v8 = 3.0e-09
onoise.m.xdut.xgm.x1.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xdut.xgm.x1.msky130_fd_pr__nfet_01v8.1overf = 1.0e-10
onoise_r.xdut.xobuf.x2.rbody = 4.0e-09
onoise_r.xdut.xobuf.x2.rbody_thermal = 4.0e-09
onoise_radcp = 0.0
"""


def test_noise_by_block_refers_each_block_to_the_input():
    blocks = runs.noise_by_block(PARTS)
    # output 5 nV over input 2 nV is a gain of 2.5
    assert blocks["xgm"] == pytest.approx(1.2e-9) and blocks["xobuf"] == pytest.approx(1.6e-9)
    assert blocks["adc"] == 0 and blocks["xquad"] == 0 and set(blocks) == set(terms.BLOCKS)


@pytest.mark.parametrize("change", [
    ("onoise_spectrum = 5.0e-09", "onoise_spectrum = 9.0e-09"),
    ("inoise_spectrum = 2.0e-09\n", ""),
    ("onoise.m.xdut.xgm.", "onoise.m.xdut.xnew."),
    ("= 3.0e-09", "= three"),
])
def test_noise_by_block_refuses_a_bad_summary(change):
    with pytest.raises(terms.ModelError):
        runs.noise_by_block(PARTS.replace(*change))


def test_window_noise_known_answer():
    parameters = ideal(c=3e-12)
    blocks = dict.fromkeys(terms.BLOCKS, 0.0) | {"xgm": 3e-9, "xinteg": 4e-9, "xobuf": 100e-9}
    parameters |= {"noise_blocks_v": [blocks[block] for block in terms.BLOCKS], "follower_rms_v": 1e-3}
    found = terms.Model(parameters)
    assert found.front_end_density() == pytest.approx(5e-9)
    front = found.gain(500e6) * 5e-9 / math.sqrt(terms.WINDOW)
    assert found.window_noise() == pytest.approx(math.hypot(front, math.sqrt(2) * 1e-3))
    assert found.window_noise_density() == pytest.approx(found.window_noise() * math.sqrt(terms.WINDOW) / found.gain(500e6))
    figures = model.model_figures(found)
    assert figures["noise_gm_nv"] == pytest.approx(3) and figures["noise_followers_mv"] == pytest.approx(1.41421, rel=1e-4)


# two paths in I and Q mode

CASES = Path(__file__).parent / "cases/model"
QUARTER = 250e-12


def path(**settings):
    return terms.SignalPath(ideal(**settings))


def brute_force(frequency, phase, start, end, tau, points=400000):
    times = start + (np.arange(points) + 0.5) * (end - start) / points
    values = np.sign(np.cos(2 * np.pi * frequency * times + phase)) * np.exp(2j * np.pi * frequency * times)
    return np.sum(values * np.exp((times - end) / tau)) * (end - start) / points


@pytest.mark.parametrize("frequency, phase, start, end, tau", [
    (1e9, 0.3, 0.48e-9, 19.37e-9, 500e-9),
    (100e6, -2.0, 0.48e-9, 20e-9, 0.63e-9),
    (100e6, 1.1, 10.2e-9, 31.7e-9, 1e-3),
])
def test_sign_window_known_answer(frequency, phase, start, end, tau):
    assert terms.sign_window(frequency, phase, start, end, tau) == pytest.approx(
        brute_force(frequency, phase, start, end, tau), rel=1e-4)


def test_identical_paths_match_exactly():
    first, second = path(group=120e-12, driver=40e-12), path(group=120e-12, driver=40e-12)
    for frequency in (1e9, 100e6):
        assert terms.match(first, second, frequency) == pytest.approx((0.0, 0.0), abs=1e-9)
        assert terms.quadrature_error(first, second, frequency) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("frequency", [1e9, 100e6])
def test_path_delayed_a_quarter_period_reads_90_degrees(frequency):
    quarter = terms.quarter(frequency)
    assert quarter == pytest.approx(0.25 / frequency)
    in_phase = path()
    assert terms.match(in_phase, path(group=quarter), frequency) == pytest.approx((0.0, 90.0), abs=1e-6)
    # drivers a quarter period late turn the path the other way
    assert terms.match(in_phase, path(driver=quarter), frequency) == pytest.approx((0.0, -90.0), abs=1e-6)
    # a Q path lagging by its own quarter period as well reads -90 in quadrature
    assert terms.quadrature_error(in_phase, path(group=quarter), frequency) == pytest.approx(-90.0, abs=1e-6)


def test_swapped_or_skewed_tplq():
    in_phase = path()
    assert abs(terms.quadrature_error(in_phase, path(driver=500e-12), 1e9)) == pytest.approx(180.0, abs=1e-6)
    # 10 ps of driver skew is 3.6 degrees at 1 GHz
    assert terms.quadrature_error(in_phase, path(driver=10e-12), 1e9) == pytest.approx(3.6, abs=1e-6)
    assert terms.quadrature_error(path(driver=10e-12), in_phase, 1e9) == pytest.approx(-3.6, abs=1e-6)


def test_gain_mismatch_reads_in_decibels():
    found = terms.match(path(), path(y=5e-3 * 10 ** (0.1 / 20)), 1e9)
    assert found == pytest.approx((0.1, 0.0), abs=1e-9)
    assert terms.match(path(y=5e-3 * 10 ** (0.1 / 20)), path(), 1e9) == pytest.approx((-0.1, 0.0), abs=1e-9)


def test_whole_periods_carry_no_window_term():
    found = path(group=80e-12)
    for frequency in (1e9, 100e6):
        assert found.window_response(frequency) == pytest.approx(found.response(frequency), rel=1e-9)
    # a start one period late at 100 MHz leaves half the window
    late = path(group=80e-12, t_reset=10e-9)
    assert late.window_response(100e6) == pytest.approx(found.window_response(100e6) / 2, rel=1e-9)


def test_window_term_of_a_late_start():
    # The product's ripple runs at twice the echo frequency, so a start half a period late at 1 GHz
    # carries no window term, while at 100 MHz it does until the output is read after whole periods.
    first, second = path(t_reset=0.5e-9), path(t_reset=0.5e-9)
    assert terms.quadrature_error(first, second, 1e9) == pytest.approx(0.0, abs=1e-6)
    low = terms.quadrature_error(first, second, 100e6)
    assert abs(low) > 1.0
    assert terms.quadrature_error(first, second, 100e6, window_term=False) == pytest.approx(0.0, abs=1e-9)
    assert terms.match(first, second, 100e6) == pytest.approx((0.0, 0.0), abs=1e-9)
    stretch = terms.whole_periods_stretch(first, 100e6)
    assert stretch == pytest.approx(0.5e-9)
    assert terms.quadrature_error(first, second, 100e6, stretch=stretch) == pytest.approx(0.0, abs=1e-6)
    stretch, error = terms.best_stretch(first, second, 100e6)
    assert stretch * 1e9 == pytest.approx(0.5) and error == pytest.approx(0.0, abs=1e-6)


def test_lag_reads_a_steady_ramp_t_out_late():
    lagged, cut = path(t_out=0.6e-9), path(t_reset=0.6e-9)
    assert abs(lagged.window_response(1e9)) == pytest.approx(abs(cut.response(1e9)), rel=2e-3)
    with pytest.raises(terms.ModelError):
        path(t_out=-0.1e-9).window_response(1e9)


def test_whole_periods_stretch_known_answer():
    assert terms.whole_periods_stretch(path(t_reset=0.3e-9, t_out=0.6e-9), 100e6) == pytest.approx(0.9e-9)
    assert terms.whole_periods_stretch(path(), 100e6) == pytest.approx(0.0, abs=1e-18)


def test_fit_at_tt_predicts_the_iq_bench():
    paths = model.load_paths(CASES / "parameters_iq_tt.json")
    printed = spice.figures((CASES / "iq_tt.txt").read_text(), ("match_db_1g", "quad_error_deg", "quad_error_100m_deg"))
    found = model.iq_figures(paths)
    assert found["iq_quad_error_100m_deg"] == pytest.approx(printed["quad_error_100m_deg"], abs=1.0)
    assert found["iq_quad_error_1g_deg"] == pytest.approx(printed["quad_error_deg"], abs=0.5)
    assert found["iq_match_db_1g"] == pytest.approx(printed["match_db_1g"], abs=0.1)
    assert abs(found["iq_window_term_100m_deg"]) > 5 * abs(found["iq_window_term_1g_deg"])


def test_paths_file_must_hold_both_paths(tmp_path):
    both = json.loads((CASES / "parameters_iq_tt.json").read_text())
    (tmp_path / "one.json").write_text(json.dumps({"i": both["i"]}))
    with pytest.raises(terms.ModelError):
        model.load_paths(tmp_path / "one.json")
    garbled = dict(both["q"], t_reset_s="soon")
    (tmp_path / "garbled.json").write_text(json.dumps({"i": both["i"], "q": garbled}))
    with pytest.raises(terms.ModelError):
        model.load_paths(tmp_path / "garbled.json")


def iq_log(q_delay=0.0, q_gain=1.0, offset=0.003):
    # ideal windows of paths that peak 100 ps late, the Q drivers q_delay late and its template a quarter period late
    lines = []
    for label, (late, echo, phase) in runs.IQ_RUNS.items():
        for name, skew, size in (("i", 0.0, 1.0), ("q", q_delay + late * QUARTER, q_gain)):
            angle = math.radians(phase) - 2 * math.pi * 1e9 * (100e-12 - skew)
            lines.append(f"{name}_{label} = {offset + echo * 0.26 * size * math.cos(angle):.9g}")
    return "\n".join(lines) + "\n"


def test_iq_transistor_figures_known_answers():
    assert runs.iq_transistor_figures(iq_log()) == pytest.approx(
        {"match_db": 0.0, "match_deg": 0.0, "quad_error_deg": 0.0}, abs=1e-6)
    skewed = runs.iq_transistor_figures(iq_log(q_delay=10e-12, q_gain=10 ** (0.05 / 20)))
    assert skewed == pytest.approx({"match_db": 0.05, "match_deg": -3.6, "quad_error_deg": 3.6}, abs=1e-6)


def test_iq_transistor_figures_refuse_a_missing_window():
    text = "\n".join(line for line in iq_log().splitlines() if not line.startswith("q_quad_90"))
    with pytest.raises(spice.SimulationError):
        runs.iq_transistor_figures(text)


def test_metered_macro_meters_both_paths(monkeypatch):
    text = runs.metered_macro()
    for line in ("VMDP DP DPM 0", "VMDNQ DNQ DNQM 0", "xinteg VDD VSS DPM DNM ", "xintegq VDD VSS DPQM DNQM "):
        assert line in text
    assert text.startswith(".subckt glecor_iq_metered")
    monkeypatch.setattr(runs.deck, "channel_body", lambda name="glecor_channel": ".subckt glecor_iq VDD VSS\n.ends")
    with pytest.raises(spice.SimulationError):
        runs.metered_macro()


# envelope

def test_hilbert_turns_cos_into_sin():
    times = np.arange(4000) * 1e-12
    wave = np.cos(2 * np.pi * 3 * times / 4e-9)
    assert profile.hilbert(wave) == pytest.approx(np.sin(2 * np.pi * 3 * times / 4e-9), abs=1e-9)
    assert profile.hilbert(-wave) == pytest.approx(-np.sin(2 * np.pi * 3 * times / 4e-9), abs=1e-9)


def test_envelope_bounds_the_profile_and_moves_with_the_channel():
    delays = np.arange(-600, 601, 10) * 1e-12
    flat = profile.envelope(path(), path(), step=0.5e-12, delays=delays)
    in_phase = profile.range_profile(path(), step=0.5e-12, delays=delays)
    assert np.all(flat >= np.abs(in_phase) - 1e-12)
    # a flat channel correlates an odd echo with odd templates, so the envelope is even in delay
    assert flat == pytest.approx(flat[::-1], rel=5e-3)
    late = profile.envelope(path(group=200e-12), path(group=200e-12), step=0.5e-12, delays=delays + 200e-12)
    assert late == pytest.approx(flat, rel=1e-3, abs=1e-4 * np.max(flat))


def test_release_over_one_ripple_period_carries_no_start_term():
    # A linear release over exactly one period of the 2 GHz ripple averages the start's ripple away, so
    # where the release sits no longer turns the paths, while a hard start does.
    def soft(start, release=0.5e-9):
        return terms.SignalPath(dict(ideal(t_reset=start), t_release_s=release))

    hard_early, hard_late = (terms.quadrature_error(path(t_reset=start), path(t_reset=start), 1e9) for start in (0.3e-9, 0.45e-9))
    assert abs(hard_early - hard_late) > 0.5
    soft_early, soft_late = (terms.quadrature_error(soft(start), soft(start), 1e9) for start in (0.3e-9, 0.45e-9))
    assert soft_early == pytest.approx(soft_late, abs=0.01)
    assert abs(soft(0.3e-9).window_response(1e9)) == pytest.approx(abs(path(t_reset=0.3e-9).window_response(1e9)), rel=2e-3)
    for value in (-1e-12, 6e-9, "soon"):
        with pytest.raises(terms.ModelError):
            soft(0.3e-9, value)


def ramps(rise=0.5e-9, opened=10e-9, delay=0.4e-9):
    # injected ramp whose slope rises linearly from zero to 1 mV/ns over rise, centred delay after opened
    times = np.arange(0, 30e-9, 5e-12)
    slope = np.clip((times - opened - delay) / rise + 0.5, 0, 1) * 1e6
    injected = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(times))])
    return times, np.full_like(times, 0.2e-3), injected + 0.2e-3


@pytest.mark.parametrize("rise", [0.3e-9, 0.5e-9, 1.0e-9])
def test_release_width_known_answer(rise):
    times, steady, injected = ramps(rise)
    assert runs.release_width(times, steady, injected, 10e-9) == pytest.approx(rise, abs=15e-12)


def test_release_width_refuses_a_flat_or_swapped_ramp():
    times, steady, injected = ramps()
    with pytest.raises(terms.ModelError):
        runs.release_width(times, steady, steady, 10e-9)
    with pytest.raises(terms.ModelError):
        runs.release_width(times, injected, steady, 10e-9)


def test_a_railed_integrator_is_told_apart_from_a_working_one():
    runs.check_integrating(0.012)
    runs.check_integrating(-0.012)
    for split in (0.61, -0.61):
        with pytest.raises(terms.Railed):
            runs.check_integrating(split)


def test_an_unreadable_split_fails_rather_than_passing_as_working():
    with pytest.raises(terms.ModelError) as caught:
        runs.check_integrating(float("nan"))
    assert not isinstance(caught.value, terms.Railed)
