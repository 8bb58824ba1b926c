import math
from dataclasses import dataclass
from pathlib import Path

from . import physics
from .tables import (ETA_COLUMNS, GM_ID, ID_A, ID_W, LENGTHS, VDS_V, VGS_V, VTH_V, Table,
                     TableError)

FIT_VDS = 1.65
FIT_VSB = 0.0
TOLERANCE = 0.05
MIN_POINTS = 5


@dataclass(frozen=True)
class Band:
    margin_v: float
    decades: float


# Weak inversion is taken as a band of current density that ends a margin below BSIM's own
# threshold at that corner and length. The nfet band is one decade wide because the long nfet
# bins (L of 3 um and more) steepen below about 100 pA/um; the pfet band ends further below
# threshold because its gm/ID falls slowly from about 250 mV under it.
BANDS = {
    "nfet_g5v0d10v5": Band(0.1, 1.0),
    "pfet_g5v0d10v5": Band(0.3, 2.0),
}


@dataclass(frozen=True)
class Fit:
    device: str
    corner: str
    temp_c: float
    length: float
    eta: float
    floor: float
    bound: float
    vgs_low: float
    vgs_high: float
    points: int


@dataclass(frozen=True)
class Line:
    fit: Fit
    worst: float
    vgs: float
    vds: float
    points: int
    tolerance: float

    @property
    def passed(self) -> bool:
        return abs(self.worst) <= self.tolerance

    def __str__(self) -> str:
        fit = self.fit
        return (f"{fit.device} {fit.corner} L={fit.length:g} um: eta {fit.eta:.4f}, gm/ID "
                f"{100 * self.worst:+.2f} % at VGS {self.vgs:g} V, VDS {self.vds:g} V, over "
                f"{self.points} points, {'pass' if self.passed else 'MISS'}")


def slope_per_decade(vgs: list[float], currents: list[float]) -> float:
    """Least-squares slope of log10(ID) against VGS, in decades per volt."""
    if len(vgs) != len(currents) or len(vgs) < 2:
        raise ValueError("a slope needs two or more points")
    logs = [math.log10(current) for current in currents]
    mean_v = sum(vgs) / len(vgs)
    mean_log = sum(logs) / len(logs)
    spread = sum((v - mean_v) ** 2 for v in vgs)
    if spread == 0:
        raise ValueError("the points share one VGS")
    return sum((v - mean_v) * (y - mean_log) for v, y in zip(vgs, logs)) / spread


def eta_from_slope(slope: float, vt: float) -> float:
    """eta = 1 / (VT ln 10 S), with S in decades per volt."""
    if slope <= 0:
        raise ValueError(f"slope {slope} dec/V does not rise")
    return 1 / (vt * math.log(10) * slope)


def band(table: Table, device: str, length: float, vds: float) -> tuple[float, float, list]:
    """The weak-inversion rows of one curve at VSB = 0, with the band's floor and bound."""
    limits = BANDS[device]
    curve = table.curve(length, vds, FIT_VSB)
    threshold = curve[0][VTH_V]
    try:
        bound = table.at_vgs(length, threshold - limits.margin_v, vds, FIT_VSB).id_w
    except TableError:
        raise TableError(f"{table.path}: L = {length:g} um, VDS = {vds:g} V has no rows at "
                         f"{limits.margin_v:g} V under its threshold {threshold:g} V") from None
    floor = bound / 10 ** limits.decades
    inside = [row for row in curve if floor <= row[ID_W] <= bound]
    if len(inside) < MIN_POINTS:
        raise TableError(f"{table.path}: L = {length:g} um, VDS = {vds:g} V has {len(inside)} "
                         f"points in weak inversion ({floor:.3g} to {bound:.3g} A/um), fewer "
                         f"than {MIN_POINTS}")
    return floor, bound, inside


def fit_curve(table: Table, device: str, length: float) -> Fit:
    floor, bound, inside = band(table, device, length, FIT_VDS)
    vt = physics.thermal_voltage(table.temp_c)
    try:
        eta = eta_from_slope(slope_per_decade([row[VGS_V] for row in inside],
                                              [row[ID_A] for row in inside]), vt)
    except ValueError as error:
        raise TableError(f"{table.path}: L = {length:g} um: {error}") from None
    return Fit(device, table.header["corner"], table.temp_c, length, eta, floor, bound,
               inside[0][VGS_V], inside[-1][VGS_V], len(inside))


def fit(tables: dict[tuple[str, str], Table]) -> list[Fit]:
    return [fit_curve(table, device, length)
            for (device, _), table in tables.items() for length in LENGTHS]


def check(tables: dict[tuple[str, str], Table], fits: list[Fit], tolerance: float = TOLERANCE,
          biases: tuple[float, ...] = (FIT_VDS,)) -> list[Line]:
    """gm/ID in each fit's weak-inversion band at VSB = 0 against 1/(eta VT) from physics."""
    lines = []
    for fit in fits:
        table = tables[(fit.device, fit.corner)]
        predicted = physics.gm_over_id(fit.eta, physics.thermal_voltage(table.temp_c))
        rows = []
        for vds in biases:
            rows += band(table, fit.device, fit.length, vds)[2]
        worst = max(rows, key=lambda row: abs(row[GM_ID] / predicted - 1))
        lines.append(Line(fit, worst[GM_ID] / predicted - 1, worst[VGS_V], worst[VDS_V],
                          len(rows), tolerance))
    return lines


def write_eta(fits: list[Fit], path: Path) -> None:
    lines = [
        "# generator: python -m akin_sizer.cli fit",
        f"# fit: least-squares slope of log10 ID against VGS at VDS {FIT_VDS:g} V, "
        f"VSB {FIT_VSB:g} V, eta = 1 / (VT ln 10 slope)",
        ",".join(ETA_COLUMNS),
    ]
    for fit in fits:
        lines.append(",".join([fit.device, fit.corner, f"{fit.temp_c:g}", f"{fit.length:g}",
                               f"{fit.eta:.5f}", f"{fit.vgs_low:g}", f"{fit.vgs_high:g}",
                               f"{fit.floor:.4g}", f"{fit.bound:.4g}", str(fit.points)]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
