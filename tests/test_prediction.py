import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from akin_sizer import physics, prediction
from akin_sizer.corners import Corner

TT = Corner("tt", "tt", 3.3, 27.0)
SS_HOT = Corner("ss_hot", "ss", 3.3, 85.0)
FF_COLD = Corner("ff_cold", "ff", 3.3, -40.0)
ETA = 2.3
ROW = re.compile(r"^prediction: (\w+)\s+(gm nS|gm/ID 1/V|gain dB|current nA)\s+(\S+)\s+(\S+)\s+"
                 r"([-+]\S+) (%|dB)\s+\S+ (%|dB)( +MISS)?$", re.MULTILINE)


def sizes(units: int = 1) -> dict:
    device = {"name": "M4", "model": "pfet_g5v0d10v5", "w_um": 1.425, "l_um": 8.0,
              "units": units, "fingers": 1, "drain": "n2", "gate": "vbp", "source": "vdd",
              "body": "vdd"}
    diode = dict(device, name="PA", drain="vbp", units=3)
    return {"amplifier": [device], "bias": {"reference_na": 100, "devices": [diode]}}


# decks

def test_units_are_repeated_instances():
    text = prediction.netlist(sizes(units=2))
    assert "XM4_1 n2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1.425 nf=1" in text
    assert "XM4_2 " in text and "XPA_3 " in text
    assert " m=" not in text


def test_device_without_a_key_fails():
    broken = sizes()
    del broken["amplifier"][0]["fingers"]
    with pytest.raises(prediction.PredictionError, match="M4 has no fingers"):
        prediction.netlist(broken)


def test_sizes_without_bias_fail():
    with pytest.raises(prediction.PredictionError, match="no amplifier or bias"):
        prediction.netlist({"amplifier": []})


def test_devices_that_are_no_list_fail():
    broken = sizes()
    broken["amplifier"] = broken["amplifier"][0]
    with pytest.raises(prediction.PredictionError, match="ctia_amp devices are not a list"):
        prediction.netlist(broken)


def test_m1_read_over_every_unit():
    data = sizes()
    data["amplifier"].append({"name": "M1", "model": "nfet_g5v0d10v5", "w_um": 14.1,
                              "l_um": 0.5, "units": 2, "fingers": 5, "drain": "n1",
                              "gate": "in", "source": "vss", "body": "vss"})
    control = prediction.openloop_control(data)
    assert ("let gm1_s = @m.xdut.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[gm] + "
            "@m.xdut.xm1_2.msky130_fd_pr__nfet_g5v0d10v5[gm]") in control


def test_sizes_without_m1_fail():
    with pytest.raises(prediction.PredictionError, match="no M1"):
        prediction.openloop_control(sizes())


# ngspice output

def test_figures_read_back():
    log = "gm1_s = 1.2e-07\nnoise\ngain_db = 81.5\n"
    assert prediction.read_figures(log, ("gm1_s", "gain_db")) == {"gm1_s": 1.2e-07,
                                                                  "gain_db": 81.5}


def test_missing_figure_fails():
    with pytest.raises(prediction.PredictionError, match="printed no gain_db"):
        prediction.read_figures("gm1_s = 1.2e-07\n", ("gm1_s", "gain_db"))


def test_empty_log_fails():
    with pytest.raises(prediction.PredictionError, match="printed no current_na, gm1_s"):
        prediction.read_figures("", prediction.FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(prediction.PredictionError, match="cannot read 'gain_db = 81.5dB'"):
        prediction.read_figures("gain_db = 81.5dB\n", ("gain_db",))


def test_figure_printed_twice_fails():
    with pytest.raises(prediction.PredictionError, match="gain_db twice"):
        prediction.read_figures("gain_db = 81.5\ngain_db = 60.1\n", ("gain_db",))


def test_nan_figure_fails():
    with pytest.raises(prediction.PredictionError, match="not finite"):
        prediction.read_figures("gain_db = nan\n", ("gain_db",))


# predicted against simulated

def case(corners: list[Corner], errors: dict[str, dict[str, float]] | None = None,
         out_v: float = 1.65) -> tuple[dict, dict]:
    """Predictions and ngspice figures that differ by the given errors, as the check defines
    them: relative to the simulation, or in dB for the gain."""
    errors = errors or {}
    table, results = {}, {}
    for corner in corners:
        error = errors.get(corner.name, {})
        law = physics.gm_over_id(ETA, physics.thermal_voltage(corner.temp_c))
        gm, gain, current = 100e-9, 80.0, 7.5
        table[corner.name] = {"gm1_s": gm, "eta1": ETA, "gain_db": gain, "current_na": current}
        gm_sim = gm / (1 + error.get("gm", 0))
        gm_id_sim = law / (1 + error.get("gm/ID", 0))
        results[corner.name] = {"gm1_s": gm_sim, "id1_a": gm_sim / gm_id_sim,
                                "gain_db": gain - error.get("gain", 0),
                                "current_na": current / (1 + error.get("current", 0)),
                                "out_v": out_v}
    return {"corners": table}, results


def judged(corners, errors=None, **keywords) -> tuple[list[str], bool]:
    data, results = case(corners, errors, **keywords)
    return prediction.report(prediction.compare(corners, data, results))


def test_clean_case_passes():
    text, passed = judged([TT, SS_HOT, FF_COLD])
    assert passed
    assert "worst gm +0.0 % at tt, within 20 %" in text


@pytest.mark.parametrize("label, past, inside", [
    ("gm", 0.201, 0.199), ("gm/ID", 0.201, 0.199), ("current", 0.201, 0.199),
    ("gain", 3.01, 2.99)])
@pytest.mark.parametrize("sign", [1, -1], ids=["prediction_high", "prediction_low"])
def test_just_past_the_limit_fails_and_just_inside_passes(label, past, inside, sign):
    text, passed = judged([TT], {"tt": {label: sign * past}})
    assert not passed
    limit = "3 dB" if label == "gain" else "20 %"
    assert any(line.startswith(f"FAIL {label} {'+' if sign > 0 else '-'}") and
               line.endswith(f"at tt, over {limit}") for line in text), text
    assert any(line.endswith("MISS") for line in text)
    text, passed = judged([TT], {"tt": {label: sign * inside}})
    assert passed, text


@pytest.mark.parametrize("first, second", [(0.25, 0.40), (0.40, 0.25), (-0.40, 0.25),
                                           (0.25, -0.40)])
def test_worst_corner_named_in_either_order(first, second):
    text, passed = judged([TT, SS_HOT], {"tt": {"gm": first}, "ss_hot": {"gm": second}})
    expected = "tt" if abs(first) > abs(second) else "ss_hot"
    error = first if expected == "tt" else second
    assert not passed
    assert f"FAIL gm {100 * error:+.1f} % at {expected}, over 20 %" in text


def test_gain_worst_is_the_largest_difference_in_either_order():
    for errors, expected in (({"tt": {"gain": -1.0}, "ss_hot": {"gain": 2.0}}, "ss_hot"),
                             ({"tt": {"gain": 2.0}, "ss_hot": {"gain": -1.0}}, "tt")):
        text, passed = judged([TT, SS_HOT], errors)
        assert passed
        assert f"worst gain +2.00 dB at {expected}, within 3 dB" in text


def test_corner_without_prediction_fails():
    data, results = case([TT, SS_HOT])
    del data["corners"]["ss_hot"]
    with pytest.raises(prediction.PredictionError, match="no prediction at ss_hot"):
        prediction.compare([TT, SS_HOT], data, results)


def test_corner_without_result_fails():
    data, results = case([TT, SS_HOT])
    del results["ss_hot"]
    with pytest.raises(prediction.PredictionError, match="no simulation result at ss_hot"):
        prediction.compare([TT, SS_HOT], data, results)


def test_empty_result_fails():
    data, results = case([TT])
    results["tt"] = {}
    with pytest.raises(prediction.PredictionError, match="simulation at tt has gm1_s = None"):
        prediction.compare([TT], data, results)


def test_garbled_prediction_fails():
    data, results = case([TT])
    data["corners"]["tt"]["gain_db"] = "81.7 dB"
    with pytest.raises(prediction.PredictionError, match="prediction at tt has gain_db"):
        prediction.compare([TT], data, results)


@pytest.mark.parametrize("out_v, fails", [(1.6511, True), (1.6489, True), (1.6509, False)])
def test_gain_read_away_from_the_output_point_fails(out_v, fails):
    if fails:
        with pytest.raises(prediction.PredictionError, match="not 1.65 V"):
            judged([TT], out_v=out_v)
    else:
        assert judged([TT], out_v=out_v)[1]


def test_no_corners_fails():
    with pytest.raises(prediction.PredictionError, match="no corners"):
        prediction.compare([], *case([TT]))


# the check on the built sizes

def run_check(root, sizes_path, runs):
    return subprocess.run([sys.executable, "-m", "akin_sizer.cli", "check-prediction",
                           str(sizes_path), "--runs", str(runs), "--workers", "2"],
                          cwd=root, capture_output=True, text=True)


@pytest.fixture(scope="module")
def clean_runs(repo, tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    result = run_check(repo, repo / "build" / "sizes" / "pixel.json", runs)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, runs


@pytest.fixture(scope="module")
def clean_check(clean_runs):
    return clean_runs[0]


def rows(text: str) -> dict[tuple[str, str], tuple[float, float, float]]:
    return {(corner, label): (float(predicted), float(simulated), float(error))
            for corner, label, predicted, simulated, error, *_ in ROW.findall(text)}


def test_clean_build_passes_at_every_corner(clean_check, repo):
    table = rows(clean_check)
    assert len(table) == 12
    assert {corner for corner, _ in table} == {"tt", "ss_hot", "ff_cold"}
    assert f"physics.py loaded from {repo / 'akin_sizer' / 'physics.py'}" in clean_check
    assert clean_check.rstrip().endswith("prediction: pass")


def test_runs_have_the_kit_settings_and_the_signoff_options(clean_runs):
    folders = sorted(path.parent for path in clean_runs[1].glob("worker*/*/run.sp"))
    assert sorted(folder.name for folder in folders) == ["ff_cold", "ss_hot", "tt"]
    for folder in folders:
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        assert ".option seed=1 gmin=1e-15" in (folder / "run.sp").read_text()


def test_gm_prediction_by_hand_at_tt(clean_check, repo):
    sizes_data = json.loads((repo / "build" / "sizes" / "pixel.json").read_text())
    m1 = next(device for device in sizes_data["amplifier"] if device["name"] == "M1")
    line = next(line for line in (repo / "tables" / "eta.csv").read_text().splitlines()
                if line.startswith("nfet_g5v0d10v5,tt,27,")
                and float(line.split(",")[3]) == m1["l_um"])
    eta = float(line.split(",")[4])
    current = sizes_data["corners"]["tt"]["current_na"] * 1e-9
    vt = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    table = rows(clean_check)
    assert table[("tt", "gm nS")][0] == pytest.approx(current / (eta * vt) * 1e9, abs=0.006)
    assert table[("tt", "gm/ID 1/V")][0] == pytest.approx(1 / (eta * vt), abs=0.0006)


def test_simulated_gm_over_id_is_gm_over_id(clean_check):
    table = rows(clean_check)
    for corner in ("tt", "ss_hot", "ff_cold"):
        predicted, simulated, error = table[(corner, "gm/ID 1/V")]
        assert error == pytest.approx(100 * (predicted / simulated - 1), abs=0.06)
        assert 10 < simulated < 30


def test_ngspice_failure_fails_the_check(repo, edited_sizes, tmp_path):
    def too_short(data):
        next(device for device in data["amplifier"] if device["name"] == "M1")["l_um"] = 0.15
    result = run_check(repo, edited_sizes(too_short), tmp_path / "runs")
    assert result.returncode == 1
    assert "akin-sizer check-prediction: ngspice failed" in result.stderr
    assert "prediction: pass" not in result.stdout


@pytest.mark.parametrize("text, message", [(None, "cannot read sizes"),
                                           ('{"amplifier": [', "not JSON"),
                                           ("[]", "not a table of sizes")])
def test_missing_or_garbled_sizes_fail(repo, tmp_path, text, message):
    path = tmp_path / "pixel.json"
    if text is not None:
        path.write_text(text)
    result = run_check(repo, path, tmp_path / "runs")
    assert result.returncode == 1
    assert message in result.stderr
    assert "prediction: pass" not in result.stdout


def test_eta_patch_fails_the_gm_over_id_line_on_the_built_sizes(repo, tmp_path, program):
    """The patched law in a copy of the package, loaded by the copy's own check."""
    copy = tmp_path / "copy"
    shutil.copytree(repo / "akin_sizer", copy / "akin_sizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(repo / "signoff", copy / "signoff")
    patch = repo / "tests" / "faults" / "eta_inverted.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run([program("patch"), "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    result = run_check(copy, repo / "build" / "sizes" / "pixel.json", tmp_path / "runs")
    assert result.returncode == 1, result.stdout
    assert f"physics.py loaded from {copy / 'akin_sizer' / 'physics.py'}" in result.stdout
    assert re.search(r"^prediction: FAIL gm/ID \+\d+\.\d % at \w+, over 20 %$", result.stdout,
                     re.MULTILINE)
    sizes_data = json.loads((repo / "build" / "sizes" / "pixel.json").read_text())
    for corner, (predicted, simulated, _) in rows(result.stdout).items():
        if corner[1] == "gm/ID 1/V":
            eta = sizes_data["corners"][corner[0]]["eta1"]
            assert predicted / simulated == pytest.approx(eta ** 2, rel=0.1)
