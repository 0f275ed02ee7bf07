#!/usr/bin/env python3
"""Fault injection for Thule-ref: every MOSFET of the core, mirror and op-amp, six faults each.

Faults (the specification's list): 10 ohm gate-drain, gate-source and drain-source shorts, and
100 Mohm opens with 10 fF in parallel at the drain, the source and the gate. Each fault is
planted in a patched copy of the cells' netlist, and the whole self-test (benches/selftest.sp, the
sequencer as XSPICE gates: power-up, self-test, back to normal mode) runs on it at the given
corner. A fault is detected
only by the IP's own verdict (design review R23): DONE = 1 with PASS = 0 at the record's end, or
DONE never rising (the bench's ip_done and ip_pass). The bench's own check of VREF is not the IP's
and detects nothing: a fault that ends with DONE = 1, PASS = 1 and VREF outside 1.000 V +/- 60 mV
is an escape of its own class, the worst (a wrong reference read good), counted as
pass_vref_out and listed first. A run that fails to simulate or prints no verdict is counted as
an escape (class `sim-failed`), never as a detection.

As a sign-off command bench it reads $SIGNOFF_HEADER (models, corner, .param vdd) and
$SIGNOFF_NETLIST (the cells) and works in $SIGNOFF_DIR. On its own (`make faults`) it builds
the same from the kit's typical models and the project's cells. The faults are counted on the
schematic's devices, as the specification counts them (every MOSFET of the core, mirror and
op-amp): where $SIGNOFF_NETLIST holds a drawn leaf's extracted netlist (every finger and dummy a
device of its own), the four leaves of bgr are taken from their schematics in cells/ instead, and
the run says so.

Prints: detected_pct, faults_total, faults_detected, escapes, pass_vref_out; writes escapes.csv
(fault, device, class; the wrong-reference class first) and faults.csv (every fault with its
verdict) in its folder. `--summary FAULTS_CSV` prints a faults.csv's counts by cell, fault kind
and class.
"""
import argparse
import concurrent.futures as cf
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TARGETS = ("bgr_core", "bgr_mirror", "bgr_opamp")
BGR_LEAVES = ("bgr_core", "bgr_mirror", "bgr_opamp", "bgr_startup")
# VREF's window in normal mode (the specification's 1.000 V +/- 60 mV)
VREF_LO, VREF_HI = 0.94, 1.06
# The worst class of escape, listed first wherever escapes are listed.
WRONG_REF = "PASS with VREF outside 1.000 V +/- 60 mV: a wrong reference read good"
KINDS = ("short_gd", "short_gs", "short_ds", "open_d", "open_s", "open_g")
FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)(.*)$",
                 re.IGNORECASE)


class FaultError(Exception):
    pass


def subckt_spans(text):
    """{name: (first line index, .ends line index)} of every subcircuit in the netlist."""
    lines = text.splitlines()
    spans, cur, start = {}, None, None
    for i, line in enumerate(lines):
        s = line.split()
        if not s:
            continue
        if s[0].lower() == ".subckt":
            cur, start = s[1], i
        elif s[0].lower() == ".ends" and cur is not None:
            spans[cur] = (start, i)
            cur = None
    return spans


def enumerate_devices(text, targets=TARGETS):
    """[(cell, device, d, g, s)] for each MOSFET in the target cells, in netlist order."""
    lines = text.splitlines()
    spans = subckt_spans(text)
    missing = [t for t in targets if t not in spans]
    if missing:
        raise FaultError(f"netlist lacks the cells {', '.join(missing)}")
    out = []
    for cell in targets:
        a, b = spans[cell]
        names = set()
        for line in lines[a + 1:b]:
            m = FET.match(line.strip())
            if m:
                if m.group(1).upper() in names:
                    raise FaultError(f"{cell}: two devices named {m.group(1)}")
                names.add(m.group(1).upper())
                out.append((cell, m.group(1), m.group(2), m.group(3), m.group(4)))
    return out


def with_schematic(text, cells):
    """The netlist with each subcircuit named in `cells` ({name: schematic text}) replaced by
    the schematic's subcircuit of that name. Every named cell must be in both."""
    lines = text.splitlines()
    spans = subckt_spans(text)
    cut = []
    for name, sch in cells.items():
        if name not in spans:
            raise FaultError(f"netlist lacks the cell {name}")
        if name not in subckt_spans(sch):
            raise FaultError(f"schematic of {name} lacks its subcircuit")
        cut.append(spans[name])
    keep = [ln for i, ln in enumerate(lines) if not any(a <= i <= b for a, b in cut)]
    return "\n".join(keep) + "\n" + "".join(cells[n] + "\n" for n in cells)


def apply_fault(text, cell, device, kind):
    """The netlist with one fault planted in one device of one cell."""
    if kind not in KINDS:
        raise FaultError(f"unknown fault kind {kind}")
    lines = text.splitlines()
    a, b = subckt_spans(text)[cell]
    for i in range(a + 1, b):
        m = FET.match(lines[i].strip())
        if not m or m.group(1) != device:
            continue
        name, d, g, s, body, model, rest = m.groups()
        tag = f"flt_{name}"
        if kind.startswith("short"):
            x, y = {"short_gd": (g, d), "short_gs": (g, s), "short_ds": (d, s)}[kind]
            lines.insert(i + 1, f"R{tag} {x} {y} 10")
        else:
            t = kind[-1]
            node = {"d": d, "s": s, "g": g}[t]
            new = f"{tag}_{t}"
            d2, g2, s2 = (new if t == "d" else d, new if t == "g" else g, new if t == "s" else s)
            lines[i] = f"{name} {d2} {g2} {s2} {body} {model}{rest}"
            lines.insert(i + 1, f"R{tag} {node} {new} 100Meg")
            lines.insert(i + 2, f"C{tag} {node} {new} 10f")
        return "\n".join(lines) + "\n"
    raise FaultError(f"device {device} not found in {cell}")


def selftest_deck(header, netlist):
    body = open(os.path.join(ROOT, "benches", "selftest.sp")).read()
    body = body.replace("$ROOT", ROOT)
    title, rest = body.split("\n", 1)
    return f"{title}\n{header}\n{netlist}\n{rest}"


def run_one(folder, deck, timeout):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck)
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
        log = p.stdout + p.stderr
    except subprocess.TimeoutExpired:
        return None, "time-out"
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    figs = {}
    for line in log.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    if any(k not in figs for k in ("ip_done", "ip_pass", "vref_end_v")):
        return None, "no verdict printed"
    return figs, None


def classify(dev, kind, figs, nominal):
    cell, name, d, g, s = dev
    if figs is None:
        return "sim-failed"
    if not VREF_LO <= figs["vref_end_v"] <= VREF_HI:
        return WRONG_REF
    if kind == "short_gd" and g == d:
        return "diode-connected: the short changes nothing"
    if kind == "short_ds" and d == s:
        return "drain and source on one net: the short changes nothing"
    if kind == "open_g":
        return "gate open: no DC gate current, the gate only slows"
    dv = abs(figs.get("vref_end_v", 0.0) - nominal.get("vref_end_v", 0.0))
    if dv < 2e-3:
        return "no visible effect in normal mode (device idle or redundant there)"
    return "shift inside every window"


def ip_detects(figs):
    """True when the IP's own verdict fails the part: DONE = 1 with PASS = 0, or DONE low at the
    record's end. A run with no figures detects nothing."""
    if figs is None:
        return False
    for k in ("ip_done", "ip_pass"):
        if figs.get(k) not in (0.0, 1.0):
            raise FaultError(f"verdict bit {k} reads {figs.get(k)!r}, not 0 or 1")
    return not (figs["ip_done"] == 1 and figs["ip_pass"] == 1)


def count(results, nominal):
    """Counts a fault run's results [((cell, device, d, g, s), kind), figs or None, error].
    Returns (detected, pass_vref_out, rows for faults.csv, escapes [kind, cell.device, class])
    with the wrong-reference escapes first, each group in run order."""
    detected, rows, escapes = 0, [], []
    for (dev, kind), figs, err in results:
        det = ip_detects(figs)
        detected += det
        cls = "" if det else classify(dev, kind, figs, nominal)
        rows.append([f"{dev[0]}.{dev[1]}", kind, "detected" if det else "escape", cls,
                     "" if figs is None else figs.get("vref_end_v", ""), err or ""])
        if not det:
            escapes.append([kind, f"{dev[0]}.{dev[1]}", cls])
    escapes.sort(key=lambda e: e[2] != WRONG_REF)
    wrong = sum(1 for e in escapes if e[2] == WRONG_REF)
    return detected, wrong, rows, escapes


def summary(path):
    """Text tables of a faults.csv: detected of total by cell and by fault kind, escapes by class
    (the wrong-reference class first). A file without the columns, or with a verdict other than
    detected or escape, fails."""
    with open(path, newline="") as f:
        rd = list(csv.DictReader(f))
    need = {"device", "fault", "verdict", "class"}
    if not rd or not need <= set(rd[0]):
        raise FaultError(f"{path}: not a faults.csv (columns {', '.join(sorted(need))})")
    by_cell, by_kind, by_cls = {}, {}, {}
    for r in rd:
        if r["verdict"] not in ("detected", "escape"):
            raise FaultError(f"{path}: verdict {r['verdict']!r} of {r['device']} {r['fault']}")
        det = r["verdict"] == "detected"
        for key, d in ((r["device"].split(".")[0], by_cell), (r["fault"], by_kind)):
            n, k = d.get(key, (0, 0))
            d[key] = (n + 1, k + det)
        if not det:
            by_cls[r["class"]] = by_cls.get(r["class"], 0) + 1
    n = len(rd)
    det = sum(k for _, k in by_cell.values())
    out = [f"detected {det} of {n} ({100.0 * det / n:.4g}%)", "", "| cell | detected |", "|---|---|"]
    out += [f"| {c} | {k} of {m} |" for c, (m, k) in by_cell.items()]
    out += ["", "| fault | detected |", "|---|---|"]
    out += [f"| {c} | {by_kind[c][1]} of {by_kind[c][0]} |" for c in KINDS if c in by_kind]
    out += ["", "| escape class | faults |", "|---|---|"]
    out.append(f"| {WRONG_REF} | {by_cls.pop(WRONG_REF, 0)} |")
    out += [f"| {c} | {by_cls[c]} |" for c in sorted(by_cls, key=lambda c: (-by_cls[c], c))]
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    # Six at a time: two cores stay with the sign-off's other benches. Eight at a time (a
    # clean-clone CI run of commit 2fbc814, stopped) put six of the eight slow op-amp-bias faults
    # side by side at half a core each, 15 min in and still running, toward the hang guard below.
    p.add_argument("--jobs", type=int, default=int(os.environ.get("THULE_FAULT_JOBS", "6")))
    # A hang guard, not a figure: the slowest fault run (the op-amp's bias diode XBR open at its
    # drain) took 497 s alone on one core (2026-12-25); 900 s let it and its source open time out
    # in a CI run on a machine loaded with other runs, and count as escapes.
    p.add_argument("--timeout", type=int, default=1800, help="seconds for one run (a hang fails)")
    p.add_argument("--limit", type=int, default=0, help="first N faults only (0: all)")
    p.add_argument("--summary", metavar="FAULTS_CSV", help="print a faults.csv's counts and stop")
    a = p.parse_args(argv)
    if a.summary:
        try:
            print(summary(a.summary))
        except (OSError, FaultError) as e:
            print(f"faults: {e}", file=sys.stderr)
            return 1
        return 0
    if not a.out:
        p.error("no output folder: give --out or set SIGNOFF_DIR")
    os.makedirs(a.out, exist_ok=True)
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = open(os.environ["SIGNOFF_HEADER"]).read()
            netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
            netlist = with_schematic(netlist, {c: open(os.path.join(ROOT, "cells", c + ".spice")).read()
                                               for c in BGR_LEAVES})
            print("# faults planted in the schematics of " + ", ".join(BGR_LEAVES))
        else:
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            header = (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n")
            parts = [os.path.join(ROOT, "cells", c + ".spice") for c in
                     ("bgr_core", "bgr_mirror", "bgr_opamp", "bgr_startup", "win_string",
                      "win_comp_p", "win_comp_n")]
            parts += [os.path.join(ROOT, "build", "seq", "cells.spice"),
                      os.path.join(ROOT, "build", "seq", "thule_seq.spice")]
            netlist = "".join(open(x).read() + "\n" for x in parts)
        devices = enumerate_devices(netlist)
    except (OSError, FaultError) as e:
        print(f"faults: {e}", file=sys.stderr)
        return 1
    faults = [(dev, k) for dev in devices for k in KINDS]
    if a.limit:
        faults = faults[:a.limit]
    nominal, err = run_one(os.path.join(a.out, "nominal"), selftest_deck(header, netlist), a.timeout)
    if nominal is None or nominal.get("pass") != 1 or ip_detects(nominal):
        print(f"faults: the fault-free self-test does not pass ({err or nominal}); no coverage",
              file=sys.stderr)
        return 1

    def job(item):
        (dev, kind) = item
        cell, name = dev[0], dev[1]
        tag = f"{cell}.{name}.{kind}"
        deck = selftest_deck(header, apply_fault(netlist, cell, name, kind))
        figs, err = run_one(os.path.join(a.out, tag), deck, a.timeout)
        return item, figs, err

    results = []
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for r in ex.map(job, faults):
            results.append(r)
    try:
        detected, wrong, rows, escapes = count(results, nominal)
    except FaultError as e:
        print(f"faults: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, "faults.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "fault", "verdict", "class", "vref_end_v", "error"])
        w.writerows(rows)
    with open(os.path.join(a.out, "escapes.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["fault", "device", "class"])
        w.writerows(escapes)
    for e in escapes:
        print(f"# escape: {e[0]} {e[1]}: {e[2]}")
    n = len(results)
    print(f"faults_total = {n}")
    print(f"faults_detected = {detected}")
    print(f"escapes = {n - detected}")
    print(f"pass_vref_out = {wrong}")
    print(f"detected_pct = {100.0 * detected / n:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
