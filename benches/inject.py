import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.presets import PRESETS  # noqa: E402
from measure import netlist, phasor  # noqa: E402

HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
CORNER = os.environ['SIGNOFF_CORNER']
RUN = Path(os.environ['SIGNOFF_DIR'])
ROOT = os.getcwd()

INPUT_HZ = 15.1e9
PERIODS = 20
MIN_INJECTION_A = 1e-6
COLUMNS = ["m1a", "m1b", "m2", "m4", "m3a", "m3b", "ref_m1a", "ref_m1b", "ref_m2", "ref_m4",
           "outp", "outn", "cm", "ref_cm"]

# The channel currents are read from the devices themselves, which an extracted
# cell names and splits in its own way, so each one is found by its nets.
DEVICES = netlist.ILFD_CORE
REFERENCE_COPIES = ("m1a", "m1b", "m2", "m4")

DECK = """ilfd injection currents at 15.1 GHz
.include {header}
.include {netlist}

* CODES AND DRIVE
.param fin=15.1g
.param ainj=0.43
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

* REFERENCE COPY WITHOUT INPUT
* The same cell with its inputs held at DC and its tank nodes forced to the
* DUT's waveforms carries only the currents that do not depend on the input.
* The difference between the two copies is the injection current.
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
ect rct 0 ct 0 1
vrinp rinp 0 {{vdd25}}
vrinn rinn 0 {{vdd25}}
vvddr vddr 0 {{vdd}}
iribs vddr rib 50u
xref rinp rinn routp routn rct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 rib vbg en vddr vdd25 0 ilfd

* first cml_div2 input (48 fF from the divider bench), peakdet input and wiring, estimated
cloadp outp 0 60f
cloadn outn 0 60f

* start-up kick, the symmetric tank would otherwise sit at its balance point
ikick 0 outp pulse(0 1m 10p 10p 10p 50p 1)

.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(ct) v(xdut.gp) v(xdut.gn) i(vvdd) v(vdd)
save v(xdut.cm) v(xref.cm) v(routp) v(routn)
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
set wr_singlescale
set wr_vecnames
wrdata inject_currents.txt m1a m1b m2 m4 m3a m3b ref_m1a ref_m1b ref_m2 ref_m4 outp outn cm ref_cm
.endc
.end
"""


def probes(text):
    found = netlist.instances(text, "ilfd")
    saves, lets = [], []
    for copy, prefix in (("xdut", ""), ("xref", "ref_")):
        for column, (model, gate, channel) in DEVICES.items():
            if copy == "xref" and column not in REFERENCE_COPIES:
                continue
            names = netlist.transistors(found, model, gate, channel)
            if not names:
                raise SystemExit("no %s with gate %s between %s and %s in the ilfd cell" % ((model, gate) + channel))
            terms = ["@n.%s.%s.n%s[ids]" % (copy, name.lower(), model) for name in names]
            saves.append("save " + " ".join(terms))
            lets.append("let %s%s = %s" % (prefix, column, " + ".join(terms)))
    return "\n".join(saves), "\n".join(lets)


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


def phases(folder):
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



def main():
    saves, lets = probes(Path(NETLIST).read_text())
    codes = PRESETS[CORNER]
    deck = DECK.format(header=HEADER, netlist=NETLIST, root=ROOT, saves=saves, lets=lets,
                       bank=codes["ilfd_bank"], tail=codes["ilfd_tail"])
    (RUN / "inject.sp").write_text(deck)
    with open(RUN / "inject.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "inject.sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    figures = re.findall(r"^(\w+) = (\S+)$", (RUN / "inject.log").read_text(), re.MULTILINE)
    if code != 0 or not figures:
        raise SystemExit("ngspice ended with code %d; see inject.log" % code)
    for name, value in figures:
        print("%s = %s" % (name, value))
    phases(RUN)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    main()
