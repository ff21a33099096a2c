# Table current source report

import pytest

from numthreshwave import current_report, results
from test_sweep import record


def test_worst_share_takes_the_largest_size_in_either_order():
    smaller, larger = record(current=(103.0, 100.0, 100.0)), record(current=(95.0, 100.0, 100.0))
    for group in ([smaller, larger], [larger, smaller]):
        found = current_report.worst_share(group, "current", "gate_delay")
        print(f"  {[row['current_gate_delay_ps'] for row in group]}: {found:+.1f} %")
        assert found == pytest.approx(-5.0)


def test_missing_results_fail(tmp_path, capsys):
    code = current_report.main(["--results", str(tmp_path), "--out", str(tmp_path / "report.md")])
    print(capsys.readouterr().err)
    assert code == 2 and not (tmp_path / "report.md").exists()


def test_summary_without_its_run_line_fails(tmp_path, capsys):
    for kit_name in ("sky130A", "ihp-sg13g2"):
        path = tmp_path / kit_name / "results.csv"
        path.parent.mkdir()
        results.write_results([{name: ("" if value is None else value) for name, value in record(kit=kit_name).items()}],
                            path)
    (tmp_path / "summary.md").write_text("# Sweep\n\nno run line here\n")
    code = current_report.main(["--results", str(tmp_path), "--out", str(tmp_path / "report.md")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "has no run line" in error
