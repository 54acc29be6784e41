# ============================================================================
# test_judge.py    read and write judgement on known waveforms
# ============================================================================

import pathlib

import numpy as np
import pytest

from kondor import judge, waves

CASES = pathlib.Path(__file__).parent / "cases"
NS = 1e-9
VDD = 0.9
TRIP = 0.54


def read_cycle(slope, stored=0, recover_at=None):
    """LE high from 0.5 to 2.5 ns (VDD/2 points); a stored 0 discharges RBL
    from 1 ns at slope V/ns, a stored 1 lets it droop at slope V/ns."""
    time = np.linspace(0, 5 * NS, 5001)
    le = np.interp(time, np.array([0, 0.45, 0.55, 2.45, 2.55, 5]) * NS, [0, 0, VDD, VDD, 0, 0])
    rbl = np.clip(VDD - slope * np.clip(time / NS - 1, 0, None), 0, VDD)
    if recover_at is not None:
        rbl = np.where(time >= recover_at * NS, VDD, rbl)
    return time, rbl, le


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

def test_read_of_zero_known_margin():
    # RBL at the LE fall: 0.9 - 0.34 * 1.5 = 0.39 V, so 150 mV under the trip
    time, rbl, le = read_cycle(0.34)
    result = judge.read_margin(time, rbl, le, TRIP, VDD, stored=0)
    assert result.t_le_fall == pytest.approx(2.5 * NS, abs=1e-15)
    assert result.v_rbl == pytest.approx(0.39, abs=1e-6)
    assert result.margin_mv == pytest.approx(150.0, abs=0.01)
    assert result.passed


def test_read_of_zero_slow_discharge_fails():
    # half the slope leaves RBL at 0.645 V, above the trip
    time, rbl, le = read_cycle(0.17)
    result = judge.read_margin(time, rbl, le, TRIP, VDD, stored=0)
    assert result.margin_mv == pytest.approx(-105.0, abs=0.01)
    assert not result.passed


def test_read_margin_limit_is_100_mv():
    # 0.54 - 0.1 = 0.44 V at 2.5 ns
    time, rbl, le = read_cycle(0.46 / 1.5)
    assert judge.read_margin(time, rbl, le, TRIP, VDD, 0).margin_mv == pytest.approx(100.0, abs=0.01)
    time, rbl, le = read_cycle(0.45 / 1.5)
    assert not judge.read_margin(time, rbl, le, TRIP, VDD, 0).passed


def test_read_of_one_sign():
    # a leaky stored 1 droops to 0.75 V: 210 mV above the trip, and the
    # same waveform read as a stored 0 is 210 mV short
    time, rbl, le = read_cycle(0.1)
    one = judge.read_margin(time, rbl, le, TRIP, VDD, stored=1)
    zero = judge.read_margin(time, rbl, le, TRIP, VDD, stored=0)
    assert one.margin_mv == pytest.approx(210.0, abs=0.01) and one.passed
    assert zero.margin_mv == pytest.approx(-210.0, abs=0.01) and not zero.passed


def test_judged_at_le_fall_not_rise():
    # at the LE rise RBL is still precharged, which would read -360 mV
    time, rbl, le = read_cycle(0.34)
    result = judge.read_margin(time, rbl, le, TRIP, VDD, 0)
    assert result.t_le_fall > 2 * NS


def test_recovering_bitline_judged_at_le_fall():
    # RBL keeps falling after LE falls and is precharged back at 3.3 ns. The
    # verdict must not use the minimum (422 mV) or the end (-360 mV).
    time, rbl, le = read_cycle(0.34, recover_at=3.3)
    assert judge.read_margin(time, rbl, le, TRIP, VDD, 0).margin_mv == pytest.approx(150.0, abs=0.01)


def test_recovering_bitline_from_file():
    table = waves.read(CASES / "read0_recovering.txt", ["v(rbl)", "v(le)"])
    result = judge.read_margin(table.time, table["rbl"], table["le"], TRIP, VDD, 0)
    assert result.margin_mv == pytest.approx(150.0, abs=0.01)


def test_window_picks_one_of_two_cycles():
    time, rbl, le = read_cycle(0.34)
    time2 = np.concatenate((time, time[1:] + 5 * NS))
    rbl2 = np.concatenate((np.full_like(rbl, VDD), rbl[1:]))
    le2 = np.concatenate((le, le[1:]))
    with pytest.raises(judge.JudgeError, match="2 times"):
        judge.read_margin(time2, rbl2, le2, TRIP, VDD, 0)
    first = judge.read_margin(time2, rbl2, le2, TRIP, VDD, 0, window=(0, 5 * NS))
    second = judge.read_margin(time2, rbl2, le2, TRIP, VDD, 0, window=(5 * NS, 10 * NS))
    assert first.margin_mv == pytest.approx(-360.0, abs=0.01)
    assert second.margin_mv == pytest.approx(150.0, abs=0.01)


def test_trip_point_of_transfer_curve():
    v_in = np.linspace(0, VDD, 901)
    v_out = VDD / 2 * (1 - np.tanh((v_in - TRIP) / 0.03))
    # the output equals the input a little below 0.54 V
    trip = judge.trip_point(v_in, v_out)
    assert 0.52 < trip < TRIP
    assert np.interp(trip, v_in, v_out) == pytest.approx(trip, abs=1e-3)


# ----------------------------------------------------------------------------
# Garbled read input
# ----------------------------------------------------------------------------

def test_no_le_fall_raises():
    time, rbl, le = read_cycle(0.34)
    with pytest.raises(judge.JudgeError, match="does not fall"):
        judge.read_margin(time, rbl, np.full_like(le, VDD), TRIP, VDD, 0)
    with pytest.raises(judge.JudgeError, match="does not fall"):
        judge.read_margin(time, rbl, le, TRIP, VDD, 0, window=(3 * NS, 5 * NS))


@pytest.mark.parametrize("garble", ["nan", "empty", "short", "time", "trip", "vdd", "stored"])
def test_garbled_read_raises(garble):
    time, rbl, le = read_cycle(0.34)
    trip, vdd, stored = TRIP, VDD, 0
    if garble == "nan":
        rbl = rbl.copy()
        rbl[2500] = np.nan
    elif garble == "empty":
        time, rbl, le = np.array([]), np.array([]), np.array([])
    elif garble == "short":
        rbl = rbl[:-1]
    elif garble == "time":
        time = time.copy()
        time[100] = time[99]
    elif garble == "trip":
        trip = 1.2
    elif garble == "vdd":
        vdd = float("nan")
    elif garble == "stored":
        stored = 2
    with pytest.raises(judge.JudgeError):
        judge.read_margin(time, rbl, le, trip, vdd, stored)


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

def write_cycle(q_end, qb_end):
    """q rises from 0 and qb falls from VDD between 1 and 3 ns."""
    time = np.linspace(0, 10 * NS, 1001)
    q = np.interp(time, [0, 1 * NS, 3 * NS, 10 * NS], [0, 0, q_end, q_end])
    qb = np.interp(time, [0, 1 * NS, 3 * NS, 10 * NS], [VDD, VDD, qb_end, qb_end])
    return time, q, qb


def test_write_of_one_levels():
    time, q, qb = write_cycle(0.81, 0.045)
    result = judge.write_levels(time, q, qb, 1, 9 * NS, VDD)
    assert result.high_pct == pytest.approx(90.0, abs=1e-6)
    assert result.low_pct == pytest.approx(5.0, abs=1e-6)
    assert result.margin_pct == pytest.approx(10.0, abs=1e-6)
    assert result.passed


def test_write_judged_at_the_given_time():
    # halfway through the ramp q is at 45% and qb at 52.5%
    time, q, qb = write_cycle(0.81, 0.045)
    result = judge.write_levels(time, q, qb, 1, 2 * NS, VDD)
    assert result.high_pct == pytest.approx(45.0, abs=1e-6)
    assert result.low_pct == pytest.approx(52.5, abs=1e-6)
    assert not result.passed


def test_weak_write_fails_on_high_node():
    time, q, qb = write_cycle(0.63, 0.045)
    result = judge.write_levels(time, q, qb, 1, 9 * NS, VDD)
    assert result.high_pct == pytest.approx(70.0, abs=1e-6)
    assert result.margin_pct == pytest.approx(-10.0, abs=1e-6)
    assert not result.passed


def test_low_node_above_20_percent_fails():
    time, q, qb = write_cycle(0.81, 0.225)
    result = judge.write_levels(time, q, qb, 1, 9 * NS, VDD)
    assert result.low_pct == pytest.approx(25.0, abs=1e-6)
    assert result.margin_pct == pytest.approx(-5.0, abs=1e-6)
    assert not result.passed


def test_write_of_zero_swaps_the_nodes():
    time, q, qb = write_cycle(0.81, 0.045)
    result = judge.write_levels(time, q, qb, 0, 9 * NS, VDD)
    assert result.high_pct == pytest.approx(5.0, abs=1e-6)
    assert result.low_pct == pytest.approx(90.0, abs=1e-6)
    assert not result.passed


@pytest.mark.parametrize("garble", ["nan", "empty", "short", "late", "value", "vdd"])
def test_garbled_write_raises(garble):
    time, q, qb = write_cycle(0.81, 0.045)
    value, t_end, vdd = 1, 9 * NS, VDD
    if garble == "nan":
        qb = qb.copy()
        qb[-1] = np.nan
    elif garble == "empty":
        time, q, qb = [], [], []
    elif garble == "short":
        q = q[:10]
    elif garble == "late":
        t_end = 11 * NS
    elif garble == "value":
        value = "1"
    elif garble == "vdd":
        vdd = 0
    with pytest.raises(judge.JudgeError):
        judge.write_levels(time, q, qb, value, t_end, vdd)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def reads_with_margins():
    results = []
    for slope in (0.34, 0.30, 0.40):
        time, rbl, le = read_cycle(slope)
        results.append(judge.read_margin(time, rbl, le, TRIP, VDD, 0))
    return results


def test_worst_read_in_both_orders():
    results = reads_with_margins()
    smallest = min(result.margin_mv for result in results)
    assert smallest == pytest.approx(90.0, abs=0.01)
    assert judge.worst(results).margin_mv == smallest
    assert judge.worst(reversed(results)).margin_mv == smallest
    assert judge.worst(results[::-1][1:] + results[:1]).margin_mv == smallest


def test_worst_write_in_both_orders():
    good = judge.write_levels(*write_cycle(0.81, 0.045), 1, 9 * NS, VDD)
    weak = judge.write_levels(*write_cycle(0.63, 0.045), 1, 9 * NS, VDD)
    assert judge.worst([good, weak]) is weak
    assert judge.worst([weak, good]) is weak


def test_worst_of_nothing_or_a_mix_raises():
    with pytest.raises(judge.JudgeError):
        judge.worst([])
    good = judge.write_levels(*write_cycle(0.81, 0.045), 1, 9 * NS, VDD)
    with pytest.raises(judge.JudgeError):
        judge.worst([good, reads_with_margins()[0]])


# ----------------------------------------------------------------------------
# Switching point of the sense output
# ----------------------------------------------------------------------------

def _discharge(delay):
    """RBL falls linearly from 0.9 V to 0 in 2 ns from t = 1 ns; so rises 100 ps wide, delay after RBL passes 0.45 V."""
    t = np.linspace(0, 5e-9, 5001)
    rbl = np.clip(0.9 - 0.45e9 * (t - 1e-9), 0, 0.9)
    rbl[t < 1e-9] = 0.9
    t_mid = 2e-9 + delay
    so = np.clip((t - (t_mid - 50e-12)) / 100e-12, 0, 1) * 0.9
    return t, rbl, so


def test_switching_point_known_level():
    t, rbl, so = _discharge(delay=0.5e-9)
    # so reaches 0.45 V at 2.5 ns, where RBL is 0.9 - 0.45 * 1.5 = 0.225 V
    assert judge.switching_point(t, rbl, so, 0.9, (0, 5e-9)) == pytest.approx(0.225, abs=2e-3)


def test_switching_point_later_sense_is_lower():
    t, rbl, early = _discharge(delay=0.2e-9)
    _, _, late = _discharge(delay=0.8e-9)
    assert judge.switching_point(t, rbl, late, 0.9, (0, 5e-9)) < judge.switching_point(t, rbl, early, 0.9, (0, 5e-9))


def test_switching_point_ignores_falling_output():
    t, rbl, so = _discharge(delay=0.5e-9)
    assert judge.switching_point(t, rbl, 0.9 - so, 0.9, (0, 5e-9)) == 0.0


def test_switching_point_outside_window_is_zero():
    t, rbl, so = _discharge(delay=0.5e-9)
    assert judge.switching_point(t, rbl, so, 0.9, (3e-9, 5e-9)) == 0.0


def test_switching_point_garbled_raises():
    t, rbl, so = _discharge(delay=0.5e-9)
    with pytest.raises(judge.JudgeError):
        judge.switching_point(t, rbl[:-1], so, 0.9, (0, 5e-9))
    with pytest.raises(judge.JudgeError):
        judge.switching_point(t, rbl, np.full_like(so, np.nan), 0.9, (0, 5e-9))
    with pytest.raises(judge.JudgeError):
        judge.switching_point(t, rbl, so, 0.9, (5e-9, 0))


def test_sense_that_never_switched_fails_a_read_of_zero():
    time, rbl, le = read_cycle(0.34)
    result = judge.read_margin(time, rbl, le, 0.0, VDD, 0)
    assert not result.passed and result.margin_mv < 0


# ----------------------------------------------------------------------------
# Latch node ahead of LE
# ----------------------------------------------------------------------------

def latch_read(x_cross, start_high=False):
    """LE high from 0.5 to 2.5 ns (VDD/2 points); x crosses VDD/2 at x_cross ns with a 100 ps ramp."""
    time, _, le = read_cycle(0.34)
    low, high = (VDD, 0.0) if start_high else (0.0, VDD)
    x = np.interp(time, np.array([0, x_cross - 0.05, x_cross + 0.05, 5]) * NS, [low, low, high, high])
    return time, x, le


def test_latch_slack_known_value():
    # x rises through 0.45 V at 1.9 ns, LE falls at 2.5 ns
    time, x, le = latch_read(1.9)
    assert judge.latch_slack(time, x, le, VDD, 1, (0, 5 * NS)) == pytest.approx(600e-12, abs=1e-14)


def test_latch_slack_late_crossing_is_negative():
    # the node crosses 200 ps after LE has fallen, held only by regeneration
    time, x, le = latch_read(2.7)
    assert judge.latch_slack(time, x, le, VDD, 1, (0, 5 * NS)) == pytest.approx(-200e-12, abs=1e-14)


def test_latch_slack_falling_node():
    time, x, le = latch_read(1.0, start_high=True)
    assert judge.latch_slack(time, x, le, VDD, 0, (0, 5 * NS)) == pytest.approx(1.5e-9, abs=1e-14)
    # the same node read as a 1 never gets there, so the slack is the fall less the window end
    assert judge.latch_slack(time, x, le, VDD, 1, (0, 5 * NS)) == pytest.approx(-2.5e-9, abs=1e-14)


def test_latch_slack_node_already_there():
    # x is high from the previous read, so the whole open time is slack
    time, x, le = latch_read(0.2)
    assert judge.latch_slack(time, x, le, VDD, 1, (0, 5 * NS)) == pytest.approx(2.0e-9, abs=1e-14)


def test_latch_slack_orders_two_reads():
    early = judge.latch_slack(*latch_read(1.2), VDD, 1, (0, 5 * NS))
    late = judge.latch_slack(*latch_read(2.2), VDD, 1, (0, 5 * NS))
    assert min(early, late) == min(late, early) == late
    assert late == pytest.approx(300e-12, abs=1e-14) and early == pytest.approx(1.3e-9, abs=1e-14)


@pytest.mark.parametrize("garble", ["nan", "short", "no_fall", "no_rise", "expected", "window"])
def test_garbled_latch_slack_raises(garble):
    time, x, le = latch_read(1.9)
    expected, window = 1, (0, 5 * NS)
    if garble == "nan":
        x = x.copy()
        x[1000] = np.nan
    elif garble == "short":
        x = x[:-1]
    elif garble == "no_fall":
        le = np.where(time > NS, VDD, le)
    elif garble == "no_rise":
        le = np.where(time < 2 * NS, VDD, le)
    elif garble == "expected":
        expected = None
    elif garble == "window":
        window = (3 * NS, 5 * NS)
    with pytest.raises(judge.JudgeError):
        judge.latch_slack(time, x, le, VDD, expected, window)
