# Reference runs on RC loads

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from numthreshwave import cells, characterise, metrics, rc, reference, spice, tables, testbench

SKY = "sky130A"
IHP = "ihp-sg13g2"
SLEW = 20e-12
LUMPED = "pi:Cn=10f,R=0,Cf=0"
PI = "pi:Cn=2f,R=1022,Cf=200f"
LADDER = "ladder:Cn=20f,R=1000,C=200f,Cf=100f,N=5"

# two-slope source of the ladder check, in seconds and volts
SOURCE_TIMES = [0.0, 30e-12, 80e-12]
SOURCE_VOLTS = [0.0, 1.2, 1.8]
LEVELS = {"f10": 0.18, "f50": 0.9, "f90": 1.62}


@pytest.mark.parametrize("kit_name, spec", [(SKY, "A:Y:fall"), (IHP, "A:Y:rise")])
def test_lumped_load_matches_the_characterisation_runner(build, kit_name, spec):
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, "inv_2")

    # characterisation runner at 10 fF in the cell's own session
    with testbench.open_session(setup_, cell) as session:
        arc = reference.find_arc(setup_, cell, spec, session=session)
        print(f"{kit_name} {cell.name} {arc.name}: characterisation point", flush=True)
        found = characterise.run_points(session, setup_, cell, [(arc, [(SLEW, 10e-15)])], "second simulation")
    runner = found[arc.name][(SLEW, 10e-15)]

    # reference on the same load written as a lumped pi
    print(f"{kit_name} {cell.name} {arc.name}: reference on {LUMPED}", flush=True)
    [point] = reference.run(setup_, cell, arc, [(SLEW, LUMPED)])

    # compare at the output and slew thresholds
    shares = setup_.shares()
    thresholds = tables.thresholds_for(setup_.header, arc.output_edge)
    for key in ("slew_low", "output", "slew_high"):
        share = thresholds[key]
        expected = runner["crossings"][shares.index(share)]
        print(f"  share {share}: reference {point.near[share] * 1e12:.4f} ps, "
              f"characterisation {expected * 1e12:.4f} ps")
        assert point.near[share] == pytest.approx(expected, abs=0.2e-12)
        assert point.far[share] == point.near[share]
    assert point.figures.wire_delay == 0.0
    assert point.figures.gate_delay == point.near[thresholds["output"]]


@pytest.mark.parametrize("kit_name, spec", [(SKY, "A:Y:fall"), (IHP, "A:Y:rise")])
def test_far_end_of_a_pi_load_lags_by_about_its_elmore_delay(build, kit_name, spec):
    # write the inverter's arc out, so that no function block loads the models once more
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, "inv_2")
    edge = spec.split(":")[2]
    arc = cells.Arc("A", "Y", edge, "fall" if edge == "rise" else "rise", {})
    print(f"{kit_name} {cell.name}: {reference.arc_text(arc)} on {PI}", flush=True)
    load = rc.parse_load(PI)
    [point] = reference.run(setup_, cell, arc, [(SLEW, load)])

    # compare the wire delay with R times Cf
    output = tables.thresholds_for(setup_.header, arc.output_edge)["output"]
    elmore = load.resistance * load.far
    figures = point.figures
    print(f"  gate delay {figures.gate_delay * 1e12:.2f} ps, near-end slew {figures.near_end_slew * 1e12:.2f} ps, "
          f"wire delay {figures.wire_delay * 1e12:.2f} ps, Elmore {elmore * 1e12:.2f} ps")
    assert point.far[output] > point.near[output]
    assert elmore / 2 <= figures.wire_delay <= 2 * elmore
    assert point.tries == 1


def ladder_deck(load):
    """Writes the ladder as explicit pi sections, independent of the solver's node lumping."""
    section_resistance = load.resistance / load.sections
    half = load.wire / load.sections / 2
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in zip(SOURCE_TIMES, SOURCE_VOLTS))
    lines = ["* five-section RC ladder driven by a two-slope ramp", f"V1 n0 0 pwl({pwl})",
             f"Cnear n0 0 {load.near:.6g}"]
    for section in range(1, load.sections + 1):
        lines += [f"R{section} n{section - 1} n{section} {section_resistance:.6g}",
                  f"Ca{section} n{section - 1} 0 {half:.6g}",
                  f"Cb{section} n{section} 0 {half:.6g}"]
    lines += [f"Cfar n{load.sections} 0 {load.far:.6g}", ".control", "tran 0.02p 1.5n 0 0.02p"]
    lines += [f"meas tran {name} when v(n{load.sections})={level:g} rise=1" for name, level in LEVELS.items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_rc_solver_matches_ngspice_on_a_ladder(build):
    load = rc.parse_load(LADDER)
    values = spice.run(spice.Deck(ladder_deck(load), SKY, list(LEVELS), "ladder check"))
    pct, ps = metrics.bound(metrics.load_bounds(), "rc_solver", "crossing")
    for name, level in LEVELS.items():
        solver = load.network.far_crossing(SOURCE_TIMES, SOURCE_VOLTS, level)
        print(f"  far end at {level:g} V: solver {solver * 1e12:.4f} ps, ngspice {values[name] * 1e12:.4f} ps, "
              f"allowed {metrics.allowed(values[name], pct, ps) * 1e12:.3f} ps")
        assert metrics.within(solver, values[name], pct, ps)


def test_comparison_fails_just_past_the_bound():
    pct, ps = metrics.bound(metrics.load_bounds(), "rc_solver", "crossing")
    for reference_time in (20e-12, 400e-12):
        allowed = metrics.allowed(reference_time, pct, ps)
        print(f"  reference {reference_time * 1e12:g} ps: allowed {allowed * 1e12:.3f} ps")
        assert metrics.within(reference_time + 0.99 * allowed, reference_time, pct, ps)
        assert metrics.within(reference_time - 0.99 * allowed, reference_time, pct, ps)
        assert not metrics.within(reference_time + 1.01 * allowed, reference_time, pct, ps)
        assert not metrics.within(reference_time - 1.01 * allowed, reference_time, pct, ps)


def test_one_rc_section_follows_its_analytic_ramp_response():
    resistance, capacitance, swing, ramp = 1000.0, 100e-15, 1.8, 50e-12
    tau = resistance * capacitance
    load = rc.parse_load(f"pi:Cn=0,R={resistance:g},Cf={capacitance * 1e15:g}f")

    def analytic(time):
        if time <= ramp:
            return swing / ramp * (time - tau * (1.0 - math.exp(-time / tau)))
        at_end = analytic(ramp)
        return swing + (at_end - swing) * math.exp(-(time - ramp) / tau)

    # node voltage at breakpoints during the ramp and the hold
    times = [0.0, 10e-12, ramp, 3 * ramp, 10 * ramp]
    volts = [swing * min(time / ramp, 1.0) for time in times]
    states = load.network.response(times, volts)
    for time, state in zip(times[1:], states[1:]):
        print(f"  {time * 1e12:g} ps: solver {state[0]:.9f} V, analytic {analytic(time):.9f} V")
        assert state[0] == pytest.approx(analytic(time), rel=1e-6)

    # crossings during the ramp and after it, the second in closed form
    for level in (0.1 * swing, 0.5 * swing, 0.9 * swing):
        found = load.network.far_crossing([0.0, ramp], [0.0, swing], level)
        if level > analytic(ramp):
            expected = ramp + tau * math.log((swing - analytic(ramp)) / (swing - level))
        else:
            expected = brentq(lambda time: analytic(time) - level, 1e-18, ramp, xtol=1e-22, rtol=1e-14)
        print(f"  level {level:.2f} V: solver {found * 1e12:.6f} ps, analytic {expected * 1e12:.6f} ps")
        assert found == pytest.approx(expected, rel=1e-6)


def test_arc_that_the_cell_lacks_names_the_arcs(build):
    setup_ = testbench.setup(IHP)
    buffer = cells.load(IHP, "buf_2")
    with pytest.raises(cells.CellError) as caught:
        reference.find_arc(setup_, buffer, "A:Y:rise")
    print(caught.value)
    assert "A:X:rise" in str(caught.value) and "A:X:fall" in str(caught.value)

    # an input the inverter lacks, then specs that cannot be read
    inverter = cells.load(IHP, "inv_2")
    assert reference.find_arc(setup_, inverter, "A:Y:fall").input_edge == "rise"
    with pytest.raises(cells.CellError) as caught:
        reference.find_arc(setup_, inverter, "Z:Y:fall")
    print(caught.value)
    assert "A:Y:rise" in str(caught.value) and "A:Y:fall" in str(caught.value)
    for spec in ("A-Y-fall", "A:Y:up"):
        with pytest.raises(cells.CellError, match="INPUT:OUTPUT:rise") as caught:
            reference.find_arc(setup_, inverter, spec)
        print(caught.value)


@pytest.mark.parametrize("slew", [0.0, -20e-12, float("nan")])
def test_slew_of_zero_or_below_is_an_error(build, slew):
    setup_ = testbench.setup(IHP)
    cell = cells.load(IHP, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    with pytest.raises(ValueError, match="slew") as caught:
        reference.run(setup_, cell, arc, [(SLEW, LUMPED), (slew, LUMPED)])
    print(caught.value)
    assert not (build / "run").exists()


class ShortSession:
    """Answers a reference block without ngspice; a point's far end settles only when its stop reaches 'settles_at'."""

    def __init__(self, setup_, edge, settles_at):
        self.vdd = setup_.vdd
        self.edge = edge
        self.settles_at = settles_at
        self.blocks = []

    def run(self, block):
        self.blocks.append(block)
        stops = [float(match) for match in re.findall(r"^tran \S+ (\S+) 0 \S+$", block.commands, re.MULTILINE)]
        begin, target = (0.0, self.vdd) if self.edge == "rise" else (self.vdd, 0.0)
        values = {}
        for name in block.expect:
            point, kind = name.split("_", 1)
            stop = stops[int(point[1:])]
            if kind in ("vb", "fb"):
                values[name] = begin
            elif kind == "ve":
                reached = 0.99 if stop >= self.settles_at else 0.9
                values[name] = begin + reached * (target - begin)
            elif kind in ("te", "stop"):
                values[name] = stop
            elif kind == "tin":
                values[name] = 30e-12
            else:
                values[name] = (40e-12 if kind[0] == "n" else 60e-12) + int(kind[1:]) * 1e-12
        return values


class ShortSessions:
    def __init__(self, session):
        self.session = session

    def get(self, cell, output, shape):
        return self.session


def test_short_far_end_is_sent_again_then_fails():
    setup_ = testbench.setup(IHP)
    cell = cells.load(IHP, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    points = [(SLEW, PI), (1.5 * SLEW, PI)]

    # settle both points on their second try
    first_stops = [reference.timing(setup_, arc, slew, rc.parse_load(load), None, *reference.TRIES[0], 1.0)[1]
                   for slew, load in points]
    session = ShortSession(setup_, arc.output_edge, settles_at=1.01 * max(first_stops))
    found = reference.run(setup_, cell, arc, points, sessions=ShortSessions(session))
    print(f"  blocks sent: {[block.points for block in session.blocks]}, tries {[point.tries for point in found]}")
    assert [block.points for block in session.blocks] == [2, 1, 1]
    assert [point.tries for point in found] == [2, 2]
    assert all(point.stop > stop for point, stop in zip(found, first_stops))

    # never settle, so the third try fails
    session = ShortSession(setup_, arc.output_edge, settles_at=math.inf)
    with pytest.raises(reference.ReferenceRunError) as caught:
        reference.run(setup_, cell, arc, points, sessions=ShortSessions(session))
    print(caught.value)
    message = str(caught.value)
    assert cell.name in message and arc.name in message and "20.0 ps" in message and PI in message
    assert len(session.blocks) == 1 + 2 * (len(reference.TRIES) - 1)


def test_step_and_stop_follow_the_table():
    setup_ = testbench.setup(IHP)
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    shares = np.array(setup_.shares())
    slews = np.array([10e-12, 100e-12])
    loads = np.array([1e-15, 100e-15])

    # a driver of 5 kohm with an intrinsic delay of a fifth of the slew
    times = np.empty((len(slews), len(loads), len(shares)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            times[i, j] = 0.2 * slew + 5e3 * load * -np.log(1.0 - shares)
    table = tables.MvtmTable("sg13g2_inv_2", "A", "Y", "fall", "rise", {}, shares, slews, loads, times,
                             np.zeros((2, 2)), tables.thresholds_for(setup_.header, "fall"))
    load = rc.parse_load(PI)

    ramp, stop, step = reference.timing(setup_, arc, SLEW, load, table, 1.2, 5.0, 1.0)
    _ramp, _stop, finer = reference.timing(setup_, arc, SLEW, load, table, 1.2, 5.0, 4.0)
    settle = table.crossing(0.98, SLEW, 100e-15) * load.total / 100e-15
    elmore = load.resistance * load.far
    print(f"  ramp {ramp * 1e12:.2f} ps, stop {stop * 1e12:.1f} ps, step {step * 1e12:.4f} ps, "
          f"settling {settle * 1e12:.1f} ps, Elmore {elmore * 1e12:.1f} ps")
    assert finer == pytest.approx(step / 4)
    assert step <= max(ramp / reference.STEPS_PER_EDGE, (stop - testbench.RAMP_START) / reference.STEP_FLOOR)
    assert stop > testbench.RAMP_START + ramp / 2 + settle + 5 * elmore


@pytest.mark.parametrize("ramp, edge, expected", [
    (33e-12, 5e-9, 5e-9 / 300),
    (1e-9, 50e-12, 50e-12 / 100),
    (10e-12, 1e-12, 1e-12 / 100),
    (1e-12 * 0.99 * 1000 / 3, 1e-9, 1e-9 / 300),
    (1e-12 * 1.01 * 1000 / 3, 1e-9, 1.01e-9 / 300),
])
def test_largest_step_has_the_floor_of_the_edge(ramp, edge, expected):
    step = reference.largest_step(ramp, edge)
    print(f"  ramp {ramp * 1e12:.2f} ps, edge {edge * 1e12:.2f} ps: step {step * 1e12:.4f} ps")
    assert step == pytest.approx(expected)
