# Liberty writer tests

import dataclasses
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from numthreshwave import cells, kits, liberty, tables

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "tables_small.mvtm.json"

UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# two side states, each the slower at two of the four grid points; the slower one has the smaller transition
# and energy everywhere, so a pick made figure by figure would show
ONE = {"delay": [[10, 30], [20, 5]], "transition": [[70, 8], [9, 80]], "energy": [[0.9, 0.1], [0.2, 0.8]]}
TWO = {"delay": [[20, 10], [5, 40]], "transition": [[11, 75], [85, 12]], "energy": [[0.3, 0.7], [0.6, 0.4]]}
SLOWEST = {"delay": [[20, 30], [20, 40]], "transition": [[11, 8], [9, 12]], "energy": [[0.3, 0.1], [0.2, 0.4]]}


def text_of(value):
    return str(value).strip('"')


def state(figures, side, edge="fall"):
    """Builds a 2 x 2 table with the given delay and transition in ps and energy in pJ."""
    delay = np.array(figures["delay"], dtype=float) * 1e-12
    transition = np.array(figures["transition"], dtype=float) * 1e-12
    times = np.stack([delay - transition / 2, delay, delay + transition / 2], axis=-1)
    return tables.MvtmTable("synthetic", "A", "Y", edge, "rise" if edge == "fall" else "fall", side,
                            np.array([0.2, 0.5, 0.8]), np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14]),
                            times, np.array(figures["energy"], dtype=float) * 1e-12,
                            tables.thresholds_for(kits.read_header("sky130A"), edge))


@pytest.mark.parametrize("order", ["one-first", "two-first"])
def test_slowest_keeps_one_state_per_point(order):
    one, two = state(ONE, {"B": 0}), state(TWO, {"B": 1})
    other_edge = state({key: np.array(value) * 10 for key, value in ONE.items()}, {"B": 0}, edge="rise")
    arcs = [one, two, other_edge] if order == "one-first" else [other_edge, two, one]
    delay, transition, energy = liberty.slowest(arcs, "fall")
    print(f"{order}: delay {delay * 1e12} ps, transition {transition * 1e12} ps, energy {energy * 1e12} pJ")
    assert delay * 1e12 == pytest.approx(np.array(SLOWEST["delay"]), rel=1e-12)
    assert transition * 1e12 == pytest.approx(np.array(SLOWEST["transition"]), rel=1e-12)
    assert energy * 1e12 == pytest.approx(np.array(SLOWEST["energy"]), rel=1e-12)


def test_slowest_without_the_edge():
    assert liberty.slowest([state(ONE, {"B": 0})], "rise") is None


@pytest.fixture(scope="module")
def small():
    return tables.load(SMALL)


@pytest.fixture(scope="module")
def raw():
    return json.loads(SMALL.read_text())


@pytest.fixture(scope="module")
def written(small):
    return liberty.write(small)


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written)


@pytest.fixture(scope="module")
def lib_file(written, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "tables_small_inv.lib"
    path.write_text(written)
    return path


def pin_group(library, name):
    cell = library.get_groups("cell")[0]
    return next(pin for pin in cell.get_groups("pin") if text_of(pin.args[0]) == name)


# a third state that inverts, slower than TWO at every point
THREE = {"delay": [[50, 60], [70, 80]], "transition": [[21, 22], [23, 24]], "energy": [[0.5, 0.5], [0.5, 0.5]]}


def non_unate_cell(small, order, inverting=(("TWO", TWO, {"B": 1}),)):
    """Gives the small cell an xor2-like A to Y pair: B=0 follows a rising A, each inverting state inverts a falling A."""
    follows = dataclasses.replace(state(ONE, {"B": 0}, edge="rise"), input_edge="rise")
    inverts = [state(figures, side, edge="rise") for _name, figures, side in inverting]
    arcs = [follows] + inverts if order == "follows-first" else inverts[::-1] + [follows]
    pair = tables.Pair("A", "Y", cells.timing_sense(arcs), follows.slews, follows.loads, arcs, [])
    pins = {"A": small.pins["A"], "B": small.pins["A"], "Y": small.pins["Y"] | {"function": "(!A&B) | (A&!B)"}}
    return dataclasses.replace(small, cell="synthetic_xor2", pins=pins, pairs=[pair])


def unconditional(library):
    return [group for group in pin_group(library, "Y").get_groups("timing") if "when" not in group]


@pytest.mark.parametrize("order", ["follows-first", "inverts-first"])
def test_non_unate_pair_gets_one_unconditional_group_per_sense(small, order):
    library = parse_liberty(liberty.write(non_unate_cell(small, order)))
    groups = unconditional(library)
    senses = [text_of(group["timing_sense"]) for group in groups]
    print(f"{order}: unconditional senses {senses}")
    assert senses == ["positive_unate", "negative_unate"]

    # each holds its own state's tables, so neither input edge gets the other sense's delay
    for group, figures in zip(groups, (ONE, TWO)):
        cell_rise = np.array(group.get_group("cell_rise").get_array("values"))
        rise_transition = np.array(group.get_group("rise_transition").get_array("values"))
        print(f"  {text_of(group['timing_sense'])}: cell_rise {cell_rise.tolist()} ns")
        assert cell_rise == pytest.approx(np.array(figures["delay"]) * 1e-3, rel=1e-6)
        assert rise_transition == pytest.approx(np.array(figures["transition"]) * 1e-3, rel=1e-6)


@pytest.mark.parametrize("order", ["follows-first", "inverts-first"])
@pytest.mark.parametrize("inverting", [(("TWO", TWO, {"B": 1, "C": 0}), ("THREE", THREE, {"B": 1, "C": 1})),
                                       (("THREE", THREE, {"B": 1, "C": 0}), ("TWO", TWO, {"B": 1, "C": 1}))],
                         ids=["two-then-three", "three-then-two"])
def test_sense_group_takes_the_slower_state_of_its_sense(small, order, inverting):
    # two inverting states in both orders; the follower's faster delays must not enter the negative group
    library = parse_liberty(liberty.write(non_unate_cell(small, order, inverting)))
    [negative] = [group for group in unconditional(library) if text_of(group["timing_sense"]) == "negative_unate"]
    cell_rise = np.array(negative.get_group("cell_rise").get_array("values"))
    rise_transition = np.array(negative.get_group("rise_transition").get_array("values"))
    print(f"{order}: negative_unate cell_rise {cell_rise.tolist()} ns, rise_transition {rise_transition.tolist()}")
    assert cell_rise == pytest.approx(np.array(THREE["delay"]) * 1e-3, rel=1e-6)
    assert rise_transition == pytest.approx(np.array(THREE["transition"]) * 1e-3, rel=1e-6)


def test_state_with_both_senses_is_refused(small):
    follows = dataclasses.replace(state(ONE, {"B": 0}, edge="rise"), input_edge="rise")
    inverts = state(TWO, {"B": 0}, edge="rise")
    pair = tables.Pair("A", "Y", "non_unate", follows.slews, follows.loads, [follows, inverts], [])
    broken = dataclasses.replace(small, cell="broken", pairs=[pair])
    with pytest.raises(tables.TableError, match="both senses") as caught:
        liberty.write(broken)
    print(f"  {caught.value}")


@pytest.mark.parametrize("order", ["follows-first", "inverts-first"])
def test_each_side_state_gets_a_conditional_group(small, order):
    library = parse_liberty(liberty.write(non_unate_cell(small, order)))
    groups = pin_group(library, "Y").get_groups("timing")
    conditional = {text_of(group["when"]): group for group in groups if "when" in group}
    print(f"{order}: {len(groups)} timing groups, conditions {sorted(conditional)}")
    assert len(groups) == 4 and sorted(conditional) == ["!B", "B"]

    # each state keeps its own sense, condition and tables
    for when, figures, sense, condition in (("!B", ONE, "positive_unate", "B == 1'b0"),
                                            ("B", TWO, "negative_unate", "B == 1'b1")):
        group = conditional[when]
        cell_rise = np.array(group.get_group("cell_rise").get_array("values"))
        rise_transition = np.array(group.get_group("rise_transition").get_array("values"))
        print(f"  {when}: {group['timing_sense']}, sdf_cond {group['sdf_cond']}, cell_rise {cell_rise.tolist()} ns")
        assert text_of(group["timing_sense"]) == sense
        assert text_of(group["sdf_cond"]) == condition
        assert cell_rise == pytest.approx(np.array(figures["delay"]) * 1e-3, rel=1e-6)
        assert rise_transition == pytest.approx(np.array(figures["transition"]) * 1e-3, rel=1e-6)


def test_one_side_state_writes_no_condition(small):
    library = parse_liberty(liberty.write(small))
    groups = pin_group(library, "Y").get_groups("timing")
    print(f"{len(groups)} timing groups")
    assert len(groups) == 1 and "when" not in groups[0] and "sdf_cond" not in groups[0]


def test_header_is_the_kits(library):
    header = kits.read_header("sky130A")

    # compare unit strings
    for key in UNIT_KEYS:
        print(f"{key}: written {text_of(library[key])}, kit {header[key]}")
        assert text_of(library[key]) == header[key]
    load_unit = [a.value for a in library.attributes if a.name == "capacitive_load_unit"][0]
    assert (float(load_unit[0]), text_of(load_unit[1])) == header["capacitive_load_unit"]

    # compare thresholds
    for key in THRESHOLD_KEYS:
        print(f"{key}: written {library[key]}, kit {header[key]}")
        assert float(library[key]) == header[key]


def test_delay_tables_in_library_units(small, raw, library):
    pair = raw["pairs"][0]
    timing = pin_group(library, "Y").get_groups("timing")[0]
    cell_rise = timing.get_group("cell_rise")

    # compare the axes with the file's ns and pF
    print(f"index_1 {cell_rise.get_array('index_1')}, index_2 {cell_rise.get_array('index_2')}")
    assert cell_rise.get_array("index_1")[0] == pytest.approx(pair["slews"], rel=1e-6)
    assert cell_rise.get_array("index_2")[0] == pytest.approx(pair["loads"], rel=1e-6)

    # compare one delay with the reader's value in ns
    written = cell_rise.get_array("values")[2][1]
    through_reader = small.pairs[0].arcs[0].delay(0.5e-9, 0.01e-12) / 1e-9
    print(f"cell_rise at slew 0.5 ns, load 0.01 pF: {written} ns, reader {through_reader} ns")
    assert written == pytest.approx(through_reader, rel=1e-6)
    assert written == pytest.approx(pair["arcs"][0]["crossings"][2][1][3], rel=1e-6)

    # compare one transition and one energy
    point = pair["arcs"][1]["crossings"][1][2]
    fall_transition = timing.get_group("fall_transition").get_array("values")[1][2]
    print(f"fall_transition at slew 0.1 ns, load 0.05 pF: {fall_transition} ns")
    assert fall_transition == pytest.approx(point[4] - point[1], rel=1e-6)
    power = pin_group(library, "Y").get_groups("internal_power")[0]
    assert power.get_group("fall_power").get_array("values")[0][2] == pytest.approx(
        pair["arcs"][1]["energy"][0][2], rel=1e-6)


def test_pins_and_leakage(library):
    cell = library.get_groups("cell")[0]
    output = pin_group(library, "Y")
    timing = output.get_groups("timing")[0]

    # check the output pin
    print(f"function {text_of(output['function'])}, sense {timing['timing_sense']}, "
          f"max_capacitance {output['max_capacitance']}")
    assert text_of(output["function"]) == "!A"
    assert text_of(timing["timing_sense"]) == "negative_unate"
    assert text_of(timing["related_pin"]) == "A"
    assert float(output["max_capacitance"]) == pytest.approx(0.05, rel=1e-6)

    # check the input pin: delay-matched values per edge, the charge over the swing as capacitance
    source = pin_group(library, "A")
    print(f"A: capacitance {source['capacitance']}, rise {source['rise_capacitance']}, "
          f"fall {source['fall_capacitance']} pF")
    assert float(source["rise_capacitance"]) == pytest.approx(0.00198, rel=1e-6)
    assert float(source["fall_capacitance"]) == pytest.approx(0.00162, rel=1e-6)
    assert float(source["capacitance"]) == pytest.approx(0.00224, rel=1e-6)

    # check leakage per state
    states = [(text_of(group["when"]), float(group["value"])) for group in cell.get_groups("leakage_power")]
    print(f"leakage {states}")
    assert [when for when, _value in states] == ["!A", "A"]
    assert [value for _when, value in states] == pytest.approx([0.0034, 0.0085], rel=1e-6)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.00595, rel=1e-6)


@pytest.mark.parametrize("key, value", [("capacitance", None), ("rise_capacitance", 0.0),
                                        ("fall_capacitance", -0.001), ("capacitance", "x")])
def test_missing_or_garbled_input_capacitance_fails(raw, tmp_path, key, value):
    broken = json.loads(json.dumps(raw))
    if value is None:
        del broken["pins"]["A"][key]
    else:
        broken["pins"]["A"][key] = value
    path = tmp_path / "broken.mvtm.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(tables.TableError, match=f"input A has a {key}") as caught:
        tables.load(path)
    print(f"  {key} = {value!r}: {caught.value}")



def test_leakage_follows_the_header_unit(small):
    shipped = kits.read_header("ihp-sg13g2")
    header = dict(shipped) | {"capacitive_load_unit": list(shipped["capacitive_load_unit"])}
    library = parse_liberty(liberty.write(dataclasses.replace(small, header=header)))
    cell = library.get_groups("cell")[0]
    values = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    print(f"leakage in {text_of(library['leakage_power_unit'])}: {values}")
    assert values == pytest.approx([3.4, 8.5], rel=1e-6)


def test_opensta_reads_without_warning(small, lib_file, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_file}\n"
                      f"report_lib_cell {liberty.library_name(small)}/{small.cell}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not complaints, complaints
    assert "A -> Y" in output


def test_yosys_reads(lib_file):
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib_file}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout[-2000:] + result.stderr)
    assert result.returncode == 0
    assert "Imported 1 cell types" in result.stdout
