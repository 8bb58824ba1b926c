import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, physics
from .corners import Corner
from .netlist import instances, subcircuit
from .sizes import BIAS_PORTS, PORTS as AMPLIFIER_PORTS, SizesError, device_entry, load

PORTS = {"ctia_amp": [port for port, _ in AMPLIFIER_PORTS], "ctia_bias": list(BIAS_PORTS)}
OUT_V = 1.65
OUT_TOLERANCE_V = 1e-3
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUNS = Path("build/runs/prediction")


class PredictionError(Exception):
    pass


def groups(sizes: dict) -> dict[str, list]:
    """The amplifier's and the bias network's devices, checked."""
    try:
        entries = {"ctia_amp": sizes["amplifier"], "ctia_bias": sizes["bias"]["devices"]}
    except (KeyError, TypeError):
        raise PredictionError("the sizes hold no amplifier or bias devices") from None
    for name, group in entries.items():
        if not isinstance(group, list):
            raise PredictionError(f"the sizes' {name} devices are not a list")
    try:
        return {name: [device_entry(name, entry) for entry in group]
                for name, group in entries.items()}
    except SizesError as error:
        raise PredictionError(str(error)) from None


def netlist(sizes: dict) -> str:
    """The amplifier and its bias network as subcircuits, each unit its own instance."""
    return "\n".join(subcircuit(name, PORTS[name], devices)
                     for name, devices in groups(sizes).items())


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


def openloop_control(sizes: dict) -> str:
    """M1's gm and drain current summed over its units, the core's own supply current and the
    gain at the gate."""
    m1 = next((device for device in groups(sizes)["ctia_amp"] if device.name == "M1"), None)
    if m1 is None:
        raise PredictionError("the sizes hold no M1")
    probes = [f"@m.xdut.{line.split()[0].lower()}.msky130_fd_pr__{m1.model}"
              for line in instances(m1)]
    return "\n".join([
        "op",
        "let current_na = -i(vdd)*1e9",
        "let gm1_s = " + " + ".join(f"{probe}[gm]" for probe in probes),
        "let id1_a = " + " + ".join(f"{probe}[id]" for probe in probes),
        'echo "current_na = $&current_na"',
        'echo "gm1_s = $&gm1_s"',
        'echo "id1_a = $&id1_a"',
        'echo "out_v = $&v(out)"',
        'echo "in_v = $&v(in)"',
        'echo "n1_v = $&v(xdut.n1)"',
        'echo "n2_v = $&v(xdut.n2)"',
        'echo "vbp_v = $&v(vbp)"',
        'echo "vbpc_v = $&v(vbpc)"',
        'echo "vbnc_v = $&v(vbnc)"',
        "ac lin 1 1 1",
        "let gain = vdb(out) - vdb(in)",
        'echo "gain_db = $&gain"',
    ])


def read_figures(log: str, names: tuple[str, ...]) -> dict[str, float]:
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in figures:
                raise PredictionError(f"ngspice printed {name} twice")
            try:
                figures[name] = float(match.group(2))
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
    deck = ngspice.deck("ctia_amp open loop from the sizes", corner, body,
                        openloop_control(sizes), options)
    return read_figures(ngspice.run(deck, folder), FIGURES)


# predicted against simulated

@dataclass(frozen=True)
class Quantity:
    key: str
    label: str
    unit: str
    scale: float
    relative: bool
    limit: float
    digits: int

    def error_text(self, error: float) -> str:
        return f"{100 * error:+.1f} %" if self.relative else f"{error:+.2f} dB"

    def limit_text(self) -> str:
        return f"{100 * self.limit:g} %" if self.relative else f"{self.limit:g} dB"


GM = Quantity("gm_s", "gm", "nS", 1e9, True, 0.20, 2)
GM_ID = Quantity("gm_id_per_v", "gm/ID", "1/V", 1.0, True, 0.20, 3)
GAIN = Quantity("gain_db", "gain", "dB", 1.0, False, 3.0, 2)
CURRENT = Quantity("current_na", "current", "nA", 1.0, True, 0.20, 3)
QUANTITIES = (GM, GM_ID, GAIN, CURRENT)


@dataclass(frozen=True)
class Line:
    corner: str
    quantity: Quantity
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        """Prediction less simulation, as a share of the simulation or in dB."""
        if self.quantity.relative:
            return self.predicted / self.simulated - 1
        return self.predicted - self.simulated

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.quantity.limit


def _value(where: str, figures: dict, key: str) -> float:
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionError(f"{where} has {key} = {value!r}, not a number")
    return float(value)


def predicted(sizes: dict, corner: Corner) -> dict[str, float]:
    """The sizer's gm, gain and current at a corner, and gm/ID from the law in physics.py with
    the fitted eta that the sizer used there."""
    table = sizes.get("corners")
    if not isinstance(table, dict) or not isinstance(table.get(corner.name), dict):
        raise PredictionError(f"the sizes hold no prediction at {corner.name}")
    figures = table[corner.name]
    where = f"the prediction at {corner.name}"
    eta = _value(where, figures, "eta1")
    if eta <= 0:
        raise PredictionError(f"{where} has eta1 = {eta!r}, not above zero")
    return {GM.key: _value(where, figures, "gm1_s"),
            GM_ID.key: physics.gm_over_id(eta, physics.thermal_voltage(corner.temp_c)),
            GAIN.key: _value(where, figures, "gain_db"),
            CURRENT.key: _value(where, figures, "current_na")}


def measured(corner: str, figures: dict[str, float]) -> dict[str, float]:
    """gm, gm/ID, gain and current from one corner's ngspice figures."""
    where = f"the simulation at {corner}"
    values = {name: _value(where, figures, name)
              for name in ("gm1_s", "id1_a", "gain_db", "current_na", "out_v")}
    if abs(values["out_v"] - OUT_V) > OUT_TOLERANCE_V:
        raise PredictionError(f"{where} holds out at {values['out_v']:.4f} V, not "
                              f"{OUT_V:g} V; its gain is not read at the specification's point")
    for name in ("gm1_s", "id1_a", "current_na"):
        if values[name] <= 0:
            raise PredictionError(f"{where} has {name} = {values[name]:g}, not above zero")
    return {GM.key: values["gm1_s"], GM_ID.key: values["gm1_s"] / values["id1_a"],
            GAIN.key: values["gain_db"], CURRENT.key: values["current_na"]}


def compare(corners: list[Corner], sizes: dict, results: dict[str, dict[str, float]]) \
        -> list[Line]:
    """One line for each corner of the limits file and each quantity; a corner with no
    prediction or no result is an error."""
    if not corners:
        raise PredictionError("no corners to compare")
    lines = []
    for corner in corners:
        expected = predicted(sizes, corner)
        if corner.name not in results:
            raise PredictionError(f"no simulation result at {corner.name}")
        simulated = measured(corner.name, results[corner.name])
        lines += [Line(corner.name, quantity, expected[quantity.key], simulated[quantity.key])
                  for quantity in QUANTITIES]
    return lines


def worst(lines: list[Line], quantity: Quantity) -> Line:
    """The line of a quantity furthest off; the first listed wins a tie."""
    chosen = [line for line in lines if line.quantity == quantity]
    if not chosen:
        raise PredictionError(f"no {quantity.label} lines")
    return max(enumerate(chosen), key=lambda pair: (abs(pair[1].error), -pair[0]))[1]


def report(lines: list[Line]) -> tuple[list[str], bool]:
    text = [f"{'corner':8} {'figure':14} {'predicted':>10} {'simulated':>10} {'error':>10} "
            f"{'limit':>6}"]
    for line in lines:
        quantity = line.quantity
        text.append(f"{line.corner:8} {quantity.label + ' ' + quantity.unit:14} "
                    f"{line.predicted * quantity.scale:10.{quantity.digits}f} "
                    f"{line.simulated * quantity.scale:10.{quantity.digits}f} "
                    f"{quantity.error_text(line.error):>10} {quantity.limit_text():>6}"
                    f"{'' if line.passed else '  MISS'}")
    passed = True
    for quantity in QUANTITIES:
        line = worst(lines, quantity)
        passed &= line.passed
        figure = f"{quantity.label} {quantity.error_text(line.error)} at {line.corner}"
        text.append(f"worst {figure}, within {quantity.limit_text()}" if line.passed
                    else f"FAIL {figure}, over {quantity.limit_text()}")
    return text, passed


def read_predictions(path: Path | str) -> dict:
    try:
        data = load(Path(path))
    except SizesError as error:
        raise PredictionError(str(error)) from None
    netlist(data)
    return data


def check(sizes: dict, corners: list[Corner], options: str, runs: Path, workers: int) \
        -> tuple[list[str], bool]:
    """Simulates the sizes at every corner and holds the sizer's predictions against them."""
    for corner in corners:
        predicted(sizes, corner)
    results = {}
    jobs = ngspice.run_all(corners, lambda corner, folder: simulate(sizes, corner,
                                                                    folder / corner.name,
                                                                    options),
                           runs, workers)
    for corner, figures in jobs:
        results[corner.name] = figures
    return report(compare(corners, sizes, results))
