#!/usr/bin/env python3
"""Write the README's table of results from one sign-off run.

    results.py --values build/signoff/thule/spec/values.csv --readme README.md --run "NAME"

Reads every row's limits from the configuration (signoff/thule.toml and the files it includes)
and every figure that the run recorded (spec/values.csv: row, where, value, unit, netlist).
For each row it picks the worst value (the least for a lower limit, the greatest for an upper
one, the farthest past either for a range) and writes one table line: row, limit, worst value,
where, count of values, what was simulated, and met or missed. Rows with no value say so.
With --cases it also lists every value of every row, met or missed (the crossings' record).
The table replaces the text between the README's markers
<!-- results:begin --> and <!-- results:end -->, under a line naming the run.

A missing file, a row of values.csv that can't be read, or a README without both markers ends
the run with a message and exit status 1.
"""
import argparse
import csv
import os
import sys
import tomllib

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


class ResultsError(Exception):
    pass


def load_rows(config):
    """[(name, min, max, unit, stretch)] from the configuration and its includes, in order."""
    rows, seen = [], set()

    def walk(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise ResultsError(f"{path}: {e}")
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            walk(p)
        for r in data.get("spec", []):
            rows.append((r["name"], r.get("min"), r.get("max"), r.get("unit", ""),
                         bool(r.get("stretch", False))))

    walk(config)
    return rows


def load_values(path):
    """{row: [(where, value, unit, netlist)]}."""
    if not os.path.isfile(path):
        raise ResultsError(f"{path}: missing")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise ResultsError(f"{path}: expected the columns {', '.join(sorted(need))}")
        for n, r in enumerate(rd, 2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{n}: value {r['value']!r} is not a number")
            out.setdefault(r["row"], []).append((r["where"], v, r["unit"], r["netlist"]))
    return out


def worst(values, lo, hi):
    """The value that is worst against the limits: (where, value, ...) of values."""
    if not values:
        raise ResultsError("no values")
    if lo is not None and hi is not None:
        # distance inside the range; the smallest (most negative when outside) is the worst
        return min(values, key=lambda x: min(x[1] - lo, hi - x[1]))
    if lo is not None:
        return min(values, key=lambda x: x[1])
    if hi is not None:
        return max(values, key=lambda x: x[1])
    raise ResultsError("a row with no limit")


def met(v, lo, hi):
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def limit_text(lo, hi, unit):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{u}"
    return f">= {lo:g}{u}" if lo is not None else f"<= {hi:g}{u}"


def table(rows, values):
    lines = ["| row | limit | worst | where | values | netlist | result |",
             "|---|---|---|---|---|---|---|"]
    for name, lo, hi, unit, stretch in rows:
        vals = values.get(name, [])
        tag = " (stretch)" if stretch else ""
        if not vals:
            lines.append(f"| {name}{tag} | {limit_text(lo, hi, unit)} | none | | 0 | | no value |")
            continue
        w = worst(vals, lo, hi)
        bad = sum(not met(v[1], lo, hi) for v in vals)
        res = "met" if bad == 0 else f"missed ({bad} of {len(vals)} outside)"
        nets = "/".join(sorted({v[3] for v in vals}))
        lines.append(f"| {name}{tag} | {limit_text(lo, hi, unit)} | {w[1]:.4g} {w[2]} | {w[0]} "
                     f"| {len(vals)} | {nets} | {res} |")
    return "\n".join(lines)


def cases(rows, values):
    """Every value of every row, one line each, in the run's order: where, value, met or missed."""
    lines = ["| row | where | value | netlist | result |", "|---|---|---|---|---|"]
    for name, lo, hi, unit, stretch in rows:
        for where, v, u, net in values.get(name, []):
            res = "met" if met(v, lo, hi) else "missed"
            lines.append(f"| {name} | {where} | {v:.4g} {u} | {net} | {res} |")
    return "\n".join(lines)


def replace_block(text, block):
    a, b = text.find(BEGIN), text.find(END)
    if a < 0 or b < 0 or b < a:
        raise ResultsError("the README lacks the results markers")
    return text[:a + len(BEGIN)] + "\n" + block + "\n" + text[b:]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--config", default="signoff/thule.toml")
    p.add_argument("--values", default="build/signoff/thule/spec/values.csv")
    p.add_argument("--readme", default="README.md")
    p.add_argument("--run", required=True, help="words naming the run that made the figures")
    p.add_argument("--cases", action="store_true", help="also list every value of every row")
    a = p.parse_args(argv)
    try:
        rows = load_rows(a.config)
        values = load_values(a.values)
        with open(a.readme) as f:
            text = f.read()
        block = (f"Generated by tools/results.py from {a.run}; every figure is from the "
                 f"netlist named in its line.\n\n" + table(rows, values))
        if a.cases:
            block += "\n\nEvery figure of the run:\n\n" + cases(rows, values)
        text = replace_block(text, block)
    except (OSError, ResultsError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    with open(a.readme, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
