#!/usr/bin/env python3
# ============================================================================
# model.py    macro model against the transistors at one corner
# ============================================================================
"""Fits the macro model on the blocks alone, calibrates it, and compares its read.

signoff runs this once for each corner. The pulse-ladder deck, a row run, a
column run and a flop probe run, each on the corner's nominal models, give
the model's parameters (kondor.model_fit). The model then runs calibration,
the march and the sweep in Icarus with the state machine and the macro
bench's own checker. The transistor figure is the column bench's chained
path (control slice, pulse generator, row drivers and column) read at the
model's code, and the code search on the same deck gives the transistors'
own code.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kondor import column, model_fit, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/kb_model_bench.sv", "tb/kb_bench_top.sv", "rtl/kb_macro_model.sv", "rtl/kb_cal_fsm.sv"]
FIGURES = ("bit_errors", "cal_cycles", "code", "cal_fail", "sweep_map", "bench_cycles", "q_write_changes")


def child_cpu():
    """User and system time of every finished child process, in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(folder, values):
    """Calibration, march and sweep on the model in Icarus; the figures that its bench prints."""
    image = folder / "kb_model_bench.vvp"
    corner = folder / "kb_model_corner.sv"
    corner.write_text(model_fit.corner_module("kb_model_corner", "kb_model_bench.macro", values))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "kb_model_bench", "-s", "kb_model_corner",
                    *SOURCES, str(corner)], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, check=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    figures = {}
    for name in FIGURES + ("access_ns",):
        found = re.search(rf"(?m)^{name} = (\S+)$", done.stdout)
        if not found:
            raise column.BenchError(f"the model bench printed no {name}; see {folder / 'model.log'}")
        figures[name] = float(found[1])
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time() + child_cpu()
    runs = {}

    nominal = folder / "nominal_header.spice"
    nominal.write_text(column.nominal_header(header.read_text()))

    # pulse ladder: the sign-off deck itself
    before = child_cpu()
    log = column.run_ngspice(model_fit.ladder_deck(nominal, netlist), folder, "ladder")
    runs["ladder"] = child_cpu() - before
    printed = model_fit.ladder_figures(log)
    trace = waves.read(folder / model_fit.LADDER_WAVES)
    widths, closes = model_fit.ladder(trace.time, trace["clk"], trace["pulse"], trace["le"], vdd)
    for code, width in enumerate(widths):
        if abs(width * 1e9 - printed[f"width{code}"]) > 2e-3:
            raise column.BenchError(f"code {code} is {width * 1e9:.4f} ns wide in the waves and "
                                    f"{printed[f'width{code}']:.4f} ns in the ladder's own figures")
    ladder_at = model_fit.ladder_edges(trace, vdd, code=7)

    # row driver
    before = child_cpu()
    column.run_ngspice(model_fit.row_deck(nominal, netlist, vdd, ladder_at, "row_waves.txt"), folder, "row")
    runs["row"] = child_cpu() - before
    row = model_fit.row_delays(waves.read(folder / "row_waves.txt"), vdd)

    # column
    before = child_cpu()
    column.run_ngspice(model_fit.column_deck(nominal, netlist, vdd, ladder_at, row, widths[7],
                                             "column_waves.txt", "column_trip.txt"), folder, "column")
    runs["column"] = child_cpu() - before
    trip = model_fit.trip_point(waves.read(folder / "column_trip.txt"))
    stages = model_fit.column_stages(waves.read(folder / "column_waves.txt"), trip, vdd)

    # setup and hold of the input flops, coarse and then fine
    before = child_cpu()
    offsets = {"rise": model_fit.PROBE_COARSE, "fall": model_fit.PROBE_COARSE}
    for name in ("probe_coarse", "probe_fine"):
        deck, probes = model_fit.probe_deck(nominal, netlist, vdd, f"{name}_waves.txt", offsets)
        column.run_ngspice(deck, folder, name)
        found = model_fit.captures(waves.read(folder / f"{name}_waves.txt"), probes, vdd)
        offsets = model_fit.split_offsets(found)
    runs["probe"] = child_cpu() - before
    step = (model_fit.PROBE_COARSE[1] - model_fit.PROBE_COARSE[0]) / model_fit.PROBE_SPLIT
    setup, hold = model_fit.setup_hold(found, step)

    values = model_fit.parameters(widths, closes, ladder_at, row, stages) | {"T_SETUP": setup * 1e9, "T_HOLD": hold * 1e9}

    # the model, calibrated by the state machine
    before = child_cpu()
    model = run_model(folder, values)
    runs["icarus"] = child_cpu() - before
    code = int(model["code"])

    # transistors: their own code, and the chained read at the model's code
    before = child_cpu()
    first, transistor_code, _, _ = column.find_code(folder, nominal, netlist, vdd)
    runs["search"] = child_cpu() - before
    before = child_cpu()
    reference = column.judge_sample(folder, nominal, netlist, vdd, code, name="reference")
    runs["reference"] = child_cpu() - before
    error = (model["access_ns"] - reference["t_access_ns"]) / reference["t_access_ns"] * 100

    for name, value in sorted(values.items()):
        print(f"{name.lower()}_ns = {value:.4f}")
    print(f"row_pulse_to_rwl_ns = {row['rwl_rise'][0] * 1e9:.4f}")
    print(f"column_rwl_to_trip_ns = {stages['t_bitline'] * 1e9:.4f}")
    print(f"code = {code}")
    print(f"cal_fail = {int(model['cal_fail'])}")
    print(f"sweep_map = {int(model['sweep_map'])}")
    print(f"cal_cycles = {int(model['cal_cycles'])}")
    print(f"bit_errors = {int(model['bit_errors'])}")
    print(f"q_write_changes = {int(model['q_write_changes'])}")
    print(f"access_ns = {model['access_ns']:.4f}")
    print(f"transistor_code = {transistor_code}")
    print(f"transistor_first_pass = {first}")
    print(f"transistor_access_ns = {reference['t_access_ns']:.4f}")
    print(f"transistor_failures = {reference['failures']}")
    print(f"code_difference = {abs(code - transistor_code)}")
    print(f"access_signed_error_pct = {error:.3f}")
    print(f"access_error_pct = {abs(error):.3f}")
    print(f"cycles = {int(model['bench_cycles'])}")
    for name, seconds in runs.items():
        print(f"cpu_{name}_s = {seconds:.2f}")
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.2f}")


if __name__ == "__main__":
    column.run_bench(main, "model")
