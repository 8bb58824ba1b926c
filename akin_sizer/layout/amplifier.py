import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..netlist import NetlistError, read_subcircuit
from .layers import DRAWING, KITS
from .shapes import VIA_PAD, Canvas

CELL = "ctia_amp"
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}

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


class LayoutError(Exception):
    pass


@dataclass
class Placed:
    name: str
    nodes: list[str]
    bbox: db.DBox
    diff: db.DBox
    source: db.DBox
    drain: db.DBox
    gate_top: db.DBox
    gate_bottom: db.DBox

    @property
    def gate(self) -> str:
        return self.nodes[1]


def shapes_of(cell: db.Cell, layer: int) -> list[db.DBox]:
    found = []
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def terminals(layout: db.Layout, cell: db.Cell, name: str) -> dict[str, db.DBox]:
    """Finds the generator's source, drain and gate metal from shape geometry."""
    diffs = shapes_of(cell, layout.layer(*DRAWING["diff"]))
    metals = shapes_of(cell, layout.layer(*DRAWING["met1"]))
    if len(diffs) != 1:
        raise LayoutError(f"{name}: expected one diffusion shape, found {len(diffs)}")
    diff = diffs[0]
    strips = [m for m in metals if m.height() > m.width() and m.overlaps(diff)]
    gates = [m for m in metals if m.width() >= m.height() and not m.overlaps(diff)]
    if len(strips) != 2 or len(gates) != 2:
        raise LayoutError(
            f"{name}: expected two source/drain and two gate strips on met1, "
            f"found {len(strips)} and {len(gates)}; draw it with nf=1")
    strips.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.bottom)
    return {"diff": diff, "source": strips[0], "drain": strips[1],
            "gate_bottom": gates[0], "gate_top": gates[1]}


def load_device(layout: db.Layout, path: Path, cell_name: str) -> db.Cell:
    if not path.is_file():
        raise LayoutError(f"device layout {path} is missing; run layout/devices.tcl first")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if source.top_cell() is None:
        raise LayoutError(f"{path} holds no single top cell")
    cell = layout.create_cell(cell_name)
    cell.copy_tree(source.top_cell())
    return cell


def check_topology(devices: dict[str, list[str]]) -> None:
    expected = {"M1", "M2", "M3", "M4"}
    if set(devices) != expected:
        raise LayoutError(
            f"{CELL} layout places M1 to M4, the netlist has {', '.join(sorted(devices))}")
    joins = [("M1", 0, "M2", 2), ("M2", 0, "M3", 0), ("M3", 2, "M4", 0)]
    for first, first_pin, second, second_pin in joins:
        if devices[first][first_pin] != devices[second][second_pin]:
            raise LayoutError(
                f"{CELL} layout expects {first} and {second} in the cascode stack, "
                f"the netlist joins {devices[first][first_pin]} and {devices[second][second_pin]}")


def build(netlist: Path, device_dir: Path, output: Path, kit: str) -> db.Layout:
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}; this layout is drawn for {', '.join(KITS)}")
    try:
        circuit = read_subcircuit(netlist, CELL)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    for device in circuit.devices:
        if device.model not in MODELS:
            raise LayoutError(f"{netlist}: {device.name} uses {device.model}, "
                              f"which this layout does not draw")
        try:
            device.size("w")
            device.size("l")
        except NetlistError as error:
            raise LayoutError(f"{netlist}: {error}") from None
    nodes = {device.name.upper(): device.nodes for device in circuit.devices}
    check_topology(nodes)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)

    cells = {}
    found = {}
    for device in circuit.devices:
        name = device.name.upper()
        cells[name] = load_device(layout, device_dir / f"{name}.gds", f"{CELL}_{name}")
        found[name] = terminals(layout, cells[name], name)
        found[name]["bbox"] = cells[name].dbbox()

    # rows: pfets M4 and M3 above, nfets M1 and M2 below, right edges aligned
    placed: dict[str, Placed] = {}

    def place(name: str, left: float, centre_y: float) -> None:
        geometry = found[name]
        dx = left - geometry["bbox"].left
        dy = centre_y - geometry["diff"].center().y
        shift = db.DTrans(db.DVector(dx, dy))
        top.insert(db.DCellInstArray(cells[name].cell_index(), shift))
        moved = {key: box.transformed(shift) for key, box in geometry.items()}
        placed[name] = Placed(name, nodes[name],
                              moved["bbox"], moved["diff"], moved["source"], moved["drain"],
                              moved["gate_top"], moved["gate_bottom"])

    width = {name: found[name]["bbox"].width() for name in found}
    pfet_row = width["M4"] + DEVICE_GAP + width["M3"]
    nfet_row = width["M1"] + DEVICE_GAP + width["M2"]
    row_width = max(pfet_row, nfet_row)
    nfet_height = max(found[n]["bbox"].height() for n in ("M1", "M2"))
    pfet_height = max(found[n]["bbox"].height() for n in ("M3", "M4"))

    inner_left = RING_WIDTH + RING_CLEARANCE
    nfet_centre = RING_WIDTH + RING_CLEARANCE + nfet_height / 2
    nfet_left = inner_left + NWELL_ENCLOSURE + row_width - nfet_row
    place("M1", nfet_left, nfet_centre)
    place("M2", nfet_left + width["M1"] + DEVICE_GAP, nfet_centre)
    nfet_top = max(placed[n].bbox.top for n in ("M1", "M2"))

    pfet_centre = nfet_top + ROW_GAP + NWELL_ENCLOSURE + pfet_height / 2
    pfet_left = inner_left + NWELL_ENCLOSURE + row_width - pfet_row
    place("M4", pfet_left, pfet_centre)
    place("M3", pfet_left + width["M4"] + DEVICE_GAP, pfet_centre)

    # nwell around both pfets and the n-tap that ties it to vdd
    pfet_diff = placed["M4"].diff + placed["M3"].diff
    pfet_cells = placed["M4"].bbox + placed["M3"].bbox
    tap_bottom = pfet_cells.top + NTAP_GAP
    ntap = db.DBox(pfet_diff.left, tap_bottom, pfet_diff.right, tap_bottom + NTAP_WIDTH)
    # covers the generator's own nwell too, so no notch is left between the two cells
    nwell = db.DBox(pfet_diff.left - NWELL_ENCLOSURE, pfet_diff.bottom - NWELL_ENCLOSURE,
                    pfet_diff.right + NWELL_ENCLOSURE, ntap.top + NWELL_ENCLOSURE) + pfet_cells
    canvas.box("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    canvas.tap_strip(ntap, "nsdm")

    # substrate ring around the four devices, tied to vss
    contents = nwell + placed["M1"].bbox + placed["M2"].bbox
    inner = contents.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = canvas.tap_ring(inner, RING_WIDTH)
    hvi = ring.enlarged(HVI_MARGIN, HVI_MARGIN)
    canvas.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)

    m1, m2, m3, m4 = (placed[n] for n in ("M1", "M2", "M3", "M4"))
    strap_y = m2.diff.center().y
    canvas.wire("met1", [(m1.drain.center().x, strap_y), (m2.source.center().x, strap_y)], WIRE)
    strap_y = m3.diff.center().y
    canvas.wire("met1", [(m4.drain.center().x, strap_y), (m3.source.center().x, strap_y)], WIRE)
    canvas.wire("met1", [(ring.left + RING_WIDTH / 2, m1.diff.center().y),
                         (m1.source.center().x, m1.diff.center().y)], WIRE)

    # vdd: M4's source up to the n-tap on met2
    x = m4.source.center().x
    canvas.via_stack(x, m4.diff.center().y)
    canvas.via_stack(x, ntap.center().y)
    canvas.wire("met2", [(x, m4.diff.center().y), (x, ntap.center().y)], WIRE)

    # out: M2's drain to M3's drain, then out through the right side of the ring
    bottom = (m2.drain.center().x, m2.diff.center().y)
    upper = (m3.drain.center().x, m3.diff.center().y)
    middle = (nfet_top + pfet_diff.bottom) / 2
    canvas.via_stack(*bottom)
    canvas.via_stack(*upper)
    canvas.wire("met2", [bottom, (bottom[0], middle), (upper[0], middle), upper], WIRE)
    canvas.wire("met2", [(upper[0], middle), (ring.right - WIRE / 2, middle)], WIRE)
    out_pin = db.DBox(ring.right - RING_WIDTH, middle - WIRE / 2, ring.right, middle + WIRE / 2)

    # gates out through the ring on met2, nfets downwards and pfets upwards
    pins = {}
    for device, contact, edge, inward in ((m1, m1.gate_bottom, ring.bottom, 1),
                                          (m2, m2.gate_bottom, ring.bottom, 1),
                                          (m4, m4.gate_top, ring.top, -1),
                                          (m3, m3.gate_top, ring.top, -1)):
        x, y = contact.center().x, contact.center().y
        canvas.via_stack(x, y)
        canvas.wire("met2", [(x, y), (x, edge + inward * WIRE / 2)], WIRE)
        pins[device.gate] = db.DBox(x - WIRE / 2, edge, x + WIRE / 2, edge + inward * RING_WIDTH)

    # port labels
    vss, vdd = m1.nodes[2], m4.nodes[2]
    labels = {name: ("met2", box) for name, box in pins.items()}
    labels[m2.nodes[0]] = ("met2", out_pin)
    labels[vdd] = ("met1", ntap.enlarged(-0.04, -0.04))
    labels[vss] = ("met1", db.DBox(ring.left + 0.04, ring.bottom + 0.04,
                                   ring.right - 0.04, ring.bottom + RING_WIDTH - 0.04))
    missing = [port for port in circuit.ports if port not in labels]
    if missing:
        raise LayoutError(f"{CELL} ports {', '.join(missing)} have no place in this layout")
    for port in circuit.ports:
        metal, area = labels[port]
        canvas.label(metal, port, area)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.amplifier")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/ctia_amp.spice"))
    parser.add_argument("--devices", type=Path, default=Path("build/devices"))
    parser.add_argument("--output", type=Path, default=Path("build/gds/ctia_amp.gds"))
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    args = parser.parse_args(argv)
    try:
        layout = build(args.netlist, args.devices, args.output, args.kit)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    box = layout.top_cell().dbbox()
    print(f"layout: wrote {args.output}, {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
