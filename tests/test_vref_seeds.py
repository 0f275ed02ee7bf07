"""Short tests of tools/vref_seeds.py: the spread's arithmetic, a whole run on a stand-in for
ngspice with a known answer, and runs that must fail (a seed outside the working state, a
missing or garbled figure, no start-up file)."""
import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import vref_seeds as v  # noqa: E402
from test_budget import HEADER, NETLIST, kit_file  # noqa: E402

# A stand-in for ngspice: VREF = MEAN + 10 mV at odd seeds and MEAN - 10 mV at even ones.
FAKE = r'''#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
seed = int(re.search(r"^\.option seed=(\d+)", deck, re.M).group(1))
assert re.search(r"^\.param MC_MM_SWITCH=1", deck, re.M)
for name in re.findall(r'echo "vref_(\w+) =', deck):
    print(f"vref_{name} = {MEAN + (0.01 if seed % 2 else -0.01):.9f}")
'''


def setup(tmp_path, monkeypatch, mean=0.995, fake=FAKE):
    bin_ = tmp_path / "bin"
    bin_.mkdir(exist_ok=True)
    ng = bin_ / "ngspice"
    ng.write_text(fake.replace("MEAN", repr(mean)))
    ng.chmod(ng.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (tmp_path / "h.spice").write_text(HEADER.format(kit=kit_file(tmp_path)))
    (tmp_path / "n.spice").write_text(NETLIST)
    return ["--out", str(tmp_path / "out"), "--header", str(tmp_path / "h.spice"),
            "--netlist", str(tmp_path / "n.spice"), "--seeds", "10", "--jobs", "2"]


def figures(text):
    return {k: float(x) for k, x in (line.split(" = ") for line in text.splitlines()
                                     if " = " in line)}


def test_spread_known_answer():
    # 0.99, 1.01, 0.99, 1.01: mean 1.0, sigma 10 mV * sqrt(4/3)
    m, s, three = v.spread([0.99, 1.01, 0.99, 1.01])
    assert m == pytest.approx(1.0)
    assert s == pytest.approx(11.547, rel=1e-4)
    assert three == pytest.approx(34.641, rel=1e-4)
    # the mean's distance counts on either side of 1.000 V
    assert v.spread([0.98, 1.0])[2] == pytest.approx(10 + 3 * 14.142, rel=1e-4)
    assert v.spread([1.02, 1.0])[2] == pytest.approx(10 + 3 * 14.142, rel=1e-4)
    with pytest.raises(v.budget.BudgetError):
        v.spread([1.0])


@pytest.mark.parametrize("mean", [0.995, 1.005])
def test_main_known_answer(tmp_path, monkeypatch, capsys, mean):
    assert v.main(setup(tmp_path, monkeypatch, mean)) == 0
    f = figures(capsys.readouterr().out)
    sig = 10 * (10 / 9) ** 0.5  # ten seeds, half 10 mV up and half 10 mV down
    assert f["seeds"] == 10
    assert f["vref_mean_v"] == pytest.approx(mean, abs=1e-6)
    assert f["vref_sigma_mv"] == pytest.approx(sig, rel=1e-3)
    assert f["vref_3sigma_mv"] == pytest.approx(5 + 3 * sig, rel=1e-3)
    assert f["vref_min_v"] == pytest.approx(mean - 0.01)
    assert f["vref_max_v"] == pytest.approx(mean + 0.01)
    rows = (tmp_path / "out" / "vref_seeds.csv").read_text().splitlines()
    assert rows[0] == "seed,vref_v" and len(rows) == 11 and rows[1].startswith("1,")


def test_main_fails(tmp_path, monkeypatch, capsys):
    args = setup(tmp_path, monkeypatch)
    ng = tmp_path / "bin" / "ngspice"
    # a seed outside the working state (VREF near 0: the start-up's false state)
    ng.write_text(FAKE.replace("MEAN", "(0.02 if seed == 7 else 1.0)"))
    assert v.main(args) == 1
    # no figure in the log, a garbled figure, ngspice failing
    for fake in (FAKE.replace('print(f"vref_{name}', 'print(f"x_{name}'),
                 FAKE.replace(':.9f}"', ':.9f}?"'),
                 FAKE + "sys.exit(1)\n"):
        ng.write_text(fake.replace("MEAN", "1.0"))
        assert v.main(args) == 1
    assert " = " not in capsys.readouterr().out
    # no start-up file: ngspice would not run as in the sign-off decks
    ng.write_text(FAKE.replace("MEAN", "1.0"))
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert v.main(args) == 1
