# Cell ports, functions and arcs

import itertools

import pytest

from numthreshwave import cells, kits, spice, testbench

SUPPLIES = {
    "sky130A": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
    "ihp-sg13g2": {"VDD": "primary_power", "VSS": "primary_ground"},
}

# inputs, output, rule and function text of each cell; and2 is and2_4 on sky130A and and2_1 on ihp-sg13g2
CELLS = {
    "inv_2": (["A"], "Y", lambda a: 1 - a, "!A"),
    "nand2_1": (["A", "B"], "Y", lambda a, b: 1 - (a & b), "!A | !B"),
    "xor2_1": (["A", "B"], "X", lambda a, b: a ^ b, "(!A&B) | (A&!B)"),
    "and2": (["A", "B"], "X", lambda a, b: a & b, "(A&B)"),
    "mux2_1": (["A0", "A1", "S"], "X", lambda a0, a1, s: a1 if s else a0, "(A0&!S) | (A1&S)"),
    "buf_8": (["A"], "X", lambda a: a, "A"),
}
AND2 = {"sky130A": "and2_4", "ihp-sg13g2": "and2_1"}

# arcs worked out by hand from each truth table: input pin, output edge, input edge and side state
ARCS = {
    "xor2_1": [
        ("A", "rise", "rise", {"B": 0}), ("A", "fall", "fall", {"B": 0}),
        ("A", "rise", "fall", {"B": 1}), ("A", "fall", "rise", {"B": 1}),
        ("B", "rise", "rise", {"A": 0}), ("B", "fall", "fall", {"A": 0}),
        ("B", "rise", "fall", {"A": 1}), ("B", "fall", "rise", {"A": 1}),
    ],
    "and2": [
        ("A", "rise", "rise", {"B": 1}), ("A", "fall", "fall", {"B": 1}),
        ("B", "rise", "rise", {"A": 1}), ("B", "fall", "fall", {"A": 1}),
    ],
    "mux2_1": [
        ("A0", "rise", "rise", {"A1": 0, "S": 0}), ("A0", "fall", "fall", {"A1": 0, "S": 0}),
        ("A0", "rise", "rise", {"A1": 1, "S": 0}), ("A0", "fall", "fall", {"A1": 1, "S": 0}),
        ("A1", "rise", "rise", {"A0": 0, "S": 1}), ("A1", "fall", "fall", {"A0": 0, "S": 1}),
        ("A1", "rise", "rise", {"A0": 1, "S": 1}), ("A1", "fall", "fall", {"A0": 1, "S": 1}),
        ("S", "rise", "rise", {"A0": 0, "A1": 1}), ("S", "fall", "fall", {"A0": 0, "A1": 1}),
        ("S", "rise", "fall", {"A0": 1, "A1": 0}), ("S", "fall", "rise", {"A0": 1, "A1": 0}),
    ],
    "buf_8": [
        ("A", "rise", "rise", {}), ("A", "fall", "fall", {}),
    ],
}
SENSES = {
    "xor2_1": {"A": "non_unate", "B": "non_unate"},
    "and2": {"A": "positive_unate", "B": "positive_unate"},
    "mux2_1": {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"},
    "buf_8": {"A": "positive_unate"},
}


def kit_cell(kit_name, cell_name):
    return AND2[kit_name] if cell_name == "and2" else cell_name


def truth_table(names, rule, output="Y"):
    return {
        cells.vector_key(dict(zip(names, values))): {output: rule(*values)}
        for values in itertools.product((0, 1), repeat=len(names))
    }


def column(names, rule):
    return {key: row["Y"] for key, row in truth_table(names, rule).items()}


def evaluate(expression, vector):
    """Evaluates a Liberty function of the form written by sum_of_products."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {}, dict(vector)))


def count_literals(expression):
    return sum(1 for word in expression.replace("!", " ").replace("&", " ").replace("|", " ")
               .replace("(", " ").replace(")", " ").split())


def make_arcs(*senses):
    """Builds arcs of one pin pair, each given as (input_edge, output_edge)."""
    return [cells.Arc("A", "Y", output_edge, input_edge, {}) for input_edge, output_edge in senses]


@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_load_finds_ports(kit_name, cell_name):
    cell = cells.load(kit_name, kit_cell(kit_name, cell_name))
    names, output, _rule, _function = CELLS[cell_name]
    print(f"{cell.name}: ports {cell.ports}, inputs {cell.inputs}, outputs {cell.outputs}")
    assert cell.name == kits.get(kit_name).cell_name(kit_cell(kit_name, cell_name))
    assert cell.inputs == names
    assert cell.outputs == [output]
    assert cell.supplies == SUPPLIES[kit_name]


@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_function_deck_gives_truth_table(build, kit_name, cell_name):
    names, output, rule, function = CELLS[cell_name]
    cell = cells.load(kit_name, kit_cell(kit_name, cell_name))

    # run the operating points
    setup_ = testbench.setup(kit_name)
    with testbench.open_session(setup_, cell) as session:
        truth, leakage = testbench.run_function(session, setup_, cell)
    for key, row in truth.items():
        print(f"{cell.name} {cells.when_text(dict(key))}: {output}={row[output]}, leakage {leakage[key]:.3e} W")

    # compare with the expected table and function
    assert truth == truth_table(names, rule, output)
    print(f"{cell.name}: function {cell.function(output)}")
    assert cell.function(output) == function


def test_midrail_output_is_an_error(build, kit_name, cases):
    netlist = cases / f"cells_midrail_{kit_name}.spice"
    cell = cells.load(kit_name, "midrail", netlist=netlist)
    print(f"{cell.name}: inputs {cell.inputs}, outputs {cell.outputs}")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]

    # run the operating points
    setup_ = testbench.setup(kit_name)
    with testbench.open_session(setup_, cell) as session, pytest.raises(cells.CellError) as caught:
        testbench.run_function(session, setup_, cell)
    print(caught.value)
    assert "output Y" in str(caught.value)


@pytest.mark.parametrize("names, rule, products, literals", [
    (["A", "B"], lambda a, b: 1 - (a & b), 2, 2),
    (["A", "B"], lambda a, b: 1 - (a | b), 1, 2),
    (["A", "B"], lambda a, b: a ^ b, 2, 4),
    (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0, 2, 4),
], ids=["nand2", "nor2", "xor2", "mux2"])
def test_sum_of_products(names, rule, products, literals):
    table = column(names, rule)
    expression = cells.sum_of_products(names, table)
    print(expression)
    for key, value in table.items():
        assert evaluate(expression, key) == value, f"{expression} wrong at {key}"
    assert len(expression.split("|")) == products
    assert count_literals(expression) == literals


def test_sum_of_products_nand2_text():
    assert cells.sum_of_products(["A", "B"], column(["A", "B"], lambda a, b: 1 - (a & b))) == "!A | !B"


def test_nand2_arcs_have_side_b_high():
    arcs = cells.list_arcs(["A", "B"], ["Y"], truth_table(["A", "B"], lambda a, b: 1 - (a & b)))
    for arc in arcs:
        print(f"{arc.name}: input {arc.input_edge}, when {arc.when}")
    a_arcs = [arc for arc in arcs if arc.input == "A"]
    assert [arc.side for arc in a_arcs] == [{"B": 1}, {"B": 1}]
    assert sorted(arc.output_edge for arc in a_arcs) == ["fall", "rise"]
    assert all(arc.input_edge != arc.output_edge for arc in arcs)
    assert len(arcs) == 4


def test_xor2_arcs_have_two_side_states():
    arcs = cells.list_arcs(["A", "B"], ["Y"], truth_table(["A", "B"], lambda a, b: a ^ b))
    for arc in arcs:
        print(f"{arc.name}: input {arc.input_edge}, when {arc.when}")
    for pin, other in (("A", "B"), ("B", "A")):
        pin_arcs = [arc for arc in arcs if arc.input == pin]
        assert len(pin_arcs) == 4
        assert sorted({arc.side[other] for arc in pin_arcs}) == [0, 1]

        # side low follows the input, side high inverts it
        for arc in pin_arcs:
            assert (arc.input_edge == arc.output_edge) == (arc.side[other] == 0)


@pytest.mark.parametrize("senses, expected", [
    ([("rise", "rise"), ("fall", "fall")], "positive_unate"),
    ([("rise", "fall"), ("fall", "rise")], "negative_unate"),
    ([("rise", "rise"), ("fall", "fall"), ("fall", "rise"), ("rise", "fall")], "non_unate"),
])
def test_timing_sense(senses, expected):
    arcs = make_arcs(*senses)
    assert cells.timing_sense(arcs) == expected
    assert cells.timing_sense(arcs[::-1]) == expected


@pytest.mark.parametrize("cell_name", sorted(ARCS))
def test_arcs_match_the_hand_list(cell_name):
    names, output, rule, _function = CELLS[cell_name]
    arcs = cells.list_arcs(names, [output], truth_table(names, rule, output))
    for arc in arcs:
        print(f"{cell_name} {arc.name}: input {arc.input_edge}, when {arc.when or 'always'}")

    # compare arc by arc, in a fixed order
    def order(row):
        pin, output_edge, _input_edge, side = row
        return pin, output_edge, sorted(side.items())

    found = [(arc.input, arc.output_edge, arc.input_edge, arc.side) for arc in arcs]
    assert all(arc.output == output for arc in arcs)
    assert sorted(found, key=order) == sorted(ARCS[cell_name], key=order)

    # check the sense of each pin pair, with the arcs in both orders
    for pin, sense in SENSES[cell_name].items():
        pin_arcs = [arc for arc in arcs if arc.input == pin]
        print(f"{cell_name} {pin}->{output}: {cells.timing_sense(pin_arcs)}")
        assert cells.timing_sense(pin_arcs) == sense
        assert cells.timing_sense(pin_arcs[::-1]) == sense
    assert sorted({arc.input for arc in arcs}) == sorted(SENSES[cell_name])


def test_timing_sense_from_xor2_arcs():
    arcs = cells.list_arcs(["A", "B"], ["Y"], truth_table(["A", "B"], lambda a, b: a ^ b))
    a_arcs = [arc for arc in arcs if arc.input == "A"]
    assert cells.timing_sense(a_arcs) == "non_unate"
    assert cells.timing_sense(a_arcs[::-1]) == "non_unate"


def test_logic_level_limits(kit_name):
    vdd = kits.get(kit_name).corner().vdd
    low, high = 0.1 * vdd, 0.9 * vdd
    print(f"{kit_name}: low limit {low} V, high limit {high} V")

    # read the rails and the limits themselves
    assert cells.logic_level(0.0, vdd, "Y") == 0
    assert cells.logic_level(low, vdd, "Y") == 0
    assert cells.logic_level(high, vdd, "Y") == 1
    assert cells.logic_level(vdd, vdd, "Y") == 1

    # step just past each limit, into the gap
    for volts in (low + 1e-6, high - 1e-6, 0.5 * vdd):
        with pytest.raises(cells.CellError, match="Y settles"):
            cells.logic_level(volts, vdd, "Y")
