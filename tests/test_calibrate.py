# Output capacitance calibration

import math

import numpy as np
import pytest

from numthreshwave import calibrate, cells, decks, drive, grid, rc, spice, tables, testbench

RANGE = tables.SolvedRange(600e-15, 2000.0, 0.5e-15)


def row(text, kit="*", cell="*"):
    return grid.GridRow(kit, cell, "*", 20e-12, rc.parse_load(text), "case", "case line 1")


def test_calibration_loads_follow_the_solved_range():
    loads = calibrate.calibration_loads(RANGE)
    print("  " + ", ".join(load.text for load in loads))
    assert [load.text for load in loads] == ["pi:Cn=1.5f,R=1200,Cf=150f", "pi:Cn=12f,R=600,Cf=300f",
                                             "pi:Cn=2f,R=1800,Cf=48f"]
    assert all(not RANGE.passes(load) for load in loads)


def test_calibration_load_past_the_range_is_an_error():
    # 1.5 fF with a quarter of the total passes a total of 1.9 fF; 2 fF with 0.08 of 2.2 fF is inside
    with pytest.raises(calibrate.CalibrationError, match="outside the solved range") as caught:
        calibrate.calibration_loads(tables.SolvedRange(1.9e-15, 2000.0, 0.5e-15))
    print(f"  {caught.value}")
    assert len(calibrate.calibration_loads(tables.SolvedRange(2.2e-15, 2000.0, 0.5e-15))) == 3


def test_near_end_of_a_small_range_keeps_to_a_quarter_of_its_total():
    loads = calibrate.calibration_loads(tables.SolvedRange(17e-15, 100.0, 0.5e-15))
    print("  " + ", ".join(load.text for load in loads))
    assert loads[1].text == "pi:Cn=4.25f,R=30,Cf=8.5f"


def test_overlap_with_a_gate_load_is_an_error():
    loads = calibrate.calibration_loads(RANGE)
    rows = [row("pi:Cn=2f,R=1022,Cf=200f"), row("pi:Cn=12f,R=600,Cf=300f", "sky130A", "sky130_fd_sc_hd__inv_2")]
    with pytest.raises(calibrate.CalibrationError, match="also a load of the accuracy gate") as caught:
        calibrate.check_apart("sky130A", "sky130_fd_sc_hd__inv_2", loads, rows)
    print(f"  {caught.value}")

    # the same row on another cell, or a load a part in 10^5 away, does not overlap
    calibrate.check_apart("sky130A", "sky130_fd_sc_hd__buf_8", loads, rows)
    calibrate.check_apart("sky130A", "sky130_fd_sc_hd__inv_2", loads, [row("pi:Cn=12.00012f,R=600,Cf=300f")])


def test_committed_grids_stay_apart_from_every_calibration_load():
    rows = calibrate.gate_rows()
    for kit_name in ("sky130A", "ihp-sg13g2"):
        for path in sorted((drive.tables_folder() / kit_name).glob("*.mvtm.json")):
            cell_tables = tables.load(path)
            for pin in cell_tables.pins.values():
                if pin.get("direction") == "output":
                    calibrate.check_apart(kit_name, cell_tables.cell, calibrate.calibration_loads(pin["solved_range"]),
                                          rows)
            print(f"  {kit_name} {cell_tables.cell}: apart from {len(rows)} gate rows")


def test_missing_grid_file_is_an_error(tmp_path):
    with pytest.raises(grid.GridError, match="no grid file"):
        calibrate.gate_rows([tmp_path / "absent.csv"])


@pytest.mark.parametrize("best", [0.7e-15, 20e-15])
def test_fit_finds_the_least_of_two_valleys_in_either_order(best):
    # two valleys of unequal depth, the deeper one at either end
    other = 20e-15 if best < 1e-15 else 0.7e-15

    def objective(value):
        return min(0.2 + (math.log(value / best)) ** 2, 0.5 + (math.log(value / other)) ** 2)

    value, score = calibrate.fit(objective)
    print(f"  valleys at {best * 1e15:g} and {other * 1e15:g} fF: C_o {value * 1e15:.4f} fF, score {score:.4f}")
    assert value == pytest.approx(best, rel=0.02) and score == pytest.approx(0.2, abs=1e-3)


def test_fit_without_a_solved_point_is_an_error():
    with pytest.raises(calibrate.CalibrationError, match="no C_o"):
        calibrate.fit(lambda value: math.inf)


def test_fit_takes_the_smaller_value_of_a_tie_in_the_scan():
    value, _score = calibrate.fit(lambda value: 1.0)
    print(f"  flat objective: C_o {value * 1e15:.4f} fF")
    assert calibrate.SEARCH_LOW <= value <= np.geomspace(calibrate.SEARCH_LOW, calibrate.SEARCH_HIGH,
                                                         calibrate.SCAN_POINTS)[1]


def table_of(kit_name, cell_name, arc_name):
    path = drive.table_path(kit_name, cell_name)
    assert path is not None, f"no table of {cell_name}; run make characterise-ci first"
    [table] = [arc for pair in tables.load(path).pairs for arc in pair.arcs if arc.name == arc_name]
    return table


@pytest.mark.parametrize("kit_name, cell_name", [("sky130A", "sky130_fd_sc_hd__buf_8"), ("ihp-sg13g2", "sg13g2_buf_8")])
def test_output_capacitance_agrees_with_its_ac_determination(kit_name, cell_name):
    table = table_of(kit_name, cell_name, "A-X-rise")
    value, second = table.output_capacitance, table.calibration["ac"]
    print(f"  {cell_name} A-X-rise: C_o {value * 1e15:.2f} fF, ac {second * 1e15:.2f} fF, "
          f"ratio {value / second:.2f}, loads {', '.join(table.calibration['loads'])}")
    assert 1 / grid.AGREEMENT <= value / second <= grid.AGREEMENT
    assert len(table.calibration["loads"]) == len(calibrate.LOADS)


def test_ac_capacitance_against_a_transient_step():
    # IHP buf_8 with A at VDD, output held at 0.6 V: the ac run against the charge of a 10 mV step
    kit_name, cell_name, bias, step = "ihp-sg13g2", "sg13g2_buf_8", 0.6, 0.01
    setup_ = testbench.setup(kit_name)
    cell = cells.load(kit_name, cell_name)
    circuit = decks.output_ac_circuit(cell, setup_.corner, "X")
    commands, expect = decks.output_ac_control(cell, setup_.corner, [{"A": 1}], [bias], calibrate.AC_FREQUENCY)
    with spice.Session(kit_name, circuit, f"{cell_name} ac case") as session:
        small_signal = session.run(spice.Block(commands, expect, [], "ac case", 0))["c0_0"]

    # force the output by a ramp of 10 mV and take the charge beyond the DC current's share
    begin, ramp, end = 100e-12, 10e-12, 1100e-12
    ramped = circuit.replace("Vout_src n_x 0 dc 0 ac 1",
                             f"Vout_src n_x 0 pwl(0 {bias} {begin} {bias} {begin + ramp} {bias + step})")
    assert ramped != circuit
    control = "\n".join([
        f"alter va_src dc = {setup_.vdd}",
        f"tran 0.1p {end * 1e12:g}p",
        f"meas tran q integ i(vout_src) from=0 to={end * 1e12:g}p",
        "meas tran before find i(vout_src) at=50p",
        f"meas tran after find i(vout_src) at={end * 1e12:g}p",
        "print q before after"])
    values = spice.run(spice.Deck(spice.standalone(ramped, control), kit_name, ["q", "before", "after"], "step case"))
    steady = values["before"] * (begin + ramp / 2) + values["after"] * (end - begin - ramp / 2)
    transient = -(values["q"] - steady) / step
    print(f"  C at {bias} V: ac {small_signal * 1e15:.3f} fF, transient step {transient * 1e15:.3f} fF")
    assert transient == pytest.approx(small_signal, rel=0.1)
