# Sweep summary, histograms and accuracy report

from pathlib import Path

import numpy as np

from . import grid, metrics
from .gate import AGREEMENT_WORD, GATED, disagreements, errors_of, pending_rows, worst
from .results import LABEL, METHODS, OK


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
                 f"within a factor of {grid.AGREEMENT:g}.")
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
