import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

PLACE = Path("ihp-sg13g2", "novrix_sequencer", "base")


def case(name):
    return (CASES / name).read_text()


def build_tree(root, report="flow_route_clean.rpt", log="flow_route_clean.log",
               slow="flow_timing_slow.log", fast="flow_timing_fast.log"):
    """A build folder laid out as the flow and the timing runs leave it."""
    for folder, name, source in (("reports", "5_route_drc.rpt", report), ("logs", "5_2_route.log", log)):
        if source:
            (root / folder / PLACE).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, root / folder / PLACE / name)
    for corner, source in (("slow", slow), ("fast", fast)):
        if source:
            shutil.copy(CASES / source, root / f"timing_{corner}.log")
    return root


# routing

def test_clean_route_after_a_first_iteration_with_violations():
    assert flow_run.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.log")) == 0


def test_every_listed_violation_counts():
    assert flow_run.route_violations(case("flow_route_nine.rpt"), case("flow_route_nine.log")) == 9


def test_last_count_of_the_log_binds_in_either_order():
    clean_last = case("flow_route_nine.log") + case("flow_route_clean.log")
    nine_last = case("flow_route_clean.log") + case("flow_route_nine.log")
    assert flow_run.route_violations(case("flow_route_clean.rpt"), clean_last) == 0
    assert flow_run.route_violations(case("flow_route_nine.rpt"), nine_last) == 9


def test_report_that_disagrees_with_its_log_fails():
    with pytest.raises(flow_run.ReportError, match="lists 0 violations and its log counts 9"):
        flow_run.route_violations(case("flow_route_clean.rpt"), case("flow_route_nine.log"))


def test_garbled_route_report_fails():
    with pytest.raises(flow_run.ReportError, match="line 6 not understood"):
        flow_run.route_violations(case("flow_route_garbled.rpt"), case("flow_route_nine.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_run.ReportError, match="no final violation count"):
        flow_run.route_violations(case("flow_route_clean.rpt"), "")


# timing

def test_setup_and_hold_come_from_their_own_lines():
    assert flow_run.worst_slacks(case("flow_timing_slow.log")) == (0.4494, 0.1845)
    assert flow_run.worst_slacks(case("flow_timing_fast.log")) == (0.4809, 0.3581)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.log", "no worst min slack"),
    ("flow_timing_nothing_timed.log", "nothing is timed"),
    ("flow_timing_unconstrained.log", r"row_a\[2\]"),
    ("flow_timing_no_setup_check.log", "ends before its setup check"),
    ("flow_timing_cut_short.log", "no worst max slack"),
])
def test_incomplete_timing_report_fails(name, message):
    with pytest.raises(flow_run.ReportError, match=message):
        flow_run.worst_slacks(case(name))


# figures of a whole build

def test_figures_follow_their_corners_in_either_order(tmp_path):
    figures = flow_run.read_figures(build_tree(tmp_path / "a"), PLACE, ["slow", "fast"])
    assert figures == {"route_violations": 0,
                       "setup_slack_slow_ns": 0.4494, "hold_slack_slow_ns": 0.1845,
                       "setup_slack_fast_ns": 0.4809, "hold_slack_fast_ns": 0.3581}
    swapped = build_tree(tmp_path / "b", slow="flow_timing_fast.log", fast="flow_timing_slow.log")
    figures = flow_run.read_figures(swapped, PLACE, ["slow", "fast"])
    assert figures["setup_slack_slow_ns"] == 0.4809 and figures["hold_slack_fast_ns"] == 0.1845


@pytest.mark.parametrize("missing", ["report", "log", "slow", "fast"])
def test_missing_file_fails(tmp_path, missing):
    root = build_tree(tmp_path, **{missing: None})
    with pytest.raises(flow_run.ReportError, match="left no"):
        flow_run.read_figures(root, PLACE, ["slow", "fast"])


def test_flow_variables_must_all_be_given():
    text = "PLATFORM: ihp-sg13g2\nCORNERS: slow fast\nFLOW_VARIANT:\n"
    assert flow_run.make_variables(text, ["CORNERS"]) == {"CORNERS": ["slow", "fast"]}
    with pytest.raises(flow_run.ReportError, match="FLOW_VARIANT"):
        flow_run.make_variables(text, ["PLATFORM", "FLOW_VARIANT"])
