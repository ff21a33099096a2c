# RC grid files

import csv
from dataclasses import dataclass
from pathlib import Path

from . import kits, rc, units

ANY = "*"
GRID_COLUMNS = ("kit", "cell", "arc", "slew", "load", "origin")

# two loads closer than this share in every value are the same load
SAME_SHARE = 1e-6

# largest factor between C_o and its ac determination, either way, that the current source's gate takes
AGREEMENT = 2.0


class GridError(RuntimeError):
    pass


@dataclass(frozen=True)
class GridRow:
    kit: str
    cell: str
    arc: str
    slew: float
    load: rc.Load
    origin: str
    where: str

    def matches(self, kit_name, cell_name, arc_name):
        return all(wanted in (ANY, found) for wanted, found in
                   ((self.kit, kit_name), (self.cell, cell_name), (self.arc, arc_name)))


def read_grid(path):
    """Reads a grid or held-out file: one (kit, cell, arc, slew, load, origin) row a line, '*' for any."""
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no grid file {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise GridError(f"{path} holds no header and no rows")
    parsed = list(csv.reader(line for _number, line in lines))
    header = tuple(name.strip() for name in parsed[0])
    if header != GRID_COLUMNS:
        raise GridError(f"{path} line {lines[0][0]}: header {','.join(header)} is not {','.join(GRID_COLUMNS)}")

    rows = []
    for (number, _line), fields in zip(lines[1:], parsed[1:]):
        where = f"{path} line {number}"
        if len(fields) != len(GRID_COLUMNS):
            raise GridError(f"{where}: {len(fields)} fields, not {len(GRID_COLUMNS)}")
        kit_name, cell_name, arc_name, slew_text, load_text, origin = (field.strip() for field in fields)

        # check the kit and expand a short cell name
        if kit_name != ANY and kit_name not in kits.KITS:
            raise GridError(f"{where}: unknown kit {kit_name!r}; the known kits are {', '.join(kits.KITS)}")
        if cell_name != ANY:
            if kit_name == ANY:
                raise GridError(f"{where}: cell {cell_name} is named without its kit")
            cell_name = kits.get(kit_name).cell_name(cell_name)

        # read the slew and the load
        try:
            slew = units.parse(slew_text, "s")
        except units.UnitError as error:
            raise GridError(f"{where}: slew {slew_text!r}: {error}") from None
        if not slew > 0:
            raise GridError(f"{where}: slew {slew_text!r} must be above zero")
        try:
            load = rc.parse_load(load_text)
        except rc.LoadError as error:
            raise GridError(f"{where}: {error}") from None
        rows.append(GridRow(kit_name, cell_name, arc_name, slew, load, origin, where))
    if not rows:
        raise GridError(f"{path} holds a header and no rows")
    return rows


def same_load(first, second):
    """Tells whether two loads are the same shape with the same values."""
    if (first.kind, first.sections) != (second.kind, second.sections):
        return False
    pairs = ((first.near, second.near), (first.resistance, second.resistance), (first.wire, second.wire),
             (first.far, second.far))
    return all(abs(a - b) <= SAME_SHARE * max(abs(a), abs(b)) for a, b in pairs)
