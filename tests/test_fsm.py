# ============================================================================
# test_fsm.py    Icarus self-check of the calibration state machine
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_calibration_logic_self_check(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH, so the state machine was not simulated")
    image = tmp_path / "kb_fsm_smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "kb_fsm_smoke",
                    "rtl/kb_cal_fsm.sv", "tb/kb_bench_top.sv", "tb/kb_fsm_smoke.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    counts = re.search(r"(?m)^(\d+) passed, (\d+) failed\s*$", done.stdout)
    assert counts, f"the self-check printed no count:\n{done.stdout[-2000:]}"
    assert int(counts[2]) == 0 and int(counts[1]) > 0, done.stdout[-4000:]
    assert done.returncode == 0
