import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import physics
from .benches import SINK_UA, TILE_COLUMNS, TILE_ROWS
from .corners import LIMITS, Corner, CornerError, read_corners
from .measure import (READ_MARGIN_S, MeasureError, clip_columns, edge, mean, read_columns,
                      signoff_folder)
from .sizes import SIZES, SizesError, load

LIMIT_PCT = 10
TERMS = ("pixel", "column", "bias", "total")

# the power bench's wrdata file and the branches that it writes
BENCH_FILE = "tile_power.txt"
PIXEL_SUPPLY = ("v(vdd)", "i(vdd)")
BIAS_SUPPLY = ("v(vddb)", "i(vbias)")
ROW_SELECT = "v(rselb_0)"
WINDOW_S = 1e-6
SETTLED_PCT = 1


class PowerError(Exception):
    pass


@dataclass(frozen=True)
class Currents:
    """The sized branch currents at one corner, in amperes."""
    corner: str
    vdd: float
    amplifier: float
    reference: float
    branch: float
    sink: float
    column_load: float


@dataclass(frozen=True)
class Model:
    """P = M N P_pixel + M (P_common + P_cb) + n P_output + P_bias + P_logic, in watts."""
    corner: str
    vdd: float
    columns: int
    rows: int
    outputs: int
    pixel_w: float
    common_w: float
    bias_w: float

    @property
    def terms(self) -> dict[str, float]:
        return {"pixel": self.columns * self.rows * self.pixel_w,
                "column": self.columns * self.common_w,
                "bias": self.bias_w,
                "total": self.total_w}

    @property
    def total_w(self) -> float:
        # column buffer, output buffer and logic are not built
        return physics.total_power(self.columns, self.rows, self.pixel_w, self.common_w, 0.0,
                                   self.outputs, 0.0, self.bias_w, 0.0)


@dataclass(frozen=True)
class Comparison:
    term: str
    branch_w: float
    model_w: float

    @property
    def error_pct(self) -> float:
        return 100 * abs(self.branch_w - self.model_w) / self.model_w

    @property
    def passed(self) -> bool:
        return self.error_pct <= LIMIT_PCT


# model

def _current(where: str, table, key: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if value is None:
        raise PowerError(f"{where} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise PowerError(f"{where}: {key} is {value!r}, not a current above zero")
    return value * 1e-9


def read_currents(path: Path | str, corner: Corner) -> Currents:
    """The amplifier current and the bias network's branches that the sizer predicts at a
    corner, and the column load's current."""
    path = Path(path)
    try:
        data = load(path)
    except SizesError as error:
        raise PowerError(str(error)) from None
    corners = data.get("corners")
    if not isinstance(corners, dict):
        raise PowerError(f"{path} has no corners")
    if corner.name not in corners:
        raise PowerError(f"{path} holds no corner {corner.name} (only "
                         f"{', '.join(corners) or 'none'})")
    figures = corners[corner.name]
    where = f"{path}: corners: {corner.name}"
    return Currents(corner.name, corner.vdd,
                    amplifier=_current(where, figures, "current_na"),
                    reference=_current(f"{path}: bias", data.get("bias"), "reference_na"),
                    branch=_current(where, figures, "branch_na"),
                    sink=_current(where, figures, "sink_na"),
                    column_load=SINK_UA * 1e-6)


def model(currents: Currents, columns: int, rows: int, outputs: int) -> Model:
    for name, count, least in (("columns", columns, 1), ("rows", rows, 1),
                               ("outputs", outputs, 0)):
        if isinstance(count, bool) or not isinstance(count, int) or count < least:
            raise PowerError(f"{name} is {count!r}, not a whole number of at least {least}")
    vdd = currents.vdd

    # the bias network's reference and mirrored branches, and the column loads' reference
    bias = currents.reference + currents.branch + currents.sink + currents.column_load
    return Model(currents.corner, vdd, columns, rows, outputs, pixel_w=vdd * currents.amplifier,
                 common_w=vdd * currents.column_load, bias_w=vdd * bias)


# comparison

def compare(model: Model, branches: dict[str, float]) -> list[Comparison]:
    """Each term of the model against its simulated branch sum (W); the total is the sum of the
    three branches."""
    missing = [term for term in TERMS[:-1] if term not in branches]
    if missing:
        raise PowerError(f"no simulated branch for the {', '.join(missing)} term")
    sums = {term: branches[term] for term in TERMS[:-1]}
    sums["total"] = math.fsum(sums.values())
    terms = model.terms
    return [Comparison(term, sums[term], terms[term]) for term in TERMS]


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison with the largest error; the first listed wins a tie."""
    if not comparisons:
        raise PowerError("nothing to compare")
    return max(comparisons, key=lambda comparison: comparison.error_pct)


def misses(comparisons: list[Comparison]) -> list[Comparison]:
    return [comparison for comparison in comparisons if not comparison.passed]


# the power bench

def bench_vectors(columns: int = TILE_COLUMNS) -> tuple[str, ...]:
    loads = tuple(f"i(vload_{column})" for column in range(columns))
    return ("time",) + PIXEL_SUPPLY + BIAS_SUPPLY + loads + (ROW_SELECT,)


def _header(path: Path, vectors: tuple[str, ...]) -> None:
    try:
        with path.open() as stream:
            first = stream.readline()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise PowerError(f"{path}: cannot read: {reason}") from None
    names = [name.lower() for name in first.split()]
    missing = [name for name in vectors if name not in names]
    if missing:
        raise PowerError(f"{path} line 1: no branch {', '.join(missing)}; the bench writes "
                         f"{' '.join(vectors)}")
    if names != list(vectors):
        raise PowerError(f"{path} line 1: vectors {' '.join(names)}, where the bench writes "
                         f"{' '.join(vectors)}")


def _sums(columns: list[list[float]], loads: int) -> dict[str, float]:
    time, vdd, supply, vddb, bias = columns[:5]
    load = [math.fsum(values) for values in zip(*columns[5:5 + loads])]

    # ngspice counts a source's current into its positive node
    array = mean(time, [-volts * amps for volts, amps in zip(vdd, supply)])
    column = mean(time, [volts * amps for volts, amps in zip(vdd, load)])
    return {"pixel": array - column, "column": column,
            "bias": mean(time, [-volts * amps for volts, amps in zip(vddb, bias)])}


def branches(folder: Path, loads: int = TILE_COLUMNS) -> dict[str, float]:
    """The pixel, column and bias branch sums (W) over the last microsecond of row 0's read."""
    path = Path(folder) / BENCH_FILE
    vectors = bench_vectors(loads)
    _header(path, vectors)
    try:
        columns = read_columns(path, vectors)
    except MeasureError as error:
        raise PowerError(str(error)) from None
    try:
        start = edge(columns[0], columns[-1], rising=False, name="rselb_0")
        end = edge(columns[0], columns[-1], rising=True, name="rselb_0")
    except MeasureError as error:
        raise PowerError(f"{path}: {error}") from None

    close = end - READ_MARGIN_S
    if close - 2 * WINDOW_S <= start:
        raise PowerError(f"{path}: row 0 is read from {start * 1e6:.3f} us to {end * 1e6:.3f} us, "
                         f"too short for two windows of {WINDOW_S * 1e6:g} us before "
                         f"{close * 1e6:.3f} us")
    last = _sums(clip_columns(columns[0], columns[:-1], close - WINDOW_S, close), loads)
    before = _sums(clip_columns(columns[0], columns[:-1], close - 2 * WINDOW_S,
                                close - WINDOW_S), loads)
    for term, value in last.items():
        moved = 100 * abs(value - before[term]) / abs(value) if value else math.inf
        if moved > SETTLED_PCT:
            raise PowerError(f"{path}: the {term} branch moves {moved:.2f} % between the last two "
                             f"microseconds of the read, more than {SETTLED_PCT:g} %: read before "
                             f"it has settled")
    return last


def corner_of(name: str, limits: Path | str = LIMITS) -> Corner:
    try:
        corners = read_corners(limits)
    except CornerError as error:
        raise PowerError(str(error)) from None
    for corner in corners:
        if corner.name == name:
            return corner
    raise PowerError(f"{limits} has no corner {name} (only "
                     f"{', '.join(corner.name for corner in corners)})")


def tile_figures(folder: Path, corner_name: str, vdd: str | None = None,
                 sizes: Path | str = SIZES, limits: Path | str = LIMITS) -> list[Comparison]:
    """The power bench's branch sums against the model of the same tile, with no outputs."""
    corner = corner_of(corner_name, limits)
    if vdd is not None:
        try:
            supply = float(vdd)
        except ValueError:
            raise PowerError(f"SIGNOFF_VDD {vdd!r} is not a number") from None
        if not math.isclose(supply, corner.vdd, rel_tol=1e-9):
            raise PowerError(f"the run is at {supply:g} V, and the sizes hold the currents at "
                             f"{corner.name}'s {corner.vdd:g} V")
    tile = model(read_currents(sizes, corner), TILE_COLUMNS, TILE_ROWS, 0)
    return compare(tile, branches(folder))


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        print(f"power: takes no arguments, only SIGNOFF_DIR and SIGNOFF_CORNER "
              f"(given: {' '.join(arguments)})", file=sys.stderr)
        return 2
    try:
        try:
            folder = signoff_folder()
        except MeasureError as error:
            raise PowerError(str(error)) from None
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise PowerError("SIGNOFF_CORNER is not set")
        comparisons = tile_figures(folder, corner, os.environ.get("SIGNOFF_VDD"))
        for comparison in comparisons:
            print(f"{comparison.term}_branch_uw = {comparison.branch_w * 1e6:.6g}")
            print(f"{comparison.term}_model_uw = {comparison.model_w * 1e6:.6g}")
            print(f"{comparison.term}_error_pct = {comparison.error_pct:.6g}", flush=True)
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
