"""Short tests of tools/faults.py: device listing, planting, bad netlists."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import faults as f  # noqa: E402

NET = """* test netlist
.subckt bgr_core a b
R1 a b 1k
.ends bgr_core
.subckt bgr_mirror VDD VG VA
XMA VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12
XMD VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12
.ends bgr_mirror
.subckt bgr_opamp VDD VSS X Y
XM1 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends bgr_opamp
"""


def test_enumerate_devices_in_target_cells_only():
    devs = f.enumerate_devices(NET)
    assert [(d[0], d[1]) for d in devs] == [("bgr_mirror", "XMA"), ("bgr_mirror", "XMD"),
                                            ("bgr_opamp", "XM1")]
    assert devs[0][2:] == ("VA", "VG", "VDD")


def test_short_joins_the_right_terminals():
    out = f.apply_fault(NET, "bgr_mirror", "XMA", "short_gd")
    assert "RXMA" not in out and "Rflt_XMA VG VA 10" in out
    out = f.apply_fault(NET, "bgr_mirror", "XMA", "short_ds")
    assert "Rflt_XMA VA VDD 10" in out


def test_open_moves_only_its_terminal():
    out = f.apply_fault(NET, "bgr_mirror", "XMA", "open_s")
    assert "XMA VA VG flt_XMA_s VDD sky130_fd_pr__pfet_01v8 w=40 l=12" in out
    assert "Rflt_XMA VDD flt_XMA_s 100Meg" in out and "Cflt_XMA VDD flt_XMA_s 10f" in out
    out = f.apply_fault(NET, "bgr_opamp", "XM1", "open_d")
    assert "XM1 flt_XM1_d Y VSS VSS" in out
    # the other cells are untouched
    assert "XMA VA VG VDD VDD" in out


def test_bad_inputs_fail():
    with pytest.raises(f.FaultError):
        f.enumerate_devices("* nothing here\n")
    with pytest.raises(f.FaultError):
        f.apply_fault(NET, "bgr_mirror", "XNONE", "short_gd")
    with pytest.raises(f.FaultError):
        f.apply_fault(NET, "bgr_mirror", "XMA", "melt")


def test_classify_diode_connected_and_failed_runs():
    dev = ("bgr_mirror", "XMD", "VG", "VG", "VDD")
    assert f.classify(dev, "short_gd", {"pass": 1, "vref_end_v": 1.0}, {"vref_end_v": 1.0}).startswith("diode")
    assert f.classify(dev, "short_ds", None, {}) == "sim-failed"
    dev2 = ("bgr_mirror", "XMA", "VA", "VG", "VDD")
    assert f.classify(dev2, "open_d", {"pass": 1, "vref_end_v": 1.02}, {"vref_end_v": 1.0}) == "shift inside every window"
    assert f.classify(dev2, "open_d", {"pass": 1, "vref_end_v": 1.0005}, {"vref_end_v": 1.0}).startswith("no visible")


def test_two_devices_of_one_name_fail():
    # a second XM1 in the op-amp would take the first one's faults and never get its own
    bad = NET.replace("XM1 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
                      "XM1 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                      "XM1 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1")
    with pytest.raises(f.FaultError):
        f.enumerate_devices(bad)


def test_with_schematic_swaps_only_the_named_cells():
    sch = ".subckt bgr_mirror VDD VG VA\nXMA VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12\n.ends bgr_mirror\n"
    ext = NET.replace("XMD VG VG VDD VDD", "X7 VG VG VDD VDD")
    out = f.with_schematic(ext, {"bgr_mirror": sch})
    assert "X7 " not in out and "XMD" not in out and out.count("XMA VA VG") == 1
    assert "XM1 X Y VSS VSS" in out and "R1 a b 1k" in out
    assert [(d[0], d[1]) for d in f.enumerate_devices(out)] == [("bgr_mirror", "XMA"), ("bgr_opamp", "XM1")]
    with pytest.raises(f.FaultError):
        f.with_schematic(ext, {"bgr_startup": sch})
    with pytest.raises(f.FaultError):
        f.with_schematic(ext, {"bgr_mirror": "* no subcircuit\n"})
