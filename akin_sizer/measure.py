import math
import os
import sys
from bisect import bisect_left, bisect_right
from collections.abc import Callable, Iterator
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

COLUMNS = ("time", "out", "in", "rst", "idet")
MINIMUM_ROWS = 3
SETTLE_S = 5e-6
# 10 fF mode settles after the release in up to 12.3 us on the extracted pixel, so its window
# starts at the reset row's 20 us limit, by which a pixel that meets that row has settled
SETTLE_LOW_S = 20e-6
WAIT_S = 60e-6
LINE_S = 20e-6
LONG_RESET_S = 200e-6
BAND_V = 2e-3
LEVEL_V = 50e-3
READOUT_COLUMNS = ("time", "col", "out_a", "out_b", "hold_a", "hold_b", "rselb_a", "rselb_b",
                   "sh", "vdd")
READ_MARGIN_S = 0.1e-6
SETTLED_S = 1e-6
SETTLED_V = 1e-3
WINDOW_V = 1.5
SWING_NONLINEARITY = 0.01
BISECTIONS = 50
ROUNDING = 1e-9
ELECTRON_C = 1.602176634e-19


class MeasureError(Exception):
    pass


class Trace(NamedTuple):
    time: list[float]
    out: list[float]
    detector: list[float]
    reset: list[float]
    current: list[float]


@dataclass(frozen=True)
class Mode:
    name: str
    file: str
    swing: str
    nonlinearity: str
    detector_move: str
    capacitance: str
    capacity: str
    settle_s: float


MODES = (Mode("high", "ramp_high.txt", "swing_v", "inl_pct", "vdet_move_mv", "capacitance_high_ff",
              "capacity_hi_ke", SETTLE_S),
         Mode("low", "ramp_low.txt", "swing_low_v", "inl_low_pct", "vdet_move_low_mv",
              "capacitance_low_ff", "capacity_lo_ke", SETTLE_LOW_S))


# wrdata files

def read_wrdata(path: Path) -> Trace:
    """An ngspice wrdata file of time, out, in, rst and idet."""
    return Trace(*read_columns(path, COLUMNS))


def read_columns(path: Path, columns: tuple[str, ...], minimum: int = MINIMUM_ROWS) \
        -> list[list[float]]:
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, the
    scale (time or frequency) first and rising."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise MeasureError(f"{path}: cannot read: {reason}") from None
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) != len(columns):
        raise MeasureError(f"{path} line 1: {len(names)} vector names where "
                           f"{len(columns)} were written ({', '.join(columns)})")
    if names[0].lower() != columns[0]:
        raise MeasureError(f"{path} line 1: the first vector is {names[0]!r}, not {columns[0]}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise MeasureError(f"{path} line {number}: {len(words)} fields where the header "
                               f"names {len(columns)}")
        row = []
        for word in words:
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {word!r} is not finite")
            row.append(value)
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path} line {number}: {columns[0]} {row[0]:g} does not follow "
                               f"{rows[-1][0]:g}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no rows after the vector names")
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {minimum}")
    return [list(column) for column in zip(*rows)]


# samples

def interpolate(time: list[float], values: list[float], at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the data, {time[0]:g} s to {time[-1]:g} s")
    index = min(max(bisect_right(time, at), 1), len(time) - 1)
    before, after = time[index - 1], time[index]
    share = (at - before) / (after - before)
    return values[index - 1] + (values[index] - values[index - 1]) * share


def first_after(time: list[float], start: float) -> int:
    """Index of the first sample after start."""
    index = bisect_right(time, start)

    # t0 is a sum of times and can land a rounding error short of a sample. That sample is t0
    # itself, and a second point beside it would weigh double in the fits.
    if index < len(time) and math.isclose(time[index], start, rel_tol=ROUNDING):
        index += 1
    return index


def clip_columns(time: list[float], columns, start: float, end: float) -> list[list[float]]:
    """Each column's samples strictly between start and end, with both ends interpolated."""
    first = first_after(time, start)
    last = bisect_left(time, end)
    if last > first and math.isclose(time[last - 1], end, rel_tol=ROUNDING):
        last -= 1
    return [[interpolate(time, column, start)] + column[first:last]
            + [interpolate(time, column, end)] for column in columns]


def clip(trace: Trace, start: float, end: float) -> Trace:
    """The trace strictly between start and end, with both ends interpolated."""
    return Trace(*clip_columns(trace.time, trace, start, end))


def slope(time: list[float], values: list[float]) -> float:
    """Least-squares slope of values against time."""
    mean_time = math.fsum(time) / len(time)
    mean_value = math.fsum(values) / len(values)
    covariance = math.fsum((moment - mean_time) * (value - mean_value)
                           for moment, value in zip(time, values))
    variance = math.fsum((moment - mean_time) ** 2 for moment in time)
    return covariance / variance


def mean(time: list[float], values: list[float]) -> float:
    """Time average by the trapezoid rule, so ngspice's uneven steps carry no weight."""
    area = math.fsum((values[index - 1] + values[index]) / 2 * (time[index] - time[index - 1])
                     for index in range(1, len(time)))
    return area / (time[-1] - time[0])


# release and window

def edge(time: list[float], reset: list[float], rising: bool, name: str = "rst") -> float:
    """The last crossing of a control (rst unless named) through half its peak, rising or
    falling."""
    peak = max(reset)
    if peak <= 0:
        raise MeasureError(f"{name} never rises above 0 V")
    level = peak / 2
    for index in range(len(time) - 1, 0, -1):
        before, after = reset[index - 1], reset[index]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index - 1] + (before - level) / (before - after) \
                * (time[index] - time[index - 1])
    sense = "rises" if rising else "falls"
    raise MeasureError(f"{name} never {sense} through {level:g} V, half its peak")


def release(time: list[float], reset: list[float]) -> float:
    """The last falling crossing of rst through half its peak."""
    return edge(time, reset, rising=False)


def start_time(trace: Trace, settle: float = SETTLE_S) -> float:
    """t0, the settling time after the release."""
    start = release(trace.time, trace.reset) + settle
    if start > trace.time[-1]:
        raise MeasureError(f"t0 at {start * 1e6:g} us is past the data's end at "
                           f"{trace.time[-1] * 1e6:g} us")
    return start


def window_end(time: list[float], out: list[float], start: float) -> float:
    """The first time out has risen 1.5 V from its level at start."""
    level = interpolate(time, out, start)
    target = level + WINDOW_V
    first = first_after(time, start)
    previous_time, previous_out = start, level
    for moment, value in zip(time[first:], out[first:]):
        if value >= target:
            return previous_time + (target - previous_out) / (value - previous_out) \
                * (moment - previous_time)
        previous_time, previous_out = moment, value
    rise = max(out[first:], default=level) - level
    raise MeasureError(f"out moves {rise:.2f} V after t0, short of the {WINDOW_V:g} V window")


def nonlinearity_pct(window: Trace) -> float:
    """Largest distance of out from the line through the window's ends, in percent of 1.5 V."""
    start, level = window.time[0], window.out[0]
    chord = (window.out[-1] - level) / (window.time[-1] - start)
    worst = max(abs(value - level - chord * (moment - start))
                for moment, value in zip(window.time, window.out))
    return 100 * worst / WINDOW_V


def capacitance(window: Trace) -> float:
    """Mean detector current over the least-squares ramp rate, in farads."""
    current = mean(window.time, window.current)
    rate = slope(window.time, window.out)
    if current <= 0:
        raise MeasureError(f"idet averages {current:g} A over the window, not above zero")
    if rate <= 0:
        raise MeasureError(f"out falls at {rate:g} V/s over the window")
    return current / rate


# swing

def crossing(nonlinearity: Callable[[float, float], float], left: float, right: float,
             bottom: float, top: float) -> float:
    """The highest point of the segment from (left, bottom) to (right, top) whose nonlinearity
    stays within 1 %, by bisection from the left end, which must be within."""
    low, high = left, right
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if nonlinearity(middle, bottom + (top - bottom) * (middle - left) / (right - left)) \
                <= SWING_NONLINEARITY:
            low = middle
        else:
            high = middle
    return bottom + (top - bottom) * (low - left) / (right - left)


def swing(time: list[float], out: list[float], start: float) -> float:
    """The largest rise of out from start whose own end-point nonlinearity stays within 1 %,
    or zero when out never rises."""
    level = interpolate(time, out, start)
    first = first_after(time, start)
    elapsed = [0.0] + [moment - start for moment in time[first:]]
    rise = [0.0] + [value - level for value in out[first:]]

    best = 0.0
    inside = True
    for index in range(1, len(elapsed)):
        def nonlinearity(x: float, y: float) -> float:
            if y <= 0:
                return math.inf
            chord = y / x
            return max(abs(value - chord * moment)
                       for moment, value in zip(elapsed[:index], rise[:index])) / y

        x, y = elapsed[index], rise[index]
        if nonlinearity(x, y) <= SWING_NONLINEARITY:
            best = max(best, y)
            inside = True
            continue

        # crossing between samples
        if inside and y > rise[index - 1]:
            best = max(best, crossing(nonlinearity, elapsed[index - 1], x, rise[index - 1], y))
        inside = False
    return best


# settling

def settled(time: list[float], out: list[float], start: float, end: float,
            level: Callable[[float], float]) -> float:
    """Seconds from start until out stays within 2 mV of level(t) up to end, with the last
    entry interpolated; out must stay inside over the last 20 us."""
    moments, values = clip_columns(time, [time, out], start, end)
    excess = [abs(value - level(moment)) - BAND_V for moment, value in zip(moments, values)]
    outside = max((index for index, value in enumerate(excess) if value > 0), default=None)
    if outside is None:
        return 0.0
    if outside == len(excess) - 1 or moments[outside] > end - LINE_S:
        raise MeasureError(f"out is {1e3 * (excess[outside] + BAND_V):.2f} mV from its level "
                           f"at {moments[outside] * 1e6:.3f} us, inside the last "
                           f"{LINE_S * 1e6:g} us before {end * 1e6:g} us: it never stays within "
                           f"{BAND_V * 1e3:g} mV")
    before, after = excess[outside], excess[outside + 1]
    entry = moments[outside] + before / (before - after) * (moments[outside + 1]
                                                             - moments[outside])
    return entry - start


def after_reset(trace: Trace) -> tuple[float, float, float]:
    """Settling after rst is asserted, to the level at the end of a long reset: seconds, the
    level and the time of the assertion."""
    start = edge(trace.time, trace.reset, rising=True)
    held = trace.time[-1] - start
    if held < LONG_RESET_S * (1 - ROUNDING):
        raise MeasureError(f"the reset is held {held * 1e6:.1f} us after {start * 1e6:.3f} us, "
                           f"short of {LONG_RESET_S * 1e6:g} us")
    level = trace.out[-1]
    return settled(trace.time, trace.out, start, trace.time[-1], lambda _: level), level, start


def after_release(trace: Trace) -> tuple[float, float]:
    """Settling after the last release, to the straight line fitted to out over the last 20 us
    of a 60 us wait: seconds, and the line's rise over those 20 us (the dark drift)."""
    start = release(trace.time, trace.reset)
    end = start + WAIT_S
    if end > trace.time[-1] * (1 + ROUNDING):
        raise MeasureError(f"the data end at {trace.time[-1] * 1e6:g} us, before the "
                           f"{WAIT_S * 1e6:g} us wait after the release at {start * 1e6:.3f} us")
    end = min(end, trace.time[-1])
    tail = clip(trace, end - LINE_S, end)
    rate = slope(tail.time, tail.out)
    middle = math.fsum(tail.time) / len(tail.time)
    centre = math.fsum(tail.out) / len(tail.out)
    return settled(trace.time, trace.out, start, end,
                   lambda moment: centre + rate * (moment - middle)), rate * LINE_S


# readout

def read_window(time: list[float], rselb: list[float], name: str) -> tuple[float, float]:
    """The last window in which rselb is asserted (low)."""
    start = edge(time, rselb, rising=False, name=name)
    end = edge(time, rselb, rising=True, name=name)
    if end <= start:
        raise MeasureError(f"{name} falls at {start * 1e6:.3f} us and does not rise again")
    return start, end


def reading(time: list[float], col: list[float], end: float, name: str) -> float:
    """col just before the read ends; it must have moved at most 1 mV over the microsecond
    before."""
    at = end - READ_MARGIN_S
    settle, = clip_columns(time, [col], at - SETTLED_S, at)
    moved = max(settle) - min(settle)
    if moved > SETTLED_V:
        raise MeasureError(f"col moves {moved * 1e3:.2f} mV in the last {SETTLED_S * 1e6:g} us of "
                           f"the read through {name} before {end * 1e6:.3f} us, more than "
                           f"{SETTLED_V * 1e3:g} mV: read before col has settled")
    return interpolate(time, col, at)


def readout(folder: Path) -> Iterator[tuple[str, float]]:
    """Figures of the readout bench: B, sampled at the top of the window, is read first, then A,
    sampled dark."""
    path = folder / "readout.txt"
    time, col, out_a, out_b, hold_a, hold_b, rselb_a, rselb_b, sh, supply = read_columns(
        path, READOUT_COLUMNS)
    try:
        opened = edge(time, sh, rising=False, name="sh")
        yield "out_low_v", interpolate(time, out_a, opened)
        yield "out_high_v", interpolate(time, out_b, opened)
        start_b, end_b = read_window(time, rselb_b, "rselb of B")
        start_a, end_a = read_window(time, rselb_a, "rselb of A")
        # B's rselb rises as A's falls, and the two crossings are interpolated from samples
        # that wrdata rounds to nine digits, so they may differ in the last place
        if not opened < start_b < end_b <= start_a + ROUNDING * end_a < end_a:
            raise MeasureError(f"the reads of B ({start_b * 1e6:.3f} us to {end_b * 1e6:.3f} us) "
                               f"and A ({start_a * 1e6:.3f} us to {end_a * 1e6:.3f} us) do not "
                               f"follow each other after sh opens at {opened * 1e6:.3f} us")
        # a hold far above the supply forward-biases MSP's diffusion on it and droops, so this
        # comes out before the readings, which refuse a drooping col
        reads = clip_columns(time, [hold_a, hold_b, supply], start_b, end_a)
        yield "hold_over_supply_mv", 1e3 * max(max(a, b) - vdd for a, b, vdd in zip(*reads))

        # each hold is taken where its column reading is, because the follower's gate follows
        # its source through CGS while the row is read
        high = reading(time, col, end_b, "B")
        yield "hold_high_v", interpolate(time, hold_b, end_b - READ_MARGIN_S)
        yield "col_high_v", high
        low = reading(time, col, end_a, "A")
        yield "hold_low_v", interpolate(time, hold_a, end_a - READ_MARGIN_S)
        yield "col_low_v", low
        yield "col_span_v", high - low
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# benches

def ramp_figures(trace: Trace, mode: Mode) -> Iterator[tuple[str, float]]:
    start = start_time(trace, mode.settle_s)
    swing_v = swing(trace.time, trace.out, start)
    yield mode.swing, swing_v

    window = clip(trace, start, window_end(trace.time, trace.out, start))
    yield mode.nonlinearity, nonlinearity_pct(window)
    yield mode.detector_move, 1e3 * (max(window.detector) - min(window.detector))

    farads = capacitance(window)
    yield mode.capacitance, 1e15 * farads
    yield mode.capacity, farads * swing_v / ELECTRON_C / 1e3


def ramp(folder: Path) -> Iterator[tuple[str, float]]:
    """Figures of the ramp bench, high gain mode first. Each comes out as soon as it is known,
    so a swing is still reported when the window cannot be formed."""
    for mode in MODES:
        path = folder / mode.file
        trace = read_wrdata(path)
        try:
            yield from ramp_figures(trace, mode)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None


def case(folder: Path, name: str, measure: Callable[[Trace], object]):
    path = folder / f"reset_{name}.txt"
    try:
        trace = read_wrdata(path)
    except MeasureError as error:
        raise MeasureError(f"case {name.upper()}: {error}") from None
    try:
        return measure(trace)
    except MeasureError as error:
        raise MeasureError(f"case {name.upper()} ({path}): {error}") from None


def reset(folder: Path) -> Iterator[tuple[str, float]]:
    """Figures of the reset bench: A asserts the reset on a 1.5 V ramp, B releases it in the
    dark, C asserts it after an overexposure with the current on, and D releases C's reset."""
    times = {}
    times["settle_a_us"], level, _ = case(folder, "a", after_reset)
    yield "reset_level_v", level
    yield "settle_a_us", 1e6 * times["settle_a_us"]
    times["settle_b_us"], drift = case(folder, "b", after_release)
    yield "settle_b_us", 1e6 * times["settle_b_us"]
    yield "drift_b_mv", 1e3 * drift
    times["settle_c_us"], bright, _ = case(folder, "c", after_reset)
    yield "bright_level_mv", 1e3 * (bright - level)
    if abs(bright - level) > LEVEL_V:
        raise MeasureError(f"case C ({folder / 'reset_c.txt'}): the reset holds out at "
                           f"{bright:.4f} V with the "
                           f"overexposure on, {1e3 * (bright - level):+.1f} mV from case A's "
                           f"{level:.4f} V, past {LEVEL_V * 1e3:g} mV: the pixel does not reset")
    yield "settle_c_us", 1e6 * times["settle_c_us"]
    times["settle_c_release_us"], drift = case(folder, "d", after_release)
    yield "settle_c_release_us", 1e6 * times["settle_c_release_us"]
    yield "drift_c_release_mv", 1e3 * drift
    yield "settle_us", 1e6 * max(times.values())


# noise

NOISE_BAND_HZ = (1e2, 1e8)
NOISE_PROBE_HZ = 1e3
NOISE_POINTS_PER_DECADE = 20
NOISE_COLUMNS = ("frequency", "onoise_spectrum")
FEEDBACK_COLUMNS = ("frequency", "transimpedance")


def band_power(path: Path) -> float:
    """Output noise power (V^2) over the band, by the trapezoid rule on the density, which the
    deck writes in V^2/Hz."""
    frequency, density = read_columns(path, NOISE_COLUMNS, minimum=2)
    low, high = NOISE_BAND_HZ
    if not math.isclose(frequency[0], low, rel_tol=ROUNDING):
        raise MeasureError(f"{path}: the table starts at {frequency[0]:g} Hz, not at the band's "
                           f"lower edge of {low:g} Hz")
    if not math.isclose(frequency[-1], high, rel_tol=ROUNDING):
        raise MeasureError(f"{path}: the table ends at {frequency[-1]:g} Hz, not at the band's "
                           f"upper edge of {high:g} Hz")

    widest = max(after / before for before, after in zip(frequency, frequency[1:]))
    if widest > 10 ** (1 / NOISE_POINTS_PER_DECADE) * (1 + ROUNDING):
        raise MeasureError(f"{path}: a step of {widest:.4g} times the frequency, coarser than "
                           f"{NOISE_POINTS_PER_DECADE} points per decade")

    # a fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, and a density below zero
    # means such a device outweighs the rest
    for hertz, value in zip(frequency, density):
        if value < 0:
            raise MeasureError(f"{path}: the density is {value:g} V^2/Hz at {hertz:g} Hz, "
                               f"below zero")

    return math.fsum((density[index - 1] + density[index]) / 2
                     * (frequency[index] - frequency[index - 1])
                     for index in range(1, len(frequency)))


def feedback_capacitance(path: Path) -> float:
    """The feedback capacitance (F) from the transimpedance |v(out)| / I read at the probe
    frequency, 1 / (2 pi f |Z|)."""
    frequencies, transimpedances = read_columns(path, FEEDBACK_COLUMNS, minimum=1)
    if len(frequencies) != 1:
        raise MeasureError(f"{path}: {len(frequencies)} rows where the AC run writes one")
    frequency, transimpedance = frequencies[0], transimpedances[0]
    if not math.isclose(frequency, NOISE_PROBE_HZ, rel_tol=ROUNDING):
        raise MeasureError(f"{path}: read at {frequency:g} Hz, not at {NOISE_PROBE_HZ:g} Hz")
    if transimpedance <= 0:
        raise MeasureError(f"{path}: the transimpedance is {transimpedance:g} ohm, not above "
                           f"zero")
    return 1 / (2 * math.pi * frequency * transimpedance)


def noise(folder: Path) -> Iterator[tuple[str, float]]:
    """Figures of the noise bench: the output rms over the band, the feedback capacitance and
    their product in electrons."""
    volts = math.sqrt(band_power(folder / "noise_out.txt"))
    yield "noise_v", volts
    farads = feedback_capacitance(folder / "noise_feedback.txt")
    yield "feedback_ff", 1e15 * farads
    yield "noise_e", volts * farads / ELECTRON_C


BENCHES = {"ramp": ramp, "reset": reset, "readout": readout, "noise": noise}


def signoff_folder() -> Path:
    """The run folder that the sign-off names for a post script."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    known = ", ".join(BENCHES)
    if len(arguments) != 1:
        print(f"measure: name exactly one bench ({known})", file=sys.stderr)
        return 2
    bench = arguments[0]
    if bench not in BENCHES:
        print(f"measure: unknown bench {bench!r} ({known})", file=sys.stderr)
        return 2

    try:
        for name, value in BENCHES[bench](signoff_folder()):
            print(f"{name} = {value:.6g}", flush=True)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
