#!/usr/bin/env python3
# ============================================================================
# drift.py    code held across supply and temperature drift
# ============================================================================
"""Chooses the code at one end of supply and temperature and judges it at the other.

Calibration runs once, so a die that calibrates hot at the high rail and then
cools at the low rail keeps its first code. The corner's process is kept and
its own supply and temperature are replaced by the two ends of the operating
range. Both directions are judged, on the nominal column.
"""

import os
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kondor import column  # noqa: E402

# ----------------------------------------------------------------------------
# Operating ends
# ----------------------------------------------------------------------------

ENDS = {
    "hot_high": {"temp": 85,  "vdd": 1.32},
    "cold_low": {"temp": -20, "vdd": 0.9},
}


def end_header(text, temp, vdd):
    """The header with its temperature and supply lines replaced."""
    for pattern, line in ((r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp}"),
                          (r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise column.BenchError(f"expected one line matching {pattern!r} in the header, found {count}")
    return text


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    started = time.process_time()

    # headers at the two ends, corner's process
    nominal = column.nominal_header(header.read_text())
    headers = {}
    for name, end in ENDS.items():
        headers[name] = folder / f"header_{name}.spice"
        headers[name].write_text(end_header(nominal, **end))

    # code search at each end
    first, codes, cpu = {}, {}, 0.0
    for name, end in ENDS.items():
        first[name], codes[name], _, search_cpu = column.find_code(folder, headers[name], netlist, end["vdd"],
                                                                   name=f"search_{name}")
        cpu += search_cpu

    # each code judged at the other end
    results = []
    for chosen, judged in (("hot_high", "cold_low"), ("cold_low", "hot_high")):
        figures = column.judge_sample(folder, headers[judged], netlist, ENDS[judged]["vdd"], codes[chosen],
                                      name=f"judge_{chosen}_at_{judged}")
        cpu += figures["cpu_s"]
        results.append(figures)

    print(f"code_hot_high = {codes['hot_high']}")
    print(f"code_cold_low = {codes['cold_low']}")
    print(f"first_pass_hot_high = {first['hot_high']}")
    print(f"first_pass_cold_low = {first['cold_low']}")
    print(f"drift_failures = {sum(item['failures'] for item in results)}")
    print(f"drift_q_errors = {sum(item['q_errors'] for item in results)}")
    print(f"drift_read_margin_mv = {min(item['read_margin_mv'] for item in results):.4g}")
    print(f"drift_write_level_pct = {min(item['write_level_pct'] for item in results):.4g}")
    print(f"drift_le_slack_ps = {min(item['le_slack_ps'] for item in results):.4g}")
    print(f"cpu_s = {cpu + time.process_time() - started:.2f}")


if __name__ == "__main__":
    column.run_bench(main, "drift")
