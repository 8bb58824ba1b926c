# Deliberate test bug: removes one segment of the amplifier's guard ring in a built GDS.
# The sign-off's fault run plants it in its copy of the project; the ring check must fail.
import sys

import klayout.db as db

RING_LAYERS = [(65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20)]


def main(path: str) -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    tap = db.Region(top.begin_shapes_rec(layout.find_layer(65, 44)))
    ring = max(tap.merged().each(), key=lambda polygon: polygon.bbox().area())
    box = ring.bbox()
    # one micrometre of the right side, at mid height
    cut = db.Region(db.Box(box.right - 600, box.center().y - 500, box.right + 600,
                           box.center().y + 500))
    for layer in RING_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.shapes(index)
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    layout.write(path)
    print(f"cut_ring: removed the ring's right side at mid height in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
