# NLDM table reader

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import units

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXIS_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CAPACITANCE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance")


class NldmError(ValueError):
    pass


@dataclass(eq=False)
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def lookup(self, slew, load):
        """Interpolates bilinearly in slew and load, in SI, going on linearly past the axis ends as OpenSTA does."""
        row, next_row, down = _locate(self.slews, slew)
        column, next_column, across = _locate(self.loads, load)
        values = self.values
        return float((1 - down) * (1 - across) * values[row, column]
                     + down * (1 - across) * values[next_row, column]
                     + (1 - down) * across * values[row, next_column]
                     + down * across * values[next_row, next_column])


@dataclass(eq=False)
class TimingGroup:
    related_pin: str
    output_pin: str
    when: str
    timing_sense: str
    tables: dict = field(default_factory=dict)


@dataclass(eq=False)
class Cell:
    name: str
    pins: dict
    path: Path
    timing: list = field(default_factory=list)

    def groups(self, related_pin, output_pin):
        """Gives the timing groups from related_pin to output_pin, in file order."""
        found = [group for group in self.timing
                 if group.related_pin == related_pin and group.output_pin == output_pin]
        if not found:
            pairs = sorted({(group.related_pin, group.output_pin) for group in self.timing})
            known = ", ".join(f"{source} -> {target}" for source, target in pairs) or "none"
            raise NldmError(f"{self.path}: cell {self.name} has no timing group from {related_pin} "
                            f"to {output_pin} (pairs: {known})")
        return found


def _locate(axis, point):
    """Gives the interval of the axis around point, the end interval past either end, and the share along it."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = int(np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2))
    return low, low + 1, (point - axis[low]) / (axis[low + 1] - axis[low])


def _text(value):
    return str(value).strip('"')


def _last(group, key):
    values = group.get_attributes(key)
    return values[-1] if values else None


def _number(value, where):
    if isinstance(value, (int, float)):
        return float(value)
    try:
        return float(_text(value))
    except ValueError:
        raise NldmError(f"{where}: cannot read {_text(value)!r} as a number") from None


def _scales(library, path):
    """Reads the seconds per time unit and farads per capacitance unit from the library header."""
    time_unit = _last(library, "time_unit")
    if time_unit is None:
        raise NldmError(f"{path}: the library header has no time_unit")
    text = _text(time_unit)
    try:
        seconds = units.parse(text) if text.lower().endswith("s") else None
    except units.UnitError:
        seconds = None
    if seconds is None:
        raise NldmError(f"{path}: cannot read time_unit {text!r}")

    load_unit = _last(library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise NldmError(f"{path}: the library header has no capacitive_load_unit (number, unit)")
    prefix = _text(load_unit[1]).lower()
    if not prefix.endswith("f") or prefix[:-1] not in units.SCALE:
        raise NldmError(f"{path}: cannot read capacitive_load_unit unit {_text(load_unit[1])!r}")
    farads = _number(load_unit[0], f"{path}: capacitive_load_unit") * units.SCALE[prefix[:-1]]
    return seconds, farads


def _axis(table, template, key, where):
    value = _last(table, key)
    if value is None and template is not None:
        value = _last(template, key)
    if value is None:
        raise NldmError(f"{where} has no {key}")
    numbers = np.array([_number(item, f"{where}, {key}")
                        for text in (value if isinstance(value, list) else [value])
                        for item in _text(text).split(",")])
    if np.any(np.diff(numbers) <= 0):
        raise NldmError(f"{where}: {key} does not rise")
    return numbers


def _table(group, templates, scales, where):
    """Reads one timing table into SI, checking its rows against its axes."""
    seconds, farads = scales
    template = templates.get(_text(group.args[0])) if group.args else None

    # refuse a template whose axes are swapped or of another kind
    if template is not None:
        variables = tuple(_text(_last(template, key)) for key in ("variable_1", "variable_2"))
        if variables != AXIS_VARIABLES:
            raise NldmError(f"{where}: template {_text(group.args[0])} has variables {', '.join(variables)}, "
                            f"expected {', '.join(AXIS_VARIABLES)}")

    # read the axes and the rows
    slews = _axis(group, template, "index_1", where)
    loads = _axis(group, template, "index_2", where)
    rows = _last(group, "values")
    if rows is None:
        raise NldmError(f"{where} has no values")
    rows = rows if isinstance(rows, list) else [rows]
    if len(rows) != len(slews):
        raise NldmError(f"{where}: values has {len(rows)} rows, index_1 has {len(slews)} entries")
    grid = []
    for number, row in enumerate(rows, start=1):
        entries = [_number(item, f"{where}, values row {number}") for item in _text(row).split(",")]
        if len(entries) != len(loads):
            raise NldmError(f"{where}: values row {number} has {len(entries)} entries, "
                            f"index_2 has {len(loads)}")
        grid.append(entries)
    return Table(slews * seconds, loads * farads, np.array(grid) * seconds)


def _pin(group, farads, default_capacitance, where):
    pin = {}
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            continue
        if attribute.name in CAPACITANCE_KEYS:
            pin[attribute.name] = _number(attribute.value, f"{where}, {attribute.name}") * farads
        elif isinstance(attribute.value, (int, float)):
            pin[attribute.name] = attribute.value
        else:
            pin[attribute.name] = _text(attribute.value)

    # fill in an input's capacitance from the library default
    if "direction" not in pin:
        raise NldmError(f"{where} has no direction")
    if pin["direction"] == "input" and "capacitance" not in pin:
        if default_capacitance is None:
            raise NldmError(f"{where} has no capacitance and the library no default_input_pin_cap")
        pin["capacitance"] = _number(default_capacitance, f"{where}, default_input_pin_cap") * farads
    return pin


def read_cell(path, name=None):
    """Reads the pins and timing tables of a cell of a Liberty file, in SI units: the named one, or else the
    file's only cell."""
    # the parser pulls in sympy, which takes half a second to import
    from liberty.parser import LibertyParserError, parse_liberty

    path = Path(path)

    # parse the file
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NldmError(f"{path}: cannot read the file: {error}") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        detail = f"near line {line + 1}: {error.e!r}" if line is not None else str(error)
        raise NldmError(f"{path} does not parse as Liberty: {detail}") from error
    if library.group_name != "library":
        raise NldmError(f"{path}: the top group is {library.group_name}, not library")

    # find the cell and the units
    found = library.get_groups("cell")
    if name is not None:
        known = [_text(group.args[0]) for group in found if group.args]
        found = [group for group in found if group.args and _text(group.args[0]) == name]
        if len(found) != 1:
            raise NldmError(f"{path} holds {len(found)} cells named {name} (cells: {', '.join(known) or 'none'})")
    elif len(found) != 1:
        raise NldmError(f"{path} holds {len(found)} cells, expected exactly one")
    group = found[0]
    name = _text(group.args[0]) if group.args else ""
    scales = _scales(library, path)
    templates = {_text(template.args[0]): template
                 for template in library.get_groups("lu_table_template") if template.args}
    default_capacitance = _last(library, "default_input_pin_cap")
    cell = Cell(name, {}, path)

    # read the pins and their timing groups
    for pin_group in group.get_groups("pin"):
        for output in map(_text, pin_group.args):
            cell.pins[output] = _pin(pin_group, scales[1], default_capacitance, f"{path}: pin {output}")
            for number, timing in enumerate(pin_group.get_groups("timing"), start=1):
                where = f"{path}: timing group {number} of pin {output}"
                related = _last(timing, "related_pin")
                if related is None:
                    raise NldmError(f"{where} has no related_pin")
                tables = {child.group_name: _table(child, templates, scales, f"{where}, {child.group_name}")
                          for child in timing.groups if child.group_name in TABLE_NAMES}
                when = _last(timing, "when")
                sense = _last(timing, "timing_sense")

                # split a related_pin that names several pins into one group each
                for source in _text(related).split():
                    cell.timing.append(TimingGroup(source, output, "" if when is None else _text(when),
                                                   "" if sense is None else _text(sense), tables))
    return cell
