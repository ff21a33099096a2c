# Pending rows of the risk run

from numthreshwave import cells, rc, risk

ARC = cells.Arc("A", "X", "fall", "rise", {})
LOADS = (rc.parse_load("pi:Cn=2f,R=342,Cf=200f"), rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"))

def miss(load, figure, error, reference):
    return ("sky130A", {"arc_cell": "sky130_fd_sc_hd__buf_8", "arc": ARC, "load": load}, figure, error, reference)

def test_each_arc_keeps_its_largest_error_in_either_order():
    small = miss(LOADS[0], "gate_delay", -8e-12, 100e-12)
    large = miss(LOADS[1], "near_end_slew", -12e-12, 40e-12)
    for order in ((small, large), (large, small)):
        rows = risk.pending_rows(list(order))
        print("\n".join(f"  {row}" for row in rows))
        assert rows == ["numthreshwave:drive:sky130A/sky130_fd_sc_hd__buf_8/A-X-fall@20p  near-end slew -30.0 % "
                        "at Cn 2 fF, R 1022 ohm in the risk run"]

def test_arcs_get_a_row_each():
    other = cells.Arc("A", "X", "rise", "rise", {})
    first = miss(LOADS[0], "gate_delay", -8e-12, 100e-12)
    second = ("sky130A", {"arc_cell": "sky130_fd_sc_hd__buf_8", "arc": other, "load": LOADS[0]},
              "gate_delay", 6e-12, 100e-12)
    rows = risk.pending_rows([first, second])
    print("\n".join(f"  {row}" for row in rows))
    assert [row.split()[0] for row in rows] == ["numthreshwave:drive:sky130A/sky130_fd_sc_hd__buf_8/A-X-fall@20p",
                                                "numthreshwave:drive:sky130A/sky130_fd_sc_hd__buf_8/A-X-rise@20p"]
    assert "+6.0 %" in rows[1]
