from glecor import deck


def test_resolved_inlines_bench_includes_and_fills_variables(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "cir").mkdir()
    (tmp_path / "cir/top.spice").write_text(".subckt top a\n.ends\n")
    (tmp_path / "bench/part.inc").write_text("* part\n.include $KITS/cells.spice\n.model m d_cosim sim_args=[\"$ROOT/build/seq\"]\n")
    (tmp_path / "bench/main.sp").write_text("* main bench\n.include ../cir/top.spice\n.include part.inc\n.end\n")
    monkeypatch.setenv("KITS", "/kits")
    text = deck.resolved(tmp_path / "bench/main.sp", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* main bench"
    assert f".include {tmp_path}/cir/top.spice" in lines
    assert ".include /kits/cells.spice" in lines
    assert f'.model m d_cosim sim_args=["{tmp_path}/build/seq"]' in lines
    assert not any("part.inc" in line for line in lines)


def test_title_and_body_drop_end_and_leaves():
    text = "* bench\n.include ../cir/glecor_channel.spice\n.include window.inc\nV1 a 0 1\n.end\n"
    title, body = deck.title_and_body(text)
    assert title == "* bench" and ".end" not in body.split("\n") and "glecor_channel" in body
    title, body = deck.title_and_body(text, drop_leaves=True)
    assert "glecor_channel" not in body and ".include window.inc" in body and "V1 a 0 1" in body



def test_window_deck_step_limit():
    plain = deck.window_deck("/h.spice", "/n.spice", {"amp": "10m"})
    limited = deck.window_deck("/h.spice", "/n.spice", {"amp": "10m"}, limit="20p")
    assert ".tran 5p 40.1n\n" in plain and ".tran 5p 40.1n 0 20p\n" in limited
