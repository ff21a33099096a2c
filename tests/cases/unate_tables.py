# Trimmed tables of the unate-group cases

import json
import sys
from pathlib import Path

from current_tables import band, worst_matched

HERE = Path(__file__).parent
ROOT = HERE.parents[1]

# The non-unate pin pairs of cells that CI does not rebuild, each cut to the two axis slews and
# the two axis loads around the point of tests/test_unate_groups.py: (kit, cell, pair)
CASES = (("sky130A", "sky130_fd_sc_hd__mux2_1", ("S", "X")), ("ihp-sg13g2", "sg13g2_mux2_1", ("S", "X")))
SLEW = 0.1
LOAD = 0.015


def around(axis, value, where):
    """Gives the indices of the two axis points around a value that lies strictly between them."""
    above = next((index for index, point in enumerate(axis) if point > value), None)
    if not above or axis[above - 1] >= value:
        raise SystemExit(f"{where}: {value} does not lie strictly inside the axis {axis}")
    return [above - 1, above]


def trim(document, pins):
    """Keeps one pin pair at two slews and two loads and each input's worst matched situations; every value is
    copied from the table file unchanged."""
    [pair] = [pair for pair in document["pairs"] if (pair["input"], pair["output"]) == pins]
    slews = around(pair["slews"], SLEW, f"{document['cell']} slews")
    loads = around(pair["loads"], LOAD, f"{document['cell']} loads")
    arcs = [dict(arc, crossings=[[arc["crossings"][i][j] for j in loads] for i in slews],
                 energy=[[arc["energy"][i][j] for j in loads] for i in slews],
                 starting_band=band(arc["starting_band"], slews)) for arc in pair["arcs"]]
    pair = dict(pair, slews=[pair["slews"][i] for i in slews], loads=[pair["loads"][j] for j in loads], arcs=arcs,
                history=[])
    return dict(document, pairs=[pair], pins=worst_matched(document["pins"]),
                generator=f"tests/cases/unate_tables.py from {document['generator']}; one pin pair, two slews "
                          f"and two loads, and the worst matched situations")


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [ROOT / "build" / "lib"])[0])
    for kit, cell, pins in CASES:
        source = folder / kit / f"{cell}.mvtm.json"
        document = json.loads(source.read_text())
        path = HERE / f"unate_{cell}_{pins[0]}-{pins[1]}.mvtm.json"
        path.write_text(json.dumps(trim(document, pins), indent=1) + "\n")
        print(f"wrote {path} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
