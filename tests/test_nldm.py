# NLDM reader tests

from pathlib import Path

import numpy as np
import pytest

from numthreshwave.nldm import NldmError, read_cell

XOR = Path(__file__).parents[1] / "liberty" / "sky130A" / "sky130_fd_sc_hd__xor2_1.lib"

# slews in ns, loads in pF; no cell of the grid is a plane, so bilinear differs from a split into triangles
SLEWS = "0.01, 0.05, 0.25"
LOADS = "0.001, 0.004, 0.016"
ROWS = ["0.020, 0.030, 0.060", "0.025, 0.040, 0.080", "0.050, 0.070, 0.120"]

LIBRARY = """library (small) {{
  delay_model : "table_lookup";
  time_unit : "{time_unit}";
  capacitive_load_unit (1, {load_unit});
  lu_table_template (delay_A_Y) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  cell (small_inv) {{
    pin (A) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_A_Y) {{
          index_1 ("{slews}");
          index_2 ("{loads}");
          values ( \\
            {rows} );
        }}
      }}
    }}
  }}
}}
"""


def write_library(folder, time_unit="1ns", load_unit="pf", rows=ROWS):
    path = folder / f"small_{time_unit}_{load_unit}.lib"
    path.write_text(LIBRARY.format(time_unit=time_unit, load_unit=load_unit, slews=SLEWS, loads=LOADS,
                                   rows=", \\\n            ".join(f'"{row}"' for row in rows)))
    return path


def small_table(folder, **units):
    return read_cell(write_library(folder, **units)).groups("A", "Y")[0].tables["cell_fall"]


def test_lookup_is_bilinear(tmp_path):
    table = small_table(tmp_path)

    # first cell: slew 0.02 ns is 1/4 of 0.01..0.05, load 0.002 pF is 1/3 of 0.001..0.004
    inside = 0.75 * (2 / 3) * 20 + 0.25 * (2 / 3) * 25 + 0.75 * (1 / 3) * 30 + 0.25 * (1 / 3) * 40
    # last cell: slew 0.1 ns is 1/4 of 0.05..0.25, load 0.007 pF is 1/4 of 0.004..0.016
    last = 0.75 * 0.75 * 40 + 0.25 * 0.75 * 70 + 0.75 * 0.25 * 80 + 0.25 * 0.25 * 120
    # past both ends: slew 0.45 ns is at 2 along 0.05..0.25, load 0 pF at -1/3 along 0.001..0.004
    outside = (-1) * (4 / 3) * 25 + 2 * (4 / 3) * 50 + (-1) * (-1 / 3) * 40 + 2 * (-1 / 3) * 70

    found = [table.lookup(0.02e-9, 0.002e-12), table.lookup(0.1e-9, 0.007e-12), table.lookup(0.45e-9, 0.0)]
    print(f"bilinear: {[round(value * 1e12, 4) for value in found]} ps, "
          f"by hand {[round(value, 4) for value in (inside, last, outside)]} ps")
    assert found[0] == pytest.approx(inside * 1e-12, rel=1e-12)
    assert found[1] == pytest.approx(last * 1e-12, rel=1e-12)
    assert found[2] == pytest.approx(outside * 1e-12, rel=1e-12)
    assert table.lookup(table.slews[1], table.loads[2]) == table.values[1, 2] == pytest.approx(80e-12)


@pytest.mark.parametrize("time_unit, load_unit, time_scale, load_scale",
                         [("1ps", "pf", 1e-3, 1.0), ("1ns", "ff", 1.0, 1e-3), ("1ps", "ff", 1e-3, 1e-3)])
def test_units_scale_to_si(tmp_path, time_unit, load_unit, time_scale, load_scale):
    nanoseconds = small_table(tmp_path)
    scaled = small_table(tmp_path, time_unit=time_unit, load_unit=load_unit)
    print(f"{time_unit}, (1, {load_unit}): slews {scaled.slews} s, loads {scaled.loads} F")
    np.testing.assert_allclose(nanoseconds.slews, [0.01e-9, 0.05e-9, 0.25e-9], rtol=1e-12)
    np.testing.assert_allclose(nanoseconds.loads, [0.001e-12, 0.004e-12, 0.016e-12], rtol=1e-12)
    np.testing.assert_allclose(scaled.slews, nanoseconds.slews * time_scale, rtol=1e-12)
    np.testing.assert_allclose(scaled.loads, nanoseconds.loads * load_scale, rtol=1e-12)
    np.testing.assert_allclose(scaled.values, nanoseconds.values * time_scale, rtol=1e-12)
    assert scaled.lookup(0.1e-9 * time_scale, 0.007e-12 * load_scale) == pytest.approx(
        nanoseconds.lookup(0.1e-9, 0.007e-12) * time_scale, rel=1e-12)


def test_xor_has_four_groups_from_a():
    cell = read_cell(XOR)
    groups = cell.groups("A", "X")
    senses = sorted((group.when, group.timing_sense) for group in groups)
    print(f"{cell.name}: A -> X groups {senses}, A {cell.pins['A']['capacitance'] * 1e15:.4f} fF")
    assert len(groups) == 4
    assert senses == [("", "negative_unate"), ("", "positive_unate"), ("!B", "positive_unate"), ("B", "negative_unate")]
    assert all(sorted(group.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
               for group in groups)
    assert 0 < cell.pins["A"]["capacitance"] < 10e-15


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(NldmError, match="cannot read"):
        read_cell(tmp_path / "absent.lib")


def test_garbled_text_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (small_inv) {\n    pin (A) direction input;\n")
    print(f"reading {path.name}")
    with pytest.raises(NldmError, match="does not parse"):
        read_cell(path)


def test_short_row_fails(tmp_path):
    path = write_library(tmp_path, rows=[ROWS[0], "0.025, 0.040", ROWS[2]])
    print(f"reading {path.name} with a row of two entries")
    with pytest.raises(NldmError, match="values row 2 has 2 entries, index_2 has 3"):
        read_cell(path)


def test_missing_pair_fails(tmp_path):
    cell = read_cell(write_library(tmp_path))
    print(f"asking {cell.name} for Y -> A")
    with pytest.raises(NldmError, match="no timing group from Y to A"):
        cell.groups("Y", "A")
