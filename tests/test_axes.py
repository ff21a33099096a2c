# Load axis pre-pass tests

import math
from types import SimpleNamespace

import pytest

from numthreshwave import axes, cells, rc, tables, testbench

TOP = 50e-15
CELL = SimpleNamespace(name="synthetic_inv")
ARC = cells.Arc("A", "Y", "fall", "rise", {})
SLOW_ARC = cells.Arc("B", "Y", "fall", "rise", {})


@pytest.fixture(scope="module")
def setup_():
    return testbench.setup("sky130A")


def resistor_point(ohms, load, shares):
    """An ideal resistor driver: every crossing is -R C ln(1 - V), whatever the slew."""
    crossings = [-ohms * load * math.log(1.0 - share) for share in shares]
    return {"crossings": crossings, "tin": 30e-12, "stop": 30e-12 + 10 * ohms * load, "settled": True,
            "end": 0.0, "begin": 1.8, "supply_charge": 0.0, "load_charge": 0.0, "input_charge": 1e-15,
            "expected_start": 1.8}


def resistor_simulator(setup_, drivers, calls):
    """Gives simulate(points, label) for arcs driven by ideal resistors, drivers being (arc, ohms) pairs."""
    def simulate(wanted, label, limits=None):
        calls.append((label, list(wanted)))
        shares = setup_.shares()
        return {arc.name: {(s, c): resistor_point(ohms, c, shares) for s, c in wanted} for arc, ohms in drivers}
    return simulate


def resistor_data(setup_, drivers, slews, loads):
    simulate = resistor_simulator(setup_, drivers, [])
    return simulate([(s, c) for s in slews for c in loads], "grid")


def limit_by_hand(setup_, ohms):
    """The load at which a resistor driver's falling transition reaches MAX_TRANSITION."""
    header = setup_.header
    low = 1.0 - header["slew_upper_threshold_pct_fall"] / 100.0
    high = 1.0 - header["slew_lower_threshold_pct_fall"] / 100.0
    per_farad = ohms * (math.log(1.0 - low) - math.log(1.0 - high)) / header["slew_derate_from_library"]
    return axes.MAX_TRANSITION / per_farad


def test_axis_reaches_the_largest_transition_first(monkeypatch, setup_):
    calls = []
    monkeypatch.setattr(axes, "REFINE_ROUNDS", 0)
    simulate = resistor_simulator(setup_, [(ARC, 2000.0)], calls)
    slews, loads, data, _history, _runs, solved = axes.refine_pair(simulate, setup_, CELL, "A-Y", [ARC], TOP)
    labels = [label for label, _wanted in calls]
    limit = axes.limit_estimate(setup_, [ARC], slews, loads, data, setup_.shares())
    expected = limit_by_hand(setup_, 2000.0)
    print(f"  blocks {labels}")
    print(f"  max_capacitance {limit * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF, "
          f"axis {loads[0] * 1e15:g} to {loads[-1] * 1e15:.1f} fF, range {solved.text()}")

    # extend for the transition before any extension for the range
    assert labels[1] == "transition extension 1"
    assert labels.index("transition extension 1") < min(
        (labels.index(label) for label in labels if label.startswith("axis extension")), default=len(labels))

    # find max_capacitance on the table, not past it
    assert loads[0] < limit < loads[-1]
    assert limit == pytest.approx(expected, rel=1e-9)
    assert solved.total == pytest.approx(max(limit, axes.GRID_TOTAL), rel=1e-9)


def test_transition_that_never_reaches_the_limit_is_an_error(monkeypatch, setup_):
    monkeypatch.setattr(axes, "REFINE_ROUNDS", 0)
    calls = []

    # saturate the transition at 1 ns, as no real driver would
    def simulate(wanted, label, limits=None):
        calls.append(label)
        shares = setup_.shares()
        found = {}
        for s, c in wanted:
            point = resistor_point(2000.0, min(c, TOP), shares)
            found[(s, c)] = point
        return {ARC.name: found}

    with pytest.raises(axes.AxisError, match="no arc reaches a transition of 1500 ps") as caught:
        axes.refine_pair(simulate, setup_, CELL, "A-Y", [ARC], TOP)
    print(f"  {caught.value}")
    assert [label for label in calls if label.startswith("transition extension")] == [
        f"transition extension {n}" for n in range(1, axes.AXIS_ROUNDS + 1)]


@pytest.mark.parametrize("order", [(ARC, SLOW_ARC), (SLOW_ARC, ARC)])
def test_transition_shortfall_and_limit_take_the_slowest_arc_in_either_order(setup_, order):
    drivers = [(arc, 2000.0 if arc is ARC else 4000.0) for arc in order]
    slews = axes.geometric(*axes.SLEW_RANGE, 3)
    short = axes.geometric(axes.LOAD_BOTTOM, TOP, 4)
    data = resistor_data(setup_, drivers, slews, short)
    needed = axes.transition_shortfall(setup_, list(order), slews, short, data, setup_.shares())
    print(f"  {[arc.name for arc in order]}: shortfall {needed * 1e15:.3f} fF")
    assert needed == pytest.approx(limit_by_hand(setup_, 4000.0), rel=1e-9)

    long = axes.geometric(axes.LOAD_BOTTOM, 2e-12, 6)
    data = resistor_data(setup_, drivers, slews, long)
    limit = axes.limit_estimate(setup_, list(order), slews, long, data, setup_.shares())
    print(f"  limit {limit * 1e15:.3f} fF")
    assert limit == pytest.approx(limit_by_hand(setup_, 4000.0), rel=1e-9)
    assert axes.transition_shortfall(setup_, list(order), slews, long, data, setup_.shares()) is None


def test_worst_shapes_sit_on_the_limits():
    solved = tables.SolvedRange(700e-15, 1400.0, 0.5e-15)
    shapes = axes.worst_shapes(solved)
    for load in shapes:
        print(f"  {load.text}: total {load.total * 1e15:.3f} fF")
        assert load.total == pytest.approx(solved.total, rel=1e-9)
        assert load.resistance == solved.resistance and load.near == pytest.approx(solved.near, rel=1e-9)
        assert solved.passes(load) == []
    assert [load.kind for load in shapes] == ["pi", "ladder"]
    assert shapes[1].sections == axes.LADDER_SECTIONS


@pytest.fixture(scope="module")
def strong(setup_):
    """A 300 ohm resistor driver on an axis long enough for max_capacitance."""
    slews = axes.geometric(*axes.SLEW_RANGE, 3)
    loads = axes.geometric(axes.LOAD_BOTTOM, 5e-12, 10)
    data = resistor_data(setup_, [(ARC, 300.0)], slews, loads)
    total = axes.limit_estimate(setup_, [ARC], slews, loads, data, setup_.shares())
    return slews, loads, data, total


def test_range_takes_the_largest_affordable_resistance(monkeypatch, setup_, strong):
    slews, loads, data, total = strong
    shares = setup_.shares()
    needs = {}
    for ohms in axes.RANGE_RESISTANCES:
        found = axes.axis_shortfall(setup_, [ARC], slews, loads, data, shares, tables.SolvedRange(total, ohms, 0.5e-15),
                                    shapes_only=True)
        needs[ohms] = found[0] / total
    print(f"  total {total * 1e15:.1f} fF, needed tops per total {needs}")
    assert needs[2000.0] > needs[1400.0] > needs[1022.0]

    # just inside and just past each affordable top
    first, second, last = axes.RANGE_RESISTANCES
    for affordable, expected in ((needs[first] * 1.0001, first), (needs[first] * 0.9999, second),
                                 (needs[second] * 0.9999, last), (needs[last] * 0.5, last)):
        monkeypatch.setattr(axes, "AFFORDABLE_TOP", affordable)
        solved, found = axes.choose_range(setup_, [ARC], slews, loads, data, shares, total)
        print(f"  affordable {affordable:.4f} times the total: R {solved.resistance:g} ohm, needs "
              f"{found[0] / total:.4f} times the total")
        assert solved.resistance == expected and solved.total == total and solved.near == axes.LOAD_BOTTOM
        assert found[0] / total == pytest.approx(needs[expected], rel=1e-12)


def test_axis_grows_until_every_case_of_the_range_solves(monkeypatch, setup_):
    calls = []
    monkeypatch.setattr(axes, "REFINE_ROUNDS", 0)
    simulate = resistor_simulator(setup_, [(ARC, 300.0)], calls)
    slews, loads, data, _history, _runs, solved = axes.refine_pair(simulate, setup_, CELL, "A-Y", [ARC], TOP)
    extensions = [label for label, _wanted in calls if label.startswith("axis extension")]
    print(f"  range {solved.text()}, axis top {loads[-1] * 1e15:.1f} fF after {extensions}")
    assert extensions and len(loads) <= axes.MAX_AXIS_POINTS
    assert axes.axis_shortfall(setup_, [ARC], slews, loads, data, setup_.shares(), solved, reach=1.0) is None

    # solve the worst shapes on the final table at the smallest and the largest slew
    table = axes.provisional_table(setup_, CELL.name, ARC, slews, loads, data, setup_.shares())
    for slew in (slews[0], slews[-1]):
        for load in axes.worst_shapes(solved):
            largest = axes.largest_capacitance(table, slew, load)
            print(f"  {slew * 1e12:g} ps on {load.text}: largest Cd,p {largest * 1e15:.1f} fF")
            assert largest <= loads[-1]


def test_case_still_short_after_the_rounds_is_an_error(monkeypatch, setup_, capsys):
    calls = []
    monkeypatch.setattr(axes, "REFINE_ROUNDS", 0)
    monkeypatch.setattr(axes, "AXIS_MARGIN", 1.0001)

    # a needed Cd,p that grows ahead of each extension stands for a load that no axis can hold
    needs = iter(100e-15 * 2.0 ** n for n in range(100))
    monkeypatch.setattr(axes, "axis_shortfall", lambda *args, **kwargs: (next(needs), "a case"))
    with pytest.raises(axes.AxisError, match="on the final table Cd,p reaches") as caught:
        axes.refine_pair(resistor_simulator(setup_, [(ARC, 2000.0)], calls), setup_, CELL, "A-Y", [ARC], TOP)
    print(capsys.readouterr().out)
    print(f"  {caught.value}")
    extensions = [label for label, _wanted in calls if label.startswith("axis extension")]
    assert len(extensions) == axes.AXIS_ROUNDS


def test_shortfall_takes_the_largest_capacitance_in_either_order(monkeypatch, setup_):
    slews = axes.geometric(*axes.SLEW_RANGE, 3)
    loads = axes.geometric(axes.LOAD_BOTTOM, TOP, 10)
    data = resistor_data(setup_, [(ARC, 2000.0)], slews, loads)
    solved = tables.SolvedRange(20e-15, 20.0, 10e-15)
    found = {}
    for order in (("pi:Cn=20f,R=500,Cf=480f", "pi:Cn=100f,R=20,Cf=200f"),
                  ("pi:Cn=100f,R=20,Cf=200f", "pi:Cn=20f,R=500,Cf=480f")):
        monkeypatch.setattr(axes, "AXIS_LOADS", order)
        found[order] = axes.axis_shortfall(setup_, [ARC], slews, loads, data, setup_.shares(), solved)
    print(f"  needed {[(round(v[0] * 1e15, 2), v[1]) for v in found.values()]}")
    first, second = found.values()
    assert first == second and first[0] > 480e-15 and "R=500" in first[1]


def test_extension_continues_the_axis_geometrically():
    loads = axes.geometric(0.5e-15, 100e-15, 10)
    added = axes.extension(loads, 400e-15)
    ratios = [b / a for a, b in zip([loads[-1]] + added, added)]
    print(f"  added {[round(c * 1e15, 1) for c in added]} fF, ratios {[round(r, 3) for r in ratios]}")
    assert added[-1] == pytest.approx(400e-15 * axes.AXIS_MARGIN)
    assert max(ratios) <= loads[-1] / loads[-2] * (1 + 1e-9)
    assert len(loads) + len(added) <= axes.MAX_AXIS_POINTS - 3


def test_cases_cover_every_slew_and_the_axis_loads():
    solved = tables.SolvedRange(600e-15, 2000.0, 0.5e-15)
    slews = axes.geometric(*axes.SLEW_RANGE, 5)
    found = axes.cases(slews, solved)
    print(f"  {len(found)} cases")
    assert len(found) == 2 * len(slews) + len(axes.AXIS_LOADS)
    assert {slew for slew, _load in found} == set(slews) | {axes.AXIS_SLEW}
    assert all(isinstance(load, rc.Load) for _slew, load in found)
