# OpenSTA report parser tests

from pathlib import Path
from types import SimpleNamespace

import pytest

from numthreshwave import opensta, rc, spef, stapeer

FIXTURES = Path(__file__).parent / "fixtures" / "opensta"
ELMORE = FIXTURES / "peer_dmp_ceff_elmore.out"
ARNOLDI = FIXTURES / "peer_arnoldi.out"
LOAD = "pi:Cn=20f,R=500,Cf=480f"


def fixture_instances():
    """The six drivers of the fixture's design, as sta-peer laid them out."""
    load = rc.parse_load(LOAD)
    net = stapeer.Net("net_heldout_01", Path("net_heldout_01.spef"), load, 20e-12, "test",
                      spef.net_file(load, 20e-12, "test"))
    layout = [("sky130_fd_sc_hd__nand2_1", "A", "Y", {"B": 1}, "fall", "rise"),
              ("sky130_fd_sc_hd__nand2_1", "B", "Y", {"A": 1}, "fall", "rise"),
              ("sky130_fd_sc_hd__xor2_1", "A", "X", {"B": 0}, "rise", "fall"),
              ("sky130_fd_sc_hd__xor2_1", "A", "X", {"B": 1}, "fall", "rise"),
              ("sky130_fd_sc_hd__xor2_1", "B", "X", {"A": 0}, "rise", "fall"),
              ("sky130_fd_sc_hd__xor2_1", "B", "X", {"A": 1}, "fall", "rise")]
    found = []
    for number, (cell, pin, output, side, to_rise, to_fall) in enumerate(layout):
        arcs = [SimpleNamespace(name=f"{pin}-{output}-rise", input_edge=to_rise, output_edge="rise", side=side),
                SimpleNamespace(name=f"{pin}-{output}-fall", input_edge=to_fall, output_edge="fall", side=side)]
        found.append(stapeer.Instance(f"d{number}", cell, pin, output, side, ("A", "B"), net, arcs))
    return found


def section(text, kind, first):
    parts = opensta.sections(text, "fixture")
    return next(lines for name, words, lines, _number in parts if name == kind and words[0] == first)


# the fixture of real output

def test_fixture_sections():
    parts = opensta.sections(ELMORE.read_text(), ELMORE)
    kinds = [kind for kind, *_rest in parts]
    assert kinds.count("annotation") == 1 and kinds.count("dcalc") == 12 and kinds.count("path") == 12
    assert opensta.parse_annotation(parts[0][2], ELMORE) == {"unannotated": 0, "partially unannotated": 0}
    print(f"  {len(parts)} sections: 1 annotation, 12 report_dcalc, 12 paths, end")


def test_nand_arc_delay_and_slews():
    text = ELMORE.read_text()
    groups = opensta.parse_dcalc(section(text, "dcalc", "d0"), "d0")
    own = opensta.enabled_group(groups, "d0")
    values = own.arcs[("rise", "fall")]
    assert own.sense == "negative_unate" and own.when == ""
    assert values["Delay"] == pytest.approx(2.492294e-9, abs=1e-16)
    assert values["Slew"] == pytest.approx(3.314908e-9, abs=1e-16)
    assert values["Driver waveform slew"] == pytest.approx(3.685406e-9, abs=1e-16)
    assert values["ceff"] == pytest.approx(0.462489e-12, abs=1e-19)

    # the path's driver pin carries the same delay and the driver waveform's slew
    path = next(lines for kind, words, lines, _number in opensta.sections(text, "fixture")
                if kind == "path" and words == ["d0_A", "d0_Y", "fall"])
    points = opensta.parse_path(path, "d0 fall")
    assert [point.pin for point in points] == ["d0_A", "d0/Y", "d0_Y"]
    assert points[0].edge == "rise" and points[1].edge == "fall"
    assert points[1].delay == pytest.approx(values["Delay"], abs=1e-16)
    assert points[1].cap == pytest.approx(0.5e-12)
    print(f"  d0 A rise to Y fall: delay {values['Delay'] * 1e12:.3f} ps, table slew {values['Slew'] * 1e12:.3f} ps, "
          f"pin slew {points[1].slew * 1e12:.3f} ps, wire {points[2].delay * 1e12:.3f} ps")


def test_xor_groups_and_the_merged_slew():
    figures = stapeer.read_run(ELMORE.read_text(), fixture_instances(), "dmp_ceff_elmore", ELMORE)
    own = figures[("d2", "fall")]

    # B = 0 enables the !B group, whose own slew is well below the B group's that OpenSTA puts on X
    assert own["own_slew"] == pytest.approx(2.210292e-9, abs=1e-12)
    assert own["near_end_slew"] == pytest.approx(3.690764e-9, abs=1e-15)
    assert own["slew_group"] == "A when B"
    assert figures[("d3", "fall")]["slew_group"] == "own"
    print(f"  xor2_1 A fall, B = 0: own {own['own_slew'] * 1e12:.1f} ps, on the pin {own['near_end_slew'] * 1e12:.1f} ps "
          f"from {own['slew_group']}")


def test_arnoldi_prints_no_ceff():
    figures = stapeer.read_run(ARNOLDI.read_text(), fixture_instances(), "arnoldi", ARNOLDI)
    assert all(found["ceff"] is None for found in figures.values())
    assert len(figures) == 12
    print("  arnoldi: 12 paths read, no Pi model line")


# failures

def test_garbled_dcalc_line_fails():
    text = ELMORE.read_text().replace("Table value = 2.492294", "Table valeu = 2.492294", 1)
    with pytest.raises(opensta.StaError, match="unknown report_dcalc line"):
        stapeer.read_run(text, fixture_instances(), "dmp_ceff_elmore", "garbled")
    print("  a garbled report_dcalc line fails")


def test_garbled_path_line_fails():
    text = ELMORE.read_text().replace("v d2/X (sky130_fd_sc_hd__xor2_1)", "v d2/X sky130_fd_sc_hd__xor2_1", 1)
    with pytest.raises(opensta.StaError, match="unknown report_checks line"):
        stapeer.read_run(text, fixture_instances(), "dmp_ceff_elmore", "garbled")
    print("  a garbled path line fails")


@pytest.mark.parametrize("cut, message", [
    ("peer section path d2_A d2_X fall", "no path to the fall output"),
    ("peer section dcalc d2 B X", "no report_dcalc section from B"),
    ("peer section annotation", "0 annotation sections"),
])
def test_missing_section_fails(cut, message):
    lines = ELMORE.read_text().splitlines()
    start = lines.index(cut)
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("peer section"))
    text = "\n".join(lines[:start] + lines[end:]) + "\n"
    with pytest.raises(opensta.StaError, match=message):
        stapeer.read_run(text, fixture_instances(), "dmp_ceff_elmore", "cut")
    print(f"  without '{cut}': {message}")


def test_missing_end_and_empty_output_fail():
    text = ELMORE.read_text().replace("peer section end\n", "")
    with pytest.raises(opensta.StaError, match="no end section"):
        stapeer.read_run(text, fixture_instances(), "dmp_ceff_elmore", "cut")
    with pytest.raises(opensta.StaError, match="no end section"):
        opensta.sections("", "empty")
    with pytest.raises(opensta.StaError, match="before its end"):
        opensta.check_output("", "empty")
    print("  no end section, and an empty output, fail")


def test_warning_and_unannotated_driver_fail():
    with pytest.raises(opensta.StaError, match="Warning"):
        opensta.check_output("peer section annotation\nWarning: peer.spef line 9, pin u1/Z not found.\n"
                             "peer section end\n", "warned")
    lines = [(1, "Found 1 unannotated drivers."), (2, " d4_B"), (3, "Found 0 partially unannotated drivers.")]
    with pytest.raises(opensta.StaError, match="1 unannotated"):
        opensta.parse_annotation(lines, "annotation")
    with pytest.raises(opensta.StaError, match="no count"):
        opensta.parse_annotation(lines[2:], "annotation")
    print("  a warning line, an unannotated driver and a missing count fail")


def test_group_choice_needs_exactly_one_enabled():
    groups = [opensta.Group("positive_unate", "!B", True), opensta.Group("negative_unate", "B", True)]
    with pytest.raises(opensta.StaError, match="2 timing groups"):
        opensta.enabled_group(groups, "two")
    for group in groups:
        group.enabled = False
    with pytest.raises(opensta.StaError, match="0 timing groups"):
        opensta.enabled_group(groups, "none")
    groups[1].enabled = True
    assert opensta.enabled_group(groups, "one") is groups[1]
    print("  one enabled group is taken; none or two fail")


def test_edge_swap_fails():
    instances = fixture_instances()
    instances[0].arcs[1].input_edge = "fall"
    with pytest.raises(opensta.StaError, match="input edge rise is not the arc's fall"):
        stapeer.read_run(ELMORE.read_text(), instances, "dmp_ceff_elmore", "swapped")
    print("  an arc whose input edge is swapped fails")


def test_tcl_words():
    assert opensta.tcl_word(["a", "b c", 0.02]) == "{a {b c} 0.02}"
    assert opensta.tcl_word("x[1]") == "{x[1]}"
    with pytest.raises(opensta.StaError):
        opensta.tcl_word("a}b")
    print("  lists, brackets and a stray brace")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta.shutil, "which", lambda name: None)
    with pytest.raises(opensta.StaError, match="not on PATH"):
        opensta.run({"calculator": "lumped_cap"}, tmp_path)
    print("  no sta on PATH fails")


def test_stopped_run_keeps_its_output(tmp_path):
    with pytest.raises(opensta.StaError, match="stopped with status|Error"):
        opensta.run({"calculator": "no_such_calculator", "liberty_files": [], "netlist": "none.v", "top": "peer",
                     "spef_file": "none.spef", "input_slews": [], "holds": [], "arcs": [], "paths": []}, tmp_path)
    assert (tmp_path / "sta.out").is_file()
    print(f"  an unknown calculator stops the run: {(tmp_path / 'sta.out').read_text().strip()[:80]}")
