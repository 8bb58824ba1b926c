import math
import re
from pathlib import Path

from . import ngspice
from .corners import Corner
from .netlist import subcircuit
from .sizes import BIAS_PORTS, PORTS as AMPLIFIER_PORTS, SizesError, device_entry

PORTS = {"ctia_amp": [port for port, _ in AMPLIFIER_PORTS], "ctia_bias": list(BIAS_PORTS)}
OUT_V = 1.65
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PredictionError(Exception):
    pass


def netlist(sizes: dict) -> str:
    """The amplifier and its bias network as subcircuits, each unit its own instance."""
    try:
        groups = {"ctia_amp": sizes["amplifier"], "ctia_bias": sizes["bias"]["devices"]}
    except (KeyError, TypeError):
        raise PredictionError("the sizes hold no amplifier or bias devices") from None
    texts = []
    for name, entries in groups.items():
        try:
            devices = [device_entry(name, entry) for entry in entries]
        except SizesError as error:
            raise PredictionError(str(error)) from None
        texts.append(subcircuit(name, PORTS[name], devices))
    return "\n".join(texts)


def openloop_body(sizes: dict) -> str:
    reference = sizes["bias"]["reference_na"]
    return "\n".join([
        netlist(sizes),
        f".param iref={reference:g}n servo_hz=1m",
        ".param rservo=1e9 cservo={1/(6.283185*rservo*servo_hz)}",
        "Vdd vdd 0 {supply}",
        "Vbias vddb 0 {supply}",
        "Xdut vdd 0 in out vbp vbpc vbnc ctia_amp",
        "Xbias vddb 0 vbp vbpc vbnc ctia_bias",
        "Iref vbp 0 {iref}",
        "Eservo servo 0 out target 1000",
        f"Vtarget target 0 {OUT_V:g}",
        "Vstim stim servo dc 0.6 ac 1",
        "Rservo stim in {rservo}",
        "Cservo in 0 {cservo}",
        ".nodeset v(in)=0.6",
    ])


OPENLOOP_CONTROL = """op
let current_na = -i(vdd)*1e9
let gm1_s = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id1_a = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "current_na = $&current_na"
echo "gm1_s = $&gm1_s"
echo "id1_a = $&id1_a"
echo "out_v = $&v(out)"
echo "in_v = $&v(in)"
echo "n1_v = $&v(xdut.n1)"
echo "n2_v = $&v(xdut.n2)"
echo "vbp_v = $&v(vbp)"
echo "vbpc_v = $&v(vbpc)"
echo "vbnc_v = $&v(vbnc)"
ac lin 1 1 1
let gain = vdb(out) - vdb(in)
echo "gain_db = $&gain"
"""


def read_figures(log: str, names: tuple[str, ...]) -> dict[str, float]:
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PredictionError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise PredictionError(f"ngspice printed no {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PredictionError(f"{name} = {value} is not finite")
    return figures


FIGURES = ("current_na", "gm1_s", "id1_a", "out_v", "in_v", "n1_v", "n2_v", "vbp_v", "vbpc_v",
           "vbnc_v", "gain_db")


def simulate(sizes: dict, corner: Corner, folder: Path, options: str) -> dict[str, float]:
    """The sized amplifier with its bias network, held at 1.65 V output by a bench servo."""
    body = openloop_body(sizes).replace("{supply}", f"{corner.vdd:g}")
    deck = ngspice.deck("ctia_amp open loop from the sizes", corner, body, OPENLOOP_CONTROL,
                        options)
    return read_figures(ngspice.run(deck, folder), FIGURES)
