import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from . import (benches, datasheet, fit, measure, model, model_check, ngspice, physics, power,
               prediction, schematic, settling, sizer, sweep, tables)
from .corners import LIMITS, CornerError, read_corners
from .sizes import SIZES, SizesError, check_sizes, read_sizes


def run_sweep(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    written = sweep.sweep(corners, arguments.output, arguments.width, arguments.workers,
                          arguments.runs)
    for path in written:
        print(f"sweep: wrote {path}")
    return 0


def run_fit(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    loaded = tables.load_tables(arguments.tables, corners, tuple(sweep.DEVICES),
                                arguments.limits)
    fits = fit.fit(loaded)
    output = arguments.output or arguments.tables / "eta.csv"
    fit.write_eta(fits, output)
    print(f"fit: wrote {output}")

    lines = fit.check(loaded, fits)
    for line in lines:
        print(f"weak inversion: {line}")
    misses = [line for line in lines if not line.passed]
    if misses:
        print(f"weak inversion: {len(misses)} of {len(lines)} lines miss "
              f"{100 * fit.TOLERANCE:g} %")
        return 1
    print(f"weak inversion: all {len(lines)} lines within {100 * fit.TOLERANCE:g} %")
    return 0


def run_compare(arguments: argparse.Namespace) -> int:
    if arguments.committed.suffix == ".rst":
        problems = datasheet.compare(arguments.committed, arguments.built)
    else:
        problems = tables.compare(arguments.committed, arguments.built)
    for problem in problems:
        print(f"compare: {problem}")
    if problems:
        print(f"compare: {arguments.built} differs from {arguments.committed}")
        return 1
    print(f"compare: {arguments.built} matches {arguments.committed}")
    return 0


def run_datasheet(arguments: argparse.Namespace) -> int:
    sheet = datasheet.build(arguments.report, arguments.sizes, arguments.pixel, arguments.config,
                            arguments.pending, arguments.output.stem)
    for path in datasheet.write(sheet, arguments.output):
        print(f"datasheet: wrote {path}")
    return 0


def run_size(arguments: argparse.Namespace) -> int:
    command = " ".join(["python -m akin_sizer.cli size", str(arguments.intent)]
                       + ([f"--output {arguments.output}"] if arguments.output != sizer.OUTPUT
                          else []))
    result = sizer.run(arguments.intent, arguments.output, arguments.tables, arguments.limits,
                       command)
    for length, miss in result.misses:
        print(f"size: shorter M1 rejected: {miss}")
    print(f"size: current {result.current_a * 1e9:.3f} nA, {result.intent.mirror_ratio} x "
          f"{result.intent.reference_na:g} nA / {result.choice.diode.units}; the reset needs "
          f"{result.need_a * 1e9:.3f} nA at {result.need_corner}")
    print(f"size: {'device':6} {'model':16} {'W um':>7} {'L um':>6} {'units':>5}")
    for device in result.choice.amplifier + result.choice.bias:
        print(f"size: {device.name:6} {device.model:16} {device.w_um:7g} {device.l_um:6g} "
              f"{device.units:5d}")
    print(f"size: {'corner':8} {'gm1 nS':>7} {'gain dB':>7} {'I nA':>6} {'reset V':>7} "
          f"{'top V':>6} {'settle us':>9}")
    for name, figures in result.predictions.items():
        print(f"size: {name:8} {figures['gm1_s'] * 1e9:7.2f} {figures['gain_db']:7.2f} "
              f"{figures['current_na']:6.3f} {figures['reset_v']:7.3f} "
              f"{figures['out_max_v']:6.3f} {figures['settle_us']:9.2f}")
    print(f"size: detector-bias sigma {result.sigma_mv['m1_m4']:.2f} mV (M1 "
          f"{result.sigma_mv['m1']:.2f}, M4 {result.sigma_mv['m4']:.2f}; reference diode "
          f"{result.sigma_mv['bias']:.2f})")
    print(f"size: wrote {arguments.output}")
    return 0


def run_schematic(arguments: argparse.Namespace) -> int:
    command = f"python -m akin_sizer.cli schematic {arguments.sizes}"
    for path in schematic.write(read_sizes(arguments.sizes), arguments.output, command):
        print(f"schematic: wrote {path}")
    return 0


def capacitance_ff(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance in fF above zero")
    return value


def run_benches(arguments: argparse.Namespace) -> int:
    options = ngspice.spice_options(arguments.config)
    sizes = read_sizes(arguments.sizes)
    if arguments.detector_ff is not None:
        intended = sizes.detector_ff
        sizes = check_sizes(dataclasses.replace(sizes, detector_ff=arguments.detector_ff))
        print(f"benches: detector {sizes.detector_ff:g} fF from --detector-ff, in place of the "
              f"intent's {intended:g} fF; the amplifier stays as sized")
    timing = benches.timing(arguments.pixel, ngspice.kit_root(), sizes)
    for path in benches.render(sizes, arguments.templates, arguments.output, options, timing):
        print(f"benches: wrote {path}")
    return 0


def run_check_prediction(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    options = ngspice.spice_options(arguments.config)
    sizes = prediction.read_predictions(arguments.sizes)
    print(f"prediction: physics.py loaded from {Path(physics.__file__).resolve()}")
    print(f"prediction: {arguments.sizes} against ngspice at "
          f"{', '.join(corner.name for corner in corners)} of {arguments.limits}")
    lines, passed = prediction.check(sizes, corners, options, arguments.runs, arguments.workers)
    for line in lines:
        print(f"prediction: {line}")
    print(f"prediction: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


def run_settling(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    sizes = prediction.read_predictions(arguments.sizes)
    print(f"settling: {arguments.deck} at {', '.join(corner.name for corner in corners)}, "
          f"times in us, beside the settle_us of {arguments.sizes}")
    measured = settling.simulate(arguments.deck, arguments.pixel, corners, arguments.runs,
                                 arguments.workers)
    for line in settling.report(measured, sizes):
        print(f"settling: {line}")
    return 0


def run_model(arguments: argparse.Namespace) -> int:
    command = " ".join(["python -m akin_sizer.cli model", str(arguments.sizes),
                        f"--extracted {arguments.extracted}", f"--output {arguments.output}"])
    models = model.build(arguments.sizes, arguments.pixel, arguments.extracted,
                         ngspice.kit_root(), arguments.tables, read_corners(arguments.limits))
    model.write_library(models, arguments.output, command)
    print(f"model: {'corner':8} {'CF low fF':>9} {'CF high fF':>10} {'gain':>7} {'reset V':>7} "
          f"{'limit V':>7} {'MR fC':>6} {'step low mV':>11}")
    for entry in models:
        values = entry.values
        print(f"model: {entry.corner:8} {values['cf_low'] * 1e15:9.3f} "
              f"{values['cf_high'] * 1e15:10.3f} {values['gain']:7.0f} "
              f"{values['reset_level']:7.3f} {values['out_limit']:7.3f} "
              f"{entry.pedestal.charge_fc:6.3f} "
              f"{values['pedestal_charge'] / values['cf_low'] * 1e3:11.1f}")
    print(f"model: wrote {arguments.output}")
    return 0


def run_check_model(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    print(f"check-model: {arguments.library} on {arguments.deck} at "
          f"{', '.join(corner.name for corner in corners)}, against {arguments.transistor}")
    runs = model_check.simulate(arguments.library, arguments.osdi, arguments.deck,
                                arguments.pixel, corners, arguments.runs, arguments.workers)
    rows = model_check.check(arguments.transistor, runs)
    for line in model_check.report(rows):
        print(f"check-model: {line}")
    misses = [row for row in rows if row.passed is False]
    for row in misses:
        print(f"check-model: MISS {row.name}: {model_check.error_text(row)}, "
              f"limit {row.limit}")
    print(f"check-model: {'fail' if misses else 'pass'}")
    return 1 if misses else 0


def watts(value: float) -> str:
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}W"
    return f"{value * 1e12:.4g} pW"


def run_power(arguments: argparse.Namespace) -> int:
    corners = read_corners(arguments.limits)
    if arguments.corner:
        corners = [power.corner_of(arguments.corner, arguments.limits)]
    for corner in corners:
        array = power.model(power.read_currents(arguments.sizes, corner), arguments.columns,
                            arguments.rows, arguments.outputs)
        terms = array.terms
        print(f"power: {arguments.sizes} at {corner.name} ({corner.vdd:g} V), "
              f"{array.columns} columns, {array.rows} rows, {array.outputs} outputs")
        print(f"power: {'term':<14} {'each':>10} {'count':>9} {'power':>10}")
        for name, each, count, term in (
                ("M N P_pixel", array.pixel_w, array.columns * array.rows, terms["pixel"]),
                ("M P_common", array.common_w, array.columns, terms["column"])):
            print(f"power: {name:<14} {watts(each):>10} {count:>9} {watts(term):>10}")
        for name in ("M P_cb", "n P_output"):
            print(f"power: {name:<14} {'not built':>10}")
        print(f"power: {'P_bias':<14} {watts(array.bias_w):>10} {1:>9} {watts(terms['bias']):>10}")
        print(f"power: {'P_logic':<14} {'not built':>10}")
        print(f"power: {'total':<14} {'':>10} {'':>9} {watts(array.total_w):>10}, pixel array "
              f"{100 * terms['pixel'] / array.total_w:.1f} %")
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="akin-sizer")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sweep", help="device tables from ngspice")
    command.add_argument("--width", type=float, default=sweep.WIDTH_UM, help="um")
    command.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    command.add_argument("--output", type=Path, default=tables.TABLES)
    command.add_argument("--runs", type=Path, default=Path("build/runs/sweep"))
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.set_defaults(run=run_sweep)

    command = commands.add_parser("fit", help="eta per device, corner and length, then the "
                                  "weak-inversion check")
    command.add_argument("--tables", type=Path, default=tables.TABLES)
    command.add_argument("--output", type=Path)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.set_defaults(run=run_fit)

    command = commands.add_parser("compare", help="committed tables, or a committed datasheet "
                                  "(.rst), against rebuilt ones")
    command.add_argument("committed", type=Path)
    command.add_argument("built", type=Path)
    command.set_defaults(run=run_compare)

    command = commands.add_parser("datasheet", help="the pixel's datasheet from the sizes and "
                                  "one sign-off run")
    command.add_argument("--report", type=Path, default=datasheet.REPORT)
    command.add_argument("--sizes", type=Path, default=SIZES)
    command.add_argument("--pixel", type=Path, default=datasheet.PIXEL)
    command.add_argument("--config", type=Path, default=datasheet.CONFIG)
    command.add_argument("--pending", type=Path, default=datasheet.PENDING)
    command.add_argument("--output", type=Path, default=datasheet.OUTPUT,
                         help="the rst; its plots go into the folder of the same name beside it")
    command.set_defaults(run=run_datasheet)

    command = commands.add_parser("size", help="sizes, bias and predictions from the intent")
    command.add_argument("intent", type=Path, nargs="?", default=sizer.INTENT)
    command.add_argument("--output", type=Path, default=sizer.OUTPUT)
    command.add_argument("--tables", type=Path, default=tables.TABLES)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.set_defaults(run=run_size)

    command = commands.add_parser("schematic", help="the amplifier's xschem schematic and "
                                  "symbol from the sizes")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--output", type=Path, default=Path("build/xschem"))
    command.set_defaults(run=run_schematic)

    command = commands.add_parser("benches", help="testbenches from the Jinja2 templates and "
                                  "the sizes")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--templates", type=Path, default=Path("templates"))
    command.add_argument("--output", type=Path, default=Path("build/benches"))
    command.add_argument("--pixel", type=Path, default=Path("build/netlist/pixel.spice"),
                         help="pixel netlist, whose capacitors set the ramp timing")
    command.add_argument("--config", type=Path, default=ngspice.CONFIG)
    command.add_argument("--detector-ff", type=capacitance_ff,
                         help="detector capacitance in place of the intent's, for a study of the "
                         "sized pixel on another detector")
    command.set_defaults(run=run_benches)

    command = commands.add_parser("power", help="the power model's terms and total from the "
                                  "sizes")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--columns", type=int, default=1024, help="M")
    command.add_argument("--rows", type=int, default=1024, help="N")
    command.add_argument("--outputs", type=int, default=8, help="n, the output buffers")
    command.add_argument("--corner", help="one corner of the limits file; every corner if left out")
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.set_defaults(run=run_power)

    command = commands.add_parser("check-prediction", help="the sizer's gm, gm/ID, gain and "
                                  "current against ngspice at every corner")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--config", type=Path, default=ngspice.CONFIG)
    command.add_argument("--runs", type=Path, default=prediction.RUNS)
    command.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    command.set_defaults(run=run_check_prediction)

    command = commands.add_parser("settling", help="the reset bench's cases at every corner "
                                  "beside the sizer's settling time")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--deck", type=Path, default=Path("build/benches/reset.sp"))
    command.add_argument("--pixel", type=Path, default=Path("build/netlist/pixel.spice"))
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--runs", type=Path, default=settling.RUNS)
    command.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    command.set_defaults(run=run_settling)

    command = commands.add_parser("model", help="the behavioural model's parameters per corner")
    command.add_argument("sizes", type=Path, nargs="?", default=SIZES)
    command.add_argument("--pixel", type=Path, default=Path("build/netlist/pixel.spice"))
    command.add_argument("--extracted", type=Path, default=model.EXTRACTED,
                         help="the pixel as signoff extract writes it")
    command.add_argument("--tables", type=Path, default=tables.TABLES)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--output", type=Path, default=model.LIBRARY)
    command.set_defaults(run=run_model)

    command = commands.add_parser("check-model", help="the behavioural model's ramp against the "
                                  "sign-off's transistor-level ramp")
    command.add_argument("--library", type=Path, default=model.LIBRARY)
    command.add_argument("--osdi", type=Path, default=model_check.OSDI)
    command.add_argument("--deck", type=Path, default=Path("build/benches/ramp.sp"))
    command.add_argument("--pixel", type=Path, default=Path("build/netlist/pixel.spice"))
    command.add_argument("--transistor", type=Path, default=model_check.TRANSISTOR)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--runs", type=Path, default=model_check.RUNS)
    command.add_argument("--workers", type=int, default=model_check.WORKERS)
    command.set_defaults(run=run_check_model)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (CornerError, tables.TableError, ngspice.SpiceError, sizer.SizerError, SizesError,
            schematic.SchematicError, benches.BenchError, prediction.PredictionError,
            settling.SettlingError, datasheet.DatasheetError, model.ModelError,
            measure.MeasureError, power.PowerError, ValueError) as error:
        print(f"akin-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
