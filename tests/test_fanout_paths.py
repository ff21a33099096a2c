# Short paths on lumped nets with loads

import copy
from pathlib import Path

import pytest

from numthreshwave import cells, kits, library, mvtm, opensta, paths, pathsta, rc, spice, tables, testbench

ROOT = Path(__file__).resolve().parents[1]
PATHS = ROOT / "tests" / "cases" / "paths"
LIBERTY = ROOT / "liberty"
AND2_TABLE = ROOT / "tests" / "cases" / "current_sky130_fd_sc_hd__and2_4_A-X-fall_B1.mvtm.json"

LUMPED = """kit = "sky130A"
slews = ["5p", "20p"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "nand2_1", pin = "A", when = "B=1"}]
"""

WIRED = 'kit = "sky130A"\n' + """
[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "pi:Cn=2f,R=342,Cf=200f"
""" * 5


def write_path(folder, text, name="case.toml"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def resolved_of(name):
    spec = paths.read_path(PATHS / f"{name}.toml")
    return paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))


# reading a lumped path

def test_lumped_path_with_loads_reads():
    spec = paths.read_path(PATHS / "sky130A_fanout_mixed.toml")
    [stage] = spec.stages
    assert not spec.wired and not stage.wired and stage.load == paths.NO_WIRE
    assert spec.slews == (5e-12, 20e-12, 300e-12, 1.5e-9)
    assert [(fanout.cell, fanout.pin, fanout.count, fanout.side) for fanout in stage.fanout] == [
        ("sky130_fd_sc_hd__nand2_1", "A", 1, {"B": 1}),
        ("sky130_fd_sc_hd__xor2_1", "B", 1, {"A": 1}),
        ("sky130_fd_sc_hd__mux2_1", "S", 1, {"A0": 0, "A1": 1})]
    assert [instance.name for instance in stage.load_instances()] == ["u1_l1", "u1_l2", "u1_l3"]
    assert spec.holds() == [("u1_l1_B", 1), ("u1_l2_A", 1), ("u1_l3_A0", 0), ("u1_l3_A1", 1)]
    assert paths.read_path(PATHS / "sky130A_ci.toml").slews == paths.SLEWS
    print(f"  {spec.name}: 3 loads on a lumped net, slews {spec.slews}")


def test_count_gives_numbered_copies(tmp_path):
    text = LUMPED.replace('when = "B=1"}', 'when = "B=1", count = 3}, {cell = "inv_2", pin = "A"}')
    [stage] = paths.read_path(write_path(tmp_path, text)).stages
    names = [(instance.name, instance.fanout.cell.removeprefix("sky130_fd_sc_hd__"))
             for instance in stage.load_instances()]
    assert names == [("u1_l1", "nand2_1"), ("u1_l2", "nand2_1"), ("u1_l3", "nand2_1"), ("u1_l4", "inv_2")]
    print(f"  {names}")


@pytest.mark.parametrize("text, message", [
    (WIRED.replace('net = "pi:Cn=2f,R=342,Cf=200f"', 'net = "pi:Cn=2f,R=342,Cf=200f"\n'
                   'loads = [{cell = "inv_2", pin = "A"}]', 1), "loads can only sit on a lumped net"),
    (WIRED.replace('net = "pi:Cn=2f,R=342,Cf=200f"\n', "", 1), "only stages 2, 3, 4, 5 of 5 have a net"),
    ('kit = "sky130A"\n', "0 stages, a path on lumped nets needs 1 or more"),
    (LUMPED.replace('when = "B=1"}', 'when = "B=1", count = 0}'), "count must be a whole number of 1 or more, not 0"),
    (LUMPED.replace('when = "B=1"}', 'when = "B=1", count = 1.5}'), "count must be a whole number"),
    (LUMPED.replace('pin = "A",', 'pin = "A", load = 1,'), "load 1: unknown key 'load'"),
    (LUMPED.replace('pin = "A", ', ""), "load 1: no pin"),
    (LUMPED.replace('when = "B=1"', 'when = "B=2"'), "load 1: .*cannot read"),
    (LUMPED.replace('["5p", "20p"]', "[]"), "slews must list one input slew or more"),
    (LUMPED.replace('["5p", "20p"]', '"20p"'), "slews must list one input slew or more"),
    (LUMPED.replace('["5p", "20p"]', '["20p", "0.02n"]'), "slew '0.02n' is given twice"),
    (LUMPED.replace('["5p", "20p"]', '["20x"]'), "cannot read '20x' as a number"),
    (LUMPED.replace('["5p", "20p"]', '["4.9p"]'), "slew '4.9p' lies outside 5 ps to 1.5 ns"),
    (LUMPED.replace('["5p", "20p"]', '["1.51n"]'), "slew '1.51n' lies outside 5 ps to 1.5 ns"),
], ids=["loads-on-rc", "some-nets", "no-stages", "count-0", "count-fraction", "load-key", "no-pin", "bad-when",
        "empty-slews", "slews-not-list", "duplicate-slew", "unparsable-slew", "slew-low", "slew-high"])
def test_bad_lumped_paths_fail(tmp_path, text, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_path(write_path(tmp_path, text))
    print(f"  refused: {message}")


def test_slew_range_ends_are_accepted(tmp_path):
    spec = paths.read_path(write_path(tmp_path, LUMPED.replace('["5p", "20p"]', '["5p", "1.5n"]')))
    assert spec.slews == (5e-12, 1.5e-9)
    print("  5 ps and 1.5 ns are both inside the range")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('when = "B=1"', 'when = ""'), "gives no value for B, and it must set B"),
    (lambda text: text.replace('when = "B=1"', 'when = "B=1,C=0"'), "sets C, but only the other inputs"),
    (lambda text: text.replace('when = "B=1"', 'when = "A=1,B=1"'), "sets A, but only the other inputs"),
    (lambda text: text.replace('cell = "nand2_1"', 'cell = "nand7_1"'), "no cell sky130_fd_sc_hd__nand7_1"),
    (lambda text: text.replace('pin = "A"', 'pin = "Q"'), "has no input pin Q"),
    (lambda text: text.replace('pin = "A", when = "B=1"', 'pin = "Y", when = "A=1,B=1"'), "has no input pin Y"),
], ids=["missing-when", "extra-when", "load-pin-held", "unknown-cell", "unknown-pin", "output-pin"])
def test_loads_checked_against_the_library(tmp_path, change, message):
    spec = paths.read_path(write_path(tmp_path, change(LUMPED)))
    with pytest.raises(paths.PathError, match=message):
        paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
    print(f"  refused: {message}")


XOR_LAST = """kit = "sky130A"
gated = true

[[stage]]
cell = "xor2_1"
arc = "B:X"
when = "A=0"
loads = [{cell = "inv_2", pin = "A", count = 4}]
"""


def test_lumped_last_stage_may_hold_any_state(tmp_path):
    # accept the smaller transition's state on a last stage whose slew reaches only the port
    spec = paths.read_path(write_path(tmp_path, XOR_LAST))
    library_ = paths.Library(spec.kit, LIBERTY / spec.kit)
    paths.resolve(spec, library_)

    # refuse it once another stage reads that slew
    first = XOR_LAST.replace('loads = [{cell = "inv_2", pin = "A", count = 4}]\n', "")
    chained = first + '\n[[stage]]\ncell = "inv_2"\narc = "A:Y"\n'
    with pytest.raises(paths.PathError, match="largest transition is that of A=1"):
        paths.resolve(paths.read_path(write_path(tmp_path, chained, "chained.toml")), library_)
    print("  a lumped last stage holds A=0; the same stage before another stage is refused")


def test_every_committed_rc_path_keeps_its_meaning():
    for spec in paths.read_paths():
        if spec.wired:
            assert spec.slews == paths.SLEWS and len(spec.stages) >= paths.MIN_STAGES
            assert not any(stage.fanout for stage in spec.stages)
            assert paths.parasitics_file(spec) == spec.file.with_suffix(".spef")
        else:
            assert paths.parasitics_file(spec) is None
    print("  the RC paths keep 20 ps and 500 ps, their SPEF and no loads")


def test_judge_counts_the_path_slews():
    spec = paths.read_path(PATHS / "sky130A_fanout_chain.toml")
    result = paths.PathResult(spec, paths.pin_names(spec))
    for slew in spec.slews:
        for edge in paths.EDGES:
            ends = [0.0, 0.0, 40e-12, 40e-12]
            result.reference[(slew, edge)] = paths.Arrivals("ngspice", ends, [slew] * 4)
            result.sources.setdefault(paths.DEFAULT_CALCULATOR, {})[(slew, edge)] = paths.Arrivals(
                paths.DEFAULT_CALCULATOR, ends, [slew] * 4)
    assert paths.judge(result, 10.0) == []
    del result.reference[(1.5e-9, "rise")]
    assert paths.judge(result, 10.0) == ["sky130A_fanout_chain: ngspice gave 3 of 4 runs"]
    print("  a path of two slews needs four runs, and three fail it")


def reported_result(ends_by_run, gated=False):
    """A sky130A_fanout_inv16 result whose ngspice end is 100 ps and OpenSTA's end is given per run."""
    spec = copy.copy(paths.read_path(PATHS / "sky130A_fanout_inv16.toml"))
    spec.gated = gated
    spec.slews = (5e-12, 20e-12)
    result = paths.PathResult(spec, paths.pin_names(spec))
    for (slew, edge), end in ends_by_run:
        result.reference[(slew, edge)] = paths.Arrivals("ngspice", [0.0, 0.0, 100e-12, 100e-12], [slew] * 4)
        result.sources.setdefault(paths.DEFAULT_CALCULATOR, {})[(slew, edge)] = paths.Arrivals(
            paths.DEFAULT_CALCULATOR, [0.0, 0.0, end, end], [slew] * 4)
    return result


RUNS = [((5e-12, "rise"), 104e-12), ((5e-12, "fall"), 89e-12), ((20e-12, "rise"), 97e-12), ((20e-12, "fall"), 101e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_reported_path_gives_its_worst_error_in_either_order(order):
    [row] = paths.reported([reported_result(RUNS[::order])], 10.0)
    print(f"  order {order}: {row[:80]}")
    assert row.startswith("| sky130A_fanout_inv16 | -11.00 % (input fall at 5 ps) | fails | a failing path")


@pytest.mark.parametrize("end, state", [(90.1e-12, "holds"), (89.9e-12, "fails")])
def test_reported_path_holds_or_fails_just_either_side_of_the_bound(end, state):
    runs = [((5e-12, "rise"), 100e-12), ((5e-12, "fall"), end), ((20e-12, "rise"), 100e-12), ((20e-12, "fall"), 100e-12)]
    [row] = paths.reported([reported_result(runs)], 10.0)
    print(f"  {end * 1e12:g} ps against 100 ps: {state}")
    assert f" | {state} | " in row


def test_reported_path_with_a_missing_run_fails_and_gated_paths_are_left_out():
    # leave out the run that misses, so that only the missing run fails the path
    held = [RUNS[0], RUNS[2], RUNS[3]]
    [row] = paths.reported([reported_result(held), reported_result(RUNS, gated=True)], 10.0)
    print(f"  {row[:80]}")
    assert " | fails | " in row and "+4.00 % (input rise at 5 ps)" in row
    [row] = paths.reported([reported_result([])], 10.0)
    assert row.startswith("| sky130A_fanout_inv16 | not run | fails |")


# netlist and circuit

def test_verilog_has_the_loads_and_their_ports():
    spec = paths.read_path(PATHS / "sg13g2_fanout_mux16.toml")
    text = paths.verilog(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
    header = text.splitlines()[0]
    for number in range(1, 17):
        name = f"u1_l{number}"
        assert f"  sg13g2_mux2_1 {name} (.A0({name}_A0), .A1({name}_A1), .S(out), .X({name}_X));" in text
        assert f"  input {name}_A0;" in text and f"  input {name}_A1;" in text and f"  wire {name}_X;" in text
        assert f"{name}_A0, {name}_A1" in header
    assert "  sg13g2_nand2_1 u1 (.A(in), .B(u1_B), .Y(out));" in text
    assert text.count("sg13g2_mux2_1 ") == 16 and (PATHS / "sg13g2_fanout_mux16.v").read_text().endswith(text)
    assert len(spec.holds()) == 33 and spec.holds()[:3] == [("u1_B", 1), ("u1_l1_A0", 0), ("u1_l1_A1", 1)]
    print(f"  16 mux2_1 loads with 32 held ports and the stage's own, {len(text.splitlines())} lines")


def test_circuit_has_the_loads_with_held_inputs():
    resolved = resolved_of("sky130A_fanout_chain")
    spec = resolved.spec
    setup_ = testbench.setup(spec.kit)
    text = paths.circuit(setup_, resolved, paths.netlist_cells_of(spec.kit, [spec]))
    lines = text.splitlines()
    assert lines[0] == "* sky130A_fanout_chain path circuit: 2 stages on lumped nets with 2 load pins"
    assert "Vs_u2_b p_u2_b 0 dc 1.8" in lines
    assert "Xu1 p_in 0 0 vdd vdd p_n1 sky130_fd_sc_hd__inv_2" in lines
    assert "Xu2 p_n1 p_u2_b 0 0 vdd vdd p_n2 sky130_fd_sc_hd__nand2_1" in lines
    assert "Xu2_l1 p_n2 0 0 vdd vdd p_u2_l1_y sky130_fd_sc_hd__inv_2" in lines
    assert "Xu2_l2 p_n2 0 0 vdd vdd p_u2_l2_y sky130_fd_sc_hd__inv_2" in lines
    assert not any(line.startswith(("R", "C")) for line in lines)
    assert text.lower().count(".subckt sky130_fd_sc_hd__inv_2 ") == 1
    assert [node.name for node in paths.nodes(spec)] == ["p_in", "p_n1", "p_n1", "p_n2", "p_n2"]

    # hold each input of a mixed fanout at its own value
    resolved = resolved_of("sg13g2_fanout_mixed")
    setup_ = testbench.setup(resolved.spec.kit)
    lines = paths.circuit(setup_, resolved, paths.netlist_cells_of(resolved.spec.kit, [resolved.spec])).splitlines()
    for source in ("Vs_u1_l1_b p_u1_l1_b 0 dc 1.2", "Vs_u1_l2_a p_u1_l2_a 0 dc 1.2",
                   "Vs_u1_l3_a0 p_u1_l3_a0 0 dc 0", "Vs_u1_l3_a1 p_u1_l3_a1 0 dc 1.2"):
        assert source in lines
    loads = [line for line in lines if line.startswith("Xu1_l")]
    assert len(loads) == 3 and all(" p_n1 " in line for line in loads)
    print("  the loads hang on the driver's node, their inputs on held sources and their outputs open")


# loads of each stage

def test_stage_load_takes_each_pin_for_its_edge():
    resolved = resolved_of("sky130A_fanout_chain")
    spec = resolved.spec
    inv, nand = (resolved.cells[name].pins["A"] for name in ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"))
    assert inv["rise_capacitance"] != inv["fall_capacitance"]
    assert nand["rise_capacitance"] != nand["fall_capacitance"]
    for order in ("as written", "swapped"):
        # input rise: u1 falls into nand2_1 A, and u2 rises into both inv_2 A pins
        first = paths.stage_load(resolved, spec.stages[0], "rise")
        second = paths.stage_load(resolved, spec.stages[1], "rise")
        assert first.total == pytest.approx(nand["fall_capacitance"], abs=1e-21)
        assert second.total == pytest.approx(2 * inv["rise_capacitance"], abs=1e-21)
        first = paths.stage_load(resolved, spec.stages[0], "fall")
        second = paths.stage_load(resolved, spec.stages[1], "fall")
        assert first.total == pytest.approx(nand["rise_capacitance"], abs=1e-21)
        assert second.total == pytest.approx(2 * inv["fall_capacitance"], abs=1e-21)
        assert first.lumped and second.lumped
        print(f"  {order}: u2 carries {second.total * 1e15:.3f} fF on input fall")
        for pin in (inv, nand):
            pin["rise_capacitance"], pin["fall_capacitance"] = pin["fall_capacitance"], pin["rise_capacitance"]


def test_stage_load_counts_every_copy_and_kind():
    resolved = resolved_of("sky130A_fanout_mixed")
    cells_ = resolved.cells
    for input_edge, edge in (("rise", "fall"), ("fall", "rise")):
        expected = sum(paths.pin_capacitance(cells_[name], pin, edge) for name, pin in (
            ("sky130_fd_sc_hd__nand2_1", "A"), ("sky130_fd_sc_hd__xor2_1", "B"), ("sky130_fd_sc_hd__mux2_1", "S")))
        assert resolved.loads[(1, input_edge)].total == pytest.approx(expected, abs=1e-21)
    one, four = resolved_of("sky130A_fanout_inv1"), resolved_of("sky130A_fanout_inv4")
    for edge in paths.EDGES:
        assert four.loads[(1, edge)].total == pytest.approx(4 * one.loads[(1, edge)].total, abs=1e-21)
    print(f"  three kinds of pin: {resolved.loads[(1, 'fall')].total * 1e15:.3f} fF on input fall")


def test_settling_estimate_grows_with_the_loads():
    one, sixteen = resolved_of("sky130A_fanout_inv1"), resolved_of("sky130A_fanout_inv16")
    bare = copy.deepcopy(one)
    bare.loads = {key: paths.NO_WIRE for key in one.loads}
    for edge in paths.EDGES:
        settle = [paths.estimate(item, 20e-12, edge)[0] for item in (bare, one, sixteen)]
        assert settle[0] < settle[1] < settle[2]
        print(f"  input {edge}: settling estimate {', '.join(f'{value * 1e12:.1f}' for value in settle)} ps "
              f"with no pin, one and 16")


def test_methods_solve_a_lumped_stage():
    cell_tables = tables.load(AND2_TABLE)
    table = cell_tables.pairs[0].arcs[0]
    fanout = paths.Fanout("sky130_fd_sc_hd__inv_2", "A", 4, {})
    stage = paths.Stage(1, table.cell, "A", "X", {"B": 1}, paths.NO_WIRE, [fanout])
    spec = paths.PathSpec("lumped", "sky130A", True, "", [stage], Path("lumped.toml"), (20e-12,))
    load = rc.Load("pi", 0.0, 0.0, 0.0, 20e-15, 1)
    resolved = paths.Resolved(spec, {}, [True], {(1, "fall"): load})
    setup_ = testbench.setup("sky130A")
    for method in ("mvtm", "current"):
        found = paths.solve_path(setup_, resolved, {table.cell: cell_tables}, method, 20e-12, "fall")
        assert found.arrivals[3] == pytest.approx(found.arrivals[2], abs=1e-16)
        print(f"  {method}: {found.arrivals[2] * 1e12:.2f} ps at the driver pin and at out")
    figures = mvtm.drive(table, 20e-12, load).figures()
    assert paths.solve_path(setup_, resolved, {table.cell: cell_tables}, "mvtm", 20e-12, "fall").arrivals[2] == \
        pytest.approx(figures.gate_delay, abs=1e-16)


# OpenSTA without a SPEF

@pytest.fixture(scope="module")
def library_file(tmp_path_factory):
    target, _cells = library.write(kits.get("sky130A"), [LIBERTY / "sky130A"], tmp_path_factory.mktemp("library"))
    return target


def test_lumped_path_reads_in_opensta_without_spef(library_file, tmp_path):
    spec = paths.read_path(PATHS / "sky130A_fanout_mixed.toml")
    pins = paths.pin_names(spec)
    timed = pathsta.time_path(spec.file.with_suffix(".v"), None, spec.top, library_file, spec.holds(), pins,
                              pathsta.DEFAULT, tmp_path, (20e-12,))
    assert sorted(timed.points) == [(20e-12, "fall"), (20e-12, "rise")]
    out = tmp_path / pathsta.DEFAULT / "sta.out"
    text = out.read_text()
    assert "set spef_file {}" in (tmp_path / pathsta.DEFAULT / "sta.settings.tcl").read_text().splitlines()
    assert not [kind for kind, _words, _lines, _number in opensta.sections(text, out) if kind == "annotation"]
    for edge in paths.EDGES:
        points = timed.points[(20e-12, edge)]
        assert [point.pin for point in points] == ["in", "u1/A", "u1/Y", "out"]
        print(f"  input {edge}: out at {points[-1].arrival * 1e12:.2f} ps with no SPEF")

    # a run of a wired path must have its annotation, and a lumped run must not
    with pytest.raises(opensta.StaError, match="0 annotation sections, not one"):
        pathsta.read_run(text, out, pins, (20e-12,))
    fake = text.replace("peer section path 0 rise", "peer section annotation\npeer section path 0 rise", 1)
    with pytest.raises(opensta.StaError, match="unknown section annotation"):
        pathsta.read_run(fake, out, pins, (20e-12,), annotated=False)


# ngspice against a deck written by hand

HAND_DECK = """* inv_2 into one inv_2 A, written by hand
.lib "{models}" tt
.temp 25
{subckt}
Vsupply supply 0 dc 1.8
Vramp a 0 pwl(0 0 1 0)
Xdriver a 0 0 supply supply y sky130_fd_sc_hd__inv_2
Xload y 0 0 supply supply z sky130_fd_sc_hd__inv_2
.end
"""


def hand_run(setup_, subckt, edge):
    """Runs the hand-written deck at 20 ps (a 33.33 ps ramp over 20 % to 80 %); gives the 50 % delay."""
    start, end = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    out = "fall" if edge == "rise" else "rise"
    deck = HAND_DECK.format(models=spice.model_library(setup_.kit, setup_.corner), subckt=subckt)
    commands = "\n".join([
        f"alter @vramp[pwl] = [ 0 {start} 100p {start} 133.333333p {end} ]",
        "tran 0.05p 400p 0 0.05p",
        f"meas tran hand_in when v(a)=0.9 {edge}=1",
        f"meas tran hand_out when v(y)=0.9 {out}=1",
        "let hand_te = time[length(time) - 1]",
        "let hand_stop = 400p",
        "print hand_in hand_out hand_te hand_stop",
        "destroy all"])
    block = spice.Block(commands, ["hand_in", "hand_out", "hand_te", "hand_stop"], [("hand_te", "hand_stop")],
                        f"hand deck input {edge}", 1)
    with spice.Session("sky130A", deck, "hand inv_2 into inv_2") as session:
        values = session.run(block)
    return values["hand_out"] - values["hand_in"]


def test_reference_matches_a_hand_written_deck(build_folder):
    resolved = resolved_of("sky130A_fanout_inv1")
    spec = resolved.spec
    setup_ = testbench.setup(spec.kit)
    print("\n  running sky130A_fanout_inv1 at 20 ps and the hand-written deck in ngspice")
    crossings = paths.reference(setup_, resolved, paths.netlist_cells_of(spec.kit, [spec]), slews=(20e-12,))
    subckt = cells.load("sky130A", "inv_2").subckt.text
    for edge in paths.EDGES:
        found = paths.reference_arrivals(setup_, spec, crossings[(20e-12, edge)]).arrivals[-1]
        hand = hand_run(setup_, subckt, edge)
        print(f"  input {edge}: path reference {found * 1e12:.2f} ps, hand deck {hand * 1e12:.2f} ps")
        assert found == pytest.approx(hand, rel=0.005, abs=0.1e-12)

    # the figure for the slow case, the inv_2 output rising into the pin
    falling = paths.reference_arrivals(setup_, spec, crossings[(20e-12, "fall")]).arrivals[-1]
    assert falling == pytest.approx(31.29e-12, rel=0.01)
