"""Short tests of tools/datasheet.py: parsing of the run, the tables' arithmetic, bad input,
and one whole datasheet from a small synthetic run (tests/cases is not needed: the run is
written into pytest's temporary folder)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet as d  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_parse_where():
    assert d.parse_where("tt") == ("tt", {}, None)
    assert d.parse_where("ff_hot temp=27 sample 10") == ("ff_hot", {"temp": "27"}, 10)
    assert d.parse_where("tt cload=20p tramp=1e-05") == ("tt", {"cload": "20p", "tramp": "1e-05"}, None)
    for bad in ("", "tt temp", "tt sample x", "tt sample 1 sample 2", "=3"):
        with pytest.raises(d.DatasheetError):
            d.parse_where(bad)


def test_folder_name():
    assert d.folder_name("tt") == "tt"
    assert d.folder_name("tt tramp=1e-05") == "tt_tramp_1e-05"
    assert d.folder_name("ff_hot temp=27 sample 10") == "ff_hot_temp_27_sample_10"
    assert d.folder_name("ss_cold cload=20p tramp=0.001") == "ss_cold_cload_20p_tramp_0.001"


def test_kind_of():
    assert d.kind_of("model", "configured") == "model"
    assert d.kind_of("falsefail", "schematic") == "model"
    assert d.kind_of("vref", "configured") == "extracted"
    assert d.kind_of("vref", "layout") == "extracted"
    assert d.kind_of("window", "schematic") == "schematic"
    with pytest.raises(d.DatasheetError):
        d.kind_of("vref", "spice")


def items(*pairs, net="configured"):
    return [(w, v, "V", net) for w, v in pairs]


def test_row_stats_typ_min_max_both_orders():
    its = items(("tt", 1.0), ("ss_cold", 0.97), ("ff_hot", 1.03), ("tt sample 1", 0.95))
    for seq in (its, its[::-1]):
        typ, mn, mx, byc, n = d.row_stats(seq)
        assert typ == "1"
        assert mn == (0.95, "tt sample 1")
        assert mx == (1.03, "ff_hot")
        assert byc["tt"] == (0.95, 1.0, 2)
        assert n == 4
    # no nominal tt value: the mean of the tt seeds, said so
    typ = d.row_stats(items(("tt sample 1", 0.98), ("tt sample 2", 1.02)))[0]
    assert typ == "1 (mean of 2 seeds)"
    typ = d.row_stats(items(("tt tramp=1e-05", 20.0), ("tt tramp=0.001", 10.0)))[0]
    assert typ == "10 to 20"
    typ = d.row_stats(items(("tt tramp=1e-05", 0.99961), ("tt tramp=0.001", 0.99962)))[0]
    assert typ == "0.9996"
    with pytest.raises(d.DatasheetError):
        d.row_stats([])


ROWS = [("vref_27c", 0.94, 1.06, "V", False, "vref", ""),
        ("window_margin", 25.0, None, "mV", False, "window", ""),
        ("false_fail", None, 0.1, "%", True, "falsefail", "")]


def test_electrical_tables_side_by_side_and_missing():
    vals = {"vref_27c": items(("tt", 1.0), ("ss_cold", 0.93)) + items(("tt", 0.99), net="schematic"),
            "window_margin": items(("tt vdd=1.62", 40.0), net="schematic")}
    main, byc, kinds = d.electrical_tables(ROWS, vals, ["tt", "ss_cold"])
    assert kinds == ["schematic", "extracted"]
    lines = main.splitlines()
    assert "schematic: typ" in lines[0] and "extracted: typ" in lines[0]
    vref = next(x for x in lines if x.startswith("| vref_27c "))
    cells = [c.strip() for c in vref.split("|")[1:-1]]
    assert cells[2:5] == ["0.99", "0.99 (tt)", "0.99 (tt)"]           # schematic
    assert cells[5:8] == ["1", "0.93 (ss_cold)", "1 (tt)"]            # extracted
    assert cells[-1] == "missed (1 of 3 outside)"
    ff = next(x for x in lines if x.startswith("| false_fail (stretch) "))
    assert "no value in this run" in ff
    assert "| vref_27c | extracted | 1 (1) | 0.93 (1) |" in byc


def test_load_run_values_disagreeing_runs_fail(tmp_path):
    for name, v in (("a", "1.0"), ("b", "1.1")):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text(
            f"row,where,value,unit,netlist\nvref_27c,tt,{v},V,configured\n")
    runs = d.expand_runs([str(tmp_path / "*")])
    with pytest.raises(d.DatasheetError):
        d.load_run_values(runs)
    assert d.load_run_values(runs[:1])["vref_27c"][0][1] == 1.0
    with pytest.raises(d.DatasheetError):
        d.expand_runs([str(tmp_path / "nothing")])


RTL = """
module thule_seq #(
    parameter int unsigned W_GUARD   = 8,
    parameter int unsigned W_ON      = 64,
    parameter int unsigned W_TEST    = 16,
    parameter int unsigned W_ZERO    = 32,
    parameter int unsigned W_RESTART = 96,
    parameter int unsigned W_HIGH    = 8,
    parameter int unsigned W_OFF     = 16
) ();
  typedef enum logic [3:0] {
    S_GUARD = 4'd0, S_ON = 4'd1, S_SAMPLE = 4'd2, S_TEST = 4'd3, S_ZERO = 4'd4,
    S_RESTART = 4'd5, S_CHECK = 4'd6, S_HIGH = 4'd7, S_OFF = 4'd8, S_DONE = 4'd9
  } state_t;
endmodule
"""


def test_sequence_from_rtl():
    w = d.rtl_waits(RTL)
    assert w == {"W_GUARD": 8, "W_ON": 64, "W_TEST": 16, "W_ZERO": 32, "W_RESTART": 96,
                 "W_HIGH": 8, "W_OFF": 16}
    table, total = d.sequence_table(w)
    assert total == 8 + 64 + 1 + 16 + 32 + 96 + 1 + 8 + 16
    assert "| HIGH | MON_EN, BUSY, HC | 8 | 218 | 226 |" in table
    assert "| GUARD | BUSY | 8 | 0 | 8 |" in table
    assert "| ZERO | MON_EN, BUSY, TM, TS0 | 32 | 89 | 121 |" in table
    # at 2 MHz each cycle is 0.5 us
    assert "| ZERO | MON_EN, BUSY, TM, TS0 | 32 | 44.5 | 60.5 |" in d.sequence_table(w, 2e6)[0]
    with pytest.raises(d.DatasheetError):
        d.rtl_waits(RTL.replace("W_ZERO", "W_NULL"))
    with pytest.raises(d.DatasheetError):
        d.rtl_waits(RTL.replace("S_CHECK", "S_LOOK"))
    # the project's own sequencer parses
    with open(os.path.join(ROOT, "rtl", "thule_seq.sv")) as f:
        assert d.rtl_waits(f.read())["W_ON"] >= 1


def test_readme_ports():
    text = "# x\n\n## Ports (top)\n\n| port | dir |\n|---|---|\n| VDD | supply |\n\nmore\n"
    assert d.readme_ports(text).splitlines()[-1] == "| VDD | supply |"
    with pytest.raises(d.DatasheetError):
        d.readme_ports("# x\n\nno table\n")


def seeds_log(folder, mean, sigma, three, n=100):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"seeds = {n}\nvref_mean_v = {mean}\n"
                                        f"vref_sigma_mv = {sigma}\nvref_3sigma_mv = {three}\n")


def test_seed_spread_and_its_line(tmp_path):
    run = tmp_path / "run"
    seeds_log(run / "spec" / "vref_seeds" / "tt_temp_27", 0.997, 11.0, 36.0)
    seeds_log(run / "spec" / "vref_seeds" / "ss_cold_temp_27", 1.008, 12.0, 44.0)
    vals = {"vref_3sigma": items(("tt temp=27", 36.0), ("ss_cold temp=27", 44.0))}
    s = d.seed_spread([str(run)], vals)
    assert s == {"tt": (0.997, 11.0, 36.0, 100), "ss_cold": (1.008, 12.0, 44.0, 100)}
    figs = {"opamp_mv": 8, "mirror_mv": 5, "res_mv": 2, "pnp_mv": 4, "rss_mv": 10.4, "all_mv": 10.0}
    # the largest of the corners, whichever order they come in
    for spread in (s, dict(reversed(list(s.items())))):
        text = d.budget_section(figs, spread, "run x")
        assert "44.0 mV at ss_cold, against" in text
        assert "| ss_cold | 1.0080 | 12 | 44 | 100 |" in text
    # the log must agree with the row, hold every figure and be there at all
    with pytest.raises(d.DatasheetError):
        d.seed_spread([str(run)], {"vref_3sigma": items(("tt temp=27", 30.0))})
    (run / "spec" / "vref_seeds" / "tt_temp_27" / "command.log").write_text("vref_3sigma_mv = 36\n")
    with pytest.raises(d.DatasheetError):
        d.seed_spread([str(run)], vals)
    with pytest.raises(d.DatasheetError):
        d.seed_spread([str(run)], {"vref_3sigma": items(("ff_hot temp=27", 36.0))})
    with pytest.raises(d.DatasheetError):
        d.seed_spread([str(run)], {})


# ---- a whole datasheet from a small synthetic run --------------------------------------------

def wr(path, x, cols):
    with open(path, "w") as f:
        for i, xi in enumerate(x):
            f.write(" ".join(f"{xi:.6e} {c[i]:.6e}" for c in cols) + "\n")


def fake_run(root, with_tc=True):
    spec = root / "spec"
    rows = []
    for bench, folder in (("tc", "tt"), ("psrr", "tt"), ("loop", "tt"), ("startup", "tt_tramp_1e-05"),
                          ("startup", "tt_tramp_0.001"), ("selftest", "tt"),
                          ("window", "tt_vdd_1.62_sample_1"), ("window", "tt_vdd_1.98_sample_1"),
                          ("budget", "tt")):
        (spec / bench / folder).mkdir(parents=True, exist_ok=True)
    temps = list(range(-40, 110, 5))
    if with_tc:
        wr(spec / "tc" / "tt" / "tc.dat", temps, [[1.0 + 1e-6 * (t - 30) ** 2 for t in temps]])
    f = [10 ** (1 + k / 10) for k in range(61)]
    wr(spec / "psrr" / "tt" / "psrr.dat", f, [[1e-3] * len(f), [1e-4] * len(f)])
    ph = [-math.atan(x / 1e3) - math.atan(x / 1e6) for x in f]
    mag = [1e3 / math.hypot(1, x / 1e3) for x in f]
    wr(spec / "loop" / "tt" / "loop.dat", f, [[m * math.cos(p) for m, p in zip(mag, ph)],
                                             [m * math.sin(p) for m, p in zip(mag, ph)]])
    for tr in ("1e-05", "0.001"):
        tr_s = float(tr)
        t = [k * (tr_s + 150e-6) / 300 for k in range(301)]
        vdd = [min(1.8, 1.8 * x / tr_s) for x in t]
        vref = [v / 1.8 for v in vdd]
        wr(spec / "startup" / f"tt_tramp_{tr}" / "startup.dat", t, [vdd, vref, [0.075] * len(t)])
    t = [k * 1e-6 for k in range(291)]
    wr(spec / "selftest" / "tt" / "selftest.dat", t,
       [[1.8] * 291, [1.0] * 291, [0.56] * 291, [0.0] * 291, [1.8 if 30 < k < 258 else 0 for k in range(291)],
        [1.8 if k > 258 else 0 for k in range(291)], [1.8 if k > 258 else 0 for k in range(291)]])
    for folder, m in (("tt_vdd_1.62_sample_1", 40), ("tt_vdd_1.98_sample_1", 50)):
        (spec / "window" / folder / "post.log").write_text("".join(
            f"margin_{e}_mv = {m + i}\n" for i, e in enumerate(
                ("vref_lo", "vref_hi", "va_lo", "va_hi", "vg_lo", "vg_hi"))) + f"margin_mv = {m}\n")
    (spec / "budget" / "tt" / "command.log").write_text(
        "# opamp: bgr_opamp 86, bgr_startup 16 devices\n# mirror: bgr_mirror 16 devices\n"
        "# res: bgr_core 159 devices\n# pnp: bgr_core 25 devices\n"
        "opamp_mv = 9\nmirror_mv = 6\nres_mv = 14\npnp_mv = 0.5\nrss_mv = 17.7\nall_mv = 20\n")
    seeds_log(spec / "vref_seeds" / "tt_temp_27", 0.998, 11.5, 36.5)
    rows = ["row,where,value,unit,netlist", "vref_3sigma,tt temp=27,36.5,mV,configured",
            "vref_27c,tt temp=27 sample 1,0.99,V,configured", "vref_27c,tt temp=27 sample 2,1.01,V,configured",
            "tc_box,tt,10,ppm/C,configured", "psrr_10k,tt,50,dB,configured",
            "loop_pm,tt,70,deg,configured", "startup,tt tramp=1e-05,20,us,configured",
            "startup,tt tramp=0.001,10,us,configured", "function_tt,tt,1,,schematic",
            "window_margin,tt vdd=1.62 sample 1,40,mV,schematic",
            "window_margin,tt vdd=1.98 sample 1,50,mV,schematic", "vref_sigma_budget,tt,17.7,mV,configured"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


def test_whole_datasheet_and_missing_data(tmp_path):
    run = tmp_path / "run"
    fake_run(run)
    out = tmp_path / "docs"
    out.mkdir()
    (out / "bgr_layout.png").write_bytes(b"png")
    args = [str(run), "--name", "a synthetic test run", "--out", str(out / "datasheet.md")]
    assert d.main(args) == 0
    md = (out / "datasheet.md").read_text()
    assert md.startswith("<!-- Generated by tools/datasheet.py from a synthetic test run")
    for part in ("## Ports", "## Self-test sequence", "## Electrical characteristics",
                 "## Error budget", "plot_vref_temp.png", "bgr_layout.png"):
        assert part in md
    assert "| model_match | <= 5 mV |" in md and "no value in this run" in md
    assert "| bgr_opamp 86, bgr_startup 16 | 9 | 8.5 |" in md
    assert "| tt | 0.9980 | 11.5 | 36.5 | 100 |" in md  # the spread from the vref_seeds bench
    assert "36.5 mV at tt" in md
    for p in ("plot_vref_temp", "plot_psrr", "plot_loop", "plot_startup", "plot_selftest",
              "plot_window"):
        assert 1000 < os.path.getsize(out / f"{p}.png") < d.PLOT_MAX_BYTES
    # a run folder without its data: the datasheet is not written
    (out / "datasheet.md").unlink()
    run2 = tmp_path / "run2"
    fake_run(run2, with_tc=False)
    assert d.main([str(run2), "--name", "x", "--out", str(out / "datasheet.md")]) == 1
    assert not (out / "datasheet.md").exists()
    # a plot over the size limit fails too
    d.PLOT_MAX_BYTES, keep = 100, d.PLOT_MAX_BYTES
    try:
        assert d.main(args) == 1
    finally:
        d.PLOT_MAX_BYTES = keep
    # no budget figures in the run
    (run / "spec" / "budget" / "tt" / "command.log").write_text("opamp_mv = 9\n")
    assert d.main(args) == 1
