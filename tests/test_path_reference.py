# ngspice run of a whole path

from pathlib import Path

import pytest

from numthreshwave import cells, paths, reference, testbench

ROOT = Path(__file__).resolve().parents[1]
PATHS = ROOT / "tests" / "cases" / "paths"
LIBERTY = ROOT / "liberty"


@pytest.fixture(scope="module")
def path_run(build_folder):
    spec = paths.read_path(PATHS / "sky130A_ci.toml")
    resolved = paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
    setup_ = testbench.setup(spec.kit)
    netlist_cells = {stage.cell: cells.load(spec.kit, stage.cell) for stage in spec.stages}
    print(f"\n  running {spec.name} in ngspice at 20 ps, both input edges")
    crossings = paths.reference(setup_, resolved, netlist_cells, slews=(20e-12,))
    return setup_, resolved, crossings


def test_first_stage_against_the_drive_reference(path_run):
    setup_, resolved, crossings = path_run
    spec = resolved.spec
    stage = spec.stages[0]
    cell = cells.load(spec.kit, stage.cell)
    for input_edge in paths.EDGES:
        # run the same stage alone, the receiver's pin lumped at the far end
        arc = reference.find_arc(setup_, cell, f"A:Y:{resolved.edges(input_edge)[0][1]}")
        load = resolved.loads[(1, input_edge)]
        [alone] = reference.run(setup_, cell, arc, [(20e-12, load)])
        found = paths.reference_arrivals(setup_, spec, crossings[(20e-12, input_edge)])
        gate = found.arrivals[2]
        wire = found.arrivals[3] - gate
        print(f"  input {input_edge}: gate delay {gate * 1e12:.2f} ps in the path, "
              f"{alone.figures.gate_delay * 1e12:.2f} ps alone; wire delay {wire * 1e12:.2f} ps and "
              f"{alone.figures.wire_delay * 1e12:.2f} ps")
        assert gate == pytest.approx(alone.figures.gate_delay, rel=0.02)
        assert wire == pytest.approx(alone.figures.wire_delay, rel=0.05, abs=0.5e-12)
        assert found.slews[2] == pytest.approx(alone.figures.near_end_slew, rel=0.02)


def test_every_node_switches_in_order(path_run):
    setup_, resolved, crossings = path_run
    for key, found in crossings.items():
        arrivals = paths.reference_arrivals(setup_, resolved.spec, found).arrivals
        assert all(later > earlier for earlier, later in zip(arrivals[1:], arrivals[2:]))
        assert found.tries == 1
        print(f"  input {key[1]}: {len(arrivals)} pins, the output at {arrivals[-1] * 1e12:.1f} ps")


def test_path_circuit_holds_every_cell_once():
    spec = paths.read_path(PATHS / "sky130A_mixed.toml")
    resolved = paths.resolve(spec, paths.Library(spec.kit, LIBERTY / spec.kit))
    setup_ = testbench.setup(spec.kit)
    netlist_cells = {stage.cell: cells.load(spec.kit, stage.cell) for stage in spec.stages}
    text = paths.circuit(setup_, resolved, netlist_cells)
    assert text.lower().count(".subckt sky130_fd_sc_hd__mux2_1 ") == 1
    assert "Xu2 " in text and "Vs_u2_a0 p_u2_a0 0 dc 0" in text and "Vs_u2_a1 p_u2_a1 0 dc 1.8" in text
    assert text.count("\nRn6_") == 8
