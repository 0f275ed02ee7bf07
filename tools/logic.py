#!/usr/bin/env python3
"""The sequencer's logic bench and reset test, in Icarus: a sign-off command bench.

    python3 tools/logic.py [--out DIR]

1. The logic bench (tests/rtl/tb_thule_logic.sv): rtl/thule_seq.sv around the real-number
   model (model/thule_model.sv) with the five corners' parameters (tests/cases/model_*.txt).
   Its closing lines give the cases run, the listed misses and the failures.
2. The reset test (tests/rtl/tb_thule_reset.sv), every flip-flop starting unknown: on the RTL
   and on the synthesised netlist (build/seq/thule_seq.v, made by `make seq`, with the kit's
   functional Verilog models of sky130_fd_sc_hd), each with START low and with START high at
   reset release: four simulations, each closing with "reset_unknowns = N".

Prints bench_cases, bench_misses, bench_failures and reset_unknowns (the sum over the four
reset simulations). Works in $SIGNOFF_DIR (or --out). A compile error, a simulation that stops
with an error, a missing closing line or a line that can't be read ends the run with a message
and exit status 1, and no figure is printed.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class LogicError(Exception):
    pass


def closing_figures(log, names):
    """{name: int} from lines "name = N" of a simulation log; every name must appear once."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in out:
            raise LogicError(f"{m.group(1)} printed twice")
        try:
            out[m.group(1)] = int(m.group(2))
        except ValueError:
            raise LogicError(f"{m.group(1)}: not a count: {m.group(2)!r}")
        if out[m.group(1)] < 0:
            raise LogicError(f"{m.group(1)}: negative count {out[m.group(1)]}")
    missing = [n for n in names if n not in out]
    if missing:
        raise LogicError(f"no closing line for {', '.join(missing)}")
    return out


def run(cmd, cwd, log_name):
    """Runs cmd in cwd, writes its output to log_name there; returns the output."""
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=600)
    with open(os.path.join(cwd, log_name), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        raise LogicError(f"{' '.join(cmd[:2])} ... failed (status {p.returncode}); see {log_name}")
    if re.search(r"^(FATAL|ERROR)\b", p.stdout, re.MULTILINE):
        raise LogicError(f"{log_name}: the simulation stopped with an error")
    return p.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = ap.parse_args(argv)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells_v = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    rtl = os.path.join(ROOT, "rtl/thule_seq.sv")
    gates = os.path.join(ROOT, "build/seq/thule_seq.v")
    try:
        for f in (rtl, gates, os.path.join(cells_v, "primitives.v"),
                  os.path.join(cells_v, "sky130_fd_sc_hd.v")):
            if not os.path.isfile(f):
                raise LogicError(f"{f}: missing (gates: run make seq)")

        # 1. logic bench
        run(["iverilog", "-g2012", "-o", "logic.vvp", rtl,
             os.path.join(ROOT, "model/thule_model.sv"),
             os.path.join(ROOT, "tests/rtl/tb_thule_logic.sv")], out, "logic_compile.log")
        log = run(["vvp", "-n", "logic.vvp", "+cases=" + os.path.join(ROOT, "tests/cases")],
                  out, "logic.log")
        bench = closing_figures(log, ("bench_cases", "bench_misses", "bench_failures"))
        listed = [l for l in log.splitlines() if l.startswith(("MISS", "FAIL"))]
        if bench["bench_failures"] + bench["bench_misses"] != len(listed):
            raise LogicError("logic.log: the failures and misses counted do not match the lines")
        if bench["bench_cases"] == 0:
            raise LogicError("logic.log: no case ran")

        # 2. reset test: RTL and gates, START low and high
        total = 0
        views = (("rtl", [rtl], []),
                 ("gates", [os.path.join(cells_v, "primitives.v"),
                            os.path.join(cells_v, "sky130_fd_sc_hd.v"), gates],
                  ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]))
        for view, srcs, defs in views:
            run(["iverilog", "-g2012", *defs, "-o", f"reset_{view}.vvp", *srcs,
                 os.path.join(ROOT, "tests/rtl/tb_thule_reset.sv")], out, f"reset_{view}_compile.log")
            for start in ("low", "high"):
                plus = ["+start_high"] if start == "high" else []
                log = run(["vvp", "-n", f"reset_{view}.vvp", *plus], out,
                          f"reset_{view}_start_{start}.log")
                n = closing_figures(log, ("reset_unknowns",))["reset_unknowns"]
                print(f"reset test, {view}, START {start}: {n} outputs unknown after reset")
                total += n
    except (LogicError, OSError, subprocess.TimeoutExpired) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for line in listed:
        print(line)
    print(f"bench_cases = {bench['bench_cases']}")
    print(f"bench_misses = {bench['bench_misses']}")
    print(f"bench_failures = {bench['bench_failures']}")
    print(f"reset_unknowns = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
