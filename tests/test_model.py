import math

import numpy as np
import pytest

from glecor import model, spice

STEP = 0.25e-12


def ideal(y=5e-3, c=3e-12, r=1e15, t_out=0.0, t_reset=0.0, eta=1.0, driver=0.0, v_os=0.0, group=0.0, share=1.0):
    # flat transconductance, an ideal sign from the drivers, no leak unless r is given
    frequencies = np.linspace(0, 4e9, 401)
    y_d = y * np.exp(-2j * np.pi * frequencies * group)
    sign_frequencies = [100e6, 1e9, 4e9]
    coefficients = [model.IDEAL_SIGN * eta * np.exp(-2j * np.pi * f * (model.sign_phase_center(f) + driver)) for f in sign_frequencies]
    return {
        "frequencies_hz": frequencies.tolist(),
        "y_a_re": y_d.real.tolist(), "y_a_im": y_d.imag.tolist(),
        "y_b_re": (-y_d.real).tolist(), "y_b_im": (-y_d.imag).tolist(),
        "share_re": np.where(frequencies > 0, share, 1.0).tolist(), "share_im": [0.0] * len(frequencies),
        "r_out_ohm": r, "c_eff_f": c, "t_out_s": t_out, "t_reset_s": t_reset, "v_os_v": v_os,
        "eta_frequencies_hz": sign_frequencies, "eta": [eta] * 3,
        "steering_re": [value.real for value in coefficients], "steering_im": [value.imag for value in coefficients],
        "noise_frequencies_hz": [500e6], "noise_v": [10e-9],
        "noise_blocks_v": [0.0] * len(model.BLOCKS), "follower_rms_v": 0.0,
    }


# known answers

def test_first_and_third_derivative_correlate_to_three_over_root_fifteen():
    sigma = model.sigma_for(1e9, 1)
    times = np.arange(-12 * sigma, 12 * sigma, STEP)
    echo = model.gaussian_derivative(times, sigma, 1)
    template = model.gaussian_derivative(times, sigma, 3)
    cross = model.normalised_correlation(echo, template, STEP, [0.0])[0]
    auto = model.normalised_correlation(echo, echo, STEP, [0.0])[0]
    assert auto == pytest.approx(1.0, rel=1e-6)
    assert cross / auto == pytest.approx(-3 / math.sqrt(15), rel=1e-3)


def test_inverted_template_gives_the_negative():
    sigma = model.sigma_for(1e9, 1)
    times = np.arange(-12 * sigma, 12 * sigma, STEP)
    echo = model.gaussian_derivative(times, sigma, 1)
    template = model.gaussian_derivative(times, model.sigma_for(1e9, 3), 3)
    delays = [-100e-12, 0.0, 150e-12]
    for sign in (True, False):
        forward = model.correlation(echo, template, STEP, delays, sign=sign)
        inverted = model.correlation(echo, -template, STEP, delays, sign=sign)
        assert np.all(np.abs(forward) > 0)
        assert inverted == pytest.approx(-forward, rel=1e-9)


def test_gain_of_an_ideal_channel():
    found = model.Model(ideal())
    assert found.gain(1e9) == pytest.approx(2 / math.pi * 5e-3 * 20e-9 / 3e-12, rel=1e-6)
    assert found.eta(1e9) == pytest.approx(1.0)


def test_capacitance_or_window_doubled():
    base = model.Model(ideal()).gain(1e9)
    assert model.Model(ideal(c=6e-12)).gain(1e9) == pytest.approx(base / 2, rel=1e-6)
    assert model.Model(ideal(), window=40e-9).gain(1e9) == pytest.approx(base * 2, rel=1e-6)
    # C doubled and R_out halved keep tau, so the leak stays and the gain halves exactly
    leaky = model.Model(ideal(r=100e3)).gain(1e9)
    assert model.Model(ideal(c=6e-12, r=50e3)).gain(1e9) == pytest.approx(leaky / 2, rel=1e-9)


def test_leak_and_late_start_lower_the_gain():
    tau = 300e3 * 3e-12
    expected = 2 / math.pi * 5e-3 * 19e-9 / 3e-12 * tau / 19e-9 * (1 - math.exp(-19e-9 / tau))
    assert model.Model(ideal(r=300e3, t_out=0.6e-9, t_reset=0.4e-9)).gain(1e9) == pytest.approx(expected, rel=1e-9)


def test_share_of_the_d_node_lifts_the_gain():
    # a static share of 0.9 at the echo frequency against 1 at DC, where the product is integrated
    base = model.Model(ideal()).gain(1e9)
    found = model.Model(ideal(share=0.9))
    assert found.share_ratio(1e9) == pytest.approx(1 / 0.9)
    assert found.gain(1e9) == pytest.approx(base / 0.9, rel=1e-9)
    assert found.transconductance(1e9) == pytest.approx(5e-3)


def test_share_must_start_at_dc():
    parameters = ideal()
    parameters["frequencies_hz"] = (np.asarray(parameters["frequencies_hz"]) + 1e6).tolist()
    with pytest.raises(model.ModelError):
        model.Model(parameters)


def test_leakage_known_answers():
    assert model.leakage(20e-9, 20e-9) == pytest.approx(1 - math.exp(-1))
    assert model.leakage(20e-9, 1e-3) == pytest.approx(1 - 10e-6, rel=1e-6)
    assert model.leakage(0.0, 20e-9) == 1.0
    for window, tau in ((20e-9, -1.0), (-1e-9, 20e-9), (float("nan"), 20e-9)):
        with pytest.raises(model.ModelError):
            model.leakage(window, tau)


def test_railed_integrator_closes_the_window():
    # a start of integration fitted past the window's end, as a railed integrator gives
    late = model.Model(ideal(t_reset=300e-9, c=3e-12))
    assert late.effective_window == 0 and late.gain(1e9) == 0
    figures = model.model_figures(late)
    assert figures["gain_vv"] == 0 and figures["window_ns"] == 0 and "i_os_ua" not in figures
    with pytest.raises(model.ModelError):
        late.i_os
    early = model.Model(ideal(t_reset=-300e-9))
    assert early.effective_window == pytest.approx(model.WINDOW)
    assert early.gain(1e9) == pytest.approx(model.Model(ideal()).gain(1e9))


def test_windows_give_the_gain_and_peak_where_the_phase_says():
    found = model.Model(ideal(group=123e-12, driver=40e-12))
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
    forward, backward = model.Model(parameters), model.Model(swapped)
    assert backward.gain(1e9) == pytest.approx(forward.gain(1e9))
    for phase in (0, 30, 90):
        assert backward.window_output(1e9, 0.01, phase) == pytest.approx(-forward.window_output(1e9, 0.01, phase))


def test_offset_adds_to_both_windows():
    clean, offset = model.Model(ideal()), model.Model(ideal(v_os=2e-3))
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
    sharp, _ = model.commutation(times, lop, lon, 1e9)
    times, lop, lon = lines(1e9, 300e-12)
    slow, _ = model.commutation(times, lop, lon, 1e9)
    assert sharp == pytest.approx(1.0, abs=2e-3)
    assert slow < sharp - 0.005


def test_swapped_lines_turn_the_steering_over():
    times, lop, lon = lines(1e9, 60e-12)
    _, forward = model.commutation(times, lop, lon, 1e9)
    _, swapped = model.commutation(times, lon, lop, 1e9)
    assert swapped == pytest.approx(-forward, rel=1e-9)


def test_steering_is_linear_then_clipped():
    assert model.steering([0.9, 0.9, 0.0], [0.95, 0.7, 1.8], span=0.2) == pytest.approx([0.25, -1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.steering([0.0], [1.0], span=0.0)


def test_fundamental_of_a_delayed_sign():
    frequency, delay = 1e9, 100e-12
    times = np.arange(0, 3e-9, 0.1e-12)
    square = np.sign(np.cos(2 * np.pi * frequency * (times - delay)))
    coefficient = model.fundamental(times, square, frequency)
    assert abs(coefficient) == pytest.approx(model.IDEAL_SIGN, rel=1e-3)
    assert -np.angle(coefficient) / (2 * np.pi * frequency) == pytest.approx(delay, abs=0.5e-12)


def test_driver_delay_from_the_steering_phase():
    assert model.Model(ideal(driver=224e-12)).driver_delay(1e9) == pytest.approx(224e-12, abs=1e-15)


# output terms of the integrator

def test_output_terms_known_answer():
    frequencies = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequencies
    impedance = 165e3 / (1 + 1j * omega * 165e3 * 3.1e-12) * np.exp(-1j * omega * 0.8e-9)
    r_out, c_eff, delay = model.output_terms(frequencies, impedance)
    assert r_out == pytest.approx(165e3, rel=1e-3)
    assert c_eff == pytest.approx(3.1e-12, rel=1e-3)
    assert delay == pytest.approx(0.8e-9, rel=1e-3)


def test_output_terms_refuse_a_short_sweep_or_negative_resistance():
    frequencies = np.logspace(5, 9, 41)
    with pytest.raises(model.ModelError):
        model.output_terms(frequencies, 1 / (1j * 2 * np.pi * frequencies * 3e-12))
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(model.ModelError):
        model.output_terms(frequencies, 1 / (-1e-6 + 1j * 2 * np.pi * frequencies * 3e-12))


# range profile

def test_profile_moves_with_the_channel_and_driver_delays():
    delays = np.arange(-600, 601, 5) * 1e-12
    base = model.range_profile(model.Model(ideal()), step=0.5e-12, delays=delays)
    late = model.range_profile(model.Model(ideal(group=200e-12)), step=0.5e-12, delays=delays + 200e-12)
    early = model.range_profile(model.Model(ideal(driver=100e-12)), step=0.5e-12, delays=delays - 100e-12)
    assert late == pytest.approx(base, rel=1e-3, abs=1e-4 * np.max(np.abs(base)))
    assert early == pytest.approx(base, rel=1e-3, abs=1e-4 * np.max(np.abs(base)))


def test_profile_lobes_of_a_sign_template():
    # the sign of the third derivative steps at 0 and at +-sqrt(3) sigma, so the lobes sit there
    delays = np.arange(-600, 601, 2) * 1e-12
    profile = model.range_profile(model.Model(ideal()), step=0.5e-12, delays=delays)
    centre = profile[np.argmin(np.abs(delays))]
    side = math.sqrt(3) * model.sigma_for(1e9, 1)
    assert centre < 0
    where, height = model.peak(delays, profile)
    assert abs(where) == pytest.approx(side, abs=60e-12) and height > abs(centre)


def test_profile_scales_with_capacitance():
    delays = np.array([0.0])
    base = model.range_profile(model.Model(ideal()), step=0.5e-12, delays=delays)
    double = model.range_profile(model.Model(ideal(c=6e-12)), step=0.5e-12, delays=delays)
    assert double == pytest.approx(base / 2, rel=1e-9)


# parameters

@pytest.mark.parametrize("key", ["c_eff_f", "y_a_re", "eta", "v_os_v"])
def test_missing_parameter_raises(key):
    parameters = ideal()
    del parameters[key]
    with pytest.raises(model.ModelError, match=key):
        model.Model(parameters)


@pytest.mark.parametrize("key, value", [("r_out_ohm", float("nan")), ("eta", [1.0, float("nan"), 1.0]),
                                        ("c_eff_f", "three pF"), ("t_out_s", None)])
def test_garbled_parameter_raises(key, value):
    with pytest.raises(model.ModelError):
        model.Model(dict(ideal(), **{key: value}))


def test_unequal_lists_raise():
    parameters = ideal()
    parameters["y_b_im"] = parameters["y_b_im"][:-1]
    with pytest.raises(model.ModelError):
        model.Model(parameters)


def test_no_figure_outside_the_runs():
    found = model.Model(ideal())
    with pytest.raises(model.ModelError):
        found.transconductance(5e9)
    with pytest.raises(model.ModelError):
        found.peak_phase_deg(700e6)


def test_wrapped_delay():
    assert model.wrapped(700e-12, 1e9) == pytest.approx(-300e-12)
    assert model.wrapped(-200e-12, 1e9) == pytest.approx(-200e-12)


# parsers

def test_read_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e8 1.0 -2.0 1e8 3.0 4.0\n 2e8 0.5 0.25 2e8 -1.0 0.0\n")
    frequencies, (first, second) = model.read_complex(path, 2)
    assert frequencies == pytest.approx([1e8, 2e8])
    assert first == pytest.approx([1 - 2j, 0.5 + 0.25j])
    assert second == pytest.approx([3 + 4j, -1 + 0j])


def test_read_complex_refuses_two_axes(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e8 1 0 1e8 1 0\n 2e8 1 0 3e8 1 0\n")
    with pytest.raises(model.ModelError):
        model.read_complex(path, 2)


def test_read_waveforms_needs_rising_time(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0 1 0 2\n 1e-12 1 1e-12 2\n 1e-12 1 1e-12 2\n")
    with pytest.raises(model.ModelError):
        model.read_waveforms(path, 2)
    path.write_text(" 0 1 0 2\n 1e-12 1.5 1e-12 2.5\n")
    times, (lop, lon) = model.read_waveforms(path, 2)
    assert lop == pytest.approx([1, 1.5]) and lon == pytest.approx([2, 2.5])


def test_parameters_file_must_be_there_and_readable(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(model.ModelError):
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
    blocks = model.noise_by_block(PARTS)
    # output 5 nV over input 2 nV is a gain of 2.5
    assert blocks["xgm"] == pytest.approx(1.2e-9) and blocks["xobuf"] == pytest.approx(1.6e-9)
    assert blocks["adc"] == 0 and blocks["xquad"] == 0 and set(blocks) == set(model.BLOCKS)


@pytest.mark.parametrize("change", [
    ("onoise_spectrum = 5.0e-09", "onoise_spectrum = 9.0e-09"),
    ("inoise_spectrum = 2.0e-09\n", ""),
    ("onoise.m.xdut.xgm.", "onoise.m.xdut.xnew."),
    ("= 3.0e-09", "= three"),
])
def test_noise_by_block_refuses_a_bad_summary(change):
    with pytest.raises(model.ModelError):
        model.noise_by_block(PARTS.replace(*change))


def test_window_noise_known_answer():
    parameters = ideal(c=3e-12)
    blocks = dict.fromkeys(model.BLOCKS, 0.0) | {"xgm": 3e-9, "xinteg": 4e-9, "xobuf": 100e-9}
    parameters |= {"noise_blocks_v": [blocks[block] for block in model.BLOCKS], "follower_rms_v": 1e-3}
    found = model.Model(parameters)
    assert found.front_end_density() == pytest.approx(5e-9)
    front = found.gain(500e6) * 5e-9 / math.sqrt(model.WINDOW)
    assert found.window_noise() == pytest.approx(math.hypot(front, math.sqrt(2) * 1e-3))
    assert found.window_noise_density() == pytest.approx(found.window_noise() * math.sqrt(model.WINDOW) / found.gain(500e6))
    figures = model.model_figures(found)
    assert figures["noise_gm_nv"] == pytest.approx(3) and figures["noise_followers_mv"] == pytest.approx(1.41421, rel=1e-4)
