import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .benches import BenchError, mim_parameters
from .corners import Corner
from .netlist import NetlistError, read_subcircuit
from .parasitics import ParasiticsError, read_extracted
from .sizes import NFET, SizesError, load
from .tables import L_UM, VDS_V, VSB_V, VTH_V, TableError, read_table, table_path

LIBRARY = Path("build/models/ctia_integrator.lib.spice")
EXTRACTED = Path("build/models/extracted/pixel.spice")
MODULE = "ctia_integrator"
MODEL = "ctia"

# the card's parameters and their units
PARAMETERS = {"cf_low": "F", "cf_high": "F", "gain": "V/V", "reset_level": "V",
              "out_limit": "V", "pedestal_charge": "C"}

# MR's card in the kit (nfet_g5v0d10v5, bin of L 0.5 um to 0.6 um and W 0.42 um to 0.75 um):
# toxe 11.6 nm at tt, dlc and the overlap cgso + cgsl, which the kit scales with the oxide
EPSILON_OX = 3.9 * 8.8541878128e-12
TOX_NOMINAL_M = 11.6e-9
DLC_UM = 0.065995
OVERLAP_F_PER_M = 2.754679e-10 + 4.49025e-11
TOX_PARAMETERS = "libs.tech/combined/continuous/parameters_fet_{process}.spice"
TOX = re.compile(r"^\.param\s+sw_tox_hv_corner\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*"
                 r"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.MULTILINE)
THRESHOLD_VDS = 0.1


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Pedestal:
    oxide_nm: float
    threshold_v: float
    channel_fc: float
    overlap_fc: float
    wiring_fc: float
    share: float
    charge_fc: float


@dataclass(frozen=True)
class CornerModel:
    corner: str
    mim_ff: dict[str, float]
    coupling_ff: dict[str, float]
    pedestal: Pedestal
    values: dict[str, float]


def oxide_m(kit: Path, process: str) -> float:
    """Thick-oxide thickness at a process corner, with corner_factor 1."""
    path = Path(kit) / TOX_PARAMETERS.format(process=process)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    match = TOX.search(text)
    if not match:
        raise ModelError(f"{path}: no sw_tox_hv_corner of the form {{a+corner_factor*b}}")
    return float(match[1]) + float(match[2])


def threshold_v(path: Path, length_um: float, source_body_v: float) -> float:
    """The table's threshold at one length and VDS 0.1 V, linear in VSB between the sweeps."""
    table = read_table(path)
    found = {}
    for row in table.rows:
        if math.isclose(row[L_UM], length_um) and math.isclose(row[VDS_V], THRESHOLD_VDS):
            found.setdefault(row[VSB_V], row[VTH_V])
    bodies = sorted(found)
    if len(bodies) < 2:
        raise ModelError(f"{path}: fewer than two VSB sweeps at L = {length_um:g} um, "
                         f"VDS = {THRESHOLD_VDS:g} V")
    if not bodies[0] <= source_body_v <= bodies[-1]:
        raise ModelError(f"{path}: VSB {source_body_v:.3f} V is outside the sweep, "
                         f"{bodies[0]:g} V to {bodies[-1]:g} V")
    index = min(max(bisect.bisect_right(bodies, source_body_v), 1), len(bodies) - 1)
    low, high = bodies[index - 1], bodies[index]
    share = (source_body_v - low) / (high - low)
    return found[low] + share * (found[high] - found[low])


def pedestal(width_um: float, length_um: float, oxide: float, threshold: float, supply: float,
             reset: float, detector_ff: float, wiring: dict[str, float]) -> Pedestal:
    """MR's charge that stays on in when rst falls from the supply to 0 V.

    While MR conducts, in and out are one node, and its channel charge and the overlap charge
    of both sides divide between them as their capacitance to ground. Below the threshold only
    the overlap on in's side and the wiring from rst to in still reach in."""
    oxide_f_per_um2 = EPSILON_OX / oxide * 1e-12
    overlap_ff = OVERLAP_F_PER_M * TOX_NOMINAL_M / oxide * width_um * 1e9
    overdrive = supply - reset - threshold
    if overdrive <= 0:
        raise ModelError(f"MR does not conduct: {supply:g} V less the reset level {reset:.3f} V "
                         f"and the threshold {threshold:.3f} V is {overdrive:.3f} V")
    channel = oxide_f_per_um2 * width_um * (length_um - 2 * DLC_UM) * overdrive * 1e15
    joined = 2 * overlap_ff * overdrive
    inside = detector_ff + wiring["in_vss"]
    share = inside / (inside + wiring["out_vss"])
    after = overlap_ff * (reset + threshold)
    coupled = wiring["rst_in"] * supply
    return Pedestal(oxide * 1e9, threshold, channel, joined + after, coupled, share,
                    share * (channel + joined) + after + coupled)


def _prediction(path: Path, corners: dict, name: str, key: str) -> float:
    figures = corners.get(name)
    if not isinstance(figures, dict):
        raise ModelError(f"{path}: corners hold no {name}")
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ModelError(f"{path}: corners: {name} has no {key} that is a number")
    return float(value)


def build(sizes_path: Path, pixel: Path, extracted_path: Path, kit: Path, tables: Path,
          corners: list[Corner]) -> list[CornerModel]:
    """One parameter set per corner from the kit, the extraction and the sizer's predictions."""
    try:
        data = load(Path(sizes_path))
        schematic = read_subcircuit(pixel, "pixel")
        plates = {name: tuple(schematic.device(name).nodes) for name in ("CF1", "CF2")}
        switch = schematic.device("MR")
        width_um, length_um = switch.size("w"), switch.size("l")
        extracted = read_extracted(extracted_path)
        drawn = extracted.drawn(plates)
        coupling = {"in_out": extracted.coupling_ff("in", "out"),
                    "in_gain_node": extracted.coupling_ff("in", "gain_node"),
                    "gain_node_out": extracted.coupling_ff("gain_node", "out"),
                    "in_vss": extracted.coupling_ff("in", "vss"),
                    "out_vss": extracted.coupling_ff("out", "vss"),
                    "rst_in": extracted.coupling_ff("rst", "in")}
    except (SizesError, NetlistError, ParasiticsError) as error:
        raise ModelError(str(error)) from None

    predictions = data.get("corners")
    intent = data.get("intent")
    detector_ff = intent.get("detector_ff") if isinstance(intent, dict) else None
    if not isinstance(predictions, dict):
        raise ModelError(f"{sizes_path}: no corners")
    if not isinstance(detector_ff, (int, float)) or detector_ff <= 0:
        raise ModelError(f"{sizes_path}: intent has no detector_ff")

    models = []
    for corner in corners:
        try:
            area, growth = mim_parameters(kit, corner.cap)
        except BenchError as error:
            raise ModelError(str(error)) from None
        mim = {name: area * (w + growth) * (l + growth) * 1e15 for name, (w, l) in drawn.items()}
        low = mim["CF1"] + coupling["in_out"] + coupling["in_gain_node"]
        high = mim["CF1"] + mim["CF2"] + coupling["in_out"] + coupling["gain_node_out"]

        reset = _prediction(sizes_path, predictions, corner.name, "reset_v")
        try:
            threshold = threshold_v(table_path(tables, NFET, corner.name), length_um, reset)
        except TableError as error:
            raise ModelError(str(error)) from None
        charge = pedestal(width_um, length_um, oxide_m(kit, corner.process), threshold,
                          corner.vdd, reset, detector_ff, coupling)

        values = {"cf_low": low * 1e-15, "cf_high": high * 1e-15,
                  "gain": 10 ** (_prediction(sizes_path, predictions, corner.name,
                                             "gain_db") / 20),
                  "reset_level": reset,
                  "out_limit": _prediction(sizes_path, predictions, corner.name, "out_max_v"),
                  "pedestal_charge": charge.charge_fc * 1e-15}
        models.append(CornerModel(corner.name, mim, coupling, charge, values))
    return models


def write_library(models: list[CornerModel], path: Path, command: str) -> None:
    lines = [f"* generated by {command}; make refresh copies it into models/",
             f"* {MODULE} parameters per corner: the kit's MIMs at the corner's cap setting and "
             "Magic's plate coupling, the sizer's gain, reset level and output limit, and MR's "
             "charge by hand"]
    for model in models:
        lines += ["", f".lib {model.corner}", f".model {MODEL} {MODULE}"]
        lines += [f"+ {name}={model.values[name]:.6g}" for name in PARAMETERS]
        lines.append(f".endl {model.corner}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_library(path: Path | str) -> dict[str, dict[str, float]]:
    """Each .lib section's parameters; every one must be given once, as a finite number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model library {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not text") from None

    sections: dict[str, dict[str, float]] = {}
    section = None
    card = False
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib":
            if section is not None:
                raise ModelError(f"{path} line {number}: .lib inside section {section}")
            if len(words) != 2:
                raise ModelError(f"{path} line {number}: .lib needs one section name")
            section = words[1]
            if section in sections:
                raise ModelError(f"{path} line {number}: section {section} is given twice")
            sections[section] = {}
            card = False
        elif keyword == ".endl":
            if section is None:
                raise ModelError(f"{path} line {number}: .endl outside a section")
            section = None
        elif keyword == ".model":
            if section is None or card:
                raise ModelError(f"{path} line {number}: a .model card outside a section or "
                                 f"a second one in it")
            if words[1:3] != [MODEL, MODULE]:
                raise ModelError(f"{path} line {number}: the card is {' '.join(words[1:3])!r}, "
                                 f"not '{MODEL} {MODULE}'")
            card = True
        elif keyword == "+" or line.startswith("+"):
            if not card or section is None:
                raise ModelError(f"{path} line {number}: a continuation outside a .model card")
            for word in line[1:].split():
                name, equals, text = word.partition("=")
                if not equals or name not in PARAMETERS:
                    raise ModelError(f"{path} line {number}: {word!r} is not one of "
                                     f"{', '.join(f'{key}=VALUE' for key in PARAMETERS)}")
                if name in sections[section]:
                    raise ModelError(f"{path} line {number}: {name} is given twice in "
                                     f"section {section}")
                try:
                    value = float(text)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value) or value < 0:
                    raise ModelError(f"{path} line {number}: {name}={text} in section {section} "
                                     f"is not a number of zero or more")
                sections[section][name] = value
        else:
            raise ModelError(f"{path} line {number}: cannot read {line!r}")

    if section is not None:
        raise ModelError(f"{path}: section {section} has no .endl")
    if not sections:
        raise ModelError(f"{path}: no .lib sections")
    for name, values in sections.items():
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise ModelError(f"{path}: section {name} has no {', '.join(missing)}")
    return sections
