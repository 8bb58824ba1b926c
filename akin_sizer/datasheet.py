import csv
import fnmatch
import json
import math
import os
import re
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import measure
from .benches import BenchError, mim_parameters
from .netlist import NetlistError, read_subcircuit
from .ngspice import SpiceError, kit_root
from .sizes import SizesError, load, read_sizes

REPORT = Path("build/signoff/pixel/report.json")
CONFIG = Path("signoff/pixel.toml")
PENDING = Path("signoff/pending")
PIXEL = Path("build/netlist/pixel.spice")
OUTPUT = Path("build/doc/datasheet.rst")
GENERATOR = "python -m akin_sizer.cli datasheet"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
KIT_PREFIX = "sky130_fd_pr__"
MIM = "cap_mim_m3_1"
WIDTH = 100
RUN_LINE = "It was made at commit "
TOLERANCE = 0.01
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    group: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    statistic: str | None

    @property
    def bench(self) -> str:
        return self.figure.partition(".")[0]

    @property
    def limit(self) -> str:
        sides = []
        if self.minimum is not None:
            sides.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            sides.append(f"at most {self.maximum:g}")
        return ", ".join(sides) or "none"

    def margin(self, value: float) -> float | None:
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides) if sides else None


@dataclass(frozen=True)
class Figure:
    where: str
    value: float
    unit: str


@dataclass(frozen=True)
class Run:
    report: dict
    path: Path
    values: dict[str, list[Figure]]

    @property
    def spec(self) -> Path:
        return self.path.parent / "spec"


# specification rows

def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def _limit(path: Path, entry: dict, key: str) -> float | None:
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{path}: row {entry.get('name')!r} has {key} = {value!r}, "
                             f"not a number")
    return float(value)


def _rows(path: Path, entries, locked: bool) -> list[Row]:
    rows = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or not isinstance(entry.get("figure"), str):
            raise DatasheetError(f"{path}: a [[spec]] row without a name or a figure")
        minimum, maximum = _limit(path, entry, "min"), _limit(path, entry, "max")
        if entry.get("stretch"):
            group = "stretch" if minimum is not None or maximum is not None else "recorded"
        else:
            group = "binding" if locked else "own"
        rows.append(Row(entry["name"], entry["figure"], group, entry.get("unit", ""),
                        entry.get("about", ""), minimum, maximum, entry.get("statistic")))
    return rows


def read_rows(config: Path) -> list[Row]:
    """The specification's rows, those of the included (locked) files first."""
    data = read_toml(config)
    include = data.get("include", [])
    rows = []
    for name in [include] if isinstance(include, str) else include:
        path = Path(name)
        rows += _rows(path, read_toml(path).get("spec", []), locked=True)
    rows += _rows(config, data.get("spec", []), locked=False)
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    return rows


def read_pending(path: Path, name: str) -> list[tuple[str, str]]:
    """Rows of the pending list whose key names the sign-off's design."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the pending list {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {number}: {key} has no reason")
        if any(fnmatch.fnmatchcase(name, part) for part in key.split(":")):
            rows.append((key, reason.strip()))
    return rows


# the run

def read_run(path: Path) -> Run:
    if not path.is_file():
        raise DatasheetError(f"no sign-off report at {path}; make signoff writes it")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a sign-off report")

    verdict = report.get("verdict")
    left = report.get("not_run") or []
    if verdict == "PARTIAL" or left:
        named = ", ".join(map(str, left)) if isinstance(left, list) else str(left)
        raise DatasheetError(f"{path}: a PARTIAL run ({named or 'some checks'} left out); "
                             f"the datasheet needs a whole sign-off run")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict!r}, not one of {', '.join(VERDICTS)}")

    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not spec.get("items") or "figures" not in spec:
        raise DatasheetError(f"{path}: the report holds no spec check with items and figures")
    if not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: the report holds no figures")
    return Run(report, path, read_values(path.parent / "spec" / "values.csv"))


def read_values(path: Path) -> dict[str, list[Figure]]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"the run holds no {path}") from None
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: not the header {','.join(VALUES_HEADER)}")

    values: dict[str, list[Figure]] = {}
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(record)} fields, not "
                                 f"{len(VALUES_HEADER)}")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {row} at {where} is {text!r}, not a "
                                 f"number")
        if netlist != "layout":
            raise DatasheetError(f"{path} line {number}: {row} at {where} was judged on the "
                                 f"{netlist or 'unnamed'} netlist, not after extraction")
        values.setdefault(row, []).append(Figure(where, value, unit))
    return values


def check_rows(run: Run, rows: list[Row]) -> None:
    """Every row has its figures in values.csv and in the report, which agree."""
    path = run.path.parent / "spec" / "values.csv"
    named = {row.name for row in rows}
    for extra in run.values.keys() - named:
        raise DatasheetError(f"{path} holds row {extra}, which the specification has not")

    spec = run.report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    for row in rows:
        figures = run.values.get(row.name)
        if not figures:
            raise DatasheetError(f"row {row.name} has no figure in {path}")
        for figure in figures:
            if figure.unit != row.unit:
                raise DatasheetError(f"{path}: row {row.name} at {figure.where} is in "
                                     f"{figure.unit!r}, where the specification has "
                                     f"{row.unit!r}")
        worst = spec["figures"].get(f"spec.{row.name}")
        if not isinstance(worst, dict) or not isinstance(worst.get("value"), (int, float)):
            raise DatasheetError(f"row {row.name} has no figure in {run.path}")
        if not any(math.isclose(figure.value, worst["value"], rel_tol=1e-9, abs_tol=1e-300)
                   for figure in figures):
            raise DatasheetError(f"row {row.name}: the report's figure {worst['value']:g} is "
                                 f"none of those in {path}")
        if row.group in ("binding", "own") and row.name not in items:
            raise DatasheetError(f"row {row.name} has no item in the spec check of {run.path}")


def folder(run: Run, bench: str, where: str) -> Path:
    return run.spec / bench / where.replace(" ", "_").replace("=", "_")


def data_file(run: Run, bench: str, where: str, name: str) -> Path:
    path = folder(run, bench, where) / name
    if not path.is_file():
        raise DatasheetError(f"the run holds no {path} ({bench} at {where})")
    return path


def places(run: Run, rows: list[Row], bench: str) -> list[str]:
    """The points at which the run holds the bench's own figures, in the order of values.csv."""
    found = []
    for row in rows:
        if row.bench == bench and row.statistic is None:
            found += [figure.where for figure in run.values[row.name]
                      if figure.where not in found]
    if not found:
        raise DatasheetError(f"no row of the specification reads the {bench} bench")
    return found


def run_line(report: Path) -> str:
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"],
                                   capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git describe cannot run: {error}") from None
    commit = described.stdout.strip()
    if described.returncode or not commit:
        raise DatasheetError(f"git describe failed: {described.stderr.strip()}")
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    return (f"{RUN_LINE}``{commit}`` from the sign-off report of "
            f"{stamp:%Y-%m-%d %H:%M} UTC.")


# sizer

def sizer_predictions(path: Path, rows: list[Row]) -> dict[str, dict[str, float]]:
    """The sizer's figure for each row and point it predicts."""
    data = load(path)
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise DatasheetError(f"{path}: no corners")

    def corner_value(name: str, figures: dict, key: str) -> float:
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DatasheetError(f"{path}: corner {name} has no {key}")
        return float(value)

    per_corner = {
        "current_na": lambda name, figures: corner_value(name, figures, "current_na"),
        "gain_db": lambda name, figures: corner_value(name, figures, "gain_db"),
        "settle_us": lambda name, figures: corner_value(name, figures, "settle_us"),
        "swing_v": lambda name, figures: corner_value(name, figures, "out_max_v")
        - corner_value(name, figures, "reset_v"),
    }
    figures = {"openloop.amp_current_na": "current_na", "amp_openloop.current_na": "current_na",
               "openloop.gain_db": "gain_db", "amp_openloop.gain_db": "gain_db",
               "reset.settle_us": "settle_us", "ramp.swing_v": "swing_v"}

    predictions: dict[str, dict[str, float]] = {}
    for row in rows:
        if row.statistic == "sigma" and row.figure == "openloop.vdet_mv":
            # each sample of the run draws its own bias network, so its term counts here
            terms = data.get("sigma_mv", {})
            missing = [key for key in ("m1", "m4", "bias") if key not in terms]
            if missing:
                raise DatasheetError(f"{path}: sigma_mv has no {', '.join(missing)}")
            sigma = math.hypot(terms["m1"], terms["m4"], terms["bias"])
            predictions[row.name] = {"*": sigma}
        elif row.statistic is None and row.figure in figures:
            law = per_corner[figures[row.figure]]
            predictions[row.name] = {name: law(name, values) for name, values in corners.items()}
    return predictions


# rst

def number(value: float) -> str:
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def hertz(value: float) -> str:
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, WIDTH, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text: str, mark: str = "-") -> list[str]:
    return [text, mark * len(text), ""]


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(cells: list[str]) -> str:
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [border, line(header), border, *map(line, rows), border, ""]


def figure(path: str, caption: str) -> list[str]:
    return [f".. figure:: {path}", "", *textwrap.wrap(caption, WIDTH - 3, initial_indent="   ",
                                                      subsequent_indent="   "), ""]


# sections

def specification(run: Run, rows: list[Row], pending: list[tuple[str, str]]) -> list[str]:
    open_rows = {key.split(":")[-1] for key, _ in pending if ":spec:" in f":{key}:"}
    items = {item.get("name"): item.get("status")
             for item in run.report["checks"]["spec"]["items"] if isinstance(item, dict)}
    entries = []
    for row in rows:
        if row.name in open_rows:
            status = "open"
        elif row.group in ("binding", "own"):
            status = {"pass": "met", "fail": "missed"}.get(items[row.name], items[row.name])
        elif row.group == "recorded":
            status = "recorded"
        else:
            margins = [row.margin(figure.value) for figure in run.values[row.name]]
            status = "met" if min(margins) >= 0 else "missed"
        entries.append([row.name, row.group, row.limit, row.unit or "none", status, row.about])
    lines = heading("Specification")
    lines += paragraph("The binding rows are the locked limits of the specification, and the own "
                       "rows are the project's. Stretch rows are judged and printed but gate "
                       "nothing, and recorded rows have no limit.")
    return lines + table(["Row", "Group", "Limit", "Unit", "Status", "Meaning"], entries)


def corners_section(run: Run, rows: list[Row], predictions) -> list[str]:
    entries = []
    for row in rows:
        predicted = predictions.get(row.name, {})
        for entry in run.values[row.name]:
            guess = predicted.get(entry.where, predicted.get("*"))
            margin = row.margin(entry.value)
            entries.append([row.name, entry.where, row.limit, number(entry.value),
                            "none" if guess is None else number(guess),
                            "none" if margin is None else number(margin), row.unit or "none"])
    predicted = [row.name for row in rows if row.name in predictions]
    lines = heading("Figures at every corner")
    lines += paragraph(
        "Every figure was measured on the extracted pixel. The margin is given in the row's unit "
        "and is positive when the limit is met. For a row with two limits it is taken to the "
        "nearer one.")
    lines += paragraph(
        "The sizer predicts the amplifier current, the open-loop gain, the reset settling time, "
        "the linear swing (its highest linear output less its reset level) and the "
        "detector-bias sigma (M1, M4 and the reference diode in quadrature, because every sample "
        "draws its own bias network). Here that covers the rows "
        f"{', '.join(predicted) or 'none'}. The sizer makes no prediction for the other rows, "
        "whose predicted figure reads none.")
    return lines + table(["Row", "Where", "Limit", "Measured", "Predicted", "Margin", "Unit"],
                         entries)


def open_section(pending: list[tuple[str, str]], name: str) -> list[str]:
    lines = heading("Open items")
    if not pending:
        return lines + paragraph(f"The pending list of the sign-off holds no item of the "
                                 f"{name}.")
    lines += paragraph(f"These items of the sign-off's pending list concern the {name} and are "
                       f"open.")
    for key, reason in pending:
        lines += [f"``{key}``", *textwrap.wrap(reason, WIDTH - 3, initial_indent="   ",
                                               subsequent_indent="   ", break_long_words=False,
                                               break_on_hyphens=False), ""]
    return lines


def devices_section(sizes_path: Path, pixel: Path) -> list[str]:
    try:
        sizes = read_sizes(sizes_path)
        cell = read_subcircuit(pixel, "pixel")
        kit = kit_root()
        area, growth = mim_parameters(kit, "nom")
    except (SizesError, NetlistError, SpiceError, BenchError) as error:
        raise DatasheetError(str(error)) from None

    sized = [[device.name, device.model, f"{device.w_um:g}", f"{device.l_um:g}",
              str(device.units), str(device.fingers), " ".join(device.nodes)]
             for device in sizes.amplifier + sizes.bias]
    transistors, capacitors = [], []
    try:
        for device in cell.devices:
            if not device.model.startswith(KIT_PREFIX):
                continue
            model = device.model.removeprefix(KIT_PREFIX)
            width, length = device.size("w"), device.size("l")
            if model == MIM:
                value = area * (width + growth) * (length + growth) * 1e15
                capacitors.append([device.name, f"{width:g}", f"{length:g}", number(value),
                                   device.nodes[0], device.nodes[1]])
            else:
                transistors.append([device.name, model, f"{width:g}", f"{length:g}",
                                    device.params.get("nf", "1"), " ".join(device.nodes)])
    except NetlistError as error:
        raise DatasheetError(f"{pixel}: {error}") from None
    if not transistors or not capacitors:
        raise DatasheetError(f"{pixel}: the pixel holds no kit transistors or no MIM capacitors")

    lines = heading("Devices")
    lines += paragraph("The amplifier core and its bias network are sized by the sizer. Each "
                       "unit is its own instance, and the nodes are given as drain, gate, source "
                       "and body. The bias network sets the bias as the benches run it, one "
                       "network for each pixel. Every pixel's ``out`` couples into the bias "
                       "lines, so an array whose pixels integrate and reset together needs its "
                       "bias lines held by decoupling or a low-impedance drive, which is not "
                       "built. The sized network alone, shared by a 1024 x 1024 array under "
                       "uniform light, fails detector_move and reset_settle (see \"CTIA pixel\", "
                       "section \"Bias lines in an array\").")
    lines += table(["Device", "Model", "W (um)", "L (um)", "Units", "Fingers", "Nodes"], sized)
    lines += paragraph("The pixel's own devices are drawn in its schematic.")
    lines += table(["Device", "Model", "W (um)", "L (um)", "Fingers", "Nodes"], transistors)
    lines += paragraph(f"The capacitors are {MIM}, whose value is given by the kit's formula at "
                       f"its typical corner.")
    return lines + table(["Device", "W (um)", "L (um)", "Value (fF)", "Top plate",
                          "Bottom plate"], capacitors)


def layout_section(run: Run, rows: list[Row]) -> list[str]:
    # the report's figures come in no fixed order from one run to the next
    entries = []
    for key, value in sorted(run.report["figures"].items()):
        cell, _, name = key.partition(".")
        if name == "area_um2" and isinstance(value, (int, float)):
            entries.append([cell, "area", number(value), "um2"])
    for row in rows:
        cell, _, name = row.figure.partition(".")
        if name in ("width_um", "height_um"):
            entries.append([cell, name.removesuffix("_um"),
                            number(run.values[row.name][0].value), "um"])
    if not entries:
        raise DatasheetError(f"{run.path}: the report holds no area figure")
    lines = heading("Area")
    lines += paragraph("Each figure is that of the cell's bounding box in its layout.")
    return lines + table(["Cell", "Figure", "Value", "Unit"], entries)


def agree(run: Run, rows: list[Row], figure_name: str, where: str, value: float,
          source: Path) -> None:
    for row in rows:
        if row.figure != figure_name:
            continue
        for entry in run.values[row.name]:
            if entry.where == where and not math.isclose(entry.value, value, rel_tol=1e-5):
                raise DatasheetError(f"{source} gives {figure_name} {value:.6g} at {where}, where "
                                     f"values.csv holds {entry.value:.6g}")


def capacity_section(run: Run, rows: list[Row]) -> list[str]:
    entries = []
    modes = {"capacity_hi_ke": "110 fF", "capacity_lo_ke": "10 fF"}
    for where in places(run, rows, "ramp"):
        for mode in measure.MODES:
            data_file(run, "ramp", where, mode.file)
        try:
            figures = dict(measure.ramp(folder(run, "ramp", where)))
        except measure.MeasureError as error:
            raise DatasheetError(f"ramp at {where}: {error}") from None
        for mode in measure.MODES:
            agree(run, rows, f"ramp.{mode.capacity}", where, figures[mode.capacity],
                  folder(run, "ramp", where))
            entries.append([modes[mode.capacity], where, number(figures[mode.capacitance]),
                            number(figures[mode.swing]), number(figures[mode.capacity])])
    lines = heading("Charge capacity")
    lines += paragraph("The charge capacity is the effective feedback capacitance times the "
                       "linear swing of the mode, over the electron charge. Both are read from "
                       "the ramp bench's own data files of the run.")
    return lines + table(["Mode", "Where", "Capacitance (fF)", "Linear swing (V)",
                          "Capacity (ke-)"], entries)


def noise_section(run: Run, rows: list[Row]) -> list[str]:
    entries = []
    for where in places(run, rows, "noise"):
        for name in ("noise_out.txt", "noise_feedback.txt"):
            data_file(run, "noise", where, name)
        try:
            figures = dict(measure.noise(folder(run, "noise", where)))
        except measure.MeasureError as error:
            raise DatasheetError(f"noise at {where}: {error}") from None
        agree(run, rows, "noise.noise_e", where, figures["noise_e"], folder(run, "noise", where))
        entries.append([where, number(1e3 * figures["noise_v"]), number(figures["feedback_ff"]),
                        number(figures["noise_e"])])
    lines = heading("Noise")
    low, high = (hertz(value) for value in measure.NOISE_BAND_HZ)
    lines += paragraph(f"The noise bench runs in 10 fF mode with the reset open. The output noise "
                       f"is integrated from {low} to {high} and referred to the input "
                       f"charge through the feedback capacitance, both read from the bench's own "
                       f"data files of the run. The reset noise (kT/C) is not simulated, and "
                       f"\"CTIA pixel\", section \"Noise\", gives it by hand.")
    return lines + table(["Where", "Output (mV rms)", "Feedback (fF)", "Noise (e-)"], entries)


def waveforms_section(stem: str) -> list[str]:
    lines = heading("Waveforms")
    lines += paragraph("The plots are drawn from the benches' own data files of the run, on "
                       "the extracted pixel.")
    lines += figure(f"{stem}/ramp.svg", "``out`` after the release in each gain mode, at every "
                    "corner.")
    lines += figure(f"{stem}/reset.svg", "``out`` in the four cases of the reset bench (10 fF "
                    "mode), around the edge of ``rst`` that starts each case.")
    return lines + figure(f"{stem}/readout.svg", "``col`` while the two pixels are sampled and "
                          "read, at every corner and at -40 C and 3.0 V.")


# datasheet

@dataclass(frozen=True)
class Datasheet:
    text: str
    plots: dict[str, bytes]


def build(report: Path, sizes: Path, pixel: Path, config: Path, pending_list: Path,
          stem: str) -> Datasheet:
    from . import plots

    rows = read_rows(config)
    run = read_run(report)
    check_rows(run, rows)
    name = run.report.get("name") or "pixel"
    pending = read_pending(pending_list, name)
    predictions = sizer_predictions(sizes, rows)

    lines = heading("CTIA pixel datasheet", "=")
    lines += paragraph(
        "The pixel integrates the detector current on a feedback capacitor of 10 fF or 110 fF "
        "around the amplifier core ``ctia_amp``, samples the output onto a hold capacitor and "
        "drives the column through a source follower. It is built from SKY130 thick-oxide "
        "devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and runs from 3.3 V. Its design is "
        "described in \"CTIA pixel\" and its sizing in \"Sizer\".")
    lines += paragraph(
        f"This datasheet is generated by ``{GENERATOR}`` from the sizes, the pixel netlist and "
        f"the report of one sign-off run, with the run's own data files. It is not edited by "
        f"hand. ``make refresh`` writes the committed copy, and ``make test`` builds a fresh one "
        f"after the sign-off and compares the two.")
    lines += [run_line(report), ""]
    lines += paragraph(f"The run's verdict is {run.report['verdict']}.")

    lines += specification(run, rows, pending)
    lines += corners_section(run, rows, predictions)
    lines += open_section(pending, name)
    lines += devices_section(sizes, pixel)
    lines += layout_section(run, rows)
    lines += capacity_section(run, rows)
    lines += noise_section(run, rows)
    lines += waveforms_section(stem)

    drawn = {
        "ramp.svg": plots.ramp({where: [data_file(run, "ramp", where, mode.file)
                                        for mode in measure.MODES]
                                for where in places(run, rows, "ramp")}),
        "reset.svg": plots.reset({where: [data_file(run, "reset", where, f"reset_{case}.txt")
                                          for case in "abcd"]
                                  for where in places(run, rows, "reset")}),
        "readout.svg": plots.readout({where: data_file(run, "readout", where, "readout.txt")
                                      for where in places(run, rows, "readout")}),
    }
    while lines[-1] == "":
        lines.pop()
    return Datasheet("\n".join(lines) + "\n", drawn)


def replace(path: Path, content: bytes) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        temporary.write_bytes(content)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def write(datasheet: Datasheet, output: Path) -> list[Path]:
    """The plots first, then the rst, each replaced whole."""
    written = []
    for name, content in datasheet.plots.items():
        path = output.parent / output.stem / name
        replace(path, content)
        written.append(path)
    replace(output, datasheet.text.encode())
    return written + [output]


# comparison

@dataclass
class Table:
    heading: str
    header: list[str]
    rows: list[list[str]]


BORDER = re.compile(r"=+(?: +=+)+")
UNDERLINE = re.compile(r"([=-])\1*")


def cells(line: str, spans: list[int]) -> list[str]:
    ends = spans[1:] + [max(len(line), spans[-1]) + 1]
    return [line[start:end].strip() for start, end in zip(spans, ends)]


def parse(text: str) -> list[Table | tuple[int, str]]:
    """The datasheet as its simple tables and its other lines (numbered), without the run
    line."""
    lines = text.splitlines()
    blocks: list[Table | tuple[int, str]] = []
    title = ""
    index = 0
    while index < len(lines):
        line = lines[index]
        if BORDER.fullmatch(line):
            spans = [match.start() for match in re.finditer(r"=+", line)]
            borders = [number for number in range(index + 1, len(lines))
                       if lines[number] == line][:2]
            if len(borders) < 2:
                raise DatasheetError(f"line {index + 1}: a table under {title!r} that does "
                                     f"not end")
            header = cells(lines[index + 1], spans)
            rows = [cells(row, spans) for row in lines[borders[0] + 1:borders[1]]]
            blocks.append(Table(title, header, rows))
            index = borders[1] + 1
            continue
        if index + 1 < len(lines) and line.strip() and UNDERLINE.fullmatch(lines[index + 1]):
            title = line
        if line.strip() and not line.startswith(RUN_LINE):
            blocks.append((index + 1, line))
        index += 1
    return blocks


def as_number(cell: str) -> float | None:
    return float(cell) if NUMBER.fullmatch(cell) else None


def allowed(old: float, new: float, limit: str | None) -> float:
    """The larger of 1 % of the figure and 1 % of the limit nearest it."""
    bounds = [float(text) for text in NUMBER.findall(limit or "")]
    nearest = min(bounds, key=lambda bound: abs(bound - old), default=0.0)
    return TOLERANCE * max(min(abs(old), abs(new)), abs(nearest))


def compare_tables(old: Table, new: Table) -> list[str]:
    where = old.heading or "the title"
    if old.header != new.header:
        return [f"{where}: columns {' | '.join(new.header)} built, "
                f"{' | '.join(old.header)} committed"]
    if len(old.rows) != len(new.rows):
        return [f"{where}: {len(new.rows)} lines built, {len(old.rows)} committed"]
    limit = old.header.index("Limit") if "Limit" in old.header else None
    measured = old.header.index("Measured") if "Measured" in old.header else None
    problems = []
    for before, after in zip(old.rows, new.rows):
        label = ", ".join([cell for cell in before if as_number(cell) is None][:2])
        if len(before) != len(after):
            problems.append(f"{where}, {label}: {len(after)} cells built, {len(before)} "
                            f"committed")
            continue
        for column, left, right in zip(old.header, before, after):
            if left == right:
                continue
            a, b = as_number(left), as_number(right)
            if a is None or b is None:
                problems.append(f"{where}, {label}, {column}: {right!r} built, {left!r} "
                                f"committed")
                continue
            bound = before[limit] if limit is not None else None
            room = allowed(a, b, bound)

            # a margin moves with its figure, so it is allowed what the figure is
            if column == "Margin" and measured is not None:
                figures = as_number(before[measured]), as_number(after[measured])
                if None not in figures:
                    room = allowed(*figures, bound)
            if abs(a - b) > room:
                problems.append(f"{where}, {label}, {column}: {right} built, {left} committed, "
                                f"{abs(a - b):.3g} apart where {room:.3g} is allowed")
    return problems


def compare(committed: Path, built: Path) -> list[str]:
    """Differences between the committed datasheet and a fresh one; empty when they agree."""
    texts = []
    for path in (committed, built):
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise DatasheetError(f"cannot read datasheet {path}: {error.strerror}") from None
    old, new = parse(texts[0]), parse(texts[1])
    problems = []
    old_tables = [block for block in old if isinstance(block, Table)]
    new_tables = [block for block in new if isinstance(block, Table)]
    if [table.heading for table in old_tables] != [table.heading for table in new_tables]:
        problems.append(f"{len(new_tables)} tables built, {len(old_tables)} committed, under "
                        f"other headings")
    else:
        for before, after in zip(old_tables, new_tables):
            problems += compare_tables(before, after)

    old_lines = [block for block in old if not isinstance(block, Table)]
    new_lines = [block for block in new if not isinstance(block, Table)]
    for (number_old, before), (number_new, after) in zip(old_lines, new_lines):
        if before != after:
            problems.append(f"line {number_new} built: {after!r}, line {number_old} committed: "
                            f"{before!r}")
            break
    else:
        if len(old_lines) != len(new_lines):
            problems.append(f"{len(new_lines)} lines of text built, {len(old_lines)} committed")
    return problems
