# drive command on the characterised cells

import numpy as np
import pytest

from numthreshwave import cli, drive, metrics, mvtm, rc, tables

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
        value, reference = result.methods["MVTM"].get(figure), result.methods["ngspice"].get(figure)
        assert metrics.within(value, reference, pct, ps), f"MVTM {figure} {value * 1e12:.2f} ps against {reference * 1e12:.2f} ps"


def test_command_prints_three_methods_and_the_limits(capsys):
    code, out, _err = run_cli(capsys, "--kit", "ihp-sg13g2", "--cell", "sg13g2_nand2_1", "--arc", "A:Y:fall",
                              "--slew", "20p", "--load", EXAMPLE)
    assert code == 0
    for words in ("gate delay", "near-end slew", "wire delay", "MVTM", "Ceff", "ngspice", "limits:",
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


def test_listed_arc_is_left_out(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("numthreshwave:drive:sky130A/sky130_fd_sc_hd__nand2_1/A-Y-fall_B1  gate delay 9.9 % planted here\n")
    with pytest.raises(drive.DriveError) as caught:
        drive.solve("sky130A", "nand2_1", "A:Y:fall", 20e-12, rc.parse_load(EXAMPLE),
                    listed=drive.listed_arcs(pending))
    print(f"  {caught.value}")
    assert "listed in signoff/pending" in str(caught.value) and "9.9 %" in str(caught.value)


def test_missing_pending_list_is_an_error(tmp_path):
    with pytest.raises(drive.DriveError) as caught:
        drive.listed_arcs(tmp_path / "pending")
    print(f"  {caught.value}")
    assert "no pending list" in str(caught.value)
