import math
import os
import re
import subprocess
import sys

import pytest

from akin_sizer import measure

NAMES = "time v(xhigh.out) v(xhigh.in) v(rst) i(vdet)"
T0 = 15e-6
HIGH = measure.MODES[0]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def ramp(rise, detector=lambda elapsed: 0.6, current=40e-9, end_us=120):
    """Rows a microsecond apart, rst falling through half its peak at 10 us so that t0 is at
    15 us, and out at 0.5 V plus rise(time after t0)."""
    rows = []
    for index in range(end_us + 1):
        moment = index * 1e-6
        elapsed = max(moment - T0, 0.0)
        reset = min(3.3, max(0.0, 3.3 * (11e-6 - moment) / 2e-6))
        rows.append((moment, 0.5 + rise(elapsed), detector(elapsed), reset, current))
    return rows


def text(rows, names=NAMES) -> str:
    """Rows as ngspice's wrdata writes them, each with a leading space."""
    return "\n".join([names] + [" " + "  ".join(f"{value:.10e}" for value in row)
                                for row in rows]) + "\n"


def write(path, rows):
    path.write_text(text(rows))
    return path


def figures(path, mode=HIGH) -> dict[str, float]:
    return dict(measure.ramp_figures(measure.read_wrdata(path), mode))


def swing(rows) -> float:
    columns = list(zip(*rows))
    return measure.swing(list(columns[0]), list(columns[1]), T0)


def straight(volts, microseconds):
    return lambda elapsed: volts * elapsed / (microseconds * 1e-6)


def bent(volts, microseconds, share):
    """Linear to volts, then on at share of the first slope."""
    def rise(elapsed):
        knee = microseconds * 1e-6
        if elapsed <= knee:
            return volts * elapsed / knee
        return volts + share * volts * (elapsed - knee) / knee
    return rise


# swing

@pytest.mark.parametrize("volts, share, tolerance", [(1.8, 0.0, 0.005), (1.4, 0.01, 0.01),
                                                     (1.4, 0.05, 0.01)])
def test_ramp_that_bends_swings_to_its_knee(volts, share, tolerance):
    assert swing(ramp(bent(volts, 61.3, share))) == pytest.approx(volts, abs=tolerance)


def test_swing_ends_between_samples_where_the_nonlinearity_reaches_1_percent():
    """Knee on a sample at 40 us after t0, then 5 % of the slope. The chord to a fraction u
    past the knee is 1 % off when 1 / (1 + 0.05 u) - 1 / (1 + u) = 0.01, whose small root
    is u = 0.010644, between the samples at 40 us and 41 us."""
    share = 0.05
    linear = 0.01 * (1 + share) - (1 - share)
    past = (-linear - math.sqrt(linear ** 2 - 4 * 0.01 * share * 0.01)) / (2 * 0.01 * share)
    assert 0 < past < 1 / 40
    assert swing(ramp(bent(1.4, 40, share))) == pytest.approx(1.4 * (1 + share * past),
                                                               abs=1e-9)


def test_falling_ramp_swings_at_or_below_zero():
    assert swing(ramp(straight(-1.6, 60))) <= 0


def test_straight_ramp_swings_to_the_end_of_the_data():
    assert swing(ramp(straight(2.1, 105))) == pytest.approx(2.1, abs=1e-6)


# window figures

@pytest.mark.parametrize("direction", [-1, 1], ids=["falls", "rises"])
def test_detector_move_is_its_span_either_way(tmp_path, direction):
    window = 1.5 / 1.8 * 61.3e-6
    rows = ramp(bent(1.8, 61.3, 0.0),
                detector=lambda elapsed: 0.6 + direction * 0.012 * elapsed / window)
    assert figures(write(tmp_path / "ramp_high.txt", rows))["vdet_move_mv"] \
        == pytest.approx(12, abs=1e-6)


@pytest.mark.parametrize("percent", [1.02, 0.98, -1.02, -0.98])
def test_bowed_window_gives_its_hand_nonlinearity(tmp_path, percent):
    """A half sine of height percent of 1.5 V on the window's line, its peak on a sample."""
    bow = percent / 100 * 1.5
    duration = 50e-6

    def rise(elapsed):
        share = elapsed / duration
        if share <= 1:
            return 1.5 * share + bow * math.sin(math.pi * share)
        return min(1.8, 1.5 * share)

    measured = figures(write(tmp_path / "ramp_high.txt", ramp(rise)))["inl_pct"]
    assert measured == pytest.approx(abs(percent), abs=1e-6)
    assert (measured > 1) == (abs(percent) > 1)


def test_nonlinearity_and_capacity_by_hand(tmp_path):
    rows = [(0, 0.5, 0.6, 3.3, 40e-9), (5e-6, 0.5, 0.6, 3.3, 40e-9),
            (9e-6, 0.5, 0.6, 3.3, 40e-9), (11e-6, 0.5, 0.6, 0.0, 40e-9),
            (15e-6, 0.5, 0.6, 0.0, 40e-9), (16e-6, 0.9, 0.6, 0.0, 44e-9),
            (17e-6, 1.312, 0.6, 0.0, 44e-9), (18e-6, 1.7, 0.6, 0.0, 44e-9),
            (19e-6, 2.1, 0.6, 0.0, 44e-9), (20e-6, 2.1, 0.6, 0.0, 44e-9),
            (21e-6, 2.1, 0.6, 0.0, 44e-9)]
    measured = figures(write(tmp_path / "ramp_high.txt", rows))

    # release at 10 us, window from 15 us to 18.75 us on a 0.4 V/us line, 17 us 12 mV above it
    assert measured["inl_pct"] == pytest.approx(100 * 0.012 / 1.5, rel=1e-9)

    # least squares over 15, 16, 17, 18 and 18.75 us, times about their mean of 16.95 us
    slope = 3.6206 / 9.05 * 1e6
    current = (42e-9 * 1 + 44e-9 * 2.75) / 3.75
    capacitance = current / slope
    assert measured["capacitance_high_ff"] == pytest.approx(108.6487, rel=1e-6)
    assert capacitance * 1e15 == pytest.approx(108.6487, rel=1e-6)

    # 1.6 V from 15 us to 19 us, 12 mV off at 17 us is 0.75 %, and out is flat after
    assert measured["swing_v"] == pytest.approx(1.6, rel=1e-9)
    assert measured["capacity_hi_ke"] == pytest.approx(capacitance * 1.6 / 1.602176634e-19 / 1e3,
                                                       rel=1e-6)
    assert measured["capacity_hi_ke"] == pytest.approx(1085.01, abs=0.01)


# release

def test_release_is_the_last_falling_edge_of_rst():
    time = [index * 1e-6 for index in range(61)]
    reset = [3.3 if index <= 9 or 21 <= index <= 29 else 0.0 for index in range(61)]
    trace = measure.Trace(time, [0.5] * 61, [0.6] * 61, reset, [40e-9] * 61)
    assert measure.release(time, reset) == pytest.approx(29.5e-6, rel=1e-12)
    assert measure.start_time(trace) == pytest.approx(34.5e-6, rel=1e-12)
    assert measure.start_time(trace, 20e-6) == pytest.approx(49.5e-6, rel=1e-12)


def test_10_fF_window_starts_20_us_after_the_release():
    settle = {mode.name: mode.settle_s for mode in measure.MODES}
    assert settle == {"high": 5e-6, "low": 20e-6}


@pytest.mark.parametrize("reset, message", [(0.0, "rst never rises above 0 V"),
                                            (3.3, "rst never falls through 1.65 V")])
def test_reset_that_never_releases_fails(reset, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.release([0.0, 1e-6, 2e-6], [reset] * 3)


def test_start_past_the_data_fails(tmp_path):
    path = write(tmp_path / "ramp_high.txt", ramp(straight(1.8, 60), end_us=14))
    with pytest.raises(measure.MeasureError, match="t0 at 15 us is past the data's end at 14 us"):
        figures(path)


# failures through main

def run(root, folder, bench="ramp"):
    return subprocess.run([sys.executable, "-m", "akin_sizer.measure", bench], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_ramp_short_of_the_window_reports_its_swing_and_fails(repo, tmp_path):
    write(tmp_path / "ramp_high.txt", ramp(bent(1.21, 40, 0.0)))
    write(tmp_path / "ramp_low.txt", ramp(bent(1.8, 61.3, 0.0)))
    result = run(repo, tmp_path)
    assert result.returncode == 1
    assert result.stdout == "swing_v = 1.21\n"
    assert result.stderr == (f"measure ramp: {tmp_path / 'ramp_high.txt'}: out moves 1.21 V "
                             f"after t0, short of the 1.5 V window\n")


GOOD = text(ramp(straight(1.8, 60)))
LINES = GOOD.splitlines()


@pytest.mark.parametrize("content, message", [
    ("", "empty file"),
    (NAMES + "\n", "no rows after the vector names"),
    ("\n".join(LINES[:-1] + [" ".join(LINES[-1].split()[:3])]),
     "line 122: 3 fields where the header names 5"),
    ("\n".join(LINES[:9] + [LINES[9].replace(LINES[9].split()[2], "0.6V")] + LINES[10:]),
     "line 10: '0.6V' is not a number"),
    ("\n".join(LINES[:9] + [LINES[9].replace(LINES[9].split()[1], "nan")] + LINES[10:]),
     "line 10: 'nan' is not finite"),
    ("\n".join(LINES[:4] + [LINES[3]] + LINES[5:]), "line 5: time 2e-06 does not follow 2e-06"),
    ("\n".join(LINES[:3]), "2 rows, fewer than 3"),
    (GOOD.replace(" i(vdet)", "", 1), "line 1: 4 vector names where 5 were written"),
    (GOOD.replace("time", "v(out)", 1), "line 1: the first vector is 'v(out)', not time"),
], ids=["empty", "header_only", "truncated", "garbled", "nan", "time_repeats", "two_rows",
        "four_names", "no_time"])
def test_broken_wrdata_fails_naming_the_file(tmp_path, monkeypatch, capsys, content, message):
    path = tmp_path / "ramp_high.txt"
    path.write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ramp"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"{path}" in error and message in error


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ramp_high.txt", ramp(straight(1.8, 60)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ramp"]) == 1
    output = capsys.readouterr()
    assert output.out.count(" = ") == 5
    assert output.err == (f"measure ramp: {tmp_path / 'ramp_low.txt'}: cannot read: "
                          f"No such file or directory\n")


def test_missing_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ramp"]) == 1
    assert capsys.readouterr().err == "measure ramp: SIGNOFF_DIR is not set\n"


@pytest.mark.parametrize("arguments, message", [
    ([], "name exactly one bench (ramp, reset, readout, noise)"),
    (["bogus"], "unknown bench 'bogus' (ramp, reset, readout, noise)"),
    (["ramp", "reset"], "name exactly one bench")])
def test_unknown_or_missing_bench_fails(arguments, message, capsys):
    assert measure.main(arguments) == 2
    assert message in capsys.readouterr().err


# the sign-off's own call

def test_ramp_prints_ten_figures_from_the_repo_root(repo, tmp_path):
    slope = 1.8 / 61.3e-6
    write(tmp_path / "ramp_high.txt", ramp(bent(1.8, 61.3, 0.0), current=110e-15 * slope))
    # the 10 fF window starts 15 us after the 110 fF one, and so does its rise
    late = measure.MODES[1].settle_s - HIGH.settle_s
    write(tmp_path / "ramp_low.txt", ramp(lambda elapsed: bent(1.8, 61.3, 0.0)(
        max(elapsed - late, 0.0)), current=10e-15 * slope))
    result = run(repo, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert all(lines), result.stdout
    printed = {line.group(1): float(line.group(2)) for line in lines}
    assert list(printed) == ["swing_v", "inl_pct", "vdet_move_mv", "capacitance_high_ff",
                             "capacity_hi_ke", "swing_low_v", "inl_low_pct", "vdet_move_low_mv",
                             "capacitance_low_ff", "capacity_lo_ke"]
    assert printed["capacitance_high_ff"] == pytest.approx(110, rel=1e-5)
    assert printed["capacitance_low_ff"] == pytest.approx(10, rel=1e-5)
    assert printed["capacity_hi_ke"] == pytest.approx(110e-15 * 1.8 / 1.602176634e-19 / 1e3,
                                                      rel=3e-3)
    assert printed["capacity_lo_ke"] == pytest.approx(10e-15 * 1.8 / 1.602176634e-19 / 1e3,
                                                      rel=3e-3)
    assert printed["inl_pct"] < 1e-6 and printed["vdet_move_mv"] < 1e-6


def test_unknown_bench_fails_from_the_repo_root(repo, tmp_path):
    result = run(repo, tmp_path, "bogus")
    assert result.returncode != 0
    assert "unknown bench 'bogus'" in result.stderr


# reset bench

EDGE_US = 10
SAMPLE_US = 0.05
LEVEL = 0.9
STEP = 0.15
TAU = 1.5e-6
SETTLE = TAU * math.log(STEP / 2e-3)


def decay(level=LEVEL, step=STEP, tau=TAU, slope=0.0):
    """out at level plus step, decaying with tau from the edge, on a line of slope in V/s."""
    def out(elapsed):
        after = max(elapsed, 0.0)
        return level + slope * after + step * math.exp(-after / tau)
    return out


def pulse(out, rising, length_us):
    """Rows 0.05 us apart with rst crossing 1.65 V at 10 us over a 1 us edge, the data ending
    length_us after it, and out(time after the edge)."""
    rows = []
    for index in range(round((EDGE_US + length_us) / SAMPLE_US) + 1):
        moment = index * SAMPLE_US * 1e-6
        elapsed = moment - EDGE_US * 1e-6
        high = min(3.3, max(0.0, 1.65 + 3.3 * elapsed / 1e-6))
        rows.append((moment, out(elapsed), 0.6, high if rising else 3.3 - high, 0.0))
    return rows


def asserted(out=None, held_us=200):
    return pulse(out or decay(), True, held_us)


def released(out=None, wait_us=60):
    return pulse(out or decay(), False, wait_us)


def bench(folder, **cases):
    """The four reset files, each settling in SETTLE unless given as rows in cases; None leaves
    a file out."""
    for name in "abcd":
        rows = cases.get(name, asserted() if name in "ac" else released())
        if rows is not None:
            names = f"time v(x{name}.out) v(in{name}) v(rst{name}) i(vsense{name})"
            (folder / f"reset_{name}.txt").write_text(text(rows, names))
    return folder


def trace(rows):
    return measure.Trace(*(list(column) for column in zip(*rows)))


def test_assertion_settles_at_tau_log_step_over_band():
    seconds, level, start = measure.after_reset(trace(asserted()))
    assert seconds == pytest.approx(SETTLE, abs=SAMPLE_US * 1e-6)
    assert level == pytest.approx(LEVEL, abs=1e-9)
    assert start == pytest.approx(EDGE_US * 1e-6, rel=1e-9)


def test_release_settles_at_tau_log_step_over_band():
    seconds, drift = measure.after_release(trace(released()))
    assert seconds == pytest.approx(SETTLE, abs=SAMPLE_US * 1e-6)
    assert drift == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["assertion", "release"])
def test_settling_counts_the_last_entry_into_the_band(rising):
    """A 6 mV triangle peaking 20 us after the edge leaves the band again, and out is back
    inside 2/3 us after its peak."""
    def out(elapsed):
        return decay()(elapsed) + 6e-3 * max(0.0, 1 - abs(elapsed - 20e-6) / 1e-6)

    if rising:
        seconds = measure.after_reset(trace(asserted(out)))[0]
    else:
        seconds = measure.after_release(trace(released(out)))[0]
    assert seconds == pytest.approx(20e-6 + 2e-6 / 3, abs=1e-9)


@pytest.mark.parametrize("slowest", "abcd")
def test_settle_us_is_the_slowest_case(tmp_path, slowest):
    slow = decay(tau=2 * TAU)
    rows = asserted(slow) if slowest in "ac" else released(slow)
    figures = dict(measure.reset(bench(tmp_path, **{slowest: rows})))
    times = {name: figures[key] for name, key in zip("abcd", ["settle_a_us", "settle_b_us",
                                                              "settle_c_us",
                                                              "settle_c_release_us"])}
    assert times[slowest] == pytest.approx(2e6 * SETTLE, abs=SAMPLE_US)
    assert all(times[name] == pytest.approx(1e6 * SETTLE, abs=SAMPLE_US)
               for name in times if name != slowest)
    assert figures["settle_us"] == times[slowest]


@pytest.mark.parametrize("microvolts_per_us", [20, 200, -200])
def test_leaking_release_settles_to_its_line(tmp_path, microvolts_per_us):
    rows = released(decay(slope=microvolts_per_us))
    figures = dict(measure.reset(bench(tmp_path, b=rows)))
    assert figures["settle_b_us"] == pytest.approx(1e6 * SETTLE, abs=SAMPLE_US)

    # the line over the last 20 us rises by the slope times 20 us
    assert figures["drift_b_mv"] == pytest.approx(microvolts_per_us * 20 * 1e-3, rel=1e-3)


def ramping(elapsed):
    return LEVEL + 5e3 * max(elapsed, 0.0)


def ringing(elapsed):
    return decay()(elapsed) + 10e-3 * math.sin(2 * math.pi * elapsed / 4e-6)


@pytest.mark.parametrize("name, rows", [("a", asserted(ramping)), ("c", asserted(ringing)),
                                        ("b", released(ringing)), ("d", released(ringing))],
                         ids=["a_ramping", "c_ringing", "b_ringing", "d_ringing"])
def test_trace_that_never_settles_fails_naming_its_case(tmp_path, name, rows):
    path = tmp_path / f"reset_{name}.txt"
    with pytest.raises(measure.MeasureError) as error:
        dict(measure.reset(bench(tmp_path, **{name: rows})))
    assert str(error.value).startswith(f"case {name.upper()} ({path}): out is ")
    assert str(error.value).endswith("it never stays within 2 mV")


@pytest.mark.parametrize("millivolts", [51, -51])
def test_bright_level_far_from_the_reset_level_fails(tmp_path, millivolts):
    folder = bench(tmp_path, c=asserted(decay(level=LEVEL + millivolts * 1e-3)))
    offset = re.escape(f"{millivolts:+}.0 mV from case A's 0.9000 V, past 50 mV")
    with pytest.raises(measure.MeasureError,
                       match=rf"^case C \(.*reset_c\.txt\): the reset holds out .* {offset}"):
        dict(measure.reset(folder))


@pytest.mark.parametrize("millivolts", [49, -49])
def test_bright_level_near_the_reset_level_passes(tmp_path, millivolts):
    folder = bench(tmp_path, c=asserted(decay(level=LEVEL + millivolts * 1e-3)))
    figures = dict(measure.reset(folder))
    assert figures["bright_level_mv"] == pytest.approx(millivolts, abs=1e-6)
    assert figures["reset_level_v"] == pytest.approx(LEVEL, abs=1e-9)


RELEASE_LINES = text(released()).splitlines()


@pytest.mark.parametrize("content, message", [
    ("", "empty file"),
    (RELEASE_LINES[0] + "\n", "no rows after the vector names"),
    ("\n".join(RELEASE_LINES[:-1] + [" ".join(RELEASE_LINES[-1].split()[:4])]),
     "line 1402: 4 fields where the header names 5"),
    ("\n".join(RELEASE_LINES[:20] + [RELEASE_LINES[20].replace(RELEASE_LINES[20].split()[1],
                                                                "0.9V")] + RELEASE_LINES[21:]),
     "line 21: '0.9V' is not a number"),
], ids=["empty", "header_only", "truncated", "garbled"])
def test_broken_reset_file_fails_naming_the_file(tmp_path, monkeypatch, capsys, content,
                                                  message):
    bench(tmp_path)
    path = tmp_path / "reset_b.txt"
    path.write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["reset"]) == 1
    output = capsys.readouterr()
    assert [line.split(" = ")[0] for line in output.out.splitlines()] \
        == ["reset_level_v", "settle_a_us"]
    assert output.err.count("\n") == 1
    assert str(path) in output.err and message in output.err


def test_broken_reset_file_names_its_case(tmp_path):
    path = bench(tmp_path) / "reset_b.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError,
                       match=rf"^case B: {re.escape(str(path))}: empty file$"):
        dict(measure.reset(tmp_path))


def test_short_reset_fails(tmp_path):
    path = tmp_path / "reset_a.txt"
    with pytest.raises(measure.MeasureError,
                       match=rf"^case A \({re.escape(str(path))}\): the reset is held 150\.0 us "
                             r"after 10\.000 us, short of 200 us$"):
        dict(measure.reset(bench(tmp_path, a=asserted(held_us=150))))


def test_release_wait_past_the_data_fails(tmp_path):
    path = tmp_path / "reset_d.txt"
    with pytest.raises(measure.MeasureError,
                       match=rf"^case D \({re.escape(str(path))}\): the data end at 69 us, "
                             r"before the 60 us wait after the release at 10\.000 us$"):
        dict(measure.reset(bench(tmp_path, d=released(wait_us=59))))


def test_reset_prints_its_figures_from_the_repo_root(repo, tmp_path):
    result = run(repo, bench(tmp_path, d=released(decay(tau=2 * TAU))), "reset")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert all(lines), result.stdout
    printed = {line.group(1): float(line.group(2)) for line in lines}
    assert list(printed) == ["reset_level_v", "settle_a_us", "settle_b_us", "drift_b_mv",
                             "bright_level_mv", "settle_c_us", "settle_c_release_us",
                             "drift_c_release_mv", "settle_us"]
    assert printed["settle_us"] == pytest.approx(2e6 * SETTLE, abs=SAMPLE_US)


def test_reset_without_case_c_fails_from_the_repo_root(repo, tmp_path):
    result = run(repo, bench(tmp_path, c=None), "reset")
    assert result.returncode == 1
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] \
        == ["reset_level_v", "settle_a_us", "settle_b_us", "drift_b_mv"]
    assert result.stderr == (f"measure reset: case C: {tmp_path / 'reset_c.txt'}: cannot read: "
                             f"No such file or directory\n")


# noise bench

WHITE = 4e-12
TEN_FF_OHM = 1 / (2 * math.pi * 1e3 * 10e-15)


def spectrum(density=lambda frequency: WHITE, low=1e2, high=1e8, per_decade=50):
    """Rows of frequency and density (V^2/Hz), evenly spaced in log frequency from low to
    high."""
    count = round(per_decade * math.log10(high / low))
    frequencies = [low * (high / low) ** (index / count) for index in range(count)] + [high]
    return [(frequency, density(frequency)) for frequency in frequencies]


def noise_bench(folder, rows=None, probe=(1e3, TEN_FF_OHM)):
    (folder / "noise_out.txt").write_text(text(spectrum() if rows is None else rows,
                                               "frequency onoise_spectrum"))
    (folder / "noise_feedback.txt").write_text(text([probe], "frequency transimpedance"))
    return folder


def test_white_noise_gives_its_hand_figures(tmp_path):
    # 4e-12 V^2/Hz over 99.9999 MHz is 0.02 V rms, and 0.02 V on 10 fF holds 1248 electrons
    figures = dict(measure.noise(noise_bench(tmp_path)))
    assert list(figures) == ["noise_v", "feedback_ff", "noise_e"]
    assert figures["noise_v"] == pytest.approx(math.sqrt(WHITE * (1e8 - 1e2)), rel=1e-9)
    assert figures["noise_v"] == pytest.approx(0.02, rel=1e-6)
    assert figures["feedback_ff"] == pytest.approx(10, rel=1e-9)
    assert figures["noise_e"] == pytest.approx(0.02 * 10e-15 / 1.602176634e-19, rel=1e-6)
    assert figures["noise_e"] == pytest.approx(1248.3, abs=0.1)


def test_single_pole_spectrum_integrates_to_its_arctangent(tmp_path):
    # S0 / (1 + (f / fc)^2) integrates to S0 fc (atan(fmax / fc) - atan(fmin / fc))
    corner = 170e3
    rows = spectrum(lambda frequency: WHITE / (1 + (frequency / corner) ** 2))
    power = WHITE * corner * (math.atan(1e8 / corner) - math.atan(1e2 / corner))
    volts = dict(measure.noise(noise_bench(tmp_path, rows)))["noise_v"]
    assert volts == pytest.approx(math.sqrt(power), rel=1e-3)


@pytest.mark.parametrize("per_decade, passes", [(20, True), (19, False)])
def test_noise_table_coarser_than_20_points_per_decade_fails(tmp_path, per_decade, passes):
    folder = noise_bench(tmp_path, spectrum(per_decade=per_decade))
    if passes:
        assert dict(measure.noise(folder))["noise_v"] == pytest.approx(0.02, rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="coarser than 20 points per decade"):
            dict(measure.noise(folder))


@pytest.mark.parametrize("rows, message", [
    (spectrum()[1:], "the table starts at 104.713 Hz, not at the band's lower edge of 100 Hz"),
    (spectrum()[:-1], "the table ends at 9.54993e+07 Hz, not at the band's upper edge of "
                      "1e+08 Hz"),
    (spectrum(low=1e2 * (1 + 2e-9)), "the table starts at 100 Hz, not at the band's lower edge"),
    (spectrum(high=1e8 * (1 - 2e-9)), "the table ends at 1e+08 Hz, not at the band's upper edge"),
    (spectrum(low=10), "the table starts at 10 Hz"),
], ids=["no_lower_edge", "no_upper_edge", "lower_edge_past_rounding",
        "upper_edge_past_rounding", "wider_band"])
def test_noise_table_off_the_band_fails(tmp_path, rows, message):
    path = noise_bench(tmp_path, rows) / "noise_out.txt"
    with pytest.raises(measure.MeasureError, match=f"^{re.escape(f'{path}: {message}')}"):
        dict(measure.noise(tmp_path))


def test_band_edges_within_rounding_pass(tmp_path):
    rows = spectrum(low=1e2 * (1 + 5e-10), high=1e8 * (1 - 5e-10))
    assert dict(measure.noise(noise_bench(tmp_path, rows)))["noise_v"] \
        == pytest.approx(0.02, rel=1e-6)


def test_negative_density_fails(tmp_path):
    rows = spectrum(lambda frequency: -1e-15 if frequency > 5e7 else WHITE)
    path = noise_bench(tmp_path, rows) / "noise_out.txt"
    with pytest.raises(measure.MeasureError,
                       match=rf"^{re.escape(str(path))}: the density is -1e-15 V\^2/Hz at "):
        dict(measure.noise(tmp_path))


@pytest.mark.parametrize("probe, message", [
    ((1.01e3, TEN_FF_OHM), "read at 1010 Hz, not at 1000 Hz"),
    ((1e3, 0.0), "the transimpedance is 0 ohm, not above zero"),
], ids=["off_the_probe", "zero"])
def test_feedback_probe_that_cannot_give_the_capacitance_fails(tmp_path, probe, message):
    path = noise_bench(tmp_path, probe=probe) / "noise_feedback.txt"
    with pytest.raises(measure.MeasureError, match=f"^{re.escape(f'{path}: {message}')}$"):
        dict(measure.noise(tmp_path))


def test_feedback_probe_of_two_rows_fails(tmp_path):
    path = noise_bench(tmp_path) / "noise_feedback.txt"
    path.write_text(text([(1e3, TEN_FF_OHM), (2e3, TEN_FF_OHM / 2)],
                         "frequency transimpedance"))
    with pytest.raises(measure.MeasureError, match="2 rows where the AC run writes one"):
        dict(measure.noise(tmp_path))


NOISE_LINES = text(spectrum(), "frequency onoise_spectrum").splitlines()
PROBE_LINES = text([(1e3, TEN_FF_OHM)], "frequency transimpedance").splitlines()


@pytest.mark.parametrize("name, content, message, printed", [
    ("noise_out.txt", "", "empty file", []),
    ("noise_out.txt", NOISE_LINES[0] + "\n", "no rows after the vector names", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:-1] + [NOISE_LINES[-1].split()[0]]),
     "line 302: 1 fields where the header names 2", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:40] + [NOISE_LINES[40].replace("e", "E+", 1)]
                                + NOISE_LINES[41:]),
     "line 41: ", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:40] + [NOISE_LINES[40] + "V"] + NOISE_LINES[41:]),
     "V' is not a number", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:40] + [NOISE_LINES[40].replace(
        NOISE_LINES[40].split()[1], "nan")] + NOISE_LINES[41:]), "line 41: 'nan' is not finite",
     []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:40] + NOISE_LINES[39:]),
     "line 41: frequency ", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[1:]), "line 1: the first vector is ", []),
    ("noise_out.txt", "\n".join(NOISE_LINES[:150]), "the table ends at ", []),
    ("noise_feedback.txt", "", "empty file", ["noise_v"]),
    ("noise_feedback.txt", PROBE_LINES[0] + "\n", "no rows after the vector names",
     ["noise_v"]),
    ("noise_feedback.txt", "\n".join(PROBE_LINES[:1] + [PROBE_LINES[1].split()[0]]),
     "line 2: 1 fields where the header names 2", ["noise_v"]),
    ("noise_feedback.txt", PROBE_LINES[0] + "\n" + PROBE_LINES[1].replace("e+10", "e+1O"),
     "line 2: ", ["noise_v"]),
], ids=["empty", "header_only", "truncated_row", "garbled_exponent", "garbled_unit", "nan",
        "frequency_repeats", "no_header", "truncated_file", "probe_empty", "probe_header_only",
        "probe_truncated_row", "probe_garbled"])
def test_broken_noise_file_fails_naming_the_file(tmp_path, monkeypatch, capsys, name, content,
                                                  message, printed):
    noise_bench(tmp_path)
    path = tmp_path / name
    path.write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 1
    output = capsys.readouterr()
    assert [line.split(" = ")[0] for line in output.out.splitlines()] == printed
    assert output.err.count("\n") == 1
    assert output.err.startswith(f"measure noise: {path}")
    assert message in output.err


@pytest.mark.parametrize("name", ["noise_out.txt", "noise_feedback.txt"])
def test_missing_noise_file_fails(tmp_path, monkeypatch, capsys, name):
    (noise_bench(tmp_path) / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 1
    assert capsys.readouterr().err == (f"measure noise: {tmp_path / name}: cannot read: "
                                       f"No such file or directory\n")


def test_noise_prints_its_figures_from_the_repo_root(repo, tmp_path):
    result = run(repo, noise_bench(tmp_path), "noise")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert all(lines), result.stdout
    printed = {line.group(1): float(line.group(2)) for line in lines}
    assert list(printed) == ["noise_v", "feedback_ff", "noise_e"]
    assert printed["noise_v"] == pytest.approx(0.02, rel=1e-5)
    assert printed["feedback_ff"] == pytest.approx(10, rel=1e-5)
    assert printed["noise_e"] == pytest.approx(1248.3, abs=0.1)
