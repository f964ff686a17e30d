import pytest

from glecor import logic

BENCH = """mismatch at 5319.5 ns, CNT_BIAS 0 CNT_CM 7 PD 0 RSTW 0 QEN 0: EN ENQ RSTI READY 1001, model 1010
checks = 959500
gated_clock_edges = 0
wakes_i = 2031
wakes_iq = 2087
failures = 14613
../../bench/glecor_seq_tb.sv:170: $finish called at 2367572000 (1ps)
"""
NAMES = ("checks", "gated_clock_edges", "wakes_i", "wakes_iq", "failures")
POSITIVES = ("checks", "wakes_i", "wakes_iq")


def test_summary_known_answer():
    assert logic.summary(BENCH, NAMES, POSITIVES) == {"checks": 959500, "gated_clock_edges": 0, "wakes_i": 2031,
                                                      "wakes_iq": 2087, "failures": 14613}


@pytest.mark.parametrize("old, new", [
    ("failures = 14613\n", ""),
    ("failures = 14613", "failures = "),
    ("failures = 14613", "failures = 146x3"),
    ("failures = 14613", "failures = -1"),
    ("failures = 14613", "failures = 14613\nfailures = 0"),
    ("checks = 959500", "checks = 0"),
    ("checks = 959500\n", ""),
    ("wakes_i = 2031", "wakes_i = 0"),
    ("wakes_iq = 2087", "wakes_iq = 0"),
    ("wakes_iq = 2087\n", ""),
])
def test_summary_missing_or_garbled(old, new):
    assert old in BENCH
    with pytest.raises(logic.BenchError):
        logic.summary(BENCH.replace(old, new), NAMES, POSITIVES)


def test_summary_ignores_other_lines():
    text = "samples = 13028\nunknown output at 3.5 ns: EN ENQ RSTI READY 0xxx\nunknown_outputs = 4794\n"
    assert logic.summary(text, ("samples", "unknown_outputs"), ("samples",)) == {"samples": 13028,
                                                                                 "unknown_outputs": 4794}


def tiny_bench(monkeypatch, tmp_path, body):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(f"module tiny_tb; initial begin {body} end endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "tiny_tb", ([str(source)], ("checks", "failures"), ("checks",)))
    return logic.run("tiny_tb", tmp_path)


def test_run_reads_a_bench(monkeypatch, tmp_path):
    text, counts = tiny_bench(monkeypatch, tmp_path, '$display("checks = 4"); $display("failures = 1"); $finish;')
    assert counts == {"checks": 4, "failures": 1}


@pytest.mark.parametrize("body", [
    '$display("checks = 4"); $display("failures = 0"); $fatal(1, "stopped");',
    '$display("checks = 4"); $display("failures = 0") $finish;',
    '$display("checks = 4"); $finish;',
])
def test_run_fails_with_the_tools(monkeypatch, tmp_path, body):
    with pytest.raises(logic.BenchError):
        tiny_bench(monkeypatch, tmp_path, body)
