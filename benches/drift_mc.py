#!/usr/bin/env python3
# ============================================================================
# drift_mc.py    mismatch sample judged cold with the hot code
# ============================================================================
"""Finds the code on the nominal column at 85 C and 1.32 V, and judges one
mismatch sample with it at -20 C and 0.9 V. A part that calibrates hot on the
high rail and then runs cold on the low rail keeps that code, so its guard
step must still cover the mismatch of every cell.
"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kondor import column  # noqa: E402
from drift import ENDS, end_header  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    started = time.process_time()

    # code chosen hot on the high rail, nominal column
    hot = folder / "header_hot_high.spice"
    hot.write_text(end_header(column.nominal_header(header.read_text()), **ENDS["hot_high"]))
    first, code, _, search_cpu = column.find_code(folder, hot, netlist, ENDS["hot_high"]["vdd"],
                                                  name="search_hot_high")

    # this sample, cold on the low rail
    cold = folder / "header_cold_low.spice"
    cold.write_text(end_header(header.read_text(), **ENDS["cold_low"]))
    figures = column.judge_sample(folder, cold, netlist, ENDS["cold_low"]["vdd"], code, name="sample_cold_low")

    print(f"code_hot_high = {code}")
    print(f"first_pass_hot_high = {first}")
    for name in ("failures", "q_errors", "read_margin_mv", "write_level_pct", "le_slack_ps"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"cpu_s = {search_cpu + figures['cpu_s'] + time.process_time() - started:.2f}")


if __name__ == "__main__":
    column.run_bench(main, "drift_mc")
