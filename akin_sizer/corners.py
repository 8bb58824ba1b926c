import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/pixel.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_LEVELS = ("low", "high")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    res: str = "nom"
    cap: str = "nom"


def _number(path: Path, name: str, entry: dict, key: str) -> float:
    if key not in entry:
        raise CornerError(f"{path}: corner {name} has no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{path}: corner {name} has {key} = {value!r}, not a number")
    return float(value)


def load_toml(path: Path, failure: type[Exception], kind: str) -> dict:
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise failure(f"cannot read {kind} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise failure(f"{path}: {error}") from None


def read_corners(path: Path | str = LIMITS) -> list[Corner]:
    path = Path(path)
    limits = load_toml(path, CornerError, "limits file")

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")

    corners: list[Corner] = []
    for index, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: corner {index + 1} has no name")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has process {process!r}, not one of "
                              f"{', '.join(PROCESSES)}")
        rc = {}
        for key in ("res", "cap"):
            level = entry.get(key, "nom")
            if level != "nom" and level not in RC_LEVELS:
                raise CornerError(f"{path}: corner {name} has {key} = {level!r}, not low or high")
            rc[key] = level
        if (rc["res"] == "nom") != (rc["cap"] == "nom"):
            raise CornerError(f"{path}: corner {name} sets only one of res and cap")
        if any(corner.name == name for corner in corners):
            raise CornerError(f"{path}: corner {name} is given twice")
        corners.append(Corner(name, process, _number(path, name, entry, "vdd"),
                              _number(path, name, entry, "temp"), rc["res"], rc["cap"]))
    return corners
