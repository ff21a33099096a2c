# Table current source driver

import numpy as np
from scipy.optimize import brentq

from . import metrics, mvtm

MAX_DOUBLINGS = 60
TIME_TOLERANCE = 1e-17


class CurrentError(ValueError):
    pass


class Family:
    """The table's curves at one input slew, with the load of the curve through each threshold crossing.

    T(V_k, C) is linear in C between axis loads and rises with C, so its inverse at each
    threshold is a lookup on the same axis. A time past either end of the axis takes that
    end's load, and the clamp is counted.
    """

    def __init__(self, driver, where):
        self.driver = driver
        self.grid = driver.grid
        self.loads = np.asarray(driver.loads, dtype=float)
        steps = np.diff(self.grid, axis=0)
        if np.any(steps <= 0):
            j, k = (int(index) for index in np.argwhere(steps <= 0)[0])
            raise CurrentError(f"{where}: the crossing of threshold {k} does not rise with the load between "
                               f"{self.loads[j] * 1e15:.3g} and {self.loads[j + 1] * 1e15:.3g} fF, so no curve "
                               f"of the table passes through a given time")
        spans = np.diff(self.grid, axis=1)
        if np.any(spans <= 0):
            j, k = (int(index) for index in np.argwhere(spans <= 0)[0])
            raise CurrentError(f"{where}: the crossings of thresholds {k} and {k + 1} are not in order at "
                               f"{self.loads[j] * 1e15:.3g} fF")
        self.clamps = {"bottom": 0, "top": 0}

    def load_at(self, k, time):
        """Gives the load whose curve crosses threshold k at the time, clamped to the load axis."""
        column = self.grid[:, k]
        if time < column[0]:
            self.clamps["bottom"] += 1
            return float(self.loads[0])
        if time > column[-1]:
            self.clamps["top"] += 1
            return float(self.loads[-1])
        return float(np.interp(time, column, self.loads))

    def current(self, k, load, output):
        """Gives the current of interval k on the curve of one load, in swing shares times farads a second."""
        rise = self.driver.shares[k + 1] - self.driver.shares[k]
        return (load + output) * rise / self.driver.span(k, load)


def check_output(output):
    if output is None:
        raise CurrentError("the table has no output capacitance C_o, so the table current source cannot run")
    if not np.isfinite(output) or output <= 0:
        raise CurrentError(f"the output capacitance C_o must be above zero, not {output * 1e15:g} fF")
    return float(output)


def step(family, network, k, begin, state, output, loads):
    """Solves one threshold interval: the charge into the load and C_o against the mean of the two currents."""
    shares = family.driver.shares
    low, high = float(shares[k]), float(shares[k + 1])
    rise = high - low
    start_load = family.load_at(k, begin)
    start = family.current(k, start_load, output)

    # keep each span's charge, because the bracket search and the root finder revisit spans
    known = {}

    def balance(span):
        if span not in known:
            charge = network.charge(state, low, high, span)[0]
            end = family.current(k, family.load_at(k + 1, begin + span), output)
            known[span] = charge + output * rise - span * (start + end) / 2
        return known[span]

    # bracket the duration from the table's span at the starting curve
    guess = family.driver.span(k, start_load)
    lower, upper = guess, guess
    for _ in range(MAX_DOUBLINGS):
        if balance(lower) >= 0:
            break
        lower /= 2.0
    else:
        raise CurrentError(f"the step from {low:.3g} to {high:.3g} of the swing has no short duration that "
                           f"leaves charge to deliver")
    for _ in range(MAX_DOUBLINGS):
        if balance(upper) < 0:
            break
        upper *= 2.0
    else:
        raise CurrentError(f"the step from {low:.3g} to {high:.3g} of the swing takes no duration up to "
                           f"{upper:.3g} s that delivers its charge")
    span = brentq(balance, lower, upper, xtol=TIME_TOLERANCE, rtol=1e-12)
    loads.append(start_load)
    return begin + span, network.step(state, low, high, span)


def drive(table, ramp, load, output=None):
    """Computes the near-end waveform of one arc by the table current source, from MVTM's first step.

    output is C_o in farads, taken from the table when not given. Gives a metrics.Waveform
    whose details hold the starting curve's load of every interval, the clamp counts, and the
    first threshold's crossing with the RC state there, where the source takes over.
    """
    if not ramp > 0:
        raise CurrentError(f"the input slew must be above zero, not {ramp:g} s")
    output = check_output(table.output_capacitance if output is None else output)
    driver = mvtm.Driver(table, ramp)
    family = Family(driver, f"{table.cell} {table.name}")
    network = load.network

    # start at the first threshold where MVTM's first step puts it
    start, time, _capacitance, state = mvtm.first_step(driver, network)
    times, loads = [start, time], []
    first = (time, state)

    # step one threshold interval at a time
    for k in range(len(driver.shares) - 1):
        time, state = step(family, network, k, time, state, output, loads)
        times.append(time)

    return mvtm.waveform(driver, times, table, load, "current source",
                         {"loads": np.array(loads), "clamps": dict(family.clamps), "output_capacitance": output,
                          "start": first[0], "start_state": first[1]})
