from pathlib import Path

import pytest

from akin_sizer.benches import BenchError, feedback_ff, mim_parameters, render
from akin_sizer.benches import timing as benches_timing
from akin_sizer.netlist import read_subcircuit
from akin_sizer.ngspice import kit_root, spice_options
from akin_sizer.sizes import Sizes, SizesError, read_sizes


@pytest.fixture(scope="module")
def sizes(repo: Path) -> Sizes:
    # the sizer's output is built by make sizes; a missing file fails here
    return read_sizes(repo / "build/sizes/pixel.json")


@pytest.fixture(scope="module")
def pixel(repo: Path) -> Path:
    # netlisted by make schematic
    return repo / "build/netlist/pixel.spice"


@pytest.fixture(scope="module")
def timing(pixel: Path, sizes: Sizes) -> dict:
    return benches_timing(pixel, kit_root(), sizes)


@pytest.fixture(scope="module")
def ramp(timing: dict) -> dict:
    return timing["ramp"]


def test_openloop_deck_from_the_sizes(repo: Path, sizes: Sizes, timing: dict, tmp_path: Path):
    options = spice_options(repo / "signoff/pixel.toml")
    written = render(sizes, repo / "templates", tmp_path, options, timing)
    deck = tmp_path / "amp_openloop.sp"
    assert deck in written and written == sorted(written)

    text = deck.read_text()
    for mark in ("{{", "}}", "{%", "{#"):
        assert mark not in text
    lines = text.splitlines()
    assert lines[0] and lines[0][0] not in ".*+"
    assert f".options {options}" in lines
    assert f"Iref vbp 0 {sizes.reference_na:g}n" in lines
    assert " m=" not in text

    bias = read_subcircuit(deck, "ctia_bias")
    diodes = [device for device in bias.devices if device.name.split("_")[0] == "PA"]
    assert len(diodes) == sizes.device("PA").units


def test_undefined_value_names_template_and_value(sizes: Sizes, tmp_path: Path):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "bad.sp.j2").write_text("bad bench\nVdd vdd 0 {{ supply_v }}\n.end\n")
    output = tmp_path / "out"
    with pytest.raises(BenchError, match=r"bad\.sp\.j2 line 2: 'supply_v' is undefined"):
        render(sizes, templates, output, "", {})
    assert not (output / "bad.sp").exists()


def test_bias_without_pb_fails(edited_sizes):
    def drop_pb(data):
        data["bias"]["devices"] = [device for device in data["bias"]["devices"]
                                   if device["name"] != "PB"]
    with pytest.raises(SizesError, match="bias has no PB"):
        read_sizes(edited_sizes(drop_pb))


def test_folder_without_templates_fails(sizes: Sizes, tmp_path: Path):
    with pytest.raises(BenchError, match=r"holds no \*\.sp\.j2 templates"):
        render(sizes, tmp_path, tmp_path / "out", "", {})


def test_pixel_decks_place_the_pixel_with_the_ramp_currents(repo: Path, sizes: Sizes, ramp: dict,
                                                            timing: dict, tmp_path: Path):
    render(sizes, repo / "templates", tmp_path, "", timing)
    openloop = (tmp_path / "openloop.sp").read_text()
    assert "Xdut in vdd vss vbp vbpc vbnc rst gsel gselb sh shb vhb rselb col pixel" in openloop

    lines = (tmp_path / "ramp.sp").read_text().splitlines()
    assert f"Ihigh inhigh sensehigh {ramp['current_high_na']:.6g}n" in lines
    assert f"Ilow inlow senselow {ramp['current_low_na']:.6g}n" in lines
    assert f"tran 0.2u {ramp['stop_us']}u 0 0.2u" in lines
    # 110 fF mode has gsel high, 10 fF mode gselb
    assert "Xhigh inhigh vdd vss vbp vbpc vbnc rst on 0 0 on 0 on colhigh pixel" in lines
    assert "Xlow inlow vdd vss vbp vbpc vbnc rst 0 on 0 on 0 on collow pixel" in lines


def test_feedback_capacitance_by_hand(pixel: Path):
    # cap_mim_m3_1: C = ca (W + dw) (L + dw), CF1 2.085 um and CF2 6.92 um square;
    # typical ca 2 fF/um2 and dw 0.15 um, cap-high 2.23 fF/um2 and 0.245 um
    typical = feedback_ff(pixel, kit_root(), "nom")
    high = feedback_ff(pixel, kit_root(), "high")
    assert typical["low"] == pytest.approx(2.0 * 2.235 ** 2, rel=1e-6)
    assert typical["high"] == pytest.approx(2.0 * (2.235 ** 2 + 7.07 ** 2), rel=1e-6)
    assert high["low"] == pytest.approx(2.23 * 2.33 ** 2, rel=1e-6)
    assert high["high"] == pytest.approx(2.23 * (2.33 ** 2 + 7.165 ** 2), rel=1e-6)


def test_ramp_timing_by_hand(ramp: dict):
    # 1.5 V in 100 us on 109.96 fF and 9.99 fF; the 10 fF mode at cap-high, with 25 % more
    # capacitance, is the slower to travel 2 V, and it does so from its t0 20 us after the
    # release at 5 us
    assert ramp["current_high_na"] == pytest.approx(1.5 * 109.96025 / 100, rel=1e-6)
    assert ramp["current_low_na"] == pytest.approx(1.5 * 9.99045 / 100, rel=1e-6)
    travel = 2.0 * 2.23 * 2.33 ** 2 * 1.25 / (1.5 * 9.99045 / 100)
    assert travel == pytest.approx(202.0, abs=0.1)
    assert ramp["stop_us"] == round(5 + 20 + travel)


def test_reset_timing_by_hand(timing: dict, sizes: Sizes, repo: Path, tmp_path: Path):
    # 10 times the 10 fF ramp current for 1 ms from the release at 5 us; case A's ramp starts
    # 20 us after the release and needs at most 1.5 V on the cap-high 12.1 fF with 25 % more,
    # 151.5 us, and 0.1 us more through the finite gain; the reset after the overexposure is
    # held 200 us and 50 us more
    reset = timing["reset"]
    assert reset["current_na"] == timing["ramp"]["current_low_na"]
    assert reset["bright_na"] == pytest.approx(10 * 1.5 * 9.99045 / 100, rel=1e-6)
    gain = 10 ** (min(sizes.gain_db.values()) / 20)
    charged = 2.23 * 2.33 ** 2 * 1.25 * (1 + 1 / gain) + sizes.detector_ff / gain
    assert reset["find_us"] == round(25 + 1.5 * charged / (1.5 * 9.99045 / 100))
    assert (reset["bright_end_us"], reset["again_us"], reset["stop_us"]) == (1005, 1025, 1255)

    render(sizes, repo / "templates", tmp_path, "", timing)
    lines = (tmp_path / "reset.sp").read_text().splitlines()
    assert f"Ic inc sensec pwl(0 0 5u 0 5.01u {reset['bright_na']:.6g}n)" in lines
    assert "tran 0.05u 1255u 0 0.05u" in lines
    assert sum(line.startswith("Xbias") for line in lines) == 4


def test_readout_timing_by_hand(timing: dict, sizes: Sizes, repo: Path, tmp_path: Path):
    # B ramps with the 110 fF current from 25 us and needs at most 1.5 V on the cap-high
    # 126.6 fF with 25 % more, 143.9 us; sampling, the lift and both reads follow in that order
    readout = timing["readout"]
    assert readout["current_na"] == timing["ramp"]["current_high_na"]
    cap_high = 2.23 * (2.33 ** 2 + 7.165 ** 2)
    assert readout["find_us"] == round(25 + 1.5 * cap_high * 1.25 / (1.5 * 109.96025 / 100))
    assert readout["sample_us"] < readout["open_us"] <= readout["free_us"] < readout["read_b_us"] \
        < readout["read_a_us"] < readout["end_us"] < readout["stop_us"]
    assert readout["read_a_us"] - readout["read_b_us"] == readout["end_us"] - readout["read_a_us"]

    render(sizes, repo / "templates", tmp_path, "", timing)
    lines = (tmp_path / "readout.sp").read_text().splitlines()
    assert "Ccol col 0 2.5p" in lines
    assert sum(line.endswith(" col pixel") for line in lines) == 2


def _kit_with(tmp_path: Path, text: str) -> Path:
    folder = tmp_path / "nokit" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_high.spice").write_text(text)
    return tmp_path / "nokit"


def test_mim_parameters_read_with_the_corner_factor(tmp_path: Path):
    kit = _kit_with(tmp_path, ".param sw_cap_mim_ca = {2e-15+corner_factor*3e-16} + x\n"
                              ".param sw_cap_mim_dw = {1.5e-07+corner_factor*-5e-08} + y\n")
    area, growth = mim_parameters(kit, "high")
    assert area == pytest.approx(2.3e-15) and growth == pytest.approx(0.1)


@pytest.mark.parametrize("text, message", [
    ("", "no sw_cap_mim_ca"),
    (".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0}\n",
     "no sw_cap_mim_ca"),
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0}\n", "no sw_cap_mim_dw"),
    (".param sw_cap_mim_ca = {-2e-15+corner_factor*0}\n"
     ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0}\n", "not positive"),
])
def test_garbled_mim_parameters_fail(tmp_path: Path, text: str, message: str):
    with pytest.raises(BenchError, match=message):
        mim_parameters(_kit_with(tmp_path, text), "high")


def test_missing_kit_corner_fails(tmp_path: Path):
    with pytest.raises(BenchError, match="cannot read .*parameters_cap_low.spice"):
        mim_parameters(_kit_with(tmp_path, ""), "low")


def test_pixel_netlist_without_cf2_fails(pixel: Path, tmp_path: Path):
    edited = tmp_path / "pixel.spice"
    edited.write_text("\n".join(line for line in pixel.read_text().splitlines()
                                if not line.startswith("XCF2 ")))
    with pytest.raises(BenchError, match="no device CF2"):
        feedback_ff(edited, kit_root(), "nom")
