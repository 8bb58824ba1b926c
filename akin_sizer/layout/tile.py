import argparse
import sys
from pathlib import Path

import klayout.db as db

from .layers import LABEL, PIN
from .pixel import CELL as PIXEL, FLOORPLAN, PORTS, Floorplan, LayoutError, read_floorplan
from .reading import read_cell, region

CELL = "pixel_tile"
BUMP = "in"
COLUMN = "col"
# a line must cover this much of the cell's edge to meet its neighbour
EDGE_UM = 0.01


def lines(plan: Floorplan) -> tuple[list[str], list[str]]:
    """The pixel's row lines and column lines, in the order of its ports."""
    return ([name for name in PORTS if name in plan.rows],
            [name for name in PORTS if name in plan.columns])


def ports(rows: int, columns: int, plan: Floorplan) -> list[str]:
    """The tile's ports in the order of its schematic: the bumps row by row, the shared lines,
    each row's lines, then the columns."""
    row_lines, column_lines = lines(plan)
    names = [f"{BUMP}_{row}_{column}" for row in range(rows) for column in range(columns)]
    names += [name for name in column_lines if name != COLUMN]
    names += [f"{line}_{row}" for row in range(rows) for line in row_lines]
    return names + [f"{COLUMN}_{column}" for column in range(columns)]


def pixel_labels(layout: db.Layout, cell: db.Cell) -> dict[str, tuple[str, db.DBox]]:
    """Each port of the pixel with the metal and the pin box of its label in the top cell."""
    found = {}
    for metal in LABEL:
        text_layer = layout.find_layer(*LABEL[metal])
        pin_layer = layout.find_layer(*PIN[metal])
        if text_layer is None or pin_layer is None:
            continue
        pins = [shape.dbox for shape in cell.shapes(pin_layer).each() if shape.is_box()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text() or shape.text_string not in PORTS:
                continue
            at = shape.dtext.trans.disp
            boxes = [box for box in pins if box.contains(db.DPoint(at.x, at.y))]
            if boxes:
                found[shape.text_string] = (metal, boxes[0])
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise LayoutError(f"the pixel has no pinned label for {', '.join(missing)}")
    return found


def edge_reach(layout: db.Layout, cell: db.Cell, metal: str, box: db.DBox, vertical: bool,
               name: str) -> None:
    """A line that crosses the cell reaches both edges on its track."""
    bounds = cell.dbbox()
    shapes = region(cell, layout, metal).merged()
    if vertical:
        x = box.center().x
        ends = {"bottom": db.DBox(x - EDGE_UM, bounds.bottom, x + EDGE_UM, bounds.bottom + EDGE_UM),
                "top": db.DBox(x - EDGE_UM, bounds.top - EDGE_UM, x + EDGE_UM, bounds.top)}
    else:
        y = box.center().y
        ends = {"left": db.DBox(bounds.left, y - EDGE_UM, bounds.left + EDGE_UM, y + EDGE_UM),
                "right": db.DBox(bounds.right - EDGE_UM, y - EDGE_UM, bounds.right, y + EDGE_UM)}
    for side, end in ends.items():
        probe = db.Region(end.to_itype(layout.dbu))
        if not (probe - shapes).is_empty():
            raise LayoutError(f"the pixel's {name} line on {metal} does not reach its {side} edge")


def build(pixel_path: Path, floorplan_path: Path, rows: int, columns: int,
          output: Path) -> db.Layout:
    if rows < 1 or columns < 1:
        raise LayoutError(f"a tile of {rows} rows and {columns} columns is empty")
    plan = read_floorplan(floorplan_path)
    layout, pixel = read_cell(pixel_path, PIXEL, LayoutError)
    labels = pixel_labels(layout, pixel)

    row_lines, column_lines = lines(plan)
    if COLUMN not in column_lines:
        raise LayoutError(f"the floorplan has no {COLUMN} line")
    for name in row_lines + column_lines:
        metal, box = labels[name]
        edge_reach(layout, pixel, metal, box, name in column_lines, name)

    if layout.cell(CELL) is not None:
        raise LayoutError(f"{pixel_path} already holds a cell {CELL}")
    tile = layout.create_cell(CELL)
    width, height = pixel.dbbox().width(), pixel.dbbox().height()
    for row in range(rows):
        for column in range(columns):
            place = db.DCplxTrans(column * width - pixel.dbbox().left,
                                  row * height - pixel.dbbox().bottom)
            tile.insert(db.DCellInstArray(pixel.cell_index(), place))

    # labels in the top cell, one for each port, and one for each piece of a shared line
    def label(name: str, metal: str, box: db.DBox, row: int, column: int) -> None:
        moved = box.moved(db.DVector(column * width - pixel.dbbox().left,
                                     row * height - pixel.dbbox().bottom))
        tile.shapes(layout.layer(*PIN[metal])).insert(moved)
        tile.shapes(layout.layer(*LABEL[metal])).insert(
            db.DText(name, db.DTrans(moved.center().x, moved.center().y)))

    metal, box = labels[BUMP]
    for row in range(rows):
        for column in range(columns):
            label(f"{BUMP}_{row}_{column}", metal, box, row, column)
    for name in row_lines:
        metal, box = labels[name]
        for row in range(rows):
            label(f"{name}_{row}", metal, box, row, 0)
    for name in column_lines:
        metal, box = labels[name]
        for column in range(columns):
            label(f"{name}_{column}" if name == COLUMN else name, metal, box, 0, column)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.tile")
    parser.add_argument("--pixel", type=Path, default=Path("build/gds/pixel.gds"))
    parser.add_argument("--floorplan", type=Path, default=FLOORPLAN)
    parser.add_argument("--rows", type=int, default=4)
    parser.add_argument("--columns", type=int, default=4)
    parser.add_argument("--output", type=Path, default=Path("build/gds/pixel_tile.gds"))
    args = parser.parse_args(argv)
    try:
        layout = build(args.pixel, args.floorplan, args.rows, args.columns, args.output)
    except LayoutError as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1
    box = layout.cell(CELL).dbbox()
    print(f"tile: wrote {args.output}, {args.rows} x {args.columns} pixels, "
          f"{box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
