# Cell ports, functions and arcs

import itertools
import re
from dataclasses import dataclass, field
from functools import lru_cache

from . import kits


_ARC_SPEC = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*):([A-Za-z_][A-Za-z0-9_]*):(rise|fall)\s*$")


class CellError(ValueError):
    pass


def parse_arc(text):
    """Reads 'A:Y:fall' into input pin, output pin and output edge."""
    match = _ARC_SPEC.match(str(text))
    if not match:
        raise CellError(f"arc {text!r}: expected INPUT:OUTPUT:rise or INPUT:OUTPUT:fall, such as A:Y:fall")
    return match.groups()


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list
    text: str

    def devices(self):
        """Yields (drain, gate, source, bulk) for each transistor instance."""
        for line in self.lines:
            words = line.split()
            if words and words[0][0] in "XxMm" and len(words) >= 6:
                yield [word.upper() for word in words[1:5]]


@lru_cache(maxsize=None)
def _netlist_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return tuple(lines)


def read_subckt(kit, cell, netlist=None):
    """Takes the cell's subcircuit from the kit netlist, as it stands there."""
    path = netlist or kit.path(kit.netlist)
    lines = _netlist_lines(str(path))
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if body is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = [line]
            continue
        if body is not None:
            body.append(line)
            if words[0].lower() == ".ends":
                break
    if body is None:
        raise CellError(f"cell {cell!r} is not in the {kit.library} netlist {path}")
    header = body[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    return Subckt(cell, ports, body[1:-1], "\n".join(body) + "\n")


@dataclass
class Arc:
    """One timing arc: an input edge that makes an output edge under one side state."""
    input: str
    output: str
    output_edge: str
    input_edge: str
    side: dict

    @property
    def key(self):
        return f"{self.input}-{self.output}-{self.output_edge}"

    @property
    def when(self):
        return when_text(self.side)

    @property
    def name(self):
        state = "".join(f"_{pin}{value}" for pin, value in sorted(self.side.items()))
        return f"{self.key}{state}"


@dataclass
class Cell:
    kit: str
    name: str
    ports: list
    supplies: dict
    inputs: list
    outputs: list
    subckt: Subckt
    truth: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)

    def vectors(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def function(self, output):
        return sum_of_products(self.inputs, {vec: row[output] for vec, row in self.truth.items()})

    def arcs(self):
        return list_arcs(self.inputs, self.outputs, self.truth)


def classify(kit, subckt):
    """Splits the ports into supplies, inputs (gates only) and outputs (a drain or source)."""
    supplies = {port: kit.supplies[port] for port in subckt.ports if port in kit.supplies}
    gates, channels = set(), set()
    for drain, gate, source, _bulk in subckt.devices():
        gates.add(gate)
        channels.update((drain, source))
    inputs, outputs = [], []
    for port in subckt.ports:
        if port in supplies:
            continue
        if port.upper() in channels:
            outputs.append(port)
        elif port.upper() in gates:
            inputs.append(port)
        else:
            raise CellError(f"port {port} of {subckt.name} reaches no transistor")
    if not outputs:
        raise CellError(f"{subckt.name} has no output port")
    missing = [role for role in ("primary_power", "primary_ground") if role not in supplies.values()]
    if missing:
        raise CellError(f"{subckt.name} has no {', '.join(missing)} port")
    return supplies, inputs, outputs


def load(kit_name, cell_name, netlist=None):
    kit = kits.get(kit_name)
    subckt = read_subckt(kit, kit.cell_name(cell_name), netlist)
    supplies, inputs, outputs = classify(kit, subckt)
    return Cell(kit.name, subckt.name, subckt.ports, supplies, inputs, outputs, subckt)


def vector_key(vector):
    return tuple(sorted(vector.items()))


def logic_level(volts, vdd, where):
    """Reads a settled node as 0 or 1; anything more than 10 % from both rails is an error."""
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    raise CellError(f"{where} settles at {volts:.3f} V, between the rails (VDD {vdd} V)")


def when_text(side):
    return "&".join(pin if value else f"!{pin}" for pin, value in sorted(side.items()))


def list_arcs(inputs, outputs, truth):
    """Finds, for each input and output, the side states in which the output follows the input."""
    arcs = []
    for output in outputs:
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = truth[vector_key({**side, pin: 0})][output]
                high = truth[vector_key({**side, pin: 1})][output]
                if low == high:
                    continue
                positive = high == 1
                for output_edge in ("rise", "fall"):
                    if positive:
                        input_edge = output_edge
                    else:
                        input_edge = "fall" if output_edge == "rise" else "rise"
                    arcs.append(Arc(pin, output, output_edge, input_edge, side))
    return arcs


def timing_sense(arcs):
    """Gives Liberty's timing_sense for the arcs of one pin pair."""
    senses = {arc.input_edge == arc.output_edge for arc in arcs}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def _implicants(ones):
    """Lists the prime implicants of a function given by its true minterms (Quine-McCluskey)."""
    terms = {tuple(bits) for bits in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        ordered = sorted(terms)
        for first, second in itertools.combinations(ordered, 2):
            differ = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return primes


def sum_of_products(names, table):
    """Writes a truth table as a minimal sum of products in Liberty syntax."""
    ones = [tuple(str(value) for _pin, value in key) for key, out in table.items() if out]
    order = [pin for pin, _value in sorted(next(iter(table)))]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    primes = sorted(_implicants(ones))

    # choose the smallest cover, fewest literals on a tie
    def covers(prime, minterm):
        return all(p == "-" or p == m for p, m in zip(prime, minterm))

    best = None
    for size in range(1, len(primes) + 1):
        for choice in itertools.combinations(primes, size):
            if all(any(covers(p, m) for p in choice) for m in ones):
                literals = sum(ch != "-" for p in choice for ch in p)
                if best is None or literals < best[0]:
                    best = (literals, choice)
        if best:
            break

    products = []
    for prime in sorted(best[1], key=lambda p: [bit == "-" for bit in p]):
        literals = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(order, prime) if bit != "-"]
        products.append(literals[0] if len(literals) == 1 else "(" + "&".join(literals) + ")")
    return " | ".join(products)
