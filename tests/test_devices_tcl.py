import os
import subprocess

import pytest


def draw(repo, kit, program, netlist, devices):
    magic = program("magic")
    environment = dict(os.environ, NETLIST=str(netlist), DEVICES=str(devices), CELL="ctia_amp")
    return subprocess.run(
        [magic, "-dnull", "-noconsole",
         "-rcfile", str(kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"),
         str(repo / "layout" / "devices.tcl")],
        cwd=devices.parent, env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("netlist, message", [
    ("amp_no_w.spice", "XM2 has no W"),
    ("absent.spice", "cannot read netlist"),
])
def test_bad_netlist_stops_the_generator(repo, kit, program, cases, tmp_path, netlist, message):
    run = draw(repo, kit, program, cases / netlist, tmp_path / "devices")
    output = run.stdout + run.stderr
    assert run.returncode == 1, output
    assert any(line.startswith("devices.tcl:") and message in line
               for line in output.splitlines()), output
