# Characterisation report

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import characterise, decks, kits, tables


def commit():
    """Names the checkout's commit, or 'unknown' outside a git checkout."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _verdict(build, name):
    path = build / f"signoff-{name}.txt"
    if not path.is_file():
        return "not run"
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def _median(build, name):
    path = build / "signoff" / name / "report.json"
    if not path.is_file():
        return None
    figures = json.loads(path.read_text()).get("figures", {})
    return figures.get("kit_median_error_tt_plain_pct")


def write(build, kit_names):
    build = Path(build)
    lines = ["# Characterisation report", "",
             f"This report was written by `python -m numthreshwave.report` at commit {commit()}.",
             "It reads each kit's characterise.csv and run.json, the last signoff output and the last session and throughput benchmarks "
             "in build/, and runs nothing itself.",
             "The transient points count every slew and load point of every arc, refinement centres, the load probe "
             "and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the "
             "device models.",
             "The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 "
             "is still inside the 5 % or 2 ps that signoff allows.",
             ""]
    for name in kit_names:
        kit = kits.get(name)
        folder = build / "lib" / name
        table = folder / "characterise.csv"
        run_file = folder / "run.json"
        if not table.is_file() or not run_file.is_file():
            raise SystemExit(f"report: {folder} holds no characterisation (run make characterise)")
        run = json.loads(run_file.read_text())
        rows = list(csv.DictReader(table.open()))
        lines += [f"## {name}", "",
                  f"Command: `{run['command']}` at commit {run.get('commit', 'not recorded')} "
                  f"with {run['jobs']} workers, {run['seconds']:.0f} s of wall time, "
                  f"{run['sessions']} ngspice sessions, {run['blocks']} blocks sent and {run['cached_blocks']} "
                  f"taken from the cache.", ""]
        lines += ["| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent "
                  "| worst centre error, share of the refinement bound | ngspice CPU s | of it loading | "
                  "session peak MB |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['cell']} | {row['arcs']} | {row['grids']} | {row['transient_points']} | "
                         f"{row['sessions']} | {row['blocks']} | {float(row['worst_centre_ratio']):.2f} | "
                         f"{float(row['ngspice_cpu_seconds']):.0f} | {float(row['load_cpu_seconds']):.1f} | "
                         f"{float(row['peak_mb']):.0f} |")
        lines += [""] + load_limits(folder, [row["cell"] for row in rows])
        lines += [""] + input_capacitances(folder, [row["cell"] for row in rows])
        config = "sky130hd" if name == "sky130A" else "sg13g2"
        median = _median(build, config)
        lines += ["", f"Signoff (`signoff run signoff/{config}.toml`): {_verdict(build, config)}"]
        if median is not None:
            lines.append(f"Median error against the kit's tables: {median:.1f} %.")
        lines.append("")
    bench = build / "bench" / "sessions.md"
    if bench.is_file():
        lines += ["## Runner costs before and after sessions", "", bench.read_text().rstrip(), ""]
    throughput = build / "bench" / "throughput.md"
    if throughput.is_file():
        lines += ["## Characterisation throughput", "", throughput.read_text().rstrip(), ""]
    return "\n".join(lines)


def load_limits(folder, cell_names):
    """Tabulates each output's max_capacitance, solved range and load axis top from the cells' table files."""
    lines = ["| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |",
             "|---|---|---|---|---|---|---|"]
    for cell_name in cell_names:
        path = folder / f"{cell_name}.mvtm.json"
        try:
            cell_tables = tables.load(path)
        except tables.TableError as error:
            raise SystemExit(f"report: {error}") from None
        for output, pin in cell_tables.pins.items():
            if pin["direction"] != "output":
                continue
            solved = pin["solved_range"]
            top = max(pair.loads[-1] for pair in cell_tables.pairs if pair.output == output)
            lines.append(f"| {cell_name} | {output} | {pin['max_capacitance'] * 1e15:.1f} | "
                         f"{solved.total * 1e15:.1f} | {solved.resistance:g} | {solved.near * 1e15:g} | "
                         f"{top * 1e15:.0f} |")
    return lines


def worst_situations(rows, edge):
    """The situations of one edge whose delay errors are largest either way, as shares of the matching's bound:
    the most negative (OpenSTA early) and the most positive (OpenSTA late)."""
    mine = [row for row in rows if row["edge"] == edge]
    if not mine:
        raise SystemExit(f"report: no matched situation of the {edge} edge")
    return min(mine, key=lambda row: row["share"]), max(mine, key=lambda row: row["share"])


def situation_text(row):
    state = "".join(f" {pin}={value}" for pin, value in sorted(row["side"].items()))
    return (f"{row['error'] * 1e12:+.2f} ps of {row['delay'] * 1e12:.1f} ps ({100 * row['error'] / row['delay']:+.1f} %, "
            f"{row['share']:+.2f}), {row['driver']} into {row['copies']} at {row['slew'] * 1e12:g} ps{state}")


def input_capacitances(folder, cell_names):
    """Tabulates every input's charge-based and delay-matched capacitance per edge from the cells' table files."""
    copies = ", ".join(str(count) for count in decks.MATCH_COPIES)
    slews = ", ".join(f"{slew * 1e12:g}" for slew in characterise.MATCH_SLEWS)
    drivers = ", ".join(f"{name} {pin}" + (f" ({','.join(f'{key}={value}' for key, value in side.items())})" if side
                                           else "") for name, pin, side, _positive in characterise.MATCH_DRIVERS)
    lines = ["Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and "
             f"`rise_capacitance` and `fall_capacitance` are the delay-matched values. Each of {drivers} drives "
             f"{copies} copies of the pin in every side state, with the copies' outputs open, from ramps of {slews} ps, "
             "and the written value "
             "balances the largest delay errors either way, each as a share of 10 % of the delay (the path-arrival "
             "bound) or 2 ps where that is larger (the gate-delay bound's floor). For each "
             "edge the two worst situations give their error, the delay into the real pins, the error in % of it "
             "and as a share of the bound, the driver, the copies, the ramp and the side state: first the one "
             "where OpenSTA is early, then the one where it is late.", "",
             "| cell | input | charge rise fF | charge fall fF | written capacitance fF | rise_capacitance fF | "
             "fall_capacitance fF | matched over charge, rise / fall | worst rise | worst fall |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell_name in cell_names:
        try:
            cell_tables = tables.load(folder / f"{cell_name}.mvtm.json")
        except tables.TableError as error:
            raise SystemExit(f"report: {error}") from None
        for name, pin in cell_tables.pins.items():
            if pin["direction"] != "input":
                continue
            charge = pin["charge_capacitance"]
            rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
            worst = {edge: "; ".join(situation_text(row) for row in worst_situations(pin["matched"], edge))
                     for edge in ("rise", "fall")}
            lines.append(f"| {cell_name} | {name} | {charge['rise'] * 1e15:.3f} | {charge['fall'] * 1e15:.3f} | "
                         f"{pin['capacitance'] * 1e15:.3f} | {rise * 1e15:.3f} | {fall * 1e15:.3f} | "
                         f"{rise / charge['rise']:.2f} / {fall / charge['fall']:.2f} | {worst['rise']} | "
                         f"{worst['fall']} |")
    return lines


def plot_cell(table_path, out_path):
    """Draws each arc's T(V) waveforms at the middle slew and the refined slew and load grid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cell_tables = tables.load(table_path)
    arcs = [arc for pair in cell_tables.pairs for arc in pair.arcs]
    figure, axes = plt.subplots(2, len(arcs), figsize=(4 * len(arcs), 7), squeeze=False)
    for column, arc in enumerate(arcs):
        middle = len(arc.slews) // 2
        top = axes[0][column]
        for load_index in range(0, len(arc.loads), max(1, len(arc.loads) // 5)):
            times = arc.times[middle, load_index, :] * 1e12
            top.plot(times, arc.shares, marker=".", label=f"{arc.loads[load_index] * 1e15:.1f} fF")
        top.set_title(f"{arc.name}, slew {arc.slews[middle] * 1e12:.0f} ps", fontsize=9)
        top.set_xlabel("time from the input crossing (ps)")
        top.set_ylabel("share of the swing")
        top.legend(fontsize=7)
        bottom = axes[1][column]
        grid_slews, grid_loads = np.meshgrid(arc.slews * 1e12, arc.loads * 1e15, indexing="ij")
        bottom.scatter(grid_slews, grid_loads, s=6)
        bottom.set_xscale("log")
        bottom.set_yscale("log")
        bottom.set_xlabel("input slew (ps)")
        bottom.set_ylabel("load (fF)")
        bottom.set_title(f"grid {len(arc.slews)} x {len(arc.loads)}", fontsize=9)
    figure.suptitle(f"{cell_tables.kit} {cell_tables.cell}")
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numthreshwave.report")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kits", default="sky130A,ihp-sg13g2")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plots", help="folder for one PNG per cell: T(V) waveforms and the refined grid")
    args = parser.parse_args(argv)
    kit_names = [k for k in args.kits.split(",") if k]
    text = write(args.build, kit_names)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"report: wrote {args.out}")
    if args.plots:
        for name in kit_names:
            folder = Path(args.plots) / name
            folder.mkdir(parents=True, exist_ok=True)
            for table_path in sorted((Path(args.build) / "lib" / name).glob("*.mvtm.json")):
                out_path = folder / table_path.name.replace(".mvtm.json", ".png")
                plot_cell(table_path, out_path)
                print(f"report: drew {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
