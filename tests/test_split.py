import math

import pytest

from glecor import split
from glecor.spice import ROOT

LEAF = (ROOT / "tests/cases/split_leaf.spice").read_text()


def test_shares_known_answer():
    # variances 4/3 and 16/3, so a fifth and four fifths
    found = split.shares({"a": [1, -1, 1, -1], "b": [5, 1, 5, 1]})
    assert found["a"] == pytest.approx((0.0, math.sqrt(4 / 3), 0.2))
    assert found["b"] == pytest.approx((3.0, math.sqrt(16 / 3), 0.8))


def test_shares_follow_the_group_not_the_order():
    forward = split.shares({"a": [0.1, -0.1], "b": [0.3, -0.3]})
    reverse = split.shares({"b": [-0.3, 0.3], "a": [-0.1, 0.1]})
    assert forward["a"][2] == pytest.approx(0.1) and reverse["a"][2] == pytest.approx(0.1)
    assert forward["b"][2] == pytest.approx(0.9) and reverse["b"][2] == pytest.approx(0.9)


def test_additivity_known_answer():
    groups = split.shares({"a": [1, -1], "b": [1, -1]})
    assert split.additivity(groups, [2, -2]) == pytest.approx(0.5)


@pytest.mark.parametrize("samples", [
    {},
    {"a": [1.0]},
    {"a": [1.0, 2.0], "b": [1.0]},
    {"a": [1.0, float("nan")]},
    {"a": [1.0, "2.0"]},
    {"a": [1.0, 1.0], "b": [2.0, 2.0]},
])
def test_shares_refuse_garbled_input(samples):
    with pytest.raises(split.SplitError):
        split.shares(samples)


def test_switched_wraps_only_the_named_devices():
    text = split.switched(LEAF, {"xm2"})
    assert ".subckt mm_split_leaf_XM2 t0 t1 t2 t3\n.param MC_MM_SWITCH=1\nXM2 t0 t1 t2 t3 sky130_fd_pr__nfet_01v8" in text
    assert "\nXM2 B A VSS VSS mm_split_leaf_XM2" in text
    assert "\nXM1 A A VSS VSS sky130_fd_pr__nfet_01v8" in text
    assert text.index(".subckt split_leaf") < text.index(".param MC_MM_SWITCH=0") < text.index("\nXM1 ")


def test_switched_whole_leaf_on_and_off():
    assert "\n.param MC_MM_SWITCH=1\n" in split.switched(LEAF, None)
    off = split.switched(LEAF, set())
    assert "\n.param MC_MM_SWITCH=0\n" in off and "mm_" not in off


def test_switched_refuses_a_missing_device():
    with pytest.raises(split.SplitError):
        split.switched(LEAF, {"xm9"})
    with pytest.raises(split.SplitError):
        split.switched("XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n", {"xm1"})


def test_reset_level_reads_the_first_solution():
    log = "Initial Transient Solution\nxdut.op      0.99\nxdut.opq    1.01\nInitial Transient Solution\nxdut.op   0.5\n"
    assert split.reset_level(log, "xdut.op") == pytest.approx(0.99)
    with pytest.raises(split.SplitError):
        split.reset_level(log, "xdut.on")


def test_groups_cover_every_integrator_device():
    text = (ROOT / "cir/glecor_integ.spice").read_text()
    named = [name for leaf, devices in split.GROUPS.values() if leaf == "glecor_integ" and devices != "rest"
             for name in devices]
    assert len(named) == len(set(named))
    assert set(named) <= set(split.instances(text))
