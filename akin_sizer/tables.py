import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner

TABLES = Path("tables")
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
COLUMNS = ("l_um", "vgs_v", "vds_v", "vsb_v", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v",
           "id_w_a_um", "gm_id_v", "gm_gds", "ft_hz")
L_UM, VGS_V, VDS_V, VSB_V, ID_A, GM_S, GDS_S, CGG_F, VTH_V, ID_W, GM_ID, GM_GDS, FT_HZ = range(13)
HEADER = ("generator", "device", "corner", "process", "temp_c", "width_um")

# regenerated tables may differ from the committed ones in the last printed digit where the
# host's libm rounds differently, and by nothing more
RELATIVE_TOLERANCE = 1e-5


class TableError(Exception):
    pass


def table_path(folder: Path | str, device: str, corner: str) -> Path:
    return Path(folder) / f"{device}_{corner}.csv"


@dataclass(frozen=True)
class Point:
    vgs_v: float
    id_w: float
    gm_id: float
    gds_id: float
    cgg_w: float


class Curve:
    """One sweep of VGS at a fixed length, VDS and VSB, in rising VGS.

    Each point is (VGS, ln ID/W, gm/ID, ln gds/ID, Cgg/W).
    """

    def __init__(self, rows: list[tuple[float, ...]], width_um: float):
        self.rows = rows
        self.vgs = [row[VGS_V] for row in rows]
        self.log_density = [math.log(row[ID_W]) if row[ID_W] > 0 else -math.inf for row in rows]
        self.log_gds_id = [math.log(row[GDS_S] / row[ID_A]) if row[GDS_S] > 0 and row[ID_A] > 0
                           else -math.inf for row in rows]
        self.points = [(row[VGS_V], density, row[GM_ID], gds, row[CGG_F] / width_um)
                       for row, density, gds in zip(rows, self.log_density, self.log_gds_id)]

    def at_log_density(self, target: float) -> tuple[float, ...] | None:
        index = bisect.bisect_left(self.log_density, target)
        if index == 0 or index == len(self.points):
            return None
        low, high = self.points[index - 1], self.points[index]
        share = (target - low[1]) / (high[1] - low[1])
        return tuple(a + share * (b - a) for a, b in zip(low, high))

    def at_vgs(self, vgs: float) -> tuple[float, ...] | None:
        index = bisect.bisect_left(self.vgs, vgs)
        if index == len(self.points) or (index == 0 and vgs < self.vgs[0]):
            return None
        index = max(index, 1)
        low, high = self.points[index - 1], self.points[index]
        share = (vgs - low[0]) / (high[0] - low[0])
        return tuple(a + share * (b - a) for a, b in zip(low, high))


def _brackets(grid: list[float], value: float, name: str, path: Path) -> list[tuple[float, float]]:
    """Grid values around value, each with its weight."""
    for point in grid:
        if abs(point - value) <= 1e-9:
            return [(point, 1.0)]
    index = bisect.bisect_left(grid, value)
    if index == 0 or index == len(grid):
        raise TableError(f"{path}: {name} = {value:.4g} V is outside the table's "
                         f"{grid[0]:g} V to {grid[-1]:g} V")
    low, high = grid[index - 1], grid[index]
    share = (value - low) / (high - low)
    return [(low, 1 - share), (high, share)]


@dataclass
class Table:
    path: Path
    header: dict[str, str]
    rows: list[tuple[float, ...]]
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _memo: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    @property
    def temp_c(self) -> float:
        return float(self.header["temp_c"])

    @property
    def width_um(self) -> float:
        return float(self.header["width_um"])

    def lengths(self) -> set[float]:
        return {row[L_UM] for row in self.rows}

    def curve(self, length: float, vds: float, vsb: float) -> list[tuple[float, ...]]:
        """Rows at one length and bias, in rising VGS."""
        curves = self._grid(length)[0]
        for (drain, body), curve in curves.items():
            if math.isclose(drain, vds) and math.isclose(body, vsb, abs_tol=1e-12):
                return curve.rows
        raise TableError(f"{self.path}: no rows at L = {length:g} um, VDS = {vds:g} V, "
                         f"VSB = {vsb:g} V")

    def _grid(self, length: float) -> tuple[dict, list[float], list[float]]:
        """The curves at one length by (VDS, VSB), with the VDS and VSB values swept."""
        for known, grid in self._curves.items():
            if math.isclose(known, length):
                return grid
        rows = [row for row in self.rows if math.isclose(row[L_UM], length)]
        if not rows:
            raise TableError(f"{self.path}: no rows at L = {length:g} um")
        groups: dict[tuple[float, float], list] = {}
        for row in rows:
            groups.setdefault((row[VDS_V], row[VSB_V]), []).append(row)
        curves = {key: Curve(sorted(group, key=lambda row: row[VGS_V]), self.width_um)
                  for key, group in groups.items()}
        for (drain, body), curve in curves.items():
            rising = all(high > low for low, high in zip(curve.log_density,
                                                         curve.log_density[1:]))
            if not rising or -math.inf in curve.log_gds_id:
                raise TableError(f"{self.path}: at L = {length:g} um, VDS = {drain:g} V, "
                                 f"VSB = {body:g} V the current does not rise with VGS or gds "
                                 f"is not positive")
        self._curves[length] = (curves, sorted({key[0] for key in curves}),
                                sorted({key[1] for key in curves}))
        return self._curves[length]

    def _interpolate(self, length: float, vds: float, vsb: float, read, what) -> Point:
        curves, drains, bodies = self._grid(length)
        total = [0.0] * 5
        for drain, drain_weight in _brackets(drains, vds, "VDS", self.path):
            for body, body_weight in _brackets(bodies, vsb, "VSB", self.path):
                curve = curves.get((drain, body))
                point = read(curve) if curve else None
                if point is None:
                    raise TableError(f"{self.path}: {what()} is outside the sweep at "
                                     f"L = {length:g} um, VDS = {drain:g} V, VSB = {body:g} V")
                weight = drain_weight * body_weight
                for index, value in enumerate(point):
                    total[index] += weight * value
        return Point(total[0], math.exp(total[1]), total[2], math.exp(total[3]), total[4])

    def at_density(self, length: float, id_w: float, vds: float, vsb: float = 0.0) -> Point:
        """The operating point that carries id_w (A/um), interpolated in VDS and VSB."""
        if not id_w > 0:
            raise TableError(f"{self.path}: current density {id_w!r} A/um is not positive")
        target = math.log(id_w)
        return self._interpolate(length, vds, vsb, lambda curve: curve.at_log_density(target),
                                 lambda: f"ID/W = {id_w:.3g} A/um")

    def density_at_gm_id(self, length: float, gm_id: float, vds: float,
                         vsb: float = 0.0) -> float:
        """The highest ID/W (A/um) at which gm/ID still reaches gm_id."""
        curve = self._grid(length)[0].get((vds, vsb))
        if curve is None:
            raise TableError(f"{self.path}: no rows at L = {length:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V")
        for low, high in reversed(list(zip(curve.points, curve.points[1:]))):
            if low[2] >= gm_id > high[2]:
                share = (low[2] - gm_id) / (low[2] - high[2])
                return math.exp(low[1] + share * (high[1] - low[1]))
        raise TableError(f"{self.path}: gm/ID at L = {length:g} um never falls through "
                         f"{gm_id:.3g} 1/V")

    def diode(self, length: float, id_w: float) -> Point:
        """A diode-connected device at id_w (A/um): VDS = VGS, VSB = 0."""
        key = ("diode", length, id_w)
        if key not in self._memo:
            point = self.at_density(length, id_w, 0.8)
            for _ in range(8):
                vgs = point.vgs_v
                point = self.at_density(length, id_w, vgs)
                if abs(point.vgs_v - vgs) < 1e-6:
                    break
            self._memo[key] = point
        return self._memo[key]

    def at_vgs(self, length: float, vgs: float, vds: float, vsb: float = 0.0) -> Point:
        """The operating point at a gate-source voltage, interpolated in VDS and VSB."""
        return self._interpolate(length, vds, vsb, lambda curve: curve.at_vgs(vgs),
                                 lambda: f"VGS = {vgs:.4g} V")


def read_table(path: Path | str) -> Table:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"table {path} is missing") from None
    except OSError as error:
        raise TableError(f"cannot read table {path}: {error.strerror}") from None

    header: dict[str, str] = {}
    rows: list[tuple[float, ...]] = []
    names: list[str] | None = None
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon:
                header[key.strip()] = value.strip()
            continue
        if names is None:
            names = line.strip().split(",")
            if tuple(names) != COLUMNS:
                raise TableError(f"{path} line {number}: columns {line.strip()!r} are not "
                                 f"{','.join(COLUMNS)}")
            continue
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise TableError(f"{path} line {number}: {len(words)} values where the header "
                             f"names {len(COLUMNS)}")
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise TableError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path} line {number}: a value is not finite")
        rows.append(values)

    for key in HEADER:
        if key not in header:
            raise TableError(f"{path}: no {key} line in the header")
    for key in ("temp_c", "width_um"):
        try:
            float(header[key])
        except ValueError:
            raise TableError(f"{path}: {key} is {header[key]!r}, not a number") from None
    if not rows:
        raise TableError(f"{path} holds no rows")
    return Table(path, header, rows)


def load_tables(folder: Path | str, corners: list[Corner], devices: tuple[str, ...],
                limits: Path | str = "the limits file") -> dict[tuple[str, str], Table]:
    """Every device table at every corner, each held to its corner's process and temperature."""
    tables = {}
    for device in devices:
        for corner in corners:
            path = table_path(folder, device, corner.name)
            if not path.is_file():
                raise TableError(f"table {path} is missing; corner {corner.name} of {limits} "
                                 f"needs it")
            table = read_table(path)
            if table.header["device"] != f"sky130_fd_pr__{device}":
                raise TableError(f"{path}: device {table.header['device']}, not {device}")
            if table.header["corner"] != corner.name or table.header["process"] != corner.process:
                raise TableError(f"{path}: corner {table.header['corner']} at process "
                                 f"{table.header['process']}, not {corner.name} at "
                                 f"{corner.process}")
            if not math.isclose(table.temp_c, corner.temp_c):
                raise TableError(f"{path}: temp_c is {table.temp_c:g} but corner {corner.name} "
                                 f"of {limits} is at {corner.temp_c:g} C")
            present = table.lengths()
            for length in LENGTHS:
                if not any(math.isclose(length, value) for value in present):
                    raise TableError(f"{path}: no rows at L = {length:g} um")
            tables[(device, corner.name)] = table
    return tables


ETA_COLUMNS = ("device", "corner", "temp_c", "l_um", "eta", "vgs_low_v", "vgs_high_v",
               "id_w_low_a_um", "id_w_high_a_um", "points")


@dataclass(frozen=True)
class Slope:
    """The fitted slope factor of one device, corner and length, with its weak-inversion band."""
    eta: float
    temp_c: float
    id_w_low: float
    id_w_high: float


def read_eta(path: Path | str) -> dict[tuple[str, str, float], Slope]:
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise TableError(f"slope factors {path} are missing") from None
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split(",")) != ETA_COLUMNS:
        raise TableError(f"{path}: columns are not {','.join(ETA_COLUMNS)}")
    slopes = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(ETA_COLUMNS):
            raise TableError(f"{path}: row {number} has {len(words)} values")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values) or values[2] <= 0:
            raise TableError(f"{path}: row {number} holds no usable eta: {line!r}")
        slopes[(words[0], words[1], values[1])] = Slope(values[2], values[0], values[5],
                                                        values[6])
    return slopes


def compare(reference: Path | str, built: Path | str,
            tolerance: float = RELATIVE_TOLERANCE) -> list[str]:
    """Differences between the committed tables and freshly built ones; empty when equal."""
    reference, built = Path(reference), Path(built)
    names = {path.name for path in reference.glob("*.csv")}
    fresh = {path.name for path in built.glob("*.csv")}
    if not names:
        return [f"{reference} holds no tables"]
    problems = [f"{built / name} was not built" for name in sorted(names - fresh)]
    problems += [f"{built / name} is not committed in {reference}" for name in sorted(fresh - names)]
    for name in sorted(names & fresh):
        old = (reference / name).read_text().splitlines()
        new = (built / name).read_text().splitlines()
        if len(old) != len(new):
            problems.append(f"{name}: {len(new)} lines built, {len(old)} committed")
            continue
        for number, (before, after) in enumerate(zip(old, new), start=1):
            if before == after:
                continue
            if before.startswith("#") or after.startswith("#"):
                problems.append(f"{name} line {number}: {after!r} built, {before!r} committed")
                break
            if not _close(before, after, tolerance):
                problems.append(f"{name} line {number}: {after} built, {before} committed")
                break
    return problems


def _close(before: str, after: str, tolerance: float) -> bool:
    old, new = before.split(","), after.split(",")
    if len(old) != len(new):
        return False
    for left, right in zip(old, new):
        if left == right:
            continue
        try:
            a, b = float(left), float(right)
        except ValueError:
            return False
        if not math.isclose(a, b, rel_tol=tolerance):
            return False
    return True
