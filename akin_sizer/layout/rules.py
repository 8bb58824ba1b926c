import argparse
import sys
from pathlib import Path

import klayout.db as db

from .layers import DRAWING
from .reading import read_cell

RULE = "hvntm.3"
ENCLOSURE_UM = 0.185

MIM_RULE = "capm.10"
UNDER_MIM = ("nwell", "diff", "tap", "poly", "li1", "met1")


class RulesError(Exception):
    pass


def load(path: Path | str, cell_name: str | None = None) -> tuple[db.Layout, db.Cell]:
    """The layout and its named cell, or its only top cell, flattened."""
    layout, cell = read_cell(path, cell_name, RulesError)
    cell.flatten(-1, True)
    return layout, cell


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*DRAWING[name])
    return db.Region() if index is None else db.Region(cell.shapes(index))


def n_diffusions(layout: db.Layout, cell: db.Cell) -> list[db.Polygon]:
    """n+ diffusion of the thick-oxide nfets: diff under nsdm and hvi, outside nwell."""
    found = ((region(layout, cell, "diff") & region(layout, cell, "nsdm")
              & region(layout, cell, "hvi")) - region(layout, cell, "nwell")).merged()
    return sorted(found.each(), key=lambda polygon: (polygon.bbox().left,
                                                      polygon.bbox().bottom))


def um(box: db.Box, dbu: float) -> str:
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def check(path: Path | str, cell_name: str | None = None) -> tuple[str, list[tuple[bool, str]]]:
    """hvntm.3 on every thick-oxide n+ diffusion: one (passed, text) line per diffusion, with
    each place where the enclosure is short or missing."""
    layout, cell = load(path, cell_name)
    return cell.name, tip_implant(layout, cell, path)


def check_mim(path: Path | str, cell_name: str | None = None) -> tuple[str, list[tuple[bool, str]]]:
    """capm.10 on every capacitor: one (passed, text) line per merged capm polygon, none if the
    cell has no capm."""
    layout, cell = load(path, cell_name)
    return cell.name, mim_clearance(layout, cell)


def tip_implant(layout: db.Layout, cell: db.Cell, path: Path | str) -> list[tuple[bool, str]]:
    diffusions = n_diffusions(layout, cell)
    if not diffusions:
        raise RulesError(f"{cell.name} in {path} has no n+ diffusion under hvi outside nwell, "
                         f"so {RULE} has nothing to check")
    implant = region(layout, cell, "hvntm")
    distance = round(ENCLOSURE_UM / layout.dbu)

    results = []
    for diffusion in diffusions:
        alone = db.Region(diffusion)
        places = []
        for uncovered in (alone - implant).merged().each():
            places.append(f"no hvntm over {um(uncovered.bbox(), layout.dbu)}")
        for pair in alone.enclosed_check(implant, distance).each():
            places.append(f"enclosed by {pair.distance() * layout.dbu:.3f} um at "
                          f"{um(pair.first.bbox(), layout.dbu)}")
        where = f"n+ diffusion at {um(diffusion.bbox(), layout.dbu)}"
        if places:
            results.extend((False, f"{where}: {place}") for place in places)
        else:
            results.append((True, f"{where} enclosed by at least {ENCLOSURE_UM:.3f} um"))
    return results


def mim_clearance(layout: db.Layout, cell: db.Cell) -> list[tuple[bool, str]]:
    capacitors = sorted(region(layout, cell, "capm").merged().each(),
                        key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    edges = {name: region(layout, cell, name).merged().edges() for name in UNDER_MIM}

    results = []
    for capacitor in capacitors:
        # inside_part leaves out edge parts on the capm boundary, so a plane that covers the
        # whole capacitor, or stops exactly at its edge, passes as the kit's deck has it
        places = []
        for name, layer_edges in edges.items():
            inside = layer_edges.inside_part(db.Region(capacitor))
            if inside.is_empty():
                continue
            count = inside.count()
            if count == 1:
                places.append(f"{name} edge at {um(inside.bbox(), layout.dbu)}")
            else:
                places.append(f"{name} {count} edges within {um(inside.bbox(), layout.dbu)}")
        where = f"capm at {um(capacitor.bbox(), layout.dbu)}"
        if places:
            results.append((False, f"{where}: {'; '.join(places)}"))
        else:
            results.append((True, f"{where} clear of {', '.join(UNDER_MIM[:-1])} and "
                                  f"{UNDER_MIM[-1]}"))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.rules")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        results = tip_implant(layout, cell, args.gds)
        capacitors = mim_clearance(layout, cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    name = cell.name

    print(f"rules: {RULE}, hvntm (125/20) around every n+ diffusion (65/20 under 93/44 and "
          f"75/20, outside 64/20) of {name}, flattened, by {ENCLOSURE_UM:.3f} um")
    for passed, text in results:
        print(f"rules {RULE} {'pass' if passed else 'FAIL'}  {text}")
    tip_met = all(passed for passed, _ in results)
    if tip_met:
        print(f"rules: {RULE} met in {args.gds}")
    else:
        print(f"rules: {RULE} broken in {args.gds}")

    layers = [f"{layer} ({'/'.join(map(str, DRAWING[layer]))})" for layer in UNDER_MIM]
    print(f"rules: {MIM_RULE}, no edge of {', '.join(layers[:-1])} or {layers[-1]} inside "
          f"capm (89/44) of {name}, flattened")
    if not capacitors:
        print(f"rules: {MIM_RULE} has no MIM to check, {name} has no capm (89/44)")
    for passed, text in capacitors:
        print(f"rules {MIM_RULE} {'pass' if passed else 'FAIL'}  {text}")
    mim_met = all(passed for passed, _ in capacitors)
    print(f"rules: {MIM_RULE} {'met' if mim_met else 'broken'} in {args.gds}")
    return 0 if tip_met and mim_met else 1


if __name__ == "__main__":
    sys.exit(main())
