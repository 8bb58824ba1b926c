# Deliberate test bug: cuts the met4 that joins CF1's top plate to in, in the top cell of a built
# pixel GDS, just under the capacitor and across its capm alone, and writes the file over itself.
# The top plate is left floating, so LVS must fail.
import sys

import klayout.db as db

CAPM = (89, 44)
MET4 = (71, 20)
# the cut lies this far under the capm's lower edge, um
GAP = (0.15, 0.45)


def main(path: str, device: str = "CF1") -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    holder = layout.cell(f"{top.name}_{device}")
    if holder is None:
        print(f"open_feedback_plate: {path} has no cell {top.name}_{device}", file=sys.stderr)
        return 1
    placed = next((instance for instance in top.each_inst()
                   if instance.cell_index == holder.cell_index()), None)
    capm_layer = layout.find_layer(*CAPM)
    met4_layer = layout.find_layer(*MET4)
    if placed is None or capm_layer is None or met4_layer is None:
        print(f"open_feedback_plate: {device} is not placed with its capm in {top.name}",
              file=sys.stderr)
        return 1

    capm = db.Region(holder.begin_shapes_rec(capm_layer)).transformed(placed.trans).bbox()
    dbu = layout.dbu
    cut = db.Region(db.Box(capm.left, capm.bottom - round(GAP[1] / dbu), capm.right,
                           capm.bottom - round(GAP[0] / dbu)))
    shapes = top.shapes(met4_layer)
    metal = db.Region(shapes)
    if (metal & cut).is_empty():
        print(f"open_feedback_plate: no met4 of the top cell leaves {device}'s top plate",
              file=sys.stderr)
        return 1
    shapes.clear()
    shapes.insert(metal - cut)
    layout.write(path)
    print(f"open_feedback_plate: cut the met4 under {device} across "
          f"{capm.to_dtype(dbu).left:.3f} um to {capm.to_dtype(dbu).right:.3f} um in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
