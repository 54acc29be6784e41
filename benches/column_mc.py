#!/usr/bin/env python3
# ============================================================================
# column_mc.py    critical column under mismatch at the corner's code
# ============================================================================
"""Finds the corner's code on the nominal column, then judges one sample.

signoff runs this once for each corner and sample, with the kit's models in
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. The code search uses the
header with its mismatch sections exchanged for the nominal ones, in one
ngspice process that steps the code and stops at the first pass, and keeps
the state machine's rule (first pass plus one guard step).

cpu_s is true CPU time: the user plus system time of the two ngspice
processes, from getrusage of the finished children, and of the bench's own
Python. trip_fallback is 1 where the trip sweep's first point needed more
than dynamic gmin stepping.
"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kondor import column  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    # code search on the nominal column
    nominal = folder / "nominal_header.spice"
    nominal.write_text(column.nominal_header(header.read_text()))
    first, code, flagged, search_cpu = column.find_code(folder, nominal, netlist, vdd)

    # the sample at that code
    figures = column.judge_sample(folder, header, netlist, vdd, code)

    print(f"code = {code}")
    print(f"first_pass = {first}")
    print(f"code_flagged = {int(flagged)}")
    for name in ("failures", "q_errors", "read_disturbs", "read_margin_mv", "write_level_pct", "trip_v", "switch_v",
                 "le_slack_ps", "latch_hold_ps", "t_access_ns", "trip_fallback"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"cpu_s = {search_cpu + figures['cpu_s'] + time.process_time() - started:.2f}")


if __name__ == "__main__":
    column.run_bench(main, "column_mc")
