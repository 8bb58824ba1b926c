import re
import subprocess
from pathlib import Path

import pytest

from akin_sizer.benches import mim_parameters
from akin_sizer.netlist import read_subcircuit
from akin_sizer.parasitics import ParasiticsError, read_extracted

TOLERANCE = 0.03
FIGURES = {"low": "capacitance_low_ff", "high": "capacitance_high_ff"}

TINY = """\
* tiny, extracted by Magic
.subckt tiny in out gain_node vss
X0 in__a out sky130_fd_pr__cap_mim_m3_1 l=2 w=3
X1 gain_node out__b sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5
X2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 w=0.42 l=0.5
Rw0 out out__b 10.5
Cw0 in out 1e-16
Cw1 in__a out__b 2.5e-17
Cw2 out__b in__c 5e-18
Cw3 in gain_node__x 3e-17
Cw4 in vss 4e-16
Cw5 out gain_node 2e-15
Cw6 in in__a 1e-17
.ends tiny
"""


def sign_off(repo: Path, program, *arguments: str) -> str:
    done = subprocess.run([program("signoff"), *arguments], cwd=repo, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, f"signoff {' '.join(arguments)}:\n{done.stdout}{done.stderr}"
    return done.stdout


@pytest.fixture(scope="module")
def signed(repo: Path, program, tmp_path_factory) -> tuple[Path, dict[str, float]]:
    """The pixel extracted into a folder of the test's own, and the ramp bench's figures on
    that extraction at tt."""
    program("ngspice")
    base = tmp_path_factory.mktemp("capacitance")
    sign_off(repo, program, "extract", "signoff/pixel.toml", "pixel",
             "--to", str(base / "extracted"), "--out", str(base / "extract"))
    printed = sign_off(repo, program, "sim", "signoff/pixel.toml", "ramp", "--corner", "tt",
                       "--out", str(base / "sim"))

    line = re.search(r"^ramp tt: (.*)$", printed, re.MULTILINE)
    assert line, f"signoff sim printed no ramp figures at tt:\n{printed}"
    figures = {}
    for pair in line[1].split(","):
        name, _, value = pair.strip().partition("=")
        figures[name] = value
    for name in FIGURES.values():
        assert name in figures, f"signoff sim printed no {name}: {line[0]}"
    return base / "extracted" / "pixel.spice", {mode: float(figures[name])
                                                 for mode, name in FIGURES.items()}


@pytest.fixture(scope="module")
def pieces(repo: Path, kit: Path, signed) -> dict[str, float]:
    netlist, _ = signed
    extracted = read_extracted(netlist)
    schematic = read_subcircuit(repo / "build/netlist/pixel.spice", "pixel")
    plates = {name: tuple(schematic.device(name).nodes) for name in ("CF1", "CF2")}
    area, growth = mim_parameters(kit, "nom")

    found = {f"{name}_ff": area * (w + growth) * (l + growth) * 1e15
             for name, (w, l) in extracted.drawn(plates).items()}
    for first, second in (("in", "out"), ("in", "gain_node"), ("gain_node", "out")):
        found[f"{first}_{second}_ff"] = extracted.coupling_ff(first, second)
    for name in ("in", "out", "hold"):
        found[f"{name}_total_ff"] = extracted.total_ff(name)
    return found


def expected(pieces: dict[str, float]) -> dict[str, float]:
    # gain_node follows out in 10 fF mode, so in's wiring to it is charged with CF1; in 110 fF
    # mode MG joins it to in, and its wiring to out is charged instead
    return {"low": pieces["CF1_ff"] + pieces["in_out_ff"] + pieces["in_gain_node_ff"],
            "high": pieces["CF1_ff"] + pieces["CF2_ff"] + pieces["in_out_ff"]
            + pieces["gain_node_out_ff"]}


def error(measured: float, wanted: float) -> float:
    return measured / wanted - 1


@pytest.mark.slow
def test_ramp_capacitance_matches_the_drawn_mims_and_their_wiring(signed, pieces):
    _, measured = signed
    wanted = expected(pieces)
    print(", ".join(f"{name} {value:.4f}" for name, value in pieces.items()))
    for mode in FIGURES:
        print(f"{mode}: measured {measured[mode]:g} fF, expected {wanted[mode]:.4f} fF, "
              f"{100 * error(measured[mode], wanted[mode]):+.2f} %")
    for mode in FIGURES:
        assert abs(error(measured[mode], wanted[mode])) <= TOLERANCE, mode


@pytest.mark.slow
@pytest.mark.parametrize("mode, doubled", [("low", "CF1_ff"), ("high", "CF2_ff")])
def test_a_doubled_capacitor_misses_by_far(signed, pieces, mode: str, doubled: str):
    _, measured = signed
    wrong = expected({**pieces, doubled: 2 * pieces[doubled]})
    assert error(measured[mode], wrong[mode]) < -10 * TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("mode", FIGURES)
def test_the_formula_alone_misses(signed, pieces, mode: str):
    _, measured = signed
    bare = expected({**pieces, "in_out_ff": 0, "in_gain_node_ff": 0, "gain_node_out_ff": 0})
    assert error(measured[mode], bare[mode]) > TOLERANCE


# reading an extracted netlist

@pytest.fixture
def tiny(tmp_path: Path) -> Path:
    path = tmp_path / "tiny.spice"
    path.write_text(TINY)
    return path


def test_drawn_sizes_follow_the_plates(tiny: Path):
    drawn = read_extracted(tiny).drawn({"CF1": ("in", "out"), "CF2": ("gain_node", "out")})
    assert drawn == {"CF1": (3.0, 2.0), "CF2": (5.0, 5.0)}


def test_coupling_sums_every_piece_of_both_nets(tiny: Path):
    extracted = read_extracted(tiny)

    # Cw0 0.1 fF, Cw1 0.025 fF between in__a and out__b, Cw2 0.005 fF the other way round
    assert extracted.coupling_ff("in", "out") == pytest.approx(0.13, rel=1e-12)
    assert extracted.coupling_ff("out", "in") == pytest.approx(0.13, rel=1e-12)
    assert extracted.coupling_ff("in", "gain_node") == pytest.approx(0.03, rel=1e-12)
    assert extracted.coupling_ff("gain_node", "vss") == 0


def test_total_counts_every_other_net_and_not_the_net_itself(tiny: Path):
    # in to out 0.13 fF, to gain_node 0.03 fF, to vss 0.4 fF; Cw6 joins two pieces of in
    assert read_extracted(tiny).total_ff("in") == pytest.approx(0.56, rel=1e-12)


@pytest.mark.parametrize("line, message", [
    ("Cw7 in out 1.2e-1x", r"Cw7 has the value '1.2e-1x', not a number"),
    ("Cw7 in out", r"Cw7 needs two nodes and a value"),
    ("Cw7 in out nan", r"Cw7 has the value 'nan'"),
    ("X9 in vss sky130_fd_pr__cap_mim_m3_1 l=2", r"X9 has no w"),
    ("X9 in vss sky130_fd_pr__cap_mim_m3_1 l=2 w=two", r"X9 has w=two, not a number"),
    ("X9 in vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2", r"X9 has m=2"),
], ids=["value", "short", "nan", "no_width", "width", "multiplied"])
def test_a_garbled_line_fails(tmp_path: Path, line: str, message: str):
    path = tmp_path / "garbled.spice"
    path.write_text(TINY.replace(".ends", f"{line}\n.ends"))
    with pytest.raises(ParasiticsError, match=message):
        read_extracted(path)


@pytest.mark.parametrize("ask, message", [
    (lambda extracted: extracted.coupling_ff("in", "hold"), "no net hold"),
    (lambda extracted: extracted.total_ff("hold"), "no net hold"),
    (lambda extracted: extracted.drawn({"CH": ("hold", "vhb")}),
     "no MIM with its top plate on hold and its bottom plate on vhb, for CH"),
    (lambda extracted: extracted.drawn({"CF1": ("out", "in")}),
     "no MIM with its top plate on out"),
], ids=["coupling", "total", "mim", "swapped_plates"])
def test_a_missing_net_or_mim_fails(tiny: Path, ask, message: str):
    with pytest.raises(ParasiticsError, match=message):
        ask(read_extracted(tiny))


def test_a_missing_file_fails(tmp_path: Path):
    with pytest.raises(ParasiticsError, match="cannot read extracted netlist .*absent.spice"):
        read_extracted(tmp_path / "absent.spice")
