# OpenSTA as a peer

import re
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from . import drive, grid, kits, metrics, opensta, results, spef, spice, sweep, tables
from .grid import ANY
from .opensta import CALCULATORS
from .results import LABEL, OK

# calculators left out, with the reason measured on sky130 nand2_1 and xor2_1 with the written Liberty
LEFT_OUT = {
    "prima": "gave exactly dmp_ceff_elmore's gate delay, slew and wire delay on the NLDM tables written here",
    "ccs_ceff": "needs CCS tables, which the project does not write; on NLDM tables it gave dmp_ceff_elmore's "
                "gate delay and wire delay, and a slew at the driver pin within 0.06 ps of it",
}
METHODS = ("mvtm", "current", "ceff")
FIGURES = metrics.FIGURES
STA_FIGURES = ("gate_delay", "near_end_slew", "wire_delay", "table_slew", "own_slew", "far_end_slew")
COLUMNS = (["kit", "cell", "arc", "when", "net", "origin", "slew_ps", "load", "total_ff", "status"]
           + [f"{method}_{figure}_ps" for method in (*METHODS, "ngspice") for figure in FIGURES]
           + [f"{calculator}_{figure}_ps" for calculator in CALCULATORS for figure in STA_FIGURES]
           + [f"{calculator}_ceff_ff" for calculator in CALCULATORS]
           + ["slew_group"])
NAMES = {"dmp_ceff_elmore": "elmore", "dmp_ceff_two_pole": "two pole", "arnoldi": "arnoldi", "lumped_cap": "lumped"}
FIGURE_NAMES = {"gate_delay": "gate delay", "near_end_slew": "slew at the driver pin", "wire_delay": "wire delay"}

# the cell that drives a stand-alone net file in its read-back, with pins A, B and Y in both kits
READBACK_CELL = "nand2_1"

# share of a slew by which a larger slew of another group shows OpenSTA's merging
MERGE_SHARE = 1e-4


class PeerError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def out_folder():
    return spice.BUILD / "sta-peer"


@dataclass
class Net:
    name: str
    path: Path
    load: object
    slew: float
    origin: str
    spef: object


@dataclass
class Instance:
    name: str
    cell: str
    input: str
    output: str
    side: dict
    inputs: tuple
    net: Net
    arcs: list

    def port(self, pin):
        return f"{self.name}_{pin}"


def read_nets(paths):
    """Reads the net files; two nets of the same load and slew would be one point of the sweep, so they fail."""
    if not paths:
        raise PeerError("no net files given")
    nets, seen = [], {}
    for path in paths:
        path = Path(path)
        try:
            parsed, load, slew = spef.read_net_file(path)
        except spef.SpefError as error:
            raise PeerError(str(error)) from None
        key = (round(slew * 1e15), load.text)
        if key in seen:
            raise PeerError(f"{path} has the load and slew of {seen[key]}")
        seen[key] = path
        name = path.name[:-len(".spef")] if path.name.endswith(".spef") else path.name
        nets.append(Net(name, path, load, slew, parsed.notes.get("origin", ""), parsed))
    return nets


def instances_for(cell_tables, nets, first=0):
    """Gives one driver instance per pin pair, side state and net, with the arcs that it times."""
    inputs = tuple(pin for pin, entry in cell_tables.pins.items() if entry.get("direction") == "input")
    found = []
    for pair in cell_tables.pairs:
        states = []
        for table in pair.arcs:
            if table.side not in states:
                states.append(table.side)
        for side in states:
            arcs = [table for table in pair.arcs if table.side == side]
            for net in nets:
                found.append(Instance(f"d{first + len(found)}", cell_tables.cell, pair.input, pair.output,
                                      dict(side), inputs, net, arcs))
    return found


def verilog(top, instances, outputs_of):
    """Writes a netlist with every driver's inputs and output on ports of their own."""
    ports, body = [], []
    for instance in instances:
        pins = [f".{pin}({instance.port(pin)})" for pin in instance.inputs]
        pins += [f".{pin}({instance.port(pin)})" for pin in outputs_of[instance.cell]]
        body.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
        ports += [("input", instance.port(pin)) for pin in instance.inputs]
        ports += [("output", instance.port(pin)) for pin in outputs_of[instance.cell]]
    lines = [f"module {top} ({', '.join(name for _kind, name in ports)});"]
    lines += [f"  {kind} {name};" for kind, name in ports]
    return "\n".join(lines + body + ["endmodule"]) + "\n"


def design_spef(top, instances, outputs_of):
    """Gives one SPEF of every instance: its input nets, and its own net file's output net renamed."""
    ports, nets = {}, {}
    for instance in instances:
        for pin in instance.inputs:
            port = instance.port(pin)
            ports[port] = "I"
            nets[port] = spef.input_net(port, f"{instance.name}:{pin}")
        for pin in outputs_of[instance.cell]:
            port = instance.port(pin)
            ports[port] = "O"
            if pin == instance.output:
                source = instance.net.spef.nets[spef.OUTPUT_PORT]
                nodes = {f"{spef.DRIVER}:{spef.DRIVER_OUTPUT}": f"{instance.name}:{pin}", spef.OUTPUT_PORT: port}
                nets[port] = spef.rename(source, port, nodes)
            else:
                nets[port] = spef.link_net(port, f"{instance.name}:{pin}", port)
    return spef.Spef(top, ports, nets)


def settings_for(calculator, liberty_files, instances, folder):
    """Gives the Tcl settings of one run: the ramp on each switching input, the side states and the reports."""
    input_slews, holds, arcs, paths = [], [], [], []
    for instance in instances:
        # give held inputs the same transition, so that OpenSTA's slew merging sees every arc at one slew
        for pin in instance.inputs:
            input_slews += [instance.port(pin), instance.net.slew / opensta.TIME]
            if pin in instance.side:
                holds += [instance.port(pin), instance.side[pin]]
            elif pin != instance.input:
                raise PeerError(f"{instance.cell} input {pin} is neither the arc's input nor held by its side state")
        for pin in instance.inputs:
            arcs += [instance.name, pin, instance.output]
        for table in instance.arcs:
            paths += [instance.port(instance.input), instance.port(instance.output), table.output_edge]
    return {"calculator": calculator, "liberty_files": [str(Path(path).resolve()) for path in liberty_files],
            "netlist": str((folder / "peer.v").resolve()), "top": "peer",
            "spef_file": str((folder / "peer.spef").resolve()),
            "input_slews": input_slews, "holds": holds, "arcs": arcs, "paths": paths}


def sta_run(kit_name, calculator, instances, liberty_files, outputs_of, folder):
    """Times every instance under one calculator in a fresh OpenSTA; gives the figures of each instance and edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "peer.v").write_text(verilog("peer", instances, outputs_of))
    spef.write(design_spef("peer", instances, outputs_of), folder / "peer.spef")
    try:
        text = opensta.run(settings_for(calculator, liberty_files, instances, folder), folder)
    except opensta.StaError as error:
        raise opensta.StaError(f"{kit_name} {calculator}: {error}{named(instances, str(error))}") from None
    return read_run(text, instances, calculator, folder / "sta.out")


def named(instances, message):
    """Names the cell, arc and net of the first driver instance that a message of OpenSTA mentions."""
    by_name = {instance.name: instance for instance in instances}
    for found in re.findall(r"\b(d\d+)(?=[/_:\s.,)]|$)", message):
        if found in by_name:
            instance = by_name[found]
            return (f" (instance {found}: {instance.cell} {instance.input} to {instance.output}, "
                    f"{drive.state_text(instance.side)}, net {instance.net.path})")
    return ""


def read_run(text, instances, calculator, where):
    """Reads one run's sections into figures by (instance, output edge)."""
    by_name = {instance.name: instance for instance in instances}
    parts = opensta.sections(text, where)
    kinds = [kind for kind, _words, _lines, _number in parts]
    if kinds.count("annotation") != 1:
        raise opensta.StaError(f"{where}: {kinds.count('annotation')} annotation sections, not one")
    groups, figures = {}, {}
    for kind, words, lines, number in parts:
        here = f"{where} (section at line {number})"
        if kind == "annotation":
            opensta.parse_annotation(lines, here)
        elif kind == "dcalc":
            groups[(words[0], words[1])] = opensta.parse_dcalc(lines, here)
        elif kind == "path":
            instance = by_name.get(words[0].split("_", 1)[0])
            if instance is None:
                raise opensta.StaError(f"{here}: a path from unknown port {words[0]}")
            points = opensta.parse_path(lines, here)
            figures[(instance.name, words[2])] = path_figures(instance, words[2], points, here)
        elif kind != "end":
            raise opensta.StaError(f"{here}: unknown section {kind}")

    # join each path with its arc's group
    for instance in instances:
        where_ = f"{where}: {instance.cell} {instance.name} {instance.input} to {instance.output} " \
                 f"({drive.state_text(instance.side)}, {instance.net.name})"
        missing = [pin for pin in instance.inputs if (instance.name, pin) not in groups]
        if missing:
            raise opensta.StaError(f"{where_}: no report_dcalc section from {', '.join(missing)}")
        own = opensta.enabled_group(groups[(instance.name, instance.input)], where_)
        for table in instance.arcs:
            key = (instance.name, table.output_edge)
            if key not in figures:
                raise opensta.StaError(f"{where_}: no path to the {table.output_edge} output")
            found = figures[key]
            arc = own.arcs.get((table.input_edge, table.output_edge))
            if arc is None or found["input_edge"] != table.input_edge:
                raise opensta.StaError(f"{where_}: the path's input edge {found['input_edge']} is not the arc's "
                                       f"{table.input_edge}, or the group has no such arc")
            found["table_slew"] = arc["Slew"]
            found["own_slew"] = arc.get("Driver waveform slew", arc["Slew"])
            found["ceff"] = arc.get("ceff")

            # check the arc's delay where report_dcalc gives the calculator's own
            if calculator != "arnoldi" and abs(arc["Delay"] - found["gate_delay"]) > 1e-15:
                raise opensta.StaError(f"{where_}: report_dcalc's delay {arc['Delay'] * 1e12:.6g} ps is not the "
                                       f"path's {found['gate_delay'] * 1e12:.6g} ps")

            # name the group whose slew OpenSTA put on the pin where it is not the arc's own
            found["slew_group"] = "own"
            if found["near_end_slew"] > found["own_slew"] * (1 + MERGE_SHARE):
                found["slew_group"] = largest_group(instance, groups, table.output_edge)
    return figures


def largest_group(instance, groups, output_edge):
    """Names the timing group, of any input pin, with the largest slew of one output edge."""
    best, name = None, "none of the groups"
    for pin in instance.inputs:
        for group in groups[(instance.name, pin)]:
            for (_input_edge, edge), values in group.arcs.items():
                slew = values.get("Driver waveform slew", values["Slew"])
                if edge == output_edge and (best is None or slew > best):
                    held = " (held)" if pin != instance.input else ""
                    best, name = slew, f"{pin}{held} {group.when and 'when ' + group.when or 'no when'}"
    return name


def path_figures(instance, edge, points, where):
    """Takes the gate delay and slew at the driver pin and the wire delay to the port from one path."""
    start, pin, port = points[0], points[-2], points[-1]
    if start.pin != instance.port(instance.input) or start.arrival != 0.0:
        raise opensta.StaError(f"{where}: the path starts at {start.pin} at {start.arrival}, not at "
                               f"{instance.port(instance.input)} at 0")
    if pin.pin != f"{instance.name}/{instance.output}" or port.pin != instance.port(instance.output):
        raise opensta.StaError(f"{where}: the path ends {pin.pin}, {port.pin}, not at the driver pin and its port")
    if port.edge != edge or pin.edge != edge:
        raise opensta.StaError(f"{where}: a {port.edge} output on a path asked for {edge}")
    return {"input_edge": start.edge, "gate_delay": pin.delay, "near_end_slew": pin.slew, "wire_delay": port.delay,
            "far_end_slew": port.slew}


def readback(net_path, kit_name, liberty_file, folder):
    """Reads one net file back into OpenSTA with the kit's nand2_1 as its driver u1; a warning or an unannotated
    net fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = kits.get(kit_name).cell_name(READBACK_CELL)
    inputs = ", ".join(f".{pin}({pin.lower()})" for pin in spef.DRIVER_INPUTS)
    ports = [pin.lower() for pin in spef.DRIVER_INPUTS] + [spef.OUTPUT_PORT]
    (folder / "net.v").write_text(
        f"module net ({', '.join(ports)});\n"
        + "".join(f"  input {pin.lower()};\n" for pin in spef.DRIVER_INPUTS)
        + f"  output {spef.OUTPUT_PORT};\n"
        + f"  {cell} {spef.DRIVER} ({inputs}, .{spef.DRIVER_OUTPUT}({spef.OUTPUT_PORT}));\nendmodule\n")
    settings = {"liberty_files": [str(Path(liberty_file).resolve())], "netlist": str((folder / "net.v").resolve()),
                "top": "net", "spef_file": str(Path(net_path).resolve())}
    name = Path(net_path).name.split(".")[0]
    try:
        text = opensta.run(settings, folder, name, "readback.tcl")
        parts = opensta.sections(text, folder / f"{name}.out")
        if [part[0] for part in parts] != ["annotation", "end"]:
            raise opensta.StaError(f"{folder / name}.out: the read-back gave no annotation section")
        return opensta.parse_annotation(parts[0][2], folder / f"{name}.out")
    except opensta.StaError as error:
        raise PeerError(f"{net_path} on {kit_name} {cell}: the read-back fails: {error}") from None


def point_rows(kit_name, cell_tables, table_path, instances, swept_rows, jobs_pool):
    """Submits the sweep's solve of one cell's arcs on every net; gives the future."""
    nets = {instance.net.name: instance.net for instance in instances}
    rows = [grid.GridRow(ANY, ANY, ANY, net.slew, net.load, net.name, str(net.path)) for net in nets.values()]
    return jobs_pool.submit_call(sweep.sweep_cell, kit_name, cell_tables.cell, table_path, rows, swept_rows)


def run(net_paths, kit_names, cell_names=None, folder=None, out=None, jobs=None, commit="", sweep_grids=None,
        report_path=None):
    """Times every arc of the cells on every net by OpenSTA under each calculator and by the drive methods.
    The sweep's grid files, where given, let ngspice points that the sweep has run come from the cache."""
    started = time.time()
    folder = Path(folder or drive.tables_folder())
    out = Path(out or out_folder())
    nets = read_nets(net_paths)
    swept_rows = [row for path in sweep_grids or () for row in grid.read_grid(path)]
    log(f"sta-peer: {len(nets)} nets, kits {', '.join(kit_names)}, tables from {folder}")

    # lay out one design per kit
    designs = {}
    for kit_name in kit_names:
        paths = sweep.table_paths(folder, kit_name, cell_names)
        instances, outputs_of, liberty_files, loaded = [], {}, [], {}
        for name, path in paths.items():
            cell_tables = tables.load(path)
            loaded[name] = (cell_tables, path)
            outputs_of[name] = tuple(pin for pin, entry in cell_tables.pins.items() if entry.get("direction") == "output")
            lib = path.with_name(f"{name}.lib")
            if not lib.is_file():
                raise PeerError(f"no Liberty file {lib} beside {path}")
            liberty_files.append(lib)
            instances += instances_for(cell_tables, nets, len(instances))
        designs[kit_name] = (instances, outputs_of, liberty_files, loaded)

        # read every net file back with the kit's written nand2_1
        lib = Path(folder) / kit_name / f"{kits.get(kit_name).cell_name(READBACK_CELL)}.lib"
        if not lib.is_file():
            raise PeerError(f"no Liberty file {lib} for the read-back of the net files")
        for net in nets:
            readback(net.path, kit_name, lib, out / kit_name / "readback")
        log(f"sta-peer: {kit_name}: OpenSTA read {len(nets)} net files back with no warning, every net annotated")
        log(f"sta-peer: {kit_name}: {len(paths)} cells, {len(instances)} driver instances, "
            f"{sum(len(instance.arcs) for instance in instances)} points")

    # solve the points by the drive methods and ngspice while OpenSTA runs
    sta = {}
    with spice.Pool(jobs) as pool:
        futures = {(kit_name, name): point_rows(kit_name, cell_tables, path,
                                                [i for i in designs[kit_name][0] if i.cell == name], swept_rows, pool)
                   for kit_name in kit_names for name, (cell_tables, path) in designs[kit_name][3].items()}
        for kit_name in kit_names:
            instances, outputs_of, liberty_files, _loaded = designs[kit_name]
            for calculator in CALCULATORS:
                clock = time.time()
                sta[(kit_name, calculator)] = sta_run(kit_name, calculator, instances, liberty_files, outputs_of,
                                                      out / kit_name / calculator)
                log(f"sta-peer: {kit_name} {calculator}: one OpenSTA process, {len(instances)} instances, "
                    f"{time.time() - clock:.1f} s")
        swept, stats = {}, {}
        for (kit_name, name), future in futures.items():
            records, cell_stats = future.result()
            spice.merge_stats(stats, cell_stats)
            for record in records:
                swept[(kit_name, name, record["arc"], record["when"], record["origin"])] = record
            log(f"sta-peer: {kit_name} {name}: {len(records)} points solved, {cell_stats.get('blocks', 0)} ngspice "
                f"blocks sent, {cell_stats.get('cached_blocks', 0)} from the cache")

    # join OpenSTA with the drive methods at every point
    records = []
    for kit_name in kit_names:
        instances = designs[kit_name][0]
        for instance in instances:
            for table in instance.arcs:
                key = (kit_name, instance.cell, table.name, drive.state_text(table.side), instance.net.name)
                point = swept.get(key)
                where = f"{instance.net.path}: {kit_name} {instance.cell} {table.name} ({key[3]})"
                if point is None:
                    raise PeerError(f"{where}: the sweep gave no point")
                if point["status"] != OK:
                    raise PeerError(f"{where}: {point['status']}")
                records.append(record_of(kit_name, instance, table, point, sta))
    results.write_results(records, out / "results.csv", COLUMNS)
    records = read_results(out / "results.csv")
    seconds = time.time() - started
    run_text = (f"Run: `numthreshwave sta-peer --net {' '.join(str(net.path) for net in nets)} --kits "
                f"{','.join(kit_names)}" + (f" --cells {','.join(cell_names)}" if cell_names else "")
                + f"` at commit {commit or 'unknown'}, {seconds:.0f} s, {len(kit_names) * len(CALCULATORS)} OpenSTA "
                f"timing processes and {len(kit_names) * len(nets)} read-back processes, {stats.get('blocks', 0)} ngspice blocks sent and {stats.get('cached_blocks', 0)} taken "
                f"from the cache. Tables: {'; '.join(sweep.tables_run(folder, kit_name) for kit_name in kit_names)}.")
    (out / "summary.md").write_text(summary(records, run_text))
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(summary(records, run_text, every=False))
        log(f"sta-peer: wrote {report_path}")
    log(f"sta-peer: wrote {out / 'results.csv'} and {out / 'summary.md'}, {len(records)} points")
    return records, run_text


def record_of(kit_name, instance, table, point, sta):
    record = {name: "" for name in COLUMNS}
    record.update(kit=kit_name, cell=instance.cell, arc=table.name, when=point["when"], net=instance.net.name,
                  origin=instance.net.origin, slew_ps=point["slew_ps"], load=point["load"], total_ff=point["total_ff"],
                  status=OK)
    for method in (*METHODS, "ngspice"):
        for figure in FIGURES:
            record[f"{method}_{figure}_ps"] = point[f"{method}_{figure}_ps"]
    for calculator in CALCULATORS:
        found = sta[(kit_name, calculator)][(instance.name, table.output_edge)]
        for figure in STA_FIGURES:
            record[f"{calculator}_{figure}_ps"] = sweep.number(found[figure] * 1e12)
        record[f"{calculator}_ceff_ff"] = sweep.number(found["ceff"] * 1e15) if found["ceff"] is not None else ""
        if calculator == CALCULATORS[0]:
            record["slew_group"] = found["slew_group"]
    return record


def read_results(path):
    """Reads sta-peer's results file back; Ceff alone may be empty, under a calculator that prints none."""
    records = []
    for number_, record in results.read_rows(path, COLUMNS, PeerError, "sta-peer's results"):
        for name in COLUMNS:
            if name.endswith("_ceff_ff") and record[name] == "":
                record[name] = None
            elif name.endswith(("_ps", "_ff")):
                record[name] = results.finite(record[name], f"{path} line {number_}", name, PeerError)
        records.append(record)
    return records


def errors(records, source, figure):
    """Gives each point's error against ngspice in ps and in percent."""
    found = []
    for record in records:
        reference = record[f"ngspice_{figure}_ps"]
        value = record[f"{source}_{figure}_ps"]
        percent = 100.0 * (value - reference) / reference if reference else float("inf")
        found.append((value - reference, percent, record))
    return found


def worst(found):
    """Gives the error of largest size in ps; of two of equal size the first."""
    return max(found, key=lambda item: abs(item[0]))


def stat_cells(found):
    worst_ps = worst(found)
    worst_pct = worst([(item[1], item[0], item[2]) for item in found])
    return (f"{worst_ps[0]:+.2f} ps ({worst_ps[1]:+.1f} %)", f"{statistics.median(abs(item[0]) for item in found):.2f} ps",
            f"{worst_pct[0]:+.1f} % ({worst_pct[1]:+.2f} ps)", f"{statistics.median(abs(item[1]) for item in found):.1f} %")


def summary(records, run_text, every=True):
    """Writes the summary: worst and median errors by kit and source, the slews taken from another group, and with
    every, each point and each such slew."""
    lines = ["# OpenSTA beside the drive methods", "", run_text, "",
             "Each error is taken against ngspice at the same point, over the same points for every source. OpenSTA's "
             "gate delay is the delay of the driver pin in `report_checks`, its slew the slew that it puts on the "
             "driver pin, and its wire delay the delay from the driver pin to the output port. That slew is the "
             "transition of OpenSTA's own ramp, and it is the largest over every timing group into the output pin, "
             "the held side input's included, whatever side state `set_case_analysis` holds. The near-end slew of "
             "MVTM, the current source, Ceff and ngspice is the time between the waveform's two slew-threshold "
             "crossings. `arnoldi` prints the table value at the total capacitance as its `report_dcalc` delay, not "
             "the delay that it times with. `lumped_cap` gives no wire delay. Nothing here is gated.", "",
             "Not run: " + "; ".join(f"`{name}` {reason}" for name, reason in LEFT_OUT.items()) + ".", ""]
    sources = [(calculator, f"OpenSTA {calculator}") for calculator in CALCULATORS] + \
              [(method, LABEL[method]) for method in METHODS]
    for kit_name in dict.fromkeys(record["kit"] for record in records):
        chosen = [record for record in records if record["kit"] == kit_name]
        cells_ = ", ".join(dict.fromkeys(record["cell"] for record in chosen))
        nets = len({record["net"] for record in chosen})
        lines += [f"## {kit_name}", "", f"{len(chosen)} points: {cells_}, every arc and side state, on {nets} nets.", ""]
        for figure in FIGURES:
            lines += [f"### {FIGURE_NAMES[figure].capitalize()}", "",
                      "| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |",
                      "|---|---|---|---|---|"]
            for source, label in sources:
                lines.append(f"| {label} | " + " | ".join(stat_cells(errors(chosen, source, figure))) + " |")
            lines.append("")
        lines += merged_lines(chosen, every)
    if every:
        lines += ["## Every point", "", point_table(records)]
    return "\n".join(lines) + "\n"


def merged_lines(records, every):
    """Lists the points whose slew at the driver pin OpenSTA took from another group, or counts them by arc."""
    merged = [record for record in records if record["slew_group"] != "own"]
    lines = ["### Slews from another group", ""]
    if not merged:
        return lines + ["At every point OpenSTA's slew at the driver pin is the arc's own group's.", ""]
    if every:
        lines += ["| cell | arc | side state | net | OpenSTA slew (ps) | own group (ps) | from | ngspice (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for record in merged:
            lines.append(f"| {record['cell']} | {record['arc']} | {record['when']} | {record['net']} | "
                         f"{record['dmp_ceff_elmore_near_end_slew_ps']:.2f} | {record['dmp_ceff_elmore_own_slew_ps']:.2f} | "
                         f"{record['slew_group']} | {record['ngspice_near_end_slew_ps']:.2f} |")
        return lines + [""]
    lines += [f"{len(merged)} of {len(records)} points under `dmp_ceff_elmore`. By arc, with the point where the "
              "taken slew lies furthest above the arc's own:", "",
              "| cell | arc | side state | points | from | net | OpenSTA slew (ps) | own group (ps) | ngspice (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    arcs = {}
    for record in merged:
        arcs.setdefault((record["cell"], record["arc"], record["when"]), []).append(record)
    for (cell, arc, when), found in arcs.items():
        top = max(found, key=lambda item: item["dmp_ceff_elmore_near_end_slew_ps"] - item["dmp_ceff_elmore_own_slew_ps"])
        lines.append(f"| {cell} | {arc} | {when} | {len(found)} | {top['slew_group']} | {top['net']} | "
                     f"{top['dmp_ceff_elmore_near_end_slew_ps']:.2f} | {top['dmp_ceff_elmore_own_slew_ps']:.2f} | "
                     f"{top['ngspice_near_end_slew_ps']:.2f} |")
    return lines + [""]


def point_lines(record):
    """Gives the three figure lines of one point: each source's value and its error against ngspice."""
    lines = []
    for figure in FIGURES:
        reference = record[f"ngspice_{figure}_ps"]
        parts = [f"ngspice {reference:.2f}"]
        for source in (*METHODS, *CALCULATORS):
            value = record[f"{source}_{figure}_ps"]
            label = LABEL.get(source, NAMES.get(source, source))
            parts.append(f"{label} {value:.2f} ({value - reference:+.2f})")
        lines.append(f"{FIGURE_NAMES[figure]}: " + ", ".join(parts))
    return lines


def point_table(records):
    head = ("| kit | cell | arc | side state | net | slew (ps) | figure | ngspice (ps) | "
            + " | ".join(LABEL[method] for method in METHODS) + " | "
            + " | ".join(f"OpenSTA {NAMES[calculator]}" for calculator in CALCULATORS) + " | slew group |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for record in records:
        for figure in FIGURES:
            reference = record[f"ngspice_{figure}_ps"]
            values = [record[f"{source}_{figure}_ps"] for source in (*METHODS, *CALCULATORS)]
            lines.append(f"| {record['kit']} | {record['cell']} | {record['arc']} | {record['when']} | {record['net']} | "
                         f"{record['slew_ps']:g} | {FIGURE_NAMES[figure]} | {reference:.2f} | "
                         + " | ".join(f"{value:.2f} ({value - reference:+.2f})" for value in values)
                         + f" | {record['slew_group'] if figure == 'near_end_slew' else ''} |")
    return "\n".join(lines)
