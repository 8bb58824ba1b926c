import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from akin_sizer import cli, ngspice, power
from akin_sizer.benches import render, timing
from akin_sizer.corners import Corner, read_corners
from akin_sizer.netlist import logical_lines, read_subcircuit
from akin_sizer.settling import bench_text
from akin_sizer.sizes import read_sizes

TT = Corner("tt", "tt", 3.3, 27)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def case_sizes(cases: Path) -> Path:
    return cases / "power_sizes.json"


@pytest.fixture(scope="module")
def currents(case_sizes: Path) -> power.Currents:
    return power.read_currents(case_sizes, TT)


@pytest.fixture
def bench_copy(cases: Path, tmp_path: Path) -> Path:
    folder = tmp_path / "tile_power"
    shutil.copytree(cases / "tile_power", folder)
    return folder


def tile_branches(pixel: float, column: float, bias: float) -> dict[str, float]:
    return {"pixel": pixel, "column": column, "bias": bias}


def failed(comparisons) -> list[str]:
    return [comparison.term for comparison in power.misses(comparisons)]


# the model

def test_model_of_a_3_by_5_tile_against_the_hand_sum(currents):
    # 3.3 V, 10 nA a pixel, 1 uA a column load, bias 100 + 300 + 350 nA and the loads' 1 uA
    pixel = 3 * 5 * 3.3 * 10e-9
    column = 3 * 3.3 * 1e-6
    bias = 3.3 * (100e-9 + 300e-9 + 350e-9 + 1e-6)
    assert (pixel, column, bias) == pytest.approx((495e-9, 9.9e-6, 5.775e-6), rel=1e-12)

    terms = power.model(currents, 3, 5, 0).terms
    assert terms["pixel"] == pytest.approx(pixel, rel=1e-12)
    assert terms["column"] == pytest.approx(column, rel=1e-12)
    assert terms["bias"] == pytest.approx(bias, rel=1e-12)
    assert terms["total"] == pytest.approx(16.17e-6, rel=1e-12)


def test_outputs_add_nothing_while_the_output_buffer_is_not_built(currents):
    assert power.model(currents, 3, 5, 8).total_w == power.model(currents, 3, 5, 0).total_w


def test_pixel_and_column_terms_of_the_sized_array_by_hand(repo: Path):
    # 1024 x 1024 pixels at the design's 10 nA and 1024 column loads of 1 uA, all at 3.3 V
    corner = power.corner_of("tt", repo / "signoff/pixel.limits.toml")
    array = power.model(power.read_currents(repo / "build/sizes/pixel.json", corner),
                        1024, 1024, 8)
    assert array.terms["pixel"] == pytest.approx(1024 * 1024 * 3.3 * 10e-9, rel=0.1)
    assert array.terms["column"] == pytest.approx(1024 * 3.3 * 1e-6, rel=1e-12)


@pytest.mark.parametrize("columns, rows, outputs, message", [
    (0, 5, 0, "columns is 0"),
    (3, -1, 0, "rows is -1"),
    (3, 5, -2, "outputs is -2"),
    (3.0, 5, 0, "columns is 3.0"),
])
def test_counts_must_be_whole_numbers(currents, columns, rows, outputs, message):
    with pytest.raises(power.PowerError, match=message):
        power.model(currents, columns, rows, outputs)


# the comparison

def test_branches_that_agree_pass(currents):
    comparisons = power.compare(power.model(currents, 3, 5, 0),
                                tile_branches(505e-9, 9.75e-6, 5.8e-6))
    assert [comparison.term for comparison in comparisons] == list(power.TERMS)
    assert failed(comparisons) == []
    assert power.worst(comparisons).term == "pixel"
    assert power.worst(comparisons).error_pct == pytest.approx(100 * 10 / 495, rel=1e-9)


def test_doubled_pixel_term_fails_on_its_own_comparison(case_sizes, tmp_path):
    data = json.loads(case_sizes.read_text())
    data["corners"]["tt"]["current_na"] *= 2
    doubled = tmp_path / "doubled.json"
    doubled.write_text(json.dumps(data))

    comparisons = power.compare(power.model(power.read_currents(doubled, TT), 3, 5, 0),
                                tile_branches(495e-9, 9.9e-6, 5.775e-6))
    errors = {comparison.term: comparison.error_pct for comparison in comparisons}
    assert errors["total"] == pytest.approx(100 * 495 / 16665, rel=1e-9)
    assert errors["pixel"] == pytest.approx(50, rel=1e-9)
    assert failed(comparisons) == ["pixel"]


def test_rows_and_columns_swapped_fail(currents):
    comparisons = power.compare(power.model(currents, 5, 3, 0),
                                tile_branches(495e-9, 9.9e-6, 5.775e-6))
    errors = {comparison.term: comparison.error_pct for comparison in comparisons}
    assert errors["pixel"] == pytest.approx(0, abs=1e-9)
    assert errors["column"] == pytest.approx(40, rel=1e-9)
    assert "column" in failed(comparisons)


@pytest.mark.parametrize("factor, passes", [(1.1001, False), (1.0999, True),
                                            (0.8999, False), (0.9001, True)])
def test_limit_of_ten_percent(currents, factor, passes):
    model = power.model(currents, 3, 5, 0)
    terms = model.terms
    branches = tile_branches(terms["pixel"] * factor, terms["column"], terms["bias"])
    comparisons = power.compare(model, branches)
    assert failed(comparisons) == ([] if passes else ["pixel"])


@pytest.mark.parametrize("pixel, column, expected", [(1.04, 1.07, "column"),
                                                     (1.07, 1.04, "pixel")])
def test_worst_is_the_larger_error_in_either_order(currents, pixel, column, expected):
    model = power.model(currents, 3, 5, 0)
    terms = model.terms
    comparisons = power.compare(model, tile_branches(terms["pixel"] * pixel,
                                                     terms["column"] * column, terms["bias"]))
    assert power.worst(comparisons).term == expected
    assert power.worst(comparisons).error_pct == pytest.approx(7, rel=1e-9)


def test_a_term_without_its_branch_fails(currents):
    with pytest.raises(power.PowerError, match="no simulated branch for the bias term"):
        power.compare(power.model(currents, 3, 5, 0), {"pixel": 1e-7, "column": 1e-5})


# the bench's file

def test_hand_made_bench_file_meets_the_model_exactly(bench_copy, case_sizes):
    comparisons = power.tile_figures(bench_copy, "tt", sizes=case_sizes)
    sums = {comparison.term: comparison.branch_w for comparison in comparisons}
    assert sums == pytest.approx({"pixel": 16 * 3.3 * 10e-9, "column": 4 * 3.3e-6,
                                  "bias": 3.3 * 1750e-9, "total": 19.503e-6}, rel=1e-12)
    assert all(comparison.error_pct < 1e-9 for comparison in comparisons)


def drop_column(path: Path, index: int) -> None:
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(word for number, word in enumerate(line.split())
                                       if number != index) for line in lines) + "\n")


def test_missing_branch_fails(bench_copy, case_sizes):
    drop_column(bench_copy / "tile_power.txt", 8)
    with pytest.raises(power.PowerError, match=r"line 1: no branch i\(vload_3\)"):
        power.tile_figures(bench_copy, "tt", sizes=case_sizes)


def test_missing_corner_fails(bench_copy, case_sizes):
    with pytest.raises(power.PowerError, match=r"power_sizes\.json holds no corner ss_hot "
                                               r"\(only tt\)"):
        power.tile_figures(bench_copy, "ss_hot", sizes=case_sizes)


def test_missing_sized_branch_fails(bench_copy, case_sizes, tmp_path):
    data = json.loads(case_sizes.read_text())
    del data["corners"]["tt"]["sink_na"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(power.PowerError, match="corners: tt has no sink_na"):
        power.tile_figures(bench_copy, "tt", sizes=path)


def test_garbled_line_fails(bench_copy, case_sizes):
    path = bench_copy / "tile_power.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-06", "e-0x6", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(power.PowerError, match=r"tile_power\.txt line 21: '\S+e-0x6' is not a "
                                               r"number"):
        power.tile_figures(bench_copy, "tt", sizes=case_sizes)


def test_unsettled_read_fails(bench_copy, case_sizes):
    # the loads carry 2 % more over the last microsecond of the read than before it
    path = bench_copy / "tile_power.txt"
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        words = line.split()
        if float(words[0]) >= 10e-6 and float(words[-1]) == 0:
            words[2] = f"{-(160e-9 + 4 * 1.02e-6):.10e}"
            words[5:9] = [f"{1.02e-6:.10e}"] * 4
            lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(power.PowerError, match="the column branch moves .* read before it "
                                               "has settled"):
        power.tile_figures(bench_copy, "tt", sizes=case_sizes)


def test_supply_other_than_the_corner_fails(bench_copy, case_sizes):
    with pytest.raises(power.PowerError, match="the run is at 3 V, and the sizes hold the "
                                               "currents at tt's 3.3 V"):
        power.tile_figures(bench_copy, "tt", vdd="3.0", sizes=case_sizes)


# the post script, as the sign-off runs it

def post(repo: Path, folder: Path | None, corner: str | None) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run(["python3", "-m", "akin_sizer.power"], cwd=repo, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_every_branch_term_and_error(repo, bench_copy):
    done = post(repo, bench_copy, "tt")
    assert done.returncode == 0, done.stderr
    names = [name for name, _ in FIGURE.findall(done.stdout)]
    assert names == [f"{term}_{kind}" for term in power.TERMS
                     for kind in ("branch_uw", "model_uw", "error_pct")]


@pytest.mark.parametrize("corner, message", [(None, "SIGNOFF_CORNER is not set"),
                                             ("ss_cold", "has no corner ss_cold")])
def test_post_script_fails_without_its_corner(repo, bench_copy, corner, message):
    done = post(repo, bench_copy, corner)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


# the bench

@pytest.fixture(scope="module")
def deck(repo: Path, tmp_path_factory) -> Path:
    base = tmp_path_factory.mktemp("tile_power")
    sizes = read_sizes(repo / "build/sizes/pixel.json")
    render(sizes, repo / "templates", base, ngspice.spice_options(repo / "signoff/pixel.toml"),
           timing(repo / "build/netlist/pixel.spice", ngspice.kit_root(), sizes))
    return base / "tile_power.sp"


def test_deck_places_the_tile_on_its_ports_with_row_0_read(deck, repo):
    lines = logical_lines(deck.read_text())
    tile = next(line.split() for line in lines if line.startswith("Xtile "))
    cell = read_subcircuit(repo / "build/netlist/pixel_tile.spice", "pixel_tile")
    assert tile[-1] == "pixel_tile"
    ports = dict(zip(cell.ports, tile[1:-1], strict=True))
    assert all(ports[f"in_{row}_{column}"] == f"in_{row}_{column}"
               for row in range(4) for column in range(4))
    assert [ports[f"rselb_{row}"] for row in range(4)] == ["rselb_0", "on", "on", "on"]
    assert {ports[f"rst_{row}"] for row in range(4)} == {"rst"}
    assert [ports[f"col_{column}"] for column in range(4)] == [f"col_{column}"
                                                               for column in range(4)]
    assert ports["vdd"] == "vdd"


def test_deck_keeps_each_branch_on_its_own_source(deck):
    lines = logical_lines(deck.read_text())
    assert "Vdd vdd 0 {vdd}" in lines and "Vbias vddb 0 {vdd}" in lines
    assert "Xbias vddb 0 vbp vbpc vbnc ctia_bias" in lines
    assert "Iload vddb loadgate 1.0u" in lines
    for column in range(4):
        assert f"Vload_{column} load_{column} 0 0" in lines
        assert any(line.startswith(f"Xload_{column} col_{column} loadgate load_{column} 0 ")
                   and "W=5.0 L=2.0" in line for line in lines)
    assert " m=" not in deck.read_text()


def test_bench_on_the_tile_schematic_meets_the_model(repo, deck, program, tmp_path):
    # the drawn tile's netlist, through the project's runner at tt
    program("ngspice")
    corner = power.corner_of("tt", repo / "signoff/pixel.limits.toml")
    cells = tmp_path / "cells.spice"
    cells.write_text((repo / "build/netlist/pixel.spice").read_text() + "\n"
                     + (repo / "build/netlist/pixel_tile.spice").read_text())
    folder = tmp_path / "run"
    ngspice.run(bench_text(deck, corner, cells), folder)

    comparisons = power.tile_figures(folder, "tt", sizes=repo / "build/sizes/pixel.json",
                                     limits=repo / "signoff/pixel.limits.toml")
    assert failed(comparisons) == []
    sums = {comparison.term: comparison.branch_w for comparison in comparisons}
    assert sums["pixel"] == pytest.approx(16 * 3.3 * 9.6e-9, rel=0.1)
    assert sums["column"] == pytest.approx(4 * 3.3e-6, rel=0.1)


# the command

def test_power_command_names_the_terms_not_built(repo, capsys):
    status = cli.main(["power", str(repo / "build/sizes/pixel.json"), "--columns", "3",
                       "--rows", "5", "--outputs", "8", "--corner", "tt",
                       "--limits", str(repo / "signoff/pixel.limits.toml")])
    output = capsys.readouterr().out
    assert status == 0
    assert "3 columns, 5 rows, 8 outputs" in output
    for term in ("M P_cb", "n P_output", "P_logic"):
        assert re.search(rf"^power: {re.escape(term)} +not built$", output, re.MULTILINE)
    assert re.search(r"^power: total .* pixel array \d+\.\d %$", output, re.MULTILINE)


def test_power_command_refuses_a_corner_not_in_the_limits(repo, capsys):
    status = cli.main(["power", "--corner", "ss_cold",
                       "--limits", str(repo / "signoff/pixel.limits.toml")])
    assert status == 1
    assert "has no corner ss_cold" in capsys.readouterr().err


def test_sizes_corners_are_the_limits_corners(repo):
    corners = {corner.name for corner in read_corners(repo / "signoff/pixel.limits.toml")}
    data = json.loads((repo / "build/sizes/pixel.json").read_text())
    assert set(data["corners"]) == corners
