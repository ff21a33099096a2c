# Output capacitance of the table current source

import json
import math
import time
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import cells, current, decks, grid, metrics, mvtm, rc, reference, spice, tables, testbench

PROJECT = Path(__file__).resolve().parents[2]

# the accuracy gate's loads, which the calibration loads must stay apart from
GATE_GRIDS = (PROJECT / "tests" / "cases" / "rc_grid.csv", PROJECT / "tests" / "cases" / "rc_heldout.csv")

# Calibration points take every load at every slew. Each load is the near-end capacitance as a
# multiple of the solved range's smallest, then the resistance and the far-end capacitance as
# shares of its largest resistance and total. A near-end capacitance never takes more than
# NEAR_SHARE of the total, and a slew past the table's slew axis takes the axis end, which
# keeps the points of a small range or a short axis inside them.
SLEWS = (50e-12, 800e-12)
LOADS = ((3.0, 0.6, 0.25), (24.0, 0.3, 0.5), (4.0, 0.9, 0.08))
NEAR_SHARE = 0.25

# C_o search by a scan over a log grid, then a bounded search between the neighbours of the best
SEARCH_LOW = 0.1e-15
SEARCH_HIGH = 100e-15
SCAN_POINTS = 13
SEARCH_TOLERANCE = 0.01

# second determination by small-signal runs at evenly spaced output biases over the swing
AC_BIASES = 11
AC_FREQUENCY = 1e8


class CalibrationError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def calibration_loads(solved):
    """Gives the calibration loads of an output from its solved range."""
    found = []
    for near, resistance, far in LOADS:
        text = (f"pi:Cn={min(near * solved.near, NEAR_SHARE * solved.total) * 1e15:.3g}f,"
                f"R={resistance * solved.resistance:.4g},"
                f"Cf={far * solved.total * 1e15:.3g}f")
        load = rc.parse_load(text)
        passed = solved.passes(load)
        if passed:
            raise CalibrationError(f"calibration load {text} lies outside the solved range ({solved.text()}): "
                                   f"{'; '.join(passed)}")
        found.append(load)
    return found


def calibration_slews(table):
    """Gives the calibration slews of an arc, each held inside the table's slew axis."""
    low, high = float(table.slews[0]), float(table.slews[-1])
    return sorted({min(max(slew, low), high) for slew in SLEWS})


def check_apart(kit_name, cell_name, loads, rows):
    """Refuses a calibration load that a grid or held-out row also puts on the cell."""
    for row in rows:
        if row.kit not in ("*", kit_name) or row.cell not in ("*", cell_name):
            continue
        for load in loads:
            if grid.same_load(load, row.load):
                raise CalibrationError(f"calibration load {load.text} of {cell_name} is also a load of the accuracy "
                                       f"gate ({row.where}); the calibration must stay apart from the gate's loads")


def gate_rows(paths=GATE_GRIDS):
    return [row for path in paths for row in grid.read_grid(path)]


def ratios(table, points, output, bounds):
    """Gives the error of the table current source on every figure of every point, as a share of its bound.

    A point that the method cannot solve gives None.
    """
    found = []
    for slew, load, reference_figures in points:
        try:
            figures = current.drive(table, slew, load, output).figures()
        except (current.CurrentError, mvtm.SolveError, metrics.MetricsError):
            return None
        for figure in metrics.FIGURES:
            pct, ps = metrics.bound(bounds, "drive", figure)
            reference_value = reference_figures.get(figure)
            error = abs(figures.get(figure) - reference_value)
            found.append(error / metrics.allowed(reference_value, pct, ps))
    return np.array(found)


def objective(table, points, output, bounds):
    """Scores one C_o: the worst ratio over the calibration points plus their mean ratio.

    The worst ratio alone is flat wherever one point's error does not depend on C_o, and its
    search then stops anywhere on that flat, up to the edge of a steep rise. The mean picks
    the middle of such a flat.
    """
    found = ratios(table, points, output, bounds)
    return math.inf if found is None else float(found.max() + found.mean())


def fit(objective, low=SEARCH_LOW, high=SEARCH_HIGH, points=SCAN_POINTS, tolerance=SEARCH_TOLERANCE):
    """Finds the C_o of least objective: the best of a log scan, then a bounded search beside it.

    A tie in the scan goes to the smaller value. Gives the value and its objective.
    """
    scan = np.geomspace(low, high, points)
    values = [objective(value) for value in scan]
    if not any(math.isfinite(value) for value in values):
        raise CalibrationError(f"no C_o from {low * 1e15:g} to {high * 1e15:g} fF solves every calibration point")
    best = int(np.argmin(values))
    left, right = scan[max(best - 1, 0)], scan[min(best + 1, points - 1)]
    found = minimize_scalar(lambda x: objective(math.exp(x)), bounds=(math.log(left), math.log(right)),
                            method="bounded", options={"xatol": tolerance})
    if found.fun <= values[best]:
        return float(math.exp(found.x)), float(found.fun)
    return float(scan[best]), float(values[best])


def final_state(table):
    """Gives every input's value after the arc's input edge."""
    return {**table.side, table.input: 1 if table.input_edge == "rise" else 0}


def output_charge(setup_, cell, output, arcs, session):
    """Measures each arc's charge per volt of the output over the swing, the inputs in the arc's final state."""
    states = [final_state(table) for table in arcs]
    biases = np.linspace(0.0, setup_.vdd, AC_BIASES)
    commands, expect = decks.output_ac_control(cell, setup_.corner, states, biases, AC_FREQUENCY)
    values = session.run(spice.Block(commands, expect, [], f"{cell.name} {output} output capacitance", 0))
    found = []
    for index, table in enumerate(arcs):
        capacitances = np.array([values[f"c{index}_{position}"] for position in range(AC_BIASES)])
        if np.any(capacitances <= 0):
            raise CalibrationError(f"{cell.name} {table.name}: the output's small-signal capacitance is not above "
                                   f"zero at every bias ({', '.join(f'{c * 1e15:.3g}' for c in capacitances)} fF)")
        found.append(float(np.trapezoid(capacitances, biases) / setup_.vdd))
    return found


def calibrate_cell(kit_name, cell_name, path, grid_paths=GATE_GRIDS, netlist=None):
    """Calibrates C_o of every arc of a cell's table file and writes it into the file; runs in a worker."""
    started = time.time()
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name, netlist)
    cell_tables = tables.load(path, calibrated=False)
    document = json.loads(Path(path).read_text())
    bounds = metrics.load_bounds()
    rows = gate_rows(grid_paths)

    # choose the loads of each output and keep them off the gate's loads
    loads = {}
    for name, pin in cell_tables.pins.items():
        if pin.get("direction") == "output":
            loads[name] = calibration_loads(pin["solved_range"])
            check_apart(kit_name, cell.name, loads[name], rows)

    # run the calibration points and the small-signal output runs
    arcs = [table for pair in cell_tables.pairs for table in pair.arcs]
    points, charge, stats = {}, {}, {}
    with reference.Sessions(setup_) as sessions:
        for table in arcs:
            arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
            wanted = [(slew, load) for slew in calibration_slews(table) for load in loads[table.output]]
            found = reference.run(setup_, cell, arc, wanted, table=table, sessions=sessions)
            points[table.name] = [(slew, load, point.figures) for (slew, load), point in zip(wanted, found)]
        for session in sessions.open.values():
            spice.merge_stats(stats, session.stats)
    for output in loads:
        mine = [table for table in arcs if table.output == output]
        circuit = decks.output_ac_circuit(cell, setup_.corner, output)
        with spice.Session(kit_name, circuit, f"{cell.name} {output} output capacitance") as session:
            for table, value in zip(mine, output_charge(setup_, cell, output, mine, session)):
                charge[table.name] = value
            spice.merge_stats(stats, session.stats)

    # fit C_o on each arc and write it beside the arc's crossings
    cap_unit = tables.UNITS["capacitance"]
    scale = tables.SCALE[cap_unit]
    summary = []
    for pair_entry, pair in zip(document["pairs"], cell_tables.pairs):
        for arc_entry, table in zip(pair_entry["arcs"], pair.arcs):
            value, _score = fit(lambda output: objective(table, points[table.name], output, bounds))
            ratio = float(ratios(table, points[table.name], value, bounds).max())
            agreement = value / charge[table.name]
            arc_entry["output_capacitance"] = {
                "value": value / scale, "unit": cap_unit,
                "slews": [slew / tables.SCALE[tables.UNITS["time"]] for slew in calibration_slews(table)],
                "slew_unit": tables.UNITS["time"],
                "loads": [load.text for load in loads[table.output]],
                "worst_ratio": ratio,
                "ac": charge[table.name] / scale}
            log(f"  {cell.name} {table.name}: C_o {value * 1e15:.2f} fF, {ratio:.2f} of the bound at worst on "
                f"{len(points[table.name])} calibration points; ac {charge[table.name] * 1e15:.2f} fF, "
                f"ratio {agreement:.2f}")
            summary.append({"arc": table.name, "output_capacitance": value, "worst_ratio": ratio,
                            "ac": charge[table.name]})
    tables.save(document, path)
    seconds = time.time() - started
    log(f"{kit_name} {cell.name}: calibrated C_o of {len(summary)} arcs on up to {len(SLEWS) * len(LOADS)} points each, "
        f"{stats.get('sessions', 0)} ngspice sessions, {stats.get('blocks', 0)} blocks sent and "
        f"{stats.get('cached_blocks', 0)} from the cache, {seconds:.0f} s")
    return {"cell": cell.name, "arcs": summary, "stats": stats, "seconds": seconds}
