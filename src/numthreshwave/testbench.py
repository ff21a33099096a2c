# Cell testbench setup

from dataclasses import dataclass

from . import cells as cellmod
from . import decks, kits, spice

LAST_SHARE = 0.98


def shares_every(step):
    """Gives the V thresholds: every multiple of step short of 0.98, then 0.98."""
    if not 0.005 <= step <= 0.1:
        raise ValueError(f"a threshold step of {step:g} lies outside 0.005 to 0.1 of the swing")
    count = int(round(LAST_SHARE / step + 0.5))
    return [share for share in (round(step * i, 4) for i in range(1, count + 1)) if share < LAST_SHARE] + [LAST_SHARE]


SHARES = shares_every(0.05)
RAMP_START = 20e-12


class SetupError(RuntimeError):
    pass


@dataclass
class Setup:
    kit: kits.Kit
    corner: kits.Corner
    header: dict

    @property
    def vdd(self):
        return self.corner.vdd

    def span(self, edge):
        lower = self.header[f"slew_lower_threshold_pct_{edge}"]
        upper = self.header[f"slew_upper_threshold_pct_{edge}"]
        return (upper - lower) / 100.0

    def ramp(self, slew, edge):
        """Turns a table slew into the full rail-to-rail duration of the input ramp."""
        return slew * self.header["slew_derate_from_library"] / self.span(edge)

    def input_threshold(self, edge):
        return self.header[f"input_threshold_pct_{edge}"] / 100.0 * self.vdd

    def shares(self):
        """The table's V thresholds, with the library's output and slew thresholds among them."""
        extra = set()
        for edge in ("rise", "fall"):
            for key in ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
                pct = self.header[f"{key}_{edge}"] / 100.0
                extra.add(round(pct if edge == "rise" else 1.0 - pct, 4))
        return sorted(set(SHARES) | extra)


def setup(kit_name, corner_name="tt"):
    kit = kits.get(kit_name)
    corner = kit.corner(corner_name)
    header = kits.read_header(kit_name, corner_name)
    if abs(header["nom_voltage"] - corner.vdd) > 1e-6:
        raise SetupError(f"{kit_name}: header nom_voltage {header['nom_voltage']} V differs from the corner's {corner.vdd} V")
    return Setup(kit, corner, header)


def open_session(setup_, cell, name=None):
    """Gives the cell's ngspice session; it starts at the first block that misses the cache."""
    return spice.Session(setup_.kit.name, decks.session_circuit(cell, setup_.corner), name or cell.name)


def run_function(session, setup_, cell):
    """Finds each output's logic value and the leakage at every input vector."""
    commands, expect = decks.function_block(cell, setup_.corner)
    values = session.run(spice.Block(commands, expect, label=f"{cell.name} function"))
    truth, leakage = {}, {}
    for index, vector in enumerate(cell.vectors()):
        key = cellmod.vector_key(vector)
        row = {}
        for output in cell.outputs:
            volts = values[f"k{index}_{output.lower()}"]
            where = f"{cell.name} output {output} at {cellmod.when_text(vector) or 'no inputs'}"
            row[output] = cellmod.logic_level(volts, setup_.vdd, where)
        truth[key] = row
        # count the power of every source, the inputs' gate leakage included
        power = -values[f"k{index}_idd"] * setup_.vdd
        for pin, value in vector.items():
            power -= values[f"k{index}_i{pin.lower()}"] * value * setup_.vdd
        leakage[key] = power
    cell.truth = truth
    cell.leakage = leakage
    return truth, leakage
