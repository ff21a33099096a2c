# CI cell list against the signoff configurations

import re
import tomllib
from pathlib import Path

import pytest

from numthreshwave import kits

ROOT = Path(__file__).parent.parent
CONFIGS = {"sky130A": "sky130hd", "ihp-sg13g2": "sg13g2"}


def make_list(name, text=None):
    text = (ROOT / "Makefile").read_text() if text is None else text
    match = re.search(rf"^{name} := (\S+)$", text, re.MULTILINE)
    if not match:
        raise AssertionError(f"the Makefile sets no {name}")
    return match.group(1).split(",")


def expected_libs(kit_name, ci_cells, all_cells):
    kit = kits.get(kit_name)
    built = [f"build/lib/{kit_name}/{kit.cell_name(cell)}.lib" for cell in ci_cells]
    committed = [f"liberty/{kit_name}/{kit.cell_name(cell)}.lib" for cell in all_cells if cell not in ci_cells]
    return built, committed


def test_make_lists_are_read():
    text = "CI_CELLS := inv_2,xor2_1\nALL_CELLS_sky130A := inv_2\n"
    assert make_list("CI_CELLS", text) == ["inv_2", "xor2_1"]
    assert make_list("ALL_CELLS_sky130A", text) == ["inv_2"]
    with pytest.raises(AssertionError, match="no CELLS_X"):
        make_list("CELLS_X", text)


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_config_reads_ci_cells_from_build_and_the_rest_from_liberty(kit_name):
    ci_cells, all_cells = make_list("CI_CELLS"), make_list(f"ALL_CELLS_{kit_name}")
    print(f"CI_CELLS {ci_cells}, ALL_CELLS {all_cells}")
    assert set(ci_cells) <= set(all_cells)
    config = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[kit_name]}.toml").read_text())
    built, committed = expected_libs(kit_name, ci_cells, all_cells)

    # compare the corner's libraries and the rebuilt pairs
    libs = config["corner"][0]["lib"]
    print(f"{CONFIGS[kit_name]}: lib {libs}")
    assert sorted(libs) == sorted(built + committed)
    pairs = sorted((entry["built"], entry["committed"]) for entry in config["rebuilt"])
    assert pairs == sorted((path, path.replace(f"build/lib/{kit_name}", f"liberty/{kit_name}")) for path in built)

    # the whole list is the specification's
    library = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[kit_name]}.limits.toml").read_text())["library"]
    kit = kits.get(kit_name)
    assert sorted(kit.cell_name(cell) for cell in all_cells) == sorted(library["cells"])

    # every cell has a committed sample
    for path in built + committed:
        sample = ROOT / path.replace(f"build/lib/{kit_name}", f"liberty/{kit_name}")
        assert sample.is_file(), f"{sample} is not committed"
