import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches import standby_logic  # noqa: E402
from benches.presets import PRESETS  # noqa: E402
from measure import edges, oscillator  # noqa: E402
from measure import standby as measure  # noqa: E402

TESTBENCH = ["tb/vielock_plant.sv", "tb/vielock_standby_tb.sv"]

# The band and the lock voltage where the loop bench locks at each corner
# (its fit on commits e29fdfd at tt and slow and c4c7e9e at fast), so that the
# core runs, sleeps and wakes at the lock that the loop held. The presets'
# bands are only where the loop bench's band search starts, and at tt and fast
# 15 GHz lies in the next band up.
LOCKED = {"tt": {"band": 6, "vctrl": 0.596},
          "slow": {"band": 3, "vctrl": 0.684},
          "fast": {"band": 10, "vctrl": 0.642}}


def locked_codes(corner):
    """Codes and held vctrl of the lock at a corner."""
    if corner not in PRESETS or corner not in LOCKED:
        raise BenchError(f"no preset codes or lock for corner {corner}")
    return dict(PRESETS[corner], band=LOCKED[corner]["band"]), LOCKED[corner]["vctrl"]

# STANDBY RUN
# The core starts locked and running, and the enable flops take the standby
# levels on the first clk_ref8 edge after STANDBY_REQUEST. The step limit is
# the standby's, and the oscillators before the entry run at the steps that
# the truncation error sets.
REF_DELAY = 0.2e-9
RESET_END = 0.5e-9           # logic flops reset, so the enables start at their reset levels
STANDBY_REQUEST = 2e-9
STANDBY_STEP = 100e-12
ILFD_KICK = "pulse(0 0.5m 0 10p 10p 40p 1)"
RUNNING_WINDOW = 1e-9        # before the entry, for the running swings
SETTLE_FIRST = 3             # whole clk_ref8 cycles after the entry before the first test
SETTLED_CYCLES = 2           # averaged, each within CURRENT_TOLERANCE of their mean
STANDBY_CYCLES_MAX = 8
CURRENT_TOLERANCE = 0.01

# WAKE RUN
# The whole core costs about 20 s of CPU a nanosecond. --wait can cut the
# logic's idle wait of eight clk_ref8 cycles for a scratch run. wake_ready is
# left out unless the swings and the VCO's frequency have stopped moving before
# the release.
WAIT_CYCLES = 8
WAKE_AFTER = 1.0e-9          # earliest clk_ref8 edge for the tails' enable
AFTER_PUMP = 20              # reference cycles run after the pump's enable
SWING_TOLERANCE = 0.05       # of the final swing, for wake_ready
FINAL_WINDOW = 2e-9          # before the release, for the final swings
SWING_SLOPE = 0.01e9         # largest relative swing change a second over FINAL_WINDOW
FREQUENCY_WINDOW = 1e-9
FREQUENCY_DRIFT = 1e6        # largest VCO step from one window to the next, as the loop's fit
ILFD_CYCLES = 5              # ILFD periods of three VCO periods in a row, for lock
EDGE_SLIP = 1e-9             # enable leaving ground after its clk_ref8 edge
CORRECTION_CYCLES = 20       # reference cycles from the pump's enable over which the error must shrink
FB_COUNT_TOLERANCE = 0.1     # VCO periods in a feedback period
KICK_CURRENT = 1.5e-6        # for 20 ps, about the tanks' kT/C charge
KICK_PERIOD = 1e-9

METERED = ("vco", "coil", "buffer", "ilfd", "peakdet", "cml_div2", "cml2cmos", "tspc_div2", "prescaler",
           "refbuf", "pfd", "lockdet", "cp", "bias")
LOGIC_CELLS = ("sg13g2_buf_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_and2_1")
ENABLES = ("vco_en", "ilfd_en", "buf_en", "div_en", "count_en", "cp_en", "vctrl_preset")
LOGIC_INPUTS = ("peak_hi", "phase_bad", "fbcount0", "fbcount1", "fbcount2")


class BenchError(Exception):
    pass


# LOGIC IN ICARUS
def run_logic(folder, preset):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    image = folder / "standby_tb.vvp"
    sources = [str(path) for path in standby_logic.rtl_files()] + [str(ROOT / path) for path in TESTBENCH]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image), f"+band={preset['band']}",
                          f"+bank={preset['ilfd_bank']}", f"+tail={preset['ilfd_tail']}"],
                         capture_output=True, text=True)
    (folder / "standby_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}, see standby_tb.log")
    try:
        levels, changes = measure.read_icarus(run.stdout)
        return measure.read_locked(run.stdout), levels, changes
    except ValueError as error:
        raise BenchError(f"standby testbench: {error}") from None


def check_levels(levels, preset, state="standby"):
    kept = {"band": preset["band"], "ilfd_bank": preset["ilfd_bank"],
            "ilfd_tail": (1 << preset["ilfd_tail"]) - 1}
    for name, value in kept.items():
        if levels[name] != value:
            raise BenchError(f"{name} reads {levels[name]} in {state}, the preset is {value}")
    if state == "standby" and (levels["lock_clr_high"], levels["lock_clr_low"]) != (1, 0):
        raise BenchError("lock_clr does not follow clk_ref8 in standby")


# DECK PIECES
def logic_cells():
    library = Path(loop.env("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    text = library.read_text()
    blocks = []
    for cell in LOGIC_CELLS:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise BenchError(f"no {cell} in the kit's standard cells")
        blocks.append(found.group(0))
    return "\n".join(blocks)


def code_bits(levels):
    bits = {}
    for name, width in (("band", 4), ("ilfd_bank", 4), ("ilfd_tail", 6), ("icp", 2)):
        for index in range(width):
            bits[f"{name}{index}"] = (levels[name] >> index) & 1
    return bits


def logic_drive(levels, enable_steps):
    """The logic's outputs as kit cells on their own supply: codes from buffers,
    enables from reset flops clocked by clk_ref8, whose D inputs step at the
    given times, and lock_clr from clk_ref8 through an AND with its enable high.
    An enable that starts high takes the inverted output of its flop, with D
    inverted, so that the reset sets its starting level."""
    lines = ["vvdd_logic vdd_logic 0 {vdd}",
             f"vlogic_reset logic_reset_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 50e-12:.4e} {{vdd}})"]
    for name, bit in code_bits(levels).items():
        lines.append(f"xdrive_{name} {name} {'vdd_logic' if bit else '0'} vdd_logic 0 sg13g2_buf_1")
    for name in ENABLES:
        inverted = levels[name] == 1
        points = [(0.0, levels[name])] + enable_steps.get(name, [])
        points = [(time, 1 - value if inverted else value) for time, value in points]
        pwl = " ".join(f"{time:.6e} {{vdd*{value}}} {time + 50e-12:.6e} {{vdd*{value}}}"
                       if index == 0 else
                       f"{time:.6e} {{vdd*{points[index - 1][1]}}} {time + 50e-12:.6e} {{vdd*{value}}}"
                       for index, (time, value) in enumerate(points))
        lines.append(f"vd_{name} d_{name} 0 pwl({pwl})")
        if inverted:
            lines.append(f"xflop_{name} q_{name} {name} clk_ref8 d_{name} logic_reset_n vdd_logic 0 "
                         "sg13g2_dfrbp_1")
        else:
            lines.append(f"xflop_{name} {name} clk_ref8 d_{name} logic_reset_n vdd_logic 0 sg13g2_dfrbpq_1")
    lines.append("xclear lock_clr clk_ref8 vdd_logic vdd_logic 0 sg13g2_and2_1")
    for name in LOGIC_INPUTS:
        lines.append(f"xload_{name} sample_{name} clk_ref8 {name} logic_reset_n vdd_logic 0 sg13g2_dfrbpq_1")
    return "\n".join(lines)


def metered(text):
    """The core's netlist with a 0 V ammeter in each supply pin of each block."""
    lines, meters = [], []
    joined = re.sub(r"\n\+", " ", text)
    subckt = None
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = fields[1]
        cell = [field for field in fields if "=" not in field][-1:] if fields else []
        if fields and fields[0].startswith("x") and cell and cell[0] in METERED:
            instance = fields[0]
            for supply in ("vdd", "vdd25"):
                if supply in fields[1:-1]:
                    meter = f"vmeter_{instance}_{supply}"
                    fields = [f"{supply}_{instance}" if field == supply and index > 0 else field
                              for index, field in enumerate(fields)]
                    lines.append(f"{meter} {supply} {supply}_{instance} 0")
                    meters.append((subckt, meter, supply))
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n", meters


def meter_vector(subckt, meter):
    path = {"pll_core": "xcore.", "pll_ref": "xcore.xref.", "pll_rf": "xcore.xrf."}
    return f"i(v.{path[subckt.replace('_kicked', '')]}{meter})"


def started(text):
    # The ILFD's tank takes one charge at the start, as the model bench's does.
    kick = f"ikick_ilfd div3_p div3_n {ILFD_KICK}\n"
    text, count = re.subn(r"^\.ends pll_rf\s*$", kick + ".ends pll_rf", text, flags=re.M)
    if count != 1:
        raise BenchError("spice/pll_core.sp no longer has the pll_rf that the standby run starts")
    return text


def kicked(text, kick_time):
    # A transient has no noise and a symmetric tank would never start, so both
    # tanks take a small charge every nanosecond from the tails' edge on. One
    # kick was not enough, because the enables rise over several nanoseconds.
    pulse = f"pulse(0 {KICK_CURRENT:.3e} {kick_time:.6e} 5p 5p 15p {KICK_PERIOD:.3e})"
    kick = f"ikick_vco vco_p vco_n {pulse}\nikick_ilfd div3_p div3_n {pulse}\n"
    text, count = re.subn(r"^\.ends pll_rf\s*$", kick + ".ends pll_rf", text, flags=re.M)
    if count != 1:
        raise BenchError("spice/pll_core.sp no longer has the pll_rf that the wake run kicks")
    return text


def deck(levels, vctrl, enable_steps=None, kick_time=None, running=False):
    core = (ROOT / "spice/pll_core.sp").read_text()
    if kick_time is not None:
        core = kicked(core, kick_time)
    if running:
        core = started(core)
    core, meters = metered(core)
    fixture = loop.preset_fixture(vctrl)
    body = f"""* vielock standby
.include {loop.env('SIGNOFF_HEADER')}
.include {loop.env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/coil.sp
{core}
{logic_cells()}
.param ilfd_coil_l={loop.ILFD_COIL_L}
vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}
{loop.clock("ref", "ref_in", REF_DELAY)}
xcore {loop.CORE_PORTS} pll_core
{loop.CLOCK_TREE}
{logic_drive(levels, enable_steps or {})}
{fixture}"""
    return body, meters


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# RUNS
def standby_run(folder, locked, levels, vctrl, vdd, vdd25):
    """The core running locked, then in standby from the first clk_ref8 edge
    after STANDBY_REQUEST, until the supply power has settled."""
    steps = {name: [(STANDBY_REQUEST, levels[name])] for name in ENABLES if levels[name] != locked[name]}
    body, meters = deck(locked, vctrl, steps, running=True)
    supplies = {"vdd": vdd, "vdd25": vdd25}
    vectors = ("v(clk_ref8) v(vctrl) i(vvdd) i(vvdd25) v(xcore.xrf.vco_p) v(xcore.xrf.vco_n) "
               "v(xcore.xrf.div3_p) v(xcore.xrf.div3_n) " + " ".join(f"v({name})" for name in steps)
               + " " + " ".join(meter_vector(subckt, meter) for subckt, meter, _ in meters))
    period = 8 / loop.F_REF
    stop = STANDBY_REQUEST + (STANDBY_CYCLES_MAX + 1.1) * period
    # One transient to the last cycle that the bench may need. A run paused
    # after SETTLE_FIRST cycles and resumed stopped on resuming, with "timestep
    # too small" at the VCO's base, once the bases fell to 0 V in standby.
    data, _ = loop.simulate(folder, "standby", (body, loop.kick("xcore.xrf."),
                                                loop.tran_control(STANDBY_STEP, stop, vectors, "standby.txt")),
                            "standby.txt", first=loop.CORE_ATTEMPT)
    full_t = data["time"]
    if full_t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"standby stopped at {full_t[-1]:.4e} s, short of {stop:.4e} s")
    clock = edges.crossings(full_t, data["v(clk_ref8)"], 0.5 * vdd)
    clock = clock[clock > STANDBY_REQUEST]
    if not len(clock):
        raise BenchError("no clk_ref8 edge after the standby request")
    entry = clock[0]
    power = sum(-data[f"i(v{supply})"] * value for supply, value in supplies.items())
    # The figure is taken at the first cycle count at which the last cycles
    # have settled, as a run paused cycle by cycle would have taken it.
    for cycles in range(SETTLE_FIRST, STANDBY_CYCLES_MAX + 1):
        edges_now = clock[:cycles + 1]
        try:
            means = measure.cycle_averages(full_t, power, edges_now)
            first = measure.settled_start(means, SETTLED_CYCLES, CURRENT_TOLERANCE)
            break
        except ValueError as error:
            last_error = error
    else:
        raise BenchError(f"standby power after {STANDBY_CYCLES_MAX} clk_ref8 cycles: {last_error}")
    clock = edges_now
    keep = full_t <= clock[-1] + 0.05 * period
    data = {name: values[keep] for name, values in data.items()}
    t = data["time"]

    # The enables leave their rail within EDGE_SLIP, while vco_en's load takes it
    # about 3 ns more to mid-rail.
    for name, [(_, level)] in steps.items():
        moved = edges.crossings(t, data[f"v({name})"], (0.1 if level else 0.9) * vdd, rising=bool(level))
        if not len(moved) or not 0 < moved[0] - entry < EDGE_SLIP:
            raise BenchError(f"{name} did not take its standby level on the clk_ref8 edge at {entry * 1e9:.3f} ns")
    running = {}
    before = (t > entry - RUNNING_WINDOW) & (t < entry)
    for name, (positive, negative) in {"vco": ("vco_p", "vco_n"), "ilfd": ("div3_p", "div3_n")}.items():
        signal = data[f"v(xcore.xrf.{positive})"] - data[f"v(xcore.xrf.{negative})"]
        try:
            running[name] = float(np.mean(measure.swing(t[before], signal[before])[1]))
        except ValueError:
            raise BenchError(f"{name} not running in the {RUNNING_WINDOW * 1e9:.0f} ns before the standby") from None

    window = clock[-SETTLED_CYCLES - 1:]
    blocks = {}
    for subckt, meter, supply in meters:
        block = meter[len("vmeter_x"):-len(supply) - 1]
        current = np.mean(measure.cycle_averages(t, data[meter_vector(subckt, meter)], window))
        blocks[block] = blocks.get(block, 0.0) + current * supplies[supply]
    currents = {supply: -float(np.mean(measure.cycle_averages(t, data[f"i(v{supply})"], window)))
                for supply in supplies}
    return {"clock": clock, "entry": entry, "window": (window[0], window[-1]), "currents": currents,
            "blocks": blocks, "running": running, "settled_cycle": first + 1,
            "spread": measure.spread(means[-SETTLED_CYCLES:]),
            "vctrl": (float(np.interp(entry, t, data["v(vctrl)"])), float(data["v(vctrl)"][-1]))}


def logic_run(folder, vdd):
    """The logic in its settled standby: the cells with a moving input on
    transistors, the others at their Liberty leakage."""
    try:
        design = standby_logic.synthesise(folder)
        states, levels, moving = standby_logic.standby_state(folder, design)
        status, raised = standby_logic.standby_outputs(design, levels)
        if status != standby_logic.STATUS_STANDBY:
            raise BenchError(f"logic status reads {status:#04x} in Icarus, standby is "
                             f"{standby_logic.STATUS_STANDBY:#04x}")
        if raised:
            raise BenchError("logic enables high in standby: " + ", ".join(raised))
        cone, still = standby_logic.moving_cone(design, moving)
        library = standby_logic.liberty_leakage(standby_logic.liberty().read_text())
        leakage, averaged = standby_logic.still_leakage(design, still, levels, library)

        kit_library = Path(loop.env("PDK_ROOT")) / standby_logic.STDCELL_SPICE
        if not kit_library.is_file():
            raise BenchError(f"{kit_library} is missing")
        kit = kit_library.read_text()
        part = standby_logic.cone_design(design, cone, levels)
        body = standby_logic.cone_deck(loop.env("SIGNOFF_HEADER"), part, kit)
        cone_states = {name: value for name, value in states.items() if name in cone}
        cone_bits = {bit for cell in part["modules"][standby_logic.TOP]["cells"].values()
                     for bits in cell["connections"].values() for bit in bits if isinstance(bit, int)}
        initial = standby_logic.initial_state(part, cone_states, vdd, kit,
                                              {bit: level for bit, level in levels.items() if bit in cone_bits})
    except standby_logic.LogicError as error:
        raise BenchError(f"logic: {error}") from None

    vectors = "v(clk_ref8) i(vlogic) i(vclk)"
    stop = standby_logic.edge_time(standby_logic.CYCLES + 1) + 0.05e-9
    (folder / "logic.sp").write_text(body + initial + loop.tran_control(standby_logic.STEP, stop, vectors,
                                                                        "logic.txt"))
    (folder / "logic.txt").unlink(missing_ok=True)
    loop.ngspice(folder, "logic")
    data = edges.read_wrdata(folder / "logic.txt")
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"logic run stopped at {t[-1] * 1e9:.2f} ns")
    clock = edges.crossings(t, data["v(clk_ref8)"], 0.5 * vdd)

    means = measure.cycle_averages(t, -data["i(vlogic)"] * vdd, clock)
    try:
        first = measure.settled_start(means, standby_logic.SETTLED_CYCLES, standby_logic.TOLERANCE)
    except ValueError as error:
        raise BenchError(f"logic power after {len(means)} clk_ref8 cycles: {error}") from None
    cycles = standby_logic.SETTLED_CYCLES
    window = clock[-cycles - 1:]

    # The clock's driver draws from its own supply the charge that each rising
    # edge puts into the cone's clock pins. That charge is taken signed over a
    # quarter period either side of the edge, because a rectified whole-cycle
    # sum would count trap's ringing on the ideal source.
    current = -data["i(vclk)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    quarter = standby_logic.PERIOD / 4
    pins = [np.interp(edge + quarter, t, charge) - np.interp(edge - quarter, t, charge) for edge in window[:-1]]
    pins_power = float(np.mean(pins)) * vdd / standby_logic.PERIOD
    return {"dynamic": float(np.mean(means[-cycles:])) + pins_power, "clock_pins": pins_power, "leakage": leakage,
            "window": (window[0], window[-1]), "settled_cycle": first + 1, "cycles": len(means),
            "spread": measure.spread(means[-cycles:]), "cone": len(cone), "still": len(still),
            "averaged": averaged, "moving": len(moving), "flops": len(states),
            "cone_flops": len(cone_states)}


def enable_steps(schedule, clock):
    """D steps of each enable flop, half a cycle before the clk_ref8 edge that takes them."""
    period = 8 / loop.F_REF
    candidates = clock[clock > max(WAKE_AFTER, RESET_END + 0.5 * period)]
    if not len(candidates):
        raise BenchError("no clk_ref8 edge in the standby run to wake on")
    start = candidates[0]
    steps, releases = {}, {}
    for name, value, cycle in schedule:
        if name not in ENABLES:
            raise BenchError(f"{name} changes in the wake, and the run holds it")
        edge = start + cycle * period
        steps.setdefault(name, []).append((edge - 0.5 * period, value))
        releases[name] = edge
    return steps, releases


def wake_run(folder, levels, schedule, clock, vctrl, vdd):
    steps, expected = enable_steps(schedule, clock)
    tails = expected["vco_en"]
    if "cp_en" not in expected:
        raise BenchError("the logic's wake never enables the pump")
    # The correction is judged on CORRECTION_CYCLES errors after the first, so
    # the run takes one reference cycle more than AFTER_PUMP.
    stop = expected["cp_en"] + (AFTER_PUMP + 1.5) / loop.F_REF
    vectors = ("v(xcore.xrf.vco_p) v(xcore.xrf.vco_n) v(xcore.xrf.div3_p) v(xcore.xrf.div3_n) "
               "v(t3p) v(t3n) v(clk_ref8) v(vco_en) v(ilfd_en) v(div_en) v(cp_en) v(xcore.xref.ref) "
               "v(xcore.xref.fbsq) v(vctrl) i(vvdd) i(vvdd25)")
    body, _ = deck(levels, vctrl, steps, tails + 0.2e-9)
    data, _ = loop.simulate(folder, "wake", (body, "", loop.tran_control(loop.vco_step(), stop, vectors,
                                                                         "wake.txt")),
                            "wake.txt", first=loop.CORE_ATTEMPT)
    t = data["time"]
    for name, edge in expected.items():
        if f"v({name})" not in data:
            continue
        rises = edges.crossings(t, data[f"v({name})"], 0.1 * vdd)
        if not len(rises) or not 0 < rises[0] - edge < EDGE_SLIP:
            raise BenchError(f"{name} did not follow the clk_ref8 edge at {edge * 1e9:.3f} ns")
    return data


def wake_figures(data, vdd):
    """Figures of the wake run, and what kept any of them from being taken."""
    # Times count from the clk_ref8 edges that take the enables, as the
    # logic's wait does, so the enables' own slopes are inside wake_ready.
    t = data["time"]
    clock = edges.crossings(t, data["v(clk_ref8)"], 0.5 * vdd)
    tails = clock[clock < edges.crossings(t, data["v(vco_en)"], 0.1 * vdd)[0]][-1]
    release = clock[clock < edges.crossings(t, data["v(div_en)"], 0.1 * vdd)[0]][-1]
    figures = {"wake_run_wait_ns": (release - tails) * 1e9}
    figures["wake_vco_en_mid_ns"] = (edges.crossings(t, data["v(vco_en)"], 0.5 * vdd)[0] - tails) * 1e9
    figures["wake_div_en_mid_ns"] = (edges.crossings(t, data["v(div_en)"], 0.5 * vdd)[0] - release) * 1e9
    release = edges.crossings(t, data["v(div_en)"], 0.5 * vdd)[0]
    before = t <= release
    problems, ready = [], []

    # SWINGS BEFORE THE RELEASE
    signals = {"vco": data["v(xcore.xrf.vco_p)"] - data["v(xcore.xrf.vco_n)"],
               "ilfd": data["v(xcore.xrf.div3_p)"] - data["v(xcore.xrf.div3_n)"],
               "buffer": data["v(t3p)"] - data["v(t3n)"]}
    for name, signal in signals.items():
        starts, amplitudes = measure.swing(t[before], signal[before])
        final = float(np.mean(amplitudes[starts >= release - FINAL_WINDOW]))
        slope = measure.relative_slope(starts, amplitudes, FINAL_WINDOW)
        figures[f"wake_{name}_swing_v"] = final
        figures[f"wake_{name}_slope_pct_ns"] = slope * 1e-9 * 100
        if slope > SWING_SLOPE:
            problems.append(f"{name} swing still moves {slope * 1e-9:.2%} a ns before the release")
            continue
        settled = measure.settle_time(starts, amplitudes, final, SWING_TOLERANCE)
        figures[f"wake_{name}_settled_ns"] = (settled - tails) * 1e9
        ready.append(settled)

    # FREQUENCY AND ILFD LOCK
    # Windows start once the VCO swings half its final value, so that none is
    # taken before it oscillates.
    vco_edges = edges.crossings(t[before], signals["vco"][before], 0.0)
    starts, amplitudes = measure.swing(t[before], signals["vco"][before])
    running = starts[np.nonzero(amplitudes >= 0.5 * figures["wake_vco_swing_v"])[0][0]]
    vco_edges = vco_edges[vco_edges > running]
    starts, frequencies = oscillator.window_frequencies(vco_edges - running + FREQUENCY_WINDOW,
                                                        FREQUENCY_WINDOW)
    starts = starts + running - FREQUENCY_WINDOW - tails
    steps = np.abs(np.diff(frequencies))
    figures["wake_vco_ghz"] = float(frequencies[-1] * 1e-9)
    if len(steps) < 2:
        problems.append("fewer than three 1 ns windows of the running VCO before the release")
    elif np.max(steps[-2:]) >= FREQUENCY_DRIFT:
        figures["wake_vco_step_mhz"] = float(np.max(steps[-2:]) * 1e-6)
        problems.append(f"VCO frequency still steps {figures['wake_vco_step_mhz']:.1f} MHz a ns "
                        "before the release")
    else:
        moving = np.nonzero(steps >= FREQUENCY_DRIFT)[0]
        warm = starts[moving[-1] + 1] + FREQUENCY_WINDOW if len(moving) else starts[0]
        figures["wake_vco_warm_ns"] = float(warm * 1e9)
        ready.append(tails + warm)
    ilfd_edges = edges.crossings(t[before], signals["ilfd"][before], 0.0)
    ilfd_edges = ilfd_edges[(ilfd_edges > vco_edges[0]) & (ilfd_edges < vco_edges[-1])]
    _, counts = measure.edge_counts(vco_edges, ilfd_edges)
    figures["wake_ilfd_ratio"] = float(np.mean(counts[-ILFD_CYCLES:]))
    try:
        locked = measure.divided_from(vco_edges, ilfd_edges, 3, cycles=ILFD_CYCLES)
        figures["wake_ilfd_locked_ns"] = (locked - tails) * 1e9
        ready.append(locked)
    except ValueError as error:
        problems.append(f"ILFD not locked at the release: {error}")
    if not problems:
        figures["wake_ready_ns"] = (max(ready) - tails) * 1e9
        if max(ready) > release:
            problems.append(f"not settled at the release: ready at {figures['wake_ready_ns']:.2f} ns")

    # FIRST CYCLES AFTER THE RELEASE
    # Every feedback period must span 24 VCO periods, and so every clk_ref8
    # cycle from the release hold eight of them, from the release on.
    after = t >= release - 0.5 / loop.F_REF
    ref_edges = edges.crossings(t[after], data["v(xcore.xref.ref)"][after], 0.5 * vdd)
    fb_edges = edges.crossings(t[after], data["v(xcore.xref.fbsq)"][after], 0.5 * vdd)
    fb_edges = fb_edges[fb_edges > release]
    figures["wake_fb_edges"] = len(fb_edges)
    figures["wake_vctrl_end_v"] = float(data["v(vctrl)"][-1])
    pump = edges.crossings(t, data["v(cp_en)"], 0.5 * vdd)
    if len(fb_edges) < 3 or not len(pump):
        problems.append(f"{len(fb_edges)} feedback edges after the release, pump enabled {len(pump)} times")
        return figures, problems
    vco_all = edges.crossings(t, signals["vco"], 0.0)
    _, counts = measure.edge_counts(vco_all, fb_edges)
    figures["wake_fb_count_min"] = float(np.min(counts))
    figures["wake_fb_count_max"] = float(np.max(counts))
    figures["wake_fb_count_right"] = int(bool(np.all(np.abs(counts - loop.N_DIV) < FB_COUNT_TOLERANCE)))
    figures["wake_first_fb_ns"] = (fb_edges[0] - release) * 1e9
    eighths = clock[clock >= release - 0.5 / loop.F_REF]
    per_cycle = [int(np.sum((fb_edges >= start) & (fb_edges < end))) for start, end in zip(eighths, eighths[1:])]
    figures["wake_fb_per_ref8_min"] = min(per_cycle)
    figures["wake_fb_per_ref8_max"] = max(per_cycle)

    # THE PUMP'S FIRST CORRECTIONS
    errors = edges.phase_errors(ref_edges, fb_edges)
    errors = [(tick, error) for tick, error in errors if tick > pump[0]]
    figures["wake_pump_after_release_ns"] = (pump[0] - release) * 1e9
    figures["wake_start_error_ps"] = errors[0][1] * 1e12
    figures["wake_error_last_ps"] = errors[-1][1] * 1e12
    try:
        figures["wake_correction_right"] = edges.correction_right(errors, t, data["v(vctrl)"],
                                                                  CORRECTION_CYCLES)
    except ValueError as error:
        problems.append(f"pump's corrections: {error}")
        return figures, problems
    figures["wake_vctrl_step_mv"] = float(
        (np.interp(errors[CORRECTION_CYCLES][0], t, data["v(vctrl)"])
         - np.interp(pump[0], t, data["v(vctrl)"])) * 1e3)
    return figures, problems


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-wake", action="store_true", help="standby power only")
    parser.add_argument("--wait", type=int, default=WAIT_CYCLES, help="clk_ref8 cycles before the release")
    arguments = parser.parse_args(argv)
    try:
        corner = loop.env("SIGNOFF_CORNER")
        folder = Path(loop.env("SIGNOFF_DIR"))
        vdd = float(loop.env("SIGNOFF_VDD"))
        vdd25 = float(loop.env("SIGNOFF_VDD25"))
        preset, vctrl = locked_codes(corner)
        folder.mkdir(parents=True, exist_ok=True)
        loop.write_spiceinit(folder)

        # STANDBY LEVELS FROM THE RTL
        locked, levels, changes = run_logic(folder, preset)
        check_levels(locked, preset, "lock")
        check_levels(levels, preset)
        schedule, wait = measure.wake_schedule(changes)
        print(f"standby_enables = {sum(levels[name] for name in ENABLES)}")
        print(f"locked_enables = {sum(locked[name] for name in ENABLES)}")
        print(f"wake_wait_cycles = {wait}")

        # ANALOG STANDBY POWER
        before = cpu_seconds()
        analog = standby_run(folder, locked, levels, vctrl, vdd, vdd25)
        currents, blocks = analog["currents"], analog["blocks"]
        analog_power = vdd * currents["vdd"] + vdd25 * currents["vdd25"]
        print(f"standby_entry_ns = {analog['entry'] * 1e9:.2f}")
        print(f"running_vco_swing_v = {analog['running']['vco']:.4f}")
        print(f"running_ilfd_swing_v = {analog['running']['ilfd']:.4f}")
        print(f"vctrl_entry_v = {analog['vctrl'][0]:.4f}")
        print(f"vctrl_end_v = {analog['vctrl'][1]:.4f}")
        print(f"standby_settled_cycle = {analog['settled_cycle']}")
        print(f"standby_window_start_ns = {analog['window'][0] * 1e9:.2f}")
        print(f"standby_window_end_ns = {analog['window'][1] * 1e9:.2f}")
        print(f"standby_spread_pct = {analog['spread'] * 100:.3f}")
        print(f"vdd_mw = {vdd * currents['vdd'] * 1e3:.4f}")
        print(f"vdd25_mw = {vdd25 * currents['vdd25'] * 1e3:.4f}")
        for block, power in blocks.items():
            print(f"{block}_mw = {power * 1e3:.4f}")
        print(f"unmetered_mw = {(analog_power - sum(blocks.values())) * 1e3:.4f}")
        print(f"analog_mw = {analog_power * 1e3:.4f}")
        print(f"standby_cpu_s = {cpu_seconds() - before:.0f}")

        # LOGIC STANDBY POWER
        before = cpu_seconds()
        logic = logic_run(folder, vdd)
        logic_power = logic["dynamic"] + logic["leakage"]
        print(f"logic_moving_bits = {logic['moving']}")
        print(f"logic_cone_cells = {logic['cone']}")
        print(f"logic_cone_flops = {logic['cone_flops']}")
        print(f"logic_still_cells = {logic['still']}")
        print(f"logic_still_cells_average_leakage = {logic['averaged']}")
        print(f"logic_cycles = {logic['cycles']}")
        print(f"logic_settled_cycle = {logic['settled_cycle']}")
        print(f"logic_window_start_ns = {logic['window'][0] * 1e9:.2f}")
        print(f"logic_window_end_ns = {logic['window'][1] * 1e9:.2f}")
        print(f"logic_spread_pct = {logic['spread'] * 100:.3f}")
        print(f"logic_clock_pins_mw = {logic['clock_pins'] * 1e3:.5f}")
        print(f"logic_dynamic_mw = {logic['dynamic'] * 1e3:.5f}")
        print(f"logic_leakage_mw = {logic['leakage'] * 1e3:.5f}")
        print(f"logic_mw = {logic_power * 1e3:.5f}")
        print(f"logic_cpu_s = {cpu_seconds() - before:.1f}")
        print("note: logic_dynamic_mw is the moving cone on the kit's transistors, logic_leakage_mw the "
              "typical Liberty's leakage of every other cell at its standby state")
        print("note: the logic is the synthesised netlist before placement, with no clock tree and no "
              "wire load, which logic_mw leaves out")
        print(f"power_mw = {(analog_power + logic_power) * 1e3:.4f}")

        # WAKE AT TT
        if corner == "tt" and not arguments.no_wake:
            short = measure.shorten(schedule, wait, arguments.wait)
            wake = wake_run(folder, levels, short, analog["clock"], vctrl, vdd)
            figures, problems = wake_figures(wake, vdd)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
            print(f"wake_cpu_s = {cpu_seconds():.0f}")
            # A figure that could not be taken is left out, so its row reads no value
            # and fails, while the standby power of the same run still counts.
            for problem in problems:
                print(f"wake not measured: {problem}")
    except (BenchError, loop.BenchError) as error:
        sys.exit(f"standby bench: {error}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
