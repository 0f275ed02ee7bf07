"""Tests of flow/report.py, the reading of the OpenROAD flow's reports (no flow is run).

The inputs in tests/cases/flow_* are written here in the forms of the flow's own reports:
the router's DRC entries are cut from a development run of the flow stopped after its second
routing iteration; the router's log lines, the slack, KLayout and metrics files carry chosen
values.
"""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
fr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fr)


def case(name):
    return (CASES / name).read_text()


# ---- slack ---------------------------------------------------------------------------------

def test_corner_slack_known_answer():
    per = fr.parse_corner_slack(case("flow_corner_slack.rpt"))
    assert per == {"slow": (12.5, 0.6117), "fast": (19.6804, -0.03)}
    (setup, setup_corner), (hold, hold_corner) = fr.worst_slacks(per)
    # setup and hold each from its own corner, the smaller one, sign kept
    assert (setup, setup_corner) == (12.5, "slow")
    assert (hold, hold_corner) == (-0.03, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_the_smaller_in_either_order(order):
    values = {"slow": (3.0, 0.40), "fast": (5.0, 0.20)}
    text = "\n".join(f"corner {c} setup {values[c][0]} hold {values[c][1]}" for c in order)
    (setup, sc), (hold, hc) = fr.worst_slacks(fr.parse_corner_slack(text))
    assert (setup, sc) == (3.0, "slow")
    assert (hold, hc) == (0.20, "fast")


def test_negative_slack_beats_positive():
    text = "corner slow setup -1.5 hold 0.3\ncorner fast setup 2.0 hold 0.1\n"
    (setup, _), (hold, _) = fr.worst_slacks(fr.parse_corner_slack(text))
    assert setup == -1.5 and hold == 0.1


@pytest.mark.parametrize("text", [
    "",                                                          # empty report
    "corner slow setup 1.0 hold 0.2\n",                          # fast corner missing
    "corner slow setup 1.0 hold 0.2\ncorner fast setup 1.0\n",   # hold cut off
    "corner slow setup 1.0 hold 0.2\ncorner fast setup INF hold 0.1\n",  # nothing timed
    "corner slow setup 1.0 hold 0.2\ncorner fast setup 1e30 hold 0.1\n",
    "corner slow setup 1.0 hold 0.2\ncorner slow setup 2.0 hold 0.3\ncorner fast setup 1 hold 1\n",
    "corner slow setup 1.0 hold 0.2\ncorner fast setup 1.0 hold 0.1\ncorner typ setup 1 hold 1\n",
    "corner slow setup 1.0 hold 0.2\nStartpoint: RST_N\ncorner fast setup 1.0 hold 0.1\n",
])
def test_corner_slack_missing_or_garbled_fails(text):
    with pytest.raises(fr.ReportError):
        fr.parse_corner_slack(text)


# ---- router, antenna, KLayout DRC ------------------------------------------------------------

def test_route_log_takes_the_last_counts():
    assert fr.parse_route_log(case("flow_route.log")) == (3, 1)


@pytest.mark.parametrize("drop", ["[INFO DRT-0198]", "[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_log_missing_line_fails(drop):
    text = "\n".join(l for l in case("flow_route.log").splitlines() if drop not in l)
    with pytest.raises(fr.ReportError):
        fr.parse_route_log(text)


def test_route_drc_counts_entries():
    assert fr.parse_route_drc(case("flow_route_drc.rpt")) == 3
    assert fr.parse_route_drc("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",                         # bbox missing
    "violation type: Short\n\tbbox = (1, 2) - (3, 4) on Layer met1\n",       # srcs missing
    "violation type: Short\n\tsrcs: net:a\n\tbbox = (1, 2) - (3 on Layer met1\n",
    "Number of violations: 3\n",
])
def test_route_drc_garbled_fails(text):
    with pytest.raises(fr.ReportError):
        fr.parse_route_drc(text)


def test_lyrdb_counts_items_by_rule():
    total, rules = fr.parse_lyrdb(case("flow_drc.lyrdb"))
    assert total == 3
    assert rules == {"npc.2": 2, "li.3": 1}


@pytest.mark.parametrize("text", [
    "",
    "<report-database><items><item>",                 # cut off
    "<other><items/></other>",                        # not KLayout's report
    "<report-database><categories/></report-database>",  # no items section
])
def test_lyrdb_missing_or_garbled_fails(text):
    with pytest.raises(fr.ReportError):
        fr.parse_lyrdb(text)


def test_metrics_cells_without_taps():
    assert fr.parse_metrics(case("flow_metrics.json")) == (168, 6035.74)
    with pytest.raises(fr.ReportError):
        fr.parse_metrics('{"finish__design__die__area": 1.0}')
    with pytest.raises(fr.ReportError):
        fr.parse_metrics("{not json")


# ---- the whole reading of a flow's folder ----------------------------------------------------

def flow_tree(tmp_path):
    reports = tmp_path / "reports/sky130hd/thule_seq/base"
    logs = tmp_path / "logs/sky130hd/thule_seq/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    return reports, logs


def test_collect_known_figures(tmp_path):
    flow_tree(tmp_path)
    figures, _ = fr.collect(tmp_path)
    # router 3 + antenna nets 1 + KLayout 3
    assert figures == [("setup_slack_ns", "12.5000"), ("hold_slack_ns", "-0.0300"),
                       ("route_violations", "7")]


def test_collect_router_log_and_report_disagree_fails(tmp_path):
    reports, _ = flow_tree(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(fr.ReportError):
        fr.collect(tmp_path)


@pytest.mark.parametrize("missing", ["reports/sky130hd/thule_seq/base/6_corner_slack.rpt",
                                     "reports/sky130hd/thule_seq/base/5_route_drc.rpt",
                                     "reports/sky130hd/thule_seq/base/6_drc.lyrdb",
                                     "logs/sky130hd/thule_seq/base/5_2_route.log"])
def test_main_missing_report_fails_without_figures(tmp_path, capsys, missing):
    flow_tree(tmp_path)
    (tmp_path / missing).unlink()
    assert fr.main(["--no-run", "--work", str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert " = " not in out.out and " = " not in out.err


def test_main_prints_figures(tmp_path, capsys):
    flow_tree(tmp_path)
    assert fr.main(["--no-run", "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 12.5000" in out
    assert "hold_slack_ns = -0.0300" in out
    assert "route_violations = 7" in out


def test_run_refuses_a_build_folder_in_the_source():
    with pytest.raises(fr.ReportError):
        fr.run_flow(ROOT / "flow")
