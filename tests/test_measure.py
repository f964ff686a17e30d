import math

import numpy as np
import pytest

from glecor import measure


def test_correlation_gain_known_answer():
    # a 10 mV echo at 30 degrees with 200 mV of gain magnitude
    v0, v90 = 0.2 * math.cos(math.radians(30)), 0.2 * math.sin(math.radians(30))
    assert measure.correlation_gain(v0, v90, 0.01) == pytest.approx(20.0, rel=1e-9)
    assert measure.phase_deg(v0, v90) == pytest.approx(30.0)


def test_correlation_gain_sign_and_order():
    assert measure.correlation_gain(-0.3, 0.4, 0.01) == pytest.approx(50.0)
    assert measure.phase_deg(0.0, -0.1) == pytest.approx(-90.0)
    assert measure.phase_deg(-0.1, 0.0) == pytest.approx(180.0)


@pytest.mark.parametrize("bad", [(0.1, float("nan"), 0.01), (0.1, 0.1, 0.0), (0.1, 0.1, -0.01), (None, 0.1, 0.01)])
def test_correlation_gain_refuses_garbage(bad):
    with pytest.raises(measure.MeasureError):
        measure.correlation_gain(*bad)


def test_flatness_both_orders():
    assert measure.flatness_db(10.0, 20.0) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.flatness_db(20.0, 10.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.flatness_db(0.0, 10.0)


def test_gain_error_sign():
    assert measure.gain_error_pct(108.0, 100.0) == pytest.approx(8.0)
    assert measure.gain_error_pct(92.0, 100.0) == pytest.approx(-8.0)
    assert measure.windows_agree_pct(99.0, 100.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(1.0, 0.0)


def test_settle_time_exponential():
    # tau 20 ns, 1 V step, 10 mV band: ln(100) tau = 92.1 ns
    t = np.linspace(0, 400e-9, 40001)
    v = 1 - np.exp(-t / 20e-9)
    assert measure.settle_time(t, v, 0.01, final=1.0) == pytest.approx(92.1e-9, rel=2e-3)
    assert measure.settle_time(t, -v, 0.01, final=-1.0) == pytest.approx(92.1e-9, rel=2e-3)


def test_settle_time_from_start():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 30e-9, 0.5, 0.0)
    assert measure.settle_time(t, v, 0.01, start=10e-9) == pytest.approx(20e-9, abs=0.2e-9)


def test_settle_time_refuses_unsettled_and_garbled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t, 0.01, final=2.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t[:-1], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t[::-1], t, 0.01)


def test_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(t, v, 0.5) == pytest.approx(0.5)
    assert measure.crossing(t, v, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(t, v, 0.5, after=1.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, v, 2.0)


def test_compression_point_known_curve():
    # gain = g0 / sqrt(1 + (a/a3)^2) drops 1 dB at a = a3 * sqrt(10^0.1 - 1) = 0.5088 a3
    g0, a3 = 30.0, 0.06

    def gain(amplitude):
        return g0 / math.sqrt(1 + (amplitude / a3) ** 2)

    point, tried, bound = measure.compression_point(gain, 0.005, 0.2, g0, steps=12)
    assert not bound
    assert point == pytest.approx(0.5088 * a3, rel=2e-3)
    assert len(tried) == 13


def test_compression_point_bound_when_never_compressed():
    point, tried, bound = measure.compression_point(lambda a: 30.0, 0.005, 0.1, 30.0)
    assert bound and point == 0.1 and len(tried) == 1


def test_compression_point_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.compression_point(lambda a: 1.0, 0.1, 0.05, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(lambda a: float("nan"), 0.01, 0.1, 1.0)
