import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, ngspice
from .corners import Corner

CASES = (("settle_a_us", "A"), ("settle_b_us", "B"), ("settle_c_us", "C"),
         ("settle_c_release_us", "C release"))
RUNS = Path("build/runs/settling")


class SettlingError(Exception):
    pass


def bench_text(deck: Path, corner: Corner, pixel: Path) -> str:
    """A rendered pixel bench at one corner, with the kit's models as the sign-off loads them."""
    title, _, body = Path(deck).read_text().partition("\n")
    return "\n".join([title, ngspice.model_header(corner), f".option seed={ngspice.SEED}",
                      f".param vdd={corner.vdd:g}", f".temp {corner.temp_c:g}",
                      f".include {Path(pixel).resolve()}", body])


def simulate(deck: Path, pixel: Path, corners: list[Corner], runs: Path, workers: int) \
        -> dict[str, dict[str, float]]:
    """The reset bench's figures at each corner, each run kept in runs/CORNER."""
    if workers < 1:
        raise SettlingError(f"{workers} workers; at least one is needed")

    def task(corner: Corner) -> dict[str, float]:
        folder = Path(runs) / corner.name
        if folder.exists():
            shutil.rmtree(folder)
        ngspice.run(bench_text(deck, corner, pixel), folder)
        try:
            return dict(measure.reset(folder))
        except measure.MeasureError as error:
            raise SettlingError(f"reset bench at {corner.name}: {error}") from None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(task, corner) for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def slowest(figures: dict[str, float]) -> str:
    """The case whose time is settle_us."""
    return max(CASES, key=lambda case: figures[case[0]])[1]


def report(measured: dict[str, dict[str, float]], sizes: dict) -> list[str]:
    """One line per corner: each case's time, settle_us and the sizer's prediction beside it."""
    lines = [f"{'corner':<9}" + "".join(f"{label:>11}" for _, label in CASES)
             + f"{'settle_us':>11}{'set by':>11}{'predicted':>11}{'error':>9}"]
    for corner, figures in measured.items():
        try:
            predicted = sizes["corners"][corner]["settle_us"]
        except (KeyError, TypeError):
            raise SettlingError(f"the sizes hold no settle_us at {corner}") from None
        bench = figures["settle_us"]
        lines.append(f"{corner:<9}" + "".join(f"{figures[key]:>11.3f}" for key, _ in CASES)
                     + f"{bench:>11.3f}{slowest(figures):>11}{predicted:>11.3f}"
                     + f"{100 * (predicted / bench - 1):>+8.1f}%")
    return lines
