# Playback of the table current source in ngspice

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from numthreshwave import cli, current, drive, metrics, mvtm, playback, rc, tables
from test_current import RESISTOR_OUTPUT
from test_mvtm import DRIVER_OHMS, SLEW, resistor_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "current_previous_interval.patch"


@pytest.fixture(scope="module")
def bounds():
    return metrics.load_bounds()


def closed_form(load):
    """Gives the ideal resistor driver's six crossings on the load, driven by a step at time 0."""
    near, caps = load.node_capacitances()
    network = rc.Network(0.0, [DRIVER_OHMS] + load.resistors(), [near] + caps)
    shares = {"slew_low": 0.2, "output": 0.5, "slew_high": 0.8}

    def crossing(node, level):
        return brentq(lambda t: network.step(network.rest(), 1.0, 1.0, t)[node] - level, 1e-18, 1e-7, xtol=1e-20)

    return {(end, level): crossing(0 if end == "near" else -1, shares[level]) for end, level in playback.CROSSINGS}


def show(label, found, reference):
    print(f"  {label}: " + ", ".join(f"{end} {level} {found[(end, level)] * 1e12:.3f} ps "
                                     f"({reference[(end, level)] * 1e12:.3f})" for end, level in playback.CROSSINGS))


@pytest.mark.parametrize("edge, text", [("fall", playback.SPEC_LOAD), ("rise", playback.SPEC_LOAD),
                                        ("fall", "pi:Cn=2f,R=342,Cf=200f"),
                                        ("rise", "ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5")])
def test_resistor_driver_plays_back_to_its_closed_form(edge, text, bounds, tmp_path):
    # the current source's own test table, played back from its first threshold
    load = rc.parse_load(text)
    table = resistor_table(edge)
    wave = current.drive(table, SLEW, load, RESISTOR_OUTPUT)
    run = playback.play(table, SLEW, load, 1.0, wave, tmp_path / "run")
    exact = closed_form(load)
    show(f"{edge} {text}", run.crossings, exact)
    pct, ps = metrics.bound(bounds, "rc_solver", "crossing")
    for crossing in playback.CROSSINGS:
        assert metrics.within(run.crossings[crossing], exact[crossing], pct, ps), \
            f"{crossing} {run.crossings[crossing] * 1e12:.3f} ps against {exact[crossing] * 1e12:.3f} ps"


def small_table(edge):
    [table] = [arc for arc in tables.load(CASES / "tables_small.mvtm.json").pairs[0].arcs if arc.output_edge == edge]
    return table


def by_hand(table, slew, k, time):
    """Computes the source's current at the middle of interval k by hand, in shares of the swing times F/s."""
    index = int(np.searchsorted(table.slews, slew)) - 1
    weight = (slew - table.slews[index]) / (table.slews[index + 1] - table.slews[index])
    grid = (1 - weight) * table.times[index] + weight * table.times[index + 1]
    column = (grid[:, k] + grid[:, k + 1]) / 2
    j = int(np.searchsorted(column, time)) - 1
    share = (time - column[j]) / (column[j + 1] - column[j])
    load = table.loads[j] + share * (table.loads[j + 1] - table.loads[j])
    span = ((1 - share) * (grid[j, k + 1] - grid[j, k]) + share * (grid[j + 1, k + 1] - grid[j + 1, k]))
    return (load + table.output_capacitance) * (table.shares[k + 1] - table.shares[k]) / span, load


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_source_current_off_the_grid_by_hand(edge):
    # slew between axis points, a time between the last two curves, the last threshold interval
    table = small_table(edge)
    slew = 0.23e-9
    family = current.Family(mvtm.Driver(table, slew), "small table")
    k = len(table.shares) - 2
    column = (family.grid[:, k] + family.grid[:, k + 1]) / 2
    time = column[-2] + 0.37 * (column[-1] - column[-2])
    found = playback.interval_currents(family, table.output_capacitance, [time])[k][0]
    expected, load = by_hand(table, slew, k, time)
    print(f"  {edge}: interval {k} at {time * 1e12:.2f} ps, curve of {load * 1e15:.3f} fF: "
          f"{found:.6g} against {expected:.6g} by hand")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)
    assert family.clamps == {"bottom": 0, "top": 0}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_source_runs_to_zero_at_the_far_rail_with_the_edge_sign(edge):
    table = small_table(edge)
    slew, vdd = 0.23e-9, 1.8
    start = float(mvtm.Driver(table, slew).grid[0, 0])
    source = playback.tabulate(table, slew, start, start + 300e-12, table.output_capacitance, vdd)
    assert np.all(np.diff(source.volts) > 0) and source.times[0] == 0
    far_rail = vdd if edge == "rise" else 0.0
    row = int(np.argmin(np.abs(source.volts - far_rail)))
    middle = len(source.volts) // 2
    print(f"  {edge}: {len(source.volts)} voltages, {len(source.times)} times, middle current "
          f"{source.amps[middle, 10] * 1e6:.2f} uA, far rail {source.amps[row, 10]:.3g} A")
    assert source.volts[row] == pytest.approx(far_rail)
    assert np.all(source.amps[row] == 0)
    assert np.all(source.amps[middle] > 0) if edge == "rise" else np.all(source.amps[middle] < 0)


def plain_source(times, volts=(0.0, 1.0)):
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    return playback.Source(times, volts, np.full((len(volts), len(times)), 1e-6), 0.0)


@pytest.mark.parametrize("times", [[0, 1e-12, 1e-12, 2e-12], [0, 2e-12, 1e-12, 3e-12]])
def test_times_that_do_not_rise_are_refused(times, tmp_path):
    with pytest.raises(playback.PlaybackError, match="time axis does not rise") as caught:
        playback.write_table(plain_source(times), tmp_path / "source.tab")
    print(f"  {times}: {caught.value}")
    assert not (tmp_path / "source.tab").exists()


@pytest.mark.parametrize("change, words", [
    (lambda s: setattr(s, "volts", np.array([1.0, 0.0])), "voltage axis does not rise"),
    (lambda s: s.amps.__setitem__((0, 1), np.nan), "not a number"),
    (lambda s: setattr(s, "amps", s.amps[:, :2]), "one per voltage and time"),
    (lambda s: setattr(s, "times", s.times + 1e-12), "not at the playback's start"),
])
def test_garbled_source_is_refused(change, words, tmp_path):
    source = plain_source([0, 1e-12, 2e-12])
    change(source)
    with pytest.raises(playback.PlaybackError, match=words) as caught:
        playback.write_table(source, tmp_path / "source.tab")
    print(f"  {caught.value}")


def point_deck(tmp_path, stop_share=1.0, tail=1.0):
    """Writes the deck of the resistor driver's playback on the specification's load, for the failure cases."""
    load = rc.parse_load(playback.SPEC_LOAD)
    table = resistor_table("fall")
    wave = current.drive(table, SLEW, load, RESISTOR_OUTPUT)
    start = wave.details["start"]
    stop = 2e-9
    source = playback.tabulate(table, SLEW, start, start + stop * tail, RESISTOR_OUTPUT, 1.0)
    initial = [playback.level_volts(share, "fall", 1.0)
               for share in [table.shares[0]] + list(wave.details["start_state"])]
    text, names = playback.deck_text(source, load, "fall", 1.0, table.thresholds, initial, RESISTOR_OUTPUT,
                                     stop * stop_share, "failure case")
    return text, source, names


def assert_kept(folder, caught):
    print(f"  {caught.value}")
    assert str(folder) in str(caught.value)
    for name in ("deck.sp", "source.tab", "deck.out"):
        assert (folder / name).is_file(), f"{name} not kept"


def test_missing_code_model_fails_with_the_deck_kept(tmp_path, monkeypatch):
    # point ngspice at a spinit that loads no code model
    scripts = tmp_path / "lib" / "scripts"
    scripts.mkdir(parents=True)
    (scripts / "spinit").write_text("* loads no code model\n")
    monkeypatch.setenv("SPICE_LIB_DIR", str(tmp_path / "lib"))
    text, source, names = point_deck(tmp_path)
    folder = tmp_path / "run"
    with pytest.raises(playback.PlaybackError, match="table2D code model is not loaded") as caught:
        playback.run_deck(folder, text, source, names)
    assert_kept(folder, caught)


def broken_line(text):
    return text.replace("\nCo near 0", "\nXbroken near 0 no_such_subcircuit\nCo near 0")


# an ngspice error line; a run stopped long before the far end crosses; a source whose time
# axis ends at half the run
@pytest.mark.parametrize("case, stop_share, tail, change, words", [
    ("error line", 1.0, 1.0, broken_line, "(?i)error"),
    ("failed measurement", 0.01, 1.0, None, "failed"),
    ("run past the table", 1.0, 0.5, None, "read off its table"),
])
def test_broken_run_fails_with_the_deck_kept(case, stop_share, tail, change, words, tmp_path):
    text, source, names = point_deck(tmp_path, stop_share=stop_share, tail=tail)
    text = change(text) if change else text
    folder = tmp_path / "run"
    with pytest.raises(playback.PlaybackError, match=words) as caught:
        playback.run_deck(folder, text, source, names)
    print(f"  {case}:")
    assert_kept(folder, caught)


CROSSING = ("near", "output")


@pytest.mark.parametrize("solve, played, misses", [
    (100e-12, 101.01e-12, True), (100e-12, 100.99e-12, False), (100e-12, 98.99e-12, True),
    (100e-12, 99.01e-12, False), (10e-12, 10.51e-12, True), (10e-12, 10.49e-12, False),
    (10e-12, 9.49e-12, True), (10e-12, 9.51e-12, False)])
def test_judge_just_past_each_limit(solve, played, misses, bounds):
    # 1 % of 100 ps and the 0.5 ps floor at 10 ps, both signs
    both = {crossing: 500e-12 for crossing in playback.CROSSINGS}
    solved, playedback = dict(both), dict(both)
    solved[CROSSING], playedback[CROSSING] = solve, played
    found = playback.judge(solved, playedback, bounds)
    print(f"  {solve * 1e12:g} ps against {played * 1e12:g} ps: {found}")
    assert bool(found) == misses


def test_judge_refuses_a_missing_crossing(bounds):
    both = {crossing: 500e-12 for crossing in playback.CROSSINGS}
    del both[("far", "slew_high")]
    with pytest.raises(playback.PlaybackError, match="far-end crossing at the slew high threshold is missing"):
        playback.judge({crossing: 500e-12 for crossing in playback.CROSSINGS}, both, bounds)


def fake_point(misses, listed):
    point = playback.Point("sky130A", "cell", "A-Y-fall", 20e-12, rc.parse_load(playback.SPEC_LOAD),
                           "sky130A/cell/A-Y-fall@20p", {}, None, None)
    point.misses, point.listed = misses, listed
    return point


def test_verdict_fails_an_unlisted_miss_and_a_listed_row_without_one():
    miss = ["near-end slew low crossing +2.00 ps (+1.50 %)"]
    cases = [(miss, None, True), (miss, "listed reason words", False), ([], "listed reason words", True),
             ([], None, False)]
    for misses, listed, fails in cases:
        found = playback.verdict([fake_point(misses, listed)])
        print(f"  misses {bool(misses)}, listed {listed is not None}: {found}")
        assert bool(found) == fails


def play_script(load_text):
    return (f"import sys\n"
            f"from numthreshwave import current, metrics, playback, rc\n"
            f"from test_mvtm import resistor_table, SLEW\n"
            f"from test_current import RESISTOR_OUTPUT\n"
            f"load = rc.parse_load({load_text!r})\n"
            f"table = resistor_table('fall')\n"
            f"wave = current.drive(table, SLEW, load, RESISTOR_OUTPUT)\n"
            f"run = playback.play(table, SLEW, load, 1.0, wave, sys.argv[1])\n"
            f"misses = playback.judge(playback.solve_crossings(wave, table.thresholds), run.crossings, "
            f"metrics.load_bounds())\n"
            f"print('misses:', misses)\n"
            f"sys.exit(1 if misses else 0)\n")


def test_previous_interval_fault_fails_the_playback_on_value(tmp_path):
    # copy the package and apply the planted fault to the copy
    copy = tmp_path / "project"
    copy.mkdir()
    for folder in ("src", "spec"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    assert PATCH.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(PATCH)], check=True)

    # play back with the package as it is, then with the fault
    outcomes = {}
    for name, source in (("as built", ROOT / "src"), ("with the fault", copy / "src")):
        result = subprocess.run([sys.executable, "-c", play_script("pi:Cn=100f,R=342,Cf=200f"),
                                 str(tmp_path / name.replace(" ", "_"))], cwd=ROOT,
                                env={**os.environ, "PYTHONPATH": f"{source}{os.pathsep}{ROOT / 'tests'}"},
                                capture_output=True, text=True)
        print(f"  {name}: exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()[-300:]}")
        outcomes[name] = result
    assert outcomes["as built"].returncode == 0
    faulty = outcomes["with the fault"]
    assert faulty.returncode == 1 and "misses: ['" in faulty.stdout, "the fault was not caught on value"


def run_pwl(tmp_path, pwl, load, levels, edge, vdd):
    """Runs a PWL file through the load in ngspice and gives the far end's crossings at the levels, in deck time."""
    lines, nodes = playback.network_lines(load)
    direction = "rise" if edge == "rise" else "fall"
    measures = [f"meas tran far{index} when v({nodes[-1]})={playback.level_volts(level, edge, vdd):.9g} {direction}=1"
                for index, level in enumerate(levels)]
    deck = "\n".join(["* PWL through the load", f".include {pwl}", *lines, ".options reltol=1e-6",
                      ".control", "tran 0.1p 6n 0 0.5p", *measures, ".endc", ".end"]) + "\n"
    (tmp_path / "pwl.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pwl.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)})
    values, problems = playback.problems_of(result.stdout + result.stderr, result.returncode,
                                            [f"far{index}" for index in range(len(levels))])
    assert not problems, problems
    return [values[f"far{index}"] for index in range(len(levels))]


def test_pwl_of_mvtm_gives_the_rc_solver_far_end_in_ngspice(tmp_path, bounds):
    # MVTM on the specification's load, from the CI cell's table
    path = drive.table_path("ihp-sg13g2", "sg13g2_nand2_1")
    assert path is not None, "no table of sg13g2_nand2_1; run make characterise-ci first"
    cell_tables = tables.load(path)
    table = tables.find(cell_tables, "A", "Y", "fall")
    load = rc.parse_load(playback.SPEC_LOAD)
    wave = mvtm.drive(table, 20e-12, load)
    pwl = tmp_path / "near.pwl"
    pwl.write_text(playback.pwl_text(wave, cell_tables.vdd, "MVTM on the specification's load"))
    shift = max(0.0, -float(wave.times[0]))
    levels = [table.thresholds[name] for name in ("slew_low", "output", "slew_high")]
    found = run_pwl(tmp_path, pwl, load, levels, "fall", cell_tables.vdd)
    pct, ps = metrics.bound(bounds, "rc_solver", "crossing")
    for level, value in zip(levels, found):
        expected = load.network.far_crossing(wave.times, wave.shares, level)
        print(f"  far end at {level}: ngspice {(value - shift) * 1e12:.3f} ps, RC solver {expected * 1e12:.3f} ps")
        assert metrics.within(value - shift, expected, pct, ps)


def test_pwl_refuses_times_that_do_not_rise():
    wave = mvtm.drive(resistor_table(), SLEW, rc.parse_load(playback.SPEC_LOAD))
    wave.times[3] = wave.times[2]
    with pytest.raises(playback.PlaybackError, match="do not rise"):
        playback.pwl_text(wave, 1.0, "broken")


def test_drive_writes_the_pwl_file(tmp_path, capsys):
    out = tmp_path / "near.pwl"
    code = cli.main(["drive", "--kit", "ihp-sg13g2", "--cell", "nand2_1", "--arc", "A:Y:fall", "--slew", "20p",
                     "--load", playback.SPEC_LOAD, "--pwl", str(out), "--pwl-method", "current"])
    printed = capsys.readouterr().out
    print(printed[-400:])
    assert code == 0 and out.is_file()
    text = out.read_text()
    assert "by current source" in text and text.count("\n+ ") > 20 and "Vnear near 0 pwl(" in text


def test_drive_refuses_an_unknown_pwl_method(tmp_path, capsys):
    code = cli.main(["drive", "--kit", "ihp-sg13g2", "--cell", "nand2_1", "--arc", "A:Y:fall", "--slew", "20p",
                     "--load", playback.SPEC_LOAD, "--pwl", str(tmp_path / "x.pwl"), "--pwl-method", "spline"])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "choose one of mvtm" in err and not (tmp_path / "x.pwl").exists()


def test_playback_names_the_known_kits_for_a_wrong_kit(capsys):
    code = cli.main(["playback", "--kit", "nokit"])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "sky130A" in err and "nokit" in err


@pytest.mark.parametrize("text", ["A:Y", "A:Y:up", ""])
def test_garbled_arc_is_refused(text):
    with pytest.raises(playback.PlaybackError) as caught:
        playback.parse_arcs(text)
    print(f"  {text!r}: {caught.value}")
