#!/usr/bin/env python3
"""Measurements of Thule-ref's benches that a deck cannot print directly.

Each bench writes its waveform with ngspice's `wrdata` into its run folder ($SIGNOFF_DIR);
this script reads it and prints figures as `name = number` lines. Every function raises
MeasureError on a missing, short or garbled input, and the command then exits non-zero,
so a figure is never printed from data that was not there.

    measure.py tc      [--dir D]   box temperature coefficient of VREF          -> tc_ppm
    measure.py startup [--dir D]   start-up, bias settling, peak after the ramp -> t_start_us, t_bias_us, vref_peak_v, ...
    measure.py psrr    [--dir D]   supply rejection at 10 kHz, VREF leg's own   -> psrr_10k_db, psrr_leg_10k_db
    measure.py loop    [--dir D]   phase margin and crossover of the loop gain  -> pm_deg, ugf_khz, ...
    measure.py window  [--dir D]   comparator trip points and window margin     -> margin_mv, ...
"""
import argparse
import math
import os
import sys


class MeasureError(Exception):
    """An input that cannot give a figure: missing, short, garbled or out of range."""


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file holding `ncols` vectors.

    wrdata writes, per row, the scale and the value of each vector in turn (2 * ncols columns;
    a complex vector gives scale, real and imaginary part). Returns the scale and the value
    columns, as lists of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            try:
                vals = [float(x) for x in s]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}")
            if len(vals) != 2 * ncols:
                raise MeasureError(f"{path}:{n}: {len(vals)} columns, expected {2 * ncols}")
            rows.append(vals)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    x = [r[0] for r in rows]
    cols = [[r[2 * i + 1] for r in rows] for i in range(ncols)]
    for v in [x] + cols:
        if any(math.isnan(a) or math.isinf(a) for a in v):
            raise MeasureError(f"{path}: NaN or infinity in the data")
    return x, cols


def box_tc_ppm(temps, values):
    """Box-method temperature coefficient: (max - min) / (mean x (Tmax - Tmin)), in ppm/C."""
    if len(temps) != len(values) or len(temps) < 2:
        raise MeasureError("temperature and value lists differ in length or are too short")
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("no temperature span")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasureError("mean output is not positive")
    return (max(values) - min(values)) / (mean * span) * 1e6


def crossing(x, y, level, rising=True, after=None):
    """First x at which y crosses `level` in the given direction (linear interpolation),
    at or after x = `after`. None when it never does."""
    for i in range(1, len(x)):
        if after is not None and x[i - 1] < after:
            continue
        a, b = y[i - 1], y[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            return x[i - 1] + (level - a) * (x[i] - x[i - 1]) / (b - a)
    return None


def settle_time(t, v, t0, tol, final=None):
    """Time from t0 until v enters the band final*(1 -/+ tol) for good.

    `final` defaults to the last sample. Returns 0 when v is already inside from t0 on.
    Raises MeasureError when t0 lies outside the record."""
    if not t or t0 < t[0] or t0 > t[-1]:
        raise MeasureError("t0 outside the record")
    if final is None:
        final = v[-1]
    band = abs(final) * tol
    last_out = None
    for ti, vi in zip(t, v):
        if ti >= t0 and abs(vi - final) > band:
            last_out = ti
    if last_out is None:
        return 0.0
    if last_out >= t[-1]:
        raise MeasureError("the signal is outside its band at the end of the record")
    # the sample after last_out is inside: settle at that sample
    idx = t.index(last_out)
    return t[idx + 1] - t0


def interp_log(f, y, f0):
    """y at frequency f0, interpolated linearly in log f."""
    for i in range(1, len(f)):
        if f[i - 1] <= f0 <= f[i]:
            a, b = math.log10(f[i - 1]), math.log10(f[i])
            w = 0.0 if b == a else (math.log10(f0) - a) / (b - a)
            return y[i - 1] + w * (y[i] - y[i - 1])
    raise MeasureError(f"{f0} Hz outside the sweep {f[0]} .. {f[-1]} Hz")


def psrr_db(f, out_re, out_im, f0=10e3):
    """Supply rejection in dB at f0 from the output's response to a 1 V AC supply."""
    mag = [math.hypot(a, b) for a, b in zip(out_re, out_im)]
    if any(m <= 0 for m in mag):
        raise MeasureError("zero response: the output is not connected to the supply")
    db = [-20 * math.log10(m) for m in mag]
    return interp_log(f, db, f0)


def _unwrapped_phase(t_re, t_im):
    ph, prev = [], None
    for a, b in zip(t_re, t_im):
        p = math.degrees(math.atan2(b, a))
        if prev is not None:
            while p - prev > 180:
                p -= 360
            while p - prev < -180:
                p += 360
        ph.append(p)
        prev = p
    return ph


def _at_log(f, y, fx):
    """y at frequency fx, linear in log f; fx must lie inside the sweep."""
    if not f[0] <= fx <= f[-1]:
        raise MeasureError(f"{fx:g} Hz lies outside the sweep")
    for i in range(1, len(f)):
        if f[i] >= fx:
            w = (math.log10(fx) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
            return y[i - 1] + w * (y[i] - y[i - 1])
    return y[-1]


def loop_margin(f, t_re, t_im):
    """Phase margin and crossover of a return ratio T (T(0) > 0 for negative feedback).

    Returns (pm_deg, f_cross, dc_gain_db). PM = 180 + arg T at the first frequency where
    |T| falls through 1, with arg T unwrapped from its low-frequency value."""
    if t_re[0] <= 0:
        raise MeasureError("T(0) is not positive: the loop is not negative feedback")
    ph = _unwrapped_phase(t_re, t_im)
    db = [20 * math.log10(math.hypot(a, b)) for a, b in zip(t_re, t_im)]
    fc = None
    for i in range(1, len(f)):
        if db[i - 1] >= 0 > db[i]:
            a, b = math.log10(f[i - 1]), math.log10(f[i])
            w = db[i - 1] / (db[i - 1] - db[i])
            fc = 10 ** (a + w * (b - a))
            pc = ph[i - 1] + w * (ph[i] - ph[i - 1])
            break
    if fc is None:
        raise MeasureError("|T| never falls through 0 dB in the sweep")
    return 180.0 + pc, fc, db[0]


def gain_margin(f, t_re, t_im):
    """-|T| in dB where the unwrapped arg T first falls through -180 deg; None if it never does."""
    ph = _unwrapped_phase(t_re, t_im)
    db = [20 * math.log10(math.hypot(a, b)) for a, b in zip(t_re, t_im)]
    for i in range(1, len(f)):
        if ph[i - 1] > -180 >= ph[i]:
            w = (ph[i - 1] + 180) / (ph[i - 1] - ph[i])
            return -(db[i - 1] + w * (db[i] - db[i - 1]))
    return None


def window_margin(nodes, trips):
    """Least distance of each node inside its window's actual trip points, in volts.

    nodes: {name: value}; trips: {name: (low_trip, high_trip)}. A node outside its window
    gives a negative margin. Every node must have both trips."""
    if not nodes:
        raise MeasureError("no nodes")
    worst = None
    for name, v in nodes.items():
        if name not in trips or None in trips[name]:
            raise MeasureError(f"node {name}: trip point missing")
        lo, hi = trips[name]
        m = min(v - lo, hi - v)
        worst = m if worst is None else min(worst, m)
    return worst


# ---- commands: each reads the files its bench writes -------------------------------------

def cmd_tc(d):
    t, (v,) = read_wrdata(os.path.join(d, "tc.dat"), 1)
    if min(v) < 0.5:
        raise MeasureError("VREF under 0.5 V somewhere in the sweep: the core is not running")
    print(f"tc_ppm = {box_tc_ppm(t, v):.4g}")
    print(f"vref_min_v = {min(v):.5g}")
    print(f"vref_max_v = {max(v):.5g}")


# The op-amp's beta-multiplier bias sets VRB = n * (kT/q) * ln(8) across its resistor: 75 mV at
# 27 C on the schematic at tt (n about 1.4), proportional to absolute temperature.
VRB_27C_V = 0.075
BIAS_TOL = 0.25  # a bias within 25% of its design value at the run's temperature is running


def bias_design_v(temp_c):
    return VRB_27C_V * (temp_c + 273.15) / 300.15


def cmd_startup(d, temp_c=None):
    # columns: vdd, vref, vrb (the bias resistor's voltage: the bias current times R)
    if temp_c is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("no temperature: SIGNOFF_TEMP is not set")
        try:
            temp_c = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}")
    t, (vdd, vref, vrb) = read_wrdata(os.path.join(d, "startup.dat"), 3)
    t0 = crossing(t, vdd, 1.62, rising=True)
    if t0 is None:
        raise MeasureError("the supply never reaches 1.62 V")
    # The final values must be right, or the settling times mean nothing: a core stuck at a
    # wrong level settles quickly to it. VREF outside 0.94 .. 1.06 V, or a bias more than 25%
    # from its design value, is a failed start-up: its time is reported as the whole record.
    vref_final, vrb_final = vref[-1], vrb[-1]
    bias_err = (vrb_final / bias_design_v(temp_c) - 1.0) * 100.0
    print(f"vref_final_v = {vref_final:.5g}")
    # design review R12: VREF feeds the transceiver's regulators, so its largest value on the
    # way up (the whole record: the ramp and the settling) must stay under the window's top.
    print(f"vref_peak_v = {max(vref):.5g}")
    print(f"vrb_final_v = {vrb_final:.5g}")
    print(f"bias_err_pct = {bias_err:.4g}")
    span = t[-1] - t0
    if 0.94 <= vref_final <= 1.06:
        ts = settle_time(t, vref, t0, 0.01)
    else:
        ts = span
    if abs(bias_err) <= BIAS_TOL * 100.0:
        tb = settle_time(t, vrb, t0, 0.05)
    else:
        tb = span
    print(f"t_start_us = {ts * 1e6:.4g}")
    print(f"t_bias_us = {tb * 1e6:.4g}")


def cmd_psrr(d):
    f, (vre, vim) = read_wrdata(os.path.join(d, "psrr.dat"), 2)
    print(f"psrr_10k_db = {psrr_db(f, vre, vim):.4g}")
    print(f"psrr_dc_db = {psrr_db(f, vre, vim, f[0]):.4g}")
    f, (lre, lim) = read_wrdata(os.path.join(d, "psrr_leg.dat"), 2)
    print(f"psrr_leg_10k_db = {psrr_db(f, lre, lim):.4g}")


def cmd_loop(d):
    for name, tag in (("loop.dat", ""), ("loop_test.dat", "_test")):
        f, (tre, tim) = read_wrdata(os.path.join(d, name), 2)
        pm, fc, g0 = loop_margin(f, tre, tim)
        db = [20 * math.log10(math.hypot(a, b)) for a, b in zip(tre, tim)]
        print(f"pm{tag}_deg = {pm:.4g}")
        print(f"ugf{tag}_khz = {fc / 1e3:.4g}")
        print(f"gain{tag}_db = {g0:.4g}")
        print(f"loopgain{tag}_10k_db = {_at_log(f, db, 1e4):.4g}")
        gm = gain_margin(f, tre, tim)
        if gm is None:
            print(f"# gain margin{tag}: arg T stays above -180 deg over the sweep")
        else:
            print(f"gain_margin{tag}_db = {gm:.4g}")


def read_name_values(path):
    """{name: value} from a file of "name value" lines (blank lines allowed), such as the
    window bench's window.txt; a missing file or any other line fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    vals = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != 2:
                raise MeasureError(f"{path}:{n}: expected 'name value'")
            try:
                vals[s[0]] = float(s[1])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {s[1]!r}")
    return vals


def cmd_window(d):
    # window.txt: the node values and each edge's trip, written by the deck
    path = os.path.join(d, "window.txt")
    vals = read_name_values(path)
    names = ("vref", "va", "vg")
    try:
        nodes = {k: vals[k] for k in names}
        trips = {k: (vals[k + "_lo"], vals[k + "_hi"]) for k in names}
    except KeyError as e:
        raise MeasureError(f"{path}: {e.args[0]} missing")
    for k in names:
        lo, hi = trips[k]
        print(f"margin_{k}_lo_mv = {(nodes[k] - lo) * 1e3:.4g}")
        print(f"margin_{k}_hi_mv = {(hi - nodes[k]) * 1e3:.4g}")
    print(f"margin_mv = {window_margin(nodes, trips) * 1e3:.4g}")


COMMANDS = {"tc": cmd_tc, "startup": cmd_startup, "psrr": cmd_psrr, "loop": cmd_loop,
            "window": cmd_window}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("what", choices=sorted(COMMANDS))
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    a = p.parse_args(argv)
    if not a.dir:
        p.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        COMMANDS[a.what](a.dir)
    except MeasureError as e:
        print(f"measure {a.what}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
