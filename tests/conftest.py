import json
import os
import shutil
import subprocess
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


@pytest.fixture(scope="session")
def views(repo: Path, program, tmp_path_factory) -> Path:
    """Every view of the clean design, built once into a folder of the test run's own."""
    program("make")
    program("xschem")
    program("magic")
    build = tmp_path_factory.mktemp("views")
    run = subprocess.run(["make", "-C", str(repo), f"BUILD={build}", "views"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return build
