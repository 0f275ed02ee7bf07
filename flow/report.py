#!/usr/bin/env python3
"""Command bench `flow`: the sequencer through the kit's stock OpenROAD flow, and its figures.

Runs flow/Makefile (ORFS on sky130hd, slow and fast corners, the flow's KLayout DRC) in a
build folder, then reads the flow's own reports and prints

    setup_slack_ns = N     worst max-path slack (setup, recovery, max delay) of both corners
    hold_slack_ns = N      worst min-path slack (hold) of both corners
    route_violations = N   left by the detailed router (its last count, its DRC report),
                           by the router step's antenna check, and by the flow's KLayout DRC

The folder is $SIGNOFF_DIR/flow when signoff runs it, build/flow otherwise. Any failure of
the flow, or a report that is missing, incomplete or can't be parsed, ends the run with a
non-zero exit and no figure printed.

    python3 flow/report.py              run the flow, then read it
    python3 flow/report.py --no-run     read the reports of a flow already run in the folder
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A slack this large in ns means that nothing was timed on that side.
UNTIMED_NS = 1e6


class ReportError(Exception):
    """A report missing, incomplete or garbled: never a figure."""


def parse_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack of each corner from 6_corner_slack.rpt (flow/corner_slack.tcl).

    Every line is a '#' comment or 'corner NAME setup X hold Y', X and Y in ns. Returns
    {corner: (setup, hold)}; every corner in `corners` must appear exactly once.
    """
    line_re = re.compile(rf"^corner\s+(\S+)\s+setup\s+({NUMBER})\s+hold\s+({NUMBER})$")
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = line_re.match(line)
        if not m:
            raise ReportError(f"corner slack: unparsed line: {line!r}")
        name, setup, hold = m.group(1), float(m.group(2)), float(m.group(3))
        if name in found:
            raise ReportError(f"corner slack: corner {name} twice")
        for what, v in (("setup", setup), ("hold", hold)):
            if not math.isfinite(v) or abs(v) >= UNTIMED_NS:
                raise ReportError(f"corner slack: {name} {what} slack {v}: nothing timed")
        found[name] = (setup, hold)
    missing = [c for c in corners if c not in found]
    if missing:
        raise ReportError(f"corner slack: no line for corner(s) {', '.join(missing)}")
    extra = [c for c in found if c not in corners]
    if extra:
        raise ReportError(f"corner slack: unexpected corner(s) {', '.join(extra)}")
    return found


def worst_slacks(per_corner):
    """(worst setup, corner), (worst hold, corner) over the corners: the smallest of each."""
    if not per_corner:
        raise ReportError("corner slack: no corner")
    setup = min((v[0], c) for c, v in per_corner.items())
    hold = min((v[1], c) for c, v in per_corner.items())
    return setup, hold


def parse_route_log(text):
    """Detailed routing's log (5_2_route.log): (violations after the router's last iteration,
    antenna net violations of the last check). The router must have completed."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("route log: detailed routing did not complete (no DRT-0198)")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line (DRT-0199)")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not antenna:
        raise ReportError("route log: no antenna check result (ANT-0002)")
    return int(counts[-1]), int(antenna[-1])


def parse_route_drc(text):
    """Detailed router's DRC report (5_route_drc.rpt): the number of violations listed.

    Each entry is 'violation type: T', then 'srcs: ...' and 'bbox = ... on Layer L' lines;
    an empty report lists none. Any other line is garbled."""
    count = 0
    expect = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            if expect is not None:
                raise ReportError(f"route DRC: entry {count} incomplete before {line!r}")
            count += 1
            expect = "srcs"
        elif expect == "srcs" and line.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.match(rf"^bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$", line):
            expect = None
        else:
            raise ReportError(f"route DRC: unparsed line: {line!r}")
    if expect is not None:
        raise ReportError(f"route DRC: entry {count} incomplete at the end")
    return count


def parse_lyrdb(text):
    """KLayout's DRC report (6_drc.lyrdb): the items (violations) it lists, as
    (total, {rule: count})."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"KLayout DRC: not XML: {e}") from None
    if root.tag != "report-database":
        raise ReportError(f"KLayout DRC: root <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise ReportError("KLayout DRC: no <items> section")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'") or "?"
        rules[rule] = rules.get(rule, 0) + 1
    return sum(rules.values()), rules


def parse_metrics(text):
    """The flow's final metrics (6_report.json): logic cells (no fill or tap cells), die area um2."""
    try:
        m = json.loads(text)
        # The flow's count of standard cells at finish holds the tap cells, not the fill.
        count = int(m["finish__design__instance__count__stdcell"])
        tap = int(m.get("finish__design__instance__count__class:tap_cell", 0))
        die = float(m["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as e:
        raise ReportError(f"metrics: {type(e).__name__}: {e}") from None
    return count - tap, die


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def collect(work):
    """Read every report of a finished flow in `work`: the figures, in order."""
    reports = work / "reports/sky130hd/thule_seq/base"
    logs = work / "logs/sky130hd/thule_seq/base"
    per_corner = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(per_corner)
    drt_log, antenna = parse_route_log(read(logs / "5_2_route.log"))
    drt_rpt = parse_route_drc(read(reports / "5_route_drc.rpt"))
    if drt_rpt != drt_log:
        raise ReportError(f"router: its log ends with {drt_log} violations, its DRC report lists {drt_rpt}")
    klayout, rules = parse_lyrdb(read(reports / "6_drc.lyrdb"))
    cells, die = parse_metrics(read(logs / "6_report.json"))
    notes = [f"flow: worst setup at corner {setup_corner}, worst hold at corner {hold_corner}; "
             + "; ".join(f"{c}: setup {s:.4f} hold {h:.4f}" for c, (s, h) in per_corner.items()),
             f"flow: router {drt_rpt}, antenna nets {antenna}, KLayout DRC {klayout}"
             + "".join(f" ({r}: {n})" for r, n in sorted(rules.items()))
             + f"; {cells} cells (no fill or tap cells), die {die:.0f} um2"]
    figures = [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}"),
               ("route_violations", str(drt_rpt + antenna + klayout))]
    return figures, notes


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    """The whole flow, fresh, in `work`; its output goes to work/../flow.log."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    if work.name != "flow" or work == flow_home or flow_home in work.parents \
            or work == ROOT / "flow":
        raise ReportError(f"refusing {work} as the flow's build folder")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work.parent / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as out:
        rc = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "flow/Makefile"),
                             f"WORK={work}", f"FLOW_HOME={flow_home}", "flow"],
                            cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - t0
    if rc != 0:
        # Its error lines, with '=' spelt out so that none reads as a figure.
        errors = [l.replace("=", " is ") for l in log.read_text(errors="replace").splitlines()
                  if "ERROR" in l or "Error" in l][-10:]
        raise ReportError(f"the flow failed (make exit {rc}), log {log}"
                          + "".join("\n  " + l for l in errors))
    return seconds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-run", action="store_true", help="read a flow already run")
    ap.add_argument("--work", type=Path, help="the flow's build folder")
    args = ap.parse_args(argv)
    work = (args.work or work_folder()).resolve()
    try:
        seconds = None if args.no_run else run_flow(work)
        figures, notes = collect(work)
    except (ReportError, OSError) as e:
        print(f"flow: FAILED: {e}", file=sys.stderr)
        return 1
    for n in notes:
        print(n)
    if seconds is not None:
        print(f"flow: run time {seconds:.0f} s in {work}")
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
