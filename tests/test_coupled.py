# Coupled RC lines

import math
import os
import subprocess

import numpy as np
import pytest

from numthreshwave import metrics, rc, spice

ALIKE = "coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f"
APART = "coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f,aR=400,aC=50f,aCn=1f,aCf=10f"

# victim rises over 50 ps, aggressor falls over 30 ps from 20 ps
VICTIM = ([0.0, 50e-12], [0.0, 1.0])
AGGRESSOR = ([0.0, 20e-12, 50e-12], [1.0, 1.0, 0.0])
VICTIM_LEVELS = {"v20": 0.2, "v50": 0.5, "v80": 0.8}
AGGRESSOR_LEVELS = {"a50": 0.5}


def pwl(source):
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in zip(*source))


def coupled_deck(load):
    """Writes both lines as explicit pi sections, each section's coupling split between its two ends."""
    n = load.sections
    lines = ["* two coupled RC lines driven by ramps",
             f"Vvictim v0 0 pwl({pwl(VICTIM)})",
             f"Vaggressor a0 0 pwl({pwl(AGGRESSOR)})"]
    for prefix, line in (("v", load.victim), ("a", load.aggressor)):
        half = line.wire / n / 2
        lines.append(f"C{prefix}near {prefix}0 0 {line.near:.9g}")
        for section in range(1, n + 1):
            lines += [f"R{prefix}{section} {prefix}{section - 1} {prefix}{section} {line.resistance / n:.9g}",
                      f"C{prefix}{section}a {prefix}{section - 1} 0 {half:.9g}",
                      f"C{prefix}{section}b {prefix}{section} 0 {half:.9g}"]
        lines.append(f"C{prefix}far {prefix}{n} 0 {line.far:.9g}")
    half = load.coupling / n / 2
    for section in range(1, n + 1):
        lines += [f"Cc{section}a v{section - 1} a{section - 1} {half:.9g}",
                  f"Cc{section}b v{section} a{section} {half:.9g}"]
    lines += [".control", "set num_threads=1", "tran 0.05p 1n 0 0.05p"]
    lines += [f"meas tran {name} when v(v{n})={level:g} rise=1" for name, level in VICTIM_LEVELS.items()]
    lines += [f"meas tran {name} when v(a{n})={level:g} fall=1" for name, level in AGGRESSOR_LEVELS.items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(tmp_path, text, names):
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL,
                            env={**os.environ, "HOME": str(tmp_path), "OMP_NUM_THREADS": "1"})
    log = result.stdout + "\n" + result.stderr
    (tmp_path / "deck.out").write_text(log)
    values, problems = spice.check_output(log, spice.Deck(text=text, kit="", expect=names), result.returncode)
    assert not problems, f"ngspice failed (log in {tmp_path / 'deck.out'}): {problems}"
    return values


@pytest.mark.parametrize("text", [ALIKE, APART])
def test_coupled_lines_match_ngspice(tmp_path, text):
    load = rc.parse_load(text, coupled=True)
    print(f"  {load.text}")
    values = run_ngspice(tmp_path, coupled_deck(load), [*VICTIM_LEVELS, *AGGRESSOR_LEVELS])
    pct, ps = metrics.bound(metrics.load_bounds(), "rc_solver", "crossing")
    times, victim, aggressor = rc.merge_sources(VICTIM, AGGRESSOR)

    # compare every far-end crossing
    cases = [("victim", name, level) for name, level in VICTIM_LEVELS.items()]
    cases += [("aggressor", name, level) for name, level in AGGRESSOR_LEVELS.items()]
    for line, name, level in cases:
        solver = load.network.far_crossing(line, times, victim, aggressor, level)
        reference = values[name]
        allowed = metrics.allowed(reference, pct, ps)
        print(f"  {line} far end at {level:g} V: solver {solver * 1e12:.4f} ps, ngspice {reference * 1e12:.4f} ps, "
              f"difference {(solver - reference) * 1e15:+.2f} fs, allowed {allowed * 1e12:.3f} ps")
        assert metrics.within(solver, reference, pct, ps)


def test_coupling_slows_a_victim_against_its_aggressor():
    coupled = rc.parse_load(ALIKE, coupled=True)
    alone = rc.parse_load("ladder:Cn=2f,R=800,C=100f,Cf=20f,N=8")
    times, victim, aggressor = rc.merge_sources(VICTIM, AGGRESSOR)
    slow = coupled.network.far_crossing("victim", times, victim, aggressor, 0.5)
    fast = alone.network.far_crossing(*VICTIM, 0.5)
    print(f"  victim far end at 0.5 V: coupled {slow * 1e12:.3f} ps, alone {fast * 1e12:.3f} ps")
    assert slow > fast


def test_no_coupling_gives_each_ladder():
    load = rc.parse_load("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=0,aR=400,aC=50f,aCn=1f,aCf=10f", coupled=True)
    victim = rc.parse_load("ladder:Cn=2f,R=800,C=100f,Cf=20f,N=8").network
    aggressor = rc.parse_load("ladder:Cn=1f,R=400,C=50f,Cf=10f,N=8").network
    network = load.network
    rng = np.random.default_rng(32)
    worst = 0.0
    for duration in (0.1e-12, 5e-12, 40e-12, 400e-12):
        state = rng.uniform(0.0, 1.0, network.nodes)
        starts, ends = rng.uniform(0.0, 1.0, 2), rng.uniform(0.0, 1.0, 2)
        found = network.step(state, starts, ends, duration)
        n = network.sections + 1
        expected = np.concatenate([[ends[0]], victim.step(state[1:n], starts[0], ends[0], duration),
                                   [ends[1]], aggressor.step(state[n + 1:], starts[1], ends[1], duration)])
        difference = float(np.max(np.abs(found - expected) / np.abs(expected)))
        worst = max(worst, difference)
        print(f"  step of {duration * 1e12:g} ps: largest relative difference from the ladders {difference:.2e}")
    assert worst < 1e-12


def test_near_end_conductance_follows_the_two_node_solution():
    resistance, wire, near, far, g = 600.0, 40e-15, 5e-15, 25e-15, 1 / 1500.0
    load = rc.parse_load(f"coupled:N=1,R={resistance:g},C={wire * 1e15:g}f,Cn={near * 1e15:g}f,"
                         f"Cf={far * 1e15:g}f,Cc=0", coupled=True)

    # by hand, with the victim's source stepping to 1 V at zero
    first, second = near + wire / 2, far + wire / 2
    a = first * second
    b = first / resistance + second * (g + 1 / resistance)
    c = g / resistance
    root = math.sqrt(b * b - 4 * a * c)
    slow, fast = (b - root) / (2 * a), (b + root) / (2 * a)
    time = 30e-12
    far_volts = 1 - (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)
    rate = slow * fast * (math.exp(-slow * time) - math.exp(-fast * time)) / (fast - slow)
    near_volts = far_volts + resistance * second * rate

    state = load.network.step_through(load.network.rest(), (g, g), (1.0, 0.0), (1.0, 0.0), time)
    print(f"  at {time * 1e12:g} ps: near end {state[0]:.12f} V, by hand {near_volts:.12f} V; "
          f"far end {state[1]:.12f} V, by hand {far_volts:.12f} V; aggressor {np.abs(state[2:]).max():.1e} V")
    assert state[0] == pytest.approx(near_volts, rel=1e-9)
    assert state[1] == pytest.approx(far_volts, rel=1e-9)
    assert np.all(state[2:] == 0.0)


def test_free_near_ends_without_conductance_keep_their_charge():
    network = rc.parse_load(ALIKE, coupled=True).network
    state = np.linspace(0.0, 1.0, network.nodes)
    after = network.step_through(state, (0.0, 0.0), (1.0, 1.0), (0.0, 1.0), 50e-12)
    before, later = network.stored(state), network.stored(after)
    print(f"  floating lines hold {before * 1e15} fC, then {later * 1e15} fC; smallest rate "
          f"{network.driven((0.0, 0.0)).rates.min():.2e} /s")
    assert later == pytest.approx(before, rel=1e-12)


@pytest.mark.parametrize("conductances", [None, (1 / 400.0, 1 / 250.0), (1 / 300.0, 0.0)])
def test_charge_from_the_sources_lands_on_the_capacitors(conductances):
    load = rc.parse_load(APART, coupled=True)
    network = load.network
    n = load.sections + 1

    # hold the capacitances apart from the network's matrices
    grounded = []
    for line in (load.victim, load.aggressor):
        near, caps = line.node_capacitances()
        grounded += [near] + caps
    grounded = np.array(grounded)
    couplings = np.array(load.coupling_capacitances())

    def plates(change):
        across = couplings * (change[:n] - change[n:])
        return np.array([grounded[:n] @ change[:n] + across.sum(), grounded[n:] @ change[n:] - across.sum()])

    # Follow both ramps from rest and hold them, over steps of growing length. Keep each step's
    # charge to a femtocoulomb or more, since the node voltages themselves round at about 1e-15 V
    # and a step that moves much less charge cannot be compared at 1e-12.
    times = [0.0, 6e-12, 20e-12, 80e-12]
    state = network.rest(0.0, 1.0)
    near = ("ideal near ends" if conductances is None
            else "near ends through " + " and ".join(f"{g * 1e3:g} mS" for g in conductances))
    worst = 0.0
    for begin, end in zip(times, times[1:]):
        starts = np.interp(begin, [0.0, 20e-12], [0.0, 1.0]) * np.array([1.0, -1.0]) + [0.0, 1.0]
        ends = np.interp(end, [0.0, 20e-12], [0.0, 1.0]) * np.array([1.0, -1.0]) + [0.0, 1.0]
        delivered, after = network.charge(state, starts, ends, end - begin, conductances)
        stored = plates(after - state)
        scale = float(np.max(np.abs(stored)))
        total = abs(stored.sum() - delivered.sum()) / scale
        each = float(np.max(np.abs(stored - delivered))) / scale
        worst = max(worst, total, each)
        print(f"  {begin * 1e12:g} to {end * 1e12:g} ps, {near}: delivered {np.round(delivered * 1e15, 6)} fC, "
              f"stored {np.round(stored * 1e15, 6)} fC, relative difference {total:.1e} in all, {each:.1e} on a line")
        state = after
    assert worst < 1e-12


def test_coupled_text_reads_back():
    load = rc.parse_load(APART, coupled=True)
    n = load.sections
    print(f"  {load.text}: victim {load.victim.text}, aggressor {load.aggressor.text}, "
          f"coupling {[round(c * 1e15, 3) for c in load.coupling_capacitances()]} fF")
    assert isinstance(load, rc.CoupledLoad) and load.kind == "coupled" and n == 8
    assert load.aggressor == rc.parse_load("ladder:Cn=1f,R=400,C=50f,Cf=10f,N=8")
    assert load.coupling_capacitances() == pytest.approx([6.25e-15] + [12.5e-15] * 7 + [6.25e-15])
    assert rc.parse_load(load.text, coupled=True) == load
    assert rc.parse_load(ALIKE, coupled=True).text == ALIKE
    assert rc.parse_load(ALIKE + ",aN=8,aR=800", coupled=True).text == ALIKE
    assert rc.parse_load(ALIKE, coupled=True).aggressor == rc.parse_load(ALIKE, coupled=True).victim


@pytest.mark.parametrize("text, words", [
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f,aN=4", "aN = 4 differs from N = 8"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=-20f,Cc=100f", "zero or more"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f,aR=-1", "zero or more"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=1e999", "finite"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cx=1f", "Cx is not a value of a coupled load"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f", "missing Cc"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100", "give a prefix"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f,Cc=50f", "given twice"),
    ("coupled:N=2.5,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f", "whole number"),
    ("coupled:N=0,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f", "whole number"),
    ("coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f,aR=0", "aggressor line needs aR above zero"),
    ("coupled:N=8,R=800,C=0,Cn=2f,Cf=20f,Cc=100f", "victim line needs C above zero"),
    ("coupling:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f", "coupled:N=.."),
])
def test_bad_coupled_load_is_a_clear_error(text, words):
    with pytest.raises(rc.LoadError) as caught:
        rc.parse_load(text, coupled=True)
    print(f"  {text!r}: {caught.value}")
    assert words in str(caught.value)


def test_flat_source_needs_a_direction():
    network = rc.parse_load(ALIKE, coupled=True).network
    times, victim, aggressor = rc.merge_sources(([0.0, 50e-12], [0.0, 0.0]), ([0.0, 50e-12], [0.0, 1.0]))
    with pytest.raises(rc.LoadError) as caught:
        network.far_crossing("victim", times, victim, aggressor, 0.05)
    print(f"  {caught.value}")
    assert "say whether it rises or falls" in str(caught.value)

    # find the quiet victim's glitch inside one long segment that ends after it has died away
    times, victim, aggressor = [0.0, 50e-12, 1e-9], [0.0, 0.0, 0.0], [0.0, 1.0, 1.0]
    found = network.far_crossing("victim", times, victim, aggressor, 0.15, rising=True)
    fine = np.linspace(0.0, 1e-9, 2001)
    states = network.response(fine, np.zeros_like(fine), np.interp(fine, times, aggressor))
    glitch = np.array([state[network.far_nodes[0]] for state in states])
    first = fine[np.argmax(glitch >= 0.15)]
    print(f"  quiet victim's far end peaks at {glitch.max():.4f} V and ends at {glitch[-1]:.1e} V; it reaches 0.15 V "
          f"at {found * 1e12:.4f} ps, and at {first * 1e12:.1f} ps on a 0.5 ps grid")
    assert glitch[-1] < 0.15 and first - 0.5e-12 < found <= first
    at = network.response([0.0, 50e-12, found], victim, [0.0, 1.0, 1.0])[-1]
    assert network.far(at, "victim") == pytest.approx(0.15, rel=1e-9)


def test_single_line_reader_refuses_a_coupled_load():
    # drive, sweep and the other single-line commands read loads without coupled
    with pytest.raises(rc.LoadError, match="coupled load needs a victim and an aggressor") as caught:
        rc.parse_load(ALIKE)
    print(f"  {caught.value}")
