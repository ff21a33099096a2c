# Leakage against the ground current

from string import Template

import pytest

from numthreshwave import cells, decks, kits, spice, testbench

KIT = "ihp-sg13g2"
CELL = "nand2_1"
STATES = ({"A": 1, "B": 1}, {"A": 1, "B": 0})

# Both figures come from operating points of the same circuit, read at different sources, and
# agreed within 2e-6 on every state. 1e-4 leaves room for the printed digits and still sits far
# below the factor of 4.2 between the two states.
TOLERANCE = 1e-4

# Keep the function deck's gmin. At the default gmin sky130's nand2_1 reads up to 54 times its
# leakage, though IHP's figures do not move.
GROUND_DECK = Template("""\
* $cell leakage from the ground current
.lib "$models" $section
.temp $temp
.option gmin=1e-15

$subckt
Vdd_src vdd 0 dc $vdd
Vground_src ground_pins 0 dc 0
$input_sources
X1 $ports $cell

.control
set num_threads=1
$control
.endc
.end
""")


@pytest.fixture(scope="module")
def leakage(build_folder):
    """Gives each state's leakage from run_function and from the ground current."""
    setup_ = testbench.setup(KIT)
    cell = cells.load(KIT, CELL)
    print(f"{KIT} {cell.name}: function and leakage", flush=True)
    with testbench.open_session(setup_, cell) as session:
        testbench.run_function(session, setup_, cell)
    print(f"{KIT} {cell.name}: ground current at {len(STATES)} states", flush=True)
    ground = ground_power(setup_, cell, STATES)
    found = {}
    for vector, power in zip(STATES, ground):
        when = cells.when_text(vector)
        found[when] = (cell.leakage[cells.vector_key(vector)], power)
        print(f"{when}: run_function {found[when][0] * 1e12:.5f} pW, ground current {power * 1e12:.5f} pW")
    return found


def ground_power(setup_, cell, vectors):
    """Runs an operating point per vector with the ground pins behind a 0 V source, and sums the power by KCL."""
    vdd = setup_.vdd

    # tie the ground pins to their own node
    ports = []
    for port in cell.ports:
        role = cell.supplies.get(port)
        if role is None:
            ports.append(decks.node(port))
        else:
            ports.append("vdd" if role in kits.HIGH_ROLES else "ground_pins")

    # write one operating point per vector
    control, expect = [], []
    for index, vector in enumerate(vectors):
        for pin, value in vector.items():
            control.append(f"alter v{pin.lower()}_src dc={decks.number(value * vdd)}")
        control += ["op", f"let g{index}_ground = i(vground_src)", f"print g{index}_ground"]
        expect.append(f"g{index}_ground")
        for pin in cell.inputs:
            control += [f"let g{index}_{pin.lower()} = i(v{pin.lower()}_src)", f"print g{index}_{pin.lower()}"]
            expect.append(f"g{index}_{pin.lower()}")
    fields = decks.common(cell, setup_.corner)
    fields.update(input_sources="\n".join(f"V{pin.lower()}_src {decks.node(pin)} 0 dc 0" for pin in cell.inputs),
                  ports=" ".join(ports), control="\n".join(control))
    values = spice.run(spice.Deck(GROUND_DECK.substitute(fields), cell.kit, expect, f"{cell.name} ground current"))

    # The current into the supply pin is the ground current plus the current each input source
    # takes back, so P = VDD * I_ground + sum of (VDD - V_pin) * I_pin with I read through each source.
    powers = []
    for index, vector in enumerate(vectors):
        power = vdd * values[f"g{index}_ground"]
        for pin in cell.inputs:
            power += (vdd - vector[pin] * vdd) * values[f"g{index}_{pin.lower()}"]
        powers.append(power)
    return powers


def close(value, reference, rel):
    return abs(value - reference) <= rel * abs(reference)


def test_states_differ_well_beyond_signoff_factor(leakage):
    values = [reported for reported, _ground in leakage.values()]
    ratio = max(values) / min(values)
    print(f"states differ by a factor of {ratio:.2f}")
    assert ratio > 2 * 1.35


@pytest.mark.parametrize("vector", STATES, ids=[cells.when_text(vector) for vector in STATES])
def test_each_state_matches_its_own_ground_current(leakage, vector):
    when = cells.when_text(vector)
    reported, ground = leakage[when]
    print(f"{when}: {reported / ground - 1:+.2e} from its ground current")
    assert close(reported, ground, TOLERANCE)

    # catch swapped states and a factor of 2
    for other, (_reported, other_ground) in leakage.items():
        if other != when:
            print(f"{when}: {reported / other_ground:.3f} times the ground current of {other}")
            assert not close(reported, other_ground, TOLERANCE)
    assert not close(2 * reported, ground, TOLERANCE)
    assert not close(reported / 2, ground, TOLERANCE)
