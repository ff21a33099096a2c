# Starting band of a switching output

import pytest

from numthreshwave import cells, characterise, decks, spice, testbench

KIT = "ihp-sg13g2"

# within 1 % of a transient of the same forced level run alone
ALONE = 0.01
SLEWS = [20e-12, 200e-12]
LOADS = [1e-15, 50e-15]


@pytest.fixture(scope="module")
def band(build_folder):
    """Measures the starting band of IHP inv_2 on a two-slew axis whose first threshold falls at 30 ps and 80 ps."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, "inv_2")
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
    [(pins, arcs)] = characterise.pin_pairs(cell).items()
    points = [{(slew, load): {"crossings": [30e-12 if load == LOADS[0] else 80e-12]} for slew in SLEWS
               for load in LOADS} for _arc in arcs]
    results = [{"input": pins[0], "output": pins[1], "slews": SLEWS, "loads": LOADS, "arc_objects": arcs,
                "points": points}]
    found = characterise.starting_band(setup_, cell, results, setup_.shares())
    for name, entry in found.items():
        print(f"  {name}: levels {[round(share, 3) for share in entry['shares']]}, "
              f"{len(entry['times'][0])} and {len(entry['times'][1])} samples")
    return setup_, cell, arcs, found


@pytest.mark.parametrize("edge, slew_row, level, sample", [("fall", 0, 0, 20), ("rise", 1, 5, 8)])
def test_sample_matches_a_transient_run_alone(band, edge, slew_row, level, sample):
    setup_, cell, arcs, found = band
    [arc] = [arc for arc in arcs if arc.output_edge == edge]
    entry = found[arc.name]
    slew, share = entry["slews"][slew_row], entry["shares"][level]
    ramp = setup_.ramp(slew, arc.input_edge)
    crossing = characterise.input_crossing(setup_, arc, ramp, testbench.RAMP_START)
    time = entry["times"][slew_row][sample] + crossing
    circuit = decks.band_circuit(cell, setup_.corner, arc.output)
    v0, v1 = (0.0, setup_.vdd) if arc.input_edge == "rise" else (setup_.vdd, 0.0)
    commands = [decks.ramp_source(arc.input, testbench.RAMP_START, ramp, v0, v1),
                f"alter vout_src dc = {decks.number(decks.threshold_voltage(share, edge, setup_.vdd))}",
                f"tran 0.05p {decks.number(time * 1.01)} 0 0.05p",
                f"meas tran alone find i(vout_src) at={decks.number(time)}"]
    deck = spice.Deck(spice.standalone(circuit, "\n".join(commands)), KIT, ["alone"], "starting band alone")
    alone = spice.run(deck)["alone"]
    value = entry["currents"][slew_row][level][sample]
    print(f"  {arc.name} at {slew * 1e12:g} ps, output at {share:.2f} of the swing, {time * 1e12:.2f} ps: "
          f"band {value * 1e6:.3f} uA, alone {alone * 1e6:.3f} uA")
    assert abs(alone) > 1e-6
    assert value == pytest.approx(alone, rel=ALONE, abs=0)


def test_samples_reach_the_latest_first_threshold(band):
    _setup, _cell, arcs, found = band
    for arc in arcs:
        entry = found[arc.name]
        ends = [times[-1] for times in entry["times"]]
        print(f"  {arc.name}: last sample {[round(end * 1e12, 2) for end in ends]} ps from the input crossing")
        assert ends[0] == pytest.approx(80e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, expected", [(0.05, [-0.5, -0.39, -0.28, -0.17, -0.06, 0.05])])
def test_levels_run_from_half_a_swing_beyond_the_rail_to_the_first_threshold(first, expected):
    assert decks.band_shares(first) == pytest.approx(expected, rel=1e-12, abs=1e-12)
