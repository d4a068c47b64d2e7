"""Power of the whole IP at tt: the analog part locked, plus the routed logic in a deck of its own.

The analog part runs locked at its preset point for two reference cycles. The
logic is the flow's routed netlist (build/flow/.../6_final.v, written by
`make build`) as instances of the kit's sky130_fd_sc_hd cells on transistors,
each net loaded by its capacitance from the flow's extraction (6_final.spef).
It powers up, leaves reset on a quick clock, and is averaged over the next
LOGIC_CYCLES reference cycles. From reset the logic sits in BIAS, where the
timer, the div edge counter with its Gray crossing, the registered count and
the phase sample switch as they do in LOCKED, so ref and div run at lock
(falling together) with divq at twice div's rate, falling a quarter div period
after each edge of div, and the bus is idle. The
logic's deck runs at tt alone, where the specification's row is, and the other
corners print the analog part only.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth import measure
from liplcsynth.loopdeck import FREF, deck, detector_reset, first_edges, lock_point, locked_start
from liplcsynth.spice import ROOT, SimulationError, cpu_seconds, read_wrdata, run, run_deck, signoff_context
from liplcsynth.stimulus import EDGE

# The locked analog part draws the same power each cycle to 0.05 %, so two cycles do.
CYCLES = 2
# ref falls with div's first edge of the free run and then once a period. The loop
# starts from its lock presets, so one lead cycle before the average is enough: at tt
# three lead cycles read 0.03 % lower.
LEAD_CYCLES = 1
# The free run only needs div's first falling edge, which comes after about 8 ns at tt.
# When it has not come by FIRST_STOP the longer run of the loop bench looks for it.
FIRST_STOP = 12e-9
# An average of the supply current needs no exact tank frequency, so both runs take
# twice the loop bench's step. At tt this moves the figure by under 0.01 %.
STEP = 12.5e-12

# Logic deck
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "pll_ctrl" / "base"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
    / "sky130_fd_sc_hd.spice"
LOGIC_CYCLES = 10
# Power-up and reset run on a quick clock to save simulated time. The deck's supply ramps
# over 1 ns from every node at 0 V and rst_n rises at 2 ns. ref then rises every 2 ns from
# 3 ns, so the register reset is released at 5 ns, BIAS begins at 7 ns and bias_en rises
# at 9 ns. div falls at 10 ns and again with ref at 12 ns, which releases its side, and
# from there ref and div run at lock. divq, the divider's second stage, rises with each
# edge of div and falls half way to the next.
RELEASE = 2e-9
LEAD_TOGGLES = {
    "ref_clk": (False, [3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9, 11e-9]),
    "div": (True, [10e-9, 11e-9]),
    "divq": (True, [10.5e-9, 11e-9, 11.5e-9, 12e-9]),
}
LOCK_START = 12e-9
SUPPLIES = {"VPWR": "vdl", "VPB": "vdl", "VGND": "0", "VNB": "0"}
# ref through 50 ohm as in the loop's deck; div, divq and the static pins through 1 kohm
SOURCE_OHMS = {"ref_clk": 50}
DEFAULT_OHMS = 1000
# each output into its next stage's input
LOAD_F = 10e-15
# bus idle on STATUS, flags clear
STATIC = {"addr": 0x2, "wdata": 0x00, "we": 0, "dc_hi": 0, "dc_lo": 0, "vc_lo": 0, "vc_hi": 0}


# Routed netlist

def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token):
    """A net as the netlist and the extraction both spell it: escapes and spaces dropped."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return token.replace("\\", "").strip()


_IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_NET = rf"(?:{_IDENT}\s*(?:\[\d+\])?|\d+'[bB][01])"
_INSTANCE = re.compile(rf"^({_IDENT})\s+({_IDENT})\s*\((.*)\)$", re.DOTALL)
_PIN = re.compile(rf"\.({_IDENT})\s*\(\s*({_NET})?\s*\)")


def parse_netlist(text, top=None):
    """Ports, instances and aliases of a flat structural Verilog module.

    Returns (ports, instances, aliases): ports maps each bit (name or name[i]) to
    "input" or "output", instances is a list of (cell, instance, {pin: net}), and
    aliases lists the (left, right) pairs of assign statements.
    """
    text = _strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\(.*?\);(.*?)\bendmodule\b", text, flags=re.DOTALL)
    if not modules:
        raise ValueError("no module in the netlist")
    if top is not None:
        modules = [m for m in modules if m[0] == top]
        if not modules:
            raise ValueError(f"no module {top} in the netlist")
    if len(modules) != 1:
        raise ValueError(f"{len(modules)} modules in the netlist, one expected")
    body = modules[0][1]

    ports, instances, aliases = {}, [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split(" ", 1)
        if words[0] in ("input", "output", "inout"):
            match = re.fullmatch(rf"(input|output|inout)\s*(?:wire\s*)?(?:\[(\d+):(\d+)\])?\s*(.+)", statement)
            if not match:
                raise ValueError(f"can't read the declaration '{statement}'")
            direction, high, low, names = match.groups()
            for name in names.split(","):
                name = net_name(name)
                if high is None:
                    ports[name] = direction
                else:
                    for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                        ports[f"{name}[{bit}]"] = direction
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            match = re.fullmatch(rf"assign\s+({_NET})\s*=\s*({_NET})", statement)
            if not match:
                raise ValueError(f"can't read '{statement}'")
            aliases.append((net_name(match[1]), net_name(match[2])))
        else:
            match = _INSTANCE.match(statement)
            if not match:
                raise ValueError(f"can't read '{statement[:80]}'")
            pins = {}
            inside = match[3].strip()
            consumed = 0
            for pin in _PIN.finditer(inside):
                if inside[consumed:pin.start()].strip(" ,"):
                    raise ValueError(f"{match[2]}: can't read '{inside[consumed:pin.start()]}'")
                consumed = pin.end()
                if pin[2] is not None:
                    pins[net_name(pin[1])] = net_name(pin[2])
            if inside[consumed:].strip(" ,"):
                raise ValueError(f"{match[2]}: can't read '{inside[consumed:]}'")
            instances.append((net_name(match[1]), net_name(match[2]), pins))
    if not instances:
        raise ValueError("the module holds no cell")
    if "inout" in ports.values():
        raise ValueError("the module has inout ports")
    return ports, instances, aliases


def cell_ports(text):
    """Port lists of the subcircuits in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text):
        found[match[1]] = [word for word in match[2].split() if "=" not in word]
    if not found:
        raise ValueError("no subcircuit in the cell library")
    return found


def spef_caps(text):
    """Total capacitance in farads of each net of a SPEF file, by net name."""
    scale, names, caps, section = None, {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}
            if len(words) != 3 or words[2].upper() not in units:
                raise ValueError(f"can't read '{line.strip()}'")
            scale = float(words[1]) * units[words[2].upper()]
        elif re.fullmatch(r"\*[A-Z_]+", words[0]):
            section = words[0]
            if section == "*D_NET":
                if len(words) != 3:
                    raise ValueError(f"can't read '{line.strip()}'")
                key = words[1]
                if key.startswith("*") and key not in names:
                    raise ValueError(f"*D_NET {key} is not in the name map")
                try:
                    value = float(words[2])
                except ValueError as exc:
                    raise ValueError(f"*D_NET {key}: capacitance '{words[2]}' is not a number") from exc
                if not np.isfinite(value) or value < 0:
                    raise ValueError(f"*D_NET {key}: capacitance {value}")
                if scale is None:
                    raise ValueError("*D_NET before *C_UNIT")
                caps[names.get(key, net_name(key))] = value * scale
        elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = net_name(words[1])
    if not caps:
        raise ValueError("no *D_NET in the SPEF")
    return caps


def node_names(nets):
    """SPICE node names for nets: letters, digits and _ only, unique without regard to case."""
    nodes, used = {}, {"0", "vdl", "vdd"}
    for net in sorted(nets):
        base = re.sub(r"\W", "_", net).strip("_") or "n"
        node, count = f"l_{base}", 1
        while node.lower() in used:
            count += 1
            node = f"l_{base}_{count}"
        used.add(node.lower())
        nodes[net] = node
    return nodes


def logic_circuit(ports, instances, aliases, library, caps=None):
    """Instance lines of the logic on node names, its nets' capacitors, and the node of each port.

    Supply pins go to vdl and ground. A pin left out or unconnected gets a node of its
    own. Constants 1'b0 and 1'b1 go to ground and vdl. Extracted nets that the netlist
    lacks are an error.
    """
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a != b:
            # keep the port's name for the merged net
            if a in ports:
                parent[b] = a
            else:
                parent[a] = b

    nets = set(ports) | {find(net) for _, _, pins in instances for net in pins.values()}
    constants = {"1'b0": "0", "1'B0": "0", "1'b1": "vdl", "1'B1": "vdl"}
    nets -= set(constants)
    nodes = node_names(nets)

    def node(net):
        return constants.get(net) or nodes[find(net)]

    lines, floating = [], 0
    for index, (cell, name, pins) in enumerate(instances):
        if cell not in library:
            raise ValueError(f"{name}: cell {cell} is not in the kit's library")
        unknown = set(pins) - set(library[cell])
        if unknown:
            raise ValueError(f"{name}: {cell} has no pin {sorted(unknown)[0]}")
        connections = []
        for port in library[cell]:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif port in pins:
                connections.append(node(pins[port]))
            else:
                floating += 1
                connections.append(f"l_open{floating}")
        lines.append(f"xl{index} {' '.join(connections)} {cell}")

    loads = []
    if caps is not None:
        missing = [net for net in caps if net not in SUPPLIES and find(net) not in nodes]
        if missing:
            raise ValueError(f"{len(missing)} extracted nets are not in the netlist, {missing[0]} first")
        for index, (net, value) in enumerate(sorted(caps.items())):
            if net not in SUPPLIES and value > 0:
                loads.append(f"cw{index} {nodes[find(net)]} 0 {value:.4e}")
    port_nodes = {port: node(port) for port in ports}
    return lines, loads, port_nodes


# Kit devices binned ahead

def included_files(path, seen=()):
    """A SPICE file and every file it includes, depth first."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no model file {path}")
    files = [path]
    for match in re.finditer(r"(?im)^\.include\s+(\S+)\s*$", path.read_text(errors="replace")):
        other = Path(match[1].strip("'\""))
        other = other if other.is_absolute() else path.parent / other
        if other not in seen and other not in files:
            files += included_files(other, (*seen, path))
    return files


def device_definitions(files, names):
    """Text of the first .subckt ... .ends block of each device in names, over the files in order."""
    found = {}
    for path in files:
        text = Path(path).read_text(errors="replace")
        for name in names:
            if name in found:
                continue
            match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
            if match:
                found[name] = match[0]
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"the models define no {missing[0]}")
    return found


def model_blocks(body):
    """Start and end offsets of each .model card (with its + lines and comments) in a subcircuit."""
    blocks, lines, offset, current = [], body.splitlines(keepends=True), 0, None
    for line in lines:
        head = line.lstrip()[:1]
        if line.lower().startswith(".model"):
            if current is not None:
                blocks.append((current, offset))
            current = offset
        elif current is not None and head not in ("+", "*", ""):
            blocks.append((current, offset))
            current = None
        offset += len(line)
    if current is not None:
        blocks.append((current, offset))
    return blocks


def bin_limits(card):
    """lmin, lmax, wmin and wmax of a model card, in metres."""
    limits = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)\b", card, re.IGNORECASE)
        if not match:
            raise ValueError(f"model card without {key}: {card.splitlines()[0]}")
        limits[key] = float(match[1])
    return limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]


def pick_bin(definition, length, width):
    """The model card of a device's subcircuit whose bin holds length and width (um)."""
    blocks = model_blocks(definition)
    if not blocks:
        raise ValueError(f"{definition.split()[1]} holds no model card")
    # ngspice bins on lmin <= l < lmax and wmin <= w < wmax; the margin absorbs rounding
    slack = 1e-12
    chosen = []
    for start, end in blocks:
        lmin, lmax, wmin, wmax = bin_limits(definition[start:end])
        if lmin - slack <= length * 1e-6 < lmax - slack and wmin - slack <= width * 1e-6 < wmax - slack:
            chosen.append(definition[start:end])
    if len(chosen) != 1:
        raise ValueError(f"{len(chosen)} bins of {definition.split()[1]} hold l={length} w={width}")
    return chosen[0]


_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def _statements(text):
    """Statements of a SPICE text with comments dropped and + lines joined."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def flattened(definition, length, width, prefix):
    """One size of a kit device as top-level parameters and one model, with the device line's rest.

    ngspice copies every card of a subcircuit into each instance, and the kit's fets
    carry up to 48 bins, so the logic's thirteen thousand devices as subcircuits take
    gigabytes and minutes to set up. Each size used is written once instead: the
    subcircuit's parameters at the top level under prefix, the one model card whose bin
    holds the size, and the parameters of its M line. The mismatch terms then take one
    value per size, which is the nominal one while MC_MM_SWITCH is 0.

    Returns (text, model name, parameters of the device line).
    """
    statements = _statements(definition)
    header = statements[0].split()
    if header[0].lower() != ".subckt":
        raise ValueError(f"not a subcircuit: {statements[0][:40]}")
    values = dict(_ASSIGNMENT.findall(" ".join(header[1:])))
    mos = None
    for statement in statements[1:]:
        if statement.lower().startswith(".param"):
            values.update(_ASSIGNMENT.findall(statement[6:]))
        elif statement[:1].lower() == "m":
            if mos is not None:
                raise ValueError(f"{header[1]} has more than one device line")
            mos = statement
    if mos is None:
        raise ValueError(f"{header[1]} has no device line")
    values.update(l=f"{length:g}", w=f"{width:g}", nf="1", mult="1")
    local = sorted(values, key=len, reverse=True)

    def rename(value):
        if value[:1] not in "{'":
            return value
        return re.sub(r"\b(" + "|".join(map(re.escape, local)) + r")\b(?!\s*\()",
                      lambda m: f"{prefix}_{m[1]}", value)

    lines = [f".param {prefix}_{name} = {rename(value)}" for name, value in values.items()]
    card = " ".join(_statements(pick_bin(definition, length, width))).split()
    model = f"{prefix}_model"
    body = " ".join(f"{name}={rename(value)}" for name, value in _ASSIGNMENT.findall(" ".join(card[3:])))
    lines.append(f".model {model} {card[2]} {body}")
    words = mos.split()
    rest = " ".join(f"{name}={rename(value)}" for name, value in _ASSIGNMENT.findall(" ".join(words[6:])))
    return "\n".join(lines), model, rest


def _size(word):
    """A length as the kit's cells write it (420000u is 0.42 um under the models' scale of 1u)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", word)
    if not match:
        raise ValueError(f"can't read the size {word}")
    return float(match[1]) * (1e-6 if match[2] else 1.0)


def flat_cells(library_text, cells, model_files):
    """The subcircuits of the used cells with their fets as M lines on one model per size.

    Returns the text of a SPICE library holding the sizes' parameters and models, and the cells.
    """
    bodies = {}
    for cell in cells:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", library_text)
        if not match:
            raise ValueError(f"cell {cell} is not in the kit's library")
        bodies[cell] = match[0].replace("\n+", " ")

    device = re.compile(r"(?im)^x(\S+)((?:\s+\S+){4})\s+(sky130_fd_pr__\w*fet\w*)(\s+[^\n]*)$")
    sizes = set()
    for body in bodies.values():
        for match in device.finditer(body):
            words = dict(word.split("=", 1) for word in match[4].split() if "=" in word)
            if set(words) - {"l", "w"} or "l" not in words or "w" not in words:
                raise ValueError(f"can't size '{match[0].strip()}'")
            sizes.add((match[3], _size(words["l"]), _size(words["w"])))
    definitions = device_definitions(model_files, sorted({name for name, _, _ in sizes}))
    parts, lines = [], {}
    for index, (name, length, width) in enumerate(sorted(sizes)):
        text, model, rest = flattened(definitions[name], length, width, f"fet{index}")
        parts.append(text)
        lines[name, length, width] = f"{model} {rest}"

    def point(match):
        words = dict(word.split("=", 1) for word in match[4].split() if "=" in word)
        return f"m{match[1]}{match[2]} {lines[match[3], _size(words['l']), _size(words['w'])]}"

    parts += [device.sub(point, body) for body in bodies.values()]
    return "\n\n".join(parts) + "\n"


def bit_value(port, values):
    """Level of one port bit (name or name[i]) from a table of whole-port values."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", port)
    name, bit = (match[1], int(match[2])) if match else (port, 0)
    if name not in values:
        raise ValueError(f"no stimulus for input {port}")
    return values[name] >> bit & 1


def clock(name, node, vdd, high_first, toggles):
    """A PWL clock with EDGE-long edges that starts high or low and changes level at each of toggles."""
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for when in toggles:
        points += [(when, level), (when + EDGE, vdd - level)]
        level = vdd - level
    pairs = [f"{t:.6e} {v:g}" for t, v in points]
    return "\n".join([f"{name} {node} 0 pwl("] + [f"+ {p}" for p in pairs] + ["+ )"])


def clock_toggles(port, stop, fref=FREF):
    """Level changes of ref_clk, div or divq: the quick lead, then lock from LOCK_START, where
    ref and div change level every half period and divq every quarter."""
    period = 1 / fref
    high_first, lead = LEAD_TOGGLES[port]
    step = period / 4 if port == "divq" else period / 2
    first = LOCK_START + (step if port == "divq" else 0.0)
    steady = [first + k * step for k in range(int((stop - first) / step) + 1)]
    return high_first, lead + steady


def logic_circuit_text(ctx, circuit, ports, stop, fref=FREF):
    """The logic's cells, its nets' capacitors and the pins' sources: ref and div at lock after
    power-up and reset, divq at twice div's rate, bus idle."""
    vdd = ctx["vdd"]
    lines, loads, port_nodes = circuit
    sources = []
    for port, direction in sorted(ports.items()):
        node = port_nodes[port]
        if direction == "output":
            sources.append(f"cl_{node} {node} 0 {LOAD_F:.3g}")
            continue
        name = port.split("[")[0]
        source = f"{node}_s"
        if name in LEAD_TOGGLES:
            sources.append(clock(f"v_{node}", source, vdd, *clock_toggles(name, stop, fref)))
        elif name == "rst_n":
            sources.append(f"v_{node} {source} 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})")
        else:
            sources.append(f"v_{node} {source} 0 {vdd if bit_value(port, STATIC) else 0}")
        sources.append(f"r_{node} {source} {node} {SOURCE_OHMS.get(name, DEFAULT_OHMS)}")
    return "\n".join(lines + loads + sources) + "\n"


def average_power(t, current, vdd, start, stop):
    """Mean power in watts drawn from a supply over [start, stop]; current is the source's
    branch current, negative while it delivers."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V")
    return -measure.window_mean(t, current, start, stop) * vdd


def logic_power(ctx, results=FLOW_RESULTS):
    """Mean power in watts of the routed logic over LOGIC_CYCLES reference cycles."""
    netlist, spef = Path(results) / "6_final.v", Path(results) / "6_final.spef"
    for path in (netlist, spef, CELLS):
        if not path.exists():
            raise SimulationError(f"no {path}; make build runs the flow that writes it")
    ports, instances, aliases = parse_netlist(netlist.read_text(), "pll_ctrl")
    library = CELLS.read_text()
    circuit = logic_circuit(ports, instances, aliases, cell_ports(library), spef_caps(spef.read_text()))
    cells = Path(ctx["dir"]) / "logic_cells.spice"
    cells.write_text(flat_cells(library, sorted({cell for cell, _, _ in instances}),
                                     included_files(ctx["header"])))
    stop = LOCK_START + LOGIC_CYCLES / FREF
    (Path(ctx["dir"]) / "power_logic_circuit.spice").write_text(logic_circuit_text(ctx, circuit, ports, stop))
    run_deck(dict(ctx, netlist=cells), "power_logic", csparams={"tstop": f"{stop:.6e}"}, name="logic")
    data = read_wrdata(Path(ctx["dir"]) / "logic.dat")
    return average_power(data["time"], data["i(vlogic)"], ctx["vdd"], LOCK_START, stop)


# Analog part

def first_edge(ctx, point):
    """div's first falling edge after 1 ns with the pump off and ref still, and whether div starts high."""
    try:
        return first_edges(ctx, point, count=1, stop=FIRST_STOP, step=STEP)
    except SimulationError:
        return first_edges(ctx, point, count=1)


def analog_power(ctx):
    """Mean power in watts of the analog IP, locked, over CYCLES reference cycles."""
    period = 1 / FREF
    point = lock_point(ctx, FREF)
    edges, div_high = first_edge(ctx, point)
    falls, anchor = locked_start(edges, LEAD_CYCLES, 0.0)
    begin = anchor + period / 2
    stop = begin + CYCLES * period
    locked = dict(point, presets={**point["presets"], **detector_reset(ctx["vdd"], div_high, ctx["netlist"])})
    run(deck(ctx, locked, falls, None, stop, "i(vdd)", STEP), ctx["dir"], "power")
    data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    return average_power(data["time"], data["i(vdd)"], ctx["vdd"], begin, data["time"][-1])


def main():
    ctx = signoff_context()
    try:
        analog = analog_power(ctx)
        logic = logic_power(ctx) if ctx["corner"] == "tt" else None
    except (SimulationError, ValueError, OSError) as exc:
        print(f"power bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    print(f"p_analog_mw = {analog * 1e3:.3f}")
    if logic is not None:
        print(f"p_logic_mw = {logic * 1e3:.4f}")
        print(f"p_mw = {(analog + logic) * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
