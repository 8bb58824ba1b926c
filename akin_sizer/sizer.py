import functools
import hashlib
import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import physics
from .corners import Corner, load_toml, read_corners
from .ngspice import kit_root
from .sizes import MODELS, NFET, PFET, SIZES, Device
from .tables import LENGTHS, Point, Slope, Table, load_tables, read_eta, table_path

DEVICES = MODELS
INTENT = Path("design/pixel.toml")
OUTPUT = SIZES

# Every finger stays inside the model bin that holds the tables' 2 um width, so that the tables
# describe it; a wider device is split into fingers.
GRID_UM = 0.005
MIN_WIDTH_UM = 1.0
FINGER_LIMIT_UM = 3.0
MAX_WIDTH_UM = 100.0
LONG_UM = max(LENGTHS)
HEADROOM_VT = 4.0

# M1's gm/ID in the tables must lie this close to 1/(eta VT), as the weak-inversion check holds it
LAW_TOLERANCE = 0.05

# A cascode sits at the highest density where its gm/ID keeps this share of 1/(eta VT), near the
# top of weak inversion, so that its width stays small and its drain needs only a few VT.
CASCODE_INVERSION = 0.8

# bias network candidates
BRANCH_UNITS = (1, 2, 4, 8, 16, 32)
BIAS_WIDTHS_UM = (1.0, 1.5, 2.0, 2.5)
MAX_DIODE_UNITS = 64

# the table's VDS and VSB ranges; a device pushed outside them is read at the nearest edge
TABLE_VDS = (0.1, 3.3)
TABLE_VSB = (0.0, 0.8)


class SizerError(Exception):
    pass


# design intent

@dataclass(frozen=True)
class Intent:
    current_na: float
    reference_na: float
    mirror_ratio: int
    gain_db: float
    margin_db: float
    swing_v: float
    margin_pct: float
    load_ff: float
    detector_ff: float
    feedback_low_ff: float
    feedback_high_ff: float
    settle_us: float
    settle_mv: float
    settle_factor: float
    bright_na: float
    clamp_v: float
    sigma_mv: float

    @property
    def settle_ff(self) -> float:
        """Capacitance that the reset settles, before M1's own gate; MR shorts CF1."""
        return self.detector_ff + self.load_ff

    def reset_start(self, gate: float, vdd: float) -> float:
        """Where MR joins in and out after an overexposure: in (detector and M1's gate, gate in
        farads) at the clamp, out at the rail."""
        held = self.detector_ff * 1e-15 + gate
        load = self.load_ff * 1e-15
        return (held * self.clamp_v + load * vdd) / (held + load)


MAY_BE_ZERO = {"margin_db", "margin_pct", "bright_na"}
NOT_ABOVE_ZERO = {"clamp_v"}


def read_intent(path: Path | str, corners: list[Corner]) -> Intent:
    path = Path(path)
    values = load_toml(path, SizerError, "design intent")
    names = [field.name for field in fields(Intent)]

    unknown = sorted(set(values) - set(names))
    if unknown:
        raise SizerError(f"{path}: unknown key {unknown[0]}")
    for name in names:
        if name not in values:
            raise SizerError(f"{path}: {name} is missing")
        value = values[name]
        if name == "mirror_ratio":
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizerError(f"{path}: mirror_ratio = {value!r} is not a whole number of "
                                 f"units")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizerError(f"{path}: {name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise SizerError(f"{path}: {name} = {value!r} is not finite")
        if name in NOT_ABOVE_ZERO:
            if value > 0:
                raise SizerError(f"{path}: {name} = {value!r} is above 0 V")
        elif value < 0 or (value == 0 and name not in MAY_BE_ZERO):
            raise SizerError(f"{path}: {name} = {value!r} must be positive")

    intent = Intent(**{name: values[name] for name in names})
    if intent.settle_factor < 1:
        raise SizerError(f"{path}: settle_factor = {intent.settle_factor!r} is under 1")
    if intent.margin_db >= intent.gain_db:
        raise SizerError(f"{path}: margin_db = {intent.margin_db!r} is not under gain_db = "
                         f"{intent.gain_db!r}")
    supply = min(corner.vdd for corner in corners)
    if intent.swing_v >= supply:
        raise SizerError(f"{path}: swing_v = {intent.swing_v!r} V is not under the {supply:g} V "
                         f"supply")
    return intent


# kit mismatch

MISMATCH = re.compile(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def mismatch_coefficients(root: Path | None = None) -> dict[str, float]:
    """Threshold mismatch per device in V um, sigma = A / sqrt(W L), from the kit's models."""
    continuous = (root or kit_root()) / "libs.tech" / "combined" / "continuous"
    try:
        values = dict(MISMATCH.findall((continuous / "models_global.spice").read_text()))
        models = (continuous / "models_fet.spice").read_text()
    except OSError as error:
        raise SizerError(f"cannot read the kit's mismatch: {error}") from None
    coefficients = {}
    for device in DEVICES:
        if device not in values:
            raise SizerError(f"{continuous / 'models_global.spice'} has no "
                             f"sw_mm_vth0_sky130_fd_pr__{device}")
        # the coefficient means V um only while the model divides it by sqrt(l*w*mult) in um
        law = (f"sw_mm_vth0_sky130_fd_pr__{device}*mismatch_factor*MC_MM_SWITCH*"
               f"AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
        if law not in models:
            raise SizerError(f"{continuous / 'models_fet.spice'} no longer scales "
                             f"sw_mm_vth0_sky130_fd_pr__{device} by 1/sqrt(l*w*mult)")
        coefficients[device] = float(values[device])
    return coefficients


# devices and sizes

def on_grid(width: float) -> float:
    """The width rounded up to the grid, in whole fingers of the tables' model bin."""
    width = max(width, MIN_WIDTH_UM)
    count = fingers(width)
    steps = math.ceil(width / count / GRID_UM - 1e-6)
    return round(count * steps * GRID_UM, 3)


def fingers(width: float) -> int:
    return int(width // FINGER_LIMIT_UM) + 1 if width >= FINGER_LIMIT_UM else 1


def device(name: str, model: str, width: float, length: float, units: int, drain: str,
           gate: str, source: str, body: str) -> Device:
    return Device(name, model, width, length, units, drain, gate, source, body, fingers(width))


@dataclass(frozen=True)
class Choice:
    """Everything the sizer chooses, from which a corner's operating point follows."""
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    diode: Device
    branch: Device
    cascode_n: Device
    sink: Device
    cascode_p: Device

    @property
    def amplifier(self) -> list[Device]:
        return [self.m1, self.m2, self.m3, self.m4]

    @property
    def bias(self) -> list[Device]:
        return [self.diode, self.branch, self.cascode_n, self.sink, self.cascode_p]


def amplifier_devices(l1: float, w1: float, w2: float, w3: float, w4: float,
                      ratio: int) -> tuple[Device, ...]:
    return (device("M1", NFET, w1, l1, 1, "n1", "in", "vss", "vss"),
            device("M2", NFET, w2, LONG_UM, 1, "out", "vbnc", "n1", "vss"),
            device("M3", PFET, w3, LONG_UM, 1, "out", "vbpc", "n2", "vdd"),
            device("M4", PFET, w4, LONG_UM, ratio, "n2", "vbp", "vdd", "vdd"))


def bias_devices(unit: Device, diodes: int, branch: int, nfet: tuple[float, float],
                 pfet: tuple[float, float]) -> tuple[Device, ...]:
    """Reference diode PA (vbp), branch PM into diode NB (vbnc), NM mirrored into diode PB
    (vbpc). PA and PM are units of M4."""
    return (device("PA", PFET, unit.w_um, unit.l_um, diodes, "vbp", "vbp", "vdd", "vdd"),
            device("PM", PFET, unit.w_um, unit.l_um, branch, "vbnc", "vbp", "vdd", "vdd"),
            device("NB", NFET, nfet[0], nfet[1], 1, "vbnc", "vbnc", "vss", "vss"),
            device("NM", NFET, nfet[0], nfet[1], 1, "vbpc", "vbnc", "vss", "vss"),
            device("PB", PFET, pfet[0], pfet[1], 1, "vbpc", "vbpc", "vdd", "vdd"))


# operating point at one corner

def _clip(value: float, limits: tuple[float, float]) -> float:
    return min(max(value, limits[0]), limits[1])


def _rising_root(function, low: float, high: float, tolerance: float = 2e-5) -> float:
    """Root of a rising function by false position (Illinois), or the nearer end where it has
    none inside."""
    f_low, f_high = function(low), function(high)
    if f_low >= 0:
        return low
    if f_high <= 0:
        return high
    side = 0
    for _ in range(100):
        middle = high - f_high * (high - low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(f_middle) < tolerance / 10 or high - low < tolerance:
            return middle
        if f_middle > 0:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
    raise SizerError("an operating point does not converge")


@dataclass
class Stack:
    """The amplifier at one output level."""
    out_v: float
    in_v: float
    current_a: float
    n1_v: float
    n2_v: float
    m1: Point
    m2: Point
    m3: Point
    m4: Point


class Operating:
    """One choice at one corner, read from the tables."""

    def __init__(self, choice: Choice, corner: Corner, tables: dict[tuple[str, str], Table],
                 slopes: dict[tuple[str, str, float], Slope], reference_a: float):
        self.choice = choice
        self.corner = corner
        self.vdd = corner.vdd
        self.vt = physics.thermal_voltage(corner.temp_c)
        self.tables = {device: tables[(device, corner.name)] for device in DEVICES}
        self.slope = slopes[(NFET, corner.name, choice.m1.l_um)]
        self.eta1 = self.slope.eta
        self.reference_a = reference_a
        self.headroom_v = HEADROOM_VT * self.vt

        self.vbp_drop = self.diode(choice.diode, reference_a)
        branch = reference_a * choice.branch.units / choice.diode.units
        for _ in range(2):
            self.vbnc = self.diode(choice.cascode_n, branch)
            branch = choice.branch.width_um * self.density(choice.branch, self.vbp_drop,
                                                           self.vdd - self.vbnc)
        self.branch_a = branch

    @functools.cached_property
    def _upper_bias(self) -> tuple[float, float]:
        """PB's diode drop and current; NM mirrors NB's current at its own drain voltage."""
        choice = self.choice
        sink = self.branch_a
        for _ in range(2):
            drop = self.diode(choice.cascode_p, sink)
            sink = self.branch_a * (self.density(choice.sink, self.vbnc, self.vdd - drop)
                                    / self.density(choice.cascode_n, self.vbnc, self.vbnc))
        return self.diode(choice.cascode_p, sink), sink

    @property
    def vbpc_drop(self) -> float:
        return self._upper_bias[0]

    @property
    def sink_a(self) -> float:
        return self._upper_bias[1]

    def point(self, device: Device, current: float, vds: float, vsb: float = 0.0) -> Point:
        return self.tables[device.model].at_density(
            device.l_um, current / device.width_um, _clip(vds, TABLE_VDS),
            _clip(vsb, TABLE_VSB))

    def density(self, device: Device, vgs: float, vds: float) -> float:
        return self.tables[device.model].at_vgs(device.l_um, vgs, _clip(vds, TABLE_VDS)).id_w

    def diode(self, device: Device, current: float) -> float:
        return self.tables[device.model].diode(device.l_um, current / device.width_um).vgs_v

    def source_current(self, drop: float) -> float:
        return self.choice.m4.width_um * self.density(self.choice.m4, self.vbp_drop, drop)

    def upper(self, out: float) -> float:
        """M4's source-drain voltage with the output at out."""
        m3 = self.choice.m3

        def error(drop: float) -> float:
            current = self.source_current(drop)
            return drop + self.point(m3, current, self.vdd - drop - out, drop).vgs_v \
                - self.vbpc_drop

        return _rising_root(error, 0.0, self.vbpc_drop)

    def lower(self, out: float, current: float) -> float:
        """The voltage on n1 with the output at out."""
        m2 = self.choice.m2
        return _rising_root(lambda n1: n1 + self.point(m2, current, out - n1, n1).vgs_v
                            - self.vbnc, 0.0, self.vbnc)

    def stack(self, out: float) -> Stack:
        choice = self.choice
        drop = self.upper(out)
        current = self.source_current(drop)
        n1 = self.lower(out, current)
        m1 = self.point(choice.m1, current, n1)
        m4 = self.tables[PFET].at_vgs(choice.m4.l_um, self.vbp_drop, _clip(drop, TABLE_VDS))
        return Stack(out, m1.vgs_v, current, n1, self.vdd - drop, m1,
                     self.point(choice.m2, current, out - n1, n1),
                     self.point(choice.m3, current, self.vdd - drop - out, drop), m4)

    def reset_level(self) -> Stack:
        """MR joins in and out, so the output settles at M1's own gate voltage."""
        level = 0.6
        for _ in range(30):
            stack = self.stack(level)
            if abs(stack.in_v - level) < 1e-5:
                return stack
            level = stack.in_v
        raise SizerError(f"the reset level at {self.corner.name} does not converge")

    def body_slope(self, device: Device, current: float, vds: float, vsb: float) -> float:
        """dVGS/dVSB at a fixed current, which is gmb/gm."""
        low, high = _clip(vsb - 0.02, TABLE_VSB), _clip(vsb + 0.02, TABLE_VSB)
        return ((self.point(device, current, vds, high).vgs_v
                 - self.point(device, current, vds, low).vgs_v) / (high - low))

    def gm1(self, stack: Stack) -> float:
        return physics.transconductance(stack.current_a, self.eta1, self.vt)

    def gain_db(self, stack: Stack) -> float:
        """gm1 times the NMOS and PMOS cascode output resistances in parallel."""
        choice, current = self.choice, stack.current_a
        drop = self.vdd - stack.n2_v
        gds1, gds2 = stack.m1.gds_id * current, stack.m2.gds_id * current
        gds3, gds4 = stack.m3.gds_id * current, stack.m4.gds_id * current
        gms2 = stack.m2.gm_id * current * (1 + self.body_slope(
            choice.m2, current, stack.out_v - stack.n1_v, stack.n1_v))
        gms3 = stack.m3.gm_id * current * (1 + self.body_slope(
            choice.m3, current, stack.n2_v - stack.out_v, drop))
        lower = 1 / gds1 + 1 / gds2 + gms2 / (gds1 * gds2)
        upper = 1 / gds3 + 1 / gds4 + gms3 / (gds3 * gds4)
        return 20 * math.log10(self.gm1(stack) * lower * upper / (lower + upper))

    def drain_sources(self, stack: Stack) -> dict[str, float]:
        return {"M1": stack.n1_v, "M2": stack.out_v - stack.n1_v,
                "M3": stack.n2_v - stack.out_v, "M4": self.vdd - stack.n2_v}


def settling_time(capacitance: float, current: float, eta: float, vt: float, step: float,
                  band: float, bright: float = 0.0) -> float:
    """Seconds for the reset node, in and out joined by MR, to come within band of its level
    from step volts above it (below, when step is negative).

    The node carries capacitance, the detector draws bright, and M1 carries the rest of the
    amplifier's current at the level, exponentially more or less as the node moves:
    C dx/dt = Is (1 - exp(x / (eta VT))), Is = current - bright. From below, M4 slews the node
    up until M1 takes over; from above, M1 pulls it down ever faster. A small step in either
    sense settles as one pole at C / gm.
    """
    if abs(step) <= band:
        return 0.0
    drawn = current - bright
    if drawn <= 0:
        raise SizerError(f"the detector's {bright * 1e9:.3g} nA takes all of the amplifier's "
                         f"{current * 1e9:.3g} nA, so no reset can hold in")
    slope = drawn / physics.transconductance(drawn, eta, vt)
    start, end = abs(step) / slope, band / slope
    if step < 0:
        # log(exp(z) - 1), written to stay finite for a large step
        span = start + math.log1p(-math.exp(-start)) - math.log(math.expm1(end))
    else:
        span = math.log(-math.expm1(-start)) - math.log(-math.expm1(-end))
    return capacitance * slope / drawn * span


def settling_current(capacitance: float, time: float, eta: float, vt: float, step: float,
                     band: float, bright: float = 0.0) -> float:
    """The current at which settling_time is exactly time."""
    return bright + settling_time(capacitance, 1.0, eta, vt, step, band) / time


def cascode_density(table: Table, slope: Slope, length: float) -> float:
    """Highest ID/W at which gm/ID keeps CASCODE_INVERSION of 1/(eta VT) (VDS 1.65 V, VSB 0)."""
    floor = CASCODE_INVERSION * physics.gm_over_id(slope.eta,
                                                   physics.thermal_voltage(table.temp_c))
    return table.density_at_gm_id(length, floor, 1.65)


# sizing

BENCH_OUT_V = 1.65


class Unmet(Exception):
    """A target that one length of M1 cannot meet; gain_db is set where the gain was reached."""

    def __init__(self, message: str, gain_db: float | None = None):
        super().__init__(message)
        self.gain_db = gain_db


@dataclass
class Result:
    intent: Intent
    choice: Choice
    current_a: float
    need_a: float
    need_corner: str
    predictions: dict[str, dict]
    sigma_mv: dict[str, float]
    misses: list[tuple[float, str]]


def _margin(op: Operating, level: float, swing: float, current: float, side: int) -> float:
    """Least drain-source voltage of the NMOS pair (side 0) or the PMOS pair (side 1) at both
    ends of the swing, in multiples of 4 VT."""
    least = math.inf
    for out in (level, level + swing):
        if side == 0:
            n1 = op.lower(out, current)
            least = min(least, n1, out - n1)
        else:
            drop = op.upper(out)
            least = min(least, drop, op.vdd - drop - out)
    return least / op.headroom_v


def choose_bias(amplifier: tuple[Device, ...], diodes: int, corners: list[Corner],
                tables: dict, slopes: dict, reference: float, current: float,
                levels: dict[str, float], swing: float) -> Choice:
    """Branch units and cascode diodes that leave the most headroom at the worst corner."""
    candidates = [(width, length) for length in LENGTHS for width in BIAS_WIDTHS_UM]
    best: tuple[float, Choice] | None = None
    for units in BRANCH_UNITS:
        def margin(nfet, pfet, side):
            choice = Choice(*amplifier, *bias_devices(amplifier[3], diodes, units, nfet, pfet))
            worst = math.inf
            for corner in corners:
                op = Operating(choice, corner, tables, slopes, reference)
                worst = min(worst, _margin(op, levels[corner.name], swing, current, side))
            return worst, choice

        nfet = max(candidates, key=lambda size: (margin(size, candidates[0], 0)[0],
                                                 -size[0] * size[1]))
        pfet = max(candidates, key=lambda size: (margin(nfet, size, 1)[0], -size[0] * size[1]))
        lower, choice = margin(nfet, pfet, 0)
        upper = margin(nfet, pfet, 1)[0]
        score = min(lower, upper)
        if best is None or score > best[0] * 1.01:
            best = (score, choice)
    return best[1]


def _size_at(l1: float, intent: Intent, corners: list[Corner], tables: dict, slopes: dict,
             mismatch: dict[str, float]) -> Result:
    ratio = intent.mirror_ratio
    reference = intent.reference_na * 1e-9
    target = intent.settle_us * 1e-6 / intent.settle_factor
    band = intent.settle_mv * 1e-3
    bright = intent.bright_na * 1e-9
    sigma = intent.sigma_mv * 1e-3
    vt = {corner.name: physics.thermal_voltage(corner.temp_c) for corner in corners}
    fits = {corner.name: slopes[(NFET, corner.name, l1)] for corner in corners}

    levels = {corner.name: 0.6 for corner in corners}
    gates = {corner.name: 0.0 for corner in corners}
    source_gm_id = {corner.name: physics.gm_over_id(slopes[(PFET, corner.name, LONG_UM)].eta,
                                                    vt[corner.name]) for corner in corners}
    # share of the nominal current that M4 draws at each corner, from its own drain voltage
    drawn = {corner.name: 1.0 for corner in corners}
    previous = None
    for _ in range(8):
        needs = {corner.name: settling_current(
            intent.settle_ff * 1e-15 + gates[corner.name], target, fits[corner.name].eta,
            vt[corner.name], intent.reset_start(gates[corner.name], corner.vdd)
            - levels[corner.name], band, bright) / drawn[corner.name] for corner in corners}
        need_corner = extreme(needs, greatest=True)
        need = needs[need_corner]
        diodes = math.floor(reference / need * (1 + 1e-9))
        if diodes < 1:
            raise Unmet(f"reference_na {intent.reference_na:g} nA is under the {need * 1e9:.2f} "
                        f"nA that the reset needs at {need_corner}")
        if diodes > MAX_DIODE_UNITS:
            raise Unmet(f"reference_na {intent.reference_na:g} nA needs {diodes} diode units "
                        f"of {need * 1e9:.2f} nA, more than {MAX_DIODE_UNITS}")
        current = ratio * reference / diodes
        if current > intent.current_na * 1e-9 * (1 + 1e-9):
            raise Unmet(f"current {current * 1e9:.2f} nA ({ratio} x {reference / diodes * 1e9:.2f}"
                        f" nA) is over current_na {intent.current_na:g} nA; the reset needs "
                        f"{need * 1e9:.2f} nA at {need_corner}")

        w2, w3 = (on_grid(max(current / cascode_density(
            tables[(device, corner.name)], slopes[(device, corner.name, LONG_UM)], LONG_UM)
            for corner in corners)) for device in DEVICES)

        # M1 stays under the top of every corner's weak-inversion band
        narrowest = max(current * drawn[name] / fit.id_w_high for name, fit in fits.items())
        c1 = mismatch[NFET]
        c4 = mismatch[PFET] * max(fits[name].eta * vt[name] * source_gm_id[name]
                                  for name in fits)
        w1 = on_grid(max(c1 * (c1 + c4) / sigma ** 2 / l1, narrowest))
        left = sigma ** 2 - c1 ** 2 / (w1 * l1)
        if left <= 0:
            raise Unmet(f"detector-bias sigma {1e3 * c1 / math.sqrt(w1 * l1):.2f} mV from M1 "
                        f"alone at L = {l1:g} um, W = {w1:g} um; the target is "
                        f"{intent.sigma_mv:g} mV")
        w4 = on_grid(c4 ** 2 / left / LONG_UM / ratio)
        if max(w1, w2, w3, w4) > MAX_WIDTH_UM:
            raise Unmet(f"a width over {MAX_WIDTH_UM:g} um at L = {l1:g} um")
        amplifier = amplifier_devices(l1, w1, w2, w3, w4, ratio)

        if previous is not None and previous[0] == (diodes, amplifier):
            choice = previous[1]
        else:
            choice = choose_bias(amplifier, diodes, corners, tables, slopes, reference, current,
                                 levels, intent.swing_v)
        ops = {corner.name: Operating(choice, corner, tables, slopes, reference)
               for corner in corners}
        resets = {name: op.reset_level() for name, op in ops.items()}
        moved = max(abs(resets[name].out_v - levels[name]) for name in levels)
        levels = {name: stack.out_v for name, stack in resets.items()}
        gates = {name: stack.m1.cgg_w * w1 for name, stack in resets.items()}
        benches = {name: op.stack(BENCH_OUT_V) for name, op in ops.items()}
        source_gm_id = {name: stack.m4.gm_id for name, stack in benches.items()}
        drawn = {name: stack.current_a / current for name, stack in benches.items()}
        if previous is not None and previous[0] == (diodes, amplifier) and moved < 1e-4:
            break
        previous = ((diodes, amplifier), choice)
    else:
        raise Unmet(f"the sizes at L = {l1:g} um do not settle between iterations")

    return _judge(l1, intent, choice, corners, ops, mismatch, current, need, need_corner)


def _judge(l1: float, intent: Intent, choice: Choice, corners: list[Corner],
           ops: dict[str, Operating], mismatch: dict[str, float], current: float, need: float,
           need_corner: str) -> Result:
    predictions = {}
    sigma_terms = {"m1": 0.0, "m4": 0.0, "bias": 0.0}
    for corner in corners:
        op = ops[corner.name]
        reset = op.reset_level()
        top = op.stack(reset.out_v + intent.swing_v)
        bench = op.stack(BENCH_OUT_V)
        gain = op.gain_db(bench)
        gate = reset.m1.cgg_w * choice.m1.width_um
        settle = settling_time(intent.settle_ff * 1e-15 + gate, reset.current_a, op.eta1, op.vt,
                               intent.reset_start(gate, corner.vdd) - reset.out_v,
                               intent.settle_mv * 1e-3,
                               intent.bright_na * 1e-9)

        for label, stack in (("reset level", reset), ("top of the swing", top)):
            for name, voltage in op.drain_sources(stack).items():
                if voltage < op.headroom_v:
                    raise Unmet(f"headroom: {name} keeps {voltage:.3f} V at {corner.name} with "
                                f"out at the {label} ({stack.out_v:.3f} V), under 4 VT = "
                                f"{op.headroom_v:.3f} V; M1 at L = {l1:g} um")
        law = physics.gm_over_id(op.eta1, op.vt)
        if abs(bench.m1.gm_id / law - 1) > LAW_TOLERANCE:
            raise Unmet(f"M1's gm/ID at L = {l1:g} um is {100 * (bench.m1.gm_id / law - 1):+.1f} % "
                        f"off 1/(eta VT) at {corner.name}, where the law holds to "
                        f"{100 * LAW_TOLERANCE:g} %")

        # mismatch referred to in: M4's and the reference diode's current error through M1
        through = op.eta1 * op.vt * bench.m4.gm_id
        terms = {"m1": mismatch[NFET] / math.sqrt(choice.m1.width_um * choice.m1.l_um),
                 "m4": through * mismatch[PFET] / math.sqrt(choice.m4.width_um
                                                             * choice.m4.l_um),
                 "bias": through * mismatch[PFET] / math.sqrt(choice.diode.width_um
                                                               * choice.diode.l_um)}
        for key, value in terms.items():
            sigma_terms[key] = max(sigma_terms[key], 1e3 * value)

        predictions[corner.name] = {
            "gm1_s": op.gm1(bench),
            "gm_id1_per_v": physics.gm_over_id(op.eta1, op.vt),
            "eta1": op.eta1,
            "gain_db": gain,
            "current_na": bench.current_a * 1e9,
            "reset_v": reset.out_v,
            "out_max_v": top.n2_v - op.headroom_v,
            "settle_us": settle * 1e6,
            "reset_start_v": intent.reset_start(gate, corner.vdd),
            "in_v": bench.in_v,
            "vbp_v": corner.vdd - op.vbp_drop,
            "vbpc_v": corner.vdd - op.vbpc_drop,
            "vbnc_v": op.vbnc,
            "n1_v": bench.n1_v,
            "n2_v": bench.n2_v,
            "branch_na": op.branch_a * 1e9,
            "sink_na": op.sink_a * 1e9,
            "headroom_v": op.headroom_v,
            "drain_source_reset_v": op.drain_sources(reset),
            "drain_source_top_v": op.drain_sources(top),
        }

    sigma_terms["m1_m4"] = math.hypot(sigma_terms["m1"], sigma_terms["m4"])
    if sigma_terms["m1_m4"] > intent.sigma_mv * (1 + 1e-9):
        raise Unmet(f"detector-bias sigma {sigma_terms['m1_m4']:.2f} mV with M1 at "
                    f"L = {l1:g} um; the target is {intent.sigma_mv:g} mV")
    target = intent.settle_us / intent.settle_factor
    slowest = extreme(figure(predictions, "settle_us"), greatest=True)
    if predictions[slowest]["settle_us"] > target * (1 + 1e-9):
        raise Unmet(f"reset settling {predictions[slowest]['settle_us']:.2f} us at {slowest}; "
                    f"the target is {target:g} us")
    drawn = extreme(figure(predictions, "current_na"), greatest=True)
    if predictions[drawn]["current_na"] > intent.current_na * (1 + 1e-9):
        raise Unmet(f"current {predictions[drawn]['current_na']:.2f} nA at {drawn}; current_na "
                    f"is {intent.current_na:g} nA")
    worst = extreme(figure(predictions, "gain_db"), greatest=False)
    if predictions[worst]["gain_db"] < intent.gain_db:
        raise Unmet(f"gain {predictions[worst]['gain_db']:.1f} dB at {worst} with M1 at "
                    f"{l1:g} um; the target is {intent.gain_db:g} dB",
                    predictions[worst]["gain_db"])
    return Result(intent, choice, current, need, need_corner, predictions, sigma_terms, [])


def extreme(values: dict[str, float], greatest: bool) -> str:
    """The corner with the greatest or least value; the first listed wins a tie."""
    names = list(values)
    sign = -1 if greatest else 1
    return min(names, key=lambda name: (sign * values[name], names.index(name)))


def figure(predictions: dict[str, dict], key: str) -> dict[str, float]:
    return {name: figures[key] for name, figures in predictions.items()}


def check_inputs(corners: list[Corner], slopes: dict) -> None:
    for device in DEVICES:
        for corner in corners:
            for length in LENGTHS:
                fit = slopes.get((device, corner.name, length))
                if fit is None:
                    raise SizerError(f"eta.csv has no {device} at {corner.name}, "
                                     f"L = {length:g} um")
                if not math.isclose(fit.temp_c, corner.temp_c):
                    raise SizerError(f"eta.csv has {device} at {corner.name} at "
                                     f"{fit.temp_c:g} C; the corner is at {corner.temp_c:g} C")


def size(intent: Intent, corners: list[Corner], tables: dict, slopes: dict,
         mismatch: dict[str, float]) -> Result:
    """M1's shortest table length that meets every target, with the rest sized around it."""
    check_inputs(corners, slopes)
    misses: list[tuple[float, Unmet]] = []
    for l1 in LENGTHS:
        try:
            result = _size_at(l1, intent, corners, tables, slopes, mismatch)
        except Unmet as miss:
            misses.append((l1, miss))
            continue
        result.misses = [(length, str(miss)) for length, miss in misses]
        return result
    reached = [(miss.gain_db, length, miss) for length, miss in misses if miss.gain_db is not None]
    best = max(reached)[2] if reached else misses[-1][1]
    raise SizerError(f"no length of M1 meets every target; best: {best}")


# output

def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _named(path: Path) -> str:
    """A kit file by its place under $PDK_ROOT, so the record holds on any machine."""
    root = kit_root().parent
    try:
        return "$PDK_ROOT/" + str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def write_sizes(result: Result, path: Path, intent_path: Path, inputs: list[Path],
                command: str) -> None:
    intent = result.intent
    data = {
        "generator": command,
        "inputs": {_named(source): digest(source) for source in inputs},
        "intent_file": _named(intent_path),
        "intent": asdict(intent),
        "current": {
            "amplifier_na": result.current_a * 1e9,
            "unit_na": result.current_a * 1e9 / intent.mirror_ratio,
            "need_na": result.need_a * 1e9,
            "need_corner": result.need_corner,
            "diode_units": result.choice.diode.units,
        },
        "amplifier": [asdict(device) for device in result.choice.amplifier],
        "bias": {"reference_na": intent.reference_na,
                 "devices": [asdict(device) for device in result.choice.bias]},
        "sigma_mv": result.sigma_mv,
        "corners": result.predictions,
        "shorter_m1": [{"l_um": length, "miss": miss} for length, miss in result.misses],
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def run(intent_path: Path, output: Path, tables_folder: Path, limits: Path,
        command: str) -> Result:
    corners = read_corners(limits)
    intent = read_intent(intent_path, corners)
    tables = load_tables(tables_folder, corners, DEVICES, limits)
    slopes = read_eta(tables_folder / "eta.csv")
    mismatch = mismatch_coefficients()
    result = size(intent, corners, tables, slopes, mismatch)
    inputs = [intent_path, limits, tables_folder / "eta.csv"]
    inputs += [table_path(tables_folder, device, corner.name)
               for device in DEVICES for corner in corners]
    inputs.append(kit_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice")
    write_sizes(result, output, intent_path, inputs, command)
    return result
