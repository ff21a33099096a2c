# SPICE deck templates

import math
from importlib import resources
from string import Template

from . import kits


def template(name):
    return Template(resources.files(__package__).joinpath("decks", name).read_text())


def node(pin):
    return f"n_{pin.lower()}"


def instance_ports(cell):
    """Connects every port: high supplies to vdd, low ones to ground, signals to their nodes."""
    nodes = []
    for port in cell.ports:
        role = cell.supplies.get(port)
        if role is None:
            nodes.append(node(port))
        elif role in kits.HIGH_ROLES:
            nodes.append("vdd")
        else:
            nodes.append("0")
    return " ".join(nodes)


def common(cell, corner, subckt_text=None):
    kit = kits.get(cell.kit)
    return {
        "cell": cell.name,
        "models": str(kit.path(corner.models)),
        "section": corner.section,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "subckt": subckt_text if subckt_text is not None else cell.subckt.text,
        "instance_ports": instance_ports(cell),
    }


def number(value):
    """Prints a number for ngspice with enough digits to keep picoseconds and attofarads."""
    if value == 0:
        return "0"
    return f"{value:.9g}"


def param_name(pin):
    return f"v_{pin.lower()}"


def side_sources(pins, skip=None):
    lines = []
    for pin in pins:
        if pin != skip:
            lines.append(f"V{pin.lower()}_src {node(pin)} 0 dc {{{param_name(pin)}}}")
    return "\n".join(lines)


def side_params(pins, skip=None):
    return " ".join(f"{param_name(pin)}=0" for pin in pins if pin != skip)


def function_deck(cell, corner):
    """Operating points at every input vector: each output's level and the supply current."""
    control = []
    for index, vector in enumerate(cell.vectors()):
        for pin, value in vector.items():
            control.append(f"alterparam {param_name(pin)}={number(value * corner.vdd)}")
        control.append("reset")
        control.append("op")
        for output in cell.outputs:
            control.append(f"let k{index}_{output.lower()} = v({node(output)})")
            control.append(f"print k{index}_{output.lower()}")
        control.append(f"let k{index}_idd = i(vdd_src)")
        control.append(f"print k{index}_idd")
        for pin in cell.inputs:
            control.append(f"let k{index}_i{pin.lower()} = i(v{pin.lower()}_src)")
            control.append(f"print k{index}_i{pin.lower()}")
    fields = common(cell, corner)
    fields.update(
        input_params=side_params(cell.inputs),
        input_sources=side_sources(cell.inputs),
        control="\n".join(control),
    )
    expect = [f"k{index}_{output.lower()}" for index, _ in enumerate(cell.vectors()) for output in cell.outputs]
    expect += [f"k{index}_idd" for index, _ in enumerate(cell.vectors())]
    expect += [f"k{index}_i{pin.lower()}" for index, _ in enumerate(cell.vectors()) for pin in cell.inputs]
    return template("function.sp").substitute(fields), expect


def threshold_voltage(share, edge, vdd):
    """Turns a share of the swing, counted from the starting rail, into volts."""
    return share * vdd if edge == "rise" else (1.0 - share) * vdd


def first_guess(ramp, load, drive, tail_factor):
    """Stop time and largest step for the first load of a slew, from the arc's estimated drive (seconds per farad)."""
    transition = drive * load
    tau = transition / math.log(4.0)
    stop = ramp + tail_factor / 5.0 * (1.3 * math.log(1000.0) * tau + 100e-12)
    tmax = min(ramp, max(2e-12, transition)) / 50
    return stop, tmax


def transition_control(cell, corner, plan, points, shares, start, tail_factor, drive=20e3):
    """Writes one tran per point, each with its own largest step and stop time.

    plan: the arcs of one pin pair; points: per arc, a list of (slew, load, ramp).
    Each point's stop comes from the previous load's crossings at the same slew.
    """
    vdd = corner.vdd
    last = len(shares) - 1
    low = shares.index(0.2) if 0.2 in shares else 0
    high = shares.index(0.8) if 0.8 in shares else last
    near = min(range(len(shares)), key=lambda i: abs(shares[i] - 0.9))
    control, expect, names = [], [], []
    index = 0
    for arc_number, (arc, threshold_in) in enumerate(plan):
        previous = None
        for slew, load, ramp in points[arc_number]:
            name = f"m{index}"
            names.append((arc_number, slew, load, name))
            first = previous is None or previous[0] != slew
            if first:
                # first load of a slew: a generous stop and a fine step
                stop, tmax = first_guess(ramp, load, drive, tail_factor)
                stop += start
                control.append(f"set stopv = {number(stop)}")
                control.append(f"set tmaxv = {number(tmax)}")
            else:
                # later loads: stop and step from the previous point at this slew
                prev_name, prev_load = previous[1], previous[2]
                scale = load / prev_load
                control += [
                    f"let nx_tau = ({prev_name}_v{last} - {prev_name}_v{near}) / {number(math.log((1 - shares[near]) / (1 - shares[last])))}",
                    f"let nx_late = {prev_name}_v{last} - {number(start + ramp)}",
                    "let nx_late = (nx_late + abs(nx_late)) / 2",
                    f"let nx_stop = {number(start + ramp + 20e-12)} + {number(scale * 1.2)} * (nx_late + {number(tail_factor)} * nx_tau)",
                    'set stopv = "$&nx_stop"',
                    f"let nx_tr = abs({prev_name}_v{high} - {prev_name}_v{low})",
                    f"let nx_max = ({number(ramp)} + nx_tr - abs({number(ramp)} - nx_tr)) / 100",
                    'set tmaxv = "$&nx_max"',
                ]
            v0, v1 = (0.0, vdd) if arc.input_edge == "rise" else (vdd, 0.0)
            control.append(f"alterparam ramp={number(ramp)}")
            control.append(f"alterparam cl={number(load)}")
            control.append(f"alterparam v0={number(v0)}")
            control.append(f"alterparam v1={number(v1)}")
            for pin, value in sorted(arc.side.items()):
                control.append(f"alterparam {param_name(pin)}={number(value * vdd)}")
            control.append("reset")
            control.append("tran $tmaxv $stopv 0 $tmaxv")
            out_dir = "rise" if arc.output_edge == "rise" else "fall"
            control.append(f"meas tran {name}_tin when v({node(arc.input)})={number(threshold_in)} {arc.input_edge}=1")
            for number_v, share in enumerate(shares):
                volts = threshold_voltage(share, arc.output_edge, vdd)
                control.append(f"meas tran {name}_v{number_v} when v({node(arc.output)})={number(volts)} {out_dir}=1")
            control.append(f"meas tran {name}_q integ i(vdd_src)")
            control.append(f"meas tran {name}_qin integ i(vin_src)")
            control.append(f"let {name}_vb = v({node(arc.output)})[0]")
            control.append(f"let {name}_ve = v({node(arc.output)})[length(v({node(arc.output)})) - 1]")
            control.append(f"let {name}_te = time[length(time) - 1]")
            control.append(f"print {name}_vb {name}_ve {name}_te")
            expect += [f"{name}_tin", f"{name}_q", f"{name}_qin", f"{name}_vb", f"{name}_ve", f"{name}_te"]
            expect += [f"{name}_v{i}" for i in range(len(shares))]
            previous = (slew, name, load)
            index += 1
    return "\n".join(control), expect, names


def transition_deck(cell, corner, pair, plan, points, shares, start, tail_factor, drive=20e3):
    arc = plan[0][0]
    control, expect, names = transition_control(cell, corner, plan, points, shares, start, tail_factor, drive)
    fields = common(cell, corner)
    fields.update(
        pair=pair,
        start=number(start),
        switching=node(arc.input),
        output=node(arc.output),
        input_params=side_params(cell.inputs, skip=arc.input),
        input_sources=side_sources(cell.inputs, skip=arc.input),
        control=control,
    )
    return template("arc.sp").substitute(fields), expect, names
