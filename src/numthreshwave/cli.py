# Command line

import argparse
import csv
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, characterise, kits, liberty, spice, tables

BUILT_CELLS = ["inv_2", "nand2_1"]


def _cache_entries():
    folder = spice.BUILD / "cache"
    return sum(1 for _ in folder.glob("*/*.json")) if folder.is_dir() else 0


def _characterise(args):
    kit = kits.get(args.kit)
    names = [kit.cell_name(name.strip()) for name in args.cells.split(",") if name.strip()]
    if not names:
        raise SystemExit("characterise: --cells names no cell")
    for name in names:
        cells.read_subckt(kit, name)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    cached_before = _cache_entries()
    print(f"characterise: {kit.name}, {len(names)} cells, {args.jobs or 'all'} jobs, into {out}", flush=True)
    with spice.Pool(args.jobs) as pool, ThreadPoolExecutor(len(names)) as threads:
        jobs = [threads.submit(characterise.characterise_cell, pool, kit.name, name, out) for name in names]
        results = [job.result() for job in jobs]
    rows = []
    for path, summary in results:
        lib_path = out / f"{summary['cell']}.lib"
        liberty.write_file(path, lib_path)
        print(f"characterise: wrote {lib_path}", flush=True)
        rows.append(summary)
    with open(out / "characterise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kit", "cell", "arcs", "transient_points", "ngspice_runs", "grids", "worst_centre_ratio",
                         "seconds"])
        for row in rows:
            grids = " ".join(f"{pair}:{grid}" for pair, grid in row["grids"].items())
            writer.writerow([row["kit"], row["cell"], row["arcs"], row["points"], row["decks"], grids,
                             f"{row['worst_centre_ratio']:.3f}", f"{row['seconds']:.1f}"])
    elapsed = time.time() - started
    words = sys.argv[1:] if args.argv is None else args.argv
    decks_total = sum(summary["decks"] for _path, summary in results)
    fresh = _cache_entries() - cached_before
    run = {"command": "numthreshwave " + " ".join(words),
           "jobs": args.jobs or os.cpu_count(), "seconds": round(elapsed, 1),
           "ngspice_runs": decks_total, "from_cache": decks_total - fresh}
    (out / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    print(f"characterise: {kit.name} done in {elapsed:.0f} s", flush=True)


def _liberty(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for table_path in args.tables:
        name = Path(table_path).name.replace(".mvtm.json", ".lib")
        liberty.write_file(table_path, out / name)
        print(f"liberty: wrote {out / name}", flush=True)


def _not_built(name):
    def command(_args):
        raise SystemExit(f"{name}: not built yet (see signoff/pending)")
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="numthreshwave")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="characterise cells in ngspice and write tables and Liberty")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--cells", required=True, help="comma-separated cell names, full or short (inv_2)")
    command.add_argument("--out", required=True, help="output folder")
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the number of cores)")
    command.set_defaults(handler=_characterise)

    command = commands.add_parser("liberty", help="write Liberty from stored table files")
    command.add_argument("tables", nargs="+", help="<cell>.mvtm.json files")
    command.add_argument("--out", required=True, help="output folder")
    command.set_defaults(handler=_liberty)

    for name in ("drive", "sweep", "sta-peer"):
        command = commands.add_parser(name, help="not built yet")
        command.set_defaults(handler=_not_built(name))

    args, _unknown = parser.parse_known_args(argv)
    if args.command in ("characterise", "liberty"):
        args = parser.parse_args(argv)
    args.argv = argv
    try:
        args.handler(args)
    except (kits.KitError, cells.CellError, tables.TableError, spice.SpiceError,
            characterise.CharacteriseError) as error:
        print(f"numthreshwave {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
