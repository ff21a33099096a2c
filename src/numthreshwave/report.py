# Characterisation report

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

from . import kits


def _commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("report: cannot read the commit (not a git checkout?)")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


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
             f"This report was written by `python -m numthreshwave.report` from the build of commit {_commit()}.",
             "The transient points count every slew and load point of every arc, refinement centres included.",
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
                  f"Command: `{run['command']}` with {run['jobs']} workers, {run['seconds']:.0f} s of wall time.", ""]
        lines += ["| cell | arcs | grids after refinement (slew x load) | transient points | ngspice runs | worst centre error, share of the bound |",
                  "|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['cell']} | {row['arcs']} | {row['grids']} | {row['transient_points']} | "
                         f"{row['ngspice_runs']} | {float(row['worst_centre_ratio']):.2f} |")
        median = _median(build, kit.signoff if kit.signoff != "ihp-sg13g2" else "sg13g2")
        config = "sky130hd" if name == "sky130A" else "sg13g2"
        lines += ["", f"Signoff (`signoff run signoff/{config}.toml`): {_verdict(build, config)}"]
        if median is not None:
            lines.append(f"Median error against the kit's tables: {median:.1f} %.")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numthreshwave.report")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kits", default="sky130A,ihp-sg13g2")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    text = write(args.build, [k for k in args.kits.split(",") if k])
    Path(args.out).write_text(text)
    print(f"report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
