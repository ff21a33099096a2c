# drive command on the characterised cells

import dataclasses

import numpy as np
import pytest

from numthreshwave import cli, drive, kits, metrics, mvtm, rc, tables

EXAMPLE = "pi:Cn=20f,R=500,Cf=480f"
FINDING_LOADS = ("pi:Cn=2f,R=1022,Cf=200f", EXAMPLE)


def run_cli(capsys, *words):
    code = cli.main(["drive", *words])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


@pytest.fixture(scope="module")
def bounds():
    return metrics.load_bounds()


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_example_nand2_meets_the_drive_bounds(kit, bounds):
    result = drive.solve(kit, "nand2_1", "A:Y:fall", 20e-12, rc.parse_load(EXAMPLE))
    print(drive.report(result, bounds))
    for figure in metrics.FIGURES:
        pct, ps = metrics.bound(bounds, "drive", figure)
        for method in ("MVTM", "current source"):
            value, reference = result.methods[method].get(figure), result.methods["ngspice"].get(figure)
            assert metrics.within(value, reference, pct, ps), \
                f"{method} {figure} {value * 1e12:.2f} ps against {reference * 1e12:.2f} ps"


def test_command_prints_four_methods_and_the_limits(capsys):
    code, out, _err = run_cli(capsys, "--kit", "ihp-sg13g2", "--cell", "sg13g2_nand2_1", "--arc", "A:Y:fall",
                              "--slew", "20p", "--load", EXAMPLE)
    assert code == 0
    for words in ("gate delay", "near-end slew", "wire delay", "MVTM", "current ps", "Ceff", "ngspice", "C_o",
                  "limits:",
                  "the input is a ramp", "the output is monotonic"):
        assert words in out


@pytest.mark.parametrize("text", FINDING_LOADS)
def test_finding_three_buffer_solves_inside_the_axis(text):
    path = drive.ensure_tables("ihp-sg13g2", "sg13g2_buf_8")
    table = tables.find(tables.load(path), "A", "X", "fall")
    wave = mvtm.drive(table, 20e-12, rc.parse_load(text))
    largest = wave.details["capacitances"].max()
    print(f"  {text}: largest Cd,p {largest * 1e15:.1f} fF, axis top {table.loads[-1] * 1e15:.1f} fF")
    assert largest <= table.loads[-1]


def test_capacitance_past_a_cut_axis_names_both_values():
    path = drive.ensure_tables("ihp-sg13g2", "sg13g2_buf_8")
    table = tables.find(tables.load(path), "A", "X", "fall")

    # cut the load axis below the Cd,p that the review's load needs
    keep = int(np.searchsorted(table.loads, 150e-15))
    cut = tables.MvtmTable(table.cell, table.input, table.output, table.output_edge, table.input_edge, table.side,
                           table.shares, table.slews, table.loads[:keep], table.times[:, :keep, :],
                           table.energy[:, :keep], table.thresholds)
    with pytest.raises(mvtm.SolveError) as caught:
        mvtm.drive(cut, 20e-12, rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"))
    print(f"  axis top {cut.loads[-1] * 1e15:.1f} fF: {caught.value}")
    assert f"{cut.loads[-1] * 1e15:.1f} fF, the top of the load axis" in str(caught.value)
    assert caught.value.past_top > cut.loads[-1]


@pytest.mark.parametrize("words, message", [
    (["--kit", "nokit"], "nokit"),
    (["--cell", "nand9_1"], "nand9_1"),
    (["--arc", "C:Y:fall"], "has no arc C:Y:fall"),
    (["--arc", "A:Y:up"], "expected INPUT:OUTPUT:rise"),
    (["--arc", "A-Y-fall"], "expected INPUT:OUTPUT:rise"),
    (["--load", "pi:Cn=20f,Cf=480f"], "missing R"),
    (["--load", "pi:Cn=20f,R=-500,Cf=480f"], "zero or more"),
    (["--load", "pi:Cn=20f,R=500,Cf="], "cannot read"),
    (["--slew", "5n"], "outside the table's slew axis"),
    (["--slew", "fast"], "cannot read"),
    (["--slew", "0"], "above zero"),
    (["--when", "B=0"], "has no side state B=0"),
    (["--when", "B=2"], "PIN=0 or PIN=1"),
])
def test_bad_input_is_a_clear_error(capsys, words, message):
    base = {"--kit": "sky130A", "--cell": "nand2_1", "--arc": "A:Y:fall", "--slew": "20p", "--load": EXAMPLE}
    for flag, value in zip(words[::2], words[1::2]):
        base[flag] = value
    arguments = [item for pair in base.items() for item in pair]
    code, _out, err = run_cli(capsys, *arguments)
    assert code == 2
    assert message in err


def built_tables(kit, cell):
    """Reads a cell's tables from the build; a missing file fails here rather than start a characterisation."""
    name = kits.get(kit).cell_name(cell)
    path = drive.table_path(kit, name)
    assert path is not None, f"no table file of {name} in {drive.tables_folder() / kit}"
    return tables.load(path)


@pytest.fixture(scope="module", params=["sky130A", "ihp-sg13g2"])
def xor2(request):
    """Solves xor2_1 A:X:rise for B=0, B=1 and without a side state, with the tables they came from."""
    kit = request.param
    cell_tables = built_tables(kit, "xor2_1")
    load = rc.parse_load(EXAMPLE)
    results = {}
    for when in ("B=0", "B=1", None):
        results[when] = drive.solve(kit, "xor2_1", "A:X:rise", 20e-12, load, when=when)
        figures = results[when].methods
        print(f"  {kit} xor2_1 A:X:rise --when {when}: {drive.state_text(results[when].side)}, input "
              f"{results[when].table.input_edge}, gate delay MVTM {figures['MVTM'].gate_delay * 1e12:.2f} ps, "
              f"ngspice {figures['ngspice'].gate_delay * 1e12:.2f} ps")
    return kit, cell_tables, load, results


@pytest.mark.parametrize("when, side, input_edge", [("B=0", {"B": 0}, "rise"), ("B=1", {"B": 1}, "fall")])
def test_xor2_when_picks_the_named_state(xor2, when, side, input_edge):
    _kit, cell_tables, load, results = xor2
    result = results[when]
    assert result.side == side
    assert result.table.side == side
    assert result.table.input_edge == input_edge

    # solve the named table directly and compare
    direct = mvtm.drive(tables.find(cell_tables, "A", "X", "rise", side), 20e-12, load).figures()
    print(f"  {when}: through drive {result.methods['MVTM'].gate_delay * 1e12:.3f} ps, "
          f"direct {direct.gate_delay * 1e12:.3f} ps")
    assert result.methods["MVTM"].gate_delay == pytest.approx(direct.gate_delay, rel=1e-12)


def test_xor2_states_differ(xor2):
    _kit, _cell_tables, _load, results = xor2
    low, high = (results[when].methods["MVTM"].gate_delay for when in ("B=0", "B=1"))
    print(f"  gate delay B=0 {low * 1e12:.3f} ps, B=1 {high * 1e12:.3f} ps")
    assert abs(low - high) > 0.1e-12


def test_xor2_default_is_the_slowest_state(xor2):
    _kit, _cell_tables, _load, results = xor2
    delays = {when: results[when].methods["MVTM"].gate_delay for when in ("B=0", "B=1")}
    chosen = results[None]
    print(f"  default {drive.state_text(chosen.side)}, {chosen.methods['MVTM'].gate_delay * 1e12:.3f} ps; "
          f"B=0 {delays['B=0'] * 1e12:.3f} ps, B=1 {delays['B=1'] * 1e12:.3f} ps")
    assert chosen.methods["MVTM"].gate_delay == pytest.approx(max(delays.values()), rel=1e-12)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_xor2_default_is_slowest_at_the_asked_point(kit):
    cell_tables = built_tables(kit, "xor2_1")
    pair = next(pair for pair in cell_tables.pairs if (pair.input, pair.output) == ("A", "X"))
    load = rc.parse_load(EXAMPLE)
    for edge in ("rise", "fall"):
        delays = {arc.side["B"]: mvtm.drive(arc, 20e-12, load).figures().gate_delay
                  for arc in pair.arcs if arc.output_edge == edge}
        print(f"  {kit} A:X:{edge} on {EXAMPLE}: B=0 {delays[0] * 1e12:.2f} ps, B=1 {delays[1] * 1e12:.2f} ps")
        assert delays[0] != delays[1]

        # pick with the side states in both orders
        for arcs in (pair.arcs, pair.arcs[::-1]):
            reordered = dataclasses.replace(cell_tables, pairs=[dataclasses.replace(pair, arcs=arcs)])
            table = drive.choose_table(reordered, "A", "X", edge, None, 20e-12, load)
            print(f"    arcs {[arc.name for arc in arcs]}: picks {table.name}")
            assert table.side == {"B": max(delays, key=delays.get)}


def test_default_state_follows_the_load_not_the_grid_middle():
    # sky130 xor2_1 falling: B=0 is slower at the grid's middle, B=1 by about 1 ns on the example load
    cell_tables = built_tables("sky130A", "xor2_1")
    middle = tables.find(cell_tables, "A", "X", "fall")
    chosen = drive.choose_table(cell_tables, "A", "X", "fall", None, 20e-12, rc.parse_load(EXAMPLE))
    print(f"  grid middle picks {middle.name}, the example load picks {chosen.name}")
    assert middle.side == {"B": 0}
    assert chosen.side == {"B": 1}


@pytest.mark.parametrize("when, message", [
    ("A=1", "has no side state A=1"),
    ("C=0", "has no side state C=0"),
    ("B=0,B=1", "B is given twice"),
    ("B=2", "cannot read 'B=2'"),
    ("B", "cannot read 'B'"),
])
def test_impossible_when_on_xor2_is_a_clear_error(capsys, when, message):
    built_tables("sky130A", "xor2_1")
    code, _out, err = run_cli(capsys, "--kit", "sky130A", "--cell", "xor2_1", "--arc", "A:X:rise",
                              "--slew", "20p", "--load", EXAMPLE, "--when", when)
    assert code == 2
    assert message in err


def test_listed_arc_is_solved_and_printed_as_a_listed_miss(tmp_path):
    # IHP inv_2 rising on this load misses at 20 ps by MVTM and by the table current source
    pending = tmp_path / "pending"
    pending.write_text("numthreshwave:drive:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p  gate delay -10.8 % planted here\n"
                       "numthreshwave:current:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p  gate delay -6.9 % planted here\n")
    listed = {word: drive.listed_arcs(pending, word) for _name, word in drive.GATED}
    load = rc.parse_load("pi:Cn=3.1f,R=1397,Cf=200.2f")
    result = drive.solve("ihp-sg13g2", "inv_2", "A:Y:rise", 20e-12, load, listed=listed)
    text = drive.report(result, metrics.load_bounds())
    print(text)
    assert result.listed == {"MVTM": "gate delay -10.8 % planted here",
                             "current source": "gate delay -6.9 % planted here"}
    assert "ngspice" in result.methods and "current source" in result.methods
    assert "MVTM listed miss" in text and "MISS" not in text
    assert "numthreshwave:current:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p" in text

    # the same arc in another slew class is not listed
    other = drive.solve("ihp-sg13g2", "inv_2", "A:Y:rise", 500e-12, rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"),
                        listed=listed)
    text = drive.report(other, metrics.load_bounds())
    print(text)
    assert other.listed == {} and other.key.endswith("@500p") and "MVTM MISS" in text


def test_missing_pending_list_is_an_error(tmp_path):
    with pytest.raises(drive.DriveError) as caught:
        drive.listed_arcs(tmp_path / "pending")
    print(f"  {caught.value}")
    assert "no pending list" in str(caught.value)
