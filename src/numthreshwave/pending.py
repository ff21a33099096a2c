# Pending list checker

import argparse
import re
import sys
from pathlib import Path

GATE_PREFIXES = ("numthreshwave:accuracy:", "numthreshwave:paths:")
PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"
MINIMUM_REASON_WORDS = 3

_ROW = re.compile(r"^(?P<key>\S+)(?: *\t| {2,})\s*(?P<reason>\S.*?)\s*$")


class PendingError(RuntimeError):
    pass


def _names_gate(key):
    return any(key.startswith(prefix) or key == prefix.rstrip(":") for prefix in GATE_PREFIXES)


def check(pending_path, echo=print):
    pending_path = Path(pending_path)
    if not pending_path.is_file():
        raise PendingError(f"no pending list {pending_path}")
    rows = 0
    problems = []
    first_line = {}

    def problem(number, text):
        message = f"pending: line {number}: {text}"
        problems.append(message)
        echo(message)

    for number, raw in enumerate(pending_path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        rows += 1

        # Split key and reason
        match = _ROW.match(line)
        if not match:
            echo(f"  {number:4d}  {line}")
            problem(number, "expected a key, two spaces or a tab, and a reason")
            continue
        key, reason = match["key"], match["reason"]
        echo(f"  {number:4d}  {key}  {reason}")

        # Check the reason and the key
        words = len(reason.split())
        if words < MINIMUM_REASON_WORDS:
            problem(number, f"the reason of {key} has {words} words, fewer than {MINIMUM_REASON_WORDS}")
        if key in first_line:
            problem(number, f"{key} repeats line {first_line[key]}")
        else:
            first_line[key] = number
        if _names_gate(key):
            problem(number, f"{key} names an accuracy gate, which may never stand on the list")

    echo(f"pending: {rows} rows, {len(problems)} problems")
    return rows, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numthreshwave.pending",
                                     description="check the format, reasons and keys of the list of unmet figures")
    parser.add_argument("pending", help="the pending list (signoff/pending)")
    args = parser.parse_args(argv)
    try:
        _rows, problems = check(args.pending, echo=lambda text: print(text, flush=True))
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr, flush=True)
        return 2
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
