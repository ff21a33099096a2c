# Yosys mapping onto the written cells

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from string import Template

from . import kits, library, opensta

YOSYS = Path(__file__).resolve().parent / "yosys"

# every primary input of a mapped design is driven by a ramp of the grid's first slew
INPUT_SLEW = 20e-12

# ABC prints this for every combinational design
_ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

_MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
_PROVEN = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$")
_FOUND = re.compile(r"^\s*Found (\d+) \$equiv cells in \S+:$")
_AREA = re.compile(r"^\s*Chip area for (?:top )?module '\\?([^']+)': ([-+0-9.eE]+)$")


class MappingError(RuntimeError):
    pass


def top_of(design):
    """Names the one module of a design file."""
    design = Path(design)
    if not design.is_file():
        raise MappingError(f"no design file at {design}")
    modules = _MODULE.findall(design.read_text())
    if len(modules) != 1:
        raise MappingError(f"{design} holds {len(modules)} modules, where a design here holds one")
    return modules[0]


def yosys(script, values, folder, name):
    """Runs a Yosys script of yosys/ filled with values; gives its output, which must hold no warning or error."""
    if shutil.which("yosys") is None:
        raise MappingError("Yosys (yosys) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Template((YOSYS / script).read_text()).substitute(values)
    (folder / f"{name}.ys").write_text(text)

    # keep TMPDIR short, since ABC hangs with a long one where TERM is unset
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-s", f"{name}.ys"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    where = folder / f"{name}.out"
    check_output(output, where)
    if result.returncode != 0:
        raise MappingError(f"Yosys stopped with status {result.returncode} in {folder / name}.ys; "
                           f"its output is {where}: {opensta.last_lines(output)}")
    return output


def check_output(output, where):
    """Fails on a warning, an error or an assertion in Yosys's output, ABC's note on combinational designs aside."""
    found = []
    for number, line in enumerate(output.splitlines(), 1):
        stripped = line.strip()
        if stripped == _ABC_NOTE:
            continue
        if "Assertion" in stripped:
            found.append((0, number, stripped))
        elif re.match(r"^(ERROR|ABC: Error)\b", stripped):
            found.append((1, number, stripped))
        elif re.match(r"^(Warning|ABC: Warning)\b", stripped):
            found.append((2, number, stripped))

    # name the gravest line, since a failed ABC run warns before it stops
    if found:
        _rank, number, line = min(found)
        more = f" ({len(found) - 1} more such lines)" if len(found) > 1 else ""
        raise MappingError(f"{where} line {number}: {line}{more}")


def mapped_cells(json_path, top):
    """Gives each instance of the mapped module with its cell type."""
    json_path = Path(json_path)
    if not json_path.is_file():
        raise MappingError(f"no mapped netlist at {json_path}")
    try:
        modules = json.loads(json_path.read_text())["modules"]
        cells = modules[top]["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{json_path}: no cells of module {top} ({error})") from error
    return {name: cell["type"] for name, cell in cells.items()}


def check_cells(instances, written, where):
    """Counts the cells of a mapped netlist, every one of which must be a written cell."""
    if not instances:
        raise MappingError(f"{where}: the mapped netlist holds no cell")
    gates = sorted({kind for kind in instances.values() if kind.startswith("$")})
    if gates:
        raise MappingError(f"{where}: Yosys left gates that are not cells of the library: {', '.join(gates)}")
    strangers = sorted(set(instances.values()) - set(written))
    if strangers:
        raise MappingError(f"{where}: cells that the library does not hold: {', '.join(strangers)}")
    return Counter(instances.values())


def read_area(output, top, where):
    areas = [float(match.group(2)) for line in output.splitlines()
             for match in [_AREA.match(line)] if match and match.group(1) == top]
    if len(areas) != 1:
        raise MappingError(f"{where}: {len(areas)} chip area lines for module {top}, not one")
    return areas[0]


def read_proof(output, where):
    """Reads equiv_status: every $equiv cell must be proven, and there must be some."""
    found = proven = unproven = None
    for line in output.splitlines():
        match = _FOUND.match(line)
        if match:
            found = int(match.group(1))
        match = _PROVEN.match(line)
        if match:
            proven, unproven = int(match.group(1)), int(match.group(2))
    if found is None or proven is None:
        raise MappingError(f"{where}: no equiv_status count in the proof's output")
    if unproven or proven != found:
        raise MappingError(f"{where}: {unproven} of {found} $equiv cells unproven")
    if found == 0:
        raise MappingError(f"{where}: the proof compared no output")
    return found


def synthesise(design, top, liberty, folder):
    """Maps a design onto the library's cells; gives the mapped netlist, its JSON and its area."""
    folder = Path(folder)
    mapped, json_path = folder / "mapped.v", folder / "mapped.json"
    for stale in (mapped, json_path):
        stale.unlink(missing_ok=True)
    output = yosys("map.ys", {"design": Path(design).resolve(), "top": top, "liberty": Path(liberty).resolve(),
                              "mapped": mapped.name, "json": json_path.name}, folder, "map")
    return mapped, json_path, read_area(output, top, folder / "map.out")


def prove(design, top, liberty, mapped, folder):
    """Proves a mapped netlist equal to its design; gives the number of outputs bits compared."""
    try:
        output = yosys("prove.ys", {"design": Path(design).resolve(), "top": top, "liberty": Path(liberty).resolve(),
                                    "mapped": Path(mapped).resolve()}, folder, "prove")
    except MappingError as error:
        raise MappingError(f"the proof of {mapped} against {design} failed: {error}") from error
    return read_proof(output, Path(folder) / "prove.out")


def longest_path(liberty, mapped, top, folder):
    """Times the mapped netlist in OpenSTA and gives its longest path, input port first."""
    settings = {"liberty_file": str(Path(liberty).resolve()), "netlist": str(Path(mapped).resolve()), "top": top,
                "input_slew": INPUT_SLEW / opensta.TIME}
    text = opensta.run(settings, folder, "sta", "longest_path.tcl")
    where = Path(folder) / "sta.out"
    paths = [lines for kind, _words, lines, _number in opensta.sections(text, where) if kind == "path"]
    if len(paths) != 1:
        raise MappingError(f"{where}: {len(paths)} path sections, not one")
    return opensta.parse_path(paths[0], where)


def map_design(kit, liberty, cells, design, folder):
    """Maps one design, checks its cells, proves it and times it."""
    top = top_of(design)
    folder = Path(folder)
    mapped, json_path, area = synthesise(design, top, liberty, folder)
    instances = mapped_cells(json_path, top)
    counts = check_cells(instances, cells, mapped)
    compared = prove(design, top, liberty, mapped, folder)
    points = longest_path(liberty, mapped, top, folder)

    # name the cells along the path, each once
    stages = []
    for point in points:
        instance = point.pin.split("/")[0] if "/" in point.pin else None
        if instance is None:
            continue
        if instance not in instances:
            raise MappingError(f"{folder / 'sta.out'}: pin {point.pin} of no instance of the mapped netlist")
        if not stages or stages[-1][0] != instance:
            stages.append((instance, instances[instance]))
    return {"kit": kit.name, "design": Path(design).name, "top": top, "cells": counts, "area": area,
            "compared": compared, "path": points, "stages": stages, "folder": folder}


def run(kit, library_folder, designs, out):
    """Maps every design onto the kit's library file in library_folder."""
    liberty = Path(library_folder) / library.file_name(kit)
    if not liberty.is_file():
        raise MappingError(f"no library file of {kit.name} at {liberty}; numthreshwave library writes it")
    cells = [cell.name for cell in library.read(liberty).cells]
    records = []
    for design in designs:
        top = top_of(design)
        print(f"map: {kit.name} {top} onto {liberty.name}", flush=True)
        record = map_design(kit, liberty, cells, design, Path(out) / top)
        records.append(record)
        for line in record_lines(record):
            print(f"  {line}", flush=True)
    return records


def short(kit, cell):
    return cell[len(kit.cell_prefix):] if cell.startswith(kit.cell_prefix) else cell


def chosen(record, kit):
    return ", ".join(f"{count} {short(kit, cell)}" for cell, count in sorted(record["cells"].items()))


def record_lines(record):
    kit = kits.get(record["kit"])
    path = record["path"]
    return [f"cells: {chosen(record, kit)} ({sum(record['cells'].values())} in all, area {record['area']:.4g} um^2)",
            f"proof: {record['compared']} $equiv cells proven",
            f"longest path: {path[0].pin} {path[0].edge} to {path[-1].pin} {path[-1].edge}, "
            f"{path[-1].arrival * 1e12:.2f} ps through {len(record['stages'])} cells "
            f"({' '.join(short(kit, cell) for _instance, cell in record['stages'])})"]


def summary(records, run_text):
    """Writes the summary: per kit and design, the cells chosen, the proof and the longest path."""
    lines = ["# Designs mapped onto the written cells", "", run_text, "",
             "Each design is synthesised by Yosys (`synth`, then `abc -liberty` on the kit's library file). Its mapped "
             "netlist is proven equal to the design over the cells' Liberty functions after flattening "
             "(`equiv_make`, `equiv_simple`, `equiv_status -assert`), and OpenSTA times it with the same library, "
             f"every input driven at {INPUT_SLEW * 1e12:g} ps and no load on the output ports.", "",
             "| kit | design | cells chosen | area (um^2) | $equiv cells proven | longest path | arrival (ps) "
             "| cells on the path |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        kit = kits.get(record["kit"])
        path = record["path"]
        lines.append(f"| {record['kit']} | {record['top']} | {chosen(record, kit)} | {record['area']:.4g} "
                     f"| {record['compared']} | {path[0].pin} {path[0].edge} to {path[-1].pin} {path[-1].edge} "
                     f"| {path[-1].arrival * 1e12:.2f} "
                     f"| {' '.join(short(kit, cell) for _instance, cell in record['stages'])} |")
    return "\n".join(lines) + "\n"
