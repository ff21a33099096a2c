# Yosys mapping tests

import re
import shutil
from pathlib import Path

import pytest

from numthreshwave import kits, library, mapping, nldm, opensta

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGNS = (CASES / "adder4.v", CASES / "parity8.v")


def write_library(kit_name, folder, leave_out=()):
    """Joins the committed cell files of a kit, less the short names in leave_out, into folder."""
    kit = kits.get(kit_name)
    cells = folder / "cells"
    cells.mkdir(parents=True)
    skipped = {kit.cell_name(short) for short in leave_out}
    for path in sorted((ROOT / "liberty" / kit_name).glob("*.lib")):
        if path.stem not in skipped:
            shutil.copy(path, cells / path.name)
    target, joined = library.write(kit, [cells], folder)
    return target, [cell for cell, _path in joined]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Maps both designs onto both kits' libraries once for the module."""
    found = {}
    for kit_name in kits.KITS:
        folder = tmp_path_factory.mktemp(kit_name)
        target, cells = write_library(kit_name, folder)
        for record in mapping.run(kits.get(kit_name), folder, DESIGNS, folder / "map"):
            found[(kit_name, record["top"])] = dict(record, liberty=target, written=cells)
    return found


# the mapping of both designs

@pytest.mark.parametrize("top", ["adder4", "parity8"])
def test_designs_map_onto_written_cells_and_prove_equal(kit_name, top, mapped):
    record = mapped[(kit_name, top)]
    print(f"  {kit_name} {top}: {mapping.chosen(record, kits.get(kit_name))}, {record['compared']} $equiv cells proven")
    assert set(record["cells"]) <= set(record["written"])
    assert record["compared"] >= (5 if top == "adder4" else 1)
    text = (record["folder"] / "mapped.v").read_text()
    assert "\\$_" not in text and "$_" not in text

    # the counts agree with the instances of the Verilog netlist
    counted = {cell: len(re.findall(rf"^\s+{cell} \S+ \(", text, re.MULTILINE)) for cell in record["written"]}
    assert {cell: count for cell, count in counted.items() if count} == dict(record["cells"])


def test_area_is_the_sum_of_the_cells(kit_name, mapped):
    record = mapped[(kit_name, "adder4")]
    text = record["liberty"].read_text()
    areas = {name: float(value) for name, value in re.findall(r"^  cell \((\S+)\) \{\n    area : ([0-9.]+);", text,
                                                               re.MULTILINE)}
    expected = sum(count * areas[cell] for cell, count in record["cells"].items())
    print(f"  {kit_name} adder4: Yosys {record['area']:.4f} um^2, by hand {expected:.4f} um^2")
    assert record["area"] == pytest.approx(expected, rel=1e-6)


def test_longest_path_first_stage_is_the_written_table(kit_name, mapped):
    record = mapped[(kit_name, "parity8")]
    path = record["path"]
    assert path[0].pin.startswith("data[") and path[-1].pin == "parity"

    # the arrival is the sum of the delays, each printed to 1e-6 ns
    assert path[-1].arrival == pytest.approx(sum(point.delay for point in path), abs=0.5e-15 * len(path))

    # time the first cell by hand from the library at OpenSTA's slew and load
    source, driver = path[1], path[2]
    instance, pin = source.pin.split("/")
    assert driver.pin.startswith(instance + "/")
    cell = nldm.read_cell(record["liberty"], dict(record["stages"])[instance])
    output = driver.pin.split("/")[1]
    by_hand = max(group.tables[f"cell_{driver.edge}"].lookup(mapping.INPUT_SLEW, driver.cap)
                  for group in cell.groups(pin, output))
    print(f"  {kit_name} parity8 first cell {pin} to {output} {driver.edge} at {driver.cap * 1e15:.3f} fF: "
          f"OpenSTA {driver.delay * 1e12:.3f} ps, the table {by_hand * 1e12:.3f} ps")
    assert driver.delay == pytest.approx(by_hand, abs=0.01e-12)
    assert path[-1].arrival > 2.5 * driver.delay


# P3: the join that aborts ABC and the proof that needs flattening

def test_templates_of_one_name_and_two_lengths_fail_on_the_mapping_run(tmp_path):
    kit = kits.get("sky130A")
    files = sorted((ROOT / "liberty" / "sky130A").glob("*.lib"))

    # join the cell files without renaming their templates
    lines = []
    for number, path in enumerate(files):
        text = path.read_text().splitlines()
        first = next(index for index, line in enumerate(text) if line.startswith("  lu_table_template"))
        lines += text[1:first] if number == 0 else []
        lines += text[first:-1]
    folder = tmp_path / "library"
    folder.mkdir()
    target = folder / library.file_name(kit)
    target.write_text("\n".join(lines + ["}"]) + "\n")
    assert lines[0].startswith("library (") and "\n".join(lines).count("lu_table_template (delay_A_X) {") == 3

    # OpenSTA reads it with no warning, so only the mapping run can catch it
    cells = [path.stem for path in files]
    library.read_check(target, tmp_path / "read", cells)
    with pytest.raises(mapping.MappingError, match="Scl_LibertyScanTable.*Assertion") as error:
        mapping.run(kit, folder, [DESIGNS[0]], tmp_path / "map")
    print(f"  {error.value}")


def test_a_swapped_cell_fails_the_proof(kit_name, mapped, tmp_path):
    record = mapped[(kit_name, "adder4")]
    kit = kits.get(kit_name)
    xor, other = kit.cell_name("xor2_1"), kit.cell_name("and2_4" if kit_name == "sky130A" else "and2_1")
    text = (record["folder"] / "mapped.v").read_text()
    assert re.search(rf"^\s+{xor} ", text, re.MULTILINE)
    broken = tmp_path / "broken.v"
    broken.write_text(re.sub(rf"^(\s+){xor} ", rf"\g<1>{other} ", text, count=1, flags=re.MULTILINE))
    with pytest.raises(mapping.MappingError, match="unproven") as error:
        mapping.prove(DESIGNS[0], "adder4", record["liberty"], broken, tmp_path / "prove")
    print(f"  {kit_name}: one {xor} made {other}: {error.value}")


def test_the_adder_maps_without_xor2(kit_name, tmp_path):
    kit = kits.get(kit_name)
    target, cells = write_library(kit_name, tmp_path, leave_out=("xor2_1",))
    assert kit.cell_name("xor2_1") not in cells
    record = mapping.run(kit, tmp_path, [DESIGNS[0]], tmp_path / "map")[0]
    text = (record["folder"] / "mapped.v").read_text()
    print(f"  {kit_name} adder4 without xor2_1: {mapping.chosen(record, kit)}")
    assert "$_" not in text and set(record["cells"]) <= set(cells)
    assert record["compared"] >= 5


# the checks of each step

def test_check_cells_counts_written_cells():
    counts = mapping.check_cells({"_1_": "a_cell", "_2_": "b_cell", "_3_": "a_cell"}, ["a_cell", "b_cell"], "here")
    assert counts == {"a_cell": 2, "b_cell": 1}


@pytest.mark.parametrize("instances, message", [
    ({}, "holds no cell"),
    ({"_1_": "a_cell", "_2_": "$_AND_"}, r"not cells of the library: \$_AND_"),
    ({"_1_": "c_cell", "_2_": "a_cell"}, "does not hold: c_cell"),
])
def test_check_cells_fails(instances, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.check_cells(instances, ["a_cell", "b_cell"], "here")


PROVEN = """
Found 7 $equiv cells in equiv:
    Of those cells 7 are proven and 0 are unproven.
    Equivalence successfully proven!
"""


def test_read_proof():
    assert mapping.read_proof(PROVEN, "here") == 7


@pytest.mark.parametrize("text, message", [
    (PROVEN.replace("7 are proven and 0", "6 are proven and 1"), "1 of 7"),
    (PROVEN.replace("7 $equiv", "0 $equiv").replace("7 are", "0 are"), "compared no output"),
    (PROVEN.replace("Found", "Fond"), "no equiv_status count"),
    ("", "no equiv_status count"),
])
def test_read_proof_fails(text, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_proof(text, "here")


@pytest.mark.parametrize("line", ["Warning: Replacing memory \\x with list of registers.",
                                  "ERROR: Module `\\y' referenced in module `\\top' is not part of the design.",
                                  "ABC: Warning: Library has no inverter.",
                                  "yosys-abc: sclLiberty.c:1256: Assertion `x' failed."])
def test_yosys_output_with_a_warning_fails(line):
    with pytest.raises(mapping.MappingError, match=re.escape(line.split(":")[0])):
        mapping.check_output("start\n" + line + "\nend\n", "here")


def test_the_gravest_yosys_line_is_named():
    output = "Warning: ABC: merged SCL conversion failed\nyosys-abc: x.c:1: Assertion `y' failed.\nERROR: ABC failed\n"
    with pytest.raises(mapping.MappingError, match=r"line 2: yosys-abc: .*Assertion .*\(2 more such lines\)"):
        mapping.check_output(output, "here")
    with pytest.raises(mapping.MappingError, match=r"line 2: ERROR: ABC failed \(1 more such lines\)"):
        mapping.check_output("Warning: one\nERROR: ABC failed\n", "here")
    with pytest.raises(mapping.MappingError, match=r"line 2: yosys-abc: .*Assertion .*\(1 more such lines\)"):
        mapping.check_output("ERROR: ABC failed\nyosys-abc: x.c:1: Assertion `y' failed.\n", "here")
    with pytest.raises(mapping.MappingError, match=r"line 1: ERROR: ABC failed \(1 more such lines\)"):
        mapping.check_output("ERROR: ABC failed\nWarning: one\n", "here")


def test_yosys_output_with_the_combinational_note_passes():
    mapping.check_output("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n", "here")


def test_a_stopped_yosys_run_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module broken (input a, output y);\n  assign y = ;\nendmodule\n")
    liberty = ROOT / "liberty" / "sky130A" / "sky130_fd_sc_hd__inv_2.lib"
    with pytest.raises(mapping.MappingError, match="ERROR") as error:
        mapping.synthesise(broken, "broken", liberty, tmp_path / "map")
    print(f"  {error.value}")
    with pytest.raises(mapping.MappingError, match="no design file"):
        mapping.top_of(tmp_path / "missing.v")


def test_missing_library_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(mapping.MappingError, match="numthreshwave library writes it"):
        mapping.run(kits.get("sky130A"), tmp_path, [DESIGNS[0]], tmp_path / "map")
    two = tmp_path / "two.v"
    two.write_text("module a(); endmodule\nmodule b(); endmodule\n")
    with pytest.raises(mapping.MappingError, match="2 modules"):
        mapping.top_of(two)
    garbled = tmp_path / "mapped.json"
    garbled.write_text('{"modules": {"other": {}}}')
    with pytest.raises(mapping.MappingError, match="no cells of module adder4"):
        mapping.mapped_cells(garbled, "adder4")
    with pytest.raises(mapping.MappingError, match="no mapped netlist"):
        mapping.mapped_cells(tmp_path / "none.json", "adder4")
    with pytest.raises(mapping.MappingError, match="0 chip area lines"):
        mapping.read_area("Chip area for module '\\other': 3.5\n", "adder4", "here")


def test_an_opensta_warning_fails_the_timing(mapped, tmp_path):
    record = mapped[("sky130A", "parity8")]
    netlist = tmp_path / "mapped.v"
    text = (record["folder"] / "mapped.v").read_text()
    netlist.write_text(re.sub(r"\.A\(", ".Q(", text, count=1))
    with pytest.raises(opensta.StaError, match="Warning|Error"):
        mapping.longest_path(record["liberty"], netlist, "parity8", tmp_path / "sta")


def test_summary_has_a_row_per_kit_and_design(mapped):
    records = list(mapped.values())
    text = mapping.summary(records, "Written here.")
    rows = [line for line in text.splitlines() if line.startswith("| sky130A |") or line.startswith("| ihp-sg13g2 |")]
    assert len(rows) == 4
    for record, row in zip(records, rows):
        assert f"| {record['top']} |" in row and f"| {record['path'][-1].arrival * 1e12:.2f} |" in row
