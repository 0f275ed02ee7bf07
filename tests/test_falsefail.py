"""Short tests of tools/falsefail.py (sample headers, spreads, draws and counting) and of the
model's draw loop in Icarus: known answers, worst-case order, bad input. No ngspice."""
import os
import shutil
import statistics
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import falsefail as ff  # noqa: E402
import model as m  # noqa: E402

CASE = os.path.join(HERE, "cases", "model_tt.txt")

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1
.temp 27
.param vdd=1.62
"""


def test_sample_header():
    h = ff.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in h and ".param MC_MM_SWITCH=0" not in h
    assert ".option seed=7\n" in h and ".option seed=1\n" not in h
    assert ".param MC_PR_SWITCH=0" in h and ".param vdd=1.62" in h
    with pytest.raises(m.ModelError):
        ff.sample_header(HEADER.replace(".option seed=1\n", ""), 7)
    with pytest.raises(m.ModelError):
        ff.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 7)


def test_sigmas_known_answer():
    s = ff.sigmas([{"vref": 1.0, "va": 0.70}, {"vref": 1.002, "va": 0.70}, {"vref": 1.004, "va": 0.70}])
    assert s["vref"] == pytest.approx(0.002)
    assert s["va"] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(m.ModelError):
        ff.sigmas([{"vref": 1.0}])
    with pytest.raises(m.ModelError):
        ff.sigmas([{"vref": 1.0}, {"va": 1.0}])


def test_draws_take_each_sigma_in_its_column():
    sig = {k: (i + 1) * 1e-3 for i, k in enumerate(ff.DRAW_ORDER)}  # 1 .. 9 mV, all different
    d = ff.make_draws(sig, 20000, 3)
    for i, k in enumerate(ff.DRAW_ORDER):
        col = [x[i] for x in d]
        assert statistics.stdev(col) == pytest.approx(sig[k], rel=0.03)
        assert abs(statistics.mean(col)) < 4 * sig[k] / 20000 ** 0.5
    assert ff.make_draws(sig, 5, 3) == ff.make_draws(sig, 5, 3)  # fixed seed
    with pytest.raises(m.ModelError):
        ff.make_draws({"vref": 1e-3}, 5, 3)


def test_count_either_order():
    a = [(1, 0.10), (0, -0.02), (1, 0.05), (1, 0.20)]
    for r in (a, a[::-1]):
        fails, rate, mmin = ff.count(r)
        assert fails == 1 and rate == pytest.approx(25.0) and mmin == pytest.approx(-0.02)
    with pytest.raises(m.ModelError):
        ff.count([])


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


@needs_icarus
def test_draw_loop_reads_a_bad_draw_as_fail(tmp_path):
    f = tmp_path / "draws.txt"
    zero = " ".join(["0"] * 9)
    # the second draw puts VREF 0.3 V up: over its high edge
    f.write_text(f"{zero}\n0.3 0 0 0 0 0 0 0 0\n{zero}\n")
    out = m.run_icarus(str(tmp_path), CASE, 1.62, 27.0, selftest=True, draws=str(f))
    _, _, nom, res = m.parse_icarus(out)
    assert [p for p, _ in res] == [1, 0, 1]
    assert res[0][1] == pytest.approx(nom[2]) and res[2][1] == pytest.approx(nom[2])
    assert res[1][1] < 0
    # a trip point drawn across its node: the draw fails too
    f.write_text(f"0 0 0 0.5 0 0 0 0 0\n{zero}\n")
    _, _, _, res = m.parse_icarus(m.run_icarus(str(tmp_path), CASE, 1.62, 27.0, draws=str(f)))
    assert [p for p, _ in res] == [0, 1]


@needs_icarus
def test_draw_loop_garbled_input_fails(tmp_path):
    f = tmp_path / "draws.txt"
    f.write_text("0 0 0 0 0 0 0 0\n")  # eight numbers
    with pytest.raises(m.ModelError):
        m.run_icarus(str(tmp_path), CASE, 1.62, 27.0, draws=str(f))
    with pytest.raises(m.ModelError):
        m.run_icarus(str(tmp_path), CASE, 1.62, 27.0, draws=str(tmp_path / "none.txt"))
