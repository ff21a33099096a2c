# Report tests

import json
from pathlib import Path

import pytest

from numthreshwave import report


def write_build(folder):
    lib = folder / "lib" / "ihp-sg13g2"
    lib.mkdir(parents=True)
    (lib / "characterise.csv").write_text(
        "kit,cell,arcs,transient_points,sessions,blocks,cached_blocks,simulated_points,grids,worst_centre_ratio,"
        "seconds,ngspice_cpu_seconds,load_cpu_seconds,python_cpu_seconds,peak_mb,worker_peak_mb\n"
        "ihp-sg13g2,sg13g2_inv_2,2,832,1,21,0,832,A-Y:13x16,0.701,3.2,150.4,0.21,6.0,34.2,60.1\n")
    (lib / "run.json").write_text(json.dumps({"command": "numthreshwave characterise", "jobs": 2, "seconds": 300.0,
                                              "sessions": 1, "blocks": 21, "cached_blocks": 0}))
    (folder / "signoff-sg13g2.txt").write_text("PASS  lock\nSIGNOFF OPEN sg13g2 (not signed off)\n")

    # take the small table case as the cell's table file
    small = Path(__file__).parent / "cases" / "tables_small.mvtm.json"
    (lib / "sg13g2_inv_2.mvtm.json").write_text(small.read_text())


def test_report_lists_each_cell_and_the_verdict(tmp_path):
    # write a build with one cell and read it back
    write_build(tmp_path)
    text = report.write(tmp_path, ["ihp-sg13g2"])
    print(text)
    assert "| sg13g2_inv_2 | 2 | A-Y:13x16 | 832 | 1 | 21 | 0.70 | 150 | 0.2 | 34 |" in text
    assert "1 ngspice sessions, 21 blocks sent and 0 taken from the cache" in text
    assert "Runner costs" not in text
    assert "SIGNOFF OPEN sg13g2" in text
    assert "| sg13g2_inv_2 | Y | 50.0 | 600.0 | 2000 | 0.5 | 50 |" in text


def test_report_takes_the_session_benchmark(tmp_path):
    # write a benchmark table beside the build
    write_build(tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "sessions.md").write_text("| kit | cell |\n|---|---|\n")
    text = report.write(tmp_path, ["ihp-sg13g2"])
    assert "## Runner costs before and after sessions\n\n| kit | cell |" in text


def test_report_fails_on_a_csv_without_session_counts(tmp_path):
    # give the batch runner's columns
    write_build(tmp_path)
    (tmp_path / "lib" / "ihp-sg13g2" / "characterise.csv").write_text(
        "kit,cell,arcs,transient_points,ngspice_runs,grids,worst_centre_ratio,seconds\n"
        "ihp-sg13g2,sg13g2_inv_2,2,832,21,A-Y:13x16,0.701,3.2\n")
    with pytest.raises(KeyError, match="sessions"):
        report.write(tmp_path, ["ihp-sg13g2"])


def test_report_names_a_signoff_that_was_not_run(tmp_path):
    # drop the signoff output
    write_build(tmp_path)
    (tmp_path / "signoff-sg13g2.txt").unlink()
    assert "Signoff (`signoff run signoff/sg13g2.toml`): not run" in report.write(tmp_path, ["ihp-sg13g2"])


def test_report_fails_without_a_characterisation(tmp_path):
    # ask for a kit whose build is missing
    with pytest.raises(SystemExit, match="no characterisation"):
        report.write(tmp_path, ["sky130A"])


def test_report_fails_on_an_unknown_kit(tmp_path):
    # ask for a kit that is not in the table
    write_build(tmp_path)
    with pytest.raises(Exception, match="nokit"):
        report.write(tmp_path, ["nokit"])


def test_commit_outside_a_checkout_is_unknown(tmp_path, monkeypatch):
    # leave the checkout
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert report.commit() == "unknown"


def test_report_without_a_table_file_fails(tmp_path):
    write_build(tmp_path)
    (tmp_path / "lib" / "ihp-sg13g2" / "sg13g2_inv_2.mvtm.json").unlink()
    with pytest.raises(SystemExit, match="missing") as caught:
        report.write(tmp_path, ["ihp-sg13g2"])
    print(caught.value)

