#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
NETLIST = os.path.join(ROOT, "build", "netlist", "ilfd.spice")
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")

PORTS = ("injp injn outp outn ct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 "
         "ib vbg en vdd vdd25 vss").split()
HEAVY = {"outp", "outn", "ct", "vdd", "vss"}
TANK = ("outp", "outn")
CURRENT = r"M3a|M3b|M4|Mu\d"     # devices that carry the core's DC
WIDE_TRACKS = {"ct": 2.0, "vdd": 2.0}
LYING = {"Rt", "Rref", "Rl2"}
TWIN = {"outp": "outn", "gp": "gn"}
TWIN.update({value: key for key, value in TWIN.items()})
RIGHT = {"outn", "gn", "bn0", "bn1", "bn2", "bn3"}

# ROWS, BOTTOM TO TOP
# An entry is instance, nets in the order d g s (MOS), top bottom (MIM) or
# a b (rppd), and whether its wiring is mirrored. Bodies go to vss, n-wells to vdd.
# M1 and M3 list d and s the other way round from the schematic, which puts
# outp and outn on their inner strips and keeps them off the guard ring.
ROWS = [
    ("caps_bias", False, [
        ("Cf", "vdd vbp", 0), ("Cv2", "vb2 vss", 0), ("Cvb1", "vb1 vss", 0), ("Cc", "o1 vb1", 0), ("Cw", "enb vbp", 0), ("Cv4", "vdd vb4", 0)]),
    ("bias_n", False, [
        ("Mta", "y1 r ta", 0), ("Mtb", "vbp vbg ta", 0), ("Mtt", "ta ib vss", 0), ("M5", "ib ib vss", 0),
        ("M7", "vb4 en vbp", 0), ("Mds", "rs rs vss", 0), ("Md2", "vb2 vb2 rs", 0), ("Moa", "x1 ra oa", 0),
        ("Mob", "o1 rb oa", 0), ("Mot", "oa ib vss", 0), ("Mrep", "rb vb1 rs", 0), ("Mo2", "vb1 o1 vss", 0),
        ("Mwn", "enb en vss", 0)]),
    ("bias_p", False, [
        ("Mtc", "y1 y1 vdd", 0), ("Mtd", "vbp y1 vdd", 0), ("Mvi", "r vbp vdd", 0), ("M9", "vb4 en vdd", 0),
        ("Mra", "ra vbp vdd", 0), ("Mrb", "rb vbp vdd", 0), ("Moc", "x1 x1 vdd", 0), ("Mod", "o1 x1 vdd", 0),
        ("Mv2", "vb2 vbp vdd", 0), ("Mwp", "enb en vdd", 0)]),
    ("res_bias", False, [("Rt", "r vss", 0), ("Rref", "ra rs", 0), ("Rl2", "vdd25 vb1", 0)]),
    ("bank_switch", False, [
        *[(f"Mdp{bit}", f"bp{bit} bank{bit} vss", 0) for bit in range(4)],
        *[(f"Mb{bit}", f"bp{bit} bank{bit} bn{bit}", 0) for bit in range(4)],
        *[(f"Mdn{bit}", f"bn{bit} bank{bit} vss", 1) for bit in (3, 2, 1, 0)]]),
    ("bank", True, [
        *[(f"Cbp{bit}", f"outp bp{bit}", 0) for bit in (3, 2, 1, 0)],
        *[(f"Cbn{bit}", f"outn bn{bit}", 1) for bit in range(4)]]),
    ("core", True, [("M3a", "vss outn outp", 0), ("M2", "outp g2 outn", 0), ("M3b", "vss outp outn", 1)]),
    ("injectors", True, [("C2", "cm g2", 0), ("M1a", "cm gp outp", 0), ("M1b", "cm gn outn", 1), ("C4", "cm g4", 1)]),
    ("core_caps", True, [
        ("Cinp", "injp gp", 0), ("Rg1p", "gp vb1", 0), ("Rg2", "g2 vb2", 0), ("Rcm", "cm ct", 0),
        ("Rg4", "g4 vb4", 1), ("Rg1n", "gn vb1", 1), ("Cinn", "injn gn", 1)]),
    ("tail_switch", False, [
        *[entry for unit in range(3) for entry in (
            (f"Min{unit}", f"tb{unit} tail{unit} vss", 0), (f"Mip{unit}", f"tb{unit} tail{unit} vdd", 0),
            (f"Mpk{unit}", f"ug{unit} tail{unit} vdd", 0))],
        *[entry for unit in range(6) for entry in (
            (f"Mgn{unit}", f"g4 tail{unit} ug{unit}", 0), (f"Mgp{unit}", f"ug{unit} tb{unit} g4", 0))],
        *[entry for unit in range(3, 6) for entry in (
            (f"Mpk{unit}", f"ug{unit} tail{unit} vdd", 0), (f"Mip{unit}", f"tb{unit} tail{unit} vdd", 0),
            (f"Min{unit}", f"tb{unit} tail{unit} vss", 0))]]),
    ("tail", True, [
        ("Mu0", "ct ug0 vdd", 0), ("Mu1", "ct ug1 vdd", 0), ("Mu2", "ct ug2 vdd", 0), ("M4", "ct g4 vdd", 0),
        ("Mu3", "ct ug3 vdd", 1), ("Mu4", "ct ug4 vdd", 1), ("Mu5", "ct ug5 vdd", 1)]),
]

GRID = 0.005
DEVICE_GAP = 0.6
HV_GAP = 1.5
TRACK_SPACE = 0.5
TWIN_SPACE = 2.0
ROW_SPACE = 1.5
PAIR_GAPS = {("M1a", "M1b"): 4.53}     # M1's tank pins land on M2's drain and source verticals
METALS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
          "via4": ("metal4", "metal5"), "via5": ("metal5", "metal6")}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def width(net, device):
    return 1.0 if net in HEAVY and re.fullmatch(CURRENT, device) else 0.4


def magic(script, name):
    path = os.path.join(OUT, name + ".tcl")
    with open(path, "w") as handle:
        handle.write(script + "\nquit -noprompt\n")
    with open(os.path.join(OUT, name + ".log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                                cwd=OUT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"magic failed in {name}, see {name}.log")


# SIZES FROM THE SCHEMATIC
def microns(value):
    if value.endswith("u"):
        return float(value[:-1])
    return float(value) * (1e6 if "e-" in value else 1)


def read_netlist():
    devices = {}
    for line in open(NETLIST):
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        params = {key: microns(value) for key, value in (field.split("=") for field in fields if "=" in field)}
        model = [field for field in fields if "=" not in field][-1]
        devices[fields[0][1:]] = (model, params)
    return devices


def gencell_args(model, params):
    if model == "cap_cmim":
        return f"w {snap(params['w'])} l {snap(params['l'])}"
    if model == "rppd":
        return f"w {snap(params['w'])} l {snap(params['l'])} bar 0"
    fingers = int(params["ng"])
    return (f"w {snap(params['w'] / fingers)} l {snap(params['l'])} nf {fingers} guard 1 "
            f"conn_gates {int(fingers > 1)} gtc 0 glc 0 grc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0")


# DEVICE CELLS
def build_devices(devices):
    lines = ["load devices", "box 0 0 0 0"]
    for name, (model, params) in devices.items():
        lines += [f"magic::gencell sg13g2::{model} {name} {gencell_args(model, params)}",
                  f"cellname rename [instance list celldef {name}] dev_{name}"]
    lines += ["writeall force", "gds write devices.gds"]
    magic("\n".join(lines), "devices")

    layout = kdb.Layout()
    layout.read(os.path.join(OUT, "devices.gds"))
    cells = {}
    for name in devices:
        cell = layout.cell(f"dev_{name}")
        shapes = {}
        labels = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, shape.dtext.x, shape.dtext.y))
                else:
                    box = shape.dbbox()
                    shapes.setdefault((info.layer, info.datatype), []).append(
                        (box.left, box.bottom, box.right, box.top))
        box = cell.dbbox()
        cells[name] = {"box": (box.left, box.bottom, box.right, box.top), "shapes": shapes, "labels": labels}
    return cells


def inside(shape, x, y):
    return shape[0] - 1e-6 <= x <= shape[2] + 1e-6 and shape[1] - 1e-6 <= y <= shape[3] + 1e-6


def ring_corner(cell):
    metal1 = cell["shapes"][(8, 0)]
    top = max(metal1, key=lambda shape: (shape[3], shape[2] - shape[0]))
    return top[0], top[3]


def turned(box):
    return box[1], -box[2], box[3], -box[0]


# WIRING OF ONE DEVICE
class Device:
    def __init__(self, name, model, cell, nets, mirrored):
        self.name, self.model, self.mirrored = name, model, mirrored
        self.orient = ""
        if name in LYING:
            # magic's 90 turns clockwise
            self.orient = "90"
            cell = {"box": turned(cell["box"]), "labels": [(text, y, -x) for text, x, y in cell["labels"]],
                    "shapes": {layer: [turned(box) for box in boxes] for layer, boxes in cell["shapes"].items()}}
        self.cell = cell
        self.boxes = []     # (layer, x1, y1, x2, y2) in the device's frame, unmirrored
        self.pins = []      # (net, x1, x2, y) vertical on metal4 from y upward
        self.edits = []     # magic commands on the device cell itself
        left, bottom, right, top = cell["box"]
        nets = nets.split()
        if model == "cap_cmim":
            self.cap(nets, left, bottom, right, top)
        elif model == "rppd":
            self.resistor(nets, left, right)
        else:
            self.mos(nets, left, right)
        xs = [x for box in self.boxes for x in box[1:5:2]] + [left, right]
        xs += [x for pin in self.pins for x in pin[1:3]]
        self.left, self.right = min(xs), max(xs)
        self.bottom = min([bottom] + [box[2] for box in self.boxes])
        self.top = max([top] + [box[4] for box in self.boxes])

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, snap(x1), snap(y1), snap(x2), snap(y2)))

    def stack(self, vias, x1, y1, x2, y2):
        for via in vias:
            for metal in METALS[via]:
                self.add(metal, x1, y1, x2, y2)
            self.add(via, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def mos(self, nets, left, right):
        drain, gate, source = nets
        body = "vdd" if "pmos" in self.model else "vss"
        metal1 = self.cell["shapes"][(8, 0)]
        strips = {"D": [], "S": []}
        gate_pad = None
        for text, x, y in self.cell["labels"]:
            found = [shape for shape in metal1 if inside(shape, x, y)]
            if text == "G" and found and (gate_pad is None or found[0][3] > gate_pad[3]):
                gate_pad = found[0]

        # the generator may leave the last strip unlabelled, so strips are walked at the pitch
        ends = sorted((x, y) for text, x, y in self.cell["labels"] if text[0] in "DS")
        pitch = ends[1][0] - ends[0][0]
        for index in range(1000):
            x, y = ends[0][0] + index * pitch, ends[0][1]
            hits = [shape for shape in metal1 if inside(shape, x, y)]
            if not hits:
                break
            strips["DS"[index % 2]].append(hits[0])
        single = len(strips["D"]) + len(strips["S"]) == 2
        top = min(strip[3] for strip in strips["D"] + strips["S"])
        bottom = max(strip[1] for strip in strips["D"] + strips["S"])
        bands = {"D": (top - 0.5, top), "S": (bottom, bottom + 0.5)}

        # drain left, source right, each to a metal4 vertical just outside the cell
        for kind, net, side in (("D", drain, -1), ("S", source, 1)):
            wide = width(net, self.name)
            x1, x2 = (left - 0.3 - wide, left - 0.3) if side < 0 else (right + 0.3, right + 0.3 + wide)
            if single:
                strip = strips[kind][0]
                middle = (strip[1] + strip[3]) / 2
                half = min(0.2, (strip[3] - strip[1]) / 2)
                self.add("metal1", min(x1, strip[0]), middle - half, max(x2, strip[2]), middle + half)
                self.stack(("via1", "via2", "via3"), x1, middle - 0.2, x2, middle + 0.2)
                self.pins.append((net, snap(x1), snap(x2), snap(middle - 0.2)))
                continue
            y1, y2 = bands[kind]
            centres = [(strip[0] + strip[2]) / 2 for strip in strips[kind]]
            for centre in centres:
                self.add("metal2", centre - 0.15, y1, centre + 0.15, y2)
                self.add("via1", centre - 0.1, y1 + 0.05, centre + 0.1, y2 - 0.05)
                self.add("via2", centre - 0.1, y1 + 0.05, centre + 0.1, y2 - 0.05)
            if side < 0:
                self.add("metal3", x1, y1, max(centres) + 0.15, y2)
            else:
                self.add("metal3", min(centres) - 0.15, y1, x2, y2)
            self.stack(("via3",), x1, y1, x2, y2)
            self.pins.append((net, snap(x1), snap(x2), snap(y1)))

        # gate up through the open top of the ring, body from the ring's bottom left
        ring = min(metal1, key=lambda shape: (shape[1], -shape[2]))
        if single:
            # The lower gate contact of a single finger is under Metal1's minimum area and
            # has no room to grow, so it goes and its poly stays.
            lower = [shape for shape in metal1 if shape[0] == gate_pad[0] and shape[2] == gate_pad[2]
                     and shape[3] < bottom]
            self.edits = [f"box {lower[0][0]}um {lower[0][1]}um {lower[0][2]}um {lower[0][3]}um",
                          "erase pc", "erase m1", "paint poly"]
        outer = self.cell["box"][3]
        centre = (gate_pad[0] + gate_pad[2]) / 2
        wide = width(gate, self.name)
        column = max(centre, ring[0] + 0.75 + wide / 2)
        self.add("metal1", centre - 0.1, gate_pad[1], centre + 0.1, outer + 0.7)
        self.add("metal1", centre - 0.1, outer + 0.3, column, outer + 0.7)
        self.stack(("via1", "via2", "via3"), column - wide / 2, outer + 0.3, column + wide / 2, outer + 0.7)
        self.pins.append((gate, snap(column - wide / 2), snap(column + wide / 2), snap(outer + 0.3)))
        self.stack(("via1", "via2", "via3"), ring[0], ring[1] - 0.24, ring[0] + 0.4, ring[1] + 0.16)
        self.pins.append((body, snap(ring[0]), snap(ring[0] + 0.4), snap(ring[1] - 0.24)))

    def cap(self, nets, left, bottom, right, top):
        plate_top, plate_bottom = nets
        wide = width(plate_bottom, self.name)
        self.add("metal5", left - 2.8 - wide, -0.5, left, 0.5)
        self.add("metal4", left - 2.6 - wide, -0.4, left - 2.6, 0.4)
        self.add("via4", left - 2.55 - wide, -0.35, left - 2.65, 0.35)
        self.pins.append((plate_bottom, snap(left - 2.6 - wide), snap(left - 2.6), -0.4))
        wide = width(plate_top, self.name)
        self.add("metal6", 0, -0.82, right + 2.6, 0.82)
        self.add("via5", right + 1.1, -0.5, right + 2.1, 0.5)
        self.add("metal5", right + 0.9, -0.6, right + 2.8 + wide, 0.6)
        self.add("metal4", right + 2.6, -0.4, right + 2.6 + wide, 0.4)
        self.add("via4", right + 2.65, -0.35, right + 2.55 + wide, 0.35)
        self.pins.append((plate_top, snap(right + 2.6), snap(right + 2.6 + wide), -0.4))

    def resistor(self, nets, left, right):
        ends = {text: (x, y) for text, x, y in self.cell["labels"]}
        x, y = ends["R1"]
        wide = width(nets[0], self.name)
        self.stack(("via2", "via3"), x - max(0.2, wide / 2), y - 0.2, x + max(0.2, wide / 2), y + 0.2)
        self.pins.append((nets[0], snap(x - wide / 2), snap(x + wide / 2), snap(y - 0.2)))
        x, y = ends["R2"]
        wide = width(nets[1], self.name)
        self.stack(("via2",), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        x1, x2 = (left - 0.3 - wide, left - 0.3) if x < 0 else (right + 0.3, right + 0.3 + wide)
        self.add("metal3", min(x1, x - 0.2), y - 0.2, max(x2, x + 0.2), y + 0.2)
        self.stack(("via3",), x1, y - 0.2, x2, y + 0.2)
        self.pins.append((nets[1], snap(x1), snap(x2), snap(y - 0.2)))
        ring_left, ring_top = ring_corner(self.cell)
        self.stack(("via1", "via2", "via3"), ring_left, ring_top - 0.16, ring_left + 0.4, ring_top + 0.24)
        self.pins.append(("vss", snap(ring_left), snap(ring_left + 0.4), snap(ring_top - 0.16)))

    def placed(self, x, y):
        sign = -1 if self.mirrored else 1
        boxes = []
        for layer, x1, y1, x2, y2 in self.boxes:
            x1, x2 = sorted((sign * x1, sign * x2))
            boxes.append((layer, snap(x + x1), snap(y + y1), snap(x + x2), snap(y + y2)))
        pins = []
        for net, x1, x2, y1 in self.pins:
            x1, x2 = sorted((sign * x1, sign * x2))
            pins.append((net, snap(x + x1), snap(x + x2), snap(y + y1)))
        return boxes, pins

    def extent(self):
        if self.mirrored:
            return -self.right, -self.left
        return self.left, self.right


# FLOORPLAN AND CHANNELS
def floorplan(devices, cells):
    instances, boxes, tracks, verticals = [], [], {}, []
    net_rows = {}
    for row, (row_name, symmetric, entries) in enumerate(ROWS):
        for name, nets, mirrored in entries:
            for net in nets.split() + ["vss", "vdd"]:
                net_rows.setdefault(net, set()).add(row)
    y = 0.0
    for row, (row_name, symmetric, entries) in enumerate(ROWS):
        entries = [(piece, nets, mirrored) for name, nets, mirrored in entries
                   for piece in ([name] if name in devices else sorted(key for key in devices
                                                                       if key.startswith(name + "_")))]
        placed = [Device(name, devices[name][0], cells[name], nets, mirrored) for name, nets, mirrored in entries]
        spans = []
        for device in placed:
            left, right = device.extent()
            if symmetric:
                left, right = -max(-left, right), max(-left, right)
            spans.append((left, right))
        gaps = [PAIR_GAPS.get((a.name, b.name), HV_GAP if "hv" in a.model or "hv" in b.model else DEVICE_GAP)
                for a, b in zip(placed, placed[1:])]
        total = sum(right - left for left, right in spans) + sum(gaps)
        x = -total / 2
        row_top = y
        pins = []
        for index, (device, (left, right)) in enumerate(zip(placed, spans)):
            origin_x = snap(x - left)
            origin_y = snap(y - device.bottom)
            instances.append((device.name, device.orient, origin_x, origin_y, device.edits))
            placed_boxes, placed_pins = device.placed(origin_x, origin_y)
            boxes += placed_boxes
            pins += placed_pins
            row_top = max(row_top, origin_y + device.top)
            x += right - left + (gaps[index] if index < len(gaps) else 0)

        # one metal3 track a net above the row, tank first and twins side by side but kept apart;
        # a net's only pin in its top row needs no track there, as it goes down to the row below
        alone = set()
        for net, x1, x2, y1 in pins:
            if ([pin[0] for pin in pins].count(net) == 1 and max(net_rows[net]) == row
                    and row - 1 in tracks.get(net, {})):
                below = tracks[net][row - 1][1]
                if not any(other["net"] != net and other["x1"] < x2 + 0.3 and other["x2"] > x1 - 0.3
                           and other["y2"] > below
                           for other in verticals):
                    alone.add(net)
        track_y = snap(row_top + 0.8)
        row_tracks = {}
        previous = None
        for net in sorted({pin[0] for pin in pins} - alone,
                          key=lambda net: (net not in TANK, min(net, TWIN.get(net, net)), net)):
            if previous and (TWIN.get(previous) == net or previous in TANK and net not in TANK):
                track_y = snap(track_y + TWIN_SPACE - TRACK_SPACE)
            wide = max(pin[2] - pin[1] for pin in pins if pin[0] == net)
            wide = max(wide, WIDE_TRACKS.get(net, 0) if wide > 0.4 else 0)
            row_tracks[net] = (track_y, snap(track_y + wide))
            track_y = snap(track_y + wide + TRACK_SPACE)
            previous = net
        for net, x1, x2, y1 in pins:
            if net in alone:
                verticals.append({"net": net, "row": row, "x1": x1, "x2": x2, "y1": y1, "y2": snap(y1 + 0.4)})
                continue
            y2 = row_tracks[net][1]
            if TWIN.get(net) in row_tracks:
                y2 = max(y2, row_tracks[TWIN[net]][1])
            verticals.append({"net": net, "row": row, "x1": x1, "x2": x2, "y1": y1, "y2": y2})
        for net, (y1, y2) in row_tracks.items():
            xs = [x for pin in pins if pin[0] == net for x in pin[1:3]]
            tracks.setdefault(net, {})[row] = [min(xs), y1, max(xs), y2]
        y = snap(track_y + ROW_SPACE)
    missing = set(devices) - {instance[0] for instance in instances}
    if missing:
        sys.exit(f"not placed: {' '.join(sorted(missing))}")
    return instances, boxes, tracks, verticals


# NETS IN NEIGHBOURING ROWS
# A pin's vertical of the upper row goes on down to the lower row's track where
# it meets no other vertical. Other nets of several rows get spines.
def links(tracks, verticals):
    def clear(vertical, track):
        return not any(other["net"] != vertical["net"] and other["x1"] < vertical["x2"] + 0.3
                       and other["x2"] > vertical["x1"] - 0.3 and other["y1"] < vertical["y1"]
                       and other["y2"] > track[1] for other in verticals)

    def link(vertical, track):
        vertical["y1"] = track[1]
        vertical["via"] = track
        track[0], track[2] = min(track[0], vertical["x1"]), max(track[2], vertical["x2"])

        # a close vertical of the same net is merged with it, to leave no notch
        for other in verticals:
            if (other is not vertical and other["net"] == vertical["net"] and other["x1"] < vertical["x2"] + 0.3
                    and other["x2"] > vertical["x1"] - 0.3 and other["y1"] < vertical["y2"]
                    and other["y2"] > vertical["y1"]):
                vertical.setdefault("fill", []).append(
                    (min(other["x1"], vertical["x1"]), max(other["y1"], vertical["y1"]),
                     max(other["x2"], vertical["x2"]), min(other["y2"], vertical["y2"])))

    for vertical in verticals:
        rows = tracks[vertical["net"]]
        if vertical["row"] not in rows:
            if not clear(vertical, rows[vertical["row"] - 1]):
                sys.exit(f"no way down for {vertical}")
            link(vertical, rows[vertical["row"] - 1])

    spined = []
    for net, rows in tracks.items():
        order = sorted(rows)
        if len(order) < 2:
            continue
        if any(upper - lower != 1 for lower, upper in zip(order, order[1:])):
            spined.append(net)
            continue
        for lower, upper in zip(order, order[1:]):
            track = rows[lower]
            centre = (track[0] + track[2]) / 2
            candidates = sorted((vertical for vertical in verticals
                                 if vertical["net"] == net and vertical["row"] == upper),
                                key=lambda vertical: abs((vertical["x1"] + vertical["x2"]) / 2 - centre))
            for vertical in candidates:
                if clear(vertical, track):
                    link(vertical, track)
                    break
            else:
                spined.append(net)
                break

    def blocked(vertical, low, high):
        return any(other["net"] != vertical["net"] and other["x1"] < vertical["x2"] + 0.3
                   and other["x2"] > vertical["x1"] - 0.3 and other["y1"] < high and other["y2"] > low
                   for other in verticals)

    # mirrored verticals of twin nets run over the same height, where that meets no other net
    for vertical in verticals:
        for twin in verticals:
            if (TWIN.get(vertical["net"]) == twin["net"] and twin["row"] == vertical["row"]
                    and abs(twin["x1"] + vertical["x2"]) < 0.01):
                low, high = min(vertical["y1"], twin["y1"]), max(vertical["y2"], twin["y2"])
                if not blocked(vertical, low, high) and not blocked(twin, low, high):
                    vertical["y1"], vertical["y2"], twin["y1"], twin["y2"] = low, high, low, high
    return spined


# SPINES ON METAL4 JOIN THE TRACKS OF A NET ACROSS ROWS
def spines(boxes, tracks, verticals, spined):
    left_edge = min(track[0] for rows in tracks.values() for track in rows.values())
    right_edge = max(track[2] for rows in tracks.values() for track in rows.values())
    edge = max(-left_edge, right_edge) + 1.0
    order = sorted((net for net in spined if net not in RIGHT),
                   key=lambda net: (0 if TWIN.get(net) in spined else 1, net))
    offset = {"L": edge, "R": edge}
    right = sorted((net for net in spined if net in RIGHT),
                   key=lambda net: (order.index(TWIN[net]) if TWIN.get(net) in order else len(order), net))
    for net in order + right:
        side = "R" if net in RIGHT else "L"
        wide = max(track[3] - track[1] for track in tracks[net].values())
        if side == "L":
            x1, x2 = -offset[side] - wide, -offset[side]
        else:
            x1, x2 = offset[side], offset[side] + wide
        offset[side] = snap(offset[side] + wide + TRACK_SPACE)
        x1, x2 = snap(x1), snap(x2)
        rows = tracks[net].values()
        boxes.append(("metal4", x1, min(track[1] for track in rows), x2, max(track[3] for track in rows)))
        for track in rows:
            track[0], track[2] = min(track[0], x1), max(track[2], x2)
            boxes.append(("via3", x1 + 0.05, track[1] + 0.05, x2 - 0.05, track[3] - 0.05))
    for vertical in verticals:
        x1, x2 = vertical["x1"], vertical["x2"]
        boxes.append(("metal4", x1, vertical["y1"], x2, vertical["y2"]))
        boxes += [("metal4", *fill) for fill in vertical.get("fill", [])]
        for track in (tracks[vertical["net"]].get(vertical["row"]), vertical.get("via")):
            if track:
                boxes.append(("via3", x1 + 0.05, track[1] + 0.05, x2 - 0.05, track[3] - 0.05))
    for net, rows in tracks.items():
        for x1, y1, x2, y2 in rows.values():
            boxes.append(("metal3", x1, y1, x2, y2))


# Vias of joined verticals on one track become one, so that no cut falls short of its neighbour.
def merged(boxes, layer):
    kept = []
    for box in sorted((box for box in boxes if box[0] == layer), key=lambda box: (box[2], box[4], box[1])):
        last = kept[-1] if kept else None
        if layer.startswith("via") and last and last[2:5:2] == box[2:5:2] and box[1] - last[3] < 0.3:
            kept[-1] = (layer, last[1], last[2], max(last[3], box[3]), last[4])
        else:
            kept.append(box)
    return kept


def draw(instances, boxes, tracks, verticals):
    lines = []
    for name, orient, x, y, edits in instances:
        if edits:
            lines += [f"load dev_{name}"] + edits
    lines += ["load ilfd", "box 0 0 0 0"]
    for name, orient, x, y, edits in instances:
        lines.append(f"getcell dev_{name} {orient} child 0 0 parent {x}um {y}um")
    for layer in ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "via1", "via2", "via3", "via4", "via5"):
        for kind, x1, y1, x2, y2 in merged(boxes, layer):
                lines.append(f"box {x1}um {y1}um {x2}um {y2}um")
                lines.append(f"paint {layer}")
    # each port on its widest track, where its widest vertical meets it
    for index, net in enumerate(PORTS):
        row = max(tracks[net], key=lambda row: (tracks[net][row][3] - tracks[net][row][1], -row))
        x1, y1, x2, y2 = tracks[net][row]
        crossing = [vertical for vertical in verticals if vertical["net"] == net and vertical["row"] == row]
        if crossing:
            widest = max(crossing, key=lambda vertical: vertical["x2"] - vertical["x1"])
            x1, x2 = widest["x1"], widest["x2"]
        lines += [f"box {x1}um {y1}um {x2}um {y2}um", f"label {net} c metal3", f"port make {index + 1}"]
    lines += ["select top cell", "drc check", "drc catchup", "puts \"magic drc [drc list count total]\"",
              "writeall force", "gds write ilfd_magic.gds"]
    magic("\n".join(lines), "ilfd")


# EXTBLOCK OVER EACH RPPD, WHICH MAGIC LEAVES OUT
def add_extblock(devices):
    layout = kdb.Layout()
    layout.read(os.path.join(OUT, "ilfd_magic.gds"))
    block = layout.layer(111, 0)
    for name, (model, params) in devices.items():
        if model != "rppd":
            continue
        cell = layout.cell(f"dev_{name}")
        region = kdb.Region(cell.shapes(layout.layer(5, 0))) + kdb.Region(cell.shapes(layout.layer(128, 0)))
        cell.shapes(block).insert(region.bbox().enlarged(int(0.18 / layout.dbu)))
    layout.write(os.path.join(OUT, "ilfd.gds"))


# The generator stops at 30 um a side, so a larger MIM is drawn as equal squares in parallel.
def split_caps(devices):
    for name, (model, params) in list(devices.items()):
        pieces = math.ceil(params["w"] * params["l"] / 900)
        if model == "cap_cmim" and pieces > 1:
            side = math.sqrt(params["w"] * params["l"] / pieces)
            del devices[name]
            for piece in range(pieces):
                devices[f"{name}_{piece + 1}"] = (model, {"w": side, "l": side})


def main():
    os.makedirs(OUT, exist_ok=True)
    for stale in os.listdir(OUT):
        if stale.endswith((".mag", ".gds")):
            os.remove(os.path.join(OUT, stale))
    devices = read_netlist()
    split_caps(devices)
    cells = build_devices(devices)
    instances, boxes, tracks, verticals = floorplan(devices, cells)
    spines(boxes, tracks, verticals, links(tracks, verticals))
    draw(instances, boxes, tracks, verticals)
    add_extblock(devices)


if __name__ == "__main__":
    main()
