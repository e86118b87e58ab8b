#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.presets import ILFD_COIL_L, PRESETS  # noqa: E402
from measure import ilfd  # noqa: E402
from measure.edges import crossings, read_wrdata  # noqa: E402

MODELS = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
CORNERS = {
    'tt': dict(mos='tt', passives='typ', vdd=1.2, vdd25=2.5, temp=25),
    'slow': dict(mos='ss', passives='wcs', vdd=1.14, vdd25=2.375, temp=125),
    'fast': dict(mos='ff', passives='bcs', vdd=1.26, vdd25=2.625, temp=-40),
}
FREQUENCY = 15.1e9
GATE_AMPLITUDE = 0.3
WAKE = 5e-9
STOP = 65e-9
STEP = 10e-12 / 3
FINAL = 5e-9          # window at the end that gives the settled values
BIAS_BAND = 0.03
SWING_BAND = 0.05
SLIP = 0.01           # output cycles against fin/3
NODES = ('vb1', 'vb2', 'vbp')

DECK = """ilfd wake
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerMOShv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.param vdd={vdd} vdd25={vdd25}
.temp {temp}
.include {netlist}
.include {root}/build/netlist/peakdet.spice
.include {root}/build/netlist/cml_div2.spice
.include {root}/spice/coil.sp

* SUPPLIES AND BIAS
vilfd vddilfd 0 {{vdd}}
vv25 vdd25 0 {{vdd25}}
vvdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 {wake} 0 {release} {{vdd}})
iilfd vdd ibilfd 50u
ipd vdd ibpd 50u
idiv1 vdd ibdiv1 50u
idiv2 vdd ibdiv2 50u
vbgs vbgs 0 0.6
rbg vbgs vbg 68k

* VCO tank stand-in, as in the ilfd bench
vinp sp 0 dc {{vdd25}} sin({{vdd25}} {amplitude} {frequency} 0 0 0)
vinn sn 0 dc {{vdd25}} sin({{vdd25}} {amplitude} {frequency} 0 0 180)
rsp sp injp 50
rsn sn injn 50
{codes}
* ILFD AND ITS LOADS
xilfd injp injn outp outn ct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5
+ ibilfd vbg en vddilfd vdd25 0 ilfd
xcoil outp outn ct 0 coil l={coil} q=10 f0=5g cox=10f
xpeakdet outp outn clk peak_hi ibpd vbg en vdd 0 peakdet
vclk clk 0 0
cpeak peak_hi 0 5f
xdiv1 outp outn div6p div6n ibdiv1 en vdd 0 cml_div2
xdiv2 div6p div6n div12p div12n ibdiv2 en vdd 0 cml_div2
cw3 div6p 0 3f
cw4 div6n 0 3f
cw5 div12p 0 3f
cw6 div12n 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran {step} {stop} 0 {step}
wrdata wake.txt v(outp)-v(outn) v(outp) v(xilfd.vb1) v(xilfd.vb2) v(xilfd.vbp) v(xilfd.gp) i(vilfd) i(vv25)
quit
.endc
.end
"""


def simulate(netlist, run, amplitude, corner):
    preset = PRESETS[corner]
    supply = CORNERS[corner]
    codes = ''.join('vb%d bank%d 0 %g\n' % (bit, bit, supply['vdd'] if preset['ilfd_bank'] >> bit & 1 else 0)
                    for bit in range(4))
    codes += ''.join('vt%d tail%d 0 %g\n' % (unit, unit, supply['vdd'] if unit < preset['ilfd_tail'] else 0)
                     for unit in range(6))
    deck = DECK.format(models=MODELS, **supply, netlist=os.path.abspath(netlist), root=ROOT,
                       wake=WAKE, release=WAKE + 50e-12, amplitude=amplitude, frequency=FREQUENCY,
                       codes=codes, coil=ILFD_COIL_L, step=STEP, stop=STOP)
    with open(os.path.join(run, 'wake.sp'), 'w') as handle:
        handle.write(deck)
    path = os.path.join(run, 'wake.txt')
    if os.path.exists(path):
        os.remove(path)
    with open(os.path.join(run, 'wake.log'), 'w') as log:
        code = subprocess.run(['ngspice', '-b', 'wake.sp'], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    if code != 0:
        sys.exit('ngspice exit code %d, see %s' % (code, os.path.join(run, 'wake.log')))
    data = read_wrdata(path)
    if data['time'][-1] < STOP * 0.999:
        sys.exit('transient stopped at %g s' % data['time'][-1])
    return data


def settled_after(time, values, final, band):
    """Time after the wake from which values stay within band of final."""
    outside = time[np.abs(values / final - 1) > band]
    return max(outside[-1] - WAKE, 0.0) if len(outside) else 0.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist', help='ILFD netlist, extracted or schematic')
    parser.add_argument('--corner', choices=sorted(CORNERS), default='tt')
    parser.add_argument('--run')
    args = parser.parse_args()
    args.run = args.run or os.path.join(ROOT, 'build', 'ilfd_wake', args.corner)
    vdd, vdd25 = CORNERS[args.corner]['vdd'], CORNERS[args.corner]['vdd25']
    os.makedirs(args.run, exist_ok=True)
    spiceinit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
    with open(spiceinit) as source, open(os.path.join(args.run, '.spiceinit'), 'w') as copy:
        copy.write(source.read())

    # the source is scaled once for 0.3 V zero-peak at the M1 gates, as the ilfd bench scales it
    amplitude = 0.45
    for _ in range(2):
        data = simulate(args.netlist, args.run, amplitude, args.corner)
        time = data['time']
        gate = ilfd.tone(time, data['v(xilfd.gp)'], FREQUENCY, STOP - FINAL)
        if abs(gate / GATE_AMPLITUDE - 1) < 0.02:
            break
        amplitude *= GATE_AMPLITUDE / gate
    else:
        sys.exit('gate tone %.3f V after rescaling' % gate)

    def mean(name, start, stop):
        keep = (time >= start) & (time <= stop)
        return data[name][keep].mean()

    results = {'gate_amp_v': gate}
    standby = -(mean('i(vilfd)', WAKE - 1e-9, WAKE) * vdd + mean('i(vv25)', WAKE - 1e-9, WAKE) * vdd25)
    results['standby_vdd_ua'] = -mean('i(vilfd)', WAKE - 1e-9, WAKE) * 1e6
    results['standby_vdd25_ua'] = -mean('i(vv25)', WAKE - 1e-9, WAKE) * 1e6
    results['standby_mw'] = standby * 1e3
    after = time >= WAKE
    for node in NODES:
        name = 'v(xilfd.%s)' % node
        final = mean(name, STOP - FINAL, STOP)
        results[node + '_standby_v'] = mean(name, WAKE - 1e-9, WAKE)
        results[node + '_final_v'] = final
        results[node + '_worst_pct'] = 100 * np.abs(data[name][after] / final - 1).max()
        results[node + '_settle_ns'] = 1e9 * settled_after(time[after], data[name][after], final, BIAS_BAND)

    # zero-peak swing of outp over each output cycle
    edges = crossings(time, data['v(outp)-v(outn)'], 0.0)
    edges = edges[edges > WAKE]
    if len(edges) < 40:
        sys.exit('only %d output edges after the wake' % len(edges))
    swings = np.array([np.ptp(data['v(outp)'][(time >= start) & (time < stop)]) / 2
                       for start, stop in zip(edges, edges[1:])])
    final = swings[-20:].mean()
    results['swing_v'] = final
    results['swing_settle_ns'] = 1e9 * settled_after(edges[:-1], swings, final, SWING_BAND)

    # the first edge from which the output holds its phase against fin/3 to the end
    phase = np.unwrap(2 * np.pi * np.mod(edges * FREQUENCY / 3, 1.0)) / (2 * np.pi)
    locked = [index for index in range(len(phase) - 20) if np.ptp(phase[index:]) < SLIP]
    if not locked:
        sys.exit('the output never holds a fixed phase against fin/3')
    results['divide_by_3_ns'] = 1e9 * (edges[locked[0]] - WAKE)
    results['ratio_last_40'] = (edges[-1] - edges[-41]) / 40 * FREQUENCY
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results['cpu_s'] = usage.ru_utime + usage.ru_stime
    for name, value in results.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    main()
