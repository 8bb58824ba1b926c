import io
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from . import measure
from .datasheet import GENERATOR, DatasheetError

matplotlib.use("Agg")

POINTS = 300
BEFORE_US = 2.0
AFTER_US = 30.0
CASES = (("A, asserted on the ramp", True), ("B, released in the dark", False),
         ("C, asserted after the overexposure", True), ("C release", False))

# fonts stay text and ids are salted, so that the same data give the same file on any machine
STYLE = {"svg.fonttype": "none", "svg.hashsalt": "akin_sizer", "font.size": 7,
         "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 0.9,
         "legend.fontsize": 6, "legend.frameon": False}


def resample(time, values, start: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    grid = np.linspace(start, end, POINTS)
    return grid, np.interp(grid, time, values)


def save(figure: Figure, title: str) -> bytes:
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg",
                   metadata={"Title": title, "Creator": GENERATOR, "Date": None})
    return buffer.getvalue()


def trace(path: Path) -> measure.Trace:
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def ramp(files: dict[str, list[Path]]) -> bytes:
    """out against the time from the release, one panel for each gain mode."""
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=(7, 2.6), layout="constrained")
        panels = figure.subplots(1, 2, sharey=True)
        for panel, mode in zip(panels, ("110 fF mode", "10 fF mode")):
            panel.set_title(mode)
            panel.set_xlabel("time from the release (us)")
        panels[0].set_ylabel("out (V)")
        for where, paths in files.items():
            for panel, path in zip(panels, paths):
                data = trace(path)
                try:
                    release = measure.release(data.time, data.reset)
                except measure.MeasureError as error:
                    raise DatasheetError(f"{path}: {error}") from None
                time, out = resample(data.time, data.out, release, data.time[-1])
                panel.plot(1e6 * (time - release), out, label=where)
        panels[0].legend(loc="lower right")
        return save(figure, "ramp")


def reset(files: dict[str, list[Path]]) -> bytes:
    """out around the rst edge that starts each case."""
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=(7, 4.6), layout="constrained")
        panels = figure.subplots(2, 2).flatten()
        for panel, (title, _) in zip(panels, CASES):
            panel.set_title(title)
            panel.set_xlabel("time from the edge of rst (us)")
            panel.set_ylabel("out (V)")
        for where, paths in files.items():
            for panel, path, (_, asserted) in zip(panels, paths, CASES):
                data = trace(path)
                try:
                    start = measure.edge(data.time, data.reset, rising=asserted)
                except measure.MeasureError as error:
                    raise DatasheetError(f"{path}: {error}") from None
                end = min(start + AFTER_US * 1e-6, data.time[-1])
                time, out = resample(data.time, data.out, max(start - BEFORE_US * 1e-6, 0), end)
                panel.plot(1e6 * (time - start), out, label=where)
        panels[0].legend(loc="upper right")
        return save(figure, "reset")


def readout(files: dict[str, Path]) -> bytes:
    """col through both reads, B's first."""
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=(7, 2.6), layout="constrained")
        panel = figure.subplots()
        panel.set_xlabel("time from the start of B's read (us)")
        panel.set_ylabel("col (V)")
        for where, path in files.items():
            try:
                columns = dict(zip(measure.READOUT_COLUMNS,
                                   measure.read_columns(path, measure.READOUT_COLUMNS)))
                start, _ = measure.read_window(columns["time"], columns["rselb_b"], "rselb of B")
            except measure.MeasureError as error:
                raise DatasheetError(f"{path}: {error}") from None
            time, col = resample(columns["time"], columns["col"], start - BEFORE_US * 1e-6,
                                 columns["time"][-1])
            panel.plot(1e6 * (time - start), col, label=where,
                       linestyle="--" if " " in where else "-")
        panel.legend(loc="center right")
        return save(figure, "readout")
