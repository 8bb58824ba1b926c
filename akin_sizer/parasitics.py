import math
from dataclasses import dataclass
from pathlib import Path

from .netlist import TOKEN, NetlistError, logical_lines

MIM = "cap_mim"


class ParasiticsError(Exception):
    pass


def net(node: str) -> str:
    """The net that a piece of an extracted net belongs to: NET__anything is NET."""
    return node.partition("__")[0]


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Extracted:
    """A flat netlist from Magic, with each piece of a net folded into its net and the wiring
    capacitors in fF."""
    path: Path
    nets: set[str]
    mims: list[Mim]
    wiring: list[tuple[str, str, float]]

    def _known(self, name: str) -> None:
        if name not in self.nets:
            raise ParasiticsError(f"{self.path}: no net {name}")

    def drawn(self, plates: dict[str, tuple[str, str]]) -> dict[str, tuple[float, float]]:
        """Drawn W and L (um) of each named MIM, found by the nets on its top and bottom
        plates."""
        sizes = {}
        for name, (top, bottom) in plates.items():
            found = [mim for mim in self.mims if (mim.top, mim.bottom) == (top, bottom)]
            if not found:
                raise ParasiticsError(f"{self.path}: no MIM with its top plate on {top} and its "
                                      f"bottom plate on {bottom}, for {name}")
            if len(found) > 1:
                names = ", ".join(mim.name for mim in found)
                raise ParasiticsError(f"{self.path}: {names} all join {top} to {bottom}; "
                                      f"{name} should be one MIM")
            sizes[name] = (found[0].w, found[0].l)
        return sizes

    def coupling_ff(self, first: str, second: str) -> float:
        """Wiring capacitance between any piece of one net and any piece of the other."""
        self._known(first)
        self._known(second)
        if first == second:
            raise ParasiticsError(f"coupling of {first} to itself")
        pair = {first, second}
        return math.fsum(value for one, other, value in self.wiring if {one, other} == pair)

    def total_ff(self, name: str) -> float:
        """Wiring capacitance from a net to every other net, ground included."""
        self._known(name)
        return math.fsum(value for one, other, value in self.wiring
                         if (one == name) != (other == name))


def _number(path: Path, name: str, params: dict[str, str], key: str,
            default: str | None = None) -> float:
    text = params.get(key, default)
    if text is None:
        raise ParasiticsError(f"{path}: {name} has no {key}")
    try:
        value = float(text)
    except ValueError:
        raise ParasiticsError(f"{path}: {name} has {key}={text}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ParasiticsError(f"{path}: {name} has {key}={text}")
    return value


def read_extracted(path: Path | str) -> Extracted:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParasiticsError(f"cannot read extracted netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ParasiticsError(f"{path}: not text") from None
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise ParasiticsError(f"{path}: {error}") from None

    nets: set[str] = set()
    mims: list[Mim] = []
    wiring: list[tuple[str, str, float]] = []
    for line in lines:
        words = TOKEN.findall(line)
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            nets.update(net(word) for word in words[2:] if "=" not in word)

        elif kind == "c":
            if len(words) < 4 or any("=" in word for word in words[1:4]):
                raise ParasiticsError(f"{path}: {words[0]} needs two nodes and a value: {line}")
            try:
                farads = float(words[3])
            except ValueError:
                raise ParasiticsError(f"{path}: {words[0]} has the value {words[3]!r}, "
                                      f"not a number") from None
            if not math.isfinite(farads):
                raise ParasiticsError(f"{path}: {words[0]} has the value {words[3]!r}")
            one, other = net(words[1]), net(words[2])
            nets.update((one, other))
            wiring.append((one, other, farads * 1e15))

        elif kind == "r":
            nets.update(net(word) for word in words[1:3])

        elif kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ParasiticsError(f"{path}: {words[0]} has no model")
            *nodes, model = positional
            nets.update(net(node) for node in nodes)
            if MIM not in model:
                continue
            if len(nodes) != 2:
                raise ParasiticsError(f"{path}: {words[0]} is a MIM on {len(nodes)} nodes")

            params = {key.lower(): value for key, _, value
                      in (word.partition("=") for word in words[1:] if "=" in word)}

            # drawn sizes are per unit, so a multiplied MIM would be counted short
            for key in ("m", "mult"):
                if _number(path, words[0], params, key, "1") != 1:
                    raise ParasiticsError(f"{path}: {words[0]} has {key}={params[key]}")
            mims.append(Mim(words[0], net(nodes[0]), net(nodes[1]),
                            _number(path, words[0], params, "w"),
                            _number(path, words[0], params, "l")))

    if not nets:
        raise ParasiticsError(f"{path}: no nets")
    return Extracted(path, nets, mims, wiring)
