"""Short tests of tools/model.py (the model bench's fitting and reading) and of the real-number
model in Icarus: known answers, worst-case order, bad input. No ngspice."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model as m  # noqa: E402

CASE = os.path.join(HERE, "cases", "model_tt.txt")


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


# ---- the window string and the monitor ----------------------------------------------------

def test_string_fractions_of_the_project_string():
    f = m.string_fractions(read("cells/win_string.spice"))
    assert f == pytest.approx({"t1": 0.12, "t2": 0.22, "t3": 0.45, "t4": 0.53, "t5": 0.56,
                               "t6": 0.68})


STRING = """.subckt win_string VDD VSS MON_EN t1 t2
XMH top enb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35
XR1 a VSS VSS sky130_fd_pr__res_high_po w=2 l=10
XR2 t1 a VSS sky130_fd_pr__res_high_po w=2 l=10
XR3 t2 t1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR4 top t2 VSS sky130_fd_pr__res_high_po w=2 l=10
.ends win_string
"""


def test_string_fractions_known_answer_and_bad_strings():
    assert m.string_fractions(STRING) == pytest.approx({"t1": 0.5, "t2": 0.75})
    # a unit of another size: the count is no longer a ratio
    with pytest.raises(m.ModelError):
        m.string_fractions(STRING.replace("XR3 t2 t1 VSS sky130_fd_pr__res_high_po w=2 l=10",
                                          "XR3 t2 t1 VSS sky130_fd_pr__res_high_po w=2 l=20"))
    # a branch off the chain
    with pytest.raises(m.ModelError):
        m.string_fractions(STRING.replace(".ends", "XR5 b t1 VSS sky130_fd_pr__res_high_po w=2 l=10\n.ends"))
    # a tap that is not on the string
    with pytest.raises(m.ModelError):
        m.string_fractions(STRING.replace("XR3 t2 t1", "XR3 t9 t1").replace("XR4 top t2", "XR4 top t9"))
    with pytest.raises(m.ModelError):
        m.string_fractions("* nothing here\n")


def test_edge_fractions_of_the_project_monitor():
    k = m.edge_fractions(read("cells/win_string.spice"), read("cells/monitor.spice"))
    assert k == pytest.approx({"r_lo": 0.45, "r_hi": 0.68, "a_lo": 0.22, "a_hi": 0.56,
                               "g_lo": 0.12, "g_hi": 0.53})


def test_edge_taps_rejects_a_swapped_node():
    mon = read("cells/monitor.spice")
    bad = mon.replace("XCRL VDD VSS VREF t3", "XCRL VDD VSS VA t3")
    assert bad != mon
    with pytest.raises(m.ModelError):
        m.edge_taps(bad)
    with pytest.raises(m.ModelError):
        m.edge_taps(mon.replace("XCGH", "*XCGH"))


# ---- fitting ------------------------------------------------------------------------------

def grid(coef, temps=(-40, 0, 30, 65, 105), supplies=(1.62, 1.98)):
    return [(t, u, m.node_value(coef, t, u)) for t in temps for u in supplies]


def test_fit_node_known_answer_both_signs():
    for coef in ((1.0, 2e-5, -5e-7, -3.5e-3), (0.7, -1.8e-3, 7e-7, 2e-4), (0.55, 1.3e-3, 0.0, 1.0)):
        got = m.fit_node(grid(coef))
        assert got == pytest.approx(coef, rel=1e-6, abs=1e-12)


def test_fit_node_needs_temperatures_and_supplies():
    with pytest.raises(m.ModelError):
        m.fit_node(grid((1, 0, 0, 0), temps=(-40, 105)))
    with pytest.raises(m.ModelError):
        m.fit_node(grid((1, 0, 0, 0), supplies=(1.8,)))


def test_node_value_known_answer():
    # 1 V + 1e-4 V/C x 10 C + 1e-6 V/C^2 x 100 C^2 + 0.01 x 0.2 V
    assert m.node_value((1.0, 1e-4, 1e-6, 0.01), 37, 2.0) == pytest.approx(1.0031)
    assert m.node_value((1.0, 1e-4, 1e-6, 0.01), 17, 1.6) == pytest.approx(1.0 - 1e-3 + 1e-4 - 2e-3)


def test_worst_error_either_order():
    tr = {(1.62, -40): 1.000, (1.98, 105): 2.000}
    a = m.worst_error({(1.62, -40): 1.001, (1.98, 105): 1.997}, tr)
    b = m.worst_error({(1.62, -40): 0.997, (1.98, 105): 2.001}, tr)
    assert a[0] == pytest.approx(3e-3) and a[1] == (1.98, 105)
    assert b[0] == pytest.approx(3e-3) and b[1] == (1.62, -40)
    with pytest.raises(m.ModelError):
        m.worst_error({(1.62, -40): 1.0}, tr)
    with pytest.raises(m.ModelError):
        m.worst_error({}, {})


def test_fit_from_sweeps():
    vref, va, vg = (1.0, 2e-5, -5e-7, -3e-3), (0.7, -1.8e-3, 0.0, 0.0), (0.55, 1.3e-3, 0.0, 1.0)
    sweeps = {(u, t): {"vref": m.node_value(vref, t, u), "va": m.node_value(va, t, u),
                       "vg": m.node_value(vg, t, u)} for u in (1.62, 1.8, 1.98) for t in m.SWEEP_TEMPS}
    k = {"r_lo": 0.45, "r_hi": 0.68, "a_lo": 0.22, "a_hi": 0.56, "g_lo": 0.12, "g_hi": 0.53}
    trips = {e: k[e] * 1.8 + (0.001 if e.endswith("lo") else -0.002) for e in k}
    tran = {"t_collapse_us": 1, "vref_zero": 0, "va_zero": 0, "t_restart_us": 20, "t_start_us": 25,
            "dvref_tm": 0.002}
    p, keys = m.fit(sweeps, k, trips, tran, 1.8)
    assert {u for u, _ in keys} == {1.62, 1.98} and {t for _, t in keys} == set(m.FIT_TEMPS)
    assert p["vref_a1"] == pytest.approx(2e-5) and p["vg_s"] == pytest.approx(1.0)
    assert p["os_r_lo"] == pytest.approx(0.001) and p["os_g_hi"] == pytest.approx(-0.002)
    assert sorted(p) == sorted(m.PARAMS)


# ---- transient figures --------------------------------------------------------------------

def record():
    """A made-up record on the tran deck's timeline: every node inside from 20 us; VREF up 2 mV
    in test mode; in the zero state VG over g_hi's trip from 117 us and VREF under r_lo's from
    118 us; all back inside 22 us after TS0 falls."""
    us = 1e-6
    t = [i * 0.1 * us for i in range(3001)]
    trips = {"vref": (0.8, 1.2), "va": (0.4, 1.0), "vg": (0.2, 0.95)}
    vref, va, vg = [], [], []
    for x in t:
        u = x / us
        if u < 20:
            a, b, c = 0.0, 0.0, 1.8
        elif u < m.T_TM:
            a, b, c = 1.0, 0.7, 0.55
        elif u < m.T_TS0:
            a, b, c = 1.002, 0.7, 0.55
        elif u <= m.T_OFF:
            a = 1.002 if u < 118 else 0.001
            b = 0.7 if u < 117.5 else 0.0002
            c = 0.55 if u < 117 else 1.79
        elif u <= m.T_OFF + 22:
            a, b, c = 0.5, 0.3, 1.0
        else:
            a, b, c = 1.0, 0.7, 0.55
        vref.append(a)
        va.append(b)
        vg.append(c)
    return t, vref, va, vg, trips


def test_held_from_known_answer():
    t = [0, 1, 2, 3, 4, 5, 6]
    assert m.held_from(t, [0, 0, 1, 1, 0, 1, 1], 0, 6) == 5
    assert m.held_from(t, [1, 1, 1, 1, 1, 1, 1], 2, 6) == 2
    assert m.held_from(t, [1, 1, 1, 1, 1, 1, 0], 0, 6) is None
    with pytest.raises(m.ModelError):
        m.held_from(t, [1] * 7, 10, 20)


def test_transient_figures_known_answer():
    t, vref, va, vg, trips = record()
    f = m.transient_figures(t, vref, va, vg, trips, 1.8)
    assert f["t_start_us"] == pytest.approx(20, abs=0.11)
    assert f["dvref_tm"] == pytest.approx(0.002, abs=3e-5)  # the step's 0.1 us ramp: 13 uV
    assert f["t_collapse_us"] == pytest.approx(2.0, abs=0.11)
    assert f["t_restart_us"] == pytest.approx(22, abs=0.11)
    assert f["vref_zero"] == pytest.approx(0.001)
    assert f["va_zero"] == pytest.approx(0.0002)


def test_transient_figures_fail_without_collapse_or_restart():
    t, vref, va, vg, trips = record()
    stuck = [0.55 if m.T_TS0 * 1e-6 <= x <= m.T_OFF * 1e-6 else v for x, v in zip(t, vg)]
    with pytest.raises(m.ModelError):
        m.transient_figures(t, vref, va, stuck, trips, 1.8)
    dead = [0.5 if x > m.T_OFF * 1e-6 else v for x, v in zip(t, vref)]
    with pytest.raises(m.ModelError):
        m.transient_figures(t, dead, va, vg, trips, 1.8)


def test_mean_and_value_at():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 2.0]
    assert m.value_at(t, v, 0.25) == pytest.approx(0.5)
    assert m.mean_between(t, v, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(m.ModelError):
        m.value_at(t, v, 3.0)


# ---- files --------------------------------------------------------------------------------

def test_read_params_case_and_garbled(tmp_path):
    p = m.read_params(CASE)
    assert sorted(p) == sorted(m.PARAMS)
    text = open(CASE).read()
    for bad in (text.replace("vref_a1 ", "vref_b1 "),          # unknown name
                text.replace("va_s ", "# va_s "),               # missing
                text + "t_start_us 5\n",                        # twice
                text.replace("vg_s ", "vg_s x"),                # not 'name value'
                text.replace("k_r_lo 0.45", "k_r_lo abc")):     # not a number
        f = tmp_path / "p.txt"
        f.write_text(bad)
        with pytest.raises(m.ModelError):
            m.read_params(str(f))
    with pytest.raises(m.ModelError):
        m.read_params(str(tmp_path / "none.txt"))


def test_read_window(tmp_path):
    k = {"r_lo": 0.45, "r_hi": 0.68, "a_lo": 0.22, "a_hi": 0.56, "g_lo": 0.12, "g_hi": 0.53}
    lines = {"vref": 1.0, "va": 0.7, "vg": 0.55, "vref_lo": 0.81, "vref_hi": 1.224, "va_lo": 0.396,
             "va_hi": 1.008, "vg_lo": 0.216, "vg_hi": 0.954}
    f = tmp_path / "window.txt"
    f.write_text("".join(f"{a} {b}\n" for a, b in lines.items()))
    nodes, trips = m.read_window(str(f), k, 1.8)
    assert nodes["vg"] == 0.55 and trips["r_hi"] == 1.224 and trips["a_lo"] == 0.396
    f.write_text("".join(f"{a} {b}\n" for a, b in lines.items() if a != "va_hi"))
    with pytest.raises(m.ModelError):
        m.read_window(str(f), k, 1.8)
    far = dict(lines, vg_hi=1.0)  # 46 mV from its tap
    f.write_text("".join(f"{a} {b}\n" for a, b in far.items()))
    with pytest.raises(m.ModelError):
        m.read_window(str(f), k, 1.8)


def test_sample_supplies():
    assert m.sweep_supplies(1.8) == [1.62, 1.8, 1.98]
    assert m.sweep_supplies(1.62) == [1.62, 1.98]


# ---- the model in Icarus ----------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


def icarus(tmp_path, params, **kw):
    return m.run_icarus(str(tmp_path), params, kw.pop("vdd", 1.8), kw.pop("temp", 27.0), **kw)


@needs_icarus
def test_model_reads_like_its_equations(tmp_path):
    p = m.read_params(CASE)
    pts = tmp_path / "pts.txt"
    pts.write_text("1.62 -40\n1.98 105\n")
    got, _, st, _ = m.parse_icarus(icarus(tmp_path, CASE, points=str(pts), selftest=True))
    for (u, t) in ((1.62, -40.0), (1.98, 105.0)):
        for n in m.NODES:
            want = m.node_value(tuple(p[f"{n}_{c}"] for c in ("v27", "a1", "a2", "s")), t, u)
            assert got[(u, t)][n] == pytest.approx(want, abs=1e-9)
    assert st[0] == 1


@needs_icarus
def test_model_self_test_fails_a_bad_part(tmp_path):
    text = open(CASE).read()
    for name, value in (("t_restart_us", 200),     # restart slower than the RESTART wait
                        ("t_collapse_us", 40),     # no collapse within the ZERO wait
                        ("os_r_hi", -0.3),         # VREF over its high edge
                        ("dvref_tm", 0.5)):        # VREF out of its window in test mode only
        lines = [ln if not ln.startswith(name + " ") else f"{name} {value}" for ln in text.splitlines()]
        f = tmp_path / f"{name}.txt"
        f.write_text("\n".join(lines) + "\n")
        _, _, st, _ = m.parse_icarus(icarus(tmp_path, str(f), selftest=True))
        assert st[0] == 0, name


@needs_icarus
def test_model_garbled_parameters_fail(tmp_path):
    text = open(CASE).read()
    for bad in (text.replace("vref_a1 ", "vref_b1 "), text.replace("va_s ", "# va_s "),
                text.replace("k_r_lo 0.45", "k_r_lo abc")):
        f = tmp_path / "bad.txt"
        f.write_text(bad)
        with pytest.raises(m.ModelError):
            icarus(tmp_path, str(f), selftest=True)


def test_leaf_sources():
    net = ("* The cells of bench model\n* bgr_core, extracted by Magic\n.subckt bgr_core A B\n.ends\n"
           "* win_string\n.subckt win_string A B\n.ends\n")
    assert m.leaf_sources(net) == "bgr_core extracted, win_string schematic"
    with pytest.raises(m.ModelError):
        m.leaf_sources("* nothing\n")
