import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_trace as st  # noqa: E402

SPICE = """ time v(xseq.busy_q) v(xseq.cnt_0) v(xseq.start_m)
 0.0 1.8 0.0 0.0
 1.75e-06 1.8 0.0 0.0
 2.75e-06 1.8 1.8 0.0
 3.75e-06 0.0 1.8 1.8
"""
ICARUS = """trace time_us BUSY cnt[0] start_m
q 1.75 1 0 0
q 2.75 1 1 0
q 3.75 0 1 1
"""


def test_names():
    assert st.verilog_name("v(xseq.busy_q)") == "busy"
    assert st.verilog_name("v(xseq.bits_m_5)") == "bits_m[5]"
    assert st.verilog_name("v(xseq.win_ok)") == "win_ok"
    with pytest.raises(st.TraceError):
        st.verilog_name("v(other.busy_q)")


def test_identical_runs_match():
    assert st.compare(SPICE, ICARUS) == (3, 3, 0, None)


def test_one_flip_is_found_at_its_cycle_and_node():
    # cnt[0] a cycle late in the transistors: one mismatch at 2.75 us on cnt[0]
    late = SPICE.replace(" 2.75e-06 1.8 1.8 0.0", " 2.75e-06 1.8 0.0 0.0")
    assert st.compare(late, ICARUS) == (3, 3, 1, (2.75, ["cnt[0]"]))
    # the same edge early in Icarus's view: found the other way round too
    early = ICARUS.replace("q 1.75 1 0 0", "q 1.75 1 1 0")
    assert st.compare(SPICE, early) == (3, 3, 1, (1.75, ["cnt[0]"]))


def test_columns_in_another_order_match_by_name():
    swapped = """ time v(xseq.start_m) v(xseq.busy_q) v(xseq.cnt_0)
 0.0 0.0 1.8 0.0
 1.75e-06 0.0 1.8 0.0
 2.75e-06 0.0 1.8 1.8
 3.75e-06 1.8 0.0 1.8
"""
    assert st.compare(swapped, ICARUS)[2] == 0


def test_a_level_between_reads_x():
    mid = SPICE.replace(" 3.75e-06 0.0 1.8 1.8", " 3.75e-06 0.9 1.8 1.8")
    assert st.compare(mid, ICARUS) == (3, 3, 1, (3.75, ["busy"]))
    assert st.level(1.3, 1.8) == "1" and st.level(0.5, 1.8) == "0" and st.level(0.9, 1.8) == "x"


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(st.TraceError):
        st.compare("", ICARUS)
    with pytest.raises(st.TraceError):
        st.compare(SPICE, "")
    with pytest.raises(st.TraceError):  # a node only one run traces
        st.compare(SPICE, ICARUS.replace("start_m", "start_s"))
    with pytest.raises(st.TraceError):  # a short row
        st.compare(SPICE.replace(" 2.75e-06 1.8 1.8 0.0", " 2.75e-06 1.8 1.8"), ICARUS)
    with pytest.raises(st.TraceError):  # a garbled bit
        st.compare(SPICE, ICARUS.replace("q 2.75 1 1 0", "q 2.75 1 ? 0"))
    with pytest.raises(st.TraceError):  # a time the record does not hold
        st.compare(SPICE, ICARUS + "q 4.75 0 1 1\n")


def test_main_exit_status(tmp_path, capsys):
    s, i = tmp_path / "s.dat", tmp_path / "i.txt"
    s.write_text(SPICE)
    i.write_text(ICARUS)
    assert st.main(["--spice", str(s), "--icarus", str(i)]) == 0
    i.write_text(ICARUS.replace("q 3.75 0 1 1", "q 3.75 1 1 1"))
    assert st.main(["--spice", str(s), "--icarus", str(i)]) == 1
    assert "first_mismatch_us = 3.75" in capsys.readouterr().out
    assert st.main(["--spice", str(tmp_path / "none"), "--icarus", str(i)]) == 2
