import re
from pathlib import Path

import klayout.db as db
import pytest

from akin_sizer.layout.layers import DRAWING, LABEL
from akin_sizer.layout.pixel import FLOORPLAN, LayoutError, read_floorplan
from akin_sizer.layout.tile import CELL, build, ports

SHARED = ["vdd", "vss", "vbp", "vbpc", "vbnc"]


@pytest.fixture(scope="module")
def plan(repo: Path):
    return read_floorplan(repo / FLOORPLAN)


@pytest.fixture(scope="module")
def pixel_box(views) -> db.DBox:
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    return layout.cell("pixel").dbbox()


def top_labels(cell: db.Cell) -> list[tuple[str, str, db.DPoint]]:
    found = []
    for metal, layer in LABEL.items():
        index = cell.layout().find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.dtext.trans.disp))
    return found


def test_built_tile_abuts_sixteen_pixels(views, pixel_box):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel_tile.gds"))
    tile = layout.cell(CELL)
    assert tile.dbbox() == db.DBox(0, 0, 4 * pixel_box.width(), 4 * pixel_box.height())
    places = sorted((round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))
                    for instance in tile.each_inst())
    assert places == sorted((round(column * pixel_box.width(), 3),
                             round(row * pixel_box.height(), 3))
                            for row in range(4) for column in range(4))


def test_every_port_is_labelled_in_the_top_cell(views, plan):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel_tile.gds"))
    labels = top_labels(layout.cell(CELL))
    names = [name for name, _, _ in labels]
    expected = ports(4, 4, plan)
    assert sorted(set(names)) == sorted(expected)
    for name in SHARED:
        assert names.count(name) == 4, f"{name} is not labelled once on each column"
    assert all(metal == "met5" for name, metal, _ in labels if name.startswith("in_"))
    assert all(metal == "met2" for name, metal, _ in labels if name.startswith("rst_"))
    assert all(metal == "met4" for name, metal, _ in labels if name.startswith("col_"))


def test_schematic_ports_are_in_the_tile_order(views, plan):
    text = (views / "netlist" / "pixel_tile.spice").read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt pixel_tile (.*)$", text, re.MULTILINE)
    assert header, "no .subckt pixel_tile in the tile's netlist"
    assert header[1].split() == ports(4, 4, plan)
    instances = re.findall(r"^x\S+ (.*) pixel$", text, re.MULTILINE)
    assert len(instances) == 16


def test_three_columns_and_five_rows(repo, views, tmp_path, pixel_box):
    output = tmp_path / "tile.gds"
    layout = build(views / "gds" / "pixel.gds", repo / FLOORPLAN, 5, 3, output)
    tile = layout.cell(CELL)
    assert len(list(tile.each_inst())) == 15
    assert tile.dbbox() == db.DBox(0, 0, 3 * pixel_box.width(), 5 * pixel_box.height())
    names = [name for name, _, _ in top_labels(tile)]
    assert "in_4_2" in names and "rselb_4" in names and "col_2" in names
    assert "in_2_4" not in names and "col_3" not in names


def cut(source: Path, output: Path, metal: str, box: db.DBox) -> Path:
    """A copy of the pixel with one window cut out of a metal in its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("pixel")
    index = layout.find_layer(*DRAWING[metal])
    kept = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    layout.write(str(output))
    return output


def test_a_row_line_short_of_the_edge_fails(repo, views, tmp_path, plan, pixel_box):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    rst = [disp for name, metal, disp in top_labels(layout.cell("pixel")) if name == "rst"][0]
    right = pixel_box.right
    broken = cut(views / "gds" / "pixel.gds", tmp_path / "pixel.gds", "met2",
                 db.DBox(right - 0.2, rst.y - 0.2, right, rst.y + 0.2))
    with pytest.raises(LayoutError, match="rst line on met2 does not reach its right edge"):
        build(broken, repo / FLOORPLAN, 4, 4, tmp_path / "tile.gds")
    assert not (tmp_path / "tile.gds").exists()


def test_a_column_line_short_of_the_edge_fails(repo, views, tmp_path, pixel_box):
    layout = db.Layout()
    layout.read(str(views / "gds" / "pixel.gds"))
    col = [disp for name, metal, disp in top_labels(layout.cell("pixel")) if name == "col"][0]
    top = pixel_box.top
    broken = cut(views / "gds" / "pixel.gds", tmp_path / "pixel.gds", "met4",
                 db.DBox(col.x - 0.4, top - 0.2, col.x + 0.4, top))
    with pytest.raises(LayoutError, match="col line on met4 does not reach its top edge"):
        build(broken, repo / FLOORPLAN, 4, 4, tmp_path / "tile.gds")


@pytest.mark.parametrize("rows, columns, gds, message", [
    (0, 4, "gds/pixel.gds", "a tile of 0 rows and 4 columns is empty"),
    (4, 4, "gds/missing.gds", "is missing"),
    (4, 4, "gds/ctia_amp.gds", "has no cell pixel"),
])
def test_bad_input_is_named(repo, views, tmp_path, rows, columns, gds, message):
    with pytest.raises(LayoutError, match=message):
        build(views / gds, repo / FLOORPLAN, rows, columns, tmp_path / "tile.gds")
