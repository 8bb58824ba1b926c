import argparse
import os
import sys
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from akin_sizer import ngspice, physics, prediction, sizer, tables  # noqa: E402
from akin_sizer.corners import LIMITS, CornerError, read_corners  # noqa: E402

CASCODE_LENGTHS = (2.0, 4.0, 8.0)
GM_ID_TOLERANCE = 0.05
WINDOW_DB = 3.0
RUNS = ROOT / "build" / "runs" / "benchmark"


@dataclass
class Point:
    l1: float
    cascode: float
    choice: sizer.Choice
    simulated: dict[str, dict[str, float]]
    gm_id_error: float

    @property
    def worst(self) -> str:
        return lowest(self.simulated)

    @property
    def gain_db(self) -> float:
        return self.simulated[self.worst]["gain_db"]


def lowest(by_corner: dict[str, dict[str, float]]) -> str:
    """The corner of least gain; the first listed wins a tie."""
    return min(by_corner, key=lambda name: by_corner[name]["gain_db"])


def sizes_of(choice: sizer.Choice, intent: sizer.Intent) -> dict:
    return {"amplifier": [asdict(device) for device in choice.amplifier],
            "bias": {"reference_na": intent.reference_na,
                     "devices": [asdict(device) for device in choice.bias]}}


def variant(choice: sizer.Choice, l1: float, cascode: float) -> sizer.Choice:
    """M1 moved to l1 at the sizer's own W L, so its share of the detector-bias sigma holds."""
    width = sizer.on_grid(choice.m1.w_um * choice.m1.l_um / l1)
    return replace(choice,
                   m1=replace(choice.m1, l_um=l1, w_um=width, fingers=sizer.fingers(width)),
                   m2=replace(choice.m2, l_um=cascode),
                   m3=replace(choice.m3, l_um=cascode))


def gm_id_error(figures: dict[str, float], eta: float, temp_c: float) -> float:
    """How far M1's simulated gm/ID is from 1/(eta VT), as a share of it."""
    target = physics.gm_over_id(eta, physics.thermal_voltage(temp_c))
    return abs(figures["gm1_s"] / figures["id1_a"] / target - 1)


def predicted_db(choice: sizer.Choice, corners, loaded, slopes, reference_na: float) -> float:
    """Worst-corner gain of any choice from the sizer's own table model."""
    gains = []
    for corner in corners:
        operating = sizer.Operating(choice, corner, loaded, slopes, reference_na * 1e-9)
        gains.append(operating.gain_db(operating.stack(sizer.BENCH_OUT_V)))
    return min(gains)


def shown(path: Path) -> Path:
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def table(rows: list[list[str]], right: set[int]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.rjust(width) if column in right else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def benchmark(intent_path: Path, workers: int) -> None:
    corners = read_corners(ROOT / LIMITS)
    intent = sizer.read_intent(intent_path, corners)
    loaded = tables.load_tables(ROOT / tables.TABLES, corners, sizer.DEVICES, ROOT / LIMITS)
    slopes = tables.read_eta(ROOT / tables.TABLES / "eta.csv")
    mismatch = sizer.mismatch_coefficients()
    options = ngspice.spice_options(ROOT / ngspice.CONFIG)

    # sizer
    start = time.perf_counter()
    result = sizer.size(intent, corners, loaded, slopes, mismatch)
    sizer_s = time.perf_counter() - start
    own = result.choice
    if own.m2.l_um not in CASCODE_LENGTHS or own.m2.l_um != own.m3.l_um:
        raise ValueError(f"the sizer's cascodes are at L = {own.m2.l_um:g} and "
                         f"{own.m3.l_um:g} um, off the grid's {CASCODE_LENGTHS}")

    # brute-force grid
    choices = {(l1, cascode): variant(own, l1, cascode)
               for l1 in tables.LENGTHS for cascode in CASCODE_LENGTHS}
    sizes = {key: sizes_of(choice, intent) for key, choice in choices.items()}
    jobs = [(key, corner) for key in choices for corner in corners]

    def task(job, folder: Path) -> dict[str, float]:
        key, corner = job
        return prediction.simulate(sizes[key], corner, folder, options)

    simulated = {key: {} for key in choices}
    start = time.perf_counter()
    for (key, corner), figures in ngspice.run_all(jobs, task, RUNS, workers):
        simulated[key][corner.name] = figures
    grid_s = time.perf_counter() - start

    # feasibility
    points = {}
    for key, choice in choices.items():
        by_corner = {corner.name: simulated[key][corner.name] for corner in corners}
        error = max(gm_id_error(by_corner[corner.name],
                                slopes[(sizer.NFET, corner.name, key[0])].eta, corner.temp_c)
                    for corner in corners)
        points[key] = Point(key[0], key[1], choice, by_corner, error)
    feasible = {key for key, point in points.items()
                if point.gain_db >= intent.gain_db and point.gm_id_error <= GM_ID_TOLERANCE}
    best = min((points[key] for key in feasible), key=lambda point: (point.l1, -point.gain_db),
               default=None)
    mine = points[(own.m1.l_um, own.m2.l_um)]

    print(f"intent {shown(intent_path)}: gain at least {intent.gain_db:g} dB at every corner "
          f"({', '.join(corner.name for corner in corners)})")
    print(f"a grid point is feasible when M1's gm/ID is within {100 * GM_ID_TOLERANCE:g} % of "
          f"1/(eta VT) at every corner and its worst-corner gain meets the target")
    print()

    rows = [["M1 L um", "M1 W um"] + [f"Lc {cascode:g} dB" for cascode in CASCODE_LENGTHS]
            + ["gm/ID off %"]]
    for l1 in tables.LENGTHS:
        row = [f"{l1:g}", f"{choices[(l1, CASCODE_LENGTHS[0])].m1.w_um:g}"]
        for cascode in CASCODE_LENGTHS:
            point = points[(l1, cascode)]
            mark = "" if (l1, cascode) in feasible else " x"
            row.append(f"{point.gain_db:.2f}{mark}")
        row.append(f"{100 * max(points[(l1, c)].gm_id_error for c in CASCODE_LENGTHS):.1f}")
        rows.append(row)
    print("grid, worst-corner simulated gain (x: not feasible)")
    print("\n".join(table(rows, set(range(len(rows[0]))))))
    print()

    rows = [["design", "M1 W um", "M1 L um", "Lc um", "model dB", "simulated dB", "worst"]]
    designs = [("sizer", mine, min(figures["gain_db"] for figures in result.predictions.values()))]
    if best is not None:
        designs.append(("brute force", best,
                        predicted_db(best.choice, corners, loaded, slopes, intent.reference_na)))
    for label, point, model in designs:
        rows.append([label, f"{point.choice.m1.w_um:g}", f"{point.l1:g}", f"{point.cascode:g}",
                     f"{model:.2f}", f"{point.gain_db:.2f}", point.worst])
    if best is None:
        rows.append(["brute force", "none feasible", "", "", "", "", ""])
    print("\n".join(table(rows, {1, 2, 3, 4, 5})))
    print("model dB is the worst-corner gain of the sizer's table model, simulated dB the "
          "worst-corner gain from ngspice")
    print()

    if best is None:
        verdict = "MISS (no feasible grid point)"
    else:
        difference = mine.gain_db - best.gain_db
        verdict = (f"{difference:+.2f} dB, "
                   f"{'within 3 dB' if abs(difference) <= WINDOW_DB else 'MISS'}")
    rows = [["simulated gain, sizer - brute force", verdict],
            ["sizer time", f"{sizer_s:.2f} s"],
            ["grid time", f"{grid_s:.2f} s"],
            ["ratio grid/sizer", f"{grid_s / sizer_s:.2f}"],
            ["cores (os.cpu_count)", f"{os.cpu_count()}"],
            ["workers", f"{workers}"],
            ["ngspice runs", f"{len(jobs)}, one thread each"]]
    print("\n".join(table(rows, set())))
    print("tables, eta and the kit's mismatch are loaded before either side is timed")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="sizer against a brute-force ngspice grid")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--intent", type=Path, default=ROOT / sizer.INTENT)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers {arguments.workers}: at least one is needed")
    try:
        benchmark(arguments.intent, arguments.workers)
    except (CornerError, tables.TableError, ngspice.SpiceError, prediction.PredictionError,
            sizer.SizerError, ValueError, OSError) as error:
        print(f"sizing benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
