# Library file tests

import re
import shutil
from pathlib import Path

import pytest

from numthreshwave import cli, kits, library, nldm

ROOT = Path(__file__).resolve().parents[1]


def cell_folder(kit_name):
    return ROOT / "liberty" / kit_name


def copy_cells(kit_name, folder, leave_out=()):
    """Copies the committed cell files of a kit into folder, less the short names in leave_out."""
    kit = kits.get(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    skipped = {kit.cell_name(short) for short in leave_out}
    for path in sorted(cell_folder(kit_name).glob("*.lib")):
        if path.stem not in skipped:
            shutil.copy(path, folder / path.name)
    return folder


def joined(kit_name, tmp_path):
    target, cells = library.write(kits.get(kit_name), [cell_folder(kit_name)], tmp_path / "out")
    return target, [cell for cell, _path in cells]


# the joined file

def test_one_header_and_the_cells_in_name_order(kit_name, tmp_path):
    target, cells = joined(kit_name, tmp_path)
    text = target.read_text()
    print(f"  {kit_name}: {target.name}, {len(cells)} cells")
    assert target.name == {"sky130A": "sky130_fd_sc_hd__tt_025C_1v80.lib",
                           "ihp-sg13g2": "sg13g2_stdcell_typ_1p20V_25C.lib"}[kit_name]
    assert len(re.findall(r"^library \(", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^  time_unit :", text, re.MULTILINE)) == 1
    found = re.findall(r"^  cell \((\S+)\) \{$", text, re.MULTILINE)
    assert found == sorted(found) == cells
    assert len(found) == len(list(cell_folder(kit_name).glob("*.lib")))

    # the header is every cell file's own
    first = library.read(sorted(cell_folder(kit_name).glob("*.lib"))[0])
    assert library.read(target).header == first.header


def test_every_template_is_named_for_its_cell(kit_name, tmp_path):
    target, _cells = joined(kit_name, tmp_path)
    parsed = library.read(target)
    names = [template.name for template in parsed.templates]
    assert len(names) == len(set(names))
    for cell in parsed.cells:
        for line in cell.lines[1:]:
            match = re.match(r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                             r"\((\S+)\) \{$", line)
            if match:
                assert match.group(2).startswith(cell.name + "_") and match.group(2) in names
    print(f"  {kit_name}: {len(names)} templates, each named for its cell")


def test_joined_tables_equal_the_cell_files(kit_name, tmp_path):
    target, cells = joined(kit_name, tmp_path)
    slew, load = 33e-12, 37e-15
    compared = 0
    for cell in cells:
        own = nldm.read_cell(cell_folder(kit_name) / f"{cell}.lib")
        found = nldm.read_cell(target, cell)
        assert own.pins.keys() == found.pins.keys()
        assert len(own.timing) == len(found.timing)
        for mine, theirs in zip(own.timing, found.timing):
            assert (mine.related_pin, mine.output_pin, mine.when) == (theirs.related_pin, theirs.output_pin,
                                                                       theirs.when)
            for name, table in mine.tables.items():

                # the point lies between grid points in both axes
                assert table.slews[0] < slew < table.slews[-1] and table.loads[0] < load < table.loads[-1]
                assert not any(abs(value - load) < 1e-18 for value in table.loads)
                assert theirs.tables[name].lookup(slew, load) == table.lookup(slew, load)
                assert theirs.tables[name].lookup(1.4e-9, table.loads[-1] * 0.99) == \
                    table.lookup(1.4e-9, table.loads[-1] * 0.99)
                compared += 1
    print(f"  {kit_name}: {compared} tables equal to their cell files at 33 ps and 37 fF and in the last interval")

    # a joined file names the cell to read
    with pytest.raises(nldm.NldmError, match=f"holds {len(cells)} cells, expected exactly one"):
        nldm.read_cell(target)
    with pytest.raises(nldm.NldmError, match="holds 0 cells named nokit_inv"):
        nldm.read_cell(target, "nokit_inv")


def test_opensta_reads_the_joined_file(kit_name, tmp_path):
    target, cells = joined(kit_name, tmp_path)
    found = library.read_check(target, tmp_path / "read", cells)
    assert sorted(found) == cells

    # a cell that the file lacks fails the read check
    with pytest.raises(library.LibraryError, match="not the 7 written"):
        library.read_check(target, tmp_path / "again", cells + [cells[0] + "_extra"])


def test_writing_twice_skips_the_joined_file(tmp_path):
    folder = copy_cells("sky130A", tmp_path / "cells")
    kit = kits.get("sky130A")
    first, _cells = library.write(kit, [folder], folder)
    text = first.read_text()
    second, cells = library.write(kit, [folder], folder)
    assert second == first and second.read_text() == text and len(cells) == 6


# the cells chosen from several folders

@pytest.mark.parametrize("order", ["rebuilt first", "committed first"])
def test_a_cell_in_two_folders_comes_from_the_first(order, tmp_path):
    kit = kits.get("sky130A")
    committed = copy_cells("sky130A", tmp_path / "committed")
    rebuilt = tmp_path / "rebuilt"
    rebuilt.mkdir()
    name = kit.cell_name("nand2_1") + ".lib"
    text = (committed / name).read_text()
    assert "    area : 3.7536;" in text
    (rebuilt / name).write_text(text.replace("    area : 3.7536;", "    area : 4.5;"))
    folders = [rebuilt, committed] if order == "rebuilt first" else [committed, rebuilt]
    target, cells = library.write(kit, folders, tmp_path / "out")
    source = dict(cells)[kit.cell_name("nand2_1")]
    area = nldm_area(target, kit.cell_name("nand2_1"))
    print(f"  {order}: nand2_1 from {source.parent.name}, area {area}")
    assert source.parent == folders[0]
    assert area == (4.5 if order == "rebuilt first" else 3.7536)
    assert len(cells) == 6


def nldm_area(path, cell):
    text = path.read_text()
    block = text[text.index(f"  cell ({cell}) {{"):]
    return float(re.search(r"area : ([0-9.]+);", block).group(1))


# what fails

def test_headers_that_differ_fail(tmp_path):
    folder = copy_cells("sky130A", tmp_path / "cells")
    path = folder / "sky130_fd_sc_hd__xor2_1.lib"
    path.write_text(path.read_text().replace("  nom_voltage : 1.8;", "  nom_voltage : 1.62;"))
    with pytest.raises(library.LibraryError, match=r"headers of .* differ: 'nom_voltage : 1.8;' against "
                                                   r"'nom_voltage : 1.62;'"):
        library.write(kits.get("sky130A"), [folder], tmp_path / "out")


def test_a_repeated_template_in_one_cell_file_fails(tmp_path):
    folder = copy_cells("sky130A", tmp_path / "cells")
    path = folder / "sky130_fd_sc_hd__nand2_1.lib"
    path.write_text(path.read_text().replace("lu_table_template (delay_B_Y)", "lu_table_template (delay_A_Y)"))
    with pytest.raises(library.LibraryError, match="template delay_A_Y is defined more than once"):
        library.write(kits.get("sky130A"), [folder], tmp_path / "out")


@pytest.mark.parametrize("case", ["unclosed group", "no library line", "no closing brace", "no cell",
                                  "two cells", "unknown template", "cell not named for the file"])
def test_a_garbled_cell_file_fails(case, tmp_path):
    folder = copy_cells("sky130A", tmp_path / "cells", leave_out=("xor2_1", "and2_4", "mux2_1", "buf_8"))
    path = folder / "sky130_fd_sc_hd__nand2_1.lib"
    text = path.read_text()
    other = (folder / "sky130_fd_sc_hd__inv_2.lib").read_text()
    cell_start = text.index("  cell (")
    changed = {
        "unclosed group": text.replace("  lu_table_template (delay_B_Y) {\n", "  lu_table_template (delay_B_Y) {\n  {\n"),
        "no library line": text.replace("library (numthreshwave_", "librari (numthreshwave_"),
        "no closing brace": text.rstrip()[:-1],
        "no cell": text[:cell_start] + "}\n",
        "two cells": text.rstrip()[:-1] + other[other.index("  cell ("):],
        "unknown template": text.replace("cell_rise (delay_A_Y)", "cell_rise (delay_C_Y)", 1),
        "cell not named for the file": text.replace("cell (sky130_fd_sc_hd__nand2_1)", "cell (sky130_fd_sc_hd__nand2_2)"),
    }[case]
    assert changed != text
    path.write_text(changed)
    with pytest.raises(library.LibraryError) as error:
        library.write(kits.get("sky130A"), [folder], tmp_path / "out")
    print(f"  {case}: {error.value}")


def test_no_cell_files_and_foreign_cells_fail(tmp_path):
    kit = kits.get("sky130A")
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(library.LibraryError, match="no cell Liberty files of sky130A"):
        library.write(kit, [empty], tmp_path / "out")
    with pytest.raises(library.LibraryError, match="no folder"):
        library.write(kit, [tmp_path / "missing"], tmp_path / "out")
    shutil.copy(cell_folder("ihp-sg13g2") / "sg13g2_inv_2.lib", empty)
    with pytest.raises(library.LibraryError, match="not a cell file of sky130A"):
        library.write(kit, [empty], tmp_path / "out")


def test_nokit_stops_library(tmp_path, capsys):
    status = cli.main(["library", "--kit", "nokit", "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(f"  {message.strip()}")
    assert status == 2
    assert "nokit" in message and "sky130A" in message and "ihp-sg13g2" in message
    assert not list(tmp_path.iterdir())
