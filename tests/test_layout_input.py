import pytest

from akin_sizer.layout import amplifier
from akin_sizer.layout.amplifier import LayoutError, build


@pytest.mark.parametrize("netlist, kit, message", [
    ("absent.spice", "sky130A", r"cannot read netlist"),
    ("amp_no_w.spice", "sky130A", r"M2 has no W"),
    ("amp_w_text.spice", "sky130A", r"M2 has W=abc, not a number"),
    ("amp_ok.spice", "sky130A", r"M4\.gds is missing"),
    ("amp_ok.spice", "nokit", r"unknown kit 'nokit'"),
    ("amp_stack_crossed.spice", "sky130A", r"M1 and M2 in the cascode stack"),
])
def test_bad_input_is_named(cases, tmp_path, netlist, kit, message):
    output = tmp_path / "gds" / "ctia_amp.gds"
    with pytest.raises(LayoutError, match=message):
        build(cases / netlist, tmp_path / "devices", output, kit)
    assert not output.exists()


def test_main_reports_unknown_kit(cases, tmp_path, capsys):
    code = amplifier.main(["--netlist", str(cases / "amp_ok.spice"),
                           "--devices", str(tmp_path / "devices"),
                           "--output", str(tmp_path / "ctia_amp.gds"),
                           "--kit", "nokit"])
    assert code == 1
    assert "layout: unknown kit 'nokit'" in capsys.readouterr().err
