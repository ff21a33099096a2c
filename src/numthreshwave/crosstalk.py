# Coupled lines at transistor level

from dataclasses import dataclass, field

from . import decks, rc, spice



class CrosstalkError(ValueError):
    pass


def victim_node(section):
    return f"vline_{section}"


def aggressor_node(section):
    return f"aline_{section}"


def victim_source(pin):
    return f"vv_{pin.lower()}_src"


def aggressor_source(pin):
    return f"va_{pin.lower()}_src"


def coupled_circuit(victim, aggressor, corner, sections):
    """Both cells at transistor level, the victim's output on one line and the aggressor's on the other."""
    fields = decks.common(victim, corner)
    subckts = [victim.subckt.text] + ([] if aggressor.name == victim.name else [aggressor.subckt.text])

    # drive every input from a source of its own, and load the outputs that drive no line
    sources, instances = [], []
    for cell, prefix, line, source in ((victim, "v", victim_node(0), victim_source),
                                       (aggressor, "a", aggressor_node(0), aggressor_source)):
        if len(cell.outputs) != 1:
            raise CrosstalkError(f"{cell.name} has {len(cell.outputs)} outputs; a line takes a cell of one output")
        nodes = {pin: f"{prefix}_{pin.lower()}" for pin in cell.inputs}
        nodes[cell.outputs[0]] = line
        sources += [f"{source(pin).upper()} {nodes[pin]} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        instances.append(decks.instance_line(f"{prefix}cell", cell, nodes))

    # lay out both lines node by node with the coupling between them
    lines = []
    for section in range(sections + 1):
        lines += [f"Cv{section} {victim_node(section)} 0 1f", f"Ca{section} {aggressor_node(section)} 0 1f",
                  f"Cc{section} {victim_node(section)} {aggressor_node(section)} 1f"]
        if section:
            lines += [f"Rv{section} {victim_node(section - 1)} {victim_node(section)} 1",
                      f"Ra{section} {aggressor_node(section - 1)} {aggressor_node(section)} 1"]
    fields.update(victim=victim.name, aggressor=aggressor.name, sections=str(sections), subckts="\n".join(subckts),
                  sources="\n".join(sources), instances="\n".join(instances), lines="\n".join(lines))
    return decks.template("coupled.sp").substitute(fields)


def line_values(load):
    """Gives the alter lines that set both lines and the coupling of a coupled load."""
    commands = []
    for prefix, line in (("v", load.victim), ("a", load.aggressor)):
        near, further = line.node_capacitances()
        if line.lumped:
            raise CrosstalkError(f"coupled load {load.text}: each line needs sections with resistance")
        commands += [f"alter @c{prefix}{section}[capacitance] = {decks.number(value)}"
                     for section, value in enumerate([near] + further)]
        commands += [f"alter @r{prefix}{section}[resistance] = {decks.number(value)}"
                     for section, value in enumerate(line.resistors(), 1)]
    commands += [f"alter @cc{section}[capacitance] = {decks.number(value)}"
                 for section, value in enumerate(load.coupling_capacitances())]
    return commands


def crossing_measures(name, node, level, edge, stop, depart):
    """Measures the first and last crossing of a level and how close the node comes back to it after the first.

    The node's least distance past the level is taken once it has first gone depart volts past
    it, so a node that never comes back gives depart or more, a dip that comes back within
    depart gives less, and one that comes back across the level gives a negative distance.
    """
    volts = decks.number(level)
    beyond = decks.number(level + depart if edge == "rise" else level - depart)
    extreme = "min" if edge == "rise" else "max"
    return [f"meas tran {name}_first when v({node})={volts} cross=1",
            f"meas tran {name}_last when v({node})={volts} cross=LAST",
            f"meas tran {name}_away when v({node})={beyond} cross=1",
            f'set {name}_from = "$&{name}_away"',
            f"meas tran {name}_back {extreme} v({node}) from=${name}_from to={decks.number(stop)}"]


def peak_measures(name, node, stop):
    """Measures the highest and lowest voltage of a node over the run, with their times."""
    return [f"meas tran {name}_max max v({node}) from=0 to={decks.number(stop)}",
            f"meas tran {name}_min min v({node}) from=0 to={decks.number(stop)}"]


@dataclass
class Drive:
    """One cell's part in a coupled point: its arc, its input slew and when its input ramp starts; quiet when arc edge is None."""
    cell: object
    arc: object
    slew: float = 0.0
    start: float = 0.0
    quiet: bool = False

    def commands(self, corner, source, setup_):
        """Sets every input of the cell: held in the arc's initial state when quiet, else the arc's ramp."""
        vdd = corner.vdd
        initial = {**self.arc.side, self.arc.input: 0 if self.arc.input_edge == "rise" else 1}
        if self.quiet:
            return [hold(source(pin), value * vdd) for pin, value in sorted(initial.items())]
        ramp = setup_.ramp(self.slew, self.arc.input_edge)
        v0, v1 = (0.0, vdd) if self.arc.input_edge == "rise" else (vdd, 0.0)
        commands = [f"alter @{source(self.arc.input)}[pwl] = [ 0 {decks.number(v0)} {decks.number(self.start)} "
                    f"{decks.number(v0)} {decks.number(self.start + ramp)} {decks.number(v1)} ]"]
        commands += [hold(source(pin), value * vdd) for pin, value in sorted(self.arc.side.items())]
        return commands


def hold(name, volts):
    return f"alter @{name}[pwl] = [ 0 {decks.number(volts)} 1 {decks.number(volts)} ]"


def point_control(setup_, victim, aggressor, load, thresholds, stop, step, depart, name="x"):
    """Writes one point: both cells' inputs, the lines, the run and the victim's measurements.

    A switching victim gives the input crossing, its near end's voltage there and, at both ends,
    the first and last crossing of each threshold with its closeness; a quiet one gives the
    peaks of both ends.
    """
    corner = setup_.corner
    commands = [f"option gmin={decks.number(decks.TRAN_GMIN)}", f"* {name}: victim {victim.cell.name}, "
                f"aggressor {aggressor.cell.name}, load {load.text}"]
    commands += victim.commands(corner, victim_source, setup_) + aggressor.commands(corner, aggressor_source, setup_)
    commands += line_values(load)
    commands.append(f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}")
    measures, expect = victim_measures(setup_, victim, load.sections, thresholds, stop, depart, name)
    commands += measures
    commands.append("destroy all")
    return commands, expect


def victim_measures(setup_, victim, sections, thresholds, stop, depart, name="x"):
    """Writes the victim's measurements of one run on a line of the given sections; gives them and the expected names."""
    commands, expect = [], []
    ends = (("near", victim_node(0)), ("far", victim_node(sections)))
    if victim.quiet:
        for end, node in ends:
            commands += peak_measures(f"{name}_{end}", node, stop)
            expect += [f"{name}_{end}_max", f"{name}_{end}_max_at", f"{name}_{end}_min", f"{name}_{end}_min_at"]
    else:
        arc = victim.arc
        ramp = setup_.ramp(victim.slew, arc.input_edge)
        level = setup_.input_threshold(arc.input_edge)
        commands.append(f"meas tran {name}_tin when v(v_{arc.input.lower()})={decks.number(level)} "
                        f"{arc.input_edge}=1")
        commands.append(f"meas tran {name}_vin find v({victim_node(0)}) when v(v_{arc.input.lower()})="
                        f"{decks.number(level)} {arc.input_edge}=1")
        expect += [f"{name}_tin", f"{name}_vin"]
        for end, node in ends:
            for key in ("slew_low", "output", "slew_high"):
                volts = decks.threshold_voltage(thresholds[key], arc.output_edge, setup_.vdd)
                tag = f"{name}_{end}_{key}"
                commands += crossing_measures(tag, node, volts, arc.output_edge, stop, depart)
                expect += [f"{tag}_first", f"{tag}_last", f"{tag}_back"]
    return commands, expect


@dataclass
class Crossings:
    """A switching victim's crossings at both ends, in seconds from its input crossing, with each one's closeness in volts.

    near_at_input is the near end's voltage at the victim's input crossing.
    """
    near_at_input: float = 0.0
    first: dict = field(default_factory=dict)
    last: dict = field(default_factory=dict)
    closeness: dict = field(default_factory=dict)

    @property
    def arrival(self):
        return self.last[("far", "output")]

    def several(self):
        """Lists the crossings that the victim passes more than once."""
        return [key for key in self.last if self.last[key] - self.first[key] > 1e-15]


@dataclass
class Peaks:
    """A quiet victim's glitch at both ends: the largest excursion from its rail in volts, signed, and its time."""
    peak: dict = field(default_factory=dict)
    time: dict = field(default_factory=dict)


def read_point(values, name, setup_, victim, thresholds, rail=None):
    """Reads one point's measurements into Crossings for a switching victim or Peaks for a quiet one."""
    if victim.quiet:
        found = Peaks()
        for end in ("near", "far"):
            high, low = values[f"{name}_{end}_max"], values[f"{name}_{end}_min"]
            up, down = high - rail, low - rail
            pick = "max" if abs(up) >= abs(down) else "min"
            found.peak[end] = up if pick == "max" else down
            found.time[end] = values[f"{name}_{end}_{pick}_at"]
        return found
    arc = victim.arc
    tin = values[f"{name}_tin"]
    found = Crossings(values[f"{name}_vin"])
    for end in ("near", "far"):
        for key in ("slew_low", "output", "slew_high"):
            tag = f"{name}_{end}_{key}"
            level = decks.threshold_voltage(thresholds[key], arc.output_edge, setup_.vdd)
            found.first[(end, key)] = values[f"{tag}_first"] - tin
            found.last[(end, key)] = values[f"{tag}_last"] - tin
            back = values[f"{tag}_back"]
            found.closeness[(end, key)] = back - level if arc.output_edge == "rise" else level - back
    return found


def run(setup_, victim, aggressor, load, thresholds, stop, step, depart, sessions=None):
    """Runs one coupled point in the victim cell's session for this line shape; gives Crossings or Peaks.

    depart is the distance past a threshold from which its closeness is taken, the glitch
    bound's floor in use. A failed measurement stops with the deck kept, as every session block does.
    """
    if not isinstance(load, rc.CoupledLoad):
        raise CrosstalkError(f"load {load} is not a coupled load")
    circuit = coupled_circuit(victim.cell, aggressor.cell, setup_.corner, load.sections)
    commands, expect = point_control(setup_, victim, aggressor, load, thresholds, stop, step, depart)
    label = f"{victim.cell.name} victim, {aggressor.cell.name} aggressor on {load.text}"
    key = (victim.cell.name, aggressor.cell.name, load.sections)
    if sessions is not None and key in sessions:
        session = sessions[key]
    else:
        session = spice.Session(setup_.kit.name, circuit, f"{victim.cell.name} coupled {load.sections}")
        if sessions is not None:
            sessions[key] = session
    try:
        values = session.run(spice.Block("\n".join(commands), expect, label=label, points=1))
    finally:
        if sessions is None:
            session.close()
    # a quiet victim sits at the rail that its arc starts from
    rail = (setup_.vdd if victim.arc.output_edge == "fall" else 0.0) if victim.quiet else None
    return read_point(values, "x", setup_, victim, thresholds, rail)


def aligned_starts(victim_delay, aggressor_delay, start):
    """Gives both input ramps' starts that put the two near-end crossings together, neither before start.

    The delays count from each cell's input ramp start to its near end's output crossing.
    """
    skew = victim_delay - aggressor_delay
    return start + max(0.0, -skew), start + max(0.0, skew)
