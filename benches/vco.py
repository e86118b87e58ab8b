import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402
from measure import ilfd, tuning  # noqa: E402

FULL = '--full' in sys.argv[1:]

CORNER = os.environ['SIGNOFF_CORNER']
VDD = float(os.environ['SIGNOFF_VDD'])
VDD25 = float(os.environ['SIGNOFF_VDD25'])
TEMP = float(os.environ['SIGNOFF_TEMP'])
HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
ROOT = os.getcwd()
RUN = os.environ['SIGNOFF_DIR']

TARGET = 15.0e9
STEP = 1.33e-12
# The ILFD at the corner's codes free-runs beside some bands, and its beat moves the VCO by up to
# 30 MHz from one 0.6 ns window to the next (slow, band 3, 125 C). A 1.2 ns window leaves about
# 5 MHz of it. KVCO is taken with the ILFD disabled, so that its pulling stays out of the slopes.
STOP = 2.0e-9
# The swing has settled by 0.7 ns after the base kick. At slow, band 4 and 0.6 V the window to 2 ns
# reads 3.4 MHz below the mean over 10 ns, which the figures carry.
WINDOW = 0.8e-9
TAU_THERMAL = 5.2e-9  # rth * cth of npn13G2 with Nx=4
THERMAL_LIMIT = 1.0  # K still to come after a run, about 1 MHz
RISE_GUESS = 5.0  # K, settled self-heating of each core device at tt
TEMPS = (-40.0, 125.0)
PRESET = 0.6
LOCK_WINDOW = [0.43, 0.515, 0.6, 0.685, 0.77]
COUNT_ERROR = 15e6  # one feedback cycle of the 128-cycle band count, at the output
OUTPUT_RANGE = (14.7e9, 15.3e9)
SERVED_RANGE = (14.5e9, 15.5e9)  # output range with a band step of margin
BANDS = 16
# The pump's up leg pulls vctrl towards vdd, and the wake has taken it past 1.1 V, so the
# stress is swept up to the rail.
STRESS_VCTRLS = list(np.linspace(0.9, VDD, 4)[1:])
ILFD_CODES = PRESETS[CORNER]
ILFD_BANK = ['vdd' if ILFD_CODES['ilfd_bank'] >> bit & 1 else '0' for bit in range(4)]
ILFD_ON = ' '.join(ILFD_BANK + ['vdd' if bit < ILFD_CODES['ilfd_tail'] else '0' for bit in range(6)])
ILFD_OFF = ' '.join(ILFD_BANK + ['0'] * 6)

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/coil.sp

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vcore vdd25 0 {{vdd25}}
Vbuffer vdd25b 0 {{vdd25}}
Vctrl vctrl 0 dc 0.6 ac 1
Ven en 0 {{vdd}}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0

* BIAS, ON ITS OWN SUPPLY SO THAT THE VCO'S POWER LEAVES IT OUT
Vbias vddbias 0 {{vdd}}
Xbias vbg ibvco ibbuf ibilfd ibpd ibdiv1 ibdiv2 ibvar ibtune vddbias 0 bias

* VCO AND COIL
Xvco outp outn vctrl band0 band1 band2 band3 ibvco ibvar ibtune en en vdd25 vdd 0 vco
Xcoil outp outn vdd25 0 coil l=0.45n q=10 f0=15g cox=5f

* ILFD AS THE LOAD, WITH ITS CODES AT THE CORNER
* Disabled, its main tail and tail units are off while its tank and injectors still load the VCO.
Vilfd vddilfd 0 {{vdd}}
Vilfd25 vdd25ilfd 0 {{vdd25}}
Vilfden ilfden 0 {ilfd_en}
Xilfd outp outn div3p div3n ilfdct {ilfd_bits} ibilfd vbg ilfden vddilfd vdd25ilfd 0 ilfd
Xcoilfd div3p div3n ilfdct 0 coil l={ilfd_coil_l} q=10 f0=5g cox=10f

* BUFFER AND CLOCK TREE
Xbuffer outp outn bufp bufn ibbuf en vdd25b vdd 0 buffer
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
"""

# Bases take the start-up kick, because a kick across the coil sets a large coil current.
# Both HBTs start at their settled self-heating, since the operating point with the kick
# puts the whole tail through one of them and the thermal node then needs several 5 ns
# time constants to settle.
KICK = '.ic v(xvco.basep)={base_p} v(xvco.basen)={base_n} v(xvco.xq1.t)={rise} v(xvco.xq2.t)={rise}'

PROBES = ['v(outp)-v(outn)', 'v(outp)', 'v(outn)', 'v(xvco.emit)', 'v(farp)', 'v(farn)', 'i(Vcore)', 'i(Vbuffer)',
          'i(Vdd)', 'v(xvco.xq1.t)', 'v(xvco.xq2.t)', 'v(vdd)', 'v(xvco.vtune)', 'v(xvco.vcomp)',
          'v(xilfd.gp)', 'v(xilfd.gn)']
PROBES += ['v(xvco.var%s%d)' % (side, group) for group in (1, 2, 3) for side in 'pn']
PROBES += ['v(xvco.bankp%d)' % bit for bit in range(4)] + ['v(xvco.bankn%d)' % bit for bit in range(4)]
COLUMN = {name: index + 1 for index, name in enumerate(PROBES)}

thermal = {}
records = []
counter = [0]


def deck_text(title, temp, band, vctrl, analysis, loaded=True):
    lines = [title, CIRCUIT.format(header=HEADER, netlist=NETLIST, root=ROOT, ilfd_coil_l=ILFD_COIL_L,
                                   ilfd_bits=ILFD_ON if loaded else ILFD_OFF,
                                   ilfd_en='{vdd}' if loaded else '0')]
    lines += analysis[0]
    lines += ['.control', 'set num_threads=1', 'set wr_singlescale', 'option method=trap', 'option temp=%g' % temp]
    for bit in range(4):
        lines.append('alter Vb%d dc=%g' % (bit, VDD if band >> bit & 1 else 0))
    lines.append('alter Vctrl dc=%g' % vctrl)
    lines += analysis[1]
    lines += ['quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def ngspice(stem, text):
    with open(os.path.join(RUN, stem + '.sp'), 'w') as handle:
        handle.write(text)
    result = subprocess.run(['ngspice', '-b', stem + '.sp'], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, stem + '.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit('ngspice failed on %s' % stem)


def point(temp, band, vctrl, loaded=True):
    """Oscillator at one temperature, band and vctrl; reruns until self-heating has settled."""
    rise = thermal.get((temp, band), thermal.get(temp, RISE_GUESS))
    base = 0.83 * VDD25
    for attempt in range(3):
        counter[0] += 1
        stem = 'p%03d' % counter[0]
        kick = KICK.format(base_p=base + 0.025, base_n=base - 0.175, rise='%.3f' % rise)
        analysis = ([kick], ['tran %g %g' % (STEP, STOP), 'wrdata %s.txt %s' % (stem, ' '.join(PROBES))])
        ngspice(stem, deck_text('vco tuning %s' % stem, temp, band, vctrl, analysis, loaded))
        result = measure(os.path.join(RUN, stem + '.txt'), band)
        left = result['settled'] - rise
        if abs(left) <= THERMAL_LIMIT:
            break
        rise = result['settled']
    else:
        sys.exit('self-heating still moving %.2f K at %g C, band %d, %.3f V' % (left, temp, band, vctrl))
    thermal[temp] = thermal[temp, band] = result['settled']
    result.update(temp=temp, band=band, vctrl=vctrl, left=left, stem=stem, loaded=loaded)
    records.append(result)
    return result


def lv_stress(data, band):
    """Largest voltage across a terminal pair of a bank switch or a varactor, with the device named."""
    worst = (0.0, '')

    def check(value, name):
        nonlocal worst
        if value > worst[0]:
            worst = (value, name)

    vdd = data[:, COLUMN['v(vdd)']]
    for bit in range(4):
        gate = vdd if band >> bit & 1 else 0 * vdd
        drain, source = data[:, COLUMN['v(xvco.bankp%d)' % bit]], data[:, COLUMN['v(xvco.bankn%d)' % bit]]
        for node in (drain, source):
            check(np.abs(node).max(), 'MB%d to bulk' % bit)
            check(np.abs(node - gate).max(), 'MB%d gate' % bit)
        check(np.abs(drain - source).max(), 'MB%d drain to source' % bit)
    for group, node in ((1, 'vtune'), (2, 'vtune'), (3, 'vcomp')):
        gate = data[:, COLUMN['v(xvco.%s)' % node]]
        check(np.abs(gate).max(), 'MV%d gate to bulk' % group)
        for side in 'pn':
            channel = data[:, COLUMN['v(xvco.var%s%d)' % (side, group)]]
            check(np.abs(channel).max(), 'MV%d channel to bulk' % group)
            check(np.abs(gate - channel).max(), 'MV%d gate to channel' % group)
    return worst


def measure(path, band):
    if not os.path.exists(path):
        sys.exit('no waveform ' + path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(PROBES) + 1 or not np.isfinite(data).all():
        sys.exit('garbled waveform ' + path)
    time = data[:, 0]
    keep = time >= WINDOW
    try:
        f = tuning.frequency(time, data[:, 1], WINDOW)
        # the input tone alone, without the ILFD's output feedthrough onto the gates
        gates = [ilfd.tone(time, data[:, COLUMN['v(xilfd.g%s)' % side]], f, WINDOW) for side in 'pn']
    except ValueError as error:
        sys.exit('no steady oscillation in %s: %s' % (path, error))

    def mean(name):
        return np.trapezoid(data[keep, COLUMN[name]], time[keep]) / (time[keep][-1] - time[keep][0])

    def column(name):
        return data[keep, COLUMN[name]]

    heat = (column('v(xvco.xq1.t)') + column('v(xvco.xq2.t)')) / 2
    outp, outn, emit = column('v(outp)'), column('v(outn)'), column('v(xvco.emit)')
    farp, farn = column('v(farp)'), column('v(farn)')
    stress, device = lv_stress(data[keep], band)
    return dict(
        f=f, gate=min(gates),
        swing=(outp.max() - outp.min()) / 2,
        vce=max((outp - emit).max(), (outn - emit).max()),
        tree=min(farp.max() - farp.min(), farn.max() - farn.min()) / 2,
        core=-mean('i(Vcore)'), buffer=-mean('i(Vbuffer)'), logic=-mean('i(Vdd)'),
        stress=stress, device=device, settled=tuning.settled_rise(time[keep], heat, TAU_THERMAL),
        vtune=mean('v(xvco.vtune)'), vcomp=mean('v(xvco.vcomp)'))


def control_port(band):
    """Small-signal network from vctrl into the varactors at the lock point, tail current flowing."""
    analysis = ([], ['op', 'ac dec 20 1e6 1e10',
                     'wrdata control.txt real(v(xvco.varp1)) imag(v(xvco.varp1)) real(v(xvco.varp2)) '
                     'imag(v(xvco.varp2)) real(i(Vctrl)) imag(i(Vctrl))'])
    ngspice('control', deck_text('vco control port', TEMP, band, PRESET, analysis))
    path = os.path.join(RUN, 'control.txt')
    if not os.path.exists(path):
        sys.exit('no control-port response')
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 7 or not np.isfinite(data).all():
        sys.exit('garbled control-port response')
    frequency = data[:, 0]
    group1 = data[:, 1] + 1j * data[:, 2]
    group2 = data[:, 3] + 1j * data[:, 4]
    admittance = -(data[:, 5] + 1j * data[:, 6])
    low = 0
    omega = 2 * np.pi * frequency[low]
    # a first-order lag per group: its phase at 1 MHz gives R*C of that group
    tau1 = np.tan(-np.angle(group1[low])) / omega
    tau2 = np.tan(-np.angle(group2[low])) / omega
    total = admittance[low].imag / omega
    if min(tau1, tau2, total) <= 0:
        sys.exit('control-port response has the wrong sign')
    resistance = 2 * (tau1 + tau2) / total
    # the -3 dB point of the slower group, read from the sweep itself
    magnitude = np.abs(group2)
    below = np.where(magnitude < 1 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        sys.exit('control-port pole outside the sweep')
    k = below[0]
    ratio = (np.log(1 / np.sqrt(2)) - np.log(magnitude[k - 1])) / (np.log(magnitude[k]) - np.log(magnitude[k - 1]))
    pole = np.exp(np.log(frequency[k - 1]) + ratio * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return dict(r=resistance, c1=tau1 / resistance, c2=tau2 / resistance, total=total, pole=pole)


def say(name, value):
    if value is None or not np.isfinite(value):
        sys.exit('no value for ' + name)
    print('%s = %.6g' % (name, value))


def vctrl_at(vctrls, freqs, target):
    try:
        return tuning.vctrl_at(vctrls, freqs, target)
    except ValueError as error:
        sys.exit('tuning curve %s: %s' % (list(np.round(np.asarray(freqs) / 1e6, 1)), error))


# BANDS AT THE TUNING ENDS
# CI sweeps the bands around the output range, walking out from the corner's calibrated band,
# and the two end bands. The full sweep takes every band.
ends = {}


def band_middle(b):
    for vctrl in (0.3, 0.9):
        if (b, vctrl) not in ends:
            ends[b, vctrl] = point(TEMP, b, vctrl)['f']
    return (ends[b, 0.3] + ends[b, 0.9]) / 2


if FULL:
    swept = list(range(BANDS))
else:
    swept = tuning.bands_around(band_middle, PRESETS[CORNER]['band'], *SERVED_RANGE, BANDS)
    swept = sorted(set(swept) | {0, BANDS - 1})
middle = {b: band_middle(b) for b in swept}
pairs = [b for b in swept if b + 1 in middle]
with open(os.path.join(RUN, 'vco_tuning.csv'), 'w') as handle:
    handle.write('band,vctrl,f_ghz\n')
    for (b, vctrl), f in sorted(ends.items()):
        handle.write('%d,%.3f,%.5f\n' % (b, vctrl, f / 1e9))

# PRESET POINT OF THE BANDS NEAR THE OUTPUT RANGE
near = [b for b in swept if OUTPUT_RANGE[0] - 0.17e9 <= middle[b] <= OUTPUT_RANGE[1] + 0.17e9]
preset = {TEMP: {b: point(TEMP, b, PRESET) for b in near}}

# KVCO OVER THE LOCK WINDOW, ILFD DISABLED
# At fixed codes the ILFD pulls the VCO by a different amount at each point, and beats with it
# where it free-runs, so the slopes are taken on the band nearest 15 GHz with the ILFD disabled.
band = min(near, key=lambda b: abs(preset[TEMP][b]['f'] - TARGET))
lock_points = [point(TEMP, band, vctrl, loaded=False) for vctrl in LOCK_WINDOW]
curve = [sample['f'] for sample in lock_points]
slopes = np.diff(curve) / np.diff(LOCK_WINDOW)
# Disabled, the ILFD's outputs fall to about 0.1 V, so its injectors' channels stay fully on and
# load the tank more (172 MHz lower at tt). The lock point is read from the band's loaded curve.
vctrl15 = vctrl_at([0.3, PRESET, 0.9], [ends[band, 0.3], preset[TEMP][band]['f'], ends[band, 0.9]], TARGET)
segment = min(max(int(np.searchsorted(LOCK_WINDOW, vctrl15)) - 1, 0), len(slopes) - 1)
load_shift = preset[TEMP][band]['f'] - lock_points[LOCK_WINDOW.index(PRESET)]['f']
with open(os.path.join(RUN, 'vco_kvco.csv'), 'w') as handle:
    handle.write('band,vctrl,f_ghz\n')
    for vctrl, f in zip(LOCK_WINDOW, curve):
        handle.write('%d,%.3f,%.5f\n' % (band, vctrl, f / 1e9))

# DRIFT WITH THE BAND HELD
# The band search runs at one temperature end and the loop then locks at the other. At each end
# the preset point is measured, and the tuning ends at the corner temperature are moved by the
# same shift. The extreme landings are then measured at their estimated vctrl and corrected by
# one secant step along that curve.
for temp in TEMPS:
    if temp not in preset:
        preset[temp] = {b: point(temp, b, PRESET) for b in near}


def shifted_curve(temp, b):
    shift = preset[temp][b]['f'] - preset[TEMP][b]['f']
    return [0.3, PRESET, 0.9], [ends[b, 0.3] + shift, preset[temp][b]['f'], ends[b, 0.9] + shift]


drift = {}
for chosen, locked in ((TEMPS[0], TEMPS[1]), (TEMPS[1], TEMPS[0])):
    # the bands just outside those swept take an estimate, and must never be a landing
    candidates = {b: preset[chosen][b]['f'] for b in near}
    outside = {}
    for edge, neighbour in ((near[0], near[0] - 1), (near[-1], near[-1] + 1)):
        if 0 <= neighbour < BANDS:
            if neighbour not in middle:
                sys.exit('band %d beside the output range was not swept' % neighbour)
            outside[neighbour] = middle[neighbour] + candidates[edge] - middle[edge]
    landings = tuning.search_landings({**candidates, **outside}, *OUTPUT_RANGE, COUNT_ERROR)
    if any(b in outside for b, _, _ in landings):
        sys.exit('band search may land outside the bands swept at %g C' % chosen)
    worst = []
    for b, low, high in landings:
        sweep, freqs = shifted_curve(locked, b)
        worst.append((vctrl_at(sweep, freqs, low), b, low))
        worst.append((vctrl_at(sweep, freqs, high), b, high))
    extremes = []
    for estimate, b, target in (min(worst), max(worst)):
        vctrl = float(np.clip(estimate, 0.2, 1.0))
        measured = point(locked, b, vctrl)['f']
        sweep, freqs = shifted_curve(locked, b)
        segment_index = 0 if vctrl < PRESET else 1
        slope = (freqs[segment_index + 1] - freqs[segment_index]) / (sweep[segment_index + 1] - sweep[segment_index])
        if slope <= 0:
            sys.exit('tuning curve of band %d at %g C does not rise' % (b, locked))
        extremes.append((vctrl + (target - measured) / slope, b, target, vctrl, measured))
    drift[chosen] = extremes

# STRESS UP TO THE PUMP'S RAIL
# The varactor channels carry vctrl and their share of the swing, so the band that is worst at
# 0.9 V is taken on to the corner's vdd.
top_points = [r for r in records if r['loaded'] and r['temp'] == TEMP and r['vctrl'] == 0.9]
stress_band = max(top_points, key=lambda r: r['stress'])['band']
for vctrl in STRESS_VCTRLS:
    point(TEMP, stress_band, vctrl)

# GATE DRIVE OF THE ILFD
# Every tuning point at the corner temperature that lies in the output range, so each band that
# serves the range is taken where it serves it.
drive = [r for r in records if r['loaded'] and r['temp'] == TEMP and r['vctrl'] <= 0.9
         and OUTPUT_RANGE[0] <= r['f'] <= OUTPUT_RANGE[1]]
if not drive:
    sys.exit('no tuning point in the output range')
weakest = min(drive, key=lambda r: r['gate'])

# CONTROL PORT
network = control_port(band)

# FIGURES
loaded = [r for r in records if r['loaded']]
say('f_low_ghz', min(ends.values()) / 1e9)
say('f_high_ghz', max(ends.values()) / 1e9)
# a higher band code adds capacitance and lowers the frequency
say('overlap_min_mhz', min(ends[b + 1, 0.9] - ends[b, 0.3] for b in pairs) / 1e6)
# Equal capacitance steps scale with f cubed, so the steps are compared among the bands that serve
# the output range at this corner, and over the whole bank in the full sweep for information.
steps = {b: [ends[b, vctrl] - ends[b + 1, vctrl] for vctrl in (0.3, 0.9)] for b in pairs}
serving = [b for b in pairs if SERVED_RANGE[0] <= middle[b + 1] and middle[b] <= SERVED_RANGE[1]]
used = [step for b in serving for step in steps[b]]
say('band_step_min_mhz', min(used) / 1e6)
say('band_step_max_mhz', max(used) / 1e6)
say('band_step_ratio', max(used) / min(used))
if FULL:
    every = [step for b in pairs for step in steps[b]]
    say('band_step_ratio_all', max(every) / min(every))
say('kvco_min_mhz_v', slopes.min() / 1e6)
say('kvco_max_mhz_v', slopes.max() / 1e6)
say('kvco_spread_pct', tuning.kvco_spread_pct(slopes))
say('ilfd_load_shift_mhz', load_shift / 1e6)
say('vce_peak_v', max(r['vce'] for r in loaded))
say('tank_swing_v', min(r['swing'] for r in loaded))
stressed = max(loaded, key=lambda r: r['stress'])
say('lv_stress_v', stressed['stress'])
say('lv_stress_vctrl_v', stressed['vctrl'])
say('lv_stress_band', stressed['band'])
say('gate_amp_min_v', weakest['gate'])
say('gate_tank_swing_v', weakest['swing'])
say('gate_band', weakest['band'])
say('gate_vctrl_v', weakest['vctrl'])
say('gate_f_ghz', weakest['f'] / 1e9)
say('buffer_swing_v', min(r['tree'] for r in loaded))
middle_point = preset[TEMP][band]
say('vco_power_mw', (middle_point['core'] * VDD25 + middle_point['logic'] * VDD) * 1e3)
say('buffer_power_mw', middle_point['buffer'] * VDD25 * 1e3)
say('vtune_v', middle_point['vtune'])
say('vcomp_v', middle_point['vcomp'])
say('band_15ghz', band)
say('vctrl_15ghz_v', vctrl15)
say('kvco_15ghz_mhz_v', slopes[segment] / 1e6)
say('ctrl_r_kohm', network['r'] / 1e3)
say('ctrl_c1_ff', network['c1'] * 1e15)
say('ctrl_c2_ff', network['c2'] * 1e15)
say('ctrl_c_total_pf', network['total'] * 1e12)
say('ctrl_pole_mhz', network['pole'] / 1e6)
say('vctrl_cold_band_hot_min_v', drift[TEMPS[0]][0][0])
say('vctrl_cold_band_hot_max_v', drift[TEMPS[0]][1][0])
say('vctrl_hot_band_cold_min_v', drift[TEMPS[1]][0][0])
say('vctrl_hot_band_cold_max_v', drift[TEMPS[1]][1][0])
say('thermal_left_max_k', max(abs(r['left']) for r in records))
say('bands', len(swept))
say('points', len(records))
say('cpu_s', resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime)

with open(os.path.join(RUN, 'vco_points.csv'), 'w') as handle:
    handle.write('run,temp,band,vctrl,ilfd,f_ghz,swing_v,gate_v,vce_v,lv_v,lv_device,thermal_left_k\n')
    for r in records:
        handle.write('%s,%g,%d,%.4f,%s,%.5f,%.4f,%.4f,%.4f,%.4f,%s,%.3f\n' % (
            r['stem'], r['temp'], r['band'], r['vctrl'], 'on' if r['loaded'] else 'off', r['f'] / 1e9,
            r['swing'], r['gate'], r['vce'], r['stress'], r['device'], r['left']))
with open(os.path.join(RUN, 'vco_drift.csv'), 'w') as handle:
    handle.write('chosen_c,locked_c,band,target_ghz,vctrl_v,run_vctrl_v,run_f_ghz\n')
    for chosen, extremes in drift.items():
        locked = TEMPS[1] if chosen == TEMPS[0] else TEMPS[0]
        for vctrl, b, target, run_vctrl, run_f in extremes:
            handle.write('%g,%g,%d,%.4f,%.4f,%.4f,%.5f\n' % (chosen, locked, b, target / 1e9, vctrl, run_vctrl, run_f / 1e9))
