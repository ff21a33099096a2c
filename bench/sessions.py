# Session runner counts against the batch runner

import argparse
import csv
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from numthreshwave import cells as cellmod
from numthreshwave import axes, characterise, decks, report, spice, testbench

ROOT = Path(__file__).resolve().parent.parent

# The batch runner at commit 6c53a82 (one ngspice -b process per deck), characterising inv_2 and
# nand2_1 of each kit from an empty cache with --jobs 2 on cores 6 and 7 of this machine, timed by
# /usr/bin/time -v while this benchmark's run at commit 0c299f6 used cores 2 and 3. The CPU time is
# that of the whole run, every ngspice process and model load included, because a model load here
# took from 5.2 to 9.6 s of CPU with the machine's load, so loads cannot be taken out reliably.
# Peak memory is that of the largest single process.
BEFORE = {
    "sky130A": {"loads": {"inv_2": 29, "nand2_1": 45}, "points_per_arc": {"inv_2": 540, "nand2_1": 428},
                "arcs": 6, "points": 2792, "cpu_seconds": 761.9, "wall_seconds": 388, "peak_mb": 97.1},
    "ihp-sg13g2": {"loads": {"inv_2": 27, "nand2_1": 43}, "points_per_arc": {"inv_2": 424, "nand2_1": 318},
                   "arcs": 6, "points": 2120, "cpu_seconds": 442.5, "wall_seconds": 223, "peak_mb": 81.1},
}

# arcs a kit of the specification's cells and of the CI cells
LIBRARY_ARCS = 32
CI_ARCS = 16
CORES = 2


def make_list(name):
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith(f"{name} := "):
            return line.split(":=", 1)[1].strip()
    raise SystemExit(f"bench: the Makefile sets no {name}")


def run_kit(kit_name, cells, jobs, folder):
    """Characterises the cells of one kit from an empty cache in a build folder of its own."""
    env = dict(os.environ, NUMTHRESHWAVE_BUILD=str(folder / "build"))
    out = folder / "lib" / kit_name
    command = [sys.executable, "-m", "numthreshwave.cli", "characterise", "--kit", kit_name, "--cells", cells,
               "--out", str(out), "--jobs", str(jobs)]
    print(f"bench: {' '.join(command[2:])}", flush=True)
    subprocess.run(command, env=env, check=True)
    rows = list(csv.DictReader((out / "characterise.csv").open()))
    run = json.loads((out / "run.json").read_text())
    return rows, run


def figures(rows, run):
    """Gives the counts and times of one kit's run, per cell and in all."""
    cells = {}
    for row in rows:
        short = row["cell"].split("__")[-1].replace("sg13g2_", "")
        simulated = int(row["simulated_points"])
        worker = float(row["ngspice_cpu_seconds"]) - float(row["load_cpu_seconds"]) + float(row["python_cpu_seconds"])
        cells[short] = {"loads": int(row["sessions"]), "arcs": int(row["arcs"]),
                        "points": int(row["transient_points"]), "simulated": simulated, "worker": worker,
                        "load": float(row["load_cpu_seconds"]) / max(1, int(row["sessions"])),
                        "peak_mb": float(row["peak_mb"]), "worker_peak_mb": float(row["worker_peak_mb"])}
    return {"cells": cells, "wall_seconds": run["seconds"]}


def totals(result):
    """Adds a kit's cells: arcs, points, simulated points, and worker CPU with and without the model loads."""
    cells = result["cells"].values()
    loads = sum(cell["load"] * cell["loads"] for cell in cells)
    worker = sum(cell["worker"] for cell in cells)
    return {"arcs": sum(cell["arcs"] for cell in cells), "points": sum(cell["points"] for cell in cells),
            "simulated": sum(cell["simulated"] for cell in cells), "cpu_seconds": worker + loads,
            "load_seconds": loads}


def mux_memory(folder):
    """Peak memory of an sg13g2_mux2_1 session over one block of its first grid, with and without destroy all."""
    os.environ["NUMTHRESHWAVE_BUILD"] = str(folder / "mux")
    spice.BUILD = folder / "mux"
    setup_ = testbench.setup("ihp-sg13g2")
    cell = cellmod.load("ihp-sg13g2", "mux2_1")
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        pairs = characterise.pin_pairs(cell)
        arcs = pairs[("S", "X")]
        top, drives = characterise.probe_top(session, setup_, cell, "S-X", arcs)
    arc = max(arcs, key=lambda a: drives[a.name])
    slews = axes.geometric(*axes.SLEW_RANGE, axes.SLEW_POINTS)
    loads = axes.geometric(axes.LOAD_BOTTOM, top, axes.LOAD_POINTS)
    ramps = [[(s, c, setup_.ramp(s, arc.input_edge)) for s in slews for c in loads]]
    commands, expect, _names, stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold(arc.input_edge))], ramps, setup_.shares(),
        testbench.RAMP_START, characterise.TAIL_FACTORS[0], drives[arc.name])
    kept = "\n".join(line for line in commands.splitlines() if line != "destroy all")
    peaks = {}
    for label, text in (("destroy all after every point", commands), ("plots kept", kept)):
        print(f"bench: sg13g2_mux2_1 {arc.name}, {len(ramps[0])} points in one block, {label}", flush=True)
        with testbench.open_session(setup_, cell) as session:
            session.run(spice.Block(text, expect, stops, label, len(ramps[0])), use_cache=False)
        peaks[label] = session.stats["peak_kb"] / 1024
    return arc.name, len(ramps[0]), peaks


def measure(args):
    """Runs the characterisations and the mux2_1 memory blocks; gives every figure that render() prints."""
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        found = {kit: figures(*run_kit(kit, args.cells, args.jobs, scratch)) for kit in args.kits.split(",")}
        arc_name, count, peaks = mux_memory(scratch)
    return {"commit": report.commit(), "cores": len(os.sched_getaffinity(0)), "cells": args.cells,
            "jobs": args.jobs, "kits": found, "mux": {"arc": arc_name, "points": count, "peaks": peaks}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/sessions.py")
    parser.add_argument("--kits", default="sky130A,ihp-sg13g2")
    parser.add_argument("--cells", default=make_list("CI_CELLS"))
    parser.add_argument("--jobs", type=int, default=CORES)
    parser.add_argument("--out", help="also write the tables as Markdown to this file, and the figures beside it as JSON")
    parser.add_argument("--render", help="print the tables of a JSON file that an earlier run wrote, running nothing")
    args = parser.parse_args(argv)
    if args.render:
        measured = json.loads(Path(args.render).read_text())
    else:
        measured = measure(args)
        if args.out:
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).with_suffix(".json").write_text(json.dumps(measured, indent=1) + "\n")
    lines = render(measured)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
        print(f"bench: wrote {args.out}")
    return 0


def render(measured):
    """Prints the tables of the measured figures beside the batch runner's."""
    lines = []
    found = measured["kits"]

    def say(text=""):
        print(text, flush=True)
        lines.append(text)

    say(f"`bench/sessions.py` at commit {measured['commit']} on {measured['cores']} cores: cells {measured['cells']} "
        f"of each kit from an empty cache with --jobs {measured['jobs']}. The figures before come from the batch "
        "runner at commit 6c53a82, one `ngspice -b` process per deck, characterising inv_2 and nand2_1 of each kit "
        "from an empty cache with --jobs 2 on two other cores of the same machine, run at the same time as this "
        "benchmark and timed by /usr/bin/time -v.")
    say()
    say("| kit | cell | model loads before | model loads now | transient points per arc before | now | "
        "worker peak MB | ngspice session peak MB |")
    say("|---|---|---|---|---|---|---|---|")
    for kit, result in found.items():
        before = BEFORE[kit]
        for short, cell in result["cells"].items():
            say(f"| {kit} | {short} | {before['loads'].get(short, '-')} | {cell['loads']} | "
                f"{before['points_per_arc'].get(short, '-')} | {cell['points'] / cell['arcs']:.0f} | "
                f"{cell['worker_peak_mb']:.1f} | {cell['peak_mb']:.1f} |")
    say()
    say("| kit | wall s of the run before | now | largest process MB before | now |")
    say("|---|---|---|---|---|")
    for kit, result in found.items():
        before = BEFORE[kit]
        largest = max(max(cell["peak_mb"], cell["worker_peak_mb"]) for cell in result["cells"].values())
        say(f"| {kit} | {before['wall_seconds']:.0f} | {result['wall_seconds']:.0f} | {before['peak_mb']:.1f} | "
            f"{largest:.1f} |")
    say()
    say("| kit | CPU s of the run before | now | ratio | of it loading models now | worker CPU s per point before "
        "| now | projected CI characterisation on 2 cores before | now | projected whole library before | now |")
    say("|---|---|---|---|---|---|---|---|---|---|---|")
    total = {"ci_before": 0.0, "ci_now": 0.0, "lib_before": 0.0, "lib_now": 0.0}
    for kit, result in found.items():
        before, now = BEFORE[kit], totals(result)
        per_arc_before = before["cpu_seconds"] / before["arcs"]
        per_arc_now = now["cpu_seconds"] / now["arcs"]
        projected = {"ci_before": per_arc_before * CI_ARCS / CORES, "ci_now": per_arc_now * CI_ARCS / CORES,
                     "lib_before": per_arc_before * LIBRARY_ARCS / CORES,
                     "lib_now": per_arc_now * LIBRARY_ARCS / CORES}
        for key, value in projected.items():
            total[key] += value
        say(f"| {kit} | {before['cpu_seconds']:.0f} | {now['cpu_seconds']:.0f} | "
            f"{before['cpu_seconds'] / now['cpu_seconds']:.2f} | {now['load_seconds']:.1f} | "
            f"{before['cpu_seconds'] / before['points']:.3f} | {now['cpu_seconds'] / now['simulated']:.3f} | "
            f"{projected['ci_before'] / 60:.1f} min | {projected['ci_now'] / 60:.1f} min | "
            f"{projected['lib_before'] / 60:.1f} min | {projected['lib_now'] / 60:.1f} min |")
    say()
    say(f"Both kits: CI characterisation {total['ci_before'] / 60:.1f} min before, {total['ci_now'] / 60:.1f} min now "
        f"(ratio {total['ci_before'] / total['ci_now']:.2f}); whole library {total['lib_before'] / 60:.1f} min before, "
        f"{total['lib_now'] / 60:.1f} min now (ratio {total['lib_before'] / total['lib_now']:.2f}).")
    say(f"The projections scale each run's CPU per arc, model loads included, to {CI_ARCS} arcs a kit (CI) and "
        f"{LIBRARY_ARCS} (whole library), spread evenly over {CORES} cores. Worker CPU per point is the run's CPU "
        "over the points simulated.")
    say()
    mux = measured["mux"]
    say(f"| sg13g2_mux2_1 {mux['arc']}, one block of {mux['points']} points | ngspice session peak MB |")
    say("|---|---|")
    for label, peak in mux["peaks"].items():
        say(f"| {label} | {peak:.1f} |")
    say(f"ratio of the peaks: {mux['peaks']['plots kept'] / mux['peaks']['destroy all after every point']:.1f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
