# RC grid sweep and accuracy gate

import csv
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import calibrate, cells, ceff, characterise, current, drive, kits, metrics, mvtm, reference, rc, spice, tables, units

ANY = "*"
GRID_COLUMNS = ("kit", "cell", "arc", "slew", "load", "origin")
METHODS = (("mvtm", "MVTM"), ("current", "current source"), ("ceff", "Ceff"), ("ngspice", "ngspice"))
LABEL = dict(METHODS)

# gated methods and the word of their rows in the pending list
GATED = (("mvtm", "drive"), ("current", "current"))
ROW_WORD = dict(GATED)
AGREEMENT_WORD = "current-co"

COLUMNS = (["kit", "cell", "arc", "when", "origin", "slew_class", "slew_ps", "load", "total_ff", "status"]
           + [f"{method}_{figure}_ps" for method, _label in METHODS for figure in metrics.FIGURES]
           + ["mvtm_low_crossing_error_ps", "mvtm_high_crossing_error_ps", "mvtm_cdp_max_ff",
              "current_low_crossing_error_ps", "current_high_crossing_error_ps", "current_clamps",
              "current_co_ff", "current_co_ac_ff", "ceff_ff"])
NUMBERS = [name for name in COLUMNS if name.endswith(("_ps", "_ff")) or name == "current_clamps"]
OK = "ok"


class SweepError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def out_folder():
    return spice.BUILD / "sweep"


@dataclass(frozen=True)
class GridRow:
    kit: str
    cell: str
    arc: str
    slew: float
    load: rc.Load
    origin: str
    where: str

    def matches(self, kit_name, cell_name, arc_name):
        return all(wanted in (ANY, found) for wanted, found in
                   ((self.kit, kit_name), (self.cell, cell_name), (self.arc, arc_name)))


def read_grid(path):
    """Reads a grid or held-out file: one (kit, cell, arc, slew, load, origin) row a line, '*' for any."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no grid file {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise SweepError(f"{path} holds no header and no rows")
    parsed = list(csv.reader(line for _number, line in lines))
    header = tuple(name.strip() for name in parsed[0])
    if header != GRID_COLUMNS:
        raise SweepError(f"{path} line {lines[0][0]}: header {','.join(header)} is not {','.join(GRID_COLUMNS)}")

    rows = []
    for (number, _line), fields in zip(lines[1:], parsed[1:]):
        where = f"{path} line {number}"
        if len(fields) != len(GRID_COLUMNS):
            raise SweepError(f"{where}: {len(fields)} fields, not {len(GRID_COLUMNS)}")
        kit_name, cell_name, arc_name, slew_text, load_text, origin = (field.strip() for field in fields)

        # check the kit and expand a short cell name
        if kit_name != ANY and kit_name not in kits.KITS:
            raise SweepError(f"{where}: unknown kit {kit_name!r}; the known kits are {', '.join(kits.KITS)}")
        if cell_name != ANY:
            if kit_name == ANY:
                raise SweepError(f"{where}: cell {cell_name} is named without its kit")
            cell_name = kits.get(kit_name).cell_name(cell_name)

        # read the slew and the load
        try:
            slew = units.parse(slew_text, "s")
        except units.UnitError as error:
            raise SweepError(f"{where}: slew {slew_text!r}: {error}") from None
        if not slew > 0:
            raise SweepError(f"{where}: slew {slew_text!r} must be above zero")
        try:
            load = rc.parse_load(load_text)
        except rc.LoadError as error:
            raise SweepError(f"{where}: {error}") from None
        rows.append(GridRow(kit_name, cell_name, arc_name, slew, load, origin, where))
    if not rows:
        raise SweepError(f"{path} holds a header and no rows")
    return rows


def points_for(rows, kit_name, cell_name, arc_name):
    """Gives the rows that reach one arc, the first of any repeated slew and load kept."""
    found, seen = [], set()
    for row in rows:
        key = (round(row.slew * 1e15), row.load.text)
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


def sweep_cell(kit_name, cell_name, table_path, rows):
    """Runs every arc and side state of one cell on its rows; gives the result rows and the ngspice counts."""
    started = time.time()
    setup_ = characterise.setup(kit_name)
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
                    if any(calibrate.same_load(row.load, load) for load in calibrated):
                        raise SweepError(f"{row.where}: load {row.load.text} is a calibration load of C_o on "
                                         f"{cell_name} {table.name}, so it cannot judge the table current source")

                # run ngspice, then every method on the table
                arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
                clock = time.time()
                found = reference.run(setup_, cell, arc, [(row.slew, row.load) for row in chosen], table=table,
                                      sessions=sessions)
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


def write_results(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def read_results(path):
    """Reads a results file back; a missing file, a wrong header, an empty file or an unparsed value fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no results file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != tuple(COLUMNS):
            raise SweepError(f"{path}: the header is not that of a sweep's results")
        records = []
        for number, record in enumerate(reader, 2):
            if None in record or any(value is None for value in record.values()):
                raise SweepError(f"{path} line {number}: {len(record)} fields, not {len(COLUMNS)}")
            solved = record["status"] == OK
            for name in NUMBERS:
                text = record[name].strip()
                needed = solved or name.startswith("ngspice_") or name == "slew_ps" or name == "total_ff"
                if not text and not needed:
                    record[name] = None
                    continue
                try:
                    record[name] = float(text)
                except ValueError:
                    raise SweepError(f"{path} line {number}: {name} {text!r} is not a number") from None
                if not math.isfinite(record[name]):
                    raise SweepError(f"{path} line {number}: {name} {text!r} is not finite")
            if record["slew_class"] not in dict(metrics.SLEW_CLASSES):
                raise SweepError(f"{path} line {number}: unknown slew class {record['slew_class']!r}")
            records.append(record)
    if not records:
        raise SweepError(f"{path} holds no points")
    return records


def key_of(record):
    return f"{record['kit']}/{record['cell']}/{record['arc']}@{record['slew_class']}"


@dataclass
class Error:
    """One method's error on one figure of one point, against ngspice."""
    record: dict
    method: str
    figure: str
    value: float
    reference: float
    allowed: float

    @property
    def ratio(self):
        return abs(self.value) / self.allowed

    @property
    def share(self):
        return 100.0 * self.value / self.reference if self.reference else float("nan")

    def text(self):
        record = self.record
        return (f"{record['kit']} {record['cell']} {record['arc']} at {record['slew_ps']:g} ps on {record['load']}: "
                f"{metrics.LABELS[self.figure]} {self.value * 1e12:+.2f} ps ({self.share:+.1f} %) against "
                f"{self.reference * 1e12:.2f} ps, {self.ratio:.2f} of the bound")


def errors_of(record, bounds, method="mvtm"):
    """Gives one method's error on each figure of a solved point."""
    found = []
    for figure in metrics.FIGURES:
        pct, ps = metrics.bound(bounds, "drive", figure)
        reference_value = record[f"ngspice_{figure}_ps"] * 1e-12
        value = record[f"{method}_{figure}_ps"] * 1e-12 - reference_value
        found.append(Error(record, method, figure, value, reference_value, metrics.allowed(reference_value, pct, ps)))
    return found


def worst(errors):
    """Picks the largest error as a share of its bound; ties go to the larger error and then the earlier row."""
    if not errors:
        return None
    return max(enumerate(errors), key=lambda item: (item[1].ratio, abs(item[1].value), -item[0]))[1]


@dataclass
class Verdict:
    failures: list
    listed_misses: list
    unjudged: list
    misses: dict
    errors: list
    listed_disagreements: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def judge(records, bounds, listed, swept, method="mvtm", agreements=None):
    """Judges one method on every point; gives the failures, the listed misses and the rows not judged here.

    listed maps KIT/CELL/ARC@CLASS to its pending reason under the method's word; swept holds
    (kit, cell) for every cell whose results are given. A miss under a listed key is a listed
    miss, any other miss and any point that was not solved fail, and a listed key of a swept
    cell with no miss under it fails. The table current source also fails an arc whose C_o
    and its ac determination differ by more than calibrate.AGREEMENT either way, unless
    agreements (KIT/CELL/ARC: reason) lists it.
    """
    if not records:
        raise SweepError("the sweep has no points to judge")
    word = ROW_WORD[method]
    failures, listed_misses, errors = [], [], []
    misses = {}
    arcs = {}
    for record in records:
        arcs.setdefault((record["kit"], record["cell"]), set()).add(record["arc"])
        if record["status"] != OK:
            failures.append(f"{record['kit']} {record['cell']} {record['arc']} at {record['slew_ps']:g} ps on "
                            f"{record['load']} was not solved: {record['status']}")
            continue
        found = errors_of(record, bounds, method)
        errors += found
        for error in found:
            if error.ratio > 1.0:
                misses.setdefault(key_of(record), []).append(error)

    # split the misses into listed ones and failures
    for key, found in misses.items():
        if key in listed:
            listed_misses.append((key, listed[key], found))
        else:
            failures.append(f"numthreshwave:{word}:{key} misses and is not listed: {worst(found).text()}")

    # judge every listed key of a swept cell
    unjudged = []
    for key, reason in listed.items():
        kit_name, cell_name, rest = key.split("/", 2)
        arc_name = rest.rpartition("@")[0]
        if (kit_name, cell_name) not in swept:
            unjudged.append((key, reason))
        elif arc_name not in arcs.get((kit_name, cell_name), set()):
            failures.append(f"numthreshwave:{word}:{key} names no arc that was swept on {kit_name} {cell_name}")
        elif key not in misses:
            failures.append(f"numthreshwave:{word}:{key} is listed ({reason}), but nothing misses under it; "
                            f"remove the row")
    listed_disagreements = []
    if method == "current":
        agreements = agreements or {}
        found = disagreements(records)
        for key, text in found.items():
            if key in agreements:
                listed_disagreements.append((key, agreements[key], text))
            else:
                failures.append(f"numthreshwave:{AGREEMENT_WORD}:{key} is not listed: {text}")
        for key, reason in agreements.items():
            kit_name, cell_name, arc_name = key.split("/", 2)
            if (kit_name, cell_name) not in swept:
                unjudged.append((key, reason))
            elif arc_name not in arcs.get((kit_name, cell_name), set()):
                failures.append(f"numthreshwave:{AGREEMENT_WORD}:{key} names no arc that was swept on {kit_name} "
                                f"{cell_name}")
            elif key not in found:
                failures.append(f"numthreshwave:{AGREEMENT_WORD}:{key} is listed ({reason}), but C_o and its ac "
                                f"determination agree; remove the row")
    return Verdict(failures, listed_misses, unjudged, misses, errors, listed_disagreements)


def disagreements(records):
    """Gives KIT/CELL/ARC: text for every arc whose C_o lies more than calibrate.AGREEMENT from its ac determination."""
    found, seen = {}, set()
    for record in records:
        key = f"{record['kit']}/{record['cell']}/{record['arc']}"
        if record["status"] != OK or key in seen:
            continue
        seen.add(key)
        value, second = record["current_co_ff"], record["current_co_ac_ff"]
        if not (value > 0 and second > 0):
            found[key] = f"C_o {value:g} fF and its ac determination {second:g} fF must both be above zero"
        elif max(value / second, second / value) > calibrate.AGREEMENT:
            found[key] = (f"C_o {value:.3g} fF and its ac determination {second:.3g} fF differ by "
                          f"{max(value / second, second / value):.2f} times, more than {calibrate.AGREEMENT:g}")
    return found


def listed_agreements(path):
    """Reads the rows of arcs whose C_o may disagree with its ac determination, as {KIT/CELL/ARC: reason}."""
    try:
        return drive.pending_rows(path, AGREEMENT_WORD, lambda key: key.count("/") == 2 and "@" not in key,
                                  "KIT/CELL/ARC")
    except drive.DriveError as error:
        raise SweepError(str(error)) from None


def pending_rows(verdict, commit, method="mvtm"):
    """Writes a pending row for every key that misses, with its worst error."""
    rows = []
    for key, found in sorted(verdict.misses.items()):
        error = worst(found)
        record = error.record
        rows.append(f"numthreshwave:{ROW_WORD[method]}:{key}  {metrics.LABELS[error.figure]} {error.share:+.1f} % "
                    f"({error.value * 1e12:+.1f} ps) at slew {record['slew_ps']:g} ps on {record['load']} in the "
                    f"sweep at {commit}")
    return rows


def histograms(records, bounds, folder):
    """Draws the errors of every method, kit, cell and figure, in percent of ngspice, with the bound."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    groups = {}
    for record in records:
        if record["status"] == OK:
            groups.setdefault((record["kit"], record["cell"]), []).append(record)
    for (kit_name, cell_name), group in groups.items():
        for figure in metrics.FIGURES:
            pct, _ps = metrics.bound(bounds, "drive", figure)
            shares = {}
            for method, label in METHODS[:-1]:
                shares[label] = [100.0 * (record[f"{method}_{figure}_ps"] - record[f"ngspice_{figure}_ps"])
                                 / record[f"ngspice_{figure}_ps"] for record in group if record[f"ngspice_{figure}_ps"]]
            figure_, axes = pyplot.subplots(figsize=(6, 3.5))
            everything = [value for values in shares.values() for value in values]
            span = max(2 * pct, min(100.0, max(abs(value) for value in everything)))
            bins = np.linspace(-span, span, 41)
            for label, values in shares.items():
                axes.hist(np.clip(values, -span, span), bins=bins, alpha=0.6, label=f"{label} ({len(values)} points)")
            for edge in (-pct, pct):
                axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)
            axes.set_xlabel(f"{metrics.LABELS[figure]} error against ngspice (%), bound ±{pct:g} % or 2 ps dashed")
            axes.set_ylabel("points")
            axes.set_title(f"{kit_name} {cell_name}", fontsize=9)
            axes.legend(fontsize=8)
            figure_.tight_layout()
            path = Path(folder) / kit_name / f"{cell_name}_{figure}.png"
            path.parent.mkdir(parents=True, exist_ok=True)
            figure_.savefig(path, dpi=90)
            pyplot.close(figure_)
            written.append(path)
    return written


def percent(error):
    return f"{error.value * 1e12:+.2f} ps ({error.share:+.1f} %)"


def where(error):
    record = error.record
    return f"{record['cell']} {record['arc']}, {record['slew_ps']:g} ps, `{record['load']}`"


def summary(records, verdicts, bounds, run_text, plots, commit=""):
    """Writes summary.md: each gate's verdict, the worst point of each class, listed misses and rows to list."""
    lines = ["# Sweep of MVTM, the table current source and single Ceff against ngspice", "", run_text, ""]
    kit_names = list(dict.fromkeys(record["kit"] for record in records))
    solved = [record for record in records if record["status"] == OK]
    lines.append(f"{len(records)} points, {len(solved)} solved by every method. MVTM and the table current source "
                 "are gated at the bounds of spec/accuracy.toml, and Ceff is reported beside them without a gate.")
    lines.append("")

    # verdicts
    for method, word in GATED:
        verdict = verdicts[method]
        lines += [f"## Accuracy gate of {LABEL[method]}: {'passed' if verdict.passed else 'FAILED'}", ""]
        lines += [f"- {failure}" for failure in verdict.failures] or [
            "Every point that the list does not hold lies within its bounds."]
        lines.append("")

    # worst point of each class
    lines += ["## Worst point of each figure class", ""]
    lines.append("| kit | figure | bound | method | worst point | error |")
    lines.append("|---|---|---|---|---|---|")
    for kit_name in kit_names:
        group = [record for record in solved if record["kit"] == kit_name]
        for figure in metrics.FIGURES:
            pct, ps = metrics.bound(bounds, "drive", figure)
            for method, label in METHODS[:-1]:
                pick = worst([error for record in group for error in errors_of(record, bounds, method)
                              if error.figure == figure])
                shown = f"{where(pick)} | {percent(pick)}" if pick else "none | none"
                lines.append(f"| {kit_name} | {metrics.LABELS[figure]} | {pct:g} % or {ps:g} ps | {label} | {shown} |")
    lines.append("")

    # worst by slew class
    for method, _word in GATED:
        lines += [f"## Worst {LABEL[method]} error by slew class", ""]
        lines.append("| kit | slew class | points | " + " | ".join(metrics.LABELS[f] for f in metrics.FIGURES) + " |")
        lines.append("|---|---|---|" + "---|" * len(metrics.FIGURES))
        for kit_name in kit_names:
            for name, _slew in metrics.SLEW_CLASSES:
                group = [record for record in solved if record["kit"] == kit_name and record["slew_class"] == name]
                if not group:
                    continue
                picks = [worst([error for record in group for error in errors_of(record, bounds, method)
                                if error.figure == figure]) for figure in metrics.FIGURES]
                lines.append(f"| {kit_name} | {name} | {len(group)} | "
                             + " | ".join(f"{percent(pick)}, {pick.ratio:.2f} of the bound" for pick in picks) + " |")
        lines.append("")

    # reason of the slew class bound
    lines += ["## Near-end slew", ""]
    lines.append("The near-end slew is the difference of two crossings, so the errors of both add, and its bound "
                 "is 10 % or 2 ps as one class. At the worst near-end slew point of each kit and gated method, the "
                 "error of each crossing is:")
    lines.append("")
    lines.append("| kit | method | worst point | slew error | lower crossing error | upper crossing error |")
    lines.append("|---|---|---|---|---|---|")
    for kit_name in kit_names:
        for method, _word in GATED:
            pick = worst([error for record in solved if record["kit"] == kit_name
                          for error in errors_of(record, bounds, method) if error.figure == "near_end_slew"])
            if pick:
                record = pick.record
                lines.append(f"| {kit_name} | {LABEL[method]} | {where(pick)} | {percent(pick)} | "
                             f"{record[f'{method}_low_crossing_error_ps']:+.2f} ps | "
                             f"{record[f'{method}_high_crossing_error_ps']:+.2f} ps |")
    lines.append("")

    # C_o of every arc
    lines += ["## Output capacitance C_o", ""]
    lines.append(f"C_o is calibrated on loads of its own during characterisation. Its ac determination must lie "
                 f"within a factor of {calibrate.AGREEMENT:g}.")
    lines.append("")
    lines.append("| kit | cell | arc | C_o fF | ac fF | ratio | clamps of C' |")
    lines.append("|---|---|---|---|---|---|---|")
    arcs = {}
    for record in solved:
        entry = arcs.setdefault((record["kit"], record["cell"], record["arc"]), [record, 0])
        entry[1] += int(record["current_clamps"])
    for (kit_name, cell_name, arc_name), (record, clamps) in arcs.items():
        lines.append(f"| {kit_name} | {cell_name} | {arc_name} | {record['current_co_ff']:.2f} | "
                     f"{record['current_co_ac_ff']:.2f} | {record['current_co_ff'] / record['current_co_ac_ff']:.2f} | "
                     f"{clamps} |")
    lines.append("")

    # listed misses and rows
    for method, word in GATED:
        verdict = verdicts[method]
        lines += [f"## Listed misses of {LABEL[method]}", ""]
        if verdict.listed_misses:
            lines.append("| row | reason in the list | points that miss | worst here |")
            lines.append("|---|---|---|---|")
            for key, reason, found in verdict.listed_misses:
                points = len({id(error.record) for error in found})
                lines.append(f"| numthreshwave:{word}:{key} | {reason} | {points} | {worst(found).text()} |")
        else:
            lines.append("No point of a listed arc and class misses.")
        lines.append("")
        if verdict.unjudged:
            lines += ["Rows of cells that this sweep did not run, not judged here:", ""]
            lines += [f"- numthreshwave:{word if '@' in key else AGREEMENT_WORD}:{key}  {reason}"
                      for key, reason in verdict.unjudged]
            lines.append("")
        if verdict.listed_disagreements:
            lines += ["Listed arcs whose C_o and ac determination disagree:", ""]
            lines += [f"- numthreshwave:{AGREEMENT_WORD}:{key} ({reason}): {text}"
                      for key, reason, text in verdict.listed_disagreements]
            lines.append("")
        lines += [f"Rows for every arc and class where {LABEL[method]} misses:", "", "```"]
        lines += pending_rows(verdict, commit or "an unnamed commit", method)
        if method == "current":
            lines += [f"numthreshwave:{AGREEMENT_WORD}:{key}  {text} in the sweep at {commit or 'an unnamed commit'}"
                      for key, text in sorted(disagreements(records).items())]
        lines += ["```", ""]

    # plots
    if plots:
        lines += ["## Histograms", ""]
        lines += [f"- {path.parent.name}/{path.name}" for path in plots]
        lines.append("")
    return "\n".join(lines)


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
    rows = [row for path in grid_paths for row in read_grid(path)]
    listed = {method: drive.listed_arcs(pending or drive.PENDING, word) for method, word in GATED}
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
    agreements = listed_agreements(pending or drive.PENDING)
    verdicts = {method: judge(everything, bounds, listed[method], set(records), method, agreements)
                for method, _word in GATED}
    plots = histograms(everything, bounds, out)
    seconds = time.time() - started
    tables_text = "; ".join(tables_run(folder, kit_name) for kit_name in kit_names)
    run_text = (f"Run: `numthreshwave sweep --grid {','.join(str(path) for path in grid_paths)} --kits "
                f"{','.join(kit_names)}" + (f" --cells {','.join(cell_names)}" if cell_names else "")
                + f"` at commit {commit or 'unknown'}, {seconds:.0f} s, {stats.get('sessions', 0)} ngspice sessions, "
                f"{stats.get('blocks', 0)} blocks sent and {stats.get('cached_blocks', 0)} taken from the cache. "
                f"Tables: {tables_text}.")
    (out / "summary.md").write_text(summary(everything, verdicts, bounds, run_text, plots, commit))
    log(f"sweep: wrote {out / 'summary.md'} and {len(plots)} histograms")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(accuracy_report(everything, bounds, run_text))
        log(f"sweep: wrote {report_path}")
    return verdicts, everything, stats


def tables_run(folder, kit_name):
    """Names the characterisation run that wrote a kit's tables, from its run.json where there is one."""
    path = Path(folder) / kit_name / "run.json"
    if not path.is_file():
        return f"{Path(folder) / kit_name} (no run.json)"
    run = json.loads(path.read_text())
    return f"{Path(folder) / kit_name} from `{run.get('command', '?')}` at {run.get('commit', '?')}"


def report_verdict(verdict, echo=log, method="mvtm"):
    """Prints one gate's verdict: listed misses, rows not judged here, failures and the worst points."""
    word, label = ROW_WORD[method], LABEL[method]
    for key, reason, found in verdict.listed_misses:
        points = {}
        for error in found:
            points.setdefault(id(error.record), []).append(error)
        echo(f"sweep: {label} listed miss numthreshwave:{word}:{key} ({reason}): {len(points)} points miss")
        for errors in points.values():
            echo(f"sweep:   listed miss {worst(errors).text()}")
    for key, reason, text in verdict.listed_disagreements:
        echo(f"sweep: listed disagreement numthreshwave:{AGREEMENT_WORD}:{key} ({reason}): {text}")
    for key, reason in verdict.unjudged:
        row_word = AGREEMENT_WORD if "@" not in key else word
        echo(f"sweep: not judged here, its cell was not swept: numthreshwave:{row_word}:{key}")
    for figure in metrics.FIGURES:
        pick = worst([error for error in verdict.errors if error.figure == figure])
        if pick:
            echo(f"sweep: worst {label} {metrics.LABELS[figure]}: {pick.text()}")
    for failure in verdict.failures:
        echo(f"sweep: FAIL {label}: {failure}")
    echo(f"sweep: accuracy gate of {label} {'passed' if verdict.passed else 'FAILED'}, {len(verdict.failures)} "
         f"failures, {len(verdict.listed_misses)} listed rows missing as listed")


# The source paper's results on its RC grid at a 20 ps ramp ("Driver Waveform Computation for
# Timing Analysis with Multiple Voltage Threshold Driver Models", slide 12): Cn fF, R ohm, Cf fF,
# then Ceff, MVTM and SPICE in ps for gate delay, near-end slew and wire delay.
SLIDE_12 = (
    (2, 342, 200, (20.7, 20.8, 22.9), (153, 61, 73), (73.3, 60, 60)),
    (100, 342, 200, (40, 40, 40), (127, 95.3, 93.9), (66.5, 62, 61)),
    (200, 342, 200, (56.5, 55.4, 55.5), (147, 123, 118), (68, 64, 64)),
    (400, 342, 200, (88, 86, 86), (205, 181, 175), (72.7, 68, 68)),
    (400, 1022, 200, (80, 79, 79), (181, 155, 148), (177, 169, 167)),
    (200, 1022, 200, (51, 51, 51), (105, 85, 81), (167, 162, 159)),
    (100, 1022, 200, (37, 37, 37), (74, 47, 47), (164, 159, 160)),
    (2, 1022, 200, (19, 19, 20), (246, 12, 14), (186, 157, 153)),
    (2, 20, 200, (46, 46, 46), (70, 66, 67), (4, 4, 4)),
    (100, 20, 200, (60, 60, 60), (96, 92, 92), (4, 4, 4)),
    (200, 20, 200, (74, 75, 74), (124, 123, 120), (4, 4, 4)),
    (400, 20, 200, (101, 102, 101), (184, 182, 176), (4, 4, 4)),
)


def shares_of(records, method, figure):
    return [100.0 * (record[f"{method}_{figure}_ps"] - record[f"ngspice_{figure}_ps"]) / record[f"ngspice_{figure}_ps"]
            for record in records if record["status"] == OK and record[f"ngspice_{figure}_ps"]]


def largest(values):
    return max(values, key=abs) if values else float("nan")


def accuracy_report(records, bounds, run_text):
    """Writes the accuracy report: worst and median error per kit, cell, slew class and figure, and slide 12 beside."""
    lines = ["# Accuracy of MVTM and single Ceff against ngspice", ""]
    lines.append("Each point is one arc and side state of a cell, driven at one input slew into one RC load of the "
                 "specification's grid (tests/cases/rc_grid.csv) or of the held-out loads (tests/cases/rc_heldout.csv), "
                 "and solved by MVTM and single Ceff on the cell's T(V, C) table and by ngspice on the kit's "
                 "transistor netlist. Errors are in percent of ngspice. The worst is the error of largest size, "
                 "with its sign. MVTM is gated at 5 % or 2 ps for gate and wire delay and 10 % or 2 ps for the "
                 "near-end slew, and the points of an arc and slew class on the pending list are listed misses. The "
                 "same run solves the table current source, whose errors reports/current-source.md gives, and "
                 "OpenSTA is not part of it.")
    lines += ["", run_text, ""]

    # worst and median per kit, cell and class
    lines += ["## Errors by cell and slew class", ""]
    head = " | ".join(f"{metrics.LABELS[figure]} {label} worst / median" for figure in metrics.FIGURES
                      for label in ("MVTM", "Ceff"))
    lines.append(f"| kit | cell | slew class | points | {head} |")
    lines.append("|---|---|---|---|" + "---|" * (2 * len(metrics.FIGURES)))
    groups = {}
    for record in records:
        groups.setdefault((record["kit"], record["cell"], record["slew_class"]), []).append(record)
    order = {name: index for index, (name, _slew) in enumerate(metrics.SLEW_CLASSES)}
    for (kit_name, cell_name, name), group in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1],
                                                                                        order[item[0][2]])):
        cells_ = []
        for figure in metrics.FIGURES:
            for method in ("mvtm", "ceff"):
                values = shares_of(group, method, figure)
                cells_.append(f"{largest(values):+.1f} / {float(np.median(values)) if values else float('nan'):+.1f}")
        lines.append(f"| {kit_name} | {cell_name} | {name} | {len(group)} | " + " | ".join(cells_) + " |")
    lines.append("")

    # slide 12 beside the same loads
    lines += ["## The source paper's grid", ""]
    lines.append("The source paper (\"Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold "
                 "Driver Models\", slide 12) gives MVTM and Ceff against SPICE on the same RC grid at a 20 ps ramp, "
                 "for its own gates. Beside each of its rows are the worst errors here over every arc of every "
                 "swept cell of each kit at that load and 20 ps.")
    lines.append("")
    kit_names = sorted({record["kit"] for record in records})
    head = " | ".join(f"{kit_name} MVTM | {kit_name} Ceff" for kit_name in kit_names)
    lines.append(f"| load | figure | paper MVTM | paper Ceff | {head} |")
    lines.append("|---|---|---|---|" + "---|---|" * len(kit_names))
    for near, ohms, far, *paper in SLIDE_12:
        text = f"pi:Cn={near}f,R={ohms},Cf={far}f"
        for figure, (single, mvtm_value, spice_value) in zip(metrics.FIGURES, paper):
            mine = []
            for kit_name in kit_names:
                group = [record for record in records if record["kit"] == kit_name and record["load"] == text
                         and record["slew_class"] == "20p"]
                mine += [f"{largest(shares_of(group, method, figure)):+.1f}" for method in ("mvtm", "ceff")]
            lines.append(f"| `{text}` | {metrics.LABELS[figure]} | {100 * (mvtm_value - spice_value) / spice_value:+.1f} | "
                         f"{100 * (single - spice_value) / spice_value:+.1f} | " + " | ".join(mine) + " |")
    lines.append("")
    return "\n".join(lines)
