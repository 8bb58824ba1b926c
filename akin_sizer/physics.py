import math

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c: float) -> float:
    """VT = kT/q in volts at a temperature in degrees Celsius."""
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not above absolute zero")
    return BOLTZMANN * kelvin / ELECTRON_CHARGE


def slope_factor(c_ox: float, c_si: float, c_ss: float) -> float:
    """eta = (Cox + Csi + Css) / Cox, from capacitances per unit area."""
    if c_ox <= 0:
        raise ValueError(f"oxide capacitance {c_ox} is not positive")
    return (c_ox + c_si + c_ss) / c_ox


def subthreshold_current(id0: float, width: float, length: float, vgs: float, vth: float,
                         vds: float, eta: float, vt: float) -> float:
    """Drain current in weak inversion, ID0 (W/L) exp((VGS - VTH)/(eta VT)) (1 - exp(-VDS/VT))."""
    return (id0 * width / length * math.exp((vgs - vth) / (eta * vt))
            * (1 - math.exp(-vds / vt)))


def gm_over_id(eta: float, vt: float) -> float:
    """gm/ID = 1/(eta VT), in 1/V."""
    if eta <= 0 or vt <= 0:
        raise ValueError(f"gm/ID needs a positive eta and VT, not {eta} and {vt}")
    return 1 / (eta * vt)


def transconductance(drain_current: float, eta: float, vt: float) -> float:
    """gm = ID / (eta VT), in siemens."""
    return drain_current * gm_over_id(eta, vt)


def total_power(columns: int, rows: int, pixel: float, common: float, column_buffer: float,
                outputs: int, output: float, bias: float, logic: float = 0.0) -> float:
    """M N P_pixel + M (P_common + P_cb) + n P_output + P_bias + P_logic, shared column load."""
    for name, count in (("columns", columns), ("rows", rows), ("outputs", outputs)):
        if count < 0:
            raise ValueError(f"{name} is {count}, not a count")
    return (columns * rows * pixel + columns * (common + column_buffer)
            + outputs * output + bias + logic)
