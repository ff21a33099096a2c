# Point parsing tests

import pytest

from numthreshwave import cells, characterise, testbench

SHARES = [0.2, 0.5, 0.8]


def values(begin=0.0, end=1.2, crossings=(1.1e-10, 1.2e-10, 1.3e-10)):
    found = {"m0_tin": 1.0e-10, "m0_vb": begin, "m0_ve": end, "m0_te": 5e-10,
             "m0_q": -2e-15, "m0_qin": -1e-15}
    found.update({f"m0_v{i}": t for i, t in enumerate(crossings)})
    return found


@pytest.fixture(scope="module")
def setup():
    return testbench.setup("ihp-sg13g2")


@pytest.fixture
def rising():
    return cells.Arc("A", "Y", "rise", "fall", {})


def test_point_reads_crossings_from_the_input_crossing(setup, rising):
    # parse a clean rising point
    point = characterise.parse_point(values(), "m0", setup, rising, 1e-14, SHARES)
    print(point)
    assert point["crossings"] == pytest.approx([1e-11, 2e-11, 3e-11])
    assert point["settled"]
    assert point["load_charge"] == pytest.approx(1e-14 * 1.2)


def test_point_on_a_falling_output_gives_the_load_no_charge(setup):
    # parse a falling point
    falling = cells.Arc("A", "Y", "fall", "rise", {})
    point = characterise.parse_point(values(begin=1.2, end=0.0), "m0", setup, falling, 1e-14, SHARES)
    assert point["load_charge"] == 0.0


def test_point_just_past_the_settling_limit_is_not_settled(setup, rising):
    # move the end voltage either side of 0.1 % of the swing
    inside = characterise.parse_point(values(end=1.2 - 0.00119), "m0", setup, rising, 1e-14, SHARES)
    outside = characterise.parse_point(values(end=1.2 - 0.00121), "m0", setup, rising, 1e-14, SHARES)
    assert inside["settled"] and not outside["settled"]


def test_point_that_starts_away_from_its_rail_fails(setup, rising):
    # start the rising output at half the supply
    with pytest.raises(characterise.CharacteriseError, match="starts at 0.600 V"):
        characterise.parse_point(values(begin=0.6), "m0", setup, rising, 1e-14, SHARES)


def test_point_with_crossings_out_of_order_fails(setup, rising):
    # swap two crossings
    with pytest.raises(characterise.CharacteriseError, match="not in order"):
        characterise.parse_point(values(crossings=(1.2e-10, 1.1e-10, 1.3e-10)), "m0", setup, rising, 1e-14, SHARES)


def test_point_with_a_missing_value_fails(setup, rising):
    # drop one crossing
    found = values()
    del found["m0_v1"]
    with pytest.raises(KeyError):
        characterise.parse_point(found, "m0", setup, rising, 1e-14, SHARES)
