# Deliberate test bug: draws a met1 strip under the MIM capacitor of one placed cell of a built
# GDS, CF2 unless another device is named, in the top cell, and writes the file over itself.
# The capm.10 check must fail on it.
import sys

import klayout.db as db

CAPM = (89, 44)
MET1 = (68, 20)
WIDTH_UM = 0.3
INSET_UM = 0.3


def main(path: str, device: str = "CF2") -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    holder = layout.cell(f"{top.name}_{device}")
    if holder is None:
        print(f"met1_under_mim: {path} has no cell {top.name}_{device}", file=sys.stderr)
        return 1
    area = next((instance.bbox() for instance in top.each_inst()
                 if instance.cell_index == holder.cell_index()), None)
    if area is None:
        print(f"met1_under_mim: {device} is not placed in {top.name}", file=sys.stderr)
        return 1

    index = layout.find_layer(*CAPM)
    capm = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    inside = (capm.merged() & db.Region(area)).merged()
    if inside.is_empty():
        print(f"met1_under_mim: no capm inside {device} in {path}", file=sys.stderr)
        return 1
    plate = max(inside.each(), key=lambda polygon: polygon.area())

    box = plate.bbox()
    half = round(WIDTH_UM / 2 / layout.dbu)
    inset = round(INSET_UM / layout.dbu)
    middle = box.center().y
    strip = db.Box(box.left + inset, middle - half, box.right - inset, middle + half)
    if box.width() <= 2 * inset or not (db.Region(strip) - db.Region(plate)).is_empty():
        print(f"met1_under_mim: no room for a {WIDTH_UM} um met1 strip inside the capm of "
              f"{device} at {box.to_dtype(layout.dbu)}", file=sys.stderr)
        return 1
    top.shapes(layout.layer(*MET1)).insert(strip)
    layout.write(path)
    print(f"met1_under_mim: drew met1 {strip.to_dtype(layout.dbu)} um under the capm of {device} "
          f"in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
