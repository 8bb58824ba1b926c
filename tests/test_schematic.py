import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from akin_sizer import schematic
from akin_sizer.netlist import instances, read_subcircuit
from akin_sizer.schematic import SchematicError, write
from akin_sizer.sizes import PORTS, read_sizes

COMMAND = "python -m akin_sizer.cli schematic build/sizes/pixel.json"


@pytest.fixture(scope="module")
def sizes(repo):
    path = repo / "build" / "sizes" / "pixel.json"
    assert path.is_file(), f"{path} is missing; run make sizes"
    return read_sizes(path)


@pytest.fixture
def netlist(kit, program, tmp_path):
    xschem = program("xschem")
    # xschem will not start without its own directory under HOME
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    def run(sizes):
        folder = tmp_path / "xschem"
        write(sizes, folder, COMMAND)
        run = subprocess.run(
            [xschem, "-n", "-s", "-q", "-x",
             "--rcfile", str(kit / "libs.tech" / "xschem" / "xschemrc"),
             "--tcl", "set top_subckt 1; set lvs_netlist 1; set undo_type memory",
             "-o", str(tmp_path / "netlist"), "ctia_amp.sch"],
            cwd=folder, capture_output=True, text=True, timeout=60)
        spice = tmp_path / "netlist" / "ctia_amp.spice"
        assert spice.is_file(), run.stdout + run.stderr
        return read_subcircuit(spice, "ctia_amp")
    return run


def with_device(sizes, name, **changes):
    amplifier = tuple(dataclasses.replace(device, **changes) if device.name == name else device
                      for device in sizes.amplifier)
    return dataclasses.replace(sizes, amplifier=amplifier)


def test_netlist_follows_sizes(sizes, netlist):
    circuit = netlist(sizes)
    assert circuit.ports == [name for name, _ in PORTS]

    for device in sizes.amplifier:
        for line in instances(device):
            unit = circuit.device(line.split()[0][1:])
            assert unit.nodes == list(device.nodes), unit.name
            assert unit.model == f"sky130_fd_pr__{device.model}"
            assert (unit.size("w"), unit.size("l"), unit.size("nf")) == \
                (device.w_um, device.l_um, device.fingers)
    assert len(circuit.devices) == sum(device.units for device in sizes.amplifier)


def test_units_are_separate_instances(sizes, netlist):
    circuit = netlist(with_device(sizes, "M4", units=2))
    units = [device for device in circuit.devices if device.name.upper().startswith("M4")]
    assert sorted(device.name.upper() for device in units) == ["M4_1", "M4_2"]
    assert {device.size("w") for device in units} == {sizes.device("M4").w_um}
    assert max(device.size("m") for device in circuit.devices) == 1


def test_output_is_repeatable_and_names_its_source(sizes, repo, tmp_path):
    first = [path.read_bytes() for path in write(sizes, tmp_path / "a", COMMAND)]
    second = [path.read_bytes() for path in write(sizes, tmp_path / "b", COMMAND)]
    assert first == second

    text = first[0].decode()
    assert str(repo) not in text and str(tmp_path) not in text
    note = re.search(r"^T \{(.*?)\} ", text, re.MULTILINE | re.DOTALL).group(1)
    for fact in (COMMAND, "build/sizes/pixel.json", sizes.intent_file,
                 sizes.intent_sha256[:16]):
        assert fact in note


@pytest.mark.parametrize("field, value, message", [
    ("model", "nokit_fet", "M1 uses 'nokit_fet'"),
    ("w_um", None, "M1: w_um is None"),
    ("gate", "", "M1: gate is ''"),
])
def test_bad_device_is_refused(sizes, tmp_path, field, value, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        write(with_device(sizes, "M1", **{field: value}), tmp_path, COMMAND)
    assert not (tmp_path / "ctia_amp.sch").exists()


def test_port_without_pin_position(sizes, tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "PORTS", PORTS + (("vref", "in"),))
    with pytest.raises(SchematicError, match="vref"):
        write(sizes, tmp_path, COMMAND)
