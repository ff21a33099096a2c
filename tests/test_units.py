# Unit parsing tests

import pytest

from numthreshwave import units


@pytest.mark.parametrize("text, value", [
    ("20p", 20e-12),
    ("480f", 480e-15),
    ("1k", 1e3),
    ("1meg", 1e6),
    ("2.5e-12", 2.5e-12),
    ("20ps", 20e-12),
    ("480fF", 480e-15),
])
def test_parse_reads_spice_numbers(text, value):
    assert units.parse(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "20x", ""])
def test_parse_rejects_garbled_text(text):
    with pytest.raises(units.UnitError):
        units.parse(text)
