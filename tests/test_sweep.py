import re
import threading

import pytest

from akin_sizer import ngspice, sweep
from akin_sizer.corners import read_corners
from akin_sizer.tables import GM_ID, ID_W, read_table


@pytest.fixture(scope="module")
def typical(repo):
    return read_corners(repo / "signoff" / "pixel.limits.toml")[0]


def operating_point(device: str, corner, vgs: float, vds: float, width: float, fingers: int,
                    folder) -> tuple[float, float]:
    sign = 1 if device.startswith("nfet") else -1
    probe = f"@m.xdirect.msky130_fd_pr__{device}"
    body = "\n".join([
        f"Vg g 0 {sign * vgs}",
        f"Vd d 0 {sign * vds}",
        f"Xdirect d g 0 0 sky130_fd_pr__{device} L=1 W={width} nf={fingers}",
    ])
    control = f"op\nprint {probe}[id] {probe}[gm]"
    log = ngspice.run(ngspice.deck("direct operating point", corner, body, control,
                                   ngspice.spice_options()), folder)
    values = dict(re.findall(r"\[(id|gm)\]\s*=\s*(\S+)", log))
    return abs(float(values["id"])), float(values["gm"])


@pytest.mark.parametrize("device,vgs", [("nfet_g5v0d10v5", 0.6), ("pfet_g5v0d10v5", 0.8)])
def test_table_point_matches_a_direct_operating_point(device, vgs, repo, typical, tmp_path):
    table = read_table(repo / "tables" / f"{device}_tt.csv")
    row = [row for row in table.curve(1.0, 1.65, 0.0) if row[1] == vgs][0]

    # two fingers of the table's width, so a per-width or per-finger slip shows as a factor of 2
    width = 2 * table.width_um
    current, gm = operating_point(device, typical, vgs, 1.65, width, 2, tmp_path)
    assert current / width == pytest.approx(row[ID_W], rel=0.01)
    assert gm / current == pytest.approx(row[GM_ID], rel=0.01)


def test_run_folder_has_the_kit_settings(typical, tmp_path):
    text = sweep.job_deck(sweep.Job("nfet_g5v0d10v5", typical, 1.0, 2.0),
                          ngspice.spice_options())
    assert "gmin=1e-15" in text and ".option seed=1" in text and ".temp 27" in text
    ngspice.run("settings probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)
    settings = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in settings and "set ng_nomodcheck" in settings
    assert "set num_threads=1" in settings


def test_header_follows_the_corner(repo):
    slow = read_corners(repo / "signoff" / "pixel.limits.toml")[1]
    header = ngspice.model_header(slow)
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert "corners/tt" not in header


def test_unknown_kit_fails(monkeypatch, typical):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.SpiceError, match="kit nokit has no ngspice models"):
        ngspice.model_header(typical)


def test_ngspice_failure_names_the_run(typical, tmp_path):
    body = "Vd d 0 1\nX1 d d 0 0 sky130_fd_pr__nfet_nokit L=1 W=2"
    text = ngspice.deck("failing deck", typical, body, "op", "")
    with pytest.raises(ngspice.SpiceError, match=f"ngspice failed in {tmp_path}"):
        ngspice.run(text, tmp_path)


def test_width_outside_the_model_bins_fails(typical, tmp_path):
    job = sweep.Job("nfet_g5v0d10v5", typical, 1.0, 0.3)
    with pytest.raises(ngspice.SpiceError, match="could not find a valid modelname"):
        sweep.run_job(job, tmp_path, ngspice.spice_options())


def test_failed_analysis_is_not_a_pass(tmp_path):
    text = "no vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="ngspice failed"):
        ngspice.run(text, tmp_path)


def test_garbled_sweep_output_fails(tmp_path):
    path = tmp_path / "bias0.txt"
    path.write_text(" v-sweep v(d)\n 0.0 1.65\n 0.01 nan\n")
    with pytest.raises(ngspice.SpiceError, match="line 3: garbled"):
        sweep.read_wrdata(path, 2)
    path.write_text(" v-sweep v(d)\n 0.0 1.65\n 0.01 x\n")
    with pytest.raises(ngspice.SpiceError, match="line 3: not numbers"):
        sweep.read_wrdata(path, 2)
    with pytest.raises(ngspice.SpiceError, match="ngspice wrote no"):
        sweep.read_wrdata(tmp_path / "missing.txt", 2)
    path.write_text(" v-sweep v(d) v(b)\n 0.0 1.65 0\n")
    with pytest.raises(ngspice.SpiceError, match="3 columns where 2"):
        sweep.read_wrdata(path, 2)


def test_workers_keep_their_own_folders(tmp_path):
    seen: dict[str, set] = {}
    lock = threading.Lock()

    def task(job, folder):
        with lock:
            seen.setdefault(folder.name, set()).add(threading.get_ident())
        return job * 2

    results = dict(ngspice.run_all(range(20), task, tmp_path, 3))
    assert results == {job: job * 2 for job in range(20)}
    assert set(seen) <= {"worker0", "worker1", "worker2"}


def test_a_failing_job_stops_the_sweep(tmp_path):
    def task(job, folder):
        if job == 3:
            raise ngspice.SpiceError(f"ngspice failed in {folder}")
        return job

    with pytest.raises(ngspice.SpiceError, match="ngspice failed in"):
        list(ngspice.run_all(range(8), task, tmp_path, 2))
    with pytest.raises(ngspice.SpiceError, match="0 workers"):
        list(ngspice.run_all(range(8), task, tmp_path, 0))
