#!/usr/bin/env python3
import os
import sys

import numpy as np

OFFSETS_PS = [0, 5, -5, 10, -10, 30, -30, 100, -100]
WINDOW = (4.0e-9, 4.95e-9)  # third cycle, source edges at 4.2 ns
LATCH_READ = 4.95e-9       # after the clear at 3.05 ns and one more cycle


def fail(message):
    print("pfd.py: " + message, file=sys.stderr)
    sys.exit(1)


def load(picoseconds):
    name = "pfd_offset_%d.txt" % picoseconds
    try:
        with open(name) as handle:
            header = handle.readline().split()
        data = np.loadtxt(name, skiprows=1)
    except (OSError, ValueError) as error:
        fail("cannot read %s: %s" % (name, error))
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 1000:
        fail("%s is short or malformed" % name)
    return {key: data[:, i] for i, key in enumerate(header)}


def crossing(run, net, level, rising, start, stop):
    time, value = run["time"], run[net]
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    for i in index[:-1]:
        a, b = value[i] - level, value[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return time[i] + (time[i + 1] - time[i]) * a / (a - b)
    return None


def pulse(run, net, level):
    start = crossing(run, net, level, True, *WINDOW)
    if start is None:
        fail("no %s pulse in the third cycle" % net)
    end = crossing(run, net, level, False, start, WINDOW[1])
    if end is None:
        fail("%s does not fall in the third cycle" % net)
    inside = (run["time"] >= start) & (run["time"] <= end)
    return start, end, float(np.max(run[net][inside]))


def average(run, net, start, stop):
    inside = (run["time"] >= start) & (run["time"] <= stop)
    return float(np.trapezoid(run[net][inside], run["time"][inside]) / (stop - start))


os.chdir(os.environ.get("SIGNOFF_DIR", "."))
runs = {ps: load(ps) for ps in OFFSETS_PS}
supply = average(runs[0], "v(vddp)", 1e-9, 4.9e-9)
half = supply / 2

# PULSE WIDTHS
width_up, width_dn, peak = {}, {}, {}
edges = {}
for ps in OFFSETS_PS[:5]:
    up = pulse(runs[ps], "v(up)", half)
    dn = pulse(runs[ps], "v(dn)", half)
    width_up[ps] = up[1] - up[0]
    width_dn[ps] = dn[1] - dn[0]
    peak[ps] = min(up[2], dn[2])
    edges[ps] = (up, dn)

# ZERO OFFSET
zero = runs[0]
(up_rise, up_fall, _), (dn_rise, dn_fall, _) = edges[0]
reset_ps = 0.5 * (width_up[0] + width_dn[0]) * 1e12
skew_ps = max(abs(up_rise - dn_rise), abs(up_fall - dn_fall)) * 1e12
ref_rise = crossing(zero, "v(ref)", half, True, *WINDOW)
if ref_rise is None:
    fail("no ref edge in the third cycle")
delay_ps = (up_rise - ref_rise) * 1e12

complement = []
for net, bar, rise, fall in (("v(up)", "v(upb)", up_rise, up_fall), ("v(dn)", "v(dnb)", dn_rise, dn_fall)):
    bar_fall = crossing(zero, bar, half, False, WINDOW[0], WINDOW[1])
    bar_rise = crossing(zero, bar, half, True, bar_fall or WINDOW[0], WINDOW[1])
    if bar_fall is None or bar_rise is None:
        fail("no %s pulse in the third cycle" % bar)
    complement += [abs(bar_fall - rise), abs(bar_rise - fall)]
complement_ps = max(complement) * 1e12

# DEAD ZONE
order = [-10, -5, 0, 5, 10]
net_ps = [(width_up[ps] - width_dn[ps]) * 1e12 for ps in order]
slopes = [(net_ps[i + 1] - net_ps[i]) / (order[i + 1] - order[i]) for i in range(len(order) - 1)]
full_swing = min(peak.values()) > 0.9 * supply
dead_zone_ok = int(full_swing and min(slopes) > 0.5 and max(slopes) < 1.5)

# LOCK DETECTOR
def latched(ps):
    run = runs[ps]
    value = float(np.interp(LATCH_READ, run["time"], run["v(phase_bad)"]))
    return value > half

ld_late = int(latched(100))
ld_early = int(latched(-100))
ld_quiet = int(not (latched(0) or latched(30) or latched(-30)))

# POWER
period = (3.3e-9, 4.9e-9)
power_refbuf = -0.5 * average(zero, "i(vddb)", *period) * supply * 1e6
power_pfd = -average(zero, "i(vddp)", *period) * supply * 1e6
power_lockdet = -average(zero, "i(vddl)", *period) * supply * 1e6

for name, value in (
    ("reset_ps", reset_ps),
    ("dead_zone_ok", dead_zone_ok),
    ("dz_slope_min", min(slopes)),
    ("dz_slope_max", max(slopes)),
    ("up_dn_skew_ps", skew_ps),
    ("complement_skew_ps", complement_ps),
    ("pfd_delay_ps", delay_ps),
    ("ld_late_100", ld_late),
    ("ld_early_100", ld_early),
    ("ld_quiet", ld_quiet),
    ("power_refbuf_uw", power_refbuf),
    ("power_pfd_uw", power_pfd),
    ("power_lockdet_uw", power_lockdet),
):
    print("%s = %.6g" % (name, value))
