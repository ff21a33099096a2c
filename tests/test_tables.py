# Table tests

import dataclasses
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from numthreshwave import rc, tables
from numthreshwave.tables import TableError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "tables_small.mvtm.json"

# share indices of the small case: 0.1 0.2 0.35 0.5 0.8 0.9
LOW, OUTPUT, HIGH = 1, 3, 4


def generator():
    spec = importlib.util.spec_from_file_location("tables_small", CASES / "tables_small.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def raw_pair():
    return json.loads(SMALL.read_text())["pairs"][0]


def raw_arc(number):
    return raw_pair()["arcs"][number]


def by_hand(grid, slew_cell, load_cell, share_cell):
    """Weights the eight table corners around a point; each cell is (lower index, weight of the upper one)."""
    (i, u), (j, w), (k, v) = slew_cell, load_cell, share_cell
    total = 0.0
    for di, a in ((0, 1 - u), (1, u)):
        for dj, b in ((0, 1 - w), (1, w)):
            for dk, c in ((0, 1 - v), (1, v)):
                total += a * b * c * grid[i + di][j + dj][k + dk]
    return total * 1e-9


@pytest.fixture(scope="module")
def small():
    return tables.load(SMALL)


def test_committed_cases_match_their_generator():
    for name, text in generator().files().items():
        print(f"compare {name}")
        assert (CASES / name).read_text() == text, f"{name} differs from its generator's output"


def test_small_case_corners_all_differ():
    for number in (0, 1):
        crossings = np.array(raw_arc(number)["crossings"])
        energies = np.array(raw_arc(number)["energy"])
        print(f"arc {number}: {crossings.size} crossings, {energies.size} energies")
        assert len(np.unique(crossings)) == crossings.size
        assert len(np.unique(energies)) == energies.size


# share, slew in ns, load in pF, and the cells with their weights worked out by hand
OFF_GRID = [
    pytest.param(0, 0.87, 0.2, 0.04, (1, 0.25), (1, 0.75), (4, 0.7), id="last-interval-everywhere"),
    pytest.param(0, 0.15, 0.4, 0.02, (1, 0.75), (1, 0.25), (0, 0.5), id="first-V-interval"),
    pytest.param(0, 0.5, 0.35, 0.045, (1, 0.625), (1, 0.875), (3, 0.0), id="V-on-grid"),
    pytest.param(0, 0.6, 0.055, 0.035, (0, 0.5), (1, 0.625), (3, 1 / 3), id="first-slew-interval"),
    pytest.param(1, 0.3, 0.46, 0.0055, (1, 0.9), (0, 0.5), (1, 2 / 3), id="first-load-interval-fall"),
]


@pytest.mark.parametrize("number, share, slew, load, slew_cell, load_cell, share_cell", OFF_GRID)
def test_crossing_off_grid(small, number, share, slew, load, slew_cell, load_cell, share_cell):
    table = small.pairs[0].arcs[number]
    expected = by_hand(raw_arc(number)["crossings"], slew_cell, load_cell, share_cell)
    found = table.crossing(share, slew * 1e-9, load * 1e-12)
    print(f"{table.name} V {share} slew {slew} ns load {load} pF: {found:.6e} s, by hand {expected:.6e} s")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("share_index, slew_index, load_index", [(3, 1, 1), (5, 2, 2), (0, 0, 0), (4, 2, 0)])
def test_crossing_on_grid(small, share_index, slew_index, load_index):
    table = small.pairs[0].arcs[0]
    pair = raw_pair()
    share = pair["arcs"][0]["shares"][share_index]
    slew = pair["slews"][slew_index] * 1e-9
    load = pair["loads"][load_index] * 1e-12
    expected = pair["arcs"][0]["crossings"][slew_index][load_index][share_index] * 1e-9
    print(f"grid point V {share}, slew {slew:.3g} s, load {load:.3g} F: expect {expected:.6e} s")
    assert table.crossing(share, slew, load) == pytest.approx(expected, rel=1e-12)


def test_delay_and_transition_at_grid_point(small):
    for number in (0, 1):
        table = small.pairs[0].arcs[number]
        point = raw_arc(number)["crossings"][2][0]
        delay = point[OUTPUT] * 1e-9
        transition = (point[HIGH] - point[LOW]) * 1e-9 / small.header["slew_derate_from_library"]
        print(f"{table.name}: delay {delay:.6e} s, transition {transition:.6e} s")
        assert table.delay(0.5e-9, 1e-15) == pytest.approx(delay, rel=1e-12)
        assert table.transition(0.5e-9, 1e-15) == pytest.approx(transition, rel=1e-12)


@pytest.mark.parametrize("share, slew, load, axis, value, low, high", [
    pytest.param(0.95, 0.2e-9, 0.02e-12, "V share", 0.95, 0.1, 0.9, id="V-above"),
    pytest.param(0.05, 0.2e-9, 0.02e-12, "V share", 0.05, 0.1, 0.9, id="V-below"),
    pytest.param(0.5, 0.6e-9, 0.02e-12, "slew", 0.6e-9, 1e-11, 5e-10, id="slew-above"),
    pytest.param(0.5, 5e-12, 0.02e-12, "slew", 5e-12, 1e-11, 5e-10, id="slew-below"),
    pytest.param(0.5, 0.2e-9, 0.06e-12, "load", 0.06e-12, 1e-15, 5e-14, id="load-above"),
    pytest.param(0.5, 0.2e-9, 0.5e-15, "load", 0.5e-15, 1e-15, 5e-14, id="load-below"),
])
def test_outside_axis_names_value_and_range(small, share, slew, load, axis, value, low, high):
    with pytest.raises(TableError) as caught:
        small.pairs[0].arcs[0].crossing(share, slew, load)
    message = str(caught.value)
    print(message)
    assert axis in message
    assert f"{value:.6g}" in message
    assert f"[{low:.6g}, {high:.6g}]" in message


@pytest.mark.parametrize("name, pattern", [
    ("tables_garbled.mvtm.json", "not valid JSON"),
    ("tables_wrong_format.mvtm.json", tables.FORMAT),
    ("tables_short_crossings.mvtm.json", "shape"),
    ("tables_unknown_unit.mvtm.json", "unit for time"),
    ("tables_no_range.mvtm.json", "no solved range"),
    ("tables_no_max_capacitance.mvtm.json", "no max_capacitance"),
    ("tables_negative_range.mvtm.json", "not a positive number"),
    ("tables_no_output_capacitance.mvtm.json", "A-Y-fall has no output capacitance C_o"),
    ("tables_zero_output_capacitance.mvtm.json", "A-Y-rise has an output capacitance C_o of 0.0 pF"),
    ("tables_negative_output_capacitance.mvtm.json", "A-Y-fall has an output capacitance C_o of -0.0017 pF"),
    ("tables_former_format.mvtm.json", "from an earlier characterisation whose input capacitances, holding"),
    ("tables_no_holding.mvtm.json", "output Y has no holding characteristic; characterise the cell again"),
    ("tables_no_band.mvtm.json", "arc A-Y-rise has no starting band; characterise the cell again"),
    ("tables_short_holding.mvtm.json", "without 21 or more rising voltages"),
    ("tables_one_edge_matched.mvtm.json", "input A has no matched situation of its fall edge"),
    ("tables_garbled_matched.mvtm.json", "without numbers for copies, slew, delay, error and share"),
    ("tables_driverless_matched.mvtm.json", "without its driver"),
])
def test_load_refuses_bad_file(name, pattern):
    with pytest.raises(TableError, match=pattern) as caught:
        tables.load(CASES / name)
    print(f"{name}: {caught.value}")


def test_output_capacitance_reads_in_farads(small):
    rise, fall = small.pairs[0].arcs
    print(f"C_o rise {rise.output_capacitance:.4g} F (ac {rise.calibration['ac']:.4g} F), "
          f"fall {fall.output_capacitance:.4g} F")
    assert (rise.output_edge, fall.output_edge) == ("rise", "fall")
    assert rise.output_capacitance == pytest.approx(2.1e-15, rel=1e-12)
    assert fall.output_capacitance == pytest.approx(1.7e-15, rel=1e-12)
    assert rise.calibration["ac"] == pytest.approx(2.6e-15, rel=1e-12)
    assert rise.calibration["slews"] == pytest.approx([50e-12, 800e-12], rel=1e-12)


def test_calibration_reads_a_file_without_output_capacitance():
    table = tables.load(CASES / "tables_no_output_capacitance.mvtm.json", calibrated=False).pairs[0].arcs[1]
    print(f"{table.name}: C_o {table.output_capacitance}")
    assert table.output_capacitance is None and table.calibration == {}


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(TableError, match="missing") as caught:
        tables.load(tmp_path / "absent.mvtm.json")
    print(caught.value)


def test_load_refuses_short_energy_grid():
    with pytest.raises(TableError, match="energy"):
        tables.load(CASES / "tables_short_energy.mvtm.json")


def test_units_convert_to_si(small):
    pair = small.pairs[0]
    raw = raw_arc(0)

    # check the axes
    print(f"loads {pair.loads}, slews {pair.slews}")
    assert pair.loads[1] == pytest.approx(1e-14, rel=1e-12)
    assert pair.slews[1] == pytest.approx(1e-10, rel=1e-12)

    # check crossings and energy
    assert pair.arcs[0].times[2, 1, 5] == pytest.approx(raw["crossings"][2][1][5] * 1e-9, rel=1e-12)
    assert pair.arcs[0].energy[1, 2] == pytest.approx(raw["energy"][1][2] * 1e-12, rel=1e-12)

    # check pins and leakage
    print(f"pins {small.pins}, leakage {small.leakage}")
    assert small.pins["A"]["rise_capacitance"] == pytest.approx(2.31e-15, rel=1e-12)
    assert small.pins["Y"]["max_capacitance"] == pytest.approx(5e-14, rel=1e-12)
    solved = small.pins["Y"]["solved_range"]
    print(f"solved range {solved.text()}")
    assert (solved.total, solved.resistance, solved.near) == pytest.approx((6e-13, 2000.0, 5e-19), rel=1e-12)
    assert small.leakage[0]["power"] == pytest.approx(3.4e-12, rel=1e-12)


def with_two_states(cell_tables, first, second):
    """Gives the fall arc two side states whose crossings are the original scaled by 'first' and 'second'."""
    pair = cell_tables.pairs[0]
    rise, fall = pair.arcs
    states = [dataclasses.replace(fall, side={"B": 0}, times=fall.times * first),
              dataclasses.replace(fall, side={"B": 1}, times=fall.times * second)]
    return dataclasses.replace(cell_tables, pairs=[dataclasses.replace(pair, arcs=[rise, *states])])


@pytest.mark.parametrize("first, second, slow", [(1.3, 1.0, {"B": 0}), (1.0, 1.3, {"B": 1})])
def test_find_picks_slowest_side_state(small, first, second, slow):
    cell_tables = with_two_states(small, first, second)
    found = tables.find(cell_tables, "A", "Y", "fall")
    print(f"states scaled {first} and {second}: picked {found.side}")
    assert found.side == slow
    assert found.output_edge == "fall"


def test_find_by_side_state(small):
    cell_tables = with_two_states(small, 1.3, 1.0)

    # ask for the faster state by name
    assert tables.find(cell_tables, "A", "Y", "fall", side={"B": 1}).side == {"B": 1}

    # ask for a state, a pin and an edge that the cell lacks
    for args, side in ((("A", "Y", "fall"), {"B": 2}), (("B", "Y", "fall"), None), (("A", "Y", "hold"), None)):
        with pytest.raises(TableError) as caught:
            tables.find(cell_tables, *args, side=side)
        print(caught.value)


# limit load: transitions of 0.2, 0.9, 1.3 and 1.7 ns on loads of 10, 40, 100 and 250 fF
LIMIT_LOADS = [10e-15, 40e-15, 100e-15, 250e-15]
LIMIT_TRANSITIONS = [0.2e-9, 0.9e-9, 1.3e-9, 1.7e-9]


@pytest.mark.parametrize("limit, expected", [
    (1.0e-9, 40e-15 + 0.1 / 0.4 * 60e-15),
    (1.5e-9, 100e-15 + 0.2 / 0.4 * 150e-15),
    (1.7e-9, 250e-15),
    (0.9e-9, 40e-15),
])
def test_limit_load_by_hand(limit, expected):
    found = tables.limit_load(LIMIT_LOADS, LIMIT_TRANSITIONS, limit)
    print(f"  limit {limit * 1e12:g} ps: {found * 1e15:.4f} fF, by hand {expected * 1e15:.4f} fF")
    assert found == pytest.approx(expected, rel=1e-12)


def test_limit_load_takes_the_first_crossing():
    bumpy = [0.2e-9, 1.6e-9, 1.4e-9, 1.8e-9]
    found = tables.limit_load(LIMIT_LOADS, bumpy, 1.5e-9)
    print(f"  first crossing at {found * 1e15:.4f} fF")
    assert found == pytest.approx(10e-15 + 1.3 / 1.4 * 30e-15, rel=1e-12)


@pytest.mark.parametrize("loads, transitions, pattern", [
    (LIMIT_LOADS, [0.2e-9, 0.9e-9, 1.3e-9, 1.4999e-9], "short of 1500 ps"),
    (LIMIT_LOADS, [1.5e-9, 1.6e-9, 1.7e-9, 1.8e-9], "already past"),
    (LIMIT_LOADS, [0.2e-9, float("nan"), 1.3e-9, 1.7e-9], "not a finite number"),
    (LIMIT_LOADS, LIMIT_TRANSITIONS[:3], "one transition per load"),
    ([10e-15, 40e-15, 40e-15, 250e-15], LIMIT_TRANSITIONS, "do not rise"),
    ([10e-15], [2e-9], "one transition per load"),
])
def test_limit_load_refuses(loads, transitions, pattern):
    with pytest.raises(TableError, match=pattern) as caught:
        tables.limit_load(loads, transitions, 1.5e-9)
    print(f"  {caught.value}")


RANGE = tables.SolvedRange(600e-15, 2000.0, 0.5e-15)


@pytest.mark.parametrize("text, passed", [
    ("pi:Cn=0.5f,R=2000,Cf=599.5f", []),
    ("pi:Cn=0.5f,R=2000,Cf=599.6f", ["total capacitance"]),
    ("pi:Cn=0.5f,R=2000.01,Cf=200f", ["resistance"]),
    ("pi:Cn=0.4999f,R=20,Cf=200f", ["near-end capacitance"]),
    ("pi:Cn=0.3f,R=3000,Cf=700f", ["total capacitance", "resistance", "near-end capacitance"]),
    ("ladder:Cn=0.3f,R=1000,C=100f,Cf=100f,N=8", []),
    ("pi:Cn=0.3f,R=0,Cf=100f", []),
])
def test_solved_range_names_each_limit_passed(text, passed):
    found = RANGE.passes(rc.parse_load(text))
    print(f"  {text}: {found}")
    assert len(found) == len(passed)
    for words, message in zip(passed, found):
        assert words in message

