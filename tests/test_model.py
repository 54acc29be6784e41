# ============================================================================
# test_model.py    macro model under the macro bench's own march
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

from kondor import model_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/kb_model_bench.sv", "tb/kb_bench_top.sv", "rtl/kb_macro_model.sv", "rtl/kb_cal_fsm.sv"]


def run(tmp_path, **parameters):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH, so the model was not simulated")
    image = tmp_path / "kb_model_bench.vvp"
    corner = tmp_path / "kb_model_corner.sv"
    corner.write_text(model_fit.corner_module("kb_model_corner", "kb_model_bench.macro", parameters))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "kb_model_bench", "-s", "kb_model_corner",
                    *SOURCES, str(corner)], cwd=ROOT, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert "access_ns" in figures, done.stdout[-2000:]
    return figures


def test_defaults_calibrate_to_the_slow_corner_code(tmp_path):
    # LE closes at 1.17 ns for code 0 and 1.53 ns for code 1, the latch
    # node crosses at 1.02 + 0.39 ns, so code 1 is the first pass
    figures = run(tmp_path)
    assert figures["code"] == "2" and figures["cal_fail"] == "0"
    assert figures["sweep_map"] == str(0xFE) and figures["bit_errors"] == "0"
    assert float(figures["access_ns"]) == pytest.approx(0.70 + 1.14 + 1.02 + 0.39 + 0.42, abs=0.002)


def test_a_slower_bitline_moves_the_code_and_the_access(tmp_path):
    # the latch node now crosses at 2.0 + 0.39 ns, past LE of codes 0 to 2
    figures = run(tmp_path, T_BITLINE=2.0)
    assert figures["code"] == "4" and figures["sweep_map"] == str(0xF8) and figures["bit_errors"] == "0"
    assert float(figures["access_ns"]) == pytest.approx(0.70 + 1.14 + 2.0 + 0.39 + 0.42, abs=0.002)


def test_a_write_window_above_every_code_fails_calibration(tmp_path):
    figures = run(tmp_path, W_WRITE=9.0)
    assert figures["code"] == "7" and figures["cal_fail"] == "1"
    assert figures["sweep_map"] == "0" and figures["bit_errors"] == "512"
