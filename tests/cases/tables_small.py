# Small table case

import json
import math
import sys
from pathlib import Path

from numthreshwave import kits, tables

HERE = Path(__file__).parent
GENERATOR = "tests/cases/tables_small.py; synthetic crossing times from a closed-form surface, no simulation"

KIT = "sky130A"
CELL = "tables_small_inv"
SHARES = [0.1, 0.2, 0.35, 0.5, 0.8, 0.9]
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05]

# coefficients a, b, c, d, e, f, g, h of each output edge, in ns, pF and shares of the swing
SURFACES = {
    "rise": (0.012, 0.31, 2.3, 1.7, 0.047, 0.021, 0.13, 37.0),
    "fall": (0.009, 0.27, 1.9, 1.3, 0.041, 0.017, 0.11, 29.0),
}
ENERGY = {
    "rise": (0.0011, 0.0023, 0.41, 0.9),
    "fall": (0.0007, 0.0019, 0.05, 0.6),
}


def crossing(edge, share, slew, load):
    """Crossing time in ns: bilinear in slew and load, bent in V, with squared terms that give each grid cell its own plane.

    Without the squared terms a lookup in the wrong grid cell would still return the exact value.
    """
    a, b, c, d, e, f, g, h = SURFACES[edge]
    return (a + b * slew + c * load + d * slew * load + e * share - f * math.log(1.0 - share)
            + g * slew ** 2 + h * load ** 2)


def energy(edge, slew, load):
    a, b, c, d = ENERGY[edge]
    return a + b * slew + c * load + d * slew * load


# C_o and its ac determination of each output edge, in pF; made up, not calibrated
OUTPUT_CAPACITANCE = {"rise": (0.0021, 0.0026), "fall": (0.0017, 0.0023)}


# holding curves of Y: a made-up square law towards the held rail, in V, A and pF
def holding(level):
    rail = 1.8 * level
    volts = [round(rail - 0.9 + 0.09 * step, 6) for step in range(21)]
    amps = [round(-4e-4 * (v - rail) - 1e-4 * (v - rail) * abs(v - rail), 12) for v in volts]
    return {"vector": {"A": 1 - level}, "level": level, "volts": volts, "amps": amps,
            "capacitance": 0.0015 if level == 0 else 0.0019}


# starting band of each output edge: made-up currents at six levels and a few samples a slew
def band(output_edge):
    shares = [round(-0.5 + 0.11 * step, 6) for step in range(6)]
    sign = 1.0 if output_edge == "rise" else -1.0
    times = [[round(-0.6 * s + 0.25 * s * k, 9) for k in range(5)] for s in SLEWS]
    currents = [[[round(sign * (1e-4 * k + 2e-4 * (0.1 - share)), 12) for k in range(5)] for share in shares]
                for _s in SLEWS]
    return {"shares": shares, "slews": SLEWS, "times": times, "currents": currents}


def arc(output_edge, input_edge):
    value, second = OUTPUT_CAPACITANCE[output_edge]
    return {
        "output_edge": output_edge, "input_edge": input_edge, "side": {}, "when": "", "shares": SHARES,
        "crossings": [[[round(crossing(output_edge, v, s, c), 9) for v in SHARES] for c in LOADS] for s in SLEWS],
        "energy": [[round(energy(output_edge, s, c), 9) for c in LOADS] for s in SLEWS],
        "output_capacitance": {"value": value, "unit": "pF", "slews": [0.05, 0.8], "slew_unit": "ns",
                               "loads": ["pi:Cn=1.5f,R=1200,Cf=150f"], "worst_ratio": 0.0, "ac": second},
        "starting_band": band(output_edge),
    }


def header():
    """Takes the kit's shipped header in the form that the characterisation writes it."""
    shipped = kits.read_header(KIT)
    keys = [key for key in kits.HEADER_KEYS if key != "capacitive_load_unit"]
    return ({key: shipped[key] for key in keys}
            | {"capacitive_load_unit": list(shipped["capacitive_load_unit"]),
               "library_name": shipped["library_name"]})


def small():
    return {
        "format": tables.FORMAT,
        "generator": GENERATOR,
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW", "voltage": "V", "resistance": "ohm",
                  "current": "A"},
        "kit": KIT,
        "corner": "tt",
        "cell": CELL,
        "library": kits.get(KIT).library,
        "vdd": 1.8,
        "temp": 25.0,
        "area": 3.75,
        "header": header(),
        "supplies": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
        "pins": {
            "A": {"direction": "input", "capacitance": 0.00224,
                  "charge_capacitance": {"rise": 0.00231, "fall": 0.00217},
                  "rise_capacitance": 0.00198, "fall_capacitance": 0.00162,
                  "matched": [{"driver": "sky130_fd_sc_hd__inv_2 A", "side": {}, "edge": "rise", "copies": 1,
                               "slew": 0.005, "delay": 0.0256, "error": 0.0021, "share": 1.07},
                              {"driver": "sky130_fd_sc_hd__nand2_1 A (B=1)", "side": {}, "edge": "fall", "copies": 16,
                               "slew": 1.5, "delay": 0.0422, "error": -0.0007, "share": -0.33}]},
            "Y": {"direction": "output", "function": "!A", "max_capacitance": 0.05,
                  "solved_range": {"total": 0.6, "resistance": 2000.0, "near": 0.0005},
                  "holding": [holding(1), holding(0)]},
        },
        "leakage": [{"when": "!A", "power": 0.0034}, {"when": "A", "power": 0.0085}],
        "pairs": [{
            "input": "A", "output": "Y", "timing_sense": "negative_unate",
            "slews": SLEWS, "loads": LOADS, "history": [],
            "arcs": [arc("rise", "fall"), arc("fall", "rise")],
        }],
    }


def text(document):
    return json.dumps(document, indent=1) + "\n"


def broken():
    """The small case spoiled in one way each, for the reader's error paths."""
    wrong_format = small() | {"format": "numthreshwave-mvtm 0"}

    short_crossings = small()
    short_crossings["pairs"][0]["arcs"][1]["crossings"].pop()

    short_energy = small()
    short_energy["pairs"][0]["arcs"][1]["energy"].pop()

    unknown_unit = small()
    unknown_unit["units"]["time"] = "us"

    no_range = small()
    del no_range["pins"]["Y"]["solved_range"]

    no_max_capacitance = small()
    del no_max_capacitance["pins"]["Y"]["max_capacitance"]

    negative_range = small()
    negative_range["pins"]["Y"]["solved_range"]["resistance"] = -2000.0

    no_output_capacitance = small()
    del no_output_capacitance["pairs"][0]["arcs"][1]["output_capacitance"]

    zero_output_capacitance = small()
    zero_output_capacitance["pairs"][0]["arcs"][0]["output_capacitance"]["value"] = 0.0

    negative_output_capacitance = small()
    negative_output_capacitance["pairs"][0]["arcs"][1]["output_capacitance"]["value"] = -0.0017

    former_format = small() | {"format": "numthreshwave-mvtm 6"}

    no_holding = small()
    del no_holding["pins"]["Y"]["holding"]

    no_band = small()
    del no_band["pairs"][0]["arcs"][0]["starting_band"]

    short_holding = small()
    short_holding["pins"]["Y"]["holding"][0]["volts"].pop()

    one_edge_matched = small()
    one_edge_matched["pins"]["A"]["matched"].pop()

    garbled_matched = small()
    garbled_matched["pins"]["A"]["matched"][0]["delay"] = "slow"

    driverless_matched = small()
    del driverless_matched["pins"]["A"]["matched"][1]["driver"]

    # cut inside the first pair, after the generator line
    whole = text(small())
    garbled = whole[:whole.index('"pairs"') + 40]

    return {
        "tables_wrong_format.mvtm.json": text(wrong_format),
        "tables_short_crossings.mvtm.json": text(short_crossings),
        "tables_short_energy.mvtm.json": text(short_energy),
        "tables_unknown_unit.mvtm.json": text(unknown_unit),
        "tables_no_range.mvtm.json": text(no_range),
        "tables_no_max_capacitance.mvtm.json": text(no_max_capacitance),
        "tables_negative_range.mvtm.json": text(negative_range),
        "tables_no_output_capacitance.mvtm.json": text(no_output_capacitance),
        "tables_zero_output_capacitance.mvtm.json": text(zero_output_capacitance),
        "tables_negative_output_capacitance.mvtm.json": text(negative_output_capacitance),
        "tables_garbled.mvtm.json": garbled,
        "tables_former_format.mvtm.json": text(former_format),
        "tables_no_holding.mvtm.json": text(no_holding),
        "tables_no_band.mvtm.json": text(no_band),
        "tables_short_holding.mvtm.json": text(short_holding),
        "tables_one_edge_matched.mvtm.json": text(one_edge_matched),
        "tables_garbled_matched.mvtm.json": text(garbled_matched),
        "tables_driverless_matched.mvtm.json": text(driverless_matched),
    }


def files():
    return {"tables_small.mvtm.json": text(small())} | broken()


def main():
    for name, content in files().items():
        (HERE / name).write_text(content)
        print(f"wrote {HERE / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
