import json
import math
import shutil
from pathlib import Path

import pytest

from akin_sizer.cli import main
from akin_sizer.datasheet import RUN_LINE, DatasheetError, Table, compare, parse, table

CORNERS = ("tt", "ss_hot")
CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


# tiny data files of the benches

def wrdata(path: Path, names: str, rows) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([names] + [" " + "  ".join(f"{value:.10e}" for value in row)
                                         for row in rows]) + "\n")


def ramp_rows(current: float):
    """rst falls at 2.5 us and out climbs at current / 100 fF from there, to 90 us."""
    rows = []
    for step in range(91):
        moment = step * 1e-6
        rows.append((moment, 0.4 + 2.5e-9 / 100e-15 * max(moment - 2.5e-6, 0),
                     0.4, 3.3 if step <= 2 else 0.0, current))
    return rows


def reset_rows(asserted: bool):
    """rst rises (A, C) or falls (B, D) at 10 us."""
    rows = []
    for step in range(41):
        after = step >= 10
        rows.append((step * 1e-6, 0.45 if after or not asserted else 2.0, 0.45,
                     3.3 if after == asserted else 0.0, 0.0))
    return rows


def readout_rows():
    rows = []
    for step in range(31):
        read_b, read_a = 10 <= step < 20, 20 <= step < 30
        col = 1.6 if read_b else 0.3 if read_a else 0.0
        rows.append((step * 1e-6, col, 0.5, 2.0, 1.2, 2.8, 0.0 if read_a else 3.3,
                     0.0 if read_b else 3.3, 0.0, 3.3))
    return rows


def write_data(spec: Path) -> None:
    for corner in CORNERS:
        wrdata(spec / "ramp" / corner / "ramp_high.txt", "time out in rst idet",
               ramp_rows(2.5e-9))
        wrdata(spec / "ramp" / corner / "ramp_low.txt", "time out in rst idet",
               ramp_rows(2.5e-9))
        for case in "abcd":
            wrdata(spec / "reset" / corner / f"reset_{case}.txt", "time out in rst idet",
                   reset_rows(case in "ac"))
        wrdata(spec / "readout" / corner / "readout.txt",
               "time col out_a out_b hold_a hold_b rselb_a rselb_b sh vdd", readout_rows())

        # 1e-12 V^2/Hz over the band and 10 fF of feedback
        frequencies = [1e2 * 10 ** (step / 20) for step in range(121)]
        wrdata(spec / "noise" / corner / "noise_out.txt", "frequency onoise_spectrum",
               [(frequency, 1e-12) for frequency in frequencies])
        wrdata(spec / "noise" / corner / "noise_feedback.txt", "frequency transimpedance",
               [(1e3, 1 / (2 * math.pi * 1e3 * 10e-15))])


@pytest.fixture
def run(tmp_path: Path, monkeypatch) -> Path:
    monkeypatch.chdir(CASE.parent.parent.parent)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", folder)
    shutil.copy(CASE / "values.csv", folder / "spec")
    write_data(folder / "spec")
    return folder / "report.json"


def make(report: Path, output: Path) -> int:
    return main(["datasheet", "--report", str(report), "--sizes", str(CASE / "sizes.json"),
                 "--pixel", str(CASE / "pixel.spice"), "--config", str(CASE / "pixel.toml"),
                 "--pending", str(CASE / "pending"), "--output", str(output)])


def figures(path: Path) -> dict[tuple[str, str], list[str]]:
    found = next(block for block in parse(path.read_text())
                 if isinstance(block, Table) and block.heading == "Figures at every corner")
    return {(row[0], row[1]): row for row in found.rows}


def test_margins_by_hand(run: Path, tmp_path: Path):
    output = tmp_path / "sheet" / "datasheet.rst"
    assert make(run, output) == 0
    lines = figures(output)

    # row, where, limit, measured, predicted, margin
    assert lines["gain", "tt"][3:6] == ["80", "82", "20"]
    assert lines["gain", "ss_hot"][3:6] == ["75", "83", "15"]
    assert lines["amp_current", "ss_hot"][3:6] == ["9.8", "9.7", "10.2"]
    assert lines["area", "the bounding box of pixel"][3:6] == ["797.7", "none", "102.3"]

    # 1287.31 ke- lies 180.31 over the minimum and 65.69 under the maximum
    assert lines["capacity_high", "tt"][5] == "65.69"
    assert lines["col_low_v", "ss_hot"][5] == "0.05"
    assert lines["noise_e", "tt"][4:6] == ["none", "none"]

    text = output.read_text()
    assert "``pixel:views:lef``" in text and "colbuf" not in text
    for plot in ("ramp", "reset", "readout"):
        assert f"datasheet/{plot}.svg" in text
        assert (output.parent / "datasheet" / f"{plot}.svg").read_bytes() \
            .startswith(b"<?xml")
    assert RUN_LINE in text


def test_same_run_same_files(run: Path, tmp_path: Path):
    first, second = tmp_path / "a" / "datasheet.rst", tmp_path / "b" / "datasheet.rst"
    assert make(run, first) == 0 and make(run, second) == 0
    for name in ("ramp.svg", "reset.svg", "readout.svg"):
        assert (first.parent / "datasheet" / name).read_bytes() \
            == (second.parent / "datasheet" / name).read_bytes()
    assert compare(first, second) == []


def test_figures_in_another_order_give_the_same_datasheet(run: Path, tmp_path: Path):
    first, second = tmp_path / "a" / "datasheet.rst", tmp_path / "b" / "datasheet.rst"
    report = json.loads(run.read_text())
    report["figures"]["ctia_amp.area_um2"] = 313.3
    run.write_text(json.dumps(report))
    assert make(run, first) == 0
    report["figures"] = dict(reversed(list(report["figures"].items())))
    run.write_text(json.dumps(report))
    assert make(run, second) == 0
    assert compare(first, second) == []
    built = second.read_text()
    assert built.index("ctia_amp  area") < built.index("pixel     area")


def test_swapped_corners(run: Path, tmp_path: Path):
    assert make(run, tmp_path / "a.rst") == 0
    values = run.parent / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,tt,80", "gain,tt,X")
                      .replace("gain,ss_hot,75", "gain,ss_hot,80").replace("gain,tt,X",
                                                                            "gain,tt,75"))
    assert make(run, tmp_path / "b.rst") == 0
    assert (tmp_path / "a.rst").read_text() != (tmp_path / "b.rst").read_text()
    problems = compare(tmp_path / "a.rst", tmp_path / "b.rst")
    assert any(problem.startswith("Figures at every corner, gain, tt, Measured")
               for problem in problems)


def drop_spec(report: Path) -> None:
    data = json.loads(report.read_text())
    del data["checks"]["spec"]
    report.write_text(json.dumps(data))


def partial(report: Path) -> None:
    data = json.loads(report.read_text())
    data.update(verdict="PARTIAL", not_run=["drc", "lvs"])
    report.write_text(json.dumps(data))


def drop_row(report: Path) -> None:
    values = report.parent / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("inl,")))


@pytest.mark.parametrize("damage, message", [
    (lambda report: report.unlink(), "no sign-off report at"),
    (drop_spec, "no spec check"),
    (lambda report: (report.parent / "spec" / "values.csv").unlink(), "values.csv"),
    (lambda report: (report.parent / "spec" / "reset" / "ss_hot" / "reset_c.txt").unlink(),
     "reset_c.txt (reset at ss_hot)"),
    (drop_row, "row inl has no figure"),
    (partial, "a PARTIAL run (drc, lvs left out)"),
], ids=["no_report", "no_spec_check", "no_values", "no_data_file", "row_without_figure",
        "partial"])
def test_refused(run: Path, tmp_path: Path, capsys, damage, message):
    output = tmp_path / "datasheet.rst"
    output.write_text("kept\n")
    damage(run)
    assert make(run, output) == 1
    assert message in capsys.readouterr().err
    assert output.read_text() == "kept\n"
    assert not (tmp_path / "datasheet").exists()


# comparison

def sheet(path: Path, commit: str = "abc1234", gain: str = "100", inl: str = "0.0017",
          status: str = "met") -> Path:
    lines = [f"{RUN_LINE}``{commit}`` from the sign-off report of 2026-01-01 00:00 UTC.", "",
             "Figures", "-------", ""]
    lines += table(["Row", "Where", "Limit", "Measured", "Status"],
                   [["gain", "tt", "none", gain, status],
                    ["inl", "ff_cold", "at most 1", inl, status]])
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("gain, inl, agrees", [
    ("100.9", "0.0017", True),
    ("101.1", "0.0017", False),
    ("100", "0.0116", True),
    ("100", "0.0118", False),
], ids=["inside_1_percent", "past_1_percent", "inside_limit", "past_limit"])
def test_tolerance(tmp_path: Path, gain, inl, agrees):
    committed = sheet(tmp_path / "committed.rst")
    built = sheet(tmp_path / "built.rst", gain=gain, inl=inl)
    assert (compare(committed, built) == []) == agrees
    assert (compare(built, committed) == []) == agrees


def test_text_cell_and_run_line(tmp_path: Path):
    committed = sheet(tmp_path / "committed.rst")
    assert compare(committed, sheet(tmp_path / "other_run.rst", commit="def5678-dirty")) == []
    problems = compare(committed, sheet(tmp_path / "missed.rst", status="missed"))
    assert problems[0] == "Figures, gain, tt, Status: 'missed' built, 'met' committed"


def test_structure(tmp_path: Path):
    committed = sheet(tmp_path / "committed.rst")
    shorter = tmp_path / "shorter.rst"
    shorter.write_text("\n".join(line for line in committed.read_text().splitlines()
                                 if not line.startswith("inl")))
    assert compare(committed, shorter) == ["Figures: 1 lines built, 2 committed"]
    with pytest.raises(DatasheetError, match="cannot read datasheet"):
        compare(committed, tmp_path / "absent.rst")
