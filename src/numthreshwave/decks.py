# SPICE deck templates and session blocks

import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from . import kits, spice


def template(name):
    return Template(resources.files(__package__).joinpath("decks", name).read_text())


def node(pin):
    return f"n_{pin.lower()}"


def source(pin):
    return f"v{pin.lower()}_src"


def load_name(pin):
    return f"cload_{pin.lower()}"


def instance_ports(cell):
    """Connects every port: high supplies to vdd, low ones to ground, signals to their nodes."""
    nodes = []
    for port in cell.ports:
        role = cell.supplies.get(port)
        if role is None:
            nodes.append(node(port))
        elif role in kits.HIGH_ROLES:
            nodes.append("vdd")
        else:
            nodes.append("0")
    return " ".join(nodes)


def common(cell, corner, subckt_text=None):
    kit = kits.get(cell.kit)
    return {
        "cell": cell.name,
        "models": str(spice.model_library(kit, corner)),
        "section": corner.section,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "subckt": subckt_text if subckt_text is not None else cell.subckt.text,
        "instance_ports": instance_ports(cell),
    }


# Leakage is read at a gmin far below the default, which would otherwise carry most of the
# current. Transients keep ngspice's default, because at 1e-15 the stacked node of a nand2_1
# starts from another level and slow-ramp delays into small loads move by up to 0.5 ps.
# Each block sets its own, so that no block depends on the one before it.
OP_GMIN = 1e-15
TRAN_GMIN = 1e-12


def number(value):
    """Prints a number for ngspice with enough digits to keep picoseconds and attofarads."""
    if value == 0:
        return "0"
    return f"{value:.9g}"


def session_circuit(cell, corner, subckt_text=None):
    """The circuit that a cell's session sources once: the cell, a PWL source on every input and a load on every output."""
    fields = common(cell, corner, subckt_text)
    fields.update(
        input_sources="\n".join(f"{source(pin).upper()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
        loads="\n".join(f"{load_name(pin).capitalize()} {node(pin)} 0 1f" for pin in cell.outputs),
    )
    return template("session.sp").substitute(fields)


def hold(pin, volts):
    return f"alter @{source(pin)}[pwl] = [ 0 {number(volts)} 1 {number(volts)} ]"


def ramp_source(pin, start, ramp, v0, v1):
    return (f"alter @{source(pin)}[pwl] = [ 0 {number(v0)} {number(start)} {number(v0)} "
            f"{number(start + ramp)} {number(v1)} ]")


def function_block(cell, corner):
    """Operating points at every input vector: each output's level and the current of every source."""
    commands, expect = [f"option gmin={number(OP_GMIN)}"], []
    for index, vector in enumerate(cell.vectors()):
        commands += [hold(pin, value * corner.vdd) for pin, value in vector.items()]
        commands.append("op")
        names = [f"k{index}_{output.lower()}" for output in cell.outputs]
        commands += [f"let {name} = v({node(output)})" for name, output in zip(names, cell.outputs)]
        names.append(f"k{index}_idd")
        commands.append(f"let k{index}_idd = i(vdd_src)")
        for pin in cell.inputs:
            names.append(f"k{index}_i{pin.lower()}")
            commands.append(f"let k{index}_i{pin.lower()} = i({source(pin)})")
        commands.append("print " + " ".join(names))
        commands.append("destroy all")
        expect += names
    return "\n".join(commands), expect


def threshold_voltage(share, edge, vdd):
    """Turns a share of the swing, counted from the starting rail, into volts."""
    return share * vdd if edge == "rise" else (1.0 - share) * vdd


def crossing_measures(prefix, probe, shares, edge, vdd):
    """One meas per share: the first time the node passes that share of the swing on the output edge."""
    return [f"meas tran {prefix}{position} when v({probe})={number(threshold_voltage(share, edge, vdd))} {edge}=1"
            for position, share in enumerate(shares)]


# A step bound by a fast ramp is kept to at least a 300th of the output transition. A 5 ps
# ramp into a weak cell's largest load otherwise takes a 0.1 ps step over a 100 ns run (40 s a
# point). The ramp's corners are breakpoints of the source, so the crossings of such a point
# move by less than 1 ps in delays of several nanoseconds.
STEP_FLOOR = 300


def largest_step(ramp, transition):
    """The step bound of a point: a fiftieth of the smaller of ramp and transition, but at least STEP_FLOOR's share."""
    return max(min(ramp, transition) / 50, transition / STEP_FLOOR)


def first_guess(ramp, load, drive, tail_factor, lag=0.0, least=0.0):
    """Stop time and largest step for the first load of a slew.

    drive is the arc's estimated transition per farad, lag the time that the probe took to
    reach the last threshold, which covers the internal stages of a cell such as and2, and
    least the transition that the probe measured at the bottom load and the fastest slew.
    The output's own capacitance keeps the transition above drive times load at small loads,
    and a slower input only lengthens it.
    """
    transition = max(drive * load, least)
    tau = transition / math.log(4.0)
    stop = ramp + tail_factor / 5.0 * (1.3 * math.log(1000.0) * tau + 100e-12 + lag)
    tmax = max(min(ramp, max(2e-12, transition)) / 50, transition / STEP_FLOOR)
    return stop, tmax


def transition_control(cell, corner, plan, points, shares, start, tail_factor, drive=20e3):
    """Writes one tran per point, each setting the whole circuit state and ending with destroy all.

    plan: (arc, input threshold) pairs; points: per arc, a list of (slew, load, ramp), or of
    (slew, load, ramp, stop, largest step) for a point whose absolute stop and step are given; drive: the
    estimated transition per farad, or a (per farad, lag) or (per farad, lag, least transition)
    tuple, one for all arcs or a list with one per arc.
    Each later load of a slew takes its stop and step from the crossings that the previous
    point left in the chain variables, unless they are given.
    Gives the commands, the expected names, the (arc number, slew, load, name) of each point
    and the (end time, stop time) name pairs.
    """
    vdd = corner.vdd
    last = len(shares) - 1
    low = shares.index(0.2) if 0.2 in shares else 0
    high = shares.index(0.8) if 0.8 in shares else last
    near = min(range(len(shares)), key=lambda i: abs(shares[i] - 0.9))
    chain = {"last": last, "near": near, "high": high, "low": low}
    def estimate(value):
        values = [float(item) for item in value] if isinstance(value, tuple) else [float(value)]
        return tuple(values + [0.0] * (3 - len(values)))

    drives = [estimate(value) for value in drive] if isinstance(drive, list) else [estimate(drive)] * len(plan)
    control, expect, names, stops = [f"option gmin={number(TRAN_GMIN)}"], [], [], []
    index = 0
    for arc_number, (arc, threshold_in) in enumerate(plan):
        others = set(cell.inputs) - {arc.input} - set(arc.side)
        if others:
            raise ValueError(f"{arc.name} leaves inputs {sorted(others)} unset")
        previous = None
        for slew, load, ramp, *given in points[arc_number]:
            name = f"m{index}"
            names.append((arc_number, slew, load, name))
            control.append(f"* {name}: {arc.name}, slew {number(slew)}, load {number(load)}")

            # set the whole circuit state
            v0, v1 = (0.0, vdd) if arc.input_edge == "rise" else (vdd, 0.0)
            control.append(ramp_source(arc.input, start, ramp, v0, v1))
            control += [hold(pin, value * vdd) for pin, value in sorted(arc.side.items())]
            control += [f"alter @{load_name(output)}[capacitance] = {number(load)}" for output in cell.outputs]

            if given:
                stop, tmax = given
                control.append(f"set stopv = {number(stop)}")
                control.append(f"set tmaxv = {number(tmax)}")
            elif previous is None or previous[0] != slew:
                # first load of a slew: a generous stop and a fine step
                per_farad, lag, least = drives[arc_number]
                stop, tmax = first_guess(ramp, load, per_farad, tail_factor, lag, least)
                stop += start
                control.append(f"set stopv = {number(stop)}")
                control.append(f"set tmaxv = {number(tmax)}")
            else:
                # later loads: stop and step from the previous point at this slew
                scale = load / previous[1]
                control += [
                    f"let nx_tau = ($chain_last - $chain_near) / {number(math.log((1 - shares[near]) / (1 - shares[last])))}",
                    f"let nx_late = $chain_last - {number(start + ramp)}",
                    "let nx_late = (nx_late + abs(nx_late)) / 2",
                    f"let nx_stop = {number(start + ramp + 20e-12)} + {number(scale * 1.2)} * (nx_late + {number(tail_factor)} * nx_tau)",
                    'set stopv = "$&nx_stop"',
                    "let nx_tr = abs($chain_high - $chain_low)",
                    f"let nx_cap = ({number(ramp)} + nx_tr - abs({number(ramp)} - nx_tr)) / 100",
                    f"let nx_floor = nx_tr / {STEP_FLOOR}",
                    "let nx_max = (nx_cap + nx_floor + abs(nx_cap - nx_floor)) / 2",
                    'set tmaxv = "$&nx_max"',
                ]

            # run and measure
            control.append("tran $tmaxv $stopv 0 $tmaxv")
            control.append(f"meas tran {name}_tin when v({node(arc.input)})={number(threshold_in)} {arc.input_edge}=1")
            control += crossing_measures(f"{name}_v", node(arc.output), shares, arc.output_edge, vdd)
            control.append(f"meas tran {name}_q integ i(vdd_src)")
            control.append(f"meas tran {name}_qin integ i({source(arc.input)})")
            control.append(f"let {name}_vb = v({node(arc.output)})[0]")
            control.append(f"let {name}_ve = v({node(arc.output)})[length(v({node(arc.output)})) - 1]")
            control.append(f"let {name}_te = time[length(time) - 1]")
            control.append(f"let {name}_stop = $stopv")
            control.append(f"print {name}_vb {name}_ve {name}_te {name}_stop")

            # keep the crossings for the next load, then drop the plot
            control += [f'set chain_{key} = "$&{name}_v{position}"' for key, position in chain.items()]
            control.append("destroy all")
            expect += [f"{name}_tin", f"{name}_q", f"{name}_qin", f"{name}_vb", f"{name}_ve", f"{name}_te",
                       f"{name}_stop"]
            expect += [f"{name}_v{i}" for i in range(len(shares))]
            stops.append((f"{name}_te", f"{name}_stop"))
            previous = (slew, load)
            index += 1
    return "\n".join(control), expect, names, stops


def shape_sections(shape):
    """Reads a load shape ('lumped' or 'n<sections>') as its number of RC sections."""
    if shape == "lumped":
        return 0
    if shape.startswith("n") and shape[1:].isdigit() and int(shape[1:]) > 0:
        return int(shape[1:])
    raise ValueError(f"load shape {shape!r} is neither 'lumped' nor 'n' and a number of sections")


def line_node(output, section):
    """The node after RC section 'section' of an output's line; section 0 is the near end."""
    return node(output) if section == 0 else f"{node(output)}_{section}"


def far_node(output, shape):
    return line_node(output, shape_sections(shape))


def reference_circuit(cell, corner, output, shape, subckt_text=None):
    """The session circuit with one output's load capacitor replaced by an RC line of the given shape.

    Every element of the line is sourced at a placeholder value, because each point sets them
    all by alter.
    """
    if output not in cell.outputs:
        raise ValueError(f"{cell.name} has no output {output} (outputs {', '.join(cell.outputs)})")
    sections = shape_sections(shape)
    network = [f"Cref_near {node(output)} 0 1f"]
    for section in range(1, sections + 1):
        network.append(f"Rref{section} {line_node(output, section - 1)} {line_node(output, section)} 1")
        network.append(f"Cref{section} {line_node(output, section)} 0 1f")
    fields = common(cell, corner, subckt_text)
    fields.update(
        output=output,
        shape=shape,
        input_sources="\n".join(f"{source(pin).upper()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
        loads="\n".join(f"{load_name(pin).capitalize()} {node(pin)} 0 1f" for pin in cell.outputs if pin != output),
        network="\n".join(network),
    )
    return template("reference.sp").substitute(fields)


def reference_control(cell, corner, arc, points, threshold_in, shares, far_shares, start):
    """Writes one tran per point on the reference circuit, each setting the whole circuit state.

    points: (slew, ramp, load, stop, tmax) per point, every load of one shape. The near end is
    measured at every share of 'shares' and the far end at every share of 'far_shares'.
    Gives the commands, the expected names, the name of each point and the (end time, stop time)
    name pairs.
    """
    others = set(cell.inputs) - {arc.input} - set(arc.side)
    if others:
        raise ValueError(f"{arc.name} leaves inputs {sorted(others)} unset")
    shapes = {load.shape for _slew, _ramp, load, _stop, _tmax in points}
    if len(shapes) != 1:
        raise ValueError(f"one reference block takes loads of one shape, not {sorted(shapes)}")
    shape = shapes.pop()
    near, far = node(arc.output), far_node(arc.output, shape)
    vdd = corner.vdd
    control, expect, names, stops = [f"option gmin={number(TRAN_GMIN)}"], [], [], []
    for index, (slew, ramp, load, stop, tmax) in enumerate(points):
        name = f"r{index}"
        names.append(name)
        control.append(f"* {name}: {arc.name}, slew {number(slew)}, load {load.text}")

        # set the input ramp and the side inputs
        v0, v1 = (0.0, vdd) if arc.input_edge == "rise" else (vdd, 0.0)
        control.append(ramp_source(arc.input, start, ramp, v0, v1))
        control += [hold(pin, value * vdd) for pin, value in sorted(arc.side.items())]

        # set every element of the line
        near_capacitance, capacitances = load.node_capacitances()
        control.append(f"alter @cref_near[capacitance] = {number(near_capacitance)}")
        for section, (resistance, capacitance) in enumerate(zip(load.resistors(), capacitances), start=1):
            control.append(f"alter @rref{section}[resistance] = {number(resistance)}")
            control.append(f"alter @cref{section}[capacitance] = {number(capacitance)}")

        # load any other output with the total, as characterisation does
        control += [f"alter @{load_name(pin)}[capacitance] = {number(load.total)}"
                    for pin in cell.outputs if pin != arc.output]

        # run and measure both ends
        control.append(f"tran {number(tmax)} {number(stop)} 0 {number(tmax)}")
        control.append(f"meas tran {name}_tin when v({node(arc.input)})={number(threshold_in)} {arc.input_edge}=1")
        control += crossing_measures(f"{name}_n", near, shares, arc.output_edge, vdd)
        control += crossing_measures(f"{name}_f", far, far_shares, arc.output_edge, vdd)
        control.append(f"let {name}_vb = v({near})[0]")
        control.append(f"let {name}_fb = v({far})[0]")
        control.append(f"let {name}_ve = v({far})[length(v({far})) - 1]")
        control.append(f"let {name}_te = time[length(time) - 1]")
        control.append(f"let {name}_stop = {number(stop)}")
        control.append(f"print {name}_vb {name}_fb {name}_ve {name}_te {name}_stop")
        control.append("destroy all")

        expect += [f"{name}_tin", f"{name}_vb", f"{name}_fb", f"{name}_ve", f"{name}_te", f"{name}_stop"]
        expect += [f"{name}_n{i}" for i in range(len(shares))]
        expect += [f"{name}_f{i}" for i in range(len(far_shares))]
        stops.append((f"{name}_te", f"{name}_stop"))
    return "\n".join(control), expect, names, stops


def output_ac_circuit(cell, corner, output, subckt_text=None):
    """The cell with DC sources on its inputs and one output forced by a source that also carries the ac signal."""
    if output not in cell.outputs:
        raise ValueError(f"{cell.name} has no output {output} (outputs {', '.join(cell.outputs)})")
    fields = common(cell, corner, subckt_text)
    fields.update(
        output=output,
        output_node=node(output),
        input_sources="\n".join(f"{source(pin).upper()} {node(pin)} 0 dc 0" for pin in cell.inputs),
        loads="\n".join(f"{load_name(pin).capitalize()} {node(pin)} 0 1f" for pin in cell.outputs if pin != output),
    )
    return template("output_ac.sp").substitute(fields)


def output_ac_control(cell, corner, states, biases, frequency):
    """Writes one ac run per input state and output bias; each prints the output's capacitance there.

    The capacitance is the imaginary part of the forced output's admittance over 2 pi f. The
    source's branch current flows into its positive node, so the node draws minus that current.
    """
    commands, expect = [f"option gmin={number(TRAN_GMIN)}"], []
    for index, state in enumerate(states):
        commands += [f"alter {source(pin)} dc = {number(value * corner.vdd)}" for pin, value in sorted(state.items())]
        for position, volts in enumerate(biases):
            name = f"c{index}_{position}"
            commands.append(f"alter vout_src dc = {number(volts)}")
            commands.append(f"ac lin 1 {number(frequency)} {number(frequency)}")
            commands.append(f"let {name} = -imag(i(vout_src)) / (2 * pi * {number(frequency)})")
            commands.append(f"print {name}")
            commands.append("destroy all")
            expect.append(name)
    return "\n".join(commands), expect


# Delay matching of input capacitance
# In each side state every driver of the matching drives 1, 2, 4, 8 and 16 copies of the input,
# and beside them identical drivers drive lumped loads at MATCH_FACTORS times the pin's
# charge-based value, all from one ramp. The lumped loads give each driver's delay against its load
# at that ramp; between 0.4 and 1.6 times the charge-based value per copy, every group of copies
# has lumped loads on both sides. A group of N copies is one copy whose input current a
# current-controlled source draws N - 1 more times from the net: identical copies on one net,
# with the same side inputs and output loads, draw identical currents.
MATCH_COPIES = (1, 2, 4, 8, 16)
MATCH_FACTORS = tuple(round(0.4 * 64 ** (step / 12), 4) for step in range(13))


@dataclass(frozen=True)
class MatchDriver:
    """A driver of the delay matching: a kit cell, the input that the ramp moves, its held side inputs,
    and whether its output follows the input (positive) or moves against it."""
    cell: object
    input: str
    side: tuple
    positive: bool

    @property
    def label(self):
        state = ",".join(f"{pin}={value}" for pin, value in self.side)
        return f"{self.cell.name} {self.input}" + (f" ({state})" if state else "")


def match_driver(cell, pin, side, positive):
    """Checks one driver of the matching against its cell: one output, and a side state of exactly its other inputs."""
    if pin not in cell.inputs:
        raise ValueError(f"the matching driver {cell.name} has no input {pin}")
    if len(cell.outputs) != 1:
        raise ValueError(f"the matching driver {cell.name} must have one output, not {len(cell.outputs)}")
    others = set(cell.inputs) - {pin}
    if set(side) != others or any(value not in (0, 1) for value in side.values()):
        raise ValueError(f"the matching driver {cell.name} {pin}: the side state {side} does not set exactly "
                         f"{sorted(others)} to 0 or 1")
    return MatchDriver(cell, pin, tuple(sorted(side.items())), positive)


def instance_line(name, cell, nodes):
    """An instance of a kit cell with its signal ports on the given nodes and its supplies on the rails."""
    words = []
    for port in cell.ports:
        role = cell.supplies.get(port)
        if role is None:
            words.append(nodes[port])
        else:
            words.append("vdd" if role in kits.HIGH_ROLES else "0")
    return f"X{name} {' '.join(words)} {cell.name}"


def match_node(driver, index):
    return f"lump{driver}_{index}"


def pins_node(driver, state, copies):
    return f"pins{driver}_{state}_{copies}"


def match_nodes(drivers, states, copies, factors):
    """Every node that one input's delay matching measures: each driver's groups of copies in each state, then
    each driver's lumped loads."""
    nodes = [pins_node(number_, state, count) for number_ in range(len(drivers)) for state in range(len(states))
             for count in copies]
    return nodes + [match_node(number_, index) for number_ in range(len(drivers)) for index in range(len(factors))]


def driver_nodes(driver, output):
    """A matching driver's nodes: its input on the ramp that makes its output move with the pin, side inputs on the rails."""
    nodes = {pin: ("vdd" if value else "0") for pin, value in driver.side}
    nodes[driver.input] = "ramp_with" if driver.positive else "ramp_against"
    nodes[driver.cell.outputs[0]] = output
    return nodes


def match_circuit(cell, drivers, pin, corner, states, output_load, copies=MATCH_COPIES, factors=MATCH_FACTORS,
                  subckt_text=None):
    """The circuit of one input's delay matching, with each copy's outputs on output_load, or open at 0.

    drivers lists MatchDriver objects, and states the side states, each as {pin: 0 or 1}; every
    driver and state gets its own driver instances, copies and held side inputs.
    """
    if pin not in cell.inputs:
        raise ValueError(f"{cell.name} has no input {pin}")
    if not drivers:
        raise ValueError(f"{cell.name} {pin}: the matching needs a driver")
    fields = common(cell, corner, subckt_text)
    subckts = [fields["subckt"]] + list(dict.fromkeys(driver.cell.subckt.text for driver in drivers
                                                      if driver.cell.name != cell.name))

    # hold each state's side inputs
    sides, lines = [], []
    for state, side in enumerate(states):
        others = set(cell.inputs) - {pin}
        if set(side) != others:
            raise ValueError(f"{cell.name} {pin}: the side state {side} does not set exactly {sorted(others)}")
        sides += [f"Vside{state}_{other.lower()} side{state}_{other.lower()} 0 dc {number(value * corner.vdd)}"
                  for other, value in sorted(side.items())]

        # drive each group of copies from its own driver: one copy, and its input current count - 1 more times
        for number_, driver in enumerate(drivers):
            for count in copies:
                node = pins_node(number_, state, count)
                lines.append(instance_line(f"drv_{node}", driver.cell, driver_nodes(driver, node)))
                lines.append(f"Vsense_{node} {node} {node}_in 0")
                nodes = {other: f"side{state}_{other.lower()}" for other in cell.inputs}
                nodes[pin] = f"{node}_in"
                nodes.update({output: f"{node}_{output.lower()}" for output in cell.outputs})
                lines.append(instance_line(node, cell, nodes))
                if output_load > 0:
                    lines += [f"C{node}_{output.lower()} {node}_{output.lower()} 0 {number(output_load)}"
                              for output in cell.outputs]
                if count > 1:
                    lines.append(f"Fcopies_{node} {node} 0 Vsense_{node} {count - 1}")

    # drive each driver's lumped loads from the same ramp
    branches = []
    for number_, driver in enumerate(drivers):
        for index in range(len(factors)):
            node = match_node(number_, index)
            branches.append(instance_line(f"drv{number_}_{index}", driver.cell, driver_nodes(driver, node)))
            branches.append(f"Clump{number_}_{index} {node} 0 1f")
    # stop each run once every driven node has crossed the middle of the swing
    stops = [f".meas tran stop_{node} when v({node})={number(corner.vdd / 2)} cross=1"
             for node in match_nodes(drivers, states, copies, factors)]
    fields.update(pin=pin, drivers=", ".join(driver.label for driver in drivers),
                  count="/".join(str(count) for count in copies), subckts="\n".join(subckts),
                  side_sources="\n".join(sides), copies="\n".join(lines), branches="\n".join(branches),
                  stops="\n".join(stops))
    return template("pin_match.sp").substitute(fields)


def match_block(cell, pin, corner, drivers, states, points, start, settle, tmax, copies=MATCH_COPIES,
                factors=MATCH_FACTORS):
    """Writes one tran per point of one input's delay matching, each setting the whole circuit state.

    points: (name, edge of the pin, ramp in seconds, base capacitance in farads). Both ramps
    take that time: one moves with the pin's edge and drives the positive drivers, the other
    moves against it and drives the rest, so that the pin moves on its edge behind every driver.
    The lumped loads are the base times each factor. Each run ends once every node has crossed,
    by the circuit's autostop, and at the latest settle after the ramp. Its largest step is the
    larger of tmax and a 250th of the ramp, since a slow ramp moves every node slowly. Gives the
    commands and the expected names.
    """
    vdd = corner.vdd
    level = number(vdd / 2)
    commands, expect = [f"option gmin={number(TRAN_GMIN)}"], []
    for name, edge, ramp, base in points:
        commands.append(f"* {name}: {pin} {edge} behind a {number(ramp)} ramp")

        # set both ramps and the lumped loads
        low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        for source, (v0, v1) in (("vramp_with", (low, high)), ("vramp_against", (high, low))):
            commands.append(f"alter @{source}[pwl] = [ 0 {number(v0)} {number(start)} {number(v0)} "
                            f"{number(start + ramp)} {number(v1)} ]")
        commands += [f"alter @clump{number_}_{index}[capacitance] = {number(base * factor)}"
                     for number_ in range(len(drivers)) for index, factor in enumerate(factors)]

        # run and measure each 50 % crossing
        step = max(tmax, ramp / 250)
        commands.append(f"tran {number(step)} {number(start + ramp + settle)} 0 {number(step)}")
        for node in match_nodes(drivers, states, copies, factors):
            commands.append(f"meas tran {name}_{node} when v({node})={level} {edge}=1")
            expect.append(f"{name}_{node}")
        commands.append("destroy all")
    return "\n".join(commands), expect


# Holding characteristic of a held output
HOLD_POINTS = 21


def holding_volts(level, vdd, points=HOLD_POINTS):
    """The forced output voltages of one held level: from half the swing inside its rail to half the swing beyond."""
    rail = level * vdd
    return [rail - vdd / 2 + vdd * step / (points - 1) for step in range(points)]


def holding_control(cell, corner, vectors, frequency, points=HOLD_POINTS):
    """Writes the DC points and the ac point at the rail of each held (vector, level) of one forced output.

    Each point sets every input and the forcing source, so no point depends on the one before.
    The source's branch current flows from the output node into the source, so it is the current
    that the cell drives into the node.
    """
    commands, expect = [f"option gmin={number(OP_GMIN)}"], []
    for index, (vector, level) in enumerate(vectors):
        commands += [f"alter {source(pin)} dc = {number(value * corner.vdd)}" for pin, value in sorted(vector.items())]
        for position, volts in enumerate(holding_volts(level, corner.vdd, points)):
            name = f"h{index}_{position}"
            commands += [f"alter vout_src dc = {number(volts)}", "op", f"let {name} = i(vout_src)", f"print {name}",
                         "destroy all"]
            expect.append(name)
        name = f"hc{index}"
        commands += [f"alter vout_src dc = {number(level * corner.vdd)}",
                     f"ac lin 1 {number(frequency)} {number(frequency)}",
                     f"let {name} = -imag(i(vout_src)) / (2 * pi * {number(frequency)})", f"print {name}",
                     "destroy all"]
        expect.append(name)
    return "\n".join(commands), expect


# Starting band of a switching output
BAND_LEVELS = 6
BAND_SAMPLES = 16


def band_circuit(cell, corner, output, subckt_text=None):
    """The cell with a PWL source on every input and one output forced by a DC source."""
    if output not in cell.outputs:
        raise ValueError(f"{cell.name} has no output {output} (outputs {', '.join(cell.outputs)})")
    fields = common(cell, corner, subckt_text)
    fields.update(
        output=output,
        output_node=node(output),
        input_sources="\n".join(f"{source(pin).upper()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
        loads="\n".join(f"{load_name(pin).capitalize()} {node(pin)} 0 1f" for pin in cell.outputs if pin != output),
    )
    return template("band.sp").substitute(fields)


def band_shares(first, levels=BAND_LEVELS):
    """The forced levels of the band, as shares of the swing: from half a swing beyond the starting rail to the first threshold."""
    return [-0.5 + (first + 0.5) * step / (levels - 1) for step in range(levels)]


def band_times(start, ramp, end, samples=BAND_SAMPLES):
    """The sample times of one slew: evenly over the input ramp, then growing geometrically up to end."""
    times = [start + ramp * step / (samples - 1) for step in range(samples)]
    if end > times[-1]:
        first = times[-1]
        ratio = (end - start) / (first - start)
        times += [start + (first - start) * ratio ** (step / samples) for step in range(1, samples + 1)]
    return times


def band_control(cell, corner, arc, points, shares):
    """Writes one tran per slew and forced level of an arc, each setting the whole circuit state.

    points: (slew, ramp, start, sample times) per slew. Each run measures the current that the
    cell drives into the forced output at every sample time. Gives the commands and the expected names.
    """
    others = set(cell.inputs) - {arc.input} - set(arc.side)
    if others:
        raise ValueError(f"{arc.name} leaves inputs {sorted(others)} unset")
    vdd = corner.vdd
    commands, expect = [f"option gmin={number(TRAN_GMIN)}"], []
    v0, v1 = (0.0, vdd) if arc.input_edge == "rise" else (vdd, 0.0)
    for slew_index, (slew, ramp, start, times) in enumerate(points):
        tmax = min(ramp, times[-1] - start) / 50
        for level_index, share in enumerate(shares):
            name = f"b{slew_index}_{level_index}"
            commands.append(f"* {name}: {arc.name}, slew {number(slew)}, output at {share:.3g} of the swing")
            commands.append(ramp_source(arc.input, start, ramp, v0, v1))
            commands += [hold(pin, value * vdd) for pin, value in sorted(arc.side.items())]
            commands.append(f"alter vout_src dc = {number(threshold_voltage(share, arc.output_edge, vdd))}")
            commands.append(f"tran {number(tmax)} {number(times[-1] * 1.001)} 0 {number(tmax)}")
            for sample, time in enumerate(times):
                commands.append(f"meas tran {name}_{sample} find i(vout_src) at={number(time)}")
                expect.append(f"{name}_{sample}")
            commands.append("destroy all")
    return "\n".join(commands), expect
