# Axis refinement tests

import math
from types import SimpleNamespace

import numpy as np
import pytest

from numthreshwave import axes, cells, testbench

TOP = 50e-15
KINK = 80e-12
CELL = SimpleNamespace(name="synthetic_inv")
ARC = cells.Arc("A", "Y", "fall", "rise", {})


@pytest.fixture(scope="module")
def setup_():
    return testbench.setup("sky130A")


def point(delay, transition, shares):
    """A parsed point whose crossings are a straight edge through the delay with the given transition."""
    crossings = [delay + (share - 0.5) / 0.6 * transition for share in shares]
    return {"crossings": crossings, "tin": 30e-12, "stop": 30e-12 + delay + 5 * transition, "settled": True,
            "end": 0.0, "begin": 1.8, "supply_charge": 0.0, "load_charge": 0.0, "input_charge": 1e-15,
            "expected_start": 1.8}


def synthetic(setup_, delay, transition, calls):
    def simulate(wanted, label, limits=None):
        calls.append(list(wanted))
        shares = setup_.shares()
        return {ARC.name: {(s, c): point(delay(s, c), transition(s, c), shares) for s, c in wanted}}
    return simulate


def kinked(amplitude):
    """Delay linear in load with a kink in slew at 80 ps; transition plane in both."""
    def delay(slew, load):
        return 20e-12 + 1e3 * load + amplitude * max(0.0, slew - KINK)
    return delay


def plane_transition(slew, load):
    """Passes the largest transition inside the first load axis, so the axis keeps its top."""
    return 15e-12 + 0.5 * slew + 20e3 * load


def wavy_delay(slew, load):
    return (100e-12 + 30e-12 * math.sin(9 * math.log(slew / 5e-12))
            + 30e-12 * math.sin(11 * math.log(load / 0.5e-15)))


def refine(monkeypatch, setup_, delay, transition=plane_transition):
    calls = []

    # keep the load axis where the grid put it; the axis pre-pass has tests of its own
    monkeypatch.setattr(axes, "axis_shortfall", lambda *args, **kwargs: None)
    slews, loads, data, history, runs, _solved = axes.refine_pair(synthetic(setup_, delay, transition, calls),
                                                                  setup_, CELL, "A-Y", [ARC], TOP)
    print(f"{len(slews)} slews x {len(loads)} loads after {len(calls)} simulation calls")
    for entry in history:
        print(f"  round {entry['round']}: {entry['slews']}x{entry['loads']}, {entry['centres_checked']} centres "
              f"checked, {entry['cells_missed']} cells missed, worst {entry['worst_ratio']:.2f}")
    return slews, loads, history, calls


def bent_interval():
    first = axes.geometric(*axes.SLEW_RANGE, axes.SLEW_POINTS)
    index = int(np.searchsorted(first, KINK)) - 1
    return first[index], first[index + 1]


@pytest.mark.parametrize("rounds", [1, axes.REFINE_ROUNDS])
def test_kink_in_slew_adds_slews_inside_it(monkeypatch, setup_, rounds):
    monkeypatch.setattr(axes, "REFINE_ROUNDS", rounds)
    first_slews = axes.geometric(*axes.SLEW_RANGE, axes.SLEW_POINTS)
    first_loads = axes.geometric(axes.LOAD_BOTTOM, TOP, axes.LOAD_POINTS)
    slews, loads, history, _calls = refine(monkeypatch, setup_, kinked(1.0))
    low, high = bent_interval()
    added = [s for s in slews if s not in first_slews]
    print(f"added slews {[f'{s * 1e12:.1f} ps' for s in added]}, bent interval {low * 1e12:.1f} to {high * 1e12:.1f} ps")

    # check where points went
    assert added and all(low < s < high for s in added)
    assert loads == first_loads

    # check that the rounds stopped at the limit, with a final check after the last one
    numbered = [entry["round"] for entry in history if entry["round"] != "final"]
    assert numbered == list(range(1, rounds + 1))
    assert history[-1]["round"] == "final"
    assert len(added) == rounds


def test_refinement_stops_inside_the_bound(monkeypatch, setup_):
    slews, loads, history, _calls = refine(monkeypatch, setup_, kinked(0.12))
    low, high = bent_interval()
    assert len(slews) == axes.SLEW_POINTS + 1
    assert any(low < s < high for s in slews)
    assert [entry["round"] for entry in history] == [1, 2, "final"]
    assert history[0]["cells_missed"] > 0
    assert history[-1]["cells_missed"] == 0
    assert history[-1]["worst_ratio"] <= 1.0

    # the final check covers every centre, the rounds only the bent ones
    everything = (len(slews) - 1) * (len(loads) - 1)
    assert history[-1]["centres_checked"] == everything
    assert 0 < history[0]["centres_checked"] < everything


def test_refinement_keeps_axes_within_limit(monkeypatch, setup_):
    slews, loads, history, _calls = refine(monkeypatch, setup_, wavy_delay)
    assert len(slews) <= axes.MAX_AXIS_POINTS
    assert len(loads) <= axes.MAX_AXIS_POINTS
    assert max(len(slews), len(loads)) == axes.MAX_AXIS_POINTS
    assert len([e for e in history if e["round"] != "final"]) <= axes.REFINE_ROUNDS
    assert slews == sorted(set(slews)) and loads == sorted(set(loads))


def test_allowed_is_larger_of_percent_and_picosecond():
    for reference, bound in ((200e-12, 5e-12), (-200e-12, 5e-12), (40e-12, 1e-12), (20e-12, 1e-12), (0.0, 1e-12)):
        print(f"reference {reference * 1e12:g} ps: bound {axes.allowed(reference) * 1e12:g} ps")
        assert axes.allowed(reference) == pytest.approx(bound, rel=1e-12)


def centre_case(setup_, corner, centre, figure):
    """One grid cell with equal corners and a centre that differs in delay or transition only."""
    slews, loads = [10e-12, 30e-12], [1e-15, 3e-15]
    shares = setup_.shares()
    values = {(s, c): (corner, 20e-12) for s in slews for c in loads}
    values[(20e-12, 2e-15)] = (centre, 20e-12)
    if figure == "transition":
        values = {key: (60e-12, value[0]) for key, value in values.items()}
    data = {ARC.name: {key: point(*value, shares) for key, value in values.items()}}
    return axes.centre_errors(setup_, [ARC], slews, loads, data, shares)


@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("corner, regime", [(200e-12, "percent"), (20e-12, "picosecond")])
@pytest.mark.parametrize("share_of_bound, missed", [(1.01, True), (0.99, False)])
def test_centre_error_at_the_bound(setup_, figure, corner, regime, share_of_bound, missed):
    if regime == "percent":
        centre = corner / (1 + share_of_bound * axes.REFINE_PCT / 100)
    else:
        centre = corner - share_of_bound * axes.REFINE_PS * 1e-12
    misses, worst = centre_case(setup_, corner, centre, figure)
    print(f"{figure}, {regime}: corners {corner * 1e12:g} ps, centre {centre * 1e12:.4f} ps, "
          f"worst {worst:.4f} of the bound, {len(misses)} missed")
    assert worst == pytest.approx(share_of_bound, rel=1e-6)
    assert bool(misses) == missed


def test_bilinear_by_hand():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    grid = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [7.0, 11.0, 19.0]]

    # weights 0.25 in slew and 0.7 in load, last interval of both
    last = 0.75 * 0.3 * 5.0 + 0.25 * 0.3 * 11.0 + 0.75 * 0.7 * 8.0 + 0.25 * 0.7 * 19.0
    assert axes.bilinear(slews, loads, grid, 2.5, 41.0) == pytest.approx(last, rel=1e-12)

    # weights 0.5 in slew and 0.2 in load, first interval of both
    first = 0.5 * 0.8 * 1.0 + 0.5 * 0.8 * 3.0 + 0.5 * 0.2 * 2.0 + 0.5 * 0.2 * 5.0
    assert axes.bilinear(slews, loads, grid, 1.5, 12.0) == pytest.approx(first, rel=1e-12)

    # grid points, the top corner among them
    for i, j in ((0, 0), (1, 2), (2, 2), (2, 0)):
        assert axes.bilinear(slews, loads, grid, slews[i], loads[j]) == pytest.approx(grid[i][j], rel=1e-12)


def test_curvature_of_line_and_parabola():
    axis = [0.0, 1.0, 3.0, 4.0]
    parabola = [x * x for x in axis]
    line = [3 * x + 1 for x in axis]
    for index, expected in ((0, 0.25), (1, 1.0), (2, 0.25)):
        found = axes.curvature(parabola, axis, index)
        print(f"interval {index}: parabola {found:.6g}, line {axes.curvature(line, axis, index):.3g}")
        assert found == pytest.approx(expected, rel=1e-9)
        assert axes.curvature(line, axis, index) == pytest.approx(0.0, abs=1e-12)


def test_choose_points_follows_the_bend(setup_):
    slews, loads = [10e-12, 20e-12, 40e-12], [1e-15, 2e-15, 4e-15, 8e-15]
    shares = setup_.shares()

    def data_for(delay):
        return {ARC.name: {(s, c): point(delay(s, c), 20e-12, shares) for s in slews for c in loads}}

    # bend in load only
    bent_load = data_for(lambda s, c: 20e-12 + 0.5 * s + 5e-12 * (c / 1e-15) ** 2)
    added = axes.choose_points(setup_, [(1, 1, ARC, axes.delay_of, 2.0)], slews, loads, bent_load, shares)
    print(f"bend in load: adds slews {added[0]}, loads {added[1]}")
    assert added == ([], [pytest.approx(3e-15, rel=1e-12)])

    # bend in slew only
    bent_slew = data_for(lambda s, c: 20e-12 + 1e3 * c + 1e10 * s ** 2)
    added = axes.choose_points(setup_, [(1, 1, ARC, axes.delay_of, 2.0)], slews, loads, bent_slew, shares)
    print(f"bend in slew: adds slews {added[0]}, loads {added[1]}")
    assert added == ([pytest.approx(30e-12, rel=1e-12)], [])


def test_choose_points_takes_the_worst_cell_when_an_axis_is_nearly_full(setup_, monkeypatch):
    slews = [10e-12, 20e-12, 40e-12]
    loads = [1e-15, 2e-15, 4e-15, 8e-15]
    shares = setup_.shares()
    data = {ARC.name: {(s, c): point(20e-12 + 5e-12 * (c / 1e-15) ** 2, 20e-12, shares)
                       for s in slews for c in loads}}

    # leave room for one load point only
    monkeypatch.setattr(axes, "MAX_AXIS_POINTS", len(loads) + 1)

    # rank two load intervals by their errors, in both orders
    for first, second, expected in ((2.0, 1.5, 1.5e-15), (1.5, 2.0, 3e-15)):
        misses = [(0, 0, ARC, axes.delay_of, first), (0, 1, ARC, axes.delay_of, second)]
        added = axes.choose_points(setup_, misses, slews, loads, data, shares)
        print(f"ratios {first} and {second}: adds loads {added[1]}")
        assert added[1] == [pytest.approx(expected, rel=1e-12)]


def test_choose_points_keeps_room_for_later_rounds(setup_):
    slews = [10e-12, 20e-12, 40e-12]
    loads = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15]
    shares = setup_.shares()
    data = {ARC.name: {(s, c): point(20e-12 + 5e-12 * (c / 1e-15) ** 2, 20e-12, shares)
                       for s in slews for c in loads}}
    misses = [(0, j, ARC, axes.delay_of, 1.0 + j) for j in range(len(loads) - 1)]

    # share the load room among the rounds left, the worst intervals first
    room = axes.MAX_AXIS_POINTS - len(loads)
    for rounds_left, count in ((1, min(room, 5)), (2, min(5, -(-room // 2))), (3, min(5, -(-room // 3)))):
        added = axes.choose_points(setup_, misses, slews, loads, data, shares, rounds_left)
        print(f"{rounds_left} rounds left: adds loads {added[1]}")
        assert len(added[1]) == count
        worst = sorted(((loads[j] + loads[j + 1]) / 2 for j in range(len(loads) - 1)), reverse=True)[:count]
        assert added[1] == pytest.approx(sorted(worst), rel=1e-12)


def plane_delay(slew, load):
    return 20e-12 + 0.3 * slew + 1e3 * load


def bump_delay(slew, load):
    """A plane with a narrow bump in slew at the centre of one first-grid interval, zero at every grid point."""
    low, high = bent_interval()
    middle = (low + high) / 2
    return plane_delay(slew, load) + 20e-12 * math.exp(-((slew - middle) / (0.02 * (high - low))) ** 2)


def test_plane_checks_no_centre_until_the_final_check(monkeypatch, setup_):
    slews, loads, history, calls = refine(monkeypatch, setup_, plane_delay)
    everything = (len(slews) - 1) * (len(loads) - 1)

    # simulate the grid, then every centre once
    assert [entry["round"] for entry in history] == [1, "final"]
    assert [entry["centres_checked"] for entry in history] == [0, everything]
    assert [len(call) for call in calls] == [len(slews) * len(loads), everything]
    assert history[-1]["worst_ratio"] < 1e-6


def test_quiet_cell_that_misses_is_found_by_the_full_check(monkeypatch, setup_):
    slews, loads, history, calls = refine(monkeypatch, setup_, bump_delay)
    low, high = bent_interval()

    # the bump hides between grid points, so round 1 checks nothing and the full check finds it
    assert history[0]["centres_checked"] == 0
    assert history[1]["centres_checked"] == (axes.SLEW_POINTS - 1) * (axes.LOAD_POINTS - 1)
    assert history[1]["cells_missed"] > 0

    # refine inside the bump's interval while rounds are left
    assert any(low < s < high for s in slews)
    assert history[-1]["round"] == "final"


@pytest.mark.parametrize("ratio, checked", [(None, True), (0.2501, True), (axes.QUIET_SHARE, True),
                                            (0.2499, False), (0.0, False)])
def test_needs_check_at_the_quarter(ratio, checked):
    print(f"predicted {ratio}: checked {axes.needs_check(ratio)}")
    assert axes.needs_check(ratio) == checked


def quadratic_data(setup_, slews, loads, curvatures):
    """Delay 20 ps plus a*(load/1 fF)^2 per arc, transition flat, for arcs named by their curvature a."""
    shares = setup_.shares()
    arcs = [cells.Arc("A", "Y", "fall", "rise", {"B": index}) for index in range(len(curvatures))]
    data = {arc.name: {(s, c): point(20e-12 + a * (c / 1e-15) ** 2, 20e-12, shares) for s in slews for c in loads}
            for arc, a in zip(arcs, curvatures)}
    return arcs, data


def test_predicted_ratio_against_hand_calculation(setup_):
    slews, loads = [10e-12, 20e-12, 40e-12], [1e-15, 2e-15, 3e-15, 4e-15]
    shares = setup_.shares()

    # a parabola in load misses a straight line by a*h^2/4 at the midpoint; the bound is 1 ps here
    for share in (0.26, 0.24):
        a = 4 * share * 1e-12
        arcs, data = quadratic_data(setup_, slews, loads, [a])
        ratios = axes.predicted_ratios(setup_, arcs, slews, loads, data, shares)
        print(f"a = {a * 1e12:.2f} ps: predicted {sorted(set(round(r, 6) for r in ratios.values()))}")
        assert all(r == pytest.approx(share, rel=1e-6) for r in ratios.values())
        assert all(axes.needs_check(r) == (share > axes.QUIET_SHARE) for r in ratios.values())


def test_predicted_ratio_takes_the_worst_arc_in_either_order(setup_):
    slews, loads = [10e-12, 20e-12, 40e-12], [1e-15, 2e-15, 3e-15, 4e-15]
    shares = setup_.shares()
    for curvatures in ((0.4e-12, 1.2e-12), (1.2e-12, 0.4e-12)):
        arcs, data = quadratic_data(setup_, slews, loads, curvatures)
        ratios = axes.predicted_ratios(setup_, arcs, slews, loads, data, shares)
        print(f"curvatures {curvatures}: predicted {max(ratios.values()):.4f}")
        assert max(ratios.values()) == pytest.approx(1.2 / 4, rel=1e-6)


def test_short_axis_has_no_prediction(setup_):
    slews, loads = [10e-12, 20e-12], [1e-15, 2e-15, 3e-15]
    arcs, data = quadratic_data(setup_, slews, loads, [1e-12])
    ratios = axes.predicted_ratios(setup_, arcs, slews, loads, data, setup_.shares())
    print(f"two slews: {ratios}")
    assert set(ratios.values()) == {None}
    assert all(axes.needs_check(r) for r in ratios.values())


def test_threshold_step_gives_the_default_and_finer_grids():
    assert testbench.shares_every(0.05) == [round(0.05 * i, 2) for i in range(1, 20)] + [0.98]
    fine = testbench.shares_every(0.01)
    print(f"  step 0.01: {len(fine)} thresholds, {fine[:3]} to {fine[-3:]}")
    assert len(fine) == 98 and fine[-1] == 0.98 and fine[-2] == 0.97


@pytest.mark.parametrize("step", [0.0049, 0.1001, 0.0, -0.05])
def test_threshold_step_outside_its_range_is_an_error(step):
    with pytest.raises(ValueError) as caught:
        testbench.shares_every(step)
    print(f"  {step}: {caught.value}")
    assert "outside 0.005 to 0.1" in str(caught.value)
