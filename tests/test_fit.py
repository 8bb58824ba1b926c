import csv
import math
import shutil
from pathlib import Path

import pytest

from akin_sizer import fit, physics, sweep
from akin_sizer.cli import main
from akin_sizer.corners import read_corners
from akin_sizer.tables import (GM_ID, VGS_V, Table, TableError, load_tables, read_eta,
                               read_table)

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
NFET = "nfet_g5v0d10v5"


def synthetic(eta: float, temp_c: float = 85.0, vth: float = 0.8) -> Table:
    vt = physics.thermal_voltage(temp_c)
    rows = []
    for step in range(151):
        vgs = round(step * 0.01, 4)
        current = 2e-7 * math.exp((vgs - vth) / (eta * vt))
        gm = current / (eta * vt)
        gds = current / 100
        rows.append((1.0, vgs, fit.FIT_VDS, 0.0, current, gm, gds, 1e-15, vth, current / 2,
                     gm / current, gm / gds, gm / (2 * math.pi * 1e-15)))
    header = {"generator": "test", "device": f"sky130_fd_pr__{NFET}", "corner": "ss_hot",
              "process": "ss", "temp_c": f"{temp_c:g}", "width_um": "2"}
    return Table(Path("synthetic.csv"), header, rows)


def scaled(table: Table, changes: dict[float, float]) -> Table:
    rows = []
    for row in table.rows:
        row = list(row)
        if row[VGS_V] in changes:
            row[GM_ID] *= changes[row[VGS_V]]
        rows.append(tuple(row))
    return Table(table.path, table.header, rows)


def one_line(table: Table) -> fit.Line:
    result = fit.fit_curve(table, NFET, 1.0)
    return fit.check({(NFET, "ss_hot"): table}, [result])[0]


@pytest.fixture
def copied(tmp_path, repo):
    folder = tmp_path / "tables"
    shutil.copytree(repo / "tables", folder)
    return folder


def test_fit_recovers_known_eta():
    for eta in (1.45, 2.2):
        result = fit.fit_curve(synthetic(eta), NFET, 1.0)
        assert result.eta == pytest.approx(eta, rel=1e-9)
        assert result.points >= fit.MIN_POINTS


def test_slope_factor_from_slope_by_hand():
    # 7.44 decades per volt at 27 C
    assert fit.eta_from_slope(7.44, 0.025865) == pytest.approx(2.2567, rel=1e-4)


def test_hand_eta_at_ss_hot_matches_fit(repo):
    currents = {}
    with open(repo / "tables" / f"{NFET}_ss_hot.csv") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if (float(row["l_um"]), float(row["vds_v"]), float(row["vsb_v"])) == (1.0, 1.65, 0.0):
            currents[float(row["vgs_v"])] = float(row["id_a"])

    # kT/q at 85 C, typed by hand
    eta = (0.65 - 0.55) / (0.030863 * math.log(currents[0.65] / currents[0.55]))
    fitted = read_eta(repo / "tables" / "eta.csv")[(NFET, "ss_hot", 1.0)].eta
    assert fitted == pytest.approx(eta, rel=0.02)


def test_check_inside_and_past_the_limit():
    table = synthetic(2.2)
    vgs = round(fit.fit_curve(table, NFET, 1.0).vgs_low + 0.02, 4)
    assert one_line(scaled(table, {vgs: 1.049})).passed
    assert one_line(scaled(table, {vgs: 0.951})).passed
    assert not one_line(scaled(table, {vgs: 1.051})).passed
    assert not one_line(scaled(table, {vgs: 0.949})).passed


def test_check_names_the_worst_point_in_either_order():
    table = synthetic(2.2)
    low = fit.fit_curve(table, NFET, 1.0).vgs_low
    first, second = round(low + 0.01, 4), round(low + 0.03, 4)
    for small, large in ((first, second), (second, first)):
        line = one_line(scaled(table, {small: 1.03, large: 0.949}))
        assert line.vgs == large
        assert line.worst == pytest.approx(-0.051, rel=1e-6)
        assert not line.passed
        line = one_line(scaled(table, {small: 1.049, large: 1.02}))
        assert line.vgs == small
        assert line.passed


def test_check_uses_the_corner_temperature():
    # a table at 85 C read as 27 C shifts gm/ID by the ratio of the two VTs
    table = synthetic(2.2, temp_c=85.0)
    result = fit.fit_curve(table, NFET, 1.0)
    wrong = Table(table.path, {**table.header, "temp_c": "27"}, table.rows)
    assert not fit.check({(NFET, "ss_hot"): wrong}, [result])[0].passed


def test_band_with_too_few_points_fails():
    table = synthetic(2.2)
    sparse = Table(table.path, table.header, table.rows[::8])
    with pytest.raises(TableError, match="fewer than"):
        fit.fit_curve(sparse, NFET, 1.0)


def test_committed_tables_load(repo):
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    loaded = load_tables(repo / "tables", corners, DEVICES)
    assert sorted(loaded) == sorted((device, corner.name) for device in DEVICES
                                    for corner in corners)


def test_missing_corner_table_fails(copied, repo):
    (copied / f"{NFET}_ff_cold.csv").unlink()
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    with pytest.raises(TableError, match=f"{NFET}_ff_cold.csv is missing"):
        load_tables(copied, corners, DEVICES)


def edit(path: Path, change) -> None:
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def test_table_without_temperature_fails(copied):
    path = copied / f"{NFET}_ss_hot.csv"
    edit(path, lambda lines: [line for line in lines if not line.startswith("# temp_c")])
    with pytest.raises(TableError, match="ss_hot.csv: no temp_c line"):
        read_table(path)


def test_table_at_the_wrong_temperature_fails(copied, repo):
    path = copied / f"{NFET}_ss_hot.csv"
    edit(path, lambda lines: ["# temp_c: 27" if line.startswith("# temp_c") else line
                              for line in lines])
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    with pytest.raises(TableError, match="temp_c is 27 but corner ss_hot"):
        load_tables(copied, corners, DEVICES)


def test_missing_length_fails(copied, repo):
    path = copied / "pfet_g5v0d10v5_tt.csv"
    edit(path, lambda lines: [line for line in lines if not line.startswith("8,")])
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    with pytest.raises(TableError, match="tt.csv: no rows at L = 8 um"):
        load_tables(copied, corners, DEVICES)


def test_garbled_rows_fail(copied):
    path = copied / f"{NFET}_tt.csv"
    original = path.read_text()
    edit(path, lambda lines: lines[:20] + [lines[20].replace(",", ",x", 1)] + lines[21:])
    with pytest.raises(TableError, match="tt.csv line 21: not a number"):
        read_table(path)
    path.write_text(original)
    edit(path, lambda lines: lines[:20] + [lines[20].rsplit(",", 1)[0]] + lines[21:])
    with pytest.raises(TableError, match="tt.csv line 21: 12 values"):
        read_table(path)


def test_fit_command_fails_on_a_miss(copied, capsys):
    path = copied / f"{NFET}_tt.csv"

    def spoil(lines):
        out = []
        for line in lines:
            if line.startswith("1,0.65,1.65,0,"):
                words = line.split(",")
                words[GM_ID] = f"{float(words[GM_ID]) * 1.1:.6g}"
                line = ",".join(words)
            out.append(line)
        return out

    edit(path, spoil)
    assert main(["fit", "--tables", str(copied), "--output", str(copied / "eta.csv")]) == 1
    printed = capsys.readouterr().out
    assert f"{NFET} tt L=1 um" in printed and "MISS" in printed
    assert "1 of 60 lines miss" in printed


def test_fit_command_names_a_missing_table(copied, capsys):
    (copied / "pfet_g5v0d10v5_ss_hot.csv").unlink()
    assert main(["fit", "--tables", str(copied)]) == 1
    assert "pfet_g5v0d10v5_ss_hot.csv is missing" in capsys.readouterr().err


def test_eta_file_round_trip_and_garbled(tmp_path):
    table = synthetic(1.8)
    path = tmp_path / "eta.csv"
    fit.write_eta([fit.fit_curve(table, NFET, 1.0)], path)
    assert read_eta(path)[(NFET, "ss_hot", 1.0)].eta == pytest.approx(1.8, rel=1e-5)
    edit(path, lambda lines: lines[:-1] + [lines[-1].replace("1.8", "one point eight")])
    with pytest.raises(TableError, match="not numeric"):
        read_eta(path)


@pytest.mark.xfail(strict=True, reason="listed miss: one eta per length does not hold the "
                   "0.5 um nfet at ss_hot over VDS 0.1 V to 3.3 V")
def test_law_holds_at_every_vds(repo):
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    loaded = load_tables(repo / "tables", corners, DEVICES)
    lines = fit.check(loaded, fit.fit(loaded), biases=sweep.VDS)
    assert [str(line) for line in lines if not line.passed] == []
