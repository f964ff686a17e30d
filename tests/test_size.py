import math

import numpy as np
import pytest

from glecor import size


def synthetic(path, lengths=(0.15, 0.5)):
    # density = 1e-6 * (30 - gm/ID) A/um at L 0.15, half that at L 0.5, peak gm/ID 25 at the lowest VGS
    lines = ["l_um,vgs,id_per_um,gm_id,ft_ghz,gds_id,vdsat"]
    for scale, length in zip((1.0, 0.5), lengths):
        for step, gm_id in enumerate(np.linspace(25, 3, 45)):
            lines.append(f"{length},{0.3 + 0.02 * step:.3f},{scale * 1e-6 * (30 - gm_id):.6g},{gm_id:.6g},1,0.1,0.1")
    path.write_text("\n".join(lines) + "\n")
    return size.load_table(path)


def test_density_known_answer(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    assert size.density(table, 15.0, 0.15) == pytest.approx(15e-6, rel=1e-3)
    assert size.density(table, 15.0, 0.5) == pytest.approx(7.5e-6, rel=1e-3)
    # halfway in log L lies halfway in log density
    assert size.density(table, 15.0, math.sqrt(0.15 * 0.5)) == pytest.approx(math.sqrt(15e-6 * 7.5e-6), rel=1e-3)


def test_width_from_target(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    # 1.2 mA at 15 uA/um is 80 um, 8 fingers of 10 um
    assert size.width(table, size.Target("nfet_01v8", 15, 0.15, 1.2e-3, 8)) == pytest.approx(80.0)
    # a higher gm/ID asks for a wider device, not a narrower one
    assert size.width(table, size.Target("nfet_01v8", 20, 0.15, 1.2e-3, 8)) > 80.0
    assert size.width(table, size.Target("nfet_01v8", 15, 0.15, 1e-9, 1)) == size.MIN_FINGER_UM


def test_out_of_table_refused(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    with pytest.raises(size.SizeError):
        size.density(table, 28.0, 0.15)
    with pytest.raises(size.SizeError):
        size.density(table, 15.0, 2.0)


def test_garbled_or_missing_table(tmp_path):
    with pytest.raises(size.SizeError):
        size.load_table(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("l_um,vgs,id_per_um,gm_id\n0.15,0.5,abc,10\n")
    with pytest.raises(size.SizeError):
        size.load_table(bad)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("length,vg\n0.15,0.5\n")
    with pytest.raises(size.SizeError):
        size.load_table(wrong)


def test_junctions_for_even_and_odd_fingers():
    one = size.junctions(2.0, 1)
    assert one == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})
    four = size.junctions(8.0, 4)
    # two inner drain strips and three source strips of 2 um
    assert four["ad"] == pytest.approx(2 * 2 * 0.29) and four["as"] == pytest.approx(3 * 2 * 0.29)
    assert four["pd"] == pytest.approx(2 * 2 * 2.29) and four["ps"] == pytest.approx(2 * 3 * 2.29)


def test_sized_rewrites_only_its_devices(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    targets = {"xm1": size.Target("nfet_01v8", 15, 0.15, 1.2e-3, 8), "xm3": size.Follow("xm1", 1)}
    text = ("XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=8 ad=0 as=0 pd=0 ps=0 $ pair\n"
            "XM2 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0 as=0 pd=0 ps=0 $ hand-sized\n"
            "XM3 d d vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0 as=0 pd=0 ps=0 $ unit\n")
    new = size.sized("glecor_gm", text, {"nfet_01v8": table}, targets)
    first, second, third = new.split("\n")[:3]
    assert " w=80 " in first and " nf=8 " in first and first.endswith("$ pair")
    assert " w=2 " in second and " ad=0.58 " in second and " pd=4.58 " in second
    # the copy takes one 10 um finger of the master at the master's L
    assert " w=10 " in third and " l=0.15 " in third and " nf=1 " in third


def test_sized_refuses_missing_device_kind_and_master(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    line = "XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0\n"
    with pytest.raises(size.SizeError):
        size.sized("glecor_gm", line, {"nfet_01v8": table}, {"xm9": size.Target("nfet_01v8", 15, 0.15, 1e-3, 2)})
    with pytest.raises(size.SizeError):
        size.sized("glecor_gm", line.replace("nfet", "pfet"), {"nfet_01v8": table}, {"xm1": size.Target("nfet_01v8", 15, 0.15, 1e-3, 2)})
    with pytest.raises(size.SizeError):
        size.sized("glecor_gm", line, {"nfet_01v8": table}, {"xm1": size.Follow("xm7", 1)})


def test_ft_known_answer(tmp_path):
    table = synthetic(tmp_path / "n.csv")
    assert size.ft_ghz(table, 15.0, 0.15) == pytest.approx(1.0)


def inverter_csv(path, scale=1.0):
    # edges of 20 ps per unit of fanout, rise twice the fall; 4 fF a unit input
    lines = ["corner,fanout,tphl_ps,tplh_ps,tf_ps,tr_ps,cin_ff"]
    for corner, slow in (("tt", 0.5), ("ss_hot", 1.0)):
        for fanout in (1, 2, 4, 8, 16):
            lines.append(f"{corner},{fanout},1,1,{20 * fanout * slow * scale},{40 * fanout * slow * scale},4")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_inverter_table_reads_its_corner(tmp_path):
    fanouts, falls, rises, unit = size.load_inverter(inverter_csv(tmp_path / "inverter.csv"))
    assert list(fanouts) == [1, 2, 4, 8, 16] and falls[2] == pytest.approx(80) and rises[2] == pytest.approx(160)
    assert unit == pytest.approx(4)
    assert size.fanout_for(120, fanouts, falls) == pytest.approx(6)
    assert size.fanout_for(120, fanouts, rises) == pytest.approx(3)
    with pytest.raises(size.SizeError):
        size.fanout_for(5, fanouts, falls)


def test_driver_follows_its_load(tmp_path):
    inverter = size.load_inverter(inverter_csv(tmp_path / "inverter.csv"))
    small = size.driver_sizes(inverter, 40.0)
    large = size.driver_sizes(inverter, 80.0)
    # twice the switch width asks for about twice the output stage, in whole fingers
    assert large["xmp4n"][2] / small["xmp4n"][2] == pytest.approx(2, rel=0.25)
    assert large["xmp4p"][2] / small["xmp4p"][2] == pytest.approx(2, rel=0.25)
    # the rise edge is the slower one in this table, so the PMOS comes out wider than twice the NMOS
    assert small["xmp4p"][2] > 2 * small["xmp4n"][2] * 0.9
    assert small["xmp4n"] == small["xmn4n"] and small["xmp3p"] == small["xmn3p"]
    # slower devices ask for a wider driver, not a narrower one
    slow = size.driver_sizes(size.load_inverter(inverter_csv(tmp_path / "slow.csv", 2.0)), 40.0)
    assert slow["xmp3n"][2] > small["xmp3n"][2]


def test_garbled_or_missing_inverter_table(tmp_path):
    with pytest.raises(size.SizeError):
        size.load_inverter(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("corner,fanout,tf_ps,tr_ps,cin_ff\nss_hot,1,abc,2,3\nss_hot,2,3,4,3\n")
    with pytest.raises(size.SizeError):
        size.load_inverter(bad)
    other = tmp_path / "other.csv"
    other.write_text("corner,fanout,tf_ps,tr_ps,cin_ff\ntt,1,1,2,3\ntt,2,3,4,3\n")
    with pytest.raises(size.SizeError):
        size.load_inverter(other)


def test_q_branches_copy_their_i_branches():
    bias = size.TARGETS["glecor_bias"]
    for first, second in (("xmpg1", "xmpgq1"), ("xmpg2", "xmpgq2"), ("xmpin1", "xmpinq1"), ("xmpo1", "xmpoq1"),
                          ("xmnq1", "xmnqq1"), ("xmnq2", "xmnqq2"), ("xmnip1", "xmnipq1"), ("xmnip2", "xmnipq2")):
        assert bias[first] == bias[second], first
    # every mirror copy on IREF takes the master's unit, so the lines' ratios hold at every corner
    assert all(bias[name] == size.Follow("xmnr1", bias["xmnr1"].fingers)
               for name in ("xmni1", "xmnp1", "xmnq1", "xmnip1", "xmnqq1", "xmnipq1"))


def test_references_copy_at_their_outputs_length():
    gm, quad = size.TARGETS["glecor_gm"], size.TARGETS["glecor_quad"]
    assert gm["xmt0"] == gm["xmt1"] == size.Follow("xm5", 1)
    assert gm["xmc0"] == gm["xmc1"] == size.Follow("xm3", 1)
    assert quad["xm0"] == size.Follow("xm1", 1)
