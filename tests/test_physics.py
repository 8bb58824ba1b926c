import pytest

from akin_sizer.physics import (gm_over_id, slope_factor, subthreshold_current, thermal_voltage,
                                total_power, transconductance)

VT_ROOM = 0.025865

# tile loads in watts
TILE = dict(pixel=26.4e-9, common=3.3e-6, column_buffer=1.0e-6, outputs=1, output=10e-6,
            bias=5e-6, logic=0.0)


@pytest.mark.parametrize("temp_c, volts", [
    (-40, 0.02009131),
    (27, 0.02586492),
    (85, 0.03086298),
])
def test_thermal_voltage(temp_c, volts):
    assert thermal_voltage(temp_c) == pytest.approx(volts, rel=1e-5)


@pytest.mark.parametrize("temp_c", [-273.15, -300])
def test_thermal_voltage_below_absolute_zero(temp_c):
    with pytest.raises(ValueError, match="not above absolute zero"):
        thermal_voltage(temp_c)


def test_gm_over_id():
    assert gm_over_id(2.2, thermal_voltage(27)) == pytest.approx(17.5738, rel=1e-4)


def test_transconductance_of_8_na():
    assert transconductance(8e-9, 2.2, thermal_voltage(27)) == pytest.approx(140.59e-9, rel=1e-4)


@pytest.mark.parametrize("eta", [0, -1.5])
def test_gm_over_id_needs_positive_eta(eta):
    with pytest.raises(ValueError, match="positive eta"):
        gm_over_id(eta, VT_ROOM)


def test_slope_factor():
    assert slope_factor(3, 1, 0.5) == 1.5


@pytest.mark.parametrize("c_ox", [0, -3])
def test_slope_factor_needs_oxide(c_ox):
    with pytest.raises(ValueError, match="oxide capacitance"):
        slope_factor(c_ox, 1, 0.5)


def test_subthreshold_current_in_saturation():
    current = subthreshold_current(1e-7, 2, 1, 0.5, 0.7, 1.0, 2.0, VT_ROOM)
    assert current == pytest.approx(4.187437e-9, rel=1e-6)


def test_subthreshold_current_keeps_the_drain_factor():
    # at VDS = VT the drain term is 1 - exp(-1), so the current drops to 0.632 of saturation
    current = subthreshold_current(1e-7, 2, 1, 0.5, 0.7, VT_ROOM, 2.0, VT_ROOM)
    assert current == pytest.approx(2.646965e-9, rel=1e-6)


def test_total_power():
    assert total_power(3, 5, **TILE) == pytest.approx(28.296e-6, rel=1e-9)


def test_total_power_charges_column_load_per_column():
    swapped = total_power(5, 3, **TILE)
    assert swapped == pytest.approx(36.896e-6, rel=1e-9)
    assert swapped != pytest.approx(total_power(3, 5, **TILE), rel=1e-6)


def test_total_power_pixel_term():
    doubled = dict(TILE, pixel=2 * TILE["pixel"])
    step = total_power(3, 5, **doubled) - total_power(3, 5, **TILE)
    assert step == pytest.approx(396e-9, rel=1e-9)


@pytest.mark.parametrize("columns, rows, outputs, name", [
    (-1, 5, 1, "columns is -1"),
    (3, -5, 1, "rows is -5"),
    (3, 5, -1, "outputs is -1"),
])
def test_total_power_rejects_negative_counts(columns, rows, outputs, name):
    with pytest.raises(ValueError, match=name):
        total_power(columns, rows, **dict(TILE, outputs=outputs))
