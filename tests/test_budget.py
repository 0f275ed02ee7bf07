"""Short tests of tools/budget.py: the kit's switches, device groups, the sigmas, bad input."""
import os
import stat
import sys
import textwrap

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import budget as b  # noqa: E402

KIT = textwrap.dedent("""\
    .param
    + sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
    + sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
    + sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
    + sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
    + sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
    + sw_mm_cmim = 4.700e-03 ;  MIM capacitor
    + sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02 ;  PNP BF
    + sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
    + sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq
    + sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
    """)

NETLIST = textwrap.dedent("""\
    .subckt bgr_mirror VDD VG VA VB VREF
    X0 VDD VG VREF VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=12
    X1 VA VG VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=12
    X2 VG VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
    Cw0 VA VB 1.7e-15
    .ends
    .subckt bgr_opamp VDD VSS OPP OPN VG
    X0 a OPP b VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=16
    X1 VSS c d VSS sky130_fd_pr__nfet_01v8 w=3 l=20
    X2 VDD e f VDD sky130_fd_pr__pfet_01v8 w=1 l=1
    X3 g h VSS sky130_fd_pr__res_high_po_0p35 l=20
    .ends
    .subckt bgr_core VA VB VREF OPNT OPP VSS
    X0 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
    X1 VA n1 VSS sky130_fd_pr__res_high_po_0p69 l=9.4
    X2 n1 OPNT VSS sky130_fd_pr__res_high_po_0p69 l=9.4
    .ends
    """)

HEADER = textwrap.dedent("""\
    * tt
    .param MC_MM_SWITCH=0
    .param mismatch_factor=1
    .include {kit}
    .option seed=1 reltol=1e-4
    .temp 27
    .param vdd=1.8
    """)


def kit_file(tmp_path, text=KIT):
    p = tmp_path / "models_global.spice"
    p.write_text(text)
    return str(p)


def test_kit_params_read_and_checked(tmp_path):
    kit = b.kit_mismatch_params(kit_file(tmp_path))
    assert kit["sw_mm_vth0_sky130_fd_pr__pfet_01v8"] == pytest.approx(5.856e-3)
    assert kit["sw_mm_sky130_fd_pr__res_generic_po_head"] == pytest.approx(6.3e-2)
    assert kit["sw_mm_tox_lv"] is None  # an expression
    # a group's parameter missing from the kit: the bench can't switch that group
    with pytest.raises(b.BudgetError):
        b.kit_mismatch_params(kit_file(tmp_path, KIT.replace("sw_mm_sky130_fd_pr__res_high_po =",
                                                             "sw_mm_other =")))
    with pytest.raises(b.BudgetError):
        b.kit_mismatch_params(str(tmp_path / "missing.spice"))


def test_seed_header_switch_and_seed():
    h = b.seed_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in h and "MC_MM_SWITCH=0" not in h
    assert ".option seed=7 reltol=1e-4" in h  # the other options stay
    assert ".option seed=3" in b.seed_header(HEADER.replace(".option seed=1 reltol=1e-4\n", ""), 3)
    assert ".param MC_MM_SWITCH=0" in b.seed_header(HEADER, 2, switch=0)
    with pytest.raises(b.BudgetError):
        b.seed_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 1)


def test_alter_lines_leave_one_group_on(tmp_path):
    kit = b.kit_mismatch_params(kit_file(tmp_path))
    res = b.alter_lines(kit, "res")
    assert "alterparam sw_mm_sky130_fd_pr__res_high_po=0.0206" in res
    assert "alterparam sw_mm_sky130_fd_pr__res_generic_po_head=0.063" in res
    assert "alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8=0" in res
    assert "alterparam sw_mm_cmim=0" in res
    mir = b.alter_lines(kit, "mirror")
    assert "alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8=0.005856" in mir
    assert "alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0" in mir
    assert all(x.endswith("=0") for x in b.alter_lines(kit, "none"))
    assert not any(x.endswith("=0") for x in b.alter_lines(kit, None))


def test_groups_by_model_name_not_prefix():
    groups, other = b.group_members(b.device_models(NETLIST))
    assert groups["mirror"] == {"bgr_mirror": 2, "bgr_opamp": 1}  # pfet_01v8, not _lvt
    assert groups["opamp"] == {"bgr_opamp": 2}
    assert groups["res"] == {"bgr_opamp": 1, "bgr_core": 2}
    assert groups["pnp"] == {"bgr_core": 1}
    assert other == {"sky130_fd_pr__cap_mim_m3_1": 1}


def test_sigma_and_rss_known_answers():
    assert b.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert b.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(1.2909944)
    assert b.rss([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(b.BudgetError):
        b.sigma([1.0])


def test_parse_figures_missing_or_garbled():
    assert b.parse_figures("x\nvref_all = 0.99\n", ["vref_all"]) == {"vref_all": 0.99}
    with pytest.raises(b.BudgetError):
        b.parse_figures("vref_all = 0.99\n", ["vref_all", "vref_res"])
    with pytest.raises(b.BudgetError):
        b.parse_figures("vref_all = nan?\n", ["vref_all"])


# A stand-in for ngspice that answers each operating point from the deck: VREF = 1 V plus, for
# each group that is on, +k mV at odd seeds and -k mV at even ones (opamp 3, mirror 4, res 1,
# pnp 0.5 mV). Over seeds 1..4 each group's sample sigma is k * sqrt(4/3).
FAKE = r'''#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
seed = int(re.search(r"^\.option seed=(\d+)", deck, re.M).group(1))
on = re.search(r"^\.param MC_MM_SWITCH=(\d)", deck, re.M).group(1) == "1"
k = {"opamp": 3.0, "mirror": 4.0, "res": 1.0, "pnp": 0.5}
sign = 1 if seed % 2 else -1
for name in re.findall(r'echo "vref_(\w+) =', deck):
    if name in ("nom", "none") or not on:
        v = 1.0
    elif name == "all":
        v = 1.0 + sign * sum(k.values()) * 1e-3
    else:
        v = 1.0 + sign * k[name] * 1e-3
    print(f"vref_{name} = {v:.9f}")
'''


def fake_setup(tmp_path, monkeypatch, fake=FAKE):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    ng = bin_ / "ngspice"
    ng.write_text(fake)
    ng.chmod(ng.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (tmp_path / "h.spice").write_text(HEADER.format(kit=kit_file(tmp_path)))
    (tmp_path / "n.spice").write_text(NETLIST)
    return ["--out", str(tmp_path / "out"), "--header", str(tmp_path / "h.spice"),
            "--netlist", str(tmp_path / "n.spice"), "--seeds", "4"]


def test_main_known_answer(tmp_path, monkeypatch, capsys):
    args = fake_setup(tmp_path, monkeypatch)
    assert b.main(args) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
               if " = " in line and not line.startswith("#"))
    f = (4 / 3) ** 0.5
    assert float(out["opamp_mv"]) == pytest.approx(3.0 * f, rel=1e-3)
    assert float(out["mirror_mv"]) == pytest.approx(4.0 * f, rel=1e-3)
    assert float(out["res_mv"]) == pytest.approx(1.0 * f, rel=1e-3)
    assert float(out["pnp_mv"]) == pytest.approx(0.5 * f, rel=1e-3)
    assert float(out["rss_mv"]) == pytest.approx((9 + 16 + 1 + 0.25) ** 0.5 * f, rel=1e-3)
    assert float(out["all_mv"]) == pytest.approx(8.5 * f, rel=1e-3)
    assert float(out["vref_nom_v"]) == pytest.approx(1.0)
    assert (tmp_path / "out" / "budget.csv").read_text().count("\n") == 5


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    # a point outside the working state, a missing figure, and no start-up file: each fails
    args = fake_setup(tmp_path, monkeypatch, FAKE.replace("v = 1.0 + sign * k[name]",
                                                          "v = 0.1 + sign * k[name]"))
    assert b.main(args) == 1
    assert " = " not in capsys.readouterr().out.replace("# ", "")
    (tmp_path / "bin" / "ngspice").write_text(FAKE.replace('print(f"vref_{name}', 'print(f"x_{name}'))
    assert b.main(args) == 1
    (tmp_path / "bin" / "ngspice").write_text(FAKE)
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert b.main(args) == 1


def test_main_fails_when_groups_stay_on(tmp_path, monkeypatch):
    # with every sw_mm_* at 0 the fake still moves VREF: the switch-off check must catch it
    args = fake_setup(tmp_path, monkeypatch, FAKE.replace('if name in ("nom", "none")',
                                                          'if name == "nom"').replace(
        'elif name == "all":', 'elif name in ("all", "none"):'))
    assert b.main(args) == 1
