import math
import re
import subprocess
from pathlib import Path

import pytest

from akin_sizer import ngspice
from akin_sizer.benches import charged_ff, feedback_ff, mim_parameters, render, timing
from akin_sizer.corners import read_corners
from akin_sizer.settling import bench_text
from akin_sizer.sizes import read_sizes

# bench, the gain mode it runs in, the out that its first pass follows, and the files of its
# second pass
BENCHES = [("reset", "low", "case A's out, v(xa.out)",
            ("reset_a.txt", "reset_b.txt", "reset_c.txt", "reset_d.txt")),
           ("readout", "high", "pixel B's out, v(xb.out)", ("readout.txt",))]


@pytest.fixture(scope="module")
def rendered(repo: Path, program, tmp_path_factory) -> tuple[Path, dict]:
    program("ngspice")
    base = tmp_path_factory.mktemp("first_pass")
    pixel = repo / "build/netlist/pixel.spice"
    sizes = read_sizes(repo / "build/sizes/pixel.json")
    times = timing(pixel, ngspice.kit_root(), sizes)
    render(sizes, repo / "templates", base,
           ngspice.spice_options(repo / "signoff/pixel.toml"), times)
    return base, times


def resized(repo: Path, folder: Path, mode: str, factor: float) -> Path:
    """A copy of the pixel with CF1 drawn so that the feedback capacitance of mode, at the
    typical corner, is factor times what the benches' first pass leaves room for."""
    kit = ngspice.kit_root()
    pixel = repo / "build/netlist/pixel.spice"
    room = charged_ff(pixel, kit, read_sizes(repo / "build/sizes/pixel.json"))[mode]
    nominal = feedback_ff(pixel, kit, "nom")
    area, growth = mim_parameters(kit, "nom")
    wanted = factor * room - (nominal[mode] - nominal["low"])
    side = math.sqrt(wanted * 1e-15 / area) - growth
    text, count = re.subn(r"^(XCF1 in out \S+) W=\S+ L=\S+", rf"\1 W={side:.4f} L={side:.4f}",
                          pixel.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pixel} holds no single XCF1"

    copy = folder / "pixel.spice"
    copy.write_text(text)
    assert feedback_ff(copy, kit, "nom")[mode] == pytest.approx(factor * room, rel=1e-3)
    return copy


def tt(repo: Path):
    return next(corner for corner in read_corners(repo / "signoff/pixel.limits.toml")
                if corner.name == "tt")


@pytest.mark.parametrize("bench, mode, out, written", BENCHES, ids=[row[0] for row in BENCHES])
def test_first_pass_stops_with_an_error_when_out_never_reaches_the_level(
        repo: Path, rendered, tmp_path: Path, monkeypatch, bench, mode, out, written):
    base, times = rendered
    pixel = resized(repo, tmp_path, mode, 1.03)

    # the runner also fails on the error line alone, so keep the exit status apart
    statuses = []
    launch = subprocess.run

    def watched(*args, **kwargs):
        done = launch(*args, **kwargs)
        statuses.append(done.returncode)
        return done
    monkeypatch.setattr(ngspice.subprocess, "run", watched)

    folder = tmp_path / "run"
    expected = (rf"Error: first pass: {re.escape(out)}, never reaches (\S+) V "
                rf"\(1\.5 V above its level at {times[bench]['ramp_us']:g} us\) "
                rf"by {times[bench]['find_us']:g} us; it peaks at (\S+) V")
    with pytest.raises(ngspice.SpiceError, match=expected):
        ngspice.run(bench_text(base / f"{bench}.sp", tt(repo), pixel), folder)
    assert statuses == [1]

    log = (folder / "run.log").read_text()
    dark = float(re.search(r"^dark\s*=\s*(\S+)$", log, re.MULTILINE)[1])
    level, peak = map(float, re.search(expected, log).groups())
    assert level == pytest.approx(dark + 1.5, abs=1e-4)
    assert peak < level
    assert log.count("Initial Transient Solution") == 1
    assert not any((folder / name).exists() for name in written)


@pytest.mark.parametrize("bench, mode, out, written", BENCHES, ids=[row[0] for row in BENCHES])
def test_first_pass_finds_the_crossing_just_inside_its_room(repo: Path, rendered, tmp_path: Path,
                                                            bench, mode, out, written):
    # the second pass is cut off after the first pass's reset; the bench tests run it whole
    base, times = rendered
    pixel = resized(repo, tmp_path, mode, 0.97)
    deck = (base / f"{bench}.sp").read_text()
    end = deck.index("\nreset\n") + len("\nreset\n")
    first = tmp_path / f"{bench}_first.sp"
    first.write_text(deck[:end] + ".endc\n.end\n")

    log = ngspice.run(bench_text(first, tt(repo), pixel), tmp_path / "run")
    across_us = float(re.search(r"^across\s*=\s*(\S+)$", log, re.MULTILINE)[1]) * 1e6
    # out crosses about 2.4 us before the first pass ends at tt
    assert times[bench]["find_us"] - 5 < across_us < times[bench]["find_us"]
    assert "first pass" not in log
