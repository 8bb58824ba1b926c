import math
import re
from pathlib import Path

import pytest

from akin_sizer import cli
from akin_sizer.benches import feedback_ff, render, timing
from akin_sizer.ngspice import kit_root
from akin_sizer.sizes import SizesError, read_sizes

OTHER_FF = 250
DETECTOR_LINE = re.compile(r"^Cdet\w* in\w* det (\S+)$", re.MULTILINE)
DETECTORS = {"noise": 1, "openloop": 1, "ramp": 2, "readout": 2, "reset": 4, "tile_power": 16}


@pytest.fixture(scope="module")
def pixel(repo: Path) -> Path:
    return repo / "build/netlist/pixel.spice"


@pytest.fixture(scope="module")
def with_detector(repo: Path) -> dict[str, int]:
    """Each template that places a detector, with the number of detectors in its deck."""
    names = {path.name.removesuffix(".sp.j2") for path in (repo / "templates").glob("*.sp.j2")
             if re.search(r"^Cdet", path.read_text(), re.MULTILINE)}
    assert names == set(DETECTORS)
    return DETECTORS


def detector(value):
    def edit(data):
        data["intent"]["detector_ff"] = value
    return edit


def rendered(repo: Path, pixel: Path, sizes_path: Path, output: Path) -> dict[str, str]:
    sizes = read_sizes(sizes_path)
    render(sizes, repo / "templates", output, "", timing(pixel, kit_root(), sizes))
    return {path.name.removesuffix(".sp"): path.read_text() for path in output.glob("*.sp")}


# the intent's detector in every bench

def test_other_detector_in_every_bench(repo, pixel, edited_sizes, with_detector, tmp_path):
    decks = rendered(repo, pixel, edited_sizes(detector(OTHER_FF)), tmp_path)
    for name, count in with_detector.items():
        assert DETECTOR_LINE.findall(decks[name]) == [f"{OTHER_FF}f"] * count, name
        assert "100f" not in decks[name], name
    assert f"a detector with {OTHER_FF} fF across it" in decks["reset"]


def test_100_ff_decks_are_those_of_the_literal_templates(repo, pixel, with_detector, tmp_path):
    # the templates with 100f written in, as they were before the detector came from the intent
    literal = tmp_path / "templates"
    literal.mkdir()
    for path in (repo / "templates").glob("*.sp.j2"):
        (literal / path.name).write_text(path.read_text().replace("{{ detector_ff }}", "100"))

    sizes = read_sizes(repo / "build/sizes/pixel.json")
    assert sizes.detector_ff == 100
    benches = timing(pixel, kit_root(), sizes)
    render(sizes, repo / "templates", tmp_path / "intent", "", benches)
    render(sizes, literal, tmp_path / "literal", "", benches)
    for path in sorted((tmp_path / "literal").glob("*.sp")):
        assert (tmp_path / "intent" / path.name).read_bytes() == path.read_bytes(), path.name
    for name, count in with_detector.items():
        assert DETECTOR_LINE.findall((tmp_path / "intent" / f"{name}.sp").read_text()) \
            == ["100f"] * count


def test_100_ff_timing_is_that_of_the_drawn_capacitors(repo, pixel):
    # the finite-gain term moves no stop time of the 100 fF build past its rounding
    benches = timing(pixel, kit_root(), read_sizes(repo / "build/sizes/pixel.json"))
    assert benches["ramp"]["stop_us"] == 227
    assert (benches["reset"]["find_us"], benches["reset"]["stop_us"]) == (177, 1255)
    assert benches["readout"]["find_us"] == 169


# the stop times through the finite gain

def test_detector_reaches_the_stop_times_through_the_lowest_gain(repo, pixel, edited_sizes):
    # 20 pF over the gain adds about 1.5 fF to the 15.1 fF that 10 fF mode charges at
    # cap-high, and so about 20 us to its 2 V ramp
    sizes = read_sizes(edited_sizes(detector(20000)))
    gain = 10 ** (min(sizes.gain_db.values()) / 20)
    high = feedback_ff(pixel, kit_root(), "high")
    benches = timing(pixel, kit_root(), sizes)
    charged = {mode: 1.25 * high[mode] * (1 + 1 / gain) + 20000 / gain for mode in high}

    ramp = benches["ramp"]
    assert ramp["stop_us"] == round(25 + 2.0 * charged["low"] / ramp["current_low_na"])
    assert ramp["stop_us"] >= 220
    assert benches["reset"]["find_us"] == round(25 + 1.5 * charged["low"]
                                                / ramp["current_low_na"])
    assert benches["readout"]["find_us"] == round(25 + 1.5 * charged["high"]
                                                  / ramp["current_high_na"])


def test_reset_windows_stay_with_another_detector(repo, pixel, edited_sizes):
    plain = timing(pixel, kit_root(), read_sizes(repo / "build/sizes/pixel.json"))
    other = timing(pixel, kit_root(), read_sizes(edited_sizes(detector(OTHER_FF))))
    assert other == plain
    assert (other["reset"]["bright_end_us"], other["reset"]["again_us"],
            other["reset"]["stop_us"]) == (1005, 1025, 1255)


def test_lowest_gain_sets_the_stop_time(repo, pixel, edited_sizes):
    def lower(data):
        data["intent"]["detector_ff"] = 20000
        data["corners"]["ss_hot"]["gain_db"] = 60.0
    sizes = read_sizes(edited_sizes(lower))
    high = feedback_ff(pixel, kit_root(), "high")
    current = timing(pixel, kit_root(), sizes)["ramp"]["current_low_na"]
    charged = 1.25 * high["low"] * (1 + 1e-3) + 20000 * 1e-3
    assert timing(pixel, kit_root(), sizes)["ramp"]["stop_us"] == round(25 + 2 * charged / current)


# missing or garbled detector and gain

def test_smallest_detector_is_read(edited_sizes):
    assert read_sizes(edited_sizes(detector(1e-3))).detector_ff == 1e-3


@pytest.mark.parametrize("value, message", [
    (0, r"intent: detector_ff is 0, not a number above zero"),
    (-100, r"detector_ff is -100, not a number above zero"),
    ("250 fF", r"detector_ff is '250 fF', not a number above zero"),
    (None, r"detector_ff is None, not a number above zero"),
    (True, r"detector_ff is True, not a number above zero"),
    (math.nan, r"detector_ff is nan, not a number above zero"),
])
def test_garbled_detector_fails(edited_sizes, value, message):
    with pytest.raises(SizesError, match=message):
        read_sizes(edited_sizes(detector(value)))


def test_missing_detector_fails(edited_sizes):
    def drop(data):
        del data["intent"]["detector_ff"]
    with pytest.raises(SizesError, match="intent has no detector_ff"):
        read_sizes(edited_sizes(drop))


@pytest.mark.parametrize("key", ["intent", "corners"])
def test_missing_intent_or_corners_fails(edited_sizes, key):
    def drop(data):
        del data[key]
    with pytest.raises(SizesError, match=f"has no {key}"):
        read_sizes(edited_sizes(drop))


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["corners"]["ff_cold"].pop("gain_db"), "ff_cold has no gain_db"),
    (lambda data: data["corners"]["tt"].update(gain_db="82 dB"),
     r"tt: gain_db is '82 dB', not a number above zero"),
    (lambda data: data.update(corners={}), "corners is not a table of predictions"),
])
def test_missing_or_garbled_gain_fails(edited_sizes, edit, message):
    with pytest.raises(SizesError, match=message):
        read_sizes(edited_sizes(edit))


# the study option of the benches command

def test_detector_option_replaces_the_intent(repo, pixel, edited_sizes, with_detector, tmp_path,
                                             capsys):
    sizes = edited_sizes()
    before = sizes.read_bytes()
    output = tmp_path / "benches"
    assert cli.main(["benches", str(sizes), "--pixel", str(pixel), "--output", str(output),
                     "--config", str(repo / "signoff/pixel.toml"), "--detector-ff", "187.5"]) == 0
    assert "detector 187.5 fF from --detector-ff, in place of the intent's 100 fF" \
        in capsys.readouterr().out
    for name, count in with_detector.items():
        assert DETECTOR_LINE.findall((output / f"{name}.sp").read_text()) == ["187.5f"] * count
    assert sizes.read_bytes() == before


@pytest.mark.parametrize("value", ["0", "-5", "nan", "inf", "180fF"])
def test_garbled_detector_option_fails(repo, pixel, edited_sizes, tmp_path, capsys, value):
    output = tmp_path / "benches"
    with pytest.raises(SystemExit) as stop:
        cli.main(["benches", str(edited_sizes()), "--pixel", str(pixel), "--output", str(output),
                  f"--detector-ff={value}"])
    assert stop.value.code == 2
    assert "is not a capacitance in fF above zero" in capsys.readouterr().err
    assert not output.exists()
