# Pending list checker tests

from pathlib import Path

import pytest

from numthreshwave import pending

CASES = Path(__file__).parent / "cases"


def run(case, capsys):
    status = pending.main([str(CASES / case)])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.out + output.err


def test_good_list_passes(capsys):
    status, output = run("pending_good.txt", capsys)
    assert status == 0
    assert "pending: 4 rows, 0 problems" in output


def test_two_word_reason_fails(capsys):
    status, output = run("pending_two_words.txt", capsys)
    assert status == 1
    assert "line 1:" in output and "2 words" in output


def test_three_word_reason_passes(capsys):
    status, _output = run("pending_three_words.txt", capsys)
    assert status == 0


def test_repeated_key_fails(capsys):
    status, output = run("pending_duplicate.txt", capsys)
    assert status == 1
    assert "line 3: numthreshwave:sweep:grid repeats line 1" in output
    assert "1 problems" in output


@pytest.mark.parametrize("case", ["pending_accuracy.txt", "pending_paths.txt"])
def test_accuracy_gate_fails(case, capsys):
    status, output = run(case, capsys)
    assert status == 1
    assert "accuracy gate" in output


def test_drive_row_passes(capsys):
    status, _output = run("pending_drive.txt", capsys)
    assert status == 0


def test_missing_list_fails(capsys):
    status, output = run("pending_absent.txt", capsys)
    assert status != 0
    assert "no pending list" in output


def test_garbled_line_fails(capsys):
    status, output = run("pending_garbled.txt", capsys)
    assert status == 1
    assert "line 2:" in output
