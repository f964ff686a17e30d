import pytest

from glecor import spice, startup


def test_ready_time_from_counts(tmp_path):
    assert startup.ready_after_release() == pytest.approx(380e-9)
    other = tmp_path / "macro.inc"
    other.write_text("* macro\n.param cnt_bias=4 cnt_cm=20\n")
    assert startup.ready_after_release(other) == pytest.approx(260e-9)
    assert startup.wake_counts(other) == (4, 20)
    other.write_text("* macro\n.param counts=4\n")
    with pytest.raises(spice.SimulationError):
        startup.ready_after_release(other)


def test_node_names_from_operating_point(tmp_path, monkeypatch):
    listing = "\n".join(["vdd = 1.8", "en = 1.8", "xdut.xp = 7.7e-01", "xdut.xgm.tail = 2.1e-01",
                         "vdd#branch = -4.1e-03", "i(vdd) = -4.1e-03", "outp = 6.5e-01"])
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: listing)
    nodes = startup.node_names("header", "netlist", tmp_path)
    assert nodes == ["xdut.xp", "xdut.xgm.tail", "outp"]


def test_node_names_refuses_empty_listing(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "vdd = 1.8\n")
    with pytest.raises(spice.SimulationError):
        startup.node_names("header", "netlist", tmp_path)
