import math
from dataclasses import dataclass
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


@dataclass
class Table:
    path: Path
    header: dict[str, str]
    rows: list[tuple[float, ...]]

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
        rows = [row for row in self.rows
                if math.isclose(row[L_UM], length) and math.isclose(row[VDS_V], vds)
                and math.isclose(row[VSB_V], vsb, abs_tol=1e-12)]
        if not rows:
            raise TableError(f"{self.path}: no rows at L = {length:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V")
        return sorted(rows, key=lambda row: row[VGS_V])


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
