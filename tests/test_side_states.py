# Conditional timing groups in OpenSTA

import os
import re
import subprocess
from pathlib import Path

import pytest

from numthreshwave import drive, kits, spice, tables

CASES = Path(__file__).parent / "cases"
SLEW, LOAD = 20e-12, 10e-15
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", re.MULTILINE)


def arrivals(text):
    """Reads the data arrival times of the max and the min report, in that order."""
    found = [float(value) for value in ARRIVAL.findall(text)]
    if len(found) != 2:
        raise AssertionError(f"expected two data arrival times in the OpenSTA report, found {found}")
    return found


def test_arrivals_need_both_reports():
    with pytest.raises(AssertionError, match="two data arrival times"):
        arrivals("  0.2187   data arrival time\n")
    assert arrivals("  0.2187   data arrival time\n  0.0828   data arrival time\n") == [0.2187, 0.0828]


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_max_and_min_paths_take_the_slowest_and_fastest_states(kit_name, tmp_path):
    kit = kits.get(kit_name)
    cell = kit.cell_name("xor2_1")
    path = drive.table_path(kit_name, cell)
    if path is None:
        pytest.fail(f"no table file of {cell} in {spice.BUILD / 'lib' / kit_name}; characterise the CI cells first")
    library = path.resolve().with_suffix("").with_suffix(".lib")
    cell_tables = tables.load(path)
    time_unit = kits.unit_scale(cell_tables.header["time_unit"])
    number, unit = cell_tables.header["capacitive_load_unit"]
    cap_unit = number * kits.unit_scale(f"1{unit}")

    # time one path from A in both senses
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                       f"  {cell} u1 (.A(a), .B(b), .X(y));\nendmodule\n")
    env = dict(os.environ, SIDE_LIB=str(library), SIDE_NETLIST=str(netlist), SIDE_SLEW=f"{SLEW / time_unit:g}",
               SIDE_LOAD=f"{LOAD / cap_unit:g}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "side_state_paths.tcl")],
                            capture_output=True, text=True, env=env, cwd=tmp_path, stdin=subprocess.DEVNULL)
    print(result.stdout[-1500:])
    assert result.returncode == 0, result.stderr
    warnings = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"warning|error", line, re.I)]
    assert not warnings, warnings
    longest, shortest = (value * time_unit for value in arrivals(result.stdout))

    # compare with every state's table
    pair = next(pair for pair in cell_tables.pairs if pair.input == "A")
    delays = {f"{arc.name}": arc.delay(SLEW, LOAD) for arc in pair.arcs}
    for name, value in delays.items():
        print(f"  {name}: {value * 1e12:.2f} ps")
    print(f"  OpenSTA: max {longest * 1e12:.2f} ps, min {shortest * 1e12:.2f} ps")
    assert {arc.side["B"] for arc in pair.arcs} == {0, 1}
    assert longest == pytest.approx(max(delays.values()), abs=0.02e-12)
    assert shortest == pytest.approx(min(delays.values()), abs=0.02e-12)
    assert max(delays.values()) - min(delays.values()) > 10e-12
