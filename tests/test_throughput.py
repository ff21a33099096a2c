# Throughput benchmark tests

import importlib.util
import json
from pathlib import Path

import pytest

from numthreshwave import report

BENCH = Path(__file__).resolve().parent.parent / "bench" / "throughput.py"

HEADER = ("kit,cell,arcs,transient_points,sessions,blocks,cached_blocks,simulated_points,grids,worst_centre_ratio,"
          "seconds,ngspice_cpu_seconds,load_cpu_seconds,python_cpu_seconds,peak_mb,worker_peak_mb\n")
ROWS = ("ihp-sg13g2,sg13g2_inv_2,2,800,1,20,0,800,A-Y:13x16,0.900,120.0,90.00,0.25,10.00,40.0,90.0\n"
        "ihp-sg13g2,sg13g2_nand2_1,4,1200,1,30,0,1200,A-Y:12x15 B-Y:12x14,0.950,250.0,140.00,0.25,10.00,60.0,95.0\n")


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("throughput", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, rows=ROWS, cached=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "characterise.csv").write_text(HEADER + rows)
    (folder / "run.json").write_text(json.dumps({"command": "numthreshwave characterise", "jobs": 2,
                                                 "seconds": 250.0, "sessions": 2, "blocks": 50,
                                                 "cached_blocks": cached}))
    return folder


def test_throughput_of_two_cells(bench, tmp_path):
    # read two cells run with 2 jobs on 4 cores
    rows, run = bench.read_run(write_run(tmp_path / "lib"))
    figures = bench.kit_figures(rows, run, cores=4)
    print(json.dumps(figures, indent=1))

    # compare with the hand calculation: 2000 points over 250 s and 2 jobs, 250 s of CPU
    assert figures["simulated"] == 2000 and figures["arcs"] == 6
    assert figures["per_second_per_core"] == pytest.approx(4.0)
    assert figures["per_cpu_second"] == pytest.approx(8.0)
    assert figures["load_share"] == pytest.approx(0.5 / 250.0)
    assert figures["worker_seconds_per_point"] == pytest.approx(249.5 / 2000)

    # set it against the CI budget and the first slice's estimate
    against = bench.ratios("ihp-sg13g2", figures)
    print(against)
    assert against["budget_seconds"] == pytest.approx(1800 * 6 / 32)
    assert against["projected_ci_seconds"] == pytest.approx(250.0 / 6 * 16 / 2)
    assert against["estimate_ratio"] == pytest.approx(249.5 / 2000 / 0.19)


def test_tables_render_from_the_figures(bench, tmp_path):
    # render one kit's figures as an earlier run's JSON would hold them
    rows, run = bench.read_run(write_run(tmp_path / "lib"))
    measured = {"commit": "abc1234", "command": "bench/throughput.py --kits ihp-sg13g2", "cores": 2,
                "core_list": "6,7", "jobs": 2, "cells": "all",
                "kits": {"ihp-sg13g2": bench.kit_figures(rows, run, cores=2)}}
    lines = bench.render(measured)
    assert lines[0].startswith("`bench/throughput.py` at commit abc1234 on 2 cores (6,7)")
    assert "| ihp-sg13g2 | 4.00 | 8.00 | 0.002 | 0.125 | 0.19 | 0.66 |" in lines


def test_missing_csv_fails(bench, tmp_path):
    # drop the table of a run
    folder = write_run(tmp_path / "lib")
    (folder / "characterise.csv").unlink()
    with pytest.raises(SystemExit, match="characterise.csv is missing") as error:
        bench.read_run(folder)
    print(error.value)


def test_garbled_number_fails(bench, tmp_path):
    # garble the CPU time of one cell
    folder = write_run(tmp_path / "lib", ROWS.replace("140.00", "14o.00"))
    with pytest.raises(SystemExit, match="ngspice_cpu_seconds of sg13g2_nand2_1 .* not a number") as error:
        bench.read_run(folder)
    print(error.value)


def test_filled_cache_fails(bench, tmp_path):
    # an empty cache folder passes, one block in it fails
    cache = tmp_path / "build" / "cache" / "ab"
    cache.mkdir(parents=True)
    bench.check_empty(tmp_path)
    (cache / "abcdef.json").write_text("{}")
    with pytest.raises(SystemExit, match="not start from an empty cache") as error:
        bench.check_empty(tmp_path)
    print(error.value)


def test_blocks_repeated_within_the_run_are_counted(bench, tmp_path):
    _rows, found = bench.read_run(write_run(tmp_path / "lib", cached=3))
    print(f"  {found}")
    assert found["cached_blocks"] == 3


def test_report_takes_the_throughput_tables(tmp_path):
    # write a build with two cells, the small table case as each cell's table file, and the benchmark's tables
    folder = write_run(tmp_path / "lib" / "ihp-sg13g2")
    small = (Path(__file__).parent / "cases" / "tables_small.mvtm.json").read_text()
    for cell in ("sg13g2_inv_2", "sg13g2_nand2_1"):
        (folder / f"{cell}.mvtm.json").write_text(small)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "throughput.md").write_text("| kit | cells |\n|---|---|\n")
    text = report.write(tmp_path, ["ihp-sg13g2"])
    assert "## Characterisation throughput\n\n| kit | cells |" in text
