#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import edges  # noqa: E402

DECK = ROOT / "model" / "loop_behav.sp"
SOURCE = ROOT / "model" / "vco.va"

# PLANNED LOOP
NDIV = 24
FILTER = {"r1": 6.1e3, "c1": 80e-12, "c2": 0.2e-12, "r3": 1e3, "c3": 0.1e-12}
# VCO control port: each varactor group sits behind its own 19.6 k feed, one
# group of each size a side. The VCO's gain is shared among the feeds in
# proportion to their varactor capacitance.
CONTROL_PORT = ((19.6e3, 0.17e-12), (19.6e3, 0.17e-12), (19.6e3, 0.41e-12), (19.6e3, 0.41e-12))


# LINEAR MODEL
def transimpedance(f, r1, c1, c2, r3, c3, port=CONTROL_PORT):
    """vctrl per unit of pump current, from the nodal equations of the pump node and vctrl."""
    s = 2j * math.pi * f
    y_pump = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3
    y_vctrl = 1 / r3 + s * c3 + sum(s * c / (1 + s * r * c) for r, c in port)
    return (1 / r3) / (y_pump * y_vctrl - 1 / r3 ** 2)


def port_response(f, port=CONTROL_PORT):
    """Varactor voltage per unit of vctrl, weighted by each feed's share of the gain."""
    if not port:
        return 1.0
    s = 2j * math.pi * f
    total = sum(c for _, c in port)
    return sum(c / total / (1 + s * r * c) for r, c in port)


def open_loop_gain(f, icp, kvco, ndiv, r1, c1, c2, r3, c3, port=CONTROL_PORT):
    s = 2j * math.pi * f
    impedance = transimpedance(f, r1, c1, c2, r3, c3, port)
    return icp * kvco * impedance * port_response(f, port) / (ndiv * s)


def loop_margins(icp=200e-6, kvco=500e6, ndiv=NDIV, port=CONTROL_PORT, **filter_values):
    values = {**FILTER, **filter_values}

    def magnitude(f):
        return abs(open_loop_gain(f, icp, kvco, ndiv, port=port, **values))

    low, high = 1e3, 1e9
    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError("no unity-gain crossing between 1 kHz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(open_loop_gain(unity, icp, kvco, ndiv, port=port, **values)))
    return unity, margin


# DECK
def write_deck(path, values):
    text = DECK.read_text()
    for name, value in values.items():
        text, found = re.subn(rf"^\.param {name} = \S+", f".param {name} = {value:.9g}", text, flags=re.M)
        if found != 1:
            raise ValueError(f"{DECK}: no single .param {name}")
    path.write_text(text)


def build_model(osdi):
    if osdi.is_file() and osdi.stat().st_mtime >= SOURCE.stat().st_mtime:
        return
    osdi.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"openvaf failed on {SOURCE}\n{result.stdout}{result.stderr}")


def first_feedback_edge(f0, kvco, v0, vpre, tdiv):
    # The VCO starts at the top of its cycle, so rising crossing k is at
    # (k - 0.25) periods. The divider count starts to take crossing 12.
    f_start = f0 + kvco * (vpre - v0)
    return (NDIV // 2 - 0.25) / f_start + tdiv


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural loop settling from a phase step.")
    parser.add_argument("--f0", type=float, default=14.9975e9, help="VCO frequency at v0, Hz")
    parser.add_argument("--kvco", type=float, default=500e6, help="Hz/V")
    parser.add_argument("--v0", type=float, default=0.6, help="V")
    parser.add_argument("--icp", type=float, default=200e-6, help="A")
    parser.add_argument("--treset", type=float, default=120e-12, help="PFD reset delay, s")
    parser.add_argument("--tdiv", type=float, default=100e-12, help="divider delay, s")
    parser.add_argument("--vpre", type=float, default=0.6, help="vctrl preset, V")
    parser.add_argument("--start-error", type=float, default=150e-12, help="feedback lateness at the first reference edge, s")
    parser.add_argument("--stop", type=float, default=1e-6, help="s")
    parser.add_argument("--max-step", type=float, default=0.5e-12, help="s")
    parser.add_argument("--band", type=float, default=2e-12, help="settling band, s")
    for name, value in FILTER.items():
        parser.add_argument(f"--{name}", type=float, default=value, help="loop filter, ohm or F")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "model" / "loop")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "vco.osdi")
    args = parser.parse_args(argv)

    filter_values = {name: getattr(args, name) for name in FILTER}
    unity, margin = loop_margins(args.icp, args.kvco, **filter_values)
    print(f"bandwidth_mhz = {unity / 1e6:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")

    t_fb = first_feedback_edge(args.f0, args.kvco, args.v0, args.vpre, args.tdiv)
    tref = t_fb - args.start_error
    if tref < 20e-12:
        print("loop: start error leaves the first reference edge before t = 0", file=sys.stderr)
        return 1

    # RUN
    run = args.run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        build_model(args.osdi.resolve())
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    link = run / "vco.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(args.osdi.resolve())
    wave = run / "loop.txt"
    wave.unlink(missing_ok=True)
    # Trapezoidal integration turns the quadrature pair by 2 atan(wh/2) a step
    # instead of wh, so the VCO runs slow by (wh)^2/12 (2.8 MHz at 15 GHz and
    # 0.5 ps). f0 and kvco are raised by that factor to lock at the planned vctrl.
    slow = (2 * math.pi * args.f0 * args.max_step) ** 2 / 12
    write_deck(run / "loop.sp", {
        "f0": args.f0 / (1 - slow), "kvco": args.kvco / (1 - slow), "v0": args.v0, "icp": args.icp,
        "treset": args.treset, "tdiv": args.tdiv, "vpre": args.vpre, "tref": tref,
        "tstop": args.stop, "tmax": args.max_step, **filter_values,
    })

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (run / "loop.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        print(f"loop: ngspice exit {result.returncode}, see {run / 'loop.log'}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        data = edges.read_wrdata(wave)
        if data["time"][-1] < 0.999 * args.stop:
            raise ValueError(f"run ends at {data['time'][-1]:.4g} s, before {args.stop:g} s")
        figures, errors = edges.measure(data, "ref", "fb", "vctrl", ["vco"])
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    tail = data["time"] >= errors[-10][0]
    print(f"vctrl_lock_v = {float(data['vctrl'][tail].mean()):.4g}")
    print(f"cpu_s = {cpu:.3g}")

    try:
        settle = edges.settle_time(errors, args.band)
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
