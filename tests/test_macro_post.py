# ============================================================================
# test_macro_post.py    macro bench figures on known inputs
# ============================================================================

import numpy as np
import pytest

from kondor import macro_post

NS = 1e-9

DECK = """* two levels
.subckt pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
xp a b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pair
.subckt quad a vdd vss
x1 a n vdd vss pair
x2 n a vdd vss pair
.ends quad
x0 in vdd 0 quad
x9 in2 vdd 0 pair
xb in3 in4 vdd 0 sg13g2_buf_1
"""

KIT = """.subckt sg13g2_buf_1 X A VDD VSS
XN0 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XP0 n A VDD VDD sg13_lv_pmos w=0.7u l=0.13u m=1
XN1 X n VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XP1 X n VDD VDD sg13_lv_pmos
+ w=0.7u l=0.13u m=1
.ends
"""


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

def test_mos_count_through_levels():
    # quad 4 + pair 2 + buffer 4
    assert macro_post.mos_count(DECK + KIT) == 10


def test_mos_count_keeps_first_definition():
    again = ".subckt pair a b vdd vss\nxn a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends pair\n"
    assert macro_post.mos_count(DECK + KIT + again) == 10
    # quad holds two one-device pairs, then the lone pair and the buffer
    assert macro_post.mos_count(again + DECK + KIT) == 2 + 1 + 4


def test_mos_count_of_no_device_fails():
    with pytest.raises(macro_post.BenchError):
        macro_post.mos_count("x0 a b unknown_cell\nr1 a 0 1k\n")


# ----------------------------------------------------------------------------
# Standby tail
# ----------------------------------------------------------------------------

def tail(currents):
    """A trace whose supply current steps through the given values, 50 ns each."""
    time = np.linspace(0, len(currents) * 50 * NS, len(currents) * 500 + 1)
    index = np.minimum((time / (50 * NS)).astype(int), len(currents) - 1)
    return {"time": time, "i(vmacro)": -np.asarray(currents)[index]}


def test_leakage_is_mean_of_last_window():
    trace = tail([9e-9, 5e-9, 4e-9, 2e-9])
    assert macro_post.leakage(trace) == pytest.approx(2e-9, rel=2e-2)


def test_leakage_drift_known_answer():
    # 100 ns before the end the current was 4 nA, at the end 2 nA
    assert macro_post.leakage_drift(tail([9e-9, 4e-9, 3e-9, 2e-9])) == pytest.approx(100.0, rel=3e-2)
    assert macro_post.leakage_drift(tail([2e-9, 2e-9, 2e-9, 2e-9])) == pytest.approx(0.0, abs=1e-6)


def test_leakage_drift_sign_follows_order():
    falling = macro_post.leakage_drift(tail([3e-9, 3e-9, 2e-9, 2e-9]))
    rising = macro_post.leakage_drift(tail([2e-9, 2e-9, 3e-9, 3e-9]))
    assert falling > 0 > rising


def test_short_tail_fails():
    trace = {"time": np.array([0.0, 1 * NS]), "i(vmacro)": np.array([-1e-9, -1e-9])}
    with pytest.raises(macro_post.BenchError):
        macro_post.leakage_drift(trace)
