# OpenSTA on the timing groups of non-unate pin pairs

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from numthreshwave import drive, kits, liberty, tables

CASES = Path(__file__).parent / "cases"

# a point between grid points in both axes, and the two states of each pin pair by sense
SLEW = 0.1e-9
LOAD = 15e-15
PAIRS = [
    ("sky130A", "xor2_1", "A", "X", {"B": 0}, {"B": 1}, None),
    ("ihp-sg13g2", "xor2_1", "A", "X", {"B": 0}, {"B": 1}, None),
    ("sky130A", "mux2_1", "S", "X", {"A0": 0, "A1": 1}, {"A0": 1, "A1": 0},
     CASES / "unate_sky130_fd_sc_hd__mux2_1_S-X.mvtm.json"),
    ("ihp-sg13g2", "mux2_1", "S", "X", {"A0": 0, "A1": 1}, {"A0": 1, "A1": 0},
     CASES / "unate_sg13g2_mux2_1_S-X.mvtm.json"),
]

# Liberty holds seven digits, and OpenSTA interpolates the same table bilinearly
AGREEMENT = 1e-5

SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design top
set_input_transition {slew} [all_inputs]
set_load {load} [get_ports {output}]
foreach from {{rise fall}} {{
  foreach to {{rise fall}} {{
    puts "case $from $to"
    report_checks -${{from}}_from [get_ports {pin}] -${{to}}_to [get_ports {output}] -digits 7 -format full -unconstrained
  }}
}}
puts "case end"
"""


def load_tables(kit, cell, case_file):
    path = case_file or drive.table_path(kit, kits.get(kit).cell_name(cell))
    assert path is not None and Path(path).is_file(), f"no table of {cell}; run make characterise-ci first"
    return tables.load(path)


def arcs_by_state(cell_tables, pin, output):
    [pair] = [pair for pair in cell_tables.pairs if (pair.input, pair.output) == (pin, output)]
    return pair, {(tuple(sorted(arc.side.items())), arc.output_edge): arc for arc in pair.arcs}


def swapped(cell_tables, pin, output, follows, inverts):
    """Gives a copy whose two states trade their tables on each output edge, so the slower one changes sides."""
    pair, arcs = arcs_by_state(cell_tables, pin, output)
    new = []
    for arc in pair.arcs:
        side = tuple(sorted(arc.side.items()))
        other = tuple(sorted((inverts if arc.side == follows else follows).items()))
        twin = arcs[(other, arc.output_edge)]
        new.append(dataclasses.replace(arc, times=twin.times, energy=twin.energy))
    pairs = [dataclasses.replace(pair, arcs=new) if item is pair else item for item in cell_tables.pairs]
    return dataclasses.replace(cell_tables, pairs=pairs)


def sta_delays(cell_tables, pin, output, folder):
    """Times the cell alone in OpenSTA with every input free; gives the delay by (input edge, output edge)."""
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "cell.lib"
    library.write_text(liberty.write(cell_tables))
    inputs = [name for name, entry in cell_tables.pins.items() if entry["direction"] == "input"]
    ports = ", ".join(inputs + [output])
    connections = ", ".join(f".{name}({name})" for name in inputs + [output])
    (folder / "top.v").write_text(f"module top ({ports});\n  input {', '.join(inputs)};\n  output {output};\n"
                                  f"  {cell_tables.cell} u1 ({connections});\nendmodule\n")
    time_unit = float(re.match(r"([0-9.]+)", cell_tables.header["time_unit"]).group(1)) * \
        {"ns": 1e-9, "ps": 1e-12}[re.search(r"([a-z]+)$", cell_tables.header["time_unit"]).group(1)]
    value, unit = cell_tables.header["capacitive_load_unit"]
    load_unit = float(value) * {"pf": 1e-12, "ff": 1e-15}[unit.lower()]
    (folder / "run.tcl").write_text(SCRIPT.format(library=library, netlist=folder / "top.v", slew=SLEW / time_unit,
                                                  load=LOAD / load_unit, output=output, pin=pin))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (folder / "run.out").write_text(text)
    assert result.returncode == 0 and "case end" in text, f"OpenSTA failed: {text[-500:]}"
    assert not re.search(r"^\s*(Warning|Error)", text, re.MULTILINE), f"OpenSTA warned: {text[-500:]}"
    delays = {}
    for block in text.split("case ")[1:-1]:
        edges = tuple(block.split()[:2])
        arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", block, re.MULTILINE)
        assert arrival, f"no arrival for {edges} in {folder / 'run.out'}"
        delays[edges] = float(arrival.group(1)) * time_unit
    return delays


@pytest.mark.parametrize("order", ["as written", "states swapped"])
@pytest.mark.parametrize("kit, cell, pin, output, follows, inverts, case_file", PAIRS,
                         ids=[f"{case[0]}-{case[1]}-{case[2]}" for case in PAIRS])
def test_each_input_edge_takes_its_own_sense(kit, cell, pin, output, follows, inverts, case_file, order, tmp_path):
    cell_tables = load_tables(kit, cell, case_file)
    if order == "states swapped":
        cell_tables = swapped(cell_tables, pin, output, follows, inverts)
    pair, arcs = arcs_by_state(cell_tables, pin, output)
    assert SLEW not in pair.slews and LOAD not in pair.loads, "the point must lie between grid points"
    assert pair.slews[0] < SLEW < pair.slews[-1] and pair.loads[0] < LOAD < pair.loads[-1]
    found = sta_delays(cell_tables, pin, output, tmp_path)

    # a rising input gives a rising output on the follower's table and a falling one on the inverter's
    for (into, out), side in ((("rise", "rise"), follows), (("fall", "fall"), follows),
                              (("rise", "fall"), inverts), (("fall", "rise"), inverts)):
        expected = arcs[(tuple(sorted(side.items())), out)].delay(SLEW, LOAD)
        other = arcs[(tuple(sorted((inverts if side == follows else follows).items())), out)].delay(SLEW, LOAD)
        print(f"  {order}: {pin} {into} to {output} {out}: OpenSTA {found[(into, out)] * 1e12:.3f} ps, "
              f"own state {expected * 1e12:.3f} ps, other state {other * 1e12:.3f} ps")
        assert abs(expected - other) > 10 * AGREEMENT * expected, "the two states must differ to tell them apart"
        assert found[(into, out)] == pytest.approx(expected, rel=AGREEMENT, abs=0)
