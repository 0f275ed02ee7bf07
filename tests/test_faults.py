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


def _rec(name, kind, figs):
    return ((("bgr_opamp", name, "a", "b", "c"), kind), figs, "" if figs else "time-out")


IP_FAIL = {"pass": 0, "ip_done": 1, "ip_pass": 0, "vref_end_v": 1.0}
NO_DONE = {"pass": 0, "ip_done": 0, "ip_pass": 0, "vref_end_v": 0.2}
WRONG_HI = {"pass": 0, "ip_done": 1, "ip_pass": 1, "vref_end_v": 1.132}
WRONG_LO = {"pass": 0, "ip_done": 1, "ip_pass": 1, "vref_end_v": 0.864}
GOOD = {"pass": 1, "ip_done": 1, "ip_pass": 1, "vref_end_v": 1.02}
NOMINAL = {"pass": 1, "ip_done": 1, "ip_pass": 1, "vref_end_v": 1.0}


def test_count_by_the_ips_verdict_in_both_orders():
    recs = [_rec("XA", "short_gd", IP_FAIL), _rec("XB", "short_gs", NO_DONE),
            _rec("XC", "short_gs", WRONG_HI), _rec("XD", "open_d", GOOD),
            _rec("XE", "short_ds", None), _rec("XF", "short_gd", WRONG_LO)]
    for order in (recs, recs[::-1]):
        det, wrong, rows, esc = f.count(order, NOMINAL)
        # DONE with PASS low and DONE never rising are detections; the bench's own VREF check is not
        assert det == 2 and wrong == 2 and len(rows) == 6 and len(esc) == 4
        assert [e[2] for e in esc[:2]] == [f.WRONG_REF, f.WRONG_REF]
        assert {e[1] for e in esc[:2]} == {"bgr_opamp.XC", "bgr_opamp.XF"}
        assert {e[2] for e in esc[2:]} == {"sim-failed", "shift inside every window"}
        verdict = {r[0]: r[2] for r in rows}
        assert verdict["bgr_opamp.XA"] == verdict["bgr_opamp.XB"] == "detected"
        assert verdict["bgr_opamp.XC"] == verdict["bgr_opamp.XE"] == "escape"


def test_window_edges_of_the_wrong_reference_class():
    dev = ("bgr_opamp", "XA", "a", "b", "c")
    for v, wrong in ((1.0599, False), (1.0601, True), (0.9401, False), (0.9399, True)):
        cls = f.classify(dev, "short_gs", dict(GOOD, vref_end_v=v), NOMINAL)
        assert (cls == f.WRONG_REF) == wrong, v


def test_garbled_verdict_bits_fail():
    with pytest.raises(f.FaultError):
        f.count([_rec("XA", "short_gd", dict(IP_FAIL, ip_pass=0.5))], NOMINAL)
    with pytest.raises(f.FaultError):
        f.ip_detects({"ip_pass": 1})


def test_summary_counts_and_puts_the_wrong_reference_first(tmp_path):
    p = tmp_path / "faults.csv"
    recs = [_rec("XA", "short_gd", IP_FAIL), _rec("XC", "short_gs", WRONG_HI),
            _rec("XD", "open_d", GOOD), _rec("XG", "open_d", GOOD)]
    rows = f.count(recs, NOMINAL)[2]
    p.write_text("device,fault,verdict,class,vref_end_v,error\n" +
                 "".join(",".join(f'"{x}"' for x in r) + "\n" for r in rows))
    out = f.summary(str(p)).splitlines()
    assert out[0] == "detected 1 of 4 (25%)"
    assert "| bgr_opamp | 1 of 4 |" in out and "| open_d | 0 of 2 |" in out
    cls = out[out.index("| escape class | faults |") + 2:]
    assert cls[0] == f"| {f.WRONG_REF} | 1 |" and cls[1] == "| shift inside every window | 2 |"
    bad = tmp_path / "bad.csv"
    bad.write_text("device,fault\nx,y\n")
    with pytest.raises(f.FaultError):
        f.summary(str(bad))
    bad.write_text("device,fault,verdict,class\nx,short_gd,maybe,\n")
    with pytest.raises(f.FaultError):
        f.summary(str(bad))
