import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "vielock_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIE_CELLS = "-hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
# The flow's own list, which also keeps the clock gate out of abc's choice.
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
CLOCK_GATES = 4
CLOCK = "clk_ref8"
LOAD_CELL = "sg13g2_inv_1"

# STIMULUS
# Edge k is the k-th rising clk_ref8 edge, counted from 1. The reset
# synchroniser lets the registers go at edge 2, the start request written at
# edge 3 puts the sequencer into trim at edge 4 with the shortest timer of any
# state (TRIM_CYCLES), and the standby pin, synchronised over edges 3 and 4,
# takes it into standby at edge 5. The sequencer's clock stops once that timer
# has run out, near edge 28. These edges run on the netlist's function in
# Icarus, and the transistor run starts from the flop states after them.
PERIOD = 12.8e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
RESET_RELEASE = 1e-9
WRITE_EDGE = 3
CTRL_WRITE = 0x15            # enable, start, relock, automatic codes
STATUS_ADDRESS = 4
STATUS_STANDBY = 0x20        # phase 0 (idle), codes invalid, no failure, not locked
PRE_EDGES = 36               # in Icarus, into the settled standby
CHECK_CYCLES = 4             # last cycles in Icarus in which no gated clock may move
GATED_CLOCKS = ("sequencer_clock", "register_clock", "output_clock", "counter.count_clock")

# TRANSISTOR RUN OF THE MOVING CONE
CYCLES = 5                   # whole cycles run
SETTLED_CYCLES = 2           # averaged, each within TOLERANCE of their mean
TOLERANCE = 0.01
STEP = 20e-12

ENABLES = ("vco_en", "ilfd_en", "buf_en", "div_en", "count_en", "cp_en", "vctrl_preset")


class LogicError(Exception):
    pass


# RTL AND SYNTHESIS
def rtl_files(config=ROOT / "flow/config.mk"):
    """The logic's sources, from the flow's VERILOG_FILES."""
    text = re.sub(r"\\\n", " ", Path(config).read_text())
    found = re.search(r"^(?:export\s+)?VERILOG_FILES\s*[:?]?=\s*(.*)$", text, re.M)
    if not found:
        raise LogicError(f"no VERILOG_FILES in {config}")
    files = []
    for word in found.group(1).split():
        path = word.replace("$(RTL)", str(ROOT / "rtl"))
        if "$" in path or not path.endswith((".sv", ".v")):
            raise LogicError(f"cannot read {word!r} in VERILOG_FILES")
        files.append(Path(path))
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError("missing RTL: " + ", ".join(missing))
    return files


def liberty():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / PLATFORM / "lib" / LIBERTY
    if not path.is_file():
        raise LogicError(f"{path} is missing")
    return path


def synthesise(folder):
    """The logic mapped on the kit's cells, as Yosys's JSON netlist."""
    if shutil.which("yosys") is None:
        raise LogicError("yosys is not on the PATH")
    lib = liberty()
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    output = folder / "logic.json"
    script = "; ".join([
        f"read_liberty -lib {lib}",
        "read_slang -D SYNTHESIS " + " ".join(str(path) for path in rtl_files()),
        f"synth -top {TOP} -flatten",
        "select -assert-none t:$_DLATCH*",
        f"select -assert-count {CLOCK_GATES} t:sg13g2_lgcp_1",
        f"dfflibmap -liberty {lib} -dont_use sg13g2_dfrbp_2",
        f"abc -liberty {lib} {dont_use}",
        f"hilomap -singleton {TIE_CELLS}",
        "opt_clean -purge",
        "rename -enumerate",
        "stat",
        f"write_json {output}",
        f"write_verilog -noattr {folder / 'logic.v'}",
    ])
    output.unlink(missing_ok=True)
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "logic_synth.log"), "-p", script],
                         capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    if run.returncode != 0 or not output.is_file():
        raise LogicError("yosys failed, see logic_synth.log: " + (run.stderr or run.stdout)[-1000:])
    return json.loads(output.read_text())


# FUNCTION IN ICARUS
# Icarus cannot read the kit's own Verilog models, so the cells' functions come
# from the Liberty through Yosys. The clock gate is a latch with an AND, as its
# Liberty and the RTL's model describe it.
CLOCK_GATE_MODEL = """module sg13g2_lgcp_1 (GCLK, CLK, GATE);
  output GCLK;
  input CLK, GATE;
  reg held;
  always @(CLK or GATE)
    if (!CLK)
      held <= GATE;
  assign GCLK = CLK & held;
endmodule
"""


def functional_cells(folder):
    output = folder / "logic_cells.v"
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty()}; "
                          f"write_verilog -noattr {output}"], capture_output=True, text=True)
    if run.returncode != 0 or not output.is_file():
        raise LogicError("yosys could not write the cells' functions: " + run.stderr[-500:])
    text = re.sub(r"^module sg13g2_lgcp_1\b.*?^endmodule\s*$", "", output.read_text(), flags=re.M | re.S)
    output.write_text(text + CLOCK_GATE_MODEL)
    return output


def picoseconds(time):
    return int(round(time * 1e12))


def testbench(design, top=TOP):
    """Icarus testbench that drives the netlist as the transistor stimulus does
    up to PRE_EDGES and dumps its last CHECK_CYCLES cycles."""
    ports = design["modules"][top]["ports"]
    lines = ["`timescale 1ps/1ps", "module logic_standby_tb;"]
    for name, port in ports.items():
        width = len(port["bits"])
        kind = "reg" if port["direction"] == "input" else "wire"
        lines.append(f"  {kind} {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    lines.append(f"  {top} dut (" + ", ".join(f".{name}({name})" for name in ports) + ");")
    write_at = edge_time(WRITE_EDGE - 1) + 0.25 * PERIOD
    write_end = edge_time(WRITE_EDGE) + 0.25 * PERIOD
    events = sorted([(RESET_RELEASE, "rst_n = 1;"), (write_at, "standby = 1; cfg_write = 1;"),
                     (write_end, f"cfg_write = 0; cfg_addr = {STATUS_ADDRESS};")])
    lines += ["  initial begin",
              "    clk_ref8 = 0; rst_n = 0; standby = 0; cfg_write = 0; cfg_addr = 0;",
              f"    cfg_wdata = {CTRL_WRITE}; peak_hi = 0; phase_bad = 0; fbcount = 0;"]
    now = 0
    for time, action in events:
        lines.append(f"    #{picoseconds(time) - now} {action}")
        now = picoseconds(time)
    lines += ["  end",
              "  initial begin",
              f"    #{picoseconds(FIRST_EDGE)};",
              f"    forever begin clk_ref8 = 1; #{picoseconds(PERIOD / 2)}; clk_ref8 = 0; "
              f"#{picoseconds(PERIOD / 2)}; end",
              "  end",
              "  initial begin",
              f"    #{picoseconds(edge_time(PRE_EDGES - CHECK_CYCLES) + 0.5 * PERIOD)};",
              '    $dumpfile("logic_standby.vcd");',
              "    $dumpvars(0, dut);",
              f"    #{picoseconds(CHECK_CYCLES * PERIOD)};",
              "    $dumpall;",
              "    $finish;",
              "  end",
              "endmodule", ""]
    return "\n".join(lines)


def read_vcd(text):
    """Each variable as (scope, name) with its values over the dump, as a list
    of (time, value) strings, vectors widened to their declared width."""
    codes, values, widths, scope = {}, {}, {}, []
    time = 0
    body = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if not body:
            if words[0] == "$scope":
                scope.append(words[2].lstrip("\\"))
            elif words[0] == "$upscope":
                scope.pop()
            elif words[0] == "$var":
                key = (".".join(scope), words[4].lstrip("\\"))
                codes.setdefault(words[3], []).append(key)
                values[key] = []
                widths[key] = int(words[2])
            elif words[0] == "$enddefinitions":
                body = True
            continue
        if words[0].startswith("#"):
            time = int(words[0][1:])
        elif words[0][0] in "01xz" and not words[0].startswith("$"):
            for key in codes.get(words[0][1:], []):
                values[key].append((time, words[0][0]))
        elif words[0][0] == "b" and len(words) == 2:
            for key in codes.get(words[1], []):
                bits = words[0][1:]
                fill = bits[0] if bits[0] in "xz" else "0"
                values[key].append((time, bits.rjust(widths[key], fill)))
    if not body:
        raise LogicError("the dump has no definitions")
    return values


def flop_states(design, values, top=TOP):
    """Stored bit of every flop at the end of the dump, by cell name."""
    states = {}
    for name, cell in design["modules"][top]["cells"].items():
        if not cell["type"].startswith("sg13g2_dfrbp"):
            continue
        found = [history for (scope, variable), history in values.items()
                 if scope.split(".")[-1] == name and variable == "IQ"]
        if len(found) != 1 or not found[0]:
            raise LogicError(f"no stored state of flop {name} in the dump")
        last = found[0][-1][1]
        if last not in "01":
            raise LogicError(f"flop {name} holds {last!r}")
        states[name] = int(last)
    return states


def moving_clocks(values):
    """Gated clocks of the logic that change inside the dump."""
    moving = []
    for (scope, variable), history in values.items():
        if scope.count(".") == 1 and variable in GATED_CLOCKS and len({value for _, value in history}) > 1:
            moving.append(variable)
    return sorted(moving)


def standby_state(folder, design):
    """Flop states in the settled standby, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    cells = functional_cells(folder)
    (folder / "logic_standby_tb.v").write_text(testbench(design))
    image = folder / "logic_standby.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(folder / "logic.v"), str(cells),
                               str(folder / "logic_standby_tb.v")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError("iverilog failed on the gate netlist: " + compiled.stderr[-1000:])
    dump = folder / "logic_standby.vcd"
    dump.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not dump.is_file():
        raise LogicError("vvp failed on the gate netlist: " + (run.stderr or run.stdout)[-1000:])
    values = read_vcd(dump.read_text())
    moving = moving_clocks(values)
    if moving:
        raise LogicError(f"gated clocks still move after edge {PRE_EDGES - CHECK_CYCLES}: " + ", ".join(moving))
    found = {variable for (scope, variable) in values if scope.count(".") == 1}
    missing = [clock for clock in GATED_CLOCKS if clock not in found]
    if missing:
        raise LogicError("no gated clock " + ", ".join(missing) + " in the netlist")
    return flop_states(design, values), net_levels(design, values), moving_bits(design, values)


def top_scope(values):
    scopes = {scope for scope, _ in values if scope.count(".") == 1}
    if len(scopes) != 1:
        raise LogicError("the dump does not hold the netlist's top alone")
    return scopes.pop()


def net_levels(design, values, top=TOP):
    """Logic level of every named bit of the netlist at the end of the dump."""
    module = design["modules"][top]
    scope = top_scope(values)
    levels = {}
    for name, net in module["netnames"].items():
        history = values.get((scope, name))
        if not history:
            continue
        # a vector's string runs from its top bit
        for bit, level in zip(net["bits"], reversed(history[-1][1])):
            if isinstance(bit, int) and level in "01":
                levels[bit] = int(level)
    return levels


def initial_state(design, states, vdd, pins_text, levels=None, top=TOP):
    """.ic lines that put every flop's slave latch and output in its state,
    and every net at its logic level, so that the operating point only has to
    find the nodes inside the cells. The kit flop drives Q from net5 through
    two inverters, and net2 is net5's complement."""
    layout = re.search(r"^\.subckt sg13g2_dfrbpq_1 .*?^\.ends", pins_text, re.M | re.S)
    if not layout or not all(re.search(pattern, layout.group(0), re.M) for pattern in (
            r"^XN15 Q net1 VSS", r"^XN14 net1 net5 VSS", r"^XN12 net2 net5 ")):
        raise LogicError("sg13g2_dfrbpq_1 no longer has the latch nodes net5 and net2")
    lines = []
    for name, value in sorted(states.items()):
        if design["modules"][top]["cells"][name]["type"] != "sg13g2_dfrbpq_1":
            raise LogicError(f"{name} is not an sg13g2_dfrbpq_1")
        path = f"xlogic.{instance(name)}"
        high, low = (vdd, 0.0) if value else (0.0, vdd)
        lines.append(f".ic v({path}.net5)={high} v({path}.net2)={low} v({path}.net1)={low}")
    for bit, level in sorted((levels or {}).items()):
        node = net_node(design, bit, top)
        if node is not None:
            lines.append(f".ic v({node})={vdd if level else 0.0}")
    return "\n".join(lines) + "\n"


def instance(name):
    return "x" + re.sub(r"\W", "_", name.lstrip("\\"))


# GATE NETLIST AS SPICE
def cell_pins(text):
    """Pin order of each .subckt in a SPICE library."""
    pins = {}
    for found in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        pins[found.group(1)] = found.group(2).split()
    return pins


def net_node(design, bit, top=TOP):
    """The deck's node of a bit of the logic, or None for an input, which its source sets."""
    for name, port in design["modules"][top]["ports"].items():
        if bit in port["bits"]:
            if port["direction"] == "input":
                return None
            return port_nodes(name, port["bits"])[port["bits"].index(bit)]
    return f"xlogic.n{bit}"


def port_nodes(name, bits):
    return [name] if len(bits) == 1 else [f"{name}{index}" for index in range(len(bits))]


def gate_netlist(design, pins, top=TOP):
    """The top module of a Yosys JSON netlist as a .subckt of kit cells, with
    its ports, then vdd and vss, and bus ports split into name0, name1 and so on."""
    module = design["modules"].get(top)
    if module is None:
        raise LogicError(f"no module {top} in the netlist")
    nodes = {}
    ports = []
    for name, port in module["ports"].items():
        for node, bit in zip(port_nodes(name, port["bits"]), port["bits"]):
            if not isinstance(bit, int):
                raise LogicError(f"port {name} is tied to {bit!r}")
            if bit in nodes:
                # Two ports on one net, joined by a zero-volt source below.
                continue
            nodes[bit] = node
        ports += port_nodes(name, port["bits"])

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise LogicError(f"undriven bit {bit!r} in the netlist")
        return nodes.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(ports) + " vdd vss"]
    for name, port in module["ports"].items():
        for alias, bit in zip(port_nodes(name, port["bits"]), port["bits"]):
            if nodes[bit] != alias:
                lines.append(f"vjoin_{alias} {alias} {nodes[bit]} 0")
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise LogicError(f"{kind} is not a kit cell with a SPICE model")
        connections = {pin: bits for pin, bits in cell["connections"].items()}
        wide = [pin for pin, bits in connections.items() if len(bits) != 1]
        if wide:
            raise LogicError(f"{kind} has multi-bit pins {wide}")
        nets = []
        for pin in pins[kind]:
            if pin == "VDD":
                nets.append("vdd")
            elif pin == "VSS":
                nets.append("vss")
            elif pin in connections:
                nets.append(node(connections.pop(pin)[0]))
            else:
                raise LogicError(f"{name}: pin {pin} of {kind} is not connected")
        if connections:
            raise LogicError(f"{name}: {kind} has no pin {sorted(connections)} in its SPICE model")
        lines.append(f"{instance(name)} " + " ".join(nets) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", ports


def library_cells(text, names):
    blocks = []
    for cell in sorted(set(names)):
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise LogicError(f"no {cell} in the kit's standard cells")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


# DECK
def edge_time(cycle):
    return FIRST_EDGE + (cycle - 1) * PERIOD


# MOVING CONE
def moving_bits(design, values, top=TOP):
    """Bits of the netlist that change at any time inside the dump."""
    scope = top_scope(values)
    moving = set()
    for name, net in design["modules"][top]["netnames"].items():
        history = values.get((scope, name))
        if not history:
            continue
        for index, bit in enumerate(net["bits"]):
            # a vector's string runs from its top bit
            if isinstance(bit, int) and len({value[-1 - index] for _, value in history}) > 1:
                moving.add(bit)
    return moving


def cell_pins_by_direction(cell, name):
    directions = cell.get("port_directions")
    if not directions or set(directions) != set(cell["connections"]):
        raise LogicError(f"{name}: the netlist gives no direction for every pin")
    inputs = {pin: bits[0] for pin, bits in cell["connections"].items() if directions[pin] == "input"}
    outputs = {pin: bits[0] for pin, bits in cell["connections"].items() if directions[pin] == "output"}
    return inputs, outputs


def moving_cone(design, moving, top=TOP):
    """Cells with an input on a moving bit, and the cells whose inputs all hold."""
    module = design["modules"][top]
    cone, still = [], []
    drivers = {}
    for name, cell in module["cells"].items():
        inputs, outputs = cell_pins_by_direction(cell, name)
        for bit in outputs.values():
            drivers[bit] = name
        (cone if moving & set(inputs.values()) else still).append(name)

    # Every moving bit is driven from the cone or is the clock, or the cone misses a source.
    clock = module["ports"][CLOCK]["bits"][0]
    outside = sorted(bit for bit in moving if bit != clock and drivers.get(bit) not in cone)
    if outside:
        raise LogicError("moving bits driven from outside the cone: " + ", ".join(map(str, outside[:10])))
    return sorted(cone), sorted(still)


def cone_design(design, cone, levels, top=TOP):
    """The cone as a netlist of its own, with the clock as its one input,
    every output port it drives as a port, and every other input tied to
    its standby level."""
    module = design["modules"][top]
    driven = set()
    for name in cone:
        driven |= set(cell_pins_by_direction(module["cells"][name], name)[1].values())
    clock = module["ports"][CLOCK]["bits"][0]

    def tied(bit):
        if not isinstance(bit, int) or bit in driven or bit == clock:
            return bit
        if bit not in levels:
            raise LogicError(f"bit {bit} has no level in the dump")
        return str(levels[bit])

    cells = {}
    for name in cone:
        cell = module["cells"][name]
        cells[name] = dict(cell, connections={pin: [tied(bits[0])] for pin, bits in cell["connections"].items()})
    ports = {CLOCK: {"direction": "input", "bits": [clock]}}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for node, bit in zip(port_nodes(name, port["bits"]), port["bits"]):
            if bit in driven:
                ports[node] = {"direction": "output", "bits": [bit]}
    return {"modules": {top: {"ports": ports, "cells": cells, "netnames": {}}}}


def cone_stimulus(ports):
    """clk_ref8 from edge 1, the cone alone on vdd_logic, and a kit load on
    every output on its own supply."""
    lines = [
        "vlogic vdd_logic 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        f"vclk {CLOCK} 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
    ]
    for port in ports:
        if port != CLOCK:
            lines.append(f"xload_{port} load_{port} {port} vdd_load 0 {LOAD_CELL}")
    lines.append(f"xlogic {' '.join(ports)} vdd_logic 0 {TOP}")
    return "\n".join(lines) + "\n"


def cone_deck(header, cone, kit_text):
    pins = cell_pins(kit_text)
    subckt, ports = gate_netlist(cone, pins)
    if ports[0] != CLOCK:
        raise LogicError(f"the cone's first port is {ports[0]}, not {CLOCK}")
    used = set(re.findall(r" (sg13g2_\w+)$", subckt, re.M)) | {LOAD_CELL}
    return f"""* vielock logic in standby, moving cone on the kit's cells
.include {header}
{library_cells(kit_text, used)}
{subckt}
{cone_stimulus(ports)}"""


def standby_outputs(design, levels, top=TOP):
    """Status read and the enables that are high, from the dump's levels."""
    ports = design["modules"][top]["ports"]

    def level(name, index=0):
        bit = ports[name]["bits"][index]
        if bit not in levels:
            raise LogicError(f"{name}[{index}] has no level in the dump")
        return levels[bit]

    status = sum(level("cfg_rdata", index) << index for index in range(len(ports["cfg_rdata"]["bits"])))
    return status, [name for name in ENABLES if level(name)]


# LEAKAGE FROM THE LIBERTY
def liberty_leakage(text):
    """Per cell, (cell_leakage_power, [(when, value)]) in watts."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\d+)([munpf]?)W"?', text)
    if not unit:
        raise LogicError("the Liberty gives no leakage_power_unit")
    scale = float(unit.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}[unit.group(2)]
    starts = [(found.start(), found.group(1)) for found in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)]
    cells = {}
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        body = text[start:end]
        total = re.search(r"cell_leakage_power\s*:\s*([-+\d.eE]+)", body)
        if not total:
            raise LogicError(f"{name} has no cell_leakage_power in the Liberty")
        states = []
        for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", body, re.S):
            value = re.search(r"value\s*:\s*([-+\d.eE]+)", group.group(1))
            when = re.search(r'when\s*:\s*"([^"]*)"', group.group(1))
            if not value or not when:
                raise LogicError(f"{name} has a leakage_power group without value or when")
            states.append((when.group(1), float(value.group(1)) * scale))
        cells[name] = (float(total.group(1)) * scale, states)
    return cells


def boolean(expression, pins):
    """Value of a Liberty boolean expression (! and ' for not, & * or a space
    for and, | + for or, ^ for xor) with each pin's level from `pins`."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]", expression)
    if "".join(tokens) != re.sub(r"\s", "", expression):
        raise LogicError(f"cannot read {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"{expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            value = not primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise LogicError(f"unbalanced {expression!r}")
        elif token in ("0", "1"):
            value = token == "1"
        elif token and re.match(r"[A-Za-z_]", token):
            if token not in pins:
                raise LogicError(f"{token} in {expression!r} has no level")
            value = bool(pins[token])
        else:
            raise LogicError(f"cannot read {expression!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+", "^"):
            operator = take()
            other = both()
            value = (value != other) if operator == "^" else (value or other)
        return value

    value = either()
    if position != len(tokens):
        raise LogicError(f"cannot read {expression!r}")
    return value


def cell_leakage(library, kind, pins):
    """Leakage of one cell in the state `pins`, and whether the Liberty gave it for that state."""
    if kind not in library:
        raise LogicError(f"{kind} is not in the Liberty")
    total, states = library[kind]
    if not states:
        return total, False
    matches = [value for when, value in states if boolean(when, pins)]
    if len(matches) > 1:
        raise LogicError(f"{kind}: {len(matches)} leakage states match {pins}")
    return (matches[0], True) if matches else (total, False)


def still_leakage(design, names, levels, library, top=TOP):
    """Liberty leakage of the cells `names` at their levels, summed, and the
    count of cells that took cell_leakage_power."""
    cells = design["modules"][top]["cells"]
    total = 0.0
    averaged = 0
    for name in names:
        cell = cells[name]
        pins = {}
        for pin, bits in cell["connections"].items():
            bit = bits[0]
            if bit in ("0", "1"):
                pins[pin] = int(bit)
            elif bit in levels:
                pins[pin] = levels[bit]
        power, by_state = cell_leakage(library, cell["type"], pins)
        total += power
        averaged += not by_state
    return total, averaged
