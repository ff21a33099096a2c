# T(V, C) tables and their file format

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FORMAT = "numthreshwave-mvtm 7"
# Earlier formats hold input capacitances matched another way, and formats 3 and 4 no holding
# characteristic and no starting band, which only a new characterisation can give.
FORMERS = ("numthreshwave-mvtm 3", "numthreshwave-mvtm 4", "numthreshwave-mvtm 5", "numthreshwave-mvtm 6")
UNITS = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW", "voltage": "V", "resistance": "ohm",
         "current": "A"}
SCALE = {"ns": 1e-9, "ps": 1e-12, "pF": 1e-12, "fF": 1e-15, "pJ": 1e-12, "fJ": 1e-15,
         "nW": 1e-9, "pW": 1e-12, "V": 1.0, "ohm": 1.0, "kohm": 1e3, "A": 1.0, "uA": 1e-6}

CAPACITANCE_UNITS = ("pF", "fF")

# a load this close past a limit of the solved range counts as on it, to absorb rounding of the written load
RANGE_SHARE = 1e-9


class TableError(ValueError):
    pass


def _scale(units, quantity):
    try:
        return SCALE[units[quantity]]
    except KeyError:
        raise TableError(f"the table file gives no known unit for {quantity}") from None


def locate(axis, value, name):
    """Finds the interval of a sorted axis that holds value; outside the axis is an error."""
    low, high = axis[0], axis[-1]
    span = high - low
    if value < low - 1e-9 * span or value > high + 1e-9 * span:
        raise TableError(f"{name} {value:.6g} lies outside the table's axis [{low:.6g}, {high:.6g}]")
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(weight, 0.0), 1.0)


def limit_load(loads, transitions, limit):
    """Gives the smallest load at which the transition reaches limit, linear between the two loads around it.

    A transition that never reaches the limit inside the axis, or is past it already at the
    bottom load, is an error.
    """
    loads = np.asarray(loads, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if loads.ndim != 1 or loads.shape != transitions.shape or len(loads) < 2:
        raise TableError(f"a limit load needs one transition per load on an axis of two or more loads, "
                         f"not {transitions.shape} transitions on {loads.shape} loads")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(transitions))):
        raise TableError("a load or transition of the limit search is not a finite number")
    if np.any(np.diff(loads) <= 0):
        raise TableError("the loads of the limit search do not rise")
    if transitions[0] >= limit:
        raise TableError(f"the transition {transitions[0] * 1e12:.4g} ps at the bottom load "
                         f"{loads[0] * 1e15:.4g} fF is already past {limit * 1e12:g} ps")
    above = np.flatnonzero(transitions >= limit)
    if not len(above):
        raise TableError(f"the transition reaches only {transitions.max() * 1e12:.4g} ps by the load axis top "
                         f"{loads[-1] * 1e15:.4g} fF, short of {limit * 1e12:g} ps")
    j = int(above[0])
    weight = (limit - transitions[j - 1]) / (transitions[j] - transitions[j - 1])
    return float(loads[j - 1] + weight * (loads[j] - loads[j - 1]))


@dataclass(frozen=True)
class SolvedRange:
    """The loads that every solve on an output's tables finishes inside its load axis."""
    total: float
    resistance: float
    near: float

    def passes(self, load):
        """Names each limit that a load passes; empty when the load lies inside the range.

        The near-end capacitance is that of the near-end node: Cn, with half a section of a
        ladder's line, or the whole load where it is lumped.
        """
        found = []
        if load.total > self.total * (1 + RANGE_SHARE):
            found.append(f"its total capacitance {load.total * 1e15:.4g} fF is above the largest total, "
                         f"{self.total * 1e15:.4g} fF")
        if load.resistance > self.resistance * (1 + RANGE_SHARE):
            found.append(f"its resistance {load.resistance:.4g} ohm is above the largest resistance, "
                         f"{self.resistance:.4g} ohm")
        near = load.network.near
        if near < self.near * (1 - RANGE_SHARE):
            found.append(f"its near-end capacitance {near * 1e15:.4g} fF is below the smallest near-end "
                         f"capacitance, {self.near * 1e15:.4g} fF")
        return found

    def text(self):
        return (f"total up to {self.total * 1e15:.1f} fF, R up to {self.resistance:g} ohm, "
                f"Cn from {self.near * 1e15:g} fF")


@dataclass
class MvtmTable:
    """Crossing times T[slew][load][V], in seconds from the input crossing, for one arc and side state."""
    cell: str
    input: str
    output: str
    output_edge: str
    input_edge: str
    side: dict
    shares: np.ndarray
    slews: np.ndarray
    loads: np.ndarray
    times: np.ndarray
    energy: np.ndarray
    thresholds: dict = field(default_factory=dict)
    output_capacitance: float = None
    calibration: dict = field(default_factory=dict)
    starting_band: dict = None

    @property
    def name(self):
        state = "".join(f"_{pin}{value}" for pin, value in sorted(self.side.items()))
        return f"{self.input}-{self.output}-{self.output_edge}{state}"

    def _weights(self, slew, load):
        i, u = locate(self.slews, slew, "slew")
        j, w = locate(self.loads, load, "load")
        return i, u, j, w

    def _bilinear(self, grid, slew, load):
        i, u, j, w = self._weights(slew, load)
        return ((1 - u) * (1 - w) * grid[i, j] + u * (1 - w) * grid[i + 1, j]
                + (1 - u) * w * grid[i, j + 1] + u * w * grid[i + 1, j + 1])

    def crossing(self, share, slew, load):
        """Time at which the output has moved 'share' of the swing: linear in V, bilinear in slew and load."""
        k, v = locate(self.shares, share, "V share")
        column = (1 - v) * self.times[:, :, k] + v * self.times[:, :, k + 1]
        return float(self._bilinear(column, slew, load))

    def delay_grid(self):
        k = self._share_index(self.thresholds["output"])
        return self.times[:, :, k]

    def transition_grid(self):
        low = self._share_index(self.thresholds["slew_low"])
        high = self._share_index(self.thresholds["slew_high"])
        return (self.times[:, :, high] - self.times[:, :, low]) / self.thresholds["derate"]

    def delay(self, slew, load):
        return float(self._bilinear(self.delay_grid(), slew, load))

    def transition(self, slew, load):
        return float(self._bilinear(self.transition_grid(), slew, load))

    def _share_index(self, share):
        matches = np.flatnonzero(np.isclose(self.shares, share, atol=1e-6))
        if not len(matches):
            raise TableError(f"V share {share} is not a threshold of the table")
        return int(matches[0])


@dataclass
class Pair:
    input: str
    output: str
    timing_sense: str
    slews: np.ndarray
    loads: np.ndarray
    arcs: list
    history: list


@dataclass
class CellTables:
    kit: str
    corner: str
    cell: str
    vdd: float
    temp: float
    area: float
    header: dict
    supplies: dict
    pins: dict
    leakage: list
    pairs: list


def thresholds_for(header, edge):
    """Gives the output and slew thresholds of an output edge as shares of the swing from the start rail."""
    def share(pct):
        value = pct / 100.0
        return round(value if edge == "rise" else 1.0 - value, 4)
    low = share(header[f"slew_lower_threshold_pct_{edge}"])
    high = share(header[f"slew_upper_threshold_pct_{edge}"])
    return {"output": share(header[f"output_threshold_pct_{edge}"]),
            "slew_low": min(low, high), "slew_high": max(low, high),
            "derate": float(header["slew_derate_from_library"])}


def save(document, path):
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load(path, calibrated=True):
    """Reads a cell's table file into SI units.

    Every arc must hold its output capacitance C_o; only the calibration, which writes it,
    reads a file without it by passing calibrated=False.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table file {path} is missing")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"table file {path} is not valid JSON: {error}") from None
    if document.get("format") in FORMERS:
        raise TableError(f"{path} is a {document['format']} file, from an earlier characterisation whose input "
                         f"capacitances, holding characteristic or starting band differ; characterise the cell again")
    if document.get("format") != FORMAT:
        raise TableError(f"{path} is not a {FORMAT} file")
    units = document["units"]
    time_scale = _scale(units, "time")
    cap_scale = _scale(units, "capacitance")
    energy_scale = _scale(units, "energy")
    power_scale = _scale(units, "power")
    header = document["header"]

    pins = {}
    for name, pin in document["pins"].items():
        entry = dict(pin)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            # scale numbers only, and leave anything else for the checks below to name
            if isinstance(entry.get(key), (int, float)):
                entry[key] = entry[key] * cap_scale
        if "charge_capacitance" in entry:
            entry["charge_capacitance"] = {edge: value * cap_scale for edge, value in entry["charge_capacitance"].items()}
        if entry.get("direction") == "input":
            entry = _input_capacitance(path, name, entry, time_scale)
        if entry.get("direction") == "output":
            entry["holding"] = _holding(path, name, entry, units, cap_scale)
        if entry.get("direction") == "output":
            entry["solved_range"] = _solved_range(path, name, entry, units, cap_scale)
        pins[name] = entry

    pairs = []
    for pair in document["pairs"]:
        slews = np.array(pair["slews"], dtype=float) * time_scale
        loads = np.array(pair["loads"], dtype=float) * cap_scale
        arcs = []
        for arc in pair["arcs"]:
            times = np.array(arc["crossings"], dtype=float) * time_scale
            shares = np.array(arc["shares"], dtype=float)
            if times.shape != (len(slews), len(loads), len(shares)):
                raise TableError(f"{path}: {pair['input']}-{pair['output']} crossings have shape {times.shape}, "
                                 f"not {(len(slews), len(loads), len(shares))}")
            energy = np.array(arc["energy"], dtype=float) * energy_scale
            if energy.shape != (len(slews), len(loads)):
                raise TableError(f"{path}: {pair['input']}-{pair['output']} energy has shape {energy.shape}, "
                                 f"not {(len(slews), len(loads))}")
            where = f"{pair['input']}-{pair['output']}-{arc['output_edge']}"
            output, calibration = _output_capacitance(path, where, arc, calibrated)
            band = _starting_band(path, where, arc, units, time_scale)
            arcs.append(MvtmTable(document["cell"], pair["input"], pair["output"], arc["output_edge"],
                                  arc["input_edge"], dict(arc["side"]), shares, slews, loads, times,
                                  energy,
                                  thresholds_for(header, arc["output_edge"]), output, calibration, band))
        pairs.append(Pair(pair["input"], pair["output"], pair["timing_sense"], slews, loads, arcs,
                          pair.get("history", [])))

    leakage = [{"when": item["when"], "power": item["power"] * power_scale} for item in document["leakage"]]
    return CellTables(document["kit"], document["corner"], document["cell"], document["vdd"], document["temp"],
                      document["area"], header, document["supplies"], pins, leakage, pairs)


def _holding(path, name, entry, units, cap_scale):
    """Reads an output's holding characteristic: per held vector, the forced volts, the currents and the capacitance."""
    curves = entry.get("holding")
    if not isinstance(curves, list) or not curves:
        raise TableError(f"{path}: output {name} has no holding characteristic; characterise the cell again")
    current = _scale(units, "current")
    found = []
    for curve in curves:
        volts = np.array(curve.get("volts", []), dtype=float)
        amps = np.array(curve.get("amps", []), dtype=float) * current
        capacitance = curve.get("capacitance")
        if volts.ndim != 1 or len(volts) < 21 or amps.shape != volts.shape or np.any(np.diff(volts) <= 0):
            raise TableError(f"{path}: output {name} holds a holding curve without 21 or more rising voltages, "
                             f"each with a current")
        if not isinstance(capacitance, (int, float)) or not capacitance > 0:
            raise TableError(f"{path}: output {name} holds a held capacitance of {capacitance!r}, not above zero")
        found.append({"vector": dict(curve["vector"]), "level": int(curve["level"]), "volts": volts, "amps": amps,
                      "capacitance": capacitance * cap_scale})
    return found


def _starting_band(path, name, arc, units, time_scale):
    """Reads an arc's starting band: forced levels, and per slew the sample times and the currents at each level."""
    band = arc.get("starting_band")
    if not isinstance(band, dict):
        raise TableError(f"{path}: arc {name} has no starting band; characterise the cell again")
    shares = np.array(band.get("shares", []), dtype=float)
    slews = np.array(band.get("slews", []), dtype=float) * time_scale
    times = [np.array(row, dtype=float) * time_scale for row in band.get("times", [])]
    currents = band.get("currents", [])
    if len(shares) < 2 or len(slews) < 1 or len(times) != len(slews) or len(currents) != len(slews):
        raise TableError(f"{path}: arc {name} has a starting band without levels, slews and their samples")
    scale = _scale(units, "current")
    found = []
    for row, (samples, levels) in enumerate(zip(times, currents)):
        values = np.array(levels, dtype=float) * scale
        if values.shape != (len(shares), len(samples)) or np.any(np.diff(samples) <= 0):
            raise TableError(f"{path}: arc {name} has starting-band samples that do not rise or do not match its "
                             f"levels at slew {row + 1}")
        found.append(values)
    return {"shares": shares, "slews": slews, "times": times, "currents": found}


def _input_capacitance(path, name, entry, time_scale):
    """Checks an input's capacitances and scales the situations of its delay matching."""
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = entry.get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise TableError(f"{path}: input {name} has a {key} of {value!r}; it must be a number above zero")

    # scale each situation's times, and refuse an edge without one
    rows = entry.get("matched")
    if not isinstance(rows, list):
        raise TableError(f"{path}: input {name} has no list of matched situations")
    scaled = []
    for row in rows:
        if not isinstance(row, dict) or any(not isinstance(row.get(key), (int, float)) or not np.isfinite(row[key])
                                            for key in ("copies", "slew", "delay", "error", "share")):
            raise TableError(f"{path}: input {name} has a matched situation {row!r} without numbers for copies, "
                             f"slew, delay, error and share")
        if not isinstance(row.get("driver"), str) or not row["driver"].strip():
            raise TableError(f"{path}: input {name} has a matched situation {row!r} without its driver")
        scaled.append(dict(row, slew=row["slew"] * time_scale, delay=row["delay"] * time_scale,
                           error=row["error"] * time_scale))
    for edge in ("rise", "fall"):
        if not any(row.get("edge") == edge for row in scaled):
            raise TableError(f"{path}: input {name} has no matched situation of its {edge} edge")
    return dict(entry, matched=scaled)


def _output_capacitance(path, name, arc, calibrated):
    """Reads an arc's C_o and the record of its calibration; a value that is not above zero is an error."""
    entry = arc.get("output_capacitance")
    if entry is None:
        if calibrated:
            raise TableError(f"{path}: arc {name} has no output capacitance C_o; calibrate the cell")
        return None, {}
    if not isinstance(entry, dict) or "value" not in entry or "unit" not in entry:
        raise TableError(f"{path}: arc {name} gives its output capacitance without a value and a unit")
    value, unit = entry["value"], entry["unit"]
    if unit not in CAPACITANCE_UNITS:
        raise TableError(f"{path}: arc {name} gives its output capacitance in {unit!r}, not a capacitance unit")
    if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise TableError(f"{path}: arc {name} has an output capacitance C_o of {value!r} {unit}; it must be above zero")
    scale = SCALE[unit]
    calibration = {key: item for key, item in entry.items() if key not in ("value", "unit")}
    second = calibration.get("ac")
    if not isinstance(second, (int, float)) or not np.isfinite(second) or second <= 0:
        raise TableError(f"{path}: arc {name} has no ac determination of its output capacitance above zero "
                         f"({second!r})")
    calibration["ac"] = second * scale
    if "slews" in calibration:
        calibration["slews"] = [slew * SCALE[calibration.get("slew_unit", "ns")] for slew in calibration["slews"]]
    return value * scale, calibration


def _solved_range(path, name, entry, units, cap_scale):
    """Reads an output's max_capacitance and solved range, both required."""
    if "max_capacitance" not in entry:
        raise TableError(f"{path}: output {name} has no max_capacitance")
    written = entry.get("solved_range")
    if not isinstance(written, dict) or set(written) != {"total", "resistance", "near"}:
        raise TableError(f"{path}: output {name} has no solved range (total, resistance and near)")
    values = {key: written[key] for key in ("total", "resistance", "near")}
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in values.values()):
        raise TableError(f"{path}: output {name} has a solved range with a value that is not a positive number: "
                         f"{values}")
    return SolvedRange(values["total"] * cap_scale, values["resistance"] * _scale(units, "resistance"),
                       values["near"] * cap_scale)


def find(cell_tables, input_pin, output_pin, output_edge, side=None):
    """Returns the table of one arc; without a side state, the slowest one at the grid's middle."""
    for pair in cell_tables.pairs:
        if pair.input == input_pin and pair.output == output_pin:
            candidates = [arc for arc in pair.arcs if arc.output_edge == output_edge]
            if side is not None:
                candidates = [arc for arc in candidates if arc.side == side]
            if not candidates:
                break
            middle = (len(pair.slews) // 2, len(pair.loads) // 2)
            return max(candidates, key=lambda arc: arc.delay_grid()[middle])
    raise TableError(f"{cell_tables.cell} has no arc {input_pin}:{output_pin}:{output_edge}"
                     + (f" with side state {side}" if side else ""))
