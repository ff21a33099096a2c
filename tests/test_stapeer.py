# OpenSTA peer tests

import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from numthreshwave import cli, grid, kits, nldm, opensta, rc, spef, stapeer, sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OUTPUTS = {"inv_2": "Y", "nand2_1": "Y", "xor2_1": "X"}


def committed(kit_name, short):
    return ROOT / "liberty" / kit_name / f"{kits.get(kit_name).cell_name(short)}.lib"


def net_of(path=None, load_text=None, slew=20e-12):
    """Gives a net from a committed net file, or from a load written here."""
    if path is not None:
        parsed, load, slew = spef.read_net_file(path)
    else:
        load = rc.parse_load(load_text)
        parsed = spef.net_file(load, slew, "test")
    return stapeer.Net(Path(path or "test.spef").name.split(".")[0], Path(path or "test.spef"), load, slew, "test",
                       parsed)


def instance(kit_name, short, pin, side, net, number=0):
    """One driver of a committed cell; the side state sets each output edge's input edge."""
    cell = kits.get(kit_name).cell_name(short)
    positive = short == "xor2_1" and list(side.values()) == [0]
    arcs = [SimpleNamespace(name=f"{pin}-{OUTPUTS[short]}-{edge}", output_edge=edge, side=side,
                            input_edge=edge if positive else {"rise": "fall", "fall": "rise"}[edge])
            for edge in ("rise", "fall")]
    inputs = ("A",) if short == "inv_2" else ("A", "B")
    return stapeer.Instance(f"d{number}", cell, pin, OUTPUTS[short], side, inputs, net, arcs)


def timed(kit_name, calculator, instances, folder):
    files = sorted({committed(kit_name, short) for short in OUTPUTS if any(
        kits.get(kit_name).cell_name(short) == item.cell for item in instances)})
    outputs = {item.cell: (item.output,) for item in instances}
    return stapeer.sta_run(kit_name, calculator, instances, files, outputs, folder)


# the second determination

def test_lumped_cap_gives_the_written_table(kit_name, tmp_path):
    slew, load = 33e-12, 37e-15
    net = net_of(load_text=f"pi:Cn={load * 1e15:g}f,R=0,Cf=0f", slew=slew)
    figures = timed(kit_name, "lumped_cap", [instance(kit_name, "nand2_1", "A", {"B": 1}, net)], tmp_path)
    cell = nldm.read_cell(committed(kit_name, "nand2_1"))
    group = cell.groups("A", "Y")[0]
    for edge in ("rise", "fall"):
        delay, transition = group.tables[f"cell_{edge}"], group.tables[f"{edge}_transition"]
        largest = max(other.tables[f"{edge}_transition"].lookup(slew, load)
                      for pin in ("A", "B") for other in cell.groups(pin, "Y"))

        # the point lies between grid points in both axes
        assert not any(abs(value - slew) < 1e-15 for value in delay.slews) and delay.slews[0] < slew < delay.slews[-1]
        assert not any(abs(value - load) < 1e-18 for value in delay.loads) and delay.loads[0] < load < delay.loads[-1]
        found = figures[("d0", edge)]
        assert found["gate_delay"] == pytest.approx(delay.lookup(slew, load), abs=0.1e-12)
        assert found["table_slew"] == pytest.approx(transition.lookup(slew, load), abs=0.1e-12)
        assert abs(found["wire_delay"]) < 1e-15

        # the slew on the pin is the largest of both pins' tables, B held or not
        assert found["near_end_slew"] == pytest.approx(largest, abs=0.1e-12)
        print(f"  {kit_name} nand2_1 A to Y {edge} at 33 ps and 37 fF: OpenSTA {found['gate_delay'] * 1e12:.3f} ps, "
              f"{found['table_slew'] * 1e12:.3f} ps and {found['near_end_slew'] * 1e12:.3f} ps on the pin; the written "
              f"tables {delay.lookup(slew, load) * 1e12:.3f} ps, {transition.lookup(slew, load) * 1e12:.3f} ps and "
              f"{largest * 1e12:.3f} ps over A and B")


def test_two_pole_wire_delay_is_the_elmore_delay_of_a_pi_net(tmp_path):
    net = net_of(CASES / "net_heldout_01.spef")
    figures = timed("sky130A", "dmp_ceff_two_pole", [instance("sky130A", "nand2_1", "A", {"B": 1}, net)], tmp_path)

    # R times Cf is the first moment of the far end of a pi net: 500 ohm and 480 fF give 240 ps
    elmore = net.load.resistance * net.load.far
    for edge in ("rise", "fall"):
        assert figures[("d0", edge)]["wire_delay"] == pytest.approx(elmore, abs=0.01e-12)
        print(f"  sky130A nand2_1 {edge} on {net.load.text}: wire delay {figures[('d0', edge)]['wire_delay'] * 1e12:.3f} ps "
              f"against R Cf {elmore * 1e12:.3f} ps")


# read-back

def test_committed_net_reads_back(kit_name, tmp_path):
    counts = stapeer.readback(CASES / "net_heldout_03.spef", kit_name, committed(kit_name, "nand2_1"), tmp_path)
    assert counts == {"unannotated": 0, "partially unannotated": 0}
    print(f"  {kit_name}: net_heldout_03 read back, every net annotated")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("u1:Y", "u1:Z"),
    lambda text: text.replace("*D_NET b 0\n*CONN\n*P b I\n*I u1:B I\n*RES\n1 b u1:B 0.001\n*END\n", ""),
])
def test_net_that_cannot_be_annotated_fails(tmp_path, change):
    path = tmp_path / "bad.spef"
    path.write_text(change((CASES / "net_heldout_03.spef").read_text()))
    with pytest.raises(stapeer.PeerError, match="read-back fails") as error:
        stapeer.readback(path, "sky130A", committed("sky130A", "nand2_1"), tmp_path / "run")
    print(f"  refused: {str(error.value).split('fails: ', 1)[1][:100]}")


# a fresh process for each calculator

def test_two_pole_alone_equals_the_full_run(tmp_path):
    nets = [net_of(CASES / name) for name in ("net_heldout_01.spef", "net_grid_05.spef", "net_heldout_04.spef")]
    full = []
    for net in nets:
        for short, pin, side in (("nand2_1", "A", {"B": 1}), ("nand2_1", "B", {"A": 1}), ("xor2_1", "A", {"B": 0})):
            full.append(instance("sky130A", short, pin, side, net, len(full)))
    everything = timed("sky130A", "dmp_ceff_two_pole", full, tmp_path / "full")
    chosen = full[-1]
    alone = timed("sky130A", "dmp_ceff_two_pole", [instance("sky130A", "xor2_1", "A", {"B": 0}, nets[-1])],
                  tmp_path / "alone")
    for edge in ("rise", "fall"):
        for figure in ("gate_delay", "near_end_slew", "wire_delay"):
            assert alone[("d0", edge)][figure] == pytest.approx(everything[(chosen.name, edge)][figure], abs=1e-18)
        assert alone[("d0", edge)]["wire_delay"] > 1e-12
    print(f"  {len(full)} drivers in one process and one alone give the same figures on {nets[-1].name}")


# the slew at the driver pin

def test_xor_pin_slew_comes_from_another_group(kit_name, tmp_path):
    net = net_of(CASES / "net_heldout_01.spef")
    figures = timed(kit_name, "dmp_ceff_elmore", [instance(kit_name, "xor2_1", "A", {"B": 0}, net)], tmp_path)
    merged = [found for found in figures.values() if found["slew_group"] != "own"]
    assert merged, "no slew of the xor2_1 taken from another group"
    for found in merged:
        assert found["near_end_slew"] > 1.001 * found["own_slew"]
        print(f"  {kit_name} xor2_1 A, B = 0: {found['own_slew'] * 1e12:.1f} ps of its own, "
              f"{found['near_end_slew'] * 1e12:.1f} ps on the pin from {found['slew_group']}")


def test_largest_group_in_both_orders():
    def group(when, slew):
        return opensta.Group("positive_unate", when, when == "!B", {("rise", "rise"): {"Slew": slew, "Delay": 1.0}})

    item = SimpleNamespace(name="d0", input="A", inputs=("A", "B"))
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        groups = {("d0", "A"): [group("!B", first), group("B", second)], ("d0", "B"): []}
        assert stapeer.largest_group(item, groups, "rise") == ("A when B" if second > first else "A when !B")
    groups = {("d0", "A"): [group("!B", 1.0)], ("d0", "B"): [group("A", 3.0)]}
    assert stapeer.largest_group(item, groups, "rise") == "B (held) when A"
    print("  the larger slew is named in both orders, a held input's included")


def test_worst_in_both_orders():
    for items in ([(-3.0, -1.0, "a"), (2.0, 5.0, "b")], [(2.0, 5.0, "b"), (-3.0, -1.0, "a")]):
        assert stapeer.worst(items)[2] == "a"
    print("  the error of largest size is taken in both orders")


# inputs

def test_unknown_kit_names_the_known_kits(capsys):
    code = cli.main(["sta-peer", "--net", str(CASES / "net_grid_01.spef"), "--kits", "nokit"])
    message = capsys.readouterr().err
    assert code == 2 and "nokit" in message and all(name in message for name in kits.KITS)
    print(f"  {message.strip()}")


def test_repeated_net_fails(tmp_path):
    shutil.copy(CASES / "net_grid_01.spef", tmp_path / "again.spef")
    with pytest.raises(stapeer.PeerError, match="has the load and slew of"):
        stapeer.read_nets([CASES / "net_grid_01.spef", tmp_path / "again.spef"])
    with pytest.raises(stapeer.PeerError, match="no SPEF file"):
        stapeer.read_nets([tmp_path / "none.spef"])
    print("  a repeated load and a missing file fail")


def test_warning_names_the_driver_and_its_net():
    drivers = [instance("sky130A", "nand2_1", "A", {"B": 1}, net_of(CASES / name), number)
               for number, name in enumerate(("net_grid_01.spef", "net_heldout_07.spef"))]
    message = "sta.out line 12: Warning 1647: peer.spef line 88, pin d1/Z not found."
    text = stapeer.named(drivers, message)
    assert "d1" in text and "net_heldout_07.spef" in text and "A to Y" in text and "B=1" in text
    assert stapeer.named(drivers, "sta.out line 3: Warning: no instance named here") == ""
    print(f"  {message}{text}")


def test_unheld_side_input_fails(tmp_path):
    driver = instance("sky130A", "nand2_1", "A", {}, net_of(CASES / "net_grid_01.spef"))
    with pytest.raises(stapeer.PeerError, match="neither the arc's input nor held"):
        stapeer.settings_for("lumped_cap", [], [driver], tmp_path)
    print("  a side input without a state fails")


def test_results_file_is_read_strictly(tmp_path):
    record = {name: "1.5" for name in stapeer.COLUMNS}
    record.update(kit="sky130A", cell="x", arc="A-Y-rise", when="B=1", net="n", origin="o", load="l", status="ok",
                  slew_group="own", arnoldi_ceff_ff="")
    path = tmp_path / "results.csv"
    stapeer.results.write_results([record], path, stapeer.COLUMNS)
    assert stapeer.read_results(path)[0]["arnoldi_ceff_ff"] is None
    good = path.read_text()
    path.write_text(good.replace("1.5", "1.5x", 1))
    with pytest.raises(stapeer.PeerError, match="is not a number"):
        stapeer.read_results(path)
    path.write_text(good.replace("1.5", "nan", 1))
    with pytest.raises(stapeer.PeerError, match="is not finite"):
        stapeer.read_results(path)
    path.write_text(good.rsplit(",", 3)[0] + "\n")
    with pytest.raises(stapeer.PeerError, match="fields, not"):
        stapeer.read_results(path)
    path.write_text("kit,cell\nsky130A,x\n")
    with pytest.raises(stapeer.PeerError, match="header"):
        stapeer.read_results(path)
    with pytest.raises(stapeer.PeerError, match="no results file"):
        stapeer.read_results(tmp_path / "none.csv")
    print("  a number that does not parse, one that is not finite, a short row, a wrong header and a missing file fail")


# the sweep's blocks

def test_points_the_sweep_holds_run_in_its_blocks(monkeypatch):
    calls = []

    def fake_run(setup_, cell, arc, points, table=None, sessions=None):
        calls.append([load.text for _slew, load in points])
        return [f"{load.text}@{slew:g}" for slew, load in points]

    monkeypatch.setattr(sweep.reference, "run", fake_run)

    def row(text, slew=20e-12):
        return grid.GridRow("*", "*", "*", slew, rc.parse_load(text), "test", "here")

    swept = [row("pi:Cn=2f,R=20,Cf=200f"), row("pi:Cn=2f,R=342,Cf=200f"), row("pi:Cn=20f,R=500,Cf=480f")]
    chosen = [row("pi:Cn=20f,R=500,Cf=480f"), row("pi:Cn=1f,R=99,Cf=9f"), row("pi:Cn=2f,R=20,Cf=200f")]
    found = sweep.reference_points(None, None, None, None, chosen, swept, None)
    assert calls == [[item.load.text for item in swept], ["pi:Cn=1f,R=99,Cf=9f"]]
    assert found == [f"{item.load.text}@{item.slew:g}" for item in chosen]

    # without the sweep's rows every point goes in one block of its own
    calls.clear()
    sweep.reference_points(None, None, None, None, chosen, [], None)
    assert calls == [[item.load.text for item in chosen]]
    print("  points of the sweep's grid run in its whole block, the others in one block of their own")
