import pytest

from glecor import ramp, spice

WAKE = """* wake
.include ../cir/glecor_channel.spice
VDD vdd 0 {vdd}
VPD pd 0 0
.tran 5p 465n 0 25p
.control
run
let ocm = v(op)
meas tran ocm_settled avg ocm from=460n to=465n
meas tran e4 find vd at=435n
.endc
.end
"""


def test_ramped_wake_bench():
    text = ramp.ramped(WAKE, "/h.spice", "/n.spice")
    assert ramp.RAMP in text and "VDD vdd 0 {vdd}\n" not in text
    assert ".tran 0.1n 435.1n 0 25p" in text and ".tran 5p" not in text and "ocm" not in text
    assert ".include /h.spice" in text and ".include /n.spice" in text and "glecor_channel.spice" not in text
    assert ".subckt glecor_channel" in text and not text.rstrip().endswith(".end")


def test_ramped_refuses_a_bench_it_cannot_ramp():
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace("VDD vdd 0 {vdd}", "VDD vdd 0 1.8"), "/h", "/n")
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace(".tran 5p 465n", ".tran 1p 465n"), "/h", "/n")
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace(".tran 5p 465n 0 25p", ".tran 5p 465n"), "/h", "/n")


def test_ramped_wake_bench_carries_both_subcircuits():
    text = ramp.ramped(WAKE, "/h.spice", "/n.spice")
    assert ".subckt glecor_channel" in text and ".subckt glecor_iq" in text


def test_held_sets_every_node():
    lines = ramp.held(["xdut.xp", "xdut90.xgm.tr"], 1.8).split("\n")
    assert lines == [".ic v(xdut.xp)=1.8", ".ic v(xdut90.xgm.tr)=1.8"]


def test_ramp_needs_one_rail(monkeypatch):
    for argv in ([], ["vcc"], ["vss", "vdd"]):
        with pytest.raises(SystemExit):
            ramp.main(argv)


def test_ramped_needs_the_fourth_window_and_the_common_mode_lines():
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace("meas tran e4 find vd at=435n\n", ""), "/h", "/n")
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace("let ocm = v(op)\n", "").replace("meas tran ocm_settled avg ocm from=460n to=465n\n", ""), "/h", "/n")
