# Pending list checker tests

from pathlib import Path

import pytest

from numthreshwave import pending

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def empty_lib(tmp_path):
    folder = tmp_path / "lib"
    (folder / "sky130A").mkdir(parents=True)
    return folder


@pytest.fixture
def written_lib(empty_lib):
    (empty_lib / "sky130A" / "sky130_fd_sc_hd__inv_2.lib").write_text(
        "library (sky130_fd_sc_hd__inv_2) {\n  cell (sky130_fd_sc_hd__inv_2) {\n    area : 3.75;\n  }\n}\n")
    return empty_lib


def run(case, lib, capsys):
    status = pending.main([str(CASES / case), "--lib", str(lib)])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.out + output.err


def test_good_list_passes(empty_lib, capsys):
    status, output = run("pending_good.txt", empty_lib, capsys)
    assert status == 0
    assert "pending: 4 rows, 0 problems" in output


def test_two_word_reason_fails(empty_lib, capsys):
    status, output = run("pending_two_words.txt", empty_lib, capsys)
    assert status == 1
    assert "line 1:" in output and "2 words" in output


def test_three_word_reason_passes(empty_lib, capsys):
    status, _output = run("pending_three_words.txt", empty_lib, capsys)
    assert status == 0


def test_repeated_key_fails(empty_lib, capsys):
    status, output = run("pending_duplicate.txt", empty_lib, capsys)
    assert status == 1
    assert "line 3: numthreshwave:sweep:grid repeats line 1" in output
    assert "1 problems" in output


@pytest.mark.parametrize("case", ["pending_accuracy.txt", "pending_paths.txt"])
def test_accuracy_gate_fails(case, empty_lib, capsys):
    status, output = run(case, empty_lib, capsys)
    assert status == 1
    assert "accuracy gate" in output


def test_present_row_for_written_cell_fails(written_lib, capsys):
    status, output = run("pending_present.txt", written_lib, capsys)
    assert status == 1
    assert "which the written library holds" in output


def test_present_row_for_unwritten_cell_passes(empty_lib, capsys):
    status, _output = run("pending_present.txt", empty_lib, capsys)
    assert status == 0


def test_lib_without_cell_group_is_not_written(empty_lib, capsys):
    (empty_lib / "sky130A" / "sky130_fd_sc_hd__inv_2.lib").write_text("library (empty) {\n}\n")
    status, _output = run("pending_present.txt", empty_lib, capsys)
    assert status == 0


def test_drive_row_for_written_cell_passes(written_lib, capsys):
    status, _output = run("pending_drive.txt", written_lib, capsys)
    assert status == 0


def test_missing_list_fails(empty_lib, capsys):
    status, output = run("pending_absent.txt", empty_lib, capsys)
    assert status != 0
    assert "no pending list" in output


def test_missing_lib_folder_fails(tmp_path, capsys):
    status, output = run("pending_good.txt", tmp_path / "absent", capsys)
    assert status != 0
    assert "no library folder" in output


def test_garbled_line_fails(empty_lib, capsys):
    status, output = run("pending_garbled.txt", empty_lib, capsys)
    assert status == 1
    assert "line 2:" in output


def test_present_row_fails_for_a_cell_in_the_second_folder(written_lib, tmp_path, capsys):
    # hold the cell only in a second, committed folder
    built = tmp_path / "built"
    (built / "sky130A").mkdir(parents=True)
    status = pending.main([str(CASES / "pending_present.txt"), "--lib", str(built), "--lib", str(written_lib)])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "which the written library holds" in output

    # a missing second folder is an error
    status = pending.main([str(CASES / "pending_present.txt"), "--lib", str(built), "--lib", str(tmp_path / "none")])
    print(capsys.readouterr().err)
    assert status == 2
