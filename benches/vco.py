import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402

CORNER = os.environ['SIGNOFF_CORNER']
VDD = float(os.environ['SIGNOFF_VDD'])
VDD25 = float(os.environ['SIGNOFF_VDD25'])
HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
ROOT = os.getcwd()
RUN = os.environ['SIGNOFF_DIR']
TARGET = 15.0e9
STOP = 2.2e-9
WINDOW = 1.0e-9  # start-up from the kick has settled by 0.8 ns
ILFD_CODES = PRESETS[CORNER]
ILFD_BITS = ' '.join(['vdd' if ILFD_CODES['ilfd_bank'] >> bit & 1 else '0' for bit in range(4)]
                     + ['vdd' if bit < ILFD_CODES['ilfd_tail'] else '0' for bit in range(6)])

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/coil.sp

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vcore vdd25 0 {{vdd25}}
Vbuffer vdd25b 0 {{vdd25}}
Vctrl vctrl 0 0.6
Ven en 0 {{vdd}}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0

* stand-in for the bias cell
Ivco 0 ibvco 50u
Ibuffer 0 ibbuf 50u

* VCO AND COIL
Xvco outp outn vctrl band0 band1 band2 band3 ibvco en vdd25 vdd 0 vco
Xcoil outp outn vdd25 0 coil l=0.45n q=10 f0=15g cox=5f

* ILFD AS THE LOAD, WITH ITS CODES AT THE CORNER
Iilfd 0 ibilfd 50u
Vbgilfd vbgs 0 0.6
Rbgilfd vbgs vbgilfd 68k
Xilfd outp outn div3p div3n ilfdct {ilfd_bits} ibilfd vbgilfd en vdd vdd25 0 ilfd
Xcoilfd div3p div3n ilfdct 0 coil l={ilfd_coil_l} q=10 f0=5g cox=10f

* BUFFER AND CLOCK TREE
Xbuffer outp outn bufp bufn ibbuf en vdd25b 0 buffer
* converter clock tree, outside the IP, 60 ohm and 100 fF a side
R1p bufp tree1p 20
C1p tree1p 0 33.3f
R2p tree1p tree2p 20
C2p tree2p 0 33.3f
R3p tree2p farp 20
C3p farp 0 33.3f
R1n bufn tree1n 20
C1n tree1n 0 33.3f
R2n tree1n tree2n 20
C2n tree2n 0 33.3f
R3n tree2n farn 20
C3n farn 0 33.3f

* start-up kick on the bases, because a kick across the coil sets a large initial coil current
.ic v(xvco.basep)=2.1 v(xvco.basen)=1.9
"""


def run_deck(name, points):
    """points: (temp or None, band, vctrl, tag); one ngspice run a point, each with its own deck and log"""
    results = []
    for number, (temp, band, vctrl, tag) in enumerate(points):
        lines = ['vco tuning, %s %d' % (name, number), CIRCUIT.format(header=HEADER, netlist=NETLIST, root=ROOT, ilfd_bits=ILFD_BITS,
                                                                 ilfd_coil_l=ILFD_COIL_L),
                 '.control', 'set num_threads=1', 'set wr_singlescale', 'option method=trap']
        if temp is not None:
            lines.append('option temp=%g' % temp)
        for bit in range(4):
            lines.append('alter Vb%d dc=%g' % (bit, VDD if band >> bit & 1 else 0))
        lines.append('alter Vctrl dc=%g' % vctrl)
        lines.append('tran 1.33p %g' % STOP)
        lines.append('wrdata %s %s' % (tag, ' '.join(PROBES)))
        lines += ['quit', '.endc', '.end']
        stem = '%s_%d' % (name, number)
        with open(os.path.join(RUN, stem + '.sp'), 'w') as handle:
            handle.write('\n'.join(lines) + '\n')
        result = subprocess.run(['ngspice', '-b', stem + '.sp'], cwd=RUN, capture_output=True, text=True)
        with open(os.path.join(RUN, stem + '.log'), 'w') as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.exit('ngspice failed on %s' % stem)
        results.append(measure(os.path.join(RUN, tag), band))
    return results


PROBES = ['v(outp)-v(outn)', 'v(outp)', 'v(outn)', 'v(xvco.emit)', 'v(farp)', 'v(farn)', 'i(Vcore)', 'i(Vbuffer)', 'i(Vdd)',
          'v(xvco.bankp0)', 'v(xvco.bankn0)', 'v(xvco.bankp3)', 'v(xvco.bankn3)', 'v(xvco.varp1)', 'v(xvco.varp2)', 'v(xvco.vgate1)', 'v(vdd)']


def lv_stress(data, band):
    """Largest voltage across a terminal pair of the bank switches and varactors."""
    worst = 0
    for bit, (p, n) in ((0, (10, 11)), (3, (12, 13))):
        gate = VDD if band >> bit & 1 else 0
        for column in (p, n):
            worst = max(worst, np.abs(data[:, column]).max(), np.abs(data[:, column] - gate).max())
        worst = max(worst, np.abs(data[:, p] - data[:, n]).max())
    for node, gate in ((14, 16), (15, 17)):
        worst = max(worst, np.abs(data[:, node]).max(), np.abs(data[:, node] - data[:, gate]).max())
    return worst


def measure(path, band):
    if not os.path.exists(path):
        sys.exit('no waveform ' + path)
    data = np.loadtxt(path)
    time, diff = data[:, 0], data[:, 1]
    keep = time >= WINDOW
    index = np.where((diff[:-1] < 0) & (diff[1:] >= 0) & keep[:-1])[0]
    if len(index) < 10:
        sys.exit('no steady oscillation in ' + path)
    cross = time[index] - diff[index] * (time[index + 1] - time[index]) / (diff[index + 1] - diff[index])
    span = slice(index[0], index[-1] + 1)
    seconds = cross[-1] - cross[0]

    def mean(column):
        return np.trapezoid(data[span, column], time[span]) / (time[span][-1] - time[span][0])

    outp, outn, emit = data[:, 2], data[:, 3], data[:, 4]
    return dict(
        f=(len(cross) - 1) / seconds,
        swing=(outp[keep].max() - outp[keep].min()) / 2,
        vce=max((outp - emit)[keep].max(), (outn - emit)[keep].max()),
        tree=min(data[keep, 5].max() - data[keep, 5].min(), data[keep, 6].max() - data[keep, 6].min()) / 2,
        core=-mean(7), buffer=-mean(8), logic=-mean(9), stress=lv_stress(data[keep], band))


def vctrl_at(vctrls, freqs, target=TARGET):
    """Piecewise-linear inverse of a tuning curve, extrapolated at the ends."""
    order = np.argsort(vctrls)
    v, f = np.asarray(vctrls)[order], np.asarray(freqs)[order]
    for k in range(len(v) - 1):
        if f[k] <= target <= f[k + 1] or k == len(v) - 2:
            return v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])


def say(name, value):
    if value is None or not np.isfinite(value):
        sys.exit('no value for ' + name)
    print('%s = %.6g' % (name, value))


# BANDS AT THE TUNING ENDS
points = [(None, band, vctrl, 'band%d_%.2f.txt' % (band, vctrl)) for band in range(16) for vctrl in (0.3, 0.6, 0.9)]
results = run_deck('bands', points)
rows = {(band, vctrl): r['f'] for (_, band, vctrl, _), r in zip(points, results)}
measures = list(results)
with open(os.path.join(RUN, 'vco_tuning.csv'), 'w') as handle:
    handle.write('band,vctrl,f_ghz\n')
    for (band, vctrl), f in sorted(rows.items()):
        handle.write('%d,%.3f,%.5f\n' % (band, vctrl, f / 1e9))

# LOCK WINDOW ON THE BAND NEAREST 15 GHZ
# the curves are S-shaped, so the two bands that the end points favour are both swept
window = [0.43, 0.515, 0.6, 0.685, 0.77]
ranked = sorted(range(16), key=lambda b: abs(vctrl_at([0.3, 0.9], [rows[b, 0.3], rows[b, 0.9]]) - 0.6))
sweeps = {}
for candidate in ranked[:2]:
    points = [(None, candidate, vctrl, 'window%d_%.3f.txt' % (candidate, vctrl)) for vctrl in window]
    sweeps[candidate] = run_deck('window%d' % candidate, points)
    measures += sweeps[candidate]
band = min(sweeps, key=lambda b: abs(vctrl_at(window, [r['f'] for r in sweeps[b]]) - 0.6))
results = sweeps[band]
curve = [r['f'] for r in results]
slopes = np.diff(curve) / np.diff(window)
vctrl15 = vctrl_at(window, curve)
segment = min(max(int(np.searchsorted(window, vctrl15)) - 1, 0), len(slopes) - 1)

# one secant step from the interpolated point
check = run_deck('exact', [(None, band, vctrl15, 'exact%d_a.txt' % band)])[0]
vctrl15 = vctrl15 + (TARGET - check['f']) / slopes[segment]
check = run_deck('exact', [(None, band, vctrl15, 'exact%d_b.txt' % band)])[0]
with open(os.path.join(RUN, 'vco_tuning.csv'), 'a') as handle:
    for candidate, swept in sorted(sweeps.items()):
        for vctrl, r in zip(window, swept):
            handle.write('%d,%.3f,%.5f\n' % (candidate, vctrl, r['f'] / 1e9))

# DRIFT WITH THE BAND HELD
drift = CORNER == 'tt'
if drift:
    near = [b for b in range(band - 2, band + 3) if 0 <= b < 16]
    sweep = [0.3, 0.6, 0.9]
    curves = {}
    for temp in (-40, 125):
        points = [(temp, b, vctrl, 't%d_band%d_%.2f.txt' % (temp, b, vctrl)) for b in near for vctrl in sweep]
        measured = run_deck('drift%d' % temp, points)
        for b in near:
            curves[temp, b] = [r['f'] for (_, pb, _, _), r in zip(points, measured) if pb == b]
    held = {}
    for chosen, other in ((-40, 125), (125, -40)):
        pick = min(near, key=lambda b: abs(vctrl_at(sweep, curves[chosen, b]) - 0.6))
        held[chosen] = (pick, vctrl_at(sweep, curves[other, pick]))

# FIGURES
allf = list(rows.values()) + curve
say('f_low_ghz', min(allf) / 1e9)
say('f_high_ghz', max(allf) / 1e9)
# a higher band code adds capacitance and lowers the frequency
say('overlap_min_mhz', min(rows[b + 1, 0.9] - rows[b, 0.3] for b in range(15)) / 1e6)
say('kvco_min_mhz_v', slopes.min() / 1e6)
say('kvco_max_mhz_v', slopes.max() / 1e6)
say('vce_peak_v', max(m['vce'] for m in measures))
say('tank_swing_v', min(m['swing'] for m in measures))
say('lv_stress_v', max(m['stress'] for m in measures))
say('buffer_swing_v', min(m['tree'] for m in measures))
centre = results[2]
say('vco_power_mw', (centre['core'] * VDD25 + centre['logic'] * VDD) * 1e3)
say('buffer_power_mw', centre['buffer'] * VDD25 * 1e3)
say('band_15ghz', band)
say('vctrl_15ghz_v', vctrl15)
say('f_check_ghz', check['f'] / 1e9)
say('kvco_15ghz_mhz_v', slopes[segment] / 1e6)
if drift:
    say('band_cold', held[-40][0])
    say('vctrl_cold_band_hot_v', held[-40][1])
    say('band_hot', held[125][0])
    say('vctrl_hot_band_cold_v', held[125][1])
