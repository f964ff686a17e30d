import math

import pytest

from glecor import compress, measure


def fake_channel(gain, a3, phase0):
    # window output of a channel that peaks at phase0 and compresses as 1/sqrt(1 + (a/a3)^2)
    def window(amplitude, phase):
        return amplitude * gain * math.cos(math.radians(phase - phase0)) / math.sqrt(1 + (amplitude / a3) ** 2)
    return window


@pytest.mark.parametrize("phase0", [35.0, -120.0])
def test_p1db_known_answer(phase0):
    found, tried = compress.p1db(fake_channel(30.0, 0.06, phase0))
    assert found["phase_deg"] == pytest.approx(phase0, abs=1e-6)
    small = 30.0 / math.sqrt(1 + (5 / 60) ** 2)
    assert found["small_gain_vv"] == pytest.approx(small, rel=1e-9)
    # 1 dB below the 5 mV gain, to the 1 percent that the figure must resolve
    assert found["p1db_mv"] == pytest.approx(exact_p1db_mv(0.06), rel=0.01)
    assert not found["p1db_is_bound"]
    assert len(tried) == compress.STEPS + 1


def exact_p1db_mv(a3):
    # the fake channel's gain at 5 mV is already compressed a little, so the point is not quite in step with a3
    return a3 * 1e3 * math.sqrt((1 + (compress.SMALL / a3) ** 2) * 10 ** 0.1 - 1)


def test_p1db_twice_the_range_moves_the_figure():
    low, _ = compress.p1db(fake_channel(30.0, 0.03, 0.0))
    high, _ = compress.p1db(fake_channel(30.0, 0.06, 0.0))
    assert low["p1db_mv"] == pytest.approx(exact_p1db_mv(0.03), rel=0.01)
    assert high["p1db_mv"] == pytest.approx(exact_p1db_mv(0.06), rel=0.01)
    assert high["p1db_mv"] / low["p1db_mv"] > 1.8


def test_p1db_refuses_dead_channel():
    with pytest.raises(measure.MeasureError):
        compress.p1db(lambda amplitude, phase: 0.0)
