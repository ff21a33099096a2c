# Session runner tests

import csv
import json
import subprocess

import pytest

from numthreshwave import axes, cells, characterise, cli, decks, spice, testbench

IHP = "ihp-sg13g2"
SKY = "sky130A"

# An RC section driven by a ramp, with a diode that a step of 10 kV at 500 ps drives into
# "Timestep too small". The crossing of node b lies near 60 ps, well before the abort.
ABORT_CIRCUIT = """* ramp into an RC section, cut short at 500 ps
V1 a 0 pwl(0 0 100p 1)
R1 a b 1k
C1 b 0 10f
V2 x 0 pwl(0 0 500p 0 500.001p 1e4)
D1 x 0 dmod
R3 x 0 1
.model dmod d(is=1e-14)
.end
"""

ABORT_BLOCK = """tran 1p 1n
meas tran tb when v(b)=0.5 rise=1
meas tran q integ i(v1)
let te = time[length(time) - 1]
let stop = 1n
print te stop
destroy all"""


def session_for(kit_name, cell_name):
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    return setup_, cell, testbench.open_session(setup_, cell)


def arc_block(setup_, cell, arc, points, label):
    """One block of (slew, load) points of one arc."""
    ramps = [[(slew, load, setup_.ramp(slew, arc.input_edge)) for slew, load in points]]
    commands, expect, names, stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold(arc.input_edge))], ramps, setup_.shares(),
        testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    return spice.Block(commands, expect, stops, label, len(points)), names


def delay(values, name, setup_, arc):
    shares = setup_.shares()
    share = setup_.header[f"output_threshold_pct_{arc.output_edge}"] / 100.0
    share = share if arc.output_edge == "rise" else 1.0 - share
    return values[f"{name}_v{shares.index(round(share, 4))}"] - values[f"{name}_tin"]


@pytest.fixture
def nand(build):
    """An IHP nand2_1 session with its function known, and the A to Y falling arc (B held at 1)."""
    setup_, cell, session = session_for(IHP, "nand2_1")
    with session:
        testbench.run_function(session, setup_, cell)
        arc = next(arc for arc in cell.arcs() if arc.input == "A" and arc.output_edge == "fall")
        print(f"{cell.name}: {arc.name}, side state {arc.when}", flush=True)
        yield setup_, cell, session, arc


def test_point_sets_side_input_slew_and_load(nand):
    setup_, cell, session, arc = nand
    vdd = setup_.vdd
    points = [(20e-12, 2e-15), (20e-12, 40e-15), (200e-12, 40e-15)]
    block, names = arc_block(setup_, cell, arc, points, "side, slew and load")
    values = session.run(block)

    # check the side input by an operating point after the block
    side = session.run(spice.Block("op\nlet side_b = v(n_b)\nprint side_b\ndestroy all", ["side_b"], label="side"))
    print(f"B after the block: {side['side_b']:.6f} V (VDD {vdd} V)")
    assert side["side_b"] == pytest.approx(vdd, abs=1e-6)

    # the delay moves with the load, the input crossing with the slew
    delays = {(slew, load): delay(values, name, setup_, arc) for _arc, slew, load, name in names}
    for (slew, load), found in delays.items():
        print(f"slew {slew * 1e12:g} ps, load {load * 1e15:g} fF: delay {found * 1e12:.3f} ps")
    assert delays[(20e-12, 40e-15)] > 3 * delays[(20e-12, 2e-15)]
    for _arc, slew, load, name in names:
        ramp = setup_.ramp(slew, arc.input_edge)
        expected = testbench.RAMP_START + ramp * setup_.input_threshold(arc.input_edge) / vdd
        assert values[f"{name}_tin"] == pytest.approx(expected, rel=1e-4)


def test_abort_after_the_last_crossing_fails_the_block(build):
    session = spice.Session(SKY, ABORT_CIRCUIT, "abort circuit")
    with session, pytest.raises(spice.SpiceError) as caught:
        session.run(spice.Block(ABORT_BLOCK, ["tb", "q", "te", "stop"], [("te", "stop")], "aborted tran"))
    print(caught.value)
    message = str(caught.value).lower()
    assert "timestep too small" in message
    assert "short of the stop" in message


def test_stop_check_alone_fails_a_short_point():
    block = spice.Block("", ["te", "stop"], [("te", "stop")], "short")
    stop = 1e-9

    # a point just inside the printing allowance passes, one just past it fails
    for end, short in ((stop * (1 - 0.5 * spice.STOP_SHARE), False), (stop * (1 - 2 * spice.STOP_SHARE), True),
                       (0.5e-9, True)):
        _values, problems = spice.check_block(f"te = {end:.9e}\nstop = {stop:.9e}\n", "", block)
        print(f"end {end:.9e}: {problems}")
        assert bool(problems) == short


@pytest.mark.parametrize("stdout, stderr, expected", [
    ("x = 1\n", "\n\n", None),
    ("x = 1\n", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", None),
    ("x = 1\n", "Note: Starting true gmin stepping\n", "stderr: Note: Starting true gmin stepping"),
    ("x = 1\n", "Note: Dynamic gmin stepping completed, more\n", "stderr: Note: Dynamic gmin stepping completed"),
    ("x = 1\n", "Warning: something new\n", "stderr: Warning: something new"),
    ("x = 1\n", "Warning: singular matrix:  check node n.x1.xn0.nsg13_lv_nmos#GP\nNote: Starting dynamic gmin stepping\n"
                "Note: Dynamic gmin stepping completed\n", None),
    ("x = 1\n", "Warning: singular matrix:  check node n.x1.xn0.nsg13_lv_nmos#GP\n", "stderr: Warning: singular matrix"),
    ("x = 1\n", "Warning: singular matrix:  check node n.x1.xn0.nsg13_lv_nmos#GP\nNote: Starting dynamic gmin stepping\n",
     "stderr: Warning: singular matrix"),
    ("x = 1\ntran simulation(s) aborted\n", "", "aborted"),
    ("x = 1\n", "doAnalyses: TRAN:  Timestep too small; time = 5e-10\n", "Timestep too small"),
    ("x = 1\n meas tran y when v(a)=2 rise=1 failed!\n", "", "failed!"),
    ("x = 1\nError: no such vector\n", "", "Error"),
    ("", "", "missing values: x"),
    ("x = 1 garbled\n", "", "missing values: x"),
    ("ngspice 4 -> let x = 1\n", "", "missing values: x"),
])
def test_failure_rules(stdout, stderr, expected):
    _values, problems = spice.check_block(stdout, stderr, spice.Block("", ["x"], label="rules"))
    print(f"{stdout!r} / {stderr!r}: {problems}")
    if expected is None:
        assert problems == []
    else:
        assert any(expected in problem for problem in problems)


def block_values(kit_name, cell_name, order, use_cache=False):
    """Runs the named block types in one fresh session, in the given order; gives each type's values.

    The function is found first in a session of its own, so that the session under test starts
    with the first block of 'order' (its function block is then a cache hit and sends nothing).
    """
    setup_, cell, session = session_for(kit_name, cell_name)
    with testbench.open_session(setup_, cell) as first:
        testbench.run_function(first, setup_, cell)
    testbench.run_function(session, setup_, cell)
    assert session.process is None
    arcs = cell.arcs()
    shares = setup_.shares()
    arc = arcs[0]
    ramps = lambda points, a: [(s, c, setup_.ramp(s, a.input_edge)) for s, c in points]
    blocks = {}
    commands, expect = decks.function_block(cell, setup_.corner)
    blocks["function"] = spice.Block(commands, expect, label="function")
    pin_arcs = [a for a in arcs if a.input == arc.input]
    commands, expect, _names, stops = decks.transition_control(
        cell, setup_.corner, [(a, setup_.input_threshold(a.input_edge)) for a in pin_arcs],
        [ramps([(characterise.PIN_SLEW, axes.LOAD_BOTTOM)], a) for a in pin_arcs], shares,
        testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    blocks["pin capacitance"] = spice.Block(commands, expect, stops, "pin capacitance", len(pin_arcs))
    round_points = [(slew, load) for slew in (15e-12, 150e-12) for load in (3e-15, 30e-15)]
    commands, expect, _names, stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold(arc.input_edge))], [ramps(round_points, arc)], shares,
        testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    blocks["refinement round"] = spice.Block(commands, expect, stops, "refinement round", len(round_points))
    found = {}
    with session:
        for name in order:
            print(f"  {cell.name}: {name} block", flush=True)
            found[name] = session.run(blocks[name], use_cache)
    return found, session.stats


def test_each_block_type_is_the_same_fresh_and_after_another(build):
    types = ["function", "pin capacitance", "refinement round"]
    fresh = {}
    for name in types:
        print(f"fresh session for the {name} block", flush=True)
        found, stats = block_values(IHP, "nand2_1", [name])
        assert stats["sessions"] == 1
        fresh.update(found)

    # run each type after a block of another type
    print("one session, each block after another", flush=True)
    later, stats = block_values(IHP, "nand2_1", ["pin capacitance", "function", "refinement round",
                                                 "pin capacitance"])
    for name in types:
        differ = [key for key in fresh[name] if fresh[name][key] != later[name][key]]
        print(f"{name}: {len(fresh[name])} values, {len(differ)} differ")
        assert fresh[name] == later[name]
    assert stats["sessions"] == 1


def test_home_spiceinit_has_no_effect(build, tmp_path, monkeypatch):
    setup_, cell = testbench.setup(SKY), cells.load(SKY, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    block, names = arc_block(setup_, cell, arc, [(20e-12, 5e-15)], "home init")
    name = names[0][3]

    # run with an empty home
    clean_home = tmp_path / "clean"
    clean_home.mkdir()
    monkeypatch.setenv("HOME", str(clean_home))
    with testbench.open_session(setup_, cell) as session:
        clean = session.run(block, use_cache=False)

    # show that the init file changes a batch run that reads it
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("option reltol=0.5\n")
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / "deck.sp").write_text(spice.standalone(session.circuit, block.commands))
    kit = setup_.kit
    outputs = {}
    for label, folder_home in (("empty home", clean_home), ("home with init", home)):
        env = spice.kit_env(kit)
        env["HOME"] = str(folder_home)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=bare, env=env, capture_output=True, text=True)
        outputs[label] = spice.parse_output(result.stdout)[f"{name}_v10"]
        print(f"batch run, {label}: crossing {outputs[label]:.7e} s")
    assert outputs["home with init"] != outputs["empty home"]
    assert outputs["empty home"] == clean[f"{name}_v10"]

    # run the session with that home
    monkeypatch.setenv("HOME", str(home))
    with testbench.open_session(setup_, cell) as session:
        found = session.run(block, use_cache=False)
    print(f"session with the init in the caller's home: crossing {found[f'{name}_v10']:.7e} s")
    assert found == clean


def kill_block(setup_, cell, arc, points, mode, cases):
    """A block of points with the session killed between them."""
    before, names = arc_block(setup_, cell, arc, points[:1], "before")
    after, _names = arc_block(setup_, cell, arc, points, "after")
    tail = after.commands.split("\n* m1:", 1)[1]
    commands = f"{before.commands}\nshell sh {cases / 'kill_session.sh'} {mode}\n* m1:{tail}"
    return spice.Block(commands, after.expect, after.stops, f"killed {mode}", len(points))


def test_session_restarts_once_and_gives_the_same_values(nand, cases):
    setup_, cell, session, arc = nand
    points = [(20e-12, 2e-15), (60e-12, 10e-15)]
    plain, _names = arc_block(setup_, cell, arc, points, "plain")

    # run the block with a kill in the middle
    killed = kill_block(setup_, cell, arc, points, "once", cases)
    found = session.run(killed)
    print(f"after the kill: {session.stats['sessions']} sessions, {session.stats['restarts']} restart")
    assert session.stats["restarts"] == 1
    assert session.stats["sessions"] == 2

    # compare with the same points in a fresh session
    setup_, cell, fresh = session_for(IHP, "nand2_1")
    with fresh:
        reference = fresh.run(plain, use_cache=False)
    assert found == reference


def test_second_exit_is_an_error_that_keeps_the_deck(nand, cases, build):
    setup_, cell, session, arc = nand
    killed = kill_block(setup_, cell, arc, [(20e-12, 2e-15), (60e-12, 10e-15)], "always", cases)
    with pytest.raises(spice.SpiceError) as caught:
        session.run(killed)
    print(caught.value)
    assert cell.name in str(caught.value)
    assert "exited twice" in str(caught.value)
    kept = list((build / "failed" / IHP).glob("*/deck.sp"))
    assert len(kept) == 1
    assert "kill_session.sh always" in kept[0].read_text()
    assert ".control" in kept[0].read_text() and cell.name in kept[0].read_text()


def small_grid(monkeypatch):
    # A small grid and a small solved range keep this test short; the counts do not depend on either.
    monkeypatch.setattr(axes, "SLEW_POINTS", 3)
    monkeypatch.setattr(axes, "LOAD_POINTS", 3)
    monkeypatch.setattr(axes, "REFINE_ROUNDS", 1)
    monkeypatch.setattr(axes, "MAX_AXIS_POINTS", 4)
    monkeypatch.setattr(axes, "SLEW_RANGE", (5e-12, 40e-12))
    monkeypatch.setattr(axes, "MAX_TRANSITION", 40e-12)
    monkeypatch.setattr(axes, "GRID_TOTAL", 5e-15)
    monkeypatch.setattr(axes, "RANGE_RESISTANCES", (100.0,))
    monkeypatch.setattr(axes, "AXIS_LOADS", ())


def characterise_counts(out):
    code = cli.main(["characterise", "--kit", IHP, "--cells", "inv_2", "--out", str(out), "--jobs", "1"])
    assert code == 0
    row = next(csv.DictReader((out / "characterise.csv").open()))
    run = json.loads((out / "run.json").read_text())
    print(f"sessions {row['sessions']}, blocks sent {row['blocks']}, from the cache {row['cached_blocks']}")
    return row, run


def test_one_session_per_cell_and_none_when_cached(build, tmp_path, monkeypatch):
    small_grid(monkeypatch)

    # characterise from an empty cache: the cell's session, the delay matching of its input, its starting
    # band and holding characteristic, then the reference and ac sessions of C_o
    first, _run = characterise_counts(tmp_path / "first")
    assert first["sessions"] == "6"
    assert int(first["blocks"]) > 3 and first["cached_blocks"] == "0"

    # characterise again
    second, run = characterise_counts(tmp_path / "second")
    assert second["sessions"] == "0" and second["blocks"] == "0"
    assert second["cached_blocks"] == first["blocks"]
    assert run["sessions"] == 0
    assert (tmp_path / "first" / "sg13g2_inv_2.lib").read_text() == (tmp_path / "second" / "sg13g2_inv_2.lib").read_text()

    # change the pin capacitance point; the delay matching's loads follow the charge, so its block misses too
    monkeypatch.setattr(characterise, "PIN_SLEW", 21e-12)
    third, _run = characterise_counts(tmp_path / "third")
    assert third["sessions"] == "2" and third["blocks"] == "2"
    assert int(third["cached_blocks"]) == int(first["blocks"]) - 2


def test_split_cell_loads_twice_and_matches_one_session(build, tmp_path, monkeypatch):
    small_grid(monkeypatch)

    # characterise nand2_1 alone on two workers, so its two pin pairs split; each input's delay
    # matching and each part's starting band take one more, the holding characteristic one, and C_o two
    split = tmp_path / "split"
    assert cli.main(["characterise", "--kit", IHP, "--cells", "nand2_1", "--out", str(split), "--jobs", "2"]) == 0
    row = next(csv.DictReader((split / "characterise.csv").open()))
    print(f"split: sessions {row['sessions']}, blocks {row['blocks']}, grids {row['grids']}")
    assert row["sessions"] == "9"
    assert row["grids"].startswith("A-Y:") and " B-Y:" in row["grids"]

    # characterise it again on one worker: every block is the same, so all come from the cache
    whole = tmp_path / "whole"
    assert cli.main(["characterise", "--kit", IHP, "--cells", "nand2_1", "--out", str(whole), "--jobs", "1"]) == 0
    again = next(csv.DictReader((whole / "characterise.csv").open()))
    print(f"one worker: sessions {again['sessions']}, from the cache {again['cached_blocks']}")
    assert again["sessions"] == "0"
    assert (split / "sg13g2_nand2_1.lib").read_text() == (whole / "sg13g2_nand2_1.lib").read_text()
