import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.ilfd import TEMP, calibrate, lock_range  # noqa: E402
from measure import ilfd, injection, netlist, phasor  # noqa: E402

HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
CORNER = os.environ['SIGNOFF_CORNER']
RUN = Path(os.environ['SIGNOFF_DIR'])
ROOT = os.getcwd()

INPUT_HZ = 15.1e9
SOURCE = 0.43
PERIODS = 20
MIN_INJECTION_A = 1e-6
TAIL_UNITS = 6

# The netlist holds the ILFD alone, so the calibration reads the peak detector
# and the counting chain from their schematics.
CHAIN = ("peakdet", "cml_div2", "cml2cmos", "tspc_div2")

# Outside CI the spread is also read just inside both lock edges at the codes
# used. The edges are bisected on the ilfd bench's deck, whose loads differ
# from the estimated ones here, so each run steps in from its edge, and a run
# that does not lock is followed by one halfway to the input frequency.
EDGES = "--edges" in sys.argv[1:]
EDGE_MARGIN = 0.005
EDGE_TRIES = 3

# The channel currents are read from the devices themselves, which an extracted
# cell names and splits in its own way, so each one is found by its nets.
DEVICES = dict(netlist.ILFD_CORE)
DEVICES.update({"mu%d" % unit: ("sg13_lv_pmos", "ug%d" % unit, ("ct", "vdd")) for unit in range(TAIL_UNITS)})
INJECTORS = ("m1a", "m1b", "m2", "m4")
# The earlier reading, against a copy with its inputs at DC, is printed at tt
# beside the odd part, so that the record shows what the change of method moved.
HELD_REFERENCE = CORNER == "tt"

DECK = """ilfd injection currents at {ghz:.5g} GHz
.include {header}
.include {netlist}

* CODES AND DRIVE
.param fin={fin}
.param ainj={source}
.param bank={bank} tail={tail}
.param b0={{vdd*(bank-2*floor(bank/2))}} b1={{vdd*(floor(bank/2)-2*floor(bank/4))}}
.param b2={{vdd*(floor(bank/4)-2*floor(bank/8))}} b3={{vdd*floor(bank/8)}}

* SUPPLIES AND BIAS
vvdd vdd 0 {{vdd}}
vv25 vdd25 0 {{vdd25}}
iib vdd ib 50u
ven en 0 {{vdd}}
* bandgap with its own output resistance
vbgs vbgs 0 0.6
rbg vbgs vbg 68k

* 50 ohm differential source at the VCO tank level
vinp sp 0 dc {{vdd25}} sin({{vdd25}} {{ainj}} {{fin}} 0 0 0)
vinn sn 0 dc {{vdd25}} sin({{vdd25}} {{ainj}} {{fin}} 0 0 180)
rsp sp injp 50
rsn sn injn 50

vbank0 bank0 0 {{b0}}
vbank1 bank1 0 {{b1}}
vbank2 bank2 0 {{b2}}
vbank3 bank3 0 {{b3}}
vtail0 tail0 0 {{vdd*(tail>0)}}
vtail1 tail1 0 {{vdd*(tail>1)}}
vtail2 tail2 0 {{vdd*(tail>2)}}
vtail3 tail3 0 {{vdd*(tail>3)}}
vtail4 tail4 0 {{vdd*(tail>4)}}
vtail5 tail5 0 {{vdd*(tail>5)}}

* DIVIDER AND TANK
xdut injp injn outp outn ct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 ib vbg en vdd vdd25 0 ilfd
.include {root}/spice/coil.sp
xcoil outp outn ct 0 coil l=6n q=10 f0=5g cox=10f

* REFERENCE COPY WITH THE INPUT INVERTED
* The same cell with its tank nodes forced to the DUT's waveforms and its input
* inverted. Half the difference of the two copies is the part of each current
* that is odd in the input.
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
ect rct 0 ct 0 1
vrinp rsp 0 dc {{vdd25}} sin({{vdd25}} {{ainj}} {{fin}} 0 0 180)
vrinn rsn 0 dc {{vdd25}} sin({{vdd25}} {{ainj}} {{fin}} 0 0 0)
rrsp rsp rinp 50
rrsn rsn rinn 50
vvddr vddr 0 {{vdd}}
iribs vddr rib 50u
xref rinp rinn routp routn rct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 rib vbg en vddr vdd25 0 ilfd
{held}
* first cml_div2 input (48 fF from the divider bench), peakdet input and wiring, estimated
cloadp outp 0 60f
cloadn outn 0 60f

* start-up kick, the symmetric tank would otherwise sit at its balance point
ikick 0 outp pulse(0 1m 10p 10p 10p 50p 1)

.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(ct) v(xdut.gp) v(xdut.gn) i(vvdd) v(vdd)
save v(xdut.cm) v(xref.cm) v(routp) v(routn){held_save}
save v(bank0) v(bank1) v(bank2) v(bank3) v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(tail5)
{saves}
tran 1.2p 44n 0 1.2p

* LOCK CHECK
meas tran tz1 when v(outp)=v(outn) rise=1 td=38n
meas tran tz2 when v(outp)=v(outn) rise=21 td=38n
meas tran gmax max v(xdut.gp) from=38n to=44n
meas tran gmin min v(xdut.gp) from=38n to=44n
meas tran omax max v(outp) from=38n to=44n
meas tran omin min v(outp) from=38n to=44n
meas tran ctavg avg v(ct) from=38n to=44n
meas tran idd avg i(vvdd) from=38n to=44n
meas tran ctmax max v(ct) from=38n to=44n
meas tran vddavg avg v(vdd) from=38n to=44n

* a failed measure keeps its old value, so every one is checked
let ok = 1
if tz1 < 0 or tz2 <= tz1
  let ok = 0
end
if gmax <= gmin
  let ok = 0
end
if ok = 0
  echo "inject_error = 1"
  quit 1
end
let fout = 20/(tz2-tz1)
let out_freq_ghz = fout/1e9
let gate_amp_v = (gmax-gmin)/2
let out_amp_v = (omax-omin)/2
let power_mw = -idd*vddavg*1e3
let vsd4min = vddavg - ctmax
let bank_code = floor((v(bank0)[0] + 2*v(bank1)[0] + 4*v(bank2)[0] + 8*v(bank3)[0])/vddavg + 0.5)
let tail_code = floor((v(tail0)[0] + v(tail1)[0] + v(tail2)[0] + v(tail3)[0] + v(tail4)[0] + v(tail5)[0])/vddavg + 0.5)
echo "bank_code = $&bank_code"
echo "tail_code = $&tail_code"
echo "out_freq_ghz = $&out_freq_ghz"
echo "gate_amp_v = $&gate_amp_v"
echo "out_amp_v = $&out_amp_v"
echo "tank_dc_v = $&ctavg"
echo "ilfd_power_mw = $&power_mw"
echo "m4_vsd_min_v = $&vsd4min"

* INJECTOR CURRENTS
* [ids] is the channel current along the model's own forward direction, which
* flips with the drain-source voltage, so the node voltages go out with it.
{lets}
let outp = v(outp)
let outn = v(outn)
let cm = v(xdut.cm)
let ref_cm = v(xref.cm)
{held_let}
set wr_singlescale
set wr_vecnames
wrdata {tag}_currents.txt {columns}
.endc
.end
"""

HELD = """\
* REFERENCE COPY WITH ITS INPUTS AT DC (EARLIER READING)
vdinp dinp 0 {vdd25}
vdinn dinn 0 {vdd25}
vvddd vddd 0 {vdd}
idibs vddd dib 50u
xdc dinp dinn routp routn rct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 dib vbg en vddd vdd25 0 ilfd
"""


def copies(tail, held):
    units = tuple("mu%d" % unit for unit in range(tail))
    found = [("xdut", "", {name: DEVICES[name] for name in tuple(netlist.ILFD_CORE) + units})]
    injectors = {name: DEVICES[name] for name in INJECTORS + units}
    found.append(("xref", "ref_", injectors))
    if held:
        found.append(("xdc", "dc_", injectors))
    return found


def columns(tail, held):
    names = []
    for _, prefix, devices in copies(tail, held):
        names += [prefix + name for name in devices]
    names += ["outp", "outn", "cm", "ref_cm"] + (["dc_cm"] if held else [])
    return names


def probes(text, tail, held):
    found = netlist.instances(text, "ilfd")
    saves, lets = [], []
    for copy, prefix, devices in copies(tail, held):
        for column, (model, gate, channel) in devices.items():
            names = netlist.transistors(found, model, gate, channel)
            if not names:
                raise SystemExit("no %s with gate %s between %s and %s in the ilfd cell" % ((model, gate) + channel))
            terms = ["@n.%s.%s.n%s[ids]" % (copy, name.lower(), model) for name in names]
            saves.append("save " + " ".join(terms))
            lets.append("let %s%s = %s" % (prefix, column, " + ".join(terms)))
    return "\n".join(saves), "\n".join(lets)


class Unlocked(Exception):
    pass


def locked_frequency(time, differential, frequency, periods):
    start = time[-1] - periods / frequency
    crossings = []
    for k in range(1, len(time)):
        if time[k - 1] >= start and differential[k - 1] < 0 <= differential[k]:
            fraction = -differential[k - 1] / (differential[k] - differential[k - 1])
            crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    if len(crossings) < periods // 2:
        raise Unlocked(f"the output crosses zero {len(crossings)} times in {periods} periods")
    measured = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    # the phasors mean nothing unless the divider holds exactly fin/3
    if abs(measured / frequency - 1) > 5e-4:
        raise Unlocked(f"not locked: {measured / 1e9:.4f} GHz against {frequency / 1e9:.4f} GHz")
    return measured


def spread(phasors):
    # An injector whose gate follows a node that the reference copy also sees
    # (ct, say) shows no input-dependent current, and the angle of that residue
    # is numerical noise. A missing path cannot line up, so it counts as the
    # widest spread.
    if any(abs(value) < MIN_INJECTION_A for value in phasors.values()):
        return 180.0
    return phasor.spread_deg(phasors.values())


def run(tag, input_hz, bank, tail, held):
    """One transient of both copies at input_hz. Returns the deck's figures, the
    injection phasors, their angles to the output in degrees and, with held, the
    earlier reading's phasors and angles."""
    saves, lets = probes(Path(NETLIST).read_text(), tail, held)
    deck = DECK.format(header=HEADER, netlist=NETLIST, root=ROOT, saves=saves, lets=lets, tag=tag,
                       ghz=input_hz / 1e9, fin="%.6g" % input_hz, source=SOURCE,
                       bank=bank, tail=tail, columns=" ".join(columns(tail, held)),
                       held=HELD if held else "",
                       held_save=" v(xdc.cm)" if held else "",
                       held_let="let dc_cm = v(xdc.cm)" if held else "")
    (RUN / (tag + ".sp")).write_text(deck)
    with open(RUN / (tag + ".log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", tag + ".sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    figures = re.findall(r"^(\w+) = (\S+)$", (RUN / (tag + ".log")).read_text(), re.MULTILINE)
    if code != 0 or not figures:
        raise SystemExit("ngspice ended with code %d; see %s.log" % (code, tag))

    data = phasor.read_columns(RUN / (tag + "_currents.txt"), columns(tail, held))
    time = data["time"]
    differential = [p - n for p, n in zip(data["outp"], data["outn"])]
    frequency = input_hz / 3
    locked_frequency(time, differential, frequency, PERIODS)
    output = phasor.fundamental(time, differential, frequency, PERIODS)

    def fundamentals(waves):
        found = {name: phasor.fundamental(time, wave, frequency, PERIODS) for name, wave in waves.items()}
        return found, {name: math.degrees(cmath.phase(value / output)) for name, value in found.items()}

    readings = [dict(figures)] + list(fundamentals(injection.injections(data, "ref_", tail)))
    if held:
        # M4 alone, as the earlier reading took it
        readings += list(fundamentals(injection.held_injections(data, "dc_", 0)))
    return readings


def main():
    # CALIBRATION FOR THE INPUT FREQUENCY
    codes = calibrate(TEMP, "inject", INPUT_HZ, CHAIN)
    bank, tail = codes["bank"], min(codes["tail"], TAIL_UNITS)
    print("trim_code = %d" % codes["tail"])
    print("centre_ghz = %.5g" % (3 * codes["free_hz"] / 1e9))

    # INJECTION AT THE INPUT FREQUENCY
    try:
        readings = run("inject", INPUT_HZ, bank, tail, HELD_REFERENCE)
    except Unlocked as error:
        raise SystemExit(str(error))
    figures, phasors, angles = readings[:3]
    for name, value in figures.items():
        print("%s = %s" % (name, value))
    for name, value in phasors.items():
        print(f"i_{name}_ua = {abs(value) * 1e6:.2f}")
    print(f"spread_deg = {spread(phasors):.2f}")
    for name, value in angles.items():
        print(f"{name}_to_output_deg = {value:.1f}")
    if HELD_REFERENCE:
        held, held_angles = readings[3:]
        print(f"spread_dc_reference_deg = {spread(held):.2f}")
        for name, value in held_angles.items():
            print(f"{name}_to_output_dc_reference_deg = {value:.1f}")

    # SPREAD AT THE LOCK EDGES
    if EDGES:
        low, high, _ = lock_range(codes, float(figures["gate_amp_v"]), "lock_inject", CHAIN)
        for side, edge in (("low", low), ("high", high)):
            print(f"edge_{side}_ghz = {edge / 1e9:.4f}")
            try:
                frequency = ilfd.inside_edge(edge, 3 * codes["free_hz"], EDGE_MARGIN)
            except ValueError as error:
                print(f"{side} edge: {error}", file=sys.stderr)
                print(f"inject_{side}_locked = 0")
                continue
            readings = None
            for attempt in range(1, EDGE_TRIES + 1):
                try:
                    readings = run("inject_%s_%d" % (side, attempt), frequency, bank, tail, False)
                    break
                except Unlocked as error:
                    print(f"{side} edge at {frequency / 1e9:.4f} GHz: {error}", file=sys.stderr)
                    frequency = 0.5 * (frequency + INPUT_HZ)
            print(f"inject_{side}_locked = {int(readings is not None)}")
            if readings is None:
                continue
            _, phasors, angles = readings
            print(f"inject_{side}_ghz = {frequency / 1e9:.4f}")
            print(f"inject_{side}_tries = {attempt}")
            print(f"spread_{side}_deg = {spread(phasors):.2f}")
            for name, value in angles.items():
                print(f"{name}_to_output_{side}_deg = {value:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    main()
