import json
from pathlib import Path

import pytest

from glecor import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slacks_known_answer():
    assert flow.slacks(case("flow_sta.log")) == {"setup": 3.8735, "hold": 0.6254}


def test_slacks_keep_the_sign():
    found = flow.slacks("worst slack max -0.0210\nworst slack min 0.0130\n")
    assert found == {"setup": -0.021, "hold": 0.013}


@pytest.mark.parametrize("text", [
    "worst slack max 3.8735\n",
    "worst slack min 0.6254\n",
    "",
    "worst slack max 3.87ns\nworst slack min 0.6254\n",
    "worst slack max INF\nworst slack min 0.6254\n",
    "worst slack max 3.8735\nworst slack min 0.6254\nworst slack min 0.5000\n",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_worst_slack_either_order():
    slow = {"setup": 3.87, "hold": 0.62}
    fast = {"setup": 4.56, "hold": 0.16}
    assert flow.worst_slack({"slow": slow, "fast": fast}) == 0.16
    assert flow.worst_slack({"fast": fast, "slow": slow}) == 0.16
    late = {"setup": -0.2, "hold": 0.3}
    assert flow.worst_slack({"slow": late, "fast": fast}) == -0.2
    assert flow.worst_slack({"fast": fast, "slow": late}) == -0.2
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_route_drc():
    assert flow.route_drc(case("flow_route_drc.rpt")) == 3
    assert flow.route_drc("") == 0
    with pytest.raises(flow.FlowError):
        flow.route_drc("violations: 3\n")


def test_antenna_takes_the_last_check():
    assert flow.antenna(case("flow_route.log")) == {"net": 1, "pin": 1}


@pytest.mark.parametrize("text", [
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO ANT-0002] Found 2 net violations.\n",
    "[INFO ANT-0002] Found two net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
])
def test_antenna_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.antenna(text)


def test_electrical_known_answer():
    assert flow.electrical(case("flow_report.json")) == {"max_slew": 2, "max_cap": 1, "max_fanout": 0}


@pytest.mark.parametrize("change", [
    {"finish__timing__drv__max_cap": None},
    {"finish__timing__drv__max_cap": "1"},
    {"finish__timing__drv__max_slew": -1},
    {"finish__timing__drv__max_fanout": 0.5},
])
def test_electrical_missing_or_garbled(change):
    metrics = json.loads(case("flow_report.json"))
    metrics.update(change)
    metrics = {key: value for key, value in metrics.items() if value is not None}
    with pytest.raises(flow.FlowError):
        flow.electrical(json.dumps(metrics))


def test_electrical_truncated():
    with pytest.raises(flow.FlowError):
        flow.electrical(case("flow_report.json")[:60])
