# Playback of the table current source in ngspice

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import current, decks, drive, metrics, mvtm, spice
from .results import write_results

# Every gap between two breakpoints of the source's time axis is cut into this many pieces.
TIME_PIECES = 4
# The grid check runs the same point again on a time axis this many times finer.
GRID_CHECK = 4
# ngspice's largest step is the playback's span over this count.
STEPS = 4000
# The run goes on to this many times the solve's last judged crossing, counted from the start.
STOP_FACTOR = 2.0
# The source's voltage axis goes this share of the swing past either rail.
MARGIN = 0.1
RELTOL = 1e-5

CROSSINGS = (("near", "slew_low"), ("near", "output"), ("near", "slew_high"),
             ("far", "slew_low"), ("far", "output"), ("far", "slew_high"))
LABELS = {"slew_low": "slew low", "output": "output", "slew_high": "slew high"}
SPEC_LOAD = "pi:Cn=20f,R=500,Cf=480f"

_LIMITS = "exceeds table limits"
_NO_MODEL = "unable to find definition of model"


class PlaybackError(ValueError):
    pass


def log(message):
    print(message, flush=True)


@dataclass
class Source:
    """The table current source on a grid: amps[i][j] into the near end at volts[i] and times[j].

    Times count from the playback's start, the first threshold's crossing, which lies 'start'
    seconds after the input crossing. Volts rise along the axis for either edge.
    """
    times: np.ndarray
    volts: np.ndarray
    amps: np.ndarray
    start: float
    breakpoints: int = 0


def middles(shares):
    shares = np.asarray(shares, dtype=float)
    return (shares[:-1] + shares[1:]) / 2


def interval_currents(family, output, times):
    """Gives each threshold interval's current at its middle voltage, in shares of the swing times farads a second.

    Row k is interval k's current on the curve of the load that passes through (t, V_mid),
    T linear in V between the interval's thresholds, as the solve defines I(t, V).
    """
    grid, loads = family.grid, family.loads
    rows = []
    for k in range(len(family.driver.shares) - 1):
        column = (grid[:, k] + grid[:, k + 1]) / 2
        found = []
        for time in times:
            # clamp to the load axis as the solve does, and count the clamp
            if time < column[0]:
                family.clamps["bottom"] += 1
                load = float(loads[0])
            elif time > column[-1]:
                family.clamps["top"] += 1
                load = float(loads[-1])
            else:
                load = float(np.interp(time, column, loads))
            found.append(family.current(k, load, output))
        rows.append(found)
    return np.array(rows)


def time_axis(family, begin, end, pieces):
    """Gives the source's times: every time at which an interval's middle curve reaches an axis load, cut finer.

    Between those breakpoints each current is a smooth function of time, so the cut pieces
    carry the rest.
    """
    if not end > begin:
        raise PlaybackError(f"the playback's span from {begin:.4g} s to {end:.4g} s has no length")
    if pieces < 1:
        raise PlaybackError(f"a gap of the time axis needs one piece or more, not {pieces}")
    grid = family.grid
    points = {begin, end}
    for k in range(len(family.driver.shares) - 1):
        for time in (grid[:, k] + grid[:, k + 1]) / 2:
            if begin < time < end:
                points.add(float(time))
    points = np.array(sorted(points))
    cut = [points[:1]]
    for low, high in zip(points[:-1], points[1:]):
        cut.append(low + (high - low) * np.arange(1, pieces + 1) / pieces)
    return np.concatenate(cut), len(points)


def tabulate(table, slew, start, end, output, vdd, pieces=TIME_PIECES):
    """Tabulates the table current source of one arc and slew from the first threshold's crossing to 'end'.

    The solve reads interval k's current on the curve through each end of the interval, and
    that current jumps at every threshold; on a shielded near end a time integrator would stall
    there (design review, row M6). The source therefore holds each interval's current at the
    interval's middle voltage, linear in V between middles, continued to the first and last
    threshold, down to zero at the far rail, and held below the first threshold.
    """
    if not vdd > 0:
        raise PlaybackError(f"the supply must be above zero, not {vdd!r} V")
    output = current.check_output(output)
    family = current.Family(mvtm.Driver(table, slew), f"{table.cell} {table.name}")
    shares = np.asarray(family.driver.shares, dtype=float)
    if len(shares) < 3:
        raise PlaybackError(f"{table.cell} {table.name}: the playback needs three thresholds or more, "
                            f"not {len(shares)}")
    times, breakpoints = time_axis(family, start, end, pieces)
    inner = interval_currents(family, output, times)

    # continue the middles' line to the first and last thresholds, then to zero at the far rail
    mids = middles(shares)
    first = inner[0] + (inner[1] - inner[0]) * (shares[0] - mids[0]) / (mids[1] - mids[0])
    last = inner[-1] + (inner[-1] - inner[-2]) * (shares[-1] - mids[-1]) / (mids[-1] - mids[-2])
    beyond = -last * MARGIN / (1.0 - shares[-1])
    levels = np.concatenate([[-MARGIN, shares[0]], mids, [shares[-1], 1.0, 1.0 + MARGIN]])
    rows = np.vstack([first, first, inner, last, np.zeros(len(times)), beyond])

    # turn shares into volts and the current into amps into the near end
    rising = table.output_edge == "rise"
    volts = levels * vdd if rising else (1.0 - levels) * vdd
    amps = rows * vdd * (1.0 if rising else -1.0)
    order = np.argsort(volts)
    return Source(times - start, volts[order], amps[order], start, breakpoints)


def check_source(source):
    """Refuses a source that table2D would read wrongly: axes that do not rise, or values that are not numbers."""
    for name, axis in (("time", source.times), ("voltage", source.volts)):
        axis = np.asarray(axis, dtype=float)
        if axis.ndim != 1 or len(axis) < 2:
            raise PlaybackError(f"the source's {name} axis needs two points or more, not {axis.shape}")
        if not np.all(np.isfinite(axis)):
            raise PlaybackError(f"the source's {name} axis holds a value that is not a number")
        steps = np.diff(axis)
        if np.any(steps <= 0):
            index = int(np.argmax(steps <= 0))
            raise PlaybackError(f"the source's {name} axis does not rise at point {index + 1}: "
                                f"{axis[index]:.9g} then {axis[index + 1]:.9g}")
    amps = np.asarray(source.amps, dtype=float)
    if amps.shape != (len(source.volts), len(source.times)):
        raise PlaybackError(f"the source holds {amps.shape} currents, not one per voltage and time "
                            f"({len(source.volts)} by {len(source.times)})")
    if not np.all(np.isfinite(amps)):
        raise PlaybackError("the source holds a current that is not a number")
    if source.times[0] != 0:
        raise PlaybackError(f"the source's time axis starts at {source.times[0]:.6g} s, not at the playback's start")


def write_table(source, path):
    """Writes the source as a table2D file: x is the clock in ns, y the near end in volts, one row per voltage."""
    check_source(source)
    lines = ["* table current source: x is the time from the playback's start in ns, y the near end in V,",
             "* values in A into the near end; written by numthreshwave playback",
             "* x count, y count", str(len(source.times)), str(len(source.volts)),
             "* x values", " ".join(f"{time * 1e9:.12e}" for time in source.times),
             "* y values", " ".join(f"{volts:.12e}" for volts in source.volts),
             "* table"]
    lines += [" ".join(f"{amps:.12e}" for amps in row) for row in source.amps]
    Path(path).write_text("\n".join(lines) + "\n")


def network_lines(load, near="near"):
    """Writes the load as SPICE lines, Cn on the near end; gives the lines and the node names, far end last."""
    caps_near, caps = load.node_capacitances()
    lines, nodes = [f"Cn {near} 0 {decks.number(caps_near)}"], [near]
    for index, (resistor, capacitor) in enumerate(zip(load.resistors(), caps), 1):
        nodes.append(f"line_{index}")
        lines.append(f"R{index} {nodes[-2]} {nodes[-1]} {decks.number(resistor)}")
        lines.append(f"C{index} {nodes[-1]} 0 {decks.number(capacitor)}")
    return lines, nodes


def level_volts(share, edge, vdd):
    return share * vdd if edge == "rise" else (1.0 - share) * vdd


def measure_lines(nodes, edge, vdd, thresholds, steps=()):
    """Writes one meas per judged crossing, per near-end threshold of 'steps', and the near end's dip back.

    The dip is the furthest that the near end goes back past the first threshold.
    """
    direction = "rise" if edge == "rise" else "fall"
    lines, names = [], []
    for end, level in CROSSINGS:
        name = f"{end}_{level}"
        node = nodes[0] if end == "near" else nodes[-1]
        lines.append(f"meas tran {name} when v({node})={decks.number(level_volts(thresholds[level], edge, vdd))} "
                     f"{direction}=1")
        names.append(name)
    for index, share in enumerate(steps):
        lines.append(f"meas tran step_{index} when v({nodes[0]})={decks.number(level_volts(share, edge, vdd))} "
                     f"{direction}=1")
        names.append(f"step_{index}")
    lines.append(f"meas tran near_back {'min' if edge == 'rise' else 'max'} v({nodes[0]})")
    # print it again, since meas adds the time of the extreme to its own line
    lines.append("print near_back")
    names.append("near_back")
    return lines, names


@dataclass
class Run:
    """One playback run: the crossings in seconds from the input crossing, and where its files lie.

    steps maps each table threshold that the solve crosses before its last judged crossing to
    the playback's near-end crossing of it.
    """
    crossings: dict
    back: float
    folder: Path
    points: int
    steps: dict = field(default_factory=dict)


def deck_text(source, load, edge, vdd, thresholds, initial, output, stop, title, table_name="source.tab", steps=()):
    """Fills the playback deck: clock, source, C_o, the load with its RC state at the start, and the measurements."""
    lines, nodes = network_lines(load)
    if len(initial) != len(nodes):
        raise PlaybackError(f"the starting state holds {len(initial)} voltages for {len(nodes)} nodes")
    measures, names = measure_lines(nodes, edge, vdd, thresholds, steps)
    tmax = stop / STEPS
    fields = dict(
        title=title, start=f"{source.start * 1e12:.6g} ps", table=table_name, reltol=decks.number(RELTOL),
        span=decks.number(stop), span_ns=decks.number(stop * 1e9),
        output=decks.number(output), network="\n".join(lines),
        initial=" ".join(f"v({node})={decks.number(volts)}" for node, volts in zip(nodes, initial)),
        tstep=decks.number(tmax), stop=decks.number(stop), tmax=decks.number(tmax), measures="\n".join(measures))
    return decks.template("playback.sp").substitute(fields), names


def problems_of(text, returncode, names):
    """Lists what makes a playback log fail: ngspice's own failure lines, a reading off the table, a missing value."""
    values, problems = spice.check_output(text, spice.Deck(text="", kit="", expect=names), returncode)
    lowered = text.lower()
    if _NO_MODEL in lowered:
        problems.insert(0, "the table2D code model is not loaded (ngspice's spinit loads it from table.cm)")
    if _LIMITS in lowered:
        problems.append("the source was read off its table; its axes do not cover the run")
    return values, problems


def run_deck(folder, text, source, names):
    """Runs one playback deck with ngspice -b in its folder and keeps the deck, table and log there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_table(source, folder / "source.tab")
    (folder / "deck.sp").write_text(text)

    # keep ngspice off any .spiceinit but the folder's, which there is none
    env = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PlaybackError(f"ngspice is not on PATH; the deck is kept in {folder}") from None
    log_text = result.stdout + "\n" + result.stderr
    (folder / "deck.out").write_text(log_text)
    values, problems = problems_of(log_text, result.returncode, names)
    if problems:
        shown = "\n  ".join(problems[:10])
        raise PlaybackError(f"the playback failed (deck, table and log kept in {folder}):\n  {shown}")
    return values


def play(table, slew, load, vdd, wave, folder, pieces=TIME_PIECES, title=None):
    """Plays the table current source of one arc, slew and load back in ngspice, from the solve's first threshold.

    wave is the project's solve of the same point, whose details give the start and the RC
    state there. Gives a Run with the crossings in seconds from the input crossing.
    """
    start, state = wave.details["start"], wave.details["start_state"]
    thresholds = table.thresholds
    latest = max(wave.near_crossing(thresholds[level]) if end == "near" else wave.far_crossing(thresholds[level])
                 for end, level in CROSSINGS)
    if not latest > start:
        raise PlaybackError(f"the solve's crossings end at {latest * 1e12:.3g} ps, before its start at "
                            f"{start * 1e12:.3g} ps")
    stop = STOP_FACTOR * (latest - start)

    # tabulate a little past the stop, so that the last step reads inside the table
    source = tabulate(table, slew, start, start + stop * (1 + MARGIN), wave.details["output_capacitance"], vdd,
                      pieces)
    shares = [float(table.shares[0])] + [float(value) for value in state]
    initial = [level_volts(share, table.output_edge, vdd) for share in shares]

    # measure every threshold past the first that the solve crosses before its last judged crossing
    steps = [float(share) for share in table.shares[1:] if wave.near_crossing(float(share)) <= latest]
    text, names = deck_text(source, load, table.output_edge, vdd, thresholds, initial,
                            wave.details["output_capacitance"], stop,
                            title or f"{table.cell} {table.name} at slew {slew * 1e12:g} ps on {load.text}",
                            steps=steps)
    values = run_deck(folder, text, source, names)
    crossings = {(end, level): values[f"{end}_{level}"] + start for end, level in CROSSINGS}
    found = {share: values[f"step_{index}"] + start for index, share in enumerate(steps)}
    back = values["near_back"]
    # give the dip back past the first threshold as a share of the swing, zero when the near end never went back
    first = level_volts(float(table.shares[0]), table.output_edge, vdd)
    back_share = max(0.0, (first - back) / vdd if table.output_edge == "rise" else (back - first) / vdd)
    return Run(crossings, back_share, Path(folder), len(source.times), found)


def solve_crossings(wave, thresholds):
    return {(end, level): wave.near_crossing(thresholds[level]) if end == "near" else wave.far_crossing(thresholds[level])
            for end, level in CROSSINGS}


@dataclass
class Point:
    """One playback point: the solve, the playback on two grids, and the transistor-level run where there is one."""
    kit: str
    cell: str
    arc: str
    slew: float
    load: object
    key: str
    solve: dict
    played: Run
    finer: Run
    transistor: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    listed: str = None
    solve_steps: dict = field(default_factory=dict)
    plot: Path = None

    def error(self, crossing):
        return self.played.crossings[crossing] - self.solve[crossing]

    def grid_share(self, crossing):
        return self.played.crossings[crossing] - self.finer.crossings[crossing]


def judge(solve, played, bounds):
    """Lists the crossings where the playback and the solve differ by more than rc_solver.crossing."""
    pct, ps = metrics.bound(bounds, "rc_solver", "crossing")
    misses = []
    for crossing in CROSSINGS:
        if crossing not in solve or crossing not in played:
            raise PlaybackError(f"the {crossing[0]}-end crossing at the {LABELS[crossing[1]]} threshold is missing")
        if not metrics.within(played[crossing], solve[crossing], pct, ps):
            error = played[crossing] - solve[crossing]
            misses.append(f"{crossing[0]}-end {LABELS[crossing[1]]} crossing {error * 1e12:+.2f} ps "
                          f"({100 * error / solve[crossing]:+.2f} %)")
    return misses


def run_point(kit_name, cell_name, arc_text, slew, load, out, folder=None, jobs=None, listed=None, bounds=None):
    """Solves one point by drive, plays the current source back on two grids, and judges the playback."""
    bounds = bounds or metrics.load_bounds()
    result = drive.solve(kit_name, cell_name, arc_text, slew, load, None, folder, jobs,
                         listed={word: {} for _name, word in drive.GATED})
    table, wave = result.table, result.waves["current source"]
    key = drive.listed_key(result.kit, result.cell, table.name, slew)
    where = Path(out) / result.kit / result.cell / f"{table.name}@{metrics.slew_class(slew)}"
    log(f"playback: {result.kit} {result.cell} {table.name} at {slew * 1e12:g} ps on {load.text}, run in {where}")
    played = play(table, slew, load, result.vdd, wave, where / "grid")
    finer = play(table, slew, load, result.vdd, wave, where / f"grid_x{GRID_CHECK}", TIME_PIECES * GRID_CHECK)

    # take the transistor-level crossings at the same levels
    transistor = {}
    for end, level in CROSSINGS:
        crossings = result.reference.near if end == "near" else result.reference.far
        share = table.thresholds[level]
        if share in crossings:
            transistor[(end, level)] = crossings[share]
    point = Point(result.kit, result.cell, table.name, slew, load, key, solve_crossings(wave, table.thresholds),
                  played, finer, transistor)
    point.solve_steps = {share: wave.near_crossing(share) for share in played.steps}
    point.misses = judge(point.solve, played.crossings, bounds)
    point.plot = plot_steps(point, result.reference.near, where / "steps.png")
    if listed is not None and key in listed:
        point.listed = listed[key]
    return point


def plot_steps(point, near, path):
    """Draws the playback and the transistor level less the solve at each near-end threshold, with the bound."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shares = sorted(point.played.steps)
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.plot(shares, [(point.played.steps[share] - point.solve_steps[share]) * 1e12 for share in shares], "o-",
              label="playback less solve")
    measured = [share for share in shares if share in near]
    axes.plot(measured, [(near[share] - point.solve_steps[share]) * 1e12 for share in measured], "s--",
              label="transistor level less solve")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("near-end threshold (share of the swing)")
    axes.set_ylabel("crossing difference (ps)")
    axes.set_title(f"{point.kit} {point.cell} {point.arc}, {point.slew * 1e12:g} ps, {point.load.text}", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return Path(path)


def report(point, bounds):
    """Writes the six crossings of one point by the solve, the playback, the finer grid and the transistor level."""
    pct, ps = metrics.bound(bounds, "rc_solver", "crossing")
    lines = [f"{point.kit} {point.cell} {point.arc}, slew {point.slew * 1e12:g} ps, load {point.load.text}", "",
             f"{'crossing':<20} {'solve ps':>10} {'playback ps':>12} {'playback error':>22} "
             f"{'grid share ps':>14} {'transistor ps':>14}"]
    for crossing in CROSSINGS:
        error = point.error(crossing)
        transistor = point.transistor.get(crossing)
        lines.append(f"{crossing[0] + ' end, ' + LABELS[crossing[1]]:<20} {point.solve[crossing] * 1e12:>10.2f} "
                     f"{point.played.crossings[crossing] * 1e12:>12.2f} "
                     f"{error * 1e12:>+12.2f} ps {100 * error / point.solve[crossing]:>+6.2f} % "
                     f"{point.grid_share(crossing) * 1e12:>+14.3f} "
                     f"{(f'{transistor * 1e12:.2f}' if transistor is not None else 'not run'):>14}")
    lines.append("")
    steps = ", ".join(f"{share:g} {(time - point.solve_steps[share]) * 1e12:+.2f}"
                      for share, time in point.played.steps.items())
    lines.append(f"near end at each threshold, playback less solve in ps: {steps}"
                 + (f" (plotted with the transistor level in {point.plot})" if point.plot else ""))
    lines.append(f"bound {pct:g} % or {ps:g} ps (rc_solver.crossing); the source's time axis has "
                 f"{point.played.points} points ({point.finer.points} on the grid {GRID_CHECK} times finer); "
                 f"the near end went back {point.played.back * 100:.2f} % of the swing past the first threshold")
    if point.misses and point.listed is not None:
        lines.append(f"listed miss: {'; '.join(point.misses)} (signoff/pending: {point.listed})")
    elif point.misses:
        lines.append(f"MISS: {'; '.join(point.misses)}")
    elif point.listed is not None:
        lines.append(f"FAIL: listed in signoff/pending ({point.listed}) but every crossing is within the bound")
    else:
        lines.append("within the bound at every crossing")
    return "\n".join(lines)


def verdict(points):
    """Gives the lines that fail the playback: an unlisted miss, or a listed row under which nothing misses."""
    failing = []
    for point in points:
        if point.misses and point.listed is None:
            failing.append(f"{point.key}: {'; '.join(point.misses)}, and it is not listed")
        elif not point.misses and point.listed is not None:
            failing.append(f"{point.key}: listed in signoff/pending, but the playback agrees with the solve; "
                           f"drop the row")
    return failing


def record(point):
    """One results row: the point and, per crossing, the solve, the playback, its error and the grid's share."""
    row = {"kit": point.kit, "cell": point.cell, "arc": point.arc, "slew_ps": f"{point.slew * 1e12:g}",
           "load": point.load.text}
    for crossing in CROSSINGS:
        name = f"{crossing[0]}_{crossing[1]}"
        transistor = point.transistor.get(crossing)
        row.update({f"{name}_solve_ps": f"{point.solve[crossing] * 1e12:.4f}",
                    f"{name}_playback_ps": f"{point.played.crossings[crossing] * 1e12:.4f}",
                    f"{name}_error_ps": f"{point.error(crossing) * 1e12:.4f}",
                    f"{name}_grid_share_ps": f"{point.grid_share(crossing) * 1e12:.4f}",
                    f"{name}_transistor_ps": "" if transistor is None else f"{transistor * 1e12:.4f}"})
    row["verdict"] = ("listed miss" if point.misses and point.listed is not None else
                      "miss" if point.misses else "within")
    return row


_ARC = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*:[A-Za-z_][A-Za-z0-9_]*:(rise|fall)$")


def parse_arcs(text):
    """Reads a comma-separated list of INPUT:OUTPUT:EDGE arcs."""
    arcs = [item.strip() for item in str(text).split(",") if item.strip()]
    if not arcs:
        raise PlaybackError(f"--arc {text!r} names no arc")
    for arc in arcs:
        if not _ARC.match(arc):
            raise PlaybackError(f"--arc: cannot read {arc!r} as INPUT:OUTPUT:EDGE with EDGE rise or fall")
    return arcs


def run(kit_names, cell_name, arcs, slew, load, out, tables_folder=None, jobs=None, pending=None, summary=None,
        commit="", command=""):
    """Plays every kit's arcs back, writes the results and summary, and gives the points and the failing lines."""
    bounds = metrics.load_bounds()
    listed = drive.listed_arcs(pending or drive.PENDING, "playback")
    out = Path(out)
    points = []
    for kit_name in kit_names:
        for arc in arcs:
            point = run_point(kit_name, cell_name, arc, slew, load, out, tables_folder, jobs, listed, bounds)
            log(report(point, bounds))
            log("")
            points.append(point)
    rows = [record(point) for point in points]
    write_results(rows, out / "results.csv", list(rows[0]) if rows else ["kit"])
    failing = verdict(points)
    origins = [tables_origin(tables_folder, kit_name) for kit_name in kit_names]
    text = summary_text(points, bounds, failing, commit, command, origins)
    (out / "summary.md").write_text(text)
    if summary:
        Path(summary).parent.mkdir(parents=True, exist_ok=True)
        Path(summary).write_text(text)
    return points, failing


def tables_origin(folder, kit_name):
    """Names the characterisation run that wrote a kit's tables, from the run.json beside them."""
    path = Path(folder or drive.tables_folder()) / kit_name / "run.json"
    if not path.is_file():
        return f"the tables of {kit_name} in {path.parent} have no run.json that names their run"
    try:
        run_ = json.loads(path.read_text())
        return f"the tables of {kit_name} come from `{run_['command']}` at commit {run_['commit']}"
    except (ValueError, KeyError) as error:
        raise PlaybackError(f"{path} does not name its run: {error}") from None


def summary_text(points, bounds, failing, commit, command, origins=()):
    """Writes the short report: what was run, each point's crossings, and the verdict."""
    pct, ps = metrics.bound(bounds, "rc_solver", "crossing")
    lines = ["# Playback of the table current source in ngspice", "",
             f"Made by `{command}` at commit {commit or 'unknown'}; {'; '.join(origins)}." if command else "",
             "",
             "Each point solves the arc by the table current source, writes that source as an XSPICE `table2D` "
             "current source with C_o beside it into a stand-alone ngspice deck that drives the same load, and "
             f"compares six crossings with the solve; the bound is {pct:g} % or {ps:g} ps (`rc_solver.crossing`). "
             f"The grid share is the playback's crossing less the crossing on a time axis {GRID_CHECK} times finer. "
             "The transistor-level crossings come from the reference run of `drive` at the same point and are "
             "reported, not judged.", ""]
    for point in points:
        lines += ["```", report(point, bounds), "```", ""]
    lines.append(f"Verdict: {'FAIL' if failing else 'PASS'}" + (": " + "; ".join(failing) if failing else ""))
    return "\n".join(line for line in lines) + "\n"


# PWL sources for a user's own deck

PWL_METHODS = {"mvtm": "MVTM", "current": "current source", "ceff": "Ceff", "ngspice": "ngspice"}


def measured_wave(point, table, load):
    """Gives the transistor-level near end as a waveform through its measured crossings, with both rails added.

    The rails are reached by continuing the first and the last segment, as the methods' own
    waveforms continue their last segment.
    """
    shares = sorted(point.near)
    if len(shares) < 2:
        raise PlaybackError("the transistor-level run measured fewer than two near-end crossings")
    times = [point.near[share] for share in shares]
    head = times[0] - (times[1] - times[0]) * shares[0] / (shares[1] - shares[0])
    tail = times[-1] + (times[-1] - times[-2]) * (1.0 - shares[-1]) / (shares[-1] - shares[-2])
    return metrics.Waveform(np.array([head] + times + [tail]), np.array([0.0] + shares + [1.0]), load,
                            table.output_edge, table.thresholds, "ngspice")


def pwl_text(wave, vdd, title, node="near", name="Vnear"):
    """Writes a near-end waveform as one ngspice PWL voltage source, its time 0 at or before the waveform's start.

    The waveform's times count from the input's threshold crossing; they are shifted so that no
    time is negative, and the shift is written in the file's head.
    """
    if not vdd > 0:
        raise PlaybackError(f"the supply must be above zero, not {vdd!r} V")
    times = np.asarray(wave.times, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise PlaybackError(f"the {wave.method or 'waveform'}'s times do not rise, so it is no PWL source")
    shift = max(0.0, -float(times[0]))
    volts = wave.volts(vdd)
    points = [(float(time) + shift, float(value)) for time, value in zip(times, volts)]
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    lines = [f"* {title}",
             f"* near-end waveform by {wave.method}, written by numthreshwave drive --pwl",
             f"* the input crosses its threshold at {shift * 1e12:.6g} ps of this source's time",
             f"{name} {node} 0 pwl("]
    lines += [f"+ {decks.number(time)} {decks.number(value)}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_pwl(result, method, path):
    """Writes the near-end waveform of one method of a drive result as a PWL source file."""
    if method not in PWL_METHODS:
        raise PlaybackError(f"--pwl-method {method!r}: choose one of {', '.join(PWL_METHODS)}")
    label = PWL_METHODS[method]
    wave = (measured_wave(result.reference, result.table, result.load) if method == "ngspice"
            else result.waves[label])
    title = (f"{result.kit} {result.cell} {result.table.name}, slew {result.slew * 1e12:g} ps, "
             f"load {result.load.text}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(pwl_text(wave, result.vdd, title))
    return Path(path)
