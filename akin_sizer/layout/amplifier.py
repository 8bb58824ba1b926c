import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..sizes import AMPLIFIER, PORTS, SIZES, Device, Sizes, SizesError, read_sizes
from .layers import DRAWING, KITS
from .reading import read_cell
from .shapes import VIA_PAD, Canvas

CELL = "ctia_amp"

# spacing, um
DEVICE_GAP = 0.75
RING_WIDTH = 0.42
RING_CLEARANCE = 0.45
NWELL_ENCLOSURE = 0.4
ROW_GAP = 0.35
NTAP_GAP = 0.4
NTAP_WIDTH = 0.42
HVI_MARGIN = 0.2
WIRE = 0.3
MET2_SPACE = 0.14

# Two met2 straps run along each row over the diffusion, one for each terminal of a device, so a
# finger must hold two via pads with met2 space between them.
STRAP_PITCH = 0.5
NARROWEST_FINGER = STRAP_PITCH + VIA_PAD
SUPPLY_OFFSET = 0.6


class LayoutError(Exception):
    pass


@dataclass
class Terminals:
    diff: db.DBox
    strips: list[db.DBox]
    gates_top: list[db.DBox]
    gates_bottom: list[db.DBox]
    bbox: db.DBox

    def moved(self, shift: db.DTrans) -> "Terminals":
        return Terminals(self.diff.transformed(shift),
                         [box.transformed(shift) for box in self.strips],
                         [box.transformed(shift) for box in self.gates_top],
                         [box.transformed(shift) for box in self.gates_bottom],
                         self.bbox.transformed(shift))


@dataclass
class Placed:
    device: Device
    terminals: Terminals

    @property
    def sources(self) -> list[db.DBox]:
        return self.terminals.strips[0::2]

    @property
    def drains(self) -> list[db.DBox]:
        return self.terminals.strips[1::2]

    @property
    def diff(self) -> db.DBox:
        return self.terminals.diff

    @property
    def bbox(self) -> db.DBox:
        return self.terminals.bbox


def shapes_of(cell: db.Cell, layer: int) -> list[db.DBox]:
    found = []
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def terminals(layout: db.Layout, cell: db.Cell, device: Device) -> Terminals:
    """Finds the generator's source and drain strips and gate pads from shape geometry."""
    name = device.name
    count = device.units * device.fingers
    diffs = shapes_of(cell, layout.layer(*DRAWING["diff"]))
    metals = shapes_of(cell, layout.layer(*DRAWING["met1"]))
    if len(diffs) != 1:
        raise LayoutError(f"{name}: expected one diffusion shape, found {len(diffs)}")
    diff = diffs[0]
    strips = sorted((m for m in metals if m.height() > m.width() and m.overlaps(diff)),
                    key=lambda box: box.left)
    pads = [m for m in metals if not m.overlaps(diff)]
    top = sorted((m for m in pads if m.bottom >= diff.top), key=lambda box: box.left)
    bottom = sorted((m for m in pads if m.top <= diff.bottom), key=lambda box: box.left)
    if len(strips) != count + 1 or len(top) != count or len(bottom) != count:
        raise LayoutError(
            f"{name}: expected {count + 1} source and drain strips and {count} gate pads above "
            f"and below on met1, found {len(strips)}, {len(top)} and {len(bottom)}")
    return Terminals(diff, strips, top, bottom, cell.dbbox())


def load_device(layout: db.Layout, path: Path, cell_name: str) -> db.Cell:
    if not path.is_file():
        raise LayoutError(f"device layout {path} is missing; run layout/devices.tcl first")
    _, top = read_cell(path, None, LayoutError)
    cell = layout.create_cell(cell_name)
    cell.copy_tree(top)
    return cell


def check_devices(sizes: Sizes) -> dict[str, Device]:
    devices = {device.name: device for device in sizes.amplifier}
    joins = [("M1", "drain", "M2", "source"), ("M2", "drain", "M3", "drain"),
             ("M3", "source", "M4", "drain")]
    for first, first_pin, second, second_pin in joins:
        if getattr(devices[first], first_pin) != getattr(devices[second], second_pin):
            raise LayoutError(
                f"{CELL} layout expects {first} and {second} in the cascode stack, the sizes "
                f"join {getattr(devices[first], first_pin)} and "
                f"{getattr(devices[second], second_pin)}")
    for device in devices.values():
        expected = "pfet_g5v0d10v5" if device.name in ("M3", "M4") else "nfet_g5v0d10v5"
        if device.model != expected:
            raise LayoutError(f"{CELL} layout draws {device.name} as {expected}, the sizes "
                              f"give {device.model}")
        if device.finger_um < NARROWEST_FINGER:
            raise LayoutError(
                f"{device.name}: fingers of {device.finger_um:g} um leave no room for its two "
                f"straps; the layout needs at least {NARROWEST_FINGER:g} um")
    return devices


def strap(canvas: Canvas, strips: list[db.DBox], y: float, reach: float | None = None) -> None:
    """A met2 strap at height y over the given strips, with a via on each."""
    xs = [strip.center().x for strip in strips]
    for x in xs:
        canvas.via_stack(x, y)
    ends = xs + ([reach] if reach is not None else [])
    canvas.wire("met2", [(min(ends), y), (max(ends), y)], WIRE)


def gate_contact(canvas: Canvas, pads: list[db.DBox], outward: int) -> tuple[float, float]:
    """Joins the gate pads on met1 and places a via at the middle pad, pushed outward."""
    first, last = pads[0], pads[-1]
    canvas.box("met1", first.left, first.bottom, last.right, last.top)
    middle = pads[len(pads) // 2]
    # the via pad is taller than the gate pad, so it grows away from the source strips
    edge = middle.bottom if outward > 0 else middle.top
    y = edge + outward * VIA_PAD / 2
    x = middle.center().x
    canvas.via_stack(x, y)
    return x, y


def build(sizes_path: Path, device_dir: Path, output: Path, kit: str) -> db.Layout:
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}; this layout is drawn for {', '.join(KITS)}")
    try:
        sizes = read_sizes(sizes_path)
    except SizesError as error:
        raise LayoutError(str(error)) from None
    devices = check_devices(sizes)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)

    cells = {}
    found = {}
    for name in AMPLIFIER:
        cells[name] = load_device(layout, device_dir / f"{name}.gds", f"{CELL}_{name}")
        found[name] = terminals(layout, cells[name], devices[name])

    # rows: pfets M4 and M3 above, nfets M1 and M2 below, right edges aligned
    placed: dict[str, Placed] = {}

    def place(name: str, left: float, centre_y: float) -> None:
        geometry = found[name]
        shift = db.DTrans(db.DVector(left - geometry.bbox.left,
                                     centre_y - geometry.diff.center().y))
        top.insert(db.DCellInstArray(cells[name].cell_index(), shift))
        placed[name] = Placed(devices[name], geometry.moved(shift))

    width = {name: found[name].bbox.width() for name in found}
    pfet_row = SUPPLY_OFFSET + width["M4"] + DEVICE_GAP + width["M3"]
    nfet_row = width["M1"] + DEVICE_GAP + width["M2"]
    row_width = max(pfet_row, nfet_row)
    nfet_height = max(found[n].bbox.height() for n in ("M1", "M2"))
    pfet_height = max(found[n].bbox.height() for n in ("M3", "M4"))

    inner_left = RING_WIDTH + RING_CLEARANCE
    nfet_centre = RING_WIDTH + RING_CLEARANCE + nfet_height / 2
    nfet_left = inner_left + NWELL_ENCLOSURE + row_width - nfet_row
    place("M1", nfet_left, nfet_centre)
    place("M2", nfet_left + width["M1"] + DEVICE_GAP, nfet_centre)
    nfet_top = max(placed[n].bbox.top for n in ("M1", "M2"))

    pfet_centre = nfet_top + ROW_GAP + NWELL_ENCLOSURE + pfet_height / 2
    pfet_left = inner_left + NWELL_ENCLOSURE + row_width - pfet_row + SUPPLY_OFFSET
    place("M4", pfet_left, pfet_centre)
    place("M3", pfet_left + width["M4"] + DEVICE_GAP, pfet_centre)
    m1, m2, m3, m4 = (placed[n] for n in AMPLIFIER)

    # nwell around both pfets and the n-tap that ties it to vdd
    supply_x = m4.sources[0].center().x - SUPPLY_OFFSET
    pfet_diff = m4.diff + m3.diff
    pfet_cells = m4.bbox + m3.bbox
    tap_bottom = pfet_cells.top + NTAP_GAP
    ntap = db.DBox(min(pfet_diff.left, supply_x - VIA_PAD / 2), tap_bottom, pfet_diff.right,
                   tap_bottom + NTAP_WIDTH)
    # covers the generator's own nwell too, so no notch is left between the two cells
    nwell = db.DBox(ntap.left - NWELL_ENCLOSURE, pfet_diff.bottom - NWELL_ENCLOSURE,
                    pfet_diff.right + NWELL_ENCLOSURE, ntap.top + NWELL_ENCLOSURE) + pfet_cells
    canvas.box("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    canvas.tap_strip(ntap, "nsdm")

    # substrate ring around the four devices, tied to vss
    contents = nwell + m1.bbox + m2.bbox
    inner = contents.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = canvas.tap_ring(inner, RING_WIDTH)
    hvi = ring.enlarged(HVI_MARGIN, HVI_MARGIN)
    canvas.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)

    # n1 and n2 on the straps between the rows' devices, the outer terminals on the others
    low, high = nfet_centre - STRAP_PITCH / 2, nfet_centre + STRAP_PITCH / 2
    strap(canvas, m1.drains + m2.sources, low)
    strap(canvas, m1.sources, high, reach=ring.left + RING_WIDTH / 2)
    canvas.via_stack(ring.left + RING_WIDTH / 2, high)
    strap(canvas, m2.drains, high)
    low, high = pfet_centre - STRAP_PITCH / 2, pfet_centre + STRAP_PITCH / 2
    strap(canvas, m4.drains + m3.sources, high)
    strap(canvas, m4.sources, low, reach=supply_x)
    strap(canvas, m3.drains, low)

    # vdd: M4's sources up to the n-tap
    canvas.via_stack(supply_x, ntap.center().y)
    canvas.wire("met2", [(supply_x, pfet_centre - STRAP_PITCH / 2),
                         (supply_x, ntap.center().y)], WIRE)

    # out: M2's drains up, M3's drains down, and out through the right side of the ring
    middle = (nfet_top + nwell.bottom) / 2
    bottom = (m2.drains[-1].center().x, nfet_centre + STRAP_PITCH / 2)
    upper = (m3.drains[-1].center().x, pfet_centre - STRAP_PITCH / 2)
    canvas.wire("met2", [bottom, (bottom[0], middle), (upper[0], middle), upper], WIRE)
    canvas.wire("met2", [(upper[0], middle), (ring.right - WIRE / 2, middle)], WIRE)
    out_pin = db.DBox(ring.right - RING_WIDTH, middle - WIRE / 2, ring.right, middle + WIRE / 2)

    # gates out through the ring on met2, nfets downwards and pfets upwards
    pins = {}
    for device, pads, edge, inward in ((m1, m1.terminals.gates_bottom, ring.bottom, 1),
                                       (m2, m2.terminals.gates_bottom, ring.bottom, 1),
                                       (m4, m4.terminals.gates_top, ring.top, -1),
                                       (m3, m3.terminals.gates_top, ring.top, -1)):
        x, y = gate_contact(canvas, pads, -inward)
        canvas.wire("met2", [(x, y), (x, edge + inward * WIRE / 2)], WIRE)
        pins[device.device.gate] = db.DBox(x - WIRE / 2, edge, x + WIRE / 2,
                                           edge + inward * RING_WIDTH)

    # port labels
    labels = {name: ("met2", box) for name, box in pins.items()}
    labels[m2.device.drain] = ("met2", out_pin)
    labels[m4.device.source] = ("met1", ntap.enlarged(-0.04, -0.04))
    labels[m1.device.source] = ("met1", db.DBox(ring.left + 0.04, ring.bottom + 0.04,
                                                ring.right - 0.04,
                                                ring.bottom + RING_WIDTH - 0.04))
    ports = [port for port, _ in PORTS]
    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"{CELL} ports {', '.join(missing)} have no place in this layout")
    for port in ports:
        metal, area = labels[port]
        canvas.label(metal, port, area)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.amplifier")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--devices", type=Path, default=Path("build/devices"))
    parser.add_argument("--output", type=Path, default=Path("build/gds/ctia_amp.gds"))
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    args = parser.parse_args(argv)
    try:
        layout = build(args.sizes, args.devices, args.output, args.kit)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    box = layout.top_cell().dbbox()
    print(f"layout: wrote {args.output}, {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
