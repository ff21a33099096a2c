# Coupled lines at transistor level

import subprocess
from types import SimpleNamespace

import pytest

from numthreshwave import cells, crosstalk, current, kits, rc, spice, tables, testbench

LOAD = "coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f"
KIT = "sky130A"
THRESHOLDS = {"slew_low": 0.2, "output": 0.5, "slew_high": 0.8}
STOP = 400e-12


def hand_run(tmp_path, victim, near, far, vdd=1.8, depart=0.009, name="x"):
    """Runs the victim's measurements on waveforms given by hand as PWL sources, with no cell."""
    setup_ = testbench.setup(KIT)
    measures, expect = crosstalk.victim_measures(setup_, victim, 1, THRESHOLDS, STOP, depart, name)

    # ramp the victim's input the way of its arc, crossing half the swing at 30 ps
    low, high = (0.0, vdd) if victim.arc.input_edge == "rise" else (vdd, 0.0)
    ramp = [(0, low), (20e-12, low), (40e-12, high)]

    def pwl(points):
        return " ".join(f"{time * 1e12:g}p {volts:.6g}" for time, volts in points)

    deck = "\n".join(["* hand-built victim waveforms",
                      f"Vin v_a 0 pwl({pwl(ramp)})",
                      f"Vnear {crosstalk.victim_node(0)} 0 pwl({pwl(near)})",
                      f"Vfar {crosstalk.victim_node(1)} 0 pwl({pwl(far)})",
                      ".control", f"tran 0.05p {STOP * 1e12:g}p 0 0.05p", *measures, ".endc", ".end"]) + "\n"
    (tmp_path / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = spice.parse_output(result.stdout)
    missing = [key for key in expect if key not in values]
    assert not missing and result.returncode == 0, f"missing {missing}: {result.stdout[-800:]}"
    rail = (vdd if victim.arc.output_edge == "fall" else 0.0) if victim.quiet else None
    return crosstalk.read_point(values, name, setup_, victim, THRESHOLDS, rail)


RISING = SimpleNamespace(input="A", output="Y", output_edge="rise", input_edge="fall", side={})


@pytest.mark.parametrize("dip, comes_back", [(0.902, False), (0.898, True)], ids=["just-inside", "just-outside"])
def test_last_crossing_and_closeness_of_a_dip(tmp_path, dip, comes_back):
    # rises through 0.9 V at 75 ps, dips to just above or below it at 150 ps, and rises again
    near = [(0, 0), (50e-12, 0), (100e-12, 1.8), (150e-12, dip), (250e-12, 1.8)]
    far = [(0, 0), (60e-12, 0), (200e-12, 1.8)]
    victim = crosstalk.Drive(None, RISING, 20e-12, 20e-12)
    found = hand_run(tmp_path, victim, near, far)
    tin = 30e-12
    first, last = found.first[("near", "output")] + tin, found.last[("near", "output")] + tin
    back = found.closeness[("near", "output")]
    print(f"  dip to {dip} V: first {first * 1e12:.3f} ps, last {last * 1e12:.3f} ps, closeness {back * 1e3:+.2f} mV, "
          f"several {found.several()}")
    assert first == pytest.approx(75e-12, abs=0.01e-12)
    assert back == pytest.approx(dip - 0.9, abs=0.2e-3)
    if comes_back:
        # crosses down at 150 - 50 * 0.002 / 0.902 ps and up again
        assert last == pytest.approx(150e-12 + 100e-12 * 0.002 / 0.902, abs=0.01e-12)
        assert ("near", "output") in found.several()
    else:
        assert last == pytest.approx(first, abs=1e-15)
        assert ("near", "output") not in found.several()

    # the far end never comes back, so its closeness is at least the departure distance
    assert found.closeness[("far", "output")] >= 0.009 - 0.2e-3


@pytest.mark.parametrize("edge, rail, excursion", [("fall", 1.8, 0.3), ("rise", 0.0, -0.2)],
                         ids=["above-vdd", "below-ground"])
def test_glitch_of_each_sign(tmp_path, edge, rail, excursion):
    # a quiet victim held high pushed above VDD by a rising aggressor, or held low pulled below ground
    arc = SimpleNamespace(input="A", output="Y", output_edge=edge, input_edge="rise" if edge == "fall" else "fall",
                          side={})
    near = [(0, rail), (50e-12, rail), (90e-12, rail + excursion), (200e-12, rail)]
    far = [(0, rail), (60e-12, rail), (110e-12, rail + excursion / 2), (220e-12, rail)]
    found = hand_run(tmp_path, crosstalk.Drive(None, arc, quiet=True), near, far)
    print(f"  held at {rail} V: near peak {found.peak['near'] * 1e3:+.1f} mV at {found.time['near'] * 1e12:.2f} ps, "
          f"far {found.peak['far'] * 1e3:+.1f} mV at {found.time['far'] * 1e12:.2f} ps")
    assert found.peak["near"] == pytest.approx(excursion, abs=1e-6)
    assert found.time["near"] == pytest.approx(90e-12, abs=0.06e-12)
    assert found.peak["far"] == pytest.approx(excursion / 2, abs=1e-6)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_aligned_aggressor_starts_the_victim_off_its_rail(kit):
    # inv_2 victim falling, inv_2 aggressor rising against it, aligned on the uncoupled solves
    setup_ = testbench.setup(kit)
    cell = cells.load(kit, "inv_2")
    path = __import__("numthreshwave.drive", fromlist=["table_path"]).table_path(kit, kits.get(kit).cell_name("inv_2"))
    assert path is not None, "no table of inv_2; run make characterise-ci first"
    cell_tables = tables.load(path)
    falling, rising = tables.find(cell_tables, "A", "Y", "fall"), tables.find(cell_tables, "A", "Y", "rise")
    load = rc.parse_load(LOAD, coupled=True)

    # ground the coupling on each line for the uncoupled solves
    def grounded(line):
        return rc.parse_load(f"ladder:Cn={line.near * 1e15:g}f,R={line.resistance:g},"
                             f"C={(line.wire + load.coupling) * 1e15:g}f,Cf={line.far * 1e15:g}f,N={line.sections}")
    slew = 20e-12
    ramp = setup_.ramp(slew, "rise")
    delays = [current.drive(table, slew, grounded(line)).figures().gate_delay + ramp / 2
              for table, line in ((falling, load.victim), (rising, load.aggressor))]
    victim_start, aggressor_start = crosstalk.aligned_starts(*delays, testbench.RAMP_START)
    victim = crosstalk.Drive(cell, cells.Arc("A", "Y", "fall", "rise", {}), slew, victim_start)
    aggressor = crosstalk.Drive(cell, cells.Arc("A", "Y", "rise", "fall", {}), slew, aggressor_start)
    found = crosstalk.run(setup_, victim, aggressor, load, falling.thresholds, max(victim_start, aggressor_start) + 3e-9,
                          0.5e-12, 0.005 * setup_.vdd)
    beyond = found.near_at_input - setup_.vdd
    print(f"  {kit}: aggressor {abs(victim_start - aggressor_start) * 1e12:.1f} ps "
          f"{'earlier' if aggressor_start < victim_start else 'later'}, victim near end {beyond * 1e3:+.1f} mV beyond "
          f"VDD at its input crossing, far-end arrival {found.arrival * 1e12:.1f} ps")
    assert beyond > 0.02


def test_failed_measurement_keeps_the_deck(build):
    # a run that stops before the victim's input has moved measures nothing
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    victim = crosstalk.Drive(cell, cells.Arc("A", "Y", "fall", "rise", {}), 20e-12, 100e-12)
    aggressor = crosstalk.Drive(cell, cells.Arc("A", "Y", "rise", "fall", {}), 20e-12, 100e-12)
    load = rc.parse_load(LOAD, coupled=True)
    with pytest.raises(spice.SpiceError, match="failed") as caught:
        crosstalk.run(setup_, victim, aggressor, load, THRESHOLDS, 50e-12, 0.5e-12, 0.009)
    print(f"  {str(caught.value)[:240]}")
    kept = list((build / "failed" / KIT).glob("*/deck.sp"))
    assert kept and "Xvcell" in kept[0].read_text()


def test_single_line_load_is_refused():
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    drive = crosstalk.Drive(cell, cells.Arc("A", "Y", "fall", "rise", {}), 20e-12, 100e-12)
    with pytest.raises(crosstalk.CrosstalkError, match="not a coupled load"):
        crosstalk.run(setup_, drive, drive, rc.parse_load("pi:Cn=2f,R=500,Cf=20f"), THRESHOLDS, 1e-9, 1e-12, 0.009)
