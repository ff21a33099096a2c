# Characterisation sweeps

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import decks, kits, spice, tables

SHARES = [round(0.05 * i, 2) for i in range(1, 20)] + [0.98]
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
RAMP_START = 20e-12
SETTLE_SHARE = 1e-3
TAIL_FACTORS = (5.0, 10.0, 20.0)
CHUNK_POINTS = 60
DECKS = {}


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


def run_function(pool, setup_, cell):
    """Finds each output's logic value and the leakage at every input vector."""
    text, expect = decks.function_deck(cell, setup_.corner)
    values = pool.submit(spice.Deck(text, cell.kit, expect, f"{cell.name} function")).result()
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


def simulate_points(pool, setup_, cell, pair, arcs, wanted, drives=None):
    """Runs every (slew, load) point of 'wanted' for every arc of one pin pair; one deck per arc and slew group."""
    shares = setup_.shares()
    groups = {}
    for slew, load in wanted:
        groups.setdefault(slew, []).append(load)
    futures = []
    for arc in arcs:
        threshold = setup_.input_threshold(arc.input_edge)
        points = []
        for slew in sorted(groups):
            ramp = setup_.ramp(slew, arc.input_edge)
            points += [(slew, load, ramp) for load in sorted(groups[slew])]
        drive = (drives or {}).get(arc.name, 20e3)
        for chunk in chunks(points):
            futures.append((arc, pool.submit_call(_run_arc_counted, setup_, cell, pair, arc, threshold, chunk,
                                                  shares, drive)))
    results = {arc.name: {} for arc in arcs}
    for arc, future in futures:
        parsed, tries = future.result()
        results[arc.name].update(parsed)
        DECKS[cell.name] = DECKS.get(cell.name, 0) + tries
    return results


def chunks(points, size=CHUNK_POINTS):
    """Splits a list of points into decks of about 'size' points, keeping each slew's loads together."""
    groups = {}
    for point in points:
        groups.setdefault(point[0], []).append(point)
    out, current = [], []
    for slew in sorted(groups):
        if current and len(current) + len(groups[slew]) > size:
            out.append(current)
            current = []
        current = current + groups[slew]
    if current:
        out.append(current)
    return out


def _run_arc(setup_, cell, pair, arc, threshold, points, shares, drive):
    """Runs one arc's points, lengthening the stop times when a point had not settled."""
    return _run_arc_counted(setup_, cell, pair, arc, threshold, points, shares, drive)[0]


def _run_arc_counted(setup_, cell, pair, arc, threshold, points, shares, drive):
    """Runs one arc's points and gives the parsed points and the number of decks it took."""
    for tries, tail in enumerate(TAIL_FACTORS, start=1):
        text, expect, names = decks.transition_deck(
            cell, setup_.corner, pair, [(arc, threshold)], [points], shares, RAMP_START, tail, drive)
        values = spice.run(spice.Deck(text, cell.kit, expect, f"{cell.name} {arc.name}"))
        parsed = {}
        unsettled = []
        for _arc_number, slew, load, name in names:
            point = parse_point(values, name, setup_, arc, load, shares)
            parsed[(slew, load)] = point
            if not point["settled"]:
                unsettled.append((slew, load))
        if not unsettled:
            return parsed, tries
    slew, load = unsettled[0]
    raise CharacteriseError(
        f"{cell.name} {arc.name}: output not within {SETTLE_SHARE:.1%} of the rail at the stop time "
        f"(slew {slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF) after {len(TAIL_FACTORS)} tries")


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


def centre_errors(setup_, arcs, slews, loads, data, shares):
    """Compares bilinear interpolation with simulation at every grid cell's centre."""
    misses, worst = [], 0.0
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            centre = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for arc in arcs:
                for figure in (delay_of, transition_of):
                    grid = [[figure(data[arc.name][(s, c)], setup_, arc, shares) for c in loads] for s in slews]
                    simulated = figure(data[arc.name][centre], setup_, arc, shares)
                    estimate = bilinear(slews, loads, grid, *centre)
                    ratio = abs(estimate - simulated) / allowed(simulated)
                    worst = max(worst, ratio)
                    if ratio > 1.0:
                        misses.append((i, j, arc, figure, ratio))
    return misses, worst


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


def refine_pair(pool, setup_, cell, pair, arcs, top, drives):
    """Simulates the first grid and the cell centres, and adds axis points where interpolation misses."""
    slews = geometric(*SLEW_RANGE, SLEW_POINTS)
    loads = geometric(LOAD_BOTTOM, top, LOAD_POINTS)
    data = {arc.name: {} for arc in arcs}
    shares = setup_.shares()
    runs = 0

    def simulate(points):
        nonlocal runs
        points = [p for p in points if p not in data[arcs[0].name]]
        if not points:
            return
        results = simulate_points(pool, setup_, cell, pair, arcs, points, drives)
        for name, values in results.items():
            data[name].update(values)
        runs += len(points) * len(arcs)

    def centres():
        return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                for i in range(len(slews) - 1) for j in range(len(loads) - 1)]

    simulate([(s, c) for s in slews for c in loads])
    history = []
    for round_number in range(1, REFINE_ROUNDS + 1):
        simulate(centres())
        misses, worst = centre_errors(setup_, arcs, slews, loads, data, shares)
        history.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                        "cells_missed": len({miss[:2] for miss in misses}), "worst_ratio": worst})
        log(f"  {cell.name} {pair}: round {round_number}, {len(slews)}x{len(loads)} grid, "
            f"{history[-1]['cells_missed']} cells over the bound, worst {worst:.2f} of it")
        if not misses:
            break
        add_slews, add_loads = choose_points(setup_, misses, slews, loads, data, shares,
                                             REFINE_ROUNDS - round_number + 1)
        if not add_slews and not add_loads:
            break
        slews = sorted(slews + add_slews)
        loads = sorted(loads + add_loads)
        simulate([(s, c) for s in slews for c in loads])
    else:
        simulate(centres())
        misses, worst = centre_errors(setup_, arcs, slews, loads, data, shares)
        history.append({"round": "final", "slews": len(slews), "loads": len(loads),
                        "cells_missed": len({miss[:2] for miss in misses}), "worst_ratio": worst})
        log(f"  {cell.name} {pair}: final check, {len(slews)}x{len(loads)} grid, "
            f"{history[-1]['cells_missed']} cells over the bound, worst {worst:.2f} of it")
    return slews, loads, data, history, runs


def probe_top(pool, setup_, cell, pair, arcs):
    """Sets the top of the load axis where the slower output edge reaches the largest slew of the axis."""
    slew = SLEW_RANGE[0]
    results = simulate_points(pool, setup_, cell, pair, arcs, [(slew, PROBE_LOAD)])
    shares = setup_.shares()
    drives = {arc.name: transition_of(results[arc.name][(slew, PROBE_LOAD)], setup_, arc, shares) / PROBE_LOAD
              for arc in arcs}
    top = MAX_TRANSITION / max(drives.values())
    return float(min(max(top, 20e-15), 2e-12)), drives


def leakage_states(cell):
    return [{"when": cellmod.when_text(dict(key)), "power": power} for key, power in cell.leakage.items()]


def pin_capacitance(setup_, cell, pairs):
    """Charge drawn by each input over a ramp, divided by the swing, at the slew nearest 20 ps and the smallest load."""
    caps = {}
    for pair in pairs:
        slews, loads = pair["slews"], pair["loads"]
        slew = min(slews, key=lambda s: abs(math.log(s / 20e-12)))
        for arc, points in zip(pair["arc_objects"], pair["points"]):
            charge = points[(slew, loads[0])]["input_charge"]
            value = abs(charge) / setup_.vdd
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


def characterise_cell(pool, kit_name, cell_name, out_dir, corner_name="tt", netlist=None):
    started = time.time()
    setup_ = setup(kit_name, corner_name)
    cell = cellmod.load(kit_name, cell_name, netlist)
    log(f"{kit_name} {cell.name}: inputs {','.join(cell.inputs)}, outputs {','.join(cell.outputs)}")
    run_function(pool, setup_, cell)
    functions = {output: cell.function(output) for output in cell.outputs}
    for output, text in functions.items():
        log(f"{kit_name} {cell.name}: {output} = {text}")
    arcs = cell.arcs()
    pairs = {}
    for arc in arcs:
        pairs.setdefault((arc.input, arc.output), []).append(arc)
    shares = setup_.shares()

    def one_pair(item):
        (pin, output), pair_arcs = item
        label = f"{pin}-{output}"
        top, drives = probe_top(pool, setup_, cell, label, pair_arcs)
        log(f"  {cell.name} {label}: load axis 0.5 fF to {top * 1e15:.1f} fF")
        slews, loads, data, history, runs = refine_pair(pool, setup_, cell, label, pair_arcs, top, drives)
        return {"input": pin, "output": output, "slews": slews, "loads": loads, "arc_objects": pair_arcs,
                "points": [data[arc.name] for arc in pair_arcs], "history": history, "runs": runs + len(pair_arcs)}

    with ThreadPoolExecutor(max(1, len(pairs))) as threads:
        results = list(threads.map(one_pair, pairs.items()))

    caps = pin_capacitance(setup_, cell, results)
    document = build_document(setup_, cell, functions, results, caps, shares)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell.name}.mvtm.json"
    tables.save(document, path)
    runs = sum(r["runs"] for r in results)
    decks_run = 1 + DECKS.get(cell.name, 0)
    log(f"{kit_name} {cell.name}: {len(arcs)} arcs, {runs} transient points in {decks_run} ngspice runs, "
        f"{time.time() - started:.0f} s, wrote {path}")
    return path, {"kit": kit_name, "cell": cell.name, "arcs": len(arcs), "points": runs, "decks": decks_run,
                  "seconds": time.time() - started,
                  "grids": {f"{r['input']}-{r['output']}": f"{len(r['slews'])}x{len(r['loads'])}" for r in results},
                  "worst_centre_ratio": max(r["history"][-1]["worst_ratio"] for r in results)}
