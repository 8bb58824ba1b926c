import json
import os
import shutil
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def repo() -> Path:
    return Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def cases(repo: Path) -> Path:
    return repo / "tests" / "cases"


@pytest.fixture(scope="session")
def kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


@pytest.fixture(scope="session")
def program():
    # a missing tool must fail the test, never skip it
    def find(name: str) -> str:
        path = shutil.which(name)
        assert path, f"{name} is not on PATH"
        return path
    return find


@pytest.fixture
def edited_sizes(repo: Path, tmp_path: Path):
    """The sizes of make sizes, changed in place by edit and written to a file of the test's own;
    a missing build fails here."""
    def write(edit=None) -> Path:
        data = json.loads((repo / "build" / "sizes" / "pixel.json").read_text())
        if edit:
            edit(data)
        path = tmp_path / "pixel.json"
        path.write_text(json.dumps(data))
        return path
    return write
