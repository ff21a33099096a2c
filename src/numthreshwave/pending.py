# Pending list checker

import argparse
import fnmatch
import re
import sys
from pathlib import Path

GATE_PREFIXES = ("numthreshwave:accuracy:", "numthreshwave:paths:")
MINIMUM_REASON_WORDS = 3

_ROW = re.compile(r"^(?P<key>\S+)(?: *\t| {2,})\s*(?P<reason>\S.*?)\s*$")
_PRESENT = re.compile(r"^[^:]+:liberty:(?P<cell>[^/]+)/[^/]+/present$")


class PendingError(RuntimeError):
    pass


def written_cells(lib_folders):
    """Names the cells that the Liberty files of the given folders hold, one subfolder per kit."""
    cells = set()
    folders = [lib_folders] if isinstance(lib_folders, (str, Path)) else lib_folders
    for lib_folder in map(Path, folders):
        if not lib_folder.is_dir():
            raise PendingError(f"no library folder {lib_folder}")
        cells |= _cells_in(lib_folder)
    return cells


def _cells_in(lib_folder):
    cells = set()
    for path in sorted(lib_folder.glob("*/*.lib")):
        name = path.name[: -len(".lib")]
        pattern = re.compile(r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)")
        if pattern.search(path.read_text(errors="replace")):
            cells.add(name)
    return cells


def _names_gate(key):
    return any(key.startswith(prefix) or key == prefix.rstrip(":") for prefix in GATE_PREFIXES)


def check(pending_path, lib_folders, echo=print):
    pending_path = Path(pending_path)
    if not pending_path.is_file():
        raise PendingError(f"no pending list {pending_path}")
    cells = written_cells(lib_folders)
    rows = 0
    problems = []
    first_line = {}

    def problem(number, text):
        message = f"pending: line {number}: {text}"
        problems.append(message)
        echo(message)

    for number, raw in enumerate(pending_path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        rows += 1

        # Split key and reason
        match = _ROW.match(line)
        if not match:
            echo(f"  {number:4d}  {line}")
            problem(number, "expected a key, two spaces or a tab, and a reason")
            continue
        key, reason = match["key"], match["reason"]
        echo(f"  {number:4d}  {key}  {reason}")

        # Check the reason and the key
        words = len(reason.split())
        if words < MINIMUM_REASON_WORDS:
            problem(number, f"the reason of {key} has {words} words, fewer than {MINIMUM_REASON_WORDS}")
        if key in first_line:
            problem(number, f"{key} repeats line {first_line[key]}")
        else:
            first_line[key] = number
        if _names_gate(key):
            problem(number, f"{key} names an accuracy gate, which may never stand on the list")

        # Match present rows against the written library
        present = _PRESENT.match(key)
        if present:
            held = sorted(fnmatch.filter(cells, present["cell"]))
            if held:
                problem(number, f"{key} names {', '.join(held)}, which the written library holds")

    echo(f"pending: {rows} rows, {len(problems)} problems")
    return rows, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numthreshwave.pending",
                                     description="check the list of unmet figures against the written library")
    parser.add_argument("pending", help="the pending list (signoff/pending)")
    parser.add_argument("--lib", required=True, action="append",
                        help="folder of written Liberty with one subfolder per kit (build/lib); may repeat")
    args = parser.parse_args(argv)
    try:
        _rows, problems = check(args.pending, args.lib, echo=lambda text: print(text, flush=True))
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr, flush=True)
        return 2
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
