import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, ngspice
from .corners import Corner
from .measure import MeasureError, Trace
from .model import MODEL, ModelError, read_library
from .netlist import NetlistError, read_subcircuit
from .settling import bench_text

RUNS = Path("build/runs/model")
TRANSISTOR = Path("build/signoff/pixel/spec/ramp")
OSDI = Path("build/models/ctia_integrator.osdi")
MODES = {"high": "110 fF", "low": "10 fF"}
SETTLE = {mode.name: mode.settle_s for mode in measure.MODES}
RESET_V = 20e-3
SLOPE = 0.02
BEFORE_RELEASE_S = 1e-6
RELEASE_S = 0.05e-6
FLAT_S = 10e-6
FLAT_V = 1e-3
WORKERS = 3
TERMINALS = ("in", "out", "rst", "gsel", "vdd", "vss")


@dataclass(frozen=True)
class Figures:
    release_s: float
    start_s: float
    end_s: float
    reset_v: float
    start_v: float
    slope_v_per_s: float
    step_v: float
    last_v: float
    last_move_v: float
    swing_v: float | None = None


@dataclass(frozen=True)
class Row:
    corner: str
    mode: str
    figure: str
    transistor: float
    model: float
    error: float
    unit: str
    limit: str
    passed: bool | None

    @property
    def name(self) -> str:
        return f"{self.corner} {MODES[self.mode]} {self.figure}"


def ramp_file(folder: Path, mode: str) -> Path:
    return Path(folder) / f"ramp_{mode}.txt"


def figures(trace: Trace, window: tuple[float, float] | None = None,
            with_swing: bool = False, settle: float = measure.SETTLE_S) -> Figures:
    """The reset level 1 us before the release, the level at t0, the least-squares slope over
    the window (by default the measure module's, from t0 to 1.5 V above its level), the fitted
    line's step over the reset level at the release, the last level and its movement over the
    last 10 us."""
    release = measure.release(trace.time, trace.reset)
    before = release - BEFORE_RELEASE_S
    if before < trace.time[0]:
        raise MeasureError(f"the release at {release * 1e6:.3f} us leaves no "
                           f"{BEFORE_RELEASE_S * 1e6:g} us of reset before it")
    if measure.interpolate(trace.time, trace.reset, before) < max(trace.reset) / 2:
        raise MeasureError(f"rst is not asserted {BEFORE_RELEASE_S * 1e6:g} us before the "
                           f"release at {release * 1e6:.3f} us")
    reset = measure.interpolate(trace.time, trace.out, before)

    if window is None:
        start = measure.start_time(trace, settle)
        window = start, measure.window_end(trace.time, trace.out, start)
    start, end = window
    if end > trace.time[-1]:
        raise MeasureError(f"the window ends at {end * 1e6:.3f} us, after the data's end at "
                           f"{trace.time[-1] * 1e6:g} us")
    level = measure.interpolate(trace.time, trace.out, start)
    clipped = measure.clip(trace, start, end)
    rate = measure.slope(clipped.time, clipped.out)
    middle = math.fsum(clipped.time) / len(clipped.time)
    centre = math.fsum(clipped.out) / len(clipped.out)
    step = centre - rate * (middle - release) - reset

    last = trace.time[-1]
    if last - FLAT_S < start:
        raise MeasureError(f"the data end {(last - start) * 1e6:.1f} us after t0, within "
                           f"{FLAT_S * 1e6:g} us")
    tail, = measure.clip_columns(trace.time, [trace.out], last - FLAT_S, last)
    swing = measure.swing(trace.time, trace.out, start) if with_swing else None
    return Figures(release, start, end, reset, level, rate, step, trace.out[-1],
                   max(tail) - min(tail), swing)


def compare_mode(corner: str, mode: str, transistor: Figures, model: Figures) -> list[Row]:
    rows = [
        Row(corner, mode, "reset level", transistor.reset_v, model.reset_v,
            model.reset_v - transistor.reset_v, "V", f"{RESET_V * 1e3:g} mV",
            abs(model.reset_v - transistor.reset_v) <= RESET_V),
        Row(corner, mode, "level at t0", transistor.start_v, model.start_v,
            model.start_v - transistor.start_v, "V", "none", None),
        Row(corner, mode, "release step", transistor.step_v, model.step_v,
            model.step_v - transistor.step_v, "V", "none", None),
        Row(corner, mode, "slope", transistor.slope_v_per_s, model.slope_v_per_s,
            model.slope_v_per_s / transistor.slope_v_per_s - 1, "V/us", f"{SLOPE * 100:g} %",
            abs(model.slope_v_per_s / transistor.slope_v_per_s - 1) <= SLOPE),
    ]
    if mode == "high":
        if transistor.swing_v is None:
            raise MeasureError("the 110 fF transistor ramp has no swing")

        # the model's limit is where its own 110 fF ramp has come to rest
        linear_end = transistor.start_v + transistor.swing_v
        if model.last_move_v > FLAT_V:
            rows.append(Row(corner, mode, "output limit", linear_end, math.nan, math.nan, "V",
                            f"not reached, {model.last_move_v * 1e3:.1f} mV in the last "
                            f"{FLAT_S * 1e6:g} us", False))
        else:
            rows.append(Row(corner, mode, "output limit", linear_end, model.last_v,
                            model.last_v - linear_end, "V", "at or under the linear end",
                            model.last_v <= linear_end))
    return rows


def compare(transistor: dict[tuple[str, str], Trace],
            model: dict[tuple[str, str], Trace]) -> list[Row]:
    """Rows of every corner and mode of the transistor-level traces, each against the model's
    trace of the same key."""
    rows = []
    for key, trace in transistor.items():
        corner, mode = key
        if key not in model:
            raise MeasureError(f"no model ramp at {corner} in {MODES[mode]} mode")
        try:
            measured = figures(trace, with_swing=mode == "high", settle=SETTLE[mode])
        except MeasureError as error:
            raise MeasureError(f"transistor ramp at {corner}, {MODES[mode]} mode: "
                               f"{error}") from None
        # the model's slope is taken over the transistor's window, so that a model that falls
        # short of 1.5 V is still judged
        try:
            modelled = figures(model[key], (measured.start_s, measured.end_s))
            if abs(modelled.release_s - measured.release_s) > RELEASE_S:
                raise MeasureError(f"released at {modelled.release_s * 1e6:.3f} us, where the "
                                   f"transistor ramp is released at "
                                   f"{measured.release_s * 1e6:.3f} us")
        except MeasureError as error:
            raise MeasureError(f"model ramp at {corner}, {MODES[mode]} mode: {error}") from None
        try:
            rows += compare_mode(corner, mode, measured, modelled)
        except MeasureError as error:
            raise MeasureError(f"{corner}, {MODES[mode]} mode: {error}") from None
    return rows


def worst(rows: list[Row], figure: str) -> Row:
    judged = [row for row in rows if row.figure == figure]
    if not judged:
        raise MeasureError(f"no {figure} rows")
    return max(judged, key=lambda row: abs(row.error))


def error_text(row: Row) -> str:
    if math.isnan(row.error):
        return "none"
    if row.figure == "slope":
        return f"{row.error * 100:+.2f} %"
    return f"{row.error * 1e3:+.1f} mV"


def value_text(row: Row, value: float) -> str:
    if math.isnan(value):
        return "none"
    if row.figure == "slope":
        return f"{value * 1e-6 * 1e3:.4f} mV/us"
    return f"{value:.4f} V"


def report(rows: list[Row]) -> list[str]:
    lines = [f"{'corner':<8} {'mode':<7} {'figure':<13} {'transistor':>14} {'model':>14} "
             f"{'error':>10}  {'limit':<26} verdict"]
    for row in rows:
        verdict = {True: "pass", False: "MISS", None: "printed"}[row.passed]
        lines.append(f"{row.corner:<8} {MODES[row.mode]:<7} {row.figure:<13} "
                     f"{value_text(row, row.transistor):>14} {value_text(row, row.model):>14} "
                     f"{error_text(row):>10}  {row.limit:<26} {verdict}")
    for figure in ("reset level", "slope"):
        row = worst(rows, figure)
        lines.append(f"worst {figure}: {error_text(row)} at {row.corner}, {MODES[row.mode]} mode")
    return lines


def read_traces(folder: Path) -> dict[str, Trace]:
    return {mode: measure.read_wrdata(ramp_file(folder, mode)) for mode in MODES}


def wrapper(library: Path, corner: str, ports: list[str], select: str = "gsel") -> str:
    """The pixel's subcircuit around the model, so that the ramp deck runs unchanged."""
    missing = [port for port in TERMINALS if port != "out" and port not in ports]
    if missing:
        raise ModelError(f"the pixel has no port {', '.join(missing)}")
    terminals = " ".join(select if port == "gsel" else port for port in TERMINALS)
    return "\n".join([f".lib {Path(library).resolve()} {corner}",
                      f".subckt pixel {' '.join(ports)}",
                      f"Nintegrator {terminals} {MODEL}",
                      ".ends pixel", ""])


def simulate(library: Path, osdi: Path, deck: Path, pixel: Path, corners: list[Corner],
             runs: Path, workers: int = WORKERS, select: str = "gsel") -> dict[str, Path]:
    """The ramp deck on the model at each corner, each in runs/CORNER; the run folders."""
    if not 1 <= workers <= WORKERS:
        raise ModelError(f"{workers} workers; from 1 to {WORKERS}")
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}; make views builds it")
    if not Path(deck).is_file():
        raise ModelError(f"no ramp deck {deck}; make benches renders it")
    sections = read_library(library)
    absent = [corner.name for corner in corners if corner.name not in sections]
    if absent:
        raise ModelError(f"{library} has no section {', '.join(absent)}")
    try:
        ports = read_subcircuit(pixel, "pixel").ports
    except NetlistError as error:
        raise ModelError(str(error)) from None

    def task(corner: Corner) -> Path:
        folder = Path(runs) / corner.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        cell = folder / "pixel_model.spice"
        cell.write_text(wrapper(library, corner.name, ports, select))
        ngspice.run(bench_text(deck, corner, cell), folder, f"osdi {osdi.resolve()}\n")
        return folder

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(task, corner) for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def check(transistor: Path, model_runs: dict[str, Path]) -> list[Row]:
    """The model's ramps against the sign-off's transistor-level ramps at the same corners."""
    measured, modelled = {}, {}
    for corner, folder in model_runs.items():
        for mode, trace in read_traces(Path(transistor) / corner).items():
            measured[corner, mode] = trace
        for mode, trace in read_traces(folder).items():
            modelled[corner, mode] = trace
    return compare(measured, modelled)
