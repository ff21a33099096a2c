# Holding characteristic of a held output

import pytest

from numthreshwave import cells, characterise, decks, spice, testbench

KIT = "sky130A"

# within 1 % of a DC operating point of the same vector and output voltage
OPERATING_POINT = 0.01


@pytest.fixture(scope="module")
def inverter(build_folder):
    """Measures sky130 inv_2 Y held high (A = 0) and low (A = 1)."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
    vectors = [({"A": 0}, 1), ({"A": 1}, 0)]
    found = characterise.holding(setup_, cell, "Y", vectors)
    for entry in found:
        print(f"  A={entry['vector']['A']}: held {'high' if entry['level'] else 'low'}, "
              f"{len(entry['volts'])} points from {entry['volts'][0]:.2f} to {entry['volts'][-1]:.2f} V, "
              f"capacitance {entry['capacitance'] * 1e15:.3f} fF")
    return setup_, cell, found


def operating_point(setup_, cell, vector, volts):
    """Runs one DC operating point of the forced output alone and gives the current that the cell drives into it."""
    circuit = decks.output_ac_circuit(cell, setup_.corner, "Y")
    commands = [f"alter {decks.source(pin)} dc = {decks.number(value * setup_.vdd)}" for pin, value in vector.items()]
    commands += [f"alter vout_src dc = {decks.number(volts)}", "op", "let alone = i(vout_src)", "print alone"]
    deck = spice.Deck(spice.standalone(circuit, "\n".join(commands)), KIT, ["alone"], "holding operating point")
    return spice.run(deck)["alone"]


@pytest.mark.parametrize("state, position", [(0, 5), (0, 15), (1, 5), (1, 15)],
                         ids=["high-inside", "high-beyond", "low-inside", "low-beyond"])
def test_point_matches_an_operating_point(inverter, state, position):
    setup_, cell, found = inverter
    entry = found[state]
    volts, amps = entry["volts"][position], entry["amps"][position]
    alone = operating_point(setup_, cell, entry["vector"], volts)
    print(f"  A={entry['vector']['A']} at {volts:.3f} V: sweep {amps * 1e6:.3f} uA, operating point {alone * 1e6:.3f} uA")
    assert abs(amps) > 1e-6
    assert amps == pytest.approx(alone, rel=OPERATING_POINT, abs=0)


def test_held_output_pulls_back_to_its_rail(inverter):
    # below a high rail the cell pushes current into the node, beyond it the cell pulls it back
    _setup, _cell, found = inverter
    for entry in found:
        rail = entry["level"] * 1.8
        inside = [amps for volts, amps in zip(entry["volts"], entry["amps"]) if abs(volts - rail) > 0.2]
        signs = {(volts > rail) for volts, amps in zip(entry["volts"], entry["amps"])
                 if abs(volts - rail) > 0.2 and amps < 0}
        print(f"  held {'high' if entry['level'] else 'low'}: the cell pulls down only above the rail: {signs}")
        assert inside and signs == {True}


def test_vector_that_does_not_hold_the_rail_is_refused(inverter):
    setup_, cell, _found = inverter
    with pytest.raises(characterise.CharacteriseError, match="does not hold it there") as caught:
        characterise.holding(setup_, cell, "Y", [({"A": 0}, 0)])
    print(f"  {caught.value}")
