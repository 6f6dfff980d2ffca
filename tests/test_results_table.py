import pytest

from klover import results_table

CONFIG = """
include = "{limits}"

[[spec]]
name = "gap"
figure = "clocks.gap_ns"
min = 1
unit = "ns"
about = "smallest non-overlap; both halves"
"""

LIMITS = """
[[spec]]
name = "mean"
figure = "modulator.bit_mean"
min = 0.73
max = 0.77
about = "bit mean"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 3
unit = "mV"
stretch = true
"""

VALUES = """row,where,value,unit,netlist
mean,tt,0.746,,configured
mean,slow,0.7461,,configured
mean,fast,0.745,,configured
mean,tt sample 1,0.754,,configured
mean,tt sample 2,0.748,,configured
gap,tt,3.2,ns,configured
gap,fast,2.5,ns,configured
offset,"tt, 3sigma of 30 samples",2.93,mV,configured
"""


@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    (tmp_path / "case.limits.toml").write_text(LIMITS)
    (tmp_path / "case.toml").write_text(CONFIG.format(limits="case.limits.toml"))
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_locked_rows_first_with_their_corners(files):
    rows = results_table.read_rows(files / "case.toml")
    assert [row["name"] for row in rows] == ["mean", "offset", "gap"]
    assert [row["locked"] for row in rows] == [True, True, False]
    text = results_table.table(rows, results_table.read_values(files / "values.csv"), "ci", set())
    lines = text.splitlines()
    mean = lines.index("   * - mean")
    assert lines[mean + 2:mean + 7] == ["     - 0.746", "     - 0.7461", "     - 0.745",
                                        "     - 0.748 to 0.754 (2 samples)", "     - 0.73 to 0.77"]
    gap = lines.index("   * - gap (project)")
    assert lines[gap + 1:gap + 4] == ["     - smallest non-overlap (ns)", "     - 3.2", "     - "]
    assert "     - at most 3 mV, stretch" in lines
    assert "ci run" in lines[0]


def test_a_row_without_value_fails_unless_pending(files):
    rows = results_table.read_rows(files / "case.toml")
    values = results_table.read_values(files / "values.csv")
    del values["gap"]
    with pytest.raises(results_table.ResultsError, match="gap"):
        results_table.table(rows, values, "ci", set())
    assert "gap" not in results_table.table(rows, values, "ci", {"gap"})


def test_garbled_values_fail(files):
    (files / "bad.csv").write_text("row,where,value\nmean,tt,high\n")
    with pytest.raises(results_table.ResultsError):
        results_table.read_values(files / "bad.csv")
    (files / "empty.csv").write_text("row,where,value\n")
    with pytest.raises(results_table.ResultsError):
        results_table.read_values(files / "empty.csv")
    (files / "place.csv").write_text("row,where,value\nmean,warm,0.75\n")
    rows = results_table.read_rows(files / "case.toml")
    with pytest.raises(results_table.ResultsError, match="unknown place"):
        results_table.table(rows, results_table.read_values(files / "place.csv"), "ci", {"gap", "offset"})
