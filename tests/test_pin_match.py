# Delay-matched input capacitance

import pytest

from numthreshwave import axes, cells, characterise, decks, report, spice, testbench

KIT = "sky130A"

# the second simulation's error may differ from the stored one by 1 % of the delay, which a
# factor of 2 in the value or a swapped edge far exceeds
SECOND_SIMULATION = 0.01

# the gate-delay bound of the specification, 5 % or 2 ps
BOUND = (5.0, 2.0)


@pytest.fixture(scope="module")
def inverter(build_folder):
    """Measures sky130 inv_2 A's charge-based and delay-matched capacitance, the pin with one side state."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        arcs = [arc for group in characterise.pin_pairs(cell).values() for arc in group]
        charge = characterise.pin_capacitance(session, setup_, cell, arcs)
    matched, details = characterise.matched_capacitance(setup_, cell, arcs, charge)
    print(f"  inv_2 A: charge {charge['A']['rise'] * 1e15:.4f} / {charge['A']['fall'] * 1e15:.4f} fF, "
          f"matched {matched['A']['rise'] * 1e15:.4f} / {matched['A']['fall'] * 1e15:.4f} fF (rise / fall)")
    return setup_, cell, arcs, charge, matched, details


def test_largest_errors_either_way_are_equal(inverter):
    _setup, _cell, _arcs, _charge, matched, details = inverter
    for edge in ("rise", "fall"):
        shares = [row["share"] for row in details["A"] if row["edge"] == edge]
        print(f"  {edge}: {len(shares)} situations, shares {min(shares):+.4f} to {max(shares):+.4f}")
        assert len(shares) == len(decks.MATCH_COPIES) * len(characterise.MATCH_SLEWS)
        assert max(shares) == pytest.approx(-min(shares), abs=1e-3)


def test_worst_situation_gives_its_error_in_a_second_simulation(inverter):
    # the worst situation again: the same inv_2 into its copies and into the copies' count times the value, lumped
    setup_, cell, _arcs, _charge, matched, details = inverter
    driver = cells.load(KIT, characterise.MATCH_DRIVER)
    for edge in ("rise", "fall"):
        worst = report.worst_situation(details["A"], edge)
        copies = worst["copies"]
        ramp = setup_.ramp(worst["slew"], "fall" if edge == "rise" else "rise")
        circuit = decks.match_circuit(cell, driver, "A", setup_.corner, [{}], axes.LOAD_BOTTOM, copies=(copies,),
                                      factors=(1.0,))
        points = [(f"check_{edge}", edge, ramp, copies * matched["A"][edge])]
        commands, expect = decks.match_block(cell, "A", setup_.corner, [{}], points, testbench.RAMP_START,
                                             characterise.MATCH_SETTLE, characterise.MATCH_STEP, copies=(copies,),
                                             factors=(1.0,))
        with spice.Session(KIT, circuit, "inv_2 A second simulation") as session:
            values = session.run(spice.Block(commands, expect, label="inv_2 A second simulation"))
        middle = testbench.RAMP_START + ramp / 2
        pins = values[f"check_{edge}_{decks.pins_node(0, copies)}"] - middle
        lumped = values[f"check_{edge}_l0"] - middle
        print(f"  {edge}: {copies} copies at {worst['slew'] * 1e12:g} ps, {pins * 1e12:.3f} ps into the pins and "
              f"{lumped * 1e12:.3f} ps into {copies * matched['A'][edge] * 1e15:.3f} fF lumped, error "
              f"{(lumped - pins) * 1e12:+.3f} ps against {worst['error'] * 1e12:+.3f} ps stored")
        assert pins == pytest.approx(worst["delay"], rel=SECOND_SIMULATION, abs=0)
        assert lumped - pins == pytest.approx(worst["error"], abs=SECOND_SIMULATION * abs(pins))


def test_one_side_state_gives_the_same_value_in_either_order(inverter):
    setup_, cell, arcs, charge, matched, _details = inverter
    again, _rows = characterise.matched_capacitance(setup_, cell, arcs, charge, order=("fall", "rise"))
    print(f"  fall first: {again['A']['rise'] * 1e15:.6f} / {again['A']['fall'] * 1e15:.6f} fF")
    for edge in ("rise", "fall"):
        assert again["A"][edge] == pytest.approx(matched["A"][edge], rel=1e-6, abs=0)


def test_failed_run_stops_the_cell_with_its_deck_kept(inverter, build, monkeypatch):
    # a stop before the pins cross leaves their measurements empty
    setup_, cell, arcs, charge, _matched, _details = inverter
    monkeypatch.setattr(characterise, "MATCH_SETTLE", -10e-12)
    with pytest.raises(spice.SpiceError, match="delay matching") as caught:
        characterise.matched_capacitance(setup_, cell, arcs, charge)
    print(f"  {str(caught.value)[:300]}")
    kept = list((build / "failed" / KIT).glob("*/deck.sp"))
    assert kept and any("Xpins0_4_3" in path.read_text() for path in kept)


# Lumped delays of 10, 12 and 14 ps at 0.5, 0.6 and 0.7 fF, the driver's delay against its load
def situation(copies, delay, delays=(10e-12, 12e-12, 14e-12), slew=20e-12):
    return characterise.Situation({}, copies, slew, delay, [0.5e-15, 0.6e-15, 0.7e-15], list(delays))


@pytest.mark.parametrize("load, expected", [(0.6e-15, 12e-12), (0.525e-15, 10.5e-12), (0.695e-15, 13.9e-12),
                                            (0.5e-15, 10e-12), (0.7e-15, 14e-12)])
def test_lumped_delay_interpolates_between_neighbouring_loads(load, expected):
    # on a load, off the loads, in the last interval and at both ends
    found = characterise.lumped_delay(situation(1, 11e-12), load, "case")
    print(f"  {load * 1e15:g} fF: {found * 1e12:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("load", [0.499e-15, 0.701e-15])
def test_lumped_delay_refuses_a_load_just_outside_the_loads(load):
    with pytest.raises(characterise.CharacteriseError, match="outside the lumped loads") as caught:
        characterise.lumped_delay(situation(1, 11e-12), load, "case")
    print(f"  {caught.value}")


@pytest.mark.parametrize("delays", [(10e-12, 12e-12, 12e-12), (12e-12, 10e-12, 14e-12)])
def test_lumped_delay_refuses_crossings_that_do_not_rise(delays):
    with pytest.raises(characterise.CharacteriseError, match="do not rise") as caught:
        characterise.lumped_delay(situation(1, 11e-12, delays), 0.6e-15, "case")
    print(f"  {caught.value}")


def test_match_error_counts_against_the_bound_or_its_floor():
    # 1 ps late on 11 ps is half the 2 ps floor; 2 ps late on 60 ps is two thirds of 5 %
    early = situation(1, 11e-12)
    late = characterise.Situation({}, 2, 20e-12, 60e-12, [10e-15, 40e-15], [30e-12, 90e-12])
    error, share = characterise.match_error(early, 0.6e-15, BOUND, "case")
    print(f"  short delay: {error * 1e12:+.3f} ps, share {share:+.4f}")
    assert (error, share) == (pytest.approx(1e-12, rel=1e-9, abs=0), pytest.approx(0.5, rel=1e-9, abs=0))
    error, share = characterise.match_error(late, 13e-15, BOUND, "case")
    print(f"  long delay: {error * 1e12:+.3f} ps, share {share:+.4f}")
    assert (error, share) == (pytest.approx(2e-12, rel=1e-9, abs=0), pytest.approx(2 / 3, rel=1e-9, abs=0))


# A driver whose delay rises 20 ps per fF from 4 ps at 0.2 fF: one copy wants 0.55 fF and two copies
# want 0.3 fF each, so the errors balance at 23/60 fF, 3.333 ps either way against the 2 ps floor
def wanting(copies, delay):
    return characterise.Situation({}, copies, 20e-12, delay, [0.2e-15, 1.4e-15], [4e-12, 28e-12])


@pytest.mark.parametrize("order", [1, -1])
def test_match_value_balances_the_largest_errors_in_either_order(order):
    wanted = [wanting(1, 11e-12), wanting(2, 12e-12)]
    value = characterise.match_value(wanted[::order], 0.2e-15, 0.7e-15, BOUND, "case", 1e-22)
    shares = [characterise.match_error(item, value, BOUND, "case")[1] for item in wanted]
    print(f"  order {order}: {value * 1e15:.5f} fF, shares {shares[0]:+.4f} and {shares[1]:+.4f}")
    assert value == pytest.approx(23 / 60 * 1e-15, rel=1e-6, abs=0)
    assert shares == [pytest.approx(-5 / 3, rel=1e-5, abs=0), pytest.approx(5 / 3, rel=1e-5, abs=0)]


@pytest.mark.parametrize("low, high", [(0.39e-15, 0.7e-15), (0.2e-15, 0.38e-15)])
def test_match_value_refuses_a_balance_just_outside_its_range(low, high):
    wanted = [wanting(1, 11e-12), wanting(2, 12e-12)]
    with pytest.raises(characterise.CharacteriseError, match="balance outside") as caught:
        characterise.match_value(wanted, low, high, BOUND, "case", 1e-22)
    print(f"  {caught.value}")


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_share_in_either_order(order):
    rows = [{"edge": "rise", "share": 0.4}, {"edge": "rise", "share": -0.7}, {"edge": "fall", "share": 0.9}]
    found = report.worst_situation(rows[::order], "rise")
    print(f"  order {order}: worst rise share {found['share']:+.2f}")
    assert found["share"] == -0.7
