# Table current source

import numpy as np
import pytest

from numthreshwave import current, metrics, mvtm, rc, tables, testbench
from test_mvtm import ANALYTIC_SHARE, SLEW, exact, resistor_table, show

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# the resistor driver's own output capacitance is zero; C_o must be above zero, so it takes a
# value a million times below the smallest load of its axis
RESISTOR_OUTPUT = 0.5e-21


def small_table(edge="rise"):
    [table] = [arc for arc in tables.load(CASES / "tables_small.mvtm.json").pairs[0].arcs if arc.output_edge == edge]
    return table


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, capacitance", [(0.1e-9, 10e-15), (0.23e-9, 7.3e-15), (0.42e-9, 37e-15)])
def test_plain_capacitor_reads_the_table(edge, slew, capacitance):
    # off the grid in slew and load, the last case in the last interval of both axes
    table = small_table(edge)
    wave = current.drive(table, slew, rc.parse_load(f"pi:Cn={capacitance * 1e15:g}f,R=0,Cf=0"))
    print(f"  {edge} at {slew * 1e12:g} ps on {capacitance * 1e15:g} fF: C' from "
          f"{wave.details['loads'].min() * 1e15:.4f} to {wave.details['loads'].max() * 1e15:.4f} fF, "
          f"clamps {wave.details['clamps']}")
    for k, share in enumerate(table.shares):
        expected = table.crossing(share, slew, capacitance)
        assert wave.times[k + 1] == pytest.approx(expected, rel=1e-3), f"crossing of {share} off the table"
    assert wave.details["clamps"] == {"bottom": 0, "top": 0}


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("text", ["pi:Cn=2f,R=342,Cf=200f", "pi:Cn=20f,R=500,Cf=480f",
                                  "pi:Cn=100f,R=342,Cf=200f", "ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5"])
def test_resistor_driver_matches_exact_solution(edge, text):
    load = rc.parse_load(text)
    wave = current.drive(resistor_table(edge), SLEW, load, RESISTOR_OUTPUT)
    found, reference = wave.figures(), exact(load)
    show(f"{edge} {text}", found, reference)
    for name in metrics.FIGURES:
        assert found.get(name) == pytest.approx(reference.get(name), rel=ANALYTIC_SHARE), \
            f"current source {name} off the exact solution"
    assert wave.edge == edge and len(wave.details["loads"]) == len(wave.shares) - 3


def test_one_step_per_interval_on_a_shielded_load():
    # the review's case: finer steps stall at every threshold and put the wire delay 4.6 % off
    load = rc.parse_load("pi:Cn=20f,R=500,Cf=480f")
    found, reference = current.drive(resistor_table(), SLEW, load, RESISTOR_OUTPUT).figures(), exact(load)
    error = found.wire_delay / reference.wire_delay - 1
    print(f"  wire delay {found.wire_delay * 1e12:.2f} ps against {reference.wire_delay * 1e12:.2f} ps, {error:+.2%}")
    assert abs(error) < 0.005


def family(times):
    """A driver of one slew over loads 1, 2 and 4 fF whose first threshold crosses at the given times."""
    shares = np.array([0.1, 0.5, 0.9])
    loads = np.array([1e-15, 2e-15, 4e-15])
    grid = np.empty((1, 3, 3))
    for j in range(3):
        grid[0, j] = [times[j], times[j] + 10e-12 * (j + 1), times[j] + 30e-12 * (j + 1)]
    table = tables.MvtmTable("clamp", "A", "Y", "rise", "fall", {}, shares, np.array([1e-11, 2e-11]), loads,
                             np.concatenate([grid, grid]), np.zeros((2, 3)), {})
    return current.Family(mvtm.Driver(table, 1e-11), "clamp case")


def test_clamp_at_both_axis_ends_is_counted():
    curves = family([5e-12, 8e-12, 14e-12])

    # below the first curve and above the last, then inside
    assert curves.load_at(0, 2e-12) == 1e-15
    assert curves.load_at(0, 20e-12) == 4e-15
    assert curves.load_at(0, 11e-12) == pytest.approx(3e-15, rel=1e-12)
    print(f"  clamps {curves.clamps}")
    assert curves.clamps == {"bottom": 1, "top": 1}


@pytest.mark.parametrize("times", [[5e-12, 8e-12, 7e-12], [9e-12, 8e-12, 14e-12]])
def test_curves_that_do_not_rise_with_load_are_refused(times):
    # an inverse needs the crossing to rise with the load; either pair out of order is refused
    with pytest.raises(current.CurrentError, match="does not rise with the load") as caught:
        family(times)
    print(f"  {caught.value}")


def test_clamp_in_a_solve_past_the_axis_top():
    # MVTM refuses this load, whose Cd,p runs past 60 fF; the current source clamps C' and counts it
    table = resistor_table(top=60e-15)
    load = rc.parse_load("pi:Cn=40f,R=342,Cf=200f")
    with pytest.raises(mvtm.SolveError):
        mvtm.drive(table, SLEW, load)
    wave = current.drive(table, SLEW, load, RESISTOR_OUTPUT)
    print(f"  clamps {wave.details['clamps']}, C' up to {wave.details['loads'].max() * 1e15:.1f} fF")
    assert wave.details["clamps"]["top"] > 0 and wave.details["loads"].max() == pytest.approx(60e-15)


@pytest.mark.parametrize("value", [None, 0.0, -1e-15, float("nan")])
def test_missing_zero_or_negative_output_capacitance_is_an_error(value):
    table = resistor_table()
    table.output_capacitance = value
    with pytest.raises(current.CurrentError, match="C_o") as caught:
        current.drive(table, SLEW, rc.parse_load("pi:Cn=20f,R=500,Cf=480f"))
    print(f"  C_o {value}: {caught.value}")


def test_output_capacitance_comes_from_the_table():
    table = small_table("fall")
    load = rc.parse_load("pi:Cn=3f,R=800,Cf=30f")
    wave = current.drive(table, 0.2e-9, load)
    print(f"  C_o {wave.details['output_capacitance'] * 1e15:.2f} fF")
    assert wave.details["output_capacitance"] == table.output_capacitance
    other = current.drive(table, 0.2e-9, load, 2 * table.output_capacitance)
    assert other.times[3] != wave.times[3]


@pytest.fixture(scope="module")
def shared_sessions():
    """Keeps one set of reference sessions a kit over the cases, so a cell loads its models once."""
    from numthreshwave import characterise, reference

    opened = {}

    def get(kit_name):
        if kit_name not in opened:
            opened[kit_name] = reference.Sessions(testbench.setup(kit_name))
        return opened[kit_name]

    yield get
    for sessions in opened.values():
        sessions.close()


# The cases of the architecture's section on time-variant drivers: kit, cell, arc, slew, load,
# and where the cell's table comes from. and2_4 is not a CI cell, so its arc is cut from the
# tables of make characterise into a case file.
NGSPICE_CASES = (
    ("sky130A", "sky130_fd_sc_hd__inv_2", "A-Y-fall", 500e-12, "pi:Cn=2f,R=1022,Cf=200f", None),
    ("sky130A", "sky130_fd_sc_hd__inv_2", "A-Y-fall", 500e-12, "pi:Cn=20f,R=500,Cf=480f", None),
    ("sky130A", "sky130_fd_sc_hd__and2_4", "A-X-fall_B1", 20e-12, "pi:Cn=2f,R=1022,Cf=200f",
     CASES / "current_sky130_fd_sc_hd__and2_4_A-X-fall_B1.mvtm.json"),
    ("sky130A", "sky130_fd_sc_hd__buf_8", "A-X-fall", 20e-12, "pi:Cn=2f,R=1022,Cf=200f", None),
    ("ihp-sg13g2", "sg13g2_inv_2", "A-Y-rise", 20e-12, "pi:Cn=3.1f,R=1397,Cf=200.2f", None),
)


@pytest.mark.parametrize("kit_name, cell_name, arc_name, slew, text, case_file", NGSPICE_CASES,
                         ids=[f"{case[1].split('__')[-1]}-{case[2]}-{case[3] * 1e12:g}p-{case[4]}"
                              for case in NGSPICE_CASES])
def test_time_variant_case_against_ngspice(kit_name, cell_name, arc_name, slew, text, case_file, shared_sessions):
    from numthreshwave import cells, characterise, drive, reference

    path = case_file or drive.table_path(kit_name, cell_name)
    assert path is not None and path.is_file(), f"no table of {cell_name}; run make characterise-ci first"
    [table] = [arc for pair in tables.load(path).pairs for arc in pair.arcs if arc.name == arc_name]
    load = rc.parse_load(text)

    # solve by both methods and by ngspice
    source = current.drive(table, slew, load).figures()
    steps = mvtm.drive(table, slew, load).figures()
    setup_ = testbench.setup(kit_name)
    arc = cells.Arc(table.input, table.output, table.output_edge, table.input_edge, dict(table.side))
    [found] = reference.run(setup_, cells.load(kit_name, cell_name), arc, [(slew, load)], table=table,
                            sessions=shared_sessions(kit_name))

    # judge the current source at the gate's bounds, as a listed miss where the list holds the arc
    bounds = metrics.load_bounds()
    key = drive.listed_key(kit_name, cell_name, arc_name, slew)
    listed = drive.listed_arcs(method="current").get(key)
    misses = []
    for figure in metrics.FIGURES:
        pct, ps = metrics.bound(bounds, "drive", figure)
        value, reference_value = source.get(figure), found.figures.get(figure)
        share = 100 * (value / reference_value - 1)
        print(f"  {metrics.LABELS[figure]}: current source {value * 1e12:.2f} ps ({share:+.1f} %), MVTM "
              f"{steps.get(figure) * 1e12:.2f} ps, ngspice {reference_value * 1e12:.2f} ps")
        if not metrics.within(value, reference_value, pct, ps):
            misses.append(f"{metrics.LABELS[figure]} {share:+.1f} %")
    if misses and listed is not None:
        print(f"  listed miss numthreshwave:current:{key} ({listed}): {', '.join(misses)}")
    assert not misses or listed is not None, f"{key} misses and is not listed: {', '.join(misses)}"
