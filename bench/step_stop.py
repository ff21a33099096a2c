# Per-point step and stop against one step for all

import re
import subprocess
import sys
import tempfile
from pathlib import Path

from numthreshwave import cells, decks, kits, spice, testbench

KIT = "ihp-sg13g2"
CELL = "inv_2"
SLEWS = [5e-12, 100e-12, 1.5e-9]
LOADS = [0.5e-15, 20e-15, 600e-15]


def steps_of(text, kit):
    """Runs a deck once, outside the cache; gives the time points of every tran and the last stop time."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        spice.prepare_folder(folder, kit)
        (folder / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=spice.kit_env(kit, folder),
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    rows = [int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", result.stdout)]
    if result.returncode != 0 or len(rows) != len(SLEWS) * len(LOADS):
        raise SystemExit(f"bench: ngspice gave {len(rows)} transients, exit {result.returncode}")
    stops = [float(v) for v in re.findall(r"^m\d+_te\s*=\s*(\S+)", result.stdout, re.MULTILINE)]
    return sum(rows), max(stops)


def one_step_for_all(text, ramp_fastest, stop_longest):
    """Drops the chained step and stop, and gives every point the fastest ramp's step and the longest stop."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("let nx_", "set stopv", "set tmaxv")):
            continue
        lines.append(line)
        if line.strip() == ".control":
            lines.append(f"set stopv = {decks.number(stop_longest)}")
            lines.append(f"set tmaxv = {decks.number(ramp_fastest / 50)}")
    return "\n".join(lines) + "\n"


def main():
    setup = testbench.setup(KIT)
    kit = kits.get(KIT)
    cell = cells.load(KIT, CELL)
    with testbench.open_session(setup, cell) as session:
        testbench.run_function(session, setup, cell)
    arc = next(a for a in cell.arcs() if a.output_edge == "rise")
    points = [(s, c, setup.ramp(s, arc.input_edge)) for s in SLEWS for c in LOADS]
    shares = setup.shares()
    print(f"bench: {KIT} {cell.name} {arc.name}, {len(SLEWS)} slews x {len(LOADS)} loads", flush=True)

    # run the project's decks, one step and stop per point
    commands, _expect, _names, _stops = decks.transition_control(
        cell, setup.corner, [(arc, setup.input_threshold("rise"))], [points], shares, testbench.RAMP_START, 5.0)
    text = spice.standalone(decks.session_circuit(cell, setup.corner), commands)
    own, longest = steps_of(text, kit)
    print(f"bench: per-point step and stop, {own} time points, longest stop {longest * 1e9:.2f} ns", flush=True)

    # run the same points with the fastest ramp's step and the longest stop
    flat, _stop = steps_of(one_step_for_all(text, points[0][2], longest), kit)
    print(f"bench: one step and stop for all, {flat} time points", flush=True)
    print(f"bench: ratio {flat / own:.1f} (one step for all over per point)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
