import math

import pytest

from glecor import measure, post, spice


def log(**values):
    return "\n".join(["Doing analysis at TEMP = 27.000000"] + [f"{name} = {value}" for name, value in values.items()])


def test_corr_known_answer():
    # 1 GHz: 0.3 and 0.4 V give 0.5 V, 50 V/V at 10 mV; 100 MHz: 0.6 V at 0 degrees, 60 V/V
    found = post.figures("corr", log(amp_v=0.01, v0_hi=0.3, v90_hi=0.4, v0_lo=-0.6, v90_lo=0.0))
    assert found["gain_vv"] == pytest.approx(50.0)
    assert found["gain_100m_vv"] == pytest.approx(60.0)
    assert found["flatness_db"] == pytest.approx(20 * math.log10(50 / 60))
    assert found["phase_deg"] == pytest.approx(math.degrees(math.atan2(0.4, 0.3)))


def test_wake_error_in_both_orders():
    high = post.figures("wake", log(amp_v=0.01, v0_w1=0.216, v90_w1=0.0, v0_w3=0.2, v90_w3=0.0, v0_w4=0.2, v90_w4=0.0))
    low = post.figures("wake", log(amp_v=0.01, v0_w1=0.184, v90_w1=0.0, v0_w3=0.2, v90_w3=0.0, v0_w4=0.2, v90_w4=0.0))
    assert high["gain_error_pct"] == pytest.approx(8.0)
    assert low["gain_error_pct"] == pytest.approx(8.0)
    assert high["settled_drift_pct"] == pytest.approx(0.0)


def test_last_value_wins_and_missing_fails():
    text = log(amp_v=0.01, v0=0.1, v90=0.0) + "\nv0 = 0.2\n"
    assert post.figures("typ", text)["gain_vv"] == pytest.approx(20.0)
    with pytest.raises(spice.SimulationError):
        post.figures("typ", log(amp_v=0.01, v0=0.1))


@pytest.mark.parametrize("garbled", ["v90 = ", "v90 = nan", "v90 = failed"])
def test_garbled_value_fails(garbled):
    text = log(amp_v=0.01, v0=0.1) + "\n" + garbled + "\n"
    with pytest.raises(spice.SimulationError):
        post.figures("typ", text)


def test_zero_amplitude_fails():
    with pytest.raises(measure.MeasureError):
        post.figures("typ", log(amp_v=0.0, v0=0.1, v90=0.0))


def sleep_log(**changes):
    values = {"supply_v": 1.8} | {f"low_{line}": 0.0 for line in post.HELD_LOW}
    values |= {f"high_{line}": 1.8 for line in post.HELD_HIGH}
    return log(**(values | changes))


def test_sleep_clamp_known_answers():
    assert post.figures("sleep", sleep_log())["clamp_mv"] == 0
    # a gate left at 0.3 V, and one 20 mV under VDD, in both orders of size
    assert post.figures("sleep", sleep_log(low_ibg=0.3, high_vbpq=1.78))["clamp_mv"] == pytest.approx(300)
    assert post.figures("sleep", sleep_log(low_ibg=0.02, high_vbpq=1.5))["clamp_mv"] == pytest.approx(300)
    # a line below VSS counts as far as one above it
    assert post.figures("sleep", sleep_log(low_refq=-0.06))["clamp_mv"] == pytest.approx(60)


def test_sleep_clamp_needs_every_line():
    text = "\n".join(line for line in sleep_log().split("\n") if not line.startswith("high_pcasq"))
    with pytest.raises(spice.SimulationError):
        post.figures("sleep", text)
