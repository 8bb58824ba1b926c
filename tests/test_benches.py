from pathlib import Path

import pytest

from akin_sizer.benches import BenchError, render
from akin_sizer.netlist import read_subcircuit
from akin_sizer.ngspice import spice_options
from akin_sizer.sizes import Sizes, SizesError, read_sizes


@pytest.fixture(scope="module")
def sizes(repo: Path) -> Sizes:
    # the sizer's output is built by make sizes; a missing file fails here
    return read_sizes(repo / "build/sizes/pixel.json")


def test_openloop_deck_from_the_sizes(repo: Path, sizes: Sizes, tmp_path: Path):
    options = spice_options(repo / "signoff/pixel.toml")
    written = render(sizes, repo / "templates", tmp_path, options)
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
        render(sizes, templates, output, "")
    assert not (output / "bad.sp").exists()


def test_bias_without_pb_fails(edited_sizes):
    def drop_pb(data):
        data["bias"]["devices"] = [device for device in data["bias"]["devices"]
                                   if device["name"] != "PB"]
    with pytest.raises(SizesError, match="bias has no PB"):
        read_sizes(edited_sizes(drop_pb))


def test_folder_without_templates_fails(sizes: Sizes, tmp_path: Path):
    with pytest.raises(BenchError, match=r"holds no \*\.sp\.j2 templates"):
        render(sizes, tmp_path, tmp_path / "out", "")
