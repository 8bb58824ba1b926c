import os
import re
import subprocess

import klayout.db as db
import pytest

from akin_sizer.layout.layers import DRAWING, LABEL
from akin_sizer.layout.pixel import PORTS, LayoutError, build

COLUMNS = ("col", "vdd", "vss", "vbp", "vbpc", "vbnc")
ROWS = ("rst", "gsel", "gselb", "sh", "shb", "vhb", "rselb")


@pytest.fixture(scope="module")
def layout(views):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    return layout


@pytest.fixture
def top(layout):
    return layout.top_cell()


def flat(cell: db.Cell, metal: str) -> db.Region:
    index = cell.layout().find_layer(*DRAWING[metal])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell: db.Cell) -> dict[str, tuple[str, db.Point]]:
    found = {}
    for metal, layer in LABEL.items():
        index = cell.layout().find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.text_pos)
    return found


def labelled_wire(cell: db.Cell, port: str) -> db.Region:
    metal, point = labels(cell)[port]
    return flat(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def edge_span(wire: db.Region, edge: db.Box) -> tuple[int, int, int, int]:
    touching = wire & db.Region(edge)
    assert not touching.is_empty(), f"no metal at the edge {edge}"
    box = touching.bbox()
    return box.left, box.bottom, box.right, box.top


def test_core_sits_in_the_pixel(top):
    assert top.name == "pixel"
    children = {top.layout().cell(index).name for index in top.each_child_cell()}
    assert "ctia_amp" in children


def test_every_port_is_labelled_on_its_metal(top):
    found = labels(top)
    assert [port for port in PORTS if port not in found] == []
    for port in PORTS:
        metal, point = found[port]
        assert any(polygon.inside(point) for polygon in flat(top, metal).each()), \
            f"{port} label is not on {metal}"


def test_column_lines_cross_the_cell(top):
    cell = top.bbox()
    for port in COLUMNS:
        assert labels(top)[port][0] == "met4", port
        wire = labelled_wire(top, port)
        bottom = edge_span(wire, db.Box(cell.left, cell.bottom, cell.right, cell.bottom + 1))
        above = edge_span(wire, db.Box(cell.left, cell.top - 1, cell.right, cell.top))
        assert (bottom[0], bottom[2]) == (above[0], above[2]), port


def test_row_lines_cross_the_cell(top):
    cell = top.bbox()
    for port in ROWS:
        assert labels(top)[port][0] == "met2", port
        wire = labelled_wire(top, port)
        left = edge_span(wire, db.Box(cell.left, cell.bottom, cell.left + 1, cell.top))
        right = edge_span(wire, db.Box(cell.right - 1, cell.bottom, cell.right, cell.top))
        assert (left[1], left[3]) == (right[1], right[3]), port


def test_bump_lands_on_in(top):
    metal, point = labels(top)["in"]
    assert metal == "met5"
    side = round(6.0 / top.layout().dbu)
    bumps = [polygon for polygon in flat(top, "met5").each()
             if polygon.is_box() and polygon.bbox().width() == side
             and polygon.bbox().height() == side]
    assert any(polygon.inside(point) for polygon in bumps)


MF = 'name = "MF"\nx = 25.965\ny = 2.3\nturn = "r180"\n'


@pytest.mark.parametrize("old, new, message", [
    ("width = 30.8\n", "", r"floorplan cell has no width"),
    ("[cell]", "[cell", r"floorplan .*pixel\.toml: .*\(at line \d+"),
    ("[[device]]\n" + MF, "", r"not placed MF$"),
    ("x = 25.965", "x = 26.065", r"MF's source on col lies at x 27\.000, off its track at 26\.9"),
])
def test_bad_floorplan_is_named(repo, views, tmp_path, old, new, message):
    text = (repo / "layout" / "pixel.toml").read_text()
    assert text.count(old) == 1
    floorplan = tmp_path / "pixel.toml"
    floorplan.write_text(text.replace(old, new))
    output = tmp_path / "pixel.gds"
    with pytest.raises(LayoutError, match=message):
        build(views / "netlist" / "pixel.spice", floorplan, views / "gds" / "ctia_amp.gds",
              views / "devices", output, "sky130A")
    assert not output.exists()


def test_missing_floorplan(views, tmp_path):
    with pytest.raises(LayoutError, match="cannot read floorplan"):
        build(views / "netlist" / "pixel.spice", tmp_path / "absent.toml",
              views / "gds" / "ctia_amp.gds", views / "devices", tmp_path / "pixel.gds",
              "sky130A")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(?m)^\.subckt pixel ", ".subckt pix ", "no .subckt pixel"),
    (r"(?m)^(XMR .*) W=0\.42", r"\1", "MR has no W"),
    (r"(?m)^(XCH .*)cap_mim_m3_1", r"\1nokit", "CH uses nokit, which has no generator here"),
    (r"(?m)^(XMF .*) m=1", r"\1 m=2", "MF has m=2; the pixel draws single devices"),
])
def test_bad_pixel_netlist_stops_the_generator(repo, kit, program, views, tmp_path, pattern,
                                                replacement, message):
    text, count = re.subn(pattern, replacement, (views / "netlist" / "pixel.spice").read_text(),
                          count=1)
    assert count == 1
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(text)
    environment = dict(os.environ, SIZES=str(views / "sizes" / "pixel.json"), PIXEL=str(netlist),
                       DEVICES=str(tmp_path / "devices"))
    run = subprocess.run(
        [program("magic"), "-dnull", "-noconsole",
         "-rcfile", str(kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"),
         str(repo / "layout" / "devices.tcl")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 1, output
    assert any(line.startswith("devices.tcl:") and message in line
               for line in output.splitlines()), output
