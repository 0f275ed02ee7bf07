#!/usr/bin/env python3
"""The model bench: fits the real-number model (model/thule_model.sv) to block simulations at
one corner and compares it with the transistors.

At the corner (a sign-off command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR,
$SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_CORNER) it runs three ngspice decks on the cells that
sign-off hands it (the four leaves of bgr as their extracted netlists in sign-off):
  dc      bgr in normal mode, DC sweep of temperature from -40 to 105 C every 5 C at 1.62 V, at
          the corner's own supply and at 1.98 V; VREF, VA and VG
  window  benches/window.sp as it stands: the node values and each comparator's actual trip
          point (swept against its own tap) at the corner's supply
  tran    the reference and the monitor (thule_analog of cells/thule.spice) from power-up on a
          10 us supply ramp with the monitors on, then the test mode (TM) for 16 us, the zero
          state (TM and TS0) for 32 us and the restart in normal mode: t_start_us, dvref_tm,
          t_collapse_us, vref_zero, va_zero, t_restart_us against the trip points of `window`
It fits each node X = X_v27 + X_a1 (T-27) + X_a2 (T-27)^2 + X_s (VDD-1.8) by least squares to
the sweeps at a few temperatures and the two supply ends only (FIT_TEMPS), takes each edge's
tap fraction k_E from the unit counts of cells/win_string.spice and its offset os_E = trip_E -
k_E VDD, writes $SIGNOFF_DIR/model_params.txt, and runs the model in Icarus (model/tb_model.sv
with rtl/thule_seq.sv) at every point of the sweeps, at 1.62 and 1.98 V at the corner's
temperature, and through one whole self-test at the corner.

Prints: err_mv (largest |model - transistor| VREF over every point of the sweeps), err_va_mv,
err_vg_mv, margin_mv (the model's least window margin at the corner's temperature at 1.62 and
1.98 V, nominal; the offsets os_E are those measured at the corner's own supply), pass (the real sequencer's verdict with the model, 1 or 0), the fitted
parameters' transient figures, and '#' lines that say which points were fitted and which only
compared. Exits non-zero, printing no figure, when a simulation fails or an input can't be read.

With THULE_MODEL_CASE=FILE in the environment the parameters are also written to FILE (the
logic bench's cases, tests/cases/model_<corner>.txt), headed by the command that made them.
Standard library only.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_name_values, read_wrdata  # noqa: E402

NODES = ("vref", "va", "vg")
EDGES = ("r_lo", "r_hi", "a_lo", "a_hi", "g_lo", "g_hi")
EDGE_NODE = {"r": "vref", "a": "va", "g": "vg"}
NODE_EDGE = {v: k for k, v in EDGE_NODE.items()}
# the model's parameters, in the order of model/thule_model.sv
PARAMS = ([f"{x}_{c}" for x in NODES for c in ("v27", "a1", "a2", "s")]
          + [f"{p}_{e}" for e in EDGES for p in ("k", "os")]
          + ["t_collapse_us", "vref_zero", "va_zero", "t_restart_us", "t_start_us", "dvref_tm"])
SWEEP_TEMPS = [-40 + 5 * i for i in range(30)]          # -40 .. 105 C
FIT_TEMPS = (-40, 0, 30, 65, 105)                       # fitted; every other point only compared
SUPPLY_ENDS = (1.62, 1.98)
# transient deck's timeline (us): ramp, test mode, zero state, restart, end of record
T_RAMP, T_TM, T_TS0, T_OFF, T_END = 10.0, 100.0, 116.0, 148.0, 300.0


class ModelError(Exception):
    """An input that cannot give a figure: missing, garbled, or a simulation that failed."""


# ---- the window string and the monitor -----------------------------------------------------

def subckt_body(text, name):
    """The lines of subcircuit `name` (its .subckt line first), continuation lines joined."""
    lines, out, inside = [], [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        s = ln.split()
        if not s:
            continue
        if s[0].lower() == ".subckt" and len(s) > 1 and s[1].lower() == name.lower():
            inside = True
        if inside:
            out.append(ln)
            if s[0].lower() == ".ends":
                return out
    raise ModelError(f"no subcircuit {name}")


def string_fractions(text):
    """{tap: fraction of the string} of win_string: the units from VSS to each tap over the
    units from VSS to the string's top. The string must be one chain of equal res_high_po
    units (every unit the same w and l)."""
    body = subckt_body(text, "win_string")
    ports = body[0].split()[2:]
    taps = [p for p in ports if p.upper() not in ("VDD", "VSS", "MON_EN", "HC")]
    adj, sizes = {}, set()
    for ln in body[1:]:
        s = ln.split()
        if s[0].startswith("*") or "res_high_po" not in ln:
            continue
        if len(s) < 5:
            raise ModelError(f"win_string: garbled resistor line: {ln}")
        a, b = s[1], s[2]
        sizes.add(tuple(w for w in s[5:] if "=" in w))
        adj.setdefault(a, []).append(b)
        adj.setdefault(b, []).append(a)
    if len(sizes) != 1:
        raise ModelError("win_string: the units are not all of one size")
    if "VSS" not in adj or len(adj["VSS"]) != 1:
        raise ModelError("win_string: the string does not start at VSS with one unit")
    units, prev, node, n = {"VSS": 0}, "VSS", adj["VSS"][0], 1
    while True:
        if node in units:
            raise ModelError("win_string: the string is not a chain")
        units[node] = n
        nxt = [x for x in adj[node] if x != prev]
        if len(nxt) == 0:
            break
        if len(nxt) > 1:
            raise ModelError(f"win_string: node {node} branches")
        prev, node, n = node, nxt[0], n + 1
    total = n
    missing = [t for t in taps if t not in units]
    if missing:
        raise ModelError(f"win_string: taps {missing} are not on the string")
    return {t: units[t] / total for t in taps}


def edge_taps(text):
    """{edge: (node, tap)} from the monitor's comparators: a win_comp_* instance's ports are
    VDD VSS INP INN IB EN OUT; OUT names the edge, INP the node and INN the tap."""
    body = subckt_body(text, "monitor")
    out = {}
    for ln in body[1:]:
        s = ln.split()
        if len(s) == 9 and s[0][0] in "xX" and s[8].startswith("win_comp_"):
            inp, inn, edge = s[3], s[4], s[7]
            out[edge] = (inp.lower(), inn)
    missing = [e for e in EDGES if e not in out]
    if missing:
        raise ModelError(f"monitor: no comparator for {missing}")
    for e in EDGES:
        if out[e][0] != EDGE_NODE[e[0]]:
            raise ModelError(f"monitor: edge {e} watches {out[e][0]}, not {EDGE_NODE[e[0]]}")
    return out


def edge_fractions(string_text, monitor_text):
    """{edge: k_E}, the tap fraction of VDD of each comparator's threshold."""
    frac = string_fractions(string_text)
    taps = edge_taps(monitor_text)
    k = {}
    for e in EDGES:
        tap = taps[e][1]
        if tap not in frac:
            raise ModelError(f"edge {e}: tap {tap} is not a tap of the string")
        k[e] = frac[tap]
    return k


# ---- fitting --------------------------------------------------------------------------

def solve(a, b):
    """x of a x = b (a square, Gauss with partial pivoting); a singular system fails."""
    n = len(b)
    m = [list(map(float, a[i])) + [float(b[i])] for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-12:
            raise ModelError("fit: singular system (too few distinct points)")
        m[c], m[p] = m[p], m[c]
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                m[r] = [x - f * y for x, y in zip(m[r], m[c])]
    return [m[i][n] / m[i][i] for i in range(n)]


def fit_node(points):
    """Least-squares (v27, a1, a2, s) of v = v27 + a1 dT + a2 dT^2 + s dV over points
    [(temp_c, vdd, v)], dT = T - 27, dV = VDD - 1.8. Columns are scaled before the normal
    equations are solved. Needs three temperatures and two supplies."""
    if len({p[0] for p in points}) < 3 or len({p[1] for p in points}) < 2:
        raise ModelError("fit: needs three temperatures and two supplies")
    scale = (1.0, 100.0, 1e4, 0.1)
    rows = [(1.0, (t - 27) / scale[1], (t - 27) ** 2 / scale[2], (u - 1.8) / scale[3])
            for t, u, _ in points]
    ys = [p[2] for p in points]
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(4)] for i in range(4)]
    aty = [sum(r[i] * y for r, y in zip(rows, ys)) for i in range(4)]
    x = solve(ata, aty)
    return tuple(xi / si for xi, si in zip(x, scale))


def node_value(coef, temp_c, vdd):
    v27, a1, a2, s = coef
    dt = temp_c - 27.0
    return v27 + a1 * dt + a2 * dt * dt + s * (vdd - 1.8)


def worst_error(model, transistor):
    """(largest |model - transistor|, its key) over the keys of `transistor`; every key must be
    in `model`."""
    if not transistor:
        raise ModelError("no points to compare")
    worst, where = -1.0, None
    for key, v in transistor.items():
        if key not in model:
            raise ModelError(f"the model gave no value at {key}")
        e = abs(model[key] - v)
        if e > worst:
            worst, where = e, key
    return worst, where


# ---- transient figures --------------------------------------------------------------------

def held_from(t, ok, t0, t1):
    """The earliest time ts in [t0, t1] from which ok holds at every sample up to t1 (the first
    sample after the last one at which it fails); None when it fails at the last sample."""
    idx = [i for i, x in enumerate(t) if t0 <= x <= t1]
    if not idx:
        raise ModelError(f"no samples between {t0} and {t1}")
    if not ok[idx[-1]]:
        return None
    start = t[idx[0]]
    for i in idx:
        if not ok[i]:
            start = None
        elif start is None:
            start = t[i]
    return start


def value_at(t, v, tx):
    """v linearly interpolated at tx."""
    if not t[0] <= tx <= t[-1]:
        raise ModelError(f"time {tx} outside the record")
    for i in range(1, len(t)):
        if t[i] >= tx:
            if t[i] == t[i - 1]:
                return v[i]
            f = (tx - t[i - 1]) / (t[i] - t[i - 1])
            return v[i - 1] + f * (v[i] - v[i - 1])
    return v[-1]


def mean_between(t, v, a, b):
    """Time average of v over [a, b] (trapezoids on the samples, ends interpolated)."""
    if not (t[0] <= a < b <= t[-1]):
        raise ModelError(f"interval {a} .. {b} outside the record")
    xs = [a] + [x for x in t if a < x < b] + [b]
    ys = [value_at(t, v, x) for x in xs]
    area = sum((xs[i + 1] - xs[i]) * (ys[i] + ys[i + 1]) / 2 for i in range(len(xs) - 1))
    return area / (b - a)


def inside(values, trips):
    """True when every node lies strictly inside its window (trips: {node: (lo, hi)})."""
    return all(trips[n][0] < values[n] < trips[n][1] for n in NODES)


def transient_figures(t, vref, va, vg, trips, vdd):
    """The model's timed parameters from the tran deck's record (times in s, trips: {node:
    (lo, hi)} in V): t_start_us (from 0 to every node inside its window for good, before the
    test mode), dvref_tm, t_collapse_us (TS0's rise to VREF under r_lo's trip and VG over
    g_hi's trip for good), vref_zero, va_zero and vg_zero (at TS0's fall), t_restart_us (TS0's
    fall to every node inside for good, to the end of the record)."""
    us = 1e-6
    ok = [inside({"vref": a, "va": b, "vg": c}, trips) for a, b, c in zip(vref, va, vg)]
    ts = held_from(t, ok, 0.0, T_TM * us)
    if ts is None:
        raise ModelError("power-up: the nodes are not inside their windows before the test mode")
    dv = mean_between(t, vref, (T_TM + 8) * us, T_TS0 * us) - mean_between(t, vref, (T_TM - 8) * us, T_TM * us)
    zero = [a < trips["vref"][0] and c > trips["vg"][1] for a, c in zip(vref, vg)]
    tc = held_from(t, zero, T_TS0 * us, T_OFF * us)
    if tc is None:
        raise ModelError("zero state: VREF is not under r_lo's trip with VG over g_hi's by its end")
    tr = held_from(t, ok, T_OFF * us, t[-1])
    if tr is None:
        raise ModelError("restart: the nodes are not back inside their windows by the record's end")
    return {
        "t_start_us": ts / us,
        "dvref_tm": dv,
        "t_collapse_us": (tc - T_TS0 * us) / us,
        "vref_zero": value_at(t, vref, T_OFF * us),
        "va_zero": value_at(t, va, T_OFF * us),
        "vg_zero": value_at(t, vg, T_OFF * us),
        "t_restart_us": (tr - T_OFF * us) / us,
    }


# ---- files ------------------------------------------------------------------------------

def read_params(path):
    """{name: value} of a parameter file ("name value" lines, '#' comments); an unknown, repeated
    or missing name, or a line that is not "name value", fails."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s:
                continue
            if len(s) != 2:
                raise ModelError(f"{path}:{n}: expected 'name value'")
            if s[0] not in PARAMS:
                raise ModelError(f"{path}:{n}: unknown parameter {s[0]}")
            if s[0] in out:
                raise ModelError(f"{path}:{n}: {s[0]} given twice")
            try:
                out[s[0]] = float(s[1])
            except ValueError:
                raise ModelError(f"{path}:{n}: not a number: {s[1]!r}")
            if math.isnan(out[s[0]]) or math.isinf(out[s[0]]):
                raise ModelError(f"{path}:{n}: not a finite number")
    missing = [p for p in PARAMS if p not in out]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return out


def write_params(path, params, head):
    missing = [p for p in PARAMS if p not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as f:
        for ln in head:
            f.write(f"# {ln}\n")
        for p in PARAMS:
            f.write(f"{p} {params[p]:.9g}\n")


def read_window(path, kfrac, vdd):
    """Node values and trips from benches/window.sp's window.txt: ({node: v}, {edge: trip}).
    A trip more than 40 mV from its tap (the deck's sweep) is a failed measure."""
    try:
        vals = read_name_values(path)
    except MeasureError as e:
        raise ModelError(str(e))
    names = {"r_lo": "vref_lo", "r_hi": "vref_hi", "a_lo": "va_lo", "a_hi": "va_hi",
             "g_lo": "vg_lo", "g_hi": "vg_hi"}
    try:
        nodes = {x: vals[x] for x in NODES}
        trips = {e: vals[names[e]] for e in EDGES}
    except KeyError as e:
        raise ModelError(f"{path}: {e.args[0]} missing")
    for e in EDGES:
        if abs(trips[e] - kfrac[e] * vdd) > 0.040:
            raise ModelError(f"{path}: trip of {e} ({trips[e]:.4f} V) more than 40 mV from its "
                             f"tap ({kfrac[e] * vdd:.4f} V): a failed measure")
    return nodes, trips


# ---- ngspice ------------------------------------------------------------------------------

def env_float(name):
    if name not in os.environ:
        raise ModelError(f"{name} is not set")
    try:
        return float(os.environ[name])
    except ValueError:
        raise ModelError(f"{name} is not a number: {os.environ[name]!r}")


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ModelError(f"{path}: {e.strerror}")


def leaf_sources(netlist):
    """'bgr_core extracted, ..., win_string schematic': each subcircuit of the netlist, extracted
    when sign-off's comment line '* NAME, extracted by TOOL' names it."""
    names = re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)
    if not names:
        raise ModelError("the netlist holds no subcircuit")
    ext = set(re.findall(r"^\*\s*(\S+), extracted by ", netlist, re.M))
    return ", ".join(n + (" extracted" if n in ext else " schematic") for n in names)


def run_ngspice(folder, name, deck):
    """Writes and runs one deck; returns its log. A non-zero exit, an error line or a failed
    measure fails."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                           text=True)
    except OSError as e:
        raise ModelError(f"ngspice: {e.strerror}")
    log = p.stdout + p.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|fatal", ln, re.I)
           and not re.search(r"gmin stepping failed|source stepping failed", ln, re.I)]
    if p.returncode != 0 or bad:
        raise ModelError(f"{name}: ngspice failed (exit {p.returncode}): "
                         + (bad[0] if bad else "see " + name + ".log"))
    return log


def dc_deck(header, netlist, supplies):
    lines = ["* Thule-ref model bench: bgr in normal mode, DC sweep of temperature", header, netlist,
             f".include {ROOT}/cells/bgr.spice",
             "Vdd vdd 0 dc {vdd}",
             "Xdut vdd 0 vref va vg tm ts0 men ibn bgr",
             "Rtm tm 0 1k", "Rts0 ts0 0 1k", "Rmen men 0 1k",
             # tight tolerances: at the defaults VREF moved by up to 0.5 mV at a point of the
             # sweep with the path that reached it; at these, by under 0.01 mV
             ".options reltol=1e-5 vntol=1e-7",
             ".nodeset v(vref)=1.0 v(xdut.vb)=0.7 v(va)=0.7 v(vg)={vdd-1.25} v(xdut.opp)=0.41 "
             "v(xdut.opnt)=0.41 v(xdut.opn)=0.41",
             ".save v(vref) v(va) v(vg)",
             ".control", "set num_threads=1"]
    for i, u in enumerate(supplies):
        lines += [f"alter vdd dc = {u}", f"dc temp {SWEEP_TEMPS[0]} {SWEEP_TEMPS[-1]} 5",
                  f"wrdata dc_{i}.dat v(vref) v(va) v(vg)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# benches/window.sp places each node's ramps about its edges' design fractions of VDD; the model
# places them about the fractions that the string's unit counts give (kfrac), so that the trips
# of the string as it stands are measured even where a tap has moved.
WINDOW_RAMP = {"Vsr": ("r_lo", "0.45", "r_hi", "0.68"), "Vsa": ("a_lo", "0.22", "a_hi", "0.56"),
               "Vsg": ("g_lo", "0.12", "g_hi", "0.53")}


def window_deck(header, netlist, kfrac):
    text = read_text(os.path.join(ROOT, "benches", "window.sp")).replace("$ROOT", ROOT)
    lines = text.split("\n")
    for name, (lo, klo, hi, khi) in WINDOW_RAMP.items():
        idx = [i for i, ln in enumerate(lines) if ln.split()[:1] == [name]]
        if len(idx) != 1 or f"{{{klo}*vdd" not in lines[idx[0]] or f"{{{khi}*vdd" not in lines[idx[0]]:
            raise ModelError(f"benches/window.sp: ramp {name} not as expected")
        i = idx[0]
        lines[i] = (lines[i].replace(f"{{{klo}*vdd", f"{{{kfrac[lo]:.6g}*vdd")
                    .replace(f"{{{khi}*vdd", f"{{{kfrac[hi]:.6g}*vdd"))
    title, rest = lines[0], "\n".join(lines[1:])
    return f"{title}\n{header}\n{netlist}\n{rest}"


def tran_deck(header, netlist):
    e = 0.005  # 5 ns edges
    return "\n".join([
        "* Thule-ref model bench: power-up, test mode, zero state and restart of bgr with its monitor",
        header, netlist,
        f".include {ROOT}/cells/bgr.spice",
        f".include {ROOT}/cells/monitor.spice",
        f".include {ROOT}/cells/thule.spice",
        f"Vdd vdd 0 pwl(0 0 {T_RAMP}u {{vdd}})",
        "* HC low: the high-edge check moves the string's taps, not the nodes this deck fits",
        "Xana vdd 0 vref r_lo r_hi a_lo a_hi g_lo g_hi men tm ts0 0 thule_analog",
        "* the monitors on from the start; TM and TS0 from the sequencer through 1 kohm, 5 ns edges",
        "Rmen men vdd 1k",
        f"Vtm tm0 0 pwl(0 0 {T_TM}u 0 {T_TM + e}u {{vdd}} {T_OFF}u {{vdd}} {T_OFF + e}u 0)",
        "Rtm tm0 tm 1k",
        f"Vts ts00 0 pwl(0 0 {T_TS0}u 0 {T_TS0 + e}u {{vdd}} {T_OFF}u {{vdd}} {T_OFF + e}u 0)",
        "Rts0 ts00 ts0 1k",
        "Cload vref 0 2p",
        "* the bits drive the sequencer's synchroniser inputs: about 5 fF each",
        "Cb1 r_lo 0 5f", "Cb2 r_hi 0 5f", "Cb3 a_lo 0 5f", "Cb4 a_hi 0 5f", "Cb5 g_lo 0 5f",
        "Cb6 g_hi 0 5f",
        ".save v(vref) v(xana.va) v(xana.vg)",
        f".tran 0.1u {T_END}u 0 0.2u",
        ".control", "set num_threads=1", "run",
        "wrdata tran.dat v(vref) v(xana.va) v(xana.vg)",
        ".endc", ".end"]) + "\n"


def sweep_supplies(vdd):
    """The DC sweeps' supplies: both ends and the corner's own, each once, in order."""
    out = []
    for u in (SUPPLY_ENDS[0], vdd, SUPPLY_ENDS[1]):
        if all(abs(u - x) > 1e-9 for x in out):
            out.append(u)
    return out


def read_sweeps(folder, supplies):
    """{(vdd, temp): {node: v}} from the dc deck's files; the sweep must be on the grid and the
    core in its working state (VREF within 0.5 to 1.5 V) at every point."""
    out = {}
    for i, u in enumerate(supplies):
        try:
            temps, cols = read_wrdata(os.path.join(folder, f"dc_{i}.dat"), 3)
        except MeasureError as e:
            raise ModelError(str(e))
        if len(temps) != len(SWEEP_TEMPS) or any(abs(a - b) > 1e-6 for a, b in zip(temps, SWEEP_TEMPS)):
            raise ModelError(f"dc_{i}.dat: not the sweep -40 .. 105 C every 5 C")
        for j, tc in enumerate(SWEEP_TEMPS):
            v = {n: cols[k][j] for k, n in enumerate(NODES)}
            if not 0.5 < v["vref"] < 1.5:
                raise ModelError(f"dc sweep at {u} V, {tc} C: VREF = {v['vref']:.4f} V, off the "
                                 "working state")
            out[(u, tc)] = v
    return out


def fit(sweeps, kfrac, trips, tran, vdd):
    """The model's parameters from the sweeps, the trips at the corner's supply `vdd` and the
    transient figures. Returns (params, the fitted keys)."""
    keys = [k for k in sweeps if k[0] in SUPPLY_ENDS and k[1] in FIT_TEMPS]
    params = {}
    for n in NODES:
        coef = fit_node([(k[1], k[0], sweeps[k][n]) for k in keys])
        for c, v in zip(("v27", "a1", "a2", "s"), coef):
            params[f"{n}_{c}"] = v
    for e in EDGES:
        params[f"k_{e}"] = kfrac[e]
        params[f"os_{e}"] = trips[e] - kfrac[e] * vdd
    for p in ("t_collapse_us", "vref_zero", "va_zero", "t_restart_us", "t_start_us", "dvref_tm"):
        params[p] = tran[p]
    return params, keys


# ---- Icarus -----------------------------------------------------------------------------

def run_icarus(folder, params_file, vdd, temp_c, points=None, margins=False, selftest=False,
               draws=None):
    """Compiles and runs model/tb_model.sv; returns its output lines. A failed compile, a
    non-zero exit, a fatal or a missing 'end' fails."""
    vvp = os.path.join(folder, "tb_model.vvp")
    src = [os.path.join(ROOT, "model", "thule_model.sv"), os.path.join(ROOT, "model", "tb_model.sv"),
           os.path.join(ROOT, "rtl", "thule_seq.sv")]
    try:
        p = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
        if p.returncode != 0:
            raise ModelError("iverilog: " + (p.stderr.strip().splitlines() or ["failed"])[0])
        args = ["vvp", "-n", vvp, f"+params={params_file}", f"+vdd={vdd}", f"+temp={temp_c}"]
        if points:
            args.append(f"+points={points}")
        if margins:
            args.append("+margins")
        if selftest:
            args.append("+selftest")
        if draws:
            args.append(f"+draws={draws}")
        p = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    except OSError as e:
        raise ModelError(f"Icarus: {e.strerror}")
    out = p.stdout.splitlines()
    with open(os.path.join(folder, "icarus.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or any("fatal" in ln.lower() for ln in out) or "end" not in out:
        tail = (p.stdout + p.stderr).strip().splitlines()
        raise ModelError("Icarus run failed" + (": " + tail[-1] if tail else ""))
    return out


def parse_icarus(lines):
    """(points {(vdd, temp): {node: v}}, margins {vdd: v}, selftest (pass, t_done_us, margin) or
    None, draws [(pass, margin)])."""
    pts, mrg, st, draws = {}, {}, None, []
    for ln in lines:
        s = ln.split()
        if not s:
            continue
        try:
            if s[0] == "point" and len(s) == 6:
                pts[(round(float(s[1]), 4), round(float(s[2]), 2))] = {
                    "vref": float(s[3]), "va": float(s[4]), "vg": float(s[5])}
            elif s[0] == "margin" and len(s) == 3:
                mrg[round(float(s[1]), 4)] = float(s[2])
            elif s[0] == "selftest" and len(s) == 4:
                st = (int(s[1]), float(s[2]), float(s[3]))
            elif s[0] == "draw" and len(s) == 4:
                if int(s[1]) != len(draws):
                    raise ModelError(f"Icarus: draw {s[1]} out of order")
                draws.append((int(s[2]), float(s[3])))
        except ValueError:
            raise ModelError(f"Icarus: garbled line: {ln}")
    return pts, mrg, st, draws


# ---- the bench ----------------------------------------------------------------------------

class Corner:
    """What a sign-off command bench is handed: the corner, its header and netlist."""

    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        if not self.name:
            raise ModelError("SIGNOFF_CORNER is not set")
        self.vdd = env_float("SIGNOFF_VDD")
        self.temp = env_float("SIGNOFF_TEMP")
        for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(v):
                raise ModelError(f"{v} is not set")
        self.header = read_text(os.environ["SIGNOFF_HEADER"])
        self.netlist = read_text(os.environ["SIGNOFF_NETLIST"])
        self.dir = os.environ["SIGNOFF_DIR"]
        os.makedirs(self.dir, exist_ok=True)
        self.sources = leaf_sources(self.netlist)


def nominal_fit(c, folder):
    """Runs the three decks at corner c in folder; returns (params, fitted keys, sweeps,
    supplies, trips {node: (lo, hi)}, tran figures, window nodes)."""
    kfrac = edge_fractions(read_text(os.path.join(ROOT, "cells", "win_string.spice")),
                           read_text(os.path.join(ROOT, "cells", "monitor.spice")))
    supplies = sweep_supplies(c.vdd)
    run_ngspice(folder, "dc", dc_deck(c.header, c.netlist, supplies))
    sweeps = read_sweeps(folder, supplies)
    run_ngspice(folder, "window", window_deck(c.header, c.netlist, kfrac))
    wnodes, trips = read_window(os.path.join(folder, "window.txt"), kfrac, c.vdd)
    run_ngspice(folder, "tran", tran_deck(c.header, c.netlist))
    try:
        t, (vref, va, vg) = read_wrdata(os.path.join(folder, "tran.dat"), 3)
    except MeasureError as e:
        raise ModelError(str(e))
    wtrips = {n: (trips[NODE_EDGE[n] + "_lo"], trips[NODE_EDGE[n] + "_hi"]) for n in NODES}
    tran = transient_figures(t, vref, va, vg, wtrips, c.vdd)
    params, keys = fit(sweeps, kfrac, trips, tran, c.vdd)
    return params, keys, sweeps, supplies, wtrips, tran, wnodes


def fit_note(keys, supplies, vdd):
    ft = sorted({k[1] for k in keys})
    fs = sorted({k[0] for k in keys})
    other = [u for u in supplies if u not in fs]
    return (f"# fit at {', '.join(f'{x:g}' for x in ft)} C and {', '.join(f'{u:g}' for u in fs)} V; "
            f"compared at every 5 C from -40 to 105 C at {', '.join(f'{u:g}' for u in supplies)} V"
            + (f" (the corner's own {', '.join(f'{u:g}' for u in other)} V in no fit)" if other
               else f" (the corner's own {vdd:g} V is a supply end, in the fit; the other 25 "
                    "temperatures in no fit)"))


def params_head(c, extra=()):
    return ([f"Real-number model parameters of Thule-ref at corner {c.name} ({c.vdd:g} V, "
             f"{c.temp:g} C), generated by tools/model.py (the model bench) from block "
             "simulations at that corner.",
             f"Cells simulated: {c.sources}."] + list(extra))


def main():
    try:
        c = Corner()
        params, keys, sweeps, supplies, wtrips, tran, wnodes = nominal_fit(c, c.dir)
        pfile = os.path.join(c.dir, "model_params.txt")
        write_params(pfile, params, params_head(c))
        case = os.environ.get("THULE_MODEL_CASE")
        if case:
            write_params(case, params, params_head(c, [
                f"Written for the logic bench by: THULE_MODEL_CASE={case} signoff sim "
                f"signoff/thule.toml model --corner {c.name}",
                "Do not edit: rerun that command to remake it."]))
        ptsfile = os.path.join(c.dir, "points.txt")
        with open(ptsfile, "w") as f:
            for (u, tc) in sorted(sweeps):
                f.write(f"{u} {tc}\n")
        lines = run_icarus(c.dir, pfile, c.vdd, c.temp, points=ptsfile, margins=True, selftest=True)
        pts, mrg, st, _ = parse_icarus(lines)
        tr = {(round(u, 4), round(float(tc), 2)): v for (u, tc), v in sweeps.items()}
        errs = {}
        for n in NODES:
            errs[n] = worst_error({k: v[n] for k, v in pts.items()}, {k: v[n] for k, v in tr.items()})
        if set(mrg) != {1.62, 1.98} or st is None:
            raise ModelError("Icarus: margins or the self-test missing from its output")
    except ModelError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print(f"# cells: {c.sources}")
    print(fit_note(keys, supplies, c.vdd))
    e, (u, tc) = errs["vref"]
    print(f"# largest VREF error at {u:g} V, {tc:g} C")
    print(f"err_mv = {e * 1e3:.4g}")
    print(f"err_va_mv = {errs['va'][0] * 1e3:.4g}")
    print(f"err_vg_mv = {errs['vg'][0] * 1e3:.4g}")
    print(f"margin_mv = {min(mrg.values()) * 1e3:.4g}")
    print(f"margin_162_mv = {mrg[1.62] * 1e3:.4g}")
    print(f"margin_198_mv = {mrg[1.98] * 1e3:.4g}")
    print(f"pass = {st[0]}")
    print(f"t_done_us = {st[1]:.4g}")
    for p in ("t_start_us", "t_collapse_us", "t_restart_us"):
        print(f"{p} = {tran[p]:.4g}")
    print(f"dvref_tm_mv = {tran['dvref_tm'] * 1e3:.4g}")
    print(f"vref_zero_v = {tran['vref_zero']:.4g}")
    print(f"vg_zero_v = {tran['vg_zero']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
