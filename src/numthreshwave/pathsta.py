# OpenSTA on whole paths

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import opensta
from .opensta import StaError

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
DEFAULT = "dmp_ceff_elmore"
EDGES = ("rise", "fall")

# an arrival is the sum of delays printed to 1e-6 ns, so it may differ from that sum by a rounding or two
ROUNDING = 2e-6 * opensta.TIME

_ABSOLUTE = "(ABSOLUTE"
_ENTRY = re.compile(r"^\s*\((?:IOPATH|INTERCONNECT) \S+ \S+(?: \([^()]*\))+\)$")
_COND = re.compile(r"^\s*\(COND [^()]+$")
_COND_ENTRY = re.compile(r"^\s*\(IOPATH \S+ \S+(?: \([^()]*\))+\)\)$")


@dataclass
class PathTiming:
    points: dict
    sdf: dict = field(default_factory=dict)


def sdf_name(top, slew):
    return f"{top}_{round(slew * 1e12, 6):g}p.sdf"


def time_path(netlist, spef_file, top, library_file, holds, pins, calculator, folder, slews, sdf=False):
    """Times a path in OpenSTA at each input slew for both input edges, and writes an SDF per slew when asked.

    A path on lumped nets has no SPEF (spef_file None), and its run has no annotation section.
    """
    if calculator not in CALCULATORS:
        raise StaError(f"unknown calculator {calculator}; choose one of {', '.join(CALCULATORS)}")
    folder = Path(folder)
    run_folder = folder / calculator
    written = [(run_folder / sdf_name(top, slew)).resolve() for slew in slews] if sdf else []
    settings = {"calculator": calculator,
                "liberty_files": [str(Path(library_file).resolve())],
                "netlist": str(Path(netlist).resolve()),
                "top": top,
                "spef_file": "" if spef_file is None else str(Path(spef_file).resolve()),
                "holds": hold_words(holds),
                "input_port": pins[0],
                "output_port": pins[-1],
                "slews": [slew / opensta.TIME for slew in slews],
                "sdf_files": [str(path) for path in written]}
    for path in written:
        path.unlink(missing_ok=True)
    text = opensta.run(settings, run_folder, "sta", "paths.tcl")
    found = read_run(text, run_folder / "sta.out", pins, slews, annotated=spef_file is not None)

    # put the unconditional delays of each SDF ahead of the conditional ones
    files = {}
    for slew, path in zip(slews, written):
        if not path.is_file():
            raise StaError(f"OpenSTA wrote no SDF at {path}")
        target = folder / sdf_name(top, slew)
        target.write_text(ordered_sdf(path.read_text(), path))
        files[slew] = target
    return PathTiming(found, files)


def read_run(text, where, pins, slews, annotated=True):
    """Reads the annotation, where a SPEF was read, and the path of every slew and edge from a path run."""
    parts = opensta.sections(text, where)
    if annotated:
        opensta.parse_annotation(only_section(parts, "annotation", where), where)
    found = {}
    for kind, words, lines, number in parts:
        if kind == "end" or (kind == "annotation" and annotated):
            continue
        if kind != "path" or len(words) != 2 or not words[0].isdigit() or int(words[0]) >= len(slews) \
                or words[1] not in EDGES:
            raise StaError(f"{where} line {number}: unknown section {kind} {' '.join(words)}")
        key = (slews[int(words[0])], words[1])
        if key in found:
            raise StaError(f"{where} line {number}: a second path at slew index {words[0]}, {words[1]}")
        found[key] = arrival_points(lines, f"{where} slew index {words[0]} {words[1]}", pins, words[1])
    absent = [f"{slew * 1e12:g} ps {edge}" for slew in slews for edge in EDGES if (slew, edge) not in found]
    if absent:
        raise StaError(f"{where}: no path at {', '.join(absent)}")
    return found


def only_section(parts, kind, where):
    """Gives the lines of the one section of a kind; none or several fail."""
    found = [lines for name, _words, lines, _number in parts if name == kind]
    if len(found) != 1:
        raise StaError(f"{where}: {len(found)} {kind} sections, not one")
    return found[0]


def hold_words(holds):
    words = []
    for port, value in holds:
        if value not in (0, 1):
            raise StaError(f"port {port} is held at {value!r}, not 0 or 1")
        words += [port, value]
    return words


def arrival_points(lines, where, pins, edge):
    """Reads one path section and checks that it passes exactly the expected pins, starting on the edge."""
    points = opensta.parse_path(lines, where)
    found = [point.pin for point in points]
    for index, pin in enumerate(pins):
        if index >= len(found):
            raise StaError(f"{where}: the path ends at {found[-1]}, before {pin}")
        if found[index] != pin:
            raise StaError(f"{where}: point {index + 1} is {found[index]}, not {pin}")
    if len(found) > len(pins):
        raise StaError(f"{where}: the path goes on past {pins[-1]} to {found[len(pins)]}")
    if points[0].edge != edge:
        raise StaError(f"{where}: the path starts with a {points[0].edge} at {pins[0]}, not a {edge}")

    # check that every net keeps its edge and every arrival adds up
    for index in range(0, len(points) - 1, 2):
        if points[index + 1].edge != points[index].edge:
            raise StaError(f"{where}: {points[index].pin} {points[index].edge} reaches "
                           f"{points[index + 1].pin} as a {points[index + 1].edge}")
    for before, point in zip(points, points[1:]):
        if abs(before.arrival + point.delay - point.arrival) > ROUNDING:
            raise StaError(f"{where}: the arrival at {point.pin}, {point.arrival * 1e12:.3f} ps, is not "
                           f"{before.arrival * 1e12:.3f} ps plus its delay of {point.delay * 1e12:.3f} ps")
    return points


def ordered_sdf(text, where):
    """Moves the unconditional IOPATH entries of each delay block ahead of its COND entries.

    write_sdf puts a cell's unconditional IOPATH after its COND entries, and read_sdf applies an
    IOPATH without COND to every timing group of the pin pair, so read back as written, the default
    group's delay replaces the conditional ones. Placed first, it is overridden by each COND entry.
    """
    lines = text.splitlines()
    result, index = [], 0
    while index < len(lines):
        result.append(lines[index])
        index += 1
        if lines[index - 1].strip() != _ABSOLUTE:
            continue
        plain, conditional = [], []
        while index < len(lines) and lines[index].strip() != ")":
            if _ENTRY.match(lines[index]):
                plain.append(lines[index])
                index += 1
            elif _COND.match(lines[index]) and index + 1 < len(lines) and _COND_ENTRY.match(lines[index + 1]):
                conditional += lines[index:index + 2]
                index += 2
            else:
                raise StaError(f"{where} line {index + 1}: unknown SDF delay entry {lines[index].strip()!r}")
        if index == len(lines):
            raise StaError(f"{where}: a delay block without its end")
        result += plain + conditional
    return "\n".join(result) + "\n"


def sdf_readback(netlist, top, library_file, holds, pins, sdf_file, slew, folder):
    """Times both edges of a path from its SDF alone; the SDF must annotate every arc."""
    sdf_file = Path(sdf_file)
    run_folder = Path(folder) / f"readback_{sdf_file.stem}"
    settings = {"liberty_files": [str(Path(library_file).resolve())],
                "netlist": str(Path(netlist).resolve()),
                "top": top,
                "sdf_file": str(sdf_file.resolve()),
                "holds": hold_words(holds),
                "input_port": pins[0],
                "output_port": pins[-1],
                "slew": slew / opensta.TIME}
    text = opensta.run(settings, run_folder, "sta", "sdf_readback.tcl")
    where = run_folder / "sta.out"

    # read the annotation report, then one path per edge
    parts = opensta.sections(text, where)
    opensta.parse_sdf_annotation(only_section(parts, "sdf", where), where)
    found = {}
    for kind, words, lines, number in parts:
        if kind in ("sdf", "end"):
            continue
        if kind != "path" or len(words) != 1 or words[0] not in EDGES or words[0] in found:
            raise StaError(f"{where} line {number}: unexpected section {kind} {' '.join(words)}")
        found[words[0]] = arrival_points(lines, f"{where} {words[0]}", pins, words[0])
    absent = [edge for edge in EDGES if edge not in found]
    if absent:
        raise StaError(f"{where}: no {' or '.join(absent)} path")
    return found


def compare_readback(first, readback, tolerance=0.01e-12):
    """Checks that the SDF read-back gives the arrival of the first run at the path's end, for each edge."""
    differences = {}
    for edge in EDGES:
        if edge not in first or edge not in readback:
            raise StaError(f"no {edge} path in {'the first run' if edge not in first else 'the read-back'}")
        expected, got = first[edge][-1], readback[edge][-1]
        if expected.pin != got.pin:
            raise StaError(f"the {edge} paths end at {expected.pin} and {got.pin}")
        differences[edge] = got.arrival - expected.arrival
        if abs(differences[edge]) > tolerance:
            raise StaError(f"{edge} arrival at {got.pin}: {expected.arrival * 1e12:.4f} ps from the parasitics, "
                           f"{got.arrival * 1e12:.4f} ps read back from the SDF")
    return differences
