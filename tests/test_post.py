import math

import pytest

from glecor import measure, post, spice


def log(**values):
    return "\n".join(["Doing analysis at TEMP = 27.000000"] + [f"{name} = {value}" for name, value in values.items()])


# meters of the tail sinks and the quad sources, unequal halves
METERS = {"tail_p_a": 1.2e-3, "tail_n_a": 1.3e-3, "quad_p_a": 200e-6, "quad_n_a": 210e-6}


def test_corr_known_answer():
    # 1 GHz: 0.3 and 0.4 V give 0.5 V, 50 V/V at 10 mV; 100 MHz: 0.6 V at 0 degrees, 60 V/V
    found = post.figures("corr", log(amp_v=0.01, v0_hi=0.3, v90_hi=0.4, v0_lo=-0.6, v90_lo=0.0, **METERS))
    assert found["gain_vv"] == pytest.approx(50.0)
    assert found["gain_100m_vv"] == pytest.approx(60.0)
    assert found["flatness_db"] == pytest.approx(20 * math.log10(50 / 60))
    assert found["phase_deg"] == pytest.approx(math.degrees(math.atan2(0.4, 0.3)))
    assert found["tail_ma"] == pytest.approx(2.5)
    assert found["quad_ua"] == pytest.approx(410.0)


@pytest.mark.parametrize("meter", list(METERS))
def test_corr_needs_every_meter(meter):
    values = dict(amp_v=0.01, v0_hi=0.3, v90_hi=0.4, v0_lo=-0.6, v90_lo=0.0, **METERS)
    del values[meter]
    with pytest.raises(spice.SimulationError):
        post.figures("corr", log(**values))


@pytest.mark.parametrize("reading", [0.0, -1.2e-3])
def test_corr_refuses_a_dead_or_reversed_meter(reading):
    values = dict(amp_v=0.01, v0_hi=0.3, v90_hi=0.4, v0_lo=-0.6, v90_lo=0.0, **METERS) | {"tail_n_a": reading}
    with pytest.raises(measure.MeasureError):
        post.figures("corr", log(**values))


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


def iq_meters(**overrides):
    values = {"tail_p_a": 1.2e-3, "tail_n_a": 1.3e-3, "tailq_p_a": 1.1e-3, "tailq_n_a": 1.0e-3,
              "quad_p_a": 200e-6, "quad_n_a": 210e-6, "quadq_p_a": 190e-6, "quadq_n_a": 180e-6}
    return "\n".join(f"{name} = {value!r}" for name, value in (values | overrides).items())


def iq_windows():
    names = [f"{path}_{setting}_{window}_{band}" for path in "iq" for setting in ("match", "quad")
             for window in ("zero", "0", "90") for band in ("hi", "lo")]
    # both paths alike, every window 0.2 V at 0 degrees and 0.1 V at 90 (less a zero window of 0)
    values = {name: (0.0 if "_zero_" in name else 0.2 if "_0_" in name else 0.1) for name in names}
    return log(amp_v=0.01, **values)


def test_iq_currents_each_path():
    found = post.figures("iq", iq_windows() + "\n" + iq_meters())
    assert found["tail_ma"] == pytest.approx(2.5)
    assert found["tail_q_ma"] == pytest.approx(2.1)
    assert found["quad_ua"] == pytest.approx(410.0)
    assert found["quad_q_ua"] == pytest.approx(370.0)


def test_iq_currents_every_meter_needed():
    with pytest.raises(spice.SimulationError):
        post.figures("iq", iq_windows())
    partial = "\n".join(line for line in iq_meters().split("\n") if not line.startswith("quadq_n_a"))
    with pytest.raises(spice.SimulationError):
        post.figures("iq", iq_windows() + "\n" + partial)
    with pytest.raises(measure.MeasureError):
        post.figures("iq", iq_windows() + "\n" + iq_meters(tailq_p_a=0.0))


def replicas(bench):
    """Model and w, l, nf of the bench's tail and quad replicas, by line name."""
    found = {}
    for line in (spice.ROOT / "bench" / bench).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith(("XTAIL", "XQUAD")):
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[0].upper()] = (words[5], float(sizes["w"]), float(sizes["l"]), int(sizes["nf"]))
    return found


def leaf(cell, name):
    for line in (spice.ROOT / "cir" / f"{cell}.spice").read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if words and words[0] == name:
            sizes = dict(word.split("=") for word in words if "=" in word)
            return words[5], float(sizes["w"]), float(sizes["l"]), int(sizes["nf"])
    raise AssertionError(f"{cell} has no {name}")


@pytest.mark.parametrize("bench, count", [("corr.sp", 4), ("iq.sp", 8)])
def test_replicas_follow_the_leaves(bench, count):
    found = replicas(bench)
    assert len(found) == count
    for name, sizes in found.items():
        expected = leaf("glecor_gm", "XM5") if name.startswith("XTAIL") else leaf("glecor_quad", "XM1")
        assert sizes == expected, name
