# max_capacitance and the solved range

from types import SimpleNamespace

import numpy as np
import pytest

from numthreshwave import axes, cells, characterise, drive, kits, metrics, mvtm, rc, reference, tables, testbench

LIMIT = 1.5e-9
SLEWS = [20e-12, 1.5e-9]
LOADS = [1e-15, 30e-15, 90e-15]
CELL = SimpleNamespace(name="synthetic_inv")
FAST = cells.Arc("A", "Y", "fall", "rise", {})
SLOW = cells.Arc("A", "Y", "rise", "fall", {})

# transitions in ps at each (slew, load); every corner differs, and the last row crosses 1.5 ns
FAST_ROWS = [[30.0, 400.0, 1100.0], [900.0, 1300.0, 1900.0]]
SLOW_ROWS = [[40.0, 500.0, 1400.0], [1000.0, 1420.0, 1520.0]]


@pytest.fixture(scope="module")
def setup_():
    return testbench.setup("sky130A")


def point(transition, shares):
    """Crossings of a straight edge with the given transition (the sky130 derate is 1)."""
    return {"crossings": [100e-12 + (share - 0.5) / 0.6 * transition for share in shares]}


def result(setup_, arcs, rows):
    shares = setup_.shares()
    points = [{(s, c): point(rows_of[i][j] * 1e-12, shares) for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS)}
              for rows_of in rows]
    return {"input": "A", "output": "Y", "slews": SLEWS, "loads": LOADS, "arc_objects": arcs, "points": points,
            "solved": tables.SolvedRange(600e-15, 2000.0, 0.5e-15)}


def test_transition_of_the_synthetic_point(setup_):
    assert setup_.header["slew_derate_from_library"] == 1.0
    found = axes.transition_of(point(700e-12, setup_.shares()), setup_, FAST, setup_.shares())
    assert found == pytest.approx(700e-12, rel=1e-9)


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_max_capacitance_by_hand_in_either_order(setup_, order):
    rows = [FAST_ROWS if arc is FAST else SLOW_ROWS for arc in order]
    found = characterise.max_capacitance(setup_, CELL, "Y", [result(setup_, list(order), rows)],
                                         setup_.shares(), LIMIT)

    # the fast arc crosses between 30 and 90 fF, the slow one in the last interval too but later
    fast = 30e-15 + (1500.0 - 1300.0) / (1900.0 - 1300.0) * 60e-15
    slow = 30e-15 + (1500.0 - 1420.0) / (1520.0 - 1420.0) * 60e-15
    print(f"  {[arc.name for arc in order]}: {found * 1e15:.4f} fF, by hand {fast * 1e15:.4f} and {slow * 1e15:.4f} fF")
    assert found == pytest.approx(min(fast, slow), rel=1e-9)
    assert fast < slow


def test_max_capacitance_in_the_first_interval(setup_):
    rows = [[[30.0, 400.0, 1100.0], [900.0, 1600.0, 1900.0]]]
    found = characterise.max_capacitance(setup_, CELL, "Y", [result(setup_, [FAST], rows)], setup_.shares(), LIMIT)
    expected = 1e-15 + (1500.0 - 900.0) / (1600.0 - 900.0) * 29e-15
    print(f"  {found * 1e15:.4f} fF, by hand {expected * 1e15:.4f} fF")
    assert found == pytest.approx(expected, rel=1e-9)


def test_output_that_never_reaches_the_limit_is_an_error(setup_):
    rows = [[[30.0, 400.0, 1100.0], [900.0, 1300.0, 1499.0]]]
    with pytest.raises(characterise.CharacteriseError, match="no max_capacitance") as caught:
        characterise.max_capacitance(setup_, CELL, "Y", [result(setup_, [FAST], rows)], setup_.shares(), LIMIT)
    print(f"  {caught.value}")


@pytest.mark.parametrize("totals, ohms, nears", [((700e-15, 800e-15), (2000.0, 1022.0), (0.5e-15, 0.6e-15)),
                                                 ((800e-15, 700e-15), (1022.0, 2000.0), (0.6e-15, 0.5e-15))])
def test_output_range_takes_the_narrowest_limits_in_either_order(setup_, totals, ohms, nears):
    results = [{"input": pin, "output": "Y", "solved": tables.SolvedRange(total, r, near)}
               for pin, total, r, near in zip("AB", totals, ohms, nears)]
    solved = characterise.output_range(CELL, "Y", results, 650e-15)
    print(f"  {solved.text()}")
    assert solved == tables.SolvedRange(650e-15, 1022.0, 0.6e-15)

    # the grid's largest total stands when max_capacitance is smaller
    assert characterise.output_range(CELL, "Y", results, 20e-15).total == axes.GRID_TOTAL

    # a pin pair whose pre-pass solved less than the output's total is an error
    with pytest.raises(characterise.CharacteriseError, match="solved totals") as caught:
        characterise.output_range(CELL, "Y", results, 750e-15)
    print(f"  {caught.value}")


# tests on the characterised CI cells
CI_CELLS = ("inv_2", "nand2_1", "xor2_1", "buf_8")


def cell_tables(kit_name, short):
    cell_name = kits.get(kit_name).cell_name(short)
    return tables.load(drive.ensure_tables(kit_name, cell_name))


def slowest_at_the_limit(found, output):
    """Gives the arc, pair and load at which the output reaches the largest slew's transition limit first."""
    best = None
    for pair in found.pairs:
        if pair.output != output:
            continue
        for arc in pair.arcs:
            row = arc.transition_grid()[-1]
            if row[-1] >= pair.slews[-1]:
                load = tables.limit_load(pair.loads, row, pair.slews[-1])
                if best is None or load < best[2]:
                    best = (arc, pair, load)
    return best


def test_buf8_max_capacitance_lies_on_its_table():
    found = cell_tables("ihp-sg13g2", "buf_8")
    largest = found.pins["X"]["max_capacitance"]
    arc, pair, load = slowest_at_the_limit(found, "X")
    print(f"  sg13g2_buf_8 X: max_capacitance {largest * 1e15:.1f} fF from {arc.name}, load axis "
          f"{pair.loads[0] * 1e15:g} to {pair.loads[-1] * 1e15:.1f} fF")

    # lie strictly inside the axis, where the slowest arc's transition is the limit
    assert pair.loads[0] < largest < pair.loads[-1]
    assert largest == pytest.approx(load, rel=1e-9)
    assert arc.transition(pair.slews[-1], largest) == pytest.approx(pair.slews[-1], rel=1e-9)
    for other in pair.arcs:
        assert other.transition(pair.slews[-1], largest) <= pair.slews[-1] * (1 + 1e-9)


def test_max_capacitance_against_a_second_simulation():
    kit_name = "sky130A"
    found = cell_tables(kit_name, "xor2_1")
    largest = found.pins["X"]["max_capacitance"]
    arc, pair, _load = slowest_at_the_limit(found, "X")
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, found.cell)
    spice_arc = cells.Arc(arc.input, arc.output, arc.output_edge, arc.input_edge, dict(arc.side))
    load = rc.parse_load(f"pi:Cn={largest * 1e15:.6g}f,R=0,Cf=0")

    # run the transistors at that load and the largest slew, and the other edge beside it
    [point] = reference.run(setup_, cell, spice_arc, [(pair.slews[-1], load)], table=arc)
    simulated = point.figures.near_end_slew
    other = [a for a in pair.arcs if a.output_edge != arc.output_edge and a.side == arc.side][0]
    print(f"  {found.cell} {arc.name}: max_capacitance {largest * 1e15:.2f} fF; ngspice transition "
          f"{simulated * 1e12:.1f} ps against {pair.slews[-1] * 1e12:g} ps; the {other.output_edge} edge's table "
          f"gives {other.transition(pair.slews[-1], largest) * 1e12:.1f} ps there")
    assert simulated == pytest.approx(pair.slews[-1], rel=axes.REFINE_PCT / 100)
    assert abs(other.transition(pair.slews[-1], largest) - simulated) > axes.REFINE_PCT / 100 * simulated


def just_past(solved, factor):
    """Loads on each limit of a range, moved by factor past it (above 1) or inside it (below 1)."""
    femto = 1e15
    total, ohms, near = solved.total, solved.resistance, solved.near
    inward = 2.0 - factor
    return {
        "total": rc.parse_load(f"pi:Cn=100f,R=20,Cf={(total * factor - 100e-15) * femto:.9g}f"),
        "resistance": rc.parse_load(f"pi:Cn=20f,R={ohms * factor:.9g},Cf=200f"),
        "near-end capacitance": rc.parse_load(f"pi:Cn={near * inward * femto:.9g}f,R=342,Cf=200f"),
    }


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_drive_refuses_a_load_just_past_each_limit_before_any_solve(kit_name, monkeypatch):
    found = cell_tables(kit_name, "nand2_1")
    solved = found.pins["Y"]["solved_range"]

    # fail loudly if anything is solved
    def no_solve(*args, **kwargs):
        raise AssertionError("a solve ran for a load outside the range")
    monkeypatch.setattr(mvtm, "drive", no_solve)
    monkeypatch.setattr(reference, "run", no_solve)

    for limit, load in just_past(solved, 1.001).items():
        with pytest.raises(drive.DriveError, match="outside the solved range") as caught:
            drive.solve(kit_name, "nand2_1", "A:Y:fall", 20e-12, load, listed={})
        print(f"  {load.text}: {caught.value}")
        assert limit in str(caught.value)


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("short", CI_CELLS)
def test_worst_shapes_just_inside_solve_at_both_slew_ends(kit_name, short):
    found = cell_tables(kit_name, short)
    for output, pin in found.pins.items():
        if pin["direction"] != "output":
            continue
        solved = pin["solved_range"]
        inside = tables.SolvedRange(solved.total * 0.999999, solved.resistance * 0.999999, solved.near * 1.000001)
        for pair in found.pairs:
            for arc in pair.arcs:
                for slew in (pair.slews[0], pair.slews[-1]):
                    for load in axes.worst_shapes(inside):
                        assert solved.passes(load) == []
                        wave = mvtm.drive(arc, slew, load)
                        largest = wave.details["capacitances"].max()
                        assert largest <= pair.loads[-1]
                print(f"  {found.cell} {arc.name}: worst shapes of {solved.text()} solve at "
                      f"{pair.slews[0] * 1e12:g} and {pair.slews[-1] * 1e12:g} ps")


@pytest.mark.parametrize("text", ["pi:Cn=5f,R=2000,Cf=500f", "pi:Cn=2f,R=1022,Cf=598f"])
def test_nand2_loads_that_failed_mid_solve_now_meet_the_bounds(text):
    bounds = metrics.load_bounds()
    result = drive.solve("sky130A", "nand2_1", "A:Y:fall", 20e-12, rc.parse_load(text), listed={})
    print(drive.report(result, bounds))
    for figure in metrics.FIGURES:
        pct, ps = metrics.bound(bounds, "drive", figure)
        value, simulated = result.methods["MVTM"].get(figure), result.methods["ngspice"].get(figure)
        assert metrics.within(value, simulated, pct, ps), f"{figure} {value * 1e12:.2f} ps against {simulated * 1e12:.2f} ps"
    assert "solved range total up to" in drive.report(result, bounds)


def random_loads(solved, count, generator):
    """Draws pi and ladder loads inside a range, log-uniform in total, Cn and R, with the wire share uniform."""
    loads = []
    while len(loads) < count:
        total = float(np.exp(generator.uniform(np.log(2e-15), np.log(solved.total))))
        near = float(np.exp(generator.uniform(np.log(solved.near), np.log(total))))
        ohms = float(np.exp(generator.uniform(np.log(10.0), np.log(solved.resistance))))
        rest = total - near
        if len(loads) % 2:
            wire = rest * generator.uniform(0.05, 1.0)
            load = rc.Load("ladder", near, ohms, wire, rest - wire, int(generator.integers(1, 10)))
        else:
            load = rc.Load("pi", near, ohms, 0.0, rest, 1)
        if not solved.passes(load):
            loads.append(load)
    return loads


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("short", CI_CELLS)
def test_random_loads_inside_the_range_solve(kit_name, short):
    found = cell_tables(kit_name, short)
    generator = np.random.default_rng(20261220)
    for pair in found.pairs:
        solved = found.pins[pair.output]["solved_range"]
        for arc in pair.arcs:
            for load in random_loads(solved, 6, generator):
                slew = float(np.exp(generator.uniform(np.log(pair.slews[0]), np.log(pair.slews[-1]))))
                wave = mvtm.drive(arc, slew, load)
                assert wave.details["capacitances"].max() <= pair.loads[-1]
            print(f"  {found.cell} {arc.name}: 6 loads inside {solved.text()} solve")
