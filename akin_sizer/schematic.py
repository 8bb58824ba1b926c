import re
from pathlib import Path

from .sizes import PFET, PORTS, Device, Sizes, SizesError, check_sizes

CELL = "ctia_amp"
ROOT = Path(__file__).resolve().parent.parent
VERSION = "v {xschem version=3.4.5 file_version=1.2}"
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym",
               "inout": "devices/iopin.sym"}

# sheet grid
LEFT, TOP = 400, -480
ROW, COLUMN = 120, 280
GATE_LEAD, LEAD, TAP, STUB = 40, 30, 60, 20

# body labels sit clear of the model and size texts of the kit symbol
BODY_LEAD = 100

# kit fet pins from the instance origin; drain is below on a pfet, above on an nfet
GATE, BODY, UPPER, LOWER = (-20, 0), (20, 0), (20, -30), (20, 30)

# pin, end of its lead and position of its name on the symbol
PINS = {
    "vdd": ((0, -80), (0, -30), (5, -75)),
    "vss": ((0, 80), (0, 30), (5, 65)),
    "in": ((-80, 0), (-60, 0), (-55, -10)),
    "out": ((80, 0), (60, 0), (35, -10)),
    "vbp": ((-30, -80), (-30, -45), (-28, -75)),
    "vbpc": ((-80, -40), (-60, -40), (-55, -50)),
    "vbnc": ((-80, 40), (-60, 40), (-55, 30)),
}

# layout parameters as the kit's template writes them
DIFFUSION = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
    "sa=0 sb=0 sd=0",
)


class SchematicError(Exception):
    pass


def _escaped(text: str) -> str:
    return re.sub(r"([\\{}])", r"\\\1", text)


def _shown(path: Path | str) -> str:
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    for base in (ROOT, Path.cwd()):
        try:
            return path.resolve().relative_to(base.resolve()).as_posix()
        except ValueError:
            pass
    return path.name


def _check(sizes: Sizes) -> None:
    try:
        check_sizes(sizes)
    except SizesError as error:
        raise SchematicError(str(error)) from None


def unit_names(device: Device) -> list[str]:
    if device.units == 1:
        return [device.name]
    return [f"{device.name}_{unit}" for unit in range(1, device.units + 1)]


def _fet(device: Device, name: str, x: int, y: int) -> str:
    lines = [f"name={name}", f"L={device.l_um:g}", f"W={device.w_um:g}",
             f"nf={device.fingers}", "mult=1", *DIFFUSION, f"model={device.model}",
             "spiceprefix=X"]
    body = "\n".join(lines)
    return f"C {{sky130_fd_pr/{device.model}.sym}} {x} {y} 0 0 {{{body}\n}}"


def _stack_nodes(device: Device) -> tuple[str, str]:
    if device.model == PFET:
        return device.source, device.drain
    return device.drain, device.source


class Sheet:
    def __init__(self):
        self.wires: list[str] = []
        self.fets: list[str] = []
        self.tips: list[tuple[int, int, str, str]] = []
        self.names: list[tuple[int, int, str]] = []

    def wire(self, start, end, node: str) -> None:
        self.wires.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={node}}}")

    def lead(self, start, end, node: str, side: str) -> None:
        self.wire(start, end, node)
        self.tips.append((end[0], end[1], side, node))

    def draw(self, rows: list[Device]) -> None:
        # the stack goes first so that supplies and output take their ports there
        self.stack(rows)
        for row, device in enumerate(rows):
            y = TOP + row * ROW
            upper, lower = _stack_nodes(device)
            for column, name in enumerate(unit_names(device)):
                x = LEFT + column * COLUMN
                self.fets.append(_fet(device, name, x, y))
                gate = (x + GATE[0], y + GATE[1])
                body = (x + BODY[0], y + BODY[1])
                self.lead(gate, (gate[0] - GATE_LEAD, gate[1]), device.gate, "left")
                self.lead(body, (body[0] + BODY_LEAD, body[1]), device.body, "right")

                # unit buses
                if column:
                    for (dx, dy), node in ((UPPER, upper), (LOWER, lower)):
                        self.wire((x - COLUMN + dx, y + dy), (x + dx, y + dy), node)

    def stack(self, rows: list[Device]) -> None:
        x = LEFT + UPPER[0]
        tops = [TOP + row * ROW + UPPER[1] for row in range(len(rows))]
        bottoms = [TOP + row * ROW + LOWER[1] for row in range(len(rows))]
        uppers, lowers = zip(*map(_stack_nodes, rows))

        self.lead((x, tops[0]), (x, tops[0] - LEAD), uppers[0], "up")
        for row in range(len(rows) - 1):
            start, end = (x, bottoms[row]), (x, tops[row + 1])
            node = lowers[row]
            if node != uppers[row + 1]:
                self.lead(start, (x, start[1] + STUB), node, "down")
                self.lead(end, (x, end[1] - STUB), uppers[row + 1], "up")
                continue
            middle = (x, (start[1] + end[1]) // 2)
            if node in dict(PORTS):
                self.wire(start, middle, node)
                self.wire(middle, end, node)
                self.lead(middle, (x + TAP, middle[1]), node, "right")
            else:
                self.wire(start, end, node)
                self.names.append((*middle, node))
        self.lead((x, bottoms[-1]), (x, bottoms[-1] + LEAD), lowers[-1], "down")

    def tags(self) -> tuple[list[str], list[str]]:
        directions = dict(PORTS)
        placed: dict[str, tuple[int, int, str]] = {}
        labels = []
        for x, y, side, node in self.tips:
            if node in directions and node not in placed:
                placed[node] = (x, y, side)
                continue
            turn = "0 0" if side == "left" else "2 0"
            labels.append(("devices/lab_pin.sym", x, y, turn, node))
        for x, y, node in self.names:
            labels.append(("devices/lab_wire.sym", x, y, "0 0", node))

        # ports on no terminal
        spare = [name for name, _ in PORTS if name not in placed]
        for index, name in enumerate(spare):
            placed[name] = (LEFT - 300, TOP + index * 40, "left")

        ports = []
        for index, (name, direction) in enumerate(PORTS, 1):
            x, y, side = placed[name]
            # ipin is drawn left of its pin, opin and iopin right of it
            flip = int((side == "left") != (direction == "in"))
            ports.append(f"C {{{PIN_SYMBOLS[direction]}}} {x} {y} 0 {flip} "
                         f"{{name=p{index} lab={name}}}")
        named = [f"C {{{symbol}}} {x} {y} {turn} {{name=l{index} lab={node}}}"
                 for index, (symbol, x, y, turn, node) in enumerate(labels, 1)]
        return ports, named


def _note(sizes: Sizes, command: str) -> str:
    intent = sizes.intent_file
    text = "\n".join([
        f"Generated by {command}",
        f"from {_shown(sizes.path)}, sized from {intent} (sha256 {sizes.intent_sha256[:16]}).",
        f"Edit {intent} and rebuild; changes made here are overwritten.",
    ])
    return f"T {{{_escaped(text)}}} {LEFT - 280} {TOP - 180} 0 0 0.3 0.3 {{}}"


def schematic_text(sizes: Sizes, command: str) -> str:
    _check(sizes)
    rows = sorted(reversed(sizes.amplifier), key=lambda device: device.model != PFET)
    sheet = Sheet()
    sheet.draw(rows)
    ports, labels = sheet.tags()
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}", _note(sizes, command),
             *sheet.wires, *sheet.fets, *ports, *labels]
    return "\n".join(lines) + "\n"


def symbol_text() -> str:
    missing = [name for name, _ in PORTS if name not in PINS]
    if missing:
        raise SchematicError(f"symbol {CELL} has no pin position for port "
                             f"{', '.join(missing)}")
    lines = [VERSION, "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "V {}", "S {}", "E {}",
             "L 4 -60 -60 -60 60 {}", "L 4 -60 -60 60 0 {}", "L 4 -60 60 60 0 {}"]
    for name, _ in PORTS:
        pin, end = PINS[name][:2]
        first, last = sorted((pin, end))
        lines.append(f"L 4 {first[0]} {first[1]} {last[0]} {last[1]} {{}}")
    for name, direction in PORTS:
        x, y = PINS[name][0]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={name} dir={direction}}}")
    lines += ["T {@name} 10 -60 0 0 0.2 0.2 {}", "T {@symname} -50 -10 0 0 0.2 0.2 {}"]
    for name, _ in PORTS:
        x, y = PINS[name][2]
        lines.append(f"T {{{name}}} {x} {y} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def write(sizes: Sizes, folder: Path, command: str) -> list[Path]:
    schematic = schematic_text(sizes, command)
    symbol = symbol_text()
    folder = Path(folder)
    paths = [folder / f"{CELL}.sch", folder / f"{CELL}.sym"]
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for path, text in zip(paths, (schematic, symbol)):
            path.write_text(text, newline="\n")
    except OSError as error:
        raise SchematicError(f"cannot write {error.filename}: {error.strerror}") from None
    return paths
