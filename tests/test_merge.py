import pytest

from glecor import merge

FINGERS = """* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4 ps=40 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=5 pd=50 as=6 ps=60 w=5 l=0.3
X3 A VDD B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 A VSS 1.5e-15
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if merge.MOSFET.match(line)]


def test_fingers_merge_with_their_junctions_oriented():
    out = merge.merged(FINGERS)
    first = devices(out)[0]
    # X1 is X0 turned round, so its drain area joins X0's source
    assert first == "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=5 pd=50 as=5 ps=50"
    assert len(devices(out)) == 3
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out and "Cw0 A VSS 1.5e-15" in out


def test_other_length_or_gate_stays_apart():
    out = devices(merge.merged(FINGERS))
    assert any(" l=0.3 nf=1 " in line for line in out)
    assert any(line.startswith("X3 A VDD B") for line in out)


def test_garbled_or_unexpected_lines_fail():
    with pytest.raises(merge.MergeError):
        merge.merged("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=x as=2 ps=20 w=5 l=0.15\n")
    with pytest.raises(merge.MergeError):
        merge.merged("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=2 ps=20 w=5 l=0.15\n")
    with pytest.raises(merge.MergeError):
        merge.merged("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=2 ps=20 w=5 l=0.15 nf=2\n")
