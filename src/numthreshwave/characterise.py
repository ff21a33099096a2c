# Characterisation sweeps

import math
import resource
import time
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import cells as cellmod
from . import axes, decks, kits, metrics, spice, tables, testbench

PROBE_LOAD = 100e-15
PROBE_LAG = 1e-9
SETTLE_SHARE = 1e-3
TAIL_FACTORS = (5.0, 10.0, 20.0)
PIN_SLEW = 20e-12


class CharacteriseError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def check_shares(shares):
    """Gives the thresholds of a centre check: those of the table up to the first at or past axes.CHECK_SHARE."""
    reach = next(share for share in shares if share >= axes.CHECK_SHARE)
    return [share for share in shares if share <= reach]


def parse_point(values, name, setup_, arc, load, shares, check=False):
    tin = values[f"{name}_tin"]
    absolute = [values[f"{name}_v{i}"] for i in range(len(shares))]
    crossings = [t - tin for t in absolute]
    vdd = setup_.vdd
    target = vdd if arc.output_edge == "rise" else 0.0
    start = 0.0 if arc.output_edge == "rise" else vdd
    end = values[f"{name}_ve"]
    settled = abs(end - target) <= ((1.0 - shares[-1]) if check else SETTLE_SHARE) * vdd
    if abs(values[f"{name}_vb"] - start) > 0.1 * vdd:
        raise CharacteriseError(f"{arc.name}: the output starts at {values[f'{name}_vb']:.3f} V, "
                                f"not at its starting rail {start:g} V (load {load:.3g} F)")
    if any(b <= a for a, b in zip(absolute, absolute[1:])):
        raise CharacteriseError(f"{arc.name}: output crossings are not in order at load {load:.3g} F")

    # supply charge less the load's share where the supply charges it
    supply_charge = -values[f"{name}_q"]
    delivered = load * (end - values[f"{name}_vb"]) if arc.output_edge == "rise" else 0.0
    return {
        "tin": tin,
        "crossings": crossings,
        "stop": values[f"{name}_te"],
        "settled": settled,
        "end": end,
        "begin": values[f"{name}_vb"],
        "supply_charge": supply_charge,
        "load_charge": delivered,
        "input_charge": -values[f"{name}_qin"],
        "expected_start": start,
    }


def run_points(session, setup_, cell, jobs, label, drives=None, limits=None):
    """Runs one block of points, jobs being (arc, [(slew, load), ...]) pairs; gives {arc name: {(slew, load): point}}.

    A slew whose output had not settled at some stop is sent again in a block of its own
    with a longer tail, at most len(TAIL_FACTORS) times in all. So is a whole block whose
    only failure is a step that collapsed at the stop of a point.
    With limits, {(slew, load): (stop, largest step)}, the points are centre checks. They are
    measured up to axes.CHECK_SHARE and stopped where the caller says, so they carry a delay and a
    transition but no energy and no whole curve.
    """
    if limits is None:
        return send_points(session, setup_, cell, jobs, label, drives)
    try:
        return send_checks(session, setup_, cell, jobs, label, limits)
    except (spice.SpiceError, CharacteriseError) as error:
        # restart the session, because a failed tran leaves its vectors behind
        log(f"  {cell.name}: {label}: the short checks failed ({str(error).splitlines()[0]}); "
            f"running them as table points in a new session")
        session.close()
        return send_points(session, setup_, cell, jobs, label, drives)


def send_checks(session, setup_, cell, jobs, label, limits):
    """Runs centre checks with the given stops and steps, once; a check short of its last threshold is an error."""
    shares = check_shares(setup_.shares())
    pending = [(arc, sorted(points)) for arc, points in jobs if points]
    plan = [(arc, setup_.input_threshold(arc.input_edge)) for arc, _points in pending]
    ramps = [[(slew, load, setup_.ramp(slew, arc.input_edge), *limits[(slew, load)]) for slew, load in points]
             for arc, points in pending]
    commands, expect, names, stops = decks.transition_control(
        cell, setup_.corner, plan, ramps, shares, testbench.RAMP_START, TAIL_FACTORS[0])
    block = spice.Block(commands, expect, stops, f"{label}, checks", sum(len(p) for _a, p in pending))
    values = session.run(block)
    results = {arc.name: {} for arc, _points in jobs}
    for arc_number, slew, load, name in names:
        arc = pending[arc_number][0]
        point = parse_point(values, name, setup_, arc, load, shares, check=True)
        if not point["settled"]:
            raise CharacteriseError(f"{cell.name} {arc.name}: the check at slew {slew * 1e12:.1f} ps, load "
                                    f"{load * 1e15:.2f} fF ended short of {shares[-1]:.0%} of the swing")
        results[arc.name][(slew, load)] = point
    return results


def send_points(session, setup_, cell, jobs, label, drives=None):
    shares = setup_.shares()
    pending = [(arc, sorted(points)) for arc, points in jobs if points]
    results = {arc.name: {} for arc, _points in jobs}
    for tries, tail in enumerate(TAIL_FACTORS, start=1):
        plan = [(arc, setup_.input_threshold(arc.input_edge)) for arc, _points in pending]
        ramps = [[(slew, load, setup_.ramp(slew, arc.input_edge)) for slew, load in points]
                 for arc, points in pending]
        drive = [(drives or {}).get(arc.name, (20e3, 0.0)) for arc, _points in pending]
        commands, expect, names, stops = decks.transition_control(
            cell, setup_.corner, plan, ramps, shares, testbench.RAMP_START, tail, drive)
        suffix = "" if tries == 1 else f", try {tries} with a longer tail"
        block = spice.Block(commands, expect, stops, f"{label}{suffix}", sum(len(p) for _a, p in pending))
        try:
            values = session.run(block)
        except spice.SpiceError as error:
            if tries == len(TAIL_FACTORS) or not spice.collapsed_at_stop(error, block):
                raise
            log(f"  {cell.name}: {label}: ngspice's step collapsed at the stop of a point; "
                f"sending the block again with a longer tail")
            continue
        unsettled = set()
        for arc_number, slew, load, name in names:
            arc = pending[arc_number][0]
            point = parse_point(values, name, setup_, arc, load, shares)
            results[arc.name][(slew, load)] = point
            if not point["settled"]:
                unsettled.add((arc.name, slew))
        pending = [(arc, [p for p in points if (arc.name, p[0]) in unsettled]) for arc, points in pending]
        pending = [(arc, points) for arc, points in pending if points]
        if not pending:
            return results
    arc, points = pending[0]
    slew, load = points[0]
    raise CharacteriseError(
        f"{cell.name} {arc.name}: output not within {SETTLE_SHARE:.1%} of the rail at the stop time "
        f"(slew {slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF) after {len(TAIL_FACTORS)} tries")


def simulate_points(session, setup_, cell, pair, arcs, wanted, drives=None, label="points", limits=None):
    """Runs every (slew, load) point of 'wanted' for every arc of one pin pair, one block per arc.

    limits, where given, holds each arc's {(slew, load): (stop, largest step)} of centre checks.
    """
    results = {}
    for arc in arcs:
        found = run_points(session, setup_, cell, [(arc, list(wanted))], f"{cell.name} {arc.name} {label}", drives,
                           None if limits is None else limits[arc.name])
        results.update(found)
    return results


def pair_simulator(session, setup_, cell, pair, arcs, drives):
    """Gives the simulate(points, label, limits=None) that the axis refinement calls for one pin pair."""
    def simulate(points, label, limits=None):
        return simulate_points(session, setup_, cell, pair, arcs, points, drives, label, limits)
    return simulate


def probe_top(session, setup_, cell, pair, arcs):
    """Sets the top of the load axis where the slower output edge reaches the largest slew of the axis.

    Also gives each arc's (transition per farad, time to the last threshold, transition at the
    bottom load), from which the first point of every slew takes its stop time and step.
    """
    slew = axes.SLEW_RANGE[0]
    results = simulate_points(session, setup_, cell, pair, arcs, [(slew, PROBE_LOAD)], label="load probe")

    # reach the last threshold at the bottom load once, with a stop long enough for two stages
    lags = simulate_points(session, setup_, cell, pair, arcs, [(slew, axes.LOAD_BOTTOM)],
                           {arc.name: (20e3, PROBE_LAG) for arc in arcs}, label="lag probe")
    shares = setup_.shares()
    drives = {}
    for arc in arcs:
        point = results[arc.name][(slew, PROBE_LOAD)]
        bottom = lags[arc.name][(slew, axes.LOAD_BOTTOM)]
        drives[arc.name] = (axes.transition_of(point, setup_, arc, shares) / PROBE_LOAD, bottom["crossings"][-1],
                            axes.transition_of(bottom, setup_, arc, shares))
    top = axes.MAX_TRANSITION / max(drive[0] for drive in drives.values())
    return float(min(max(top, 20e-15), 2e-12)), drives


def leakage_states(cell):
    return [{"when": cellmod.when_text(dict(key)), "power": power} for key, power in cell.leakage.items()]


def pin_capacitance(session, setup_, cell, arcs):
    """Charge drawn by each input over a ramp at PIN_SLEW into the smallest load, divided by the swing.

    One point per arc and one block per input pin, so that a cell split over two workers sends
    the same blocks as a whole one. The largest value over the side states is kept. The stop
    allows for the lag probe's delay, because a cell with internal stages (mux2_1) reaches
    its last threshold long after the ramp.
    """
    found = {}
    lagged = {arc.name: (20e3, PROBE_LAG) for arc in arcs}
    for pin in dict.fromkeys(arc.input for arc in arcs):
        jobs = [(arc, [(PIN_SLEW, axes.LOAD_BOTTOM)]) for arc in arcs if arc.input == pin]
        found.update(run_points(session, setup_, cell, jobs, f"{cell.name} {pin} pin capacitance", lagged))
    caps = {}
    for arc in arcs:
        value = abs(found[arc.name][(PIN_SLEW, axes.LOAD_BOTTOM)]["input_charge"]) / setup_.vdd
        entry = caps.setdefault(arc.input, {"rise": 0.0, "fall": 0.0})
        entry[arc.input_edge] = max(entry[arc.input_edge], value)
    return caps


# The delay matching's drivers, ramps and runs
# Each driver is a cell of the kit, the input that the ramp moves, its held side inputs and its
# sense: an inv_2 gives the fastest edges, and nand2_1 and xor2_1 the slow edges of weak outputs.
MATCH_DRIVERS = (("inv_2", "A", {}, False), ("nand2_1", "A", {"B": 1}, False), ("xor2_1", "B", {"A": 0}, True))
MATCH_SLEWS = (5e-12, 20e-12, 300e-12, 1.5e-9)
# each copy's outputs are left open, as those of a path's load pins are, since a receiver that
# switches sooner draws its Miller charge sooner
MATCH_OUTPUT_LOAD = 0.0
# the latest stop after the ramp, since the circuit's autostop ends a run once every node has crossed
MATCH_SETTLE = 6e-9
MATCH_STEP = 2e-12
# the solve stops once the value is known to this share of the pin's charge-based value
MATCH_TOLERANCE = 1e-7


def match_bound(bounds):
    """The bound that weighs the matching's errors: the path-arrival bound's share of the delay, since a
    driver into pins on a lumped net is a whole path, with the gate-delay bound's floor in ps, so that
    a delay near zero at a slow ramp counts against that floor."""
    pct, _floor = metrics.bound(bounds, "path", "arrival")
    _share, ps = metrics.bound(bounds, "drive", "gate_delay")
    return pct, ps


def match_drivers(kit_name, netlist=None, table=MATCH_DRIVERS):
    """Loads and checks the matching's drivers of one kit."""
    return [decks.match_driver(cellmod.load(kit_name, name, netlist), pin, side, positive)
            for name, pin, side, positive in table]


def side_states_of(arcs, pin):
    """Lists the distinct side states of one input's arcs, in the order first met."""
    states = {}
    for arc in arcs:
        if arc.input == pin:
            states.setdefault(cellmod.vector_key(arc.side), dict(arc.side))
    return list(states.values())


@dataclass
class Situation:
    """One driver, side state, number of copies and ramp of the delay matching: the delay into the
    real pins and the same driver's delay against lumped loads at the same ramp, both from the ramp's middle."""
    side: dict
    copies: int
    slew: float
    delay: float
    loads: list
    delays: list
    driver: str = ""
    # the spline through the lumped loads, made at the first lookup
    curve: object = None


def lumped_delay(situation, load, where):
    """The driver's delay into a lumped load, on a cubic spline through the lumped loads in the log of the load."""
    loads, delays = situation.loads, situation.delays
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise CharacteriseError(f"{where}: the lumped loads' crossings of {situation.driver or 'the driver'} do not "
                                f"rise with the load at {situation.slew * 1e12:g} ps")
    if not loads[0] <= load <= loads[-1]:
        raise CharacteriseError(f"{where}: {load * 1e15:.4g} fF lies outside the lumped loads, "
                                f"{loads[0] * 1e15:.4g} to {loads[-1] * 1e15:.4g} fF")
    if situation.curve is None:
        situation.curve = CubicSpline(np.log(loads), delays)
    return float(situation.curve(math.log(load)))


def match_error(situation, value, bound, where):
    """The delay error of value per copy against the real pins, as a share of the bound (pct, ps)."""
    pct, ps = bound
    error = lumped_delay(situation, situation.copies * value, where) - situation.delay
    return error, error / max(pct / 100.0 * abs(situation.delay), ps * 1e-12)


def match_value(situations, low, high, bound, where, tolerance):
    """The capacitance per copy whose largest delay errors either way, over every situation, are equal.

    Each error is taken as a share of the bound, so a short delay counts against its floor in ps. Every error grows with the value, so their largest and smallest sum grows with
    it too and is halved down to tolerance between low and high; a balance outside fails.
    """
    def balance(value):
        shares = [match_error(situation, value, bound, where)[1] for situation in situations]
        return max(shares) + min(shares)

    if not situations:
        raise CharacteriseError(f"{where}: no situation to match")
    if balance(low) > 0 or balance(high) < 0:
        raise CharacteriseError(f"{where}: the delays balance outside {low * 1e15:.4g} to {high * 1e15:.4g} fF "
                                f"per copy")
    while high - low > tolerance:
        middle = (low + high) / 2
        if balance(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def matched_capacitance(setup_, cell, arcs, charge, netlist=None, order=("rise", "fall"), stats=None,
                        drivers=None):
    """Delay-matched capacitance of each input per edge, over its drivers, side states, copies and ramps.

    Each driver of MATCH_DRIVERS (or of drivers, where given) drives 1, 2, 4, 8 and 16 copies of
    the pin, their outputs open, in each side state, at each ramp of MATCH_SLEWS, beside lumped loads around the pin's
    charge-based capacitance, in a session of its own per pin. The written value per edge is the
    one whose largest delay errors either way are equal, each as a share of match_bound. Gives {pin: {edge: value}} and {pin: [row per situation]}, and adds the
    sessions' counts to stats where it is given.
    """
    drivers = drivers if drivers is not None else match_drivers(setup_.kit.name, netlist)
    bound = match_bound(metrics.load_bounds())
    factors = decks.MATCH_FACTORS
    found, details = {}, {}
    for pin in dict.fromkeys(arc.input for arc in arcs):
        states = side_states_of(arcs, pin)
        ramps = {edge: [setup_.ramp(slew, edge) for slew in MATCH_SLEWS] for edge in order}
        points = []
        for edge in order:
            base = charge[pin][edge]
            if not base > 0:
                raise CharacteriseError(f"{cell.name} {pin}: no charge-based {edge} capacitance to match around")
            points += [(f"{edge}_{number}", edge, ramp, base) for number, ramp in enumerate(ramps[edge])]
        circuit = decks.match_circuit(cell, drivers, pin, setup_.corner, states, MATCH_OUTPUT_LOAD,
                                      subckt_text=cell.subckt.text)
        commands, expect = decks.match_block(cell, pin, setup_.corner, drivers, states, points, testbench.RAMP_START,
                                             MATCH_SETTLE, MATCH_STEP)
        with spice.Session(setup_.kit.name, circuit, f"{cell.name} {pin} delay matching") as session:
            values = session.run(spice.Block(commands, expect, label=f"{cell.name} {pin} delay matching",
                                             points=len(points)))
        if stats is not None:
            spice.merge_stats(stats, session.stats)

        # gather each edge's situations
        entry, rows = found.setdefault(pin, {}), details.setdefault(pin, [])
        for edge in order:
            base = charge[pin][edge]
            loads = [base * factor for factor in factors]
            situations = []
            for number, (slew, ramp) in enumerate(zip(MATCH_SLEWS, ramps[edge])):
                name = f"{edge}_{number}"
                middle = testbench.RAMP_START + ramp / 2
                for index, driver in enumerate(drivers):
                    delays = [values[f"{name}_{decks.match_node(index, step)}"] - middle for step in range(len(factors))]
                    for state, side in enumerate(states):
                        for copies in decks.MATCH_COPIES:
                            delay = values[f"{name}_{decks.pins_node(index, state, copies)}"] - middle
                            situations.append(Situation(side, copies, slew, delay, loads, delays, driver.label))

            # balance the largest errors either way
            where = f"{cell.name} {pin} {edge}"
            low, high = factors[0] * base, factors[-1] * base / max(decks.MATCH_COPIES)
            value = match_value(situations, low, high, bound, where, MATCH_TOLERANCE * base)
            entry[edge] = value
            for situation in situations:
                error, share = match_error(situation, value, bound, where)
                rows.append({"driver": situation.driver, "side": situation.side, "edge": edge,
                             "copies": situation.copies, "slew": situation.slew, "delay": situation.delay,
                             "error": error, "share": share})
    return found, details


# The holding characteristic's small-signal frequency, and the largest current at the rail, as a
# share of the largest over the sweep, of an output that its vector holds there
HOLD_FREQUENCY = 1e8
HOLD_REST = 1e-2


def holding(setup_, cell, output, vectors, netlist=None, stats=None):
    """Measures the holding characteristic of one output at each (vector, held level) in a session of its own.

    Gives one entry per vector: the vector, the level, the forced volts, the current that the
    cell drives into the output at each, and the output's small-signal capacitance at the rail.
    A vector whose current at the rail is not small beside the sweep's does not hold the output
    there and is an error.
    """
    circuit = decks.output_ac_circuit(cell, setup_.corner, output, subckt_text=cell.subckt.text)
    commands, expect = decks.holding_control(cell, setup_.corner, vectors, HOLD_FREQUENCY)
    with spice.Session(setup_.kit.name, circuit, f"{cell.name} {output} holding") as session:
        values = session.run(spice.Block(commands, expect, label=f"{cell.name} {output} holding"))
    if stats is not None:
        spice.merge_stats(stats, session.stats)

    found = []
    for index, (vector, level) in enumerate(vectors):
        volts = decks.holding_volts(level, setup_.vdd)
        amps = [values[f"h{index}_{position}"] for position in range(len(volts))]
        rest = amps[volts.index(min(volts, key=lambda value: abs(value - level * setup_.vdd)))]
        where = f"{cell.name} {output} at {cellmod.when_text(vector) or 'no inputs'}"
        if abs(rest) > HOLD_REST * max(abs(value) for value in amps):
            raise CharacteriseError(f"{where}: the output draws {rest * 1e6:.3g} uA at the {'high' if level else 'low'} "
                                    f"rail, so the vector does not hold it there")
        capacitance = values[f"hc{index}"]
        if not capacitance > 0:
            raise CharacteriseError(f"{where}: the held output's capacitance is {capacitance * 1e15:.3g} fF, not above zero")
        found.append({"vector": dict(vector), "level": level, "volts": volts, "amps": amps,
                      "capacitance": capacitance})
    return found


def input_crossing(setup_, arc, ramp, start):
    """The time at which an arc's input ramp crosses the library's input threshold."""
    level = setup_.input_threshold(arc.input_edge) / setup_.vdd
    return start + ramp * (level if arc.input_edge == "rise" else 1.0 - level)


def starting_band(setup_, cell, results, shares, netlist=None, stats=None):
    """Measures each arc's starting band in a session of its own per output.

    At every slew of the arc's axis the output is forced to each level of decks.band_shares
    while the input ramps, and the current that the cell drives into it is sampled from the
    ramp's start until the latest first-threshold crossing of the arc's table at that slew.
    Gives {arc name: band} with times in seconds from the input crossing and currents in amperes.
    """
    levels = decks.band_shares(shares[0])
    found = {}
    for output in dict.fromkeys(result["output"] for result in results):
        circuit = decks.band_circuit(cell, setup_.corner, output, subckt_text=cell.subckt.text)
        with spice.Session(setup_.kit.name, circuit, f"{cell.name} {output} starting band") as session:
            for result in (result for result in results if result["output"] == output):
                for arc, points in zip(result["arc_objects"], result["points"]):
                    plan = []
                    for slew in result["slews"]:
                        ramp = setup_.ramp(slew, arc.input_edge)
                        crossing = input_crossing(setup_, arc, ramp, testbench.RAMP_START)
                        latest = max(points[(slew, load)]["crossings"][0] for load in result["loads"])
                        plan.append((slew, ramp, testbench.RAMP_START,
                                     decks.band_times(testbench.RAMP_START, ramp, crossing + latest), crossing))
                    commands, expect = decks.band_control(cell, setup_.corner, arc, [row[:4] for row in plan], levels)
                    values = session.run(spice.Block(commands, expect, label=f"{cell.name} {arc.name} starting band",
                                                     points=len(plan) * len(levels)))
                    found[arc.name] = {
                        "shares": levels, "slews": list(result["slews"]),
                        "times": [[time - crossing for time in times] for _slew, _ramp, _start, times, crossing in plan],
                        "currents": [[[values[f"b{row}_{level}_{sample}"] for sample in range(len(plan[row][3]))]
                                      for level in range(len(levels))] for row in range(len(plan))]}
        if stats is not None:
            spice.merge_stats(stats, session.stats)
    return found


def energy(point, setup_, cell, arc, leak_before, leak_after):
    """Internal energy: supply energy less the load's share where the supply charged it, less leakage over the window."""
    window_leak = leak_before * point["tin"] + leak_after * (point["stop"] - point["tin"])
    return (point["supply_charge"] - point["load_charge"]) * setup_.vdd - window_leak


def max_capacitance(setup_, cell, output, results, shares, limit):
    """Gives the smallest load at which any arc of the output reaches 'limit' at the largest slew, on the table."""
    found = []
    for result in results:
        arcs = result["arc_objects"]
        data = {arc.name: points for arc, points in zip(arcs, result["points"])}
        largest = axes.limit_estimate(setup_, arcs, result["slews"], result["loads"], data, shares, limit)
        if largest is not None:
            found.append(largest)
    if not found:
        raise CharacteriseError(f"{cell.name} {output}: no arc reaches a transition of {limit * 1e12:g} ps at the "
                                f"largest slew inside its load axis, so it has no max_capacitance")
    return min(found)


def output_range(cell, output, results, largest):
    """Joins the solved ranges of an output's pin pairs: the total from max_capacitance, the narrowest R and Cn."""
    total = max(largest, axes.GRID_TOTAL)
    short = [result for result in results if result["solved"].total < total * (1 - 1e-9)]
    if short:
        raise CharacteriseError(f"{cell.name} {output}: the pre-pass of {short[0]['input']}-{output} solved totals "
                                f"up to {short[0]['solved'].total * 1e15:.1f} fF only, short of {total * 1e15:.1f} fF")
    return tables.SolvedRange(total, min(result["solved"].resistance for result in results),
                              max(result["solved"].near for result in results))


def build_document(setup_, cell, functions, results, caps, shares, matched, details, held=None, band=None):
    """Gathers a cell's tables into the file format, in the units that the file names.

    An input's rise_ and fall_capacitance are its delay-matched values, and capacitance is the
    mean of the charge-based values of both edges, which charge_capacitance gives per edge.
    """
    units = tables.UNITS
    time_unit = tables.SCALE[units["time"]]
    cap_unit = tables.SCALE[units["capacitance"]]
    energy_unit = tables.SCALE[units["energy"]]
    power_unit = tables.SCALE[units["power"]]
    header_keys = [k for k in kits.HEADER_KEYS if k != "capacitive_load_unit"]

    pins = {}
    for pin in cell.inputs:
        if pin not in caps or pin not in matched:
            raise CharacteriseError(f"{cell.name}: input {pin} has no measured capacitance")
        charge, delay = caps[pin], matched[pin]
        pins[pin] = {"direction": "input",
                     "capacitance": (charge["rise"] + charge["fall"]) / 2 / cap_unit,
                     "charge_capacitance": {edge: charge[edge] / cap_unit for edge in ("rise", "fall")},
                     "rise_capacitance": delay["rise"] / cap_unit, "fall_capacitance": delay["fall"] / cap_unit,
                     "matched": [dict(row, slew=row["slew"] / time_unit, delay=row["delay"] / time_unit,
                                      error=row["error"] / time_unit) for row in details.get(pin, [])]}
    limit = max(result["slews"][-1] for result in results)
    for output in cell.outputs:
        mine = [result for result in results if result["output"] == output]
        largest = max_capacitance(setup_, cell, output, mine, shares, limit)
        solved = output_range(cell, output, mine, largest)
        pins[output] = {"direction": "output", "function": functions[output], "max_capacitance": largest / cap_unit,
                        "solved_range": {"total": solved.total / cap_unit,
                                         "resistance": solved.resistance / tables.SCALE[units["resistance"]],
                                         "near": solved.near / cap_unit}}
        if held is not None:
            if output not in held:
                raise CharacteriseError(f"{cell.name}: output {output} has no holding characteristic")
            pins[output]["holding"] = [{"vector": entry["vector"], "level": entry["level"], "volts": entry["volts"],
                                        "amps": entry["amps"], "capacitance": entry["capacitance"] / cap_unit}
                                       for entry in held[output]]

    pairs = []
    for result in results:
        slews, loads = result["slews"], result["loads"]
        arcs = []
        for arc, points in zip(result["arc_objects"], result["points"]):
            before = cellmod.vector_key({**arc.side, arc.input: 0 if arc.input_edge == "rise" else 1})
            after = cellmod.vector_key({**arc.side, arc.input: 1 if arc.input_edge == "rise" else 0})
            leak_before, leak_after = cell.leakage[before], cell.leakage[after]
            crossings = [[[t / time_unit for t in points[(s, c)]["crossings"]] for c in loads] for s in slews]
            energies = [[energy(points[(s, c)], setup_, cell, arc, leak_before, leak_after) / energy_unit
                         for c in loads] for s in slews]
            entry = {"output_edge": arc.output_edge, "input_edge": arc.input_edge, "side": arc.side,
                     "when": arc.when, "shares": shares, "crossings": crossings, "energy": energies}
            if band is not None:
                if arc.name not in band:
                    raise CharacteriseError(f"{cell.name}: arc {arc.name} has no starting band")
                measured = band[arc.name]
                entry["starting_band"] = {
                    "shares": measured["shares"], "slews": [slew / time_unit for slew in measured["slews"]],
                    "times": [[time / time_unit for time in row] for row in measured["times"]],
                    "currents": measured["currents"]}
            arcs.append(entry)
        pairs.append({"input": result["input"], "output": result["output"],
                      "timing_sense": cellmod.timing_sense(result["arc_objects"]),
                      "slews": [s / time_unit for s in slews], "loads": [c / cap_unit for c in loads],
                      "history": result["history"], "arcs": arcs})

    return {
        "format": tables.FORMAT,
        "generator": "numthreshwave characterise; every value comes from this project's ngspice runs",
        "units": units,
        "kit": setup_.kit.name,
        "corner": setup_.corner.name,
        "cell": cell.name,
        "library": setup_.kit.library,
        "vdd": setup_.vdd,
        "temp": setup_.corner.temp,
        "area": kits.cell_area(setup_.kit.name, cell.name),
        "header": {key: setup_.header[key] for key in header_keys}
                  | {"capacitive_load_unit": list(setup_.header["capacitive_load_unit"]),
                     "library_name": setup_.header["library_name"]},
        "supplies": cell.supplies,
        "pins": pins,
        "leakage": [{"when": item["when"], "power": item["power"] / power_unit} for item in leakage_states(cell)],
        "pairs": pairs,
    }


def pin_pairs(cell):
    """Groups the cell's arcs by (input, output), in the order of the cell's inputs."""
    pairs = {}
    for arc in cell.arcs():
        pairs.setdefault((arc.input, arc.output), []).append(arc)
    return pairs


def split_pairs(pairs, parts):
    """Deals the pin pairs to parts, most arcs first, each to the part that holds the fewest arcs so far."""
    order = list(pairs)
    bins, sizes = [[] for _ in range(parts)], [0] * parts
    for key in sorted(order, key=lambda k: (-len(pairs[k]), order.index(k))):
        target = sizes.index(min(sizes))
        bins[target].append(key)
        sizes[target] += len(pairs[key])
    return [sorted(keys, key=order.index) for keys in bins]


@dataclass(frozen=True)
class Task:
    cell: str
    part: int
    parts: int
    size: float


def cell_size(kit_name, cell_name, netlist=None):
    """Gives the pin pairs of a cell and the most arcs it can have, from its netlist alone."""
    cell = cellmod.load(kit_name, cell_name, netlist)
    pairs = len(cell.inputs) * len(cell.outputs)
    return pairs, 2 * pairs * 2 ** max(0, len(cell.inputs) - 1)


def plan_tasks(kit_name, names, jobs, netlist=None):
    """Orders the cells largest first; with two or more workers, every cell with two or more pin pairs goes to two.

    Splitting costs one more model load a cell, and it keeps a slow cell (xor2_1, mux2_1) from
    running on one worker while the others stand idle.
    """
    sizes = {name: cell_size(kit_name, name, netlist) for name in names}
    tasks = []
    for name in names:
        pairs, arcs = sizes[name]
        parts = 2 if jobs >= 2 and pairs >= 2 else 1
        tasks += [Task(name, part, parts, arcs / parts) for part in range(parts)]
    return sorted(tasks, key=lambda task: (-task.size, task.cell, task.part))


def characterise_part(kit_name, cell_name, part=0, parts=1, corner_name="tt", netlist=None):
    """Characterises one part of a cell's pin pairs in one ngspice session; runs in a worker."""
    started, cpu = time.time(), time.process_time()
    setup_ = testbench.setup(kit_name, corner_name)
    cell = cellmod.load(kit_name, cell_name, netlist)
    name = cell.name if parts == 1 else f"{cell.name} part {part + 1} of {parts}"
    with testbench.open_session(setup_, cell, name) as session:
        testbench.run_function(session, setup_, cell)
        if part == 0:
            log(f"{kit_name} {cell.name}: inputs {','.join(cell.inputs)}, outputs {','.join(cell.outputs)}")
            for output in cell.outputs:
                log(f"{kit_name} {cell.name}: {output} = {cell.function(output)}")
        pairs = pin_pairs(cell)
        mine = split_pairs(pairs, parts)[part]
        arcs = [arc for key in mine for arc in pairs[key]]
        caps = pin_capacitance(session, setup_, cell, arcs) if arcs else {}
        results = []
        for pin, output in mine:
            pair_arcs = pairs[(pin, output)]
            label = f"{pin}-{output}"
            top, drives = probe_top(session, setup_, cell, label, pair_arcs)
            log(f"  {name} {label}: load axis 0.5 fF to {top * 1e15:.1f} fF")
            simulate = pair_simulator(session, setup_, cell, label, pair_arcs, drives)
            slews, loads, data, history, runs, solved = axes.refine_pair(simulate, setup_, cell, label, pair_arcs, top)
            results.append({"input": pin, "output": output, "slews": slews, "loads": loads,
                            "arc_objects": pair_arcs, "points": [data[arc.name] for arc in pair_arcs],
                            "history": history, "runs": runs + len(pair_arcs), "solved": solved})

    # match the inputs' delays once the cell's session has closed, since a worker's sessions share its run folder
    match_started, matching = time.time(), {}
    matched, match_details = (matched_capacitance(setup_, cell, arcs, caps, netlist, stats=matching) if arcs
                              else ({}, {}))
    log(f"  {name}: delay matching of {len(matched)} inputs, {len(MATCH_SLEWS) * 2 * len(matched)} transients, "
        f"{matching.get('sessions', 0)} sessions, {matching.get('cpu_seconds', 0.0):.1f} s of ngspice CPU, "
        f"{time.time() - match_started:.1f} s")

    # measure the starting band of this part's arcs
    band_started, band_stats = time.time(), {}
    band = starting_band(setup_, cell, results, setup_.shares(), netlist, stats=band_stats)
    runs = sum(len(entry["slews"]) * len(entry["shares"]) for entry in band.values())
    log(f"  {name}: starting band of {len(band)} arcs, {runs} transients, {band_stats.get('sessions', 0)} sessions, "
        f"{band_stats.get('cpu_seconds', 0.0):.1f} s of ngspice CPU, {time.time() - band_started:.1f} s")

    # measure each output's holding characteristic once, in the cell's first part
    held, hold_started, hold_stats = {}, time.time(), {}
    if part == 0:
        for output in cell.outputs:
            vectors = [(vector, cell.truth[cellmod.vector_key(vector)][output]) for vector in cell.vectors()]
            held[output] = holding(setup_, cell, output, vectors, netlist, stats=hold_stats)
        points = sum(len(entry["volts"]) + 1 for curves in held.values() for entry in curves)
        log(f"  {name}: holding characteristic of {len(held)} outputs, {points} DC and ac points, "
            f"{hold_stats.get('sessions', 0)} sessions, {hold_stats.get('cpu_seconds', 0.0):.1f} s of ngspice CPU, "
            f"{time.time() - hold_started:.1f} s")
    spice.merge_stats(matching, band_stats)
    spice.merge_stats(matching, hold_stats)
    stats = spice.merge_stats(dict(session.stats), matching)
    stats["python_seconds"] = time.process_time() - cpu
    stats["python_peak_kb"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    return {"cell": cell.name, "part": part, "parts": parts, "truth": cell.truth, "leakage": cell.leakage,
            "caps": caps, "matched": matched, "match_details": match_details, "holding": held, "band": band, "results": results,
            "pin_points": len(arcs), "stats": stats,
            "seconds": time.time() - started}


def assemble_cell(kit_name, cell_name, found, out_dir, corner_name="tt", netlist=None):
    """Joins the parts of a cell into its table file; gives the path and a summary row."""
    setup_ = testbench.setup(kit_name, corner_name)
    cell = cellmod.load(kit_name, cell_name, netlist)
    found = sorted(found, key=lambda item: item["part"])
    cell.truth, cell.leakage = found[0]["truth"], found[0]["leakage"]
    if any(item["truth"] != cell.truth for item in found):
        raise CharacteriseError(f"{cell.name}: the parts found different functions")
    order = list(pin_pairs(cell))
    results = sorted((r for item in found for r in item["results"]), key=lambda r: order.index((r["input"], r["output"])))
    caps, matched, details = {}, {}, {}
    for item in found:
        for source, target in ((item["caps"], caps), (item["matched"], matched)):
            for pin, entry in source.items():
                merged = target.setdefault(pin, {"rise": 0.0, "fall": 0.0})
                for edge in ("rise", "fall"):
                    merged[edge] = max(merged[edge], entry[edge])
        for pin, rows in item["match_details"].items():
            details.setdefault(pin, rows)
    functions = {output: cell.function(output) for output in cell.outputs}
    held = found[0]["holding"]
    band = {name: entry for item in found for name, entry in item["band"].items()}
    document = build_document(setup_, cell, functions, results, caps, setup_.shares(), matched, details, held, band)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell.name}.mvtm.json"
    tables.save(document, path)

    stats = {}
    for item in found:
        spice.merge_stats(stats, item["stats"])
    arcs = sum(len(r["arc_objects"]) for r in results)
    points = sum(r["runs"] for r in results) + sum(item["pin_points"] for item in found)
    seconds = max(item["seconds"] for item in found)
    log(f"{kit_name} {cell.name}: {arcs} arcs, {points} transient points, {stats['sessions']} ngspice sessions, "
        f"{stats['blocks']} blocks sent and {stats['cached_blocks']} from the cache, {seconds:.0f} s, wrote {path}")
    return path, {"kit": kit_name, "cell": cell.name, "arcs": arcs, "points": points, "seconds": seconds,
                  "grids": {f"{r['input']}-{r['output']}": f"{len(r['slews'])}x{len(r['loads'])}" for r in results},
                  "worst_centre_ratio": max(r["history"][-1]["worst_ratio"] for r in results),
                  "stats": stats}
