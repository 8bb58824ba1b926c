import subprocess
from pathlib import Path

import pytest

from akin_sizer.netlist import read_subcircuit


@pytest.mark.parametrize("cell, case", [("ctia_amp", "amp_symbol"), ("pixel", "pixel_symbol")])
def test_symbol_pins_follow_subcircuit_ports(repo, kit, program, cases, tmp_path, cell, case):
    xschem = program("xschem")
    # xschem will not start without its own directory under HOME
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x",
         "--rcfile", str(kit / "libs.tech" / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{repo / 'xschem'}",
         "-o", str(tmp_path), str(cases / f"{case}.sch")],
        cwd=repo / "xschem", capture_output=True, text=True, timeout=60)
    netlist = tmp_path / f"{case}.spice"
    assert netlist.is_file(), run.stdout + run.stderr

    ports = read_subcircuit(netlist, cell).ports
    instances = [line.split() for line in netlist.read_text().splitlines()
                 if line.lower().startswith("x1 ") and line.split()[-1] == cell]
    assert len(instances) == 1
    assert instances[0][1:-1] == [f"P_{port.upper()}" for port in ports]


def test_pixel_ports_in_the_architecture_order(repo):
    ports = read_subcircuit(repo / "build/netlist/pixel.spice", "pixel").ports
    assert ports == ("in vdd vss vbp vbpc vbnc rst gsel gselb sh shb vhb rselb col").split()
