from pathlib import Path

import pytest

from glecor import gates

SMALL = (Path(__file__).parent / "cases/glecor_seq_small.v").read_text()


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_flop_gets_its_nodes_in_the_kit_port_order():
    found = instances(gates.netlist(SMALL))
    # the netlist lists Q, RESET_B, D, CLK; the kit's order is CLK D RESET_B VGND VNB VPB VPWR Q
    assert found["xsync_0___DFF_PN0_"] == ["gated_clk", "one", "_07_", "VSS", "VSS", "VDD", "VDD", "EN",
                                           "sky130_fd_sc_hd__dfrtp_1"]
    assert found["xclock_gate"] == ["clknet_0_CLK", "_07_", "VSS", "VSS", "VDD", "VDD", "gated_clk",
                                    "sky130_fd_sc_hd__dlclkp_1"]


def test_buses_constants_ties_and_physical_cells():
    text = gates.netlist(SMALL)
    found = instances(text)
    assert found["x_08_"][:3] == ["CB3", "CC0", "EN"]
    assert found["x_09_"][:2] == ["RSTW", "VSS"]
    assert found["x_06_"][:5] == ["VSS", "VSS", "VDD", "VDD", "one"]
    assert found["xTAP_TAPCELL_ROW_0_0"] == ["VSS", "VDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert found["xFILLER_0_1"] == ["VSS", "VSS", "VDD", "VDD", "sky130_fd_sc_hd__decap_4"]
    assert found["x_10_"][:2] == ["QEN", "EN"]
    assert found["x_10_"][-2:] == ["ENQ", "sky130_fd_sc_hd__and2_1"]
    assert (".subckt glecor_seq_gates VDD VSS CLK PD RSTW QEN CB4 CB3 CB2 CB1 CB0 CC4 CC3 CC2 CC1 CC0 "
            "EN ENQ RSTI READY\n") in text
    assert len(found) == 12


def test_order_comes_from_the_library(tmp_path):
    # the same instance against a library whose flop lists D before CLK
    library = Path(gates.LIBRARY).read_text().replace(
        ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B", ".subckt sky130_fd_sc_hd__dfrtp_1 D CLK RESET_B")
    path = tmp_path / "cells.spice"
    path.write_text(library)
    found = instances(gates.netlist(SMALL, library=[path]))
    assert found["xsync_0___DFF_PN0_"][:2] == ["one", "gated_clk"]


def test_power_pins_are_accepted_on_the_rails_only():
    powered = SMALL.replace("(.HI(one));", "(.HI(one), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));")
    powered = powered.replace(" input CLK;", " inout VPWR;\n inout VGND;\n input CLK;")
    powered = powered.replace("module glecor_seq (CLK,", "module glecor_seq (VPWR, VGND, CLK,")
    assert instances(gates.netlist(powered))["x_06_"][:4] == ["VSS", "VSS", "VDD", "VDD"]
    with pytest.raises(gates.GatesError, match="not on VDD"):
        gates.netlist(powered.replace(".VPWR(VPWR)", ".VPWR(one)"))


def test_names_differing_in_case_stay_apart():
    text = SMALL.replace(".A(net1),\n    .X(READY)", ".A(NET1),\n    .X(READY)")
    found = instances(gates.netlist(text))
    assert found["x_08_"][-2].lower() != found["xoutput1"][0].lower()


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__nokit_1"), "no subcircuit sky130_fd_sc_hd__nokit_1"),
    ((" sky130_fd_sc_hd__conb_1 _06_ (.HI(one));", " always @(posedge CLK) one <= 1;"), "can't read"),
    ((".X(clknet_0_CLK));", ".X(clknet_0_CLK);"), "unbalanced|expected|semicolon"),
    (("    .GATE(_07_),\n", ""), "input GATE of clock_gate"),
    ((".A2(CNT_CM[0])", ".A3(CNT_CM[0])"), "no pin A3"),
    ((".B(1'b0)", ".B(1'bx)"), "undefined constant"),
    ((" assign EN = \\sync[0] ;", " assign EN = RSTW;"), "joins EN and RSTW"),
    (("    RSTW,\n", ""), "missing \\['RSTW'\\]"),
    (("    QEN,\n", ""), "missing \\['QEN'\\]"),
    (("    ENQ,\n", ""), "missing \\['ENQ'\\]"),
    ((".A(CLK),", "CLK,"), "not by name"),
    (("module glecor_seq ", "module other_seq "), "no module glecor_seq"),
])
def test_bad_netlists_fail(change, message):
    old, new = change
    assert old in SMALL
    with pytest.raises(gates.GatesError, match=message):
        gates.netlist(SMALL.replace(old, new))


def test_missing_netlist_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as raised:
        gates.main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice")])
    assert raised.value.code not in (0, None)
    assert not (tmp_path / "out.spice").exists()


def test_missing_library_fails(tmp_path):
    with pytest.raises(OSError):
        gates.netlist(SMALL, library=[tmp_path / "absent.spice"])
