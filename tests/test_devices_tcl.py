import os
import subprocess

import klayout.db as db
import pytest

from akin_sizer.layout import ring
from akin_sizer.layout.amplifier import build
from akin_sizer.layout.layers import DRAWING


def draw(kit, program, repo, sizes, devices):
    magic = program("magic")
    environment = dict(os.environ, SIZES=str(sizes), DEVICES=str(devices))
    return subprocess.run(
        [magic, "-dnull", "-noconsole",
         "-rcfile", str(kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"),
         str(repo / "layout" / "devices.tcl")],
        cwd=devices.parent, env=environment, capture_output=True, text=True, timeout=120)


def drop_w(data):
    del data["amplifier"][1]["w_um"]


def foreign_model(data):
    data["amplifier"][0]["model"] = "nokit_fet"


@pytest.mark.parametrize("edit, message", [
    (drop_w, "M2 has no w_um"),
    (foreign_model, "M1 uses nokit_fet, which has no generator here"),
])
def test_bad_sizes_stop_the_generator(repo, kit, program, edited_sizes, tmp_path, edit, message):
    run = draw(kit, program, repo, edited_sizes(edit), tmp_path / "devices")
    output = run.stdout + run.stderr
    assert run.returncode == 1, output
    assert any(line.startswith("devices.tcl:") and message in line
               for line in output.splitlines()), output


@pytest.mark.parametrize("text, message", [(None, "cannot read sizes"),
                                           ('{"amplifier": [', "not JSON")])
def test_missing_or_garbled_sizes(repo, kit, program, tmp_path, text, message):
    sizes = tmp_path / "pixel.json"
    if text is not None:
        sizes.write_text(text)
    run = draw(kit, program, repo, sizes, tmp_path / "devices")
    assert run.returncode == 1
    assert message in run.stdout + run.stderr


def test_mirror_units_share_one_diffusion(repo, kit, program, edited_sizes, tmp_path):
    """Two units of M4, as a doubled mirror ratio gives, are drawn and wired as two fingers."""
    widths, gates = [], []

    def double_m4(data):
        data["amplifier"][3]["units"] = 2
        widths.append(data["amplifier"][3]["w_um"])
        gates.append(sum(device["fingers"] * device["units"] for device in data["amplifier"]))
    sizes = edited_sizes(double_m4)
    run = draw(kit, program, repo, sizes, tmp_path / "devices")
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"M4 pfet_g5v0d10v5 W={widths[0]:g} L=8.0 nf=2" in run.stdout

    output = tmp_path / "ctia_amp.gds"
    build(sizes, tmp_path / "devices", output, "sky130A")
    assert all(passed for _, passed, _ in ring.check(output))
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*DRAWING["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*DRAWING["diff"])))
    assert (poly & diff).merged().count() == gates[0]
