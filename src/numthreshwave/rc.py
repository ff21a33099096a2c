# RC loads and their exact response

import math
import re
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.optimize import brentq

from . import units

MAX_CAPACITANCE = 1e-9

# below this product of a mode's rate and the step, its ramp response is taken from a series
SERIES_LIMIT = 1e-3

# doublings of the settling span when a crossing lies after the source's last point
MAX_DOUBLINGS = 60

_KEYS = {"pi": ("Cn", "R", "Cf"), "ladder": ("Cn", "R", "C", "Cf", "N")}
_UNITS = {"Cn": "f", "R": "ohm", "C": "f", "Cf": "f", "N": ""}
_FIELD = re.compile(r"^\s*([A-Za-z]+)\s*=\s*(\S+)\s*$")


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    """A pi or ladder load: near-end capacitance, total series resistance and wire capacitance, far-end capacitance."""
    kind: str
    near: float
    resistance: float
    wire: float
    far: float
    sections: int

    @property
    def text(self):
        def number(value):
            return f"{value:.6g}"
        if self.kind == "pi":
            return f"pi:Cn={number(self.near * 1e15)}f,R={number(self.resistance)},Cf={number(self.far * 1e15)}f"
        return (f"ladder:Cn={number(self.near * 1e15)}f,R={number(self.resistance)},"
                f"C={number(self.wire * 1e15)}f,Cf={number(self.far * 1e15)}f,N={self.sections}")

    @property
    def total(self):
        return self.near + self.wire + self.far

    @property
    def shape(self):
        """The netlist shape that ngspice loops over by alter: lumped, or the number of sections."""
        return "lumped" if self.lumped else f"n{self.sections}"

    @property
    def lumped(self):
        return self.resistance == 0.0 or (self.kind == "pi" and self.far == 0.0)

    def node_capacitances(self):
        """Gives the near-end capacitance and that of each further node, nearest first."""
        if self.lumped:
            return self.total, []
        share = self.wire / self.sections
        near = self.near + share / 2
        inner = [share] * (self.sections - 1)
        return near, inner + [self.far + share / 2]

    def resistors(self):
        return [] if self.lumped else [self.resistance / self.sections] * self.sections

    @cached_property
    def network(self):
        near, caps = self.node_capacitances()
        return Network(near, self.resistors(), caps)

    def __str__(self):
        return self.text


def parse_load(text):
    """Reads 'pi:Cn=20f,R=500,Cf=480f' or 'ladder:Cn=..,R=..,C=..,Cf=..,N=..'."""
    kind, colon, rest = str(text).partition(":")
    kind = kind.strip().lower()
    if not colon or kind not in _KEYS:
        raise LoadError(f"load {text!r}: expected pi:Cn=..,R=..,Cf=.. or ladder:Cn=..,R=..,C=..,Cf=..,N=..")
    wanted = _KEYS[kind]
    values = {}
    for item in rest.split(","):
        match = _FIELD.match(item)
        if not match:
            raise LoadError(f"load {text!r}: cannot read {item.strip()!r} as NAME=VALUE")
        name, value = match.groups()
        key = next((k for k in wanted if k.lower() == name.lower()), None)
        if key is None:
            raise LoadError(f"load {text!r}: {name} is not a value of a {kind} load ({', '.join(wanted)})")
        if key in values:
            raise LoadError(f"load {text!r}: {key} is given twice")
        try:
            values[key] = units.parse(value, _UNITS[key])
        except units.UnitError as error:
            raise LoadError(f"load {text!r}: {key}: {error}") from None
    missing = [key for key in wanted if key not in values]
    if missing:
        raise LoadError(f"load {text!r}: missing {', '.join(missing)}")
    for key, value in values.items():
        if not np.isfinite(value) or value < 0:
            raise LoadError(f"load {text!r}: {key} must be a finite value of zero or more, not {value:g}")

        # read a bare number as SI, but refuse a capacitance that can only be a missing prefix
        if _UNITS[key] == "f" and value > MAX_CAPACITANCE:
            raise LoadError(f"load {text!r}: {key} = {value:g} F is no wire load; give a prefix, such as 20f")
    sections = 1
    if kind == "ladder":
        if values["N"] != int(values["N"]) or values["N"] < 1:
            raise LoadError(f"load {text!r}: N must be a whole number of sections, 1 or more")
        sections = int(values["N"])
        if values["C"] == 0 and values["R"] > 0:
            raise LoadError(f"load {text!r}: a ladder needs C above zero; write a line without C as a pi load")
    if values["Cn"] + values.get("C", 0.0) + values["Cf"] <= 0:
        raise LoadError(f"load {text!r}: the load has no capacitance")
    return Load(kind, values["Cn"], values["R"], values.get("C", 0.0), values["Cf"], sections)


class Network:
    """An RC chain whose node 0 is driven by an ideal voltage source.

    Node k (k = 1..n) has capacitance caps[k-1] to ground and resistor resistors[k-1] to node k-1.
    The far end is node n, or node 0 when the chain has no resistor. Each segment of a
    piecewise-linear source is solved exactly in the chain's modes: C^-1/2 G C^-1/2 is
    symmetric, so its eigenvectors give real decaying modes, and a ramp's response in each
    mode has a closed form.
    """

    def __init__(self, near, resistors, caps):
        if len(resistors) != len(caps):
            raise LoadError("a network needs one capacitance per resistor")
        if any(c <= 0 for c in caps) or any(r <= 0 for r in resistors):
            raise LoadError("every node past the near end needs a resistance and a capacitance above zero")
        self.near = float(near)
        self.resistors = np.array(resistors, dtype=float)
        self.caps = np.array(caps, dtype=float)
        self.size = len(caps)
        n = self.size

        # conductance matrix of the free nodes and their coupling to the source
        conductance = np.zeros((n, n))
        coupling = np.zeros(n)
        for k, resistor in enumerate(resistors):
            g = 1.0 / resistor
            conductance[k, k] += g
            if k == 0:
                coupling[0] += g
            else:
                conductance[k - 1, k - 1] += g
                conductance[k, k - 1] -= g
                conductance[k - 1, k] -= g
        # split the chain into modes
        root = np.sqrt(self.caps)
        rates, vectors = np.linalg.eigh(conductance / root[:, None] / root[None, :])
        self.rates = rates
        self.to_nodes = vectors / root[:, None]
        self.to_modes = vectors.T * root[None, :]
        self.drive = self.to_modes @ (coupling / self.caps)
        self.single_rate = float(rates[0]) if n == 1 else None

    @property
    def total(self):
        return self.near + float(self.caps.sum())

    def rest(self, volts=0.0):
        return np.full(self.size, float(volts))

    def step(self, state, start, end, duration):
        """Gives the node voltages after the source moves linearly from start to end over duration."""
        if self.size == 0:
            return state.copy()
        if duration <= 0:
            raise LoadError(f"a source segment of {duration:.3g} s has no length")
        slope = (end - start) / duration

        # take a single node in scalars, which is several times faster for the pi loads
        if self.size == 1:
            x = self.single_rate * duration
            second = (0.5 * (1 - x / 3 * (1 - x / 4 * (1 - x / 5))) if x < SERIES_LIMIT
                      else (x + math.expm1(-x)) / (x * x))
            return np.array([math.exp(-x) * float(state[0]) - start * math.expm1(-x)
                             + slope * self.single_rate * duration * duration * second])

        # decay each mode and add its response to the ramp
        x = self.rates * duration
        decay = np.exp(-x)
        first = -np.expm1(-x) / self.rates
        small = x < SERIES_LIMIT
        safe = np.where(small, 1.0, x)
        second = duration ** 2 * np.where(small, 0.5 * (1 - x / 3 * (1 - x / 4 * (1 - x / 5))),
                                          (x + np.expm1(-x)) / safe ** 2)
        modes = decay * (self.to_modes @ state) + self.drive * (start * first + slope * second)
        return self.to_nodes @ modes

    def charge(self, state, start, end, duration):
        """Gives the charge that the source delivers over one segment, and the node voltages at its end.

        The network has no resistor to ground, so every coulomb from the source ends up on a
        capacitor and the charge is exact whenever the states are.
        """
        after = self.step(state, start, end, duration)
        delivered = self.near * (end - start) + float(self.caps @ (after - state))
        return delivered, after

    def far(self, state, source):
        return float(state[-1]) if self.size else float(source)

    def response(self, times, volts, state=None):
        """Gives the node voltages at every breakpoint of a piecewise-linear source."""
        times = np.asarray(times, dtype=float)
        volts = np.asarray(volts, dtype=float)
        states = [self.rest(volts[0]) if state is None else np.asarray(state, dtype=float)]
        for k in range(1, len(times)):
            states.append(self.step(states[-1], volts[k - 1], volts[k], times[k] - times[k - 1]))
        return states

    def far_crossing(self, times, volts, level, state=None):
        """Finds the first time at which the far end reaches level, by root finding on the exact solution.

        After the source's last point it holds its last value, and the search goes on by
        doubling spans of the slowest time constant.
        """
        times = np.asarray(times, dtype=float)
        volts = np.asarray(volts, dtype=float)
        rising = volts[-1] > volts[0]
        states = self.response(times, volts, state)

        def past(value):
            return value >= level if rising else value <= level

        def solve(begin, head, v0, v1, span):
            def gap(tau):
                inside = v0 + (v1 - v0) * tau / span
                return self.far(self.step(head, v0, inside, tau) if tau > 0 else head, inside) - level
            return begin + brentq(gap, 0.0, span, xtol=1e-18, rtol=1e-12, maxiter=200)

        if past(self.far(states[0], volts[0])):
            return float(times[0])
        for k in range(len(times) - 1):
            if past(self.far(states[k + 1], volts[k + 1])):
                return float(solve(times[k], states[k], volts[k], volts[k + 1], times[k + 1] - times[k]))

        # hold the last value and search further
        if (volts[-1] - level) * (1 if rising else -1) < 0:
            raise LoadError(f"the source ends at {volts[-1]:.4g}, short of the level {level:.4g}")
        head, begin, span = states[-1], float(times[-1]), self.elmore()
        for _ in range(MAX_DOUBLINGS):
            after = self.step(head, volts[-1], volts[-1], span)
            if past(self.far(after, volts[-1])):
                return float(solve(begin, head, volts[-1], volts[-1], span))
            head, begin = after, begin + span
            span *= 2.0
        raise LoadError(f"the far end does not reach {level:.4g} within {MAX_DOUBLINGS} doublings")

    def elmore(self):
        """Gives the Elmore delay of the far end, the span that a search past the source starts from."""
        if not self.size:
            return 1e-15
        downstream = np.cumsum(self.caps[::-1])[::-1]
        return float(np.sum(self.resistors * downstream))
