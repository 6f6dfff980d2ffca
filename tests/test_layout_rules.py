import shutil

import klayout.db as db
import pytest

from klover import layout_rules

LAYERS = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}


def contact(path, npc_right=0.1, poly_right=0.05):
    """One 0.17 um poly licon; npc and poly reach 0.1 and 0.05 um past it on three sides, and the given amounts on the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("one_contact")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    box("licon", 0.0, 0.0, 0.17, 0.17)
    box("poly", -0.05 - 0.3, -0.05, 0.17 + poly_right, 0.22)  # a stub of poly to the left, clear of the contact
    box("npc", -0.1 - 0.3, -0.1, 0.17 + npc_right, 0.27)
    layout.write(str(path))
    return path


def test_clean_contact(tmp_path):
    found = layout_rules.run(contact(tmp_path / "clean.gds"), tmp_path / "run")
    assert found == {"licon.8": [], "licon.15": []}


def test_npc_short_by_5_nm(tmp_path):
    found = layout_rules.run(contact(tmp_path / "npc.gds", npc_right=0.095), tmp_path / "run")
    assert len(found["licon.15"]) == 1 and found["licon.8"] == []


def test_poly_ends_at_contact(tmp_path):
    found = layout_rules.run(contact(tmp_path / "poly.gds", poly_right=0.0), tmp_path / "run")
    assert len(found["licon.8"]) == 1


def test_missing_layout(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.run(tmp_path / "none.gds", tmp_path / "run")


def test_switch_missing_or_twice():
    text = "FEOL    = false\nBEOL    = true\nOFFGRID = true\n"
    assert "FEOL    = true" in layout_rules.switched(text) and "BEOL    = false" in layout_rules.switched(text)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.switched(text.replace("FEOL    = false\n", ""))
    with pytest.raises(layout_rules.RuleError):
        layout_rules.switched(text + "FEOL = true\n")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>licon.8</name></category>
  <category><name>licon.15</name></category>
 </categories>
 <items>
  <item><category>'licon.15'</category><values><value>edge-pair: (1,0;1,1)/(0.9,0;0.9,1)</value></values></item>
 </items>
</report-database>
"""


def test_report_known_answer(tmp_path):
    (tmp_path / "r.lyrdb").write_text(REPORT)
    assert layout_rules.markers(tmp_path / "r.lyrdb") == {"licon.8": [], "licon.15": ["edge-pair: (1,0;1,1)/(0.9,0;0.9,1)"]}


@pytest.mark.parametrize("text", [REPORT.replace("<name>licon.15</name>", "<name>licon.14</name>"), REPORT[:200], ""])
def test_report_garbled_or_lacking_a_rule(tmp_path, text):
    (tmp_path / "r.lyrdb").write_text(text)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.markers(tmp_path / "r.lyrdb")


def test_no_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("klayout") is None
    with pytest.raises(layout_rules.RuleError):
        layout_rules.run(contact(tmp_path / "clean.gds"), tmp_path / "run")
