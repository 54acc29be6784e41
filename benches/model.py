#!/usr/bin/env python3
# ============================================================================
# model.py    macro model against the transistors at one corner
# ============================================================================
"""Fits the macro model at the corner, calibrates it, and compares its read.

signoff runs this once for each corner. Three block runs on the corner's
nominal models give the model's parameters (kondor.model_fit). The model
then runs calibration, the march and the sweep in Icarus with the state
machine and the macro bench's own checker. The transistor reference is the
column bench's deck at the model's code, a run apart from those that fit
the model, and the code search on the same deck gives the transistors' own
code.
"""

import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kondor import column, model_fit, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/kb_model_bench.sv", "tb/kb_bench_top.sv", "rtl/kb_macro_model.sv", "rtl/kb_cal_fsm.sv"]
FIGURES = ("bit_errors", "cal_cycles", "code", "cal_fail", "sweep_map", "bench_cycles", "q_write_changes")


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
    started = time.process_time()
    cpu = 0.0

    nominal = folder / "nominal_header.spice"
    nominal.write_text(column.nominal_header(header.read_text()))

    # pulse widths of the eight codes
    log = column.run_ngspice(model_fit.ladder_deck(nominal, netlist, vdd, "ladder_waves.txt"), folder, "ladder")
    cpu += column.cpu_seconds(log)
    trace = waves.read(folder / "ladder_waves.txt")
    widths, closes = model_fit.ladder(trace.time, trace["clk"], trace["pulse"], trace["latch_en"], vdd)

    # stage delays and the write window at code 7
    log = column.run_ngspice(model_fit.read_path_deck(nominal, netlist, vdd, "path_waves.txt", "path_trip.txt"),
                             folder, "path")
    cpu += column.cpu_seconds(log)
    trip = model_fit.trip_point(waves.read(folder / "path_trip.txt"))
    path = model_fit.read_path(waves.read(folder / "path_waves.txt"), trip, vdd)

    # setup and hold of the input flops
    deck, probes = model_fit.probe_deck(nominal, netlist, vdd, "probe_waves.txt")
    log = column.run_ngspice(deck, folder, "probe")
    cpu += column.cpu_seconds(log)
    setup, hold = model_fit.setup_hold(waves.read(folder / "probe_waves.txt"), probes, vdd)

    values = model_fit.parameters(widths, closes, path) | {"T_SETUP": setup * 1e9, "T_HOLD": hold * 1e9}

    # the model, calibrated by the state machine
    model = run_model(folder, values)
    code = int(model["code"])

    # transistors: their own code, and a read at the model's code
    first, transistor_code, _, search_cpu = column.find_code(folder, nominal, netlist, vdd)
    cpu += search_cpu
    reference = column.judge_sample(folder, nominal, netlist, vdd, code, name="reference")
    cpu += reference["cpu_s"]
    error = abs(model["access_ns"] - reference["t_access_ns"]) / reference["t_access_ns"] * 100

    for name, value in sorted(values.items()):
        print(f"{name.lower()}_ns = {value:.4f}")
    print(f"t_margin_ns = {path['t_margin'] * 1e9:.4f}")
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
    print(f"access_error_pct = {error:.3f}")
    print(f"cycles = {int(model['bench_cycles'])}")
    print(f"cpu_s = {cpu + time.process_time() - started:.2f}")


if __name__ == "__main__":
    column.run_bench(main, "model")
