import re
from pathlib import Path

import pytest

from akin_sizer import measure, ngspice
from akin_sizer.corners import read_corners
from akin_sizer.settling import bench_text

NAMES = ("time v(col) v(xa.out) v(xb.out) v(xa.hold) v(xb.hold) v(rselba) v(rselbb) v(sh) "
         "v(vdd)")
STEP_US = 0.05
FOLLOWER = "@m.x{pixel}.xmf.msky130_fd_pr__nfet_g5v0d10v5"


def rows(col, opened_us=10.0, read_b=(12.0, 22.0), read_a=(22.0, 32.0), end_us=33.0,
         hold_a=lambda t: 1.3, hold_b=lambda t: 2.8):
    """A readout trace: sh opens at opened_us, rselb of B and then of A are low over their
    windows, and col and the holds follow their functions of t in us."""
    def low(t, window):
        return 0.0 if window[0] <= t < window[1] else 3.3

    table = []
    for index in range(round(end_us / STEP_US) + 1):
        t = index * STEP_US
        table.append((t * 1e-6, col(t), 0.5, 2.0, hold_a(t), hold_b(t), low(t, read_a),
                      low(t, read_b), 3.3 if 5.0 <= t < opened_us else 0.0, 3.3))
    return table


def write(folder: Path, table) -> Path:
    lines = [NAMES] + [" " + "  ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "readout.txt").write_text("\n".join(lines) + "\n")
    return folder


def settled(t: float) -> float:
    """col at 1.7 V through B's read and 0.4 V through A's, each reached within 2 us."""
    if t < 12.0:
        return 0.0
    if t < 22.0:
        return 1.7 * min(1.0, (t - 12.0) / 2.0)
    return 1.7 - 1.3 * min(1.0, (t - 22.0) / 2.0)


def test_readings_at_the_end_of_each_read(tmp_path):
    figures = dict(measure.readout(write(tmp_path, rows(settled))))
    assert figures["col_high_v"] == pytest.approx(1.7, abs=1e-9)
    assert figures["col_low_v"] == pytest.approx(0.4, abs=1e-9)
    assert figures["col_span_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["hold_low_v"] == pytest.approx(1.3) and figures["hold_high_v"] == 2.8
    assert (figures["out_low_v"], figures["out_high_v"]) == (0.5, 2.0)
    assert figures["hold_over_supply_mv"] == pytest.approx(-500, abs=1e-6)


def bump(height: float, at_us: float):
    """A hold at 1.3 V with a 0.1 us step to height at at_us."""
    return lambda t: height if at_us <= t < at_us + 0.1 else 1.3


@pytest.mark.parametrize("hold_a, hold_b, over_mv", [
    (bump(3.36, 20.0), bump(3.33, 25.0), 60.0),
    (bump(3.33, 20.0), bump(3.36, 25.0), 60.0),
    (bump(3.25, 14.0), bump(3.2, 30.0), -50.0)])
def test_highest_hold_of_either_pixel_in_either_read(tmp_path, hold_a, hold_b, over_mv):
    figures = dict(measure.readout(write(tmp_path, rows(settled, hold_a=hold_a,
                                                         hold_b=hold_b))))
    assert figures["hold_over_supply_mv"] == pytest.approx(over_mv, abs=1e-6)


def test_hold_over_the_supply_outside_the_reads_is_not_counted(tmp_path):
    # B's hold passes the supply while sampling, before either read
    figures = dict(measure.readout(write(tmp_path, rows(settled, hold_b=bump(3.5, 8.0)))))
    assert figures["hold_over_supply_mv"] == pytest.approx(-2000, abs=1e-6)


def test_hold_over_the_supply_comes_out_before_an_unsettled_reading(tmp_path):
    def drooping(t):
        return settled(t) - (0.01 * (t - 14.0) if 14.0 <= t < 22.0 else 0.0)
    printed = {}
    with pytest.raises(measure.MeasureError, match=r"read before col has settled"):
        for name, value in measure.readout(write(tmp_path, rows(drooping,
                                                                hold_b=bump(3.45, 13.0)))):
            printed[name] = value
    assert printed["hold_over_supply_mv"] == pytest.approx(150, abs=1e-6)
    assert "col_high_v" not in printed


def test_reads_that_meet_at_one_rounded_edge_follow_each_other(tmp_path):
    # B's rselb rises and A's falls over one 10 ns edge, sampled as ngspice wrote them at
    # ss_hot; the two crossings differ in the last place
    edge = [(175.000789e-6, 3.03969066, 0.260309335), (175.002366e-6, 2.51907199, 0.780928006),
            (175.005522e-6, 1.47783465, 1.82216535), (175.008988e-6, 0.334042909, 2.96595709)]
    table = rows(settled, read_b=(165.0, 175.0), read_a=(175.0, 185.0), opened_us=162.0,
                 end_us=186.0)
    table = [row for row in table if not 175.0 < row[0] * 1e6 < 175.01]
    at = next(index for index, row in enumerate(table) if row[0] * 1e6 > 175.0)
    for moment, rselb_b, rselb_a in reversed(edge):
        table.insert(at, (moment, 0.0, 0.5, 2.0, 1.3, 2.8, rselb_a, rselb_b, 0.0, 3.3))
    start_b = measure.edge([row[0] for row in table], [row[7] for row in table], rising=True)
    start_a = measure.edge([row[0] for row in table], [row[6] for row in table], rising=False)
    assert start_b > start_a
    figures = dict(measure.readout(write(tmp_path, table)))
    assert "col_span_v" in figures


@pytest.mark.parametrize("slew_us", [9.85, 9.0])
def test_reading_before_col_has_settled_fails(tmp_path, slew_us):
    # A's fall still runs into the last microsecond of its read
    def late(t):
        if t < 22.0:
            return settled(t)
        return 1.7 - 1.3 * min(1.0, (t - 22.0) / slew_us)
    with pytest.raises(measure.MeasureError, match=r"read before col has settled"):
        dict(measure.readout(write(tmp_path, rows(late))))


def test_reading_settled_just_inside_the_last_microsecond_passes(tmp_path):
    # the fall ends 1.1 us before the read ends, 1 us plus the reading's margin
    def just(t):
        if t < 22.0:
            return settled(t)
        return 1.7 - 1.3 * min(1.0, (t - 22.0) / 8.85)
    assert dict(measure.readout(write(tmp_path, rows(just))))["col_low_v"] == \
        pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("read_b, read_a", [((22.0, 32.0), (12.0, 22.0)),
                                            ((8.0, 18.0), (18.0, 28.0))])
def test_reads_out_of_order_or_during_sampling_fail(tmp_path, read_b, read_a):
    with pytest.raises(measure.MeasureError, match=r"do not follow each other"):
        dict(measure.readout(write(tmp_path, rows(settled, read_b=read_b, read_a=read_a))))


def test_read_that_never_ends_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"rselb of A never rises"):
        dict(measure.readout(write(tmp_path, rows(settled, read_a=(22.0, 40.0)))))


@pytest.mark.parametrize("content, message", [("", "empty file"),
                                              (NAMES + "\n", "no rows after the vector names"),
                                              (NAMES + "\n 0 1 2\n", "3 fields where the header"),
                                              (NAMES + "\n" + " x" * 10 + "\n",
                                               "'x' is not a number")])
def test_broken_readout_file_fails(tmp_path, content, message):
    (tmp_path / "readout.txt").write_text(content)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        dict(measure.readout(tmp_path))


def test_missing_readout_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"readout\.txt: cannot read"):
        dict(measure.readout(tmp_path))


# the bench at tt against the follower's gain

def run_to(repo: Path, folder: Path, stop_us: float, pixel: str) -> dict[str, float]:
    """The readout bench at tt, stopped stop_us into its second pass, with the follower's gm,
    gmb and gds of one pixel at that moment."""
    deck = (repo / "build/benches/readout.sp").read_text()
    final = list(re.finditer(r"^tran (\S+) \S+ 0 (\S+)$", deck, re.MULTILINE))[-1]
    probe = FOLLOWER.format(pixel=pixel)
    control = "\n".join([f"tran {final[1]} {stop_us:g}u 0 {final[2]}",
                         *(line for name in ("gm", "gmbs", "gds")
                           for line in (f"let {name} = {probe}[{name}]",
                                        f'echo "{name} = $&{name}"')),
                         "let column = v(col)[length(v(col)) - 1]",
                         'echo "col = $&column"',
                         f"let gate = v(x{pixel}.hold)[length(v(col)) - 1]",
                         'echo "hold = $&gate"'])
    text = deck[:final.start()] + control + deck[deck.index("\n.endc", final.end()):]
    (folder / "readout.sp").write_text(text)
    corner = next(corner for corner in read_corners(repo / "signoff/pixel.limits.toml")
                  if corner.name == "tt")
    log = ngspice.run(bench_text(folder / "readout.sp", corner, repo / "build/netlist/pixel.spice"),
                      folder / f"run_{pixel}")
    return {name: float(value) for name, value in
            re.findall(r"^(gm|gmbs|gds|col|hold) = (\S+)$", log, re.MULTILINE)}


def test_column_span_against_the_follower_gain(repo: Path, tmp_path: Path):
    # col moves by the hold's move times gm / (gm + gmb + gds), taken here as the mean of the
    # follower's gain at the two reading points; the bench's own figures come from a full run
    timing = {}
    deck = (repo / "build/benches/readout.sp").read_text()
    for name in ("Vrselbb", "Vrselba"):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        timing[name] = [float(value) for value in re.findall(r"([\d.]+)u", line)]
    end_b, end_a = timing["Vrselbb"][-2], timing["Vrselba"][-2]
    at_b = run_to(repo, tmp_path, end_b - measure.READ_MARGIN_S * 1e6, "b")
    at_a = run_to(repo, tmp_path, end_a - measure.READ_MARGIN_S * 1e6, "a")

    gains = [point["gm"] / (point["gm"] + point["gmbs"] + point["gds"]) for point in (at_a, at_b)]
    hand = (at_b["hold"] - at_a["hold"]) * sum(gains) / 2
    span = at_b["col"] - at_a["col"]
    print(f"follower gain {gains[0]:.4f} (A, dark) and {gains[1]:.4f} (B), holds "
          f"{at_a['hold']:.4f} V and {at_b['hold']:.4f} V, hand span {hand:.4f} V, bench "
          f"{span:.4f} V")
    assert all(0.5 < gain < 1.0 for gain in gains)
    assert span == pytest.approx(hand, rel=0.05)
