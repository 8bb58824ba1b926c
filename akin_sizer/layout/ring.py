import argparse
import sys
from pathlib import Path

import klayout.db as db

from .layers import DRAWING
from .reading import read_cell


# half of the widest tap gap that the metal checks look across, um
BRIDGE = 1.0


class RingError(Exception):
    pass


def region(cell: db.Cell, layout: db.Layout, name: str) -> db.Region:
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def closed_around(shapes: db.Region, points: list[db.Point]) -> bool:
    """True if one merged polygon has a hole that holds every point."""
    for polygon in shapes.merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if all(inner.inside(point) for point in points):
                return True
    return False


def check(path: Path | str, cell_name: str | None = None) -> list[tuple[str, bool, str]]:
    layout, cell = read_cell(path, cell_name, RingError)

    gates = (region(cell, layout, "poly") & region(cell, layout, "diff")).merged()
    if gates.is_empty():
        raise RingError(f"{cell.name} in {path} has no transistor gates to enclose")
    centres = [polygon.bbox().center() for polygon in gates.each()]

    tap = (region(cell, layout, "tap") & region(cell, layout, "psdm")).merged()
    if tap.is_empty():
        raise RingError(f"{cell.name} in {path} has no p+ tap")
    # the ring proper is the merged tap polygon with a hole around the devices
    ring = db.Region()
    for polygon in tap.each():
        if closed_around(db.Region(polygon), centres):
            ring.insert(polygon)

    results = [("tap", not ring.is_empty(),
                f"p+ tap under psdm {'closes' if not ring.is_empty() else 'does not close'} "
                f"around {len(centres)} devices")]
    # the metals are judged over the tap with its gaps closed, so a cut in the tap alone
    # shows on the tap line only
    bridge = round(BRIDGE / layout.dbu)
    footprint = tap.sized(bridge).sized(-bridge)
    for metal in ("li1", "met1"):
        over = region(cell, layout, metal) & footprint
        closed = closed_around(over, centres)
        results.append((metal, closed,
                        f"{metal} over the tap {'closes' if closed else 'does not close'}"))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.ring")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except RingError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 2
    for layer, passed, text in results:
        print(f"ring {layer:<5} {'pass' if passed else 'FAIL'}  {text}")
    if all(passed for _, passed, _ in results):
        print(f"ring: closed in {args.gds}")
        return 0
    print(f"ring: open in {args.gds}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
