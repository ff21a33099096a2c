# One driver and load, four ways

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import build, cells, ceff, current, kits, metrics, mvtm, rc, reference, spice, tables, testbench, units

PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"
LIMITS = ("the input is a ramp", "the output is monotonic", "the slew lies inside the table",
          "the load lies inside the output's solved range")

_STATE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([01])\s*$")


class DriveError(ValueError):
    pass


def log(message):
    print(message, flush=True)


def parse_when(text):
    """Reads a side state such as 'B=1' or 'A1=0,S=1' into a dict; None or '' gives None."""
    if not text:
        return None
    side = {}
    for item in str(text).split(","):
        match = _STATE.match(item)
        if not match:
            raise DriveError(f"--when {text!r}: cannot read {item.strip()!r} as PIN=0 or PIN=1")
        pin, value = match.groups()
        if pin in side:
            raise DriveError(f"--when {text!r}: {pin} is given twice")
        side[pin] = int(value)
    return side


def parse_slew(text):
    try:
        slew = units.parse(text, "s")
    except units.UnitError as error:
        raise DriveError(f"--slew: {error}") from None
    if not slew > 0:
        raise DriveError(f"--slew {text!r}: the slew must be above zero")
    return slew


def tables_folder():
    return spice.BUILD / "lib"


def own_folder():
    """Where drive characterises a cell that has no table: tables only, beside the build's Liberty."""
    return spice.BUILD / "drive"


def table_path(kit_name, cell_name, folder=None):
    """Finds a cell's table file in the given folder, or where drive characterised it before."""
    for base in (Path(folder or tables_folder()), own_folder()):
        path = base / kit_name / f"{cell_name}.mvtm.json"
        if path.is_file():
            return path
    return None


def ensure_tables(kit_name, cell_name, folder=None, jobs=None):
    """Gives the cell's table file, characterising the cell first when no table exists."""
    path = table_path(kit_name, cell_name, folder)
    if path is not None:
        return path
    out = own_folder() / kit_name
    log(f"drive: no table of {cell_name} in {Path(folder or tables_folder()) / kit_name}; characterising it into {out}")
    started = time.time()
    with spice.Pool(jobs) as pool:
        [(path, _summary)] = build.characterise_cells(pool, kit_name, [cell_name], out)
    log(f"drive: characterised {cell_name} in {time.time() - started:.0f} s")
    return path


def pending_rows(path, word, keyed, form):
    """Reads the rows of signoff/pending under numthreshwave:WORD: as {key: reason}; a key that keyed refuses is an error."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"no pending list at {path}")
    prefix = f"numthreshwave:{word}:"
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(prefix):
            continue
        key = words[0][len(prefix):]
        if not keyed(key):
            raise DriveError(f"{path} line {number}: {words[0]} is not keyed as {prefix}{form}")
        rows[key] = words[1].strip() if len(words) > 1 else ""
    return rows


def listed_arcs(path=PENDING, method="drive"):
    """Reads the rows that signoff/pending holds for one method, as {KIT/CELL/ARC@CLASS: reason}.

    A row of the method without a known slew class after '@' is an error, since it could not
    be matched to any point.
    """
    known = [name for name, _slew in metrics.SLEW_CLASSES]

    def keyed(key):
        arc, _at, slew_class = key.rpartition("@")
        return bool(arc) and slew_class in known and arc.count("/") == 2

    return pending_rows(path, method, keyed, f"KIT/CELL/ARC@CLASS with CLASS one of {', '.join(known)}")


def listed_key(kit_name, cell_name, arc_name, slew):
    return f"{kit_name}/{cell_name}/{arc_name}@{metrics.slew_class(slew)}"


def state_text(side):
    """Writes a side state as --when takes it, such as B=1."""
    return ",".join(f"{pin}={value}" for pin, value in sorted(side.items())) or "no side inputs"


def solved_range(cell_tables, output_pin):
    pin = cell_tables.pins.get(output_pin)
    if pin is None or pin.get("direction") != "output":
        raise DriveError(f"{cell_tables.cell} has no output {output_pin}")
    return pin["solved_range"]


def check_range(cell_tables, output_pin, load):
    """Refuses a load outside the output's solved range before any solve, naming each limit that it passes.

    An output that the cell lacks is left to choose_table, whose error lists the cell's arcs.
    """
    if output_pin not in cell_tables.pins:
        return
    solved = solved_range(cell_tables, output_pin)
    passed = solved.passes(load)
    if passed:
        raise DriveError(f"load {load.text} lies outside the solved range of {cell_tables.cell} {output_pin} "
                         f"({solved.text()}): {'; '.join(passed)}")


def choose_table(cell_tables, input_pin, output_pin, edge, side, slew=None, load=None):
    """Picks the arc's table; without a side state, the one whose MVTM gate delay is largest at the slew and load."""
    pairs = [pair for pair in cell_tables.pairs if (pair.input, pair.output) == (input_pin, output_pin)]
    if not pairs:
        known = ", ".join(f"{pair.input}:{pair.output}:{arc.output_edge}" for pair in cell_tables.pairs
                          for arc in pair.arcs)
        raise DriveError(f"{cell_tables.cell} has no arc {input_pin}:{output_pin}:{edge}; its arcs are {known}")
    states = [arc.side for arc in pairs[0].arcs if arc.output_edge == edge]
    if side is not None and side not in states:
        shown = "; ".join(state_text(state) for state in states)
        raise DriveError(f"{cell_tables.cell} {input_pin}:{output_pin}:{edge} has no side state "
                         f"{state_text(side)}; its side states are {shown}")
    if slew is not None and not pairs[0].slews[0] <= slew <= pairs[0].slews[-1]:
        raise DriveError(f"slew {slew * 1e12:g} ps lies outside the table's slew axis, "
                         f"{pairs[0].slews[0] * 1e12:g} to {pairs[0].slews[-1] * 1e12:g} ps")
    if side is not None or len(states) == 1 or slew is None:
        return tables.find(cell_tables, input_pin, output_pin, edge, side)

    # solve every side state, since the slowest one changes with the load
    candidates = [tables.find(cell_tables, input_pin, output_pin, edge, state) for state in states]
    delays = [mvtm.drive(table, slew, load).figures().gate_delay for table in candidates]
    return candidates[max(range(len(candidates)), key=lambda index: delays[index])]


@dataclass
class Result:
    kit: str
    cell: str
    arc: str
    side: dict
    slew: float
    load: rc.Load
    table: object
    methods: dict = field(default_factory=dict)
    waves: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    reference: object = None
    solved: object = None
    listed: dict = field(default_factory=dict)
    key: str = ""
    vdd: float = 0.0

    def error(self, method, figure):
        return self.methods[method].get(figure) - self.methods["ngspice"].get(figure)


GATED = (("MVTM", "drive"), ("current source", "current"))


def solve(kit_name, cell_name, arc_text, slew, load, when=None, folder=None, jobs=None, listed=None):
    """Runs MVTM, the table current source, single Ceff and the ngspice reference on one arc, slew and load.

    listed maps each gated method's row word to its rows, {word: {KIT/CELL/ARC@CLASS: reason}},
    read from signoff/pending when not given.
    """
    kit = kits.get(kit_name)
    cell_name = kit.cell_name(cell_name)
    cells.read_subckt(kit, cell_name)
    input_pin, output_pin, edge = cells.parse_arc(arc_text)
    side = parse_when(when) if isinstance(when, (str, type(None))) else dict(when)
    path = ensure_tables(kit.name, cell_name, folder, jobs)
    cell_tables = tables.load(path)
    check_range(cell_tables, output_pin, load)
    table = choose_table(cell_tables, input_pin, output_pin, edge, side, slew, load)

    # solve a listed arc like any other; its misses in the listed class are printed as listed
    if listed is None:
        listed = {word: listed_arcs(method=word) for _name, word in GATED}
    key = listed_key(kit.name, cell_name, table.name, slew)

    result = Result(kit.name, cell_name, f"{input_pin}:{output_pin}:{edge}", dict(table.side), slew, load, table,
                    solved=solved_range(cell_tables, output_pin), key=key,
                    listed={name: listed[word][key] for name, word in GATED if key in listed.get(word, {})})

    # solve by each method on the table
    for name, method in (("MVTM", mvtm.drive), ("current source", current.drive), ("Ceff", ceff.drive)):
        started = time.perf_counter()
        wave = method(table, slew, load)
        result.methods[name] = wave.figures()
        result.seconds[name] = time.perf_counter() - started
        result.waves[name] = wave

    # run the transistor netlist on the same load
    started = time.perf_counter()
    setup_ = testbench.setup(kit.name)
    result.vdd = setup_.vdd
    cell = cells.load(kit.name, cell_name)
    arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
    [found] = reference.run(setup_, cell, arc, [(slew, load)], table=table)
    result.methods["ngspice"] = found.figures
    result.reference = found
    result.seconds["ngspice"] = time.perf_counter() - started
    return result


def report(result, bounds):
    """Writes the three figures by each method, each error against ngspice, and the methods' limits."""
    lines = []
    side = state_text(result.side)
    lines.append(f"{result.kit} {result.cell} {result.arc} ({side}), slew {result.slew * 1e12:g} ps, "
                 f"load {result.load.text}")
    lines.append("")
    names = ("MVTM", "current source", "Ceff")
    header = (f"{'figure':<14} {'MVTM ps':>9} {'current ps':>11} {'Ceff ps':>9} {'ngspice ps':>11}   "
              f"{'MVTM error':<20} {'current error':<20} {'Ceff error':<20} {'bound':<13}")
    lines.append(header)
    for figure in metrics.FIGURES:
        pct, ps = metrics.bound(bounds, "drive", figure)
        reference_value = result.methods["ngspice"].get(figure)
        row = [f"{metrics.LABELS[figure]:<14}"]
        row += [f"{result.methods[name].get(figure) * 1e12:>{width}.2f}" for name, width in zip(names, (9, 11, 9))]
        row.append(f"{reference_value * 1e12:>11.2f}  ")
        for name in names:
            error = result.error(name, figure)
            share = 100.0 * error / reference_value if reference_value else float("nan")
            row.append(f" {error * 1e12:+7.2f} ps {share:+6.1f} %  ")
        verdicts = []
        for name, _word in GATED:
            verdict = "within" if metrics.within(result.methods[name].get(figure), reference_value, pct, ps) else "MISS"
            if verdict == "MISS" and name in result.listed:
                verdict = "listed miss"
            verdicts.append(f"{'MVTM' if name == 'MVTM' else 'current'} {verdict}")
        row.append(f" {pct:g} % or {ps:g} ps: {', '.join(verdicts)}")
        lines.append(" ".join(row))
    lines.append("")
    slew_class = result.key.rpartition("@")[2]
    for name, word in GATED:
        if name in result.listed:
            lines.append(f"listed in signoff/pending as numthreshwave:{word}:{result.key} ({result.listed[name]}), "
                         f"so a {name} miss in slew class {slew_class} does not fail")
    capacitances = result.waves["MVTM"].details["capacitances"]
    lines.append(f"MVTM Cd,p {capacitances.min() * 1e15:.2f} to {capacitances.max() * 1e15:.2f} fF over "
                 f"{len(capacitances)} steps; Ceff {result.waves['Ceff'].details['ceff'] * 1e15:.2f} fF after "
                 f"{result.waves['Ceff'].details['iterations']} iterations")
    source = result.waves["current source"].details
    table = result.table
    lines.append(f"current source C' {source['loads'].min() * 1e15:.2f} to {source['loads'].max() * 1e15:.2f} fF "
                 f"over {len(source['loads'])} intervals, {source['clamps']['bottom']} clamps at the axis bottom and "
                 f"{source['clamps']['top']} at its top; C_o {source['output_capacitance'] * 1e15:.2f} fF "
                 f"(ac {table.calibration['ac'] * 1e15:.2f} fF)")
    lines.append(f"limits: {'; '.join(LIMITS)} (slew {table.slews[0] * 1e12:g} to {table.slews[-1] * 1e12:g} ps; "
                 f"solved range {result.solved.text()}; load axis {table.loads[0] * 1e15:g} to "
                 f"{table.loads[-1] * 1e15:.1f} fF)")
    return "\n".join(lines)
