import pytest

from akin_sizer.layout import amplifier
from akin_sizer.layout.amplifier import LayoutError, build


def changing(change):
    def edit(data):
        devices = {device["name"]: device for device in data["amplifier"]}
        for name, values in (change or {}).items():
            devices[name].update(values)
    return edit


@pytest.mark.parametrize("change, kit, message", [
    ({"M2": {"w_um": "abc"}}, "sky130A", r"M2: w_um is 'abc', not a number"),
    (None, "sky130A", r"M1\.gds is missing"),
    (None, "nokit", r"unknown kit 'nokit'"),
    ({"M2": {"source": "n9"}}, "sky130A", r"M1 and M2 in the cascode stack"),
    ({"M3": {"model": "nfet_g5v0d10v5"}}, "sky130A", r"draws M3 as pfet_g5v0d10v5"),
    ({"M2": {"w_um": 0.8}}, "sky130A", r"M2: fingers of 0\.8 um leave no room"),
])
def test_bad_input_is_named(edited_sizes, tmp_path, change, kit, message):
    output = tmp_path / "gds" / "ctia_amp.gds"
    with pytest.raises(LayoutError, match=message):
        build(edited_sizes(changing(change)), tmp_path / "devices", output, kit)
    assert not output.exists()


def test_missing_sizes(tmp_path):
    with pytest.raises(LayoutError, match="cannot read sizes"):
        build(tmp_path / "absent.json", tmp_path / "devices", tmp_path / "out.gds", "sky130A")


def test_main_reports_unknown_kit(edited_sizes, tmp_path, capsys):
    code = amplifier.main(["--sizes", str(edited_sizes()),
                           "--devices", str(tmp_path / "devices"),
                           "--output", str(tmp_path / "ctia_amp.gds"),
                           "--kit", "nokit"])
    assert code == 1
    assert "layout: unknown kit 'nokit'" in capsys.readouterr().err
