"""Closed loop at one corner, from preset codes and vctrl with a phase step.

The whole loop on transistors takes about 17 s of CPU for each nanosecond, so
0.3 us would take well over the 30 minutes a corner allows. The bench therefore
makes the split run: a settling run with the oscillator and dividers replaced
by a model fitted at this corner, and ten reference cycles with every block on
transistors, started in lock. `make loop-full` runs the whole transistor loop.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402

# PRESETS
# The fit moves the band, as the band search would, when the lock voltage falls
# outside the window, and then finds vctrl at the corner.
FIT_POINTS = (0.5, 0.7)
LOCK_WINDOW = (0.43, 0.77)
BAND_STEP_V = 0.22           # vctrl moved by one band step, a higher code is slower
BAND_TRIES = 3

F_REF = 625e6
N_DIV = 24
STEPS_PER_CYCLE = 50
START_ERROR = 150e-12        # feedback late at the first compared edge
T_ENABLE = 12e-9             # pump enabled once the ILFD and dividers run
T_FIT = 6e-9
T_SETTLE = 0.3e-6
T_SETTLE_ENABLE = 2.6e-9
MODEL_PHASE = 0.75           # feedback low at the operating point
SETTLE_STEP = 10e-12
TRANSISTOR_CYCLES = 10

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
    "ref_in fb vbg vctrl icp0 icp1 cp_en vctrl_preset lock_clr count_en "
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


def reference(delay):
    period = 1 / F_REF
    return (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} "
            f"{period:.6e})\nrref ref_src ref_in 50")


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


def control(step, stop, vectors, output):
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


def fit_deck(preset, vctrl):
    return (header("vielock oscillator fit") + f"""
xbias {BIAS_PORTS} bias
{code_sources(preset, None)}
vvctrl vctrl 0 {vctrl:.4f}
vclk clk_ref8 0 0
xrf {RF_PORTS} pll_rf
{CLOCK_TREE}
""", kick("xrf."),
            control(vco_step(), T_FIT, "v(xrf.vco_p) v(xrf.vco_n)", "fit.txt"))


def settle_deck(preset, fit, vctrl0, ref_delay, stop):
    model = (f".model vcodiv_fit vcodiv (f0={fit['f0']:.6e} kvco={fit['kvco']:.6e} "
             f"v0={fit['v0']:.5f} ndiv={N_DIV} phase0={MODEL_PHASE})")
    return (header("vielock settling run, fitted oscillator and dividers", model) + f"""
xbias {BIAS_PORTS} bias
{reference(ref_delay)}
{code_sources(preset, T_SETTLE_ENABLE)}
xref {REF_PORTS} pll_ref
nvco vctrl fb vdd vcodiv_fit
{preset_fixture(vctrl0)}""", "",
            control(SETTLE_STEP, stop, "v(xref.ref) v(fb) v(vctrl)", "settle.txt"))


def core_deck(preset, vctrl0, ref_delay, stop, cp_enable, output):
    vectors = ("v(xcore.xref.ref) v(xcore.fb) v(vctrl) i(vvdd) i(vvdd25) "
               "v(xcore.xrf.vco_p) v(xcore.xrf.vco_n)")
    return (header("vielock loop on transistors") + f"""
{reference(ref_delay)}
{code_sources(preset, cp_enable)}
xcore {CORE_PORTS} pll_core
{CLOCK_TREE}
{preset_fixture(vctrl0)}""", kick("xcore.xrf."),
            control(vco_step(), stop, vectors, output))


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
ATTEMPTS = (("noopiter", "1"), ("noopiter", "0.01"), ("noopiter rshunt=1e9", "1"))
FIXTURE = "i=(v(vctrl)-v(preset_source))*v(preset_control)"


def simulate(folder, name, deck, output):
    body, initial, tran = deck
    failures = []
    for options, conductance in ATTEMPTS:
        trial = body.replace(FIXTURE, f"i={conductance}*(v(vctrl)-v(preset_source))*v(preset_control)")
        (folder / f"{name}.op").unlink(missing_ok=True)
        (folder / f"{name}_op.sp").write_text(
            trial + f".options {options}\n.control\nsave all\nop\nprint all > {name}.op\n"
            "quit\n.endc\n.end\n")
        try:
            ngspice(folder, f"{name}_op")
            skip = set(re.findall(r"v\(([^)]+)\)", initial))
            guesses = nodesets(folder / f"{name}.op", skip)
            (folder / f"{name}.sp").write_text(
                trial + guesses + "\n" + initial + "\n"
                + tran.replace(".options method=trap noopiter", f".options method=trap {options}"))
            (folder / output).unlink(missing_ok=True)
            ngspice(folder, name)
            return edges.read_wrdata(folder / output)
        except (BenchError, ValueError) as error:
            failures.append(f"{options}, fixture {conductance} S: {error}")
    raise BenchError(f"{name} failed in every attempt: " + "; ".join(failures))


def vco_frequency(t, vco, start):
    rising = edges.crossings(t, vco, 0.0)
    rising = rising[rising >= start]
    if len(rising) < 20:
        raise BenchError("the VCO does not oscillate")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def fit_point(folder, preset, band, name, vctrl):
    data = simulate(folder, name, fit_deck(dict(preset, band=band), vctrl), "fit.txt")
    vco = data["v(xrf.vco_p)"] - data["v(xrf.vco_n)"]
    return vctrl, vco_frequency(data["time"], vco, 0.5 * T_FIT)


def secant(near, far):
    (v_near, f_near), (v_far, f_far) = near, far
    kvco = (f_far - f_near) / (v_far - v_near)
    if kvco <= 0:
        raise BenchError(f"VCO gain is not positive: {f_near:.5e} Hz at {v_near:.4f} V, "
                         f"{f_far:.5e} Hz at {v_far:.4f} V")
    vctrl0 = v_near + (F_REF * N_DIV - f_near) / kvco
    return {"f0": f_near, "kvco": kvco, "v0": v_near}, vctrl0


def fit_band(folder, preset, band):
    points = [fit_point(folder, preset, band, f"fit{band}_{index}", vctrl)
              for index, vctrl in enumerate(FIT_POINTS)]
    return secant(*points), points


def refine(folder, preset, points, vctrl0):
    # The tuning curve is S-shaped, so the line through the two fit points
    # misses the lock voltage by several millivolts where the slope falls. One
    # more point at the estimate, and the line through it and the nearer fit
    # point, give the lock voltage and the gain at lock.
    band = preset["band"]
    refined = fit_point(folder, preset, band, f"fit{band}_lock", vctrl0)
    nearer = min(points, key=lambda point: abs(point[0] - vctrl0))
    if abs(nearer[0] - vctrl0) < 0.01:
        nearer = max(points, key=lambda point: abs(point[0] - vctrl0))
    return secant(refined, nearer)


def fit_oscillator(folder, preset):
    band = preset["band"]
    for _ in range(BAND_TRIES):
        (fit, vctrl0), points = fit_band(folder, preset, band)
        if LOCK_WINDOW[0] <= vctrl0 <= LOCK_WINDOW[1]:
            chosen = dict(preset, band=band)
            fit, vctrl0 = refine(folder, chosen, points, vctrl0)
            return chosen, fit, vctrl0
        step = round((vctrl0 - 0.6) / BAND_STEP_V) or (1 if vctrl0 > 0.6 else -1)
        band = min(15, max(0, band - step))
    raise BenchError(f"no band puts the lock voltage in the window: {vctrl0:.3f} V in band {band}")


def loop_figures(t, ref, fb, vctrl, threshold, enable):
    ref_edges = edges.crossings(t, ref, threshold)
    fb_edges = edges.crossings(t, fb, threshold)
    compared = ref_edges[ref_edges > enable]
    errors = edges.phase_errors(compared, fb_edges)
    return errors, fb_edges


def settling_run(folder, preset, fit, vctrl0, vdd):
    # The model starts with its output low, because the operating point found
    # no solution at slow with the feedback high, and first rises a quarter of
    # a period in. The reference is delayed so that its buffered edge leads
    # that of the feedback by START_ERROR. A short first run measures the
    # reference buffer's delay.
    period = 1 / F_REF
    data = simulate(folder, "refdelay", settle_deck(preset, fit, vctrl0, 0, 1.5 * period),
                    "settle.txt")
    buffered = edges.crossings(data["time"], data["v(xref.ref)"], vdd / 2)
    if len(buffered) == 0:
        raise BenchError("no reference edge through the reference buffer")
    ref_delay = ((1 - MODEL_PHASE) * period - START_ERROR - buffered[0]) % period

    data = simulate(folder, "settle", settle_deck(preset, fit, vctrl0, ref_delay,
                                                  T_SETTLE_ENABLE + T_SETTLE), "settle.txt")
    t = data["time"]
    errors, _ = loop_figures(t, data["v(xref.ref)"], data["v(fb)"], data["v(vctrl)"],
                             vdd / 2, T_SETTLE_ENABLE)
    figures = edges.settle_figures(errors, last=10)
    figures["start_error_ps"] = errors[0][1] * 1e12
    figures["settle_correction"] = edges.correction_right(errors, t, data["v(vctrl)"], cycles=3)
    return figures


def transistor_run(folder, preset, vctrl0, vdd, vdd25, cycles):
    period = 1 / F_REF
    stop = T_ENABLE + cycles * period + 0.5 * period

    # The pump stays off through the preset run, so the filter holds vctrl and
    # the feedback edges fall where they will in the main run.
    data = simulate(folder, "preset", core_deck(preset, vctrl0, 0.3e-9, T_ENABLE + period, None,
                                                "preset.txt"), "preset.txt")
    t = data["time"]
    fb_edges = edges.crossings(t, data["v(xcore.fb)"], vdd / 2)
    ref_edges = edges.crossings(t, data["v(xcore.xref.ref)"], vdd / 2)
    fb_after = fb_edges[fb_edges > T_ENABLE]
    if len(fb_after) == 0 or len(ref_edges) == 0:
        raise BenchError("no feedback or reference edge in the preset run")
    buffer_delay = ref_edges[0] - (0.3e-9 + 15e-12)
    ref_delay = (fb_after[0] - START_ERROR - buffer_delay - 15e-12) % period

    data = simulate(folder, "loop", core_deck(preset, vctrl0, ref_delay, stop, T_ENABLE - 0.2 * period,
                                              "loop.txt"), "loop.txt")
    t = data["time"]
    errors, fb_edges = loop_figures(t, data["v(xcore.xref.ref)"], data["v(xcore.fb)"],
                                    data["v(vctrl)"], vdd / 2, T_ENABLE - 0.2 * period)
    vco_edges = edges.crossings(t, data["v(xcore.xrf.vco_p)"] - data["v(xcore.xrf.vco_n)"], 0.0)
    window = t >= errors[0][0]
    power = -(vdd * data["i(vvdd)"] + vdd25 * data["i(vvdd25)"])
    return {
        "start_error_transistor_ps": errors[0][1] * 1e12,
        "divide_ratio": edges.divide_ratio(vco_edges, fb_edges[fb_edges < vco_edges[-1]],
                                           cycles=cycles),
        # judged over the first cycles after the pump starts, also in the whole run
        "correction_right": edges.correction_right(errors, t, data["v(vctrl)"],
                                                   cycles=min(cycles, TRANSISTOR_CYCLES)),
        "power_mw": 1e3 * np.trapezoid(power[window], t[window]) / (t[window][-1] - t[window][0]),
        "errors": errors,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone instead of the split run")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        corner = env("SIGNOFF_CORNER")
        folder = Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        vdd25 = float(env("SIGNOFF_VDD25"))
        if corner not in PRESETS:
            raise BenchError(f"no preset codes for corner {corner}")
        preset = PRESETS[corner]
        write_spiceinit(folder)

        preset, fit, vctrl0 = fit_oscillator(folder, preset)
        print("run: fit, VCO with its loads on transistors")
        print(f"band = {preset['band']}")
        print(f"vctrl_lock_v = {vctrl0:.4f}")
        print(f"kvco_mhz_v = {fit['kvco'] * 1e-6:.1f}")

        if args.full:
            cycles = round(T_SETTLE * F_REF)
            whole = transistor_run(folder, preset, vctrl0, vdd, vdd25, cycles)
            settled = edges.settle_figures(whole["errors"], last=10)
            print("run: whole loop on transistors")
            print(f"start_error_ps = {abs(whole['start_error_transistor_ps']):.2f}")
            print(f"settled_error_ps = {settled['settled_error_ps']:.3f}")
            print(f"wander_ps = {settled['wander_ps']:.3f}")
        else:
            settled = settling_run(folder, preset, fit, vctrl0, vdd)
            print("run: settling, fitted oscillator and dividers, other blocks on transistors")
            print(f"start_error_ps = {abs(settled['start_error_ps']):.2f}")
            print(f"settled_error_ps = {settled['settled_error_ps']:.3f}")
            print(f"wander_ps = {settled['wander_ps']:.3f}")
            print(f"settle_correction = {settled['settle_correction']}")
            whole = transistor_run(folder, preset, vctrl0, vdd, vdd25, TRANSISTOR_CYCLES)
            print("run: ten reference cycles, every block on transistors")
            print(f"start_error_transistor_ps = {abs(whole['start_error_transistor_ps']):.2f}")

        print(f"divide_ratio = {whole['divide_ratio']:.4f}")
        print(f"correction_right = {whole['correction_right']}")
        print(f"power_mw = {whole['power_mw']:.2f}")
        children = os.times()
        print(f"cpu_s = {children.children_user + children.children_system:.0f}")
        print(f"wall_s = {time.time() - started:.0f}")
    except (BenchError, ValueError, IndexError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
