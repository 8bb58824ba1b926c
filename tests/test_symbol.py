import subprocess
from pathlib import Path

from akin_sizer.netlist import read_subcircuit


def test_symbol_pins_follow_subcircuit_ports(repo, kit, program, cases, tmp_path):
    xschem = program("xschem")
    # xschem will not start without its own directory under HOME
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x",
         "--rcfile", str(kit / "libs.tech" / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{repo / 'xschem'}",
         "-o", str(tmp_path), str(cases / "amp_symbol.sch")],
        cwd=repo / "xschem", capture_output=True, text=True, timeout=60)
    netlist = tmp_path / "amp_symbol.spice"
    assert netlist.is_file(), run.stdout + run.stderr

    ports = read_subcircuit(netlist, "ctia_amp").ports
    instances = [line.split() for line in netlist.read_text().splitlines()
                 if line.lower().startswith("x1 ")]
    assert len(instances) == 1
    assert instances[0][-1] == "ctia_amp"
    assert instances[0][1:-1] == [f"P_{port.upper()}" for port in ports]
