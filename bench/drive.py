# MVTM, the table current source and Ceff against ngspice on one arc

import argparse
import dataclasses
import os
import sys
import tempfile
import time
from pathlib import Path

from numthreshwave import ceff, cells, current, drive, kits, metrics, mvtm, rc, reference, report, spice, tables, testbench

# Further loads scale the far-end capacitance by these factors. They average to one, so the
# per-point time of the block compares with the first point's load.
FURTHER_FACTORS = (0.6, 0.8, 1.1, 1.2, 1.3)


def say(message):
    print(f"bench: {message}", flush=True)


def further_loads(load):
    """Gives loads of the same shape as the first, the far end scaled, or the near end where a pi load has no far end."""
    if load.far > 0:
        return [dataclasses.replace(load, far=load.far * factor) for factor in FURTHER_FACTORS]
    return [dataclasses.replace(load, near=load.near * factor) for factor in FURTHER_FACTORS]


def shown(figures):
    return ", ".join(f"{metrics.LABELS[name]} {figures.get(name) * 1e12:.2f} ps" for name in metrics.FIGURES)


def time_method(name, method, table, slew, load, repeats):
    """Calls one table method once untimed, then times it over the repeats; gives its figures and mean times."""
    figures = method(table, slew, load).figures()
    say(f"{name}: {shown(figures)}")
    wall_started, cpu_started = time.perf_counter(), time.process_time()
    for _ in range(repeats):
        method(table, slew, load)
    wall = (time.perf_counter() - wall_started) / repeats
    cpu = (time.process_time() - cpu_started) / repeats
    say(f"{name}: {repeats} calls, mean {wall * 1e3:.2f} ms wall, {cpu * 1e3:.2f} ms CPU")
    return figures, {"calls": repeats, "wall": wall, "cpu": cpu, "ngspice": None}


def time_reference(kit_name, cell_name, table, slew, load):
    """Runs the reference from an empty cache; times the first point apart from the further points of the same session."""
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
    further = further_loads(load)
    timing = {}

    build = spice.BUILD
    with tempfile.TemporaryDirectory(prefix="bench-drive-") as scratch:
        spice.BUILD = Path(scratch)
        say(f"ngspice: empty cache and run folder in {scratch}")
        with reference.Sessions(setup_) as sessions:

            # run the first point, which starts the session and loads the models
            say(f"ngspice: first point, {load.text}")
            wall_started, cpu_started = time.perf_counter(), time.process_time()
            [first] = reference.run(setup_, cell, arc, [(slew, load)], table=table, sessions=sessions)
            wall = time.perf_counter() - wall_started
            python = time.process_time() - cpu_started
            session = sessions.get(cell, arc.output, load.shape)
            pid = session.process.pid
            first_cpu = session._usage(pid)[0]
            stats = dict(session.stats)
            timing["first"] = {"calls": 1, "wall": wall, "cpu": python + first_cpu, "ngspice": first_cpu}
            timing["load"] = {"calls": 1, "wall": stats["load_seconds"], "cpu": stats["load_cpu_seconds"],
                              "ngspice": stats["load_cpu_seconds"]}
            say(f"ngspice: {shown(first.figures)}, {first.tries} tries")
            say(f"ngspice: first point {wall * 1e3:.0f} ms wall, of it {stats['load_seconds'] * 1e3:.0f} ms "
                f"starting the session and loading the models ({stats['load_cpu_seconds'] * 1e3:.0f} ms CPU)")

            # run the further points as one block in the same session
            say(f"ngspice: {len(further)} further points in one block, " + ", ".join(point.text for point in further))
            wall_started, cpu_started = time.perf_counter(), time.process_time()
            found = reference.run(setup_, cell, arc, [(slew, point) for point in further], table=table,
                                  sessions=sessions)
            wall = time.perf_counter() - wall_started
            python = time.process_time() - cpu_started
            block_cpu = session._usage(pid)[0] - first_cpu
            count = len(further)
            timing["further"] = {"calls": count, "wall": wall / count, "cpu": (python + block_cpu) / count,
                                 "ngspice": block_cpu / count}
            for point in found:
                say(f"ngspice: {point.load.text}, {shown(point.figures)}, {point.tries} tries")
            say(f"ngspice: further points {wall * 1e3:.0f} ms wall, {wall / count * 1e3:.0f} ms a point")
            tries = [first.tries] + [point.tries for point in found]

        # compare with the session's count at quit
        stats = session.stats
        measured = first_cpu + block_cpu
        say(f"ngspice: session CPU {stats['cpu_seconds'] * 1e3:.0f} ms at quit, {measured * 1e3:.0f} ms measured "
            f"over the two calls")
        notes = []
        if stats["cached_blocks"] or stats["sessions"] != 1 or stats["restarts"]:
            notes.append(f"the session took {stats['cached_blocks']} blocks from the cache, started "
                         f"{stats['sessions']} times and restarted {stats['restarts']} times")
        if max(tries) > 1:
            notes.append(f"some points ran more than once with a longer tail (tries {tries})")
    spice.BUILD = build
    return first.figures, timing, notes


def render(heading, timing, figures, notes):
    lines = [heading, ""]
    rows = (("MVTM", "MVTM"), ("current source", "current source"), ("Ceff", "Ceff"), ("ngspice, first point", "first"),
            ("of it, session start and model load", "load"), ("ngspice, per further point", "further"))
    lines.append("| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |")
    lines.append("|---|---|---|---|---|")
    for label, key in rows:
        entry = timing[key]
        ngspice_cpu = "-" if entry["ngspice"] is None else f"{entry['ngspice'] * 1e3:.1f}"
        lines.append(f"| {label} | {entry['calls']} | {entry['wall'] * 1e3:.2f} | {entry['cpu'] * 1e3:.2f} | "
                     f"{ngspice_cpu} |")
    lines.append("")

    # divide the means
    lines.append("| ratio | wall, per further point | CPU, per further point | wall, first point with model load "
                 "| CPU, first point with model load |")
    lines.append("|---|---|---|---|---|")
    for name, (per_point, first), bottom in (("ngspice / MVTM", ("further", "first"), "MVTM"),
                                             ("ngspice / Ceff", ("further", "first"), "Ceff"),
                                             ("MVTM / Ceff", ("MVTM", "MVTM"), "Ceff"),
                                             ("current source / MVTM", ("current source", "current source"), "MVTM")):
        values = [timing[top][measure] / timing[bottom][measure] for top in (per_point, first)
                  for measure in ("wall", "cpu")]
        lines.append(f"| {name} | " + " | ".join(f"{value:,.1f}" for value in values) + " |")
    lines.append("")

    lines.append("| method | gate delay ps | near-end slew ps | wire delay ps |")
    lines.append("|---|---|---|---|")
    for name, found in figures.items():
        lines.append(f"| {name} | " + " | ".join(f"{found.get(figure) * 1e12:.2f}" for figure in metrics.FIGURES)
                     + " |")
    if notes:
        lines.append("")
        lines.extend(f"Note that {note}." for note in notes)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/drive.py")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--cell", default="sg13g2_nand2_1")
    parser.add_argument("--arc", default="A:Y:fall")
    parser.add_argument("--slew", default="20p", help="input slew, such as 20p or 20ps")
    parser.add_argument("--load", default="pi:Cn=20f,R=500,Cf=480f")
    parser.add_argument("--tables", default="build/lib", help="folder that holds <kit>/<cell>.mvtm.json")
    parser.add_argument("--repeats", type=int, default=20, help="timed calls of MVTM, the current source and Ceff")
    parser.add_argument("--out", help="also write the result tables as Markdown to this file")
    args = parser.parse_args(argv)

    # find the arc's table
    kit = kits.get(args.kit)
    cell_name = kit.cell_name(args.cell)
    try:
        input_pin, output_pin, edge = cells.parse_arc(args.arc)
        slew = drive.parse_slew(args.slew)
        load = rc.parse_load(args.load)
    except (drive.DriveError, rc.LoadError) as error:
        raise SystemExit(f"bench: {error}") from None
    path = Path(args.tables) / kit.name / f"{cell_name}.mvtm.json"
    if not path.is_file():
        raise SystemExit(f"bench: no table at {path}; run `make characterise-ci` first")
    table = tables.find(tables.load(path), input_pin, output_pin, edge)
    side = cells.when_text(table.side) or "no side inputs"
    say(f"{kit.name} {cell_name} {args.arc} ({side}), slew {slew * 1e12:g} ps, load {load.text}, table {path}")

    # time both table methods
    figures, timing = {}, {}
    try:
        figures["MVTM"], timing["MVTM"] = time_method("MVTM", mvtm.drive, table, slew, load, args.repeats)
    except mvtm.SolveError as error:
        raise SystemExit(f"bench: MVTM cannot solve {load.text} on {path} (load axis up to "
                         f"{table.loads[-1] * 1e15:.1f} fF): {error}") from None
    try:
        figures["current source"], timing["current source"] = time_method("current source", current.drive, table, slew,
                                                                          load, args.repeats)
    except current.CurrentError as error:
        raise SystemExit(f"bench: the table current source cannot solve {load.text} on {path}: {error}") from None
    figures["Ceff"], timing["Ceff"] = time_method("Ceff", ceff.drive, table, slew, load, args.repeats)

    # time the reference
    figures["ngspice"], found, notes = time_reference(kit.name, cell_name, table, slew, load)
    timing.update(found)

    version = next((line.strip("* ").split(" :")[0] for line in spice.ngspice_version().splitlines()
                    if "ngspice-" in line), "ngspice")
    heading = (f"`bench/drive.py` at commit {report.commit()} on {len(os.sched_getaffinity(0))} cores, "
               f"{version}, {kit.name} {cell_name} {args.arc} ({side}), "
               f"slew {slew * 1e12:g} ps, load {load.text}. MVTM, the table current source and Ceff are means over "
               f"{args.repeats} calls after "
               f"one untimed call. ngspice ran from an empty cache, and the further points are "
               f"{len(FURTHER_FACTORS)} loads of the same shape in one block of the same session. The CPU of ngspice "
               "rows adds this process's CPU to that of the ngspice process.")
    lines = render(heading, timing, figures, notes)
    print()
    print("\n".join(lines), flush=True)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
        say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
