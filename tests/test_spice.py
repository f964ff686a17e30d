import pytest

from glecor import spice

@pytest.mark.parametrize("text", [" 1 2 3\n 2 3\n", " 1 2\n 2 nan\n", " 1 2\n 2 x\n", " 1 2\n", ""])
def test_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 2)


def test_wrdata_needs_the_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", 2)


def test_wrdata_keeps_rows_and_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 0 1.5 0 -2\n 1e-9 2.5 1e-9 -3\n")
    table = spice.read_wrdata(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 1] == 2.5 and table[1, 3] == -3
