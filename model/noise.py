#!/usr/bin/env python3
import argparse
import inspect
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402
from measure import edges, netlist  # noqa: E402
from model.loop import CONTROL_PORT, FILTER, NDIV, open_loop_gain  # noqa: E402

# BAND AND GRID
F_LOW = 10e3
F_HIGH = 40e6
OFFSETS = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 241)
NOISE_SWEEP = "dec 10 1k 100g"  # wide enough that the sampled edges see every alias

# OPERATING POINT
LOOP = {"icp": 200e-6, "kvco": 500e6, "ndiv": NDIV, "f_ref": 625e6, "vctrl": 0.6, **FILTER,
        "port": CONTROL_PORT}
ICP_CODES = {100: (0, 0), 150: (1, 0), 200: (0, 1), 250: (1, 1)}  # uA: icp0, icp1

# The ILFD follows its injection within the locking range, so its own phase
# noise is high-passed at the half-width of that range. The hand runs at tt
# locked 14.9 to 15.3 GHz at the input, which is 67 MHz either side at 5 GHz.
ILFD_LOCK_HALF_HZ = 67e6

# The reference source is not simulated. Its floor is the one that the plan
# assumes for a 625 MHz source (vielock architecture, Budgets).
REFERENCE_FLOOR_DBC = -150.0

# KICKS
VCO_KICKS = 20
VCO_SPACING = 4              # cycles between kicks, so that the tank settles
VCO_SETTLE = 1.2e-9          # amplitude settles within 1 ns of the start kick
VCO_STEPS = 200
VCO_CHARGE = 5e-15           # about 3% of the tank's charge swing
PUSH_CURRENT = 200e-6        # 5% of the tail, well above the window's frequency resolution
# The ILFD's own noise is suppressed by its locking, so its run is coarser.
ILFD_KICKS = 12
ILFD_SPACING = 3
ILFD_SETTLE = 1.5e-9
ILFD_STEPS = 100
ILFD_CHARGE = 10e-15
KICK_WIDTH = 0.02            # of a cycle, triangle base is twice this
CYCLE_POINTS = 24            # bias points a cycle for the device noise
CYCLE_FINE = 48              # bias points a cycle for the tail's imbalance
CYCLE_SWEEP = "dec 4 1k 30g"

CLOCK_TREE = "\n".join(
    f"r{index}{side} {node} t{index}{side} 20\nc{index}{side} t{index}{side} 0 33.3f"
    for side in "pn"
    for index, node in enumerate((f"clk_out_{side}", f"t1{side}", f"t2{side}"), start=1)
)


CPU_SECONDS = {}  # ngspice CPU time of each deck


class NoiseError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


# NGSPICE
def write_spiceinit(folder):
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    text = "\n".join(lines) + "\n"
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() != text:
        raise NoiseError(f"{folder} holds another bench's .spiceinit: give the estimate a folder "
                         "of its own")
    path.write_text(text)


def header(title):
    return f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/coil.sp
vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}
"""


def run_deck(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exit {result.returncode} on {deck}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise NoiseError(f"{deck}: {errors[0].strip()}, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise NoiseError(f"{deck} wrote no {output}, see {log}")


def read_raw(path, plot="Noise Spectral Density Curves"):
    # ngspice ASCII raw file, one real plot
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    if count < 2 or points < 2 or values_at - 1 != start + count:
        raise NoiseError(f"{path}: {count} variables, {points} points")
    if f"Plotname: {plot}" not in lines:
        raise NoiseError(f"{path}: not a plot of {plot}")

    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) < 3:
            raise NoiseError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number in {line!r}") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: value not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_command(output, source, raw, sweep=NOISE_SWEEP):
    # A sweep leaves the integrated noise as the current plot and the spectra
    # as the one before it.
    return f"""noise {output} {source} {sweep} 1
setplot previous
set filetype=ascii
write {raw} all
"""


def device_spectra(table):
    # Device totals from a .noise plot as V^2/Hz, keyed by instance path. A
    # vector whose name extends another's with "_" is one part of that
    # device's noise and is left out.
    names = {name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = [name for name in names
              if not any(name[:cut] in names for cut, letter in enumerate(name) if letter == "_")]
    if not totals:
        raise NoiseError("no device noise in the .noise output")
    spectra = {}
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        path = ".".join(parts[1:-1]) if len(parts) > 2 else ".".join(parts)
        power = table[name] ** 2
        spectra[path] = spectra.get(path, 0) + power
    total = sum(spectra.values())
    expected = table["onoise_spectrum"] ** 2
    if np.any(np.abs(total - expected) > 0.02 * expected + 1e-40):
        raise NoiseError("device noise does not add up to the total")
    return spectra


def select(spectra, prefixes):
    # "xlpf." takes a whole instance, "xvco.xm2" one device
    def under(path, prefix):
        return path == prefix.rstrip(".") or path.startswith(prefix.rstrip(".") + ".")

    # a name that matches nothing is a netlist that moved on, never a silent zero
    unmatched = [prefix for prefix in prefixes if not any(under(path, prefix) for path in spectra)]
    if unmatched:
        raise NoiseError(f"no device under {', '.join(unmatched)}")
    chosen = [path for path in spectra if any(under(path, prefix) for prefix in prefixes)]
    return sum(spectra[path] for path in chosen)


# SPECTRA
def loglog(f_new, f, s):
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise and be positive")
    if f_new.min() < f[0] * 0.999 or f_new.max() > f[-1] * 1.001:
        raise NoiseError(f"grid {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band")
    if np.any(s <= 0):
        raise NoiseError("a spectrum is not positive")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def integrate(f, s, low=F_LOW, high=F_HIGH):
    # Power-law segments, so a 1/f^2 spectrum on a coarse grid stays exact.
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if len(f) < 2 or f[0] > low * 1.001 or f[-1] < high * 0.999:
        raise NoiseError(f"spectrum from {f[0]:.3g} to {f[-1]:.3g} Hz does not span the band")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise NoiseError("a spectrum is not positive")
    inside = (f > low) & (f < high)
    ends = np.array([low, high])
    s_ends = np.exp(np.interp(np.log(ends), np.log(f), np.log(s)))
    f = np.concatenate([[low], f[inside], [high]])
    s = np.concatenate([[s_ends[0]], s[inside], [s_ends[1]]])
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_fs(f, s_phi, f_carrier):
    return 1e15 * math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_carrier)


def above(f, s, start):
    # integral of s from start to the top of the grid, linear segments
    keep = f >= start
    if keep.sum() < 2:
        raise NoiseError(f"no grid above {start:.3g} Hz")
    return float(np.trapezoid(s[keep], f[keep]))


# IMPULSE SENSITIVITY
def kick_times(start, period, kicks, spacing):
    # A golden-ratio step spreads the kicks over the cycle whatever the exact period.
    step = (spacing + (math.sqrt(5) - 1) / 2) * period
    return start + spacing * period + step * np.arange(kicks)


def kick_source(name, plus, minus, times, charge, width):
    points = ["0 0"]
    for time in times:
        points += [f"{time - width:.6e} 0", f"{time:.6e} {charge / width:.6e}",
                   f"{time + width:.6e} 0"]
    return f"{name} {minus} {plus} pwl({' '.join(points)})"


def fit_line(t, index, falling):
    design = np.column_stack([np.ones_like(t), index, falling])
    coefficients, *_ = np.linalg.lstsq(design, t, rcond=None)
    return coefficients


def isf_from_record(t, v, times, charge, settle=1.0, guard=0.2):
    """Phase of each kick after the rising zero crossing, and the phase step per
    coulomb (rad/C), from one record with kicks at `times`."""
    times = np.asarray(times, dtype=float)
    rising = edges.crossings(t, v, 0.0, rising=True)
    falling = edges.crossings(t, v, 0.0, rising=False)
    if len(rising) < 4:
        raise NoiseError("the oscillator does not oscillate")
    falling = falling[falling > rising[0]]
    crossing = np.concatenate([rising, falling])
    kind = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    order = np.argsort(crossing)
    crossing, kind = crossing[order], kind[order]
    if np.any(kind[::2] != 0) or np.any(kind[1::2] != 1):
        raise NoiseError("rising and falling crossings do not alternate")
    index = np.arange(len(crossing), dtype=float)
    half = float(np.median(np.diff(crossing)))

    # The first window is as long as the others, to keep the start-up out.
    first = times[0] - (times[1] - times[0]) if len(times) > 1 else crossing[0] - half
    bounds = np.concatenate([[first], times, [crossing[-1] + half]])
    lines = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        start = max(low, first) if not lines else low + 2 * settle * half
        window = (crossing > start) & (crossing < high - 2 * guard * half)
        if window.sum() < 4:
            raise NoiseError(f"fewer than four crossings between {low:.4g} and {high:.4g} s")
        lines.append(fit_line(crossing[window], index[window], kind[window]))

    phases, steps = [], []
    for time, before, after in zip(times, lines[:-1], lines[1:]):
        position = (time - before[0]) / before[1]
        shift = (after[0] + after[1] * position) - time
        phases.append(math.pi * position % (2 * math.pi))
        steps.append(-math.pi * shift / before[1] / charge)
    return np.array(phases), np.array(steps)


def isf_moments(phases, steps):
    # rms and mean over one cycle, with the kicks' uneven phases spread by
    # interpolation onto a uniform grid
    if len(phases) < 8:
        raise NoiseError("too few kicks for an impulse sensitivity")
    order = np.argsort(phases)
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    values = np.interp(grid, phases[order], steps[order], period=2 * math.pi)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def cycle_phase_noise(offsets, phases, steps, points, white, slow):
    """Hajimiri and Lee with cyclostationary sources. White device noise taken
    at bias points through the cycle (phases `points`) is weighted by the
    sensitivity there and adds in power. A slow source keeps its correlation
    over the cycle, so its signed amplitudes, given as (phases, one row a phase
    and one column an offset), are weighted and add before they are squared."""
    order = np.argsort(phases)

    def weight(at):
        return np.interp(at, phases[order], steps[order], period=2 * math.pi)

    omega = 2 * math.pi * np.asarray(offsets)
    total = np.mean(weight(points) ** 2 * np.asarray(white, dtype=float)) / omega ** 2
    for at, amplitude in slow:
        amplitude = np.asarray(amplitude, dtype=float).reshape(len(at), -1)
        total = total + np.mean(weight(at)[:, None] * amplitude, axis=0) ** 2 / omega ** 2
    return total


def measured_period(t, v, start):
    rising = edges.crossings(t, v, 0.0)
    rising = rising[rising > start]
    if len(rising) < 10:
        raise NoiseError("the oscillator does not oscillate")
    return float(np.median(np.diff(rising)))


# DECKS
def probe_cell(cell, ports):
    # A copy of a cell from the corner's netlist with internal nodes brought out
    # as ports, so that a kick or a noise port can reach them.
    lines = Path(env("SIGNOFF_NETLIST")).read_text().splitlines()
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if not inside and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
            body.append(f".subckt {cell}_probe " + " ".join(fields[2:]))
            continue
        if inside:
            if line.startswith("+") and len(body) == 1:
                body[0] += " " + line[1:].strip()
                continue
            if fields and fields[0].lower() == ".ends":
                body[0] += " " + " ".join(ports)
                body.append(".ends")
                return "\n".join(body) + "\n"
            body.append(line)
    raise NoiseError(f"no .subckt {cell} in {env('SIGNOFF_NETLIST')}")


def code_lines(preset, enables):
    bits = {}
    for index in range(4):
        bits[f"band{index}"] = (preset["band"] >> index) & 1
    for index in range(4):
        bits[f"ilfd_bank{index}"] = (preset["ilfd_bank"] >> index) & 1
    for index in range(6):
        bits[f"ilfd_tail{index}"] = int(index < preset["ilfd_tail"])
    bits.update(enables)
    return "\n".join(f"v{name} {name} 0 {{vdd*{value}}}" for name, value in bits.items())


def control(commands):
    return f".control\n{commands}quit\n.endc\n.end\n"


BIAS = "xbias vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0 bias"
ILFD = ("xilfd inj_p inj_n div3_p div3_n ilfd_ct ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3 "
        "ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5 ib_ilfd vbg ilfd_en vdd "
        "vdd25 0 ilfd")
ILFD_COIL = f"xcoil_ilfd div3_p div3_n ilfd_ct 0 coil l={ILFD_COIL_L} q=10 f0=5g cox=10f"


def ilfd_input_load(folder, loop, preset):
    # The ILFD's injector gates load the VCO. Its input admittance at the VCO
    # frequency stands in for the cell in the VCO runs, which would otherwise
    # take twice as long.
    f_vco = loop["ndiv"] * loop["f_ref"]
    text = (header("vielock ILFD input admittance") + f"""{BIAS}
{code_lines(preset, {"ilfd_en": 1})}
vinj_p inj_p 0 dc {{vdd25}} ac 1
vinj_n inj_n 0 dc {{vdd25}}
{ILFD}
{ILFD_COIL}
""" + control(f"""ac lin 1 {f_vco:.6e} {f_vco:.6e}
let real_part = real(-i(vinj_p))
let imag_part = imag(-i(vinj_p))
echo "admittance $&real_part $&imag_part"
"""))
    run_deck(folder, "ilfd_load", text, [])
    for line in (folder / "ilfd_load.log").read_text().splitlines():
        if line.startswith("admittance "):
            conductance, susceptance = (float(field) for field in line.split()[1:3])
            break
    else:
        raise NoiseError("ilfd_load printed no admittance")
    if not (conductance > 0 and susceptance > 0):
        raise NoiseError(f"ILFD input admittance {conductance:.3g} + j{susceptance:.3g} S")
    return 1 / conductance, susceptance / (2 * math.pi * f_vco)


def vco_body(loop, preset, load):
    resistance, capacitance = load
    # The stand-in resistor is noiseless because the ILFD's noise is its own source.
    probe = probe_cell("vco", ["basep", "basen", "emit"])
    return (header("vielock VCO with its loads") + probe + f"""{BIAS}
{code_lines(preset, {"vco_en": 1, "buf_en": 1})}
vvctrl vctrl 0 {loop['vctrl']:.4f}
xvco vco_p vco_n vctrl band0 band1 band2 band3 ib_vco ib_var ib_tune vco_en vco_en vdd25 vdd 0 basep basen emit vco_probe
xcoil_vco vco_p vco_n vdd25 0 coil l=0.45n q=10 f0=15g cox=5f
xbuf vco_p vco_n clk_out_p clk_out_n ib_buf buf_en vdd25 vdd 0 buffer
{CLOCK_TREE}
cilfd_p vco_p 0 {capacitance:.4e}
cilfd_n vco_n 0 {capacitance:.4e}
rilfd_p vco_p vdd25 {resistance:.4e} noisy=0
rilfd_n vco_n vdd25 {resistance:.4e} noisy=0
cw_vco_p vco_p 0 6f
cw_vco_n vco_n 0 6f
""")


def ilfd_body(preset):
    # The VCO drives the injectors through its tank, about 14 ohm at 5 GHz.
    return (header("vielock ILFD with its loads") + f"""{BIAS}
{code_lines(preset, {"ilfd_en": 1, "div_en": 1})}
vtank vtank 0 {{vdd25}}
rinj_p vtank inj_p 14 noisy=0
rinj_n vtank inj_n 14 noisy=0
{ILFD}
{ILFD_COIL}
xpeakdet div3_p div3_n 0 peak_hi ib_pd vbg ilfd_en vdd 0 peakdet
xdiv1 div3_p div3_n div6_p div6_n ib_div1 div_en vdd 0 cml_div2
cw_div3_p div3_p 0 5f
cw_div3_n div3_n 0 5f
cw_div6_p div6_p 0 3f
cw_div6_n div6_n 0 3f
""")


def isf_run(folder, name, body, nodes, period, kicks, spacing, settle, steps, charge, initial,
            recorded):
    node_p, node_n = nodes
    times = kick_times(settle, period, kicks, spacing)
    source = kick_source("ikick", node_p, node_n, times, charge, KICK_WIDTH * period)
    stop = times[-1] + (spacing + 1) * period
    step = period / steps
    vectors = " ".join(f"v({node})" for node in recorded)
    text = body + source + f"\n{initial}\n.options method=trap\n" + control(
        f"""set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt {vectors}
""")
    run_deck(folder, name, text, [f"{name}.txt"])
    data = edges.read_wrdata(folder / f"{name}.txt")
    if data["time"][-1] < 0.999 * stop:
        raise NoiseError(f"{name} stops at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return data, times


def cycle_points(data, nodes, forced, before, count):
    # node voltages at evenly spaced phases of the last cycle ahead of `before`
    t = data["time"]
    v = data[f"v({nodes[0]})"] - data[f"v({nodes[1]})"]
    rising = edges.crossings(t, v, 0.0)
    rising = rising[rising < before]
    if len(rising) < 3:
        raise NoiseError("no settled cycle ahead of the first kick")
    start, stop = rising[-2], rising[-1]
    phases = 2 * math.pi * np.arange(count) / count
    instants = start + (stop - start) * phases / (2 * math.pi)
    return phases, [{node: float(np.interp(instant, t, data[f"v({node})"])) for node in forced}
                    for instant in instants]


def cycle_noise(folder, name, body, nodes, record, forced, before, f_carrier, tail_node, groups):
    """Device noise at bias points through the cycle. Each point holds the
    forced nodes with sources and reads the noise current that the devices
    drive into the two tank nodes, as the same differential current that the
    kicks inject. The tail's slow noise reaches that current with the sign and
    share of the pair's imbalance, which an AC run with a current into the tail
    node gives on a finer grid. Every other group keeps one sign."""
    node_p, node_n = nodes
    fine, fine_bias = cycle_points(record, nodes, forced, before, CYCLE_FINE)
    coarse, coarse_bias = cycle_points(record, nodes, forced, before, CYCLE_POINTS)

    def hold(voltages):
        return "".join(f"alter vforce_{node} = {value:.6f}\n" for node, value in voltages.items())

    commands = ["set filetype=ascii"]
    for index, voltages in enumerate(fine_bias):
        commands.append(hold(voltages) + f"""ac lin 1 1k 1k
let imbalance = real(v(sense))
echo "imbalance {index} $&imbalance"
""")
    for index, voltages in enumerate(coarse_bias):
        commands.append(hold(voltages)
                        + noise_command("v(sense)", "itail_ac", f"{name}_{index}.raw", CYCLE_SWEEP))
    commands.append(hold(coarse_bias[0])
                    + noise_command("v(common)", "itail_ac", f"{name}_tail.raw", CYCLE_SWEEP))
    sources = "\n".join(f"vforce_{node} {node} 0 dc {value:.6f}"
                        for node, value in coarse_bias[0].items())
    text = body + sources + f"""
itail_ac 0 {tail_node} dc 0 ac 1
bsense sense 0 v=0.5*(i(vforce_{node_p})-i(vforce_{node_n}))
bcommon common 0 v=i(vforce_{node_p})+i(vforce_{node_n})
""" + control("\n".join(commands) + "\n")
    outputs = [f"{name}_{index}.raw" for index in range(len(coarse))] + [f"{name}_tail.raw"]
    run_deck(folder, name, text, outputs)

    imbalance = {}
    for line in (folder / f"{name}.log").read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "imbalance":
            imbalance[int(fields[1])] = float(fields[2])
    if sorted(imbalance) != list(range(len(fine))) or not all(
            math.isfinite(value) for value in imbalance.values()):
        raise NoiseError(f"{name} printed {len(imbalance)} of {len(fine)} tail imbalances")
    imbalance = np.array([imbalance[index] for index in range(len(fine))])

    def excess(table, prefixes):
        # a device whose noise the forced nodes short out reads zero
        power = np.maximum(select(device_spectra(table), prefixes), 1e-60)
        floor = float(loglog(np.array([f_carrier]), table["frequency"], power)[0])
        return np.clip(loglog(OFFSETS, table["frequency"], power) - floor, 0, None)

    white, groups_slow = [], {group: [] for group, (_, signed) in groups.items() if not signed}
    for index in range(len(coarse)):
        table = read_raw(folder / f"{name}_{index}.raw")
        white.append(float(loglog(np.array([f_carrier]), table["frequency"],
                                  table["onoise_spectrum"] ** 2)[0]))
        for group in groups_slow:
            groups_slow[group].append(np.sqrt(excess(table, groups[group][0])))
    slow = {group: (coarse, np.array(rows)) for group, rows in groups_slow.items()}
    tail_table = read_raw(folder / f"{name}_tail.raw")
    tail = {}
    for group, (prefixes, signed) in groups.items():
        if signed:
            tail[group] = excess(tail_table, prefixes)
            slow[group] = (fine, imbalance[:, None] * np.sqrt(tail[group])[None, :])
    return coarse, np.array(white), slow, tail, (fine, imbalance)


def oscillator(folder, name, body, nodes, forced, period, kicks, spacing, settle, steps,
               charge, initial, tail_node, groups, pushing=None):
    data, times = isf_run(folder, f"{name}_isf", body, nodes, period, kicks, spacing, settle,
                          steps, charge, initial, sorted(set(nodes) | set(forced)))
    t = data["time"]
    v = data[f"v({nodes[0]})"] - data[f"v({nodes[1]})"]
    frequency = 1 / measured_period(t, v, 0.8 * settle)
    phases, steps_per_charge = isf_from_record(t, v, times, charge)
    points, white, slow, tail, (fine, imbalance) = cycle_noise(
        folder, f"{name}_cycle", body, nodes, data, forced, times[0] - 0.1 * period, frequency,
        tail_node, groups)
    order = np.argsort(phases)
    tail_isf = float(np.mean(imbalance * np.interp(fine, phases[order], steps_per_charge[order],
                                                   period=2 * math.pi)))
    omega = 2 * math.pi * OFFSETS
    tail_gain = tail_isf
    if pushing is not None:
        # The tail's slow noise moves the frequency through the amplitude and the
        # varactors too, which kicks shorter than the amplitude's settling miss.
        # A measured pushing factor takes the place of the cycle-averaged one.
        tail_gain = pushing(data, times)
        slow = {group: term for group, term in slow.items() if group not in tail}
    parts = {group: cycle_phase_noise(OFFSETS, phases, steps_per_charge, points,
                                      np.zeros(len(points)), [term])
             for group, term in slow.items()}
    if pushing is not None:
        parts.update({group: tail_gain ** 2 * excess / omega ** 2
                      for group, excess in tail.items()})
    spectrum = cycle_phase_noise(OFFSETS, phases, steps_per_charge, points, white, [])
    spectrum = spectrum + sum(parts.values())
    h_rms, h_dc = isf_moments(phases, steps_per_charge)
    return spectrum, {"f_hz": frequency, "h_rms": h_rms, "h_dc": h_dc,
                      "white_a2_hz": [float(value) for value in white],
                      "tail_isf_rad_s_a": tail_isf, "tail_rad_s_a": tail_gain,
                      "slow_dbc_100khz": {
                          group: float(10 * np.log10(np.interp(1e5, OFFSETS, part) / 2 + 1e-300))
                          for group, part in parts.items()},
                      "isf": (phases, steps_per_charge)}


def window_frequency(t, v, start, stop):
    rising = edges.crossings(t, v, 0.0)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 6:
        raise NoiseError(f"fewer than six cycles between {start:.3g} and {stop:.3g} s")
    return (len(rising) - 1) / (rising[-1] - rising[0])


# slow noise sources: device paths, and whether the tail's sign applies
VCO_GROUPS = {
    "tail": (["xvco.xm1", "xvco.xm2", "xvco.xm3", "xvco.xrf", "xvco.xmf3", "xvco.xmf4", "xvco.xmep2",
              "xbias."], True),
    "pair_p": (["xvco.xq1"], False),
    "pair_n": (["xvco.xq2"], False),
    "buffer": (["xbuf."], False),
}
# The ILFD's devices are found by their nets, since an extracted cell names and
# splits them in its own way.
CORE = netlist.ILFD_CORE
ILFD_DEVICES = {
    "tail": [CORE["m4"]]
    + [("sg13_lv_pmos", f"ug{unit}", ("ct", "vdd")) for unit in range(6)]
    + [("sg13_lv_nmos", "ib", ("ib", "vss")), ("sg13_lv_nmos", "r", ("y1", "ta")),
       ("sg13_lv_nmos", "vbg", ("vbp", "ta")), ("sg13_lv_pmos", "y1", ("y1", "vdd")),
       ("sg13_lv_pmos", "y1", ("vbp", "vdd")), ("sg13_lv_nmos", "ib", ("ta", "vss")),
       ("sg13_lv_pmos", "vbp", ("r", "vdd"))],
    "pair_p": [CORE["m3a"]],
    "pair_n": [CORE["m3b"]],
    "injector_p": [CORE["m1a"]],
    "injector_n": [CORE["m1b"]],
    "direct": [CORE["m2"]],
}


def ilfd_groups(text):
    found = netlist.instances(text, "ilfd")
    groups = {}
    for group, devices in ILFD_DEVICES.items():
        paths = []
        for model, gate, channel in devices:
            names = netlist.transistors(found, model, gate, channel)
            if not names:
                raise NoiseError(f"no {model} with gate {gate} between {channel[0]} and {channel[1]} in the ilfd cell")
            paths += [f"xilfd.{name.lower()}" for name in names]
        signed = group == "tail"
        groups[group] = (paths + ["xbias."] if signed else paths, signed)
    return groups


def vco_phase_noise(folder, loop, preset):
    load = ilfd_input_load(folder, loop, preset)
    body = vco_body(loop, preset, load)
    period = 1 / (loop["ndiv"] * loop["f_ref"])
    start = ".ic v(basep)={0.83*vdd25+0.05} v(basen)={0.83*vdd25-0.05}"
    # The bases are forced with the tank, because their swing arrives through
    # coupling capacitors that are open at the bias point.

    def pushing(data, times):
        # The same start with more tail current, compared over the cycles
        # ahead of the first kick. The thermal drift is common to both runs.
        window = (0.75 * VCO_SETTLE, times[0] - 0.3 * period)
        step = period / VCO_STEPS
        text = body + f"ipush emit 0 dc {PUSH_CURRENT}\n{start}\n.options method=trap\n" + control(
            f"""set wr_singlescale
set wr_vecnames
tran {step:.4e} {window[1] + period:.6e} 0 {step:.4e}
let diff = v(vco_p)-v(vco_n)
wrdata vco_push.txt diff
""")
        run_deck(folder, "vco_push", text, ["vco_push.txt"])
        pushed = edges.read_wrdata(folder / "vco_push.txt")
        f_pushed = window_frequency(pushed["time"], pushed["diff"], *window)
        f_plain = window_frequency(data["time"], data["v(vco_p)"] - data["v(vco_n)"], *window)
        return 2 * math.pi * (f_pushed - f_plain) / PUSH_CURRENT

    spectrum, info = oscillator(folder, "vco", body, ("vco_p", "vco_n"),
                                ["vco_p", "vco_n", "basep", "basen"], period, VCO_KICKS,
                                VCO_SPACING, VCO_SETTLE, VCO_STEPS, VCO_CHARGE, start, "emit",
                                VCO_GROUPS, pushing)
    return spectrum, dict(info, load_ohm_f=load)


def ilfd_phase_noise(folder, loop, preset):
    body = ilfd_body(preset)
    period = 3 / (loop["ndiv"] * loop["f_ref"])
    start = "istart div3_n div3_p pulse(0 1m 10p 10p 10p 20p)"
    free, info = oscillator(folder, "ilfd", body, ("div3_p", "div3_n"), ["div3_p", "div3_n"],
                            period, ILFD_KICKS, ILFD_SPACING, ILFD_SETTLE, ILFD_STEPS,
                            ILFD_CHARGE, start, "ilfd_ct",
                            ilfd_groups(Path(env("SIGNOFF_NETLIST")).read_text()))
    corner = loop.get("ilfd_lock_half_hz", ILFD_LOCK_HALF_HZ)
    return free * OFFSETS ** 2 / (OFFSETS ** 2 + corner ** 2), info


def pump_noise(folder, loop, t_on):
    # Output current noise with both sources on (the reset pulse of a locked
    # cycle) and with both off, weighted by the share of the cycle in each. The
    # deck sets the code nearest the measured current.
    nominal = min(ICP_CODES, key=lambda current: abs(current - loop["icp"] * 1e6))
    if abs(nominal - loop["icp"] * 1e6) > 0.15 * nominal:
        raise NoiseError(f"no pump code gives {loop['icp']:.3g} A")
    icp0, icp1 = ICP_CODES[nominal]
    spectra = {}
    for state, on in (("on", 1), ("off", 0)):
        text = header(f"vielock pump noise, sources {state}") + f"""{BIAS}
vup up 0 {{vdd*{on}}}
vupb upb 0 {{vdd*{1 - on}}}
vdn dn 0 {{vdd*{on}}}
vdnb dnb 0 {{vdd*{1 - on}}}
vicp0 icp0 0 {{vdd*{icp0}}}
vicp1 icp1 0 {{vdd*{icp1}}}
ven en 0 {{vdd}}
vpreset preset 0 0
xcp up upb dn dnb out out vbg icp0 icp1 en preset vdd vdd 0 cp
vhold out 0 dc {loop['vctrl']:.4f} ac 1
hsense sense 0 vhold 1
""" + control(noise_command("v(sense)", "vhold", f"pump_{state}.raw"))
        run_deck(folder, f"pump_{state}", text, [f"pump_{state}.raw"])
        table = read_raw(folder / f"pump_{state}.raw")
        spectra[state] = loglog(OFFSETS, table["frequency"], table["onoise_spectrum"] ** 2)
    share = t_on * loop["f_ref"]
    return share * spectra["on"] + (1 - share) * spectra["off"], spectra


def filter_noise(folder, loop, preset):
    # vctrl noise from the filter's resistors with the pump's output open, and
    # the VCO's own varactor feed resistors, each of which moves a quarter of
    # the varactors. The four feeds are taken as equal shares of the gain.
    text = header("vielock filter noise") + f"""{BIAS}
{code_lines(preset, {"vco_en": 1, "buf_en": 0})}
ipump 0 vcp dc 0 ac 1
rhold vcp vhold 1e12 noisy=0
vhold vhold 0 {loop['vctrl']:.4f}
xlpf vcp hold vctrl 0 lpf
cw_vcp vcp 0 5f
xvco vco_p vco_n vctrl band0 band1 band2 band3 ib_vco ib_var ib_tune vco_en vco_en vdd25 vdd 0 vco
xcoil_vco vco_p vco_n vdd25 0 coil l=0.45n q=10 f0=15g cox=5f
""" + control(noise_command("v(vctrl)", "ipump", "filter.raw", "dec 10 1k 1g")
              + noise_command("v(xvco.varp1)", "ipump", "feed1.raw", "dec 10 1k 1g")
              + noise_command("v(xvco.varp2)", "ipump", "feed2.raw", "dec 10 1k 1g"))
    run_deck(folder, "filter", text, ["filter.raw", "feed1.raw", "feed2.raw"])
    result = {}
    table = read_raw(folder / "filter.raw")
    result["filter"] = loglog(OFFSETS, table["frequency"],
                              select(device_spectra(table), ["xlpf."]))
    feeds = 0
    for name, device in (("feed1", "xvco.xrv1"), ("feed2", "xvco.xrv2")):
        table = read_raw(folder / f"{name}.raw")
        feeds = feeds + 2 * loglog(OFFSETS, table["frequency"],
                                   select(device_spectra(table), [device]))
    result["vco_feed"] = feeds / 16
    return result


# EDGES
def cell_lines(cell):
    # ports and transistor lines (name, drain, gate, source, bulk, model, ...)
    lines = Path(env("SIGNOFF_NETLIST")).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            devices = []
            for body in lines[number + 1:]:
                fields = body.split()
                if fields and fields[0].lower() == ".ends":
                    return ports, devices
                if len(fields) > 5 and fields[0][0] in "xX" and "mos" in fields[5]:
                    devices.append(fields)
            break
    raise NoiseError(f"no .subckt {cell} in {env('SIGNOFF_NETLIST')}")


def stage_copy(cell, nodes):
    # The stages of a cell that drive `nodes`, with the transistors that those
    # nodes drive kept as gate loads (drain, source and bulk on their rail).
    # A dynamic cell has no DC solution at its switching point, but its static
    # clock stages do.
    ports, devices = cell_lines(cell)
    keep = {name for node in nodes for name in stage_devices(cell, node)}
    lines, used = [], set()
    for fields in devices:
        name = fields[0].lower()
        if name in keep:
            lines.append(" ".join(fields))
            used |= set(fields[1:5])
        elif fields[2] in nodes:
            rail = "vdd" if "pmos" in fields[5] else "vss"
            lines.append(" ".join([fields[0] + "_load", rail, fields[2], rail, rail] + fields[5:]))
            used |= {rail, fields[2]}
    kept = [fields for fields in devices if fields[0].lower() in keep]
    stacked = {terminal for fields in kept for terminal in (fields[1], fields[3])}
    inputs = [fields[2] for fields in kept if fields[2] not in ports and fields[2] not in nodes
              and fields[2] not in stacked]
    outer = [port for port in ports if port in used]
    outer += [node for node in nodes if node not in outer]
    outer += [node for node in dict.fromkeys(inputs) if node not in outer]
    text = f".subckt {cell}_stages {' '.join(outer)}\n" + "\n".join(lines) + "\n.ends\n"
    return text, outer


def stage_devices(cell, node):
    # Transistors that drive a node: drain or source on it, and those stacked
    # behind them through nodes that reach no gate and no port.
    ports, devices = cell_lines(cell)
    gates = {device[2] for device in devices}
    internal = {terminal for device in devices for terminal in (device[1], device[3])
                if terminal not in gates and terminal not in ports}
    chosen = [device for device in devices if node in (device[1], device[3])]
    while True:
        reached = {terminal for device in chosen for terminal in (device[1], device[3])} & internal
        more = [device for device in devices if device not in chosen
                and {device[1], device[3]} & reached]
        if not more:
            break
        chosen += more
    if not chosen:
        raise NoiseError(f"nothing drives {node} in {cell}")
    return sorted(device[0].lower() for device in chosen)


def stage_list(instance, cell, nodes):
    # (node in the deck, that stage's devices) for each (node, node in the cell)
    return [(node, [f"{instance}.{device}" for device in stage_devices(cell, local)])
            for node, local in nodes]


def edge_slope(t, v, level, before, window=0.5e-9):
    # slope at the last crossing of level ahead of the edge at `before`
    times = np.concatenate([edges.crossings(t, v, level, True),
                            edges.crossings(t, v, level, False)])
    times = times[(times < before) & (times > before - window)]
    if len(times) == 0:
        raise NoiseError(f"no crossing of {level:.3f} V within {window:.3g} s of the edge")
    crossing = times.max()
    span = 2e-12
    slope = abs(np.interp(crossing + span, t, v) - np.interp(crossing - span, t, v)) / (2 * span)
    if slope <= 0:
        raise NoiseError("flat edge")
    return slope


def timing_spectrum(f, s_v, slope, f_ref, offsets):
    # The PFD samples the edge once a reference cycle, so the node's noise
    # above half the reference folds into the band as a white floor.
    folded = 2 / f_ref * above(f, s_v, f_ref / 2)
    return (loglog(offsets, f, s_v) + folded) / slope ** 2


EDGE_VECTORS = " ".join(f"v({node})" for node in (
    "ref", "xrefa.mid", "up", "fb", "div12", "xconv.bn", "xconv.cn", "xconv.g", "xtspc.ckb",
    "xtspc.ck"))


def edges_transient(folder, loop):
    # Two reference buffers on one source give the PFD coincident edges, as in
    # lock. The dividers run from a stand-in for the ILFD tank at its trimmed
    # amplitude. The prescaler's first stage stands in for the whole prescaler
    # on fb, to keep the run short.
    f_ref = loop["f_ref"]
    period = 1 / f_ref
    f_ilfd = loop["ndiv"] * f_ref / 3
    stop = 4 * period + 0.3e-9
    text = header("vielock reference and divider edges") + f"""{BIAS}
vsrc ref_src 0 pulse(0 {{vdd}} 0.3n 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rref_a ref_src ref_in_a 50
rref_b ref_src ref_in_b 50
xrefa ref_in_a ref vdd 0 refbuf
xrefb ref_in_b fbr vdd 0 refbuf
xpfd ref fbr up upb dn dnb vdd 0 pfd
cw_ref ref 0 4f
cw_fbr fbr 0 4f
ven div_en 0 {{vdd}}
vtank_p srcp 0 dc 0.8 sin(0.8 0.25 {f_ilfd:.6e})
vtank_n srcn 0 dc 0.8 sin(0.8 -0.25 {f_ilfd:.6e})
rtank_p srcp div3_p 100
rtank_n srcn div3_n 100
xdiv1 div3_p div3_n div6_p div6_n ib_div1 div_en vdd 0 cml_div2
xdiv2 div6_p div6_n div12_p div12_n ib_div2 div_en vdd 0 cml_div2
xconv div12_p div12_n div12 div_en vdd 0 cml2cmos
xtspc div12 div_en fb fbb vdd 0 tspc_div2
xpre_first fb div_en pre_q pre_qb vdd 0 tspc_div2
cpfd fb 0 5f
cw_div6_p div6_p 0 3f
cw_div6_n div6_n 0 3f
cw_div12_p div12_p 0 3f
cw_div12_n div12_n 0 3f
.ic v(xdiv1.mp)=0.9 v(xdiv1.mn)=1.1 v(xdiv2.mp)=0.9 v(xdiv2.mn)=1.1
.options method=trap
""" + control(f"""set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 2p
wrdata edges.txt {EDGE_VECTORS}
""")
    run_deck(folder, "edges", text, ["edges.txt"])
    return edges.read_wrdata(folder / "edges.txt")


def static_stage_noise(folder, name, body, sweep_source, sweep_node, stages, level):
    # Input set so that the sweep node sits at `level`, then the noise of each
    # stage's own devices at its own output. A self-biased cell (no sweep node)
    # is taken at its own bias point.
    nodes = " ".join(f"v({node})" for node, _ in stages)
    if sweep_node:
        sweep = f"dc {sweep_source} 0 {float(env('SIGNOFF_VDD')):.4f} 1m"
    else:
        sweep = f"dc {sweep_source} {level - 0.01:.4f} {level + 0.01:.4f} 0.01"
    text = body.replace("__BIAS__", "0") + control(f"""{sweep}
set wr_singlescale
set wr_vecnames
wrdata {name}_dc.txt {nodes}
""")
    run_deck(folder, f"{name}_dc", text, [f"{name}_dc.txt"])
    table = read_table(folder / f"{name}_dc.txt", "v-sweep")
    x = table["v-sweep"]
    if sweep_node:
        y = table[f"v({sweep_node})"]
        crossing = np.nonzero(np.diff(np.sign(y - level)) != 0)[0]
        if len(crossing) != 1:
            raise NoiseError(f"{name}: {sweep_node} crosses {level:.3f} V {len(crossing)} times")
        k = crossing[0]
        bias = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    else:
        bias = level
    operating = {node: float(np.interp(bias, x, table[f"v({node})"])) for node, _ in stages}

    commands = "".join(noise_command(f"v({node})", sweep_source, f"{name}_{index}.raw")
                       for index, (node, _) in enumerate(stages))
    run_deck(folder, f"{name}_noise", body.replace("__BIAS__", f"{bias:.6f}") + control(commands),
             [f"{name}_{index}.raw" for index in range(len(stages))])
    result = []
    for index, (node, prefixes) in enumerate(stages):
        table = read_raw(folder / f"{name}_{index}.raw")
        result.append((node, operating[node], table["frequency"],
                       select(device_spectra(table), prefixes)))
    return result


def read_table(path, scale):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows, names = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            if fields[0] != scale:
                raise NoiseError(f"{path}: header does not start with {scale}")
            names = fields
            continue
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: value not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def edge_noise(folder, loop):
    data = edges_transient(folder, loop)
    t, vdd = data["time"], float(env("SIGNOFF_VDD"))
    f_ref = loop["f_ref"]

    # reset pulse of a locked cycle
    up = data["v(up)"]
    rises, falls = edges.crossings(t, up, vdd / 2, True), edges.crossings(t, up, vdd / 2, False)
    widths = [falls[falls > rise][0] - rise for rise in rises[1:] if np.any(falls > rise)]
    if not widths:
        raise NoiseError("no UP pulse with coincident inputs")
    t_on = float(widths[-1])

    ref_edge = edges.crossings(t, data["v(ref)"], vdd / 2, True)
    fb_edge = edges.crossings(t, data["v(fb)"], vdd / 2, True)
    if len(ref_edge) < 3 or len(fb_edge) < 3:
        raise NoiseError("fewer than three reference or feedback edges")

    # reference buffer
    body = header("vielock reference buffer at its threshold") + """vin in 0 dc __BIAS__ ac 1
xrefa in ref vdd 0 refbuf
xpfd ref 0 up upb dn dnb vdd 0 pfd
cw_ref ref 0 4f
"""
    stages = stage_list("xrefa", "refbuf", (("xrefa.mid", "mid"), ("ref", "out")))
    reference = static_stage_noise(folder, "refbuf", body, "vin", "ref", stages, vdd / 2)

    # TSPC clock stages, which also load the level converter below
    clock_stages, outer = stage_copy("tspc_div2", ["ckb", "ck"])
    if outer != ["clk", "en", "vdd", "vss", "ckb", "ck"]:
        raise NoiseError(f"tspc_div2 clock stages have ports {outer}")
    body = header("vielock TSPC clock stages at their threshold") + clock_stages
    body += """vin clk 0 dc __BIAS__ ac 1
ven div_en 0 {vdd}
xtspc clk div_en vdd 0 ckb ck tspc_div2_stages
"""
    stages = stage_list("xtspc", "tspc_div2", (("ckb", "ckb"), ("ck", "ck")))
    tspc = static_stage_noise(folder, "tspc", body, "vin", "ck", stages, vdd / 2)

    # level converter input stages at their own bias point
    body = header("vielock level converter at its bias point") + clock_stages
    body += """vin_p inp 0 dc __BIAS__ ac 1
vin_n inn 0 dc 0.8
ven div_en 0 {vdd}
xconv inp inn div12 div_en vdd 0 cml2cmos
xtspc div12 div_en vdd 0 ckb ck tspc_div2_stages
"""
    stages = stage_list("xconv", "cml2cmos", (("xconv.bn", "bn"), ("xconv.cn", "cn")))
    front = static_stage_noise(folder, "conv", body, "vin_p", None, stages, 0.8)

    # The gate and output stages sit near a rail at the converter's own bias
    # point, so a copy of them is swept from cn instead.
    output_stages, outer = stage_copy("cml2cmos", ["g", "out"])
    names = {"en": "div_en", "vdd": "vdd", "vss": "0", "out": "div12", "g": "g", "cn": "cn"}
    body = (header("vielock level converter output at its threshold") + clock_stages
            + output_stages + f"""vin cn 0 dc __BIAS__ ac 1
ven div_en 0 {{vdd}}
xconv {' '.join(names[port] for port in outer)} cml2cmos_stages
xtspc div12 div_en vdd 0 ckb ck tspc_div2_stages
""")
    stages = stage_list("xconv", "cml2cmos", (("g", "g"), ("div12", "out")))
    back = static_stage_noise(folder, "conv_out", body, "vin", "div12", stages, vdd / 2)
    converter = front + back

    waves = {"xrefa.mid": "v(xrefa.mid)", "ref": "v(ref)", "ckb": "v(xtspc.ckb)",
             "ck": "v(xtspc.ck)", "xconv.bn": "v(xconv.bn)", "xconv.cn": "v(xconv.cn)",
             "g": "v(xconv.g)", "div12": "v(div12)"}
    result = {"t_on": t_on, "stages": []}
    for group, items, edge in (("reference_path", reference, ref_edge[-1]),
                               ("dividers", tspc + converter, fb_edge[-1])):
        total = np.zeros_like(OFFSETS)
        for node, level, f, s_v in items:
            slope = edge_slope(t, data[waves[node]], level, edge + 1e-12)
            spectrum = timing_spectrum(f, s_v, slope, f_ref, OFFSETS)
            total = total + spectrum
            result["stages"].append({"node": node, "level_v": level, "slope_v_ps": slope * 1e-12,
                                     "jitter_fs": 1e15 * math.sqrt(
                                         above(f, s_v, f[0]) ) / slope})
        result[group] = total
    return result


# LOOP SHAPING
def loop_responses(loop, offsets=OFFSETS):
    # every filter value that the linear model takes, the control port's too
    names = set(inspect.signature(open_loop_gain).parameters) - {"f", "icp", "kvco", "ndiv"}
    missing = names - set(loop)
    if missing:
        raise NoiseError(f"loop values missing: {', '.join(sorted(missing))}")
    values = {name: loop[name] for name in names}
    gain = np.array([open_loop_gain(f, loop["icp"], loop["kvco"], loop["ndiv"], **values)
                     for f in offsets])
    return gain / (1 + gain), 1 / (1 + gain)


def jitter_budget(folder, loop):
    """Random jitter at the output from 10 kHz to 40 MHz, an estimate from
    simulated sensitivities and device noise at the corner's bias points."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loop = {**LOOP, **loop}
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if "preset" not in loop and corner not in PRESETS:
        raise NoiseError(f"no preset codes for corner {corner}")
    preset = loop.get("preset") or PRESETS[corner]
    write_spiceinit(folder)
    CPU_SECONDS.clear()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    f_out = loop["ndiv"] * loop["f_ref"]
    low_pass, high_pass = loop_responses(loop)
    low_pass, high_pass = np.abs(low_pass) ** 2, np.abs(high_pass) ** 2
    carrier = (2 * math.pi * f_out) ** 2
    vco_gain = (loop["kvco"] / OFFSETS) ** 2

    timing = edge_noise(folder, loop)
    pump, pump_states = pump_noise(folder, loop, loop.get("t_on", timing["t_on"]))
    control_noise = filter_noise(folder, loop, preset)
    vco, vco_info = vco_phase_noise(folder, loop, preset)
    ilfd, ilfd_info = ilfd_phase_noise(folder, loop, preset)
    reference_floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)

    # every source as phase noise at the output, rad^2/Hz
    output = {
        "pump": (2 * math.pi / loop["icp"]) ** 2 * pump * loop["ndiv"] ** 2 * low_pass,
        "filter": vco_gain * control_noise["filter"] * high_pass,
        "vco_feed": vco_gain * control_noise["vco_feed"] * high_pass,
        "vco": vco * high_pass,
        "ilfd": 9 * ilfd * low_pass,
        "dividers": carrier * timing["dividers"] * low_pass,
        "reference_path": carrier * timing["reference_path"] * low_pass,
        "reference_source": reference_floor * loop["ndiv"] ** 2 * low_pass,
    }
    sources = {name: jitter_fs(OFFSETS, spectrum, f_out) for name, spectrum in output.items()}
    total = sum(output.values())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {
        "jitter_ps": jitter_fs(OFFSETS, total, f_out) / 1e3,
        "sources": sources,
        "phase_noise": {"offset_hz": OFFSETS, "total": total, **output},
        "details": {
            "f_vco_hz": vco_info["f_hz"], "f_ilfd_hz": ilfd_info["f_hz"],
            "vco_isf": {key: vco_info[key] for key in ("h_rms", "h_dc", "white_a2_hz",
                                                       "tail_isf_rad_s_a", "tail_rad_s_a",
                                                       "slow_dbc_100khz")},
            "ilfd_isf": {key: ilfd_info[key] for key in ("h_rms", "h_dc", "white_a2_hz")},
            "ilfd_load_ohm_f": vco_info["load_ohm_f"], "t_on_s": timing["t_on"],
            "edge_stages": timing["stages"],
            "vco_free_dbc_1mhz": float(10 * np.log10(np.interp(1e6, OFFSETS, vco) / 2)),
            "pump_on_a2_hz": float(np.interp(1e6, OFFSETS, pump_states["on"])),
            "pump_off_a2_hz": float(np.interp(1e6, OFFSETS, pump_states["off"])),
        },
        "cpu_s": cpu,
        "cpu_s_by_deck": dict(CPU_SECONDS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter estimate at one corner.")
    parser.add_argument("--folder", type=Path, default=None,
                        help="work folder, $SIGNOFF_DIR by default")
    parser.add_argument("--json", type=Path, default=None,
                        help="result file, noise.json in the work folder by default")
    for name, value in LOOP.items():
        parser.add_argument(f"--{name}", type=float, default=value)
    args = parser.parse_args(argv)
    loop = {name: getattr(args, name) for name in LOOP}
    loop["ndiv"] = int(loop["ndiv"])
    try:
        folder = args.folder or Path(env("SIGNOFF_DIR"))
        result = jitter_budget(folder, loop)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("run: estimate from .noise at bias points and impulse sensitivity, schematic blocks")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name, value in result["sources"].items():
        print(f"jitter_{name}_fs = {value:.4g}")
    print(f"vco_free_dbc_1mhz = {result['details']['vco_free_dbc_1mhz']:.4g}")
    print(f"cpu_s = {result['cpu_s']:.0f}")

    saved = dict(result, phase_noise={name: [float(value) for value in values]
                                      for name, values in result["phase_noise"].items()})
    path = args.json or Path(folder) / "noise.json"
    path.write_text(json.dumps(saved, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
