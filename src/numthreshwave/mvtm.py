# Voltage-stepping driver solve

import bisect

import numpy as np
from scipy.optimize import brentq

from . import metrics, tables

MAX_DOUBLINGS = 60
TIME_TOLERANCE = 1e-17


# a load this close past an axis end counts as the end, to absorb the root finder's tolerance
EDGE_SHARE = 1e-6


class SolveError(ValueError):
    """A step that cannot be solved; past_top holds the Cd,p that ran past the load axis, if that was the cause."""

    def __init__(self, message, past_top=None):
        super().__init__(message)
        self.past_top = past_top


class Driver:
    """The crossing times T(V, C) of one arc at one input slew: linear in load and between thresholds."""

    def __init__(self, table, slew):
        index, weight = tables.locate(table.slews, slew, "slew")
        self.grid = (1 - weight) * table.times[index] + weight * table.times[index + 1]
        self.loads = table.loads
        self.shares = table.shares
        self.bottom = float(table.loads[0])
        self.top = float(table.loads[-1])

        # keep plain lists for the lookups, which run thousands of times a solve
        self._axis = [float(load) for load in table.loads]
        self._rows = self.grid.tolist()

    def time(self, k, load):
        """Gives the crossing of threshold k at a load inside the axis."""
        if self.top < load <= self.top * (1 + EDGE_SHARE):
            load = self.top
        elif self.bottom * (1 - EDGE_SHARE) <= load < self.bottom:
            load = self.bottom
        axis = self._axis
        if not axis[0] <= load <= axis[-1]:
            j, w = tables.locate(self.loads, load, "load")
        else:
            j = min(bisect.bisect_right(axis, load) - 1, len(axis) - 2)
            w = (load - axis[j]) / (axis[j + 1] - axis[j])
        return (1 - w) * self._rows[j][k] + w * self._rows[j + 1][k]

    def span(self, k, load):
        """Gives the time from threshold k to threshold k + 1 at one load."""
        return self.time(k + 1, load) - self.time(k, load)


def _describe(low, high):
    return f"the step from {low:.3g} to {high:.3g} of the swing"


def first_step(driver, network):
    """Solves the step from the starting rail to the first threshold in Cd,p.

    The table holds no crossing of the rail itself, so the start time is the linear
    back-extrapolation from the first two thresholds at the same Cd,p.
    """
    first, second = driver.shares[0], driver.shares[1]

    def timing(load):
        t1, t2 = driver.time(0, load), driver.time(1, load)
        if t2 <= t1:
            raise SolveError(f"the table's crossings of {first:.3g} and {second:.3g} are not in order at "
                             f"{load * 1e15:.2f} fF")
        return t1 - (t2 - t1) * first / (second - first), t1

    def gap(load):
        start, end = timing(load)
        charge, _after = network.charge(network.rest(), 0.0, first, end - start)
        return charge / first - load

    low, high = gap(driver.bottom), gap(driver.top)
    if low < 0:
        raise SolveError(f"{_describe(0.0, first)}: Cd,p {(low + driver.bottom) * 1e15:.3f} fF lies below "
                         f"{driver.bottom * 1e15:.3f} fF, the bottom of the load axis")
    if high > 0:
        raise SolveError(f"{_describe(0.0, first)}: Cd,p {(high + driver.top) * 1e15:.1f} fF lies above "
                         f"{driver.top * 1e15:.1f} fF, the top of the load axis", high + driver.top)
    load = driver.bottom if low == 0 else brentq(gap, driver.bottom, driver.top, xtol=1e-21, rtol=1e-12)
    start, end = timing(load)
    state = network.step(network.rest(), 0.0, first, end - start)
    return start, end, load, state


def next_step(driver, network, k, begin, state):
    """Solves t - T_p = T(V_p+1, Cd,p(t)) - T(V_p, Cd,p(t)) for the step from threshold k to k + 1."""
    low_share, high_share = driver.shares[k], driver.shares[k + 1]
    rise = high_share - low_share
    where = _describe(low_share, high_share)

    # keep each span's charge, because the bracket search and the root finder revisit spans
    known = {}

    def capacitance(span):
        if span not in known:
            known[span] = network.charge(state, low_share, high_share, span)[0] / rise
        return known[span]

    def gap(span):
        return span - driver.span(k, capacitance(span))

    shortest = driver.span(k, driver.bottom)
    if shortest <= 0:
        raise SolveError(f"{where}: the table's crossings are not in order at {driver.bottom * 1e15:.2f} fF")

    # find where Cd,p enters the load axis
    lower = shortest * 1e-6
    if capacitance(lower) < driver.bottom:
        entry = lower
        for _ in range(MAX_DOUBLINGS):
            if capacitance(entry) >= driver.bottom:
                break
            entry *= 2.0
        else:
            raise SolveError(f"{where}: Cd,p stays below {driver.bottom * 1e15:.3f} fF, the bottom of the load axis")
        lower = brentq(lambda span: capacitance(span) - driver.bottom, entry / 2, entry, xtol=TIME_TOLERANCE)
        if gap(lower) >= 0:
            raise SolveError(f"{where}: Cd,p lies between {network.near * 1e15:.3f} fF and "
                             f"{driver.bottom * 1e15:.3f} fF, the bottom of the load axis")

    # double the span until the step has time enough, staying inside the axis
    upper = max(shortest, lower * 2)
    for _ in range(MAX_DOUBLINGS):
        value = capacitance(upper)
        if value > driver.top:
            edge = brentq(lambda span: capacitance(span) - driver.top, lower, upper, xtol=TIME_TOLERANCE)
            if gap(edge) > 0:
                upper = edge
                break
            raise SolveError(f"{where}: Cd,p reaches {value * 1e15:.1f} fF, past {driver.top * 1e15:.1f} fF, "
                             f"the top of the load axis, before the step is solved", value)
        if gap(upper) > 0:
            break
        lower, upper = upper, upper * 2.0
    else:
        raise SolveError(f"{where}: no span up to {upper:.3g} s solves the step (Cd,p {value * 1e15:.1f} fF)")

    span = brentq(gap, lower, upper, xtol=TIME_TOLERANCE, rtol=1e-12)
    load = capacitance(span)
    return begin + span, load, network.step(state, low_share, high_share, span)


def drive(table, ramp, load):
    """Computes the near-end waveform of one arc at input slew 'ramp' (seconds) on an RC load.

    Gives a metrics.Waveform whose times count from the input crossing, with the Cd,p of
    every step in its details.
    """
    if not ramp > 0:
        raise SolveError(f"the input slew must be above zero, not {ramp:g} s")
    driver = Driver(table, ramp)
    network = load.network

    # step from the rail to the first threshold
    start, time, capacitance, state = first_step(driver, network)
    times, loads = [start, time], [capacitance]

    # step along the remaining thresholds
    for k in range(len(driver.shares) - 1):
        time, capacitance, state = next_step(driver, network, k, time, state)
        times.append(time)
        loads.append(capacitance)

    return waveform(driver, times, table, load, "MVTM", {"capacitances": np.array(loads)})


def waveform(driver, times, table, load, method, details):
    """Joins the rail and the threshold crossings into a waveform, the last slope continued up to the rail."""
    shares = [0.0] + [float(share) for share in driver.shares]
    slope = (shares[-1] - shares[-2]) / (times[-1] - times[-2])
    times = times + [times[-1] + (1.0 - shares[-1]) / slope]
    shares.append(1.0)
    return metrics.Waveform(np.array(times), np.array(shares), load, table.output_edge, table.thresholds, method,
                            details)
