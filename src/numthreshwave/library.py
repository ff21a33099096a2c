# Library file of a kit

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kits, opensta

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

# groups of a cell that hold a pin or a supply, whose name is never a template
NAMED_GROUPS = ("pin", "pg_pin", "bus", "bundle")

_COMMENT = re.compile(r"^/\*.*\*/$")
_LIBRARY = re.compile(r"^library \((\S+)\) \{$")
_GROUP = re.compile(r"^(\s*)(\w+) \(([^()]*)\) \{$")
_QUOTED = re.compile(r'"[^"]*"')


class LibraryError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    lines: list


@dataclass
class LibertyFile:
    path: Path
    name: str
    header: list = field(default_factory=list)
    templates: list = field(default_factory=list)
    cells: list = field(default_factory=list)

    def attribute(self, key):
        """Gives a simple attribute of the header, such as default_operating_conditions."""
        for line in self.header:
            match = re.match(rf"^\s*{key} : (.*);$", line)
            if match:
                return match.group(1).strip().strip('"')
        raise LibraryError(f"{self.path}: the header has no {key}")


def _depth_change(line):
    bare = _QUOTED.sub("", line)
    return bare.count("{") - bare.count("}")


def read(path):
    """Splits a Liberty file as numthreshwave writes it into its header, templates and cells."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no Liberty file at {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    # find the library group after the leading comments
    start = 0
    while start < len(lines) and (not lines[start].strip() or _COMMENT.match(lines[start].strip())):
        start += 1
    match = _LIBRARY.match(lines[start]) if start < len(lines) else None
    if not match:
        raise LibraryError(f"{path}: no 'library (NAME) {{' line after the leading comments")
    if lines[-1] != "}":
        raise LibraryError(f"{path}: the file does not end with the library's closing brace")
    found = LibertyFile(path, match.group(1))

    # walk the library's own statements, taking each group whole
    number = start + 1
    body_end = len(lines) - 1
    while number < body_end:
        line = lines[number]
        change = _depth_change(line)
        group = _GROUP.match(line)
        if change == 0 or not group:
            if change != 0:
                raise LibraryError(f"{path} line {number + 1}: unbalanced braces in {line.strip()!r}")
            found.header.append(line)
            number += 1
            continue
        depth, first = change, number
        while depth > 0:
            number += 1
            if number >= body_end:
                raise LibraryError(f"{path} line {first + 1}: group {line.strip()!r} is never closed")
            depth += _depth_change(lines[number])
        if depth < 0:
            raise LibraryError(f"{path} line {number + 1}: a closing brace too many")
        item = Group(group.group(2), group.group(3).strip(), lines[first:number + 1])
        if item.kind in TEMPLATE_GROUPS:
            found.templates.append(item)
        elif item.kind == "cell":
            found.cells.append(item)
        else:
            found.header.extend(item.lines)
        number += 1
    if not found.cells:
        raise LibraryError(f"{path}: no cell group")
    return found


def file_name(kit, corner="tt"):
    """Names the library file as the kit's own file of the corner is named."""
    return Path(kit.corner(corner).header).name


def joined_names():
    return {file_name(kit, corner.name) for kit in kits.KITS.values() for corner in kit.corners}


def cell_files(kit, folders):
    """Finds the cell files of the kit in the folders; a cell in several takes the first folder's file."""
    chosen = {}
    skip = joined_names()
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise LibraryError(f"no folder {folder}")
        for path in sorted(folder.glob("*.lib")):
            if path.name in skip:
                continue
            cell = path.stem
            if not cell.startswith(kit.cell_prefix):
                raise LibraryError(f"{path} is not a cell file of {kit.name}, whose cells begin with {kit.cell_prefix}")
            chosen.setdefault(cell, path)
    if not chosen:
        raise LibraryError(f"no cell Liberty files of {kit.name} in {', '.join(str(f) for f in folders)}")
    return [chosen[cell] for cell in sorted(chosen)]


def _renamed_cell(cell, templates, prefix):
    """Points every table of a cell at its templates' new names."""
    lines = [cell.lines[0]]
    for number, line in enumerate(cell.lines[1:], 1):
        match = _GROUP.match(line)
        if match and match.group(2) not in NAMED_GROUPS and match.group(3):
            name = match.group(3).strip()
            if name not in templates:
                raise LibraryError(f"cell {cell.name}: table {match.group(2)} names template {name}, "
                                   f"which its file does not define")
            line = f"{match.group(1)}{match.group(2)} ({prefix}{name}) {{"
        lines.append(line)
    return lines


def join(kit, paths):
    """Joins cell files into one library of the kit under one header, cells in name order."""
    files = [read(path) for path in paths]
    for item in files:
        if len(item.cells) != 1:
            raise LibraryError(f"{item.path}: {len(item.cells)} cell groups, where a cell file holds one")
        if item.cells[0].name != item.path.stem:
            raise LibraryError(f"{item.path}: holds cell {item.cells[0].name}, not {item.path.stem}")
    files.sort(key=lambda item: item.cells[0].name)
    for item in files:
        names = [template.name for template in item.templates]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise LibraryError(f"{item.path}: template {repeated[0]} is defined more than once")

    # take one header, which every file must share
    first = files[0]
    for item in files[1:]:
        if item.header != first.header:
            differ = next((a, b) for a, b in zip(first.header + [""], item.header + [""]) if a != b)
            raise LibraryError(f"the headers of {first.path} and {item.path} differ: "
                               f"{differ[0].strip()!r} against {differ[1].strip()!r}")
    corner = first.attribute("default_operating_conditions")
    kit.corner(corner)
    stem = Path(file_name(kit, corner)).stem
    vdd = float(first.attribute("nom_voltage"))
    temp = float(first.attribute("nom_temperature"))

    lines = [f"/* {kit.library} at {corner} ({vdd:g} V, {temp:g} C), {len(files)} cells characterised in ngspice "
             f"and joined by numthreshwave library */",
             f"library (numthreshwave_{stem}) {{"]
    lines.extend(first.header)

    # name every template for its cell, since ABC stops on one name with two lengths
    for item in files:
        cell = item.cells[0].name
        for template in item.templates:
            head = template.lines[0].replace(f"({template.name})", f"({cell}_{template.name})", 1)
            lines.append(head)
            lines.extend(template.lines[1:])
    for item in files:
        cell = item.cells[0]
        lines.extend(_renamed_cell(cell, {template.name for template in item.templates}, f"{cell.name}_"))
    lines.append("}")
    return "\n".join(lines) + "\n", [item.cells[0].name for item in files]


def write(kit, folders, out, corner="tt"):
    """Writes the kit's library file into out from the cell files of the folders."""
    paths = cell_files(kit, folders)
    text, cells = join(kit, paths)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / file_name(kit, corner)
    target.write_text(text)
    return target, list(zip(cells, paths))


def read_check(path, folder, cells):
    """Reads the library file in OpenSTA, which must give no warning and list exactly the cells written."""
    text = opensta.run({"liberty_file": str(Path(path).resolve())}, folder, "library", "library.tcl")
    found = []
    for kind, _words, lines, _number in opensta.sections(text, Path(folder) / "library.out"):
        if kind == "cells":
            found = [line.strip() for _number, line in lines if line.strip()]
    if sorted(found) != sorted(cells):
        raise LibraryError(f"OpenSTA read {len(found)} cells from {path} ({', '.join(sorted(found)) or 'none'}), "
                           f"not the {len(cells)} written")
    return found
