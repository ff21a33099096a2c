# Accuracy histograms for the user guide
#
# Writes doc/accuracy-<kit>.png from the results of make sweep-all: the error of each figure
# against ngspice by MVTM (top row) and by the table current source (bottom row), one
# histogram per slew class. Run it from the project's root with
# .venv/bin/python doc/accuracy_plots.py [build/sweep-all].

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from numthreshwave import accuracy, metrics, results  # noqa: E402

SPAN = 40.0
METHODS = (("mvtm", "MVTM"), ("current", "current source"))


def plot(records, kit_name, path, bounds):
    figure, grid = pyplot.subplots(len(METHODS), len(metrics.FIGURES), figsize=(12, 6.4), sharey=True)
    bins = np.linspace(-SPAN, SPAN, 41)
    for axes, (method, label) in zip(grid, METHODS):
        for axis, name in zip(axes, metrics.FIGURES):
            pct, ps = metrics.bound(bounds, "drive", name)
            for slew_class, _slew in metrics.SLEW_CLASSES:
                group = [record for record in records if record["slew_class"] == slew_class]
                values = accuracy.shares_of(group, method, name)
                axis.hist(np.clip(values, -SPAN, SPAN), bins=bins, histtype="step", linewidth=1.4,
                          label=f"{slew_class} ({len(values)})")
            for edge in (-pct, pct):
                axis.axvline(edge, color="black", linestyle="--", linewidth=0.8)
            axis.set_yscale("log")
            axis.set_xlabel(f"{label} {metrics.LABELS[name]} error (%), ±{pct:g} % dashed")
        axes[0].set_ylabel("points")
    grid[0][-1].legend(title="slew class", fontsize=8)
    figure.suptitle(f"{kit_name}: MVTM and the table current source against ngspice on the grid and held-out "
                    f"loads, errors past ±{SPAN:g} % in the end bins", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def main(argv):
    folder = Path(argv[0] if argv else "build/sweep-all")
    bounds = metrics.load_bounds()
    for kit_name in ("sky130A", "ihp-sg13g2"):
        records = results.read_results(folder / kit_name / "results.csv")
        path = Path(__file__).parent / f"accuracy-{kit_name}.png"
        plot(records, kit_name, path, bounds)
        print(f"accuracy_plots: wrote {path} from {len(records)} points")


if __name__ == "__main__":
    main(sys.argv[1:])
