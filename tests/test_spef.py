# SPEF net tests

import importlib.util
from pathlib import Path

import pytest

from numthreshwave import rc, spef

CASES = Path(__file__).parent / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("nets", CASES / "nets.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_net(folder, load_text="ladder:Cn=2f,R=400,C=40f,Cf=30f,N=4", slew=20e-12, name="net.spef"):
    path = folder / name
    spef.write(spef.net_file(rc.parse_load(load_text), slew, "test"), path)
    return path


# committed nets

def test_committed_nets_match_their_generator(tmp_path):
    module = generator()
    module.write(tmp_path)
    names = [name for name, *_rest in module.nets()]
    committed = sorted(path.name for path in CASES.glob("net_*.spef"))
    print(f"  {len(names)} nets written, {len(committed)} committed")
    assert sorted(names) == committed
    for name in names:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_committed_nets_cover_the_grid_and_held_out_shapes():
    found = [spef.read_net_file(path) for path in sorted(CASES.glob("net_*.spef"))]
    grid = [load for parsed, load, _slew in found if parsed.notes["origin"] == "grid"]
    held = [(load, slew) for parsed, load, slew in found if parsed.notes["origin"] != "grid"]
    shapes = {load.shape for load, _slew in held}
    print(f"  {len(grid)} grid nets, {len(held)} others, shapes {sorted(shapes)}")
    assert len(grid) == 12 and len(held) >= 6
    assert {load.kind for load, _slew in held} == {"pi", "ladder"}
    assert {load.sections for load, _slew in held if load.kind == "ladder"} == {4, 8}
    assert len({slew for _load, slew in held}) > 1


# writer against a hand calculation

def test_ladder_net_holds_the_solver_nodes(tmp_path):
    parsed, load, slew = spef.read_net_file(write_net(tmp_path))
    net = parsed.nets["y"]

    # Cn + C/2N at the pin, C/N inside, Cf + C/2N at the port, R/N per section
    assert net.caps["u1:Y"] == pytest.approx(2e-15 + 5e-15)
    assert [net.caps[f"y:{index}"] for index in (1, 2, 3)] == pytest.approx([10e-15] * 3)
    assert net.caps["y"] == pytest.approx(30e-15 + 5e-15)
    assert [value for _a, _b, value in net.resistors] == pytest.approx([100.0] * 4)
    assert net.total == pytest.approx(72e-15)
    assert slew == pytest.approx(20e-12)
    print(f"  {load.text}: {len(net.caps)} nodes, {len(net.resistors)} resistors")


def test_input_nets_are_one_link(tmp_path):
    parsed = spef.read(write_net(tmp_path))
    for port in ("a", "b"):
        net = parsed.nets[port]
        assert net.caps == {} and net.resistors == [(port, f"u1:{port.upper()}", spef.LINK_RESISTANCE)]
    print("  input nets a and b: one 1 mohm link each, no capacitance")


def test_units_scale(tmp_path):
    path = write_net(tmp_path, "pi:Cn=20f,R=500,Cf=480f")
    text = path.read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("u1:Y 20\n", "u1:Y 0.02\n").replace("2 y 480\n", "2 y 0.48\n").replace("u1:Y y 500", "u1:Y y 0.5")
    path.write_text(text)
    parsed, load, _slew = spef.read_net_file(path)
    assert parsed.nets["y"].caps["y"] == pytest.approx(480e-15)
    assert parsed.nets["y"].resistors[0][2] == pytest.approx(500.0)
    print("  pF and kohm read as fF and ohm")


# failures

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("2 y:1 10", "2 y:1 11"), "11 fF at y:1"),
    (lambda text: text.replace("1 u1:Y y:1 100", "1 u1:Y y:1 90"), "90 ohm"),
    (lambda text: text.replace("*I u1:Y O", "*I u1:Z O"), "connections"),
    (lambda text: text.replace("// load ", "// loud "), "no '// load' line"),
    (lambda text: text.replace("*C_UNIT 1 FF\n", ""), "unit missing"),
    (lambda text: text.replace("*RES\n1 u1:Y", "*RES\nsomething\n1 u1:Y"), "unknown line"),
    (lambda text: text.rsplit("*END", 1)[0], r"has no \*END"),
    (lambda text: "", "not a SPEF file"),
])
def test_bad_net_files_fail(tmp_path, change, message):
    path = write_net(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(spef.SpefError, match=message):
        spef.read_net_file(path)
    print(f"  refused: {message}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no SPEF file"):
        spef.read(tmp_path / "none.spef")
    print("  a missing file fails")


def test_rename_maps_every_node(tmp_path):
    net = spef.read(write_net(tmp_path)).nets["y"]
    renamed = spef.rename(net, "d7_X", {"u1:Y": "d7:X", "y": "d7_X"})
    assert set(renamed.caps) == {"d7:X", "d7_X:1", "d7_X:2", "d7_X:3", "d7_X"}
    assert renamed.resistors[0][:2] == ("d7:X", "d7_X:1")
    assert renamed.total == pytest.approx(net.total)
    with pytest.raises(spef.SpefError, match="no new name"):
        spef.rename(net, "d7_X", {"y": "d7_X"})
    print("  renamed onto d7, and a node left without a name fails")
