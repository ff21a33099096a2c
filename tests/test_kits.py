# Kit table tests

import re

import pytest

from numthreshwave import cells, kits

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

STRING_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
NUMBER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature",
)


def shipped_header(kit_name):
    """Reads the shipped Liberty file up to its first cell group."""
    kit = kits.get(kit_name)
    lines = []
    with open(kit.path(kit.corner().header)) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def attribute(text, key):
    match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE)
    assert match, f"{key} not found in the shipped header"
    return match.group(1).strip()


def load_unit(text):
    match = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    assert match, "capacitive_load_unit not found in the shipped header"
    return float(match.group(1)), match.group(2)


def si_factor(unit, base):
    """Turns '1ns' or '1kohm' into its factor, given the base unit name."""
    match = re.fullmatch(rf"([0-9.]+)([a-z]?){base}", unit.lower())
    assert match, f"cannot read {unit!r}"
    return float(match.group(1)) * PREFIX[match.group(2)]


def test_read_header_matches_shipped_file(kit_name):
    text = shipped_header(kit_name)
    header = kits.read_header(kit_name)

    # compare the unit strings
    for key in STRING_KEYS:
        expected = attribute(text, key)
        print(f"{kit_name} {key}: shipped {expected!r}, read {header[key]!r}")
        assert header[key] == expected

    # compare thresholds and nominal conditions
    for key in NUMBER_KEYS:
        expected = float(attribute(text, key))
        print(f"{kit_name} {key}: shipped {expected}, read {header[key]}")
        assert header[key] == pytest.approx(expected)

    # compare the load unit
    expected = load_unit(text)
    print(f"{kit_name} capacitive_load_unit: shipped {expected}, read {header['capacitive_load_unit']}")
    assert header["capacitive_load_unit"] == expected


def test_read_header_scales(kit_name):
    text = shipped_header(kit_name)
    scales = kits.read_header(kit_name)["scales"]
    number, unit = load_unit(text)
    expected = {
        "time": si_factor(attribute(text, "time_unit"), "s"),
        "voltage": si_factor(attribute(text, "voltage_unit"), "v"),
        "current": si_factor(attribute(text, "current_unit"), "a"),
        "leakage_power": si_factor(attribute(text, "leakage_power_unit"), "w"),
        "resistance": si_factor(attribute(text, "pulling_resistance_unit"), "ohm"),
        "capacitance": number * si_factor("1" + unit, "f"),
    }
    for name, value in expected.items():
        print(f"{kit_name} {name} scale: expected {value:g}, read {scales[name]:g}")
        assert scales[name] == pytest.approx(value, rel=1e-12)


def test_header_nominal_voltage_matches_corner(kit_name):
    assert kits.read_header(kit_name)["nom_voltage"] == pytest.approx(kits.get(kit_name).corner().vdd)


def test_unknown_kit_lists_known_kits():
    with pytest.raises(kits.KitError) as caught:
        kits.get("nokit")
    message = str(caught.value)
    print(message)
    assert "nokit" in message
    assert "sky130A" in message and "ihp-sg13g2" in message


def test_cell_area_matches_lef(kit_name):
    kit = kits.get(kit_name)
    name = kit.cell_name("inv_2")
    lef = kit.path(kit.lef).read_text()
    match = re.search(rf"^MACRO {name}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef, re.MULTILINE | re.DOTALL)
    expected = float(match.group(1)) * float(match.group(2))
    print(f"{name}: LEF SIZE {match.group(1)} by {match.group(2)}, area {expected:.4f} um2")
    assert kits.cell_area(kit_name, name) == pytest.approx(expected, rel=1e-12)


def test_unknown_cell_is_an_error(kit_name):
    with pytest.raises(cells.CellError) as caught:
        cells.load(kit_name, "inv_9")
    print(caught.value)
    assert "inv_9" in str(caught.value)


@pytest.mark.parametrize("text, value", [("1ns", 1e-9), ("1pW", 1e-12), ("1kohm", 1e3), ('"1uA"', 1e-6)])
def test_unit_scale_reads_liberty_units(text, value):
    assert kits.unit_scale(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "ns", "1furlong", "1 n s", "1ns extra"])
def test_unit_scale_rejects_garbled_unit(text):
    with pytest.raises(kits.KitError):
        kits.unit_scale(text)


@pytest.mark.parametrize("text", ["1..5ns", ".ns"])
def test_unit_scale_rejects_malformed_number(text):
    with pytest.raises(kits.KitError):
        kits.unit_scale(text)
