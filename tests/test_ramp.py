import pytest

from glecor import ramp, spice

WAKE = """* wake
.include ../cir/glecor_channel.spice
VDD vdd 0 {vdd}
VPD pd 0 0
.tran 5p 465n
.control
run
.endc
.end
"""


def test_ramped_wake_bench():
    text = ramp.ramped(WAKE, "/h.spice", "/n.spice")
    assert ramp.RAMP in text and "VDD vdd 0 {vdd}\n" not in text
    assert ".tran 0.1n 465n 0 5p" in text and ".tran 5p" not in text
    assert ".include /h.spice" in text and ".include /n.spice" in text and "glecor_channel.spice" not in text
    assert ".subckt glecor_channel" in text and not text.rstrip().endswith(".end")


def test_ramped_refuses_a_bench_it_cannot_ramp():
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace("VDD vdd 0 {vdd}", "VDD vdd 0 1.8"), "/h", "/n")
    with pytest.raises(spice.SimulationError):
        ramp.ramped(WAKE.replace(".tran 5p 465n", ".tran 1p 465n"), "/h", "/n")


def test_held_sets_both_channels():
    lines = ramp.held(["xdut.xp", "xdut.xgm.tr"], 1.8).split("\n")
    assert lines == [".ic v(xdut.xp)=1.8", ".ic v(xdut90.xp)=1.8", ".ic v(xdut.xgm.tr)=1.8", ".ic v(xdut90.xgm.tr)=1.8"]
