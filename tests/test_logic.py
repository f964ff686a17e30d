import pytest

from glecor import logic

BENCH = """mismatch at 1559.5 ns, CNT_BIAS 0 CNT_CM 2 PD 0 RSTW 0: EN RSTI READY 101, model 110
checks = 320753
gated_clock_edges = 0
failures = 9203
../../bench/glecor_seq_tb.sv:136: $finish called at 1603772000 (1ps)
"""
NAMES = ("checks", "gated_clock_edges", "failures")


def test_summary_known_answer():
    assert logic.summary(BENCH, NAMES, "checks") == {"checks": 320753, "gated_clock_edges": 0, "failures": 9203}


@pytest.mark.parametrize("old, new", [
    ("failures = 9203\n", ""),
    ("failures = 9203", "failures = "),
    ("failures = 9203", "failures = 92x3"),
    ("failures = 9203", "failures = -1"),
    ("failures = 9203", "failures = 9203\nfailures = 0"),
    ("checks = 320753", "checks = 0"),
    ("checks = 320753\n", ""),
])
def test_summary_missing_or_garbled(old, new):
    with pytest.raises(logic.BenchError):
        logic.summary(BENCH.replace(old, new), NAMES, "checks")


def test_summary_ignores_other_lines():
    text = "samples = 7371\nunknown output at 3.5 ns: EN RSTI READY 0xx\nunknown_outputs = 4794\n"
    assert logic.summary(text, ("samples", "unknown_outputs"), "samples") == {"samples": 7371, "unknown_outputs": 4794}


def tiny_bench(monkeypatch, tmp_path, body):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(f"module tiny_tb; initial begin {body} end endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "tiny_tb", ([str(source)], ("checks", "failures"), "checks"))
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
