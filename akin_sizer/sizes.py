import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
MODELS = (NFET, PFET)
SIZES = Path("build/sizes/pixel.json")

# the amplifier core's ports in subcircuit order, with their xschem directions
PORTS = (("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out"), ("vbp", "in"),
         ("vbpc", "in"), ("vbnc", "in"))
BIAS_PORTS = ("vdd", "vss", "vbp", "vbpc", "vbnc")
AMPLIFIER = ("M1", "M2", "M3", "M4")
BIAS = ("PA", "PM", "NB", "NM", "PB")
NODE = re.compile(r"\w+", re.ASCII)
DIGEST = re.compile(r"[0-9a-f]{64}")


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    units: int
    drain: str
    gate: str
    source: str
    body: str
    fingers: int = 1

    @property
    def width_um(self) -> float:
        """Width of all units together."""
        return self.w_um * self.units

    @property
    def finger_um(self) -> float:
        return self.w_um / self.fingers

    @property
    def nodes(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Sizes:
    path: Path
    amplifier: tuple[Device, ...]
    bias: tuple[Device, ...]
    reference_na: float
    intent_file: str
    intent_sha256: str
    detector_ff: float
    gain_db: dict[str, float]

    def device(self, name: str) -> Device:
        for device in self.amplifier + self.bias:
            if device.name == name:
                return device
        raise SizesError(f"{self.path}: no device {name}")


def _number(where: str, key: str, value, integer: bool = False) -> float:
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) \
            or value <= 0:
        kind = "a whole number" if integer else "a number"
        raise SizesError(f"{where}: {key} is {value!r}, not {kind} above zero")
    return value


def check_device(where: str, device: Device) -> Device:
    where = f"{where}: {device.name}"
    if device.model not in MODELS:
        raise SizesError(f"{where} uses {device.model!r}, not one of {', '.join(MODELS)}")
    for key in ("w_um", "l_um"):
        _number(where, key, getattr(device, key))
    for key in ("units", "fingers"):
        _number(where, key, getattr(device, key), integer=True)
    for key in ("drain", "gate", "source", "body"):
        value = getattr(device, key)
        if not isinstance(value, str) or not NODE.fullmatch(value):
            raise SizesError(f"{where}: {key} is {value!r}, not a node name")
    return device


def device_entry(where: str, entry) -> Device:
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: a device entry is {type(entry).__name__}, not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SizesError(f"{where}: a device has no name")
    missing = [key for key in ("model", "w_um", "l_um", "units", "fingers", "drain", "gate",
                               "source", "body") if key not in entry]
    if missing:
        raise SizesError(f"{where}: {name} has no {', '.join(missing)}")
    return check_device(where, Device(name, entry["model"], entry["w_um"], entry["l_um"],
                                      entry["units"], entry["drain"], entry["gate"],
                                      entry["source"], entry["body"], entry["fingers"]))


def check_group(where: str, devices: tuple[Device, ...], names: tuple[str, ...]) \
        -> tuple[Device, ...]:
    for device in devices:
        check_device(where, device)
    found = [device.name for device in devices]
    missing = [name for name in names if name not in found]
    if missing:
        raise SizesError(f"{where} has no {', '.join(missing)}")
    extra = sorted(set(found) - set(names)) + sorted({n for n in found if found.count(n) > 1})
    if extra:
        raise SizesError(f"{where}: {', '.join(extra)} is not one of {', '.join(names)} "
                         f"exactly once")
    return tuple(sorted(devices, key=lambda device: names.index(device.name)))


def check_sizes(sizes: Sizes) -> Sizes:
    """Every device and value that a view needs, for sizes read from a file or made in code."""
    where = str(sizes.path)
    if not isinstance(sizes.intent_sha256, str) or not DIGEST.fullmatch(sizes.intent_sha256):
        raise SizesError(f"{where}: the digest of {sizes.intent_file!r} is "
                         f"{sizes.intent_sha256!r}, not a sha256")
    _number(f"{where}: bias", "reference_na", sizes.reference_na)
    _number(f"{where}: intent", "detector_ff", sizes.detector_ff)
    if not isinstance(sizes.gain_db, dict) or not sizes.gain_db:
        raise SizesError(f"{where}: no predicted gain_db at any corner")
    for corner, gain in sizes.gain_db.items():
        _number(f"{where}: corners: {corner}", "gain_db", gain)
    check_group(f"{where}: amplifier", sizes.amplifier, AMPLIFIER)
    check_group(f"{where}: bias", sizes.bias, BIAS)
    return sizes


def _group(where: str, entries, names: tuple[str, ...]) -> tuple[Device, ...]:
    if not isinstance(entries, list):
        raise SizesError(f"{where} is not a list of devices")
    return check_group(where, tuple(device_entry(where, entry) for entry in entries), names)


def _gains(path: Path, corners) -> dict[str, float]:
    if not isinstance(corners, dict) or not corners:
        raise SizesError(f"{path}: corners is not a table of predictions by corner")
    gains = {}
    for corner, figures in corners.items():
        if not isinstance(figures, dict) or "gain_db" not in figures:
            raise SizesError(f"{path}: corners: {corner} has no gain_db")
        gains[corner] = figures["gain_db"]
    return gains


def load(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizesError(f"cannot read sizes {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise SizesError(f"{path}: not a table of sizes")
    return data


def read_sizes(path: Path | str) -> Sizes:
    """The sizer's output, checked for every device and value that a view needs."""
    path = Path(path)
    data = load(path)
    for key in ("amplifier", "bias", "intent_file", "inputs", "intent", "corners"):
        if key not in data:
            raise SizesError(f"{path} has no {key}")
    bias = data["bias"]
    if not isinstance(bias, dict) or "devices" not in bias or "reference_na" not in bias:
        raise SizesError(f"{path}: bias has no devices or no reference_na")
    intent_file = data["intent_file"]
    digest = data["inputs"].get(intent_file) if isinstance(data["inputs"], dict) else None
    if digest is None:
        raise SizesError(f"{path}: inputs hold no digest of {intent_file!r}")
    intent = data["intent"]
    if not isinstance(intent, dict) or "detector_ff" not in intent:
        raise SizesError(f"{path}: intent has no detector_ff")
    return check_sizes(Sizes(path, _group(f"{path}: amplifier", data["amplifier"], AMPLIFIER),
                             _group(f"{path}: bias", bias["devices"], BIAS),
                             bias["reference_na"], intent_file, digest, intent["detector_ff"],
                             _gains(path, data["corners"])))
