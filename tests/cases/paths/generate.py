# Path netlists and parasitics
#
# Writes <path>.v beside every path file of this folder, and <path>.spef beside each path on RC
# nets, for numthreshwave paths. A path on lumped nets has no SPEF. The netlist takes each cell's
# pins from its committed Liberty under liberty/<kit>/.
# Run it with python3 tests/cases/paths/generate.py (with the package installed).

import sys
from pathlib import Path

from numthreshwave import paths

HERE = Path(__file__).resolve().parent
LIBERTY = HERE.parents[2] / "liberty"


def files():
    """Gives (file name, text) of every file that the path files call for."""
    found = []
    for spec in paths.read_paths(sorted(HERE.glob("*.toml"))):
        found += paths.written_files(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
    return found


def write(folder):
    folder = Path(folder)
    written = files()
    for name, text in written:
        (folder / name).write_text(text)
    return written


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    written = write(target)
    print(f"paths: wrote {len(written)} files to {target}")
