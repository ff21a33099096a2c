# Process kits and corners

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    section: str
    vdd: float
    temp: float
    header: str
    trim: tuple = ()


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    netlist: str
    lef: str
    corners: tuple
    signoff: str
    cell_prefix: str
    supplies: dict = field(default_factory=dict)
    spiceinit: str | None = None

    @property
    def root(self):
        return pdk_root() / self.name

    def path(self, relative):
        return self.root / relative

    def cell_name(self, short):
        """Gives the full cell name for a short one such as 'inv_2'."""
        return short if short.startswith(self.cell_prefix) else self.cell_prefix + short

    def corner(self, name="tt"):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(c.name for c in self.corners)
        raise KitError(f"kit {self.name} has no corner {name!r} (known: {known})")


KITS = {
    "sky130A": Kit(
        name="sky130A",
        library="sky130_fd_sc_hd",
        netlist="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        corners=(
            Corner("tt", "libs.tech/combined/sky130.lib.spice", "tt", 1.80, 25.0,
                   "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                   trim=("continuous/models_fet.spice",)),
        ),
        signoff="sky130hd",
        cell_prefix="sky130_fd_sc_hd__",
        supplies={"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        library="sg13g2_stdcell",
        netlist="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        corners=(
            Corner("tt", "libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt", 1.20, 25.0,
                   "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
        ),
        signoff="ihp-sg13g2",
        cell_prefix="sg13g2_",
        supplies={"VDD": "primary_power", "VSS": "primary_ground"},
        spiceinit="libs.tech/ngspice/.spiceinit",
    ),
}

HIGH_ROLES = ("primary_power", "nwell")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def get(name):
    """Returns the kit of that name, or stops with the list of known kits."""
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r}; known kits: {known}") from None


HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)

_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?|\.\d+)\s*([a-zA-Z]+)\s*$")
_UNIT_SCALE = {
    "s": 1.0, "ns": 1e-9, "ps": 1e-12, "us": 1e-6,
    "v": 1.0, "mv": 1e-3,
    "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
    "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
    "ohm": 1.0, "kohm": 1e3,
    "pf": 1e-12, "ff": 1e-15, "nf": 1e-9,
}


def unit_scale(text):
    """Turns a Liberty unit such as '1ns' or '1pW' into its SI factor."""
    match = _UNIT.match(str(text).strip('"'))
    if not match or match.group(2).lower() not in _UNIT_SCALE:
        raise KitError(f"cannot read the Liberty unit {text!r}")
    return float(match.group(1)) * _UNIT_SCALE[match.group(2).lower()]


def _header_text(path):
    """Returns the library group up to its first cell, closed, so that the parser skips the cells."""
    chunks = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            chunks.append(line)
    if not chunks:
        raise KitError(f"{path} holds no library header")
    return "".join(chunks) + "\n}\n"


@lru_cache(maxsize=None)
def read_header(kit_name, corner_name="tt"):
    """Reads units, thresholds and nominal conditions from the kit's shipped Liberty header."""
    from liberty.parser import parse_liberty

    kit = get(kit_name)
    corner = kit.corner(corner_name)
    path = kit.path(corner.header)
    if not path.is_file():
        raise KitError(f"the kit's Liberty file {path} is missing")
    library = parse_liberty(_header_text(path))

    header = {"library_name": str(library.args[0]).strip('"')}
    for key in HEADER_KEYS:
        if key == "capacitive_load_unit":
            continue
        value = library.get(key)
        if value is None:
            raise KitError(f"{path} has no {key} in its header")
        header[key] = value if isinstance(value, (int, float)) else str(value).strip('"')

    # capacitive_load_unit is a complex attribute: (1, pf)
    cap = None
    for attribute in library.attributes:
        if attribute.name == "capacitive_load_unit":
            cap = attribute.value
    if cap is None:
        raise KitError(f"{path} has no capacitive_load_unit in its header")
    number, unit = float(str(cap[0])), str(cap[1]).strip('"')
    header["capacitive_load_unit"] = (number, unit)

    scales = {
        "time": unit_scale(header["time_unit"]),
        "voltage": unit_scale(header["voltage_unit"]),
        "current": unit_scale(header["current_unit"]),
        "leakage_power": unit_scale(header["leakage_power_unit"]),
        "resistance": unit_scale(header["pulling_resistance_unit"]),
        "capacitance": number * _UNIT_SCALE[unit.lower()],
    }
    header["scales"] = scales
    for key in HEADER_KEYS[6:]:
        header[key] = float(header[key])
    return header


@lru_cache(maxsize=None)
def cell_area(kit_name, cell):
    """Reads the cell's area in square microns from the kit LEF."""
    kit = get(kit_name)
    path = kit.path(kit.lef)
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return float(words[1]) * float(words[3])
            elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
                break
    raise KitError(f"no SIZE for cell {cell} in {path}")
