# Whole timed paths

import importlib.util
import itertools
from pathlib import Path

import pytest

from numthreshwave import kits, library, mvtm, paths, rc, spice, tables, testbench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATHS = CASES / "paths"
LIBERTY = ROOT / "liberty"
AND2_TABLE = CASES / "current_sky130_fd_sc_hd__and2_4_A-X-fall_B1.mvtm.json"
STAGE = """
[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "pi:Cn=2f,R=342,Cf=200f"
"""


def generator():
    spec = importlib.util.spec_from_file_location("paths_generate", PATHS / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_path(folder, text, name="case.toml"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# path files and their generated netlists

def test_generator_writes_the_committed_files(tmp_path):
    written = generator().write(tmp_path)
    specs = paths.read_paths()
    assert len(written) == len(specs) + sum(spec.wired for spec in specs)
    for name, text in written:
        assert (PATHS / name).read_text() == text, f"{name} differs from what the generator writes"
    lumped = [spec.name for spec in specs if not spec.wired]
    assert lumped and not any((PATHS / f"{name}.spef").exists() for name in lumped)
    print(f"  {len(written)} netlist and SPEF files equal the generator's output, {len(lumped)} paths have no SPEF")


def test_paths_of_each_kit_use_every_written_cell():
    specs = paths.read_paths()
    for kit in ("sky130A", "ihp-sg13g2"):
        used = {stage.cell for spec in specs if spec.kit == kit and spec.gated for stage in spec.stages}
        written = {path.stem for path in (LIBERTY / kit).glob("*.lib")}
        assert used == written, f"{kit}: the gated paths use {sorted(used)}, not every written cell"
        count = sum(spec.gated for spec in specs if spec.kit == kit)
        assert count >= 2 and all(len(spec.stages) >= paths.MIN_STAGES for spec in specs if spec.wired)
        print(f"  {kit}: {count} gated paths use all {len(written)} written cells")


def test_side_states_of_gated_paths_are_the_largest_transition():
    for spec in paths.read_paths():
        resolved = paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
        assert resolved.spec is spec
    print("  every gated stage with several side states holds the state of the largest transition")


def test_gated_xor_in_the_other_state_fails(tmp_path):
    text = (PATHS / "sky130A_merge.toml").read_text().replace("gated = false", "gated = true")
    spec = paths.read_path(write_path(tmp_path, text))
    with pytest.raises(paths.PathError, match="largest transition is that of B=1"):
        paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))


def test_largest_state_in_both_orders(tmp_path):
    spec = paths.read_path(PATHS / "sky130A_ci.toml")
    library = paths.Library(spec.kit, LIBERTY / spec.kit)
    cell = library.cell("sky130_fd_sc_hd__xor2_1")
    stage = spec.stages[2]
    assert paths.largest_transition_state(cell, stage, 50e-15) == {"B": 1}

    # swap the two states' transition tables, so the other state must win
    groups = [group for group in cell.timing if group.related_pin == "A" and group.when]
    first, second = groups
    for name in ("rise_transition", "fall_transition"):
        first.tables[name], second.tables[name] = second.tables[name], first.tables[name]
    assert paths.largest_transition_state(cell, stage, 50e-15) == {"B": 0}
    print("  the state of the largest transition is found with the tables in both orders")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('kit = "sky130A"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    (lambda text: text.replace('net = "pi:Cn=4.71f,R=357,Cf=92.9f"', 'net = "pi:Cn=4.71f,R=0,Cf=92.9f"'), "no resistance"),
    (lambda text: text.replace('net = "pi:Cn=4.71f,R=357,Cf=92.9f"', 'net = "pi:Cn=4.71f"'), "stage 6"),
    (lambda text: text.replace('arc = "B:Y"', 'arc = "B-Y"'), "is not INPUT:OUTPUT"),
    (lambda text: text.replace("gated = true", "gated = true\nowner = 1"), "unknown key 'owner'"),
    (lambda text: text.replace("gated = true", "gated = false"), "needs a reason"),
    (lambda text: text.replace('when = "A=1"', 'when = "A=2"'), "cannot read"),
    (lambda text: text + "[[stage\n", "does not parse as TOML"),
    (lambda text: text.split("[[stage]]")[0] + "[[stage]]" + text.split("[[stage]]")[1], "1 stages"),
])
def test_bad_path_files_fail(tmp_path, change, message):
    text = change((PATHS / "sky130A_ci.toml").read_text())
    with pytest.raises(paths.PathError, match=message):
        paths.read_path(write_path(tmp_path, text))


def test_missing_path_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no path file"):
        paths.read_path(tmp_path / "none.toml")


def test_wrong_side_inputs_fail(tmp_path):
    text = (PATHS / "sky130A_ci.toml").read_text().replace('when = "A=1"', 'when = "B=1"')
    spec = paths.read_path(write_path(tmp_path, text))
    with pytest.raises(paths.PathError, match="side state must set A"):
        paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))


def test_blocking_side_state_fails(tmp_path):
    text = (PATHS / "sky130A_ci.toml").read_text().replace('when = "A=1"', 'when = "A=0"')
    spec = paths.read_path(write_path(tmp_path, text))
    with pytest.raises(paths.PathError, match="does not follow B when A=0"):
        paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))


# Liberty functions

@pytest.mark.parametrize("function, values, expected", [
    ("(!A&B) | (A&!B)", {"A": 1, "B": 0}, 1),
    ("(!A&B) | (A&!B)", {"A": 1, "B": 1}, 0),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, 1),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 0}, 0),
    ("!A | !B", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("A'", {"A": 1}, 0),
])
def test_functions(function, values, expected):
    assert paths.evaluate(function, values) == expected


@pytest.mark.parametrize("function, message", [("(A&B", "not closed"), ("A&&B", "unexpected"), ("A&C", "no value"),
                                               ("A%B", "cannot read"), ("A)", "unexpected")])
def test_garbled_functions_fail(function, message):
    with pytest.raises(paths.PathError, match=message):
        paths.evaluate(function, {"A": 1, "B": 0})


# the path comparison

def result_of(name, ngspice_end, sta_end, pins=4, gated=True):
    spec = paths.PathSpec(name, "sky130A", gated, "" if gated else "reported only for the test", [], Path(name))
    result = paths.PathResult(spec, [f"p{index}" for index in range(pins)])
    for slew in paths.SLEWS:
        for edge in paths.EDGES:
            reference = [0.0] * (pins - 1) + [ngspice_end]
            result.reference[(slew, edge)] = paths.Arrivals("ngspice", reference, [20e-12] * pins)
            result.sources.setdefault(paths.DEFAULT_CALCULATOR, {})[(slew, edge)] = paths.Arrivals(
                paths.DEFAULT_CALCULATOR, [0.0] * (pins - 1) + [sta_end], [20e-12] * pins)
    return result


def test_just_inside_the_bound_passes_and_just_past_fails():
    inside = paths.verdict([result_of("inside", 1000e-12, 1099.9e-12)], 10.0)
    past = paths.verdict([result_of("past", 1000e-12, 1100.1e-12)], 10.0)
    below = paths.verdict([result_of("below", 1000e-12, 899.9e-12)], 10.0)
    assert inside.passed and not past.passed and not below.passed
    assert "+10.01 %" in past.misses[0] and "-10.01 %" in below.misses[0]
    print(f"  +9.99 % passes, +10.01 % and -10.01 % fail: {past.misses[0]}")


def test_stage_missing_from_ngspice_fails():
    result = result_of("short", 1000e-12, 1000e-12)
    key = (paths.SLEWS[0], "rise")
    result.reference[key] = paths.Arrivals("ngspice", result.reference[key].arrivals[:-2], [20e-12] * 2)
    found = paths.verdict([result], 10.0)
    assert not found.passed and "gives 2 pins against 4" in found.misses[0]


def test_missing_ngspice_run_and_failures_fail():
    result = result_of("lost", 1000e-12, 1000e-12)
    del result.reference[(paths.SLEWS[1], "fall")]
    assert "gave 3 of 4 runs" in paths.verdict([result], 10.0).misses[0]
    failed = result_of("failed", 1000e-12, 1000e-12)
    failed.failures.append("MVTM cannot solve the path: a test")
    assert not paths.verdict([failed], 10.0).passed
    assert not paths.verdict([result_of("reported", 1000e-12, 1000e-12, gated=False)], 10.0).passed


def test_reported_path_does_not_gate():
    found = paths.verdict([result_of("gated", 1000e-12, 1010e-12),
                           result_of("reported", 1000e-12, 2000e-12, gated=False)], 10.0)
    assert found.passed and found.gated == 1


def test_worst_path_in_both_orders():
    small, large = result_of("small", 1000e-12, 1030e-12), result_of("large", 1000e-12, 940e-12)
    for order in ([small, large], [large, small]):
        worst = paths.verdict(order, 10.0).worst
        assert worst[1] == "large" and worst[0] == pytest.approx(-6.0)
    print("  the worst path is -6.00 % in both orders")


# the stage-by-stage solve

def test_stage_solve_reproduces_drive_by_hand():
    cell_tables = tables.load(AND2_TABLE)
    table = cell_tables.pairs[0].arcs[0]
    load = rc.parse_load("pi:Cn=20f,R=500,Cf=480f")
    slew = 20e-12
    setup_ = testbench.setup("sky130A")
    stage = paths.Stage(1, table.cell, "A", "X", {"B": 1}, load)
    spec = paths.PathSpec("hand", "sky130A", True, "", [stage], Path("hand.toml"))
    resolved = paths.Resolved(spec, {}, [True], {(1, "fall"): load})

    found = paths.solve_path(setup_, resolved, {table.cell: cell_tables}, "mvtm", slew, "fall")
    wave = mvtm.drive(table, slew, load)
    figures = wave.figures()
    assert found.arrivals[:2] == [0.0, 0.0]
    assert found.arrivals[2] == pytest.approx(figures.gate_delay, abs=1e-16)
    assert found.arrivals[3] == pytest.approx(figures.gate_delay + figures.wire_delay, abs=1e-16)
    assert found.slews[2] == pytest.approx(figures.near_end_slew, abs=1e-16)
    assert found.slews[3] == pytest.approx(wave.far_crossing(0.8) - wave.far_crossing(0.2), abs=1e-16)
    print(f"  gate delay {figures.gate_delay * 1e12:.2f} ps and wire delay {figures.wire_delay * 1e12:.2f} ps as drive "
          f"gives them")


def test_next_stage_starts_on_the_ramp_through_the_slew_thresholds():
    assert paths.ramp_crossing({0.2: 10e-12, 0.8: 70e-12}, 0.2, 0.8, 0.5) == pytest.approx(40e-12)
    assert paths.ramp_crossing({0.2: 10e-12, 0.8: 70e-12}, 0.2, 0.8, 0.2) == pytest.approx(10e-12)


def test_stage_slew_outside_the_table_fails():
    cell_tables = tables.load(AND2_TABLE)
    table = cell_tables.pairs[0].arcs[0]
    stage = paths.Stage(1, table.cell, "A", "X", {"B": 1}, rc.parse_load("pi:Cn=20f,R=500,Cf=480f"))
    with pytest.raises(paths.PathError, match="outside the table's slew axis"):
        paths.solve_stage("mvtm", table, cell_tables, stage, 30e-12, stage.load)
    with pytest.raises(Exception, match="solved range"):
        paths.solve_stage("mvtm", table, cell_tables, stage, 20e-12, rc.parse_load("pi:Cn=20f,R=500,Cf=800f"))


# the command's runs

@pytest.fixture(scope="module")
def library_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    for kit in ("sky130A", "ihp-sg13g2"):
        library.write(kits.get(kit), [LIBERTY / kit], folder / kit)
    return folder


def test_failed_ngspice_run_fails_the_gate(library_folder, tmp_path, monkeypatch):
    def broken(*_args):
        raise paths.PathError("the path output reached only 12.0% of the swing, a test")

    monkeypatch.setattr(paths, "reference", broken)
    spec = paths.read_path(PATHS / "sky130A_ci.toml")
    with spice.Pool(1) as pool:
        [result] = paths.time_kit("sky130A", [spec], library_folder, tmp_path / "no-tables", tmp_path / "out", pool)
    assert result.failures == ["ngspice: the path output reached only 12.0% of the swing, a test"]
    assert set(result.sources) == set(paths.CALCULATORS) and len(result.readback) == 4
    assert result.statuses["mvtm"].startswith("not run: no T(V, C) table of sky130_fd_sc_hd__inv_2")
    found = paths.verdict([result], 10.0)
    assert not found.passed and "gave 0 of 4 runs" in found.misses[0]
    print(f"  {found.failures[0]}")


def test_opensta_warning_fails_the_path(library_folder, tmp_path):
    spec = paths.read_path(PATHS / "sg13g2_ci.toml")
    spec.stages[1].side = {"C": 1}
    resolved = paths.Resolved(spec, {}, [False] * len(spec.stages), {})
    with pytest.raises(Exception, match="port 'u2_C' not found"):
        paths.time_by_sta(resolved, paths.library_file(kits.get("ihp-sg13g2"), library_folder), tmp_path)


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no library file .*sg13g2_stdcell_typ_1p20V_25C.lib"):
        paths.library_file(kits.get("ihp-sg13g2"), tmp_path)


def test_methods_that_cannot_solve_fail_the_path(tmp_path):
    spec = paths.read_path(PATHS / "sky130A_ci.toml")
    result = paths.PathResult(spec, paths.pin_names(spec))
    resolved = paths.Resolved(spec, {}, [False, False, True, True, False, False],
                              {(stage.number, edge): stage.load for stage in spec.stages for edge in paths.EDGES})
    table_paths = {stage.cell: AND2_TABLE for stage in spec.stages}
    paths.time_by_methods(testbench.setup("sky130A"), resolved, table_paths, result)
    assert result.statuses["mvtm"].startswith("failed: ") and len(result.failures) == 2
    assert not paths.verdict([result], 10.0).passed
    print(f"  {result.failures[0]}")


# the summary's figures

def test_stage_where_the_error_grows_in_both_orders():
    spec = paths.read_path(PATHS / "sky130A_ci.toml")
    reference = paths.Arrivals("ngspice", [0.0] * 14, [0.0] * 14)
    for grown, other in ((6, 3), (3, 6)):
        # let each stage add its error at the next input pin, or at the output port
        steps = [0.0] * 14
        steps[2 * grown + 1], steps[2 * other + 1] = 5e-12, 2e-12
        errors = list(itertools.accumulate(steps))
        added, stage = paths.growth(reference, paths.Arrivals("mvtm", errors, [0.0] * 14), spec)
        assert stage.number == grown and added == pytest.approx(5e-12)
    print("  the stage that adds 5 ps is found before and after one that adds 2 ps")


def test_merge_row_gives_the_cost_against_the_twin():
    specs = paths.read_paths([PATHS / "sky130A_ci.toml", PATHS / "sky130A_merge.toml"])
    gated, reported = result_of("x", 1000e-12, 950e-12, pins=14), result_of("y", 1000e-12, 980e-12, pins=14)
    gated.spec, reported.spec = specs
    assert paths.twin(reported.spec, specs) is gated.spec
    rows = paths.merge_rows(reported, [gated, reported])
    assert len(rows) == 4 and "u3 xor2_1 B=0" in rows[0]
    assert "| -2.00 % | sky130A_ci -5.00 % | +3.00 % |" in rows[0]
