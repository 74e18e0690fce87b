# ==============================================================================
# test_flow.py  Reading the stock flow's reports
# ==============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG  = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
SLACKS     = (CASES / "flow_corner_slack.rpt").read_text()
FINAL_SDC  = (CASES / "flow_final.sdc").read_text()


def build_work(folder):
    """Lay the cases out as the flow leaves its reports."""
    logs = folder / "logs" / flow.DESIGN_PATH
    reports = folder / "reports" / flow.DESIGN_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_final.sdc", reports / "6_corner_slack.sdc")
    return folder


# ------------------------------------------------------------------------------
# Known excerpts
# ------------------------------------------------------------------------------
def test_known_reports(tmp_path):
    found = flow.figures(build_work(tmp_path))
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(297.575)
    assert found["hold_slack_ns"] == pytest.approx(0.2076)
    assert found["derate_pct"] == pytest.approx(5.0)


def test_last_counts_are_taken():
    assert flow.route_violations(ROUTE_LOG, "") == 2 + 1


def test_listed_violations_count_when_the_log_says_fewer():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(log, DRC_REPORT) == 2 + 1


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(SLACKS.replace("0.2076", "-0.0310"))
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.031)


# ------------------------------------------------------------------------------
# Worse corner
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worse_corner_in_either_order(order):
    lines = SLACKS.strip().splitlines()[::order]
    slacks = flow.corner_slacks("\n".join(lines))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(297.575)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.2076)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_corner_when_slow_fails_hold(order):
    text = SLACKS.replace("0.6621", "-1.5000")
    slacks = flow.corner_slacks("\n".join(text.strip().splitlines()[::order]))
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-1.5)


# ------------------------------------------------------------------------------
# Derate forms
# ------------------------------------------------------------------------------
def test_derate_by_delay_kind():
    sdc = ("set_timing_derate -early -cell_delay 0.9500\n"
           "set_timing_derate -late -cell_delay 1.0500\n"
           "set_timing_derate -early -net_delay 0.9700\n"
           "set_timing_derate -late -net_delay 1.0800\n")
    assert flow.derate_percent(sdc) == pytest.approx(3.0)


def test_derate_on_cells_alone_fails():
    sdc = ("set_timing_derate -early -cell_delay 0.9500\n"
           "set_timing_derate -late -cell_delay 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.derate_percent(sdc)


def test_derate_of_clock_paths_alone_fails():
    sdc = FINAL_SDC.replace("-early", "-clock -early").replace("-late", "-clock -late")
    with pytest.raises(flow.FlowError):
        flow.derate_percent(sdc)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["logs/{}/5_2_route.log", "reports/{}/5_route_drc.rpt",
                                  "reports/{}/6_corner_slack.rpt", "reports/{}/6_corner_slack.sdc"])
def test_missing_report_fails(tmp_path, name):
    work = build_work(tmp_path)
    (work / name.format(flow.DESIGN_PATH)).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_corner_fails():
    text = "\n".join(line for line in SLACKS.splitlines() if not line.startswith("fast"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    SLACKS.replace("0.2076 ns", "0.2076"),
    SLACKS.replace("297.5750", "INF"),
    SLACKS.replace("slow   hold", "slow   hld"),
    SLACKS + "fast   hold  0.9000 ns\n",
    "",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 2.", "Number of violations = two."),
    ("Found 1 net violations.", "Found net violations."),
])
def test_garbled_route_log_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace(old, new), "")


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_percent(FINAL_SDC.replace("0.9500", "0.95x"))


def test_empty_constraints_fail():
    with pytest.raises(flow.FlowError):
        flow.derate_percent("")
