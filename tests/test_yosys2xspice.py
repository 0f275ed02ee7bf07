"""Short tests of tools/yosys2xspice.py: the mux table, a converted netlist run in ngspice,
and bad netlists."""
import copy
import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import yosys2xspice as y  # noqa: E402

CASE = os.path.join(HERE, "cases", "yosys2xspice_gates.json")


def load():
    with open(CASE) as f:
        return json.load(f)


def test_mux_table_known_answer():
    # inputs [A B S], A the lowest bit: S = 0 gives A, S = 1 gives B
    t = y.mux_table()
    assert len(t) == 8
    assert [t[k] for k in (0b000, 0b001, 0b010, 0b011)] == ["0", "1", "0", "1"]  # S=0: A
    assert [t[k] for k in (0b100, 0b101, 0b110, 0b111)] == ["0", "0", "1", "1"]  # S=1: B


def test_convert_text():
    text, n = y.convert(load(), "gates")
    assert n == 3
    assert ".subckt gates_gates CLK RST_N D EN S Q Y" in text
    assert "[n4 n5] n9 g_and" in text
    # the flip-flop's reset is the inverse of R (active-low reset to 0)
    assert "n3 rh" in text and "n9 n2 d_const0 rh" in text
    assert "[n4 n7 n6] [n8] g_mux" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_converted_netlist_runs_in_ngspice(tmp_path):
    text, _ = y.convert(load(), "gates")
    deck = text + """
* RST_N low until 2 us; D = 1 until 8.5 us; EN = 1 from 4.2 us; S = 1 from 8.2 us;
* rising CLK edges at 1, 3, 5 ... us
Vr r 0 pwl(0 0 2u 0 2.001u 1)
Vd d 0 pwl(0 1 8.5u 1 8.501u 0)
Ve e 0 pwl(0 0 4.2u 0 4.201u 1)
Vs s 0 pwl(0 0 8.2u 0 8.201u 1)
Vc c 0 pulse(0 1 1u 1n 1n 1u 2u)
Aadc [r d e s c] [dr dd de ds dc] ab
.model ab adc_bridge in_low=0.5 in_high=0.5
Xg dc dr dd de ds dq dy gates_gates
Adac [dq dy] [q y] db
.model db dac_bridge out_low=0 out_high=1
.tran 10n 10u
.control
run
meas tran q_4u find v(q) at=4u
meas tran q_6u find v(q) at=6u
meas tran y_2u5 find v(y) at=2.5u
meas tran y_8u7 find v(y) at=8.7u
meas tran q_9u5 find v(q) at=9.5u
meas tran t_q when v(q)=0.5 rise=1
.endc
.end
"""
    p = tmp_path / "run.sp"
    p.write_text("* yosys2xspice test\n" + deck)
    r = subprocess.run(["ngspice", "-b", str(p)], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    out = {}
    for line in r.stdout.splitlines():
        s = line.split()
        if len(s) >= 3 and s[1] == "=":
            try:
                out[s[0]] = float(s[2])
            except ValueError:
                pass
    assert out["q_4u"] == pytest.approx(0.0, abs=1e-3)  # EN still 0 at the 3 us edge
    assert out["q_6u"] == pytest.approx(1.0, abs=1e-3)  # D & EN taken at the 5 us edge
    assert out["t_q"] == pytest.approx(5e-6, abs=5e-9)  # on the rising edge, not the falling
    assert out["y_2u5"] == pytest.approx(1.0, abs=1e-3)  # S = 0: Y = D (1), not Q (0)
    assert out["y_8u7"] == pytest.approx(1.0, abs=1e-3)  # S = 1: Y = Q (1), not D (0)
    assert out["q_9u5"] == pytest.approx(0.0, abs=1e-3)  # D = 0 taken at the 9 us edge


def test_bad_netlists_fail():
    with pytest.raises(y.NetlistError):
        y.convert(load(), "missing_module")
    d = load()
    d["modules"]["gates"]["cells"]["$and"]["type"] = "$_AOI3_"
    with pytest.raises(y.NetlistError):
        y.convert(d, "gates")
    d = load()
    del d["modules"]["gates"]["cells"]["$ff"]["connections"]["R"]
    with pytest.raises(y.NetlistError):
        y.convert(d, "gates")
    d = load()
    d["modules"]["gates"]["ports"]["D"]["bits"] = [4, 10]
    with pytest.raises(y.NetlistError):
        y.convert(d, "gates")
    d = copy.deepcopy(load())
    d["modules"]["gates"]["cells"] = {}
    with pytest.raises(y.NetlistError):
        y.convert(d, "gates")


def test_set_flop_drives_the_set_input():
    # $_DFF_PN1_ (set to 1 while R = 0): the inverse of R goes to d_dff's set, reset tied low
    data = load()
    cells = data["modules"]["gates"]["cells"]
    flop = [c for c in cells.values() if c["type"] == "$_DFF_PN0_"]
    assert len(flop) == 1
    flop[0]["type"] = "$_DFF_PN1_"
    text, n = y.convert(data, "gates")
    assert n == 3
    assert "n3 rh" in text and "n9 n2 rh" in text and "n9 n2 d_const0 rh" not in text
    line = [ln for ln in text.splitlines() if ln.startswith("Ag") and "g_dff" in ln][0]
    assert line.split()[3].startswith("rh") and line.split()[4] == "d_const0"
