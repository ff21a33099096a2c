# Characterisation throughput per kit

import argparse
import csv
import json
import math
import os
import shlex
import sys
import tempfile
from pathlib import Path

from numthreshwave import report

# take the session benchmark's runner from beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sessions

# Worker time a transient point on 2 cores, model loads excluded, from the first slice at commit b2f90d3
ESTIMATE_SECONDS = {"sky130A": 0.11, "ihp-sg13g2": 0.19}

# CI must end within this many minutes on 2 cores, both kits from an empty cache
CI_MINUTES = 30
CI_KITS = 2

INTEGER_COLUMNS = ("arcs", "transient_points", "simulated_points", "sessions")
SECONDS_COLUMNS = ("ngspice_cpu_seconds", "load_cpu_seconds", "python_cpu_seconds")


def say(message):
    print(f"throughput: {message}", flush=True)


def cell_list(choice, kit_name):
    """Turns --cells into the kit's list: ci, all (the kit's own list) or the names given."""
    if choice == "ci":
        return sessions.make_list("CI_CELLS")
    if choice == "all":
        return sessions.make_list(f"ALL_CELLS_{kit_name}")
    return choice


def number(text, kind, where):
    """Reads one count or time, refusing text that is not a finite number at or above zero."""
    try:
        value = kind(text)
    except (TypeError, ValueError):
        raise SystemExit(f"throughput: {where} is {text!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SystemExit(f"throughput: {where} is {text!r}, not a finite number at or above zero")
    return value


def check_rows(rows, run, source):
    """Gives the numbers of characterise.csv and run.json that the figures need, each checked."""
    if not rows:
        raise SystemExit(f"throughput: {source} holds no cell")
    checked = []
    for line, row in enumerate(rows, start=2):
        cell = row.get("cell") or f"line {line}"
        entry = {"cell": cell}
        for column in INTEGER_COLUMNS + SECONDS_COLUMNS:
            if row.get(column) is None:
                raise SystemExit(f"throughput: {source} line {line} has no column {column}")
            kind = int if column in INTEGER_COLUMNS else float
            entry[column] = number(row[column], kind, f"{column} of {cell} in {source}")
        checked.append(entry)

    # read the run; blocks from the cache are those that the run itself repeated, such as the
    # function block of each part of a split cell, because the cache starts empty
    found = {}
    for key, kind in (("seconds", float), ("jobs", int), ("cached_blocks", int)):
        if key not in run:
            raise SystemExit(f"throughput: the run.json beside {source} has no {key}")
        found[key] = number(run[key], kind, f"{key} of the run.json beside {source}")
    if found["seconds"] <= 0 or found["jobs"] < 1:
        raise SystemExit(f"throughput: the run of {source} gives {found['seconds']} s with {found['jobs']} jobs")
    return checked, found


def read_run(folder):
    """Reads characterise.csv and run.json of one characterisation's output folder."""
    folder = Path(folder)
    table, run_file = folder / "characterise.csv", folder / "run.json"
    for path in (table, run_file):
        if not path.is_file():
            raise SystemExit(f"throughput: {path} is missing, so the characterisation wrote no result")
    with table.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    return check_rows(rows, json.loads(run_file.read_text()), table)


def kit_figures(rows, run, cores):
    """Sums a kit's checked rows and gives its throughput per core and per CPU second."""
    arcs = sum(row["arcs"] for row in rows)
    simulated = sum(row["simulated_points"] for row in rows)
    ngspice = sum(row["ngspice_cpu_seconds"] for row in rows)
    loading = sum(row["load_cpu_seconds"] for row in rows)
    python = sum(row["python_cpu_seconds"] for row in rows)
    cpu = ngspice + python
    if not arcs or not simulated or not cpu:
        raise SystemExit(f"throughput: the run gives {arcs} arcs, {simulated} points simulated and {cpu} s of CPU, "
                         "so no throughput can be given")
    wall, jobs = run["seconds"], run["jobs"]
    return {"cells": len(rows), "arcs": arcs,
            "points": sum(row["transient_points"] for row in rows), "simulated": simulated,
            "sessions": sum(row["sessions"] for row in rows), "repeated_blocks": run["cached_blocks"],
            "wall_seconds": wall, "jobs": jobs, "cores": cores,
            "ngspice_cpu_seconds": ngspice, "load_cpu_seconds": loading, "python_cpu_seconds": python,
            "cpu_seconds": cpu, "per_second_per_core": simulated / (wall * jobs),
            "per_cpu_second": simulated / cpu, "load_share": loading / cpu,
            "worker_seconds_per_point": (cpu - loading) / simulated}


def ratios(kit_name, figures):
    """Sets a kit's run beside the CI budget for its arcs and beside the first slice's estimate."""
    budget_seconds = CI_MINUTES * 60 * figures["arcs"] / (sessions.CI_ARCS * CI_KITS)
    projected = figures["cpu_seconds"] / figures["arcs"] * sessions.CI_ARCS / sessions.CORES
    estimate = ESTIMATE_SECONDS[kit_name]
    return {"budget_seconds": budget_seconds, "budget_share": figures["wall_seconds"] / budget_seconds,
            "projected_ci_seconds": projected,
            "projected_share": projected / (CI_MINUTES * 60 / CI_KITS),
            "estimate_seconds": estimate,
            "estimate_ratio": figures["worker_seconds_per_point"] / estimate}


def check_empty(folder):
    """Refuses a scratch folder whose cache already holds a block."""
    cache = Path(folder) / "build" / "cache"
    if cache.exists() and any(cache.rglob("*.json")):
        raise SystemExit(f"throughput: {cache} already holds blocks, so the run would not start from an empty cache")


def measure(args, command):
    """Characterises each kit from an empty cache in a scratch folder of its own; gives every figure."""
    cores = sorted(os.sched_getaffinity(0))
    measured = {"commit": report.commit(), "command": command, "cores": len(cores),
                "core_list": ",".join(str(core) for core in cores), "jobs": args.jobs, "cells": args.cells, "kits": {}}
    say(f"commit {measured['commit']}, `{command}`, {len(cores)} cores ({measured['core_list']})")
    with tempfile.TemporaryDirectory(prefix="bench-throughput-") as scratch:
        for kit_name in args.kits.split(","):
            names = cell_list(args.cells, kit_name)
            folder = Path(scratch) / kit_name
            say(f"{kit_name}: cells {names} with --jobs {args.jobs}, empty cache in {folder}")
            check_empty(folder)
            sessions.run_kit(kit_name, names, args.jobs, folder)

            # read the run again, checking every number
            rows, run = read_run(folder / "lib" / kit_name)
            figures = kit_figures(rows, run, len(cores))
            figures["cell_list"] = names
            measured["kits"][kit_name] = figures
            say(f"{kit_name}: {figures['simulated']} points in {figures['wall_seconds']:.0f} s, "
                f"{figures['per_second_per_core']:.2f} transients per second per core")
    return measured


def render(measured):
    """Prints the tables of the measured figures and gives their lines."""
    lines = []
    found = measured["kits"]

    def show(text=""):
        print(text, flush=True)
        lines.append(text)

    show(f"`bench/throughput.py` at commit {measured['commit']} on {measured['cores']} cores "
         f"({measured['core_list']}): `{measured['command']}`. Each kit was characterised from an empty cache "
         f"with --jobs {measured['jobs']}, cells {measured['cells']}.")
    show()
    show("| kit | cells | arcs | transient points simulated | ngspice sessions | blocks repeated within the run | "
         "wall s | ngspice CPU s | of it loading models | worker Python CPU s | cores | jobs |")
    show("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for kit_name, figures in found.items():
        show(f"| {kit_name} | {figures['cells']} | {figures['arcs']} | {figures['simulated']} | "
             f"{figures['sessions']} | {figures['repeated_blocks']} | {figures['wall_seconds']:.0f} | "
             f"{figures['ngspice_cpu_seconds']:.0f} | "
             f"{figures['load_cpu_seconds']:.1f} | {figures['python_cpu_seconds']:.0f} | {figures['cores']} | "
             f"{figures['jobs']} |")
    show()
    show("| kit | transients per s per core | transients per CPU s | model loads, share of CPU | "
         "worker CPU s per point | first slice estimate | ratio |")
    show("|---|---|---|---|---|---|---|")
    for kit_name, figures in found.items():
        against = ratios(kit_name, figures)
        show(f"| {kit_name} | {figures['per_second_per_core']:.2f} | {figures['per_cpu_second']:.2f} | "
             f"{figures['load_share']:.3f} | {figures['worker_seconds_per_point']:.3f} | "
             f"{against['estimate_seconds']:.2f} | {against['estimate_ratio']:.2f} |")
    show()
    show("| kit | wall s | CI budget for its arcs, s | share of it | projected CI characterisation on "
         f"{sessions.CORES} cores, min | share of the kit's half of CI |")
    show("|---|---|---|---|---|---|")
    projected = 0.0
    for kit_name, figures in found.items():
        against = ratios(kit_name, figures)
        projected += against["projected_ci_seconds"]
        show(f"| {kit_name} | {figures['wall_seconds']:.0f} | {against['budget_seconds']:.0f} | "
             f"{against['budget_share']:.2f} | {against['projected_ci_seconds'] / 60:.1f} | "
             f"{against['projected_share']:.2f} |")
    show()
    if len(found) == CI_KITS:
        show(f"Both kits: projected CI characterisation {projected / 60:.1f} min, "
             f"{projected / (CI_MINUTES * 60):.2f} of the {CI_MINUTES}-minute CI budget.")
    show("Transients per second per core are the points simulated over the wall time times the jobs. Worker CPU per "
         "point leaves the model loads out, as the first slice's estimate did (at commit b2f90d3 on 2 cores). "
         f"The CI budget of {CI_MINUTES} minutes is shared by the {sessions.CI_ARCS * CI_KITS} arcs of the CI cells "
         "of both kits, and each kit's run is set against the share of its own arcs. This budget also covers "
         f"the reference runs, signoff and the tests, and the wall time compares with it only at --jobs "
         f"{sessions.CORES} on {sessions.CORES} cores. The projection spreads the run's CPU per arc, model loads "
         f"included, over {sessions.CI_ARCS} arcs a kit and {sessions.CORES} cores.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/throughput.py")
    parser.add_argument("--kits", default="sky130A,ihp-sg13g2")
    parser.add_argument("--cells", default="all", help="ci, all (each kit's own list) or a list of cells")
    parser.add_argument("--jobs", type=int, default=sessions.CORES)
    parser.add_argument("--out", help="also write the tables as Markdown to this file, and the figures beside it as JSON")
    parser.add_argument("--render", help="print the tables of a JSON file that an earlier run wrote, running nothing")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = shlex.join(["bench/throughput.py", *words])

    # measure, or read an earlier run
    if args.render:
        measured = json.loads(Path(args.render).read_text())
    else:
        measured = measure(args, command)
        if args.out:
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).with_suffix(".json").write_text(json.dumps(measured, indent=1) + "\n")

    lines = render(measured)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
        say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
