# ============================================================================
# test_rule.py    calibration rule on the review's sweep maps
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from kondor import rule


@pytest.mark.parametrize("sweep_map, chosen, flagged", [
    (0x00, 7, True),    # no code passes
    (0x80, 7, True),    # first pass at 7 must not wrap to 0
    (0xE0, 6, False),   # first pass 5
    (0xE8, 4, True),    # first pass 3, guard code 4 fails
    (0xFF, 1, False),
    (0xC0, 7, False),   # first pass 6, guard 7 passes
    (0x40, 7, True),    # first pass 6, guard 7 fails
])
def test_choose_code(sweep_map, chosen, flagged):
    assert rule.choose_code(sweep_map) == (chosen, flagged)


def test_code_error_counts_steps():
    assert rule.code_error(0xE0, 6, 0) == 0
    assert rule.code_error(0xE0, 4, 0) == 2
    assert rule.code_error(0xE0, 7, 0) == 1
    assert rule.code_error(0xE8, 7, 1) == 3


def test_failure_never_reads_clean():
    # the macro agrees with the rule, yet a flagged map or cal_fail must count
    assert rule.code_error(0x00, 7, 1) == 1
    assert rule.code_error(0x80, 7, 1) == 1
    assert rule.code_error(0xE8, 4, 0) == 1
    assert rule.code_error(0xE0, 6, 1) == 1
    assert rule.code_error(0xE0, 6, True) == 1


@pytest.mark.parametrize("sweep_map", [-1, 256, 232.0, None, "0xE8", True, [0xE8]])
def test_garbled_map_raises(sweep_map):
    with pytest.raises(rule.RuleError):
        rule.choose_code(sweep_map)


@pytest.mark.parametrize("code, cal_fail", [(8, 0), (-1, 0), ("7", 0), (7, 2), (7, None), (6.0, 0)])
def test_garbled_code_or_flag_raises(code, cal_fail):
    with pytest.raises(rule.RuleError):
        rule.code_error(0xE0, code, cal_fail)


def test_numpy_integers_accepted():
    assert rule.choose_code(np.int64(0xE0)) == (6, False)


def test_command_line(capsys):
    assert rule.main(["232", "7", "1"]) == 0
    assert capsys.readouterr().out == "code_error = 3\n"
    assert rule.main(["0xE0", "6", "0"]) == 0
    assert capsys.readouterr().out == "code_error = 0\n"
    assert rule.main(["0xZZ", "6", "0"]) == 2
    assert rule.main(["300", "6", "0"]) == 2
    assert rule.main(["224", "6"]) == 2


def test_module_runs():
    root = pathlib.Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "kondor.rule", "128", "7", "1"],
                          capture_output=True, text=True, check=True, cwd=root)
    assert done.stdout == "code_error = 1\n"
