# Command line

import argparse
import csv
import json
import sys
import time
from pathlib import Path

from . import (axes, build, calibrate, cells, ceff, current, characterise, drive, gate, grid, kits, liberty, library,
               mapping, metrics, mvtm, paths, playback, rc, reference, report, spef, spice, stapeer, opensta, sweep,
               tables, testbench)


CSV_COLUMNS = ["kit", "cell", "arcs", "transient_points", "sessions", "blocks", "cached_blocks", "simulated_points",
               "grids", "worst_centre_ratio", "seconds", "ngspice_cpu_seconds", "load_cpu_seconds",
               "python_cpu_seconds", "peak_mb", "worker_peak_mb"]


def _items(*texts):
    """Splits comma-separated command-line values into their items, dropping empty ones."""
    return [item.strip() for text in texts if text for item in text.split(",") if item.strip()]


def _kit_names(text):
    return [kits.get(item).name for item in _items(text)]


def _characterise(args):
    kit = kits.get(args.kit)
    names = [kit.cell_name(name) for name in _items(args.cells)]
    if not names:
        raise SystemExit("characterise: --cells names no cell")
    for name in names:
        cells.read_subckt(kit, name)
    if args.v_step is not None:
        try:
            testbench.SHARES = testbench.shares_every(args.v_step)
        except ValueError as error:
            raise SystemExit(f"characterise: --v-step: {error}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # name the commit before the run, since the tree may change while it runs
    checkout = report.commit()
    print(f"characterise: {kit.name}, {len(names)} cells, {args.jobs or 'all'} jobs, into {out}", flush=True)
    with spice.Pool(args.jobs) as pool:
        results = build.characterise_cells(pool, kit.name, names, out)
    rows = []
    for path, summary in results:
        lib_path = out / f"{summary['cell']}.lib"
        liberty.write_file(path, lib_path)
        print(f"characterise: wrote {lib_path}", flush=True)
        rows.append(summary)
    with open(out / "characterise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            stats = row["stats"]
            grids = " ".join(f"{pair}:{grid}" for pair, grid in row["grids"].items())
            writer.writerow([row["kit"], row["cell"], row["arcs"], row["points"], stats["sessions"], stats["blocks"],
                             stats["cached_blocks"], stats["points"], grids, f"{row['worst_centre_ratio']:.3f}",
                             f"{row['seconds']:.1f}", f"{stats['cpu_seconds']:.2f}", f"{stats['load_cpu_seconds']:.2f}",
                             f"{stats['python_seconds']:.2f}", f"{stats['peak_kb'] / 1024:.1f}",
                             f"{stats['python_peak_kb'] / 1024:.1f}"])
    elapsed = time.time() - started
    words = sys.argv[1:] if args.argv is None else args.argv
    total = {}
    for row in rows:
        spice.merge_stats(total, row["stats"])
    run = {"command": "numthreshwave " + " ".join(words), "commit": checkout, "jobs": pool.jobs,
           "seconds": round(elapsed, 1),
           "sessions": total["sessions"], "blocks": total["blocks"], "cached_blocks": total["cached_blocks"]}
    (out / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    print(f"characterise: {kit.name} done in {elapsed:.0f} s, {total['sessions']} ngspice sessions, "
          f"{total['blocks']} blocks sent, {total['cached_blocks']} from the cache", flush=True)


def _liberty(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for table_path in args.tables:
        name = Path(table_path).name.replace(".mvtm.json", ".lib")
        liberty.write_file(table_path, out / name)
        print(f"liberty: wrote {out / name}", flush=True)


def _drive(args):
    load = rc.parse_load(args.load)
    slew = drive.parse_slew(args.slew)
    cells.parse_arc(args.arc)
    drive.parse_when(args.when)
    bounds = metrics.load_bounds()
    print(f"drive: {args.kit} {args.cell} {args.arc}, slew {slew * 1e12:g} ps, load {load.text}", flush=True)
    if args.pwl_method not in playback.PWL_METHODS:
        raise playback.PlaybackError(f"--pwl-method {args.pwl_method!r}: choose one of {', '.join(playback.PWL_METHODS)}")
    result = drive.solve(args.kit, args.cell, args.arc, slew, load, args.when, args.tables, args.jobs)
    print(drive.report(result, bounds), flush=True)
    if args.pwl:
        path = playback.write_pwl(result, args.pwl_method, args.pwl)
        print(f"drive: wrote the near-end waveform by {playback.PWL_METHODS[args.pwl_method]} as a PWL source "
              f"to {path}", flush=True)


def _playback(args):
    kit_names = _kit_names(args.kit)
    if not kit_names:
        raise SystemExit("playback: --kit names no kit")
    arcs = playback.parse_arcs(args.arc)
    slew = drive.parse_slew(args.slew)
    load = rc.parse_load(args.load)
    words = sys.argv[1:] if args.argv is None else args.argv
    out = Path(args.out or spice.BUILD / "playback")
    points, failing = playback.run(kit_names, args.cell, arcs, slew, load, out, args.tables, args.jobs, args.pending,
                                   args.report, report.commit(), "numthreshwave " + " ".join(words))
    for line in failing:
        print(f"playback: FAIL: {line}", flush=True)
    listed = sum(1 for point in points if point.misses and point.listed is not None)
    print(f"playback: {'FAIL' if failing else 'PASS'}: {len(points)} points, {listed} listed misses; "
          f"the summary is {out / 'summary.md'}", flush=True)
    return 1 if failing else 0


def _sweep(args):
    grids = _items(*args.grid)
    kit_names = _kit_names(args.kits)
    cell_names = _items(args.cells) or None
    if not grids or not kit_names:
        raise SystemExit("sweep: --grid and --kits must name at least one file and one kit")
    verdicts, _records, _stats = sweep.run(grids, kit_names, cell_names, args.tables, args.out, args.pending,
                                           args.jobs, report.commit(), args.report)
    for method, _word in gate.GATED:
        gate.report_verdict(verdicts[method], method=method)
    return 0 if all(verdict.passed for verdict in verdicts.values()) else 1


def _sta_peer(args):
    nets = _items(*args.net)
    kit_names = _kit_names(args.kits)
    cell_names = _items(args.cells) or None
    if not nets or not kit_names:
        raise SystemExit("sta-peer: --net and --kits must name at least one file and one kit")
    sweep_grids = _items(args.sweep_grid)
    records, _run_text = stapeer.run(nets, kit_names, cell_names, args.tables, args.out, args.jobs, report.commit(),
                                     sweep_grids, args.report)
    for record in records:
        print(f"sta-peer: {record['kit']} {record['cell']} {record['arc']} ({record['when']}) on {record['net']}, "
              f"{record['load']} at {record['slew_ps']:g} ps, times in ps with the error against ngspice", flush=True)
        for line in stapeer.point_lines(record):
            print(f"  {line}", flush=True)
    print(f"sta-peer: {len(records)} points; the summary is {Path(args.out or stapeer.out_folder()) / 'summary.md'}")
    return 0


def _paths(args):
    kit_names = _kit_names(args.kit)
    if not kit_names:
        raise SystemExit("paths: --kit names no kit")
    files = _items(*args.paths) or None
    words = sys.argv[1:] if args.argv is None else args.argv
    found, _results = paths.run(kit_names, files, args.library, args.tables, args.out, args.jobs, report.commit(),
                                args.report, "numthreshwave " + " ".join(words))
    out = Path(args.out or paths.out_folder())
    print(f"paths: the summaries are {', '.join(str(out / name / 'summary.md') for name in kit_names)}", flush=True)
    for line in found.misses + found.failures:
        print(f"paths: {line}", flush=True)
    worst = (f", worst {found.worst[0]:+.2f} % on {found.worst[1]} input {found.worst[2][1]} at "
             f"{found.worst[2][0] * 1e12:g} ps" if found.worst else "")
    print(f"paths: gate {'PASS' if found.passed else 'FAIL'}: {found.gated} gated paths, OpenSTA "
          f"{paths.DEFAULT_CALCULATOR} against ngspice within the bound{worst}", flush=True)
    return 0 if found.passed else 1


def _library(args):
    kit = kits.get(args.kit)
    folders = args.source or [args.out]
    target, joined = library.write(kit, folders, args.out)
    print(f"library: {kit.name}, {len(joined)} cells into {target}", flush=True)
    for cell, path in joined:
        print(f"  {cell} from {path}", flush=True)
    library.read_check(target, Path(args.out) / "opensta-read", [cell for cell, _path in joined])
    print(f"library: OpenSTA read {target.name} with no warning", flush=True)


def _map(args):
    kit_names = _kit_names(args.kits)
    if not kit_names:
        raise SystemExit("map: --kits names no kit")
    out = Path(args.out)
    records = []
    for kit_name in kit_names:
        records += mapping.run(kits.get(kit_name), Path(args.library) / kit_name, args.design, out / kit_name)
    words = sys.argv[1:] if args.argv is None else args.argv
    text = mapping.summary(records, f"Written by `numthreshwave {' '.join(words)}` at {report.commit()}, on the "
                                    f"library files in {args.library}.")
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    print(f"map: {len(records)} designs mapped, proven and timed; the summary is {out / 'summary.md'}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="numthreshwave")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="characterise cells in ngspice and write tables and Liberty")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--cells", required=True, help="comma-separated cell names, full or short (inv_2)")
    command.add_argument("--out", required=True, help="output folder")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the number of cores)")
    command.add_argument("--v-step", type=float, default=None,
                         help="V thresholds every STEP of the swing, plus 0.98 (default 0.05); for studies of the method")
    command.set_defaults(handler=_characterise)

    command = commands.add_parser("liberty", help="write Liberty from stored table files")
    command.add_argument("tables", nargs="+", help="<cell>.mvtm.json files")
    command.add_argument("--out", required=True, help="output folder")
    command.set_defaults(handler=_liberty)

    command = commands.add_parser("drive", help="solve one arc on an RC load by MVTM, single Ceff and ngspice")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--cell", required=True, help="cell name, full or short (nand2_1)")
    command.add_argument("--arc", required=True, help="INPUT:OUTPUT:EDGE of the output, such as A:Y:fall")
    command.add_argument("--slew", required=True, help="input slew between the library's thresholds, such as 20p")
    command.add_argument("--load", required=True, help="pi:Cn=20f,R=500,Cf=480f or ladder:Cn=..,R=..,C=..,Cf=..,N=..")
    command.add_argument("--when", default=None, help="side state such as B=1 (default: the slowest)")
    command.add_argument("--tables", default=None,
                         help="folder of table files, one subfolder per kit (default: build/lib)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers when the cell must be characterised")
    command.add_argument("--pwl", default=None, help="also write the near-end waveform as a PWL source to this file")
    command.add_argument("--pwl-method", default="mvtm", help=f"the method of --pwl: {', '.join(playback.PWL_METHODS)} "
                                                              "(default: mvtm)")
    command.set_defaults(handler=_drive)

    command = commands.add_parser("playback", help="play the table current source back in ngspice as a table2D "
                                                    "source and judge it against the project's solve")
    command.add_argument("--kit", required=True, help=f"comma-separated kits among {', '.join(kits.KITS)}")
    command.add_argument("--cell", default="nand2_1", help="cell name, full or short (default: nand2_1)")
    command.add_argument("--arc", default="A:Y:rise,A:Y:fall",
                         help="comma-separated INPUT:OUTPUT:EDGE arcs (default: A:Y:rise,A:Y:fall)")
    command.add_argument("--slew", default="20p", help="input slew between the library's thresholds (default: 20p)")
    command.add_argument("--load", default=playback.SPEC_LOAD, help=f"RC load (default: {playback.SPEC_LOAD})")
    command.add_argument("--tables", default=None, help="folder of table files, one subfolder per kit (default: build/lib)")
    command.add_argument("--out", default=None, help="folder for the decks, results and summary (default: build/playback)")
    command.add_argument("--pending", default=None, help="the pending list (default: signoff/pending)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers when a cell must be characterised")
    command.add_argument("--report", default=None, help="also write the summary to this file")
    command.set_defaults(handler=_playback)

    command = commands.add_parser("sweep", help="solve every arc on the RC grid by MVTM, the table current source, "
                                                 "single Ceff and ngspice, and judge MVTM and the current source "
                                                 "against the accuracy bounds")
    command.add_argument("--grid", required=True, action="append",
                         help="grid or held-out CSV files, comma-separated or given again")
    command.add_argument("--kits", required=True, help=f"comma-separated kits among {', '.join(kits.KITS)}")
    command.add_argument("--cells", default=None, help="comma-separated cell names (default: every cell with a table)")
    command.add_argument("--tables", default=None, help="folder of table files, one subfolder per kit (default: build/lib)")
    command.add_argument("--out", default=None, help="folder for results, plots and summary (default: build/sweep)")
    command.add_argument("--pending", default=None, help="the pending list (default: signoff/pending)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the number of cores)")
    command.add_argument("--report", default=None, help="also write the accuracy report to this file")
    command.set_defaults(handler=_sweep)

    command = commands.add_parser("sta-peer", help="time every arc on SPEF nets by OpenSTA under each of its delay "
                                                    "calculators, beside MVTM, the table current source, Ceff and ngspice")
    command.add_argument("--net", required=True, nargs="+", action="extend",
                         help="SPEF net files such as tests/cases/net_*.spef, comma-separated or several")
    command.add_argument("--kits", default=",".join(kits.KITS), help=f"comma-separated kits (default: {','.join(kits.KITS)})")
    command.add_argument("--cells", default=None, help="comma-separated cell names (default: every cell with a table)")
    command.add_argument("--tables", default=None, help="folder of table files, one subfolder per kit (default: build/lib)")
    command.add_argument("--out", default=None, help="folder for results and summary (default: build/sta-peer)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the number of cores)")
    command.add_argument("--sweep-grid", default="",
                         help="the sweep's grid files, comma-separated, so that points the sweep ran come from the cache")
    command.add_argument("--report", default=None, help="also write the short report, without every point, to this file")
    command.set_defaults(handler=_sta_peer)

    command = commands.add_parser("paths", help="time whole paths by ngspice, OpenSTA, MVTM and the table current "
                                                 "source, and judge OpenSTA's arrival against ngspice")
    command.add_argument("--kit", required=True, help=f"comma-separated kits among {', '.join(kits.KITS)}")
    command.add_argument("--paths", nargs="+", action="extend", default=[],
                         help="path files (default: every file of tests/cases/paths)")
    command.add_argument("--library", default=None,
                         help="folder of library files, one subfolder per kit (default: build/library)")
    command.add_argument("--tables", default=None, help="folder of table files, one subfolder per kit (default: build/lib)")
    command.add_argument("--out", default=None, help="folder for results, SDF and summaries (default: build/paths)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the number of cores)")
    command.add_argument("--report", default=None, help="also write the summaries of every kit to this file")
    command.set_defaults(handler=_paths)

    command = commands.add_parser("library", help="join the cell Liberty files of a kit into one library file")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--out", required=True, help="folder of the library file, and of the cell files without --from")
    command.add_argument("--from", dest="source", action="append", default=[],
                         help="folder of cell files, given again for more; a cell in several comes from the first")
    command.set_defaults(handler=_library)

    command = commands.add_parser("map", help="map designs onto each kit's library file in Yosys, prove them equal "
                                               "and time their longest path in OpenSTA")
    command.add_argument("--kits", default=",".join(kits.KITS), help=f"comma-separated kits (default: {','.join(kits.KITS)})")
    command.add_argument("--library", default="build/library",
                         help="folder of library files, one subfolder per kit (default: build/library)")
    command.add_argument("--design", required=True, nargs="+", help="Verilog files of one module each")
    command.add_argument("--out", default="build/mapping", help="folder for the runs and summary (default: build/mapping)")
    command.add_argument("--report", default=None, help="also write the summary to this file")
    command.set_defaults(handler=_map)

    args, _unknown = parser.parse_known_args(argv)
    args = parser.parse_args(argv)
    args.argv = argv
    try:
        code = args.handler(args)
    except (kits.KitError, cells.CellError, tables.TableError, spice.SpiceError, characterise.CharacteriseError,
            axes.AxisError, rc.LoadError, drive.DriveError, mvtm.SolveError, ceff.CeffError, metrics.MetricsError,
            reference.ReferenceRunError, sweep.SweepError, current.CurrentError, calibrate.CalibrationError,
            testbench.SetupError, grid.GridError, stapeer.PeerError, opensta.StaError, spef.SpefError,
            library.LibraryError, mapping.MappingError, paths.PathError, playback.PlaybackError) as error:
        print(f"numthreshwave {args.command}: error: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
