# Deliberate test bug: removes the hvntm (tip implant) shape over one nfet of a built GDS, M1
# unless another device is named, in a flattened copy of the top cell written over the file.
# The sign-off's fault run plants it in its copy of the project; the hvntm.3 check must fail.
import sys

import klayout.db as db

HVNTM = (125, 20)


def main(path: str, device: str = "M1") -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    holder = layout.cell(f"{top.name}_{device}")
    if holder is None:
        print(f"drop_tip_implant: {path} has no cell {top.name}_{device}", file=sys.stderr)
        return 1
    area = next((instance.bbox() for instance in top.each_inst()
                 if instance.cell_index == holder.cell_index()), None)
    if area is None:
        print(f"drop_tip_implant: {device} is not placed in {top.name}", file=sys.stderr)
        return 1

    top.flatten(-1, True)
    shapes = top.shapes(layout.layer(*HVNTM))
    implant = db.Region(shapes).merged()
    over = implant.interacting(db.Region(area))
    if over.is_empty():
        print(f"drop_tip_implant: no hvntm over {device} in {path}", file=sys.stderr)
        return 1
    shapes.clear()
    shapes.insert(implant - over)
    layout.write(path)
    print(f"drop_tip_implant: removed {over.count()} hvntm shape over {device} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
