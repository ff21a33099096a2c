# Per-point step and stop tests

import re

import pytest

from numthreshwave import axes, cells, characterise, decks, spice, testbench

KIT = "ihp-sg13g2"
FAST, SLOW = 10e-12, 500e-12
LOADS = [1e-15, 4e-15, 16e-15]
SET_NUMBER = re.compile(r"^set (stopv|tmaxv) = ([-+0-9.eE]+)$")
NX_MAX = re.compile(r"^let nx_cap = \(([-+0-9.eE]+) \+ nx_tr")
CHAIN_SET = re.compile(r'^set chain_(\w+) = "\$&(m\d+_v\d+)"$')


@pytest.fixture(scope="module")
def setup_():
    return testbench.setup(KIT)


@pytest.fixture(scope="module")
def blocks(setup_):
    """Splits the control text of two slews by three loads into one block of lines per point."""
    cell = cells.load(KIT, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    points = [(slew, load, setup_.ramp(slew, arc.input_edge)) for slew in (FAST, SLOW) for load in LOADS]
    control, _expect, names, _stops = decks.transition_control(
        cell, setup_.corner, [(arc, setup_.input_threshold("rise"))], [points], setup_.shares(),
        testbench.RAMP_START, characterise.TAIL_FACTORS[0])
    found, current = {}, []
    for line in control.splitlines():
        current.append(line)
        if line == "destroy all":
            found[next(l for l in current if l.startswith("print m")).split()[1].split("_")[0]] = current
            current = []
    return {name: (slew, load, found[name]) for _arc, slew, load, name in names}


def literal(lines, key):
    for line in lines:
        match = SET_NUMBER.match(line)
        if match and match.group(1) == key:
            return float(match.group(2))
    return None


def test_first_point_of_each_slew_sets_its_own_step_and_stop(blocks):
    for name, (slew, load, lines) in blocks.items():
        first = load == LOADS[0]
        stop, step = literal(lines, "stopv"), literal(lines, "tmaxv")
        print(f"{name}: slew {slew * 1e12:g} ps, load {load * 1e15:g} fF, stop {stop}, step {step}")
        assert (stop is not None) == first
        assert (step is not None) == first
        assert sum(line.startswith("tran ") for line in lines) == 1


def test_slow_slew_takes_larger_steps(setup_, blocks):
    # compare the literal steps of the first points
    fast = next(literal(lines, "tmaxv") for slew, load, lines in blocks.values() if slew == FAST and load == LOADS[0])
    slow = next(literal(lines, "tmaxv") for slew, load, lines in blocks.values() if slew == SLOW and load == LOADS[0])
    print(f"first step: fast slew {fast:.3e} s, slow slew {slow:.3e} s")
    assert slow > fast

    # compare the ramp caps of the chained steps
    caps = {FAST: [], SLOW: []}
    for name, (slew, load, lines) in blocks.items():
        found = [float(match.group(1)) for match in map(NX_MAX.match, lines) if match]
        print(f"{name}: step caps from the ramp {found}")
        assert len(found) == (0 if load == LOADS[0] else 1)
        caps[slew] += found
    assert caps[FAST] == pytest.approx([setup_.ramp(FAST, "rise")] * 2, rel=1e-6)
    assert caps[SLOW] == pytest.approx([setup_.ramp(SLOW, "rise")] * 2, rel=1e-6)
    assert min(caps[SLOW]) > max(caps[FAST])


def test_later_loads_chain_from_previous_point(blocks):
    order = list(blocks)
    for previous, name in zip(order, order[1:]):
        slew, load, lines = blocks[name]
        if load == LOADS[0]:
            continue

        # read what the previous point kept and what this one takes
        kept = {match.group(1): match.group(2) for match in map(CHAIN_SET.match, blocks[previous][2]) if match}
        chained = [line for line in lines if line.startswith("let nx_")]
        taken = set(re.findall(r"\$chain_(\w+)", " ".join(chained)))
        print(f"{name} takes {sorted(taken)} from {previous}, which kept {kept}")
        assert taken and taken <= set(kept)
        assert {value.split("_")[0] for value in kept.values()} == {previous}
        assert blocks[previous][0] == slew
        assert any(line.startswith("let nx_stop") for line in chained)
        assert 'set stopv = "$&nx_stop"' in lines
        assert 'set tmaxv = "$&nx_max"' in lines


def test_real_deck_stops_per_point(setup_, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    monkeypatch.setitem(spice._WORKER, "index", 0)

    # find the function and take the falling-output arc
    cell = cells.load(KIT, "inv_2")
    slews, loads = (FAST, 400e-12), (2e-15, 10e-15)
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        print(f"{cell.name}: Y = {cell.function('Y')}")
        arc = next(arc for arc in cell.arcs() if arc.output_edge == "fall")

        # run two slews by two loads in one block
        wanted = [(slew, load) for slew in slews for load in loads]
        parsed = characterise.run_points(session, setup_, cell, [(arc, wanted)], "two slews")[arc.name]
    points = [(slew, load, setup_.ramp(slew, arc.input_edge)) for slew, load in wanted]
    for (slew, load), point in sorted(parsed.items()):
        print(f"slew {slew * 1e12:g} ps, load {load * 1e15:g} fF: stop {point['stop'] * 1e12:.1f} ps, "
              f"settled {point['settled']}")

    # check the stops
    stops = [point["stop"] for point in parsed.values()]
    assert len(set(stops)) == len(points)
    assert all(point["settled"] for point in parsed.values())
    for slew, load, ramp in points:
        point = parsed[(slew, load)]
        assert point["stop"] > point["tin"] + point["crossings"][-1]
        if slew == slews[-1]:
            assert point["stop"] > testbench.RAMP_START + ramp


def test_first_stop_covers_the_probed_lag(setup_):
    # the lag probe measures the time to the last threshold, and each first point adds it to its stop
    cell = cells.load(KIT, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    points = [(FAST, 0.5e-15, setup_.ramp(FAST, arc.input_edge))]
    stops = {}
    for lag in (0.0, 400e-12):
        control, _expect, _names, _stops = decks.transition_control(
            cell, setup_.corner, [(arc, setup_.input_threshold("rise"))], [points], setup_.shares(),
            testbench.RAMP_START, characterise.TAIL_FACTORS[0], [(20e3, lag)])
        stops[lag] = next(float(m.group(2)) for m in map(SET_NUMBER.match, control.splitlines())
                          if m and m.group(1) == "stopv")
    print(f"  first stop {stops[0.0] * 1e12:.1f} ps without a lag, {stops[400e-12] * 1e12:.1f} ps with 400 ps")
    assert stops[400e-12] - stops[0.0] == pytest.approx(400e-12, rel=1e-6)


def test_probe_gives_the_lag_of_its_bottom_load(monkeypatch, setup_):
    cell = cells.load(KIT, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    shares = setup_.shares()
    labels = []

    def simulate_points(session, setup_, cell, pair, arcs, wanted, drives=None, label=""):
        labels.append((label, wanted, drives))
        (slew, load), = wanted
        last = 300e-12 if load == axes.LOAD_BOTTOM else 900e-12
        crossings = [last * share / shares[-1] for share in shares]
        return {arc.name: {(slew, load): {"crossings": crossings}}}

    monkeypatch.setattr(characterise, "simulate_points", simulate_points)
    _top, drives = characterise.probe_top(None, setup_, cell, "A-Y", [arc])
    print(f"  probes {[(label, wanted) for label, wanted, _drives in labels]}, drive {drives[arc.name]}")
    assert drives[arc.name][1] == pytest.approx(300e-12)

    # the bottom transition is the 20 to 80 % time of the lag probe, 300 ps over 0.98 of the swing
    high, low = (share if arc.output_edge == "rise" else 1 - share for share in (0.8, 0.2))
    expected = 300e-12 * abs(high - low) / shares[-1]
    assert drives[arc.name][2] == pytest.approx(expected, rel=1e-6)
    lag_probe = next(entry for entry in labels if entry[0] == "lag probe")
    assert lag_probe[2][arc.name] == (20e3, characterise.PROBE_LAG)


@pytest.mark.parametrize("transition, floor", [(57e-12, False), (63e-12, True)])
def test_step_floor_takes_over_just_past_the_ramp_bound(transition, floor):
    # a 10 ps ramp bounds the step to 0.2 ps, which a 300th of the transition passes at 60 ps
    ramp, load = 10e-12, 100e-15
    _stop, step = decks.first_guess(ramp, load, transition / load, characterise.TAIL_FACTORS[0])
    expected = transition / decks.STEP_FLOOR if floor else ramp / 50
    print(f"  transition {transition * 1e12:g} ps: step {step * 1e12:.4f} ps, expected {expected * 1e12:.4f} ps")
    assert step == pytest.approx(expected, rel=1e-9)


def test_step_floor_keeps_the_crossings(setup_, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    monkeypatch.setitem(spice._WORKER, "index", 0)

    # chain a fast ramp from a small load to a large one, with and without the floor
    cell = cells.load(KIT, "inv_2")
    wanted = [(5e-12, 2e-15), (5e-12, 100e-15), (5e-12, 400e-15)]
    found = {}
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
        arc = next(arc for arc in cell.arcs() if arc.output_edge == "rise")
        for label, divisor in (("floor", decks.STEP_FLOOR), ("ramp bound only", 1e30)):
            monkeypatch.setattr(decks, "STEP_FLOOR", divisor)
            points = characterise.run_points(session, setup_, cell, [(arc, wanted)], label)[arc.name]
            found[label] = points[wanted[-1]]["crossings"]
            before = points[wanted[-2]]["crossings"]

    # check that the floor set the last point's step
    shares = setup_.shares()
    transition = before[shares.index(0.8)] - before[shares.index(0.2)]
    ramp = setup_.ramp(wanted[-1][0], arc.input_edge)
    print(f"  previous transition {transition * 1e12:.1f} ps: floor {transition / 300 * 1e12:.3f} ps, "
          f"ramp bound {min(ramp, transition) / 100 * 1e12:.3f} ps")
    assert transition / 300 > min(ramp, transition) / 100

    # compare every threshold
    for share, with_floor, without in zip(setup_.shares(), found["floor"], found["ramp bound only"]):
        difference = with_floor - without
        print(f"  share {share:.2f}: {without * 1e12:9.2f} ps without the floor, difference {difference * 1e12:+.3f} ps")
        assert abs(difference) <= max(0.35e-12, 5e-4 * abs(without))


def test_pin_capacitance_stop_covers_the_lag(monkeypatch, setup_):
    # the pin capacitance block runs before the lag probe, so it takes the probe's own allowance
    cell = cells.load(KIT, "inv_2")
    arcs = [cells.Arc("A", "Y", "fall", "rise", {}), cells.Arc("A", "Y", "rise", "fall", {})]
    seen = []

    def run_points(session, setup_, cell, jobs, label, drives=None):
        seen.append(drives)
        return {arc.name: {(characterise.PIN_SLEW, axes.LOAD_BOTTOM): {"input_charge": 1e-15}}
                for arc, _points in jobs}

    monkeypatch.setattr(characterise, "run_points", run_points)
    caps = characterise.pin_capacitance(None, setup_, cell, arcs)
    print(f"  drives {seen}, capacitances {caps}")
    assert seen and all(drives[arc.name] == (20e3, characterise.PROBE_LAG) for drives in seen for arc in arcs)


def test_block_is_sent_again_after_a_collapse_at_the_stop(setup_):
    cell = cells.load(KIT, "inv_2")
    arc = cells.Arc("A", "Y", "fall", "rise", {})
    shares = setup_.shares()
    sent = []

    class Session:
        def run(self, block):
            sent.append(block.label)
            stop = 1e-9
            values = {"m0_te": stop, "m0_stop": stop, "m0_tin": 1e-11, "m0_q": 0.0, "m0_qin": 0.0,
                      "m0_vb": setup_.vdd, "m0_ve": 0.0}
            values.update({f"m0_v{i}": 1e-11 + 1e-11 * (i + 1) for i in range(len(shares))})
            if len(sent) == 1:
                raise spice.SpiceError("failed", values, [
                    f"doAnalyses: TRAN:  Timestep too small; time = {stop:g}, timestep = 5e-26", "tran simulation(s) aborted"])
            return values

    found = characterise.run_points(Session(), setup_, cell, [(arc, [(FAST, LOADS[0])])], "collapse")
    print(f"  blocks sent: {sent}")
    assert len(sent) == 2 and "try 2" in sent[1]
    assert found[arc.name][(FAST, LOADS[0])]["settled"]


@pytest.mark.parametrize("least, expected", [(0.0, 2e-12 / 50), (30e-12, 30e-12 / 50)])
def test_first_step_follows_the_probed_bottom_transition(least, expected):
    # a slow ramp into the bottom load: drive times load alone says 2 ps, the probe measured 30 ps
    ramp, load = 2.5e-9, 0.5e-15
    _stop, step = decks.first_guess(ramp, load, 2e-12 / load / 2, characterise.TAIL_FACTORS[0], 0.0, least)
    print(f"  least transition {least * 1e12:g} ps: step {step * 1e12:.3f} ps")
    assert step == pytest.approx(expected, rel=1e-9)
