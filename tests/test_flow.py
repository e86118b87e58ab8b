import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow import run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_setup_slack_read():
    assert run.worst_slack(case("flow_timing.log"), "max") == pytest.approx(2.6666)


def test_hold_slack_keeps_its_sign():
    assert run.worst_slack(case("flow_timing.log"), "min") == pytest.approx(-0.0231)


def test_unknown_check_fails():
    with pytest.raises(ValueError):
        run.worst_slack(case("flow_timing.log"), "setup")


@pytest.mark.parametrize("name", ["flow_timing_inf.log", "flow_timing_twice.log", "flow_timing_cut.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        run.worst_slack(case(name), "max")


# CELLS
def test_cell_count_read():
    assert run.cell_count(case("flow_timing.log")) == 1903


def test_missing_cell_count_fails():
    with pytest.raises(ValueError):
        run.cell_count(case("flow_timing_twice.log"))


# ROUTING
def test_last_violation_count_taken():
    assert run.route_violations(case("flow_route.log"), case("flow_route_two.rpt")) == 2


def test_clean_route_reads_zero():
    assert run.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


def test_missing_route_report_fails():
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route_clean.log"), None)


def test_report_and_log_disagree():
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route_clean.log"), case("flow_route_two.rpt"))
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route.log"), case("flow_route_clean.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route_unfinished.log"), case("flow_route_clean.rpt"))


# POWER
def test_total_power_in_milliwatts():
    assert run.total_power_mw(case("flow_power.log")) == pytest.approx(1.975402)


@pytest.mark.parametrize("name", [
    "flow_power_nan.log", "flow_power_sum.log", "flow_power_unit.log", "flow_power_cut.log", "flow_timing.log",
])
def test_bad_power_report_fails(name):
    with pytest.raises(ValueError):
        run.total_power_mw(case(name))


# PARASITIC ANNOTATION
def test_unannotated_drivers_keep_cells_only():
    assert run.unannotated(case("flow_annotation.log")) == ["_0412_/Y"]


@pytest.mark.parametrize("name", ["flow_annotation_cut.log", "flow_timing.log"])
def test_bad_annotation_report_fails(name):
    with pytest.raises(ValueError):
        run.unannotated(case(name))
