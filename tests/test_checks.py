# Centre check tests

import pytest

from numthreshwave import axes, cells, characterise, reference, testbench

KIT = "sky130A"
ARC = cells.Arc("A", "Y", "fall", "rise", {})
SLEWS = [20e-12, 60e-12]
LOADS = [10e-15, 30e-15]


@pytest.fixture(scope="module")
def setup_():
    return testbench.setup(KIT)


def edge_point(tin, delay, transition, shares):
    """A parsed table point whose crossings are a straight edge through the delay."""
    crossings = [delay + (share - 0.5) / 0.6 * transition for share in shares]
    return {"crossings": crossings, "tin": tin, "stop": tin + delay + 5 * transition, "settled": True}


@pytest.mark.parametrize("step, last", [(0.05, 0.9), (0.04, 0.92), (0.1, 0.9), (0.03, 0.9)])
def test_check_thresholds_end_at_the_first_past_0_9(step, last):
    shares = testbench.shares_every(step)
    found = characterise.check_shares(shares)
    print(f"  step {step}: check thresholds {found[0]} to {found[-1]}, {len(found)} of {len(shares)}")
    assert found[-1] == last
    assert found == shares[:len(found)]


@pytest.mark.parametrize("lower, upper", [(140e-12, 40e-12), (40e-12, 140e-12)])
def test_check_stop_takes_the_later_slew_at_the_larger_load_in_either_order(setup_, lower, upper):
    shares = setup_.shares()
    data = {ARC.name: {(s, c): edge_point(30e-12 + s, 40e-12, 20e-12, shares) for s in SLEWS for c in LOADS}}

    # give the larger load a different delay at each slew, and a corner of the smaller load the
    # largest delay of all and the shortest transition
    data[ARC.name][(SLEWS[0], LOADS[1])] = edge_point(30e-12 + SLEWS[0], lower, 20e-12, shares)
    data[ARC.name][(SLEWS[1], LOADS[1])] = edge_point(30e-12 + SLEWS[1], upper, 20e-12, shares)
    quickest = (SLEWS[1], LOADS[0]) if lower > upper else (SLEWS[0], LOADS[0])
    data[ARC.name][quickest] = edge_point(30e-12 + quickest[0], 400e-12, 12e-12, shares)
    limits = axes.check_limits(setup_, [ARC], SLEWS, LOADS, data, shares, [(0, 0)])
    (middle, (stop, step)), = limits[ARC.name].items()

    # the input crossing lies midway, and 0.95 of the swing is 0.75 of a transition past the delay
    last = max(lower, upper) + 0.45 / 0.6 * 20e-12
    ramp = setup_.ramp(middle[0], ARC.input_edge)
    print(f"  larger load's delays {lower * 1e12:g} and {upper * 1e12:g} ps: stop {stop * 1e12:.3f} ps, "
          f"step {step * 1e12:.4f} ps")
    assert middle == axes.centre(SLEWS, LOADS, (0, 0))
    assert stop == pytest.approx(30e-12 + middle[0] + last, rel=1e-12)
    assert step == pytest.approx(max(min(ramp, 12e-12) / 50, 12e-12 / 300), rel=1e-12)


@pytest.mark.parametrize("past, settled", [(1e-4, True), (-1e-4, False)])
def test_check_settles_just_past_its_last_threshold(setup_, past, settled):
    shares = characterise.check_shares(setup_.shares())
    vdd = setup_.vdd
    values = {"m0_tin": 30e-12, "m0_vb": 0.0, "m0_ve": (shares[-1] + past) * vdd, "m0_te": 1e-9, "m0_q": -1e-15,
              "m0_qin": 1e-16}
    values.update({f"m0_v{i}": 40e-12 + i * 1e-12 for i in range(len(shares))})
    arc = cells.Arc("A", "Y", "rise", "fall", {})
    point = characterise.parse_point(values, "m0", setup_, arc, 10e-15, shares, check=True)
    print(f"  end {values['m0_ve']:.5f} V against {shares[-1] * vdd:.5f} V: settled {point['settled']}")
    assert point["settled"] is settled
    assert len(point["crossings"]) == len(shares)


def table_and_checks(build, limits_for):
    """Runs the four corners as table points, then the centre as a table point and as a check."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    with testbench.open_session(setup_, cell) as session:
        arc = reference.find_arc(setup_, cell, "A:Y:fall", session=session)
        middle = axes.centre(SLEWS, LOADS, (0, 0))
        print(f"{KIT} {cell.name} {arc.name}: corners and centre as table points", flush=True)
        corners = characterise.run_points(session, setup_, cell, [(arc, [(s, c) for s in SLEWS for c in LOADS])],
                                          "corners")
        table = characterise.run_points(session, setup_, cell, [(arc, [middle])], "centre")
        limits = limits_for(setup_, arc, corners)
        print(f"{KIT} {cell.name} {arc.name}: centre as a check, stop {limits[arc.name][middle][0] * 1e12:.1f} ps",
              flush=True)
        check = characterise.run_points(session, setup_, cell, [(arc, [middle])], "check", None, limits[arc.name])
    return setup_, arc, table[arc.name][middle], check[arc.name][middle]


def test_check_gives_the_delay_and_transition_of_a_table_point(build):
    def limits_for(setup_, arc, corners):
        return axes.check_limits(setup_, [arc], SLEWS, LOADS, corners, setup_.shares(), [(0, 0)])

    setup_, arc, table, check = table_and_checks(build, limits_for)
    shares = setup_.shares()
    for figure in (axes.delay_of, axes.transition_of):
        full, short = figure(table, setup_, arc, shares), figure(check, setup_, arc, shares)
        print(f"  {figure.__name__}: table point {full * 1e12:.4f} ps, check {short * 1e12:.4f} ps")
        assert short == pytest.approx(full, abs=0.05e-12)
    print(f"  stop: table point {table['stop'] * 1e12:.1f} ps, check {check['stop'] * 1e12:.1f} ps")
    assert check["stop"] < table["stop"]
    assert len(check["crossings"]) == len(characterise.check_shares(shares)) < len(shares)


def test_check_that_stops_short_runs_again_as_a_table_point(build):
    # stop every check before the input ramp has begun
    def limits_for(setup_, arc, corners):
        found = axes.check_limits(setup_, [arc], SLEWS, LOADS, corners, setup_.shares(), [(0, 0)])
        return {name: {point: (5e-12, step) for point, (_stop, step) in points.items()}
                for name, points in found.items()}

    setup_, _arc, table, check = table_and_checks(build, limits_for)
    print(f"  check sent again: {len(check['crossings'])} crossings, settled {check['settled']}")
    assert len(check["crossings"]) == len(setup_.shares())
    assert check["settled"]
    assert check["crossings"] == pytest.approx(table["crossings"], abs=1e-15)
