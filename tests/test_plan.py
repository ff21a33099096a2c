# Task planning and session block tests

import pytest

from numthreshwave import cells, characterise, decks, testbench

KIT = "ihp-sg13g2"


def describe(tasks):
    return [(task.cell, task.part, task.parts) for task in tasks]


@pytest.mark.parametrize("names", [["sg13g2_inv_2", "sg13g2_nand2_1"], ["sg13g2_nand2_1", "sg13g2_inv_2"]])
def test_largest_cell_starts_first_in_either_order(names):
    tasks = characterise.plan_tasks(KIT, names, 1)
    print(describe(tasks))
    assert describe(tasks) == [("sg13g2_nand2_1", 0, 1), ("sg13g2_inv_2", 0, 1)]


@pytest.mark.parametrize("jobs", [2, 3])
def test_two_workers_split_every_cell_with_two_pin_pairs(jobs):
    tasks = characterise.plan_tasks(KIT, ["sg13g2_inv_2", "sg13g2_xor2_1", "sg13g2_nand2_1"], jobs)
    print(f"{jobs} workers: {describe(tasks)}")
    assert describe(tasks) == [("sg13g2_nand2_1", 0, 2), ("sg13g2_nand2_1", 1, 2), ("sg13g2_xor2_1", 0, 2),
                               ("sg13g2_xor2_1", 1, 2), ("sg13g2_inv_2", 0, 1)]


def test_cell_is_split_in_two_at_most():
    tasks = characterise.plan_tasks(KIT, ["sg13g2_nand2_1"], 8)
    print(describe(tasks))
    assert describe(tasks) == [("sg13g2_nand2_1", 0, 2), ("sg13g2_nand2_1", 1, 2)]


@pytest.mark.parametrize("jobs", [1, 2, 8])
def test_cell_with_one_pin_pair_is_never_split(jobs):
    tasks = characterise.plan_tasks(KIT, ["sg13g2_inv_2"], jobs)
    assert describe(tasks) == [("sg13g2_inv_2", 0, 1)]


def test_single_worker_takes_every_cell_whole():
    tasks = characterise.plan_tasks(KIT, ["sg13g2_inv_2", "sg13g2_nand2_1"], 1)
    assert all(task.parts == 1 for task in tasks)


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_split_pairs_balances_arcs(order):
    sizes = {"A": 4, "B": 2, "C": 2}
    pairs = {(pin, "Y"): ["arc"] * sizes[pin] for pin in order}
    parts = characterise.split_pairs(pairs, 2)
    print(f"{order}: {parts}")
    assert [sum(sizes[pin] for pin, _out in part) for part in parts] == [4, 4]
    assert parts[0] == [("A", "Y")]
    assert sorted(pin for part in parts for pin, _out in part) == ["A", "B", "C"]


def test_blocks_set_state_by_alter_only():
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "nand2_1")
    arc = cells.Arc("A", "Y", "fall", "rise", {"B": 1})
    function, _expect = decks.function_block(cell, setup_.corner)
    ramps = [[(20e-12, 2e-15, setup_.ramp(20e-12, "rise")), (20e-12, 8e-15, setup_.ramp(20e-12, "rise"))]]
    transition, _expect, _names, _stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold("rise"))], ramps, setup_.shares(),
        testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    assert function.splitlines()[0] == "option gmin=1e-15"
    assert transition.splitlines()[0] == "option gmin=1e-12"
    for label, text in (("function", function), ("transition", transition)):
        words = [line.split()[0] for line in text.splitlines() if line.strip()]
        print(f"{label}: {len(words)} commands, {words.count('alter')} alter, {words.count('destroy')} destroy")
        assert "alterparam" not in words and "reset" not in words
        assert words.count("destroy") == words.count("op") + words.count("tran")

    # every point sets the switching input, the side input and the load
    points = transition.split("destroy all")[:-1]
    for point in points:
        assert "alter @va_src[pwl]" in point and "alter @vb_src[pwl]" in point
        assert "alter @cload_y[capacitance]" in point


def test_arc_that_leaves_an_input_unset_is_an_error():
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "nand2_1")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    with pytest.raises(ValueError, match="leaves inputs"):
        decks.transition_control(cell, setup_.corner, [(arc, 0.6)], [[(20e-12, 2e-15, 33e-12)]], setup_.shares(),
                                 testbench.RAMP_START, characterise.TAIL_FACTORS[0])
