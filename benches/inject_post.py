import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phasor

INPUT_HZ = 15.1e9
PERIODS = 20
MIN_INJECTION_A = 1e-6
COLUMNS = ["m1a", "m1b", "m2", "m4", "m3a", "m3b", "ref_m1a", "ref_m1b", "ref_m2", "ref_m4",
           "outp", "outn", "cm", "ref_cm"]


def sign(value):
    return 1.0 if value >= 0 else -1.0


def locked_frequency(time, differential, frequency, periods):
    start = time[-1] - periods / frequency
    crossings = []
    for k in range(1, len(time)):
        if time[k - 1] >= start and differential[k - 1] < 0 <= differential[k]:
            fraction = -differential[k - 1] / (differential[k] - differential[k - 1])
            crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    if len(crossings) < periods // 2:
        raise SystemExit(f"the output crosses zero {len(crossings)} times in {periods} periods")
    measured = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    # the phasors mean nothing unless the divider holds exactly fin/3
    if abs(measured / frequency - 1) > 5e-4:
        raise SystemExit(f"not locked: {measured / 1e9:.4f} GHz against {frequency / 1e9:.4f} GHz")
    return measured


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = phasor.read_columns(folder / "inject_currents.txt", COLUMNS)
    time = data["time"]
    outp, outn = data["outp"], data["outn"]

    # signed currents delivered into the tank, (into outp - into outn) / 2
    def floating(prefix, cm):
        return [(b * sign(n - c) - a * sign(p - c)) / 2
                for a, b, p, n, c in zip(data[prefix + "m1a"], data[prefix + "m1b"], outp, outn, data[cm])]

    def direct(prefix):
        return [-i * sign(p - n) for i, p, n in zip(data[prefix + "m2"], outp, outn)]

    # the pair steers the tail's input-driven part into the tank
    steering = [(b - a) / (a + b) if a + b > 0 else 0.0 for a, b in zip(data["m3a"], data["m3b"])]

    injection = {
        "m1": [x - y for x, y in zip(floating("", "cm"), floating("ref_", "ref_cm"))],
        "m2": [x - y for x, y in zip(direct(""), direct("ref_"))],
        "m4": [(x - y) * s / 2 for x, y, s in zip(data["m4"], data["ref_m4"], steering)],
    }

    frequency = INPUT_HZ / 3
    locked_frequency(time, [p - n for p, n in zip(outp, outn)], frequency, PERIODS)
    phasors = {name: phasor.fundamental(time, wave, frequency, PERIODS) for name, wave in injection.items()}
    output = phasor.fundamental(time, [p - n for p, n in zip(outp, outn)], frequency, PERIODS)

    for name, value in phasors.items():
        print(f"i_{name}_ua = {abs(value) * 1e6:.2f}")

    # An injector whose gate follows a node that the reference copy also sees
    # (ct, say) shows no input-dependent current, and the angle of that residue
    # is numerical noise. A missing path cannot line up, so it counts as the
    # widest spread.
    if any(abs(value) < MIN_INJECTION_A for value in phasors.values()):
        print("spread_deg = 180.00")
    else:
        print(f"spread_deg = {phasor.spread_deg(phasors.values()):.2f}")

    for name, value in phasors.items():
        relative = math.degrees(cmath.phase(value / output))
        print(f"{name}_to_output_deg = {relative:.1f}")


if __name__ == "__main__":
    main()
