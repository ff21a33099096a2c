# ngspice reference on RC loads

import math
from dataclasses import dataclass

from . import cells as cellmod
from . import decks, metrics, rc, spice, tables, testbench

SETTLED_SHARE = 0.98
STEPS_PER_EDGE = 100

# A fast ramp into a slow edge would otherwise set a step a hundred times finer than the edge
# needs for the whole run; the floor is the characterisation's own, a 300th of the edge.
STEP_FLOOR = decks.STEP_FLOOR

# (stretch of the settling estimate, far-end Elmore delays added) for each try of a point
TRIES = ((1.2, 5.0), (2.0, 10.0), (4.0, 20.0))

# Without a table the drive is taken as slow as characterisation's first guess, and the stop as
# twice that edge, so the stop errs long. nand2_1 of sky130 takes about 24 ps a femtofarad to
# reach 0.98 of the swing.
TRANSITION_PER_FARAD = 20e3
MARGIN = 20e-12
MIN_TRANSITION = 2e-12


class ReferenceRunError(RuntimeError):
    pass


@dataclass
class ReferencePoint:
    """One reference run: crossings in seconds from the input crossing, keyed by share of the swing."""
    slew: float
    load: rc.Load
    near: dict
    far: dict
    figures: metrics.Figures
    stop: float
    tries: int


def arc_text(arc):
    text = f"{arc.input}:{arc.output}:{arc.output_edge}"
    return f"{text} when {arc.when}" if arc.side else text


def find_arc(setup_, cell, spec, side=None, session=None):
    """Gives the cell's arc for a spec such as 'A:Y:fall' and, where the cell has several, a side state such as {'B': 1}.

    The cell's function is found first where it is not known yet, in the session given or in
    one of its own (from the cache where the function block ran before).
    """
    pin, output, edge = cellmod.parse_arc(spec)
    if not cell.truth:
        if session is None:
            with testbench.open_session(setup_, cell) as own:
                testbench.run_function(own, setup_, cell)
        else:
            testbench.run_function(session, setup_, cell)
    arcs = cell.arcs()
    wanted = None if side is None else {name: int(value) for name, value in side.items()}
    matches = [arc for arc in arcs if arc.input == pin and arc.output == output and arc.output_edge == edge
               and (wanted is None or arc.side == wanted)]
    if len(matches) == 1:
        return matches[0]
    known = ", ".join(arc_text(arc) for arc in arcs)
    if not matches:
        state = f" when {cellmod.when_text(wanted)}" if wanted else ""
        raise cellmod.CellError(f"{cell.name} has no arc {spec}{state}; its arcs are {known}")
    states = ", ".join(arc.when for arc in matches)
    raise cellmod.CellError(f"{cell.name} has {len(matches)} arcs {spec}, one per side state ({states}); "
                            f"give the side state")


def check_slew(slew):
    if not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
        raise ValueError(f"slew {slew!r} must be a time above zero")
    return float(slew)


def as_load(load):
    return load if isinstance(load, rc.Load) else rc.parse_load(load)


def check_table(table, cell, arc):
    if table is None:
        return
    found = (table.cell, table.input, table.output, table.output_edge, table.side)
    wanted = (cell.name, arc.input, arc.output, arc.output_edge, arc.side)
    if found != wanted:
        raise ReferenceRunError(f"the table of {table.cell} {table.name} does not belong to {cell.name} {arc.name}")


def clamp(value, axis):
    return min(max(value, float(axis[0])), float(axis[-1]))


def seen_capacitance(load, resistance):
    """Estimates the capacitance that a driver of the given resistance sees early in its edge.

    A node behind a line resistance well above the driver's own is shielded, so each node
    counts with the share Rd / (Rd + R to that node).
    """
    near, further = load.node_capacitances()
    upstream, seen = 0.0, near
    for line_resistance, capacitance in zip(load.resistors(), further):
        upstream += line_resistance
        seen += capacitance * resistance / (resistance + upstream)
    return seen


def timing(setup_, arc, slew, load, table, stretch, elmores, step_divisor):
    """Gives the full input ramp, the stop time and the largest step of one point.

    The stop leaves the near end's 0.98 crossing, estimated at the total capacitance, and several
    far-end Elmore delays after the input crossing. The step is a hundredth of the shorter of the
    input ramp and the near end's edge, and at least a STEP_FLOOR-th of the edge.
    """
    ramp = setup_.ramp(slew, arc.input_edge)
    level = setup_.input_threshold(arc.input_edge) / setup_.vdd
    crossing = testbench.RAMP_START + ramp * (level if arc.input_edge == "rise" else 1.0 - level)
    total = load.total

    # estimate the settling time and the near end's edge
    if table is None:
        settle = ramp + 2 * TRANSITION_PER_FARAD * total + MARGIN
        edge = max(MIN_TRANSITION, TRANSITION_PER_FARAD * load.node_capacitances()[0])
    else:
        table_slew = clamp(slew, table.slews)
        table_load = clamp(total, table.loads)
        settle = table.crossing(SETTLED_SHARE, table_slew, table_load)
        settle *= max(1.0, total / table_load) * max(1.0, slew / table_slew)

        # take the edge at the capacitance that the driver sees before the line shields it
        resistance = table.transition(table_slew, table_load) / (table_load * math.log(4.0))
        edge = table.transition(table_slew, clamp(seen_capacitance(load, resistance), table.loads))

    # add the far end's lag behind the near end
    wire = load.resistance * (load.far + load.wire / 2) if not load.lumped else 0.0
    stop = max(crossing + stretch * settle, testbench.RAMP_START + ramp) + elmores * wire + MARGIN
    step = largest_step(ramp, edge) / step_divisor
    return ramp, stop, step


def largest_step(ramp, edge):
    """Gives a hundredth of the shorter of the ramp and the edge, and no less than a STEP_FLOOR-th of the edge."""
    return max(min(ramp, edge) / STEPS_PER_EDGE, edge / STEP_FLOOR)


def far_shares(setup_, arc):
    thresholds = tables.thresholds_for(setup_.header, arc.output_edge)
    return sorted({thresholds["slew_low"], thresholds["output"], thresholds["slew_high"]})


def lookup(crossings, where):
    def crossing(share):
        if share not in crossings:
            raise ReferenceRunError(f"{where}: no crossing measured at share {share}")
        return crossings[share]
    return crossing


def parse(values, name, setup_, cell, arc, slew, load, stop, tries):
    """Reads one point's crossings; gives the point and the share of the swing that the far end reached."""
    shares, far = setup_.shares(), far_shares(setup_, arc)
    where = f"{cell.name} {arc.name} at slew {slew * 1e12:g} ps, load {load.text}"
    vdd = setup_.vdd
    begin = 0.0 if arc.output_edge == "rise" else vdd

    # check that both ends start at their rail
    for key, end in (("vb", "near"), ("fb", "far")):
        volts = values[f"{name}_{key}"]
        if abs(volts - begin) > 0.1 * vdd:
            raise ReferenceRunError(f"{where}: the {end} end starts at {volts:.3f} V, not at its starting rail {begin:g} V")

    # take crossings from the input crossing
    tin = values[f"{name}_tin"]
    near_times = [values[f"{name}_n{i}"] for i in range(len(shares))]
    far_times = [values[f"{name}_f{i}"] for i in range(len(far))]
    for end, times in (("near", near_times), ("far", far_times)):
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ReferenceRunError(f"{where}: the {end} end's crossings are not in order")
    near_crossings = {share: time - tin for share, time in zip(shares, near_times)}
    far_crossings = {share: time - tin for share, time in zip(far, far_times)}
    ahead = [share for share in far if far_crossings[share] < near_crossings[share]]
    if ahead:
        raise ReferenceRunError(f"{where}: the far end crosses {ahead[0]} of the swing before the near end")

    # report how far the far end got by the stop
    reached = (values[f"{name}_ve"] - begin) / ((vdd if arc.output_edge == "rise" else 0.0) - begin)
    thresholds = tables.thresholds_for(setup_.header, arc.output_edge)
    figures = metrics.figures(lookup(near_crossings, where), lookup(far_crossings, where), thresholds)
    return ReferencePoint(slew, load, near_crossings, far_crossings, figures, stop, tries), reached


def session_name(cell, output, shape):
    at = "" if len(cell.outputs) == 1 else f" {output}"
    return f"{cell.name}{at} reference {shape}"


class Sessions:
    """The reference sessions of one kit, one per (cell, output, load shape), each started at its first miss."""

    def __init__(self, setup_):
        self.setup = setup_
        self.open = {}

    def get(self, cell, output, shape):
        key = (cell.name, output, shape)
        if key not in self.open:
            circuit = decks.reference_circuit(cell, self.setup.corner, output, shape)
            self.open[key] = spice.Session(self.setup.kit.name, circuit, session_name(cell, output, shape))
        return self.open[key]

    def close(self):
        for session in self.open.values():
            session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def run_block(session, setup_, cell, arc, points, table, try_number, step_divisor):
    """Sends one block of (slew, load) points; gives a (point, share reached by the far end) pair for each."""
    stretch, elmores = TRIES[try_number - 1]
    planned = []
    for slew, load in points:
        ramp, stop, step = timing(setup_, arc, slew, load, table, stretch, elmores, step_divisor)
        planned.append((slew, ramp, load, stop, step))
    commands, expect, names, stops = decks.reference_control(
        cell, setup_.corner, arc, planned, setup_.input_threshold(arc.input_edge), setup_.shares(),
        far_shares(setup_, arc), testbench.RAMP_START)
    suffix = "" if try_number == 1 else f", try {try_number} with a longer tail"
    label = f"{cell.name} {arc.name} reference {points[0][1].shape}{suffix}"
    values = session.run(spice.Block(commands, expect, stops, label, len(points)))
    return [parse(values, name, setup_, cell, arc, slew, load, stop, try_number)
            for name, (slew, _ramp, load, stop, _step) in zip(names, planned)]


def run(setup_, cell, arc, points, table=None, step_divisor=1.0, sessions=None):
    """Runs the arc's driver on every (slew, load) point; gives one ReferencePoint per point, in order.

    Points are (slew, load) pairs, the load an rc.Load or its text. A table of the same arc,
    where one is given, sets each point's stop and step; without one the stop errs long.

    The loads of one shape share one session and one block. A point whose far end is short of
    0.98 of the swing at its stop is sent again in a block of its own with a longer tail, at
    most len(TRIES) times in all. Pass 'sessions' to keep the sessions open over several calls.
    """
    if isinstance(cell, str):
        cell = cellmod.load(setup_.kit.name, cell)
    if arc.input not in cell.inputs or arc.output not in cell.outputs:
        raise cellmod.CellError(f"{cell.name} has no pins for arc {arc_text(arc)} "
                                f"(inputs {', '.join(cell.inputs)}, outputs {', '.join(cell.outputs)})")
    if not step_divisor > 0:
        raise ValueError(f"step divisor {step_divisor!r} must be above zero")
    points = [(check_slew(slew), as_load(load)) for slew, load in points]
    check_table(table, cell, arc)

    # send each shape's points, then each short point on its own
    results = [None] * len(points)
    holder = sessions if sessions is not None else Sessions(setup_)
    try:
        for shape in dict.fromkeys(load.shape for _slew, load in points):
            session = holder.get(cell, arc.output, shape)
            pending = [index for index, (_slew, load) in enumerate(points) if load.shape == shape]
            for try_number in range(1, len(TRIES) + 1):
                groups = [pending] if try_number == 1 else [[index] for index in pending]
                short = []
                for group in groups:
                    found = run_block(session, setup_, cell, arc, [points[index] for index in group], table,
                                      try_number, step_divisor)
                    for index, (point, reached) in zip(group, found):
                        results[index] = point
                        if reached < SETTLED_SHARE:
                            short.append((index, reached))
                pending = [index for index, _reached in short]
                if not pending:
                    break
            else:
                index, reached = short[0]
                slew, load = points[index]
                raise ReferenceRunError(
                    f"{cell.name} {arc.name}: the far end reached only {reached:.1%} of the swing at the stop "
                    f"(slew {slew * 1e12:.1f} ps, load {load.text}) after {len(TRIES)} tries")
    finally:
        if sessions is None:
            holder.close()
    return results
