import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import netlist

CASES = ROOT / "tests" / "cases"


def test_pieces_in_either_order():
    found = netlist.instances((CASES / "netlist_split.spice").read_text(), "ilfd")
    assert netlist.transistors(found, "sg13_hv_nmos", "gp", ("outp", "cm")) == ["X0", "X1"]
    assert netlist.transistors(found, "sg13_hv_nmos", "gp", ("cm", "outp")) == ["X0", "X1"]


def test_other_cell_and_comments_left_out():
    found = netlist.instances((CASES / "netlist_split.spice").read_text(), "ilfd")
    assert [name for name, _, _ in found] == ["X0", "X1", "X2", "X4"]
    assert netlist.transistors(found, "sg13_lv_nmos", "g2", ("outn", "outp")) == ["X2"]


def test_wrong_model_or_gate_finds_nothing():
    found = netlist.instances((CASES / "netlist_split.spice").read_text(), "ilfd")
    assert netlist.transistors(found, "sg13_lv_nmos", "gp", ("outp", "cm")) == []
    assert netlist.transistors(found, "sg13_hv_nmos", "g2", ("outp", "cm")) == []


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        netlist.instances((CASES / "netlist_split.spice").read_text(), "nocell")


def test_unclosed_cell_fails():
    with pytest.raises(ValueError):
        netlist.instances((CASES / "netlist_open.spice").read_text(), "ilfd")


def test_device_with_wrong_terminal_count_fails():
    found = [("X0", ["outp", "gp", "cm"], "sg13_hv_nmos")]
    with pytest.raises(ValueError):
        netlist.transistors(found, "sg13_hv_nmos", "gp", ("outp", "cm"))
