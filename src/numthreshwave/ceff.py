# Single effective capacitance

import numpy as np

from . import metrics

MAX_ITERATIONS = 50
TOLERANCE = 1e-3
MATCH_SHARE = 0.5


class CeffError(ValueError):
    pass


def ramp_of(table, slew, capacitance):
    """Gives the start and full duration of the NLDM ramp at one load: through the delay point, with the table's transition."""
    thresholds = table.thresholds
    delay = table.delay(slew, capacitance)
    transition = table.transition(slew, capacitance)
    full = transition * thresholds["derate"] / (thresholds["slew_high"] - thresholds["slew_low"])
    return delay - thresholds["output"] * full, full


def effective(table, slew, load, tolerance=TOLERANCE, limit=MAX_ITERATIONS):
    """Iterates Ceff: the charge that the ramp delivers up to half the swing, over half the swing.

    Starts at the load's total capacitance, or at the axis top when the total lies past it.
    Gives Ceff and the number of iterations taken.
    """
    network = load.network
    capacitance = min(load.total, float(table.loads[-1]))
    for iteration in range(1, limit + 1):
        _start, full = ramp_of(table, slew, capacitance)
        charge, _after = network.charge(network.rest(), 0.0, MATCH_SHARE, MATCH_SHARE * full)
        updated = charge / MATCH_SHARE
        if abs(updated - capacitance) < tolerance * capacitance:
            return updated, iteration
        capacitance = updated
    raise CeffError(f"Ceff did not settle within {limit} iterations on {load.text} "
                    f"(last {capacitance * 1e15:.3f} fF)")


def drive(table, slew, load):
    """Gives the near-end ramp of the single-Ceff method as a metrics.Waveform, with Ceff in its details."""
    if not slew > 0:
        raise CeffError(f"the input slew must be above zero, not {slew:g} s")
    capacitance, iterations = effective(table, slew, load)
    start, full = ramp_of(table, slew, capacitance)
    return metrics.Waveform(np.array([start, start + full]), np.array([0.0, 1.0]), load, table.output_edge,
                            table.thresholds, "Ceff", {"ceff": capacitance, "iterations": iterations})
