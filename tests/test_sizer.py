import json
import math
import re
import shutil
from pathlib import Path

import pytest

from akin_sizer import physics, sizer
from akin_sizer.cli import main
from akin_sizer.corners import read_corners
from akin_sizer.tables import TableError, load_tables, read_eta

INTENT = Path("design/pixel.toml")


@pytest.fixture(scope="session")
def corners(repo):
    return read_corners(repo / "signoff" / "pixel.limits.toml")


@pytest.fixture(scope="session")
def inputs(repo, corners):
    tables = load_tables(repo / "tables", corners, sizer.DEVICES)
    return tables, read_eta(repo / "tables" / "eta.csv"), sizer.mismatch_coefficients()


@pytest.fixture(scope="session")
def sized(repo, tmp_path_factory, monkeypatch_session):
    output = tmp_path_factory.mktemp("sizes") / "pixel.json"
    assert main(["size", str(repo / INTENT), "--output", str(output)]) == 0
    return json.loads(output.read_text())


@pytest.fixture(scope="session")
def monkeypatch_session(repo):
    patch = pytest.MonkeyPatch()
    patch.chdir(repo)
    yield patch
    patch.undo()


def intent_text(repo: Path, key: str, value: str | None) -> str:
    lines = []
    for line in (repo / INTENT).read_text().splitlines():
        if line.split("=")[0].strip() == key:
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_intent(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "pixel.toml"
    path.write_text(text)
    return path


# design intent

def test_committed_intent_reads(repo, corners):
    intent = sizer.read_intent(repo / INTENT, corners)
    assert intent.mirror_ratio == 1
    # detector and out's load; MR shorts CF1 during the reset
    assert intent.settle_ff == pytest.approx(112)
    assert intent.bright_na == pytest.approx(1.5) and intent.clamp_v == pytest.approx(-0.24)


@pytest.mark.parametrize("key, value, words", [
    ("current_na", None, "current_na is missing"),
    ("current_na", "-5", "current_na = -5 must be positive"),
    ("reference_na", "'100'", "reference_na = '100' is not a number"),
    ("mirror_ratio", "1.5", "mirror_ratio = 1.5 is not a whole number"),
    ("swing_v", "3.4", "swing_v = 3.4 V is not under the 3.3 V supply"),
    ("sigma_mv", "0", "sigma_mv = 0 must be positive"),
    ("settle_factor", "0.5", "settle_factor = 0.5 is under 1"),
    ("bright_na", "-0.1", "bright_na = -0.1 must be positive"),
    ("clamp_v", "0.01", "clamp_v = 0.01 is above 0 V"),
    ("clamp_v", None, "clamp_v is missing"),
])
def test_bad_intent_names_file_and_key(repo, corners, tmp_path, key, value, words):
    path = write_intent(tmp_path, intent_text(repo, key, value))
    with pytest.raises(sizer.SizerError) as error:
        sizer.read_intent(path, corners)
    assert str(path) in str(error.value) and words in str(error.value)


def test_unknown_key(repo, corners, tmp_path):
    path = write_intent(tmp_path, (repo / INTENT).read_text() + "gain_dB = 70\n")
    with pytest.raises(sizer.SizerError, match="unknown key gain_dB"):
        sizer.read_intent(path, corners)


def test_garbled_and_missing_intent(corners, tmp_path):
    with pytest.raises(sizer.SizerError, match="cannot read design intent"):
        sizer.read_intent(tmp_path / "absent.toml", corners)
    path = write_intent(tmp_path, "current_na = = 8\n")
    with pytest.raises(sizer.SizerError, match=str(path)):
        sizer.read_intent(path, corners)


def test_bad_intent_exits_nonzero_and_writes_nothing(repo, tmp_path, capsys,
                                                     monkeypatch_session):
    path = write_intent(tmp_path, intent_text(repo, "current_na", "-1"))
    output = tmp_path / "pixel.json"
    assert main(["size", str(path), "--output", str(output)]) == 1
    assert "current_na = -1 must be positive" in capsys.readouterr().err
    assert not output.exists()


# kit mismatch

def test_mismatch_read_from_the_kit(kit):
    coefficients = sizer.mismatch_coefficients(kit)
    text = (kit / "libs.tech/combined/continuous/models_global.spice").read_text()
    for device, value in coefficients.items():
        line = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device} = (\S+)", text).group(1)
        assert value == float(line)
    assert coefficients[sizer.NFET] == pytest.approx(8.2e-3)


def test_mismatch_of_a_kit_that_is_not_there():
    with pytest.raises(sizer.SizerError, match="cannot read the kit's mismatch"):
        sizer.mismatch_coefficients(Path("/nonexistent/nokit"))


def kit_copy(kit: Path, tmp_path: Path, change) -> Path:
    folder = tmp_path / "kit" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name in ("models_global.spice", "models_fet.spice"):
        text = (kit / "libs.tech/combined/continuous" / name).read_text()
        (folder / name).write_text(change(name, text))
    return tmp_path / "kit"


def test_mismatch_without_the_coefficient(kit, tmp_path):
    def drop(name, text):
        return text.replace("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 =",
                            "sw_mm_other =") if name == "models_global.spice" else text
    with pytest.raises(sizer.SizerError, match="no sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        sizer.mismatch_coefficients(kit_copy(kit, tmp_path, drop))


def test_mismatch_with_another_area_law(kit, tmp_path):
    def change(name, text):
        return text.replace("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH"
                            "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
                            "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH"
                            "*AGAUSS(0,1.0,1)/sqrt(l*w*mult*nf)") if name == "models_fet.spice" \
            else text
    with pytest.raises(sizer.SizerError, match="no longer scales"):
        sizer.mismatch_coefficients(kit_copy(kit, tmp_path, change))


# hand calculations

def test_settling_after_an_overexposure_by_hand():
    # 112 fF, eta 2.2 at 85 C (eta VT = 67.899 mV), 10 nA less 1.5 nA of detector, 0.4 V below
    # the level to 2 mV: C eta VT / Is (ln(e^5.89114 - 1) - ln(e^0.029456 - 1))
    # = 0.894687 us * 9.39848 = 8.4085 us, against 5.27 us of slew alone
    vt = physics.thermal_voltage(85)
    time = sizer.settling_time(112e-15, 10e-9, 2.2, vt, -0.4, 2e-3, 1.5e-9)
    assert time == pytest.approx(8.4085e-6, rel=1e-4)
    current = sizer.settling_current(112e-15, time, 2.2, vt, -0.4, 2e-3, 1.5e-9)
    assert current == pytest.approx(10e-9, rel=1e-9)


def test_settling_from_above_by_hand():
    # 1.5 V above the level at 5 nA: ln((1 - e^-22.092) / (1 - e^-0.029456)) = 3.53956
    time = sizer.settling_time(112e-15, 5e-9, 2.2, physics.thermal_voltage(85), 1.5, 2e-3)
    assert time == pytest.approx(112e-15 * 0.0678986 / 5e-9 * 3.53956, rel=1e-4)


@pytest.mark.parametrize("step, span", [(0.01, 1.55139), (-0.01, 1.66922)])
def test_small_step_settles_near_one_pole(step, span):
    # ln(10 mV / 2 mV) = 1.609 for one pole at C / gm; the node's own curvature moves it a few %
    tau = 112e-15 * 0.0678986 / 5e-9
    time = sizer.settling_time(112e-15, 5e-9, 2.2, physics.thermal_voltage(85), step, 2e-3)
    assert time == pytest.approx(tau * span, rel=1e-4)
    assert time == pytest.approx(tau * math.log(5), rel=0.04)


def test_detector_current_over_the_amplifiers_fails():
    with pytest.raises(sizer.SizerError, match="takes all of the amplifier's"):
        sizer.settling_time(112e-15, 1.5e-9, 2.2, 0.03, -0.4, 2e-3, 1.5e-9)


def test_reset_start_by_charge_sharing(repo, corners):
    # (110 fF x -0.24 V + 12 fF x 3.3 V) / 122 fF = 0.108197 V, with a 10 fF gate
    intent = sizer.read_intent(repo / INTENT, corners)
    assert intent.reset_start(10e-15, 3.3) == pytest.approx(0.108197, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: the model now lets M1 pull a node that "
                   "starts above its level down ever faster, and reads 5.58 us from 2.1 V at 5 nA "
                   "against this study's 9 us (-38 %); the project's own deck reads 4.05 us")
def test_settling_model_against_the_study_deck(inputs, corners):
    """The hand-sized core (M1 2/2) with 10 fF and 100 fF settled from 2.1 V in 9 us at 5 nA,
    ss 85 C; the model must land within 30 %."""
    tables, slopes, _ = inputs
    ss_hot = next(corner for corner in corners if corner.name == "ss_hot")
    table = tables[(sizer.NFET, "ss_hot")]
    point = table.at_density(2.0, 5e-9 / 2.0, 0.56)
    gate = point.cgg_w * 2.0
    model = sizer.settling_time(110e-15 + gate, 5e-9, slopes[(sizer.NFET, "ss_hot", 2.0)].eta,
                                physics.thermal_voltage(ss_hot.temp_c), 2.1 - point.vgs_v, 2e-3)
    assert model == pytest.approx(9e-6, rel=0.3)


@pytest.mark.xfail(strict=True, reason="listed miss: studies/reset_settle.sp settles the same "
                   "circuit in 4.05 us at 5 nA, because MR shares CF1's charge and out starts "
                   "about 27 mV from its level; the model closes the whole step and reads "
                   "about 2.5 times longer")
def test_settling_model_against_the_project_study(inputs, corners):
    tables, slopes, _ = inputs
    ss_hot = next(corner for corner in corners if corner.name == "ss_hot")
    point = tables[(sizer.NFET, "ss_hot")].at_density(2.0, 5e-9 / 2.0, 0.56)
    model = sizer.settling_time(110e-15 + point.cgg_w * 2.0, 5e-9,
                                slopes[(sizer.NFET, "ss_hot", 2.0)].eta,
                                physics.thermal_voltage(ss_hot.temp_c), 2.1 - point.vgs_v, 2e-3)
    assert model == pytest.approx(4.05e-6, rel=0.3)


def test_predicted_gm_by_hand(sized, repo):
    # ss_hot, 85 C: VT = 30.8636 mV; gm = ID / (eta VT) with eta fitted at M1's length
    m1 = next(device for device in sized["amplifier"] if device["name"] == "M1")
    eta = read_eta(repo / "tables" / "eta.csv")[(sizer.NFET, "ss_hot", m1["l_um"])].eta
    figures = sized["corners"]["ss_hot"]
    hand = figures["current_na"] * 1e-9 / (eta * 0.0308636)
    assert figures["gm1_s"] == pytest.approx(hand, rel=1e-4)


# the sized design

def test_sizes_hold_every_corner(sized, corners):
    assert list(sized["corners"]) == [corner.name for corner in corners]
    for figures in sized["corners"].values():
        for key in ("gm1_s", "gain_db", "current_na", "reset_v", "out_max_v", "settle_us"):
            assert math.isfinite(figures[key])
    assert {device["name"] for device in sized["amplifier"]} == {"M1", "M2", "M3", "M4"}
    assert "design/pixel.toml" in " ".join(sized["inputs"])


def test_sizes_meet_the_intent(sized):
    intent = sized["intent"]
    for figures in sized["corners"].values():
        assert figures["gain_db"] >= intent["gain_db"]
        assert figures["current_na"] <= intent["current_na"]
        assert figures["settle_us"] <= intent["settle_us"] / intent["settle_factor"]
        assert figures["out_max_v"] >= figures["reset_v"] + intent["swing_v"]
    assert sized["sigma_mv"]["m1_m4"] <= intent["sigma_mv"]


def test_fingers_on_the_grid_and_in_the_tables_bin(sized):
    for device in sized["amplifier"] + sized["bias"]["devices"]:
        finger = device["w_um"] / device["fingers"]
        assert 1.0 <= finger < 3.0
        assert abs(finger / 0.005 - round(finger / 0.005)) < 1e-6
        assert 0.5 <= device["l_um"] <= 8.0


# targets that cannot be met

def best_gain(repo, corners, inputs, tmp_path) -> float:
    path = write_intent(tmp_path, intent_text(repo, "gain_db", "200"))
    with pytest.raises(sizer.SizerError) as error:
        sizer.size(sizer.read_intent(path, corners), corners, *inputs)
    found = re.search(r"gain (\d+\.\d) dB at \w+ with M1 at [\d.]+ um; the target is 200 dB",
                      str(error.value))
    assert found, str(error.value)
    return float(found.group(1))


def test_gain_just_past_the_best_fails_and_just_inside_is_sized(repo, corners, inputs,
                                                                 tmp_path):
    best = best_gain(repo, corners, inputs, tmp_path)
    past = write_intent(tmp_path, intent_text(repo, "gain_db", f"{best + 0.1:.2f}"))
    with pytest.raises(sizer.SizerError, match=rf"gain {best:.1f} dB at"):
        sizer.size(sizer.read_intent(past, corners), corners, *inputs)
    inside = write_intent(tmp_path, intent_text(repo, "gain_db", f"{best - 0.1:.2f}"))
    result = sizer.size(sizer.read_intent(inside, corners), corners, *inputs)
    assert min(figures["gain_db"] for figures in result.predictions.values()) >= best - 0.1


def test_reference_under_the_settling_need_fails(repo, corners, inputs, tmp_path):
    path = write_intent(tmp_path, intent_text(repo, "reference_na", "2"))
    with pytest.raises(sizer.SizerError, match=r"reference_na 2 nA is under the [\d.]+ nA that "
                                               r"the reset needs at ss_hot"):
        sizer.size(sizer.read_intent(path, corners), corners, *inputs)


@pytest.mark.parametrize("values, greatest, expected", [
    ({"tt": 70.0, "ss_hot": 65.0, "ff_cold": 72.0}, False, "ss_hot"),
    ({"ff_cold": 72.0, "ss_hot": 65.0, "tt": 70.0}, False, "ss_hot"),
    ({"tt": 65.0, "ss_hot": 70.0}, False, "tt"),
    ({"ss_hot": 70.0, "tt": 65.0}, False, "tt"),
    ({"tt": 8.1, "ss_hot": 9.6}, True, "ss_hot"),
    ({"ss_hot": 9.6, "tt": 8.1}, True, "ss_hot"),
])
def test_extreme_corner_in_either_order(values, greatest, expected):
    assert sizer.extreme(values, greatest) == expected


# tables the sizer reads

def test_missing_table_fails(repo, tmp_path, capsys, monkeypatch_session):
    folder = tmp_path / "tables"
    shutil.copytree(repo / "tables", folder)
    (folder / "pfet_g5v0d10v5_ff_cold.csv").unlink()
    assert main(["size", str(repo / INTENT), "--tables", str(folder), "--output",
                 str(tmp_path / "pixel.json")]) == 1
    assert "pfet_g5v0d10v5_ff_cold.csv is missing" in capsys.readouterr().err


def test_garbled_table_fails(repo, tmp_path, capsys, monkeypatch_session):
    folder = tmp_path / "tables"
    shutil.copytree(repo / "tables", folder)
    path = folder / "nfet_g5v0d10v5_tt.csv"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(",", ";", 2)
    path.write_text("\n".join(lines) + "\n")
    assert main(["size", str(repo / INTENT), "--tables", str(folder), "--output",
                 str(tmp_path / "pixel.json")]) == 1
    assert "nfet_g5v0d10v5_tt.csv line 201" in capsys.readouterr().err


def test_eta_without_a_length_fails(repo, corners, inputs, tmp_path):
    tables, slopes, mismatch = inputs
    partial = {key: value for key, value in slopes.items()
               if key != (sizer.PFET, "ff_cold", 8.0)}
    with pytest.raises(sizer.SizerError, match="no pfet_g5v0d10v5 at ff_cold, L = 8 um"):
        sizer.size(sizer.read_intent(repo / INTENT, corners), corners, tables, partial, mismatch)


def test_eta_at_another_temperature_fails(repo, corners, inputs):
    tables, slopes, mismatch = inputs
    moved = dict(slopes)
    key = (sizer.NFET, "ss_hot", 1.0)
    moved[key] = type(slopes[key])(slopes[key].eta, 27.0, slopes[key].id_w_low,
                                   slopes[key].id_w_high)
    with pytest.raises(sizer.SizerError, match="at 27 C; the corner is at 85 C"):
        sizer.size(sizer.read_intent(repo / INTENT, corners), corners, tables, moved, mismatch)


def test_interpolation_returns_table_points(inputs):
    tables, _, _ = inputs
    table = tables[(sizer.NFET, "tt")]
    row = table.curve(2.0, 0.4, 0.0)[60]
    point = table.at_density(2.0, row[9], 0.4, 0.0)
    assert point.vgs_v == pytest.approx(row[1], abs=1e-9)
    assert point.gm_id == pytest.approx(row[10], rel=1e-9)
    assert table.at_vgs(2.0, row[1], 0.4, 0.0).id_w == pytest.approx(row[9], rel=1e-9)

    # VGS is blended linearly and ID/W in log between grid points, so the two reads are
    # inverses only to a few percent there
    between = table.at_density(2.0, row[9], 0.3, 0.2)
    assert table.at_vgs(2.0, between.vgs_v, 0.3, 0.2).id_w == pytest.approx(row[9], rel=0.05)


def test_interpolation_outside_the_sweep_fails(inputs):
    tables, _, _ = inputs
    table = tables[(sizer.PFET, "tt")]
    with pytest.raises(TableError, match="VDS = 0.05 V is outside"):
        table.at_density(2.0, 1e-9, 0.05, 0.0)
    with pytest.raises(TableError, match="outside the sweep"):
        table.at_density(2.0, 1.0, 1.65, 0.0)


def test_density_at_a_gm_id_reads_back(inputs):
    tables, _, _ = inputs
    table = tables[(sizer.PFET, "ss_hot")]
    density = table.density_at_gm_id(8.0, 14.0, 1.65)
    assert table.at_density(8.0, density, 1.65).gm_id == pytest.approx(14.0, rel=1e-3)
    assert table.at_density(8.0, density * 1.5, 1.65).gm_id < 14.0
    with pytest.raises(TableError, match="never falls through 1e\\+03"):
        table.density_at_gm_id(8.0, 1000.0, 1.65)
