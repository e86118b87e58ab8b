import os
import sys

import numpy as np

# LOAD
run_dir = os.environ.get('SIGNOFF_DIR', '.')
path = os.path.join(run_dir, 'divider.txt')
with open(path) as handle:
    names = handle.readline().split()
data = np.loadtxt(path, skiprows=1)
if data.ndim != 2 or data.shape[0] < 1000 or data.shape[1] != len(names):
    sys.exit('divider.txt is short or malformed')
vdd = float(os.environ['SIGNOFF_VDD'])
t = data[:, 0]


def wave(name):
    return data[:, names.index(name)]


def crossings(y, level, edge):
    above = (y > level).astype(int)
    step = np.diff(above)
    index = np.where(step == 1)[0] if edge == 'rise' else np.where(step == -1)[0] if edge == 'fall' else np.where(step != 0)[0]
    return t[index] + (level - y[index]) / (y[index + 1] - y[index]) * (t[index + 1] - t[index])


def period(edges, start, stop):
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 3:
        sys.exit('too few edges between %g and %g s' % (start, stop))
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def cycles_per_cycle(fast, slow, start, stop):
    slow = slow[(slow > start) & (slow < stop)]
    if len(slow) < 3:
        sys.exit('too few edges between %g and %g s' % (start, stop))
    counts = [np.sum((fast >= a) & (fast < b)) for a, b in zip(slow[:-1], slow[1:])]
    return np.mean(counts)


def latest_before(edges, when):
    earlier = edges[edges < when]
    if not len(earlier):
        sys.exit('no edge before %g s' % when)
    return earlier[-1]


half = vdd / 2
window = (30e-9, 50e-9)
vin = wave('v(inp)') - wave('v(inn)')
stage1 = wave('v(d1p)') - wave('v(d1n)')
stage2 = wave('v(d2p)') - wave('v(d2n)')
ck125 = wave('v(ck125)')
fb = wave('v(fb)')

# FREQUENCIES
fb_rise = crossings(fb, half, 'rise')
t_fb = period(fb_rise, *window)
ratio = cycles_per_cycle(crossings(vin, 0, 'rise'), fb_rise, *window)

# DUTY CYCLE
ck_rise = crossings(ck125, half, 'rise')
ck_fall = crossings(ck125, half, 'fall')
rises = ck_rise[(ck_rise > window[0]) & (ck_rise < window[1])]
highs = [ck_fall[ck_fall > r][0] - r for r in rises[:-1]]
t_ck = period(ck_rise, *window)
duty = 100 * np.mean(highs) / t_ck

# PRESCALER
q2_rise = crossings(wave('v(q2)'), half, 'rise')
prescaler_ratio = cycles_per_cycle(fb_rise, q2_rise, 2e-9, window[1])

# GATE
# Every edge of the gated clock must move the count by one, including across both stops.
gated = wave('v(xpre.x1.ck)')
codes = sum((wave('v(q%d)' % bit) > half).astype(int) << bit for bit in range(3))
gate_rise = crossings(gated, half, 'rise')
gate_fall = crossings(gated, half, 'fall')
enable = wave('v(pre_en)')
stop_start = crossings(enable, half, 'fall')
stop_end = crossings(enable, half, 'rise')
checks = {}
checks['two stops'] = len(stop_start) == 2 and len(stop_end) == 2
checks['full swing'] = len(crossings(gated, 0.2 * vdd, 'rise')) == len(gate_rise) == len(crossings(gated, 0.8 * vdd, 'rise'))
# The first fb cycles are short while the chain starts, so they are left out.
counted = gate_rise[gate_rise > 3e-9]
widths = [gate_fall[gate_fall > r][0] - r for r in counted[:-1]]
checks['no runt'] = min(widths) > 0.35 * t_fb
offsets = set()
for k, edge in enumerate(counted[1:], start=1):
    sample = np.searchsorted(t, edge - 0.15e-9)
    offsets.add((codes[sample] - k) % 8)
checks['count'] = len(offsets) == 1
for stop, (begin, end) in enumerate(zip(stop_start, stop_end)):
    steady = (t > begin + 2 * t_fb) & (t < end)
    checks['stop %d clock low' % stop] = gated[steady].max() < 0.1 * vdd
    for bit in range(3):
        level = wave('v(q%d)' % bit)[steady]
        checks['stop %d q%d held' % (stop, bit)] = level.max() - level.min() < 0.05 * vdd
        checks['stop %d q%d at a rail' % (stop, bit)] = level.min() > 0.9 * vdd or level.max() < 0.1 * vdd
    checks['stop %d restart' % stop] = np.sum((gate_rise > end) & (gate_rise < end + 8 * t_fb)) >= 6
for name, passed in checks.items():
    if not passed:
        print('gate check failed: %s' % name, file=sys.stderr)
gate_ok = int(all(checks.values()))

# DELAY
# Each stage is traced back to the last transition at its input.
in_edges = crossings(vin, 0, 'any')
stage1_edges = crossings(stage1, 0, 'any')
stage2_edges = crossings(stage2, 0, 'any')
delays = []
for edge in fb_rise[(fb_rise > window[0]) & (fb_rise < window[1])]:
    source = latest_before(ck_rise, edge)
    source = latest_before(stage2_edges, source)
    source = latest_before(stage1_edges, source)
    source = latest_before(in_edges, source)
    delays.append(edge - source)

# POWER
running = (t > window[0]) & (t < window[1])
blocks = ['div1', 'div2', 'conv', 'tspc', 'prescaler']
power = {}
for number, block in enumerate(blocks, start=1):
    current = wave('i(Vdd%d)' % number)[running]
    power[block] = -np.trapezoid(current, t[running]) / (t[running][-1] - t[running][0]) * vdd * 1e3

print('ratio = %.4f' % ratio)
print('fb_freq_mhz = %.3f' % (1e-6 / t_fb))
print('duty_pct = %.2f' % duty)
print('prescaler_ratio = %.4f' % prescaler_ratio)
print('gate_ok = %d' % gate_ok)
print('delay_ps = %.1f' % (1e12 * np.mean(delays)))
for block in blocks:
    print('power_%s_mw = %.3f' % (block, power[block]))
print('div_power_mw = %.3f' % sum(power.values()))
