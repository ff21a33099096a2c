# Trimmed tables of the current source cases

import json
import sys
from pathlib import Path

from numthreshwave import report

HERE = Path(__file__).parent
ROOT = HERE.parents[1]

# The cases of cells that CI does not rebuild, each cut to its arc and the two axis slews around
# its own: (kit, cell, pair, arc name, slew in ns)
CASES = (("sky130A", "sky130_fd_sc_hd__and2_4", ("A", "X"), "A-X-fall_B1", 0.02),)


def arc_name(pair, arc):
    state = "".join(f"_{pin}{value}" for pin, value in sorted(arc["side"].items()))
    return f"{pair['input']}-{pair['output']}-{arc['output_edge']}{state}"


def band(entry, keep):
    """Keeps the starting band's rows of the kept slews."""
    return dict(entry, slews=[entry["slews"][index] for index in keep], times=[entry["times"][index] for index in keep],
                currents=[entry["currents"][index] for index in keep])


def worst_matched(pins):
    """Keeps of each input's matched situations the worst either way of each edge, which the report gives."""
    return {name: dict(pin, matched=[row for edge in ("rise", "fall")
                                     for row in report.worst_situations(pin["matched"], edge)])
            if pin["direction"] == "input" else pin for name, pin in pins.items()}


def trim(document, pins, name, slew):
    """Keeps one arc, the two axis slews around a slew and each input's worst matched situations; every value is
    copied from the table file unchanged."""
    [pair] = [pair for pair in document["pairs"] if (pair["input"], pair["output"]) == pins]
    [arc] = [arc for arc in pair["arcs"] if arc_name(pair, arc) == name]
    above = next((index for index, value in enumerate(pair["slews"]) if value > slew), None)
    if not above:
        raise SystemExit(f"{name}: the slew {slew} ns lies outside the table's slew axis")
    keep = [above - 1, above]
    arc = dict(arc, crossings=[arc["crossings"][index] for index in keep],
               energy=[arc["energy"][index] for index in keep], starting_band=band(arc["starting_band"], keep))
    pair = dict(pair, slews=[pair["slews"][index] for index in keep], arcs=[arc], history=[])
    return dict(document, pairs=[pair], pins=worst_matched(document["pins"]),
                generator=f"tests/cases/current_tables.py from {document['generator']}; one arc and two slews, "
                          f"and the worst matched situations")


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [ROOT / "build" / "lib"])[0])
    for kit, cell, pins, name, slew in CASES:
        source = folder / kit / f"{cell}.mvtm.json"
        document = json.loads(source.read_text())
        path = HERE / f"current_{cell}_{name}.mvtm.json"
        path.write_text(json.dumps(trim(document, pins, name, slew), indent=1) + "\n")
        print(f"wrote {path} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
