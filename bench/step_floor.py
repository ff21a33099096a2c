# Step floor against the ramp bound alone

import argparse
import os
import tempfile
from pathlib import Path

import numpy as np

from numthreshwave import cells, characterise, decks, report, spice, testbench

# fast ramps into the largest loads of the weakest and strongest CI cells, chained from a smaller load
POINTS = [
    ("sky130A", "xor2_1", "A", 5e-12, (70e-15, 836e-15)),
    ("sky130A", "buf_8", "A", 5e-12, (200e-15, 2200e-15)),
    ("ihp-sg13g2", "xor2_1", "A", 5e-12, (100e-15, 900e-15)),
    ("ihp-sg13g2", "buf_8", "A", 5e-12, (200e-15, 2900e-15)),
]


def session_cpu(session):
    """CPU seconds of the live ngspice session so far; none before it starts."""
    if session.process is None:
        return 0.0
    return session._usage(session.process.pid)[0]


def run_case(kit_name, cell_name, pin, slew, loads, folder):
    """Runs every arc of one input at one slew over the loads, with the floor and without it."""
    spice.BUILD = folder / kit_name / cell_name
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    wanted = [(slew, load) for load in loads]
    rows = []
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        arcs = [arc for arc in cell.arcs() if arc.input == pin]
        _top, drives = characterise.probe_top(session, setup_, cell, f"{pin}-{cell.outputs[0]}", arcs)
        for arc in arcs:
            found = {}
            for label, divisor in (("floor", decks.STEP_FLOOR), ("ramp bound", 1e30)):
                saved = decks.STEP_FLOOR
                decks.STEP_FLOOR = divisor
                try:
                    before = session_cpu(session)
                    points = characterise.run_points(session, setup_, cell, [(arc, wanted)], label, drives)
                    cpu = session_cpu(session) - before
                finally:
                    decks.STEP_FLOOR = saved
                found[label] = (np.array(points[arc.name][wanted[-1]]["crossings"]), cpu)
            difference = found["floor"][0] - found["ramp bound"][0]
            worst = int(np.argmax(np.abs(difference)))
            rows.append({"kit": kit_name, "cell": cell.name, "arc": arc.name, "slew": slew, "load": loads[-1],
                         "floor_cpu": found["floor"][1], "bound_cpu": found["ramp bound"][1],
                         "worst_ps": difference[worst] * 1e12,
                         "worst_pct": 100 * difference[worst] / found["ramp bound"][0][worst],
                         "delay_ps": found["ramp bound"][0][setup_.shares().index(0.5)] * 1e12})
            print(f"bench: {cell.name} {arc.name} at {slew * 1e12:g} ps into {loads[-1] * 1e15:g} fF: "
                  f"CPU {found['floor'][1]:.2f} s with the floor, {found['ramp bound'][1]:.2f} s without, "
                  f"largest crossing difference {rows[-1]['worst_ps']:+.3f} ps", flush=True)
    return rows


def render(rows, commit):
    lines = [f"`bench/step_floor.py` at commit {commit}: every arc of one input at a 5 ps slew, chained from a "
             "smaller load to the largest, each run twice in the cell's session from an empty cache, with the "
             f"step floor (a {decks.STEP_FLOOR}th of the expected transition) and with the ramp bound alone. "
             "CPU is that of the ngspice session over the block of the two points, read from /proc, "
             "so the model load is left out.", "",
             "| kit | cell | arc | load fF | delay ps | CPU s with the floor | without | ratio | "
             "largest crossing difference ps | % |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['kit']} | {row['cell']} | {row['arc']} | {row['load'] * 1e15:g} | {row['delay_ps']:.1f} | "
                     f"{row['floor_cpu']:.2f} | {row['bound_cpu']:.2f} | {row['bound_cpu'] / row['floor_cpu']:.1f} | "
                     f"{row['worst_ps']:+.3f} | {row['worst_pct']:+.4f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/step_floor.py")
    parser.add_argument("--out", help="also write the table as Markdown to this file")
    args = parser.parse_args(argv)
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        os.environ["NUMTHRESHWAVE_BUILD"] = scratch
        for kit_name, cell_name, pin, slew, loads in POINTS:
            rows += run_case(kit_name, cell_name, pin, slew, loads, Path(scratch))
    lines = render(rows, report.commit())
    print("\n".join(lines))
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
        print(f"bench: wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
