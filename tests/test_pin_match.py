# Delay-matched input capacitance

import math

import pytest

from numthreshwave import cells, characterise, decks, metrics, report, spice, testbench

KIT = "sky130A"

# the second simulation's error may differ from the stored one by 1 % of the delay, which a
# factor of 2 in the value or a swapped edge far exceeds
SECOND_SIMULATION = 0.01

# the gate-delay bound of the specification, 5 % or 2 ps
BOUND = (5.0, 2.0)


@pytest.fixture(scope="module")
def inverter(build_folder):
    """Measures sky130 inv_2 A's charge-based and delay-matched capacitance, the pin with one side state."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        arcs = [arc for group in characterise.pin_pairs(cell).values() for arc in group]
        charge = characterise.pin_capacitance(session, setup_, cell, arcs)
    matched, details = characterise.matched_capacitance(setup_, cell, arcs, charge)
    print(f"  inv_2 A: charge {charge['A']['rise'] * 1e15:.4f} / {charge['A']['fall'] * 1e15:.4f} fF, "
          f"matched {matched['A']['rise'] * 1e15:.4f} / {matched['A']['fall'] * 1e15:.4f} fF (rise / fall)")
    return setup_, cell, arcs, charge, matched, details


def test_largest_errors_either_way_are_equal(inverter):
    _setup, _cell, _arcs, _charge, matched, details = inverter
    drivers = {row["driver"] for row in details["A"]}
    for edge in ("rise", "fall"):
        shares = [row["share"] for row in details["A"] if row["edge"] == edge]
        print(f"  {edge}: {len(shares)} situations of {len(drivers)} drivers, shares {min(shares):+.4f} to "
              f"{max(shares):+.4f}")
        assert len(shares) == len(characterise.MATCH_DRIVERS) * len(decks.MATCH_COPIES) * len(characterise.MATCH_SLEWS)
        assert max(shares) == pytest.approx(-min(shares), abs=1e-3)
    assert len(drivers) == len(characterise.MATCH_DRIVERS)


def test_errors_are_weighed_by_the_path_bound_with_the_gate_floor():
    bounds = metrics.load_bounds()
    assert characterise.match_bound(bounds) == (10.0, 2.0)
    for missing in ("path", "drive"):
        broken = {key: value for key, value in bounds.items() if key != missing}
        with pytest.raises(metrics.MetricsError, match="no \\[") as caught:
            characterise.match_bound(broken)
        print(f"  without [{missing}]: {caught.value}")
    print("  the matching weighs each error by 10 % of the delay or 2 ps")


def real_copies_circuit(setup_, cell, driver, copies, load):
    """A driver of the matching into count real copies of inv_2 A, their outputs open, and a lumped load."""
    fields = decks.common(cell, setup_.corner)
    lines = [fields["subckt"]] + ([driver.cell.subckt.text] if driver.cell.name != cell.name else [])
    lines += ["Vdd_src vdd 0 dc " + decks.number(setup_.vdd), "Vramp_with ramp_with 0 pwl(0 0 1 0)",
              "Vramp_against ramp_against 0 pwl(0 0 1 0)"]
    lines.append(decks.instance_line("drv_pins", driver.cell, decks.driver_nodes(driver, "pins")))
    for copy in range(copies):
        lines.append(decks.instance_line(f"copy{copy}", cell, {"A": "pins", "Y": f"out{copy}"}))
    lines.append(decks.instance_line("drv_lump", driver.cell, decks.driver_nodes(driver, "lump")))
    lines.append(f"Clump lump 0 {decks.number(load)}")
    return (f"* {copies} real copies of {cell.name} A behind {driver.label}\n.lib \"{fields['models']}\" "
            f"{fields['section']}\n.temp {fields['temp']}\n" + "\n".join(lines) + "\n.end\n")


def test_worst_situations_give_their_errors_with_real_copies(inverter):
    # the worst situation each way again: the same driver into that many real copies, and into the count times the value
    setup_, cell, _arcs, _charge, matched, details = inverter
    drivers = {driver.label: driver for driver in characterise.match_drivers(KIT)}
    for edge in ("rise", "fall"):
        rows = [row for row in details["A"] if row["edge"] == edge]
        for worst in (max(rows, key=lambda row: row["share"]), min(rows, key=lambda row: row["share"])):
            copies, driver = worst["copies"], drivers[worst["driver"]]
            ramp = setup_.ramp(worst["slew"], edge)
            circuit = real_copies_circuit(setup_, cell, driver, copies, copies * matched["A"][edge])
            low, high = (0.0, setup_.vdd) if edge == "rise" else (setup_.vdd, 0.0)
            start, stop = testbench.RAMP_START, testbench.RAMP_START + ramp + characterise.MATCH_SETTLE
            commands = [f"alter @vramp_with[pwl] = [ 0 {low} {start} {low} {start + ramp} {high} ]",
                        f"alter @vramp_against[pwl] = [ 0 {high} {start} {high} {start + ramp} {low} ]",
                        f"tran {characterise.MATCH_STEP} {stop} 0 {characterise.MATCH_STEP}",
                        f"meas tran check_pins when v(pins)={setup_.vdd / 2} {edge}=1",
                        f"meas tran check_lump when v(lump)={setup_.vdd / 2} {edge}=1", "destroy all"]
            with spice.Session(KIT, circuit, "inv_2 A real copies") as session:
                values = session.run(spice.Block("\n".join(commands), ["check_pins", "check_lump"],
                                                 label="inv_2 A real copies"))
            middle = start + ramp / 2
            pins, lumped = values["check_pins"] - middle, values["check_lump"] - middle
            print(f"  {edge}: {worst['driver']} into {copies} real copies at {worst['slew'] * 1e12:g} ps, "
                  f"{pins * 1e12:.3f} ps into the pins and {lumped * 1e12:.3f} ps lumped, error "
                  f"{(lumped - pins) * 1e12:+.3f} ps against {worst['error'] * 1e12:+.3f} ps stored")
            assert pins == pytest.approx(worst["delay"], rel=SECOND_SIMULATION, abs=0)
            assert lumped - pins == pytest.approx(worst["error"], abs=SECOND_SIMULATION * abs(pins))


def test_one_side_state_gives_the_same_value_in_either_order(inverter):
    setup_, cell, arcs, charge, matched, _details = inverter
    again, _rows = characterise.matched_capacitance(setup_, cell, arcs, charge, order=("fall", "rise"))
    print(f"  fall first: {again['A']['rise'] * 1e15:.6f} / {again['A']['fall'] * 1e15:.6f} fF")
    for edge in ("rise", "fall"):
        assert again["A"][edge] == pytest.approx(matched["A"][edge], rel=1e-6, abs=0)


def test_failed_run_stops_the_cell_with_its_deck_kept(inverter, build, monkeypatch):
    # a stop before the pins cross leaves their measurements empty
    setup_, cell, arcs, charge, _matched, _details = inverter
    monkeypatch.setattr(characterise, "MATCH_SETTLE", -10e-12)
    with pytest.raises(spice.SpiceError, match="delay matching") as caught:
        characterise.matched_capacitance(setup_, cell, arcs, charge)
    print(f"  {str(caught.value)[:300]}")
    kept = list((build / "failed" / KIT).glob("*/deck.sp"))
    assert kept and any("Fcopies_pins2_0_16" in path.read_text() for path in kept)


@pytest.mark.parametrize("change, message", [
    (lambda table: (("inv_2", "Q", {}, False),), "has no input Q"),
    (lambda table: (("nand2_1", "A", {}, False),), "does not set exactly"),
    (lambda table: (("nand2_1", "A", {"B": 2}, False),), "does not set exactly"),
    (lambda table: (("nand2_1", "A", {"B": 1, "C": 0}, False),), "does not set exactly"),
], ids=["unknown-pin", "missing-side", "side-not-a-level", "extra-side"])
def test_bad_drivers_are_refused(change, message):
    with pytest.raises(ValueError, match=message) as caught:
        characterise.match_drivers(KIT, table=change(characterise.MATCH_DRIVERS))
    print(f"  refused: {caught.value}")


def test_wrong_sense_of_a_driver_fails_its_run(inverter, build):
    # an xor2_1 B with A=0 that is said to move against its input drives the pins the other way
    setup_, cell, arcs, charge, _matched, _details = inverter
    drivers = characterise.match_drivers(KIT, table=(("xor2_1", "B", {"A": 0}, False),))
    with pytest.raises(spice.SpiceError, match="delay matching") as caught:
        characterise.matched_capacitance(setup_, cell, arcs, charge, drivers=drivers)
    print(f"  {str(caught.value)[:200]}")


def test_copies_are_one_instance_and_a_current_source():
    # a group of N copies is one copy and a source that draws its input current N - 1 more times
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "nand2_1")
    drivers = characterise.match_drivers(KIT)
    circuit = decks.match_circuit(cell, drivers, "A", setup_.corner, [{"B": 1}], characterise.MATCH_OUTPUT_LOAD)
    lines = circuit.splitlines()
    assert not any(line.startswith("Cpins") for line in lines)
    loaded = decks.match_circuit(cell, drivers, "A", setup_.corner, [{"B": 1}], 0.5e-15).splitlines()
    assert "Cpins1_0_16_y pins1_0_16_y 0 5e-16" in loaded
    assert sum(line.startswith("Cpins") for line in loaded) == len(drivers) * len(decks.MATCH_COPIES)
    assert "Fcopies_pins1_0_16 pins1_0_16 0 Vsense_pins1_0_16 15" in lines
    assert not any(line.startswith("Fcopies_pins1_0_1 ") for line in lines)
    assert sum(line.startswith("Xpins") for line in lines) == len(drivers) * len(decks.MATCH_COPIES)
    assert "Xdrv_pins1_0_4 ramp_against vdd 0 0 vdd vdd pins1_0_4 sky130_fd_sc_hd__nand2_1" in lines
    assert "Xdrv_pins2_0_4 0 ramp_with 0 0 vdd vdd pins2_0_4 sky130_fd_sc_hd__xor2_1" in lines
    print(f"  {len(lines)} lines, {len(drivers) * len(decks.MATCH_COPIES)} copy instances")


# Lumped delays at five unequally spaced loads from 0.5 to 1.5 fF on a cubic in the log of the load,
# which the spline through them gives back exactly between the loads
LOADS = [0.5e-15, 0.6e-15, 0.8e-15, 1.1e-15, 1.5e-15]


def cubic(load):
    u = math.log(load / 0.5e-15)
    return (10 + 8 * u + 3 * u ** 2 + 1.5 * u ** 3) * 1e-12


def situation(copies, delay, delays=None, slew=20e-12):
    return characterise.Situation({}, copies, slew, delay, LOADS, list(delays or [cubic(load) for load in LOADS]))


@pytest.mark.parametrize("load", [0.6e-15, 0.55e-15, 0.95e-15, 1.3e-15, 0.5e-15, 1.5e-15],
                         ids=["on-a-load", "first-interval", "middle", "last-interval", "low-end", "high-end"])
def test_lumped_delay_interpolates_between_the_loads(load):
    # on a load, off the loads, in the last interval and at both ends, against the cubic by hand
    found = characterise.lumped_delay(situation(1, 11e-12), load, "case")
    print(f"  {load * 1e15:g} fF: {found * 1e12:.6f} ps against {cubic(load) * 1e12:.6f} ps")
    assert found == pytest.approx(cubic(load), rel=1e-9, abs=0)


@pytest.mark.parametrize("load", [0.499e-15, 1.501e-15])
def test_lumped_delay_refuses_a_load_just_outside_the_loads(load):
    with pytest.raises(characterise.CharacteriseError, match="outside the lumped loads") as caught:
        characterise.lumped_delay(situation(1, 11e-12), load, "case")
    print(f"  {caught.value}")


@pytest.mark.parametrize("delays", [(10e-12, 12e-12, 12e-12, 13e-12, 14e-12), (12e-12, 10e-12, 13e-12, 14e-12, 15e-12)])
def test_lumped_delay_refuses_crossings_that_do_not_rise(delays):
    with pytest.raises(characterise.CharacteriseError, match="do not rise") as caught:
        characterise.lumped_delay(situation(1, 11e-12, delays), 0.6e-15, "case")
    print(f"  {caught.value}")


def test_match_error_counts_against_the_bound_or_its_floor():
    # 1 ps late on a short delay is half the 2 ps floor; 4 ps late on 56 ps is 10/7 of 5 %
    early = situation(1, cubic(0.6e-15) - 1e-12)
    late = characterise.Situation({}, 2, 20e-12, 56e-12, [10e-15, 40e-15], [30e-12, 90e-12])
    error, share = characterise.match_error(early, 0.6e-15, BOUND, "case")
    print(f"  short delay: {error * 1e12:+.3f} ps, share {share:+.4f}")
    assert (error, share) == (pytest.approx(1e-12, rel=1e-9, abs=0), pytest.approx(0.5, rel=1e-9, abs=0))
    # two copies of 10 fF lie halfway between 10 and 40 fF in the log of the load, at 60 ps
    error, share = characterise.match_error(late, 10e-15, BOUND, "case")
    print(f"  long delay: {error * 1e12:+.3f} ps, share {share:+.4f}")
    assert (error, share) == (pytest.approx(4e-12, rel=1e-9, abs=0), pytest.approx(10 / 7, rel=1e-9, abs=0))


# A driver whose delay rises 10 ps per doubling of its load from 4 ps at 0.2 fF: one copy behind
# 24 ps wants 0.8 fF and two copies behind 24 ps want 0.4 fF each, so the errors balance at
# 0.4 * sqrt(2) fF, 5 ps either way, 2.5 times the 2 ps floor
def wanting(copies, delay):
    return characterise.Situation({}, copies, 20e-12, delay, [0.2e-15, 3.2e-15], [4e-12, 44e-12])


@pytest.mark.parametrize("order", [1, -1])
def test_match_value_balances_the_largest_errors_in_either_order(order):
    wanted = [wanting(1, 24e-12), wanting(2, 24e-12)]
    value = characterise.match_value(wanted[::order], 0.25e-15, 1.0e-15, BOUND, "case", 1e-22)
    shares = [characterise.match_error(item, value, BOUND, "case")[1] for item in wanted]
    print(f"  order {order}: {value * 1e15:.5f} fF, shares {shares[0]:+.4f} and {shares[1]:+.4f}")
    assert value == pytest.approx(0.4 * math.sqrt(2) * 1e-15, rel=1e-6, abs=0)
    assert shares == [pytest.approx(-2.5, rel=1e-5, abs=0), pytest.approx(2.5, rel=1e-5, abs=0)]


@pytest.mark.parametrize("low, high", [(0.57e-15, 1.0e-15), (0.25e-15, 0.56e-15)])
def test_match_value_refuses_a_balance_just_outside_its_range(low, high):
    wanted = [wanting(1, 24e-12), wanting(2, 24e-12)]
    with pytest.raises(characterise.CharacteriseError, match="balance outside") as caught:
        characterise.match_value(wanted, low, high, BOUND, "case", 1e-22)
    print(f"  {caught.value}")


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_either_way_in_either_order(order):
    rows = [{"edge": "rise", "share": 0.4}, {"edge": "rise", "share": -0.7}, {"edge": "rise", "share": 0.6},
            {"edge": "fall", "share": 0.9}, {"edge": "fall", "share": -0.9}]
    early, late = report.worst_situations(rows[::order], "rise")
    print(f"  order {order}: worst rise shares {early['share']:+.2f} and {late['share']:+.2f}")
    assert (early["share"], late["share"]) == (-0.7, 0.6)


def test_report_refuses_an_edge_without_situations():
    with pytest.raises(SystemExit, match="no matched situation of the fall edge"):
        report.worst_situations([{"edge": "rise", "share": 0.4}], "fall")
