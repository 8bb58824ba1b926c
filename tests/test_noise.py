import math
from pathlib import Path

import pytest

from akin_sizer import measure, ngspice
from akin_sizer.benches import feedback_ff, render, timing
from akin_sizer.corners import read_corners
from akin_sizer.prediction import read_figures
from akin_sizer.settling import bench_text
from akin_sizer.sizes import read_sizes
from test_settling import loop_at_tt


@pytest.fixture(scope="module")
def bench(repo: Path, tmp_path_factory) -> tuple[Path, float]:
    """The noise bench at tt through the project's own runner: its run folder and the
    amplifier current (A) at its operating point."""
    base = tmp_path_factory.mktemp("noise")
    pixel = repo / "build/netlist/pixel.spice"
    sizes = read_sizes(repo / "build/sizes/pixel.json")
    render(sizes, repo / "templates", base / "benches",
           ngspice.spice_options(repo / "signoff/pixel.toml"),
           timing(pixel, ngspice.kit_root(), sizes))
    corner = next(corner for corner in read_corners(repo / "signoff/pixel.limits.toml")
                  if corner.name == "tt")
    folder = base / "tt"
    log = ngspice.run(bench_text(base / "benches/noise.sp", corner, pixel), folder)
    return folder, 1e-9 * read_figures(log, ("amp_current_na",))["amp_current_na"]


def test_feedback_capacitance_within_2_percent_of_the_drawn_cf1(repo: Path, bench):
    folder, _ = bench
    drawn = feedback_ff(repo / "build/netlist/pixel.spice", ngspice.kit_root(), "nom")["low"]
    assert dict(measure.noise(folder))["feedback_ff"] == pytest.approx(drawn, rel=0.02)


def test_noise_against_the_shot_noise_of_m1_and_m4(repo: Path, bench, tmp_path: Path):
    # CH is off out both here and in the bench (sh low, shb high). The hand figure counts the
    # shot noise 2 q ID of M1 and of M4, referred to in through gm1 and taken over the noise
    # bandwidth of the closed loop, and charges the whole capacitance on in with it.
    folder, current = bench
    figures = dict(measure.noise(folder))
    loop = loop_at_tt(repo, tmp_path)
    feedback = 1e-15 * feedback_ff(repo / "build/netlist/pixel.spice", ngspice.kit_root(),
                                   "nom")["low"]
    total = feedback + loop["detector"] + loop["cgg1"]
    beta = feedback / total
    corner_hz = beta * loop["gm1"] / (2 * math.pi * loop["load"])
    bandwidth_hz = math.pi / 2 * corner_hz
    density = 2 * 2 * measure.ELECTRON_C * current / loop["gm1"] ** 2
    input_v = math.sqrt(density * bandwidth_hz)
    hand_e = input_v * total / measure.ELECTRON_C

    print(f"\nnoise at tt: ID {current * 1e9:.3f} nA, gm1 {loop['gm1'] * 1e9:.1f} nS, "
          f"gate {loop['cgg1'] * 1e15:.2f} fF, C_load {loop['load'] * 1e15:.2f} fF, "
          f"beta {beta:.4f}, f3dB {corner_hz * 1e-3:.1f} kHz, noise bandwidth "
          f"{bandwidth_hz * 1e-3:.1f} kHz, input {input_v * 1e6:.1f} uV rms, hand "
          f"{hand_e:.1f} e-, bench {figures['noise_e']:.1f} e- ({figures['noise_v'] * 1e3:.3f} "
          f"mV on {figures['feedback_ff']:.3f} fF)")
    assert 100e3 < corner_hz < 300e3
    assert figures["noise_e"] == pytest.approx(hand_e, rel=0.3)
