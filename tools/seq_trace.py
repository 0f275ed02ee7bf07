#!/usr/bin/env python3
"""Cycle-by-cycle comparison of the sequencer's flip-flops in transistors with its Icarus run.

Reads the transistor run's record (benches/seq_trace.sp's seqtrace.dat: a header "time
v(xseq.NAME) ...", then rows of numbers on a fixed time grid) and the Icarus trace of the same
netlist and stimulus (tests/rtl/tb_seq_trace.sv: a header "trace time_us NAME ...", then one
"q TIME_US BIT ..." line per cycle). At each time of the Icarus trace it reads every flip-flop's
Q in the transistor record at that grid point as 1 above 0.7 VDD, 0 below 0.3 VDD and x between,
and compares it with the Icarus bit. Nets are matched by name: the netlist's X_q (an output's
flip-flop, before its buffer) is the Verilog output X, and NAME_K is NAME[K].

Prints: cycles (times compared), nodes, mismatches (node-cycles that differ) and, when there is
one, first_mismatch_us and the nodes that differ there; exits 1 on any mismatch, 2 on an input
that is missing, garbled, or does not hold every node at every time.
Standard library only.
"""
import argparse
import re
import sys


class TraceError(Exception):
    pass


def verilog_name(spice_name):
    """'v(xseq.busy_q)' -> 'busy', 'v(xseq.cnt_3)' -> 'cnt[3]' (lower case)."""
    m = re.fullmatch(r"v\(xseq\.([a-z0-9_]+)\)", spice_name.lower())
    if not m:
        raise TraceError(f"spice record: column {spice_name} is not a node of xseq")
    n = m.group(1)
    if n.endswith("_q"):
        return n[:-2]
    k = re.fullmatch(r"(.+)_(\d+)", n)
    return f"{k.group(1)}[{k.group(2)}]" if k else n


def read_spice(text):
    """(names, {time_us: [volts]}) of the record."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise TraceError("spice record: empty")
    head = lines[0].split()
    if head[0].lower() != "time" or len(head) < 2:
        raise TraceError("spice record: no header 'time v(...) ...'")
    names = [verilog_name(h) for h in head[1:]]
    rows = {}
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != len(head):
            raise TraceError(f"spice record: a row of {len(f)} fields, {len(head)} expected")
        try:
            v = [float(x) for x in f]
        except ValueError:
            raise TraceError(f"spice record: garbled row: {ln[:60]}")
        rows[round(v[0] * 1e6, 3)] = v[1:]
    if not rows:
        raise TraceError("spice record: no rows")
    return names, rows


def read_icarus(text):
    """(names, [(time_us, [bit chars])])."""
    names, samples = None, []
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0] == "trace":
            if f[1:2] != ["time_us"]:
                raise TraceError("icarus trace: header without time_us")
            names = [n.lower() for n in f[2:]]
        elif f[0] == "q":
            if names is None:
                raise TraceError("icarus trace: a sample before the header")
            if len(f) != len(names) + 2 or any(b not in ("0", "1", "x", "z") for b in f[2:]):
                raise TraceError(f"icarus trace: garbled sample: {ln[:60]}")
            try:
                t = round(float(f[1]), 3)
            except ValueError:
                raise TraceError(f"icarus trace: garbled time: {f[1]}")
            samples.append((t, f[2:]))
    if names is None or not samples:
        raise TraceError("icarus trace: no header or no sample")
    return names, samples


def level(v, vdd):
    return "1" if v > 0.7 * vdd else "0" if v < 0.3 * vdd else "x"


def compare(spice_text, icarus_text, vdd=1.8):
    """(cycles, nodes, mismatches, first (time_us, [nodes]) or None)."""
    s_names, rows = read_spice(spice_text)
    i_names, samples = read_icarus(icarus_text)
    if sorted(s_names) != sorted(i_names) or len(set(s_names)) != len(s_names):
        missing = sorted(set(i_names) ^ set(s_names))
        raise TraceError(f"the two runs trace different nodes: {missing}")
    col = {n: k for k, n in enumerate(s_names)}
    mism, first = 0, None
    for t, bits in samples:
        if t not in rows:
            raise TraceError(f"spice record: no grid point at {t} us")
        v = rows[t]
        bad = [n for n, b in zip(i_names, bits) if level(v[col[n]], vdd) != b]
        mism += len(bad)
        if bad and first is None:
            first = (t, bad)
    return len(samples), len(i_names), mism, first


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spice", required=True, help="seqtrace.dat of benches/seq_trace.sp")
    ap.add_argument("--icarus", required=True, help="output of tests/rtl/tb_seq_trace.sv")
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args(argv)
    try:
        with open(a.spice) as f:
            st = f.read()
        with open(a.icarus) as f:
            it = f.read()
        cycles, nodes, mism, first = compare(st, it, a.vdd)
    except (OSError, TraceError) as e:
        print(f"seq_trace: {e}", file=sys.stderr)
        return 2
    print(f"cycles = {cycles}")
    print(f"nodes = {nodes}")
    print(f"mismatches = {mism}")
    if first:
        print(f"first_mismatch_us = {first[0]}")
        print(f"first_mismatch_nodes = {' '.join(first[1])}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
