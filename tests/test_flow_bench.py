# ------------------------------------------------------------------------------
# test_flow_bench.py    Report parsing of the OpenROAD flow bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_bench                            # noqa: E402
from flow_bench import ReportError           # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------
def test_corner_known_answer():
    assert flow_bench.read_corner(case("flow_corner_slow.rpt"), "slow") == (104.7628, 0.3120)
    assert flow_bench.read_corner(case("flow_corner_fast.rpt"), "fast") == (106.0413, -0.1924)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two(order):
    slacks = {"slow": (104.7628, 0.3120), "fast": (106.0413, -0.1924)}
    assert flow_bench.worst_of({corner: slacks[corner] for corner in order}) == (104.7628, -0.1924)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_swapped(order):
    slacks = {"slow": (3.5, -0.2), "fast": (-1.25, 0.4)}
    assert flow_bench.worst_of({corner: slacks[corner] for corner in order}) == (-1.25, -0.2)


def test_worst_of_one_corner_fails():
    with pytest.raises(ReportError):
        flow_bench.worst_of({"slow": (1.0, 1.0)})


@pytest.mark.parametrize("name", ["flow_corner_no_summary.rpt", "flow_corner_garbled.rpt",
                                  "flow_corner_no_hold.rpt"])
def test_corner_bad_report(name):
    with pytest.raises(ReportError):
        flow_bench.read_corner(case(name), name)


def test_corner_infinite_slack_fails():
    with pytest.raises(ReportError):
        flow_bench.read_corner("=== summary\nworst slack max INF\nworst slack min INF\n", "empty")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_route_last_count():
    assert flow_bench.read_route_violations(case("flow_route.log"), "route") == 0


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_route_bad_log(name):
    with pytest.raises(ReportError):
        flow_bench.read_route_violations(case(name), name)


def test_route_no_count():
    with pytest.raises(ReportError):
        flow_bench.read_route_violations("[INFO DRT-0198] Complete detail routing.\n", "empty")


# ------------------------------------------------------------------------------
# Cells, area and power
# ------------------------------------------------------------------------------
def test_cell_count_without_fill():
    assert flow_bench.read_cell_count(case("flow_report.log"), "report") == 5158


def test_cell_count_garbled():
    with pytest.raises(ReportError):
        flow_bench.read_cell_count(case("flow_report_garbled.log"), "garbled")


def test_cell_count_missing():
    with pytest.raises(ReportError):
        flow_bench.read_cell_count(case("flow_floorplan.log"), "floorplan")


def test_core_area():
    assert flow_bench.read_core_area(case("flow_floorplan.log"), "floorplan") == pytest.approx(176827.795)


def test_core_area_missing():
    with pytest.raises(ReportError):
        flow_bench.read_core_area(case("flow_report.log"), "report")


@pytest.mark.parametrize("corner, power", [("fast", 161.0), ("slow", 108.0)])
def test_power(corner, power):
    assert flow_bench.read_power(case("flow_finish.rpt"), corner, "finish") == pytest.approx(power)


@pytest.mark.parametrize("name", ["flow_finish_no_power.rpt", "flow_finish_garbled.rpt"])
def test_power_bad_report(name):
    with pytest.raises(ReportError):
        flow_bench.read_power(case(name), "fast", name)


# ------------------------------------------------------------------------------
# Calibration transcripts
# ------------------------------------------------------------------------------
def test_transcript_known_answer():
    lines, calibrations = flow_bench.read_transcript(case("calibration_passed.log"), "passed")
    assert calibrations == [(True, False, 41797), (True, False, 41620)]
    assert len(lines) == 2 * 65
    assert lines[1] == "ramp 1 level 0: code 2"


def test_transcript_failed_calibrations():
    _, calibrations = flow_bench.read_transcript(case("calibration_failed.log"), "failed")
    assert calibrations == [(True, True, 1297), (True, True, 1277)]


def test_transcript_calibration_not_done():
    text = case("calibration_passed.log").replace("calibration 2: CAL_DONE 1, CAL_FAIL 0",
                                                  "calibration 2: CAL_DONE 0, CAL_FAIL 0")
    with pytest.raises(ReportError):
        flow_bench.read_transcript(text, "summary says 0 failures")
    text = text.replace("cal_failures = 0", "cal_failures = 1")
    _, calibrations = flow_bench.read_transcript(text, "not done")
    assert calibrations[1] == (False, False, 41620)


@pytest.mark.parametrize("old, new", [
    ("calibration 2: CAL_DONE 1, CAL_FAIL 0, 41620", "calibration 2: CAL_DONE 1, CAL_FAIL x, 41620"),
    ("ramp 1 level 5: code", "ramp 1 level 5: code ?"),
    ("ramp 2 level 63: code 1021\n", ""),
    ("calibrations = 2\n", ""),
    ("cal_failures = 0\n", ""),
    ("cal_failures = 0", "cal_failures = 2"),
    ("calibration 1:", "calibration 3:"),
])
def test_transcript_garbled(old, new):
    text = case("calibration_passed.log")
    assert old in text
    with pytest.raises(ReportError):
        flow_bench.read_transcript(text.replace(old, new, 1), "garbled")


def test_transcript_empty():
    with pytest.raises(ReportError):
        flow_bench.read_transcript("", "empty")


def test_differences_both_orders():
    passed, _ = flow_bench.read_transcript(case("calibration_passed.log"), "passed")
    failed, _ = flow_bench.read_transcript(case("calibration_failed.log"), "failed")
    assert flow_bench.differences(passed, passed) == 0
    assert flow_bench.differences(passed, failed) == 19
    assert flow_bench.differences(failed, passed) == 19


def test_differences_unequal_lengths():
    assert flow_bench.differences(["a", "b", "c"], ["a", "x"]) == 2
    assert flow_bench.differences(["a", "x"], ["a", "b", "c"]) == 2


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------
def test_missing_report(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.figures(str(tmp_path))


def test_missing_netlist(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.netlist_figures(str(tmp_path))
