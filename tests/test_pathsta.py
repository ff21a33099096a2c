# OpenSTA on whole paths

import re
from pathlib import Path

import pytest

from numthreshwave import kits, library, opensta, pathsta

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "opensta" / "path_dmp_ceff_elmore.out"
CASES = ROOT / "tests" / "cases" / "paths"
NETLIST = CASES / "sky130A_ci.v"
SPEF = CASES / "sky130A_ci.spef"
TOP = "path_sky130A_ci"
SLEWS = (20e-12, 500e-12)

# pins and side inputs of sky130A_ci, as its path file gives them
PINS = ["in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/X", "u4/A", "u4/X", "u5/A", "u5/Y", "u6/B", "u6/Y", "out"]
HOLDS = [("u2_B", 1), ("u3_B", 1), ("u6_A", 1)]


@pytest.fixture(scope="session")
def library_file(tmp_path_factory):
    target, _cells = library.write(kits.get("sky130A"), [ROOT / "liberty" / "sky130A"],
                                   tmp_path_factory.mktemp("library"))
    return target


@pytest.fixture(scope="module")
def timed(library_file, tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    timing = pathsta.time_path(NETLIST, SPEF, TOP, library_file, HOLDS, PINS, pathsta.DEFAULT, folder, SLEWS,
                               sdf=True)
    return timing, folder


def edited(text, marker, change):
    """Applies change to the lines of text from the first line that holds marker."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if marker in line)
    return "\n".join(lines[:index] + change(lines[index:])) + "\n"


def readback(library_file, sdf_file, folder, slew=SLEWS[0]):
    return pathsta.sdf_readback(NETLIST, TOP, library_file, HOLDS, PINS, sdf_file, slew, folder)


# the fixture of real output

def test_fixture_arrivals():
    found = pathsta.read_run(FIXTURE.read_text(), FIXTURE, PINS, SLEWS)
    expected = {(20e-12, "rise"): 2.980191e-9, (20e-12, "fall"): 3.744714e-9,
                (500e-12, "rise"): 3.181665e-9, (500e-12, "fall"): 3.968489e-9}
    assert set(found) == set(expected)
    for key, arrival in expected.items():
        points = found[key]
        assert [point.pin for point in points] == PINS
        assert points[0].edge == key[1]
        assert points[-1].arrival == pytest.approx(arrival, abs=1e-18)
        print(f"  {key[0] * 1e12:g} ps {key[1]}: {len(points)} pins, {arrival * 1e9:.6f} ns at out")


def test_fixture_first_stage():
    points = pathsta.read_run(FIXTURE.read_text(), FIXTURE, PINS, SLEWS)[(20e-12, "rise")]
    assert points[2].edge == "fall" and points[3].edge == "fall"
    assert points[2].delay == pytest.approx(0.208242e-9, abs=1e-18)
    assert points[3].delay == pytest.approx(0.017844e-9, abs=1e-18)
    print(f"  u1 {points[2].delay * 1e12:.3f} ps, wire to u2/A {points[3].delay * 1e12:.3f} ps")


# broken reports

def test_garbled_line_fails():
    text = FIXTURE.read_text().replace("v u3/X (sky130_fd_sc_hd__xor2_1)", "v u3/X sky130_fd_sc_hd__xor2_1", 1)
    with pytest.raises(opensta.StaError, match="unknown report_checks line"):
        pathsta.read_run(text, "garbled", PINS, SLEWS)
    print("  a garbled path line fails")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "point 8 is u4/X, not u4/A"),
    (lambda lines: lines[:1] + lines, "point 9 is u4/A, not u4/X"),
    (lambda lines: [lines[1], lines[0]] + lines[2:], "point 8 is u4/X, not u4/A"),
], ids=["missing", "extra", "reordered"])
def test_wrong_pins_fail(change, message):
    text = edited(FIXTURE.read_text(), "u4/A (sky130_fd_sc_hd__buf_8)", change)
    with pytest.raises(opensta.StaError, match=message):
        pathsta.read_run(text, "edited", PINS, SLEWS)
    print(f"  {message}: fails")


def test_short_pin_list_fails():
    with pytest.raises(opensta.StaError, match="goes on past u6/Y to out"):
        pathsta.read_run(FIXTURE.read_text(), FIXTURE, PINS[:-1], SLEWS)
    print("  a path longer than its pin list fails")


def test_wrong_edge_fails():
    text = FIXTURE.read_text().replace("peer section path 0 rise", "peer section path 0 fall", 1)
    with pytest.raises(opensta.StaError, match="starts with a rise at in, not a fall"):
        pathsta.read_run(text, "relabelled", PINS, SLEWS)
    print("  a rising path in a fall section fails")


def test_missing_section_fails():
    text = edited(FIXTURE.read_text(), "peer section path 1 fall",
                  lambda lines: [line for line in lines if line.startswith("peer section end")])
    with pytest.raises(opensta.StaError, match="no path at 500 ps fall"):
        pathsta.read_run(text, "cut", PINS, SLEWS)
    print("  a missing path section fails")


# live runs

def test_sdf_reads_back(timed, library_file):
    timing, folder = timed
    assert sorted(timing.sdf) == sorted(SLEWS)
    for slew, sdf_file in timing.sdf.items():
        assert sdf_file == folder / pathsta.sdf_name(TOP, slew)
        back = readback(library_file, sdf_file, folder, slew)
        first = {edge: timing.points[(slew, edge)] for edge in pathsta.EDGES}
        differences = pathsta.compare_readback(first, back)
        print(f"  {slew * 1e12:g} ps: " + ", ".join(
            f"{edge} {first[edge][-1].arrival * 1e9:.6f} ns, read back {differences[edge] * 1e12:+.4f} ps"
            for edge in pathsta.EDGES))


def test_edited_sdf_moves_the_arrival(timed, library_file, tmp_path):
    timing, folder = timed
    sdf_file = timing.sdf[SLEWS[0]]

    # add 0.1 ns to the max fall delay of u3's enabled group, which the rising path takes
    def later(lines):
        start = lines.index("  (INSTANCE u3)")
        index = next(number for number in range(start, len(lines)) if lines[number].strip() == "(COND B == 1'b1")
        entry = lines[index + 1]
        maximum = re.findall(r"::([-\d.]+)\)", entry)[1]
        lines[index + 1] = entry.replace(f"::{maximum})))", f"::{float(maximum) + 0.1:.6f})))")
        assert lines[index + 1] != entry
        return lines

    copy = tmp_path / sdf_file.name
    copy.write_text(edited(sdf_file.read_text(), "(CELL", later))
    base = readback(library_file, sdf_file, tmp_path / "base")
    moved = readback(library_file, copy, tmp_path / "moved")
    shift = {edge: moved[edge][-1].arrival - base[edge][-1].arrival for edge in pathsta.EDGES}
    assert shift["rise"] == pytest.approx(100e-12, abs=0.01e-12)
    assert shift["fall"] == pytest.approx(0, abs=0.01e-12)
    print(f"  u3 fall delay + 100 ps: rise arrival {shift['rise'] * 1e12:+.4f} ps, fall {shift['fall'] * 1e12:+.4f} ps")


def test_unannotated_arc_fails(timed, library_file, tmp_path):
    timing, _folder = timed
    copy = tmp_path / "cut.sdf"
    copy.write_text(edited(timing.sdf[SLEWS[0]].read_text(), "(INTERCONNECT u4/X u5/A", lambda lines: lines[1:]))
    with pytest.raises(opensta.StaError, match=r"1 arcs without an SDF delay: internal net\s+u4/X -> u5/A"):
        readback(library_file, copy, tmp_path)
    print("  an SDF without the u4/X to u5/A delay fails")


def test_annotation_report(timed, library_file, tmp_path):
    timing, _folder = timed
    sdf_file = timing.sdf[SLEWS[0]]
    readback(library_file, sdf_file, tmp_path)
    out = tmp_path / f"readback_{sdf_file.stem}" / "sta.out"
    report = next(lines for kind, _words, lines, _number in opensta.sections(out.read_text(), out) if kind == "sdf")
    counts = opensta.parse_sdf_annotation(report, out)
    assert counts["cell arcs"][0] > 0 and counts["internal net arcs"][0] > 0 and counts["total"][2] == 0
    print("  " + ", ".join(f"{kind} {total}" for kind, (total, _annotated, _missing) in counts.items()))

    # drop a row, then garble one
    cut = [(number, line) for number, line in report if "primary outputs" not in line]
    with pytest.raises(opensta.StaError, match="lacks net arcs to primary outputs"):
        opensta.parse_sdf_annotation(cut, "cut")
    garbled = [(number, line.replace("cell arcs", "cell arc")) for number, line in report]
    with pytest.raises(opensta.StaError, match="unknown report_annotated_delay line"):
        opensta.parse_sdf_annotation(garbled, "garbled")
    print("  a missing or garbled row of the report fails")


def test_sdf_as_written_loses_the_conditional_delay(timed, library_file, tmp_path):
    timing, folder = timed
    written = folder / pathsta.DEFAULT / pathsta.sdf_name(TOP, SLEWS[0])
    back = readback(library_file, written, tmp_path)
    shift = {edge: back[edge][-1].arrival - timing.points[(SLEWS[0], edge)][-1].arrival for edge in pathsta.EDGES}
    print(f"  write_sdf order read back: rise {shift['rise'] * 1e12:+.3f} ps, fall {shift['fall'] * 1e12:+.4f} ps")
    # the unconditional entries of both senses override the conditional ones, so an edge moves
    assert max(abs(shift[edge]) for edge in pathsta.EDGES) > 1e-12


def test_unknown_sdf_entry_fails():
    text = "(CELL\n (DELAY\n  (ABSOLUTE\n   (IOPATH (posedge CLK) Q (0.1::0.1) (0.1::0.1))\n  )\n )\n)\n"
    with pytest.raises(opensta.StaError, match="unknown SDF delay entry"):
        pathsta.ordered_sdf(text, "edge.sdf")
    print("  an SDF entry outside the expected forms fails")


# OpenSTA complaints

def test_hold_on_missing_port_fails(library_file, tmp_path):
    with pytest.raises(opensta.StaError, match="Warning.*port 'u9_B' not found"):
        pathsta.time_path(NETLIST, SPEF, TOP, library_file, HOLDS + [("u9_B", 1)], PINS, pathsta.DEFAULT,
                          tmp_path, SLEWS[:1])
    print("  a hold on a missing port fails")


def test_missing_spef_fails(library_file, tmp_path):
    with pytest.raises(opensta.StaError, match="Error: cannot read file"):
        pathsta.time_path(NETLIST, tmp_path / "none.spef", TOP, library_file, HOLDS, PINS, pathsta.DEFAULT,
                          tmp_path, SLEWS[:1])
    print("  a missing SPEF file fails")
