import json
from pathlib import Path

import pytest

from akin_sizer import measure, ngspice
from akin_sizer.benches import feedback_ff, render, timing
from akin_sizer.corners import read_corners
from akin_sizer.prediction import read_figures
from akin_sizer.settling import bench_text
from akin_sizer.sizes import read_sizes

OPENLOOP = ("amp_current_na", "vdet_mv", "out_v", "gain_db", "servo_shift_db")


@pytest.fixture(scope="module")
def sizes(repo: Path) -> dict:
    return json.loads((repo / "build/sizes/pixel.json").read_text())


@pytest.fixture(scope="module")
def benches(repo: Path, tmp_path_factory) -> Path:
    """The pixel's decks at tt through the project's own runner, with the kit's settings; each
    returns its run folder."""
    base = tmp_path_factory.mktemp("pixel")
    pixel = repo / "build/netlist/pixel.spice"
    options = ngspice.spice_options(repo / "signoff/pixel.toml")
    sizes = read_sizes(repo / "build/sizes/pixel.json")
    render(sizes, repo / "templates", base / "benches", options,
           timing(pixel, ngspice.kit_root(), sizes))
    corner = next(corner for corner in read_corners(repo / "signoff/pixel.limits.toml")
                  if corner.name == "tt")

    def run(name: str, figures: tuple[str, ...] = ()) -> tuple[Path, dict[str, float]]:
        folder = base / name
        if not folder.is_dir():
            ngspice.run(bench_text(base / "benches" / f"{name}.sp", corner, pixel), folder)
        return folder, read_figures((folder / "run.log").read_text(), figures)
    return run


def test_openloop_holds_out_at_1_65_v_and_ignores_the_servo_corner(benches):
    _, figures = benches("openloop", OPENLOOP)
    assert figures["out_v"] == pytest.approx(1.65, abs=1e-3)
    assert 0 <= figures["servo_shift_db"] < 0.1
    assert figures["gain_db"] > 60


def test_openloop_current_within_20_percent_of_the_design_value(benches, sizes: dict):
    _, figures = benches("openloop", OPENLOOP)
    design = sizes["current"]["amplifier_na"]
    assert figures["amp_current_na"] == pytest.approx(design, rel=0.2)


@pytest.mark.parametrize("mode, figure", [("high", "capacitance_high_ff"),
                                          ("low", "capacitance_low_ff")])
def test_ramp_slope_against_the_capacitance_by_hand(repo: Path, benches, sizes: dict, mode: str,
                                                    figure: str):
    # effective capacitance CF + (CF + detector) / A, with the drawn MIM at tt and the sizer's
    # predicted gain; M1's gate capacitance is left out of the finite-gain term (under 0.01 fF)
    drawn = feedback_ff(repo / "build/netlist/pixel.spice", ngspice.kit_root(), "nom")[mode]
    gain = 10 ** (sizes["corners"]["tt"]["gain_db"] / 20)
    hand_ff = drawn + (drawn + sizes["intent"]["detector_ff"]) / gain

    folder, _ = benches("ramp")
    figures = dict(measure.ramp(folder))
    assert figures[figure] == pytest.approx(hand_ff, rel=5e-3)

    # two points of the ramp 50 us apart, read straight from the data, against I / C
    trace = measure.read_wrdata(folder / f"ramp_{mode}.txt")
    settle = {ramp.name: ramp.settle_s for ramp in measure.MODES}[mode]
    start = measure.start_time(trace, settle)
    rise = (measure.interpolate(trace.time, trace.out, start + 50e-6)
            - measure.interpolate(trace.time, trace.out, start)) / 50e-6
    current = trace.current[len(trace.current) // 2]
    assert rise == pytest.approx(current / (hand_ff * 1e-15), rel=5e-3)
