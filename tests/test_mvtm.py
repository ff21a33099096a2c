# MVTM and Ceff on an analytic driver

import numpy as np
import pytest
from scipy.optimize import brentq

from numthreshwave import ceff, metrics, mvtm, rc, tables, testbench

DRIVER_OHMS = 2000.0
SLEW = 20e-12
THRESHOLDS = {"output": 0.5, "slew_low": 0.2, "slew_high": 0.8, "derate": 1.0}

# each figure of the analytic case must come within 1 % of the exact solution, which a
# factor of 2 in Cd,p, a swapped edge or the charge of the wrong interval all exceed
ANALYTIC_SHARE = 0.01


def resistor_table(edge="fall", top=2e-12, shares=None):
    """T(V, C) = -R C ln(1 - V) of an ideal resistor driver with a step input, on a fine load axis."""
    shares = np.array(testbench.SHARES if shares is None else shares)
    loads = np.geomspace(0.5e-15, top, 60)
    slews = np.array([5e-12, 1e-9])
    times = np.empty((len(slews), len(loads), len(shares)))
    for j, load in enumerate(loads):
        times[:, j, :] = -DRIVER_OHMS * load * np.log(1.0 - shares)
    edge_in = "rise" if edge == "fall" else "fall"
    return tables.MvtmTable("resistor", "A", "Y", edge, edge_in, {}, shares, slews, loads, times,
                            np.zeros((len(slews), len(loads))), dict(THRESHOLDS))


def exact(load):
    """Solves the same resistor and load as one RC chain driven by a step: gate delay, slew and wire delay."""
    near, caps = load.node_capacitances()
    network = rc.Network(0.0, [DRIVER_OHMS] + load.resistors(), [near] + caps)

    def crossing(node, level):
        return brentq(lambda t: network.step(network.rest(), 1.0, 1.0, t)[node] - level, 1e-18, 1e-7, xtol=1e-20)

    gate = crossing(0, 0.5)
    return metrics.Figures(gate, crossing(0, 0.8) - crossing(0, 0.2), crossing(-1, 0.5) - gate)


def show(label, found, reference):
    print(f"  {label}: " + ", ".join(f"{name} {found.get(name) * 1e12:.3f} ps (exact {reference.get(name) * 1e12:.3f})"
                                     for name in metrics.FIGURES))


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("text", ["pi:Cn=2f,R=342,Cf=200f", "pi:Cn=20f,R=500,Cf=480f",
                                  "pi:Cn=100f,R=342,Cf=200f", "ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5"])
def test_resistor_driver_matches_exact_solution(edge, text):
    load = rc.parse_load(text)
    wave = mvtm.drive(resistor_table(edge), SLEW, load)
    found, reference = wave.figures(), exact(load)
    show(f"{edge} {text}", found, reference)
    for name in metrics.FIGURES:
        assert found.get(name) == pytest.approx(reference.get(name), rel=ANALYTIC_SHARE), \
            f"MVTM {name} off the exact solution"
    assert wave.edge == edge


def test_waveform_runs_from_rail_to_rail():
    wave = mvtm.drive(resistor_table("fall"), SLEW, rc.parse_load("pi:Cn=20f,R=500,Cf=480f"))
    print(f"  {len(wave.times)} breakpoints from {wave.times[0] * 1e12:.3f} ps to {wave.times[-1] * 1e12:.1f} ps")
    assert wave.shares[0] == 0.0 and wave.shares[-1] == 1.0
    assert np.all(np.diff(wave.times) > 0)
    volts = wave.volts(1.8)
    assert volts[0] == pytest.approx(1.8) and volts[-1] == pytest.approx(0.0)
    rising = mvtm.drive(resistor_table("rise"), SLEW, rc.parse_load("pi:Cn=20f,R=500,Cf=480f")).volts(1.2)
    assert rising[0] == pytest.approx(0.0) and rising[-1] == pytest.approx(1.2)


def test_first_step_starts_near_zero():
    # the true waveform starts at t = 0; a straight line through the first two crossings
    # of -ln(1 - V) lands 5.5 % of the first crossing early
    wave = mvtm.drive(resistor_table(), SLEW, rc.parse_load("pi:Cn=20f,R=500,Cf=480f"))
    print(f"  start {wave.times[0] * 1e12:.4f} ps, first crossing {wave.times[1] * 1e12:.3f} ps")
    assert abs(wave.times[0]) < 0.1 * wave.times[1]


def test_lumped_load_gives_the_table_itself():
    # on a plain capacitor every Cd,p is that capacitor, so each step lands on the table's crossing
    table = resistor_table()
    wave = mvtm.drive(table, SLEW, rc.parse_load("pi:Cn=30f,R=0,Cf=20f"))
    print(f"  Cd,p from {wave.details['capacitances'].min() * 1e15:.4f} to "
          f"{wave.details['capacitances'].max() * 1e15:.4f} fF")
    assert np.allclose(wave.details["capacitances"], 50e-15, rtol=1e-9)
    for k, share in enumerate(table.shares):
        assert wave.times[k + 1] == pytest.approx(table.crossing(share, SLEW, 50e-15), rel=1e-9)


def test_capacitance_past_axis_top_names_both_values():
    table = resistor_table(top=60e-15)
    with pytest.raises(mvtm.SolveError) as caught:
        mvtm.drive(table, SLEW, rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"))
    print(f"  {caught.value}")
    text = str(caught.value)
    assert "Cd,p" in text and "60.0 fF, the top of the load axis" in text
    value = float(text.split("Cd,p reaches ")[1].split(" fF")[0]) if "reaches" in text else \
        float(text.split("Cd,p ")[1].split(" fF")[0])
    assert value > 60.0


def test_slew_outside_axis_is_an_error():
    with pytest.raises(tables.TableError) as caught:
        mvtm.drive(resistor_table(), 2e-9, rc.parse_load("pi:Cn=2f,R=342,Cf=200f"))
    print(f"  {caught.value}")
    assert "slew" in str(caught.value)
    with pytest.raises(mvtm.SolveError):
        mvtm.drive(resistor_table(), 0.0, rc.parse_load("pi:Cn=2f,R=342,Cf=200f"))


def test_driver_interpolates_off_grid_in_the_last_interval():
    # a table whose corners all differ: T = a + b s + c C + d s C per threshold, plus a share term
    shares = np.array([0.1, 0.5, 0.9])
    slews = np.array([10e-12, 40e-12, 100e-12])
    loads = np.array([1e-15, 5e-15, 20e-15])
    times = np.empty((3, 3, 3))
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            for k, v in enumerate(shares):
                times[i, j, k] = 1e-12 * (3 + 0.2 * s * 1e12 + 1.7 * c * 1e15 + 0.05 * s * c * 1e27 + 40 * v * (1 + j))
    table = tables.MvtmTable("corners", "A", "Y", "rise", "rise", {}, shares, slews, loads, times,
                             np.zeros((3, 3)), dict(THRESHOLDS))
    slew, load = 70e-12, 12e-15
    driver = mvtm.Driver(table, slew)
    u, w = (slew - slews[1]) / (slews[2] - slews[1]), (load - loads[1]) / (loads[2] - loads[1])
    for k in range(3):
        corners = times[1:, 1:, k]
        by_hand = ((1 - u) * (1 - w) * corners[0, 0] + u * (1 - w) * corners[1, 0]
                   + (1 - u) * w * corners[0, 1] + u * w * corners[1, 1])
        print(f"  threshold {shares[k]}: {driver.time(k, load) * 1e12:.4f} ps, by hand {by_hand * 1e12:.4f} ps")
        assert driver.time(k, load) == pytest.approx(by_hand, rel=1e-12)
        assert driver.time(k, load) == pytest.approx(table.crossing(shares[k], slew, load), rel=1e-12)


def test_ceff_of_a_capacitor_is_that_capacitor():
    table = resistor_table()
    for text, total in (("pi:Cn=40f,R=0,Cf=0", 40e-15), ("pi:Cn=20f,R=0,Cf=30f", 50e-15),
                        ("pi:Cn=75f,R=300,Cf=0", 75e-15)):
        wave = ceff.drive(table, SLEW, rc.parse_load(text))
        figures = wave.figures()
        print(f"  {text}: Ceff {wave.details['ceff'] * 1e15:.6f} fF, gate delay {figures.gate_delay * 1e12:.3f} ps")
        assert wave.details["ceff"] == pytest.approx(total, rel=1e-9)

        # the gate delay is the table's at that capacitance, R C ln 2 by hand
        assert figures.gate_delay == pytest.approx(DRIVER_OHMS * total * np.log(2.0), rel=2e-3)
        assert figures.wire_delay == pytest.approx(0.0, abs=1e-18)


def test_ceff_lies_between_near_and_total():
    table = resistor_table()
    load = rc.parse_load("pi:Cn=20f,R=500,Cf=480f")
    wave = ceff.drive(table, SLEW, load)
    print(f"  Ceff {wave.details['ceff'] * 1e15:.2f} fF after {wave.details['iterations']} iterations")
    assert load.near < wave.details["ceff"] < load.total


def test_ceff_without_convergence_fails_by_count():
    with pytest.raises(ceff.CeffError) as caught:
        ceff.effective(resistor_table(), SLEW, rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"), limit=2)
    print(f"  {caught.value}")
    assert "2 iterations" in str(caught.value)
