# OpenSTA runs and their reports

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

TCL = Path(__file__).resolve().parent / "tcl"

# calculators run as peers; prima and ccs_ceff gave exactly dmp_ceff_elmore's figures on NLDM tables
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "lumped_cap")

# OpenSTA's Tcl commands take the library's units, which the written Liberty sets to ns and pF
TIME = 1e-9
CAPACITANCE = 1e-12

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SECTION = re.compile(r"^peer section (\S+)(?: (.*))?$")
_EDGE = re.compile(r"^peer edge (\S+) constant ([01]) default ([01]) when ?(\S*)$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_PI = re.compile(rf"^Pi model C2=({_NUMBER}) Rpi=({_NUMBER}) C1=({_NUMBER}), Ceff=({_NUMBER})$")
_VALUE = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew|Annotated value) = ({_NUMBER})$")
_TABLE_LINES = (re.compile(rf"^-+ \S+ = {_NUMBER}$"), re.compile(rf"^\|\s+\S+ = {_NUMBER}$"),
                re.compile(rf"^\|\s+{_NUMBER}(?:\s+{_NUMBER})*$"), re.compile(r"^v\s+-+$"),
                re.compile(rf"^{_NUMBER} \|\s+{_NUMBER}(?:\s+{_NUMBER})*$"))
_CONDITIONS = re.compile(rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_PATH_ROW = re.compile(rf"^({_NUMBER}(?:\s+{_NUMBER})*)\s+([\^v])\s+(\S+)\s+\(([^()]*)\)$")
_ANNOTATED_ROW = re.compile(r"^(\D*?)\s*(\d+)\s+(\d+)\s+(\d+)$")
_PATH_FIXED = ("Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)")
EDGE_WORD = {"^": "rise", "v": "fall"}

# rows of report_annotated_delay, whose arcs an SDF of a whole design must all annotate
SDF_ARC_KINDS = ("cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")


class StaError(RuntimeError):
    pass


@dataclass
class Group:
    """One timing group of a pin pair as report_dcalc gives it, with its edge listing."""
    sense: str
    when: str
    enabled: bool
    arcs: dict = field(default_factory=dict)


@dataclass
class PathPoint:
    pin: str
    edge: str
    slew: float
    delay: float
    arrival: float
    cap: float = None


def run(settings, folder, name="sta", script="sta_peer.tcl"):
    """Runs OpenSTA on a script of tcl/ after a settings file; gives its output, which must hold no warning."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    lines = [f"set {key} {tcl_word(value)}" for key, value in settings.items()]
    (folder / f"{name}.settings.tcl").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.tcl").write_text(f"source {tcl_word(str((folder / f'{name}.settings.tcl').resolve()))}\n"
                                        f"source {tcl_word(str(TCL / script))}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    if result.returncode != 0:
        raise StaError(f"OpenSTA stopped with status {result.returncode} in {folder / name}.tcl; "
                       f"its output is {folder / name}.out: {last_lines(text)}")
    check_output(text, folder / f"{name}.out")
    return text


def tcl_word(value):
    """Writes a value as one Tcl word: a list in braces, a string in braces."""
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(tcl_word(item) for item in value) + "}"
    if isinstance(value, float):
        return f"{value:.9g}"
    text = str(value)
    if not text or any(char in text for char in " {}[]$\\\";"):
        if "{" in text or "}" in text:
            raise StaError(f"cannot pass {text!r} to Tcl")
        return "{" + text + "}"
    return text


def last_lines(text, count=3):
    return " | ".join(line for line in text.strip().splitlines()[-count:])


def check_output(text, where):
    """Fails on a warning or error line and on a run that did not reach its end."""
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*(Warning|Error)\b", line) or "Assertion" in line:
            raise StaError(f"{where} line {number}: {line.strip()}")
    if "peer section end" not in text.splitlines():
        raise StaError(f"{where}: the run stopped before its end: {last_lines(text)}")


def sections(text, where):
    """Splits a run's output at its section lines into (kind, words, lines)."""
    found, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        match = _SECTION.match(line)
        if match:
            current = (match.group(1), (match.group(2) or "").split(), [], number)
            found.append(current)
        elif current is None:
            if line.strip():
                raise StaError(f"{where} line {number}: output before the first section: {line.strip()!r}")
        else:
            current[2].append((number, line))
    if not found or found[-1][0] != "end":
        raise StaError(f"{where}: no end section")
    return found


def parse_annotation(lines, where):
    """Reads report_parasitic_annotation; any unannotated or partly annotated driver fails."""
    counts, names = {}, []
    for number, line in lines:
        match = _FOUND.match(line.strip())
        if match:
            counts[match.group(2)] = int(match.group(1))
        elif line.strip():
            names.append(line.strip())
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise StaError(f"{where}: report_parasitic_annotation gave no count of {kind} drivers")
    if counts["unannotated"] or counts["partially unannotated"] or names:
        raise StaError(f"{where}: {counts['unannotated']} unannotated and {counts['partially unannotated']} "
                       f"partially unannotated drivers: {', '.join(names)}")
    return counts


def parse_dcalc(lines, where):
    """Reads the edge listing and report_dcalc of one pin pair into its groups, in order."""
    groups, listed, block, arc = [], [], None, None
    for number, raw in lines:
        line = raw.strip()
        here = f"{where} line {number}"
        edge = _EDGE.match(line)
        if edge:
            if groups:
                raise StaError(f"{here}: an edge line after report_dcalc began")
            sense, constant, default, when = edge.groups()
            listed.append(Group(sense, when, constant == "0" and default == "0"))
            continue
        if not line or set(line) == {"."}:
            continue
        if line.startswith("Library: ") or line.startswith("Cell: ") or line == "Arc type: combinational":
            continue
        if line.startswith("Arc sense: "):
            if len(groups) >= len(listed):
                raise StaError(f"{here}: report_dcalc gives more groups than the edge listing ({len(listed)})")
            block = listed[len(groups)]
            if line.split(": ", 1)[1] != block.sense:
                raise StaError(f"{here}: group sense {line.split(': ', 1)[1]} against {block.sense} in the listing")
            groups.append(block)
            continue
        match = _ARC.match(line)
        if match:
            if block is None:
                raise StaError(f"{here}: an arc before its group")
            key = (EDGE_WORD[match.group(2)], EDGE_WORD[match.group(4)])
            arc = block.arcs.setdefault(key, {})
            continue
        if arc is None:
            raise StaError(f"{here}: {line!r} before any arc")
        match = _PI.match(line)
        if match:
            arc["ceff"] = float(match.group(4)) * CAPACITANCE
            continue
        match = _VALUE.match(line)
        if match:
            if match.group(1) in ("Delay", "Slew", "Driver waveform slew"):
                arc[match.group(1)] = float(match.group(2)) * TIME
            elif match.group(1) == "Annotated value":
                raise StaError(f"{here}: an annotated delay, which no peer run sets")
            continue
        if _CONDITIONS.match(line) or any(pattern.match(line) for pattern in _TABLE_LINES):
            continue
        raise StaError(f"{here}: unknown report_dcalc line {line!r}")
    if not listed:
        raise StaError(f"{where}: no timing group listed")
    if len(groups) != len(listed):
        raise StaError(f"{where}: report_dcalc gave {len(groups)} groups against {len(listed)} listed")
    for group in groups:
        if not group.arcs:
            raise StaError(f"{where}: a {group.sense} group without arcs")
        for key, values in group.arcs.items():
            for name in ("Delay", "Slew"):
                if name not in values:
                    raise StaError(f"{where}: arc {key[0]} to {key[1]} has no {name} line")
    return groups


def enabled_group(groups, where):
    found = [group for group in groups if group.enabled]
    if len(found) != 1:
        raise StaError(f"{where}: {len(found)} timing groups are enabled by the side state, not one")
    return found[0]


def parse_path(lines, where):
    """Reads one report_checks path into its points, input port first."""
    points, fixed, ended = [], set(), False
    for number, raw in lines:
        line = raw.strip()
        here = f"{where} line {number}"
        if not line or set(line) == {"-"}:
            continue
        if line.startswith("Startpoint: ") or line.startswith("Endpoint: "):
            fixed.add(line.split(":")[0])
            continue
        if line in _PATH_FIXED:
            fixed.add(line)
            continue
        if line.split() == ["Cap", "Slew", "Delay", "Time", "Description"]:
            fixed.add("header")
            continue
        if line.endswith("input external delay"):
            continue
        if line.endswith("data arrival time"):
            ended = True
            continue
        match = _PATH_ROW.match(line)
        if not match:
            raise StaError(f"{here}: unknown report_checks line {line!r}")
        values = [float(value) for value in match.group(1).split()]
        if len(values) not in (3, 4):
            raise StaError(f"{here}: {len(values)} numbers in a path line")
        cap = values[0] * CAPACITANCE if len(values) == 4 else None
        slew, delay, arrival = (value * TIME for value in values[-3:])
        points.append(PathPoint(match.group(3), EDGE_WORD[match.group(2)], slew, delay, arrival, cap))
    missing = {"Startpoint", "Endpoint", "header", *_PATH_FIXED} - fixed
    if missing or not ended:
        raise StaError(f"{where}: the path report lacks {', '.join(sorted(missing)) or 'its arrival time'}")
    if len(points) < 3:
        raise StaError(f"{where}: a path of {len(points)} points, not input port, driver pin and output port")
    return points


def parse_sdf_annotation(lines, where):
    """Reads report_annotated_delay; an arc that the SDF left without a delay fails."""
    counts, unannotated, listing, header = {}, [], False, False
    for number, raw in lines:
        line = raw.strip()
        here = f"{where} line {number}"
        if not line or set(line) == {"-"}:
            continue
        if listing:
            unannotated.append(line)
            continue
        if line == "Unannotated Arcs":
            listing = True
            continue
        if line == "Not" or line.split() == ["Delay", "type", "Total", "Annotated", "Annotated"]:
            header = True
            continue
        match = _ANNOTATED_ROW.match(line)
        if not match or (match.group(1) or "total") not in (*SDF_ARC_KINDS, "total"):
            raise StaError(f"{here}: unknown report_annotated_delay line {line!r}")
        total, annotated, missing = (int(value) for value in match.groups()[1:])
        if total != annotated + missing:
            raise StaError(f"{here}: {total} arcs are not {annotated} annotated and {missing} not")
        counts[match.group(1) or "total"] = (total, annotated, missing)
    absent = [kind for kind in (*SDF_ARC_KINDS, "total") if kind not in counts]
    if not header or absent or not listing:
        raise StaError(f"{where}: report_annotated_delay lacks "
                       f"{', '.join(absent) or ('its header' if not header else 'its list of unannotated arcs')}")
    if counts["total"][0] != sum(counts[kind][0] for kind in SDF_ARC_KINDS) or counts["total"][0] == 0:
        raise StaError(f"{where}: a total of {counts['total'][0]} arcs against the rows above it")
    if counts["total"][2] or unannotated:
        raise StaError(f"{where}: {counts['total'][2]} arcs without an SDF delay: {'; '.join(unannotated)}")
    return counts
