# Shared test fixtures

from pathlib import Path

import pytest

from numthreshwave import spice


@pytest.fixture(params=["sky130A", "ihp-sg13g2"])
def kit_name(request):
    return request.param


@pytest.fixture
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Points the runner's build folder at a fresh folder and fixes the worker index."""
    folder = tmp_path / "build"
    monkeypatch.setattr(spice, "BUILD", folder)
    monkeypatch.setitem(spice._WORKER, "index", 0)
    return folder


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    """Shares one build folder among the tests of a module, for decks that several tests read."""
    with pytest.MonkeyPatch.context() as patch:
        folder = tmp_path_factory.mktemp("build")
        patch.setattr(spice, "BUILD", folder)
        patch.setitem(spice._WORKER, "index", 0)
        yield folder
