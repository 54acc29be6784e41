#!/usr/bin/env python3
# ============================================================================
# logic_tests.py    cocotb bench of the calibration logic on the model
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kondor import model_fit  # noqa: E402

TOP = "kb_logic_top"
MODULE = "test_kb_logic"
PERIOD_NS = 20
MODEL = "rtl/kb_macro_model.sv"
ALIAS_PATCH = "tests/cases/model_alias_a3.patch"

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------
# Each build is one parameter set of the model, elaborated in its own folder.
# The named maps come from the write widths against W_WRITE and the LE
# closing times against T_BITLINE + T_SENSE. In 0xE8 code 4 closes LE too
# early to read although its write passes, and codes 0 to 2 fail the write.

NOMINAL = ["calibration_then_march", "first_access_is_inverse_write", "row15_pattern_at_power_up",
           "sweep_between_user_accesses", "reset_during_calibration", "reset_during_sweep",
           "late_user_inputs"]
MAPS = ["calibration_of_map", "sweep_between_user_accesses"]

BUILDS = [
    # name       map     parameters                          cases                    patch
    ("nominal",  None,   {},                                 NOMINAL,                 None),
    ("map_00",   "0x00", {"W_WRITE": 8.0},                   ["calibration_of_map"],  None),
    ("map_80",   "0x80", {"W_WRITE": 7.0},                   MAPS,                    None),
    ("map_e0",   "0xE0", {"T_BITLINE": 3.2},                 MAPS,                    None),
    ("map_e8",   "0xE8", {"W_WRITE": 2.5, "LE4": 1.2},       MAPS,                    None),
    ("alias",    None,   {},                                 ["march_catches_alias"], ALIAS_PATCH),
]


def model_copy(folder, patch):
    """Copy of the model with a test patch applied, under the build folder."""
    copy = folder / "model"
    shutil.rmtree(copy, ignore_errors=True)
    (copy / "rtl").mkdir(parents=True)
    shutil.copy2(ROOT / MODEL, copy / MODEL)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=copy, check=True)
    return copy / MODEL


def run_build(runner, folder, name, named_map, parameters, cases, patch):
    build = folder / name
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    model = model_copy(build, patch) if patch else ROOT / MODEL
    sources = [ROOT / "tb" / "cocotb" / f"{TOP}.sv", ROOT / "rtl" / "kb_cal_fsm.sv", model]

    # The model's parameters come from a second top-level module of defparams.
    corner = build / "kb_logic_corner.sv"
    corner.write_text(model_fit.corner_module("kb_logic_corner", f"{TOP}.macro", parameters))
    runner.build(sources=sources + [corner], hdl_toplevel=TOP, build_dir=build, build_args=["-s", "kb_logic_corner"],
                 timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")

    environment = {"KB_LOGIC_MAP": named_map} if named_map else {}
    pattern = "|".join(cases)
    results = build / "results.xml"
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=build,
                test_filter=rf"^{MODULE}\.({pattern})$", results_xml=str(results),
                extra_env=environment, log_file=build / "sim.log")
    return results


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_results(path):
    """(name, failed, simulated ns) for each case in a cocotb results file."""
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        duration = 0.0
        for item in case.iter("property"):
            if item.get("name") == "sim_time_duration":
                duration = float(item.get("value"))
        cases.append((case.get("name"), failed or skipped, duration))
    return cases


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tests")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The simulator inherits this path, for the test module and kondor.rule.
    for path in (ROOT, ROOT / "tb" / "cocotb"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    problems = []
    tests = failures = 0
    simulated_ns = 0.0

    for name, named_map, parameters, cases, patch in BUILDS:
        try:
            results = run_build(runner, folder, name, named_map, parameters, cases, patch)
        except (Exception, SystemExit) as error:
            problems.append(f"{name}: build or simulation did not complete ({error}), see {folder / name}")
            failures += len(cases)
            continue
        try:
            found = read_results(results)
        except (OSError, ElementTree.ParseError) as error:
            problems.append(f"{name}: results not read ({error})")
            failures += len(cases)
            continue

        ran = {case for case, _, _ in found}
        missing = [case for case in cases if case not in ran]
        if missing:
            problems.append(f"{name}: cases not run: {', '.join(missing)}")
            failures += len(missing)
        for case, failed, duration in found:
            tests += 1
            failures += int(failed)
            simulated_ns += duration
            print(f"{name:10s} {case:32s} {'FAIL' if failed else 'pass'}", file=sys.stderr)

    if tests == 0:
        problems.append("no test ran")
    for problem in problems:
        print(f"logic_tests: {problem}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"tests = {tests}")
    print(f"cycles = {round(simulated_ns / PERIOD_NS)}")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
