# Accuracy gates of the sweep

from dataclasses import dataclass, field

from . import drive, grid, metrics
from .results import LABEL, OK, SweepError, key_of

# gated methods and the word of their rows in the pending list
GATED = (("mvtm", "drive"), ("current", "current"))
ROW_WORD = dict(GATED)
AGREEMENT_WORD = "current-co"


def log(message):
    print(message, flush=True)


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
    and its ac determination differ by more than grid.AGREEMENT either way, unless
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
    """Gives KIT/CELL/ARC: text for every arc whose C_o lies more than grid.AGREEMENT from its ac determination."""
    found, seen = {}, set()
    for record in records:
        key = f"{record['kit']}/{record['cell']}/{record['arc']}"
        if record["status"] != OK or key in seen:
            continue
        seen.add(key)
        value, second = record["current_co_ff"], record["current_co_ac_ff"]
        if not (value > 0 and second > 0):
            found[key] = f"C_o {value:g} fF and its ac determination {second:g} fF must both be above zero"
        elif max(value / second, second / value) > grid.AGREEMENT:
            found[key] = (f"C_o {value:.3g} fF and its ac determination {second:.3g} fF differ by "
                          f"{max(value / second, second / value):.2f} times, more than {grid.AGREEMENT:g}")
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
