# Sweep results files

import csv
import math
from pathlib import Path

from . import metrics

METHODS = (("mvtm", "MVTM"), ("current", "current source"), ("ceff", "Ceff"), ("ngspice", "ngspice"))
LABEL = dict(METHODS)

COLUMNS = (["kit", "cell", "arc", "when", "origin", "slew_class", "slew_ps", "load", "total_ff", "status"]
           + [f"{method}_{figure}_ps" for method, _label in METHODS for figure in metrics.FIGURES]
           + ["mvtm_low_crossing_error_ps", "mvtm_high_crossing_error_ps", "mvtm_cdp_max_ff",
              "current_low_crossing_error_ps", "current_high_crossing_error_ps", "current_clamps",
              "current_co_ff", "current_co_ac_ff", "ceff_ff"])
NUMBERS = [name for name in COLUMNS if name.endswith(("_ps", "_ff")) or name == "current_clamps"]
OK = "ok"


class SweepError(RuntimeError):
    pass


def write_results(records, path, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def read_rows(path, columns, error, kind):
    """Reads a results file's rows as text; a missing file, a wrong header, a short row or no rows fails."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no results file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != tuple(columns):
            raise error(f"{path}: the header is not that of {kind}")
        rows = []
        for number, record in enumerate(reader, 2):
            if None in record or any(value is None for value in record.values()):
                raise error(f"{path} line {number}: {len(record)} fields, not {len(columns)}")
            rows.append((number, record))
    if not rows:
        raise error(f"{path} holds no points")
    return rows


def finite(text, where, name, error):
    """Reads one number of a results file; text that is not a finite number fails."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} {text!r} is not finite")
    return value


def read_results(path):
    """Reads a results file back; a missing file, a wrong header, an empty file or an unparsed value fails."""
    records = []
    for number, record in read_rows(path, COLUMNS, SweepError, "a sweep's results"):
        solved = record["status"] == OK
        for name in NUMBERS:
            text = record[name].strip()
            needed = solved or name.startswith("ngspice_") or name == "slew_ps" or name == "total_ff"
            if not text and not needed:
                record[name] = None
                continue
            record[name] = finite(text, f"{path} line {number}", name, SweepError)
        if record["slew_class"] not in dict(metrics.SLEW_CLASSES):
            raise SweepError(f"{path} line {number}: unknown slew class {record['slew_class']!r}")
        records.append(record)
    return records


def key_of(record):
    return f"{record['kit']}/{record['cell']}/{record['arc']}@{record['slew_class']}"
