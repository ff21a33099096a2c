# Sweep and accuracy gate

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from numthreshwave import drive, gate, grid, metrics, rc, reference, results, sweep, tables

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BOUNDS = metrics.load_bounds()
HEADER = ",".join(grid.GRID_COLUMNS)
CI_CELLS = {"sky130A": ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1",
                        "sky130_fd_sc_hd__buf_8"),
            "ihp-sg13g2": ("sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_buf_8")}


def generator(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(kit="sky130A", cell="sky130_fd_sc_hd__inv_2", arc="A-Y-fall", slew_class="20p", mvtm=(100.0, 100.0, 100.0),
           spice=(100.0, 100.0, 100.0), status="ok", load="pi:Cn=2f,R=342,Cf=200f", current=None, co=(1.2, 1.3)):
    """Builds one parsed results row with the given MVTM, current source and ngspice figures in ps.

    The current source takes the MVTM figures where none are given; co holds C_o and its ac
    determination in fF.
    """
    row = {name: None for name in results.COLUMNS}
    row.update(kit=kit, cell=cell, arc=arc, when="no side inputs", origin="test", slew_class=slew_class,
               slew_ps=dict(metrics.SLEW_CLASSES)[slew_class] * 1e12, load=load, total_ff=202.0, status=status,
               mvtm_low_crossing_error_ps=0.0, mvtm_high_crossing_error_ps=0.0, mvtm_cdp_max_ff=1.0, ceff_ff=1.0,
               current_low_crossing_error_ps=0.0, current_high_crossing_error_ps=0.0, current_clamps=0.0,
               current_co_ff=co[0], current_co_ac_ff=co[1])
    for figure, mine, source, theirs in zip(metrics.FIGURES, mvtm, current or mvtm, spice):
        row[f"mvtm_{figure}_ps"] = mine
        row[f"current_{figure}_ps"] = source
        row[f"ceff_{figure}_ps"] = mine
        row[f"ngspice_{figure}_ps"] = theirs
    return row


SWEPT = {("sky130A", "sky130_fd_sc_hd__inv_2")}


# grid files

def test_committed_grids_match_their_generators(tmp_path):
    for name in ("rc_grid", "rc_heldout"):
        module = generator(name)
        module.write(tmp_path / f"{name}.csv")
        same = (tmp_path / f"{name}.csv").read_text() == (CASES / f"{name}.csv").read_text()
        print(f"  {name}.csv: {len(module.rows())} rows, {'as generated' if same else 'differs from its generator'}")
        assert same


def test_rc_grid_is_the_specification_grid():
    rows = grid.read_grid(CASES / "rc_grid.csv")
    found = {(round(row.load.near * 1e15, 6), row.load.resistance, round(row.load.far * 1e15, 6)) for row in rows}
    wanted = {(near, ohms, 200) for near in (2, 100, 200, 400) for ohms in (20, 342, 1022)}
    print(f"  {len(rows)} rows, slews {sorted({row.slew for row in rows})}")
    assert found == wanted
    assert len(rows) == 12
    assert all(row.slew == pytest.approx(20e-12) and (row.kit, row.cell, row.arc) == ("*", "*", "*") for row in rows)


def test_heldout_covers_the_slew_axis_and_the_named_loads():
    rows = grid.read_grid(CASES / "rc_heldout.csv")
    grid_loads = {row.load.text for row in grid.read_grid(CASES / "rc_grid.csv")}
    for kit_name, names in CI_CELLS.items():
        for name in names:
            mine = [row for row in rows if (row.kit, row.cell) == (kit_name, name)]
            classes = {metrics.slew_class(row.slew) for row in mine}
            kinds = {row.load.kind for row in mine}
            texts = {row.load.text for row in mine} | grid_loads
            print(f"  {kit_name} {name}: {len(mine)} rows, classes {sorted(classes)}, kinds {sorted(kinds)}")
            assert classes == {"20p", "200p", "500p", "1.5n"}
            assert kinds == {"pi", "ladder"}
            for text in ("pi:Cn=0.6f,R=20,Cf=0.3f", "pi:Cn=2f,R=1022,Cf=200f", "pi:Cn=20f,R=500,Cf=480f"):
                assert text in texts
    inv = [row for row in rows if row.cell == "sg13g2_inv_2" and row.load.text == "pi:Cn=3.1f,R=1397,Cf=200.2f"]
    assert [metrics.slew_class(row.slew) for row in inv] == ["20p"]
    drawn = [row for row in rows if row.cell == "sky130_fd_sc_hd__inv_2" and row.load.text == "pi:Cn=1f,R=1446,Cf=272.6f"]
    assert [(metrics.slew_class(row.slew), row.origin) for row in drawn] == [("20p", "review draw")]


def test_heldout_loads_lie_inside_the_built_solved_ranges():
    rows = grid.read_grid(CASES / "rc_heldout.csv")
    checked = 0
    for kit_name, names in CI_CELLS.items():
        for name in names:
            path = drive.table_path(kit_name, name)
            assert path is not None, f"no table file of {name} in {drive.tables_folder() / kit_name}"
            cell_tables = tables.load(path)
            output = next(pin for pin, entry in cell_tables.pins.items() if entry["direction"] == "output")
            solved = cell_tables.pins[output]["solved_range"]
            for row in rows:
                if (row.kit, row.cell) == (kit_name, name):
                    assert not solved.passes(row.load), f"{row.where}: {row.load.text} outside {solved.text()}"
                    checked += 1
    print(f"  {checked} held-out loads inside their cells' solved ranges")
    assert checked > 0


@pytest.mark.parametrize("text, message", [
    (None, "no grid file"),
    ("", "holds no header"),
    (HEADER + "\n", "holds a header and no rows"),
    ("kit,cell,slew,load\n", "is not kit,cell,arc,slew,load,origin"),
    (HEADER + "\n*,*,*,20q,\"pi:Cn=2f,R=20,Cf=200f\",grid\n", "slew '20q'"),
    (HEADER + "\n*,*,*,20p,\"pi:Cn=2f,R=20\",grid\n", "line 2"),
    (HEADER + "\n*,*,*,20p,pi:Cn=2f\n", "5 fields, not 6"),
    (HEADER + "\nnokit,*,*,20p,\"pi:Cn=2f,R=20,Cf=200f\",grid\n", "unknown kit 'nokit'"),
    (HEADER + "\n*,inv_2,*,20p,\"pi:Cn=2f,R=20,Cf=200f\",grid\n", "named without its kit"),
    (HEADER + "\n*,*,*,-20p,\"pi:Cn=2f,R=20,Cf=200f\",grid\n", "above zero"),
])
def test_bad_grid_file_fails(tmp_path, text, message):
    path = tmp_path / "grid.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(grid.GridError) as caught:
        grid.read_grid(path)
    print(f"  {caught.value}")
    assert message in str(caught.value)


def test_row_naming_a_missing_arc_fails():
    row = grid.GridRow("sky130A", "sky130_fd_sc_hd__inv_2", "A-Y-fal", 20e-12, rc.parse_load("pi:Cn=2f,R=20,Cf=2f"),
                        "test", "test line 2")
    with pytest.raises(sweep.SweepError) as caught:
        sweep.check_rows([row], {("sky130A", "sky130_fd_sc_hd__inv_2"): {"A-Y-fall", "A-Y-rise"}})
    print(f"  {caught.value}")
    assert "has no arc A-Y-fal" in str(caught.value)


# slew classes and listed rows

@pytest.mark.parametrize("slew, name", [(5e-12, "20p"), (20e-12, "20p"), (63e-12, "20p"), (64e-12, "200p"),
                                        (316e-12, "200p"), (317e-12, "500p"), (866e-12, "500p"), (867e-12, "1.5n"),
                                        (1.5e-9, "1.5n")])
def test_slew_class_is_the_nearest_on_a_log_scale(slew, name):
    print(f"  {slew * 1e12:g} ps: {metrics.slew_class(slew)}")
    assert metrics.slew_class(slew) == name


@pytest.mark.parametrize("row, message", [
    ("numthreshwave:drive:sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall  gate delay 9 % here", "is not keyed"),
    ("numthreshwave:drive:sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@30p  gate delay 9 % here", "is not keyed"),
    ("numthreshwave:drive:sky130A/A-Y-fall@20p  gate delay 9 % here", "is not keyed"),
])
def test_listed_row_without_a_class_fails(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(drive.DriveError) as caught:
        drive.listed_arcs(path)
    print(f"  {caught.value}")
    assert message in str(caught.value)


# gate comparison

@pytest.mark.parametrize("figure", metrics.FIGURES)
@pytest.mark.parametrize("reference_ps", [100.0, 10.0])
def test_point_just_past_a_bound_fails_and_just_inside_passes(figure, reference_ps):
    pct, ps = metrics.bound(BOUNDS, "drive", figure)
    allowed = max(reference_ps * pct / 100.0, ps)
    index = metrics.FIGURES.index(figure)
    for sign in (1, -1):
        for step, passes in ((0.999, True), (1.001, False)):
            mvtm = [reference_ps] * 3
            mvtm[index] = reference_ps + sign * step * allowed
            verdict = gate.judge([record(mvtm=tuple(mvtm), spice=(reference_ps,) * 3)], BOUNDS, {}, SWEPT)
            print(f"  {figure}, reference {reference_ps:g} ps, error {sign * step * allowed:+.4f} ps of "
                  f"{allowed:g} ps allowed: {'passed' if verdict.passed else 'failed'}")
            assert verdict.passed == passes


def test_worst_is_the_same_in_both_orders():
    small = record(mvtm=(103.0, 100.0, 100.0), arc="A-Y-fall")
    large = record(mvtm=(100.0, 100.0, 96.0), arc="A-Y-rise")
    picks = []
    for records in ([small, large], [large, small]):
        errors = [error for row in records for error in gate.errors_of(row, BOUNDS)]
        pick = gate.worst(errors)
        print(f"  order {[row['arc'] for row in records]}: worst {pick.text()}")
        picks.append((pick.record["arc"], pick.figure))
    assert picks[0] == picks[1] == ("A-Y-rise", "wire_delay")


def test_point_not_solved_fails():
    verdict = gate.judge([record(status="MVTM: Cd,p past the axis top")], BOUNDS, {}, SWEPT)
    print(f"  {verdict.failures}")
    assert not verdict.passed and "was not solved" in verdict.failures[0]


def test_empty_sweep_fails():
    with pytest.raises(sweep.SweepError):
        gate.judge([], BOUNDS, {}, SWEPT)


def results_file(tmp_path, rows):
    path = tmp_path / "results.csv"
    text_rows = [{name: ("" if value is None else value) for name, value in row.items()} for row in rows]
    results.write_results(text_rows, path)
    return path


def test_results_round_trip(tmp_path):
    path = results_file(tmp_path, [record(mvtm=(101.5, 99.0, 100.25))])
    [back] = results.read_results(path)
    print(f"  read back MVTM gate delay {back['mvtm_gate_delay_ps']} ps")
    assert back["mvtm_gate_delay_ps"] == 101.5 and back["mvtm_wire_delay_ps"] == 100.25


@pytest.mark.parametrize("damage, message", [
    ("missing", "no results file"),
    ("header", "is not that of a sweep"),
    ("empty", "holds no points"),
    ("value", "is not a number"),
    ("short", "fields"),
    ("class", "unknown slew class"),
])
def test_bad_results_file_fails(tmp_path, damage, message):
    path = results_file(tmp_path, [record()])
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text("\n".join([lines[0].replace("mvtm_gate_delay_ps", "mvtm_delay")] + lines[1:]) + "\n")
    elif damage == "empty":
        path.write_text(lines[0] + "\n")
    elif damage == "value":
        path.write_text(lines[0] + "\n" + lines[1].replace("100.0", "1OO.0", 1) + "\n")
    elif damage == "short":
        path.write_text(lines[0] + "\n" + ",".join(lines[1].split(",")[:5]) + "\n")
    elif damage == "class":
        path.write_text(lines[0] + "\n" + lines[1].replace(",20p,", ",30p,", 1) + "\n")
    with pytest.raises(sweep.SweepError) as caught:
        results.read_results(path)
    print(f"  {damage}: {caught.value}")
    assert message in str(caught.value)


# listed arcs

def test_listed_class_passes_and_another_class_fails():
    key = "sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@500p"
    listed = {key: "gate delay -31.5 % at 500 ps in the sweep"}
    slow = record(slew_class="500p", mvtm=(70.0, 100.0, 100.0))
    fast = record(slew_class="20p", mvtm=(70.0, 100.0, 100.0))

    # a miss in the listed class alone
    verdict = gate.judge([slow, record(slew_class="20p")], BOUNDS, listed, SWEPT)
    lines = []
    gate.report_verdict(verdict, echo=lines.append)
    print("  " + "\n  ".join(lines))
    assert verdict.passed and [item[0] for item in verdict.listed_misses] == [key]
    assert any(line.startswith(f"sweep: MVTM listed miss numthreshwave:drive:{key}") for line in lines)

    # the same arc missing in another class
    verdict = gate.judge([slow, fast], BOUNDS, listed, SWEPT)
    print(f"  {verdict.failures}")
    assert not verdict.passed
    assert verdict.failures == [f"numthreshwave:drive:sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@20p misses and is not listed: "
                                f"{gate.worst(gate.errors_of(fast, BOUNDS)).text()}"]


def test_listed_row_with_nothing_missing_fails():
    listed = {"sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@20p": "gate delay 9 % mended since"}
    verdict = gate.judge([record()], BOUNDS, listed, SWEPT)
    print(f"  {verdict.failures}")
    assert not verdict.passed and "nothing misses under it" in verdict.failures[0]


def test_listed_row_of_a_cell_not_swept_is_not_judged():
    listed = {"sky130A/sky130_fd_sc_hd__and2_4/A-X-fall_B1@20p": "gate delay -17.4 % in the risk run"}
    verdict = gate.judge([record()], BOUNDS, listed, SWEPT)
    print(f"  unjudged {verdict.unjudged}, failures {verdict.failures}")
    assert verdict.passed and [key for key, _reason in verdict.unjudged] == list(listed)


def test_listed_row_naming_no_swept_arc_fails():
    listed = {"sky130A/sky130_fd_sc_hd__inv_2/A-Y-rise_B1@20p": "gate delay 9 % here"}
    verdict = gate.judge([record()], BOUNDS, listed, SWEPT)
    print(f"  {verdict.failures}")
    assert not verdict.passed and "names no arc" in verdict.failures[0]


# the table current source's gate

def test_current_source_is_judged_apart_from_mvtm():
    # MVTM within its bounds and the current source 8 % off, then the other way round
    key = "sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@20p"
    source_miss = record(current=(92.0, 100.0, 100.0))
    mvtm_miss = record(mvtm=(92.0, 100.0, 100.0), current=(100.0, 100.0, 100.0))
    for found, failing in ((source_miss, "current"), (mvtm_miss, "mvtm")):
        verdicts = {method: gate.judge([found], BOUNDS, {}, SWEPT, method) for method, _word in gate.GATED}
        print(f"  {failing} misses: " + "; ".join(f"{method} {verdict.failures}" for method, verdict in verdicts.items()))
        assert [method for method, verdict in verdicts.items() if not verdict.passed] == [failing]
        word = gate.ROW_WORD[failing]
        assert verdicts[failing].failures[0].startswith(f"numthreshwave:{word}:{key} misses and is not listed")

    # a row of the current source lists its miss and leaves MVTM's gate alone
    verdict = gate.judge([source_miss], BOUNDS, {key: "gate delay -8 % here"}, SWEPT, "current")
    assert verdict.passed and [item[0] for item in verdict.listed_misses] == [key]
    assert gate.pending_rows(gate.judge([source_miss], BOUNDS, {}, SWEPT, "current"), "test", "current")[0] \
        .startswith(f"numthreshwave:current:{key}  gate delay -8.0 %")


@pytest.mark.parametrize("co, agrees", [((1.0, 1.999), True), ((1.999, 1.0), True), ((1.0, 2.001), False),
                                        ((2.001, 1.0), False)])
def test_output_capacitance_disagreement_just_past_a_factor_of_two_fails(co, agrees):
    verdict = gate.judge([record(co=co)], BOUNDS, {}, SWEPT, "current")
    print(f"  C_o {co[0]} fF, ac {co[1]} fF: {verdict.failures}")
    assert verdict.passed == agrees
    if not agrees:
        assert "numthreshwave:current-co:sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall is not listed" in verdict.failures[0]


def test_listed_disagreement_passes_and_a_mended_one_fails():
    key = "sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall"
    listed = {key: "C_o 0.8 fF against ac 1.96 fF here"}
    verdict = gate.judge([record(co=(0.8, 1.96))], BOUNDS, {}, SWEPT, "current", listed)
    print(f"  listed: {verdict.listed_disagreements}")
    assert verdict.passed and [item[0] for item in verdict.listed_disagreements] == [key]
    verdict = gate.judge([record(co=(1.2, 1.3))], BOUNDS, {}, SWEPT, "current", listed)
    print(f"  mended: {verdict.failures}")
    assert not verdict.passed and "C_o and its ac determination agree; remove the row" in verdict.failures[0]


@pytest.mark.parametrize("row, message", [
    ("numthreshwave:current-co:sky130A/sky130_fd_sc_hd__inv_2  C_o off here", "is not keyed"),
    ("numthreshwave:current-co:sky130A/sky130_fd_sc_hd__inv_2/A-Y-fall@20p  C_o off here", "is not keyed"),
])
def test_garbled_disagreement_row_fails(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(sweep.SweepError, match=message) as caught:
        gate.listed_agreements(path)
    print(f"  {caught.value}")


def test_grid_row_on_a_calibration_load_is_refused(tmp_path):
    # a row on one of inv_2's calibration loads cannot judge the current source
    path = drive.table_path("ihp-sg13g2", "sg13g2_inv_2")
    assert path is not None, "no table of sg13g2_inv_2; run make characterise-ci first"
    [table] = [arc for pair in tables.load(path).pairs for arc in pair.arcs if arc.name == "A-Y-rise"]
    text = table.calibration["loads"][0]
    grid_path = tmp_path / "grid.csv"
    grid_path.write_text(HEADER + f'\nihp-sg13g2,sg13g2_inv_2,A-Y-rise,20p,"{text}",case\n'
                    + 'ihp-sg13g2,sg13g2_inv_2,A-Y-fall,20p,"pi:Cn=100f,R=342,Cf=200f",case\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(sweep.SweepError, match="is a calibration load of C_o") as caught:
        sweep.run([grid_path], ["ihp-sg13g2"], ["inv_2"], out=tmp_path / "out", pending=pending, jobs=1)
    print(f"  {caught.value}")


# Ceff and MVTM against a hand calculation

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ceff_and_mvtm_on_a_capacitor_match_the_closed_form(edge):
    small = generator("tables_small")
    cell_tables = tables.load(CASES / "tables_small.mvtm.json")
    table = tables.find(cell_tables, "A", "Y", edge)
    slew, load_pf = 0.1, 0.01
    thresholds = table.thresholds

    # compute the figures by hand from the closed-form surface, in ns
    gate = small.crossing(edge, thresholds["output"], slew, load_pf)
    slope = (small.crossing(edge, thresholds["slew_high"], slew, load_pf)
             - small.crossing(edge, thresholds["slew_low"], slew, load_pf)) / thresholds["derate"]
    load = rc.parse_load(f"pi:Cn={load_pf * 1e3:g}f,R=0,Cf=0")
    found = reference.ReferencePoint(slew * 1e-9, load, {}, {}, metrics.Figures(gate * 1e-9, slope * 1e-9, 0.0), 0.0, 1)
    found.near = {share: small.crossing(edge, share, slew, load_pf) * 1e-9 for share in small.SHARES}
    row = grid.GridRow("sky130A", "*", "*", slew * 1e-9, load, "test", "test")
    made = sweep.point_row("sky130A", table, row, found)
    print(f"  {edge}: by hand {gate * 1e3:.3f} ps, {slope * 1e3:.3f} ps; Ceff {made['ceff_gate_delay_ps']} ps, "
          f"{made['ceff_near_end_slew_ps']} ps, wire {made['ceff_wire_delay_ps']} ps; MVTM {made['mvtm_gate_delay_ps']} ps")
    assert made["status"] == "ok"
    for method in ("ceff", "mvtm", "current"):
        assert float(made[f"{method}_gate_delay_ps"]) == pytest.approx(gate * 1e3, rel=1e-4)
        assert float(made[f"{method}_near_end_slew_ps"]) == pytest.approx(slope * 1e3, rel=1e-4)
        assert abs(float(made[f"{method}_wire_delay_ps"])) < 1e-6
    assert float(made["ceff_ff"]) == pytest.approx(load_pf * 1e3, rel=1e-3)


# whole sweeps on a small grid

SMALL_GRID = HEADER + "\n" + "\n".join([
    'ihp-sg13g2,sg13g2_inv_2,A-Y-rise,20p,"pi:Cn=3.1f,R=1397,Cf=200.2f",off-grid miss',
    'ihp-sg13g2,sg13g2_inv_2,A-Y-rise,500p,"pi:Cn=2f,R=1022,Cf=200f",review',
    'ihp-sg13g2,sg13g2_inv_2,A-Y-fall,20p,"pi:Cn=100f,R=342,Cf=200f",grid',
]) + "\n"


def test_listed_arc_runs_as_a_listed_miss_and_a_second_sweep_starts_no_ngspice(tmp_path):
    grid_path = tmp_path / "grid.csv"
    grid_path.write_text(SMALL_GRID)
    pending = tmp_path / "pending"
    pending.write_text("numthreshwave:drive:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p  gate delay -10.8 % off the grid\n"
                       "numthreshwave:current:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p  gate delay -6.9 % off the grid\n")
    runs = []
    for number in (1, 2):
        print(f"  sweep {number}")
        verdicts, records, stats = sweep.run([grid_path], ["ihp-sg13g2"], ["inv_2"], out=tmp_path / "out",
                                             pending=pending, jobs=1, commit="test")
        lines = []
        for method, _word in gate.GATED:
            gate.report_verdict(verdicts[method], echo=lines.append, method=method)
        print("  " + "\n  ".join(lines))
        runs.append((verdicts, records, stats))

    # the listed class is a listed miss of both methods; MVTM fails in the other class of the same arc
    verdicts, records, stats = runs[0]
    assert len(records) == 3 and all(record["status"] == "ok" for record in records)
    for method, _word in gate.GATED:
        assert [key for key, _reason, _found in verdicts[method].listed_misses] == \
            ["ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p"]
    assert [failure.split(" ")[0] for failure in verdicts["mvtm"].failures] == \
        ["numthreshwave:drive:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@500p"]
    assert verdicts["current"].passed

    # the outputs are written, and the second sweep takes every block from the cache
    summary = (tmp_path / "out" / "summary.md").read_text()
    assert "## Accuracy gate of MVTM: FAILED" in summary and "A-Y-rise@500p" in summary
    assert "## Accuracy gate of current source: passed" in summary
    assert (tmp_path / "out" / "ihp-sg13g2" / "sg13g2_inv_2_gate_delay.png").is_file()
    second = runs[1][2]
    print(f"  second sweep: {second.get('sessions', 0)} sessions, {second.get('cached_blocks', 0)} cached blocks")
    assert second.get("sessions", 0) == 0 and second.get("blocks", 0) == 0 and second["cached_blocks"] > 0
    assert [record["ngspice_gate_delay_ps"] for record in runs[1][1]] == \
        [record["ngspice_gate_delay_ps"] for record in records]


FAULT_GRID = HEADER + "\n" + "\n".join([
    'ihp-sg13g2,sg13g2_inv_2,*,20p,"pi:Cn=100f,R=342,Cf=200f",grid',
    'ihp-sg13g2,sg13g2_inv_2,*,20p,"pi:Cn=20f,R=500,Cf=480f",specification',
]) + "\n"


def test_cd_wrong_interval_fault_fails_the_gate_on_value(tmp_path):
    grid_path = tmp_path / "grid.csv"
    grid_path.write_text(FAULT_GRID)
    pending = tmp_path / "pending"
    pending.write_text("")

    # copy the package and apply the planted fault to the copy
    copy = tmp_path / "project"
    copy.mkdir()
    for folder in ("src", "spec"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    patch = ROOT / "tests" / "faults" / "cd_wrong_interval.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)

    # sweep with the package as it is, then with the fault
    outcomes = {}
    for name, source in (("as built", ROOT / "src"), ("with the fault", copy / "src")):
        result = subprocess.run([sys.executable, "-m", "numthreshwave.cli", "sweep", "--grid", str(grid_path), "--kits",
                                 "ihp-sg13g2", "--cells", "inv_2", "--pending", str(pending), "--out",
                                 str(tmp_path / name.replace(" ", "_")), "--jobs", "1"],
                                cwd=ROOT, env={**os.environ, "PYTHONPATH": str(source)},
                                capture_output=True, text=True)
        print(f"  {name}: exit {result.returncode}")
        print("  " + "\n  ".join(line for line in result.stdout.splitlines() if "FAIL" in line or "gate" in line))
        outcomes[name] = result
    assert outcomes["as built"].returncode == 0, outcomes["as built"].stderr
    faulty = outcomes["with the fault"]
    assert faulty.returncode == 1, faulty.stderr
    assert "misses and is not listed" in faulty.stdout and "was not solved" not in faulty.stdout
