import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, standby  # noqa: E402
from benches.presets import ILFD_COIL_L  # noqa: E402
from measure import edges, oscillator, tuning  # noqa: E402
from measure import standby as cycles  # noqa: E402
from measure import wake as measure  # noqa: E402

F_REF = loop.F_REF
REF8_PERIOD = 8 / F_REF
STEP = loop.vco_step()       # 50 steps a VCO cycle, as every fit of the VCO

# HELD NODES
# Nodes that set a frequency or an injection and must keep their voltage
# through standby, as (cell instance, net, what it is).
HELD = (
    ("xvco", "ibf", "VCO filtered tail bias"),
    ("xvco", "vtune", "VCO varactor reference, group 1"),
    ("xvco", "vtune2", "VCO varactor reference, group 2"),
    ("xvco", "vcomp", "VCO varactor reference, group 3"),
    ("xvco", "vmid", "VCO varactor channel feed, group 3"),
    ("xilfd", "vb1", "ILFD replica loop, M1 bias"),
    ("xilfd", "vb2", "ILFD M2 bias"),
    ("xilfd", "vbp", "ILFD tail loop"),
)
CELLS = {"xvco": "vco", "xilfd": "ilfd"}
STANDBY_TIME = 100e-6
LEAK_STEP = 0.5e-6           # largest step of the standby run

# RUNNING STATE
# The run starts warm and then runs long enough. The core HBTs of the VCO and
# of the buffer start at their settled self-heating, and both base-bias
# networks at their running levels, because the operating point leaves them
# off by tens of millivolts, which pull the VCO by several MHz as they settle.
# The VCO's bases take their kick as 10 mV either side of their running
# level: the usual 50 mV kick puts the whole tail through one HBT at the
# operating point and heats it 0.6 K above the other. The operating point
# still dissipates more than the running VCO, and the ILFD's replica loop
# settles over tens of nanoseconds, so the VCO steps by about 1.5 MHz a ns
# after 4 ns. The frequency before standby is taken at the end of the first of
# BEFORE_STOPS where the last two 1 ns windows differ by less than
# BEFORE_DRIFT, each a run from the start; at fast the replica loop still rings
# at 10 ns and the step falls below 0.2 MHz from 14 ns.
TAU_THERMAL = 5.2e-9
RISE_GUESS = {"vco": 6.45, "buffer": 7.95}   # K, settled at tt
LEVEL_GUESS = {"xrf.xvco.vbase": 0.8184, "xrf.xbuf.vbase": 0.6420,
               "xrf.xvco.basep": 0.8152, "xrf.xvco.basen": 0.8152}   # of vdd25, running at tt
BASE_KICK = 0.01
THERMAL_LEFT = 1.0
BEFORE_STOPS = (10e-9, 14e-9, 20e-9)
FREQUENCY_WINDOW = 1e-9
BEFORE_DRIFT = 0.5e6         # largest step of the last two 1 ns windows before standby

# WAKE RUN
CLOCK_DELAY = 1.5e-9 - 15e-12   # first clk_ref8 edge, which takes the tails' enable
KICK_START = 0.1e-9
COUNT_CYCLES = 2             # clk_ref8 cycles counted from the release
ILFD_CYCLES = 5              # ILFD periods of three VCO periods before the release
ILFD_TOLERANCE = 0.01        # VCO periods in an ILFD period
OFFSET_LIMIT = 1e-3          # of the frequency before standby, for wake_ready
COUNT_MARGIN = 0.3e-9

SLOPE_WINDOWS = 4            # 1 ns windows for the VCO's slope at the release

ENABLES = ("vco_en", "ilfd_en", "buf_en", "div_en", "count_en", "cp_en", "vctrl_preset")
BIAS_PORTS = "vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0"
RUNNING = {"vco_en": 1, "ilfd_en": 1, "buf_en": 1, "div_en": 1, "count_en": 1, "cp_en": 0,
           "vctrl_preset": 0}
LEVEL_NODES = ("xrf.xvco.vbase", "xrf.xbuf.vbase", "xrf.xvco.basep", "xrf.xvco.basen")
THERMAL_NODES = {"vco": ("xrf.xvco.xq1.t", "xrf.xvco.xq2.t"),
                 "buffer": ("xrf.xbuf.xq1.t", "xrf.xbuf.xq2.t")}


class BenchError(loop.BenchError):
    pass


# NETLIST
def subckt_nets(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.I | re.S)
    if not found:
        raise BenchError(f"no .subckt {cell} in {netlist}")
    nets = set()
    for line in found.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] not in "*.":
            nets.update(field for field in fields[1:] if "=" not in field)
    return nets


def held_nodes(netlist):
    """Held nodes present in the cells, and the names of those missing."""
    present, missing = [], []
    nets = {cell: subckt_nets(netlist, cell) for cell in set(CELLS.values())}
    for instance, net, about in HELD:
        if net in nets[CELLS[instance]]:
            present.append((f"xrf.{instance}.{net}", about))
        else:
            missing.append(f"{net} ({about}) is not a net of the {CELLS[instance]} cell")
    return present, missing


def rf_subckt(kick=True):
    # pll_rf as the core has it, so that the enables reach the blocks exactly
    # as they are wired there, with both tanks kicked every nanosecond.
    text = (ROOT / "spice/pll_core.sp").read_text()
    found = re.search(r"^\.subckt pll_rf .*?^\.ends pll_rf\s*$", text, re.M | re.S)
    if not found:
        raise BenchError("no pll_rf in spice/pll_core.sp")
    block = found.group(0)
    try:
        if kick:
            block = standby.kicked(block, KICK_START)
    except standby.BenchError as error:
        raise BenchError(str(error)) from None
    ports = re.sub(r"\n\+", " ", block).splitlines()[0].split()[2:]
    return block, ports


# DECK
def static_drive(preset, enables):
    """Codes and enables as ideal levels, the enables through kit buffers."""
    lines = ["vvdd_logic vdd_logic 0 {vdd}"]
    for index in range(4):
        lines.append(f"vband{index} band{index} 0 {{vdd*{(preset['band'] >> index) & 1}}}")
        lines.append(f"vbank{index} ilfd_bank{index} 0 {{vdd*{(preset['ilfd_bank'] >> index) & 1}}}")
    for index in range(6):
        lines.append(f"vtail{index} ilfd_tail{index} 0 {{vdd*{int(index < preset['ilfd_tail'])}}}")
    for name, level in enables.items():
        lines.append(f"vd_{name} d_{name} 0 {{vdd*{level}}}")
        lines.append(f"xdrive_{name} {name} d_{name} vdd_logic 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(vctrl, drive, initial, holds=(), extra="", clock=True, ammeters=False):
    """Front end with the bias block, vctrl held, an ideal clk_ref8, a
    feedback prescaler and the given drive of codes and enables. holds are
    held nodes forced to a voltage until 1 ps."""
    block, ports = rf_subckt(kick=clock)
    fixture = []
    if holds:
        fixture.append("vhold_control hold_control 0 pwl(0 1 1p 0)")
    for index, (node, voltage) in enumerate(holds):
        fixture.append(f"vhold_target{index} hold_target{index} 0 {voltage:.6f}")
        held = node
        if ammeters:
            held = f"hold_node{index}"
            fixture.append(f"vhold_meter{index} {node} {held} 0")
        fixture.append(f"bhold{index} {held} 0 i=(v({held})-v(hold_target{index}))*v(hold_control)")
    top = f"""xbias {BIAS_PORTS} bias
xrf {' '.join('0' if port == 'vss' else port for port in ports)} pll_rf
xpre_fb fb vdd fbcount0 fbcount1 fbcount2 vdd 0 prescaler
cw_fb fb 0 8f
{loop.CLOCK_TREE}
"""
    core, meters = standby.metered(block)
    top, top_meters = standby.metered(top)
    clock_source = "vclk clk_ref8 0 0"
    if clock:
        clock_source = (f"vclk clk_ref8 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} 30p 30p "
                        f"{REF8_PERIOD / 2 - 30e-12:.6e} {REF8_PERIOD:.6e})")
    text = f"""* vielock front-end wake
.include {loop.env('SIGNOFF_HEADER')}
.include {loop.env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/coil.sp
{standby.logic_cells()}
.param ilfd_coil_l={ILFD_COIL_L}
vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}
{clock_source}
vphase_bad phase_bad 0 0
vvctrl vctrl 0 {vctrl:.5f}
{drive}
{chr(10).join(fixture)}
{extra}
{core}
{top}
"""
    meters = [("xrf." + meter, supply) for _, meter, supply in meters]
    meters += [(meter, supply) for _, meter, supply in top_meters]
    return (text, initial), meters


def meter_vector(meter):
    return f"i(v.{meter})" if "." in meter else f"i({meter})"


def tran(stop, vectors, output):
    return loop.tran_control(STEP, stop, " ".join(vectors), output)


def cpu_seconds():
    return loop.cpu_seconds()


# RUNNING STATE
def preset_initial(rises, levels):
    kick = {"xrf.xvco.basep": BASE_KICK, "xrf.xvco.basen": -BASE_KICK}
    nodes = [f"v({node})={rises[block]:.4f}" for block, pair in THERMAL_NODES.items() for node in pair]
    nodes += [f"v({node})={level + kick.get(node, 0.0):.5f}" for node, level in levels.items()]
    return ".ic " + " ".join(nodes)


def before_run(folder, preset, vctrl, held, vdd, vdd25, stop):
    """The running front end, warm, run to stop before standby, and its figures."""
    rises = dict(RISE_GUESS)
    levels = {node: share * vdd25 for node, share in LEVEL_GUESS.items()}
    body, meters = deck(vctrl, static_drive(preset, RUNNING), preset_initial(rises, levels))
    vectors = ["v(xrf.vco_p)", "v(xrf.vco_n)", "v(xrf.div3_p)", "v(xrf.div3_n)", "v(t3p)", "v(t3n)",
               "i(vvdd)", "i(vvdd25)"]
    vectors += [f"v({node})" for pair in THERMAL_NODES.values() for node in pair]
    vectors += [f"v({node})" for node in LEVEL_NODES]
    vectors += [f"v({node})" for node, _ in held] + [meter_vector(meter) for meter, _ in meters]
    data, _ = loop.simulate(folder, "before", (*body, tran(stop, vectors, "before.txt")),
                            "before.txt")
    t = data["time"]
    late = t >= stop - 2 * FREQUENCY_WINDOW
    end = t >= stop - FREQUENCY_WINDOW
    left, problems = {}, []
    for block, pair in THERMAL_NODES.items():
        rise = np.mean([data[f"v({node})"] for node in pair], axis=0)
        rises[block] = tuning.settled_rise(t[late], rise[late], TAU_THERMAL)
        left[block] = rises[block] - float(rise[-1])
    signals = differential(data)
    rising = edges.crossings(t, signals["vco"], 0.0)
    frequency, slope = measure.frequency_at(rising, stop, FREQUENCY_WINDOW, 2, 3)
    step = abs(slope) * FREQUENCY_WINDOW
    if max(abs(value) for value in left.values()) > THERMAL_LEFT or step > BEFORE_DRIFT:
        problems.append(f"the running VCO still steps {step * 1e-6:.2f} MHz a window before standby, "
                        "self-heating " + ", ".join(f"{block} {value:.2f} K" for block, value in left.items())
                        + " to come")

    figures = {f"before_{block}_rise_k": float(rises[block]) for block in THERMAL_NODES}
    figures.update(before_vco_ghz=frequency * 1e-9, before_vco_step_mhz=step * 1e-6, before_stop_ns=stop * 1e9)
    figures.update({f"before_{block}_left_k": value for block, value in left.items()})
    for name, signal in signals.items():
        figures[f"before_{name}_swing_v"] = swing(t[end], signal[end])
    ilfd = edges.crossings(t, signals["ilfd"], 0.0)
    _, counts = cycles.edge_counts(rising, ilfd[(ilfd > rising[0]) & (ilfd < rising[-1])])
    figures["before_ilfd_ratio"] = measure.worst_ratio(counts, 3, ILFD_CYCLES)

    # POWER BY BLOCK
    supply = {"vdd": vdd, "vdd25": vdd25}
    window = (stop - 2 * FREQUENCY_WINDOW, stop)
    power = {}
    for meter, net in meters:
        block = meter.split(".")[-1][len("vmeter_x"):-len(net) - 1]
        current = cycles.cycle_averages(t, data[meter_vector(meter)], window)[0]
        power[block] = power.get(block, 0.0) + current * supply[net]
    total = -sum(cycles.cycle_averages(t, data[f"i(v{net})"], window)[0] * supply[net] for net in supply)
    figures.update({f"before_{block}_mw": value * 1e3 for block, value in power.items()})
    figures["before_power_mw"] = total * 1e3
    running = {node: float(np.mean(data[f"v({node})"][end])) for node, _ in held}
    return frequency, running, figures, problems


def differential(data, path="xrf."):
    return {"vco": data[f"v({path}vco_p)"] - data[f"v({path}vco_n)"],
            "ilfd": data[f"v({path}div3_p)"] - data[f"v({path}div3_n)"],
            "buffer": data["v(t3p)"] - data["v(t3n)"]}


def swing(t, signal):
    _, amplitudes = cycles.swing(t, signal)
    return float(np.mean(amplitudes))


# STANDBY LEAKAGE
def leakage(folder, vctrl, levels, running):
    """Current that the standby circuit pushes into each held node at its
    running voltage, and the node's move over STANDBY_TIME of standby."""
    # The nodes start at their running voltage, held through an ammeter until
    # 1 ps, and the standby then runs for STANDBY_TIME with clk_ref8 and the
    # tanks' kicks stopped, which nothing in standby needs and which would
    # hold the step to a nanosecond. A linear estimate from the node's AC
    # admittance fails where a loop is open in standby (vb1 read -28 nF).
    nodes = list(running)
    holds = [(node, running[node]) for node in nodes]
    body, _ = deck(vctrl, standby.logic_drive(levels, {}), "", holds, clock=False, ammeters=True)
    vectors = [f"v({node})" for node in nodes] + [f"i(vhold_meter{index})" for index in range(len(nodes))]
    analysis = f""".control
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran {LEAK_STEP:.4e} {STANDBY_TIME:.6e} 0 {LEAK_STEP:.4e}
wrdata leakage.txt {' '.join(vectors)}
quit
.endc
.end
"""
    # The standby operating point found no solution from scratch at slow and
    # fast (the bias block's HBTs), so the run takes the nodesets of an
    # operating point found as the core runs find theirs; that search may
    # shunt the nodes, the transient itself never does, since 1 Gohm on every
    # node would leak 0.6 nA.
    failures = []
    try:
        for text, _, _ in loop.operating_points(folder, "leakage", body[0], body[1]):
            for options in ("noopiter", "", "rshunt=1e12"):
                data = standby_transient(folder, text, options, analysis, failures)
                if data is not None:
                    return {node: {"current": float(data[f"i(vhold_meter{index})"][0]),
                                   "drift": float(data[f"v({node})"][-1]) - running[node], "options": options}
                            for index, node in enumerate(nodes)}
    except loop.BenchError as error:
        failures.append(str(error))
    raise BenchError("standby leakage run failed: " + "; ".join(failures))


def standby_transient(folder, text, options, analysis, failures):
    """The standby run with the given options, or None with its failure noted."""
    (folder / "leakage.sp").write_text(text + (f"\n.options {options}\n" if options else "\n") + analysis)
    (folder / "leakage.txt").unlink(missing_ok=True)
    try:
        loop.ngspice(folder, "leakage")
        data = edges.read_wrdata(folder / "leakage.txt")
        if data["time"][-1] < STANDBY_TIME * (1 - 1e-6):
            raise ValueError(f"the standby run stopped at {data['time'][-1]:.4e} s")
        return data
    except (loop.BenchError, ValueError) as error:
        failures.append(f"{options or 'plain'}: {error}")
        return None


# WAKE RUN
def wake_schedule(levels_changes):
    levels, changes = levels_changes
    schedule, wait = cycles.wake_schedule(changes)
    releases = [cycle for name, value, cycle in schedule if name == "div_en" and value == 1]
    if releases != [wait]:
        raise BenchError(f"div_en does not rise alone at the first change after the tails: {schedule}")
    return schedule, wait


def wake_run(folder, vctrl, levels, schedule, wait, holds):
    # The run keeps the logic's whole wait. Pausing it at each clk_ref8 edge
    # to release the dividers early once the wake had settled failed: ngspice
    # stopped on resuming with "timestep too small" in the buffer's HBT.
    tails = CLOCK_DELAY + 15e-12
    steps = {}
    for name, value, cycle in schedule:
        if cycle == 0 or name == "div_en":
            edge = tails + cycle * REF8_PERIOD
            steps.setdefault(name, []).append((max(edge - 0.5 * REF8_PERIOD, standby.RESET_END + 0.1e-9),
                                               value))
    body, _ = deck(vctrl, standby.logic_drive(levels, steps), "", holds)
    vectors = ["v(xrf.vco_p)", "v(xrf.vco_n)", "v(xrf.div3_p)", "v(xrf.div3_n)", "v(t3p)", "v(t3n)",
               "v(clk_ref8)", "v(vco_en)", "v(div_en)", "v(fb)", "v(fbcount0)", "v(fbcount1)",
               "v(fbcount2)", "i(vvdd)", "i(vvdd25)"]
    vectors += [f"v({node})" for pair in THERMAL_NODES.values() for node in pair]
    vectors += [f"v({node})" for node, _ in holds]
    release_edge = tails + wait * REF8_PERIOD
    stop = release_edge + COUNT_CYCLES * REF8_PERIOD + COUNT_MARGIN
    data, _ = loop.simulate(folder, "wake", (*body, tran(stop, vectors, "wake.txt")), "wake.txt")
    return data, tails, release_edge


# WAKE FIGURES
def wake_figures(data, tails, release_edge, before, vdd):
    """Figures of the wake run, and what kept any of them from being taken."""
    t = data["time"]
    signals = differential(data)
    figures = {"wake_wait_ns": (release_edge - tails) * 1e9}
    problems = []

    # ENABLES ON THEIR EDGES
    for name, edge in (("vco_en", tails), ("div_en", release_edge)):
        leaves = edges.crossings(t, data[f"v({name})"], 0.1 * vdd)
        middle = edges.crossings(t, data[f"v({name})"], 0.5 * vdd)
        if not len(leaves) or not len(middle) or not 0 < leaves[0] - edge < 1e-9:
            problems.append(f"{name} does not leave ground within 1 ns of its clk_ref8 edge at "
                            f"{edge * 1e9:.3f} ns")
        else:
            figures[f"wake_{name}_mid_ns"] = (middle[0] - edge) * 1e9

    # VCO AND ILFD AT THE RELEASE
    before_release = t <= release_edge
    rising = edges.crossings(t[before_release], signals["vco"][before_release], 0.0)
    ilfd = edges.crossings(t[before_release], signals["ilfd"][before_release], 0.0)
    try:
        frequency, slope = measure.frequency_at(rising, release_edge, FREQUENCY_WINDOW, SLOPE_WINDOWS, 3)
        offset = frequency / before - 1
        figures.update(wake_vco_ghz=frequency * 1e-9, wake_vco_offset_signed_pct=offset * 100,
                       wake_vco_offset_pct=abs(offset) * 100, wake_vco_slope_mhz_ns=slope * 1e-15)
    except ValueError as error:
        problems.append(f"VCO frequency at the release: {error}")
    try:
        inside = ilfd[(ilfd > rising[0]) & (ilfd < rising[-1])]
        _, counts = cycles.edge_counts(rising, inside)
        figures["wake_ilfd_ratio"] = measure.worst_ratio(counts, 3, ILFD_CYCLES)
        figures["wake_ilfd_ratio_mean"] = float(np.mean(counts[-ILFD_CYCLES:]))
    except (ValueError, IndexError) as error:
        problems.append(f"ILFD ratio at the release: {error}")
    end = before_release & (t >= release_edge - FREQUENCY_WINDOW)
    for name, signal in signals.items():
        try:
            figures[f"wake_{name}_swing_v"] = swing(t[end], signal[end])
        except ValueError as error:
            problems.append(f"{name} swing at the release: {error}")

    # READY
    try:
        starts, offsets = measure.window_offsets(rising, tails, release_edge, FREQUENCY_WINDOW, before, 3)
        vco_ready = measure.settled_from(starts, offsets, OFFSET_LIMIT)
        figures["wake_vco_ready_ns"] = (vco_ready - tails) * 1e9
        inside = ilfd[(ilfd > rising[0]) & (ilfd < rising[-1])]
        ilfd_ready = cycles.divided_from(rising, inside, 3, ILFD_TOLERANCE, ILFD_CYCLES)
        figures["wake_ilfd_ready_ns"] = (ilfd_ready - tails) * 1e9
        figures["wake_ready_ns"] = (max(vco_ready, ilfd_ready) - tails) * 1e9
    except (ValueError, IndexError) as error:
        problems.append(f"not ready at the release: {error}")

    # FEEDBACK COUNT
    clock = edges.crossings(t, data["v(clk_ref8)"], 0.5 * vdd)
    counted = clock[clock > release_edge - 0.1e-9][:COUNT_CYCLES + 1]
    try:
        counts = measure.cycle_counts(t, data["v(fbcount0)"], 0.5 * vdd, counted)
        for index, count in enumerate(counts, start=1):
            figures[f"wake_fb_cycles_{index}"] = int(count)
        figures["wake_fb_count"] = int(len(counts) == COUNT_CYCLES and all(count == 8 for count in counts))
    except ValueError as error:
        problems.append(f"feedback count: {error}")
    return figures, problems


# WHOLE BENCH
def run(folder, corner, say=print):
    """Every run of the bench at one corner, at the loop's lock: its figures,
    what could not be measured, and the held nodes that the cells lack."""
    vdd = float(loop.env("SIGNOFF_VDD"))
    vdd25 = float(loop.env("SIGNOFF_VDD25"))
    try:
        preset, vctrl = standby.locked_codes(corner)
    except standby.BenchError as error:
        raise BenchError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    loop.write_spiceinit(folder)
    held, missing = held_nodes(loop.env("SIGNOFF_NETLIST"))
    figures = {"wake_held_missing": len(missing)}

    # STANDBY AND WAKE LEVELS FROM THE RTL
    try:
        _, levels, changes = standby.run_logic(folder, preset)
        standby.check_levels(levels, preset)
    except standby.BenchError as error:
        raise BenchError(str(error)) from None
    try:
        schedule, wait = wake_schedule((levels, changes))
    except ValueError as error:
        raise BenchError(f"wake schedule: {error}") from None
    for stop in BEFORE_STOPS:
        say(f"run: front end running, {stop * 1e9:.0f} ns from thermal and base-bias presets")
        before, running, found, before_problems = before_run(folder, preset, vctrl, held, vdd, vdd25, stop)
        if not before_problems:
            break
    figures.update(found)
    figures["before_cpu_s"] = cpu_seconds()

    # HELD NODES AFTER 100 US OF STANDBY
    leaks = leakage(folder, vctrl, levels, running)
    holds = []
    for node, about in held:
        tag = node.replace("xrf.x", "").replace(".", "_")
        figures[f"held_{tag}_v"] = running[node]
        figures[f"held_{tag}_na"] = leaks[node]["current"] * 1e9
        figures[f"held_{tag}_drift_mv"] = leaks[node]["drift"] * 1e3
        holds.append((node, running[node] + leaks[node]["drift"]))
    figures["leakage_cpu_s"] = cpu_seconds() - figures["before_cpu_s"]

    # WAKE
    say(f"run: short standby, wake on the RTL's schedule, {COUNT_CYCLES} clk_ref8 cycles counted")
    data, tails, release_edge = wake_run(folder, vctrl, levels, schedule, wait, holds)
    found, problems = wake_figures(data, tails, release_edge, before, vdd)
    problems = before_problems + problems
    figures.update(found)
    figures["wake_cpu_s"] = cpu_seconds() - figures["before_cpu_s"] - figures["leakage_cpu_s"]
    return figures, problems, missing


def main(argv=None):
    argparse.ArgumentParser(description="Front-end wake from standby at one corner.").parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = loop.env("SIGNOFF_CORNER")
        figures, problems, missing = run(Path(loop.env("SIGNOFF_DIR")), corner)
    except (loop.BenchError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    # A figure that could not be taken is left out, so that its row reads no
    # value, and the bench fails.
    for reason in missing + problems:
        print(f"wake: {reason}", file=sys.stderr)
    return 1 if missing or problems else 0


if __name__ == "__main__":
    sys.exit(main())
