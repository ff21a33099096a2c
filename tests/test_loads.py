# Load strings and networks

import pytest

from numthreshwave import rc


def test_pi_load_reads_engineering_units():
    load = rc.parse_load("pi:Cn=20f,R=500,Cf=480f")
    print(f"  {load.text}: near {load.near:.3g} F, R {load.resistance:g} ohm, far {load.far:.3g} F")
    assert (load.near, load.resistance, load.far) == (pytest.approx(20e-15), 500.0, pytest.approx(480e-15))
    assert load.total == pytest.approx(500e-15)
    assert rc.parse_load(load.text) == load
    assert rc.parse_load("pi:Cn=0.02p,R=0.5k,Cf=4.8e-13").text == load.text

    # a capacitance just inside the limit reads, and one just past it is refused
    assert rc.parse_load("pi:Cn=1n,R=0,Cf=0").near == pytest.approx(1e-9)


def test_ladder_splits_the_line_into_pi_sections():
    load = rc.parse_load("ladder:Cn=20f,R=1k,C=200f,Cf=100f,N=4")
    near, caps = load.node_capacitances()
    print(f"  near {near * 1e15:.1f} fF, nodes {[round(c * 1e15, 1) for c in caps]} fF, resistors {load.resistors()}")
    assert near == pytest.approx(45e-15)
    assert caps == pytest.approx([50e-15, 50e-15, 50e-15, 125e-15])
    assert load.resistors() == pytest.approx([250.0] * 4)
    assert load.network.total == pytest.approx(load.total)
    assert load.network.elmore() == pytest.approx(250 * (275e-15 + 225e-15 + 175e-15 + 125e-15))


def test_lumped_loads_have_no_free_node():
    for text in ("pi:Cn=20f,R=0,Cf=30f", "pi:Cn=20f,R=300,Cf=0"):
        load = rc.parse_load(text)
        print(f"  {text}: shape {load.shape}, near {load.network.near * 1e15:.1f} fF")
        assert load.lumped and load.shape == "lumped" and load.network.size == 0
    assert rc.parse_load("ladder:Cn=1f,R=10,C=5f,Cf=1f,N=3").shape == "n3"


@pytest.mark.parametrize("text, words", [
    ("pi:Cn=20f,R=500", "missing Cf"),
    ("pi:Cn=20f,R=-500,Cf=480f", "zero or more"),
    ("pi:Cn=20f,R=500,Cf=abc", "cannot read"),
    ("pi:Cn=20f,R=500,Cf=480f,N=3", "N is not a value of a pi load"),
    ("pi:Cn=20f,R=500,R=600,Cf=480f", "given twice"),
    ("pi:Cn=20f;R=500;Cf=480f", "cannot read"),
    ("pi:Cn=20f,,Cf=480f", "NAME=VALUE"),
    ("ladder:Cn=20f,R=500,C=100f,Cf=480f,N=2.5", "whole number"),
    ("ladder:Cn=20f,R=500,C=100f,Cf=480f,N=0", "whole number"),
    ("ladder:Cn=20f,R=500,C=0,Cf=480f,N=3", "C above zero"),
    ("pi:Cn=0,R=500,Cf=0", "no capacitance"),
    ("pi:Cn=20,R=500,Cf=480f", "give a prefix"),
    ("pi:Cn=20f,R=500,Cf=1.1n", "give a prefix"),
    ("tee:Cn=20f,R=500,Cf=480f", "expected pi"),
    ("Cn=20f,R=500,Cf=480f", "expected pi"),
    ("", "expected pi"),
])
def test_bad_load_is_a_clear_error(text, words):
    with pytest.raises(rc.LoadError) as caught:
        rc.parse_load(text)
    print(f"  {text!r}: {caught.value}")
    assert words in str(caught.value)


def test_far_crossing_past_the_source_end():
    # a ramp that ends before the far end crosses: the search goes on past the last point
    network = rc.parse_load("pi:Cn=1f,R=10k,Cf=100f").network
    found = network.far_crossing([0.0, 10e-12], [0.0, 1.0], 0.5)
    # by hand: v = 1 - tau/T (e^{T/tau} - 1) e^{-t/tau}, tau = 1 ns, T = 10 ps
    tau, ramp = 1e-9, 10e-12
    import math
    expected = tau * math.log(tau / ramp * (math.exp(ramp / tau) - 1) / 0.5)
    print(f"  far end at 0.5 after {found * 1e12:.4f} ps, by hand {expected * 1e12:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-9)


def test_far_crossing_of_an_unreached_level_is_an_error():
    network = rc.parse_load("pi:Cn=1f,R=100,Cf=10f").network
    with pytest.raises(rc.LoadError) as caught:
        network.far_crossing([0.0, 10e-12], [0.0, 0.4], 0.5)
    print(f"  {caught.value}")
    assert "short of the level" in str(caught.value)


def test_falling_source_crosses_downwards():
    network = rc.parse_load("pi:Cn=1f,R=1k,Cf=50f").network
    rising = network.far_crossing([0.0, 20e-12], [0.0, 1.0], 0.3)
    falling = network.far_crossing([0.0, 20e-12], [1.0, 0.0], 0.7)
    print(f"  rising to 0.3 at {rising * 1e12:.4f} ps, falling to 0.7 at {falling * 1e12:.4f} ps")
    assert falling == pytest.approx(rising, rel=1e-9)


def van_loan(network, state, start, end, duration):
    """Steps the chain by the matrix exponential of its augmented matrix, the solver's former method."""
    import numpy as np
    from scipy.linalg import expm

    n = network.size
    conductance, coupling = np.zeros((n, n)), np.zeros(n)
    for k, resistor in enumerate(network.resistors):
        conductance[k, k] += 1 / resistor
        if k == 0:
            coupling[0] += 1 / resistor
        else:
            conductance[k - 1, k - 1] += 1 / resistor
            conductance[k, k - 1] -= 1 / resistor
            conductance[k - 1, k] -= 1 / resistor
    matrix = np.zeros((n + 2, n + 2))
    matrix[:n, :n] = -conductance / network.caps[:, None]
    matrix[:n, n] = coupling / network.caps
    matrix[n, n + 1] = 1.0
    return (expm(matrix * duration) @ np.concatenate([state, [start, (end - start) / duration]]))[:n]


@pytest.mark.parametrize("text", ["pi:Cn=2f,R=1022,Cf=200f", "pi:Cn=0.6f,R=20,Cf=0.3f",
                                  "ladder:Cn=2f,R=1022,C=100f,Cf=100f,N=8", "ladder:Cn=0.6f,R=20,C=0.3f,Cf=0.3f,N=4"])
def test_modal_step_matches_the_matrix_exponential(text):
    import numpy as np

    network = rc.parse_load(text).network
    rng = np.random.default_rng(20261221)
    worst = 0.0
    for duration in np.geomspace(1e-16, 1e-8, 17):
        state = rng.uniform(0.0, 1.0, network.size)
        for start, end in ((0.2, 0.7), (0.9, 0.1), (0.5, 0.5)):
            found = network.step(state, start, end, duration)
            worst = max(worst, float(np.max(np.abs(found - van_loan(network, state, start, end, duration)))))
    print(f"  {text}: largest difference {worst:.2e} of the swing")
    assert worst < 1e-13
