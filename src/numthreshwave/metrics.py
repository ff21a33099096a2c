# Gate delay, near-end slew and wire delay

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FIGURES = ("gate_delay", "near_end_slew", "wire_delay")
LABELS = {"gate_delay": "gate delay", "near_end_slew": "near-end slew", "wire_delay": "wire delay"}
SPEC = Path(__file__).resolve().parents[2] / "spec" / "accuracy.toml"

# Slew classes of the held-out loads, by name and slew between the library's thresholds
SLEW_CLASSES = (("20p", 20e-12), ("200p", 200e-12), ("500p", 500e-12), ("1.5n", 1.5e-9))


class MetricsError(ValueError):
    pass


@dataclass
class Figures:
    gate_delay: float
    near_end_slew: float
    wire_delay: float

    def get(self, name):
        return getattr(self, name)


def figures(near_crossing, far_crossing, thresholds):
    """Measures the three figures from crossing functions that take a share of the swing and give seconds.

    Times count from the input's crossing of its threshold, so the gate delay is the near
    end's crossing of the output threshold.
    """
    output = thresholds["output"]
    gate = near_crossing(output)
    slew = (near_crossing(thresholds["slew_high"]) - near_crossing(thresholds["slew_low"])) / thresholds["derate"]
    return Figures(gate, slew, far_crossing(output) - gate)


@dataclass
class Waveform:
    """A near-end waveform, piecewise linear in shares of the swing from the starting rail, on an RC load."""
    times: np.ndarray
    shares: np.ndarray
    load: object
    edge: str
    thresholds: dict
    method: str = ""
    details: dict = field(default_factory=dict)

    def near_crossing(self, share):
        if not self.shares[0] <= share <= self.shares[-1]:
            raise MetricsError(f"share {share} lies outside the near-end waveform [{self.shares[0]}, {self.shares[-1]}]")
        return float(np.interp(share, self.shares, self.times))

    def far_crossing(self, share):
        return self.load.network.far_crossing(self.times, self.shares, share)

    def figures(self):
        return figures(self.near_crossing, self.far_crossing, self.thresholds)

    def volts(self, vdd):
        """Gives the near end in volts, for plots and playback."""
        shares = np.asarray(self.shares)
        return shares * vdd if self.edge == "rise" else (1.0 - shares) * vdd


def slew_class(slew):
    """Names the slew class nearest to a slew on a log scale; a tie goes to the faster class."""
    if not slew > 0:
        raise MetricsError(f"slew {slew!r} must be above zero to have a slew class")
    return min(SLEW_CLASSES, key=lambda item: (abs(np.log(slew / item[1])), item[1]))[0]


def load_bounds(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise MetricsError(f"no accuracy bounds at {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def bound(bounds, group, figure):
    try:
        entry = bounds[group][figure]
    except KeyError:
        raise MetricsError(f"the accuracy bounds have no [{group}.{figure}]") from None
    return float(entry.get("pct", 0.0)), float(entry.get("ps", 0.0))


def allowed(reference, pct, ps):
    """Gives the allowed error: pct of the reference, or ps where that is larger."""
    return max(abs(reference) * pct / 100.0, ps * 1e-12)


def within(value, reference, pct, ps):
    return abs(value - reference) <= allowed(reference, pct, ps)
