"""Transistor loop at one corner: preset codes and vctrl, a phase step, settling."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import edges  # noqa: E402

# PRESETS
# Codes that the calibration leaves at each corner, read off the vco and inject
# benches. vctrl itself is found here at the corner, so that the run starts
# within 0.5% of the lock voltage.
PRESETS = {
    "tt": {"band": 8, "ilfd_bank": 3, "ilfd_tail": 3},
    "slow": {"band": 8, "ilfd_bank": 3, "ilfd_tail": 3},
    "fast": {"band": 8, "ilfd_bank": 3, "ilfd_tail": 3},
}
ILFD_COIL_L = "2n"

F_REF = 625e6
N_DIV = 24
STEPS_PER_CYCLE = 50
START_ERROR = 150e-12        # feedback late at the first compared edge
T_ENABLE = 12e-9             # pump enabled once the ILFD and dividers run
T_SETTLE = 0.3e-6


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop: {name} is not set")
    return value


def thermometer(count, width):
    return [1 if bit < count else 0 for bit in range(width)]


def binary(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def code_sources(preset):
    bits = {}
    for index, value in enumerate(binary(preset["band"], 4)):
        bits[f"band{index}"] = value
    for index, value in enumerate(binary(preset["ilfd_bank"], 3)):
        bits[f"ilfd_bank{index}"] = value
    for index, value in enumerate(thermometer(preset["ilfd_tail"], 6)):
        bits[f"ilfd_tail{index}"] = value
    bits.update(icp0=0, icp1=1, vco_en=1, ilfd_en=1, buf_en=1, div_en=1,
                count_en=1, vctrl_preset=0)
    return "\n".join(f"v{name} {name} 0 {{vdd*{value}}}" for name, value in bits.items())


CORE_PORTS = (
    "ref_in clk_out_p clk_out_n vctrl band0 band1 band2 band3 "
    "ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 "
    "ilfd_tail4 ilfd_tail5 icp0 icp1 vco_en ilfd_en buf_en div_en count_en cp_en "
    "vctrl_preset lock_clr clk_ref8 fbcount0 fbcount1 fbcount2 peak_hi phase_bad "
    "vdd vdd25 0"
)


def deck(header, netlist, preset, vctrl0, ref_delay, stop, t_enable, output):
    period = 1 / F_REF
    max_step = 1 / (F_REF * N_DIV * STEPS_PER_CYCLE)
    vco_save = "v(xcore.vco_p) v(xcore.vco_n)"
    if t_enable is None:
        pump = "vcp_en cp_en 0 0"
    else:
        pump = f"vcp_en cp_en 0 pwl(0 0 {t_enable:.6e} 0 {t_enable + 50e-12:.6e} {{vdd}})"
    return f"""* vielock transistor loop
.include {header}
.include {netlist}
.include {ROOT}/spice/coil.sp
.include {ROOT}/spice/pll_core.sp
.param ilfd_coil_l={ILFD_COIL_L}

vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}

* REFERENCE, 50 OHM SOURCE
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rref ref_src ref_in 50

* LOGIC STAND-IN
{code_sources(preset)}
{pump}
vlock_clr lock_clr 0 pulse(0 {{vdd}} 5n 50p 50p 1n 12.8n)

xcore {CORE_PORTS} pll_core

* CONVERTER CLOCK TREE
r1p clk_out_p t1p 20
c1p t1p 0 33.3f
r2p t1p t2p 20
c2p t2p 0 33.3f
r3p t2p t3p 20
c3p t3p 0 33.3f
r1n clk_out_n t1n 20
c1n t1n 0 33.3f
r2n t1n t2n 20
c2n t2n 0 33.3f
r3n t2n t3n 20
c3n t3n 0 33.3f

.ic v(xcore.vcp)={vctrl0:.6f} v(vctrl)={vctrl0:.6f} v(xcore.vco_p)={{vdd25+0.05}} v(xcore.vco_n)={{vdd25-0.05}}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ref) v(xcore.fb) v(vctrl) i(vvdd) i(vvdd25) {vco_save}
tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
wrdata {output} v(xcore.ref) v(xcore.fb) v(vctrl) i(vvdd) i(vvdd25) {vco_save}
quit
.endc
.end
"""


def run_ngspice(path, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0 or "Error" in text and "simulation(s) aborted" in text:
        sys.exit(f"loop: ngspice failed, see {log}")


def vco_frequency(data, start, stop):
    vco = data["v(xcore.vco_p)"] - data["v(xcore.vco_n)"]
    rising = edges.crossings(data["time"], vco, 0.0)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 20:
        sys.exit("loop: the VCO does not oscillate in the preset run")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def preset_run(folder, header, netlist, preset, vctrl0, name):
    path = folder / f"{name}.sp"
    stop = T_ENABLE + 6 / F_REF
    path.write_text(deck(header, netlist, preset, vctrl0, 0.3e-9, stop, None, f"{name}.txt"))
    run_ngspice(path, folder / f"{name}.log")
    return edges.read_wrdata(folder / f"{name}.txt")


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vdd25 = float(env("SIGNOFF_VDD25"))
    if corner not in PRESETS:
        sys.exit(f"loop: no preset codes for corner {corner}")
    preset = PRESETS[corner]
    started = time.process_time()

    # LOCK VOLTAGE
    # The pump stays off through the preset runs, so the filter holds vctrl.
    target = F_REF * N_DIV
    window = (T_ENABLE - 6e-9, T_ENABLE + 6 / F_REF)
    points = []
    for index, vctrl in enumerate((0.55, 0.65)):
        data = preset_run(folder, header, netlist, preset, vctrl, f"preset{index}")
        points.append((vctrl, vco_frequency(data, *window)))
    (v_low, f_low), (v_high, f_high) = points
    if f_high <= f_low:
        sys.exit(f"loop: VCO gain is not positive ({f_low:.4e} Hz, {f_high:.4e} Hz)")
    vctrl0 = v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    if not 0.3 < vctrl0 < 0.9:
        sys.exit(f"loop: lock voltage {vctrl0:.3f} V lies outside the pump's compliance")

    # PHASE OF THE FEEDBACK
    data = preset_run(folder, header, netlist, preset, vctrl0, "preset2")
    threshold = vdd / 2
    fb_edges = edges.crossings(data["time"], data["v(xcore.fb)"], threshold)
    ref_edges = edges.crossings(data["time"], data["v(xcore.ref)"], threshold)
    fb_after = fb_edges[fb_edges > T_ENABLE + 0.5 / F_REF]
    if len(fb_after) == 0 or len(ref_edges) == 0:
        sys.exit("loop: no feedback or reference edge in the preset run")
    period = 1 / F_REF
    buffer_delay = ref_edges[0] - (0.3e-9 + 15e-12)
    ref_delay = (fb_after[0] - START_ERROR - buffer_delay - 15e-12) % period

    # SETTLING RUN
    path = folder / "loop.sp"
    path.write_text(deck(header, netlist, preset, vctrl0, ref_delay, T_ENABLE + T_SETTLE,
                         T_ENABLE, "loop.txt"))
    run_ngspice(path, folder / "loop.log")
    data = edges.read_wrdata(folder / "loop.txt")
    t = data["time"]
    ref_edges = edges.crossings(t, data["v(xcore.ref)"], threshold)
    fb_edges = edges.crossings(t, data["v(xcore.fb)"], threshold)
    vco_edges = edges.crossings(t, data["v(xcore.vco_p)"] - data["v(xcore.vco_n)"], 0.0)
    compared = ref_edges[ref_edges > T_ENABLE]
    errors = edges.phase_errors(compared, fb_edges)
    figures = edges.settle_figures(errors, last=10)
    start_error_ps = abs(errors[0][1]) * 1e12
    ratio = edges.divide_ratio(vco_edges, fb_edges, cycles=10)
    right = edges.correction_right(errors, t, data["v(vctrl)"], cycles=3)

    last = t >= compared[-11]
    power = -(vdd * data["i(vvdd)"][last] + vdd25 * data["i(vvdd25)"][last])
    power_mw = 1e3 * np.trapezoid(power, t[last]) / (t[last][-1] - t[last][0])

    cpu = time.process_time() - started
    children = os.times()
    print(f"vctrl_preset_v = {vctrl0:.4f}")
    print(f"start_error_ps = {start_error_ps:.2f}")
    print(f"settled_error_ps = {figures['settled_error_ps']:.3f}")
    print(f"wander_ps = {figures['wander_ps']:.3f}")
    print(f"divide_ratio = {ratio:.4f}")
    print(f"correction_right = {right}")
    print(f"power_mw = {power_mw:.2f}")
    print(f"cpu_s = {cpu + children.children_user + children.children_system:.0f}")


if __name__ == "__main__":
    main()
