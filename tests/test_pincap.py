# Pin capacitance against a slow ramp and an AC sweep

import math
from string import Template

import numpy as np
import pytest

from numthreshwave import axes, cells, characterise, decks, spice, testbench

KIT = "ihp-sg13g2"
CELL = "nand2_1"
PIN = "B"
SLOW = 1e-9
LOAD = axes.LOAD_BOTTOM

# At 1 MHz the node between the two NMOS cannot follow while both are nearly off, which
# lowered pin B by 1 %. 1 kHz and 1 Hz give the same figure, and 120 steps of 10 mV are
# within 1e-4 of 240 steps.
FREQUENCY = 1e3
STEPS = 120

# B sits at the bottom of the NMOS stack. After a falling B the node above it is still charging
# when the window closes (0.73 V at 0.22 ns, 0.76 V at 1.85 ns), so the fall figure is 2.8 % below
# the rise. Each edge met its own slow ramp within 0.33 %, and the rise met the AC sweep within
# 0.04 %. 1 % separates the edges both ways.
OWN = 0.01

# The AC sweep follows DC states, so it sees the stack node fully charged and sits 2.8 % above
# the fall. 5 % still catches a factor of 2 on the fall.
FALL_AGAINST_AC = 0.05

AC_DECK = Template("""\
* $cell $pin small-signal input capacitance over the swing
.lib "$models" $section
.temp $temp

$subckt
Vdd_src vdd 0 dc $vdd
Vin_src $switching 0 dc 0 ac 1
$side_sources
X1 $instance_ports $cell
Cload $output 0 $load

.control
set num_threads=1
$control
.endc
.end
""")


@pytest.fixture(scope="module")
def measured(build_folder):
    """Runs both edges of the pin at a fast and a slow ramp, and the AC sweep."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, CELL)
    vdd = setup_.vdd
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        arcs = [arc for arc in cell.arcs() if arc.input == PIN]

        # take the product's figures
        print(f"{KIT} {cell.name}: pin capacitance of {PIN} at {characterise.PIN_SLEW * 1e12:g} ps", flush=True)
        reported = characterise.pin_capacitance(session, setup_, cell, arcs)[PIN]

        # simulate the slow ramps
        print(f"{KIT} {cell.name}: {PIN} at {SLOW * 1e12:g} ps", flush=True)
        points = characterise.run_points(session, setup_, cell, [(arc, [(SLOW, LOAD)]) for arc in arcs],
                                         f"{cell.name} {PIN} slow ramp")
    slow = {arc.input_edge: abs(points[arc.name][(SLOW, LOAD)]["input_charge"]) / vdd for arc in arcs}

    print(f"{KIT} {cell.name}: AC sweep of {PIN} over {STEPS + 1} biases", flush=True)
    small_signal = ac_capacitance(setup_, cell, arcs[0])
    print(f"{PIN} rise: reported {reported['rise'] * 1e15:.5f} fF, slow ramp {slow['rise'] * 1e15:.5f} fF")
    print(f"{PIN} fall: reported {reported['fall'] * 1e15:.5f} fF, slow ramp {slow['fall'] * 1e15:.5f} fF")
    print(f"{PIN} AC sweep: {small_signal * 1e15:.5f} fF")
    return reported, slow, small_signal


def ac_capacitance(setup_, cell, arc):
    """Integrates Im(I)/(2 pi f) over the input's DC bias and divides by the swing."""
    vdd = setup_.vdd
    biases = np.linspace(0.0, vdd, STEPS + 1)
    control, expect = [], []
    for index, bias in enumerate(biases):
        control += [f"alter vin_src dc={decks.number(bias)}",
                    f"ac lin 1 {decks.number(FREQUENCY)} {decks.number(FREQUENCY)}",
                    f"let c{index} = -imag(i(vin_src)) / {decks.number(2 * math.pi * FREQUENCY)}",
                    f"print c{index}"]
        expect.append(f"c{index}")
    side = "\n".join(f"V{pin.lower()}_src {decks.node(pin)} 0 dc {decks.number(value * vdd)}"
                     for pin, value in sorted(arc.side.items()))
    fields = decks.common(cell, setup_.corner)
    fields.update(pin=PIN, switching=decks.node(PIN), side_sources=side, output=decks.node(arc.output),
                  load=decks.number(LOAD), control="\n".join(control))
    values = spice.run(spice.Deck(AC_DECK.substitute(fields), cell.kit, expect, f"{cell.name} {PIN} AC sweep"))
    capacitance = np.array([values[name] for name in expect])
    return float(np.trapezoid(capacitance, biases)) / vdd


def close(value, reference, rel):
    return abs(value - reference) <= rel * abs(reference)


def test_edges_differ_enough_to_show_a_swap(measured):
    reported, _slow, _small_signal = measured
    gap = abs(reported["rise"] - reported["fall"]) / reported["fall"]
    print(f"{PIN}: rise and fall differ by {gap:.2%}")
    assert gap > 2 * OWN


def test_each_edge_matches_its_own_slow_ramp(measured):
    reported, slow, _small_signal = measured
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        own = reported[edge] / slow[edge] - 1
        cross = reported[edge] / slow[other] - 1
        print(f"{PIN} {edge}: {own:+.3%} from its slow ramp, {cross:+.3%} from the {other}'s")
        assert close(reported[edge], slow[edge], OWN)
        assert not close(reported[edge], slow[other], OWN)


def test_rise_matches_ac_sweep(measured):
    reported, _slow, small_signal = measured
    rise = reported["rise"] / small_signal - 1
    fall = reported["fall"] / small_signal - 1
    print(f"{PIN} against the AC sweep: rise {rise:+.3%}, fall {fall:+.3%}")
    assert close(reported["rise"], small_signal, OWN)
    assert not close(reported["fall"], small_signal, OWN)
    assert close(reported["fall"], small_signal, FALL_AGAINST_AC)
