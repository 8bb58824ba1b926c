import json
import math
import re
from pathlib import Path

import pytest

from akin_sizer import measure, ngspice, settling
from akin_sizer.benches import feedback_ff
from akin_sizer.corners import read_corners
from akin_sizer.netlist import subcircuit
from akin_sizer.sizes import BIAS_PORTS, read_sizes

CASE_KEYS = [key for key, _ in settling.CASES]


def figures(a=2.0, b=4.0, c=6.0, d=5.0) -> dict[str, float]:
    times = dict(zip(CASE_KEYS, (a, b, c, d)))
    return {**times, "settle_us": max(times.values())}


# the table

@pytest.mark.parametrize("times, case", [((2, 4, 6, 5), "C"), ((2, 6, 4, 5), "B"),
                                         ((2, 5, 4, 6), "C release"), ((7, 5, 4, 6), "A")])
def test_slowest_case_names_the_largest_time(times, case):
    assert settling.slowest(figures(*times)) == case


def test_report_puts_the_prediction_beside_the_bench():
    sizes = {"corners": {"tt": {"settle_us": 6.6}, "ss_hot": {"settle_us": 4.0}}}
    lines = settling.report({"tt": figures(c=6.0), "ss_hot": figures(b=5.0, c=4.0, d=5.5)},
                            sizes)
    assert lines[1].split() == ["tt", "2.000", "4.000", "6.000", "5.000", "6.000", "C", "6.600",
                                "+10.0%"]
    assert lines[2].split()[-5:] == ["5.500", "C", "release", "4.000", "-27.3%"]


def test_report_without_a_prediction_fails():
    with pytest.raises(settling.SettlingError, match="no settle_us at ff_cold"):
        settling.report({"ff_cold": figures()}, {"corners": {"tt": {"settle_us": 6.6}}})


# the reset bench at every corner

@pytest.fixture(scope="module")
def bench(repo: Path, tmp_path_factory) -> tuple[Path, dict[str, dict[str, float]]]:
    runs = tmp_path_factory.mktemp("settling")
    measured = settling.simulate(repo / "build/benches/reset.sp",
                                 repo / "build/netlist/pixel.spice",
                                 read_corners(repo / "signoff/pixel.limits.toml"), runs, 3)
    return runs, measured


@pytest.fixture(scope="module")
def sizes(repo: Path) -> dict:
    return json.loads((repo / "build/sizes/pixel.json").read_text())


def test_settling_model_within_30_percent_where_settle_us_is_set(bench, sizes):
    _, measured = bench
    corner = max(measured, key=lambda name: measured[name]["settle_us"])
    predicted = sizes["corners"][corner]["settle_us"]
    assert predicted == pytest.approx(measured[corner]["settle_us"], rel=0.3), corner


def loop_at_tt(repo: Path, folder: Path) -> dict[str, float]:
    """out's load, M1's gm and M1's gate capacitance at tt, in 10 fF mode with the loop's DC path
    through 1 Tohm from out to in, and the intent's detector (F); the load is read at 100 MHz,
    far above the loop's bandwidth."""
    corner = next(corner for corner in read_corners(repo / "signoff/pixel.limits.toml")
                  if corner.name == "tt")
    sizes = read_sizes(repo / "build/sizes/pixel.json")
    probe = "@m.xdut.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"
    body = "\n".join([
        f".param vdd={corner.vdd:g}",
        f".include {repo / 'build/netlist/pixel.spice'}",
        subcircuit("ctia_bias", BIAS_PORTS, sizes.bias),
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Von on 0 {vdd}", "Vbias vddb 0 {vdd}",
        "Xbias vddb 0 vbp vbpc vbnc ctia_bias", f"Iref vbp 0 {sizes.reference_na:g}n",
        "Xdut in vdd vss vbp vbpc vbnc 0 0 on 0 on 0 on col pixel",
        f"Cdet in 0 {sizes.detector_ff:g}f", "Rloop xdut.out in 1e12",
        "Itest 0 xdut.out dc 0 ac 1"])
    control = "\n".join([
        "op", f'echo "gm1 = $&{probe}[gm]"', f'echo "cgg1 = $&{probe}[cgg]"',
        "ac lin 1 100meg 100meg",
        "let load = 1/(2*pi*frequency*mag(v(xdut.out)))", 'echo "load = $&load"'])
    text = ngspice.deck("pixel output load at tt", corner, body, control,
                        ngspice.spice_options(repo / "signoff/pixel.toml"))
    log = ngspice.run(text, folder)
    found = dict(re.findall(r"^(gm1|cgg1|load) = (\S+)$", log, re.MULTILINE))
    return {"detector": 1e-15 * sizes.detector_ff,
            **{name: float(value) for name, value in found.items()}}


def test_release_time_against_the_loop_time_constant(repo: Path, bench, tmp_path: Path):
    # case B closes the loop through CF1: tau = C_load / (beta gm1), beta = CF1 / (CF1 + detector
    # + M1's gate); the step is the distance from the kick's lowest point to the settled line
    runs, measured = bench
    loop = loop_at_tt(repo, tmp_path)
    feedback = feedback_ff(repo / "build/netlist/pixel.spice", ngspice.kit_root(), "nom")["low"]
    feedback *= 1e-15
    beta = feedback / (feedback + loop["detector"] + loop["cgg1"])
    tau = loop["load"] / (beta * loop["gm1"])

    trace = measure.read_wrdata(runs / "tt" / "reset_b.txt")
    start = measure.release(trace.time, trace.reset)
    settled = measure.interpolate(trace.time, trace.out, start + measure.WAIT_S)
    kick = min(value for moment, value in zip(trace.time, trace.out)
               if start <= moment <= start + 1e-6)
    hand_us = 1e6 * tau * math.log((settled - kick) / measure.BAND_V)
    assert 0.5e-6 < tau < 2e-6
    print(f"case B at tt: tau {tau * 1e6:.3f} us, step {settled - kick:.4f} V, hand "
          f"{hand_us:.3f} us, bench {measured['tt']['settle_b_us']:.3f} us")
    assert measured["tt"]["settle_b_us"] == pytest.approx(hand_us, rel=0.2)
