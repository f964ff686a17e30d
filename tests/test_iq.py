import math

import numpy as np
import pytest

from glecor import iq_wake, measure, post, spice

PERIOD = 1e-9


def window(phase_deg, template_delay=0.0, gain=20.0, echo_delay=0.0, offset=0.0, amplitude=0.01):
    """Ideal window: a 1 GHz echo times the template's sign, averaged over 20 whole periods."""
    time = (np.arange(200000) + 0.5) * (20 * PERIOD / 200000)
    omega = 2 * math.pi / PERIOD
    echo = np.sin(omega * (time - echo_delay) + math.radians(phase_deg))
    template = np.sign(np.sin(omega * (time - template_delay)))
    return offset + gain * amplitude * (math.pi / 2) * float(np.mean(echo * template))


def response(template_delay=0.0, offset=0.0, **path):
    return measure.path_response(window(0, template_delay, offset=offset, **path),
                                 window(90, template_delay, offset=offset, **path), offset)


def test_response_reads_gain_and_delay():
    # 20 V/V and 125 ps of path delay: 45 degrees
    found = response(echo_delay=125e-12)
    assert abs(found) / 0.01 == pytest.approx(20.0, rel=1e-4)
    assert math.degrees(np.angle(found)) == pytest.approx(45.0, abs=0.01)


def test_quarter_period_lag_reads_zero():
    in_phase = response(echo_delay=300e-12)
    quadrature = response(template_delay=PERIOD / 4, echo_delay=300e-12)
    assert measure.quadrature_error_deg(in_phase, quadrature) == pytest.approx(0.0, abs=0.01)


def test_swapped_quadrature_template_reads_180():
    in_phase = response(echo_delay=300e-12)
    swapped = response(template_delay=3 * PERIOD / 4, echo_delay=300e-12)
    assert abs(measure.quadrature_error_deg(in_phase, swapped)) == pytest.approx(180.0, abs=0.01)


def test_late_quadrature_template_reads_positive():
    # 10 ps beyond the quarter period is 3.6 degrees at 1 GHz
    in_phase = response()
    quadrature = response(template_delay=PERIOD / 4 + 10e-12)
    assert measure.quadrature_error_deg(in_phase, quadrature) == pytest.approx(3.6, abs=0.01)
    early = response(template_delay=PERIOD / 4 - 10e-12)
    assert measure.quadrature_error_deg(in_phase, early) == pytest.approx(-3.6, abs=0.01)


def test_planted_offset_changes_nothing():
    clean_in, clean_q = response(echo_delay=200e-12), response(template_delay=PERIOD / 4, gain=21.0)
    shifted_in = response(echo_delay=200e-12, offset=0.013)
    shifted_q = response(template_delay=PERIOD / 4, gain=21.0, offset=-0.040)
    assert shifted_in == pytest.approx(clean_in, abs=1e-12)
    assert measure.path_match(shifted_in, shifted_q) == pytest.approx(measure.path_match(clean_in, clean_q), abs=1e-9)
    assert measure.quadrature_error_deg(shifted_in, shifted_q) == pytest.approx(
        measure.quadrature_error_deg(clean_in, clean_q), abs=1e-9)


def test_offset_left_in_would_show():
    # the same offset not taken off moves the phase by degrees, so the subtraction matters
    in_phase = response(echo_delay=200e-12)
    biased = complex(window(0, echo_delay=200e-12, offset=0.013), window(90, echo_delay=200e-12, offset=0.013))
    assert abs(measure.path_match(in_phase, biased)[1]) > 1.0


def test_match_known_ratio_both_orders():
    in_phase = 0.2 * np.exp(1j * math.radians(30.0))
    quadrature = 0.22 * np.exp(1j * math.radians(33.5))
    assert measure.path_match(complex(in_phase), complex(quadrature)) == pytest.approx((20 * math.log10(1.1), 3.5))
    assert measure.path_match(complex(quadrature), complex(in_phase)) == pytest.approx((-20 * math.log10(1.1), -3.5))


def test_match_across_the_wrap():
    # 179.4 and -179.4 degrees: the other path leads by 1.15 degrees, not 358.9 behind
    reference = complex(-1.0, 0.01)
    other = complex(-1.0, -0.01)
    decibels, degrees = measure.path_match(reference, other)
    assert decibels == pytest.approx(0.0, abs=1e-9)
    assert degrees == pytest.approx(2 * math.degrees(math.atan(0.01)), abs=1e-6)


def test_wrap():
    assert measure.wrap_deg(190.0) == pytest.approx(-170.0)
    assert measure.wrap_deg(-190.0) == pytest.approx(170.0)
    assert measure.wrap_deg(180.0) == pytest.approx(180.0)
    assert measure.wrap_deg(-180.0) == pytest.approx(180.0)


@pytest.mark.parametrize("bad", [(None, 0.1, 0.0), (0.1, float("nan"), 0.0), (0.1, 0.1, float("inf")),
                                 (0.0, 0.0, 0.0), (0.05, 0.05, 0.05)])
def test_response_refuses_garbage(bad):
    with pytest.raises(measure.MeasureError):
        measure.path_response(*bad)


@pytest.mark.parametrize("bad", [0j, complex(float("nan"), 1.0), 0.2, None])
def test_match_and_error_refuse_garbage(bad):
    good = complex(0.1, 0.1)
    for function in (measure.path_match, measure.quadrature_error_deg):
        with pytest.raises(measure.MeasureError):
            function(good, bad)
        with pytest.raises(measure.MeasureError):
            function(bad, good)


def iq_log(overrides=None, offset_i=0.0, offset_q=0.0):
    """A log of the iq bench for a Q path 2% high and 1.5 degrees late, each path with its own offset."""
    values = {"amp_v": 0.01}
    for band, period in (("hi", PERIOD), ("lo", 10 * PERIOD)):
        scale = PERIOD / period
        for setting, template_delay in (("match", 0.0), ("quad", period / 4)):
            for path, gain, offset in (("i", 20.0, offset_i), ("q", 20.4, offset_q)):
                path_delay = 300e-12 + (1.5 / 360 * period if path == "q" else 0.0)
                path_template_delay = template_delay if path == "q" else 0.0
                values[f"{path}_{setting}_zero_{band}"] = offset
                for phase in (0, 90):
                    values[f"{path}_{setting}_{phase}_{band}"] = window(
                        phase, path_template_delay * scale, gain, path_delay * scale, offset)
    # tail and quad meters of both paths, as the bench prints them
    values |= {f"{branch}{path}_{half}_a": current for branch, current in (("tail", 1.2e-3), ("quad", 200e-6))
               for path in ("", "q") for half in "pn"}
    values |= overrides or {}
    return "\n".join(f"{name} = {value!r}" for name, value in values.items())


def test_iq_post_known_answer():
    found = post.figures("iq", iq_log())
    assert found["gain_i_vv"] == pytest.approx(20.0, rel=1e-4)
    assert found["gain_q_vv"] == pytest.approx(20.4, rel=1e-4)
    for band in ("1g", "100m"):
        assert found[f"match_db_{band}"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)
        assert found[f"match_deg_{band}"] == pytest.approx(1.5, abs=0.01)
    # a Q path that lags I by 1.5 degrees reads as a TPLQ 1.5 degrees early
    assert found["quad_error_deg"] == pytest.approx(-1.5, abs=0.01)
    assert found["quad_error_100m_deg"] == pytest.approx(-1.5, abs=0.01)


def test_iq_post_offsets_taken_off():
    clean = post.figures("iq", iq_log())
    shifted = post.figures("iq", iq_log(offset_i=0.013, offset_q=-0.02))
    assert shifted == pytest.approx(clean, abs=1e-9)


def test_iq_post_missing_or_garbled_fails():
    text = "\n".join(line for line in iq_log().split("\n") if not line.startswith("q_quad_90_lo"))
    with pytest.raises(spice.SimulationError):
        post.figures("iq", text)
    with pytest.raises(spice.SimulationError):
        post.figures("iq", text + "\nq_quad_90_lo = nan\n")


def test_iq_mismatch_post():
    found = post.figures("iq_mismatch", iq_log(offset_i=0.03))
    assert found["match_db_1g"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)
    assert found["match_deg_1g"] == pytest.approx(1.5, abs=0.01)
    dead = iq_log({"q_match_zero_hi": 0.0, "q_match_0_hi": 0.0, "q_match_90_hi": 0.0})
    with pytest.raises(measure.MeasureError):
        post.figures("iq_mismatch", dead)


def test_one_window_error_at_the_peak():
    # settled peak 1 degree past the echo; the first window 4% high and 2 degrees further on
    first = 1.04 * 0.2 * math.cos(math.radians(3.0))
    settled, turned = 0.2 * math.cos(math.radians(1.0)), 0.2 * math.sin(math.radians(1.0))
    error, alignment = measure.one_window_error_pct(first, settled, turned)
    assert alignment == pytest.approx(1.0)
    assert error == pytest.approx(100 * (1.04 * math.cos(math.radians(3.0)) / math.cos(math.radians(1.0)) - 1))
    assert error == pytest.approx(4.0, abs=0.15)
    low, _ = measure.one_window_error_pct(0.96 * settled, settled, turned)
    assert low == pytest.approx(-4.0)


def test_one_window_error_refuses_far_echo_and_garbage():
    with pytest.raises(measure.MeasureError):
        measure.one_window_error_pct(0.1, 0.1, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.one_window_error_pct(-0.2, -0.2, 0.0)
    for bad in ((0.0, 0.0, 0.0), (float("nan"), 0.2, 0.0), (0.2, None, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.one_window_error_pct(*bad)


def test_peak_phase_from_the_quadrature_pair():
    # paths peaking at 131 degrees: I reads the 0 degree projection, Q with TPLQ late the 90 degree one
    lines = [f"i_window = {0.25 * math.cos(math.radians(131.0))}", f"q_window = {0.25 * math.sin(math.radians(131.0))}"]
    assert iq_wake.peak_phase("\n".join(lines)) == pytest.approx(131.0)
    assert iq_wake.peak_phase("i_window = 0.2\nq_window = -0.2") == pytest.approx(-45.0)
    with pytest.raises(spice.SimulationError):
        iq_wake.peak_phase(lines[0])
    with pytest.raises(measure.MeasureError):
        iq_wake.peak_phase("i_window = 0.0\nq_window = 0.0")


def wake_log(first_i=0.2, first_q=0.2, alignment_q=0.0):
    values = {"amp_v": 0.01, "ready_ns": 316.0, "ready_margin_ns": 25.0, "i_first": first_i, "i_settled": 0.2, "i_settled_90": 0.0,
              "q_first": first_q, "q_settled": 0.2 * math.cos(math.radians(alignment_q)),
              "q_settled_90": 0.2 * math.sin(math.radians(alignment_q))}
    return "\n".join(f"{name} = {value!r}" for name, value in values.items())


def test_wake_figures_each_path_both_orders():
    high_q = iq_wake.figures(wake_log(first_q=0.212, alignment_q=-2.0), 131.0)
    assert high_q["gain_error_i_pct"] == pytest.approx(0.0)
    assert high_q["gain_error_q_pct"] == pytest.approx(100 * (0.212 / (0.2 * math.cos(math.radians(2.0))) - 1))
    assert high_q["gain_q_settled_vv"] == pytest.approx(20.0)
    assert high_q["alignment_deg"] == pytest.approx(2.0)
    low_i = iq_wake.figures(wake_log(first_i=0.188), 131.0)
    assert low_i["gain_error_i_pct"] == pytest.approx(6.0)
    assert low_i["gain_i_first_vv"] == pytest.approx(18.8)
    assert low_i["gain_error_q_pct"] == pytest.approx(0.0)


def test_wake_window_before_ready_fails():
    with pytest.raises(spice.SimulationError):
        iq_wake.figures(wake_log().replace("ready_margin_ns = 25.0", "ready_margin_ns = -55.0"), 131.0)
    with pytest.raises(spice.SimulationError):
        iq_wake.figures(wake_log().replace("ready_margin_ns = 25.0", ""), 131.0)


def test_wake_deck_takes_the_phase(tmp_path):
    text = iq_wake.wake_deck("header.spice", "cells.spice", 131.25, tmp_path)
    assert text.rstrip().endswith(".param phase=131.2500\n.end")
    assert ".subckt glecor_iq" in text
    assert "../cir/" not in text
