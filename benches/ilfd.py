import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.presets import ILFD_COIL_L, VCO_GATE_AMPLITUDE  # noqa: E402
from measure import ilfd  # noqa: E402
from measure.edges import crossings, read_wrdata  # noqa: E402

HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
VDD = float(os.environ['SIGNOFF_VDD'])
VDD25 = float(os.environ['SIGNOFF_VDD25'])
TEMP = float(os.environ['SIGNOFF_TEMP'])
CORNER = os.environ['SIGNOFF_CORNER']
RUN = os.environ['SIGNOFF_DIR']
ROOT = os.getcwd()

# The drawn ILFD is signed off alone, without the peak detector and the
# dividers, so the trim and the centring read its own outputs. The detector and
# the first two CML stages still load it, from their schematics.
ALONE = '--alone' in sys.argv[1:]
SCHEMATICS = ('peakdet', 'cml_div2') if ALONE else ()

# Outside CI the lock edges are run a second time with the gate swing that the
# VCO gives at the corner. The drift cases are left to CI's run.
VCO_DRIVE = '--vco-drive' in sys.argv[1:]

REFERENCE = 625e6
TARGET = 24 * REFERENCE
GATE_AMPLITUDE = 0.3
TEMPERATURES = (-40.0, 125.0)
CODES_MAX = 6
TRIM_LIMIT = CODES_MAX + 1  # printed when peak_hi never asserts

# Free-running runs take 40 steps an ILFD cycle and lock runs 60, so the
# trapezoidal rule runs the former about 0.1% slower than the latter.
FREE_STEP = 5e-12
# Trim and centring run in one transient that stops at every decision, as
# the logic steps the codes with the oscillator and dividers running. clk_ref8
# rises shortly before each trim step. Code 0 is held longer, since the tank
# starts from the kick.
TRIM_FIRST = 8e-9
TRIM_STEP = 4e-9
# At ss the detector's latch takes about 0.5 ns to change state, so peak_hi is
# sampled 1.4 ns after the clock edge.
CLOCK_LEAD = 1.5e-9
# The logic counts for 1.94 us with the prescaler read at the end. Here each
# code is counted for 5 ns and the open fb cycle at each end is interpolated
# from the edge times, which resolves far finer than the 0.9% bank step. The
# dividers' 4 ns input coupling must have settled first, and the two halves of
# a window must agree within a sixth of a bank step.
PREROLL = 24e-9
SETTLE = 3e-9
COUNT = 5e-9
COUNT_DRIFT = 0.0015
COUNT_TRIES = 3
CAL_STOP = 160e-9
LOCK_STEP = 10e-12 / 3
LOCK_STOP = 9e-9
LOCK_JUDGE = 5e-9
BRACKET = 0.09
BISECTIONS = 4
# The drawn cell alone is judged on its edges only, so they are bisected two
# steps further, to about 0.14%.
ALONE_BISECTIONS = 6
# Half the largest allowed bank step, the worst landing of the centring
DRIFT_MARGIN = 0.005
# The centre of the peak detector's trip window, zero-peak per side, read over
# the last nanosecond before each trim step
TRIP_AMPLITUDE = 0.25
TRIP_WINDOW = 1e-9

CIRCUIT = """\
.include {header}
.include {netlist}
{loads}.include {root}/spice/coil.sp

* SUPPLIES
vilfd vddilfd 0 {{vdd}}
vv25 vdd25 0 {{vdd25}}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* stand-in for the bias cell, with the bandgap's own output resistance
iilfd vdd ibilfd 50u
ipd vdd ibpd 50u
idiv1 vdd ibdiv1 50u
idiv2 vdd ibdiv2 50u
vbgs vbgs 0 0.6
rbg vbgs vbg 68k

* VCO tank stand-in, 50 ohm a side at the tank level
vinp sp 0 dc {{vdd25}} sin({{vdd25}} 0 15g 0 0 0)
vinn sn 0 dc {{vdd25}} sin({{vdd25}} 0 15g 0 0 180)
rsp sp injp 50
rsn sn injn 50

* CODES
vb0 bank0 0 0
vb1 bank1 0 0
vb2 bank2 0 0
vb3 bank3 0 0
{tails}

* ILFD
xilfd injp injn outp outn ct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5
+ ibilfd vbg en vddilfd vdd25 0 ilfd
xcoil outp outn ct 0 coil l={coil} q=10 f0=5g cox=10f

* PEAK DETECTOR
xpeakdet outp outn clk peak_hi ibpd vbg en vdd 0 peakdet
{clock}
rclk ck clk 200
cpeak peak_hi 0 5f

* DIVIDERS
xdiv1 outp outn div6p div6n ibdiv1 en vdd 0 cml_div2
xdiv2 div6p div6n div12p div12n ibdiv2 en vdd 0 cml_div2
{chain}
* estimated wire loads
cw1 outp 0 5f
cw2 outn 0 5f
cw3 div6p 0 3f
cw4 div6n 0 3f
cw5 div12p 0 3f
cw6 div12n 0 3f

* The symmetric tank would sit at its balance point without a kick.
ikick 0 outp pulse(0 {kick} 10p 10p 10p 50p 1)
.ic v(xdiv1.mp)=0.9 v(xdiv1.mn)=1.1 v(xdiv2.mp)=0.9 v(xdiv2.mn)=1.1
.end
"""

# The counting chain runs only where the centring needs it.
CHAIN = """\
xc2c div12p div12n div12 en vdd 0 cml2cmos
xdiv24 div12 en fb fbb vdd 0 tspc_div2
cfb fb 0 5f"""


class Simulator:
    """One ngspice in pipe mode, so that the kit is read once a session."""

    def __init__(self, name, calibration=False, schematics=SCHEMATICS):
        self.name = name
        self.marker = '@@' + name + '@@'
        tails = '\n'.join('vt%d tail%d 0 0' % (unit, unit) for unit in range(CODES_MAX))
        if calibration and not ALONE:
            clock = 'vclk ck 0 pulse(0 {vdd} %g 30p 30p %g %g)' % (TRIM_FIRST - CLOCK_LEAD, TRIM_STEP / 2, TRIM_STEP)
        else:
            clock = 'vclk ck 0 0'
        loads = ''.join('.include %s/build/netlist/%s.spice\n' % (ROOT, cell) for cell in schematics)
        # a small kick in the calibration, because the peak detector would hold a large one
        deck = 'ilfd %s\n' % name + CIRCUIT.format(header=HEADER, netlist=NETLIST, root=ROOT, coil=ILFD_COIL_L,
                                                    tails=tails, clock=clock, chain=CHAIN if calibration and not ALONE else '',
                                                    loads=loads, kick='0.5m' if calibration else '1m')
        with open(os.path.join(RUN, name + '.sp'), 'w') as handle:
            handle.write(deck)
        self.log = open(os.path.join(RUN, name + '.log'), 'w')
        self.process = subprocess.Popen(['ngspice', '-p', name + '.sp'], cwd=RUN, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.runs = 0
        self.state = {}
        self.now = None
        for line in ('set noaskquit', 'set num_threads=1', 'set wr_singlescale', 'set wr_vecnames',
                     'option method=trap'):
            self.send(line)

    def send(self, command):
        self.process.stdin.write(command + '\necho ' + self.marker + '\n')
        self.process.stdin.flush()
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.fail('ngspice ended during "%s"' % command)
            self.log.write(line)
            if self.marker in line and not line.lstrip().startswith('ngspice'):
                return
            lowered = line.lower()
            if 'error' in lowered or 'aborted' in lowered or 'timestep too small' in lowered:
                self.fail('ngspice reported "%s" during "%s"' % (line.strip(), command))

    def fail(self, message):
        self.log.close()
        self.process.kill()
        sys.exit('%s: %s' % (self.name, message))

    def hold(self, key, command):
        self.state[key] = command

    def temperature(self, celsius):
        self.hold('temp', 'option temp=%g' % celsius)

    def bank(self, bank):
        for bit in range(4):
            self.hold('vb%d' % bit, 'alter vb%d dc=%g' % (bit, VDD if bank >> bit & 1 else 0.0))

    def codes(self, bank, tail):
        self.bank(bank)
        for unit in range(CODES_MAX):
            self.hold('vt%d' % unit, 'alter vt%d dc=%g' % (unit, VDD if unit < tail else 0.0))

    def injection(self, amplitude, frequency):
        self.hold('vinp', 'alter @vinp[sin] = [ %g %g %g 0 0 0 ]' % (VDD25, amplitude, frequency))
        self.hold('vinn', 'alter @vinn[sin] = [ %g %g %g 0 0 180 ]' % (VDD25, amplitude, frequency))

    def transient(self, step, stop, vectors):
        self.runs += 1
        output = '%s_%d.txt' % (self.name, self.runs)
        path = os.path.join(RUN, output)
        if os.path.exists(path):
            os.remove(path)
        # A second transient in one session starts from a corrupt state, with the
        # tank latched, so every run reloads the circuit and replays its settings.
        self.send('reset')
        for command in self.state.values():
            self.send(command)
        self.send('tran %g %g 0 %g' % (step, stop, step))
        self.send('wrdata %s %s' % (output, ' '.join(vectors)))
        try:
            return read_wrdata(path)
        except ValueError as error:
            self.fail(str(error))

    def advance(self, step, moment, stop):
        """Run one transient on to moment and hold it there, so that codes can change."""
        if self.now is None:
            self.send('reset')
            for command in self.state.values():
                self.send(command)
            self.send('stop when time > %g' % moment)
            self.send('tran %g %g 0 %g' % (step, stop, step))
        else:
            for command in self.state.values():
                self.send(command)
            self.send('delete all')
            self.send('stop when time > %g' % moment)
            self.send('resume')
        self.now = moment

    def record(self, vectors):
        self.runs += 1
        output = '%s_%d.txt' % (self.name, self.runs)
        path = os.path.join(RUN, output)
        if os.path.exists(path):
            os.remove(path)
        self.send('wrdata %s %s' % (output, ' '.join(vectors)))
        try:
            data = read_wrdata(path)
        except ValueError as error:
            self.fail(str(error))
        if data['time'][-1] < self.now:
            self.fail('transient stopped at %g s before %g s' % (data['time'][-1], self.now))
        return data

    def close(self):
        self.process.stdin.write('quit\n')
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            sys.exit('%s: ngspice exit code %d' % (self.name, code))


def window(data, name, start):
    keep = data['time'] >= start
    return data[name][keep]


# CALIBRATION
def tripped(simulator, moment):
    if ALONE:
        data = simulator.record(['v(outp)', 'v(outn)'])
        try:
            swing = min(ilfd.zero_peak(window(data, name, moment - TRIP_WINDOW)) for name in ('v(outp)', 'v(outn)'))
        except ValueError as error:
            simulator.fail(str(error))
        return swing >= TRIP_AMPLITUDE
    data = simulator.record(['v(peak_hi)'])
    level = ilfd.sample(data['time'], data['v(peak_hi)'], moment - 0.1e-9)
    if 0.4 * VDD < level <= 0.6 * VDD:
        simulator.fail('peak_hi between levels at moment %g' % moment)
    return level > 0.6 * VDD


def trim(simulator):
    """Raise the tail code one unit at a time until the detector trips."""
    code = 0
    moment = TRIM_FIRST
    while True:
        simulator.codes(8, code)
        simulator.advance(FREE_STEP, moment, CAL_STOP)
        if tripped(simulator, moment):
            return code, moment
        if code == CODES_MAX:
            return TRIM_LIMIT, moment
        code += 1
        moment += TRIM_STEP


def centre(simulator, tail, moment, input_hz=TARGET):
    """Count fb against the reference as the logic does, over the bank."""
    target = COUNT * input_hz / 24
    frequencies = {}
    # fb runs at an eighth of the output, which the drawn ILFD's bench counts itself
    division = 8 if ALONE else 1
    clock = [max(moment, PREROLL - SETTLE)]

    def count(bank):
        simulator.codes(bank, min(tail, CODES_MAX))
        start = clock[0] + SETTLE
        # a window that still drifts is followed by the next one, up to a limit
        for _ in range(COUNT_TRIES):
            stop = start + COUNT
            simulator.advance(FREE_STEP, stop + 0.01e-9, CAL_STOP)
            clock[0] = stop
            if ALONE:
                data = simulator.record(['v(outp)-v(outn)'])
                edges = crossings(data['time'], data['v(outp)-v(outn)'], 0.0)
            else:
                data = simulator.record(['v(fb)'])
                edges = crossings(data['time'], data['v(fb)'], 0.5 * VDD)
            # the window closes on the last fb edge before the run holds
            stop = edges[-1]
            middle = 0.5 * (start + stop)
            try:
                cycles = ilfd.count_cycles(edges, start, stop) / division
                drift = ilfd.count_cycles(edges, middle, stop) / ilfd.count_cycles(edges, start, middle) - 1
            except ValueError as error:
                simulator.fail('bank %d: %s' % (bank, error))
            if abs(drift) <= COUNT_DRIFT:
                frequencies[bank] = 8 * cycles / (stop - start)
                return cycles * COUNT / (stop - start)
            start = clock[0]
        simulator.fail('bank %d: fb still drifts %.2f%% across the count window' % (bank, 100 * drift))

    code, _ = ilfd.centre_code(count, target)
    return code, frequencies


def calibrate(temperature, tag, input_hz=TARGET, schematics=SCHEMATICS):
    """Trim and centre for input_hz at the ILFD's input, as the logic does with
    a reference of input_hz / 24."""
    simulator = Simulator('calibrate_' + tag, calibration=True, schematics=schematics)
    simulator.temperature(temperature)
    tail, moment = trim(simulator)
    bank, frequencies = centre(simulator, tail, moment, input_hz)
    simulator.close()
    steps = [abs(frequencies[code] / frequencies[code + 1] - 1) for code in frequencies if code + 1 in frequencies]
    return dict(tail=tail, bank=bank, free_hz=frequencies[bank], steps=steps, frequencies=frequencies)


# LOCK
class LockTester:
    def __init__(self, simulator, codes):
        self.simulator = simulator
        self.simulator.codes(codes['bank'], min(codes['tail'], CODES_MAX))
        self.amplitude = 0.43
        self.gates = []
        self.swings = []
        self.headroom = []
        self.power = []

    def __call__(self, frequency):
        self.simulator.injection(self.amplitude, frequency)
        data = self.simulator.transient(LOCK_STEP, LOCK_STOP, ['v(outp)-v(outn)', 'v(xilfd.gp)', 'v(outp)', 'v(outn)',
                                                               'v(ct)', 'i(vilfd)', 'i(vv25)'])
        locked, _, _ = ilfd.lock_state(data['time'], data['v(outp)-v(outn)'], frequency / 3, LOCK_JUDGE)
        # the input tone alone, without the output's feedthrough onto the gate
        gate = ilfd.tone(data['time'], data['v(xilfd.gp)'], frequency, LOCK_JUDGE)
        self.gates.append(gate)
        self.swings.append(min(ilfd.zero_peak(window(data, 'v(outp)', LOCK_JUDGE)),
                               ilfd.zero_peak(window(data, 'v(outn)', LOCK_JUDGE))))
        self.headroom.append(VDD - window(data, 'v(ct)', LOCK_JUDGE).max())
        supply = window(data, 'i(vilfd)', LOCK_JUDGE).mean() * VDD + window(data, 'i(vv25)', LOCK_JUDGE).mean() * VDD25
        self.power.append(-supply * 1e3)
        return locked

    def calibrate_gate(self, frequency, amplitude=GATE_AMPLITUDE):
        """Lock at the centre and scale the source for the given zero-peak swing at the M1 gates."""
        locked = self(frequency)
        self.amplitude *= amplitude / self.gates[-1]
        return locked


def lock_range(codes, amplitude, name, schematics=SCHEMATICS):
    simulator = Simulator(name, schematics=schematics)
    simulator.temperature(TEMP)
    tester = LockTester(simulator, codes)
    middle = 3 * codes['free_hz']
    if tester.calibrate_gate(middle, amplitude):
        steps = ALONE_BISECTIONS if ALONE else BISECTIONS
        low = ilfd.lock_edge(tester, middle, middle * (1 - BRACKET), steps)
        high = ilfd.lock_edge(tester, middle, middle * (1 + BRACKET), steps)
    else:
        low = high = middle
    simulator.close()
    return low, high, tester


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    results = {}

    # CALIBRATION AT THE CORNER
    codes = calibrate(TEMP, 'corner')
    results['trim_code'] = codes['tail']
    results['bank_code'] = codes['bank']
    results['centre_ghz'] = 3 * codes['free_hz'] / 1e9
    results['bank_step_max_pct'] = 100 * max(codes['steps'])

    # LOCK EDGES
    low, high, tester = lock_range(codes, GATE_AMPLITUDE, 'lock_corner')
    source = tester.amplitude
    results['lock_low_ghz'] = low / 1e9
    results['lock_high_ghz'] = high / 1e9
    results['lock_range_pct'] = 200 * (high - low) / (high + low)
    results['gate_amp_min_v'] = min(tester.gates[1:] or tester.gates)
    results['gate_amp_max_v'] = max(tester.gates[1:] or tester.gates)
    headroom = list(tester.headroom)
    trims = [codes['tail']]
    results['ilfd_power_mw'] = tester.power[0]
    results['out_amp_v'] = tester.swings[0]

    # LOCK EDGES WITH THE VCO'S DRIVE
    if VCO_DRIVE:
        if CORNER not in VCO_GATE_AMPLITUDE:
            sys.exit('no VCO gate amplitude for corner %s in benches/presets.py' % CORNER)
        amplitude = VCO_GATE_AMPLITUDE[CORNER]
        start = cpu_seconds()
        low, high, driven = lock_range(codes, amplitude, 'lock_vco')
        results['gate_amp_vco_v'] = amplitude
        results['lock_low_vco_ghz'] = low / 1e9
        results['lock_high_vco_ghz'] = high / 1e9
        results['gate_amp_vco_min_v'] = min(driven.gates[1:] or driven.gates)
        results['gate_amp_vco_max_v'] = max(driven.gates[1:] or driven.gates)
        results['vco_drive_cpu_s'] = cpu_seconds() - start

    # DRIFT CASES
    # Codes from one temperature end are run at the other, where the loop needs
    # lock at 24 x f_ref with the centring's worst landing on either side. They
    # run where the corner's own calibration is one of the ends, which keeps the
    # bench within its CPU budget.
    calibrations = {TEMP: codes}
    ends = ((TEMPERATURES[0], TEMPERATURES[1], 'cold_cal_hot'), (TEMPERATURES[1], TEMPERATURES[0], 'hot_cal_cold'))
    # The drawn ILFD alone is judged on its lock range only.
    for calibrated, running, name in ends if TEMP in TEMPERATURES and not ALONE and not VCO_DRIVE else ():
        if calibrated not in calibrations:
            calibrations[calibrated] = calibrate(calibrated, name)
        drift_codes = calibrations[calibrated]
        trims.append(drift_codes['tail'])
        simulator = Simulator('lock_' + name)
        simulator.temperature(running)
        tester = LockTester(simulator, drift_codes)
        tester.amplitude = source
        held = all([tester(TARGET * (1 - DRIFT_MARGIN)), tester(TARGET * (1 + DRIFT_MARGIN))])
        simulator.close()
        results[name + '_lock'] = int(held)
        results[name + '_amp_v'] = min(tester.swings) if held else 0.0
        headroom += tester.headroom

    # tank drift over the temperature range, from a bank code counted at both ends
    if TEMP in TEMPERATURES and not ALONE and not VCO_DRIVE:
        cold, hot = calibrations[TEMPERATURES[0]]['frequencies'], calibrations[TEMPERATURES[1]]['frequencies']
        common = sorted(set(cold) & set(hot))
        if common:
            results['tank_drift_pct'] = 100 * (cold[common[0]] / hot[common[0]] - 1)
    results['trim_code_max'] = max(trims)
    results['m4_vsd_min_v'] = min(headroom)
    results['cpu_s'] = cpu_seconds()
    for name, value in results.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    main()
