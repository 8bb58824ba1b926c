import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from akin_sizer.layout.layers import LABEL, PIN
from akin_sizer.layout.pixel import PORTS, PROBED

LINES = {"met4": ("col", "vdd", "vss", "vbp", "vbpc", "vbnc"),
         "met2": ("rst", "gsel", "gselb", "sh", "shb", "vhb", "rselb"),
         "met5": ("in",)}


def pins(text: str) -> dict[str, dict[str, str]]:
    found = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        entry = {"layers": set(re.findall(r"LAYER (\S+) ;", body))}
        for key in ("DIRECTION", "USE"):
            match = re.search(rf"{key} (\S+) ;", body)
            entry[key] = match[1] if match else ""
        found[name] = entry
    return found


def abstract(repo: Path, program, gds: Path, cell: str, output: Path):
    magic = program("magic")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    environment = {**os.environ, "GDS": str(gds), "CELL": cell, "LEF": str(output)}
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc),
                           str(repo / "layout/lef.tcl")], cwd=output.parent, env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(views) -> str:
    return (views / "lef" / "pixel.lef").read_text()


def test_abstract_has_the_layout_size(views, built):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    box = layout.top_cell().dbbox()
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", built)
    assert size, "no SIZE in the abstract"
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width(), box.height()))


def test_pins_are_the_ports_on_their_lines(built):
    found = pins(built)
    assert sorted(found) == sorted(PORTS)
    for metal, nets in LINES.items():
        for net in nets:
            assert metal in found[net]["layers"], f"{net} is not on {metal}"
    assert found["vdd"]["USE"] == "POWER"
    assert found["vss"]["USE"] == "GROUND"
    assert found["col"]["DIRECTION"] == "OUTPUT"
    assert all(found[net]["DIRECTION"] == "INPUT" for net in PORTS
               if net not in ("vdd", "vss", "col"))


def test_probed_nets_are_no_pins(built):
    assert not set(PROBED) & set(pins(built))


def test_everything_else_is_obstruction(built):
    obstruction = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", built, re.M | re.S)
    assert obstruction, "no OBS in the abstract"
    assert {"met1", "met2", "met3", "met4"} <= set(re.findall(r"LAYER (\S+) ;", obstruction[1]))


def test_a_port_that_the_abstract_does_not_list_fails(repo, program, views, tmp_path):
    run = abstract(repo, program, views / "gds" / "ctia_amp.gds", "ctia_amp", tmp_path / "x.lef")
    assert run.returncode != 0
    assert "has a port out that the abstract does not list" in run.stdout + run.stderr
    assert not (tmp_path / "x.lef").exists()


def test_a_missing_port_fails(repo, program, views, tmp_path):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    top = layout.top_cell()
    pin, text = layout.find_layer(*PIN["met4"]), layout.find_layer(*LABEL["met4"])
    for label in list(top.shapes(text).each()):
        if label.text_string == "col":
            for shape in list(top.shapes(pin).each_touching(label.bbox())):
                top.shapes(pin).erase(shape)
            top.shapes(text).erase(label)
    layout.write(str(tmp_path / "pixel.gds"))

    run = abstract(repo, program, tmp_path / "pixel.gds", "pixel", tmp_path / "x.lef")
    assert run.returncode != 0
    assert "pixel has no port col" in run.stdout + run.stderr


@pytest.mark.parametrize("cell, gds, message", [
    ("nocell", "gds/pixel.gds", "holds no cell nocell"),
    ("pixel", "gds/missing.gds", "cannot read"),
])
def test_bad_input_is_named(repo, program, views, tmp_path, cell, gds, message):
    run = abstract(repo, program, views / gds, cell, tmp_path / "x.lef")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
