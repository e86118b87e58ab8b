"""Closed loop at one corner, from preset codes and vctrl with a phase step.

The whole loop on transistors takes 22 to 25 s of CPU for each nanosecond, so
the bench makes the split run: a fit of the oscillator and dividers, a settling
run with them replaced by the fitted model, and twenty reference cycles with
every block on transistors from the same phase step. `make loop-full` runs the
whole transistor loop.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import agreement, edges, oscillator  # noqa: E402
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402

# FIT
# The fit moves the band, as the band search would, when the lock voltage falls
# outside the window. Two more points then span the phase step's excursion.
BAND_POINTS = (0.5, 0.7)
EXCURSION = 0.1              # above the lock voltage, where a late feedback drives vctrl
LOCK_WINDOW = (0.43, 0.77)
WINDOW_EDGE = 0.02            # an estimate this close to the window's end takes the next band, since the
                             # cubic through the lock points may put the lock just outside the window
BAND_STEP_V = 0.22           # vctrl moved by one band step, a higher code is slower
BAND_TRIES = 3
T_FIT = 6e-9
T_FIT_LONGEST = 12e-9
FIT_WINDOW = 1e-9
# The VCO keeps drifting about 0.5 MHz a nanosecond, falling slowly, for more
# than 12 ns after start at tt, and its HBTs' thermal nodes move with it. The
# fit takes the frequency once one 1 ns window moves less than FIT_DRIFT from
# the last, and prints that step, because the transistor run starts in the
# same drift.
FIT_DRIFT = 1e6
# Far from 15 GHz the ILFD runs unlocked and pulls the VCO by about 1 MHz, so
# the points that only choose the band take a looser limit.
BAND_DRIFT = 2e6
FIT_SETTLED_WINDOWS = 2
T_LAG = 5e-9                 # after the step at the lock estimate

# LOOP
F_REF = 625e6
N_DIV = 24
ICP = 200e-6                 # icp code 2
STEPS_PER_CYCLE = 50
START_ERROR = 150e-12        # feedback late at the first compared edge
T_ENABLE = 12e-9             # pump enabled once the ILFD and dividers run
T_SETTLE_ENABLE = 2.6e-9
MODEL_PHASE = 0.75           # feedback low at the operating point
SETTLE_STEP = 10e-12
SETTLE_CHUNK = 64            # reference cycles between drift checks
SETTLE_CYCLES_MAX = 192       # keeps the bench near its CPU budget
DRIFT_WINDOW = 40            # reference cycles fitted for the drift
DRIFT_LIMIT = 0.1e-12        # phase error drift allowed over ten reference cycles
# Forty cycles on transistors cost about 1950 s of CPU at tt and would take the
# bench past its hour at slow, so twenty are run.
TRANSISTOR_CYCLES = 20
CORRECTION_CYCLES = 10
LANES = 2                    # ngspice runs side by side in the split run
PUMP_CYCLES = (4, 16)        # reference cycles over which the pump's charge is taken

CORE_PORTS = (
    "ref_in clk_out_p clk_out_n vctrl band0 band1 band2 band3 "
    "ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3 ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 "
    "ilfd_tail4 ilfd_tail5 icp0 icp1 vco_en ilfd_en buf_en div_en count_en cp_en "
    "vctrl_preset lock_clr clk_ref8 fbcount0 fbcount1 fbcount2 peak_hi phase_bad "
    "vdd vdd25 0"
)
RF_PORTS = (
    "vctrl fb clk_out_p clk_out_n band0 band1 band2 band3 "
    "ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3 ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 "
    "ilfd_tail5 vco_en ilfd_en buf_en div_en ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vbg "
    "clk_ref8 peak_hi vdd vdd25 0"
)
REF_PORTS = (
    "ref_in fb vbg vctrl icp0 icp1 cp_en vco_en vctrl_preset lock_clr count_en "
    "clk_ref8 fbcount0 fbcount1 fbcount2 phase_bad vdd 0"
)
BIAS_PORTS = "vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0"

CLOCK_TREE = "\n".join(
    f"r{index}{side} {node} t{index}{side} 20\nc{index}{side} t{index}{side} 0 33.3f"
    for side in "pn"
    for index, node in enumerate((f"clk_out_{side}", f"t1{side}", f"t2{side}"), start=1)
)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# DECK PIECES
def code_sources(preset, cp_enable):
    bits = {}
    for index in range(4):
        bits[f"band{index}"] = (preset["band"] >> index) & 1
    for index in range(4):
        bits[f"ilfd_bank{index}"] = (preset["ilfd_bank"] >> index) & 1
    for index in range(6):
        bits[f"ilfd_tail{index}"] = int(index < preset["ilfd_tail"])
    bits.update(icp0=0, icp1=1, vco_en=1, ilfd_en=1, buf_en=1, div_en=1, count_en=1,
                vctrl_preset=0)
    lines = [f"v{name} {name} 0 {{vdd*{value}}}" for name, value in bits.items()]
    if cp_enable is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {cp_enable:.6e} 0 {cp_enable + 50e-12:.6e} {{vdd}})")
    lines.append("vlock_clr lock_clr 0 pulse(0 {vdd} 5n 50p 50p 1n 12.8n)")
    return "\n".join(lines)


def clock(name, node, delay):
    period = 1 / F_REF
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p "
            f"{period / 2 - 30e-12:.6e} {period:.6e})\nr{name} {name}_src {node} 50")


def preset_fixture(vctrl0):
    # Bench fixture, not part of the IP: a 1 S conductance to the preset holds
    # vctrl through the operating point and is gone 1 ps into the run. An .ic
    # on the filter, or a switch element, made the operating point diverge.
    return f"""vpreset_source preset_source 0 {vctrl0:.6f}
vpreset_control preset_control 0 pwl(0 1 1p 0)
bpreset vctrl 0 i=(v(vctrl)-v(preset_source))*v(preset_control)
"""


def kick(path):
    # The VCO's bases, not its tank, take the start-up kick, since a kick across
    # the coil sets a large coil current at the operating point.
    return (f".ic v({path}xvco.basep)={{0.83*vdd25+0.05}} "
            f"v({path}xvco.basen)={{0.83*vdd25-0.05}}")


def header(title, extra=""):
    return f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/coil.sp
.include {ROOT}/spice/pll_core.sp
.param ilfd_coil_l={ILFD_COIL_L}
{extra}
vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}
"""


def tran_control(step, stop, vectors, output):
    return f""".options method=trap noopiter
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {output} {vectors}
quit
.endc
.end
"""


def vco_step():
    return 1 / (F_REF * N_DIV * STEPS_PER_CYCLE)


def rf_body(title, preset, vctrl_source):
    return header(title) + f"""
xbias {BIAS_PORTS} bias
{code_sources(preset, None)}
vvctrl vctrl 0 {vctrl_source}
vclk clk_ref8 0 0
xrf {RF_PORTS} pll_rf
{CLOCK_TREE}
"""


def fit_deck(preset, vctrl, stop, step=None):
    source = f"{vctrl:.4f}"
    if step is not None:
        source = f"pwl(0 {vctrl:.4f} {stop:.6e} {vctrl:.4f} {stop + 10e-12:.6e} {step:.4f})"
        stop += T_LAG
    return (rf_body("vielock oscillator fit", preset, source), kick("xrf."),
            tran_control(vco_step(), stop, "v(xrf.vco_p) v(xrf.vco_n)", "fit.txt"))


def port_deck(preset, vctrl):
    control = """.options noopiter
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1e6 3e9
let yr = real(-i(vvctrl))
let yi = imag(-i(vvctrl))
wrdata port.txt yr yi
quit
.endc
.end
"""
    return (rf_body("vielock VCO control port", preset, f"dc {vctrl:.4f} ac 1"), "", control)


def model_card(fit, fb_rise):
    # The feedback edge takes the 20 to 80% rise time of the transistor
    # divider into its real load, because the PFD clocks on a slow edge later
    # than at its midpoint and that offset moves the pump's charge.
    sharp = math.atanh(0.6) * 2 / (2 * math.pi * fit["f0"] / N_DIV * fb_rise)
    return (f".model vcodiv_fit vcodiv (f0={fit['f0']:.6e} kvco={fit['kvco']:.6e} sharp={sharp:.4f} "
            f"k2={fit['k2']:.6e} k3={fit['k3']:.6e} v0={fit['vctrl_lock']:.5f} "
            f"vlow={fit['vlow']:.4f} vhigh={fit['vhigh']:.4f} ndiv={N_DIV} "
            f"phase0={MODEL_PHASE} cin={fit['cin']:.4e} rfeed={fit['rfeed']:.4e} "
            f"cvar={fit['cvar']:.4e})")


def settle_deck(preset, fit, ref_delay, fb_rise):
    body = header("vielock settling run, fitted oscillator and dividers",
                  model_card(fit, fb_rise)) + f"""
xbias {BIAS_PORTS} bias
{clock("ref", "ref_in", ref_delay)}
{code_sources(preset, T_SETTLE_ENABLE)}
xref {REF_PORTS} pll_ref
nvco vctrl fb vdd vcodiv_fit
{preset_fixture(fit['vctrl_lock'])}"""
    return body, ""


def metered_reference():
    # The reference half of the core with an ammeter between the pump and the
    # filter, copied from the core's own netlist so that it follows its ports.
    text = (ROOT / "spice/pll_core.sp").read_text()
    found = re.search(r"^\.subckt pll_ref .*?^\.ends pll_ref", text, re.M | re.S)
    if not found:
        raise BenchError("no pll_ref in spice/pll_core.sp")
    block, count = re.subn(r"^(xlpf\s+)vcp(\s)", r"\1vcp_filter\2", found.group(0), flags=re.M)
    if count != 1:
        raise BenchError("no filter instance fed from vcp in pll_ref")
    block = block.replace(".subckt pll_ref ", ".subckt pll_ref_metered ")
    return block.replace(".ends pll_ref", "vmeter vcp vcp_filter 0\n.ends pll_ref_metered")


def pump_deck(preset, vctrl, ref_delay, fb_delay):
    period = 1 / F_REF
    body = header("vielock pump charge at equal pulse widths") + f"""
{metered_reference()}
xbias {BIAS_PORTS} bias
{clock("ref", "ref_in", ref_delay)}
{clock("fbsrc", "fb", fb_delay)}
{code_sources(preset, period)}
xref {REF_PORTS} pll_ref_metered
{preset_fixture(vctrl)}"""
    stop = (PUMP_CYCLES[1] + 1.5) * period
    return (body, "", tran_control(SETTLE_STEP, stop, "v(xref.ref) v(xref.fbsq) v(vctrl) i(v.xref.vmeter)",
                                   "pump.txt"))


def core_deck(preset, vctrl0, ref_delay, cp_enable):
    body = header("vielock loop on transistors") + f"""
{clock("ref", "ref_in", ref_delay)}
{code_sources(preset, cp_enable)}
xcore {CORE_PORTS} pll_core
{CLOCK_TREE}
{preset_fixture(vctrl0)}"""
    return body, kick("xcore.xrf.")


# RUNS
def write_spiceinit(folder):
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    model = ROOT / "build/model/vcodiv.osdi"
    if not model.is_file():
        raise BenchError(f"{model} is missing: run make model")
    lines.append(f"osdi {model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {log}")


def nodesets(path, skip):
    # Every plain node of the operating point, as a starting guess for the
    # transient's own operating point, which otherwise lost the bandgap's
    # solution on some decks.
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or "#" in fields[0] or fields[0] in skip:
            continue
        if not math.isfinite(float(fields[2])):
            raise BenchError(f"{fields[0]} is not finite in {path}")
        lines.append(f".nodeset v({fields[0]})={fields[2]}")
    if not lines:
        raise BenchError(f"no operating point in {path}")
    return "\n".join(lines)


# Operating-point attempts, tried in order. The whole core's operating point
# is fragile: at some preset voltages it diverges with the plain settings and
# converges with a weaker fixture, or with 1 Gohm from every node to ground,
# whose nanoampere currents do not move the loop within a run.
ATTEMPTS = (("noopiter", "1"), ("noopiter rshunt=1e9", "1"), ("noopiter", "0.01"))
FIXTURE = "i=(v(vctrl)-v(preset_source))*v(preset_control)"
CORE_ATTEMPT = "noopiter rshunt=1e9"


def operating_points(folder, name, body, initial, first=None):
    """Yields each attempt's deck text with its nodesets, and its options.
    The attempt whose options are `first` goes first."""
    failures = []
    for options, conductance in sorted(ATTEMPTS, key=lambda attempt: attempt[0] != first):
        trial = body.replace(FIXTURE, f"i={conductance}*(v(vctrl)-v(preset_source))*v(preset_control)")
        (folder / f"{name}.op").unlink(missing_ok=True)
        (folder / f"{name}_op.sp").write_text(
            trial + f"\n.options {options}\n.control\nsave all\nop\nprint all > {name}.op\n"
            "quit\n.endc\n.end\n")
        try:
            ngspice(folder, f"{name}_op")
            skip = set(re.findall(r"v\(([^)]+)\)", initial))
            guesses = nodesets(folder / f"{name}.op", skip)
        except BenchError as error:
            failures.append(f"{options}, fixture {conductance} S: {error}")
            continue
        yield trial + guesses + "\n" + initial + "\n", options, failures
    raise BenchError(f"{name} failed in every attempt: " + "; ".join(failures))


def simulate(folder, name, deck, output, scale="time", first=None):
    """The record of a deck's run, and the options of the attempt that ran."""
    body, initial, analysis = deck
    for text, options, failures in operating_points(folder, name, body, initial, first):
        (folder / f"{name}.sp").write_text(
            text + analysis.replace(".options method=trap noopiter", f".options method=trap {options}")
            .replace(".options noopiter", f".options {options}"))
        (folder / output).unlink(missing_ok=True)
        try:
            ngspice(folder, name)
            return edges.read_wrdata(folder / output, scale), options
        except (BenchError, ValueError) as error:
            failures.append(f"{options}: {error}")


class Session:
    """An interactive ngspice transient that is paused, read and resumed."""

    def __init__(self, folder, name, deck, step, stop, vectors, first=None):
        self.folder, self.name, self.vectors = folder, name, vectors
        self.stop, self.chunk = stop, 0
        body, initial = deck
        self.process = None
        for text, options, failures in operating_points(folder, name, body, initial, first):
            (folder / f"{name}.sp").write_text(text + f".options method=trap {options}\n.end\n")
            self.log = open(folder / f"{name}.log", "w")
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                stdout=self.log, stderr=subprocess.STDOUT, text=True,
                env=dict(os.environ, PDK="ihp-sg13g2"))
            self.send("set wr_singlescale", "set wr_vecnames", f"save {vectors}")
            self.tran = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"
            return

    def send(self, *lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended early on {self.name}") from None

    def run_to(self, until, commands=()):
        """Runs on to `until` (or the end) and returns the record so far."""
        self.chunk += 1
        output = f"{self.name}_{self.chunk}.txt"
        marker = self.folder / f"{self.name}_{self.chunk}.done"
        marker.unlink(missing_ok=True)
        lines = list(commands) + ["delete all"]
        if until < self.stop:
            lines.append(f"stop when time > {until:.6e}")
        lines.append(self.tran if self.chunk == 1 else "resume")
        lines += [f"wrdata {output} {self.vectors}", f"shell touch {marker.name}"]
        self.send(*lines)
        while not marker.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice ended early on {self.name}, see {self.log.name}")
            time.sleep(1)
        data = edges.read_wrdata(self.folder / output)
        (self.folder / output).replace(self.folder / f"{self.name}.txt")
        reached = min(until, self.stop)
        if data["time"][-1] < reached * (1 - 1e-6):
            raise BenchError(f"{self.name} stopped at {data['time'][-1]:.4e} s, short of "
                             f"{reached:.4e} s, see {self.log.name}")
        return data

    def close(self):
        if self.process and self.process.poll() is None:
            self.send("quit")
            self.process.wait()
        if self.process:
            self.log.close()
            if self.process.returncode not in (0, None):
                raise BenchError(f"ngspice exited with {self.process.returncode} on {self.name}")


def fit_point(folder, preset, band, name, vctrl, step=None, drift=FIT_DRIFT):
    # The frequency is taken once the VCO is warm, when no step from one 1 ns
    # window to the next reaches FIT_DRIFT over the last two windows or more.
    # A point still drifting at the end runs again twice as long. With a step,
    # vctrl then moves to that voltage for T_LAG, for the control port's lag.
    stop = T_FIT
    while True:
        data, _ = simulate(folder, name, fit_deck(dict(preset, band=band), vctrl, stop, step),
                           "fit.txt")
        rising = edges.crossings(data["time"], data["v(xrf.vco_p)"] - data["v(xrf.vco_n)"], 0.0)
        frequency, warm = oscillator.warm_frequency(rising[rising < stop], FIT_WINDOW, drift,
                                                    FIT_SETTLED_WINDOWS)
        if frequency is not None:
            _, windows = oscillator.window_frequencies(rising[rising < stop], FIT_WINDOW)
            last = windows[-1] - windows[-2]
            return {"vctrl": vctrl, "frequency": frequency, "warm_s": warm, "stop_s": stop,
                    "rising": rising, "step": step, "last_step": last}
        if stop >= T_FIT_LONGEST:
            raise BenchError(f"VCO at {vctrl:.3f} V still drifts {warm * 1e-6:.2f} MHz a "
                             f"window after {stop * 1e9:.0f} ns")
        stop *= 2


def port_network(folder, preset, vctrl):
    # The varactor feeds and the varactors seen from vctrl, at the lock voltage
    data, _ = simulate(folder, "port", port_deck(preset, vctrl), "port.txt", scale="frequency")
    return oscillator.rc_network(data["frequency"], data["yr"] + 1j * data["yi"])


def reference_delay(folder, preset, fit, vdd):
    # Delay of the reference buffer from the source's crossing to the PFD input.
    period = 1 / F_REF
    body, initial = settle_deck(preset, fit, 0, 100e-12)
    data, _ = simulate(folder, "refdelay", (body, initial, tran_control(
        SETTLE_STEP, 1.5 * period, "v(xref.ref) v(fb) v(vctrl)", "refdelay.txt")), "refdelay.txt")
    buffered = edges.crossings(data["time"], data["v(xref.ref)"], vdd / 2)
    if len(buffered) == 0:
        raise BenchError("no reference edge through the reference buffer")
    return float(buffered[0] - 15e-12)


def pump_charge(folder, preset, vctrl, vdd):
    # Both sources pass through equal buffers, so their edges reach the PFD
    # together and the pump's pulses are of equal width. The residual offset
    # is taken out at the nominal pump current.
    period = 1 / F_REF
    source = 0.3e-9
    data, _ = simulate(folder, "pump", pump_deck(preset, vctrl, source, source), "pump.txt")
    t = data["time"]
    ref_edges = edges.crossings(t, data["v(xref.ref)"], vdd / 2)
    fb_edges = edges.crossings(t, data["v(xref.fbsq)"], vdd / 2)
    first, last = PUMP_CYCLES
    if len(ref_edges) <= last or len(fb_edges) <= last:
        raise BenchError("too few edges in the pump run")
    begin, end = ref_edges[first] - period / 2, ref_edges[last] - period / 2
    inside = (t >= begin) & (t <= end)
    charge = np.trapezoid(data["i(v.xref.vmeter)"][inside], t[inside]) / (last - first)
    offset = float(np.mean(fb_edges[first:last] - ref_edges[first:last]))
    return {"pump_charge": float(charge - ICP * offset), "pump_edge_offset": offset}


def fit_points(folders, preset, band, names, vctrls, drift, lanes):
    # One point a folder, side by side in the lanes
    jobs = [lanes.submit(fit_point, where, preset, band, name, vctrl, drift=drift)
            for where, name, vctrl in zip(folders, names, vctrls)]
    return [job.result() for job in jobs]


def choose_band(folders, preset, lanes):
    """Band in which 15 GHz falls inside the lock window, its two points and
    the linear estimate of the lock voltage."""
    target = F_REF * N_DIV
    band = preset["band"]
    for _ in range(BAND_TRIES):
        points = fit_points(folders, preset, band, [f"fit{band}_{index}" for index in range(2)],
                            BAND_POINTS, BAND_DRIFT, lanes)
        (low, high) = points
        slope = (high["frequency"] - low["frequency"]) / (high["vctrl"] - low["vctrl"])
        if slope <= 0:
            raise BenchError(f"VCO gain is not positive in band {band}")
        estimate = low["vctrl"] + (target - low["frequency"]) / slope
        if LOCK_WINDOW[0] + WINDOW_EDGE <= estimate <= LOCK_WINDOW[1] - WINDOW_EDGE:
            return band, points, estimate
        step = round((estimate - 0.6) / BAND_STEP_V) or (1 if estimate > 0.6 else -1)
        band = min(15, max(0, band - step))
    raise BenchError(f"no band puts the lock voltage in the window: {estimate:.3f} V "
                     f"in band {band}")


def finish_fit(folder, preset, band, points, estimate, vdd):
    """Tuning curve, control-port network, reference buffer delay and pump
    charge in the chosen band; the model card and every run take it."""
    target = F_REF * N_DIV
    chosen = dict(preset, band=band)
    stepped = fit_point(folder, chosen, band, f"fit{band}_lock", estimate, estimate + EXCURSION)
    last = fit_point(folder, chosen, band, f"fit{band}_step", estimate + EXCURSION)
    points = points + [stepped, last]
    record = {"band": band, "preset": chosen, "points": points}
    record.update(oscillator.tuning_curve([point["vctrl"] for point in points],
                                          [point["frequency"] for point in points], target))

    # The AC run sees the varactors at rest, which held the lag about a fifth
    # short of the oscillating VCO's at tt, so the model's varactor node takes
    # the feed resistance from the AC run and the time constant of the step.
    record.update(port_network(folder, chosen, record["vctrl_lock"]))
    record["port_lag"] = oscillator.port_lag(stepped["rising"], stepped["stop_s"], estimate,
                                             estimate + EXCURSION, record)
    record["cvar_rest"] = record["cvar"]
    record["cvar"] = record["port_lag"] / record["rfeed"]
    record["buffer_delay"] = reference_delay(folder, chosen, record, vdd)
    record.update(pump_charge(folder, chosen, record["vctrl_lock"], vdd))
    return record


def run_record(data, ref, fb, vdd, enable):
    """Record of a loop run as measure.agreement reads it, with the phase
    errors of the reference edges after the pump starts."""
    t = data["time"]
    ref_edges = edges.crossings(t, data[ref], vdd / 2)
    fb_edges = edges.crossings(t, data[fb], vdd / 2)
    errors = edges.phase_errors(ref_edges[ref_edges > enable], fb_edges)
    return {"time": t, "vctrl": data["v(vctrl)"], "ref_edges": ref_edges, "fb_edges": fb_edges,
            "errors": errors, "enable": enable, "ndiv": N_DIV}


def settling_run(folder, fit, vdd, fb_rise):
    # The model starts with its output low, because the operating point found
    # no solution at slow with the feedback high, and first rises a quarter of
    # a period in. The reference is delayed so that its buffered edge leads
    # that of the feedback by START_ERROR. The run is paused every SETTLE_CHUNK
    # cycles and goes on until the error drifts less than DRIFT_LIMIT over ten
    # cycles, or SETTLE_CYCLES_MAX.
    period = 1 / F_REF
    ref_delay = ((1 - MODEL_PHASE) * period - START_ERROR - fit["buffer_delay"] - 15e-12) % period
    vectors = "v(xref.ref) v(xref.fbsq) v(vctrl)"
    stop = T_SETTLE_ENABLE + (SETTLE_CYCLES_MAX + 0.5) * period
    session = Session(folder, "settle", settle_deck(fit["preset"], fit, ref_delay, fb_rise),
                      SETTLE_STEP, stop, vectors)
    try:
        for cycles in range(2 * SETTLE_CHUNK, SETTLE_CYCLES_MAX + 1, SETTLE_CHUNK):
            data = session.run_to(T_SETTLE_ENABLE + (cycles + 0.5) * period)
            record = run_record(data, "v(xref.ref)", "v(xref.fbsq)", vdd, T_SETTLE_ENABLE)
            drift = edges.drift(record["errors"], DRIFT_WINDOW)
            if drift < DRIFT_LIMIT:
                break
    finally:
        session.close()
    record.update(edges.settle_figures(record["errors"], last=10))
    record["drift"] = drift
    record["cycles"] = len(record["errors"])
    record["static_error"] = float(np.mean([error for _, error in record["errors"][-10:]]))
    record["correction"] = edges.correction_right(record["errors"], record["time"],
                                                  record["vctrl"], cycles=3)
    return record


def feedback_rise(t, fb, vdd):
    # 20 to 80% rise of the divider's output into its real load
    low = edges.crossings(t, fb, 0.2 * vdd)
    high = edges.crossings(t, fb, 0.8 * vdd)
    after = np.searchsorted(high, low)
    low = low[after < len(high)]
    rises = high[after[after < len(high)]] - low
    rises = rises[rises < 0.25 / F_REF]
    if len(rises) < 3:
        raise BenchError("no feedback edges to take their rise time from")
    return float(np.median(rises))


def cp_enable_time():
    return T_ENABLE - 0.2 / F_REF


def preset_phase(folder, preset, vctrl0, vdd):
    """Reference delay that puts the buffered reference edge START_ERROR ahead
    of the first compared feedback edge, from a run with the pump off."""
    # Before the pump starts nothing of the reference reaches the oscillator
    # and dividers, so the loop run repeats this run's feedback edges. Moving
    # the reference with alter inside one run stopped the core at tt.
    period = 1 / F_REF
    first_delay = 0.3e-9
    body, initial = core_deck(preset, vctrl0, first_delay, None)
    earliest = cp_enable_time() + START_ERROR + 0.1 * period
    # The plain attempt failed at tt and slow after about three minutes.
    data, options = simulate(folder, "preset", (body, initial, tran_control(
        vco_step(), earliest + 1.1 * period, "v(xcore.xref.ref) v(xcore.fb)", "preset.txt")),
        "preset.txt", first=CORE_ATTEMPT)
    t = data["time"]
    fb_edges = edges.crossings(t, data["v(xcore.fb)"], vdd / 2)
    ref_edges = edges.crossings(t, data["v(xcore.xref.ref)"], vdd / 2)
    following = fb_edges[fb_edges > earliest]
    if len(following) == 0 or len(ref_edges) == 0:
        raise BenchError("no feedback or reference edge in the preset run")
    target = float(following[0])
    sources = first_delay + 15e-12 + period * np.round((ref_edges - first_delay) / period)
    buffer_delay = float(np.median(ref_edges - sources))
    return {"ref_delay": (target - START_ERROR - buffer_delay - 15e-12) % period,
            "target_edge": target, "fb_rise": feedback_rise(t, data["v(xcore.fb)"], vdd),
            "options": options}


def loop_run(folder, preset, vctrl0, phase, vdd, vdd25, cycles=TRANSISTOR_CYCLES):
    """The whole core on transistors from the preset run's phase step."""
    period = 1 / F_REF
    cp_enable = cp_enable_time()
    vectors = ("v(xcore.xref.ref) v(xcore.xref.fbsq) v(xcore.fb) v(vctrl) i(vvdd) i(vvdd25) "
               "v(xcore.xrf.vco_p) v(xcore.xrf.vco_n)")
    stop = phase["target_edge"] - START_ERROR + (cycles + 0.5) * period
    body, initial = core_deck(preset, vctrl0, phase["ref_delay"], cp_enable)
    # The preset run's deck differs only in its sources, so its operating
    # point attempt is tried first.
    data, _ = simulate(folder, "loop", (body, initial, tran_control(vco_step(), stop, vectors,
                                                                     "loop.txt")), "loop.txt",
                       first=phase["options"])

    record = run_record(data, "v(xcore.xref.ref)", "v(xcore.xref.fbsq)", vdd, cp_enable)
    t = data["time"]
    vco_edges = edges.crossings(t, data["v(xcore.xrf.vco_p)"] - data["v(xcore.xrf.vco_n)"], 0.0)
    fb_edges = record["fb_edges"]
    window = t >= record["errors"][0][0]
    power = -(vdd * data["i(vvdd)"] + vdd25 * data["i(vvdd25)"])
    record.update({
        "vctrl0": vctrl0,
        "vco_edges": vco_edges,
        "target_edge": phase["target_edge"],
        "fb_rise": feedback_rise(t, data["v(xcore.fb)"], vdd),
        "divide_ratio": edges.divide_ratio(vco_edges, fb_edges[fb_edges < vco_edges[-1]],
                                           cycles=min(cycles, len(fb_edges) - 2)),
        "correction": edges.correction_right(record["errors"], t, record["vctrl"],
                                             cycles=min(cycles, CORRECTION_CYCLES)),
        "power": float(np.trapezoid(power[window], t[window]) / (t[window][-1] - t[window][0])),
    })
    return record


def split_run(folder, preset, vdd, vdd25, also=None):
    """Fit, settling run and transistor run, two ngspice runs at a time.

    `also`, if given, is called in the settling run's lane once that run ends,
    and its result is returned as the fourth item.
    """
    folders = {name: folder / name for name in ("fit_low", "fit_high", "whole", "settle")}
    for where in folders.values():
        where.mkdir(exist_ok=True)
        write_spiceinit(where)
    with ThreadPoolExecutor(LANES) as lanes:
        band, points, estimate = choose_band((folders["fit_low"], folders["fit_high"]), preset,
                                             lanes)
        chosen = dict(preset, band=band)

        # The transistor run starts at the linear estimate of the lock voltage,
        # so that its preset run can go side by side with the rest of the fit.
        phase = lanes.submit(preset_phase, folders["whole"], chosen, estimate, vdd)
        fit = lanes.submit(finish_fit, folders["fit_low"], preset, band, points, estimate, vdd)
        phase = phase.result()
        whole = lanes.submit(loop_run, folders["whole"], chosen, estimate, phase, vdd, vdd25)
        fit = fit.result()

        def settle_lane():
            settled = settling_run(folders["settle"], fit, vdd, phase["fb_rise"])
            return settled, also() if also else None

        settled, extra = lanes.submit(settle_lane).result()
        whole = whole.result()
    return fit, whole, settled, extra


# FIGURES
def cpu_seconds():
    children = os.times()
    return children.children_user + children.children_system


def print_fit(fit):
    print("run: fit, VCO with its loads on transistors")
    print(f"band = {fit['band']}")
    print(f"vctrl_lock_v = {fit['vctrl_lock']:.4f}")
    print(f"kvco_mhz_v = {fit['kvco'] * 1e-6:.1f}")
    print(f"kvco_step_mhz_v = {oscillator.gain_at(fit, fit['vctrl_lock'] + EXCURSION) * 1e-6:.1f}")
    print(f"fit_warm_ns = {max(point['warm_s'] for point in fit['points']) * 1e9:.1f}")
    print(f"fit_drift_mhz_ns = {max(abs(point['last_step']) for point in fit['points'][2:]) * 1e-6:.2f}")
    print(f"port_rfeed_kohm = {fit['rfeed'] * 1e-3:.2f}")
    print(f"port_cvar_ff = {fit['cvar_rest'] * 1e15:.1f}")
    print(f"port_cin_ff = {fit['cin'] * 1e15:.1f}")
    print(f"port_pole_mhz = {1e-6 / (2 * np.pi * fit['rfeed'] * fit['cvar_rest']):.1f}")
    print(f"port_lag_ns = {fit['port_lag'] * 1e9:.2f}")
    print(f"port_fit_error_pct = {fit['port_fit_error'] * 100:.1f}")
    print(f"pump_charge_fc = {fit['pump_charge'] * 1e15:.2f}")


def print_transistor(whole):
    print(f"run: {TRANSISTOR_CYCLES} reference cycles, every block on transistors")
    print(f"start_error_transistor_ps = {abs(whole['errors'][0][1]) * 1e12:.2f}")
    print(f"start_vctrl_v = {whole['vctrl0']:.4f}")
    print(f"fb_rise_ps = {whole['fb_rise'] * 1e12:.1f}")
    print(f"divide_ratio = {whole['divide_ratio']:.4f}")
    print(f"correction_right = {whole['correction']}")
    print(f"power_mw = {whole['power'] * 1e3:.2f}")


def print_settling(settled):
    print("run: settling, fitted oscillator and dividers, other blocks on transistors")
    print(f"start_error_ps = {abs(settled['errors'][0][1]) * 1e12:.2f}")
    print(f"settled_error_ps = {settled['settled_error_ps']:.3f}")
    print(f"wander_ps = {settled['wander_ps']:.3f}")
    print(f"static_error_ps = {settled['static_error'] * 1e12:.3f}")
    print(f"drift_ps = {settled['drift'] * 1e12:.3f}")
    print(f"settle_cycles = {settled['cycles']}")
    print(f"settle_correction = {settled['correction']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone instead of the split run")
    args = parser.parse_args(argv)
    started = time.time()
    # figures appear in the log as each run ends, so a stopped bench still shows them
    sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = env("SIGNOFF_CORNER")
        folder = Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        vdd25 = float(env("SIGNOFF_VDD25"))
        if corner not in PRESETS:
            raise BenchError(f"no preset codes for corner {corner}")

        if args.full:
            folders = (folder / "fit_low", folder / "fit_high")
            for where in (folder, *folders):
                where.mkdir(exist_ok=True)
                write_spiceinit(where)
            with ThreadPoolExecutor(LANES) as lanes:
                band, points, estimate = choose_band(folders, PRESETS[corner], lanes)
            chosen = dict(PRESETS[corner], band=band)
            phase = preset_phase(folder, chosen, estimate, vdd)
            whole = loop_run(folder, chosen, estimate, phase, vdd, vdd25,
                             cycles=round(0.3e-6 * F_REF))
            settled = edges.settle_figures(whole["errors"], last=10)
            print("run: whole loop on transistors")
            print(f"band = {band}")
            print(f"start_vctrl_v = {estimate:.4f}")
            print(f"start_error_ps = {abs(whole['errors'][0][1]) * 1e12:.2f}")
            print(f"settled_error_ps = {settled['settled_error_ps']:.3f}")
            print(f"wander_ps = {settled['wander_ps']:.3f}")
            print(f"drift_ps = {edges.drift(whole['errors'], DRIFT_WINDOW) * 1e12:.3f}")
            print(f"divide_ratio = {whole['divide_ratio']:.4f}")
            print(f"correction_right = {whole['correction']}")
            print(f"power_mw = {whole['power'] * 1e3:.2f}")
        else:
            fit, whole, settled, _ = split_run(folder, PRESETS[corner], vdd, vdd25)
            print_fit(fit)
            print_transistor(whole)
            print_settling(settled)
            compared = agreement.compare(settled, whole)
            for part, value in compared["parts"].items():
                print(f"fit_agreement_{part}_pct = {value * 100:.1f}")
            print(f"fit_agreement_pct = {compared['agreement'] * 100:.1f}")

        print(f"cpu_s = {cpu_seconds():.0f}")
        print(f"wall_s = {time.time() - started:.0f}")
    except (BenchError, ValueError, IndexError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
