"""Short tests of tools/results.py: worst-value choice, both orders, bad input."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results as r  # noqa: E402


def v(*xs):
    return [(f"c{i}", x, "V", "schematic") for i, x in enumerate(xs)]


def test_worst_lower_and_upper_limit_both_orders():
    assert r.worst(v(3.0, 1.0, 2.0), 0.5, None)[1] == 1.0
    assert r.worst(v(1.0, 3.0, 2.0)[::-1], 0.5, None)[1] == 1.0
    assert r.worst(v(3.0, 1.0, 2.0), None, 5.0)[1] == 3.0
    assert r.worst(v(2.0, 1.0, 3.0)[::-1], None, 5.0)[1] == 3.0


def test_worst_range_picks_nearest_edge_and_outside():
    # range 0.94 .. 1.06: 1.05 is 10 mV from its edge, 0.96 is 20 mV
    assert r.worst(v(0.96, 1.05), 0.94, 1.06)[1] == 1.05
    assert r.worst(v(1.05, 0.96), 0.94, 1.06)[1] == 1.05
    # a value outside beats any inside
    assert r.worst(v(1.05, 0.90), 0.94, 1.06)[1] == 0.90
    assert r.worst(v(0.90, 1.05), 0.94, 1.06)[1] == 0.90


def test_table_counts_misses_and_missing_rows():
    rows = [("a", None, 50.0, "us", False), ("b", 1.0, None, "", False), ("c", 40.0, None, "dB", True)]
    vals = {"a": v(25.0, 60.0, 10.0), "b": v(1.0)}
    t = r.table(rows, vals)
    assert "| a | <= 50 us | 60 V | c1 | 3 | schematic | missed (1 of 3 outside) |" in t
    assert "| b | >= 1 | 1 V | c0 | 1 | schematic | met |" in t
    assert "| c (stretch) | >= 40 dB | none |" in t


def test_cases_mark_each_value_both_sides():
    rows = [("a", None, 50.0, "us", False), ("b", 0.94, 1.06, "V", False)]
    vals = {"a": v(25.0, 60.0), "b": v(1.07, 0.93, 1.0)}
    t = r.cases(rows, vals).splitlines()
    assert "| a | c0 | 25 V | schematic | met |" in t
    assert "| a | c1 | 60 V | schematic | missed |" in t
    assert "| b | c0 | 1.07 V | schematic | missed |" in t
    assert "| b | c1 | 0.93 V | schematic | missed |" in t
    assert "| b | c2 | 1 V | schematic | met |" in t
    assert len(t) == 2 + 5


def test_bad_values_file(tmp_path):
    with pytest.raises(r.ResultsError):
        r.load_values(str(tmp_path / "missing.csv"))
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nvref_27c,tt,abc,V,schematic\n")
    with pytest.raises(r.ResultsError):
        r.load_values(str(p))
    p.write_text("row,value\nvref_27c,1.0\n")
    with pytest.raises(r.ResultsError):
        r.load_values(str(p))


def test_readme_markers(tmp_path):
    assert r.replace_block(f"x\n{r.BEGIN}\nold\n{r.END}\ny", "new") == f"x\n{r.BEGIN}\nnew\n{r.END}\ny"
    with pytest.raises(r.ResultsError):
        r.replace_block("no markers here", "new")
