# SPEF nets

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import rc, units

# a net without resistance still gets one resistor, because OpenSTA 3.1.0's dmp_ceff_two_pole
# stops on an assertion at a net whose only resistor is 0 ohm
LINK_RESISTANCE = 1e-3

CAP_UNIT = 1e-15
HEADER = ('*SPEF "IEEE 1481-1998"', '*DATE "written by numthreshwave"', '*VENDOR "numthreshwave"',
          '*PROGRAM "numthreshwave"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
          "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
          "*L_UNIT 1 HENRY")
_UNIT = re.compile(r"^\*([TCRL])_UNIT\s+(\S+)\s+(\S+)$")
_SCALE = {"C": {"FF": 1e-15, "PF": 1e-12}, "R": {"OHM": 1.0, "KOHM": 1e3}}

# the driver of a stand-alone net file
DRIVER = "u1"
DRIVER_INPUTS = ("A", "B")
DRIVER_OUTPUT = "Y"
OUTPUT_PORT = "y"
NOTES = ("load", "slew", "origin")


class SpefError(ValueError):
    pass


@dataclass
class Net:
    name: str
    connections: list
    caps: dict
    resistors: list

    @property
    def total(self):
        return sum(self.caps.values())


@dataclass
class Spef:
    design: str
    ports: dict
    nets: dict
    notes: dict = field(default_factory=dict)


def number(value):
    return f"{value:.6g}"


def load_net(name, driver_pin, port, load, receiver=False):
    """Gives the net of an RC load from a driver pin to an output port, node by node as the solver takes it.

    With receiver set, the far end is an instance's input pin instead of a port.
    """
    near, further = load.node_capacitances()
    resistors = load.resistors()
    if not resistors:
        nodes = [driver_pin, port]
        caps = {driver_pin: near, port: 0.0}
        resistors = [LINK_RESISTANCE]
    else:
        nodes = [driver_pin] + [f"{name}:{index}" for index in range(1, len(resistors))] + [port]
        caps = {driver_pin: near}
        caps.update(zip(nodes[1:], further))
    links = [(nodes[index], nodes[index + 1], value) for index, value in enumerate(resistors)]
    far = ("I", port, "I") if receiver else ("P", port, "O")
    return Net(name, [("I", driver_pin, "O"), far], caps, links)


def link_net(name, driver_pin, port):
    return Net(name, [("I", driver_pin, "O"), ("P", port, "O")], {}, [(driver_pin, port, LINK_RESISTANCE)])


def input_net(port, pin):
    return Net(port, [("P", port, "I"), ("I", pin, "I")], {}, [(port, pin, LINK_RESISTANCE)])


def text(spef):
    lines = list(HEADER[:1]) + [f'*DESIGN "{spef.design}"'] + list(HEADER[1:])
    lines += [f"// {key} {spef.notes[key]}" for key in spef.notes]
    lines += ["", "*PORTS"] + [f"{port} {direction}" for port, direction in spef.ports.items()]
    for net in spef.nets.values():
        lines += ["", f"*D_NET {net.name} {number(net.total / CAP_UNIT)}", "*CONN"]
        lines += [f"*{kind} {node} {direction}" for kind, node, direction in net.connections]
        if net.caps:
            lines.append("*CAP")
            lines += [f"{index} {node} {number(value / CAP_UNIT)}" for index, (node, value) in enumerate(net.caps.items(), 1)]
        lines.append("*RES")
        lines += [f"{index} {first} {second} {number(value)}" for index, (first, second, value) in enumerate(net.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write(spef, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(spef))


def net_file(load, slew, origin):
    """Gives the stand-alone SPEF of one load, driven by u1 with its inputs on ports a and b."""
    nets = {port.lower(): input_net(port.lower(), f"{DRIVER}:{port}") for port in DRIVER_INPUTS}
    nets[OUTPUT_PORT] = load_net(OUTPUT_PORT, f"{DRIVER}:{DRIVER_OUTPUT}", OUTPUT_PORT, load)
    ports = {port.lower(): "I" for port in DRIVER_INPUTS}
    ports[OUTPUT_PORT] = "O"
    notes = {"load": load.text, "slew": f"{number(slew * 1e12)}p", "origin": origin}
    return Spef("net", ports, nets, notes)


def read(path):
    """Reads a SPEF file of the form written here; a line that it does not know fails."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"no SPEF file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER[0]:
        raise SpefError(f"{path} line 1: not a SPEF file of IEEE 1481-1998")
    scale = {"C": None, "R": None}
    design, ports, nets, notes = None, {}, {}, {}
    section, net = None, None

    def fail(number, message):
        raise SpefError(f"{path} line {number}: {message}")

    for number_, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue

        # notes and header
        if line.startswith("//"):
            words = line[2:].split(None, 1)
            if len(words) == 2 and words[0] in NOTES:
                notes[words[0]] = words[1].strip()
            continue
        if net is None and section != "ports":
            if line.startswith("*DESIGN "):
                design = line.split(None, 1)[1].strip('"')
                continue
            found = _UNIT.match(line)
            if found:
                kind, value, unit = found.groups()
                if kind in scale:
                    if unit.upper() not in _SCALE[kind]:
                        fail(number_, f"unknown unit {unit}")
                    scale[kind] = float(value) * _SCALE[kind][unit.upper()]
                continue
            if line.split()[0] in {entry.split()[0] for entry in HEADER}:
                continue

        # sections
        if line == "*PORTS":
            section = "ports"
            continue
        if line.startswith("*D_NET "):
            words = line.split()
            if len(words) != 3 or net is not None:
                fail(number_, f"bad net line {line!r}")
            net = Net(words[1], [], {}, [])
            section = None
            continue
        if line in ("*CONN", "*CAP", "*RES"):
            if net is None:
                fail(number_, f"{line} outside a net")
            section = line[1:].lower()
            continue
        if line == "*END":
            if net is None:
                fail(number_, "*END outside a net")
            if net.name in nets:
                fail(number_, f"net {net.name} is given twice")
            nets[net.name] = net
            net, section = None, None
            continue

        # entries
        words = line.split()
        try:
            if section == "ports" and len(words) == 2 and words[1] in ("I", "O", "B"):
                ports[words[0]] = words[1]
            elif section == "conn" and len(words) == 3 and words[0] in ("*P", "*I") and words[2] in ("I", "O", "B"):
                net.connections.append((words[0][1], words[1], words[2]))
            elif section == "cap" and len(words) == 3:
                net.caps[words[1]] = float(words[2]) * scale["C"]
            elif section == "res" and len(words) == 4:
                net.resistors.append((words[1], words[2], float(words[3]) * scale["R"]))
            else:
                fail(number_, f"unknown line {line!r}")
        except (TypeError, ValueError):
            fail(number_, f"unknown line {line!r}, or a unit missing before it")

    if net is not None:
        raise SpefError(f"{path}: net {net.name} has no *END")
    if design is None:
        raise SpefError(f"{path}: no *DESIGN line")
    if not nets:
        raise SpefError(f"{path} holds no nets")
    return Spef(design, ports, nets, notes)


def read_net_file(path):
    """Reads a stand-alone net file: its load, its slew and the output net, which must be exactly that load's."""
    spef = read(path)
    missing = [key for key in ("load", "slew") if key not in spef.notes]
    if missing:
        raise SpefError(f"{path}: no '// {missing[0]}' line")
    try:
        load = rc.parse_load(spef.notes["load"])
        slew = units.parse(spef.notes["slew"], "s")
    except (rc.LoadError, units.UnitError) as error:
        raise SpefError(f"{path}: {error}") from None
    net = spef.nets.get(OUTPUT_PORT)
    if net is None:
        raise SpefError(f"{path}: no net {OUTPUT_PORT}")
    expected = load_net(OUTPUT_PORT, f"{DRIVER}:{DRIVER_OUTPUT}", OUTPUT_PORT, load)
    problem = difference(net, expected)
    if problem:
        raise SpefError(f"{path}: net {OUTPUT_PORT} is not the load {load.text} of its '// load' line: {problem}")
    return spef, load, slew


def difference(net, expected, share=1e-5):
    """Names the first way in which a net differs from the expected one, or gives ''."""
    def near(first, second):
        return abs(first - second) <= share * max(abs(first), abs(second), 1e-18)

    if sorted(net.connections) != sorted(expected.connections):
        return f"connections {net.connections} against {expected.connections}"
    if set(net.caps) - set(expected.caps):
        return f"capacitance on unknown node {sorted(set(net.caps) - set(expected.caps))[0]}"
    for node, value in expected.caps.items():
        if not near(net.caps.get(node, 0.0), value):
            return f"{number(net.caps.get(node, 0.0) / CAP_UNIT)} fF at {node} against {number(value / CAP_UNIT)} fF"
    links = {frozenset(pair[:2]): pair[2] for pair in net.resistors}
    wanted = {frozenset(pair[:2]): pair[2] for pair in expected.resistors}
    if set(links) != set(wanted) or len(links) != len(net.resistors):
        return f"resistors between {sorted(sorted(pair) for pair in links)} against {sorted(sorted(pair) for pair in wanted)}"
    for pair, value in wanted.items():
        if not near(links[pair], value):
            return f"{number(links[pair])} ohm between {' and '.join(sorted(pair))} against {number(value)} ohm"
    return ""


def rename(net, name, nodes):
    """Gives a copy of a net under a new name, each node mapped through nodes or onto the new name."""
    def node(old):
        if old in nodes:
            return nodes[old]
        if old.startswith(f"{net.name}:"):
            return f"{name}:{old.split(':', 1)[1]}"
        raise SpefError(f"net {net.name}: node {old} has no new name")

    return Net(name, [(kind, node(old), direction) for kind, old, direction in net.connections],
               {node(old): value for old, value in net.caps.items()},
               [(node(first), node(second), value) for first, second, value in net.resistors])
