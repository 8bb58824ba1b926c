import re
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

from akin_sizer.layout import rules
from akin_sizer.layout.rules import RulesError
from akin_sizer.layout.shapes import Canvas

DIFF = (0.0, 0.0, 2.0, 1.0)
ENCLOSURE = 0.185
SIDES = ("left", "bottom", "right", "top")


def nfet(canvas: Canvas, x: float, y: float, margins: dict[str, float] | None = None,
         implant: bool = True) -> None:
    """An n+ diffusion with its origin at (x, y) and hvntm around it, each side's margin given."""
    left, bottom, right, top = x + DIFF[0], y + DIFF[1], x + DIFF[2], y + DIFF[3]
    canvas.box("diff", left, bottom, right, top)
    canvas.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if implant:
        margin = {side: ENCLOSURE for side in SIDES} | (margins or {})
        canvas.box("hvntm", left - margin["left"], bottom - margin["bottom"],
                   right + margin["right"], top + margin["top"])


def pfet(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("diff", x, y, x + 2.0, y + 1.0)
    canvas.box("psdm", x - 0.125, y - 0.125, x + 2.125, y + 1.125)
    canvas.box("nwell", x - 0.4, y - 0.4, x + 2.4, y + 1.4)


@pytest.fixture
def draw(tmp_path):
    def write_case(*devices, name="rules_case"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell)
        canvas.box("hvi", -2.0, -2.0, 12.0, 6.0)
        for device in devices:
            device(canvas)
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return path
    return write_case


def lines(path: Path) -> list[tuple[bool, str]]:
    return rules.check(path)[1]


def test_enclosure_at_the_rule_passes(draw):
    path = draw(lambda canvas: nfet(canvas, 0, 0))
    assert [passed for passed, _ in lines(path)] == [True]
    assert rules.main([str(path)]) == 0


@pytest.mark.parametrize("side", SIDES)
def test_enclosure_just_short_fails_on_each_side(draw, side):
    path = draw(lambda canvas: nfet(canvas, 0, 0, {side: 0.180}))
    (passed, text), = lines(path)
    assert not passed
    assert "enclosed by 0.180 um" in text
    assert rules.main([str(path)]) == 1


@pytest.mark.parametrize("side", SIDES)
def test_enclosure_at_the_rule_on_one_side_with_wide_others_passes(draw, side):
    margins = {other: 0.5 for other in SIDES if other != side}
    assert lines(draw(lambda canvas: nfet(canvas, 0, 0, margins)))[0][0]


def test_n_diffusion_without_hvntm_fails(draw):
    (passed, text), = lines(draw(lambda canvas: nfet(canvas, 0, 0, implant=False)))
    assert not passed
    assert text.endswith("no hvntm over (0.000, 0.000; 2.000, 1.000) um")


def test_pfet_without_hvntm_passes(draw):
    path = draw(lambda canvas: nfet(canvas, 0, 0), lambda canvas: pfet(canvas, 6, 0))
    assert lines(path) == [(True, "n+ diffusion at (0.000, 0.000; 2.000, 1.000) um enclosed by "
                                  "at least 0.185 um")]


@pytest.mark.parametrize("broken_first", [True, False])
def test_the_broken_device_is_named_whichever_is_drawn_first(draw, broken_first):
    broken = partial(nfet, x=6, y=2, margins={"top": 0.1})
    whole = partial(nfet, x=0, y=0)
    path = draw(*((broken, whole) if broken_first else (whole, broken)))
    verdicts = {text.split(" um")[0]: passed for passed, text in lines(path)}
    assert verdicts == {"n+ diffusion at (0.000, 0.000; 2.000, 1.000)": True,
                        "n+ diffusion at (6.000, 2.000; 8.000, 3.000)": False}


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("device")
    nfet(Canvas(layout, device), 0, 0, {"right": 0.1})
    Canvas(layout, device).box("hvi", -1, -1, 3, 2)
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(5, 5))))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    (passed, text), = lines(path)
    assert not passed and "(5.000, 5.000; 7.000, 6.000)" in text


def test_layout_without_thick_oxide_nfet_fails(draw):
    with pytest.raises(RulesError, match="has nothing to check"):
        rules.check(draw(lambda canvas: pfet(canvas, 0, 0)))


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "layout" in capsys.readouterr().err


def test_missing_cell_fails(draw, capsys):
    path = draw(lambda canvas: nfet(canvas, 0, 0))
    assert rules.main([str(path), "pixel"]) == 2
    assert f"{path} has no cell pixel" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    assert rules.main([str(path)]) == 2
    assert f"cannot read {path}" in capsys.readouterr().err


# the built amplifier

@pytest.mark.parametrize("device", ["M1", "M2"])
def test_tip_implant_removed_over_a_built_device_fails(repo, tmp_path, device):
    copy = tmp_path / "ctia_amp.gds"
    shutil.copy(repo / "build/gds/ctia_amp.gds", copy)
    assert rules.main([str(copy)]) == 0
    planted = subprocess.run([sys.executable, str(repo / "tests/faults/drop_tip_implant.py"),
                              str(copy), device], capture_output=True, text=True)
    assert planted.returncode == 0, planted.stderr
    # the one failing diffusion lies inside the named device's cell as placed
    layout = db.Layout()
    layout.read(str(repo / "build/gds/ctia_amp.gds"))
    holder = layout.cell(f"ctia_amp_{device}").cell_index()
    placed = next(instance.dbbox() for instance in layout.top_cell().each_inst()
                  if instance.cell_index == holder)
    failed = [text for passed, text in lines(copy) if not passed]
    assert len(failed) == 1 and "no hvntm over" in failed[0]
    corners = [float(value) for value in re.search(r"at \((.+?)\) um:", failed[0])[1]
               .replace(";", ",").split(",")]
    assert placed.contains(db.DPoint(*corners[:2])) and placed.contains(db.DPoint(*corners[2:]))
    assert rules.main([str(copy)]) == 1
