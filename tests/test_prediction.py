import pytest

from akin_sizer import prediction


def sizes(units: int = 1) -> dict:
    device = {"name": "M4", "model": "pfet_g5v0d10v5", "w_um": 1.425, "l_um": 8.0,
              "units": units, "fingers": 1, "drain": "n2", "gate": "vbp", "source": "vdd",
              "body": "vdd"}
    diode = dict(device, name="PA", drain="vbp", units=3)
    return {"amplifier": [device], "bias": {"reference_na": 100, "devices": [diode]}}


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


def test_figures_read_back():
    log = "gm1_s = 1.2e-07\nnoise\ngain_db = 81.5\n"
    assert prediction.read_figures(log, ("gm1_s", "gain_db")) == {"gm1_s": 1.2e-07,
                                                                  "gain_db": 81.5}


def test_missing_figure_fails():
    with pytest.raises(prediction.PredictionError, match="printed no gain_db"):
        prediction.read_figures("gm1_s = 1.2e-07\n", ("gm1_s", "gain_db"))


def test_garbled_figure_fails():
    with pytest.raises(prediction.PredictionError, match="cannot read 'gain_db = 81.5dB'"):
        prediction.read_figures("gain_db = 81.5dB\n", ("gain_db",))


def test_nan_figure_fails():
    with pytest.raises(prediction.PredictionError, match="not finite"):
        prediction.read_figures("gain_db = nan\n", ("gain_db",))
