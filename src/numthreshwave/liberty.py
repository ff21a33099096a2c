# NLDM Liberty writer

from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kits, tables


def _q(text):
    return f'"{text}"'


def _row(values, fmt="{:.7g}"):
    return ", ".join(fmt.format(v) for v in values)


def _table(lines, indent, name, template, index_1, index_2, grid):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{_row(index_1)}");')
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{_row(index_2)}");')
        rows = [f'"{_row(row)}"' for row in grid]
        lines.append(f"{pad}  values ( \\")
        for number, row in enumerate(rows):
            end = ", \\" if number < len(rows) - 1 else " );"
            lines.append(f"{pad}    {row}{end}")
    else:
        lines.append(f'{pad}  values ("{_row(grid)}");')
    lines.append(f"{pad}}}")


def slowest(arcs, edge):
    """At each grid point, the delay of the slowest side state and the transition of that same state."""
    chosen = [arc for arc in arcs if arc.output_edge == edge]
    if not chosen:
        return None
    delays = np.stack([arc.delay_grid() for arc in chosen])
    pick = np.argmax(delays, axis=0)
    transitions = np.stack([arc.transition_grid() for arc in chosen])
    energies = np.stack([arc.energy for arc in chosen])
    rows, cols = np.indices(pick.shape)
    return delays[pick, rows, cols], transitions[pick, rows, cols], energies[pick, rows, cols]


def sense_groups(arcs):
    """Splits a pin pair's arcs by the sense of their side state: (timing_sense, arcs) per sense, positive first.

    A pair with one sense gives one group of every arc. A side state whose own arcs have both
    senses cannot be written as a unate group and is an error.
    """
    senses = {}
    for side, members in side_states(arcs) or [({}, list(arcs))]:
        sense = cellmod.timing_sense(members)
        if sense == "non_unate":
            shown = ", ".join(f"{pin}={value}" for pin, value in sorted(side.items())) or "no side inputs"
            raise tables.TableError(f"the side state {shown} has arcs of both senses, so no unate group can hold it")
        senses.setdefault(sense, []).extend(members)
    return [(sense, senses[sense]) for sense in ("positive_unate", "negative_unate") if sense in senses]


def side_states(arcs):
    """Groups a pin pair's arcs by side state, in the order first met; empty when there is only one state."""
    states = {}
    for arc in arcs:
        states.setdefault(tuple(sorted(arc.side.items())), []).append(arc)
    if len(states) < 2:
        return []
    return [(dict(key), members) for key, members in states.items()]


def sdf_condition(side):
    """Writes a side state as an SDF condition, such as B == 1'b0."""
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in sorted(side.items()))


def library_name(cell_tables):
    return f"numthreshwave_{cell_tables.cell}_{cell_tables.corner}"


def write(cell_tables):
    """Writes one cell's Liberty library from its table file, in the kit's own units and thresholds."""
    header = cell_tables.header
    scales = {
        "time": kits.unit_scale(header["time_unit"]),
        "capacitance": header["capacitive_load_unit"][0] * kits.unit_scale(f"1{header['capacitive_load_unit'][1]}"),
        "voltage": kits.unit_scale(header["voltage_unit"]),
        "leakage": kits.unit_scale(header["leakage_power_unit"]),
    }
    energy_scale = scales["capacitance"] * scales["voltage"] ** 2
    vdd = cell_tables.vdd
    lines = []
    add = lines.append
    name = library_name(cell_tables)
    add(f"/* {cell_tables.cell} at {cell_tables.corner} ({vdd:g} V, {cell_tables.temp:g} C), "
        f"characterised in ngspice by numthreshwave */")
    add(f"library ({name}) {{")
    add('  delay_model : "table_lookup";')
    add('  technology ("cmos");')
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        add(f"  {key} : {_q(header[key])};")
    number, unit = header["capacitive_load_unit"]
    add(f"  capacitive_load_unit ({number:g}, {unit});")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        add(f"  {key} : {header[key]:g};")
    add(f"  nom_process : {header['nom_process']:g};")
    add(f"  nom_voltage : {vdd:g};")
    add(f"  nom_temperature : {cell_tables.temp:g};")
    add(f"  default_operating_conditions : {cell_tables.corner};")
    add(f"  operating_conditions ({cell_tables.corner}) {{")
    add(f"    process : {header['nom_process']:g};")
    add(f"    voltage : {vdd:g};")
    add(f"    temperature : {cell_tables.temp:g};")
    add("  }")
    for supply, role in cell_tables.supplies.items():
        level = vdd if role in kits.HIGH_ROLES else 0.0
        add(f"  voltage_map ({supply}, {level:g});")
    add('  default_max_transition : %g;' % (max(p.slews[-1] for p in cell_tables.pairs) / scales["time"]))
    add("  default_input_pin_cap : 0;")
    add("  default_output_pin_cap : 0;")
    add("  default_inout_pin_cap : 0;")
    add("  default_leakage_power_density : 0;")
    add("  default_cell_leakage_power : 0;")
    add("  default_fanout_load : 1;")

    # one template per pin pair, since refinement gives each pair its own axes
    for number_pair, pair in enumerate(cell_tables.pairs):
        template = f"delay_{pair.input}_{pair.output}"
        add(f"  lu_table_template ({template}) {{")
        add("    variable_1 : input_net_transition;")
        add("    variable_2 : total_output_net_capacitance;")
        add(f'    index_1 ("{_row(pair.slews / scales["time"])}");')
        add(f'    index_2 ("{_row(pair.loads / scales["capacitance"])}");')
        add("  }")
        add(f"  power_lut_template (energy_{pair.input}_{pair.output}) {{")
        add("    variable_1 : input_transition_time;")
        add("    variable_2 : total_output_net_capacitance;")
        add(f'    index_1 ("{_row(pair.slews / scales["time"])}");')
        add(f'    index_2 ("{_row(pair.loads / scales["capacitance"])}");')
        add("  }")

    add(f"  cell ({cell_tables.cell}) {{")
    add(f"    area : {cell_tables.area:.6g};")
    leak = [item["power"] / scales["leakage"] for item in cell_tables.leakage]
    add(f"    cell_leakage_power : {sum(leak) / len(leak):.6g};")
    for item, value in zip(cell_tables.leakage, leak):
        add("    leakage_power () {")
        add(f"      when : {_q(item['when'])};")
        add(f"      value : {value:.6g};")
        add("    }")
    for supply, role in cell_tables.supplies.items():
        add(f"    pg_pin ({supply}) {{")
        add(f"      voltage_name : {supply};")
        add(f"      pg_type : {role};")
        add("    }")
    power = next(s for s, r in cell_tables.supplies.items() if r == "primary_power")
    ground = next(s for s, r in cell_tables.supplies.items() if r == "primary_ground")

    for pin, entry in cell_tables.pins.items():
        if entry["direction"] != "input":
            continue
        rise = entry["rise_capacitance"] / scales["capacitance"]
        fall = entry["fall_capacitance"] / scales["capacitance"]
        add(f"    pin ({pin}) {{")
        add("      direction : input;")
        add(f"      related_power_pin : {power};")
        add(f"      related_ground_pin : {ground};")
        add(f"      capacitance : {entry['capacitance'] / scales['capacitance']:.6g};")
        add(f"      rise_capacitance : {rise:.6g};")
        add(f"      fall_capacitance : {fall:.6g};")
        add("    }")

    for pin, entry in cell_tables.pins.items():
        if entry["direction"] != "output":
            continue
        add(f"    pin ({pin}) {{")
        add("      direction : output;")
        add(f"      function : {_q(entry['function'])};")
        add(f"      related_power_pin : {power};")
        add(f"      related_ground_pin : {ground};")
        add(f"      max_capacitance : {entry['max_capacitance'] / scales['capacitance']:.6g};")
        for pair in cell_tables.pairs:
            if pair.output != pin:
                continue
            slews = pair.slews / scales["time"]
            loads = pair.loads / scales["capacitance"]
            template = f"delay_{pair.input}_{pair.output}"

            def timing_tables(edge, delay, transition):
                _table(lines, 8, f"cell_{edge}", template, slews, loads, delay / scales["time"])
                _table(lines, 8, f"{edge}_transition", template, slews, loads, transition / scales["time"])

            # write one unconditional group per sense, each with the slowest side state of that sense
            # at every grid point; a non_unate group would charge both input edges with the worse sense
            for sense, arcs in sense_groups(pair.arcs):
                add("      timing () {")
                add(f"        related_pin : {_q(pair.input)};")
                add(f"        timing_sense : {sense};")
                add("        timing_type : combinational;")
                for edge in ("rise", "fall"):
                    picked = slowest(arcs, edge)
                    if picked is None:
                        continue
                    delay, transition, _energy = picked
                    timing_tables(edge, delay, transition)
                add("      }")

            # add a conditional group per side state where the pair has several
            for side, arcs in side_states(pair.arcs):
                add("      timing () {")
                add(f"        related_pin : {_q(pair.input)};")
                add(f"        timing_sense : {cellmod.timing_sense(arcs)};")
                add("        timing_type : combinational;")
                add(f"        when : {_q(cellmod.when_text(side))};")
                add(f"        sdf_cond : {_q(sdf_condition(side))};")
                for arc in sorted(arcs, key=lambda arc: arc.output_edge != "rise"):
                    timing_tables(arc.output_edge, arc.delay_grid(), arc.transition_grid())
                add("      }")
        for pair in cell_tables.pairs:
            if pair.output != pin:
                continue
            slews = pair.slews / scales["time"]
            loads = pair.loads / scales["capacitance"]
            add("      internal_power () {")
            add(f"        related_pin : {_q(pair.input)};")
            for edge in ("rise", "fall"):
                picked = slowest(pair.arcs, edge)
                if picked is None:
                    continue
                _table(lines, 8, f"{edge}_power", f"energy_{pair.input}_{pair.output}", slews, loads,
                       picked[2] / energy_scale)
            add("      }")
        add("    }")
    add("  }")
    add("}")
    return "\n".join(lines) + "\n"


def write_file(table_path, out_path):
    cell_tables = tables.load(table_path)
    Path(out_path).write_text(write(cell_tables))
    return out_path
