"""Known answers for the side-by-side margins"""

import pytest

from mpclk import margins

LIMITS = """
[[spec]]
name = "low"
figure = "a.x"
max = 2.0
unit = "ps"

[[spec]]
name = "band"
figure = "a.y"
min = 7.2
max = 8.8
corners = ["tt"]

[[spec]]
name = "floor"
figure = "a.z"
min = 0
stretch = true
"""


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))
    return path


def test_margin_is_distance_to_the_nearest_limit(tmp_path):
    (tmp_path / "l.toml").write_text(LIMITS)
    rows = margins.limits(tmp_path / "l.toml")
    assert margins.margin(rows["low"], 1.5) == pytest.approx(0.5)
    assert margins.margin(rows["low"], 2.5) == pytest.approx(-0.5)
    assert margins.margin(rows["band"], 8.5) == pytest.approx(0.3)
    assert margins.margin(rows["band"], 7.3) == pytest.approx(0.1)
    assert margins.margin(rows["floor"], -3.0) == pytest.approx(-3.0)


def test_table_puts_each_run_in_its_column(tmp_path):
    (tmp_path / "l.toml").write_text(LIMITS)
    rows = margins.limits(tmp_path / "l.toml")
    base = margins.values(write(tmp_path / "a.csv", [("low", "tt", 1.0), ("low", "ss", 1.9), ("band", "tt", 8.0)]))
    doubled = margins.values(write(tmp_path / "b.csv", [("low", "tt", 1.2), ("low", "ss", 2.1)]))
    lines = margins.table(rows, base, doubled)
    assert "| low | at most 2 ps | ss | 1.9 (+0.1) | 2.1 (-0.1) |" in lines
    assert "| low | at most 2 ps | tt | 1 (+1) | 1.2 (+0.8) |" in lines
    assert "| band | at least 7.2 and at most 8.8 | tt | 8 (+0.8) | not run |" in lines
    assert sum("band" in line for line in lines) == 1
    assert any(line.startswith("| floor (stretch)") for line in lines)


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.values(tmp_path / "missing.csv")
    (tmp_path / "bad.csv").write_text("row,where,value\nlow,tt,fast\n")
    with pytest.raises(margins.MarginError):
        margins.values(tmp_path / "bad.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(margins.MarginError):
        margins.values(tmp_path / "other.csv")
    (tmp_path / "l.toml").write_text('[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(margins.MarginError):
        margins.limits(tmp_path / "l.toml")


def test_merged_runs_take_the_later_figure(tmp_path):
    first = write(tmp_path / "a.csv", [("low", "tt", 1.0), ("low", "ss", 1.9)])
    second = write(tmp_path / "b.csv", [("low", "tt", 1.4), ("band", "tt", 8.0)])
    table = margins.merged([first, second])
    assert table == {"low": {"tt": 1.4, "ss": 1.9}, "band": {"tt": 8.0}}
    with pytest.raises(margins.MarginError):
        margins.merged([first, tmp_path / "missing.csv"])
