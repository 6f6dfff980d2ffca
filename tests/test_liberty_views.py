import pytest

from klover import liberty_views

NETLIST = """
module top (a, y);
 sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(n));
 sky130_fd_sc_hd__inv_1 _2_ (.A(n), .Y(m));
 sky130_fd_sc_hd__nand2_1 _3_ (.A(m), .B(a), .Y(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


def table(name, middle, first=0.01):
    return f"""
        {name} ("del_1_3_3") {{
          index_1 ("0.01, 0.1, 1");
          values ("{first}, 9, 9", "9, {middle}, 9", "9, 9, 9");
        }}"""


def view(inverter, nand, first=0.01):
    return f"""library (test) {{
    cell ("sky130_fd_sc_hd__inv_1") {{
      pin ("Y") {{ timing () {{ {table("cell_rise", inverter, first)} {table("cell_fall", inverter + 0.02, first)} }} }}
    }}
    cell ("sky130_fd_sc_hd__nand2_1") {{
      pin ("Y") {{ timing () {{ {table("cell_rise", nand)} {table("cell_fall", nand)} }} }}
    }}
    cell ("sky130_fd_sc_hd__tapvpwrvgnd_1") {{ area : 1.25; }}
    cell ("sky130_fd_sc_hd__xor2_1") {{
      pin ("X") {{ timing () {{ {table("cell_rise", 5.0)} }} }}
    }}
}}
"""


def test_counts_instances_by_cell():
    counts = liberty_views.used_cells(NETLIST)
    assert counts["sky130_fd_sc_hd__inv_1"] == 2
    assert counts["sky130_fd_sc_hd__nand2_1"] == 1


def test_mean_is_weighted_by_instances_and_skips_unused_cells():
    # inverter arcs 0.10 and 0.12 average 0.11, twice; nand 0.2 once; the unused xor2 counts for nothing
    (first, middle), cells = liberty_views.mean_delay(view(0.10, 0.2, first=0.04), liberty_views.used_cells(NETLIST))
    assert middle == pytest.approx((2 * 0.11 + 0.2) / 3)
    assert first == pytest.approx((2 * 0.04 + 0.01) / 3)
    assert cells == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]


def test_fast_view_on_first_entries_and_slow_view_on_middle_entries(tmp_path, capsys):
    # the hot fast view is faster at mid-table and slower at the lightest load, as the kit's are
    (tmp_path / "top.v").write_text(NETLIST)
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__ff_hot.lib").write_text(view(0.05, 0.1, first=0.03))
    (folder / "sky130_fd_sc_hd__ff_cold.lib").write_text(view(0.06, 0.12, first=0.02))
    (folder / "sky130_fd_sc_hd__ss_low.lib").write_text(view(0.30, 0.6, first=0.2))
    (folder / "sky130_fd_sc_hd__ss_high.lib").write_text(view(0.25, 0.5, first=0.3))
    assert liberty_views.main([str(tmp_path / "top.v"), str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "fastest = sky130_fd_sc_hd__ff_cold.lib" in printed
    assert "slowest = sky130_fd_sc_hd__ss_low.lib" in printed


def test_a_view_that_lacks_a_used_cell_fails(tmp_path):
    (tmp_path / "top.v").write_text(NETLIST)
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__a.lib").write_text(view(0.05, 0.1))
    (folder / "sky130_fd_sc_hd__b.lib").write_text(view(0.05, 0.1).replace("nand2_1", "nand2_2"))
    with pytest.raises(liberty_views.LibertyError):
        liberty_views.rank(tmp_path / "top.v", folder)


def test_garbled_inputs_fail():
    with pytest.raises(liberty_views.LibertyError):
        liberty_views.used_cells("module top; endmodule")
    with pytest.raises(liberty_views.LibertyError):
        liberty_views.table_entries('values ("9, 9, 9", "9, x, 9", "9, 9, 9");')
    with pytest.raises(liberty_views.LibertyError):
        liberty_views.mean_delay("library (x) { }", {"sky130_fd_sc_hd__inv_1": 1})
