import argparse
import os
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..netlist import NetlistError, read_subcircuit
from .amplifier import LayoutError, load_device
from .layers import DRAWING, KITS, LABEL, PIN
from .reading import read_cell, region
from .shapes import VIA, VIA_PAD, Canvas, snap

CELL = "pixel"
CORE = "ctia_amp"
FLOORPLAN = Path("layout/pixel.toml")
PORTS = ("in", "vdd", "vss", "vbp", "vbpc", "vbnc", "rst", "gsel", "gselb", "sh", "shb", "vhb",
         "rselb", "col")
# internal nets named in the top cell, so that benches can probe them after extraction; they
# carry no pin shape, so they are no ports of the abstract
PROBED = ("out", "hold", "gain_node")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TURNS = {"r0": db.DTrans.R0, "r180": db.DTrans.R180, "m90": db.DTrans.M90}

# via cuts and the pads around them, um
VIA2, VIA2_PAD = 0.2, 0.37
VIA3, VIA3_PAD = 0.2, 0.38
VIA4, VIA4_PAD_MET4, VIA4_PAD_MET5 = 0.8, 1.18, 1.42
MET3_PAD = 0.38
MET3_LONG = 0.65
JOG = 0.4
WIRE = 0.3
GATE_LINE = 0.26
TAP_WIDTH = 0.42
NWELL_ENCLOSURE = 0.4
NWELL_SPACE = 0.34
HVNTM_ENCLOSURE = 0.185
HVNTM_SPACE = 0.7
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
METALS = ("met1", "met2", "met3", "met4", "met5")
CUTS = {("met1", "met2"): ("via", VIA, VIA_PAD, VIA_PAD),
        ("met2", "met3"): ("via2", VIA2, VIA2_PAD, MET3_PAD),
        ("met3", "met4"): ("via3", VIA3, MET3_PAD, VIA3_PAD),
        ("met4", "met5"): ("via4", VIA4, VIA4_PAD_MET4, VIA4_PAD_MET5)}


@dataclass
class Transistor:
    name: str
    nets: dict[str, str]
    pfet: bool
    diff: db.DBox
    strips: dict[str, db.DBox]
    gate: db.DBox


@dataclass
class Capacitor:
    name: str
    nets: dict[str, str]
    bottom: db.DBox
    capm: db.DBox
    top: db.DBox


@dataclass
class Floorplan:
    width: float
    above_core: float
    out_gap: float
    edge_gap: float
    devices: dict[str, dict]
    tap: dict
    columns: dict[str, dict]
    rows: dict[str, dict]
    straps: dict[str, float]
    bars: dict[str, float]
    legs: list[dict]
    pins: dict[str, dict]
    bump: dict


def need(table: dict, key: str, where: str, kind: type = float):
    if key not in table:
        raise LayoutError(f"floorplan {where} has no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind):
        raise LayoutError(f"floorplan {where}: {key} = {value!r} is not a {kind.__name__}")
    return value


def read_floorplan(path: Path) -> Floorplan:
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"cannot read floorplan {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"floorplan {path}: {error}") from None
    cell = data.get("cell", {})
    devices = {}
    for entry in data.get("device", []):
        name = need(entry, "name", "device", str)
        where = f"device {name}"
        turn = need(entry, "turn", where, str)
        if turn not in TURNS:
            raise LayoutError(f"floorplan {where}: turn {turn!r} is not one of "
                              f"{', '.join(TURNS)}")
        devices[name] = {"x": need(entry, "x", where), "y": need(entry, "y", where),
                         "turn": turn}
    columns, rows = {}, {}
    for entry in data.get("line", []):
        name = need(entry, "name", "line", str)
        where = f"line {name}"
        layer = need(entry, "layer", where, str)
        line = {"layer": layer, "at": need(entry, "at", where),
                "width": need(entry, "width", where)}
        if layer == "met4":
            columns[name] = line
        elif layer == "met2":
            rows[name] = line
        else:
            raise LayoutError(f"floorplan {where}: columns run on met4 and rows on met2, "
                              f"not {layer}")
    legs = []
    for entry in data.get("leg", []):
        where = f"leg of {entry.get('device', '?')}"
        plate = need(entry, "plate", where, str)
        if plate not in ("top", "bottom"):
            raise LayoutError(f"floorplan {where}: plate {plate!r} is not top or bottom")
        legs.append({"device": need(entry, "device", where, str), "plate": plate,
                     "layer": need(entry, "layer", where, str), "at": need(entry, "at", where),
                     "width": need(entry, "width", where)})
    pins = {}
    for entry in data.get("pin", []):
        port = need(entry, "port", "pin", str)
        pins[port] = {key: float(entry[key]) for key in ("from_top", "from_bottom")
                      if key in entry}
    tap = data.get("tap")
    bump = data.get("bump")
    if tap is None or bump is None:
        raise LayoutError(f"floorplan {path} needs a [tap] and a [bump]")
    return Floorplan(
        width=need(cell, "width", "cell"), above_core=need(cell, "above_core", "cell"),
        out_gap=need(cell, "out_gap", "cell"), edge_gap=need(cell, "edge_gap", "cell"),
        devices=devices,
        tap={"net": need(tap, "net", "tap", str), "x": need(tap, "x", "tap"),
             "y": need(tap, "y", "tap"), "height": need(tap, "height", "tap")},
        columns=columns, rows=rows,
        straps={need(entry, "net", "strap", str): need(entry, "at", "strap")
                for entry in data.get("strap", [])},
        bars={need(entry, "net", "bar", str): need(entry, "at", "bar")
              for entry in data.get("bar", [])},
        legs=legs, pins=pins,
        bump={"x": need(bump, "x", "bump"), "from_bottom": need(bump, "from_bottom", "bump"),
              "size": need(bump, "size", "bump")})


class Drawing(Canvas):
    """A canvas that keeps every metal shape under its net, so that shorts and spacing
    between nets can be checked before the file is written."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        super().__init__(layout, cell)
        self.nets: dict[str, dict[str, db.Region]] = defaultdict(lambda: defaultdict(db.Region))

    def note(self, net: str, name: str, box: db.DBox) -> None:
        if name in METALS:
            self.nets[name][net].insert(box.to_itype(self.layout.dbu))

    def net_box(self, net: str, name: str, left: float, bottom: float, right: float,
                top: float) -> db.DBox:
        box = self.box(name, left, bottom, right, top)
        self.note(net, name, box)
        return box

    def net_square(self, net: str, name: str, x: float, y: float, size: float) -> db.DBox:
        half = size / 2
        return self.net_box(net, name, x - half, y - half, x + half, y + half)

    def vertical(self, net: str, name: str, x: float, y0: float, y1: float,
                 width: float) -> db.DBox:
        return self.net_box(net, name, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def horizontal(self, net: str, name: str, y: float, x0: float, x1: float,
                   width: float) -> db.DBox:
        return self.net_box(net, name, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def stack(self, net: str, x: float, y: float, low: str, high: str) -> None:
        """Vias from metal low up to metal high at one point, with a pad on each metal. A met3
        pad between two vias is stretched to the layer's minimum area."""
        first, last = METALS.index(low), METALS.index(high)
        for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
            cut, size, lower_pad, upper_pad = CUTS[(lower, upper)]
            for metal, pad in ((lower, lower_pad), (upper, upper_pad)):
                if metal == "met3" and metal not in (low, high):
                    self.net_box(net, metal, x - MET3_LONG / 2, y - pad / 2, x + MET3_LONG / 2,
                                 y + pad / 2)
                else:
                    self.net_square(net, metal, x, y, pad)
            self.square(cut, x, y, size)

    def check(self) -> None:
        dbu = self.layout.dbu
        for name, nets in self.nets.items():
            names = sorted(nets)
            space = round(SPACING[name] / dbu)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    a, b = nets[first].merged(), nets[second].merged()
                    touching = a.interacting(b)
                    close = a.separation_check(b, space)
                    if not touching.is_empty() or not close.is_empty():
                        where = (touching.bbox() if not touching.is_empty()
                                 else close.bbox()).to_dtype(dbu)
                        raise LayoutError(f"{name} of {first} and {second} come within "
                                          f"{SPACING[name]} um near {where}")


def boxes(cell: db.Cell, layout: db.Layout, name: str) -> list[db.DBox]:
    return [polygon.bbox().to_dtype(layout.dbu)
            for polygon in region(cell, layout, name).merged().each()]


def transistor(layout: db.Layout, cell: db.Cell, name: str, nets: dict[str, str],
               pfet: bool) -> Transistor:
    diffs = boxes(cell, layout, "diff")
    metals = [shape.dbbox() for shape in cell.shapes(layout.layer(*DRAWING["met1"])).each()]
    if len(diffs) != 1:
        raise LayoutError(f"{name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    strips = sorted((m for m in metals if m.overlaps(diff)), key=lambda box: box.left)
    pads = [m for m in metals if not m.overlaps(diff)]
    if len(strips) != 2 or len(pads) != 1:
        raise LayoutError(f"{name}: expected two strips and one gate pad on met1, found "
                          f"{len(strips)} and {len(pads)}; the pixel draws single fingers")
    return Transistor(name, nets, pfet, diff, {"source": strips[0], "drain": strips[1]},
                      pads[0])


def capacitor(layout: db.Layout, cell: db.Cell, name: str, nets: dict[str, str]) -> Capacitor:
    capms = boxes(cell, layout, "capm")
    plates = boxes(cell, layout, "met3")
    if len(capms) != 1 or len(plates) != 1:
        raise LayoutError(f"{name}: expected one capm and one met3 plate, found {len(capms)} "
                          f"and {len(plates)}")
    capm = capms[0]
    tops = [box for box in boxes(cell, layout, "met4") if capm.contains(box.center())]
    if len(tops) != 1:
        raise LayoutError(f"{name}: expected one met4 top plate over capm, found {len(tops)}")
    return Capacitor(name, nets, plates[0], capm, tops[0])


def moved(item, shift: db.DCplxTrans):
    if isinstance(item, Transistor):
        return Transistor(item.name, item.nets, item.pfet, item.diff.transformed(shift),
                          {key: box.transformed(shift) for key, box in item.strips.items()},
                          item.gate.transformed(shift))
    return Capacitor(item.name, item.nets, item.bottom.transformed(shift),
                     item.capm.transformed(shift), item.top.transformed(shift))


def core_pins(layout: db.Layout, cell: db.Cell) -> dict[str, db.DBox]:
    pins = {}
    for metal in ("met1", "met2"):
        label = layout.find_layer(*LABEL[metal])
        pin = layout.find_layer(*PIN[metal])
        if label is None or pin is None:
            continue
        areas = [shape.dbbox() for shape in cell.shapes(pin).each()]
        for shape in cell.shapes(label).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            for area in areas:
                if area.contains(db.DPoint(point.x, point.y)):
                    pins[shape.dtext.string] = area
    return pins


def build(netlist_path: Path, floorplan_path: Path, core_path: Path, device_dir: Path,
          output: Path, kit: str) -> db.Layout:
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}; this layout is drawn for {', '.join(KITS)}")
    plan = read_floorplan(floorplan_path)
    try:
        schematic = read_subcircuit(netlist_path, CELL)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    missing = [port for port in PORTS if port not in schematic.ports]
    if missing:
        raise LayoutError(f"{netlist_path}: the pixel has no port {', '.join(missing)}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    draw = Drawing(layout, top)

    # core, lower left corner of its outline at the origin
    _, core_top = read_cell(core_path, CORE, LayoutError)
    core_cell = layout.create_cell(CORE)
    core_cell.copy_tree(core_top)
    outline = core_cell.dbbox()
    place = db.DCplxTrans(db.DVector(-outline.left, -outline.bottom))
    top.insert(db.DCellInstArray(core_cell.cell_index(), place))
    pins = {name: box.transformed(place) for name, box in core_pins(layout, core_cell).items()}
    for port in ("in", "out", "vdd", "vss", "vbp", "vbpc", "vbnc"):
        if port not in pins:
            raise LayoutError(f"{core_path}: the core has no labelled pin {port}")
    core_met2 = region(core_cell, layout, "met2").merged().transformed(place.to_itrans(layout.dbu))
    core_met1 = region(core_cell, layout, "met1").merged().transformed(place.to_itrans(layout.dbu))
    core_box = outline.transformed(place)
    base = core_box.top
    out_channel = snap(core_box.right + plan.out_gap)
    width = max(plan.width, snap(out_channel + plan.edge_gap))
    height = snap(base + plan.above_core)

    # devices of the schematic, each where the floorplan puts it
    netlisted = {device.name.upper(): device for device in schematic.devices
                 if device.model != CORE}
    unplaced = sorted(set(netlisted) - set(plan.devices))
    extra = sorted(set(plan.devices) - set(netlisted))
    if unplaced or extra:
        raise LayoutError(f"floorplan and {netlist_path} disagree: "
                          f"{'not placed ' + ', '.join(unplaced) if unplaced else ''}"
                          f"{'; ' if unplaced and extra else ''}"
                          f"{'not in the schematic ' + ', '.join(extra) if extra else ''}")
    transistors: dict[str, Transistor] = {}
    capacitors: dict[str, Capacitor] = {}
    for name, device in netlisted.items():
        cell = load_device(layout, device_dir / f"{name}.gds", f"{CELL}_{name}")
        cell.flatten(-1, True)
        spot = plan.devices[name]
        if device.model == MIM:
            nets = {"top": device.nodes[0], "bottom": device.nodes[1]}
            found = capacitor(layout, cell, name, nets)
            anchor = found.bottom
        elif device.model in (NFET, PFET):
            drain, gate, source, body = device.nodes
            nets = {"drain": drain, "gate": gate, "source": source, "body": body}
            found = transistor(layout, cell, name, nets, device.model == PFET)
            anchor = found.diff
        else:
            raise LayoutError(f"{name}: the pixel has no layout for {device.model}")
        turn = db.DCplxTrans(TURNS[spot["turn"]])
        turned = anchor.transformed(turn)
        shift = db.DCplxTrans(db.DVector(spot["x"] - turned.left, base + spot["y"] - turned.bottom))
        whole = shift * turn
        top.insert(db.DCellInstArray(cell.cell_index(), whole))
        placed = moved(found, whole)
        if isinstance(placed, Transistor):
            transistors[name] = placed
        else:
            capacitors[name] = placed

    # substrate regions: one high-voltage marker over the cell, nwell around the pfets and tap
    draw.box("hvi", 0, 0, width, height)
    tap = plan.tap
    tap_box = db.DBox(tap["x"] - TAP_WIDTH / 2, base + tap["y"], tap["x"] + TAP_WIDTH / 2,
                      base + tap["y"] + tap["height"])
    pfets = [device for device in transistors.values() if device.pfet]
    well = tap_box
    for device in pfets:
        well = well + device.diff
    well = well.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
    draw.box("nwell", well.left, well.bottom, well.right, well.top)
    draw.tap_strip(tap_box, "nsdm")
    draw.note(tap["net"], "met1", tap_box.enlarged(-0.04, -0.04))
    nfets = sorted((device for device in transistors.values() if not device.pfet),
                   key=lambda device: device.diff.left)
    for device in nfets:
        if device.diff.enlarged(NWELL_SPACE, NWELL_SPACE).overlaps(well):
            raise LayoutError(f"{device.name} lies within {NWELL_SPACE} um of the switches' nwell")
    groups: list[db.DBox] = []
    for device in nfets:
        implant = device.diff.enlarged(HVNTM_ENCLOSURE, HVNTM_ENCLOSURE)
        if groups and implant.left - groups[-1].right < HVNTM_SPACE \
                and not (groups[-1] + implant).overlaps(well):
            groups[-1] = groups[-1] + implant
        else:
            groups.append(implant)
    for implant in groups:
        draw.box("hvntm", implant.left, implant.bottom, implant.right, implant.top)

    # lines that the array shares
    for name, line in plan.columns.items():
        draw.vertical(name, "met4", line["at"], 0, height, line["width"])
    for name, line in plan.rows.items():
        draw.horizontal(name, "met2", base + line["at"], 0, width, line["width"])

    # terminals of the transistors; a strap collects the x of everything it joins
    reach: dict[str, list[float]] = defaultdict(list)
    bar_ends: dict[str, list[db.DBox]] = defaultdict(list)
    for device in transistors.values():
        for side, strip in device.strips.items():
            draw.note(device.nets[side], "met1", strip)
        draw.note(device.nets["gate"], "met1", device.gate)
    for device in transistors.values():
        for side, strip in device.strips.items():
            net = device.nets[side]
            x, y = strip.center().x, strip.center().y
            if net in plan.straps:
                level = base + plan.straps[net]
                draw.vertical(net, "met1", x, y, level, strip.width())
                draw.stack(net, x, level, "met1", "met2")
                reach[net].append(x)
            elif net in plan.bars:
                bar_ends[net].append(strip)
            elif net in plan.columns:
                if abs(x - plan.columns[net]["at"]) > 1e-3:
                    raise LayoutError(f"{device.name}'s {side} on {net} lies at x {x:.3f}, off "
                                      f"its track at {plan.columns[net]['at']}")
                draw.stack(net, x, y, "met1", "met4")
            else:
                raise LayoutError(f"{device.name}'s {side} on {net} has no strap, track or bar")
        net = device.nets["gate"]
        pad = device.gate.center()
        above = device.gate.bottom >= device.diff.top
        if net in plan.rows:
            level = base + plan.rows[net]["at"]
        elif net in plan.straps:
            level = base + plan.straps[net]
            reach[net].append(pad.x)
        else:
            raise LayoutError(f"{device.name}'s gate on {net} has no row line or strap")
        if (level > pad.y) != above:
            raise LayoutError(f"{device.name}'s gate contact faces away from {net}; turn it")
        draw.vertical(net, "met1", pad.x, pad.y, level, GATE_LINE)
        draw.stack(net, pad.x, level, "met1", "met2")

    # the n-tap joins the supply track and its bar
    draw.stack(tap["net"], tap["x"], tap_box.center().y, "met1", "met4")
    if tap["net"] in plan.bars:
        bar_ends[tap["net"]].append(tap_box.enlarged(-0.04, -0.04))
    for net, ends in bar_ends.items():
        level = base + plan.bars[net]
        if len(ends) < 2:
            raise LayoutError(f"bar {net} joins {len(ends)} strip; it needs two")
        for end in ends:
            if not (end.bottom <= level - WIRE / 2 and level + WIRE / 2 <= end.top):
                raise LayoutError(f"bar {net} at y {level:.3f} misses a strip at {end}")
        draw.horizontal(net, "met1", level, min(end.center().x for end in ends),
                        max(end.center().x for end in ends), WIRE)

    # the core's pins
    jogs: dict[str, tuple[float, float]] = {}
    for port, spot in plan.pins.items():
        pin = pins[port]
        if port in ("vdd", "vss"):
            track = plan.columns[port]["at"]
            x, y = supply_spot(port, pin, spot, track, core_box, core_met1, core_met2,
                               layout.dbu)
            if x == track:
                draw.stack(port, x, y, "met1", "met4")
            else:
                draw.stack(port, x, y, "met1", "met3")
                draw.horizontal(port, "met3", y, x, track, JOG)
                draw.stack(port, track, y, "met3", "met4")
            continue
        y = core_box.bottom + spot["from_bottom"] if "from_bottom" in spot \
            else core_box.top - spot["from_top"]
        x = pin.center().x
        cut = db.DBox(x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        wire = core_met2.interacting(db.Region(pin.to_itype(layout.dbu)))
        if not (db.Region(cut.enlarged(0.04, 0.04).to_itype(layout.dbu)) - wire).is_empty():
            raise LayoutError(f"the core's {port} wire does not reach y {y:.3f} for its via2")
        draw.square("via2", x, y, VIA2)
        draw.net_square(port, "met3", x, y, MET3_PAD)
        jogs[port] = (x, y)
        if port in plan.columns:
            target = plan.columns[port]["at"]
            draw.horizontal(port, "met3", y, x, target, JOG)
            draw.stack(port, target, y, "met3", "met4")

    # out leaves the core's right side and climbs to its strap
    pin = pins["out"]
    level = base + plan.straps["out"]
    draw.horizontal("out", "met2", pin.center().y, pin.left, out_channel, WIRE)
    draw.vertical("out", "met2", out_channel, pin.center().y, level, WIRE)
    reach["out"].append(out_channel)

    # capacitor legs
    bump = plan.bump
    bump_box = db.DBox(bump["x"], core_box.bottom + bump["from_bottom"],
                       bump["x"] + bump["size"], core_box.bottom + bump["from_bottom"]
                       + bump["size"])
    for leg in plan.legs:
        device = capacitors.get(leg["device"])
        if device is None:
            raise LayoutError(f"leg on {leg['device']}, which is no capacitor of the pixel")
        net = device.nets[leg["plate"]]
        plate = device.top if leg["plate"] == "top" else device.bottom
        x, layer = leg["at"], leg["layer"]
        if not plate.left + leg["width"] / 2 <= x <= plate.right - leg["width"] / 2:
            raise LayoutError(f"leg of {device.name}'s {leg['plate']} plate at x {x} leaves "
                              f"the plate")
        stops = []
        if net in plan.straps:
            stops.append((base + plan.straps[net], "met2"))
            reach[net].append(x)
        if net in plan.rows:
            stops.append((base + plan.rows[net]["at"], "met2"))
        if net in jogs:
            pin_x, pin_y = jogs[net]
            draw.horizontal(net, "met3", pin_y, pin_x, x, JOG)
            stops.append((pin_y, "met3"))
        if not stops:
            raise LayoutError(f"{device.name}'s {leg['plate']} plate on {net} has nowhere to go")
        start = plate.bottom + min(0.5, plate.height() / 2)
        lowest = min(y for y, _ in stops)
        if lowest < start:
            draw.vertical(net, layer, x, start, lowest, leg["width"])
        for y, metal in stops:
            draw.stack(net, x, y, metal, layer)
        if net == "in":
            centre = bump_box.center().y
            if not lowest <= centre <= start:
                raise LayoutError("the in leg does not pass under the bump")
            draw.stack(net, x, centre, "met4", "met5")
            draw.net_box(net, "met5", bump_box.left, bump_box.bottom, bump_box.right,
                         bump_box.top)

    # straps
    for net, at in plan.straps.items():
        if len(reach[net]) < 2:
            raise LayoutError(f"strap {net} joins {len(reach[net])} terminal; it needs two")
        level = base + at
        draw.horizontal(net, "met2", level, min(reach[net]) - VIA2_PAD / 2,
                        max(reach[net]) + VIA2_PAD / 2, WIRE)

    # labels on metal in the top cell
    for name, line in plan.columns.items():
        x = line["at"]
        draw.label("met4", name, db.DBox(x - line["width"] / 2, 0, x + line["width"] / 2, 0.6))
    for name, line in plan.rows.items():
        y = base + line["at"]
        draw.label("met2", name, db.DBox(0, y - line["width"] / 2, 0.6, y + line["width"] / 2))
    draw.label("met5", "in", bump_box)
    for net in PROBED:
        if net in plan.straps:
            y = base + plan.straps[net]
            x = min(reach[net])
            draw.name("met2", net, db.DPoint(x + 0.15, y))
    unlabelled = [port for port in PORTS
                  if port not in plan.columns and port not in plan.rows and port != "in"]
    if unlabelled:
        raise LayoutError(f"ports {', '.join(unlabelled)} have no line in the floorplan")

    draw.check()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return layout


def supply_spot(port: str, pin: db.DBox, spot: dict, track: float, core_box: db.DBox,
                core_met1: db.Region, core_met2: db.Region, dbu: float) -> tuple[float, float]:
    """Where a supply's stack lands on the core's tap: under its track if it can, else the
    nearest place along the tap whose met2 pad keeps clear of the core's own met2."""
    tap = core_met1.interacting(db.Region(pin.to_itype(dbu)))
    clearance = core_met2.sized(round(SPACING["met2"] / dbu))
    if "from_bottom" in spot:
        y = core_box.bottom + spot["from_bottom"]
        places = [track]
    else:
        y = pin.center().y
        low, high = pin.left + VIA_PAD / 2, pin.right - VIA_PAD / 2
        steps = round((high - low) / 0.05)
        places = sorted(([track] if low <= track <= high else [])
                        + [snap(low + 0.05 * step) for step in range(steps + 1)],
                        key=lambda x: abs(x - track))
    for x in places:
        pad = db.Region(db.DBox(x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2,
                                y + VIA_PAD / 2).to_itype(dbu))
        if (pad - tap).is_empty() and (pad & clearance).is_empty():
            return x, y
    raise LayoutError(f"the {port} track at x {track} finds no core met1 of {port} clear of the "
                      f"core's met2 at y {y:.3f}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akin_sizer.layout.pixel")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/pixel.spice"))
    parser.add_argument("--floorplan", type=Path, default=FLOORPLAN)
    parser.add_argument("--core", type=Path, default=Path("build/gds/ctia_amp.gds"))
    parser.add_argument("--devices", type=Path, default=Path("build/devices"))
    parser.add_argument("--output", type=Path, default=Path("build/gds/pixel.gds"))
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    args = parser.parse_args(argv)
    try:
        layout = build(args.netlist, args.floorplan, args.core, args.devices, args.output,
                       args.kit)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    box = layout.top_cell().dbbox()
    print(f"layout: wrote {args.output}, {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
