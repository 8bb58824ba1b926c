import os
import queue
import re
import shutil
import subprocess
from collections.abc import Callable, Iterable, Iterator
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import TypeVar

from .corners import Corner, load_toml

CONFIG = Path("signoff/pixel.toml")
SEED = 1

# the kit's own compatibility settings, as the sign-off's runs have them
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice reports a missing vector as a warning and goes on
FAILURE = re.compile(r"\berror\b|aborted|could not find a valid modelname|no such vector"
                     r"|is not available|singular matrix|timestep too small", re.IGNORECASE)

Job = TypeVar("Job")
Result = TypeVar("Result")


class SpiceError(Exception):
    pass


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = os.environ.get("PDK", "sky130A")
    combined = root / kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SpiceError(f"kit {kit} has no ngspice models under {root} "
                         f"({combined} is missing); set PDK_ROOT and PDK")
    return root / kit


def spice_options(config: Path | str = CONFIG) -> str:
    """The [spice] options of the sign-off configuration, which every own run shares."""
    config = Path(config)
    settings = load_toml(config, SpiceError, "configuration")
    options = settings.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SpiceError(f"{config}: [spice] options is not a string")
    return options


def model_header(corner: Corner) -> str:
    """Model includes for a corner, in the same order as the sign-off's runs."""
    combined = kit_root() / "libs.tech" / "combined"
    rescap = ("res_typical__cap_typical" if corner.res == "nom"
              else f"res_{corner.res}__cap_{corner.cap}")
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* models at {corner.process}, {corner.temp_c:g} C, res {corner.res}, "
             f"cap {corner.cap}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SpiceError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def deck(title: str, corner: Corner, body: str, control: str, options: str) -> str:
    if not title.strip() or "\n" in title:
        raise SpiceError("a deck needs a one-line title")
    return "\n".join([
        title,
        model_header(corner),
        f".option seed={SEED} {options}".rstrip(),
        f".temp {corner.temp_c:g}",
        body.strip(),
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def run(text: str, folder: Path, init: str = "") -> str:
    """Runs one deck in batch mode in folder and returns its log; any ngspice error raises.
    init holds more .spiceinit lines, such as an osdi load."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + init)
    (folder / "run.sp").write_text(text)
    log_path = folder / "run.log"
    with log_path.open("w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    log_text = log_path.read_text(errors="replace")
    failures = [line.strip().rstrip(":") for line in log_text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        reason = "; ".join(failures[:3]) if failures else f"exit status {status}"
        raise SpiceError(f"ngspice failed in {folder}: {reason} (see {log_path})")
    return log_text


def run_all(jobs: Iterable[Job], task: Callable[[Job, Path], Result], base: Path, workers: int,
            ) -> Iterator[tuple[Job, Result]]:
    """Runs task(job, folder) on a thread pool, each worker in a run folder of its own.

    Results are yielded as they finish; the first failure cancels the jobs not yet started
    and is raised.
    """
    if workers < 1:
        raise SpiceError(f"{workers} workers; at least one is needed")
    folders: queue.SimpleQueue[Path] = queue.SimpleQueue()
    for index in range(workers):
        folder = base / f"worker{index}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        folders.put(folder)

    def work(job: Job) -> Result:
        folder = folders.get()
        try:
            return task(job, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(work, job): job for job in jobs}
        try:
            for future in as_completed(pending):
                yield pending[future], future.result()
        except BaseException:
            for future in pending:
                future.cancel()
            raise
