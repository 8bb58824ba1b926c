from pathlib import Path

import klayout.db as db

from .layers import DRAWING


def read_cell(path: Path | str, cell_name: str | None, error: type[Exception]) \
        -> tuple[db.Layout, db.Cell]:
    """A GDS file's named cell, or its only top cell; anything else raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path}: {problem}") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise error(f"{path} has {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path} has no cell {cell_name}")
    return layout, cell


def region(cell: db.Cell, layout: db.Layout, name: str) -> db.Region:
    """Every shape of a drawing layer in a cell and its subcells."""
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
