import math

import klayout.db as db

from .layers import DRAWING, LABEL, PIN

# sky130 contact and via rules, um
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
GRID = 0.005
TAP_CONTACT_ENCLOSURE = 0.125
IMPLANT_ENCLOSURE = 0.125
VIA = 0.15
VIA_PAD = 0.32


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


class Canvas:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name: str) -> int:
        return self.layout.layer(*DRAWING[name])

    def box(self, name: str, left: float, bottom: float, right: float, top: float) -> db.DBox:
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def square(self, name: str, x: float, y: float, size: float) -> db.DBox:
        half = size / 2
        return self.box(name, x - half, y - half, x + half, y + half)

    def wire(self, name: str, points: list[tuple[float, float]], width: float) -> None:
        # rectangles with square ends half a width past each point, so corners are filled
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"wire segment {x0},{y0} to {x1},{y1} is not straight")
            self.box(name, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)

    def contact_row(self, name: str, area: db.DBox, size: float = CONTACT,
                    space: float = CONTACT_SPACE) -> int:
        """Fills a box with one row or column of square cuts, centred across it."""
        pitch = size + space
        horizontal = area.width() >= area.height()
        length = area.width() if horizontal else area.height()
        count = int(math.floor((length - size) / pitch + 1e-9)) + 1
        if count < 1 or min(area.width(), area.height()) < size - 1e-9:
            raise ValueError(f"no room for a {name} cut in {area}")
        span = (count - 1) * pitch
        centre = area.center()
        # the first cut is snapped and the rest follow at the exact pitch, so that rounding
        # never brings two cuts closer than the rule
        if horizontal:
            first, across = snap(centre.x - span / 2), snap(centre.y)
        else:
            first, across = snap(centre.y - span / 2), snap(centre.x)
        for index in range(count):
            along = round(first + index * pitch, 6)
            if horizontal:
                self.square(name, along, across, size)
            else:
                self.square(name, across, along, size)
        return count

    def via_stack(self, x: float, y: float) -> None:
        self.square("met1", x, y, VIA_PAD)
        self.square("via", x, y, VIA)
        self.square("met2", x, y, VIA_PAD)

    def label(self, metal: str, text: str, area: db.DBox) -> None:
        self.cell.shapes(self.layout.layer(*PIN[metal])).insert(area)
        self.name(metal, text, area.center())

    def name(self, metal: str, text: str, at: db.DPoint) -> None:
        """A net name with no pin shape, which Magic reads as a label and not as a port."""
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(at)))

    def tap_strip(self, area: db.DBox, implant: str, corner_gap: float = 0.0) -> None:
        """Tap under its implant with licons, li1, mcons and met1 along its length."""
        self.box("tap", area.left, area.bottom, area.right, area.top)
        grow = IMPLANT_ENCLOSURE
        self.box(implant, area.left - grow, area.bottom - grow, area.right + grow, area.top + grow)
        inset = TAP_CONTACT_ENCLOSURE
        cuts = area.enlarged(-inset, -inset)
        if corner_gap:
            if cuts.width() >= cuts.height():
                cuts = cuts.enlarged(-corner_gap, 0)
            else:
                cuts = cuts.enlarged(0, -corner_gap)
        self.contact_row("licon", cuts)
        self.contact_row("mcon", cuts, space=MCON_SPACE)
        strip = area.enlarged(-0.04, -0.04)
        self.box("li1", strip.left, strip.bottom, strip.right, strip.top)
        self.box("met1", strip.left, strip.bottom, strip.right, strip.top)

    def tap_ring(self, inner: db.DBox, width: float, implant: str = "psdm") -> db.DBox:
        """Closed tap ring of four overlapping sides around inner; returns its outer box."""
        outer = inner.enlarged(width, width)
        sides = [
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(outer.left, inner.top, outer.right, outer.top),
            db.DBox(outer.left, outer.bottom, inner.left, outer.top),
            db.DBox(inner.right, outer.bottom, outer.right, outer.top),
        ]
        for index, side in enumerate(sides):
            # the side columns keep their cuts clear of the rows at the corners
            self.tap_strip(side, implant, corner_gap=0.0 if index < 2 else width)
        return outer
