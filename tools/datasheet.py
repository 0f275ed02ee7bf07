#!/usr/bin/env python3
"""Write Thule-ref's datasheet (docs/datasheet.md and its plots) from one named sign-off run.

    datasheet.py --name "the clean-clone CI run of commit abc1234" build/signoff/thule
    datasheet.py --name "development runs at tt" 'build/signoff/thule.sim.*'

Each RUN is a folder that `signoff run` or `signoff sim` left: spec/values.csv (row, where,
value, unit, netlist) and spec/BENCH/FOLDER/ with each run's deck, log and the data that its
deck wrote. A whole run is one folder; `signoff sim` leaves one folder a bench, and several may
be given (globs too). The datasheet holds:

- what the IP is, its ports (README.md's port table) and the self-test's sequence and timing at
  1 MHz (the waits read from rtl/thule_seq.sv's parameters);
- the electrical table: every row of the configuration and what it includes, with its typical
  value (tt, nominal devices), its least and greatest value over the corners, parameters and
  mismatch seeds, and each corner's range, in one column group for each of model, schematic
  and extracted that the run holds. A row of the benches that run the model (model,
  falsefail) is "model"; netlist "configured" (every cell of the bench a drawn leaf's
  extracted netlist) or "layout" is "extracted"; "schematic" (a bench that also holds a block
  as its schematic) is "schematic";
- the error budget of VREF before trim: each device group's mismatch sigma from the budget
  bench (tools/budget.py, 20 seeds at tt), and VREF's spread at every corner, its mean, sigma
  and |mean - 1.000 V| + 3 sigma, from the vref_seeds bench (tools/vref_seeds.py, 100 seeds a
  corner: the row vref_3sigma);
- the plots (docs/plot_*.png, each under 100 kB): VREF against temperature (tc), supply
  rejection (psrr), loop gain and phase (loop), start-up after both ramps (startup), the
  self-test's waveform at tt (selftest), window margins against supply (window), and the
  layout's picture (docs/bgr_layout.png, made by `make layout-png`).

A missing run folder, values file, bench folder or data file, a line that can't be read, or a
plot over 100 kB ends the run with a message and exit status 1; nothing is written then.
"""
import argparse
import glob
import io
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import results  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL_BENCHES = {"model", "falsefail"}
KINDS = ("model", "schematic", "extracted")
NETLIST_KIND = {"configured": "extracted", "layout": "extracted", "extracted": "extracted",
                "schematic": "schematic"}
PLOT_MAX_BYTES = 100_000
CLK_HZ = 1e6


class DatasheetError(Exception):
    pass


# ---- the run's values ----------------------------------------------------------------------

def parse_where(where):
    """(corner, {name: value text}, sample or None) from values.csv's "where" column, e.g.
    "ff_hot temp=27 sample 10" or "tt cload=20p tramp=1e-05"."""
    s = where.split()
    if not s or not re.match(r"^[A-Za-z]\w*$", s[0]):
        raise DatasheetError(f"where {where!r}: no corner")
    corner, at, sample, i = s[0], {}, None, 1
    while i < len(s):
        if s[i] == "sample" and i + 1 < len(s) and s[i + 1].isdigit() and sample is None:
            sample, i = int(s[i + 1]), i + 2
            continue
        m = re.match(r"^(\w+)=(\S+)$", s[i])
        if not m:
            raise DatasheetError(f"where {where!r}: can't read {s[i]!r}")
        at[m.group(1)] = m.group(2)
        i += 1
    return corner, at, sample


def kind_of(bench, netlist):
    if bench in MODEL_BENCHES:
        return "model"
    if netlist not in NETLIST_KIND:
        raise DatasheetError(f"netlist {netlist!r} of bench {bench} is none of "
                             f"{', '.join(sorted(NETLIST_KIND))}")
    return NETLIST_KIND[netlist]


def expand_runs(patterns):
    runs = []
    for p in patterns:
        hits = sorted(glob.glob(p)) if any(c in p for c in "*?[") else [p]
        if not hits:
            raise DatasheetError(f"{p}: no run folder matches")
        for h in hits:
            if not os.path.isfile(os.path.join(h, "spec", "values.csv")):
                raise DatasheetError(f"{h}: not a sign-off run folder (no spec/values.csv)")
            runs.append(h)
    return runs


def load_run_values(runs):
    """{row: [(where, value, unit, netlist)]} of every run; a value recorded twice must agree."""
    out, seen = {}, {}
    for r in runs:
        try:
            vals = results.load_values(os.path.join(r, "spec", "values.csv"))
        except results.ResultsError as e:
            raise DatasheetError(str(e))
        for row, items in vals.items():
            for it in items:
                key = (row, it[0], it[3])
                if key in seen:
                    if seen[key] != it[1]:
                        raise DatasheetError(f"{row} at {it[0]}: two runs give {seen[key]:g} and "
                                             f"{it[1]:g}")
                    continue
                seen[key] = it[1]
                out.setdefault(row, []).append(it)
    return out


def load_config(config):
    """Rows [(name, min, max, unit, stretch, bench, about)] and corner names, from the
    configuration and every file it includes (limits by results.load_rows)."""
    try:
        rows = results.load_rows(config)
    except results.ResultsError as e:
        raise DatasheetError(str(e))
    extra, corners, seen = {}, [], set()

    def walk(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as f:
            data = tomllib.load(f)
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            walk(p)
        for c in data.get("corner", []):
            corners.append(c["name"])
        for r in data.get("spec", []):
            fig = r.get("figure", "")
            if "." not in fig:
                raise DatasheetError(f"row {r['name']}: figure {fig!r} is not BENCH.NAME")
            extra[r["name"]] = (fig.split(".", 1)[0], r.get("about", ""))

    try:
        walk(config)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"{config}: {e}")
    return [r + extra[r[0]] for r in rows], corners


# ---- statistics of one row ------------------------------------------------------------------

def fmt(v):
    return f"{v:.4g}"


def short_where(where):
    c, at, s = parse_where(where)
    parts = [c] + [f"{k}={v}" for k, v in at.items()] + ([f"seed {s}"] if s is not None else [])
    return " ".join(parts)


def row_stats(items):
    """From [(where, value, unit, netlist)] of one kind: typ text, (min value, where),
    (max value, where), {corner: (min, max, count)}, count."""
    if not items:
        raise DatasheetError("no values")
    nominal_tt = [v for w, v, *_ in items if parse_where(w)[0] == "tt" and parse_where(w)[2] is None]
    seeds_tt = [v for w, v, *_ in items if parse_where(w)[0] == "tt" and parse_where(w)[2] is not None]
    if nominal_tt and fmt(min(nominal_tt)) == fmt(max(nominal_tt)):
        typ = fmt(nominal_tt[0])
    elif nominal_tt:
        typ = f"{fmt(min(nominal_tt))} to {fmt(max(nominal_tt))}"
    elif seeds_tt:
        typ = f"{fmt(sum(seeds_tt) / len(seeds_tt))} (mean of {len(seeds_tt)} seeds)"
    else:
        typ = "no tt value"
    lo = min(items, key=lambda x: x[1])
    hi = max(items, key=lambda x: x[1])
    by_corner = {}
    for w, v, *_ in items:
        c = parse_where(w)[0]
        a, b, n = by_corner.get(c, (v, v, 0))
        by_corner[c] = (min(a, v), max(b, v), n + 1)
    return typ, (lo[1], lo[0]), (hi[1], hi[0]), by_corner, len(items)


def split_kinds(bench, items):
    out = {}
    for it in items:
        out.setdefault(kind_of(bench, it[3]), []).append(it)
    return out


def electrical_tables(rows, values, corners):
    """The main table (one column group a kind that the run holds) and the by-corner table."""
    kinds_in_run = [k for k in KINDS if any(
        k in split_kinds(r[5], values.get(r[0], [])) for r in rows)]
    if not kinds_in_run:
        kinds_in_run = ["extracted"]
    head = "| row | limit |" + "".join(f" {k}: typ | {k}: min | {k}: max |" for k in kinds_in_run) \
        + " values | result |"
    lines = [head, "|---|---|" + "---|---|---|" * len(kinds_in_run) + "---|---|"]
    corner_lines = ["| row | from | " + " | ".join(corners) + " |",
                    "|---|---|" + "---|" * len(corners)]
    for name, lo, hi, unit, stretch, bench, about in rows:
        items = values.get(name, [])
        tag = " (stretch)" if stretch else ""
        lim = results.limit_text(lo, hi, unit)
        if not items:
            lines.append(f"| {name}{tag} | {lim} |" + " | | |" * len(kinds_in_run)
                         + " 0 | no value in this run |")
            corner_lines.append(f"| {name} | | " + " | ".join("" for _ in corners) + " |")
            continue
        kinds = split_kinds(bench, items)
        cells = []
        for k in kinds_in_run:
            if k not in kinds:
                cells += ["", "", ""]
                continue
            typ, mn, mx, byc, n = row_stats(kinds[k])
            cells += [typ, f"{fmt(mn[0])} ({short_where(mn[1])})",
                      f"{fmt(mx[0])} ({short_where(mx[1])})"]
            corner_lines.append(f"| {name} | {k} | " + " | ".join(
                (f"{fmt(byc[c][0])} to {fmt(byc[c][1])} ({byc[c][2]})" if byc[c][0] != byc[c][1]
                 else f"{fmt(byc[c][0])} ({byc[c][2]})") if c in byc else "" for c in corners)
                + " |")
        bad = sum(not results.met(v, lo, hi) for _, v, *_ in items)
        res = "met" if bad == 0 else f"missed ({bad} of {len(items)} outside)"
        lines.append(f"| {name}{tag} | {lim} | " + " | ".join(cells) + f" | {len(items)} | {res} |")
    return "\n".join(lines), "\n".join(corner_lines), kinds_in_run


# ---- the RTL's sequence ---------------------------------------------------------------------

STATES = ("S_GUARD", "S_ON", "S_SAMPLE", "S_TEST", "S_ZERO", "S_RESTART", "S_CHECK", "S_HIGH",
          "S_OFF", "S_DONE")
WAITS = ("W_GUARD", "W_ON", "W_TEST", "W_ZERO", "W_RESTART", "W_HIGH", "W_OFF")


def rtl_waits(text):
    """{W_ON: cycles, ...} of the sequencer's parameters; its states must be the ten known."""
    waits = {m.group(1): int(m.group(2)) for m in
             re.finditer(r"parameter\s+int\s+unsigned\s+(W_\w+)\s*=\s*(\d+)", text)}
    missing = [w for w in WAITS if w not in waits]
    if missing:
        raise DatasheetError(f"rtl: no parameter {', '.join(missing)}")
    states = re.findall(r"\b(S_[A-Z]+)\s*=\s*4'd\d+", text)
    if tuple(states) != STATES:
        raise DatasheetError(f"rtl: the states are {states}, not {list(STATES)}: the datasheet's "
                             "sequence table no longer fits the sequencer")
    if any(v < 1 for v in waits.values()):
        raise DatasheetError("rtl: a wait of less than one cycle")
    return waits


def sequence_table(waits, clk_hz=CLK_HZ):
    steps = [("GUARD", "BUSY", waits["W_GUARD"], "from RST_N's release (the power-up run) or "
              "START's edge in DONE: BUSY high, monitors still off, VREF undisturbed; under reset "
              "the outputs hold this state"),
             ("ON", "MON_EN, BUSY", waits["W_ON"], "monitors and their bias settle; after a "
              "release at VDD = 1.62 V the reference's start-up ends"),
             ("SAMPLE", "MON_EN, BUSY", 1, "win_ok: every node inside its window"),
             ("TEST", "MON_EN, BUSY, TM", waits["W_TEST"], "OPN on the held level VTS; test_ok at "
              "the end: every node inside its window"),
             ("ZERO", "MON_EN, BUSY, TM, TS0", waits["W_ZERO"], "VTS at 0 V, Iz into OPP; zero_ok "
              "at the end: VREF below its low edge, VG above its high edge"),
             ("RESTART", "MON_EN, BUSY", waits["W_RESTART"], "normal mode: the core restarts "
              "through the start-up path"),
             ("CHECK", "MON_EN, BUSY", 1, "rec_ok: every node inside its window again"),
             ("HIGH", "MON_EN, BUSY, HC", waits["W_HIGH"], "the string's taps above VREF's low "
              "edge lowered; high_ok at the end: VREF and VA above their high edges"),
             ("OFF", "BUSY", waits["W_OFF"], "monitors off, VREF settles; off_ok at the end: "
              "every comparator output low"),
             ("DONE", "DONE, PASS", None, "until the next START or reset; PASS = win_ok, test_ok, "
              "zero_ok, rec_ok, high_ok and off_ok")]
    us = 1e6 / clk_hz
    lines = ["| state | outputs high | wait (cycles) | from (us) | to (us) | what it does |",
             "|---|---|---|---|---|---|"]
    t = 0
    for name, outs, n, what in steps:
        if n is None:
            lines.append(f"| {name} | {outs} | until START | {t * us:g} | | {what} |")
        else:
            lines.append(f"| {name} | {outs} | {n} | {t * us:g} | {(t + n) * us:g} | {what} |")
            t += n
    return "\n".join(lines), t


def readme_ports(text):
    """The port table under README.md's "## Ports" heading."""
    m = re.search(r"^## Ports.*?\n((?:\s*\n)*)((?:\|.*\|\s*\n)+)", text, re.M)
    if not m:
        raise DatasheetError("README.md: no port table under a '## Ports' heading")
    table = m.group(2).strip()
    if len(table.splitlines()) < 3:
        raise DatasheetError("README.md: the port table is empty")
    return table


# ---- run folders ----------------------------------------------------------------------------

def bench_folders(runs, bench):
    """{folder name: path} of every run of a bench in the runs; a name in two runs is an error."""
    out = {}
    for r in runs:
        d = os.path.join(r, "spec", bench)
        if not os.path.isdir(d):
            continue
        for f in sorted(os.listdir(d)):
            p = os.path.join(d, f)
            if os.path.isdir(p):
                if f in out:
                    raise DatasheetError(f"{bench}/{f} is in two of the runs")
                out[f] = p
    return out


def figures_of_log(path, prefix=""):
    """{name: value} of the `name = number` lines of a log (names starting with prefix)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    out = {}
    for n, line in enumerate(open(path, errors="replace"), 1):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m and m.group(1).startswith(prefix):
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{n}: {m.group(1)} is not a number")
    return out


def wrdata(path, ncols):
    try:
        return measure.read_wrdata(path, ncols)
    except measure.MeasureError as e:
        raise DatasheetError(str(e))


def corners_of(values, row):
    """Run folders of the nominal values of a row, in the run's order (one a corner for a row
    with no parameters: the folder is the corner's name)."""
    out = []
    for w, *_ in values.get(row, []):
        c, at, s = parse_where(w)
        if s is None and folder_name(w) not in out:
            out.append(folder_name(w))
    return out


def folder_name(where):
    """The run folder that signoff names after a value's where: "tt tramp=1e-05 sample 3" is
    tt_tramp_1e-05_sample_3."""
    c, at, s = parse_where(where)
    parts = [c] + [f"{k}_{v}" for k, v in at.items()] + ([f"sample_{s}"] if s is not None else [])
    return "_".join(parts)


def kinds_text(values, rows_of_bench, bench):
    ks = sorted({kind_of(bench, it[3]) for r in rows_of_bench for it in values.get(r, [])})
    return "/".join(ks) if ks else "kind not recorded"


# ---- budget ----------------------------------------------------------------------------------

BUDGET_GROUPS = ("opamp", "mirror", "res", "pnp")
# The architecture's planned mismatch sigma of VREF, by group, in mV (its budget table).
BUDGET_PLAN_MV = {"opamp": 8.5, "mirror": 5.0, "res": 2.0, "pnp": 4.0, "rss": 11.0}
BUDGET_WHAT = {
    "opamp": "op-amp offset: pfet_01v8_lvt, nfet_01v8 and nfet_01v8_lvt (the op-amp's devices, "
             "the start-up's, and the mirror's cascodes and their bias)",
    "mirror": "mirror legs: pfet_01v8 (the mirror's legs and dummies, and the op-amp's and "
              "start-up's pfet_01v8)",
    "res": "resistor ratios: res_high_po, body and heads (the core's R1, R2a, R2b, R3 units, the "
           "op-amp's bias resistor, the start-up's Rs)",
    "pnp": "pnp: pnp_05v5 (the core's Q1, Q2 and dummies, the start-up's)",
}


def budget_figures(runs):
    folders = bench_folders(runs, "budget")
    if not folders:
        raise DatasheetError("no budget bench in the runs (spec/budget/)")
    if "tt" not in folders:
        raise DatasheetError("the budget bench did not run at tt")
    log = os.path.join(folders["tt"], "command.log")
    figs = figures_of_log(log)
    members = dict(re.findall(r"^# (\w+): (.*) devices$", open(log).read(), re.M))
    for g in BUDGET_GROUPS:
        if g not in members:
            raise DatasheetError(f"{log}: the {g} group's devices are not listed")
        figs[g + "_devices"] = members[g]
    need = [f"{g}_mv" for g in BUDGET_GROUPS] + ["rss_mv", "all_mv"]
    missing = [n for n in need if n not in figs]
    if missing:
        raise DatasheetError(f"budget: {', '.join(missing)} not in its log")
    return figs


SEED_FIGURES = ("vref_mean_v", "vref_sigma_mv", "vref_3sigma_mv", "seeds")


def seed_spread(runs, values):
    """{corner: (mean V, sigma mV, |mean - 1 V| + 3 sigma mV, seeds)} from the vref_seeds
    bench's log at each corner where the row vref_3sigma has a value; the log's
    vref_3sigma_mv must be the row's value."""
    items = values.get("vref_3sigma", [])
    if not items:
        raise DatasheetError("no vref_3sigma value in the runs: VREF's spread is unknown")
    folders = bench_folders(runs, "vref_seeds")
    out = {}
    for w, v, *_ in items:
        corner = parse_where(w)[0]
        f = folders.get(folder_name(w))
        if f is None:
            raise DatasheetError(f"vref_3sigma at {w}: no vref_seeds folder {folder_name(w)}")
        log = os.path.join(f, "command.log")
        figs = figures_of_log(log)
        missing = [n for n in SEED_FIGURES if n not in figs]
        if missing:
            raise DatasheetError(f"{log}: {', '.join(missing)} not in it")
        if not math.isclose(figs["vref_3sigma_mv"], v, rel_tol=1e-3):
            raise DatasheetError(f"{log}: vref_3sigma_mv = {figs['vref_3sigma_mv']:g}, the row "
                                 f"has {v:g}")
        if corner in out:
            raise DatasheetError(f"vref_3sigma: two values at {corner}")
        out[corner] = tuple(figs[n] for n in SEED_FIGURES)
    return out


def budget_section(figs, spread, name):
    lines = ["| contribution | devices (extracted, by leaf) | one sigma of VREF (mV) | plan (mV) |",
             "|---|---|---|---|"]
    for g in BUDGET_GROUPS:
        lines.append(f"| {BUDGET_WHAT[g]} | {figs.get(g + '_devices', '')} | "
                     f"{fmt(figs[g + '_mv'])} | {fmt(BUDGET_PLAN_MV[g])} |")
    lines.append(f"| root sum square of the four | | {fmt(figs['rss_mv'])} | "
                 f"{fmt(BUDGET_PLAN_MV['rss'])} |")
    lines.append(f"| all mismatch on, 20 seeds | | {fmt(figs['all_mv'])} | |")
    ctab = ["| corner | mean VREF (V) | sigma (mV) | abs(mean - 1.000 V) + 3 sigma (mV) | seeds |",
            "|---|---|---|---|---|"]
    for c, (m, s, three, n) in spread.items():
        ctab.append(f"| {c} | {m:.4f} | {fmt(s)} | {fmt(three)} | {n:.0f} |")
    worst = max(spread, key=lambda c: spread[c][2])
    text = (
        f"From {name}, the budget bench (tools/budget.py, at tt on the netlists named in the "
        "electrical table's budget row): one operating point of bgr a seed, 20 seeds, with the "
        "kit's mismatch on for one device group at a time (MC_MM_SWITCH = 1 and every other "
        "sw_mm_* parameter of the kit's models set to 0); the groups go by device model, so each "
        "takes in the devices of that model in every leaf of bgr. Twenty seeds fix a sigma only "
        "to about 16%: this table splits the spread, and the next one sizes it.\n\n"
        + "\n".join(lines) + "\n\n"
        "VREF's spread at every corner, from the vref_seeds bench of the same run "
        "(tools/vref_seeds.py, row vref_3sigma: an operating point of bgr at each fixed mismatch "
        "seed, every device's mismatch on, at 27 C and the corner's process and supply, on the "
        "netlists named in the electrical table's vref_3sigma row):\n\n"
        + "\n".join(ctab) + "\n\n"
        f"Largest abs(mean - 1.000 V) + 3 sigma: {spread[worst][2]:.1f} mV at {worst}, against "
        "the specification's 60 mV before trim (the plan: corners 20 mV plus three sigmas of "
        "11 mV, 42 mV).")
    return text


# ---- plots ----------------------------------------------------------------------------------

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.0})
    return plt


def save(fig, path):
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90, bbox_inches="tight")
    fig.clf()
    data = buf.getvalue()
    if len(data) > PLOT_MAX_BYTES:
        raise DatasheetError(f"{path}: {len(data)} bytes, over {PLOT_MAX_BYTES}")
    return path, data


def folders_for(runs, bench, wanted):
    f = bench_folders(runs, bench)
    out = []
    for w in wanted:
        if w not in f:
            raise DatasheetError(f"{bench}: no run folder {w} (the run's values name it)")
        out.append((w, f[w]))
    if not out:
        raise DatasheetError(f"{bench}: no run in the runs")
    return out


def plot_tc(plt, runs, values):
    corners = corners_of(values, "tc_box")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c, d in folders_for(runs, "tc", corners):
        t, (v,) = wrdata(os.path.join(d, "tc.dat"), 1)
        ax.plot(t, [x * 1e3 for x in v], label=c)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("VREF against temperature, nominal devices (tc bench)")
    ax.legend(fontsize=7)
    return fig


def plot_psrr(plt, runs, values):
    corners = corners_of(values, "psrr_10k")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c, d in folders_for(runs, "psrr", corners):
        f, (re_, im) = wrdata(os.path.join(d, "psrr.dat"), 2)
        mag = [math.hypot(a, b) for a, b in zip(re_, im)]
        if any(m <= 0 for m in mag):
            raise DatasheetError(f"{d}/psrr.dat: zero response")
        ax.semilogx(f, [-20 * math.log10(m) for m in mag], label=c)
    ax.axhline(40, color="k", ls=":", lw=0.8)
    ax.axvline(1e4, color="k", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("Supply rejection of VREF (psrr bench); limit 40 dB at 10 kHz")
    ax.legend(fontsize=7)
    return fig


def plot_loop(plt, runs, values):
    corners = corners_of(values, "loop_pm")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for c, d in folders_for(runs, "loop", corners):
        f, (re_, im) = wrdata(os.path.join(d, "loop.dat"), 2)
        db = [20 * math.log10(math.hypot(a, b)) for a, b in zip(re_, im)]
        a1.semilogx(f, db, label=c)
        a2.semilogx(f, measure._unwrapped_phase(re_, im), label=c)
    a1.axhline(0, color="k", ls=":", lw=0.8)
    a2.axhline(-180, color="k", ls=":", lw=0.8)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("arg T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("Loop gain of the op-amp loop, normal mode (loop bench)")
    a1.legend(fontsize=7)
    return fig


def plot_startup(plt, runs, values):
    # the startup row's own runs (nominal devices, 2 pF): one panel a ramp, one line a corner
    by_ramp = {}
    for w, *_ in values.get("startup", []):
        c, at, s = parse_where(w)
        if s is None:
            if "tramp" not in at:
                raise DatasheetError(f"startup at {w}: no tramp")
            by_ramp.setdefault(float(at["tramp"]), []).append((c, folder_name(w)))
    if len(by_ramp) != 2:
        raise DatasheetError(f"startup: {len(by_ramp)} ramps in the run's values, not 2")
    f = bench_folders(runs, "startup")
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for ax, tramp in zip(axes, sorted(by_ramp)):
        for c, name in by_ramp[tramp]:
            if name not in f:
                raise DatasheetError(f"startup: no run folder {name}")
            t, (vdd, vref, _) = wrdata(os.path.join(f[name], "startup.dat"), 3)
            t0 = measure.crossing(t, vdd, 1.62, rising=True)
            if t0 is None:
                raise DatasheetError(f"{f[name]}/startup.dat: the supply never reaches 1.62 V")
            ax.plot([(x - t0) * 1e6 for x in t], vref, label=c)
        ax.set_title(f"start-up, {tramp * 1e6:g} us ramp")
        ax.axvline(0, color="k", ls=":", lw=0.8)
        ax.axvline(50, color="r", ls=":", lw=0.8)
        ax.set_xlabel("time from VDD = 1.62 V (us)")
    axes[0].set_ylabel("VREF (V)")
    axes[0].legend(fontsize=7)
    return fig


def plot_selftest(plt, runs, values):
    (_, d), = folders_for(runs, "selftest", ["tt"])
    t, (vdd, vref, vg, ts0, busy, done, pas) = wrdata(os.path.join(d, "selftest.dat"), 7)
    us = [x * 1e6 for x in t]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1.3]})
    a1.plot(us, vdd, label="VDD")
    a1.plot(us, vref, label="VREF")
    a1.plot(us, vg, label="VG")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="lower right")
    a1.set_title("Self-test from power-up at tt (selftest bench)")
    top = max(vdd)
    if top <= 0:
        raise DatasheetError(f"{d}/selftest.dat: no supply")
    for i, (name, v) in enumerate((("TS0", ts0), ("BUSY", busy), ("DONE", done), ("PASS", pas))):
        a2.plot(us, [1.5 * (3 - i) + x / top for x in v], label=name)
        a2.text(us[0], 1.5 * (3 - i) + 0.3, name, fontsize=7)
    a2.set_yticks([])
    a2.set_xlabel("time (us)")
    return fig


def plot_window(plt, runs, values):
    f = bench_folders(runs, "window")
    runs_ = [(w, folder_name(w)) for w, *_ in values.get("window_margin", [])]
    if not runs_:
        raise DatasheetError("window: no window_margin value in the run")
    edges = ("vref_lo", "vref_hi", "va_lo", "va_hi", "vg_lo", "vg_hi")
    pts = {e: {} for e in edges}
    for w, name in runs_:
        at = parse_where(w)[1]
        if "vdd" not in at or name not in f:
            raise DatasheetError(f"window at {w}: no supply, or no run folder {name}")
        figs = figures_of_log(os.path.join(f[name], "post.log"), "margin_")
        for e in edges:
            if f"margin_{e}_mv" not in figs:
                raise DatasheetError(f"{f[name]}/post.log: margin_{e}_mv missing")
            pts[e].setdefault(float(at["vdd"]), []).append(figs[f"margin_{e}_mv"])
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for e in edges:
        xs = sorted(pts[e])
        ax.plot(xs, [min(pts[e][x]) for x in xs], marker="o", label=e.replace("_", " "))
    ax.axhline(25, color="r", ls=":", lw=0.8)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("least margin (mV)")
    n = sum(len(v) for v in pts["vref_lo"].values())
    ax.set_title(f"Window margins, least over {n} runs (window bench); limit 25 mV")
    ax.legend(fontsize=7, ncol=3)
    return fig


PLOTS = [  # file, bench, rows of the bench that set its corners, function, caption
    ("plot_vref_temp.png", "tc", ["tc_box"], plot_tc,
     "VREF against temperature at every corner, nominal devices"),
    ("plot_psrr.png", "psrr", ["psrr_10k"], plot_psrr, "supply rejection against frequency"),
    ("plot_loop.png", "loop", ["loop_pm"], plot_loop, "loop gain and phase, normal mode"),
    ("plot_startup.png", "startup", ["startup"], plot_startup,
     "VREF after supply ramps of 10 us and 1 ms (2 pF), sequencer in reset, "
     "from VDD reaching 1.62 V"),
    ("plot_selftest.png", "selftest", ["function_tt"], plot_selftest,
     "the whole self-test from power-up at tt: supply, VREF, VG and the sequencer's outputs"),
    ("plot_window.png", "window", ["window_margin"], plot_window,
     "each window edge's least margin against supply, over corners and seeds"),
]


# ---- the document -----------------------------------------------------------------------------

INTRO = """\
Thule-ref is a 1.000 V current-mode bandgap reference on SKY130 for the bias and regulators of a
1.8 V optical-link transceiver, working from 1.62 to 1.98 V and -40 to 105 C, with a built-in
self-test that tells a part with a catastrophic device fault from a good one and returns one
pass/fail bit. The core (bgr: pnp_05v5 devices at 1:8 and res_high_po strings, I = dVBE/R1 +
VBE/R2, VREF = I R3), its cascoded long-channel pfet_01v8 mirror, a two-stage Miller op-amp
with a self-biased bias and a start-up that doubles as the test stimulus are drawn in Magic; three
window comparator pairs on a res_high_po string watch VREF, the VBE node VA and the mirror gate
VG, and a SystemVerilog sequencer steps the test and latches its verdict. VREF has an output
resistance of about 200 kohm (R3): its loads are gates and capacitance (at most 20 pF, no DC
load)."""


def build(runs, name, config, readme, rtl, outdir):
    """(markdown text, [(path, png bytes)])."""
    rows, corners = load_config(config)
    values = load_run_values(runs)
    with open(readme) as f:
        ports = readme_ports(f.read())
    with open(rtl) as f:
        waits = rtl_waits(f.read())
    seq, total = sequence_table(waits)
    main, by_corner, kinds = electrical_tables(rows, values, corners)
    budget = budget_section(budget_figures(runs), seed_spread(runs, values), name)
    plt = _plt()
    pngs, plot_md = [], []
    for fname, bench, brows, fn, caption in PLOTS:
        fig = fn(plt, runs, values)
        pngs.append(save(fig, os.path.join(outdir, fname)))
        plt.close(fig)
        plot_md.append(f"![{caption}]({fname})\n\n*{caption}; {bench} bench of {name}, "
                       f"{kinds_text(values, brows, bench)}.*")
    folders = ", ".join(os.path.relpath(r, ROOT) if os.path.isabs(r) else r for r in runs)
    md = f"""<!-- Generated by tools/datasheet.py from {name}; edit the generator, not this file. -->
# Thule-ref: datasheet

Generated by tools/datasheet.py from {name} (run folders: {folders}). Every figure and plot is
from that run; each is marked model, schematic or extracted as below.

## What it is

{INTRO}

## Ports (top `thule`)

{ports}

## Self-test sequence and timing

The self-test runs at every power-up: RST_N forces normal mode with BUSY high (every output
from a flip-flop, BUSY's set by the reset), and RST_N's release starts the run with no START;
a power-on reset may release it as soon as VDD reaches 1.62 V. A rising edge of START in DONE
runs it again: START passes a two-flop synchroniser and an edge register, so BUSY rises on the
third CLK edge after START rises (2 to 3 us); START edges while BUSY is high, including one
from a START already high at RST_N's release, are ignored. A reset at any point holds BUSY high
until the new run's DONE. The waits are rtl/thule_seq.sv's parameters, in CLK cycles; times at a
{CLK_HZ / 1e6:g} MHz CLK from BUSY's rise in a START run, or from RST_N's release in the
power-up run, whose GUARD ends on the 8th CLK edge after the release (7 to 8 us).

{seq}

One self-test takes {total} cycles ({total * 1e6 / CLK_HZ:g} us at {CLK_HZ / 1e6:g} MHz) from BUSY's rise to DONE's.

## Electrical characteristics

Every row of signoff/thule.toml and the limits file it includes. typ: at tt with nominal devices
(the mean of the tt seeds where a row runs only mismatch seeds); min and max: over every corner,
parameter and mismatch seed that the run simulated, with where. Marks: model (the benches that
run the real-number model), schematic (the bench holds at least one block as its schematic
netlist: the monitor or the sequencer's gate view), extracted (every cell of the bench is a
drawn leaf of bgr's extracted netlist; signoff's netlist "configured"). The start-up rows time
VREF with the sequencer in reset (RST_N low).

{main}

By corner (least to greatest value, and the count of values):

{by_corner}

## Error budget of VREF before trim

{budget}

## Plots

{chr(10).join(p + chr(10) for p in plot_md)}
![The four leaves of bgr as drawn](bgr_layout.png)

*The layout of bgr's four leaves (docs/bgr_layout.png, made by `make layout-png` from the drawn
GDS; not made by this run).*
"""
    return md, pngs


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("runs", nargs="+", help="sign-off run folders (globs allowed)")
    p.add_argument("--name", required=True, help="words naming the run")
    p.add_argument("--config", default=os.path.join(ROOT, "signoff", "thule.toml"))
    p.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    p.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "thule_seq.sv"))
    p.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    a = p.parse_args(argv)
    if not a.name.strip():
        p.error("--name is empty: name the run")
    outdir = os.path.dirname(os.path.abspath(a.out))
    try:
        runs = expand_runs(a.runs)
        cwd = os.getcwd()
        os.chdir(ROOT)  # the configuration's includes are relative to the project's root
        try:
            md, pngs = build([os.path.join(cwd, r) for r in runs], a.name, a.config, a.readme,
                             a.rtl, outdir)
        finally:
            os.chdir(cwd)
        if not os.path.isfile(os.path.join(outdir, "bgr_layout.png")):
            raise DatasheetError(f"{outdir}/bgr_layout.png: missing (make layout-png)")
    except (OSError, DatasheetError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    for path, data in pngs:
        with open(path, "wb") as f:
            f.write(data)
    with open(a.out, "w") as f:
        f.write(md)
    for path, data in pngs:
        print(f"{os.path.relpath(path)}: {len(data)} bytes")
    print(f"{os.path.relpath(a.out)} written from {a.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
