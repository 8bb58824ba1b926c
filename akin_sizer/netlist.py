import re
from dataclasses import dataclass, field
from pathlib import Path

from .sizes import Device as Sized

# a quoted parameter expression may hold spaces
TOKEN = re.compile(r"\S+?='[^']*'|\S+")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: list[str]
    params: dict[str, str]

    def size(self, key: str) -> float:
        try:
            return float(self.params[key])
        except KeyError:
            raise NetlistError(f"{self.name} has no {key.upper()}") from None
        except ValueError:
            raise NetlistError(
                f"{self.name} has {key.upper()}={self.params[key]}, not a number") from None


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name.upper() == name.upper():
                return device
        raise NetlistError(f"subcircuit {self.name} has no device {name}")


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path: Path | str, name: str) -> Subcircuit:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    found: Subcircuit | None = None
    inside = False
    for line in logical_lines(text):
        words = TOKEN.findall(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            inside = words[1] == name
            if inside:
                found = Subcircuit(name, [w for w in words[2:] if "=" not in w])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword[0] != "x":
            raise NetlistError(f"{path}: {words[0]} is not a subcircuit instance")
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            raise NetlistError(f"{path}: {words[0]} has no model")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        found.devices.append(Device(words[0][1:], positional[-1], positional[:-1], params))

    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if not found.devices:
        raise NetlistError(f"{path}: subcircuit {name} has no devices")
    return found


def instances(device: Sized) -> list[str]:
    """One kit instance for each unit of a sized device; units are never folded into m=."""
    lines = []
    for unit in range(device.units):
        suffix = f"_{unit + 1}" if device.units > 1 else ""
        lines.append(f"X{device.name}{suffix} {' '.join(device.nodes)} "
                     f"sky130_fd_pr__{device.model} L={device.l_um:g} W={device.w_um:g} "
                     f"nf={device.fingers}")
    return lines


def subcircuit(name: str, ports: list[str] | tuple[str, ...], devices) -> str:
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        lines += instances(device)
    lines.append(".ends")
    return "\n".join(lines)
