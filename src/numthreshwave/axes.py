# Load and slew axes

import math
from dataclasses import replace

import numpy as np

from . import decks, mvtm, rc, tables

SLEW_RANGE = (5e-12, 1.5e-9)
SLEW_POINTS = 8
LOAD_BOTTOM = 0.5e-15
LOAD_POINTS = 10
MAX_AXIS_POINTS = 16
REFINE_ROUNDS = 3
REFINE_PCT = 2.5
REFINE_PS = 1.0
QUIET_SHARE = 0.25

# Centre checks are measured up to CHECK_SHARE and stopped where the cell's larger load passes CHECK_STOP
CHECK_SHARE = 0.9
CHECK_STOP = 0.95

# The slew axis top is the written default_max_transition, and max_capacitance is the load
# at which the slowest arc of an output reaches it at that slew.
MAX_TRANSITION = SLEW_RANGE[1]

# Loads that every table must solve at 20 ps: the specification's RC grid, the drive example
# and the design review's loads.
AXIS_SLEW = 20e-12
AXIS_LOADS = tuple(f"pi:Cn={near}f,R={ohms},Cf=200f" for near in (2, 100, 200, 400) for ohms in (20, 342, 1022)) + (
    "pi:Cn=20f,R=500,Cf=480f", "pi:Cn=0.6f,R=20,Cf=0.3f", "ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5")
AXIS_ROUNDS = 3
AXIS_MARGIN = 1.25
AXIS_REACH = 64.0

# Solved range: the largest total of the grid, the resistances tried for the largest R (the
# grid's largest last, so that every grid load stays inside), and the worst shapes' ladder.
GRID_TOTAL = 600e-15
RANGE_RESISTANCES = (2000.0, 1400.0, 1022.0)
AFFORDABLE_TOP = 16.0
LADDER_SECTIONS = 8


class AxisError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def geometric(low, high, count):
    return [float(v) for v in np.geomspace(low, high, count)]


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


def centre_errors(setup_, arcs, slews, loads, data, shares, cells=None, centres=None):
    """Compares bilinear interpolation with simulation at the centre of each grid cell given (all by default).

    The centres are read from 'centres' where given, and from 'data' otherwise.
    """
    cells = grid_cells(slews, loads) if cells is None else cells
    centres = data if centres is None else centres
    misses, worst = [], 0.0
    grids = {(arc.name, figure): [[figure(data[arc.name][(s, c)], setup_, arc, shares) for c in loads] for s in slews]
             for arc in arcs for figure in (delay_of, transition_of)}
    for i, j in cells:
        middle = centre(slews, loads, (i, j))
        for arc in arcs:
            for figure in (delay_of, transition_of):
                simulated = figure(centres[arc.name][middle], setup_, arc, shares)
                estimate = bilinear(slews, loads, grids[(arc.name, figure)], *middle)
                ratio = abs(estimate - simulated) / allowed(simulated)
                worst = max(worst, ratio)
                if ratio > 1.0:
                    misses.append((i, j, arc, figure, ratio))
    return misses, worst


def check_limits(setup_, arcs, slews, loads, data, shares, cells):
    """Gives each arc's stop and largest step for the centres of the cells given.

    The stop is the centre's input crossing plus the later of the two crossings at CHECK_STOP
    at the cell's larger load, each counted from its own input crossing. The centre has the
    smaller load and a slew between the two, so its output passes CHECK_SHARE before that.
    The step follows the table points' rule on the shortest transition of the four corners.
    """
    low, high = shares.index(0.2), shares.index(0.8)
    last = next(index for index, share in enumerate(shares) if share >= CHECK_STOP)
    limits = {arc.name: {} for arc in arcs}
    for arc in arcs:
        for i, j in cells:
            corners = [data[arc.name][(s, c)] for s in slews[i:i + 2] for c in loads[j:j + 2]]
            larger = [data[arc.name][(s, loads[j + 1])] for s in slews[i:i + 2]]
            stop = sum(point["tin"] for point in larger) / 2 + max(point["crossings"][last] for point in larger)
            transition = min(abs(point["crossings"][high] - point["crossings"][low]) for point in corners)
            slew, load = centre(slews, loads, (i, j))
            limits[arc.name][(slew, load)] = (stop, decks.largest_step(setup_.ramp(slew, arc.input_edge), transition))
    return limits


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


def transition_row(setup_, arc, slews, loads, data, shares):
    """Gives an arc's transition at the largest slew, one value per load."""
    return [transition_of(data[arc.name][(slews[-1], load)], setup_, arc, shares) for load in loads]


def limit_estimate(setup_, arcs, slews, loads, data, shares, limit=None):
    """Gives the smallest load at which any arc reaches 'limit' (MAX_TRANSITION) at the largest slew, or None past the top."""
    limit = MAX_TRANSITION if limit is None else limit
    found = []
    for arc in arcs:
        row = transition_row(setup_, arc, slews, loads, data, shares)
        if row[-1] >= limit:
            found.append(tables.limit_load(loads, row, limit))
    return min(found) if found else None


def transition_shortfall(setup_, arcs, slews, loads, data, shares):
    """Gives the load at which the first arc would reach MAX_TRANSITION, or None when one already does.

    Each arc's transition is continued in a straight line from its last two loads, and the
    smallest such load is taken, since that arc sets max_capacitance.
    """
    needed = []
    for arc in arcs:
        row = transition_row(setup_, arc, slews, loads, data, shares)
        if row[-1] >= MAX_TRANSITION:
            return None
        slope = (row[-1] - row[-2]) / (loads[-1] - loads[-2])
        needed.append(loads[-1] + (MAX_TRANSITION - row[-1]) / slope if slope > 0 else loads[-1] * 2.0)
    return min(needed)


def worst_shapes(solved):
    """Gives the loads that strain the solve most inside a range: Cn and R at their limits, the rest far out.

    The pi load holds the rest at its far end. The ladder spreads half of it along the line,
    so that the near sections charge ahead of the far end.
    """
    near, rest = solved.near, solved.total - solved.near

    # build the loads from the limits themselves, since a load read from rounded text can lie past them
    return (rc.Load("pi", near, solved.resistance, 0.0, rest, 1),
            rc.Load("ladder", near, solved.resistance, rest / 2, rest / 2, LADDER_SECTIONS))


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


def cases(slews, solved):
    """Lists the (slew, load) pairs that the range promises: the worst shapes at every slew, the axis loads at 20 ps."""
    found = [(slew, load) for slew in slews for load in worst_shapes(solved)]
    return found + [(AXIS_SLEW, rc.parse_load(text)) for text in AXIS_LOADS]


def largest_capacitance(table, slew, load):
    """Gives the largest Cd,p of one MVTM solve, or the Cd,p that ran past the axis top."""
    try:
        return float(mvtm.drive(table, slew, load).details["capacitances"].max())
    except mvtm.SolveError as error:
        if error.past_top is None:
            raise AxisError(f"{table.name} at {slew * 1e12:g} ps on {load.text}: {error}") from None
        return error.past_top


def axis_shortfall(setup_, arcs, slews, loads, data, shares, solved, cell_name="", reach=AXIS_REACH, shapes_only=False):
    """Solves every case of the range by MVTM on a table extrapolated past its top.

    Gives (the largest Cd,p past the real top, the case that needs it), or None when every
    solve stays inside. With shapes_only the axis loads are left out, for the choice of R.
    """
    needed, worst = None, None
    wanted = cases(slews, solved)
    if shapes_only:
        wanted = wanted[:2 * len(slews)]
    for arc in arcs:
        table = provisional_table(setup_, cell_name, arc, slews, loads, data, shares, reach)
        for slew, load in wanted:
            largest = largest_capacitance(table, slew, load)
            if largest > loads[-1] * (1 + mvtm.EDGE_SHARE) and (needed is None or largest > needed):
                needed, worst = largest, f"{arc.name} at {slew * 1e12:g} ps on {load.text}"
    return None if needed is None else (needed, worst)


def choose_range(setup_, arcs, slews, loads, data, shares, total, cell_name=""):
    """Picks the largest resistance of RANGE_RESISTANCES whose worst shapes need at most AFFORDABLE_TOP times the total.

    The last resistance is the grid's largest and is taken whatever it needs, so that every
    grid load lies inside the range. Gives the range and the shortfall of its worst shapes.
    """
    for ohms in RANGE_RESISTANCES:
        solved = tables.SolvedRange(total, ohms, LOAD_BOTTOM)
        found = axis_shortfall(setup_, arcs, slews, loads, data, shares, solved, cell_name, shapes_only=True)
        needed = loads[-1] if found is None else found[0]
        if needed <= AFFORDABLE_TOP * total:
            break
    return solved, found


def extension(loads, needed):
    """Continues the load axis geometrically up to a new top, leaving room for refinement."""
    top = needed * AXIS_MARGIN
    ratio = loads[-1] / loads[-2]
    count = max(1, math.ceil(math.log(top / loads[-1]) / math.log(ratio)))
    count = min(count, max(1, MAX_AXIS_POINTS - 3 - len(loads)))
    return [float(v) for v in np.geomspace(loads[-1], top, count + 1)[1:]]


def refine_pair(simulate, setup_, cell, pair, arcs, top):
    """Sets a pin pair's axes: the first grid, the load axis pre-pass, and refinement of the cell centres.

    simulate(points, label, limits=None) runs (slew, load) points for every arc and gives {arc
    name: {point: values}}. With limits, each arc's {point: (stop, largest step)}, the points are
    centre checks, which carry a delay and a transition only and are kept apart from the table.
    The load axis is first extended until an arc passes MAX_TRANSITION at the largest slew, so
    that max_capacitance lies on the table, and then until the worst shapes of the solved range
    solve inside it. After refinement every case of the range must solve on the final table.
    A refinement round checks only the centres whose predicted error is at least QUIET_SHARE
    of the bound, and the last check covers every centre of the final grid.
    Gives the axes, the points, the history, the number of points run and the solved range.
    Each history entry counts the table points and checks that its round ran, the first grid
    and the extensions in the first entry.
    """
    slews = geometric(*SLEW_RANGE, SLEW_POINTS)
    loads = geometric(LOAD_BOTTOM, top, LOAD_POINTS)
    data = {arc.name: {} for arc in arcs}
    centres = {arc.name: {} for arc in arcs}
    shares = setup_.shares()
    runs = 0
    spent = {"table_points": 0, "check_points": 0}

    def run(points, label):
        nonlocal runs
        points = [p for p in points if p not in data[arcs[0].name]]
        if not points:
            return
        for name, values in simulate(points, label).items():
            data[name].update(values)
        runs += len(points) * len(arcs)
        spent["table_points"] += len(points) * len(arcs)

    def extend(needed, label):
        nonlocal loads
        added = extension(loads, needed)
        loads = sorted(loads + added)
        run([(s, c) for s in slews for c in added], label)
        return added

    def check(cells, label):
        nonlocal runs
        fresh = [c for c in cells if centre(slews, loads, c) not in centres[arcs[0].name]]
        if fresh:
            limits = check_limits(setup_, arcs, slews, loads, data, shares, fresh)
            found = simulate([centre(slews, loads, c) for c in fresh], label, limits=limits)
            for name, values in found.items():
                centres[name].update(values)
            runs += len(fresh) * len(arcs)
            spent["check_points"] += len(fresh) * len(arcs)
        return centre_errors(setup_, arcs, slews, loads, data, shares, cells, centres)

    def grow(misses, rounds_left):
        if not misses or not rounds_left:
            return [], []
        return choose_points(setup_, misses, slews, loads, data, shares, rounds_left)

    def record(label, checked, misses, worst):
        history.append({"round": label, "slews": len(slews), "loads": len(loads), "centres_checked": len(checked),
                        "cells_missed": len({miss[:2] for miss in misses}), "worst_ratio": worst, **spent})
        spent.update(table_points=0, check_points=0)
        what = "final check" if label == "final" else f"round {label}"
        log(f"  {cell.name} {pair}: {what}, {len(slews)}x{len(loads)} grid, {len(checked)} centres checked, "
            f"{history[-1]['cells_missed']} cells over the bound, worst {worst:.2f} of it")

    run([(s, c) for s in slews for c in loads], "grid")
    history = []

    # extend the load axis until an arc passes the largest transition at the largest slew
    for number in range(1, AXIS_ROUNDS + 1):
        needed = transition_shortfall(setup_, arcs, slews, loads, data, shares)
        if needed is None:
            break
        log(f"  {cell.name} {pair}: no arc reaches {MAX_TRANSITION * 1e12:g} ps at the load axis top "
            f"{loads[-1] * 1e15:.1f} fF; extending it to about {needed * AXIS_MARGIN * 1e15:.1f} fF")
        extend(needed, f"transition extension {number}")
    if transition_shortfall(setup_, arcs, slews, loads, data, shares) is not None:
        raise AxisError(f"{cell.name} {pair}: no arc reaches a transition of {MAX_TRANSITION * 1e12:g} ps at "
                        f"{SLEW_RANGE[1] * 1e12:g} ps by the load axis top {loads[-1] * 1e15:.1f} fF after "
                        f"{AXIS_ROUNDS} extensions, so max_capacitance cannot be found on the table")

    # choose the solved range on the table as it stands
    limit = limit_estimate(setup_, arcs, slews, loads, data, shares)
    solved, found = choose_range(setup_, arcs, slews, loads, data, shares, max(limit, GRID_TOTAL), cell.name)
    log(f"  {cell.name} {pair}: max_capacitance about {limit * 1e15:.1f} fF; solved range {solved.text()}")

    # extend the load axis until the worst shapes solve inside it; the axis loads join them in the final check
    for number in range(1, AXIS_ROUNDS + 1):
        if number > 1:
            found = axis_shortfall(setup_, arcs, slews, loads, data, shares, solved, cell.name, shapes_only=True)
        if found is None:
            break
        needed, worst = found
        log(f"  {cell.name} {pair}: Cd,p reaches {needed * 1e15:.1f} fF ({worst}), past the load axis top "
            f"{loads[-1] * 1e15:.1f} fF; extending it to {needed * AXIS_MARGIN * 1e15:.1f} fF")
        extend(needed, f"axis extension {number}")

    round_number = 0
    while True:
        everything = grid_cells(slews, loads)
        rounds_left = REFINE_ROUNDS - round_number
        if rounds_left:
            predicted = predicted_ratios(setup_, arcs, slews, loads, data, shares)
            checked = [c for c in everything if needs_check(predicted[c])]
        else:
            checked = everything
        misses, worst = check(checked, f"round {round_number + 1} centres" if rounds_left else "final centres")
        additions = grow(misses, rounds_left)
        if not (additions[0] or additions[1]) and len(checked) < len(everything):
            # check the quiet cells too before stopping
            record(round_number + 1, checked, misses, worst)
            checked = everything
            misses, worst = check(checked, f"round {round_number + 1} quiet centres")
            additions = grow(misses, rounds_left)
        done = not (additions[0] or additions[1])
        record("final" if done else round_number + 1, checked, misses, worst)
        if done:
            break
        round_number += 1
        slews = sorted(slews + additions[0])
        loads = sorted(loads + additions[1])
        run([(s, c) for s in slews for c in loads], f"round {round_number} grid")

    # solve every case of the range on the final table, at its final max_capacitance
    limit = limit_estimate(setup_, arcs, slews, loads, data, shares)
    solved = replace(solved, total=max(solved.total, limit))
    found = axis_shortfall(setup_, arcs, slews, loads, data, shares, solved, cell.name, reach=1.0)
    if found is not None:
        needed, worst = found
        raise AxisError(f"{cell.name} {pair}: on the final table Cd,p reaches {needed * 1e15:.1f} fF ({worst}), "
                        f"past the load axis top {loads[-1] * 1e15:.1f} fF, inside the solved range {solved.text()}")
    return slews, loads, data, history, runs, solved
