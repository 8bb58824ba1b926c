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
    path = tmp_path / "absent.gds"
    assert rules.main([str(path)]) == 2
    printed = capsys.readouterr()
    assert f"layout {path} is missing" in printed.err and printed.out == ""


def test_missing_cell_fails(draw, capsys):
    path = draw(lambda canvas: nfet(canvas, 0, 0))
    assert rules.main([str(path), "pixel"]) == 2
    assert f"{path} has no cell pixel" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    assert rules.main([str(path)]) == 2
    printed = capsys.readouterr()
    assert f"cannot read {path}" in printed.err and printed.out == ""


# capm.10

def capacitor(canvas: Canvas, x: float, y: float, size: float = 5.0) -> None:
    canvas.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    canvas.box("capm", x, y, x + size, y + size)


def mim_case(draw, *drawings):
    return draw(lambda canvas: nfet(canvas, 0, 0), lambda canvas: capacitor(canvas, 20, 0),
                *drawings)


def mim_lines(path: Path) -> list[tuple[bool, str]]:
    return rules.check_mim(path)[1]


@pytest.mark.parametrize("reach, passes", [(0.005, False), (-0.005, True)])
def test_poly_reaching_under_capm_fails_and_stopping_short_passes(draw, reach, passes):
    path = mim_case(draw, lambda canvas: canvas.box("poly", 18, 2, 20 + reach, 2.5))
    (passed, text), = mim_lines(path)
    assert passed == passes
    if not passes:
        assert text == ("capm at (20.000, 0.000; 25.000, 5.000) um: poly 3 edges within "
                        "(20.000, 2.000; 20.005, 2.500) um")
    assert rules.main([str(path)]) == (0 if passes else 1)


@pytest.mark.parametrize("layer", rules.UNDER_MIM)
def test_each_listed_layer_under_capm_fails(draw, layer):
    (passed, text), = mim_lines(mim_case(draw, lambda canvas: canvas.box(layer, 21, 1, 22, 2)))
    assert not passed and text.endswith(f": {layer} 4 edges within (21.000, 1.000; 22.000, "
                                        f"2.000) um")


@pytest.mark.parametrize("layer, box", [("met1", (19, -1, 26, 6)), ("met2", (21, 2, 24, 2.5))])
def test_met1_plane_over_the_whole_capacitor_and_met2_under_it_pass(draw, layer, box):
    path = mim_case(draw, lambda canvas: canvas.box(layer, *box))
    assert mim_lines(path) == [(True, "capm at (20.000, 0.000; 25.000, 5.000) um clear of nwell, "
                                      "diff, tap, poly, li1 and met1")]


@pytest.mark.parametrize("broken_first", [True, False])
def test_the_broken_capacitor_is_named_whichever_is_drawn_first(draw, broken_first):
    def broken(canvas):
        capacitor(canvas, 30, 2)
        canvas.box("li1", 31, 3, 32, 3.5)

    whole = partial(capacitor, x=20, y=0)
    path = draw(lambda canvas: nfet(canvas, 0, 0), *((broken, whole) if broken_first
                                                      else (whole, broken)))
    verdicts = {text.split(" um")[0]: passed for passed, text in mim_lines(path)}
    assert verdicts == {"capm at (20.000, 0.000; 25.000, 5.000)": True,
                        "capm at (30.000, 2.000; 35.000, 7.000)": False}


def test_layout_without_capm_says_so_and_passes(draw, capsys):
    path = draw(lambda canvas: nfet(canvas, 0, 0))
    assert mim_lines(path) == []
    assert rules.main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "rules: capm.10 has no MIM to check, rules_case has no capm (89/44)" in printed
    assert printed[-1] == f"rules: capm.10 met in {path}"


def test_one_invocation_runs_both_rules(draw):
    path = mim_case(draw, lambda canvas: canvas.box("met1", 22, 1, 23, 4))
    run = subprocess.run([sys.executable, "-m", "akin_sizer.layout.rules", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    printed = run.stdout.splitlines()
    assert f"rules: hvntm.3 met in {path}" in printed
    assert any(line.startswith("rules capm.10 FAIL  capm at (20.000") for line in printed)
    assert printed[-1] == f"rules: capm.10 broken in {path}"


def pixel(path: Path) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    holder = layout.create_cell("pixel_CF2")
    capacitor(Canvas(layout, holder), 0, 0, size=4.0)
    top = layout.create_cell("pixel")
    canvas = Canvas(layout, top)
    canvas.box("hvi", -2.0, -2.0, 12.0, 6.0)
    nfet(canvas, 0, 0)
    top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(20, 1))))
    layout.write(str(path))
    return path


def plant(repo: Path, path: Path, *device: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(repo / "tests/faults/met1_under_mim.py"),
                           str(path), *device], capture_output=True, text=True)


def test_met1_strip_planted_under_the_mim_fails(repo, tmp_path, capsys):
    clean = pixel(tmp_path / "pixel.gds")
    copy = tmp_path / "planted.gds"
    shutil.copy(clean, copy)
    planted = plant(repo, copy)
    assert planted.returncode == 0, planted.stderr
    assert "drew met1" in planted.stdout

    assert rules.main([str(clean)]) == 0
    assert rules.main([str(copy)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert f"rules: capm.10 met in {clean}" in printed
    assert f"rules: capm.10 broken in {copy}" in printed
    assert ("rules capm.10 FAIL  capm at (20.000, 1.000; 24.000, 5.000) um: met1 4 edges within "
            "(20.300, 2.850; 23.700, 3.150) um") in printed


def test_planting_without_the_capacitor_cell_fails(repo, tmp_path):
    path = pixel(tmp_path / "pixel.gds")
    before = path.read_bytes()
    planted = plant(repo, path, "CF9")
    assert planted.returncode == 1
    assert f"{path} has no cell pixel_CF9" in planted.stderr
    assert path.read_bytes() == before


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
