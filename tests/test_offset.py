import pytest

from glecor import offset, spice


def run(o_start, o_end, out_end=0.0, iq=0.0):
    return {"o_start_v": o_start, "o_end_v": o_end, "out_end_v": out_end, "iq_mean_a": iq}


def test_terms_known_answer():
    # 8 kOhm over the window: +-1 uA moves O by +-8 mV
    plus, minus = run(0.0, 0.008), run(0.0, -0.008)
    found, transimpedance = offset.terms(run(0.001, 0.011, 0.009, 1e-6), plus, minus)
    assert transimpedance == pytest.approx(8e3)
    assert found == pytest.approx({"total": 9.0, "followers": -2.0, "reset_residue": 1.0, "quad": 8.0, "integrator": 2.0})


def test_terms_follow_the_quad_current_sign():
    plus, minus = run(0.0, 0.008), run(0.0, -0.008)
    forward, _ = offset.terms(run(0.0, 0.004, 0.004, 0.5e-6), plus, minus)
    reverse, _ = offset.terms(run(0.0, -0.004, -0.004, -0.5e-6), plus, minus)
    assert forward["quad"] == pytest.approx(4.0) and reverse["quad"] == pytest.approx(-4.0)
    assert forward["integrator"] == pytest.approx(0.0) and reverse["integrator"] == pytest.approx(0.0)


def test_terms_refuse_swapped_injection():
    with pytest.raises(spice.SimulationError):
        offset.terms(run(0.0, 0.001), run(0.0, -0.008), run(0.0, 0.008))


def test_terms_refuse_missing_value():
    with pytest.raises(KeyError):
        offset.terms({"o_start_v": 0.0}, run(0.0, 0.008), run(0.0, -0.008))
