# Engineering units

import re

SCALE = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0,
}

_NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkgt]?)([a-zA-Z]*)\s*$")


class UnitError(ValueError):
    pass


def parse(text, unit=""):
    """Reads a SPICE-style number such as '20p', '480f', '1k' or '2.5e-12' into SI."""
    if isinstance(text, (int, float)):
        return float(text)
    match = _NUMBER.match(str(text).lower())
    if not match:
        raise UnitError(f"cannot read {text!r} as a number")
    value, prefix, rest = match.groups()

    # accept a trailing unit letter such as 's' or 'F' only when it is the expected one
    if rest and rest not in (unit.lower(), "s", "f", "ohm", "v", "hz"):
        raise UnitError(f"cannot read {text!r} as a number")
    return float(value) * SCALE[prefix]


def to_ps(seconds):
    return seconds * 1e12


def to_ff(farads):
    return farads * 1e15
