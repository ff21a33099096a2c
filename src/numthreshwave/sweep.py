# RC grid sweep

import json
import time
from pathlib import Path

import numpy as np

from . import (accuracy, cells, ceff, current, drive, gate, grid, kits, metrics, mvtm, rc, reference, spice, tables,
               testbench)
from .grid import ANY
from .results import COLUMNS, LABEL, OK, SweepError, read_results, write_results


def log(message):
    print(message, flush=True)


def out_folder():
    return spice.BUILD / "sweep"


def points_for(rows, kit_name, cell_name, arc_name):
    """Gives the rows that reach one arc, the first of any repeated slew and load kept."""
    found, seen = [], set()
    for row in rows:
        key = point_key(row)
        if row.matches(kit_name, cell_name, arc_name) and key not in seen:
            seen.add(key)
            found.append(row)
    return found


def number(value):
    return "" if value is None else f"{value:.6g}"


def crossing_errors(wave, found):
    """Gives the MVTM error of the near end's crossing of each slew threshold."""
    errors = []
    for key in ("slew_low", "slew_high"):
        share = wave.thresholds[key]
        matches = [time for level, time in found.near.items() if abs(level - share) < 1e-6]
        if not matches:
            raise SweepError(f"the reference has no near-end crossing at share {share}")
        errors.append(wave.near_crossing(share) - matches[0])
    return errors


def gated_columns(method, wave, found, table):
    """Gives the columns of one gated method at one point: its figures, its slew crossing errors and its details."""
    columns = {f"{method}_{figure}_ps": number(value * 1e12) for figure, value in vars(wave.figures()).items()}
    low, high = crossing_errors(wave, found)
    columns[f"{method}_low_crossing_error_ps"] = number(low * 1e12)
    columns[f"{method}_high_crossing_error_ps"] = number(high * 1e12)
    if method == "mvtm":
        columns["mvtm_cdp_max_ff"] = number(float(np.max(wave.details["capacitances"])) * 1e15)
    else:
        columns["current_clamps"] = str(sum(wave.details["clamps"].values()))
        columns["current_co_ff"] = number(table.output_capacitance * 1e15)
        columns["current_co_ac_ff"] = number(table.calibration["ac"] * 1e15)
    return columns


def point_row(kit_name, table, row, found):
    """Solves one point by MVTM and Ceff and writes it beside its ngspice reference."""
    record = {name: "" for name in COLUMNS}
    record.update(kit=kit_name, cell=table.cell, arc=table.name, when=drive.state_text(table.side), origin=row.origin,
                  slew_class=metrics.slew_class(row.slew), slew_ps=number(row.slew * 1e12), load=row.load.text,
                  total_ff=number(row.load.total * 1e15))
    for figure in metrics.FIGURES:
        record[f"ngspice_{figure}_ps"] = number(found.figures.get(figure) * 1e12)
    problems = []

    # solve by MVTM and by the table current source
    for method, solve in (("mvtm", mvtm.drive), ("current", current.drive)):
        try:
            wave = solve(table, row.slew, row.load)
            record.update(gated_columns(method, wave, found, table))
        except (current.CurrentError, mvtm.SolveError, tables.TableError, metrics.MetricsError) as error:
            problems.append(f"{LABEL[method]}: {error}")

    # solve by single Ceff
    try:
        single = ceff.drive(table, row.slew, row.load)
        for figure, value in vars(single.figures()).items():
            record[f"ceff_{figure}_ps"] = number(value * 1e12)
        record["ceff_ff"] = number(single.details["ceff"] * 1e15)
    except (ceff.CeffError, tables.TableError, metrics.MetricsError) as error:
        problems.append(f"Ceff: {error}")
    record["status"] = "; ".join(problems) or OK
    return record


def point_key(row):
    return (round(row.slew * 1e15), row.load.text)


def reference_points(setup_, cell, arc, table, chosen, swept, sessions):
    """Runs ngspice on the chosen rows. Those that the sweep's own rows hold go in the sweep's own blocks, so
    that the cache gives them back where the sweep has run."""
    found = {}
    held = {point_key(row) for row in swept}
    if any(point_key(row) in held for row in chosen):
        points = reference.run(setup_, cell, arc, [(row.slew, row.load) for row in swept], table=table, sessions=sessions)
        found = {point_key(row): point for row, point in zip(swept, points)}
    rest = [row for row in chosen if point_key(row) not in found]
    if rest:
        points = reference.run(setup_, cell, arc, [(row.slew, row.load) for row in rest], table=table, sessions=sessions)
        found.update((point_key(row), point) for row, point in zip(rest, points))
    return [found[point_key(row)] for row in chosen]


def sweep_cell(kit_name, cell_name, table_path, rows, swept_rows=()):
    """Runs every arc and side state of one cell on its rows; gives the result rows and the ngspice counts.
    Rows that swept_rows, the sweep's own grid, also holds are run in the sweep's blocks."""
    started = time.time()
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    cell_tables = tables.load(table_path)
    if cell_tables.cell != cell_name or cell_tables.kit != kit_name:
        raise SweepError(f"{table_path} holds {cell_tables.kit} {cell_tables.cell}, not {kit_name} {cell_name}")
    records, stats = [], {}
    with reference.Sessions(setup_) as sessions:
        for pair in cell_tables.pairs:
            for table in pair.arcs:
                chosen = points_for(rows, kit_name, cell_name, table.name)
                if not chosen:
                    raise SweepError(f"no grid row reaches {kit_name} {cell_name} {table.name}")

                # refuse a load outside the solved range before any run
                for row in chosen:
                    passed = cell_tables.pins[table.output]["solved_range"].passes(row.load)
                    if passed:
                        raise SweepError(f"{row.where}: load {row.load.text} lies outside the solved range of "
                                         f"{cell_name} {table.output}: {'; '.join(passed)}")

                # refuse a row on a load that C_o was calibrated on
                calibrated = [rc.parse_load(text) for text in table.calibration.get("loads", [])]
                for row in chosen:
                    if any(grid.same_load(row.load, load) for load in calibrated):
                        raise SweepError(f"{row.where}: load {row.load.text} is a calibration load of C_o on "
                                         f"{cell_name} {table.name}, so it cannot judge the table current source")

                # run ngspice, then every method on the table
                arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
                clock = time.time()
                found = reference_points(setup_, cell, arc, table, chosen,
                                         points_for(swept_rows, kit_name, cell_name, table.name), sessions)
                spent = time.time() - clock
                clock = time.time()
                made = [point_row(kit_name, table, row, point) for row, point in zip(chosen, found)]
                records += made
                failed = sum(record["status"] != OK for record in made)
                log(f"sweep: {kit_name} {cell_name} {table.name}: {len(made)} points, ngspice {spent:.1f} s, "
                    f"MVTM, current source and Ceff {time.time() - clock:.1f} s" + (f", {failed} not solved" if failed else ""))
        for session in sessions.open.values():
            spice.merge_stats(stats, session.stats)
    stats["seconds"] = time.time() - started
    return records, stats


def table_paths(folder, kit_name, names):
    """Finds each cell's table file; without names, every table file of the kit."""
    base = Path(folder) / kit_name
    if not names:
        found = sorted(base.glob("*.mvtm.json"))
        if not found:
            raise SweepError(f"no table files in {base}")
        return {path.name[:-len(".mvtm.json")]: path for path in found}
    kit = kits.get(kit_name)
    paths = {}
    for name in names:
        full = kit.cell_name(name)
        path = base / f"{full}.mvtm.json"
        if not path.is_file():
            raise SweepError(f"no table file of {full} at {path}; characterise the cell first")
        paths[full] = path
    return paths


def check_rows(rows, arcs_of):
    """Refuses a row that names a cell or arc that does not exist, so that it cannot be skipped silently."""
    for row in rows:
        if row.cell != ANY:
            cells.read_subckt(kits.get(row.kit), row.cell)
        if row.arc != ANY and (row.kit, row.cell) in arcs_of and row.arc not in arcs_of[(row.kit, row.cell)]:
            raise SweepError(f"{row.where}: {row.cell} has no arc {row.arc}; its arcs are "
                             f"{', '.join(sorted(arcs_of[(row.kit, row.cell)]))}")
        if row.arc != ANY and row.cell == ANY:
            raise SweepError(f"{row.where}: arc {row.arc} is named without its cell")


def run(grid_paths, kit_names, cell_names=None, folder=None, out=None, pending=None, jobs=None, commit="",
        report_path=None):
    """Sweeps every arc of the cells on the grid files, writes the results, plots and summary, and judges MVTM and
    the table current source; gives the verdict of each by method, the records and the ngspice counts."""
    started = time.time()
    folder = Path(folder or drive.tables_folder())
    out = Path(out or out_folder())
    rows = [row for path in grid_paths for row in grid.read_grid(path)]
    listed = {method: drive.listed_arcs(pending or drive.PENDING, word) for method, word in gate.GATED}
    bounds = metrics.load_bounds()

    # find the tables and check every row against them
    tasks, arcs_of = [], {}
    for kit_name in kit_names:
        kit = kits.get(kit_name)
        for name, path in table_paths(folder, kit.name, cell_names).items():
            arcs_of[(kit.name, name)] = {table.name for pair in tables.load(path).pairs for table in pair.arcs}
            reaching = [row for row in rows if row.kit in (ANY, kit.name) and row.cell in (ANY, name)]
            tasks.append((kit.name, name, path, reaching))
    check_rows(rows, arcs_of)
    tasks.sort(key=lambda task: -len(arcs_of[task[:2]]) * len(task[3]))
    total = sum(len(arcs_of[task[:2]]) * len(task[3]) for task in tasks)
    log(f"sweep: {len(tasks)} cells of {', '.join(kit_names)}, up to {total} points, from {folder}")

    # run the cells over the pool
    records, stats = {}, {}
    with spice.Pool(jobs) as pool:
        futures = [(task, pool.submit_call(sweep_cell, *task)) for task in tasks]
        for (kit_name, name, _path, _rows), future in futures:
            found, cell_stats = future.result()
            records[(kit_name, name)] = found
            spice.merge_stats(stats, cell_stats)
            log(f"sweep: {kit_name} {name} done, {len(found)} points, {cell_stats.get('sessions', 0)} ngspice "
                f"sessions, {cell_stats.get('blocks', 0)} blocks sent, {cell_stats.get('cached_blocks', 0)} from the cache")

    # write each kit's results and judge what was written
    everything = []
    for kit_name in kit_names:
        path = out / kit_name / "results.csv"
        write_results([record for (kit_, _name), found in records.items() if kit_ == kit_name for record in found], path)
        everything += read_results(path)
        log(f"sweep: wrote {path}")
    agreements = gate.listed_agreements(pending or drive.PENDING)
    verdicts = {method: gate.judge(everything, bounds, listed[method], set(records), method, agreements)
                for method, _word in gate.GATED}
    plots = accuracy.histograms(everything, bounds, out)
    seconds = time.time() - started
    tables_text = "; ".join(tables_run(folder, kit_name) for kit_name in kit_names)
    run_text = (f"Run: `numthreshwave sweep --grid {','.join(str(path) for path in grid_paths)} --kits "
                f"{','.join(kit_names)}" + (f" --cells {','.join(cell_names)}" if cell_names else "")
                + f"` at commit {commit or 'unknown'}, {seconds:.0f} s, {stats.get('sessions', 0)} ngspice sessions, "
                f"{stats.get('blocks', 0)} blocks sent and {stats.get('cached_blocks', 0)} taken from the cache. "
                f"Tables: {tables_text}.")
    (out / "summary.md").write_text(accuracy.summary(everything, verdicts, bounds, run_text, plots, commit))
    log(f"sweep: wrote {out / 'summary.md'} and {len(plots)} histograms")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(accuracy.accuracy_report(everything, bounds, run_text))
        log(f"sweep: wrote {report_path}")
    return verdicts, everything, stats


def tables_run(folder, kit_name):
    """Names the characterisation run that wrote a kit's tables, from its run.json where there is one."""
    path = Path(folder) / kit_name / "run.json"
    if not path.is_file():
        return f"{Path(folder) / kit_name} (no run.json)"
    run = json.loads(path.read_text())
    return f"{Path(folder) / kit_name} from `{run.get('command', '?')}` at {run.get('commit', '?')}"
