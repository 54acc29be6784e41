#!/usr/bin/env python3
# ============================================================================
# logic_reset.py    Icarus reset test of the calibration logic
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/kb_reset_check.sv", "rtl/kb_cal_fsm.sv"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "kb_reset_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "kb_reset_check", *SOURCES],
                   cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                          check=True, timeout=300)
    found = re.search(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    cycles = re.search(r"(?m)^reset_cycles = (\d+)$", done.stdout)
    if not found or not cycles:
        sys.exit(f"logic_reset: the reset test printed no count:\n{done.stdout[-1000:]}")
    print(f"unknown_outputs = {found[1]}")
    print(f"reset_cycles = {cycles[1]}")


if __name__ == "__main__":
    main()
