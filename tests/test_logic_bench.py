import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_failures_read():
    assert logic.check_log(log("logic_good.log"), "failures") == 3


def test_failed_cases_in_order():
    assert logic.failed_cases(log("logic_good.log")) == ["trim_fail", "phase_slip"]


def test_unknown_outputs_read():
    assert logic.check_log(log("logic_reset.log"), "unknown_outputs") == 2


def test_figure_not_taken_from_another_name():
    with pytest.raises(ValueError):
        logic.check_log(log("logic_good.log"), "unknown_outputs")


# RUNS THAT GIVE NO FIGURE
@pytest.mark.parametrize("name", [
    "logic_abort.log", "logic_unfinished.log", "logic_missing.log", "logic_garbled.log",
    "logic_twice.log", "logic_empty.log",
])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        logic.check_log(log(name), "failures")
