import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import standby_logic  # noqa: E402
from measure import standby  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / f"standby_{name}.log").read_text()


# ICARUS LOG
def test_levels_and_wake_from_log():
    levels, changes = standby.read_icarus(log("good"))
    assert levels["band"] == 5 and levels["ilfd_bank"] == 5 and levels["ilfd_tail"] == 1
    assert levels["icp"] == 2
    assert all(levels[name] == 0 for name in ("vco_en", "ilfd_en", "buf_en", "div_en", "cp_en"))
    assert (levels["lock_clr_high"], levels["lock_clr_low"]) == (1, 0)
    assert ("vco_en", 1, 3) in changes and ("div_en", 1, 11) in changes


@pytest.mark.parametrize("name", ["empty", "garbled", "missing", "unfinished", "no_relock"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        standby.read_icarus(log(name))


def test_locked_levels_from_log():
    locked = standby.read_locked(log("good"))
    assert locked["band"] == 5 and locked["ilfd_tail"] == 1
    assert all(locked[name] == 1 for name in ("vco_en", "ilfd_en", "buf_en", "div_en", "cp_en"))
    assert locked["vctrl_preset"] == 0


def test_locked_levels_missing_fail():
    text = "\n".join(line for line in log("good").splitlines() if not line.startswith("locked cp_en"))
    with pytest.raises(ValueError):
        standby.read_locked(text)
    with pytest.raises(ValueError):
        standby.read_locked(log("good").replace("locked icp = 2", "locked icp = two"))


def test_schedule_from_tails():
    _, changes = standby.read_icarus(log("good"))
    schedule, wait = standby.wake_schedule(changes)
    assert wait == 8
    assert ("cp_en", 1, 8) in schedule and ("ilfd_en", 1, 0) in schedule


def test_tails_apart_fail():
    _, changes = standby.read_icarus(log("tails_apart"))
    with pytest.raises(ValueError):
        standby.wake_schedule(changes)


def test_schedule_in_either_order():
    changes = [("div_en", 1, 11), ("vco_en", 1, 3), ("buf_en", 1, 3), ("ilfd_en", 1, 3)]
    schedule, wait = standby.wake_schedule(changes)
    assert wait == 8 and schedule[0] == ("div_en", 1, 8)
    _, wait = standby.wake_schedule(list(reversed(changes)))
    assert wait == 8


def test_shorten_moves_only_later_changes():
    schedule = [("vco_en", 1, 0), ("div_en", 1, 8), ("cp_en", 1, 8), ("count_en", 1, 40)]
    assert standby.shorten(schedule, 8, 2) == [("vco_en", 1, 0), ("div_en", 1, 2), ("cp_en", 1, 2),
                                               ("count_en", 1, 34)]
    with pytest.raises(ValueError):
        standby.shorten(schedule, 8, 9)


# SUPPLY CURRENT
def test_cycle_averages_known_answer():
    # 1 mA for the first quarter of each 10 ns cycle over 0.2 mA, so 0.4 mA
    t = np.arange(0, 40e-9, 1e-12)
    current = 0.2e-3 + 0.8e-3 * ((t % 10e-9) < 2.5e-9)
    means = standby.cycle_averages(t, current, [5e-9, 15e-9, 25e-9, 35e-9])
    assert np.allclose(means, 0.4e-3, rtol=1e-3)


def test_settled_average_and_drift():
    t = np.arange(0, 40e-9, 1e-12)
    edges = [5e-9, 15e-9, 25e-9, 35e-9]
    assert standby.settled_average(t, np.full_like(t, 2e-3), edges) == pytest.approx(2e-3)
    for ramp in (1e5, -1e5):
        with pytest.raises(ValueError):
            standby.settled_average(t, 1e-3 + ramp * t, edges)


def test_settled_start_of_a_decay():
    # 1 mW plus 1 mW decaying by half each cycle: within 1% from cycle 7 on
    means = 1e-3 + 1e-3 * 0.5 ** np.arange(12)
    assert standby.settled_start(means, 2, 0.01) == 7
    assert standby.settled_start(np.full(4, 2e-3), 2, 0.01) == 0


def test_settled_start_still_moving_fails():
    means = 1e-3 + 1e-3 * 0.5 ** np.arange(6)
    with pytest.raises(ValueError):
        standby.settled_start(means, 2, 0.01)
    with pytest.raises(ValueError):
        standby.settled_start([1e-3], 2, 0.01)


def test_spread():
    assert standby.spread([0.99e-3, 1.01e-3]) == pytest.approx(0.02)


def test_edges_outside_record_fail():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        standby.cycle_averages(t, np.ones_like(t), [5e-9, 15e-9, 25e-9])


# SWING
def test_swing_per_side():
    # 0.3 V zero-peak per side is 0.6 V zero-peak differential
    t = np.arange(0, 2e-9, 0.5e-12)
    starts, amplitudes = standby.swing(t, 0.6 * np.sin(2 * np.pi * 5e9 * t))
    assert np.allclose(amplitudes, 0.3, rtol=2e-3)
    assert np.allclose(np.diff(starts), 0.2e-9, rtol=1e-3)


def test_flat_signal_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        standby.swing(t, np.full_like(t, 0.1))


def test_settle_time_of_rising_and_falling_envelopes():
    times = np.arange(20) * 1e-9
    rising = 0.5 * (1 - np.exp(-times / 2e-9))
    falling = 0.5 * (1 + np.exp(-times / 2e-9))
    # within 5% once exp(-t/2 ns) < 0.05, after 6 ns
    assert standby.settle_time(times, rising, 0.5) == pytest.approx(6e-9)
    assert standby.settle_time(times, falling, 0.5) == pytest.approx(6e-9)


def test_settle_time_unsettled_fails():
    times = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        standby.settle_time(times, 0.1 * times / 1e-9, 0.5)


def test_relative_slope():
    times = np.arange(0, 3e-9, 0.1e-9)
    values = 0.5 * (1 + 0.02e9 * times)
    assert standby.relative_slope(times, values, 2e-9) == pytest.approx(0.02e9 / 1.04, rel=0.02)
    assert standby.relative_slope(times, values[::-1], 2e-9) == pytest.approx(0.02e9 / 1.01, rel=0.02)


# DIVISION
def test_divided_from_known_start():
    fast = np.arange(0, 300) * (1 / 15e9)
    # free-running 2% slow for 20 periods, then locked at exactly three periods
    free = np.arange(20) * 3.06 / 15e9
    locked = free[-1] + np.arange(1, 60) * 3 / 15e9
    slow = np.concatenate((free, locked))
    assert standby.divided_from(fast, slow, 3) == pytest.approx(free[-1])


def test_divide_by_four_is_not_three():
    fast = np.arange(0, 300) * (1 / 15e9)
    slow = np.arange(0, 60) * 4 / 15e9
    with pytest.raises(ValueError):
        standby.divided_from(fast, slow, 3)


def test_edge_counts_of_a_divided_clock():
    fast = np.arange(0, 200) * (1 / 15e9) + 3e-12
    slow = np.arange(1, 8) * 24 / 15e9
    _, counts = standby.edge_counts(fast, slow)
    assert np.allclose(counts, 24)
    with pytest.raises(ValueError):
        standby.edge_counts(fast, slow[:1])


# LOGIC GATE NETLIST
def gate_case():
    design = json.loads((CASES / "standby_gates.json").read_text())
    pins = standby_logic.cell_pins((CASES / "standby_cells.spice").read_text())
    return design, pins


def test_rtl_files_from_the_flow():
    files = standby_logic.rtl_files(CASES / "standby_config.mk")
    assert [path.name for path in files] == ["vielock_gate.sv", "vielock_ctrl.sv"]
    assert all(path.parent == ROOT / "rtl" for path in files)


def test_rtl_files_unread_fail():
    with pytest.raises(standby_logic.LogicError):
        standby_logic.rtl_files(CASES / "standby_config_unread.mk")


def test_gate_netlist_pin_order():
    design, pins = gate_case()
    text, ports = standby_logic.gate_netlist(design, pins)
    assert ports == ["clk_ref8", "code0", "code1", "vco_en", "buf_en", "lock_clr"]
    lines = text.splitlines()
    assert lines[0] == ".subckt vielock_ctrl clk_ref8 code0 code1 vco_en buf_en lock_clr vdd vss"
    cells = {line.split()[-1]: line.split()[1:-1] for line in lines if line.startswith("x")}
    assert "xflop vco_en clk_ref8 n7 n8 vdd vss sg13g2_dfrbpq_1" in lines
    assert cells["sg13g2_dfrbpq_1"] == ["vco_en", "clk_ref8", "n7", "n8", "vdd", "vss"]
    assert cells["sg13g2_and2_1"] == ["lock_clr", "clk_ref8", "code0", "vdd", "vss"]
    assert cells["sg13g2_nand2_1"] == ["n7", "code1", "vdd", "vdd", "vss"]
    assert "vjoin_buf_en buf_en vco_en 0" in lines
    assert lines[-1] == ".ends vielock_ctrl"


@pytest.mark.parametrize("fault", ["unknown_cell", "missing_pin", "extra_pin", "undriven"])
def test_gate_netlist_faults_fail(fault):
    design, pins = gate_case()
    cells = design["modules"]["vielock_ctrl"]["cells"]
    if fault == "unknown_cell":
        cells["gate"]["type"] = "sg13g2_and9_1"
    elif fault == "missing_pin":
        del cells["gate"]["connections"]["B"]
    elif fault == "extra_pin":
        cells["gate"]["connections"]["C"] = [3]
    else:
        cells["gate"]["connections"]["B"] = "x"
    with pytest.raises(standby_logic.LogicError):
        standby_logic.gate_netlist(design, pins)


def test_testbench_writes_between_edges_2_and_3():
    design, _ = gate_case()
    text = standby_logic.testbench(design)
    delays = [int(value) for value in re.findall(r"#(\d+) ", text)]
    # rst_n, then the write and standby, then the write's end
    write_at = delays[0] + delays[1]
    write_end = write_at + delays[2]
    assert standby_logic.edge_time(2) * 1e12 < write_at < (standby_logic.edge_time(3) - 6.4e-9) * 1e12
    assert standby_logic.edge_time(3) * 1e12 < write_end < standby_logic.edge_time(4) * 1e12
    assert "vielock_ctrl dut (.clk_ref8(clk_ref8), .code(code)" in text


def vcd_case():
    return standby_logic.read_vcd((CASES / "standby_logic_dump.txt").read_text())


def test_vcd_flop_states_and_clocks():
    values = vcd_case()
    design, _ = gate_case()
    assert standby_logic.flop_states(design, values) == {"flop": 1}
    assert standby_logic.moving_clocks(values) == ["sequencer_clock"]


def test_vcd_unknown_flop_fails():
    values = vcd_case()
    values[("tb.dut.flop", "IQ")].append((900, "x"))
    design, _ = gate_case()
    with pytest.raises(standby_logic.LogicError):
        standby_logic.flop_states(design, values)
    del values[("tb.dut.flop", "IQ")]
    with pytest.raises(standby_logic.LogicError):
        standby_logic.flop_states(design, values)


def test_net_levels_widen_vectors():
    design, _ = gate_case()
    levels = standby_logic.net_levels(design, vcd_case())
    assert levels == {7: 1, 8: 0, 5: 1, 3: 1, 4: 1}
    lines = standby_logic.initial_state(design, {}, 1.2, (CASES / "standby_dfrbpq.spice").read_text(), levels)
    # inputs are left to their sources
    assert lines.split("\n")[:3] == [".ic v(vco_en)=1.2", ".ic v(xlogic.n7)=1.2", ".ic v(xlogic.n8)=0.0"]


def test_initial_state_sets_latch_nodes():
    design, _ = gate_case()
    kit = (CASES / "standby_dfrbpq.spice").read_text()
    lines = standby_logic.initial_state(design, {"flop": 1}, 1.2, kit)
    assert lines.strip() == ".ic v(xlogic.xflop.net5)=1.2 v(xlogic.xflop.net2)=0.0 v(xlogic.xflop.net1)=0.0"
    with pytest.raises(standby_logic.LogicError):
        standby_logic.initial_state(design, {"flop": 1}, 1.2, kit.replace("XN14 net1 net5", "XN14 net1 net9"))


# MOVING CONE
def cone_case():
    design = json.loads((CASES / "standby_cone.json").read_text())
    values = standby_logic.read_vcd((CASES / "standby_cone_dump.txt").read_text())
    return design, values


def test_moving_bits_and_cone():
    design, values = cone_case()
    moving = standby_logic.moving_bits(design, values)
    assert moving == {2, 4, 6}
    cone, still = standby_logic.moving_cone(design, moving)
    assert cone == ["clear_flop", "clear_gate", "clock_inverter"]
    assert still == ["enable_flop", "held_nand", "tie"]


def test_moving_bit_from_a_still_cell_fails():
    design, values = cone_case()
    values[("tb.dut", "held")].append((250, "1"))
    moving = standby_logic.moving_bits(design, values)
    assert 7 in moving
    with pytest.raises(standby_logic.LogicError):
        standby_logic.moving_cone(design, moving)


def test_cone_without_pin_directions_fails():
    design, values = cone_case()
    del design["modules"]["vielock_ctrl"]["cells"]["held_nand"]["port_directions"]["B"]
    with pytest.raises(standby_logic.LogicError):
        standby_logic.moving_cone(design, standby_logic.moving_bits(design, values))


def test_cone_ties_held_inputs_to_their_levels():
    design, values = cone_case()
    levels = standby_logic.net_levels(design, values)
    cone, _ = standby_logic.moving_cone(design, standby_logic.moving_bits(design, values))
    part = standby_logic.cone_design(design, cone, levels)
    module = part["modules"]["vielock_ctrl"]
    assert list(module["ports"]) == ["clk_ref8", "lock_clr"]
    assert module["cells"]["clear_flop"]["connections"] == {"CLK": [4], "D": ["1"], "RESET_B": ["1"], "Q": [5]}
    assert module["cells"]["clear_gate"]["connections"] == {"A": [2], "B": [5], "X": [6]}
    pins = standby_logic.cell_pins((CASES / "standby_cells.spice").read_text())
    pins["sg13g2_inv_1"] = ["A", "Y", "VDD", "VSS"]
    text, ports = standby_logic.gate_netlist(part, pins)
    assert "xclear_flop n5 n4 vdd vdd vdd vss sg13g2_dfrbpq_1" in text
    assert "xload_lock_clr load_lock_clr lock_clr vdd_load 0 sg13g2_inv_1" in standby_logic.cone_stimulus(ports)
    del levels[3]
    with pytest.raises(standby_logic.LogicError):
        standby_logic.cone_design(design, cone, levels)


def test_status_and_enables_from_levels():
    design, values = cone_case()
    ports = design["modules"]["vielock_ctrl"]["ports"]
    ports["cfg_rdata"] = {"direction": "output", "bits": [3, 9, 5]}
    for name in standby_logic.ENABLES[1:]:
        ports[name] = {"direction": "output", "bits": [9]}
    levels = standby_logic.net_levels(design, values)
    assert standby_logic.standby_outputs(design, levels) == (0b101, [])
    levels[9] = 1
    assert standby_logic.standby_outputs(design, levels)[1] == list(standby_logic.ENABLES)


# LIBERTY LEAKAGE
def leakage_case():
    return standby_logic.liberty_leakage((CASES / "standby_leakage.lib").read_text())


def test_liberty_leakage_by_state():
    library = leakage_case()
    assert library["sg13g2_tiehi"] == (pytest.approx(0.5e-9), [])
    assert standby_logic.cell_leakage(library, "sg13g2_inv_1", {"A": 1, "Y": 0}) == (pytest.approx(3e-9), True)
    assert standby_logic.cell_leakage(library, "sg13g2_inv_1", {"A": 0, "Y": 1}) == (pytest.approx(1e-9), True)
    # no state matches, so the cell's own figure
    assert standby_logic.cell_leakage(library, "sg13g2_inv_1", {"A": 1, "Y": 1}) == (pytest.approx(2e-9), False)
    assert standby_logic.cell_leakage(library, "sg13g2_nand2_1", {"A": 1, "B": 0}) == (pytest.approx(6e-9), True)
    assert standby_logic.cell_leakage(library, "sg13g2_nand2_1", {"A": 0, "B": 0}) == (pytest.approx(4e-9), True)
    assert standby_logic.cell_leakage(library, "sg13g2_nand2_1", {"A": 0, "B": 1}) == (pytest.approx(7e-9), True)


@pytest.mark.parametrize("expression, value", [
    ("!A&B", False), ("A B", True), ("A*!B'", True), ("(A|B)^A", False), ("!(A&!A)", True), ("A+0", True)])
def test_boolean(expression, value):
    assert standby_logic.boolean(expression, {"A": 1, "B": 1}) is value


@pytest.mark.parametrize("expression", ["A&C", "A&", "(A", "A%B", "A)"])
def test_boolean_unread_fails(expression):
    with pytest.raises(standby_logic.LogicError):
        standby_logic.boolean(expression, {"A": 1, "B": 1})


def test_liberty_leakage_faults_fail():
    library = leakage_case()
    library["sg13g2_inv_1"][1].append(("A", 9e-9))
    with pytest.raises(standby_logic.LogicError):
        standby_logic.cell_leakage(library, "sg13g2_inv_1", {"A": 1, "Y": 0})
    with pytest.raises(standby_logic.LogicError):
        standby_logic.cell_leakage(library, "sg13g2_and9_1", {})
    text = (CASES / "standby_leakage.lib").read_text()
    with pytest.raises(standby_logic.LogicError):
        standby_logic.liberty_leakage(text.replace('leakage_power_unit : "1nW";', ""))
    with pytest.raises(standby_logic.LogicError):
        standby_logic.liberty_leakage(text.replace("cell_leakage_power : 0.5;", ""))


def test_still_leakage_sum():
    design, values = cone_case()
    levels = standby_logic.net_levels(design, values)
    _, still = standby_logic.moving_cone(design, standby_logic.moving_bits(design, values))
    total, averaged = standby_logic.still_leakage(design, still, levels, leakage_case())
    # nand2 at A=B=1 (7 nW), flop in its listed state (12 nW), tie cell (0.5 nW)
    assert total == pytest.approx(19.5e-9)
    assert averaged == 1
