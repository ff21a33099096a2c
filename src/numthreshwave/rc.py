# RC loads and their exact response

import math
import re
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from . import units

MAX_CAPACITANCE = 1e-9

# below this product of a mode's rate and the step, its ramp response is taken from a series
SERIES_LIMIT = 1e-3

# The integral of a ramp's response cancels as the cube of the rate times the step, so its
# series runs to a larger product, with enough terms to stay exact there.
INTEGRAL_SERIES_LIMIT = 0.1
INTEGRAL_SERIES_TERMS = 12

# doublings of the settling span when a crossing lies after the source's last point
MAX_DOUBLINGS = 60

# probes of each segment when looking for a coupled line's first crossing
PROBES = 16

# sets of near-end conductances whose modes a coupled network keeps
MODE_CACHE = 64

_KEYS = {"pi": ("Cn", "R", "Cf"), "ladder": ("Cn", "R", "C", "Cf", "N"),
         "coupled": ("N", "R", "C", "Cn", "Cf", "Cc", "aN", "aR", "aC", "aCn", "aCf")}
_REQUIRED = {"coupled": ("N", "R", "C", "Cn", "Cf", "Cc")}
_UNITS = {"Cn": "f", "R": "ohm", "C": "f", "Cf": "f", "N": "", "Cc": "f",
          "aN": "", "aR": "ohm", "aC": "f", "aCn": "f", "aCf": "f"}
_FORMS = "pi:Cn=..,R=..,Cf=.., ladder:Cn=..,R=..,C=..,Cf=..,N=.. or coupled:N=..,R=..,C=..,Cn=..,Cf=..,Cc=.."
LINES = ("victim", "aggressor")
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


@dataclass(frozen=True)
class CoupledLoad:
    """Two lines of the same number of sections, victim and aggressor, tied node by node by a coupling capacitance."""
    victim: Load
    aggressor: Load
    coupling: float

    kind = "coupled"

    @property
    def sections(self):
        return self.victim.sections

    @property
    def text(self):
        def number(value):
            return f"{value:.6g}"

        def femto(value):
            return f"{number(value * 1e15)}f"

        victim, aggressor = self.victim, self.aggressor
        fields = [f"N={self.sections}", f"R={number(victim.resistance)}", f"C={femto(victim.wire)}",
                  f"Cn={femto(victim.near)}", f"Cf={femto(victim.far)}", f"Cc={femto(self.coupling)}"]

        # write only the aggressor values that differ from the victim's
        for key, mine, theirs, write in (("aR", aggressor.resistance, victim.resistance, number),
                                         ("aC", aggressor.wire, victim.wire, femto),
                                         ("aCn", aggressor.near, victim.near, femto),
                                         ("aCf", aggressor.far, victim.far, femto)):
            if mine != theirs:
                fields.append(f"{key}={write(mine)}")
        return "coupled:" + ",".join(fields)

    def coupling_capacitances(self):
        """Gives the coupling capacitance between each pair of nodes, near ends first."""
        share = self.coupling / self.sections
        return [share / 2] + [share] * (self.sections - 1) + [share / 2]

    @cached_property
    def network(self):
        return CoupledNetwork(self.victim.network, self.aggressor.network, self.coupling_capacitances())

    def __str__(self):
        return self.text


def parse_load(text, coupled=False):
    """Reads 'pi:Cn=20f,R=500,Cf=480f', 'ladder:Cn=..,R=..,C=..,Cf=..,N=..' or, with coupled, a coupled load.

    A coupled load such as 'coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f' may give the
    aggressor's own values as aR, aC, aCn and aCf, each the victim's where not given.
    """
    kind, colon, rest = str(text).partition(":")
    kind = kind.strip().lower()
    if not colon or kind not in _KEYS:
        raise LoadError(f"load {text!r}: expected {_FORMS}")

    # keep coupled lines away from the single-line methods, which cannot solve them
    if kind == "coupled" and not coupled:
        raise LoadError(f"load {text!r}: a coupled load needs a victim and an aggressor; give a pi or ladder load here")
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
    missing = [key for key in _REQUIRED.get(kind, wanted) if key not in values]
    if missing:
        raise LoadError(f"load {text!r}: missing {', '.join(missing)}")
    for key, value in values.items():
        if not np.isfinite(value) or value < 0:
            raise LoadError(f"load {text!r}: {key} must be a finite value of zero or more, not {value:g}")

        # read a bare number as SI, but refuse a capacitance that can only be a missing prefix
        if _UNITS[key] == "f" and value > MAX_CAPACITANCE:
            raise LoadError(f"load {text!r}: {key} = {value:g} F is no wire load; give a prefix, such as 20f")
    if kind == "coupled":
        return _coupled(text, values)
    sections = 1
    if kind == "ladder":
        sections = _sections(text, values["N"], "N")
        if values["C"] == 0 and values["R"] > 0:
            raise LoadError(f"load {text!r}: a ladder needs C above zero; write a line without C as a pi load")
    if values["Cn"] + values.get("C", 0.0) + values["Cf"] <= 0:
        raise LoadError(f"load {text!r}: the load has no capacitance")
    return Load(kind, values["Cn"], values["R"], values.get("C", 0.0), values["Cf"], sections)


def _sections(text, value, key):
    if value != int(value) or value < 1:
        raise LoadError(f"load {text!r}: {key} must be a whole number of sections, 1 or more")
    return int(value)


def _coupled(text, values):
    sections = _sections(text, values["N"], "N")
    if "aN" in values and _sections(text, values["aN"], "aN") != sections:
        raise LoadError(f"load {text!r}: aN = {values['aN']:g} differs from N = {sections}, "
                        f"and both lines of a coupled load need the same number of sections")

    # take each aggressor value from the victim where it is not given
    lines = []
    for prefix in ("", "a"):
        line = {key: values.get(prefix + key, values[key]) for key in ("R", "C", "Cn", "Cf")}
        name = LINES[len(lines)]
        for key in ("R", "C"):
            if line[key] == 0:
                raise LoadError(f"load {text!r}: the {name} line needs {prefix}{key} above zero")
        lines.append(Load("ladder", line["Cn"], line["R"], line["C"], line["Cf"], sections))
    return CoupledLoad(lines[0], lines[1], values["Cc"])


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


def _series(x, order, terms):
    """Sums (-x)^j / (j + order)! for j below terms, by Horner's rule."""
    value = np.full_like(x, 1.0 / math.factorial(terms - 1 + order))
    for j in range(terms - 2, -1, -1):
        value = 1.0 / math.factorial(j + order) - x * value
    return value


def ramp_factors(x):
    """Gives the factors of a mode's response to a constant, to a ramp and to the ramp's integral.

    For x = rate * step they are (1 - e^-x) / x, (x - 1 + e^-x) / x^2 and
    (x^2 / 2 - x + 1 - e^-x) / x^3, each taken from its series where x is small or zero.
    """
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < SERIES_LIMIT
    wide = np.abs(x) < INTEGRAL_SERIES_LIMIT
    closed = np.where(small, 1.0, x)
    first = np.where(small, 1 - x / 2 * (1 - x / 3 * (1 - x / 4 * (1 - x / 5))), -np.expm1(-closed) / closed)
    second = np.where(small, 0.5 * (1 - x / 3 * (1 - x / 4 * (1 - x / 5))),
                      (closed + np.expm1(-closed)) / closed ** 2)
    closed = np.where(wide, 1.0, x)
    third = np.where(wide, _series(x, 3, INTEGRAL_SERIES_TERMS),
                     (closed * closed / 2 - closed - np.expm1(-closed)) / closed ** 3)
    return first, second, third


@dataclass(frozen=True)
class Modes:
    """The free nodes of a coupled network in the modes of C dx/dt = -G x + B u, with V^T C V = 1."""
    free: np.ndarray
    rates: np.ndarray
    to_nodes: np.ndarray
    to_modes: np.ndarray
    drive: np.ndarray


class CoupledNetwork:
    """Two RC chains of the same length whose node k is tied to the other's node k by a coupling capacitance.

    A state holds every node, the victim's 0..n and then the aggressor's 0..n. The near ends
    are either ideal voltage sources, or free nodes each driven through a conductance from a
    source voltage. Each segment of linear sources is solved exactly in the modes of the
    symmetric pencil (G, C) of the free nodes.
    """

    def __init__(self, victim, aggressor, couplings):
        if victim.size != aggressor.size or victim.size == 0:
            raise LoadError("coupled lines need the same number of sections, 1 or more")
        couplings = np.array(couplings, dtype=float)
        if couplings.shape != (victim.size + 1,):
            raise LoadError(f"coupled lines of {victim.size} sections need {victim.size + 1} coupling capacitances")
        if not np.all(np.isfinite(couplings)) or np.any(couplings < 0):
            raise LoadError("every coupling capacitance must be finite and zero or more")
        self.lines = (victim, aggressor)
        self.couplings = couplings
        self.sections = victim.size
        n = self.sections
        self.nodes = 2 * (n + 1)
        self.near_nodes = np.array([0, n + 1])
        self.far_nodes = np.array([n, 2 * n + 1])

        # stamp both chains
        capacitance = np.zeros((self.nodes, self.nodes))
        conductance = np.zeros((self.nodes, self.nodes))
        for line, offset in zip(self.lines, self.near_nodes):
            grounded = np.concatenate([[line.near], line.caps])
            capacitance[offset:offset + n + 1, offset:offset + n + 1] += np.diag(grounded)
            for k, resistor in enumerate(line.resistors):
                _stamp(conductance, offset + k, offset + k + 1, 1.0 / resistor)

        # stamp the coupling between node pairs
        for k, coupling in enumerate(couplings):
            _stamp(capacitance, k, n + 1 + k, coupling)
        self.capacitance = capacitance
        self.conductance = conductance

        # split the nodes past the ideal sources into modes
        free = np.setdiff1d(np.arange(self.nodes), self.near_nodes)
        self.ideal = self._modes(free, conductance[np.ix_(free, free)], -conductance[np.ix_(free, self.near_nodes)])
        self._driven = {}

    def _modes(self, free, conductance, drive):
        capacitance = self.capacitance[np.ix_(free, free)]
        rates, vectors = eigh(conductance, capacitance)

        # Round-off leaves the rate of a floating mode a little off zero, either way. Set a
        # negative one to zero so that no mode grows.
        rates = np.maximum(rates, 0.0)
        return Modes(free, rates, vectors, vectors.T @ capacitance, vectors.T @ drive)

    def driven(self, conductances):
        """Gives the modes with both near ends free, each tied by its conductance to its source."""
        key = tuple(float(g) for g in conductances)
        if len(key) != 2 or not all(math.isfinite(g) and g >= 0 for g in key):
            raise LoadError(f"near-end conductances {conductances!r} must be two finite values of zero or more")
        if key not in self._driven:
            if len(self._driven) >= MODE_CACHE:
                self._driven.pop(next(iter(self._driven)))
            conductance = self.conductance.copy()
            drive = np.zeros((self.nodes, 2))
            for k, (node, g) in enumerate(zip(self.near_nodes, key)):
                conductance[node, node] += g
                drive[node, k] = g
            self._driven[key] = self._modes(np.arange(self.nodes), conductance, drive)
        return self._driven[key]

    def rest(self, victim=0.0, aggressor=0.0):
        """Gives the state with every node of each line at that line's voltage."""
        return np.repeat([float(victim), float(aggressor)], self.sections + 1)

    def far(self, state, line):
        return float(state[self.far_nodes[_line_index(line)]])

    def _solve(self, modes, state, starts, ends, duration, integrate=False):
        """Moves the state over one segment of linear sources, and gives the integral of every node if asked."""
        if duration <= 0:
            raise LoadError(f"a source segment of {duration:.3g} s has no length")
        state = np.asarray(state, dtype=float)
        if state.shape != (self.nodes,):
            raise LoadError(f"a state of the coupled lines holds {self.nodes} nodes, not {state.shape}")
        starts = np.asarray(starts, dtype=float)
        ends = np.asarray(ends, dtype=float)
        slope = (ends - starts) / duration

        # decay each mode and add its response to both ramps
        x = modes.rates * duration
        first, second, third = ramp_factors(x)
        head = modes.to_modes @ state[modes.free]
        constant = modes.drive @ starts
        ramp = modes.drive @ slope
        after = state.copy()
        after[modes.free] = modes.to_nodes @ (np.exp(-x) * head + duration * first * constant
                                              + duration ** 2 * second * ramp)
        ideal = modes is self.ideal
        if ideal:
            after[self.near_nodes] = ends
        if not integrate:
            return after

        # integrate every node over the segment
        area = np.zeros(self.nodes)
        area[modes.free] = modes.to_nodes @ (duration * first * head + duration ** 2 * second * constant
                                             + duration ** 3 * third * ramp)
        if ideal:
            area[self.near_nodes] = duration * (starts + ends) / 2
        return after, area

    def step(self, state, starts, ends, duration):
        """Gives the node voltages after both near ends move linearly, (victim, aggressor), from starts to ends."""
        return self._solve(self.ideal, state, starts, ends, duration)

    def step_through(self, state, conductances, starts, ends, duration):
        """Gives the node voltages after a segment with each near end free and driven through its conductance.

        Each source moves linearly from its start to its end; conductances, starts and ends
        are each (victim, aggressor).
        """
        return self._solve(self.driven(conductances), state, starts, ends, duration)

    def advance(self, state, starts, ends, duration, conductances=None):
        """Steps with ideal near ends, or through the near-end conductances where they are given."""
        if conductances is None:
            return self.step(state, starts, ends, duration)
        return self.step_through(state, conductances, starts, ends, duration)

    def charge(self, state, starts, ends, duration, conductances=None):
        """Gives the charge that each source delivers over one segment, (victim, aggressor), and the state at its end.

        The charge is the integral of each source's current, taken in closed form from the
        modes. It owes nothing to the stored charge, so their balance checks the solution.
        """
        if conductances is None:
            after, area = self._solve(self.ideal, state, starts, ends, duration, integrate=True)
            change = after - np.asarray(state, dtype=float)
            near = self.near_nodes
            delivered = self.capacitance[near] @ change + self.conductance[near] @ area
            return delivered, after
        after, area = self._solve(self.driven(conductances), state, starts, ends, duration, integrate=True)
        sources = duration * (np.asarray(starts, dtype=float) + np.asarray(ends, dtype=float)) / 2
        delivered = np.array([float(g) for g in conductances]) * (sources - area[self.near_nodes])
        return delivered, after

    def stored(self, state):
        """Gives the charge on the plates of each line's capacitors, (victim, aggressor)."""
        charges = self.capacitance @ np.asarray(state, dtype=float)
        n = self.sections + 1
        return np.array([charges[:n].sum(), charges[n:].sum()])

    def response(self, times, victim, aggressor, state=None, conductances=None):
        """Gives the node voltages at every breakpoint of two piecewise-linear sources on one time axis."""
        times = np.asarray(times, dtype=float)
        volts = np.column_stack([victim, aggressor]).astype(float)
        if volts.shape != (len(times), 2):
            raise LoadError("each source needs one voltage for every time")
        states = [self.rest(*volts[0]) if state is None else np.asarray(state, dtype=float)]
        for k in range(1, len(times)):
            states.append(self.advance(states[-1], volts[k - 1], volts[k], times[k] - times[k - 1], conductances))
        return states

    def far_crossing(self, line, times, victim, aggressor, level, state=None, conductances=None, rising=None):
        """Finds the first time at which one line's far end reaches level, by root finding on the exact solution.

        The direction is that of the line's own source unless rising is given. Each segment is
        probed at PROBES points, so a far end that the other line pushes across the level and
        back within a segment is still found. After the last point both sources hold, and the
        search goes on by doubling spans of the slowest time constant.
        """
        index = _line_index(line)
        times = np.asarray(times, dtype=float)
        volts = np.column_stack([victim, aggressor]).astype(float)
        own = volts[:, index]
        if rising is None:
            if own[-1] == own[0]:
                raise LoadError(f"the {LINES[index]}'s source ends where it starts, so say whether it rises or falls")
            rising = bool(own[-1] > own[0])
        sign = 1.0 if rising else -1.0
        node = self.far_nodes[index]
        states = self.response(times, volts[:, 0], volts[:, 1], state, conductances)

        def gap(head, starts, slope, tau):
            if tau <= 0:
                return sign * (head[node] - level)
            return sign * (self.advance(head, starts, starts + slope * tau, tau, conductances)[node] - level)

        def search(begin, head, starts, ends, span):
            slope = (ends - starts) / span
            before = 0.0
            for probe in range(1, PROBES + 1):
                tau = span * probe / PROBES
                if gap(head, starts, slope, tau) >= 0:
                    found = brentq(lambda t: gap(head, starts, slope, t), before, tau,
                                   xtol=1e-18, rtol=1e-12, maxiter=200)
                    return begin + found
                before = tau
            return None

        if gap(states[0], volts[0], 0.0, 0.0) >= 0:
            return float(times[0])
        for k in range(len(times) - 1):
            found = search(times[k], states[k], volts[k], volts[k + 1], times[k + 1] - times[k])
            if found is not None:
                return float(found)

        # hold both sources and search further
        if sign * (own[-1] - level) < 0:
            raise LoadError(f"the {LINES[index]}'s source ends at {own[-1]:.4g}, short of the level {level:.4g}")
        rates = self.ideal.rates if conductances is None else self.driven(conductances).rates
        slowest = rates[rates > rates.max() * 1e-12]
        head, begin, span = states[-1], float(times[-1]), 1.0 / float(slowest.min())
        for _ in range(MAX_DOUBLINGS):
            found = search(begin, head, volts[-1], volts[-1], span)
            if found is not None:
                return float(found)
            head = self.advance(head, volts[-1], volts[-1], span, conductances)
            begin += span
            span *= 2.0
        raise LoadError(f"the {LINES[index]}'s far end does not reach {level:.4g} within {MAX_DOUBLINGS} doublings")


def _stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def _line_index(line):
    if line in (0, 1):
        return int(line)
    if line not in LINES:
        raise LoadError(f"line {line!r} is neither of {', '.join(LINES)}")
    return LINES.index(line)


def merge_sources(victim, aggressor):
    """Puts two piecewise-linear sources, each (times, volts), on the union of their breakpoints.

    Each holds its first value before its first point and its last after its last.
    """
    times = np.union1d(np.asarray(victim[0], dtype=float), np.asarray(aggressor[0], dtype=float))
    return times, np.interp(times, *victim), np.interp(times, *aggressor)
