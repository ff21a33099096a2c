# Inputs kept on their charge-based capacitance

import pytest

from numthreshwave import cells, characterise


PENDING_ROWS = """\
numthreshwave:capacitance:ihp-sg13g2/sg13g2_buf_8/A  tool: a reason of several words
numthreshwave:capacitance:ihp-sg13g2/sg13g2_buf_8_extra/B  another cell whose name starts alike
numthreshwave:drive:ihp-sg13g2/sg13g2_buf_8/A-X-fall@20p  a row of another kind
"""


def test_charge_pins_come_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING_ROWS)
    buffer = cells.load("ihp-sg13g2", "buf_8")
    found = characterise.charge_pins("ihp-sg13g2", buffer, path)
    print(f"  sg13g2_buf_8 keeps {sorted(found)} on the charge")
    assert found == {"A"}
    assert characterise.charge_pins("sky130A", cells.load("sky130A", "buf_8"), path) == set()


def test_missing_pending_list_fails(tmp_path):
    from numthreshwave import pending
    with pytest.raises(pending.PendingError, match="no pending list"):
        characterise.charge_pins("ihp-sg13g2", cells.load("ihp-sg13g2", "buf_8"), tmp_path / "none")


def test_listed_pin_is_written_on_its_charge():
    # the CI build of sg13g2_buf_8, whose A stands on the list
    from numthreshwave import drive, tables
    path = drive.table_path("ihp-sg13g2", "sg13g2_buf_8")
    assert path is not None, "no table of sg13g2_buf_8; run make characterise-ci first"
    pin = tables.load(path).pins["A"]
    matched = {edge: max(row["value"] for row in pin["matched"] if row["edge"] == edge) for edge in ("rise", "fall")}
    print(f"  A: written {pin['rise_capacitance'] * 1e15:.3f} / {pin['fall_capacitance'] * 1e15:.3f} fF, charge "
          f"{pin['charge_capacitance']['rise'] * 1e15:.3f} / {pin['charge_capacitance']['fall'] * 1e15:.3f} fF, "
          f"matched {matched['rise'] * 1e15:.3f} / {matched['fall'] * 1e15:.3f} fF")
    assert pin["written"] == "charge"
    for edge in ("rise", "fall"):
        assert pin[f"{edge}_capacitance"] == pin["charge_capacitance"][edge] != matched[edge]
