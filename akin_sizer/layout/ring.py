import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .reading import read_cell, region


# half of the widest tap gap that the metal checks look across, um
BRIDGE = 1.0


class RingError(Exception):
    pass


@dataclass
class Devices:
    where: str
    centres: list[db.Point]


def gates(cell: db.Cell, layout: db.Layout) -> db.Region:
    return (region(cell, layout, "poly") & region(cell, layout, "diff")).merged()


def centres(shapes: db.Region) -> list[db.Point]:
    return [polygon.bbox().center() for polygon in shapes.each()]


def placements(top: db.Cell, sub: db.Cell) -> list[tuple[db.ICplxTrans, db.DCplxTrans]]:
    if sub.cell_index() == top.cell_index():
        return [(db.ICplxTrans(), db.DCplxTrans())]
    found = []
    instances = top.begin_instances_rec()
    instances.targets = [sub.cell_index()]
    while not instances.at_end():
        found.append((instances.trans() * instances.inst_trans(),
                      instances.dtrans() * instances.inst_dtrans()))
        instances.next()
    return found


def placed(trans: db.DCplxTrans) -> str:
    if trans.is_ortho() and not trans.is_mag():
        return str(trans.s_trans())
    return str(trans)


def devices(layout: db.Layout, top: db.Cell, path: Path | str,
            devices_from: str | None) -> list[Devices]:
    if devices_from is None:
        found = centres(gates(top, layout))
        if not found:
            raise RingError(f"{top.name} in {path} has no transistor gates to enclose")
        return [Devices(top.name, found)]

    sub = layout.cell(devices_from)
    if sub is None:
        raise RingError(f"{path} has no cell {devices_from} to take devices from")
    where = placements(top, sub)
    if not where:
        raise RingError(f"{devices_from} is not placed under {top.name} in {path}")
    own = gates(sub, layout)
    if own.is_empty():
        raise RingError(f"{devices_from} in {path} has no transistor gates to enclose")
    return [Devices(placed(dtrans), centres(own.transformed(trans))) for trans, dtrans in where]


def closed_around(shapes: db.Region, points: list[db.Point]) -> bool:
    """True if one merged polygon has a hole that holds every point."""
    for polygon in shapes.merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if all(inner.inside(point) for point in points):
                return True
    return False


def check(path: Path | str, cell_name: str | None = None,
          devices_from: str | None = None) -> list[tuple[str, bool, str]]:
    layout, cell = read_cell(path, cell_name, RingError)
    groups = devices(layout, cell, path, devices_from)

    tap = (region(cell, layout, "tap") & region(cell, layout, "psdm")).merged()
    if tap.is_empty():
        raise RingError(f"{cell.name} in {path} has no p+ tap")

    count = sum(len(group.centres) for group in groups)
    if devices_from is None:
        source = f"{count} devices"
    elif len(groups) == 1:
        source = f"{count} devices of {devices_from} at {groups[0].where}"
    else:
        source = (f"{count} devices, {len(groups[0].centres)} from each of {len(groups)} "
                  f"placements of {devices_from} ({'; '.join(group.where for group in groups)})")

    def judged(shapes: db.Region, what: str, around: str = "") -> tuple[bool, str]:
        # each placement is judged on its own, so cores in separate rings pass
        open_at = [group.where for group in groups if not closed_around(shapes, group.centres)]
        text = f"{what} {'does not close' if open_at else 'closes'}{around}"
        if open_at and len(groups) > 1:
            text += f", open at {'; '.join(open_at)}"
        return not open_at, text

    results = [("tap", *judged(tap, "p+ tap under psdm", f" around {source}"))]

    # the metals are judged over the tap with its gaps closed, so a cut in the tap alone
    # shows on the tap line only
    bridge = round(BRIDGE / layout.dbu)
    footprint = tap.sized(bridge).sized(-bridge)
    for metal in ("li1", "met1"):
        over = region(cell, layout, metal) & footprint
        results.append((metal, *judged(over, f"{metal} over the tap")))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.ring")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--devices-from", metavar="SUBCELL")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell, args.devices_from)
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
