# Delay-matched input capacitance

import pytest

from numthreshwave import axes, cells, characterise, decks, spice, testbench

KIT = "sky130A"

# within 1 % of the delay into the 16 real pins, which a factor of 2 in the value far exceeds
SECOND_SIMULATION = 0.01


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
    return setup_, cell, arcs, charge, matched


def test_matched_value_gives_the_pins_delay_in_a_second_simulation(inverter):
    # the same inv_2 into 16 times the written value, lumped, beside the 16 real pins
    setup_, cell, _arcs, _charge, matched = inverter
    driver = cells.load(KIT, characterise.MATCH_DRIVER)
    ramp = setup_.ramp(characterise.MATCH_SLEW, "rise")
    circuit = decks.match_circuit(cell, driver, "A", setup_.corner, axes.LOAD_BOTTOM, factors=(1.0,))
    points = [(f"check_{edge}", {}, edge, decks.MATCH_COPIES * matched["A"][edge]) for edge in ("rise", "fall")]
    commands, expect = decks.match_block(cell, "A", setup_.corner, points, ramp, testbench.RAMP_START,
                                         characterise.MATCH_STOP, characterise.MATCH_STEP, factors=(1.0,))
    with spice.Session(KIT, circuit, "inv_2 A second simulation") as session:
        values = session.run(spice.Block(commands, expect, label="inv_2 A second simulation"))
    crossing = testbench.RAMP_START + ramp / 2
    for edge in ("rise", "fall"):
        pins = values[f"check_{edge}_pins"] - crossing
        lumped = values[f"check_{edge}_l0"] - crossing
        print(f"  {edge}: delay into 16 pins {pins * 1e12:.3f} ps, into {16 * matched['A'][edge] * 1e15:.3f} fF "
              f"lumped {lumped * 1e12:.3f} ps")
        assert lumped == pytest.approx(pins, rel=SECOND_SIMULATION, abs=0)


def test_one_side_state_gives_the_same_value_in_either_order(inverter):
    setup_, cell, arcs, charge, matched = inverter
    again, _details = characterise.matched_capacitance(setup_, cell, arcs, charge, order=("fall", "rise"))
    print(f"  fall first: {again['A']['rise'] * 1e15:.6f} / {again['A']['fall'] * 1e15:.6f} fF")
    for edge in ("rise", "fall"):
        assert again["A"][edge] == pytest.approx(matched["A"][edge], rel=1e-6, abs=0)


def test_failed_run_stops_the_cell_with_its_deck_kept(inverter, build, monkeypatch):
    # a stop before the ramp leaves every measurement empty
    setup_, cell, arcs, charge, _matched = inverter
    monkeypatch.setattr(characterise, "MATCH_STOP", 10e-12)
    with pytest.raises(spice.SpiceError, match="delay matching") as caught:
        characterise.matched_capacitance(setup_, cell, arcs, charge)
    print(f"  {str(caught.value)[:300]}")
    kept = list((build / "failed" / KIT).glob("*/deck.sp"))
    assert kept and "Xcopy15" in kept[0].read_text()


FACTORS = (0.5, 0.6, 0.7)


@pytest.mark.parametrize("pins, expected", [(12e-12, 0.6e-15), (10.5e-12, 0.525e-15), (13.9e-12, 0.695e-15),
                                             (10e-12, 0.5e-15), (14e-12, 0.7e-15)])
def test_match_value_interpolates_between_neighbouring_loads(pins, expected):
    # crossings 10, 12 and 14 ps at 0.5, 0.6 and 0.7 fF: off the loads, in the last interval, at both ends
    found = characterise.match_value([10e-12, 12e-12, 14e-12], 1e-15, FACTORS, pins, "case")
    print(f"  pins at {pins * 1e12:g} ps: {found * 1e15:.4f} fF")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("pins", [9.99e-12, 14.01e-12])
def test_match_value_refuses_a_crossing_just_outside_the_loads(pins):
    with pytest.raises(characterise.CharacteriseError, match="outside the lumped loads") as caught:
        characterise.match_value([10e-12, 12e-12, 14e-12], 1e-15, FACTORS, pins, "case")
    print(f"  {caught.value}")


@pytest.mark.parametrize("delays", [[10e-12, 12e-12, 12e-12], [12e-12, 10e-12, 14e-12]])
def test_match_value_refuses_crossings_that_do_not_rise(delays):
    with pytest.raises(characterise.CharacteriseError, match="do not rise") as caught:
        characterise.match_value(delays, 1e-15, FACTORS, 11e-12, "case")
    print(f"  {caught.value}")

