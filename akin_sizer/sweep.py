import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .corners import Corner
from .tables import COLUMNS, L_UM, LENGTHS, VDS_V, VGS_V, VSB_V, TableError, table_path

DEVICES = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}
WIDTH_UM = 2.0

# The gate is swept in 10 mV steps, and the tables keep every step up to 1.5 V and 100 mV steps
# above, because BSIM's threshold stays under 1.3 V at every length, corner and body bias swept.
VGS_STEP = 0.01
VGS_MAX = 3.3
VGS_FINE = 1.5
VDS = (0.1, 0.2, 0.4, 0.8, 1.65, 3.3)
VSB = (0.0, 0.4, 0.8)

QUANTITIES = ("id", "gm", "gds", "cgg", "vth")


@dataclass(frozen=True)
class Job:
    device: str
    corner: Corner
    length: float
    width: float


def instance(device: str) -> str:
    return f"@m.x1.msky130_fd_pr__{device}[{{}}]"


def kept(vgs: float) -> bool:
    if vgs <= VGS_FINE + 1e-9:
        return True
    return abs(vgs * 10 - round(vgs * 10)) < 1e-6


def job_deck(job: Job, options: str) -> str:
    sign = DEVICES[job.device]
    probe = instance(job.device)
    vectors = " ".join(["v(d)", "v(b)"] + [probe.format(name) for name in QUANTITIES])
    body = "\n".join([
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
        f"X1 d g 0 b sky130_fd_pr__{job.device} L={job.length:g} W={job.width:g} nf=1",
    ])
    control = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for index, (vsb, vds) in enumerate((vsb, vds) for vsb in VSB for vds in VDS):
        control += [
            f"alter vd dc = {sign * vds:g}",
            f"alter vb dc = {-sign * vsb:g}",
            f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
            f"wrdata bias{index}.txt {vectors}",
        ]
    title = f"{job.device} L={job.length:g} W={job.width:g} at {job.corner.name}"
    return ngspice.deck(title, job.corner, body, "\n".join(control), options)


def read_wrdata(path: Path, columns: int) -> list[list[float]]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ngspice.SpiceError(f"ngspice wrote no {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise ngspice.SpiceError(f"{path} holds no sweep")
    names = lines[0].split()
    if len(names) != columns:
        raise ngspice.SpiceError(f"{path}: {len(names)} columns where {columns} were saved")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ngspice.SpiceError(f"{path} line {number}: not numbers: {line.strip()}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ngspice.SpiceError(f"{path} line {number}: garbled: {line.strip()}")
        rows.append(values)
    return rows


def run_job(job: Job, folder: Path, options: str) -> list[list[float]]:
    ngspice.run(job_deck(job, options), folder)
    sign = DEVICES[job.device]
    expected = round(VGS_MAX / VGS_STEP) + 1
    table = []
    for index, (vsb, vds) in enumerate((vsb, vds) for vsb in VSB for vds in VDS):
        path = folder / f"bias{index}.txt"
        rows = read_wrdata(path, 3 + len(QUANTITIES))
        if len(rows) != expected:
            raise ngspice.SpiceError(f"{path}: {len(rows)} points where {expected} were swept")
        for sweep, drain, body, current, gm, gds, cgg, vth in rows:
            vgs = round(sign * sweep, 4) + 0.0
            if not kept(vgs):
                continue
            if abs(sign * drain - vds) > 1e-9 or abs(-sign * body - vsb) > 1e-9:
                raise ngspice.SpiceError(f"{path}: bias {drain} V, {body} V is not "
                                         f"VDS {vds} V, VSB {vsb} V")
            current = abs(current)
            if current <= 0 or gds <= 0 or cgg <= 0:
                raise ngspice.SpiceError(f"{path}: ID {current}, gds {gds}, Cgg {cgg} at "
                                         f"VGS {vgs} V cannot be tabled")
            table.append([job.length, vgs, vds, vsb, current, gm, gds, cgg, abs(vth),
                          current / job.width, gm / current, gm / gds,
                          gm / (2 * math.pi * cgg)])
    return table


def generator(width: float) -> str:
    return f"python -m akin_sizer.cli sweep --width {width:g}"


def write_table(path: Path, device: str, corner: Corner, width: float,
                rows: list[list[float]]) -> None:
    header = [
        f"# generator: {generator(width)}",
        f"# device: sky130_fd_pr__{device}",
        f"# corner: {corner.name}",
        f"# process: {corner.process}",
        f"# temp_c: {corner.temp_c:g}",
        f"# width_um: {width:g}",
        "# nf: 1",
        f"# kit: {os.environ.get('PDK', 'sky130A')}",
        "# bias: magnitudes referred to the source, junction areas zero",
        ",".join(COLUMNS),
    ]
    rows = sorted(rows, key=lambda row: (row[L_UM], row[VSB_V], row[VDS_V], row[VGS_V]))
    text = "\n".join(header + [",".join(f"{value:.6g}" for value in row) for row in rows])
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".csv.partial")
    partial.write_text(text + "\n")
    partial.replace(path)


def sweep(corners: list[Corner], output: Path, width: float = WIDTH_UM, workers: int = 1,
          runs: Path = Path("build/runs/sweep"), devices: tuple[str, ...] = tuple(DEVICES),
          lengths: tuple[float, ...] = LENGTHS) -> list[Path]:
    if width <= 0:
        raise TableError(f"width {width} um is not positive")
    options = ngspice.spice_options()
    jobs = [Job(device, corner, length, width)
            for device in devices for corner in corners for length in lengths]
    results: dict[tuple[str, str], list[list[float]]] = {}
    done = 0
    for job, rows in ngspice.run_all(jobs, lambda job, folder: run_job(job, folder, options),
                                     runs, workers):
        done += 1
        print(f"sweep: {done}/{len(jobs)} {job.device} {job.corner.name} L={job.length:g} um",
              file=sys.stderr, flush=True)
        results.setdefault((job.device, job.corner.name), []).extend(rows)

    written = []
    for device in devices:
        for corner in corners:
            path = table_path(output, device, corner.name)
            write_table(path, device, corner, width, results[(device, corner.name)])
            written.append(path)
    return written
