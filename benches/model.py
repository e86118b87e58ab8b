import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import CLOCK_TREE, BenchError, env  # noqa: E402
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402
from measure import blocks, edges, oscillator  # noqa: E402
from measure import wake as wake_figures  # noqa: E402
from model import loop as linear  # noqa: E402
from model import noise  # noqa: E402

# LOOP
F_REF = 625e6
REF_RANGE = (612.5e6, 637.5e6)
N_DIV = 24
LOCK_WINDOW = (0.43, 0.77)
V_PRESET = 0.6
BAND_STEP = 0.0075           # nominal, only to guess the first band to measure

# VCO RUNS
VCO_STEP = 1 / (15e9 * 50)
VCO_STOP = 1.4e-9
VCO_WINDOW = 0.6e-9          # after the start-up from the kick
VCO_WARM_STOP = 10e-9
VCO_WARM_LONGEST = 20e-9
VCO_WARM_WINDOW = 2e-9
VCO_WARM_DRIFT = 4e6         # a window, 2 MHz a nanosecond
CURVE_OFFSETS = (-0.08, 0.0, 0.08)
PORT_START = 2e-9            # step of vctrl once the VCO runs
PORT_EDGE = 10e-12
PORT_STEP = 0.02
PORT_SETTLE = 10e-9

# ILFD RUNS
ILFD_STEP = 4e-12
ILFD_STOP = 3.0e-9
ILFD_WINDOW = 0.8e-9
ILFD_LOCK_SHARE = 0.04       # half the plan's 8% locking range, not measured here

# PFD RUN
PFD_STEP = 1e-12

# PUMP RUNS
PUMP_CAP_FREQUENCY = 1e9
PUMP_COMPLIANCE = (0.2, 0.95)   # where the pump node goes in acquisition and wake

# COLD START
START_PHASES = (0.0, 1 / 3, 2 / 3)      # feedback phase at reset, in cycles
RESET_RELEASE = 20e-9
COLDSTART_STOP = 32e-6
SETTLE_BAND = 20e-12
SETTLE_CYCLES = 20
SETTLE_DRIFT = 1e-12         # between the last two groups of SETTLE_CYCLES
TRIP_CODE = 6                # peak_hi at the top tail code, the longest trim
LOCKDET_MARGIN = 50e-12
REF_EDGE = 0.2e-9            # first rising reference edge of the model

# STANDBY AND WAKE
STANDBY = 100e-6
STANDBY_SHORTENED = 10e-6    # simulated, with the leakage scaled up to match
STANDBY_START = COLDSTART_STOP
RELOCK_STOP = 4e-6           # after the release
RELOCK_PHASES = tuple(step / 8 for step in range(8))   # the dividers' restart phase, in feedback cycles
WAKE_PERIOD = STANDBY_SHORTENED + RELOCK_STOP
WAKE_WAIT = 8 * 8 / F_REF    # the logic's eight clk_ref8 cycles from the tails to the dividers' release
WAKE_EDGE = 1e-9             # tails' enable in the VCO's wake run
WAKE_RUN = WAKE_WAIT + 4e-9   # run after the tails' enable, past the release, so that the fit
                             # does not carry the offset out to it
WAKE_FIT_START = 10e-9       # first 1 ns window of the decay fit, after the start-up
WAKE_TAUS = np.geomspace(2e-9, 200e-9, 100)
KICK = "pulse(0 1.5u {start:.4e} 1p 1p 20p 1n)"   # about the tank's kT/C charge every ns
LEAK_LEVELS = (LOCK_WINDOW[0], V_PRESET, LOCK_WINDOW[1])


# NETLIST PORTS
def subckt_ports(cell):
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n)(?:\+.*\n)*)", text, flags=re.M | re.I)
    if not match:
        raise BenchError(f"no .subckt {cell} in {env('SIGNOFF_NETLIST')}")
    fields = match.group(1).replace("\n+", " ").split()
    return [field for field in fields if "=" not in field]


def instance(name, cell, nets):
    # Ports are joined by name, so that a port added to a cell meets a net of
    # the same name or leaves the deck singular, never silently open.
    ports = subckt_ports(cell)
    return f"x{name} " + " ".join(nets.get(port, port) for port in ports) + f" {cell}"


def code_nets(prefix, code, thermometer=False):
    nets = {}
    for bit in range(8):
        on = bit < code if thermometer else (code >> bit) & 1
        nets[f"{prefix}{bit}"] = "vdd" if on else "0"
    return nets


def subckt_devices(cell):
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, flags=re.M | re.I | re.S)
    if not match:
        raise BenchError(f"no .subckt {cell} in {env('SIGNOFF_NETLIST')}")
    devices = []
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0][0] in "*+.":
            continue
        model = next((field for field in fields if field in ("rppd", "rhigh", "rsil", "cap_cmim")), None)
        if model is None:
            raise BenchError(f"{cell}: {fields[0]} is not a kit resistor or capacitor")
        position = fields.index(model)
        devices.append({"name": fields[0], "nodes": fields[1:3], "terminals": fields[1:position],
                        "model": model, "params": " ".join(fields[position + 1:])})
    return devices


# RUNS
def write_spiceinit(folder):
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for name in ("vcoilfd.osdi",):
        model = ROOT / "build/model" / name
        if not model.is_file():
            raise BenchError(f"{model} is missing: run make model")
        lines.append(f"osdi {model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {log}")
    return log


def header(title):
    return f"""{title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/coil.sp
vvdd vdd 0 {{vdd}}
vvdd25 vdd25 0 {{vdd25}}
"""


def bias_block():
    return instance("bias", "bias", {"vss": "0"})


# VCO
def vco_circuit(preset, band, vctrl, source=None, enable="vdd"):
    source = f"vvctrl vctrl 0 {source or f'dc {vctrl:.5f}'}"
    vco = instance("vco", "vco", {"outp": "vco_p", "outn": "vco_n", "ib": "ib_vco", "en": enable,
                                  "bias_en": enable,
                                  "vss": "0", **code_nets("band", band)})
    ilfd = instance("ilfd", "ilfd", {"injp": "vco_p", "injn": "vco_n", "outp": "div3_p",
                                     "outn": "div3_n", "ct": "ilfd_ct", "ib": "ib_ilfd",
                                     "en": enable, "vss": "0",
                                     **code_nets("bank", preset["ilfd_bank"]),
                                     **code_nets("tail", preset["ilfd_tail"], thermometer=True)})
    buffer = instance("buf", "buffer", {"inp": "vco_p", "inn": "vco_n", "outp": "clk_out_p",
                                        "outn": "clk_out_n", "ib": "ib_buf", "en": enable,
                                        "vss": "0"})
    divider = instance("div1", "cml_div2", {"inp": "div3_p", "inn": "div3_n", "outp": "div6_p",
                                            "outn": "div6_n", "ib": "ib_div1", "en": enable,
                                            "vss": "0"})
    return f"""{bias_block()}
{source}
{vco}
xcoil_vco vco_p vco_n vdd25 0 coil l=0.45n q=10 f0=15g cox=5f
{ilfd}
xcoil_ilfd div3_p div3_n ilfd_ct 0 coil l={ILFD_COIL_L} q=10 f0=5g cox=10f
{divider}
{buffer}
{CLOCK_TREE}
cw_vco_p vco_p 0 6f
cw_vco_n vco_n 0 6f
cw_div3_p div3_p 0 5f
cw_div3_n div3_n 0 5f
"""


def vco_record(folder, preset, band, vctrl, stop, name):
    title = f"vielock model, VCO band {band} at {vctrl:.3f} V"
    deck = header(title) + vco_circuit(preset, band, vctrl) + f"""
.ic v(xvco.basep)={{0.83*vdd25+0.05}} v(xvco.basen)={{0.83*vdd25-0.05}}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vco_p) v(vco_n)
tran {VCO_STEP:.4e} {stop:.4e} 0 {VCO_STEP:.4e}
let vco = v(vco_p) - v(vco_n)
wrdata {name}.txt vco
quit
.endc
.end
"""
    ngspice(folder, name, deck)
    return edges.read_wrdata(folder / f"{name}.txt")


def vco_point(folder, preset, band, vctrl):
    data = vco_record(folder, preset, band, vctrl, VCO_STOP, f"vco_b{band}_{vctrl:.3f}")
    return blocks.oscillation_frequency(data["time"], data["vco"], VCO_WINDOW, VCO_STEP)


def warm_offset(folder, preset, band, vctrl):
    warm = warm_frequency(folder, preset, band, vctrl)
    return warm, warm - vco_point(folder, preset, band, vctrl)


def warm_frequency(folder, preset, band, vctrl):
    # The short points end before the HBTs and the bias have warmed up, which
    # left the model's VCO about 25 MHz fast of the transistor loop's at tt.
    # One long run at the preset gives the offset that every point takes. The
    # HBTs keep warming slowly for tens of nanoseconds, so the run is taken
    # once 2 ns windows move less than VCO_WARM_DRIFT.
    stop = VCO_WARM_STOP
    while True:
        data = vco_record(folder, preset, band, vctrl, stop, "vco_warm")
        rising = edges.crossings(data["time"], data["vco"], 0.0)
        warm, start = oscillator.warm_frequency(rising, VCO_WARM_WINDOW, VCO_WARM_DRIFT)
        if warm is not None:
            break
        if stop >= VCO_WARM_LONGEST:
            raise BenchError(f"VCO in band {band} at {vctrl:.3f} V still moves {start * 1e-6:.2f} MHz "
                             f"a window after {stop * 1e9:.0f} ns")
        stop *= 2
    _, windows = oscillator.window_frequencies(rising, VCO_WARM_WINDOW)
    print(f"vco_warm_drift_mhz_ns = {abs(windows[-1] - windows[-2]) / VCO_WARM_WINDOW * 1e-15:.2f}")
    return warm


def wake_fit(starts, offsets):
    """a + b exp(-t / tau) through the windows' offsets, by least squares over
    a grid of tau: (a, b, tau, rms)."""
    best = None
    for tau in WAKE_TAUS:
        basis = np.column_stack([np.ones_like(starts), np.exp(-starts / tau)])
        (a, b), *_ = np.linalg.lstsq(basis, offsets, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ (a, b) - offsets) ** 2)))
        if best is None or rms < best[3]:
            best = (float(a), float(b), float(tau), rms)
    return best


def vco_wake(folder, preset, band, vctrl, before):
    """The VCO's frequency after a wake, relative to its warm frequency
    `before`, as offset = a + b exp(-t / tau) from the tails' enable:
    {"a", "b", "tau", "rms", "last", "offset" and "slope" at the release}."""
    # The run starts from the standby operating point with every enable low
    # and the HBTs at ambient, which is where a long standby leaves them, and
    # the tails come on at WAKE_EDGE. A decay fitted to its windows carries
    # the offset on to the logic's release and through the relock.
    stop = WAKE_EDGE + WAKE_RUN
    circuit = vco_circuit(preset, band, vctrl, enable="enable")
    deck = header(f"vielock model, VCO wake in band {band} at {vctrl:.3f} V") + circuit + f"""
venable enable 0 pwl(0 0 {WAKE_EDGE:.4e} 0 {WAKE_EDGE + 50e-12:.4e} {{vdd}})
ikick_vco vco_p vco_n {KICK.format(start=WAKE_EDGE + 0.2e-9)}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vco_p) v(vco_n)
tran {VCO_STEP:.4e} {stop:.4e} 0 {VCO_STEP:.4e}
let vco = v(vco_p) - v(vco_n)
wrdata vco_wake.txt vco
quit
.endc
.end
"""
    ngspice(folder, "vco_wake", deck)
    data = edges.read_wrdata(folder / "vco_wake.txt")
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"the VCO's wake run ends at {data['time'][-1] * 1e9:.2f} ns")
    rising = edges.crossings(data["time"], data["vco"], 0.0)
    rising = rising[rising > WAKE_EDGE]
    starts, frequencies = oscillator.window_frequencies(rising - WAKE_EDGE, 1e-9)
    fitted = starts >= WAKE_FIT_START
    if np.count_nonzero(fitted) < 10:
        raise BenchError(f"the VCO runs for {len(frequencies)} windows of its wake run")
    centres = starts[fitted] + 0.5e-9
    offsets = frequencies[fitted] / before - 1
    a, b, tau, rms = wake_fit(centres, offsets)
    decay = b * math.exp(-WAKE_WAIT / tau)
    return {"a": a, "b": b, "tau": tau, "rms": rms, "last": float(offsets[-1]),
            "offset": a + decay, "slope": -decay / tau}


def vco_port(folder, preset, band, vctrl):
    # The varactors under the oscillation's swing hold about a third more
    # charge for a step of vctrl than at rest, where an AC run sees them, so
    # the port is taken from a small step on the running VCO.
    stop = PORT_START + PORT_SETTLE
    source = (f"pwl(0 {vctrl:.5f} {PORT_START:.4e} {vctrl:.5f} {PORT_START + PORT_EDGE:.4e} "
              f"{vctrl + PORT_STEP:.5f})")
    deck = header("vielock model, VCO control port") + vco_circuit(preset, band, vctrl, source) + f"""
.ic v(xvco.basep)={{0.83*vdd25+0.05}} v(xvco.basen)={{0.83*vdd25-0.05}}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save i(vvctrl)
tran {VCO_STEP:.4e} {stop:.4e} 0 {VCO_STEP:.4e}
let iport = -i(vvctrl)
wrdata port.txt iport
quit
.endc
.end
"""
    ngspice(folder, "port", deck)
    data = edges.read_wrdata(folder / "port.txt")
    found = blocks.port_step(data["time"], data["iport"], PORT_START, PORT_STEP)
    return found["r"], found["c"]


class Tuning:
    def __init__(self, folder, preset, offset=0.0):
        self.folder, self.preset, self.offset = folder, preset, offset
        self.points = {}

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.points:
            self.points[key] = vco_point(self.folder, self.preset, band, key[1]) + self.offset
            print(f"f_band{band}_{round(key[1] * 1000):d}mv_ghz = {self.points[key] * 1e-9:.6g}")
        return self.points[key]

    def curve(self, band):
        return sorted((v, f) for (b, v), f in self.points.items() if b == band)

    def at_preset(self):
        return {b: f for (b, v), f in self.points.items() if v == V_PRESET}

    def search(self, target, guess):
        # The band search compares counts taken at the preset, so it ends in
        # the band whose frequency at the preset lies nearest the target.
        # Measured bands count as they are, the others by the 1/f^2 fit.
        band = guess
        for _ in range(6):
            self.frequency(band, V_PRESET)
            known = self.at_preset()
            if len(known) >= 2:
                model = blocks.band_model(known)
                estimate = {code: known.get(code, blocks.band_frequency(model, code))
                            for code in range(16)}
                chosen = min(estimate, key=lambda code: abs(estimate[code] - target))
            else:
                steps = math.log(known[band] / target) / BAND_STEP
                chosen = min(15, max(0, band + round(steps)))
            if chosen in known:
                return chosen
            band = chosen
        raise BenchError(f"band search for {target:.5e} Hz did not settle")

    def lock(self, band, target):
        for offset in CURVE_OFFSETS:
            self.frequency(band, V_PRESET + offset)
        vctrl, kvco = blocks.lock_point(self.curve(band), target)
        if not 0.2 <= vctrl <= 1.0:
            raise BenchError(f"band {band} locks {target:.5e} Hz at {vctrl:.3f} V")
        return vctrl, kvco


# ILFD
def ilfd_point(folder, preset, bank):
    name = f"ilfd_bank{bank}"
    ilfd = instance("ilfd", "ilfd", {"injp": "vco_p", "injn": "vco_n", "outp": "div3_p",
                                     "outn": "div3_n", "ct": "ilfd_ct", "ib": "ib_ilfd",
                                     "en": "vdd", "vss": "0", **code_nets("bank", bank),
                                     **code_nets("tail", preset["ilfd_tail"], thermometer=True)})
    vco = instance("vco", "vco", {"outp": "vco_p", "outn": "vco_n", "ib": "ib_vco", "en": "0",
                                  "bias_en": "0", "vss": "0", **code_nets("band", preset["band"])})
    divider = instance("div1", "cml_div2", {"inp": "div3_p", "inn": "div3_n", "outp": "div6_p",
                                            "outn": "div6_n", "ib": "ib_div1", "en": "vdd",
                                            "vss": "0"})
    peakdet = instance("peakdet", "peakdet", {"inp": "div3_p", "inn": "div3_n", "clk": "0",
                                              "ib": "ib_pd", "en": "vdd", "vss": "0"})
    deck = header(f"vielock model, free-running ILFD at bank {bank}") + f"""{bias_block()}
vvctrl vctrl 0 {V_PRESET}
{vco}
xcoil_vco vco_p vco_n vdd25 0 coil l=0.45n q=10 f0=15g cox=5f
{ilfd}
xcoil_ilfd div3_p div3_n ilfd_ct 0 coil l={ILFD_COIL_L} q=10 f0=5g cox=10f
{divider}
{peakdet}
cw_div3_p div3_p 0 5f
cw_div3_n div3_n 0 5f
* start-up kick across the tank, gone after 60 ps
ikick div3_p div3_n pulse(0 0.5m 0 10p 10p 40p 1)
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(div3_p) v(div3_n)
tran {ILFD_STEP:.4e} {ILFD_STOP:.4e} 0 {ILFD_STEP:.4e}
let ilfd = v(div3_p) - v(div3_n)
wrdata {name}.txt ilfd
quit
.endc
.end
"""
    ngspice(folder, name, deck)
    data = edges.read_wrdata(folder / f"{name}.txt")
    return blocks.oscillation_frequency(data["time"], data["ilfd"], ILFD_WINDOW, ILFD_STEP)


# PFD
def pfd_timing(folder):
    period = 1 / F_REF
    pfd = instance("pfd", "pfd", {"vss": "0"})
    pump = instance("cp", "cp", {"out": "vcp", "hold": "vcp", "vref": "vbg", "icp0": "0",
                                 "icp1": "vdd", "en": "vdd", "preset": "0", "legs_en": "vdd",
                                 "vss": "0"})
    lockdet = instance("lockdet", "lockdet", {"clr": "0", "vss": "0"})
    deck = header("vielock model, PFD reset pulse") + f"""{bias_block()}
vref refsrc 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.5e} {period:.5e})
rref refsrc refin 50
vfb fbsrc 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.5e} {period:.5e})
rfb fbsrc fbin 50
{instance("refbuf", "refbuf", {"in": "refin", "out": "ref", "vss": "0"})}
{instance("fbbuf", "refbuf", {"in": "fbin", "out": "fb", "vss": "0"})}
{pfd}
{pump}
{lockdet}
vvcp vcp 0 {V_PRESET}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(dn)
tran {PFD_STEP:.4e} {1e-9 + 3.3 * period:.5e} 0 {2 * PFD_STEP:.4e}
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
quit
.endc
.end
"""
    ngspice(folder, "pfd", deck)
    data = edges.read_wrdata(folder / "pfd.txt")
    vdd = float(env("SIGNOFF_VDD"))
    t = data["time"]
    ref = edges.crossings(t, data["v(ref)"], vdd / 2)
    up_rise = edges.crossings(t, data["v(up)"], vdd / 2)
    up_fall = edges.crossings(t, data["v(up)"], vdd / 2, rising=False)
    dn_fall = edges.crossings(t, data["v(dn)"], vdd / 2, rising=False)
    if len(ref) < 3 or len(up_rise) < 3 or len(up_fall) < 3 or len(dn_fall) < 3:
        raise BenchError("the PFD gives fewer than three pump pulses")
    # the last full pulse, clear of the start
    edge = ref[-1]
    rise = up_rise[up_rise >= edge][0]
    fall = up_fall[up_fall >= rise][0]
    return {"clock_to_q": rise - edge, "pulse": fall - rise,
            "pulse_dn": dn_fall[dn_fall >= edge][0] - rise}


# PUMP
def pump_currents(folder, vctrl, compliance=False):
    # A pump that also drives the filter's C1 node (hold) during the preset
    # gets its own source there, at the same voltage as the output.
    hold = "hold" in subckt_ports("cp")
    pump = instance("cp", "cp", {"out": "vcp", "vref": "vbg", "icp0": "0", "icp1": "vdd",
                                 "en": "en", "preset": "preset", "legs_en": "vdd", "vss": "0"})
    states = {"up": (1, 0, 1, 0), "dn": (0, 1, 1, 0), "both": (1, 1, 1, 0), "off": (0, 0, 0, 0),
              "preset_low": (0, 0, 0, 1), "preset_high": (0, 0, 0, 1)}
    lines, names = [], []
    for state, (up, dn, enable, preset) in states.items():
        level = {"preset_low": vctrl - 0.05, "preset_high": vctrl + 0.05}.get(state, vctrl)
        lines += [f"alter vup dc = {up}*$vh", f"alter vupb dc = {1 - up}*$vh",
                  f"alter vdn dc = {dn}*$vh", f"alter vdnb dc = {1 - dn}*$vh",
                  f"alter ven dc = {enable}*$vh", f"alter vpreset dc = {preset}*$vh",
                  f"alter vvcp dc = {level:.5f}"]
        if hold:
            lines.append(f"alter vvhold dc = {level:.5f}")
        lines += ["op", "let current = i(vvcp)", f'echo "i_{state} = $&current"']
        names.append(f"i_{state}")
        if hold:
            lines += ["let current = i(vvhold)", f'echo "i_hold_{state} = $&current"']
            names.append(f"i_hold_{state}")
    # Output capacitance, enabled with both switches off
    lines += ["alter vup dc = 0", "alter vupb dc = $vh", "alter vdn dc = 0", "alter vdnb dc = $vh",
              "alter ven dc = $vh", "alter vpreset dc = 0", f"alter vvcp dc = {vctrl:.5f}",
              f"ac lin 1 {PUMP_CAP_FREQUENCY:.4e} {PUMP_CAP_FREQUENCY:.4e}",
              f"let cap = imag(-i(vvcp)) / (2 * pi * {PUMP_CAP_FREQUENCY:.4e})",
              'echo "c_out = $&cap"']
    names.append("c_out")
    vdd = float(env("SIGNOFF_VDD"))
    deck = header(f"vielock model, pump currents at {vctrl:.3f} V") + f"""{bias_block()}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
ven en 0 {{vdd}}
vpreset preset 0 0
vvcp vcp 0 dc {vctrl:.5f} ac 1
{f"vvhold hold 0 {vctrl:.5f}" if hold else ""}
{pump}
.control
set vh = {vdd}
""" + "\n".join(lines) + """
quit
.endc
.end
"""
    log = ngspice(folder, f"pump_{vctrl:.3f}", deck)
    values = blocks.read_values(log, names)

    # i(vvcp) is the current that the source takes from the pump's output.
    # Near the rails a leg may have collapsed, which is what the compliance
    # points are for, so only the window's points must source and sink.
    up, dn = values["i_up"], -values["i_dn"]
    if not compliance and (up <= 0 or dn <= 0):
        raise BenchError(f"pump current of the wrong sign at {vctrl:.3f} V: up {up:.3e}, dn {dn:.3e} A")
    if not compliance and not 0 < values["c_out"] < 10e-12:
        raise BenchError(f"pump output capacitance of {values['c_out']:.3e} F at {vctrl:.3f} V")
    result = {"up": up, "dn": dn, "both": values["i_both"], "leak": values["i_off"],
              "c_out": values["c_out"]}
    for node, prefix in (("out", "i_"), ("hold", "i_hold_")):
        if node == "hold" and not hold:
            result["preset_hold"] = (0.0, V_PRESET)
            continue
        conductance = (values[f"{prefix}preset_low"] - values[f"{prefix}preset_high"]) / 0.1
        if conductance <= 0 and node == "out" and not hold:
            raise BenchError("the preset does not pull vctrl towards its reference")
        voltage = (vctrl - 0.05 + values[f"{prefix}preset_low"] / conductance if conductance > 0
                   else V_PRESET)
        result[f"preset_{node}"] = (max(conductance, 0.0), voltage)
    if result["preset_out"][0] + result["preset_hold"][0] <= 0:
        raise BenchError("the preset does not pull the filter towards its reference")
    return result


def pump_capacitance(pump):
    return float(np.mean([point["c_out"] for vctrl, point in pump.items() if vctrl not in PUMP_COMPLIANCE]))


def pump_table(pump, leg, vdd):
    # The measured points, with the leg's current reaching zero at its own
    # rail and held flat beyond the last point at the other.
    levels = sorted(pump)
    points = [(level, pump[level][leg]) for level in levels]
    if leg == "up":
        points = [(0.0, points[0][1])] + points + [(vdd, 0.0)]
    else:
        points = [(0.0, 0.0)] + points + [(vdd, points[-1][1])]
    return ", ".join(f"{level:.4g}, {current:.6e}" for level, current in points)


# STANDBY LEAKAGE
def standby_leakage(folder, preset, band):
    # Pump, filter and VCO port each on their own sources, all at one level,
    # with every enable low as in standby. A source's current is what its
    # block pushes into the node.
    pump = instance("cp", "cp", {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "out": "out_cp",
                                 "hold": "hold_cp", "vref": "vbg", "icp0": "0", "icp1": "vdd",
                                 "en": "0", "preset": "0", "legs_en": "0", "vss": "0"})
    loop_filter = instance("lpf", "lpf", {"vcp": "vcp_lpf", "hold": "hold_lpf",
                                          "vctrl": "vctrl_lpf", "vss": "0"})
    sources = {"pump": ("vout_cp", "vhold_cp"), "filter": ("vvcp_lpf", "vhold_lpf", "vvctrl_lpf"),
               "port": ("vvctrl",)}
    nodes = {"vout_cp": "out_cp", "vhold_cp": "hold_cp", "vvcp_lpf": "vcp_lpf",
             "vhold_lpf": "hold_lpf", "vvctrl_lpf": "vctrl_lpf"}
    lines, names = [], []
    for level in LEAK_LEVELS:
        tag = round(level * 100)
        lines += [f"alter {source} dc = {level:.5f}" for source in (*nodes, "vvctrl")]
        lines.append("op")
        for block, members in sources.items():
            lines.append(f"let current = {' + '.join(f'i({source})' for source in members)}")
            lines.append(f'echo "{block}_{tag} = $&current"')
            names.append(f"{block}_{tag}")
    deck = header("vielock model, standby leakage") + vco_circuit(preset, band, V_PRESET, enable="0") \
        + "\n".join(f"{source} {node} 0 dc {V_PRESET}" for source, node in nodes.items()) + f"""
{pump}
{loop_filter}
.control
""" + "\n".join(lines) + """
quit
.endc
.end
"""
    log = ngspice(folder, "leakage", deck)
    values = blocks.read_values(log, names)
    return {level: {block: values[f"{block}_{round(level * 100)}"] for block in sources}
            for level in LEAK_LEVELS}


# FILTER
def filter_values(folder):
    devices = subckt_devices("lpf")
    lines, prints = [], []
    for device in devices:
        name = device["name"].lower()
        node = f"n_{name}"
        others = " ".join("0" for _ in device["terminals"][2:])
        lines.append(f"v_{name} {node} 0 dc 1 ac 1")
        lines.append(f"{device['name']} {node} 0 {others} {device['model']} {device['params']}")
        prints.append(name)
    control = ["op"]
    control += [f'let value = -1 / i(v_{name})\necho "{name}_dc = $&value"' for name in prints]
    control += ["ac lin 1 1e6 1e6"]
    control += [f'let value = -imag(i(v_{name})) / (2 * pi * 1e6)\necho "{name}_ac = $&value"'
                for name in prints]
    deck = header("vielock model, filter devices") + "\n".join(lines) + "\n.control\n" \
        + "\n".join(control) + "\nquit\n.endc\n.end\n"
    log = ngspice(folder, "filter", deck)
    values = blocks.read_values(log, [f"{name}_{kind}" for name in prints for kind in ("dc", "ac")])

    # GROUP BY NODES
    branches = {}
    for device in devices:
        name = device["name"].lower()
        pair = tuple(sorted(device["nodes"]))
        kind = "c" if device["model"] == "cap_cmim" else "r"
        value = values[f"{name}_ac"] if kind == "c" else values[f"{name}_dc"]
        if value <= 0:
            raise BenchError(f"lpf: {device['name']} measures {value:.4g}")
        # parallel devices on one node pair
        old = branches.get((kind, pair))
        if old is None:
            branches[(kind, pair)] = value
        else:
            branches[(kind, pair)] = old + value if kind == "c" else 1 / (1 / old + 1 / value)
    try:
        zero = next(node for kind, pair in branches if kind == "r" and "vcp" in pair
                    for node in pair if node not in ("vcp", "vctrl"))
        result = {
            "r1": branches.pop(("r", tuple(sorted(("vcp", zero))))),
            "c1": branches.pop(("c", tuple(sorted((zero, "vss"))))),
            "c2": branches.pop(("c", ("vcp", "vss"))),
            "r3": branches.pop(("r", ("vcp", "vctrl"))),
            "c3": branches.pop(("c", ("vctrl", "vss"))),
        }
    except (StopIteration, KeyError):
        raise BenchError("lpf is not the third-order filter R1 C1, C2, R3 C3") from None
    if branches:
        raise BenchError(f"lpf has devices outside the third-order filter: {sorted(branches)}")
    return result


# COLD START
RTL_INPUTS = ("clk_ref8", "rst_n", "standby", "cfg_addr[3:0]", "cfg_wdata[7:0]", "cfg_write",
              "peak_hi", "phase_bad", "fbcount[2:0]")
RTL_OUTPUTS = ("cfg_rdata[7:0]", "locked", "band[3:0]", "ilfd_bank[3:0]", "ilfd_tail[5:0]",
               "icp[1:0]", "vco_en", "ilfd_en", "buf_en", "div_en", "count_en", "cp_en",
               "vctrl_preset", "lock_clr")


def bits(port):
    match = re.fullmatch(r"(\w+)\[(\d+):0\]", port)
    if not match:
        return [port]
    return [f"{match.group(1)}{bit}" for bit in range(int(match.group(2)), -1, -1)]


def compile_rtl(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    result = subprocess.run(["iverilog", "-g2012", "-s", "vielock_ctrl", "-o", "vielock_ctrl",
                             *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed\n{result.stdout}{result.stderr}")
    return folder / "vielock_ctrl"


def line_fit(table):
    levels = sorted(table)
    slope, intercept = np.polyfit(levels, [table[level] for level in levels], 1)
    return intercept, slope


def plant_parameters(measured):
    tuning = measured["tuning"]
    band, _, _ = measured["lock"]["centre"]
    centre, (c2, c1, c0) = blocks.tuning_fit(tuning.curve(band))
    offset = V_PRESET - centre
    intercept, slope = blocks.band_model(tuning.at_preset())
    reference = intercept + slope * band
    banks = measured["ilfd"]
    bank_intercept, bank_slope = blocks.band_model(banks)
    bank_centre = 8
    return {
        "fvco": c0 + c1 * offset + c2 * offset ** 2, "bandc": band,
        "bandslope": slope / reference, "v0": V_PRESET, "k1": c1 + 2 * c2 * offset, "k2": c2,
        "filfd": 1 / math.sqrt(bank_intercept + bank_slope * bank_centre), "bankc": bank_centre,
        "bankslope": bank_slope / (bank_intercept + bank_slope * bank_centre),
        "lockshare": ILFD_LOCK_SHARE, "ndiv": N_DIV // 3,
    }


def logic_section(rtl, standby=()):
    inputs = " ".join(bit for port in RTL_INPUTS for bit in bits(port))
    outputs = " ".join(bit for port in RTL_OUTPUTS for bit in bits(port))
    tied = ("cfg_addr[3:0]", "cfg_wdata[7:0]", "cfg_write") + (() if standby else ("standby",))
    zeros = [bit for port in tied for bit in bits(port)]
    pulse = ""
    if standby:
        points = " ".join(f"{start:.6e} 0 {start + 100e-12:.6e} {{vdd}} {end:.6e} {{vdd}} {end + 100e-12:.6e} 0"
                          for start, end in standby)
        pulse = f"vstandby standbysrc 0 pwl(0 0 {points})\nastandby [standbysrc] [standby] sense\n"
    return f"""* RESET AND CLOCKS
vrst rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})
arst [rstsrc] [rst_n] sense
{pulse}.model divider d_fdiv(div_factor = 8 high_cycles = 4 i_count = 0 rise_delay = 20p fall_delay = 20p)
aref8 refd clk_ref8 divider
.model low d_pulldown(load = 1e-15)
{chr(10).join(f"a{bit} {bit} low" for bit in zeros)}

* FEEDBACK PRESCALER
.model inverter d_inverter(rise_delay = 10p fall_delay = 10p)
.model latch d_dlatch(data_delay = 10p enable_delay = 10p set_delay = 10p reset_delay = 10p
+ ic = 0 rise_delay = 10p fall_delay = 10p)
.model gate d_and(rise_delay = 10p fall_delay = 10p)
.model toggle d_tff(clk_delay = 20p set_delay = 20p reset_delay = 20p ic = 0
+ rise_delay = 10p fall_delay = 10p)
afbb fbd fbb inverter
agate_enable count_en fbb NULL NULL gate_open NULL latch
agate [fbd gate_open] fb_gated gate
acount0 one fb_gated NULL NULL fbcount0 fbcount0b toggle
acount1 one fbcount0b NULL NULL fbcount1 fbcount1b toggle
acount2 one fbcount1b NULL NULL fbcount2 fbcount2b toggle

* PEAK DETECTOR
.model detector d_and(rise_delay = 20n fall_delay = 20n)
apeak [ilfd_tail{TRIP_CODE - 1} ilfd_en] peak_hi detector

* LOGIC
actrl [{inputs}] [{outputs}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{rtl}"]
"""


def codes_section(codes, enable):
    # Fixed codes and a pump enabled at one instant, for a phase step.
    levels = {f"band{bit}": (codes["band"] >> bit) & 1 for bit in range(4)}
    levels.update({f"ilfd_bank{bit}": (codes["ilfd_bank"] >> bit) & 1 for bit in range(4)})
    levels.update(vco_en=1, ilfd_en=1, div_en=1, vctrl_preset=0, lock_clr=0, locked=0)
    sources = "\n".join(f"v{name} {name}_s 0 {{vdd*{level}}}" for name, level in levels.items())
    names = list(levels)
    return f"""* FIXED CODES
{sources}
vcp_en cp_en_s 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})
acodes [{" ".join(f"{name}_s" for name in names)} cp_en_s] [{" ".join(names)} cp_en] sense
"""


def leakage_section(leakage, scale):
    # Leakage is linear in vctrl over the window. While the standby input is
    # high it is scaled up by the shortening of the standby.
    level = "v(standbysrc)" if scale != 1 else "0"
    lines = ["* STANDBY LEAKAGE"]
    for block, node in (("pump", "vcp"), ("filter", "vcp"), ("port", "vvar")):
        offset, slope = line_fit({v: currents[block] for v, currents in leakage.items()})
        lines.append(f"bleak_{block} 0 {node} i = ({offset:.6e} + {slope:.6e} * v({node}))"
                     f" * (1 + {scale - 1:.6g} * {level} / {{vdd}})")
    return "\n".join(lines) + "\n"


def shift_section(shift, vdd):
    # After a standby the VCO runs off its frequency before the standby by
    # the decay that the VCO's wake run fitted, counted from the tails'
    # enable. age is that time in volts, and falls back to zero within a few
    # nanoseconds while the VCO is off.
    if shift is None:
        return "vshift shift 0 0\n"
    return f"""* WAKE OFFSET
aslept one standby NULL NULL slept NULL flop
aslept_level [slept] [slept_a] level
bage 0 age i = v(slept_a) * v(vco_en_a) / {vdd * vdd:.6g} - (1 - v(vco_en_a) / {vdd:.6g}) * v(age) * 1e9
cage age 0 1
rage age 0 1e15
bshift shift 0 v = v(slept_a) / {vdd:.6g} * ({shift['a']:.6e} + {shift['b']:.6e} * exp(-v(age) / {shift['tau']:.6e}))
"""


def restart_source(phase0):
    # One restart phase, or a list of (time, phase) with each phase held from
    # its time on
    if isinstance(phase0, (int, float)):
        return f"vrestart restart 0 {phase0:.6f}"
    previous = phase0[0][1]
    points = [f"0 {previous:.6f}"]
    for time, phase in phase0[1:]:
        points += [f"{time:.6e} {previous:.6f}", f"{time + 1e-9:.6e} {phase:.6f}"]
        previous = phase
    return f"vrestart restart 0 pwl({' '.join(points)})"


def loop_deck(measured, phase0, control, stop, vctrl0=0.0, scale=1, shift=None):
    network, pfd, pump = measured["network"], measured["pfd"], measured["pump"]
    vdd = float(env("SIGNOFF_VDD"))
    # the standby leakage, where measured, carries the pump's own
    leakage = measured.get("leakage")
    leak = 0.0 if leakage else float(np.mean([p["leak"] for v, p in pump.items() if v not in PUMP_COMPLIANCE]))
    c_out = pump_capacitance(pump)
    preset = pump[V_PRESET]
    plant = " ".join(f"{name}={value:.9g}" for name, value in plant_parameters(measured).items())
    analog = ("band3 band2 band1 band0 ilfd_bank3 ilfd_bank2 ilfd_bank1 ilfd_bank0 "
              "vco_en ilfd_en div_en cp_en vctrl_preset up_pump dn_pump locked fine")
    filter_values = network["filter"]
    return f"""vielock model, behavioural loop
.param vdd = {float(env('SIGNOFF_VDD')):.4g}
.model plant vcoilfd ({plant} fref={F_REF:.6g} tref={REF_EDGE:.4g})
{restart_source(phase0)}
vvdd vdd 0 {{vdd}}

* CLOCKS
.model sense adc_bridge(in_low = {{vdd/2}} in_high = {{vdd/2}} rise_delay = 1e-13 fall_delay = 1e-13)
ainputs [refsrc fb] [refd fbd] sense
.model high d_pullup(load = 1e-15)
aone one high

{control}
* FINE STEPS
* The PFD compares and the plant steps finely while the pump runs and through
* the wake, where the dividers are still stopped. The dividers then restart at
* the reference edge's own time, not at a coarse step.
.model fine_not d_inverter(rise_delay = 1e-13 fall_delay = 1e-13)
.model fine_and d_and(rise_delay = 1e-13 fall_delay = 1e-13)
.model fine_or d_or(rise_delay = 1e-13 fall_delay = 1e-13)
afine_stopped div_en div_stopped fine_not
afine_waking [vco_en div_stopped] waking fine_and
afine [cp_en waking] fine fine_or
.model level dac_bridge(out_low = 0 out_high = {{vdd}} out_undef = {{vdd/2}} t_rise = 20p t_fall = 20p)
alevels [{analog}] [{" ".join(f"{name}_a" for name in analog.split())}] level

* PFD
.model flop d_dff(clk_delay = {pfd['clock_to_q']:.4e} set_delay = 1p reset_delay = 1p ic = 0
+ rise_delay = 1e-13 fall_delay = 1e-13)
.model reset_gate d_and(rise_delay = {max(pfd['pulse'] - 1e-12, 1e-12):.4e} fall_delay = 10p)
* The PFD's inputs are gated off while the logic calibrates, to save time
* points, since the logic reads phase_bad only once the pump is on. They open
* with the wake, because the real PFD sees the reference through the standby
* and holds UP when the pump comes on.
.model enable d_and(rise_delay = 1e-13 fall_delay = 1e-13)
aref_gate [refd fine] ref enable
afb_gate [fbd fine] fb_pfd enable
aup one ref NULL pfd_reset up NULL flop
adn one fb_pfd NULL pfd_reset dn NULL flop
apfd_reset [up dn] pfd_reset reset_gate
* the pump's switches follow its enable
apump_up [up cp_en] up_pump enable
apump_dn [dn cp_en] dn_pump enable


* LOCK DETECTOR
.model late d_buffer(rise_delay = {pfd['clock_to_q'] + pfd['pulse'] + LOCKDET_MARGIN:.4e} fall_delay = 10p)
.model sample d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p ic = 0
+ rise_delay = 10p fall_delay = 10p)
.model either d_or(rise_delay = 10p fall_delay = 10p)
.model hold d_srlatch(sr_delay = 10p enable_delay = 10p set_delay = 10p reset_delay = 10p ic = 0
+ rise_delay = 10p fall_delay = 10p)
aref_late ref ref_late late
afb_late fb_pfd fb_late late
aup_sample up ref_late NULL NULL up_late NULL sample
adn_sample dn fb_late NULL NULL dn_late NULL sample
abad_set [up_late dn_late] bad_set either
abad bad_set lock_clr one NULL NULL phase_bad NULL hold

* PUMP AND PRESET
* Each leg's current is piecewise linear in the pump node, through the
* measured points from 0.2 to 0.95 V, so the compliance limits a pulse.
bpump 0 vcp i = (pwl(v(vcp), {pump_table(pump, "up", vdd)}) * v(up_pump_a)
+ - pwl(v(vcp), {pump_table(pump, "dn", vdd)}) * v(dn_pump_a)) / {{vdd}} + {leak:.4e}
bpreset 0 vcp i = v(vctrl_preset_a) / {{vdd}} * {preset['preset_out'][0]:.5e}
+ * ({preset['preset_out'][1]:.5f} - v(vcp))
bpreset_hold 0 zero i = v(vctrl_preset_a) / {{vdd}} * {preset['preset_hold'][0]:.5e}
+ * ({preset['preset_hold'][1]:.5f} - v(zero))

{leakage_section(leakage, scale) if leakage else ""}
{shift_section(shift, vdd)}
* FILTER AND CONTROL PORT
r1 vcp zero {filter_values['r1']:.6g}
c1 zero 0 {filter_values['c1']:.6g}
c2 vcp 0 {filter_values['c2']:.6g}
cpump vcp 0 {c_out:.6g}
r3 vcp vctrl {filter_values['r3']:.6g}
c3 vctrl 0 {filter_values['c3']:.6g}
rport vctrl vvar {network['r_port']:.6g}
cport vvar 0 {network['c_port']:.6g}
.ic v(vcp) = {vctrl0:.6f} v(zero) = {vctrl0:.6f} v(vctrl) = {vctrl0:.6f} v(vvar) = {vctrl0:.6f}

* OSCILLATOR, ILFD AND DIVIDERS
nplant vvar band3_a band2_a band1_a band0_a ilfd_bank3_a ilfd_bank2_a ilfd_bank1_a ilfd_bank0_a
+ vco_en_a ilfd_en_a div_en_a fine_a shift restart refsrc fb error vdd plant

.options method = trap
.control
set wr_singlescale
set wr_vecnames
save error vctrl locked_a cp_en_a band3_a band2_a band1_a band0_a nplant#phase
tran 1n {stop:.4e} 0 1n
let phase = nplant#phase
let band = (band3_a * 8 + band2_a * 4 + band1_a * 2 + band0_a) / {float(env('SIGNOFF_VDD')):.4g}
wrdata loop.txt error vctrl phase cp_en_a locked_a band
let vctrl_end = vctrl[length(vctrl) - 1]
let band_end = (band3_a[length(time) - 1] * 8 + band2_a[length(time) - 1] * 4
+ + band1_a[length(time) - 1] * 2 + band0_a[length(time) - 1]) / {float(env('SIGNOFF_VDD')):.4g}
echo "vctrl_end = $&vctrl_end"
echo "band_end = $&band_end"
quit
.endc
.end
"""


def coldstart(folder, measured, rtl, phase0, wakes=()):
    # With wakes, the locked loop then goes through one standby and wake for
    # each entry, the dividers waiting at that entry's restart phase. Each
    # standby input falls STANDBY_SHORTENED after it rises, and the next
    # rises RELOCK_STOP after that.
    name = f"coldstart_{round(phase0 * 100):d}"
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    sleeps = [(STANDBY_START + step * WAKE_PERIOD, STANDBY_START + step * WAKE_PERIOD + STANDBY_SHORTENED)
              for step in range(len(wakes))]
    stop = sleeps[-1][1] + RELOCK_STOP if wakes else COLDSTART_STOP
    control = logic_section(rtl, sleeps)
    scale = STANDBY / STANDBY_SHORTENED if wakes else 1
    shift = measured["wake_shift"] if wakes else None
    restart = [(0.0, phase0)] + [(sleep, phase) for (sleep, _), phase in zip(sleeps, wakes)]
    log = ngspice(run, name, loop_deck(measured, restart if wakes else phase0, control, stop,
                                       scale=scale, shift=shift))
    # ngspice ends normally after this error of the logic's shim
    if "time reversal" in log.read_text(errors="replace"):
        raise BenchError(f"{name}: the logic saw time run backwards, see {log}")
    blocks.read_values(log, ["vctrl_end", "band_end"])
    data = edges.read_wrdata(run / "loop.txt")
    t, vdd = data["time"], float(env("SIGNOFF_VDD"))
    if t[-1] < 0.999 * stop:
        raise BenchError(f"{name} ends at {t[-1]:.4g} s")
    cold = t <= COLDSTART_STOP
    enabled = edges.crossings(t[cold], data["cp_en_a"][cold], vdd / 2)
    if len(enabled) == 0:
        raise BenchError(f"{name}: the logic never enables the pump")
    errors = wake_figures.reference_errors(t, data["error"], enabled[0], COLDSTART_STOP, F_REF,
                                           REF_EDGE)
    settled, drift = blocks.settled_value(errors, SETTLE_CYCLES)
    if abs(drift) > SETTLE_DRIFT:
        raise BenchError(f"{name}: phase error still drifts {drift * 1e12:.2f} ps "
                         f"over {SETTLE_CYCLES} cycles at {COLDSTART_STOP * 1e6:.1f} us")
    locked = edges.crossings(t[cold], data["locked_a"][cold], vdd / 2)
    band = float(np.interp(COLDSTART_STOP, t, data["band"]))
    result = {"settle": blocks.settle_time(errors, SETTLE_BAND, start=RESET_RELEASE, last=SETTLE_CYCLES),
              "enable": enabled[0] - RESET_RELEASE, "settled": settled, "drift": drift,
              "locked": locked[0] - RESET_RELEASE if len(locked) else float("nan"),
              "band": round(band), "vctrl": float(np.interp(COLDSTART_STOP, t, data["vctrl"])),
              "wakes": []}

    # Each wake is judged on its own stretch of the record, up to the next standby.
    record = dict(data, cp_en=data["cp_en_a"], locked=data["locked_a"])
    for step, (sleep, release) in enumerate(sleeps):
        end = sleeps[step + 1][0] if step + 1 < len(sleeps) else stop
        keep = (t >= sleep - 2 * WAKE_WAIT) & (t <= end)
        part = {key: np.asarray(values)[keep] for key, values in record.items()}
        wake = wake_figures.relock(part, sleep, release, vdd, F_REF, REF_EDGE, round(band),
                                   SETTLE_CYCLES, SETTLE_BAND)
        if abs(wake["drift"]) > SETTLE_DRIFT:
            raise BenchError(f"{name}, wake {step}: phase error still drifts {wake['drift'] * 1e12:.2f} ps "
                             f"over {SETTLE_CYCLES} cycles {RELOCK_STOP * 1e6:.1f} us after the wake")
        result["wakes"].append(wake)
    return result


# PHASE STEP
def plant_feedback(params, band, bank, vctrl):
    # The phase model's feedback frequency with the ILFD locked, as in vcoilfd.va.
    fband = params["fvco"] / math.sqrt(1 + params["bandslope"] * (band - params["bandc"]))
    dv = min(max(vctrl, 0.2), 1.0) - params["v0"]
    fvco = fband + (fband / params["fvco"]) ** 3 * (params["k1"] * dv + params["k2"] * dv * dv)
    return fvco / N_DIV


def nearest_bank(params, fvco):
    def free(bank):
        return params["filfd"] / math.sqrt(1 + params["bankslope"] * (bank - params["bankc"]))
    return min(range(16), key=lambda bank: abs(free(bank) - fvco / 3))


def step_response(folder, measured, band, vctrl0, start_error, cycles):
    # From vctrl0, with the pump off until just before the first compared
    # reference edge, where the feedback is start_error late.
    params = plant_parameters(measured)
    ffb = plant_feedback(params, band, 0, vctrl0)
    first = REF_EDGE + 8 / F_REF
    enable = first - 0.2 / F_REF
    phase0 = round(ffb * (first + start_error)) - ffb * (first + start_error)
    codes = {"band": band, "ilfd_bank": nearest_bank(params, ffb * N_DIV)}
    stop = first + (cycles + 1.5) / F_REF
    run = folder / "step"
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    ngspice(run, "step", loop_deck(measured, phase0, codes_section(codes, enable), stop, vctrl0))
    data = edges.read_wrdata(run / "loop.txt")
    keep = np.append(np.diff(data["time"]) > 0, True)
    t, phase = data["time"][keep], data["phase"][keep]

    fb_edges = blocks.phase_edges(t, phase)
    ref_edges = REF_EDGE + np.arange(math.floor((t[-1] - REF_EDGE) * F_REF) + 1) / F_REF
    return {"time": t, "vctrl": data["vctrl"][keep], "ref_edges": ref_edges, "fb_edges": fb_edges,
            "enable": enable, "ndiv": N_DIV, "codes": codes}


# CONDITIONS
def limits():
    return tomllib.loads((ROOT / "signoff/vielock.limits.toml").read_text())


def moved_temperature(corner):
    # A row with its own temperature runs the bench at the corner's process and
    # supply with that temperature.
    own = {entry["name"]: entry.get("temp") for entry in limits().get("corner", [])}
    return corner in own and float(env("SIGNOFF_TEMP")) != float(own[corner])


def relock_temperature():
    row = next((entry for entry in limits().get("spec", []) if entry.get("name") == "relock"), None)
    if row is None or "temp" not in row.get("at", {}):
        raise BenchError("the limits have no relock row with its own temperature")
    return float(row["at"]["temp"])


# SPLIT RUN AND AGREEMENT
def loop_bench(folder, corner):
    """The loop bench: the split run of benches/loop.py with the block runs in
    its second lane, then the behavioural model from the transistor run's own
    start, compared with the transistor record."""
    from benches import loop as split
    from measure import agreement

    vdd, vdd25 = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDD25"))
    blocks_folder = folder / "blocks"
    blocks_folder.mkdir(exist_ok=True)
    write_spiceinit(blocks_folder)
    try:
        fit, whole, settled, measured = split.split_run(
            folder, PRESETS[corner], vdd, vdd25,
            also=lambda: measure_blocks(blocks_folder, PRESETS[corner], cases=False))
    except split.BenchError as error:
        raise BenchError(str(error)) from None
    split.print_fit(fit)
    split.print_transistor(whole)
    split.print_settling(settled)
    compared = agreement.compare(settled, whole)
    print(f"fit_agreement_pct = {compared['agreement'] * 100:.1f}")

    # The behavioural model from the transistor run's own start: its band, its
    # start vctrl and its start error.
    start = whole["errors"][0][1]
    model = step_response(blocks_folder, measured, fit["band"], whole["vctrl0"], start,
                          len(whole["errors"]) + 2)
    compared = agreement.compare(model, whole)
    print("run: behavioural model from the transistor run's phase step, model against transistors")
    for part, value in compared["parts"].items():
        print(f"agreement_{part}_pct = {value * 100:.1f}")
    print(f"agreement_pct = {compared['agreement'] * 100:.1f}")


# LINEAR LOOP
def interpolate(table, vctrl):
    levels = sorted(table)
    return float(np.interp(vctrl, levels, [table[level] for level in levels]))


def linear_case(pump, network, kvco, vctrl):
    icp = 0.5 * (interpolate({v: p["up"] for v, p in pump.items()}, vctrl)
                 + interpolate({v: p["dn"] for v, p in pump.items()}, vctrl))
    port = ((network["r_port"], network["c_port"]),)
    # the pump's own output capacitance sits beside C2
    values = dict(network["filter"])
    values["c2"] += pump_capacitance(pump)
    unity, margin = linear.loop_margins(icp, kvco, N_DIV, port=port, **values)
    return {"icp": icp, "kvco": kvco, "vctrl": vctrl, "unity": unity, "margin": margin}


def measure_blocks(folder, preset, cases=True):
    warm, offset = warm_offset(folder, preset, preset["band"], V_PRESET)
    print(f"vco_warm_offset_mhz = {offset * 1e-6:.2f}")
    tuning = Tuning(folder, preset, offset)
    centre = tuning.search(N_DIV * F_REF, preset["band"])
    vctrl_centre, kvco_centre = tuning.lock(centre, N_DIV * F_REF)
    for vctrl in LOCK_WINDOW if cases else ():
        tuning.frequency(centre, vctrl)
    curve = tuning.curve(centre)

    # A reference that no band can lock to has no bandwidth. Its case is left
    # out and counted in unlocked_cases, which has its own row.
    lock, missed = {"centre": (centre, vctrl_centre, kvco_centre)}, {}
    for name, f_ref in zip(("ref_low", "ref_high"), REF_RANGE if cases else ()):
        band = tuning.search(N_DIV * f_ref, centre)
        try:
            lock[name] = (band, *tuning.lock(band, N_DIV * f_ref))
        except (BenchError, ValueError) as error:
            missed[name] = f"{f_ref * 1e-6:.1f} MHz in, band {band}: {error}"
    for name, vctrl in zip(("window_low", "window_high"), LOCK_WINDOW if cases else ()):
        nearest = sorted(curve, key=lambda point: abs(point[0] - vctrl))[:3]
        lock[name] = (centre, vctrl, blocks.slope_at(nearest, vctrl))

    # the phase model's band slope needs a second band at the preset
    if len(tuning.at_preset()) < 2:
        tuning.frequency(centre + (1 if centre < 15 else -1), V_PRESET)

    port = vco_port(folder, preset, centre, vctrl_centre)
    pump = {vctrl: pump_currents(folder, vctrl) for vctrl in (LOCK_WINDOW[0], V_PRESET, LOCK_WINDOW[1])}
    pump.update({vctrl: pump_currents(folder, vctrl, compliance=True) for vctrl in PUMP_COMPLIANCE})
    network = {"filter": filter_values(folder), "r_port": port[0], "c_port": port[1]}
    bank_bits = sum(1 for port in subckt_ports("ilfd") if re.fullmatch(r"bank\d", port))
    ilfd = {bank: ilfd_point(folder, preset, bank) for bank in (0, 2 ** bank_bits - 1)}
    return {"warm": warm, "tuning": tuning, "lock": lock, "missed": missed, "pump": pump, "network": network,
            "pfd": pfd_timing(folder), "ilfd": ilfd}


# PRINTED FIGURES
def print_blocks(measured):
    network, pfd = measured["network"], measured["pfd"]
    for name, value in network["filter"].items():
        scale = 1e-3 if name.startswith("r") else 1e12
        print(f"{name}_{'kohm' if name.startswith('r') else 'pf'} = {value * scale:.4g}")
    print(f"port_r_kohm = {network['r_port'] * 1e-3:.4g}")
    print(f"port_c_pf = {network['c_port'] * 1e12:.4g}")
    print(f"port_pole_mhz = {1e-6 / (2 * math.pi * network['r_port'] * network['c_port']):.4g}")
    for vctrl, pump in measured["pump"].items():
        tag = f"{round(vctrl * 100):d}"
        print(f"icp_up_{tag}_ua = {pump['up'] * 1e6:.4g}")
        print(f"icp_dn_{tag}_ua = {pump['dn'] * 1e6:.4g}")
        print(f"pump_c_out_{tag}_ff = {pump['c_out'] * 1e15:.4g}")
    print(f"pfd_clock_to_q_ps = {pfd['clock_to_q'] * 1e12:.4g}")
    print(f"pfd_reset_pulse_ps = {pfd['pulse'] * 1e12:.4g}")

    # LINEAR LOOP
    print("run: linear loop from the block measurements, model")
    for name, reason in measured["missed"].items():
        print(f"model: no band locks the case {name}, {reason}", file=sys.stderr)
    print(f"unlocked_cases = {len(measured['missed'])}")
    for name, (band, vctrl, kvco) in measured["lock"].items():
        case = linear_case(measured["pump"], network, kvco, vctrl)
        print(f"case_{name}_band = {band}")
        print(f"case_{name}_vctrl_v = {vctrl:.4f}")
        print(f"case_{name}_kvco_mhz_v = {kvco * 1e-6:.4g}")
        print(f"case_{name}_icp_ua = {case['icp'] * 1e6:.4g}")
        print(f"bandwidth_mhz = {case['unity'] * 1e-6:.4g}")
        print(f"phase_margin_deg = {case['margin']:.4g}")

    for bank, frequency in sorted(measured["ilfd"].items()):
        print(f"f_ilfd_bank{bank}_ghz = {frequency * 1e-9:.6g}")


def print_leakage(measured):
    network, pump = measured["network"], measured["pump"]
    capacitance = (sum(network["filter"][name] for name in ("c1", "c2", "c3"))
                   + network["c_port"] + pump_capacitance(pump))
    found = wake_figures.leakage_drift(measured["leakage"], capacitance, STANDBY)
    for level, currents in measured["leakage"].items():
        tag = round(level * 100)
        for block, current in currents.items():
            print(f"leak_{block}_{tag}_na = {current * 1e9:.3f}")
        print(f"leak_{tag}_na = {found['totals'][level] * 1e9:.3f}")
    print(f"leak_na = {found['worst'] * 1e9:.3f}")
    print(f"standby_drift_mv = {abs(found['drift']) * 1e3:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural loop from block runs at one corner.")
    parser.add_argument("--loop", action="store_true",
                        help="go on to the split run and compare the model with the transistors")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = env("SIGNOFF_CORNER")
        folder = Path(env("SIGNOFF_DIR"))
        if corner not in PRESETS:
            raise BenchError(f"no preset codes for corner {corner}")
        if args.loop:
            loop_bench(folder, corner)
            print(f"cpu_s = {child_cpu():.0f}")
            return 0
        # At the relock row's temperature the bench adds the standby leakage
        # and a standby and wake to each cold start. Where that temperature is
        # not the corner's own, only the relock figures are printed, since the
        # other rows are judged at the corner's own temperature.
        hot = float(env("SIGNOFF_TEMP")) == relock_temperature()
        moved = moved_temperature(corner)
        if moved and not hot:
            raise BenchError(f"{env('SIGNOFF_TEMP')} C is not the corner's own temperature, "
                             "and no row of this bench asks for it")
        write_spiceinit(folder)
        print("run: block measurements, schematic")
        measured = measure_blocks(folder, PRESETS[corner], cases=not moved)
        network = measured["network"]
        if hot:
            measured["leakage"] = standby_leakage(folder, PRESETS[corner], measured["lock"]["centre"][0])
            measured["wake_shift"] = vco_wake(folder, PRESETS[corner], PRESETS[corner]["band"], V_PRESET,
                                              measured["warm"])
        if not moved:
            print_blocks(measured)

        # COLD START AND RANDOM JITTER
        # The cold starts and the noise budget share two lanes. At the relock
        # row's temperature the first cold start goes on through a standby
        # and a wake for each of eight restart phases of the dividers, spread
        # over the reference period. The specification states random jitter
        # at the typical corner alone.
        phases = START_PHASES[:1] if moved else START_PHASES
        rtl = compile_rtl(folder)
        with ThreadPoolExecutor(2) as lanes:
            budget = None
            if corner == "tt" and not moved:
                band, vctrl, kvco = measured["lock"]["centre"]
                case = linear_case(measured["pump"], network, kvco, vctrl)
                budget = lanes.submit(noise.jitter_budget, folder / "noise", {
                    "icp": case["icp"], "kvco": kvco, "ndiv": N_DIV, "f_ref": F_REF, "vctrl": vctrl,
                    **network["filter"], "port": ((network["r_port"], network["c_port"]),),
                    "preset": dict(PRESETS[corner], band=band)})
            starts = [lanes.submit(coldstart, folder, measured, rtl, phase,
                                   RELOCK_PHASES if hot and phase == phases[0] else ())
                      for phase in phases]
            starts = [start.result() for start in starts]
            budget = budget and budget.result()

        if not moved:
            print("run: cold start, behavioural loop with the logic, model")
            for phase, start in zip(phases, starts):
                tag = round(phase * 100)
                print(f"coldstart_{tag}_pump_us = {start['enable'] * 1e6:.4g}")
                print(f"coldstart_{tag}_locked_us = {start['locked'] * 1e6:.4g}")
                print(f"coldstart_{tag}_band = {start['band']}")
                print(f"coldstart_{tag}_error_ps = {start['settled'] * 1e12:.3g}")
                print(f"coldstart_{tag}_drift_ps = {start['drift'] * 1e12:.3g}")
            print(f"coldstart_us = {max(start['settle'] for start in starts) * 1e6:.4g}")

        if hot:
            print_leakage(measured)
            shift = measured["wake_shift"]
            print("run: wake of the VCO with its loads from standby, schematic")
            print(f"wake_run_last_pct = {shift['last'] * 100:.4g}")
            print(f"wake_fit_final_pct = {shift['a'] * 100:.4g}")
            print(f"wake_fit_tau_ns = {shift['tau'] * 1e9:.4g}")
            print(f"wake_fit_rms_pct = {shift['rms'] * 100:.3g}")
            print(f"wake_offset_pct = {shift['offset'] * 100:.4g}")
            print(f"wake_slope_pct_us = {shift['slope'] * 1e-6 * 100:.4g}")
            print(f"run: cold start, then {len(RELOCK_PHASES)} times {STANDBY * 1e6:.0f} us of standby "
                  "and a wake, behavioural loop with the logic, model")
            wakes = starts[0]["wakes"]
            for phase, wake in zip(RELOCK_PHASES, wakes):
                tag = round(phase * 100)
                print(f"relock_{tag}_us = {wake['settle'] * 1e6:.4g}")
                print(f"relock_{tag}_droop_mv = {wake['droop'] * 1e3:.4g}")
                print(f"relock_{tag}_pump_us = {wake['enable'] * 1e6:.4g}")
                print(f"relock_{tag}_start_error_ps = {wake['start_error'] * 1e12:.4g}")
                print(f"relock_{tag}_locked_us = {wake['locked'] * 1e6:.4g}")
                print(f"relock_{tag}_error_ps = {wake['settled'] * 1e12:.3g}")
                print(f"relock_{tag}_drift_ps = {wake['drift'] * 1e12:.3g}")
            print(f"relock_us = {max(wake['settle'] for wake in wakes) * 1e6:.4g}")

        if budget:
            print("run: noise estimate from .noise at bias points and impulse sensitivity, model")
            for name, value in budget["sources"].items():
                print(f"jitter_{name}_fs = {value:.4g}")
            print(f"jitter_ps = {budget['jitter_ps']:.4g}")
        print(f"cpu_s = {child_cpu():.0f}")
    except (BenchError, noise.NoiseError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
