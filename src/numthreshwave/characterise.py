# Characterisation sweeps

import math
import resource
import time
from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import decks, kits, mvtm, rc, spice, tables

LAST_SHARE = 0.98


def shares_every(step):
    """Gives the V thresholds: every multiple of step short of 0.98, then 0.98."""
    if not 0.005 <= step <= 0.1:
        raise ValueError(f"a threshold step of {step:g} lies outside 0.005 to 0.1 of the swing")
    count = int(round(LAST_SHARE / step + 0.5))
    return [share for share in (round(step * i, 4) for i in range(1, count + 1)) if share < LAST_SHARE] + [LAST_SHARE]


SHARES = shares_every(0.05)
SLEW_RANGE = (5e-12, 1.5e-9)
SLEW_POINTS = 8
LOAD_BOTTOM = 0.5e-15
LOAD_POINTS = 10
MAX_AXIS_POINTS = 16
REFINE_ROUNDS = 3
REFINE_PCT = 2.5
REFINE_PS = 1.0
MAX_TRANSITION = 1.5e-9
PROBE_LOAD = 100e-15
PROBE_LAG = 1e-9
RAMP_START = 20e-12
SETTLE_SHARE = 1e-3
TAIL_FACTORS = (5.0, 10.0, 20.0)
PIN_SLEW = 20e-12
QUIET_SHARE = 0.25

# Loads that every table must solve inside its load axis at 20 ps: the specification's RC grid,
# the drive example and the design review's loads. Cd,p passes Cn + Cf where the far end lags.
AXIS_SLEW = 20e-12
AXIS_LOADS = tuple(f"pi:Cn={near}f,R={ohms},Cf=200f" for near in (2, 100, 200, 400) for ohms in (20, 342, 1022)) + (
    "pi:Cn=20f,R=500,Cf=480f", "pi:Cn=0.6f,R=20,Cf=0.3f", "ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5")
AXIS_ROUNDS = 3
AXIS_MARGIN = 1.25


class CharacteriseError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def geometric(low, high, count):
    return [float(v) for v in np.geomspace(low, high, count)]


@dataclass
class Setup:
    kit: kits.Kit
    corner: kits.Corner
    header: dict

    @property
    def vdd(self):
        return self.corner.vdd

    def span(self, edge):
        lower = self.header[f"slew_lower_threshold_pct_{edge}"]
        upper = self.header[f"slew_upper_threshold_pct_{edge}"]
        return (upper - lower) / 100.0

    def ramp(self, slew, edge):
        """Turns a table slew into the full rail-to-rail duration of the input ramp."""
        return slew * self.header["slew_derate_from_library"] / self.span(edge)

    def input_threshold(self, edge):
        return self.header[f"input_threshold_pct_{edge}"] / 100.0 * self.vdd

    def shares(self):
        """The table's V thresholds, with the library's output and slew thresholds among them."""
        extra = set()
        for edge in ("rise", "fall"):
            for key in ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
                pct = self.header[f"{key}_{edge}"] / 100.0
                extra.add(round(pct if edge == "rise" else 1.0 - pct, 4))
        return sorted(set(SHARES) | extra)


def setup(kit_name, corner_name="tt"):
    kit = kits.get(kit_name)
    corner = kit.corner(corner_name)
    header = kits.read_header(kit_name, corner_name)
    if abs(header["nom_voltage"] - corner.vdd) > 1e-6:
        raise CharacteriseError(f"{kit_name}: header nom_voltage {header['nom_voltage']} V differs from the corner's {corner.vdd} V")
    return Setup(kit, corner, header)


def open_session(setup_, cell, name=None):
    """Gives the cell's ngspice session; it starts at the first block that misses the cache."""
    return spice.Session(setup_.kit.name, decks.session_circuit(cell, setup_.corner), name or cell.name)


def run_function(session, setup_, cell):
    """Finds each output's logic value and the leakage at every input vector."""
    commands, expect = decks.function_block(cell, setup_.corner)
    values = session.run(spice.Block(commands, expect, label=f"{cell.name} function"))
    truth, leakage = {}, {}
    for index, vector in enumerate(cell.vectors()):
        key = cellmod.vector_key(vector)
        row = {}
        for output in cell.outputs:
            volts = values[f"k{index}_{output.lower()}"]
            where = f"{cell.name} output {output} at {cellmod.when_text(vector) or 'no inputs'}"
            row[output] = cellmod.logic_level(volts, setup_.vdd, where)
        truth[key] = row
        # count the power of every source, the inputs' gate leakage included
        power = -values[f"k{index}_idd"] * setup_.vdd
        for pin, value in vector.items():
            power -= values[f"k{index}_i{pin.lower()}"] * value * setup_.vdd
        leakage[key] = power
    cell.truth = truth
    cell.leakage = leakage
    return truth, leakage


def parse_point(values, name, setup_, arc, load, shares):
    tin = values[f"{name}_tin"]
    absolute = [values[f"{name}_v{i}"] for i in range(len(shares))]
    crossings = [t - tin for t in absolute]
    vdd = setup_.vdd
    target = vdd if arc.output_edge == "rise" else 0.0
    start = 0.0 if arc.output_edge == "rise" else vdd
    end = values[f"{name}_ve"]
    settled = abs(end - target) <= SETTLE_SHARE * vdd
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


def run_points(session, setup_, cell, jobs, label, drives=None):
    """Runs one block of points, jobs being (arc, [(slew, load), ...]) pairs; gives {arc name: {(slew, load): point}}.

    A slew whose output had not settled at some stop is sent again in a block of its own
    with a longer tail, at most len(TAIL_FACTORS) times in all. So is a whole block whose
    only failure is a step that collapsed at the stop of a point.
    """
    shares = setup_.shares()
    pending = [(arc, sorted(points)) for arc, points in jobs if points]
    results = {arc.name: {} for arc, _points in jobs}
    for tries, tail in enumerate(TAIL_FACTORS, start=1):
        plan = [(arc, setup_.input_threshold(arc.input_edge)) for arc, _points in pending]
        ramps = [[(slew, load, setup_.ramp(slew, arc.input_edge)) for slew, load in points]
                 for arc, points in pending]
        drive = [(drives or {}).get(arc.name, (20e3, 0.0)) for arc, _points in pending]
        commands, expect, names, stops = decks.transition_control(
            cell, setup_.corner, plan, ramps, shares, RAMP_START, tail, drive)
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


def simulate_points(session, setup_, cell, pair, arcs, wanted, drives=None, label="points"):
    """Runs every (slew, load) point of 'wanted' for every arc of one pin pair, one block per arc."""
    results = {}
    for arc in arcs:
        found = run_points(session, setup_, cell, [(arc, list(wanted))], f"{cell.name} {arc.name} {label}", drives)
        results.update(found)
    return results


def delay_of(point, setup_, arc, shares):
    share = setup_.header[f"output_threshold_pct_{arc.output_edge}"] / 100.0
    share = share if arc.output_edge == "rise" else 1.0 - share
    return point["crossings"][shares.index(round(share, 4))]


def transition_of(point, setup_, arc, shares):
    edge = arc.output_edge
    lower = setup_.header[f"slew_lower_threshold_pct_{edge}"] / 100.0
    upper = setup_.header[f"slew_upper_threshold_pct_{edge}"] / 100.0
    if edge == "fall":
        lower, upper = 1.0 - upper, 1.0 - lower
    first = point["crossings"][shares.index(round(lower, 4))]
    second = point["crossings"][shares.index(round(upper, 4))]
    return (second - first) / setup_.header["slew_derate_from_library"]


def bilinear(slews, loads, grid, slew, load):
    i = max(0, min(len(slews) - 2, np.searchsorted(slews, slew) - 1))
    j = max(0, min(len(loads) - 2, np.searchsorted(loads, load) - 1))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - w) * grid[i][j] + u * (1 - w) * grid[i + 1][j]
            + (1 - u) * w * grid[i][j + 1] + u * w * grid[i + 1][j + 1])


def allowed(reference):
    return max(REFINE_PCT / 100.0 * abs(reference), REFINE_PS * 1e-12)


def grid_cells(slews, loads):
    return [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def centre(slews, loads, cell):
    i, j = cell
    return (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2


def centre_errors(setup_, arcs, slews, loads, data, shares, cells=None):
    """Compares bilinear interpolation with simulation at the centre of each grid cell given (all by default)."""
    cells = grid_cells(slews, loads) if cells is None else cells
    misses, worst = [], 0.0
    grids = {(arc.name, figure): [[figure(data[arc.name][(s, c)], setup_, arc, shares) for c in loads] for s in slews]
             for arc in arcs for figure in (delay_of, transition_of)}
    for i, j in cells:
        middle = centre(slews, loads, (i, j))
        for arc in arcs:
            for figure in (delay_of, transition_of):
                simulated = figure(data[arc.name][middle], setup_, arc, shares)
                estimate = bilinear(slews, loads, grids[(arc.name, figure)], *middle)
                ratio = abs(estimate - simulated) / allowed(simulated)
                worst = max(worst, ratio)
                if ratio > 1.0:
                    misses.append((i, j, arc, figure, ratio))
    return misses, worst


def needs_check(ratio):
    """A grid cell is simulated in a round unless its predicted error is below QUIET_SHARE of the bound."""
    return ratio is None or ratio >= QUIET_SHARE


def predicted_ratios(setup_, arcs, slews, loads, data, shares):
    """Predicts each grid cell's bilinear error, as a share of the bound, from the second differences of its neighbours.

    The bend along each axis is the largest of curvature() over the cell's two edges on that
    axis, and the two axes add. The bound is taken at the smallest corner value. A cell on an
    axis of fewer than three points has no prediction (None).
    """
    if len(slews) < 3 or len(loads) < 3:
        return {cell: None for cell in grid_cells(slews, loads)}
    ratios = {cell: 0.0 for cell in grid_cells(slews, loads)}
    for arc in arcs:
        for figure in (delay_of, transition_of):
            grid = np.array([[figure(data[arc.name][(s, c)], setup_, arc, shares) for c in loads] for s in slews])
            for i, j in ratios:
                along_slew = max(curvature(grid[:, column], slews, i) for column in (j, j + 1))
                along_load = max(curvature(grid[row, :], loads, j) for row in (i, i + 1))
                smallest = np.min(np.abs(grid[i:i + 2, j:j + 2]))
                ratios[(i, j)] = max(ratios[(i, j)], (along_slew + along_load) / allowed(smallest))
    return ratios


def curvature(values, axis_values, index):
    """Estimates the linear-interpolation error inside interval 'index' from a quadratic through a neighbour."""
    best = 0.0
    for left in (index - 1, index):
        if left < 0 or left + 2 >= len(axis_values):
            continue
        x = axis_values[left:left + 3]
        y = values[left:left + 3]
        coefficients = np.polyfit(x, y, 2)
        mid = (axis_values[index] + axis_values[index + 1]) / 2
        linear = (y[index - left] + y[index - left + 1]) / 2
        best = max(best, abs(np.polyval(coefficients, mid) - linear))
    return best


def choose_points(setup_, misses, slews, loads, data, shares, rounds_left=1):
    """For each cell that missed, picks the midpoint of the axis that bends more there, or both when they bend alike.

    Each round takes at most its share of the room left on an axis, the midpoints of the worst cells first,
    so that a bend found in a later round still finds room.
    """
    new_slews, new_loads = {}, {}
    for miss in misses:
        i, j, arc, figure, ratio = miss
        grid = np.array([[figure(data[arc.name][(s, c)], setup_, arc, shares) for c in loads] for s in slews])
        along_slew = max(curvature(grid[:, col], slews, i) for col in (j, j + 1))
        along_load = max(curvature(grid[row, :], loads, j) for row in (i, i + 1))
        top = max(along_slew, along_load)
        if along_slew >= 0.5 * top:
            point = (slews[i] + slews[i + 1]) / 2
            new_slews[point] = max(new_slews.get(point, 0.0), ratio)
        if along_load >= 0.5 * top:
            point = (loads[j] + loads[j + 1]) / 2
            new_loads[point] = max(new_loads.get(point, 0.0), ratio)

    def worst_first(candidates, axis):
        room = max(0, MAX_AXIS_POINTS - len(axis))
        ranked = sorted(candidates, key=lambda point: (-candidates[point], point))
        return sorted(ranked[:math.ceil(room / max(1, rounds_left))])

    return worst_first(new_slews, slews), worst_first(new_loads, loads)


AXIS_REACH = 64.0


def provisional_table(setup_, cell_name, arc, slews, loads, data, shares, reach=1.0):
    """Builds an arc's T(V, C) table from the points simulated so far.

    With reach above 1 the table runs on past its top, linear in load from its last two
    columns, up to reach times the top. Only the axis pre-pass reads such a table, to
    estimate how far the axis must grow.
    """
    times = np.array([[data[arc.name][(s, c)]["crossings"] for c in loads] for s in slews])
    axis = list(loads)
    if reach > 1.0:
        slope = (times[:, -1, :] - times[:, -2, :]) / (loads[-1] - loads[-2])
        beyond = [loads[-1] * 2.0 ** k for k in range(1, int(math.log2(reach)) + 1)]
        extra = [times[:, -1, :] + slope * (load - loads[-1]) for load in beyond]
        times = np.concatenate([times, np.stack(extra, axis=1)], axis=1)
        axis += beyond
    return tables.MvtmTable(cell_name, arc.input, arc.output, arc.output_edge, arc.input_edge, dict(arc.side),
                            np.array(shares), np.array(slews), np.array(axis), times,
                            np.zeros((len(slews), len(axis))), tables.thresholds_for(setup_.header, arc.output_edge))


def axis_shortfall(setup_, arcs, slews, loads, data, shares, cell_name=""):
    """Solves every axis load by MVTM on a table extrapolated past its top.

    Gives the largest Cd,p that lies past the real top, or None when every solve stays inside.
    """
    needed = None
    for arc in arcs:
        table = provisional_table(setup_, cell_name, arc, slews, loads, data, shares, AXIS_REACH)
        for text in AXIS_LOADS:
            try:
                largest = float(mvtm.drive(table, AXIS_SLEW, rc.parse_load(text)).details["capacitances"].max())
            except mvtm.SolveError as error:
                if error.past_top is None:
                    raise CharacteriseError(f"{arc.name} on {text}: {error}") from None
                largest = error.past_top
            if largest > loads[-1] * (1 + mvtm.EDGE_SHARE):
                needed = max(needed or 0.0, largest)
    return needed


def extension(loads, needed):
    """Continues the load axis geometrically up to a new top, leaving room for refinement."""
    top = needed * AXIS_MARGIN
    ratio = loads[-1] / loads[-2]
    count = max(1, math.ceil(math.log(top / loads[-1]) / math.log(ratio)))
    count = min(count, max(1, MAX_AXIS_POINTS - 3 - len(loads)))
    return [float(v) for v in np.geomspace(loads[-1], top, count + 1)[1:]]


def refine_pair(session, setup_, cell, pair, arcs, top, drives):
    """Simulates the first grid and the cell centres, and adds axis points where interpolation misses.

    A round checks only the centres whose predicted error is at least QUIET_SHARE of the bound.
    The last check of every pin pair covers every centre of the final grid, so a quiet cell
    whose prediction was wrong is still found and, while rounds are left, refined.
    """
    slews = geometric(*SLEW_RANGE, SLEW_POINTS)
    loads = geometric(LOAD_BOTTOM, top, LOAD_POINTS)
    data = {arc.name: {} for arc in arcs}
    shares = setup_.shares()
    runs = 0

    def simulate(points, label):
        nonlocal runs
        points = [p for p in points if p not in data[arcs[0].name]]
        if not points:
            return
        results = simulate_points(session, setup_, cell, pair, arcs, points, drives, label)
        for name, values in results.items():
            data[name].update(values)
        runs += len(points) * len(arcs)

    def check(cells):
        simulate([centre(slews, loads, c) for c in cells], f"round {round_number + 1} centres")
        return centre_errors(setup_, arcs, slews, loads, data, shares, cells)

    def grow(misses, rounds_left):
        if not misses or not rounds_left:
            return [], []
        return choose_points(setup_, misses, slews, loads, data, shares, rounds_left)

    def record(label, checked, misses, worst):
        history.append({"round": label, "slews": len(slews), "loads": len(loads), "centres_checked": len(checked),
                        "cells_missed": len({miss[:2] for miss in misses}), "worst_ratio": worst})
        what = "final check" if label == "final" else f"round {label}"
        log(f"  {cell.name} {pair}: {what}, {len(slews)}x{len(loads)} grid, {len(checked)} centres checked, "
            f"{history[-1]['cells_missed']} cells over the bound, worst {worst:.2f} of it")

    simulate([(s, c) for s in slews for c in loads], "grid")
    history = []

    # extend the load axis until every axis load solves inside it
    for number in range(1, AXIS_ROUNDS + 1):
        needed = axis_shortfall(setup_, arcs, slews, loads, data, shares, cell.name)
        if needed is None:
            break
        added = extension(loads, needed)
        log(f"  {cell.name} {pair}: Cd,p reaches {needed * 1e15:.1f} fF, past the load axis top "
            f"{loads[-1] * 1e15:.1f} fF; extending it to {added[-1] * 1e15:.1f} fF")
        loads = sorted(loads + added)
        simulate([(s, c) for s in slews for c in added], f"axis extension {number}")
    else:
        needed = axis_shortfall(setup_, arcs, slews, loads, data, shares, cell.name)
        if needed is not None:
            log(f"  {cell.name} {pair}: Cd,p still reaches {needed * 1e15:.1f} fF after {AXIS_ROUNDS} extensions; "
                f"loads that need it stay outside the table")
    round_number = 0
    while True:
        everything = grid_cells(slews, loads)
        rounds_left = REFINE_ROUNDS - round_number
        if rounds_left:
            predicted = predicted_ratios(setup_, arcs, slews, loads, data, shares)
            checked = [c for c in everything if needs_check(predicted[c])]
        else:
            checked = everything
        misses, worst = check(checked)
        additions = grow(misses, rounds_left)
        if not (additions[0] or additions[1]) and len(checked) < len(everything):
            # check the quiet cells too before stopping
            record(round_number + 1, checked, misses, worst)
            checked = everything
            misses, worst = check(checked)
            additions = grow(misses, rounds_left)
        done = not (additions[0] or additions[1])
        record("final" if done else round_number + 1, checked, misses, worst)
        if done:
            break
        round_number += 1
        slews = sorted(slews + additions[0])
        loads = sorted(loads + additions[1])
        simulate([(s, c) for s in slews for c in loads], f"round {round_number} grid")
    return slews, loads, data, history, runs


def probe_top(session, setup_, cell, pair, arcs):
    """Sets the top of the load axis where the slower output edge reaches the largest slew of the axis.

    Also gives each arc's (transition per farad, time to the last threshold, transition at the
    bottom load), from which the first point of every slew takes its stop time and step.
    """
    slew = SLEW_RANGE[0]
    results = simulate_points(session, setup_, cell, pair, arcs, [(slew, PROBE_LOAD)], label="load probe")

    # reach the last threshold at the bottom load once, with a stop long enough for two stages
    lags = simulate_points(session, setup_, cell, pair, arcs, [(slew, LOAD_BOTTOM)],
                           {arc.name: (20e3, PROBE_LAG) for arc in arcs}, label="lag probe")
    shares = setup_.shares()
    drives = {}
    for arc in arcs:
        point = results[arc.name][(slew, PROBE_LOAD)]
        bottom = lags[arc.name][(slew, LOAD_BOTTOM)]
        drives[arc.name] = (transition_of(point, setup_, arc, shares) / PROBE_LOAD, bottom["crossings"][-1],
                            transition_of(bottom, setup_, arc, shares))
    top = MAX_TRANSITION / max(drive[0] for drive in drives.values())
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
        jobs = [(arc, [(PIN_SLEW, LOAD_BOTTOM)]) for arc in arcs if arc.input == pin]
        found.update(run_points(session, setup_, cell, jobs, f"{cell.name} {pin} pin capacitance", lagged))
    caps = {}
    for arc in arcs:
        value = abs(found[arc.name][(PIN_SLEW, LOAD_BOTTOM)]["input_charge"]) / setup_.vdd
        entry = caps.setdefault(arc.input, {"rise": 0.0, "fall": 0.0})
        entry[arc.input_edge] = max(entry[arc.input_edge], value)
    return caps


def energy(point, setup_, cell, arc, leak_before, leak_after):
    """Internal energy: supply energy less the load's share where the supply charged it, less leakage over the window."""
    window_leak = leak_before * point["tin"] + leak_after * (point["stop"] - point["tin"])
    return (point["supply_charge"] - point["load_charge"]) * setup_.vdd - window_leak


def build_document(setup_, cell, functions, results, caps, shares):
    """Gathers a cell's tables into the file format, in the units that the file names."""
    units = tables.UNITS
    time_unit = tables.SCALE[units["time"]]
    cap_unit = tables.SCALE[units["capacitance"]]
    energy_unit = tables.SCALE[units["energy"]]
    power_unit = tables.SCALE[units["power"]]
    header_keys = [k for k in kits.HEADER_KEYS if k != "capacitive_load_unit"]

    pins = {}
    for pin in cell.inputs:
        cap = caps.get(pin, {"rise": 0.0, "fall": 0.0})
        pins[pin] = {"direction": "input", "rise_capacitance": cap["rise"] / cap_unit,
                     "fall_capacitance": cap["fall"] / cap_unit}
    for output in cell.outputs:
        tops = [r["loads"][-1] for r in results if r["output"] == output]
        pins[output] = {"direction": "output", "function": functions[output],
                        "max_capacitance": min(tops) / cap_unit if tops else 0.0}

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
            arcs.append({"output_edge": arc.output_edge, "input_edge": arc.input_edge, "side": arc.side,
                         "when": arc.when, "shares": shares, "crossings": crossings, "energy": energies})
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
    setup_ = setup(kit_name, corner_name)
    cell = cellmod.load(kit_name, cell_name, netlist)
    name = cell.name if parts == 1 else f"{cell.name} part {part + 1} of {parts}"
    with open_session(setup_, cell, name) as session:
        run_function(session, setup_, cell)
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
            slews, loads, data, history, runs = refine_pair(session, setup_, cell, label, pair_arcs, top, drives)
            results.append({"input": pin, "output": output, "slews": slews, "loads": loads,
                            "arc_objects": pair_arcs, "points": [data[arc.name] for arc in pair_arcs],
                            "history": history, "runs": runs + len(pair_arcs)})
    stats = dict(session.stats)
    stats["python_seconds"] = time.process_time() - cpu
    stats["python_peak_kb"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    return {"cell": cell.name, "part": part, "parts": parts, "truth": cell.truth, "leakage": cell.leakage,
            "caps": caps, "results": results, "pin_points": len(arcs), "stats": stats,
            "seconds": time.time() - started}


def assemble_cell(kit_name, cell_name, found, out_dir, corner_name="tt", netlist=None):
    """Joins the parts of a cell into its table file; gives the path and a summary row."""
    setup_ = setup(kit_name, corner_name)
    cell = cellmod.load(kit_name, cell_name, netlist)
    found = sorted(found, key=lambda item: item["part"])
    cell.truth, cell.leakage = found[0]["truth"], found[0]["leakage"]
    if any(item["truth"] != cell.truth for item in found):
        raise CharacteriseError(f"{cell.name}: the parts found different functions")
    order = list(pin_pairs(cell))
    results = sorted((r for item in found for r in item["results"]), key=lambda r: order.index((r["input"], r["output"])))
    caps = {}
    for item in found:
        for pin, entry in item["caps"].items():
            merged = caps.setdefault(pin, {"rise": 0.0, "fall": 0.0})
            for edge in ("rise", "fall"):
                merged[edge] = max(merged[edge], entry[edge])
    functions = {output: cell.function(output) for output in cell.outputs}
    document = build_document(setup_, cell, functions, results, caps, setup_.shares())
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


def characterise_cells(pool, kit_name, names, out_dir, corner_name="tt", netlist=None):
    """Spreads the cells over the pool, largest first, and writes each cell's table file."""
    tasks = plan_tasks(kit_name, names, pool.jobs, netlist)
    for task in tasks:
        if task.parts > 1:
            log(f"{kit_name} {task.cell}: part {task.part + 1} of {task.parts} goes to a worker of its own")
    futures = [(task, pool.submit_call(characterise_part, kit_name, task.cell, task.part, task.parts,
                                       corner_name, netlist)) for task in tasks]
    found = {}
    for task, future in futures:
        found.setdefault(task.cell, []).append(future.result())
    return [assemble_cell(kit_name, name, found[name], out_dir, corner_name, netlist) for name in names]
