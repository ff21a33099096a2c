# Table current source report

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import accuracy, cells, current, gate, metrics, rc, reference, report, results, spice, tables, testbench

FINE_STEP = 4.0
ORDER = {name: index for index, (name, _slew) in enumerate(metrics.SLEW_CLASSES)}
GATED_LABELS = ("mvtm", "current", "ceff")


def log(message):
    print(f"current-report: {message}", flush=True)


def worst_share(group, method, figure):
    """Gives the error of largest size in percent of ngspice, with its sign."""
    return accuracy.largest(accuracy.shares_of(group, method, figure))


def split_point(record, folder):
    """Splits the table current source's error at one point into the table's part, the time step's and the method's.

    The table part is the table's own error on a plain capacitor equal to the load C' of the
    interval that crosses the output threshold. The time step part is ngspice at its normal
    largest step less ngspice at a FINE_STEP times finer one. The method part is the rest.
    """
    kit_name, cell_name = record["kit"], record["cell"]
    cell_tables = tables.load(Path(folder) / kit_name / f"{cell_name}.mvtm.json")
    [table] = [arc for pair in cell_tables.pairs for arc in pair.arcs if arc.name == record["arc"]]
    slew, load = record["slew_ps"] * 1e-12, rc.parse_load(record["load"])
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))

    # solve the point again, and find C' where the near end crosses the output threshold
    wave = current.drive(table, slew, load)
    shares = np.concatenate([[0.0], table.shares])
    index = int(np.searchsorted(shares, table.thresholds["output"])) - 1
    middle = float(wave.details["loads"][max(index - 1, 0)])
    lumped = rc.parse_load(f"pi:Cn={middle * 1e15:.6g}f,R=0,Cf=0")

    # run ngspice at both steps and on the plain capacitor
    with reference.Sessions(setup_) as sessions:
        [normal] = reference.run(setup_, cell, arc, [(slew, load)], table=table, sessions=sessions)
        [fine] = reference.run(setup_, cell, arc, [(slew, load)], table=table, step_divisor=FINE_STEP,
                               sessions=sessions)
        [plain] = reference.run(setup_, cell, arc, [(slew, lumped)], table=table, sessions=sessions)
    on_table = current.drive(table, slew, lumped).figures()
    parts = {}
    for figure in metrics.FIGURES:
        total = wave.figures().get(figure) - normal.figures.get(figure)
        step = normal.figures.get(figure) - fine.figures.get(figure)
        table_part = 0.0 if figure == "wire_delay" else on_table.get(figure) - plain.figures.get(figure)
        parts[figure] = (total, table_part, step, total - table_part - step)
    return parts, middle


def render(records, bounds, run_text, folder, splits, started, seconds):
    lines = ["# The table current source against MVTM and single Ceff", ""]
    lines.append("The table current source drives the near end with the current read from the T(V, C) table "
                 "curve that passes through the present point, in parallel with the arc's output capacitance "
                 "C_o, one threshold interval a step. Its points are those of the accuracy gate: the "
                 "specification's grid (tests/cases/rc_grid.csv) and the held-out loads "
                 "(tests/cases/rc_heldout.csv), on every arc of every cell, each solved by MVTM, the table "
                 "current source and single Ceff on the cell's table and by ngspice on the kit's transistor "
                 "netlist. Errors are in percent of ngspice, and the worst is the error of largest size with its "
                 "sign. Both gated methods are held to 5 % or 2 ps for gate and wire delay and 10 % or 2 ps for "
                 "the near-end slew.")
    lines.append("")
    lines.append(f"Sweep: {run_text}")
    lines.append("")
    lines.append(f"This report: `python -m numthreshwave.current_report` at commit {report.commit()}, {started}, "
                 f"{seconds:.0f} s. The split below takes three ngspice runs a point, from the cache where they ran "
                 "before.")
    lines.append("")

    # where the current source misses
    solved = [record for record in records if record["status"] == results.OK]
    swept = {(record["kit"], record["cell"]) for record in records}
    verdict = gate.judge(records, bounds, {}, swept, "current")
    lines += ["## Where the table current source misses", ""]
    if verdict.misses:
        lines.append(f"{len(verdict.misses)} of {len({results.key_of(record) for record in solved})} arcs and slew classes "
                     "miss a bound on at least one point. Each stands on the pending list as "
                     "`numthreshwave:current:KIT/CELL/ARC@CLASS`, and its worst point is:")
        lines.append("")
        lines += [f"- {key}: {gate.worst(found).text()}" for key, found in sorted(verdict.misses.items())]
    else:
        lines.append("Every point of every arc and slew class lies within its bounds.")
    lines.append("")
    found = gate.disagreements(records)
    if found:
        lines.append(f"{len(found)} arcs have a C_o that lies more than a factor of 2 from its ac determination, and "
                     "each stands on the list as `numthreshwave:current-co:KIT/CELL/ARC`:")
        lines.append("")
        lines += [f"- {key}: {text}" for key, text in sorted(found.items())]
    else:
        lines.append("C_o of every arc lies within a factor of 2 of its ac determination.")
    lines.append("")

    # worst errors per class
    lines += ["## Worst error by kit and slew class", ""]
    lines.append("Each cell gives the error in percent of ngspice at the point whose error is the largest share of "
                 "its bound, with that share in parentheses. A share above 1 misses. The worst point is taken by "
                 "share because a figure of a few picoseconds can be many percent off and still inside the 2 ps "
                 "of its bound.")
    lines.append("")
    head = " | ".join(f"{metrics.LABELS[figure]} {results.LABEL[method]}" for figure in metrics.FIGURES
                      for method in GATED_LABELS)
    lines.append(f"| kit | slew class | points | {head} |")
    lines.append("|---|---|---|" + "---|" * (3 * len(metrics.FIGURES)))
    kit_names = list(dict.fromkeys(record["kit"] for record in solved))
    for kit_name in kit_names:
        for name, _slew in metrics.SLEW_CLASSES:
            group = [record for record in solved if record["kit"] == kit_name and record["slew_class"] == name]
            if not group:
                continue
            cells_ = []
            for figure in metrics.FIGURES:
                for method in GATED_LABELS:
                    pick = gate.worst([error for record in group for error in gate.errors_of(record, bounds, method)
                                        if error.figure == figure])
                    cells_.append(f"{pick.share:+.1f} ({pick.ratio:.2f})")
            lines.append(f"| {kit_name} | {name} | {len(group)} | " + " | ".join(cells_) + " |")
    lines.append("")

    # worst errors per arc and class
    lines += ["## Worst error by arc and slew class", ""]
    lines.append("Each cell gives the error of largest size in percent of ngspice, with its sign. Where the table "
                 "current source misses a bound, its figure is in bold.")
    lines.append("")
    lines.append(f"| kit | cell | arc | slew class | points | {head} |")
    lines.append("|---|---|---|---|---|" + "---|" * (3 * len(metrics.FIGURES)))
    groups = {}
    for record in solved:
        groups.setdefault((record["kit"], record["cell"], record["arc"], record["slew_class"]), []).append(record)
    for (kit_name, cell_name, arc_name, name), group in sorted(groups.items(), key=lambda item: (
            item[0][0], item[0][1], item[0][2], ORDER[item[0][3]])):
        cells_ = []
        for figure in metrics.FIGURES:
            for method in GATED_LABELS:
                text = f"{worst_share(group, method, figure):+.1f}"
                if method == "current":
                    errors = [error for record in group for error in gate.errors_of(record, bounds, method)
                              if error.figure == figure]
                    if any(error.ratio > 1.0 for error in errors):
                        text = f"**{text}**"
                cells_.append(text)
        lines.append(f"| {kit_name} | {cell_name} | {arc_name} | {name} | {len(group)} | " + " | ".join(cells_) + " |")
    lines.append("")

    # C_o of every arc
    lines += ["## Output capacitance", ""]
    lines.append("C_o is fitted per arc and edge during characterisation on six points of its own (three pi loads "
                 "at 50 ps and 800 ps), apart from the gate's loads. The ac determination is the output's charge "
                 "per volt over the swing with the inputs in the arc's final state, and the two must agree within "
                 "a factor of 2.")
    lines.append("")
    lines.append("| kit | cell | arc | C_o fF | worst ratio on its own points | ac fF | C_o / ac |")
    lines.append("|---|---|---|---|---|---|---|")
    for kit_name in kit_names:
        for path in sorted((Path(folder) / kit_name).glob("*.mvtm.json")):
            cell_tables = tables.load(path)
            for pair in cell_tables.pairs:
                for table in pair.arcs:
                    value, second = table.output_capacitance, table.calibration["ac"]
                    lines.append(f"| {kit_name} | {cell_tables.cell} | {table.name} | {value * 1e15:.2f} | "
                                 f"{table.calibration.get('worst_ratio', float('nan')):.2f} | {second * 1e15:.2f} | "
                                 f"{value / second:.2f} |")
    lines.append("")

    # split of the worst errors
    lines += ["## Split of the worst errors", ""]
    lines.append("At the worst point of each kit and figure, the current source's error is split as the MVTM risk "
                 "run splits its own. The table part is the error of the table itself on a plain capacitor equal to "
                 "the C' of the interval before the output threshold, the time step part is ngspice at its normal "
                 f"largest step less ngspice at a {FINE_STEP:g} times finer one, and the method part is the rest.")
    lines.append("")
    lines.append("| kit | figure | point | error (ps) | table (ps) | time step (ps) | method (ps) | C' (fF) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for (kit_name, figure), (error, parts, middle) in splits.items():
        total, table_part, step, method = parts[figure]
        lines.append(f"| {kit_name} | {metrics.LABELS[figure]} | {accuracy.where(error)} | {total * 1e12:+.2f} | "
                     f"{table_part * 1e12:+.2f} | {step * 1e12:+.3f} | {method * 1e12:+.2f} | {middle * 1e15:.1f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numthreshwave.current_report")
    parser.add_argument("--results", default="build/sweep-all", help="the sweep's folder, one results.csv per kit")
    parser.add_argument("--tables", default="build/lib", help="the tables that the sweep solved on")
    parser.add_argument("--kits", default="sky130A,ihp-sg13g2")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    started, clock = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), time.time()
    bounds = metrics.load_bounds()
    kit_names = [name.strip() for name in args.kits.split(",") if name.strip()]

    # read the sweep's results and its run line
    records = []
    try:
        for kit_name in kit_names:
            records += results.read_results(Path(args.results) / kit_name / "results.csv")
    except results.SweepError as error:
        print(f"current-report: error: {error}", file=sys.stderr)
        return 2
    summary = Path(args.results) / "summary.md"
    if not summary.is_file():
        print(f"current-report: error: no summary.md in {args.results}", file=sys.stderr)
        return 2
    run_text = next((line for line in summary.read_text().splitlines() if line.startswith("Run:")), None)
    if run_text is None:
        print(f"current-report: error: {summary} has no run line", file=sys.stderr)
        return 2
    log(f"{len(records)} points from {args.results}")

    # split the worst point of each kit and figure
    splits = {}
    for kit_name in kit_names:
        errors = [error for record in records if record["kit"] == kit_name and record["status"] == results.OK
                  for error in gate.errors_of(record, bounds, "current")]
        for figure in metrics.FIGURES:
            pick = gate.worst([error for error in errors if error.figure == figure])
            log(f"{kit_name} {metrics.LABELS[figure]}: splitting {pick.text()}")
            try:
                parts, middle = split_point(pick.record, args.tables)
            except (spice.SpiceError, reference.ReferenceRunError, current.CurrentError, tables.TableError) as error:
                print(f"current-report: error: {error}", file=sys.stderr)
                return 2
            splits[(kit_name, figure)] = (pick, parts, middle)
    text = render(records, bounds, run_text[len("Run: "):], args.tables, splits, started, time.time() - clock)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
