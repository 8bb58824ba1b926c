import os
import re
import traceback
from pathlib import Path

from .measure import LONG_RESET_S, MODES, WAIT_S
from .netlist import NetlistError, read_subcircuit, subcircuit
from .sizes import BIAS_PORTS, Sizes

SUFFIX = ".sp.j2"

# integration ramps: 1.5 V in about 100 us at typical capacitance, run to 2 V of travel
RAMP_V = 1.5
RAMP_US = 100
TRAVEL_V = 2.0
RELEASE_US = 5
STEP_US = 0.2

# reset cases in 10 fF mode: edges, the dark wait before case A's ramp, the overexposure at ten
# times the ramp current for 1 ms, and case C's reset before its release
EDGE_US = 0.01
DARK_US = 20
BRIGHT = 10
BRIGHT_US = 1000
HOLD_US = 20
RESET_STEP_US = 0.05

# readout in 110 fF mode: the column line of 1024 rows at the 18 um pitch in met2, 0.3 um wide,
# with the kit's cap-high extraction rules (23.5 aF/um2 and 46.0 aF/um per edge, 1.83 pF), and the
# sources of the 1022 followers not on the bench (about 0.7 fF each at 0 V); each pixel is read for
# 10 us
ROWS = 1024
COLUMN_PF = 2.5
SINK_UA = 1.0
SINK_W_UM = 5.0
SINK_L_UM = 2.0
SAMPLE_DELAY_US = 5
READ_US = 10

# The amplifier's 10 nA slews out back after CH's charge is shared: from a hold left at the dark
# level, out is within 1 mV of its level 9 us after sh rises at ss_hot.
SAMPLE_US = 10

# A bright hold rises with col through the follower's gate while it is read, and must stay near
# the supply at -40 C and 3.0 V. At ss, 0.25 V over it, MSP's diffusion on hold leaks 0.1 nA
# into its nwell.
LIFT_V = 0.8
READOUT_STEP_US = 0.02

# the power bench's tile
TILE_ROWS = 4
TILE_COLUMNS = 4
TILE_STEP_US = 0.1

# The stop time allows this much device and wiring capacitance beyond the drawn capacitors. The
# extracted pixel's 10 fF mode charges 11 % to 17 % more than the kit's formula, mostly the
# plates' own coupling, and its 110 fF mode 6 % to 8 % more.
WIRING = 1.25

FEEDBACK = {"high": ("CF1", "CF2"), "low": ("CF1",)}
MIM_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_{corner}.spice"
MIM_PARAMETER = re.compile(r"^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*"
                           r"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.MULTILINE)


class BenchError(Exception):
    pass


def _line(error: Exception, filename: str) -> int | None:
    """The template line a render error came from, out of the traceback Jinja2 rewrites."""
    lines = [frame.lineno for frame in traceback.extract_tb(error.__traceback__)
             if frame.filename == filename]
    return lines[-1] if lines else None


def _where(path: Path | str, line: int | None) -> str:
    return f"{path} line {line}" if line else str(path)


def mim_parameters(kit: Path, corner: str) -> tuple[float, float]:
    """Capacitance per area (F/um2) and growth of each side (um) of cap_mim_m3_1 at a kit corner,
    with corner_factor 1 as the kit's library sections set it."""
    path = Path(kit) / MIM_PARAMETERS.format(corner=corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for match in MIM_PARAMETER.finditer(text):
        try:
            found[match[1]] = float(match[2]) + float(match[3])
        except ValueError:
            raise BenchError(f"{path}: sw_cap_mim_{match[1]} is not a number") from None
    for key in ("ca", "dw"):
        if key not in found:
            raise BenchError(f"{path}: no sw_cap_mim_{key} of the form {{a+corner_factor*b}}")
    if found["ca"] <= 0:
        raise BenchError(f"{path}: sw_cap_mim_ca is {found['ca']:g}, not positive")
    return found["ca"], found["dw"] * 1e6


def feedback_ff(pixel: Path, kit: Path, corner: str) -> dict[str, float]:
    """The drawn feedback capacitance of each gain mode at a kit corner, in fF."""
    area, growth = mim_parameters(kit, corner)
    try:
        cell = read_subcircuit(pixel, "pixel")
        drawn = {name: (cell.device(name).size("w"), cell.device(name).size("l"))
                 for names in FEEDBACK.values() for name in names}
    except NetlistError as error:
        raise BenchError(str(error)) from None
    return {mode: sum(area * (drawn[name][0] + growth) * (drawn[name][1] + growth) * 1e15
                      for name in names)
            for mode, names in FEEDBACK.items()}


def charged_ff(pixel: Path, kit: Path, sizes: Sizes) -> dict[str, float]:
    """The capacitance that each mode's detector current charges at the cap-high corner, in fF,
    with the sizer's lowest predicted gain."""
    gain = 10 ** (min(sizes.gain_db.values()) / 20)
    high = feedback_ff(pixel, kit, "high")

    # The detector enters only through the finite gain, as (CF + Cdet + M1's gate) / A. M1's
    # gate (8 fF to 10 fF) is not in the sizes and is left out, which shortens a stop time by
    # about 0.01 us.
    return {mode: high[mode] * WIRING + (high[mode] * WIRING + sizes.detector_ff) / gain
            for mode in FEEDBACK}


def ramp_timing(pixel: Path, kit: Path, charged: dict[str, float]) -> dict[str, float]:
    """Detector currents for 1.5 V in 100 us at typical capacitance, and a stop time that lets
    each mode travel 2 V on the charged capacitance from its own t0."""
    typical = feedback_ff(pixel, kit, "nom")
    timing = {f"current_{mode}_na": RAMP_V * typical[mode] / RAMP_US for mode in FEEDBACK}
    travel_us = max(mode.settle_s * 1e6
                    + TRAVEL_V * charged[mode.name] / timing[f"current_{mode.name}_na"]
                    for mode in MODES)
    timing.update(release_us=RELEASE_US, step_us=STEP_US, stop_us=round(RELEASE_US + travel_us))
    return timing


def reset_timing(charged: dict[str, float], ramp: dict[str, float]) -> dict[str, float]:
    """Times (us) and currents (nA) of the reset cases in 10 fF mode, from the ramp bench's
    10 fF current."""
    current = ramp["current_low_na"]
    ramp_us = RELEASE_US + DARK_US
    find_us = ramp_us + RAMP_V * charged["low"] / current
    bright_end_us = RELEASE_US + BRIGHT_US
    again_us = bright_end_us + HOLD_US

    # the wait and the long reset are the specification's windows, whatever the detector
    stop_us = round(max(find_us, bright_end_us) + LONG_RESET_S * 1e6 + 50)
    if again_us + WAIT_S * 1e6 > stop_us:
        raise BenchError(f"case C's release at {again_us:g} us leaves less than the "
                         f"{WAIT_S * 1e6:g} us wait before {stop_us:g} us")
    return {"release_us": RELEASE_US, "edge_us": EDGE_US, "ramp_us": ramp_us,
            "current_na": current, "swing_v": RAMP_V, "find_us": round(find_us),
            "bright_na": BRIGHT * current, "bright_end_us": bright_end_us, "hold_us": HOLD_US,
            "again_us": again_us, "step_us": RESET_STEP_US, "stop_us": stop_us}


def readout_timing(charged: dict[str, float], ramp: dict[str, float]) -> dict[str, float]:
    """Times (us), currents and the column of the readout bench: B ramps in 110 fF mode with the
    ramp bench's current, both pixels sample, and B then A are read."""
    current = ramp["current_high_na"]
    ramp_us = RELEASE_US + DARK_US
    find_us = round(ramp_us + RAMP_V * charged["high"] / current)
    sample_us = find_us + SAMPLE_DELAY_US
    open_us = sample_us + SAMPLE_US
    read_b_us = open_us + 3
    read_a_us = read_b_us + READ_US
    end_us = read_a_us + READ_US
    return {"release_us": RELEASE_US, "edge_us": EDGE_US, "ramp_us": ramp_us,
            "current_na": current, "swing_v": RAMP_V, "find_us": find_us,
            "sample_us": sample_us, "open_us": open_us, "lift_us": open_us + 1,
            "lift_v": LIFT_V, "free_us": open_us + 1, "read_b_us": read_b_us,
            "read_a_us": read_a_us, "end_us": end_us, "stop_us": end_us + 1,
            "step_us": READOUT_STEP_US, "rows": ROWS, "column_pf": COLUMN_PF,
            "sink_ua": SINK_UA, "sink_w_um": SINK_W_UM, "sink_l_um": SINK_L_UM,
            "logic_v": 1.65}


def tile_timing() -> dict[str, float]:
    """Times (us) and the column loads of the power bench: every pixel in reset samples, vhb is
    lifted and row 0 is read."""
    sample_us = SAMPLE_DELAY_US
    open_us = sample_us + SAMPLE_US
    read_us = open_us + 3
    end_us = read_us + READ_US
    return {"edge_us": EDGE_US, "sample_us": sample_us, "open_us": open_us,
            "free_us": open_us + 1, "lift_us": open_us + 1, "lift_v": LIFT_V,
            "read_us": read_us, "end_us": end_us, "stop_us": end_us + 1,
            "step_us": TILE_STEP_US, "rows": TILE_ROWS, "columns": TILE_COLUMNS,
            "sink_ua": SINK_UA, "sink_w_um": SINK_W_UM, "sink_l_um": SINK_L_UM,
            "logic_v": 1.65}


def timing(pixel: Path, kit: Path, sizes: Sizes) -> dict[str, dict[str, float]]:
    charged = charged_ff(pixel, kit, sizes)
    ramp = ramp_timing(pixel, kit, charged)
    return {"ramp": ramp, "reset": reset_timing(charged, ramp),
            "readout": readout_timing(charged, ramp), "tile": tile_timing()}


def render(sizes: Sizes, templates: Path, output: Path, options: str,
           timing: dict[str, dict[str, float]]) -> list[Path]:
    """Every templates/NAME.sp.j2 as output/NAME.sp, filled from the sizes, with the detector of
    their intent, and each bench's timing (ramp, reset, readout, tile)."""
    # imported here, so that the power post script runs under a python3 without Jinja2
    import jinja2

    templates, output = Path(templates), Path(output)
    if not templates.is_dir():
        raise BenchError(f"no template folder {templates}")
    names = sorted(path.name for path in templates.glob(f"*{SUFFIX}") if path.is_file())
    if not names:
        raise BenchError(f"{templates} holds no *{SUFFIX} templates")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(templates),
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    context = {"reference_na": sizes.reference_na,
               "detector_ff": f"{sizes.detector_ff:.12g}",
               "bias": subcircuit("ctia_bias", BIAS_PORTS, sizes.bias),
               "options": options,
               "sizes": sizes,
               **timing}

    # render every deck before writing any, so that one bad template leaves no mixed set
    texts = {}
    for name in names:
        path = templates / name
        filename = os.path.normpath(path)
        try:
            texts[name] = environment.get_template(name).render(context)
        except jinja2.TemplateSyntaxError as error:
            raise BenchError(f"{_where(error.filename or path, error.lineno)}: "
                             f"{error.message}") from None
        except jinja2.UndefinedError as error:
            raise BenchError(f"{_where(path, _line(error, filename))}: {error}") from None
        except UnicodeDecodeError:
            raise BenchError(f"{path}: not UTF-8 text") from None
        except Exception as error:
            raise BenchError(f"{_where(path, _line(error, filename))}: {error}") from error

    output.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = output / name.removesuffix(".j2")
        target.write_text(text)
        written.append(target)
    return written
