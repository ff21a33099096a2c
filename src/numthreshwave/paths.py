# Whole timed paths

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import axes, cells, current, decks, drive, kits, metrics, mvtm, nldm, opensta, pathsta, rc, spef, spice, sweep, \
    tables, testbench, units
from .results import write_results

FOLDER = Path(__file__).resolve().parents[2] / "tests" / "cases" / "paths"
SLEWS = (20e-12, 500e-12)
EDGES = pathsta.EDGES
MIN_STAGES = 5
MIN_LUMPED_STAGES = 1
INPUT_PORT = "in"
OUTPUT_PORT = "out"

_ARC = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*):([A-Za-z_][A-Za-z0-9_]*)\s*$")
_STAGE_KEYS = {"cell", "arc", "when", "net", "loads"}
_LOAD_KEYS = {"cell", "pin", "count", "when"}
_PATH_KEYS = {"kit", "gated", "reason", "slews", "stage"}

# the net of a stage without a wire: the pins on it are its whole load
NO_WIRE = rc.Load("pi", 0.0, 0.0, 0.0, 0.0, 1)


class PathError(ValueError):
    pass


def log(message):
    print(message, flush=True)


@dataclass
class Fanout:
    """Input pins of one cell that a stage's net drives beside the next stage, each copy in its side state."""
    cell: str
    pin: str
    count: int
    side: dict


@dataclass
class LoadInstance:
    """One copy of a fanout cell on a stage's net."""
    name: str
    fanout: Fanout

    def side_port(self, pin):
        return f"{self.name}_{pin}"

    def output_wire(self, pin):
        return f"{self.name}_{pin}"


@dataclass
class Stage:
    """One cell of a path: its arc's pins, its side state, the net that its output drives and the pins on that net."""
    number: int
    cell: str
    input: str
    output: str
    side: dict
    load: rc.Load
    fanout: list = field(default_factory=list)

    @property
    def instance(self):
        return f"u{self.number}"

    @property
    def net(self):
        return f"n{self.number}"

    @property
    def wired(self):
        return self.load.resistance > 0

    def side_port(self, pin):
        return f"{self.instance}_{pin}"

    def load_instances(self):
        """Gives every copy of the fanout cells, named u<stage>_l1 onwards in file order."""
        found = []
        for fanout in self.fanout:
            for _copy in range(fanout.count):
                found.append(LoadInstance(f"{self.instance}_l{len(found) + 1}", fanout))
        return found


@dataclass
class PathSpec:
    """A path file: a chain of cells of one kit, each driving the next through its RC net."""
    name: str
    kit: str
    gated: bool
    reason: str
    stages: list
    file: Path
    slews: tuple = SLEWS

    @property
    def top(self):
        return f"path_{self.name}"

    @property
    def wired(self):
        return all(stage.wired for stage in self.stages)

    def net_of(self, stage):
        """The net that a stage drives: the next stage's input net, or the output port's net."""
        return OUTPUT_PORT if stage.number == len(self.stages) else stage.net

    def input_net(self, stage):
        return INPUT_PORT if stage.number == 1 else self.stages[stage.number - 2].net

    def receiver(self, stage):
        """The stage that a stage's net drives, or None for the last."""
        return None if stage.number == len(self.stages) else self.stages[stage.number]

    def side_ports(self):
        return [(stage, pin, value) for stage in self.stages for pin, value in sorted(stage.side.items())]

    def load_ports(self):
        """Gives (load instance, pin, value) of every held input of the fanout cells."""
        return [(instance, pin, value) for stage in self.stages for instance in stage.load_instances()
                for pin, value in sorted(instance.fanout.side.items())]

    def holds(self):
        """Gives (port, value) of every held input, the stages' first."""
        return ([(stage.side_port(pin), value) for stage, pin, value in self.side_ports()]
                + [(instance.side_port(pin), value) for instance, pin, value in self.load_ports()])


def read_path(file):
    """Reads a path file; an unknown key, a missing field or a net that does not parse fails with the file named."""
    file = Path(file)
    if not file.is_file():
        raise PathError(f"no path file {file}")
    try:
        document = tomllib.loads(file.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PathError(f"{file} does not parse as TOML: {error}") from None
    unknown = set(document) - _PATH_KEYS
    if unknown:
        raise PathError(f"{file}: unknown key {sorted(unknown)[0]!r}; a path file holds {', '.join(sorted(_PATH_KEYS))}")
    if "kit" not in document:
        raise PathError(f"{file}: no kit")
    try:
        kit = kits.get(document["kit"])
    except kits.KitError as error:
        raise PathError(f"{file}: {error}") from None
    gated = document.get("gated", True)
    if not isinstance(gated, bool):
        raise PathError(f"{file}: gated must be true or false")
    reason = str(document.get("reason", "")).strip()
    if not gated and len(reason.split()) < 3:
        raise PathError(f"{file}: a path that is not gated needs a reason of three words or more")
    slews = read_slews(document["slews"], file) if "slews" in document else SLEWS

    # every stage has a net or none has
    entries = document.get("stage", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PathError(f"{file}: stage must be a list of [[stage]] tables")
    with_net = [number for number, entry in enumerate(entries, 1) if "net" in entry]
    if with_net and len(with_net) < len(entries):
        raise PathError(f"{file}: only stages {', '.join(map(str, with_net))} of {len(entries)} have a net; "
                        f"give every stage a net, or none for lumped nets")
    wired = bool(with_net)
    least = MIN_STAGES if wired else MIN_LUMPED_STAGES
    if len(entries) < least:
        raise PathError(f"{file}: {len(entries)} stages, a path on {'RC' if wired else 'lumped'} nets needs "
                        f"{least} or more")

    stages = []
    for number, entry in enumerate(entries, 1):
        where = f"{file}: stage {number}"
        unknown = set(entry) - _STAGE_KEYS
        if unknown:
            raise PathError(f"{where}: unknown key {sorted(unknown)[0]!r}")
        for key in ("cell", "arc"):
            if key not in entry:
                raise PathError(f"{where}: no {key}")
        match = _ARC.match(str(entry["arc"]))
        if not match:
            raise PathError(f"{where}: arc {entry['arc']!r} is not INPUT:OUTPUT, such as A:Y")
        try:
            side = drive.parse_when(entry.get("when")) or {}
            load = rc.parse_load(entry["net"]) if wired else NO_WIRE
        except (drive.DriveError, rc.LoadError) as error:
            raise PathError(f"{where}: {error}") from None
        if wired and load.lumped:
            raise PathError(f"{where}: net {load.text} has no resistance, so it is no RC net")
        fanout = read_fanout(entry.get("loads", []), kit, where)
        if fanout and wired:
            raise PathError(f"{where}: loads can only sit on a lumped net, a stage without net, and this stage "
                            f"drives the RC net {load.text}")
        stages.append(Stage(number, kit.cell_name(str(entry["cell"])), match.group(1), match.group(2), side, load,
                            fanout))
    return PathSpec(file.stem, kit.name, gated, reason, stages, file, slews)


def read_slews(value, file):
    """Reads a path's input slews, SPICE numbers such as "20p"; gives them in seconds, in file order."""
    if not isinstance(value, list) or not value:
        raise PathError(f"{file}: slews must list one input slew or more, such as [\"5p\", \"20p\"]")
    low, high = axes.SLEW_RANGE
    found = []
    for item in value:
        try:
            slew = round(units.parse(item, "s"), 18)
        except units.UnitError as error:
            raise PathError(f"{file}: slews: {error}") from None
        if not low <= slew <= high:
            raise PathError(f"{file}: slew {item!r} lies outside {low * 1e12:g} ps to {high * 1e9:g} ns")
        if slew in found:
            raise PathError(f"{file}: slew {item!r} is given twice")
        found.append(slew)
    return tuple(found)


def read_fanout(entries, kit, where):
    """Reads a stage's loads, each an inline table of cell, pin, count and side state."""
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PathError(f"{where}: loads must be a list of inline tables, such as [{{cell = \"inv_2\", pin = \"A\"}}]")
    found = []
    for number, entry in enumerate(entries, 1):
        here = f"{where}, load {number}"
        unknown = set(entry) - _LOAD_KEYS
        if unknown:
            raise PathError(f"{here}: unknown key {sorted(unknown)[0]!r}; a load holds "
                            f"{', '.join(sorted(_LOAD_KEYS))}")
        for key in ("cell", "pin"):
            if key not in entry:
                raise PathError(f"{here}: no {key}")
        count = entry.get("count", 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PathError(f"{here}: count must be a whole number of 1 or more, not {count!r}")
        try:
            side = drive.parse_when(entry.get("when")) or {}
        except drive.DriveError as error:
            raise PathError(f"{here}: {error}") from None
        found.append(Fanout(kit.cell_name(str(entry["cell"])), str(entry["pin"]), count, side))
    return found


def read_paths(files=None):
    """Reads the given path files, or every path file in the folder of path cases, in name order."""
    files = [Path(file) for file in files] if files else sorted(FOLDER.glob("*.toml"))
    if not files:
        raise PathError(f"no path files in {FOLDER}")
    found = [read_path(file) for file in files]
    names = [spec.name for spec in found]
    for name in names:
        if names.count(name) > 1:
            raise PathError(f"two path files are named {name}")
    return found


# Liberty functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


def evaluate(function, values):
    """Evaluates a Liberty function such as '(A0&!S) | (A1&S)' at the pin values given as 0 or 1."""
    tokens = []
    for name, operator, stray in _TOKEN.findall(function):
        if stray:
            raise PathError(f"function {function!r}: cannot read {stray!r}")
        tokens.append(name or operator)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() | value
        return value

    def both():
        value = factor()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
                value &= factor()
            elif peek() == "^":
                take()
                value ^= factor()
            else:
                value &= factor()
        return value

    def factor():
        token = take() if peek() is not None else None
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise PathError(f"function {function!r}: a bracket is not closed")
            take()
        elif token is not None and (token[0].isalpha() or token[0] == "_"):
            if token not in values:
                raise PathError(f"function {function!r}: no value for pin {token}")
            value = int(values[token])
        else:
            raise PathError(f"function {function!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = either()
    if position != len(tokens):
        raise PathError(f"function {function!r}: unexpected {tokens[position]!r}")
    return result


def input_pins(cell):
    return [pin for pin, entry in cell.pins.items() if entry.get("direction") == "input"]


def output_pins(cell):
    return [pin for pin, entry in cell.pins.items() if entry.get("direction") == "output"]


def check_stage(stage, cell, where):
    """Checks a stage's pins and side state against its cell; gives True for a positive and False for a negative sense."""
    inputs = input_pins(cell)
    if stage.input not in inputs or stage.output not in output_pins(cell):
        raise PathError(f"{where}: {stage.cell} has no arc {stage.input} to {stage.output} "
                        f"(inputs {', '.join(inputs)}, outputs {', '.join(output_pins(cell))})")
    wanted = sorted(set(inputs) - {stage.input})
    if sorted(stage.side) != wanted:
        raise PathError(f"{where}: the side state must set {', '.join(wanted) or 'no pin'}, "
                        f"not {drive.state_text(stage.side)}")
    function = cell.pins[stage.output].get("function")
    if not function:
        raise PathError(f"{where}: {stage.cell} pin {stage.output} has no function")
    low = evaluate(function, {**stage.side, stage.input: 0})
    high = evaluate(function, {**stage.side, stage.input: 1})
    if low == high:
        raise PathError(f"{where}: {stage.output} does not follow {stage.input} when {drive.state_text(stage.side)}")
    return high == 1


def check_fanout(fanout, cell, where):
    """Checks a load's pin and side state against its cell."""
    inputs = input_pins(cell)
    if fanout.pin not in inputs:
        raise PathError(f"{where}: {fanout.cell} has no input pin {fanout.pin} (inputs {', '.join(inputs)})")
    wanted = sorted(set(inputs) - {fanout.pin})
    missing = [pin for pin in wanted if pin not in fanout.side]
    if missing:
        raise PathError(f"{where}: the load's when gives no value for {', '.join(missing)}, and it must set "
                        f"{', '.join(wanted)} of {fanout.cell}")
    extra = sorted(set(fanout.side) - set(wanted))
    if extra:
        raise PathError(f"{where}: the load's when sets {', '.join(extra)}, but only the other inputs of "
                        f"{fanout.cell} besides {fanout.pin} are held ({', '.join(wanted) or 'none'})")


def output_edge(positive, input_edge):
    return input_edge if positive else ("fall" if input_edge == "rise" else "rise")


@dataclass
class Library:
    """The cells of one kit's library file that the paths use, each read once."""
    kit: str
    file: Path
    cells: dict = field(default_factory=dict)

    def cell(self, name):
        """Reads a cell from the library file, or from its own file where the library is a folder of cell files."""
        if name not in self.cells:
            try:
                if self.file.is_dir():
                    self.cells[name] = nldm.read_cell(self.file / f"{name}.lib", name)
                else:
                    self.cells[name] = nldm.read_cell(self.file, name)
            except nldm.NldmError as error:
                raise PathError(str(error)) from None
        return self.cells[name]


def pin_capacitance(cell, pin, edge):
    """The capacitance that OpenSTA takes for an input pin on an edge: rise_ or fall_capacitance, else capacitance."""
    entry = cell.pins[pin]
    return entry.get(f"{edge}_capacitance", entry["capacitance"])


def conditional_states(cell, stage):
    """Gives each side state of the stage's pin pair with its conditional timing group."""
    groups = [group for group in cell.groups(stage.input, stage.output) if group.when]
    inputs = sorted(set(input_pins(cell)) - {stage.input})
    found = []
    for group in groups:
        for values in _vectors(len(inputs)):
            state = dict(zip(inputs, values))
            if cells.when_text(state) == group.when.replace(" ", ""):
                found.append((state, group))
    return found


def _vectors(count):
    return [tuple((number >> bit) & 1 for bit in reversed(range(count))) for number in range(2 ** count)]


def largest_transition_state(cell, stage, load):
    """Gives the side state whose transition, at the load and averaged over the slew axis and both edges, is largest.

    OpenSTA merges the slew at a pin over every timing group of the pin pair, so a path stage is
    put in that state, and the slew that OpenSTA hands on is the one of the state that ngspice runs.
    """
    states = conditional_states(cell, stage)
    if len(states) < 2:
        return None
    means = []
    for state, group in states:
        values = [table.lookup(slew, load) for name in ("rise_transition", "fall_transition")
                  if (table := group.tables.get(name)) is not None for slew in table.slews]
        if not values:
            raise PathError(f"{cell.path}: the group of {stage.cell} {stage.input} to {stage.output} when "
                            f"{group.when} has no transition table")
        means.append(float(np.mean(values)))
    return states[int(np.argmax(means))][0]


@dataclass
class Resolved:
    """A path with each stage's cell, sense, edges and loads resolved against the library."""
    spec: PathSpec
    cells: dict
    senses: list
    loads: dict

    def edges(self, input_edge):
        """Gives each stage's (input edge, output edge) for an edge at the path input."""
        found, edge = [], input_edge
        for positive in self.senses:
            out = output_edge(positive, edge)
            found.append((edge, out))
            edge = out
        return found


def resolve(spec, library):
    """Checks a path against the library: pins, side states, senses, and the merged-slew state of a gated path.

    The last stage of a path on lumped nets is exempt from the merged-slew state, since its slew
    reaches no wire and no further stage, only the output port, whose arrival it does not move.
    """
    if library.kit != spec.kit:
        raise PathError(f"{spec.file} is a path of {spec.kit}, not of {library.kit}")
    senses, found = [], {}
    for stage in spec.stages:
        where = f"{spec.file}: stage {stage.number}"
        cell = library.cell(stage.cell)
        found[stage.cell] = cell
        senses.append(check_stage(stage, cell, where))
        for number, fanout in enumerate(stage.fanout, 1):
            try:
                found[fanout.cell] = library.cell(fanout.cell)
            except PathError as error:
                raise PathError(f"{where}, load {number}: no cell {fanout.cell} in the library: {error}") from None
            check_fanout(fanout, found[fanout.cell], f"{where}, load {number}")
    resolved = Resolved(spec, found, senses, {})
    for stage in spec.stages:
        for input_edge in EDGES:
            resolved.loads[(stage.number, input_edge)] = stage_load(resolved, stage, input_edge)
    # check the state of each stage whose slew OpenSTA hands on to a wire or a stage
    if spec.gated:
        for stage in spec.stages:
            if spec.receiver(stage) is None and not stage.wired:
                continue
            load = max(resolved.loads[(stage.number, edge)].total for edge in EDGES)
            wanted = largest_transition_state(found[stage.cell], stage, load)
            if wanted is not None and wanted != stage.side:
                raise PathError(f"{spec.file}: stage {stage.number} ({stage.cell} {stage.input} to {stage.output}) "
                                f"is gated in {drive.state_text(stage.side)}, but its largest transition is that of "
                                f"{drive.state_text(wanted)}, whose slew OpenSTA would hand on")
    return resolved


def stage_load(resolved, stage, input_edge):
    """The stage's net with the pins that it drives added at the far end, each pin's capacitance for its edge.

    The pins are the receiver's input and every load pin, which all switch on the stage's output edge.
    """
    _edge, out = resolved.edges(input_edge)[stage.number - 1]
    receiver = resolved.spec.receiver(stage)
    extra = 0.0
    if receiver is not None:
        extra += pin_capacitance(resolved.cells[receiver.cell], receiver.input, out)
    for fanout in stage.fanout:
        extra += fanout.count * pin_capacitance(resolved.cells[fanout.cell], fanout.pin, out)
    if extra == 0.0:
        return stage.load
    load = stage.load
    return rc.Load(load.kind, load.near, load.resistance, load.wire, load.far + extra, load.sections)


# Netlist and parasitics

def connections(cell, fixed, side_port, output_net):
    """Writes an instance's pin connections in the cell's pin order: fixed nets, then held inputs and other outputs."""
    found = []
    for pin, entry in cell.pins.items():
        direction = entry.get("direction")
        if pin in fixed:
            found.append(f".{pin}({fixed[pin]})")
        elif direction == "input":
            found.append(f".{pin}({side_port(pin)})")
        elif direction == "output":
            found.append(f".{pin}({output_net(pin)})")
    return ", ".join(found)


def verilog(spec, library):
    """Writes the path's netlist: the ports, a port per held input, a wire per stage net and per load output."""
    ports = [("input", INPUT_PORT), ("output", OUTPUT_PORT)]
    ports += [("input", port) for port, _value in spec.holds()]
    wires = [stage.net for stage in spec.stages[:-1]]

    def second_output(stage):
        def refuse(pin):
            raise PathError(f"{spec.file}: {stage.cell} has a second output {pin}, which a path cannot leave open")
        return refuse

    def own_wire(instance):
        def wire(pin):
            wires.append(instance.output_wire(pin))
            return wires[-1]
        return wire

    instances = []
    for stage in spec.stages:
        fixed = {stage.input: spec.input_net(stage), stage.output: spec.net_of(stage)}
        pins = connections(library.cell(stage.cell), fixed, stage.side_port, second_output(stage))
        instances.append(f"  {stage.cell} {stage.instance} ({pins});")

        # hang the loads on the stage's net, each output on a wire of its own
        for instance in stage.load_instances():
            fanout = instance.fanout
            pins = connections(library.cell(fanout.cell), {fanout.pin: spec.net_of(stage)}, instance.side_port,
                               own_wire(instance))
            instances.append(f"  {fanout.cell} {instance.name} ({pins});")
    lines = [f"module {spec.top} ({', '.join(name for _kind, name in ports)});"]
    lines += [f"  {kind} {name};" for kind, name in ports]
    lines += [f"  wire {name};" for name in wires]
    return "\n".join(lines + instances + ["endmodule"]) + "\n"


def parasitics(spec):
    """Gives the path's SPEF: every net, the input port's and the side inputs' included."""
    ports = {INPUT_PORT: "I", OUTPUT_PORT: "O"}
    first = spec.stages[0]
    nets = {INPUT_PORT: spef.input_net(INPUT_PORT, f"{first.instance}:{first.input}")}
    for stage, pin, _value in spec.side_ports():
        port = stage.side_port(pin)
        ports[port] = "I"
        nets[port] = spef.input_net(port, f"{stage.instance}:{pin}")
    for stage in spec.stages:
        receiver = spec.receiver(stage)
        name = spec.net_of(stage)
        far = OUTPUT_PORT if receiver is None else f"{receiver.instance}:{receiver.input}"
        nets[name] = spef.load_net(name, f"{stage.instance}:{stage.output}", far, stage.load,
                                   receiver=receiver is not None)
    return spef.Spef(spec.top, ports, nets, {"origin": f"path {spec.name}"})


def written_files(spec, library):
    """Gives (file name, text) of the netlist, and of the SPEF of a path on RC nets, that the generator writes."""
    banner = "Generated by tests/cases/paths/generate.py; edit the path file and the generator, not this file."
    netlist = f"// {banner}\n" + verilog(spec, library)
    if not spec.wired:
        return [(f"{spec.name}.v", netlist)]
    first, rest = spef.text(parasitics(spec)).split("\n", 1)
    return [(f"{spec.name}.v", netlist), (f"{spec.name}.spef", f"{first}\n// {banner}\n{rest}")]


def parasitics_file(spec):
    """Gives the SPEF beside a path on RC nets, or None for a path on lumped nets."""
    return spec.file.with_suffix(".spef") if spec.wired else None


# ngspice run of the whole path

# Largest step as a share of the shorter of the input ramp and the fastest stage edge. A fiftieth
# moved no arrival of sg13g2_ci by more than 0.1 ps against a 300th, at half the time of a hundredth.
STEPS_PER_EDGE = 50

# stop after the last estimated crossing, then a longer tail on each retry
STOP_TRIES = (1.5, 3.0, 6.0)
MARGIN = 200e-12
SETTLED_SHARE = 0.98


@dataclass
class Node:
    """A node of the path circuit whose crossings are measured: the input, or a stage's near or far end."""
    name: str
    stage: int
    end: str


def far_node(stage):
    """The node at the net's far end, which is the driver's own node on a lumped net."""
    if not stage.wired:
        return f"p_{stage.net}"
    return f"p_{stage.net}_{stage.load.sections}"


def nodes(spec):
    """Gives the measured nodes in path order: the input, then each stage's near and far end."""
    found = [Node("p_in", 0, "input")]
    for stage in spec.stages:
        found.append(Node(f"p_{stage.net}", stage.number, "near"))
        found.append(Node(far_node(stage), stage.number, "far"))
    return found


def circuit(setup_, resolved, netlist_cells):
    """Writes the path circuit: every cell and load from the kit's netlist, the held inputs, each RC net's ladder."""
    spec = resolved.spec
    vdd = setup_.vdd
    sides, instances, network = [], [], []
    for stage, pin, value in spec.side_ports():
        sides.append(f"Vs_{stage.instance}_{pin.lower()} p_{stage.instance}_{pin.lower()} 0 dc {decks.number(value * vdd)}")
    for instance, pin, value in spec.load_ports():
        sides.append(f"Vs_{instance.name}_{pin.lower()} p_{instance.name}_{pin.lower()} 0 dc "
                     f"{decks.number(value * vdd)}")
    for stage in spec.stages:
        cell = netlist_cells[stage.cell]
        input_node = "p_in" if stage.number == 1 else far_node(spec.stages[stage.number - 2])
        ports = []
        for port in cell.ports:
            role = cell.supplies.get(port)
            if role is not None:
                ports.append("vdd" if role in kits.HIGH_ROLES else "0")
            elif port == stage.input:
                ports.append(input_node)
            elif port == stage.output:
                ports.append(f"p_{stage.net}")
            elif port in stage.side:
                ports.append(f"p_{stage.instance}_{port.lower()}")
            else:
                raise PathError(f"{spec.file}: {stage.cell} port {port} is neither the arc's pins nor a side input")
        instances.append(f"X{stage.instance} {' '.join(ports)} {stage.cell}")

        # put the loads on the net's far end, their outputs open
        for load in stage.load_instances():
            cell = netlist_cells[load.fanout.cell]
            nodes = {port: f"p_{load.name}_{port.lower()}" for port in list(load.fanout.side) + cell.outputs}
            nodes[load.fanout.pin] = far_node(stage)
            try:
                instances.append(decks.instance_line(load.name, cell, nodes))
            except KeyError as port:
                raise PathError(f"{spec.file}: {load.fanout.cell} port {port} is neither the load pin, a held input "
                                f"nor an output") from None
        if not stage.wired:
            continue

        # lay the net out node by node as the solver takes it
        near, further = stage.load.node_capacitances()
        network.append(f"C{stage.net}_0 p_{stage.net} 0 {decks.number(near)}")
        for section, (resistance, capacitance) in enumerate(zip(stage.load.resistors(), further), 1):
            before = f"p_{stage.net}" if section == 1 else f"p_{stage.net}_{section - 1}"
            network.append(f"R{stage.net}_{section} {before} p_{stage.net}_{section} {decks.number(resistance)}")
            network.append(f"C{stage.net}_{section} p_{stage.net}_{section} 0 {decks.number(capacitance)}")
    used = [stage.cell for stage in spec.stages] + [fanout.cell for stage in spec.stages for fanout in stage.fanout]
    subckts = "\n".join(dict.fromkeys(netlist_cells[name].subckt.text for name in used))
    pins = sum(fanout.count for stage in spec.stages for fanout in stage.fanout)
    nets = "RC nets" if spec.wired else f"lumped nets with {pins} load pins"
    fields = {"name": spec.name, "count": len(spec.stages), "nets": nets,
              "models": str(spice.model_library(setup_.kit, setup_.corner)),
              "section": setup_.corner.section, "temp": f"{setup_.corner.temp:g}", "vdd": f"{vdd:g}",
              "subckts": subckts, "sides": "\n".join(sides), "instances": "\n".join(instances),
              "network": "\n".join(network)}
    return decks.template("path.sp").substitute(fields)


def netlist_cells_of(kit_name, specs):
    """Loads the transistor netlist of every stage and load cell of the paths."""
    names = [stage.cell for spec in specs for stage in spec.stages]
    names += [fanout.cell for spec in specs for stage in spec.stages for fanout in stage.fanout]
    return {name: cells.load(kit_name, name) for name in dict.fromkeys(names)}


def input_share(setup_, edge):
    level = setup_.input_threshold(edge) / setup_.vdd
    return round(level if edge == "rise" else 1.0 - level, 4)


def node_shares(setup_, edge):
    """The shares of the swing measured on a node of one edge: the input and output thresholds and the slew thresholds."""
    thresholds = tables.thresholds_for(setup_.header, edge)
    return sorted({input_share(setup_, edge), thresholds["output"], thresholds["slew_low"], thresholds["slew_high"]})


def node_edges(resolved, input_edge):
    """Gives the edge of every measured node for an edge at the path input."""
    edges = resolved.edges(input_edge)
    return [input_edge] + [out for _in, out in edges for _end in ("near", "far")]


def control(setup_, resolved, slew, input_edge, stop, step, name="p0"):
    """Writes one transient of the path with the crossings of every node; gives the commands, names and stop pair."""
    vdd = setup_.vdd
    ramp = setup_.ramp(slew, input_edge)
    v0, v1 = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    commands = [f"option gmin={decks.number(decks.TRAN_GMIN)}",
                f"* {name}: {resolved.spec.name}, input {input_edge} at slew {decks.number(slew)}",
                f"alter @vin_src[pwl] = [ 0 {decks.number(v0)} {decks.number(testbench.RAMP_START)} {decks.number(v0)} "
                f"{decks.number(testbench.RAMP_START + ramp)} {decks.number(v1)} ]",
                f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}"]
    expect = []
    found = nodes(resolved.spec)
    for index, (node, edge) in enumerate(zip(found, node_edges(resolved, input_edge))):
        for position, share in enumerate(node_shares(setup_, edge)):
            volts = decks.threshold_voltage(share, edge, vdd)
            measure = f"{name}_x{index}_{position}"
            commands.append(f"meas tran {measure} when v({node.name})={decks.number(volts)} {edge}=1")
            expect.append(measure)
        commands.append(f"let {name}_b{index} = v({node.name})[0]")
        expect.append(f"{name}_b{index}")
    last = found[-1].name
    commands += [f"let {name}_ve = v({last})[length(v({last})) - 1]",
                 f"let {name}_te = time[length(time) - 1]",
                 f"let {name}_stop = {decks.number(stop)}",
                 "print " + " ".join([f"{name}_b{index}" for index in range(len(found))]
                                     + [f"{name}_ve", f"{name}_te", f"{name}_stop"]),
                 "destroy all"]
    expect += [f"{name}_ve", f"{name}_te", f"{name}_stop"]
    return "\n".join(commands), expect, [(f"{name}_te", f"{name}_stop")]


@dataclass
class Crossings:
    """The crossings of every measured node, in seconds from the path input's crossing, keyed by share."""
    slew: float
    input_edge: str
    nodes: list
    edges: list
    times: list
    stop: float
    tries: int


def parse_run(setup_, resolved, slew, input_edge, values, stop, tries, name="p0"):
    """Reads one transient's crossings; a node that starts off its rail or crosses out of order fails."""
    where = f"{resolved.spec.name}, input {input_edge} at {slew * 1e12:g} ps"
    vdd = setup_.vdd
    found = nodes(resolved.spec)
    edges = node_edges(resolved, input_edge)
    times = []
    for index, (node, edge) in enumerate(zip(found, edges)):
        begin = 0.0 if edge == "rise" else vdd
        if abs(values[f"{name}_b{index}"] - begin) > 0.1 * vdd:
            raise PathError(f"{where}: node {node.name} starts at {values[f'{name}_b{index}']:.3f} V, "
                            f"not at its starting rail {begin:g} V")
        shares = node_shares(setup_, edge)
        crossing = {share: values[f"{name}_x{index}_{position}"] for position, share in enumerate(shares)}
        ordered = [crossing[share] for share in shares]
        if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
            raise PathError(f"{where}: the crossings of node {node.name} are not in order")
        times.append(crossing)
    # count from the input's crossing of its threshold
    origin = times[0][input_share(setup_, input_edge)]
    times = [{share: time - origin for share, time in crossing.items()} for crossing in times]
    for index, node in enumerate(found):
        if node.end == "far" and any(times[index][share] < times[index - 1][share] for share in times[index]):
            raise PathError(f"{where}: the far end {node.name} crosses before its near end")
    return Crossings(slew, input_edge, found, edges, times, stop, tries)


def estimate(resolved, slew, input_edge):
    """Estimates the path's settling time and fastest edge from the Liberty tables at each stage's total load."""
    total, edge_times, current = 0.0, [], slew
    for stage, (_in, out) in zip(resolved.spec.stages, resolved.edges(input_edge)):
        load = resolved.loads[(stage.number, input_edge)]
        cell = resolved.cells[stage.cell]
        delays, transitions = [], []
        for group in cell.groups(stage.input, stage.output):
            for kind, values in (("cell", delays), ("transition", transitions)):
                table = group.tables.get(f"{kind}_{out}" if kind == "cell" else f"{out}_{kind}")
                if table is not None:
                    values.append(table.lookup(current, load.total))
        if not delays or not transitions:
            raise PathError(f"{resolved.spec.file}: {stage.cell} {stage.input} to {stage.output} has no {out} tables")
        wire = stage.load.resistance * (stage.load.far + stage.load.wire / 2)
        total += max(delays) + wire
        current = max(transitions)
        edge_times.append(min(transitions))
    return total + 2 * current, min(edge_times)


def reference(setup_, resolved, netlist_cells, slews=None):
    """Runs the whole path in one ngspice session: both input edges at every slew; gives Crossings by (slew, edge)."""
    spec = resolved.spec
    slews = spec.slews if slews is None else slews
    results = {}
    with spice.Session(setup_.kit.name, circuit(setup_, resolved, netlist_cells), f"path {spec.name}") as session:
        for slew in slews:
            for input_edge in EDGES:
                ramp = setup_.ramp(slew, input_edge)
                settle, fastest = estimate(resolved, slew, input_edge)
                step = min(ramp, fastest) / STEPS_PER_EDGE
                for tries, stretch in enumerate(STOP_TRIES, 1):
                    stop = testbench.RAMP_START + ramp + stretch * settle + MARGIN
                    commands, expect, stops = control(setup_, resolved, slew, input_edge, stop, step)
                    label = f"path {spec.name} input {input_edge} at {slew * 1e12:g} ps"
                    values = session.run(spice.Block(commands, expect, stops, label, 1))
                    last_edge = node_edges(resolved, input_edge)[-1]
                    end = values["p0_ve"] / setup_.vdd
                    reached = end if last_edge == "rise" else 1.0 - end
                    if reached >= SETTLED_SHARE:
                        break
                else:
                    raise PathError(f"{spec.name}: the path output reached only {reached:.1%} of the swing at "
                                    f"{stop * 1e12:.0f} ps after {len(STOP_TRIES)} tries")
                results[(slew, input_edge)] = parse_run(setup_, resolved, slew, input_edge, values, stop, tries)
    return results


# Pins and their arrivals

def pin_names(spec):
    """Gives the path's pins in order, as OpenSTA reports them: the input port, each stage's pins, the output port."""
    names = [INPUT_PORT]
    for stage in spec.stages:
        names += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
    return names + [OUTPUT_PORT]


def pin_nodes(spec):
    """Gives the index of the measured node under each pin of pin_names."""
    found = [0]
    for stage in spec.stages:
        found += [2 * stage.number - 2 if stage.number > 1 else 0, 2 * stage.number - 1]
    return found + [2 * len(spec.stages)]


@dataclass
class Arrivals:
    """Arrival and slew at every pin of a path for one input edge and slew, by one source."""
    source: str
    arrivals: list
    slews: list
    status: str = "ok"


def pin_share(setup_, spec, pin_index, edge):
    """The share at which a pin's arrival is taken: the input threshold at the input port and input pins, else the output threshold."""
    if pin_index == 0 or (pin_index % 2 == 1 and pin_index < 2 * len(spec.stages) + 1):
        return input_share(setup_, edge)
    return tables.thresholds_for(setup_.header, edge)["output"]


def reference_arrivals(setup_, spec, crossings):
    """Turns ngspice's node crossings into the arrival and slew at every pin."""
    arrivals, slews = [], []
    for pin_index, node_index in enumerate(pin_nodes(spec)):
        edge = crossings.edges[node_index]
        times = crossings.times[node_index]
        thresholds = tables.thresholds_for(setup_.header, edge)
        arrivals.append(times[pin_share(setup_, spec, pin_index, edge)])
        slews.append((times[thresholds["slew_high"]] - times[thresholds["slew_low"]]) / thresholds["derate"])
    return Arrivals("ngspice", arrivals, slews)


def sta_arrivals(source, points, pins):
    """Takes OpenSTA's arrival and slew at every pin from its report points."""
    names = [point.pin for point in points]
    if names != pins:
        raise PathError(f"{source}: the report gives pins {names}, not {pins}")
    return Arrivals(source, [point.arrival for point in points], [point.slew for point in points])


# Stage-by-stage solve

METHODS = (("mvtm", "MVTM"), ("current", "current source"))
SOLVERS = {"mvtm": mvtm.drive, "current": current.drive}


def ramp_crossing(times, low, high, level):
    """The crossing of a level by the ramp through the slew-threshold crossings of a waveform."""
    return times[low] + (level - low) / (high - low) * (times[high] - times[low])


def solve_stage(method, table, cell_tables, stage, slew, load):
    """Solves one stage on its net, the receiver's pin at the far end; gives the near-end waveform."""
    if not table.slews[0] <= slew <= table.slews[-1]:
        raise PathError(f"stage {stage.number} ({stage.cell}): input slew {slew * 1e12:.1f} ps lies outside the "
                        f"table's slew axis, {table.slews[0] * 1e12:g} to {table.slews[-1] * 1e12:g} ps")
    drive.check_range(cell_tables, stage.output, load)
    return SOLVERS[method](table, slew, load)


def solve_path(setup_, resolved, cell_tables, method, slew, input_edge):
    """Times the path stage by stage by one method; gives the Arrivals at every pin.

    Each stage's input is the ramp through the previous far end's slew-threshold crossings,
    so the stage's output arrival is that ramp's crossing of the input threshold plus the gate delay.
    """
    spec = resolved.spec
    arrivals, slews = [0.0], [slew]
    start, current_slew, far_arrival, end_arrival = 0.0, slew, 0.0, 0.0
    for stage, (_in_edge, out_edge) in zip(spec.stages, resolved.edges(input_edge)):
        load = resolved.loads[(stage.number, input_edge)]
        table = tables.find(cell_tables[stage.cell], stage.input, stage.output, out_edge, stage.side)

        # record the input pin
        arrivals.append(far_arrival)
        slews.append(current_slew)

        # solve the stage and record its output pin
        wave = solve_stage(method, table, cell_tables[stage.cell], stage, current_slew, load)
        figures = wave.figures()
        arrivals.append(start + figures.gate_delay)
        slews.append(figures.near_end_slew)

        # take the far end as the next stage's input ramp
        out = tables.thresholds_for(setup_.header, out_edge)
        far = {share: wave.far_crossing(share) for share in node_shares(setup_, out_edge)}
        level = input_share(setup_, out_edge)
        far_arrival = start + far[level]
        end_arrival = start + far[out["output"]]
        current_slew = (far[out["slew_high"]] - far[out["slew_low"]]) / out["derate"]
        start += ramp_crossing(far, out["slew_low"], out["slew_high"], level)
    arrivals.append(end_arrival)
    slews.append(current_slew)
    return Arrivals(method, arrivals, slews)


# Records, gate and summary

CALCULATORS = pathsta.CALCULATORS
DEFAULT_CALCULATOR = pathsta.DEFAULT
SOURCES = CALCULATORS + tuple(method for method, _label in METHODS)
LABELS = {"dmp_ceff_elmore": "OpenSTA elmore", "dmp_ceff_two_pole": "OpenSTA two pole", "arnoldi": "OpenSTA arnoldi",
          "mvtm": "MVTM", "current": "current source", "ngspice": "ngspice"}
COLUMNS = (["kit", "path", "gated", "input_edge", "slew_ps", "pin", "ngspice_arrival_ps", "ngspice_slew_ps"]
           + [f"{source}_{kind}_ps" for source in SOURCES for kind in ("arrival", "slew", "error")]
           + [f"{method}_status" for method, _label in METHODS])


def out_folder():
    return spice.BUILD / "paths"


@dataclass
class PathResult:
    """Everything measured on one path: ngspice, OpenSTA and the methods, by (slew, input edge)."""
    spec: PathSpec
    pins: list
    reference: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    readback: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def end_error(reference, arrivals):
    """The error of the arrival at the path's end; a reference that lacks a pin fails."""
    if reference is None or arrivals is None:
        raise PathError("no arrival to compare")
    if len(reference.arrivals) != len(arrivals.arrivals) or any(value is None for value in reference.arrivals):
        raise PathError(f"{reference.source} gives {len(reference.arrivals)} pins against "
                        f"{len(arrivals.arrivals)} by {arrivals.source}")
    return arrivals.arrivals[-1] - reference.arrivals[-1]


def judge(result, pct):
    """Gives the gate's misses on one path: OpenSTA's default calculator at the path's end against ngspice."""
    misses = []
    for key, reference in result.reference.items():
        slew, edge = key
        arrivals = result.sources.get(DEFAULT_CALCULATOR, {}).get(key)
        where = f"{result.spec.name} input {edge} at {slew * 1e12:g} ps"
        try:
            error = end_error(reference, arrivals)
        except PathError as problem:
            misses.append(f"{where}: {problem}")
            continue
        allowed = abs(reference.arrivals[-1]) * pct / 100.0
        if abs(error) > allowed:
            misses.append(f"{where}: {LABELS[DEFAULT_CALCULATOR]} {arrivals.arrivals[-1] * 1e12:.2f} ps against "
                          f"ngspice {reference.arrivals[-1] * 1e12:.2f} ps, {100 * error / reference.arrivals[-1]:+.2f} %"
                          f" past {pct:g} %")
    runs = len(result.spec.slews) * len(EDGES)
    if len(result.reference) != runs:
        misses.append(f"{result.spec.name}: ngspice gave {len(result.reference)} of {runs} runs")
    return misses


def worst_end_error(result):
    """Gives the largest end error in % by OpenSTA under the default calculator over a path's runs, with its
    (slew, edge), or None where no run can be compared."""
    worst = None
    for key, reference in result.reference.items():
        arrivals = result.sources.get(DEFAULT_CALCULATOR, {}).get(key)
        if arrivals is None or len(arrivals.arrivals) != len(reference.arrivals):
            continue
        share = 100.0 * end_error(reference, arrivals) / reference.arrivals[-1]
        if worst is None or abs(share) > abs(worst[0]):
            worst = (share, key)
    return worst


def reported(results, pct):
    """Gives a row per path that is not gated: its worst end error under the default calculator, whether it
    holds the bound, and its reason. A path with a run missing or unjudged fails."""
    rows = []
    for result in results:
        if result.spec.gated:
            continue
        worst = worst_end_error(result)
        text = "not run" if worst is None else f"{worst[0]:+.2f} % (input {worst[1][1]} at {worst[1][0] * 1e12:g} ps)"
        state = "fails" if judge(result, pct) or worst is None else "holds"
        rows.append(f"| {result.spec.name} | {text} | {state} | {result.spec.reason} |")
    return rows


@dataclass
class Verdict:
    passed: bool
    gated: int
    misses: list
    failures: list
    worst: tuple


def verdict(results, pct):
    """Gives the gate's verdict over every path: a miss on a gated path or a failure on any path fails it."""
    misses, failures, worst = [], [], None
    gated = 0
    for result in results:
        failures += [f"{result.spec.name}: {failure}" for failure in result.failures]
        if not result.spec.gated:
            continue
        gated += 1
        misses += judge(result, pct)
        own = worst_end_error(result)
        if own is not None and (worst is None or abs(own[0]) > abs(worst[0])):
            worst = (own[0], result.spec.name, own[1])
    if gated == 0:
        failures.append("no gated path was timed")
    return Verdict(not misses and not failures, gated, misses, failures, worst)


def records(kit_name, result):
    """Gives one results row per pin, input edge and slew."""
    rows = []
    for (slew, edge), reference in result.reference.items():
        for index, pin in enumerate(result.pins):
            row = {"kit": kit_name, "path": result.spec.name, "gated": "yes" if result.spec.gated else "no",
                   "input_edge": edge, "slew_ps": f"{slew * 1e12:g}", "pin": pin,
                   "ngspice_arrival_ps": ps(reference.arrivals[index]), "ngspice_slew_ps": ps(reference.slews[index])}
            for source in SOURCES:
                arrivals = result.sources.get(source, {}).get((slew, edge))
                usable = arrivals is not None and len(arrivals.arrivals) == len(result.pins)
                row[f"{source}_arrival_ps"] = ps(arrivals.arrivals[index]) if usable else ""
                row[f"{source}_slew_ps"] = ps(arrivals.slews[index]) if usable else ""
                row[f"{source}_error_ps"] = ps(arrivals.arrivals[index] - reference.arrivals[index]) if usable else ""
            for method, _label in METHODS:
                row[f"{method}_status"] = result.statuses.get(method, "not run")
            rows.append(row)
    return rows


def ps(value):
    return f"{value * 1e12:.4f}"


def growth(reference, arrivals, spec):
    """Gives the stage whose gate and wire add most to the error, and the error that it adds."""
    errors = [value - reference_value for value, reference_value in zip(arrivals.arrivals, reference.arrivals)]
    added = []
    for stage in spec.stages:
        before = errors[2 * stage.number - 1]
        after = errors[2 * stage.number + 1] if stage.number < len(spec.stages) else errors[-1]
        added.append((after - before, stage))
    return max(added, key=lambda item: (abs(item[0]), -item[1].number))


# The command

def library_file(kit, folder):
    """Finds a kit's library file, named as the kit's own file of its corner, in a folder of kits."""
    name = Path(kit.corner().header).name
    path = Path(folder) / kit.name / name
    if not path.is_file():
        raise PathError(f"no library file {path}; write it with numthreshwave library --kit {kit.name}")
    return path


def table_files(spec, folder):
    """Gives each cell's table file, or the reason why the methods cannot run on the path."""
    found, missing = {}, []
    for stage in spec.stages:
        path = Path(folder) / spec.kit / f"{stage.cell}.mvtm.json"
        if path.is_file():
            found[stage.cell] = path
        elif stage.cell not in missing:
            missing.append(stage.cell)
    if missing:
        return None, (f"not run: no T(V, C) table of {', '.join(missing)} in {Path(folder) / spec.kit}; CI builds "
                      f"the tables of the CI cells alone, and make paths-all runs every path after make characterise")
    return found, "ok"


def time_by_sta(resolved, library_path, folder, slews=None):
    """Times the path in a fresh OpenSTA per calculator, writes the SDF under the default one and reads it back."""
    spec = resolved.spec
    slews = spec.slews if slews is None else slews
    pins = pin_names(spec)
    holds = spec.holds()
    netlist, parasitic = spec.file.with_suffix(".v"), parasitics_file(spec)
    sources, readback = {}, []
    for calculator in CALCULATORS:
        timed = pathsta.time_path(netlist, parasitic, spec.top, library_path, holds, pins, calculator,
                                  folder, slews, sdf=calculator == DEFAULT_CALCULATOR)
        sources[calculator] = {key: sta_arrivals(calculator, points, pins) for key, points in timed.points.items()}
        for slew, sdf_file in timed.sdf.items():
            read = pathsta.sdf_readback(netlist, spec.top, library_path, holds, pins, sdf_file, slew, folder)
            for edge in EDGES:
                first = timed.points[(slew, edge)][-1].arrival
                again = read[edge][-1].arrival
                readback.append((slew, edge, first, again, sdf_file))
            pathsta.compare_readback({edge: timed.points[(slew, edge)] for edge in EDGES}, read)
    return sources, readback


def time_by_methods(setup_, resolved, table_paths, result, slews=None):
    """Solves the path stage by stage by each method; a stage that a method cannot solve is a failure of the path."""
    slews = resolved.spec.slews if slews is None else slews
    cell_tables = {cell: tables.load(path) for cell, path in table_paths.items()}
    for method, label in METHODS:
        found = {}
        try:
            for slew in slews:
                for edge in EDGES:
                    found[(slew, edge)] = solve_path(setup_, resolved, cell_tables, method, slew, edge)
        except (PathError, drive.DriveError, mvtm.SolveError, current.CurrentError, metrics.MetricsError,
                tables.TableError, ValueError) as error:
            result.statuses[method] = f"failed: {error}"
            result.failures.append(f"{label} cannot solve the path: {error}")
            continue
        result.sources[method] = found
        result.statuses[method] = "ok"


@dataclass
class KitRun:
    """One kit's paths resolved against its library file, with their ngspice runs started."""
    kit: kits.Kit
    library_path: Path
    setup: testbench.Setup
    resolved: list
    futures: dict


def start_kit(kit_name, specs, library_folder, pool):
    """Resolves a kit's paths and sends each one's ngspice run to the pool."""
    kit = kits.get(kit_name)
    library_path = library_file(kit, library_folder)
    library = Library(kit.name, library_path)
    setup_ = testbench.setup(kit.name)
    resolved = [resolve(spec, library) for spec in specs]
    netlist_cells = netlist_cells_of(kit.name, specs)
    futures = {item.spec.name: pool.submit_call(reference, setup_, item, netlist_cells) for item in resolved}
    return KitRun(kit, library_path, setup_, resolved, futures)


def time_kit(kit_name, specs, library_folder, tables_folder, out, pool):
    """Times every path of one kit by ngspice, OpenSTA and the methods; gives a PathResult per path."""
    return finish_kit(start_kit(kit_name, specs, library_folder, pool), tables_folder, out)


def finish_kit(started, tables_folder, out):
    """Times a kit's paths by OpenSTA and the methods while ngspice runs, then collects the ngspice runs."""
    kit, setup_ = started.kit, started.setup
    log(f"paths: {kit.name}, {len(started.resolved)} paths on {started.library_path}")
    results = []
    for item in started.resolved:
        spec = item.spec
        result = PathResult(spec, pin_names(spec))
        try:
            result.sources, result.readback = time_by_sta(item, started.library_path, Path(out) / kit.name / spec.name)
            log(f"paths: {spec.name}: OpenSTA timed it under {', '.join(CALCULATORS)}"
                f"{'' if spec.wired else ' with no SPEF'}; the SDF read back within 0.01 ps")
        except (opensta.StaError, PathError) as error:
            result.failures.append(f"OpenSTA: {error}")
            log(f"paths: {spec.name}: OpenSTA failed: {error}")
        table_paths, status = table_files(spec, tables_folder)
        if table_paths is None:
            result.statuses = {method: status for method, _label in METHODS}
        else:
            time_by_methods(setup_, item, table_paths, result)
        log(f"paths: {spec.name}: " + "; ".join(f"{label} {result.statuses[method]}" for method, label in METHODS))
        results.append(result)

    # collect the ngspice runs
    for result in results:
        spec = result.spec
        try:
            crossings = started.futures[spec.name].result()
        except (PathError, spice.SpiceError) as error:
            result.failures.append(f"ngspice: {error}")
            log(f"paths: {spec.name}: the ngspice run failed: {error}")
            continue
        result.reference = {key: reference_arrivals(setup_, spec, value) for key, value in crossings.items()}
        for (slew, edge), reference_ in result.reference.items():
            log(f"paths: {spec.name} input {edge} at {slew * 1e12:g} ps, arrivals in ps with the error against ngspice")
            for line in stage_lines(result, (slew, edge)):
                log(f"  {line}")
    return results


def stage_lines(result, key):
    """Writes the arrival at every driver pin and at the output port by each source."""
    reference_ = result.reference[key]
    lines = []
    for index, pin in enumerate(result.pins):
        if index < 2 or (index % 2 == 1 and pin != OUTPUT_PORT):
            continue
        words = [f"{pin:<6} ngspice {reference_.arrivals[index] * 1e12:8.1f}"]
        for source in SOURCES:
            arrivals = result.sources.get(source, {}).get(key)
            if arrivals is not None:
                error = arrivals.arrivals[index] - reference_.arrivals[index]
                words.append(f"{LABELS[source]} {arrivals.arrivals[index] * 1e12:8.1f} ({error * 1e12:+6.1f})")
        lines.append(", ".join(words))
    return lines


def run(kit_names, files=None, library_folder=None, tables_folder=None, out=None, jobs=None, commit="", report=None,
        command="numthreshwave paths"):
    """Times the paths of each kit, writes results.csv and summary.md per kit, and gives the gate's verdict."""
    specs = read_paths(files)
    pct, _ps = metrics.bound(metrics.load_bounds(), "path", "arrival")
    out = Path(out or out_folder())
    library_folder = Path(library_folder or spice.BUILD / "library")
    tables_folder = Path(tables_folder or drive.tables_folder())
    texts, everything = [], []
    for kit_name in kit_names:
        if not any(spec.kit == kit_name for spec in specs):
            raise PathError(f"no path file of {kit_name} among {', '.join(str(spec.file) for spec in specs)}")
    with spice.Pool(jobs) as pool:
        # send the ngspice runs of every kit first, so that no worker waits on another kit's OpenSTA runs
        started = [start_kit(kit_name, [spec for spec in specs if spec.kit == kit_name], library_folder, pool)
                   for kit_name in kit_names]
        for kit_name, kit_run in zip(kit_names, started):
            results = finish_kit(kit_run, tables_folder, out)
            everything += results
            kit_verdict = verdict(results, pct)
            folder = out / kit_name
            folder.mkdir(parents=True, exist_ok=True)
            rows = [row for result in results for row in records(kit_name, result)]
            write_results(rows, folder / "results.csv", COLUMNS)
            text = summary(kit_name, results, kit_verdict, pct, commit, library_file(kits.get(kit_name), library_folder),
                           tables_folder, command)
            (folder / "summary.md").write_text(text)
            texts.append(text)
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(report_text(texts, commit))
    return verdict(everything, pct), everything


def cell_text(reference, arrivals):
    if arrivals is None:
        return "not run"
    error = arrivals.arrivals[-1] - reference.arrivals[-1]
    return f"{arrivals.arrivals[-1] * 1e12:.2f} ({100 * error / reference.arrivals[-1]:+.2f} %)"


def twin(spec, specs):
    """Finds the gated path that differs from a reported one only in side states."""
    def shape(item):
        return [(stage.cell, stage.input, stage.output, stage.load.text, repr(stage.fanout)) for stage in item.stages]
    for other in specs:
        if other.gated and other.kit == spec.kit and shape(other) == shape(spec):
            return other
    return None


def merge_rows(result, results):
    """Gives, for a path that is reported and not gated, what OpenSTA's merging of slews costs at its changed stage."""
    partner = twin(result.spec, [item.spec for item in results])
    if partner is None:
        return []
    other = next(item for item in results if item.spec is partner)
    changed = [stage for stage, mate in zip(result.spec.stages, partner.stages) if stage.side != mate.side]
    rows = []
    for (slew, edge), reference in result.reference.items():
        arrivals = result.sources.get(DEFAULT_CALCULATOR, {}).get((slew, edge))
        other_reference = other.reference.get((slew, edge))
        other_arrivals = other.sources.get(DEFAULT_CALCULATOR, {}).get((slew, edge))
        if arrivals is None or other_reference is None or other_arrivals is None:
            continue
        for stage in changed:
            index = 2 * stage.number
            own = 100 * end_error(reference, arrivals) / reference.arrivals[-1]
            theirs = 100 * end_error(other_reference, other_arrivals) / other_reference.arrivals[-1]
            short = stage.cell.removeprefix(kits.get(result.spec.kit).cell_prefix)
            rows.append(f"| {result.spec.name} | {stage.instance} {short} {drive.state_text(stage.side)} | {edge} "
                        f"| {slew * 1e12:g} | {arrivals.slews[index] * 1e12:.1f} | {reference.slews[index] * 1e12:.1f} "
                        f"| {own:+.2f} % | {partner.name} {theirs:+.2f} % | {own - theirs:+.2f} % |")
    return rows


def summary(kit_name, results, kit_verdict, pct, commit, library_path, tables_folder, command="numthreshwave paths"):
    """Writes the kit's summary: the arrival at every path's end by every source, the gate, and where errors grow."""
    lines = [f"# Whole timed paths on {kit_name}", "",
             f"Written by `{command}` at {commit or 'an unknown commit'}, with the library file "
             f"{library_path} and the T(V, C) tables in {sweep.tables_run(tables_folder, kit_name)}. "
             f"Each path ran once in ngspice on the kit's "
             f"transistor netlists for each input edge at input slews of "
             f"{' and '.join(f'{slew * 1e12:g} ps' for slew in SLEWS)}, or at the slews that its path file gives. "
             f"OpenSTA timed it with the library file and the path's SPEF, where its nets have wires, in a fresh "
             f"process per calculator, and MVTM and the table current source timed it "
             f"stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.", ""]
    worst = kit_verdict.worst
    state = "PASS" if kit_verdict.passed else "FAIL"
    lines.append(f"Gate: the arrival at the end of each gated path by OpenSTA with {DEFAULT_CALCULATOR} lies within "
                 f"{pct:g} % of ngspice. Verdict: {state}, {kit_verdict.gated} gated paths"
                 + (f", worst {worst[0]:+.2f} % on {worst[1]} input {worst[2][1]} at {worst[2][0] * 1e12:g} ps."
                    if worst else "."))
    lines += [f"- {miss}" for miss in kit_verdict.misses + kit_verdict.failures]

    # arrival at each path's end
    lines += ["", "## Arrival at the path's end", "",
              "| path | gated | input | slew ps | ngspice | " + " | ".join(LABELS[source] for source in SOURCES) + " |",
              "|---|---|---|---|---|" + "---|" * len(SOURCES)]
    for result in results:
        for (slew, edge), reference in result.reference.items():
            cells_ = [cell_text(reference, result.sources.get(source, {}).get((slew, edge))) for source in SOURCES]
            lines.append(f"| {result.spec.name} | {'yes' if result.spec.gated else 'no'} | {edge} | {slew * 1e12:g} | "
                         f"{reference.arrivals[-1] * 1e12:.2f} | " + " | ".join(cells_) + " |")

    # where each source's error grows
    lines += ["", "## The stage where the error grows most", "",
              "Each entry is the stage whose gate and wire add most to the error at the path's end, with the error "
              "that it adds in ps.", "",
              "| path | input | slew ps | " + " | ".join(LABELS[source] for source in SOURCES) + " |",
              "|---|---|---|" + "---|" * len(SOURCES)]
    for result in results:
        for (slew, edge), reference in result.reference.items():
            entries = []
            for source in SOURCES:
                arrivals = result.sources.get(source, {}).get((slew, edge))
                if arrivals is None:
                    entries.append("not run")
                    continue
                added, stage = growth(reference, arrivals, result.spec)
                entries.append(f"{stage.instance} {stage.cell.removeprefix(kits.get(kit_name).cell_prefix)} "
                               f"{added * 1e12:+.2f}")
            lines.append(f"| {result.spec.name} | {edge} | {slew * 1e12:g} | " + " | ".join(entries) + " |")

    # SDF read-back
    lines += ["", "## SDF read-back", "",
              f"OpenSTA wrote each path's SDF under {DEFAULT_CALCULATOR} (`write_sdf -digits 6`), and a fresh OpenSTA "
              "read the netlist with the SDF and no SPEF.", "",
              "| path | slew ps | input | arrival ps | read back ps | difference ps |", "|---|---|---|---|---|---|"]
    for result in results:
        for slew, edge, first, again, _file in result.readback:
            lines.append(f"| {result.spec.name} | {slew * 1e12:g} | {edge} | {first * 1e12:.4f} | {again * 1e12:.4f} "
                         f"| {(again - first) * 1e12:+.4f} |")

    # paths beside the gate
    beside = reported(results, pct)
    if beside:
        lines += ["", "## Paths reported beside the gate", "",
                  f"These paths are not gated. Each row gives the worst end error by OpenSTA with {DEFAULT_CALCULATOR} "
                  f"over the path's runs, whether every run lies within {pct:g} % of ngspice, and the path's reason.", "",
                  "| path | worst error | bound | reason |", "|---|---|---|---|"] + beside

    # merged slews
    merged = [row for result in results if not result.spec.gated for row in merge_rows(result, results)]
    if merged:
        lines += ["", "## What OpenSTA's merging of slews costs", "",
                  "These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest "
                  "slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, "
                  "against ngspice's slew of the state that runs. The last column is the path's end error less that "
                  "of its gated twin. Every stage after the changed one switches on the other edge in the twin, so "
                  "that column holds those stages' own differences as well, and the two slews measure the merging "
                  "alone.", "",
                  "| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | "
                  "gated twin | cost |", "|---|---|---|---|---|---|---|---|---|"]
        lines += merged

    # methods not run
    notes = [f"- {result.spec.name}: {result.statuses.get(method, 'not run')}" for result in results
             for method, _label in METHODS[:1] if result.statuses.get(method, "not run") != "ok"]
    if notes:
        lines += ["", "## Paths that MVTM and the table current source did not time", ""] + notes
    return "\n".join(lines) + "\n"


def report_text(texts, commit):
    """Joins the kits' summaries into one report."""
    body = [text.split("\n", 1)[1] if text.startswith("# ") else text for text in texts]
    heads = [text.split("\n", 1)[0][2:] for text in texts]
    parts = ["# Whole timed paths", ""]
    for head, text in zip(heads, body):
        parts += [f"## {head.removeprefix('Whole timed paths on ')}", text.replace("\n## ", "\n### ")]
    return "\n".join(parts)
