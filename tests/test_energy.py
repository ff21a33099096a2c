# Internal energy against a hand calculation

import contextlib
import math
import re

import pytest

from numthreshwave import cells, characterise, decks, spice, tables, testbench

SLEW = 5e-12
SMALL = 0.5e-15
LARGE = {"ihp-sg13g2": 500e-15, "sky130A": 250e-15}

# Stop-time guesses, as 20 % to 80 % transition per farad at 5 ps, rounded down from the
# measured values (IHP 2008 and 1491, sky130 5268). A low guess costs a retry with a longer tail.
DRIVES = {("ihp-sg13g2", "rise"): 2.0e3, ("ihp-sg13g2", "fall"): 1.4e3, ("sky130A", "rise"): 5.0e3}

# The hand calculation reads the same printed values as characterise, so only float rounding
# separates them. 1e-9 sits far below the smallest mistake checked below, swapped leakage
# states on sky130 at 3.7e-6 of the figure.
HAND = 1e-9

CASES = [("ihp-sg13g2", "rise"), ("ihp-sg13g2", "fall"), ("sky130A", "rise")]


class Bench:
    """Runs each kit's inv_2 in one session and each arc and load once, keeping the raw values of every block."""

    def __init__(self, runs, stack):
        self.runs = runs
        self.stack = stack
        self.setups, self.cells, self.sessions, self.points = {}, {}, {}, {}

    def cell(self, kit_name):
        if kit_name not in self.cells:
            print(f"{kit_name}: function and leakage of inv_2", flush=True)
            self.setups[kit_name] = testbench.setup(kit_name)
            cell = cells.load(kit_name, "inv_2")
            session = self.stack.enter_context(testbench.open_session(self.setups[kit_name], cell))
            testbench.run_function(session, self.setups[kit_name], cell)
            self.cells[kit_name], self.sessions[kit_name] = cell, session
        return self.setups[kit_name], self.cells[kit_name]

    def arc(self, kit_name, edge):
        _setup, cell = self.cell(kit_name)
        return next(arc for arc in cell.arcs() if arc.output_edge == edge)

    def point(self, kit_name, edge, load):
        key = (kit_name, edge, load)
        if key not in self.points:
            setup_, cell = self.cell(kit_name)
            arc = self.arc(kit_name, edge)
            drive = DRIVES.get((kit_name, edge), 20e3) if load == LARGE[kit_name] else 20e3
            print(f"{kit_name}: {arc.name} at {SLEW * 1e12:g} ps, {load * 1e15:g} fF", flush=True)
            found = characterise.run_points(self.sessions[kit_name], setup_, cell, [(arc, [(SLEW, load)])],
                                            f"{cell.name} {arc.name}", {arc.name: drive})
            self.points[key] = (found[arc.name][(SLEW, load)], self.runs[-1])
        return self.points[key]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Points the runner at a fresh build folder and records the values of every run."""
    runs = []
    original = spice.Session.run

    def record(session, block, use_cache=True):
        values = original(session, block, use_cache)
        runs.append(values)
        return values

    with pytest.MonkeyPatch.context() as patch, contextlib.ExitStack() as stack:
        patch.setattr(spice, "BUILD", tmp_path_factory.mktemp("build"))
        patch.setitem(spice._WORKER, "index", 0)
        patch.setattr(spice.Session, "run", record)
        yield Bench(runs, stack)


def close(value, reference, rel):
    return abs(value - reference) <= rel * abs(reference)


def states(cell, arc):
    """Gives the leakage before and after the edge, with the states found from the truth table."""
    start = 0 if arc.output_edge == "rise" else 1
    found = {}
    for vector in cell.vectors():
        if all(vector[pin] == value for pin, value in arc.side.items()):
            key = cells.vector_key(vector)
            found["before" if cell.truth[key][arc.output] == start else "after"] = key
    return cell.leakage[found["before"]], cell.leakage[found["after"]]


def hand_energy(raw, vdd, edge, load, leak_before, leak_after, subtract=None):
    """Supply charge times VDD, less the load's received charge on a rising output, less the window's leakage."""
    supply = -raw["m0_q"] * vdd
    if subtract is None:
        subtract = load * vdd * (raw["m0_ve"] - raw["m0_vb"]) if edge == "rise" else 0.0
    leakage = leak_before * raw["m0_tin"] + leak_after * (raw["m0_te"] - raw["m0_tin"])
    return supply - subtract - leakage


def reported(setup_, cell, arc, load, point):
    """Takes the energy that the table file would hold, through build_document and its unit."""
    result = {"input": arc.input, "output": arc.output, "slews": [SLEW], "loads": [load],
              "arc_objects": [arc], "points": [{(SLEW, load): point}], "history": []}
    functions = {output: cell.function(output) for output in cell.outputs}

    # stand in for the output pin's limits, which a one-point table cannot give
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "max_capacitance", lambda *args: load)
        patch.setattr(characterise, "output_range", lambda *args: tables.SolvedRange(load, 1.0, load))
        # stand in for the input capacitances too, which this energy case does not measure
        caps = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs}
        document = characterise.build_document(setup_, cell, functions, [result], caps, setup_.shares(), caps, {})
    return document["pairs"][0]["arcs"][0]["energy"][0][0] * tables.SCALE[document["units"]["energy"]]


def internal(bench, kit_name, edge, load):
    setup_, cell = bench.cell(kit_name)
    arc = bench.arc(kit_name, edge)
    point, _raw = bench.point(kit_name, edge, load)
    return characterise.energy(point, setup_, cell, arc, *states(cell, arc))


@pytest.mark.parametrize("kit_name,edge", CASES)
def test_energy_matches_hand_calculation(bench, kit_name, edge):
    setup_, cell = bench.cell(kit_name)
    arc = bench.arc(kit_name, edge)
    load = LARGE[kit_name]
    point, raw = bench.point(kit_name, edge, load)
    vdd = setup_.vdd
    leak_before, leak_after = states(cell, arc)

    # compare the product's figures with the hand calculation
    hand = hand_energy(raw, vdd, edge, load, leak_before, leak_after)
    direct = characterise.energy(point, setup_, cell, arc, leak_before, leak_after)
    written = reported(setup_, cell, arc, load, point)
    print(f"{kit_name} {arc.name} {load * 1e15:g} fF: hand {hand * 1e15:.5f} fJ, energy() {direct * 1e15:.5f} fJ, "
          f"document {written * 1e15:.5f} fJ, supply {-raw['m0_q'] * vdd * 1e15:.4f} fJ")
    assert close(direct, hand, HAND)
    assert close(written, hand, HAND)

    # show that the wrong formulas land outside the tolerance
    if edge == "rise":
        wrong = {"full C*VDD^2": hand_energy(raw, vdd, edge, load, leak_before, leak_after, load * vdd * vdd)}
    else:
        literal = load * vdd * (raw["m0_ve"] - raw["m0_vb"])
        wrong = {"C*VDD*dv on the fall": hand_energy(raw, vdd, edge, load, leak_before, leak_after, literal)}
    wrong["leakage states swapped"] = hand_energy(raw, vdd, edge, load, leak_after, leak_before)
    for label, value in wrong.items():
        print(f"  {label}: {value * 1e15:.5f} fJ, off by {abs(value - hand) / abs(hand):.2e} of the figure")
        assert not close(value, hand, HAND)


@pytest.mark.parametrize("kit_name,edge", CASES)
def test_output_settled_at_window_end(bench, kit_name, edge):
    setup_, _cell = bench.cell(kit_name)
    point, raw = bench.point(kit_name, edge, LARGE[kit_name])
    target = setup_.vdd if edge == "rise" else 0.0
    miss = abs(raw["m0_ve"] - target) / setup_.vdd
    print(f"{kit_name} {edge}: output {raw['m0_ve']:.7g} V at {raw['m0_te'] * 1e9:.3f} ns, {miss:.1e} of VDD from the rail")
    assert point["settled"]
    assert miss <= characterise.SETTLE_SHARE


@pytest.mark.parametrize("kit_name", ["ihp-sg13g2", "sky130A"])
def test_rising_energy_is_positive_and_small(bench, kit_name):
    setup_, _cell = bench.cell(kit_name)
    load = LARGE[kit_name]
    full = load * setup_.vdd ** 2
    rise = internal(bench, kit_name, "rise", load)
    print(f"{kit_name} rise at {load * 1e15:g} fF: {rise * 1e15:.4f} fJ, {rise / full:.2%} of C*VDD^2 ({full * 1e15:.1f} fJ)")

    # Measured 1.17 % (IHP) and 1.36 % (sky130) of C*VDD^2. A missing load subtraction adds 100 %,
    # and the falling figure in its place is negative.
    assert 0.0 < rise < 0.05 * full


def test_falling_energy_is_far_below_load_energy(bench):
    kit_name = "ihp-sg13g2"
    setup_, _cell = bench.cell(kit_name)
    load = LARGE[kit_name]
    full = load * setup_.vdd ** 2
    fall = internal(bench, kit_name, "fall", load)
    print(f"{kit_name} fall at {load * 1e15:g} fF: {fall * 1e15:.4f} fJ, {fall / full:.3%} of C*VDD^2")

    # The rising input pushes charge back into the supply through the PMOS gate, so the falling
    # figure is slightly negative (-0.23 % of C*VDD^2 measured) and only the sum with the rise is
    # positive. A C*VDD^2 added or subtracted on the fall moves it by 100 %.
    assert -0.01 * full < fall < 0.0


def test_sum_at_large_load_tracks_small_load(bench):
    kit_name = "ihp-sg13g2"
    large = internal(bench, kit_name, "rise", LARGE[kit_name]) + internal(bench, kit_name, "fall", LARGE[kit_name])
    small = internal(bench, kit_name, "rise", SMALL) + internal(bench, kit_name, "fall", SMALL)
    print(f"{kit_name} rise plus fall: {large * 1e15:.4f} fJ at {LARGE[kit_name] * 1e15:g} fF, "
          f"{small * 1e15:.4f} fJ at {SMALL * 1e15:g} fF, ratio {large / small:.3f}")

    # The load's C*VDD^2 at 0.5 fF is 0.72 fJ, so the small-load sum barely depends on the load
    # subtraction. The large-load sum measured 1.35 times it. A doubled or halved large-load sum
    # (2.7, 0.68) falls outside 0.8 to 1.6, and the 7.2 fJ bias of a 99 % window makes it negative.
    assert 0.8 < large / small < 1.6


def test_window_ending_at_99_percent_keeps_energy(bench):
    kit_name, edge = "ihp-sg13g2", "rise"
    setup_, cell = bench.cell(kit_name)
    arc = bench.arc(kit_name, edge)
    load = LARGE[kit_name]
    vdd = setup_.vdd
    shares = setup_.shares()
    point, _raw = bench.point(kit_name, edge, load)
    leak_before, leak_after = states(cell, arc)
    settled = characterise.energy(point, setup_, cell, arc, leak_before, leak_after)

    # stop where the exponential tail reaches 99 %
    tail = (point["crossings"][-1] - point["crossings"][shares.index(0.9)]) / math.log(5.0)
    stop = point["tin"] + point["crossings"][-1] + tail * math.log(2.0)
    ramp = setup_.ramp(SLEW, arc.input_edge)
    text, expect, _names, stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold(arc.input_edge))],
        [[(SLEW, load, ramp)]], shares, testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    text = re.sub(r"^set stopv = .*$", f"set stopv = {decks.number(stop)}", text, count=1, flags=re.MULTILINE)
    values = bench.sessions[kit_name].run(spice.Block(text, expect, stops, f"{cell.name} {arc.name} short window"))
    short = characterise.parse_point(values, "m0", setup_, arc, load, shares)
    cut = characterise.energy(short, setup_, cell, arc, leak_before, leak_after)
    full = hand_energy(values, vdd, edge, load, leak_before, leak_after, load * vdd * vdd)
    print(f"{kit_name} {arc.name}: window to {short['end'] / vdd:.4f} of VDD gives {cut * 1e15:.4f} fJ, "
          f"settled {settled * 1e15:.4f} fJ, full C*VDD^2 subtracted {full * 1e15:.4f} fJ")
    assert 0.985 < short["end"] / vdd < 0.995
    assert not short["settled"]

    # After 99 % nearly all the supply's charge goes to the load, so the received-charge
    # subtraction keeps the figure (0.43 % lower measured). Subtracting the full C*VDD^2 loses 84 %.
    assert close(cut, settled, 0.02)
    assert not close(full, settled, 0.5)
