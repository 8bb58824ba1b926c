import pytest

from akin_sizer.netlist import NetlistError, read_subcircuit


def write(tmp_path, text: str):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def test_continuation_lines_are_joined(tmp_path):
    path = write(tmp_path, "\n".join([
        ".subckt ctia_amp vdd vss",
        "+ in out",
        "XM1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5",
        "+ L=2",
        "+ W=2 nf=1",
        ".ends",
    ]))
    circuit = read_subcircuit(path, "ctia_amp")
    assert circuit.ports == ["vdd", "vss", "in", "out"]
    device = circuit.device("M1")
    assert device.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert (device.size("l"), device.size("w")) == (2.0, 2.0)


def test_missing_subcircuit(tmp_path):
    path = write(tmp_path, ".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n.ends\n")
    with pytest.raises(NetlistError, match="no subcircuit ctia_amp"):
        read_subcircuit(path, "ctia_amp")


def test_subcircuit_without_devices(tmp_path):
    path = write(tmp_path, ".subckt ctia_amp vdd vss\n.ends\n")
    with pytest.raises(NetlistError, match="ctia_amp has no devices"):
        read_subcircuit(path, "ctia_amp")


def test_quoted_expressions_keep_the_model(tmp_path):
    # xschem's simulation netlist writes junction areas as quoted expressions with spaces
    path = write(tmp_path, "\n".join([
        ".subckt ctia_amp vdd vss",
        "XM1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        ".ends",
    ]))
    device = read_subcircuit(path, "ctia_amp").device("M1")
    assert device.nodes == ["n1", "in", "vss", "vss"]
    assert device.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert device.params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
