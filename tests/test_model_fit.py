# ============================================================================
# test_model_fit.py    macro model parameters from known waveforms
# ============================================================================

import numpy as np
import pytest

from kondor import column, model_fit, waves

VDD = 1.2
STEP = 1e-12


def ramp(t, edges, vdd=VDD, start_high=False, slew=20e-12):
    """A trace that toggles at each edge time, with linear ramps centred on the edges."""
    v = np.full_like(t, vdd if start_high else 0.0)
    level = start_high
    for edge in edges:
        target = 0.0 if level else vdd
        inside = np.clip((t - (edge - slew / 2)) / slew, 0, 1)
        v = np.where(t >= edge - slew / 2, v + (target - v) * inside, v)
        level = not level
    return v


def trace(**vectors):
    time = vectors.pop("time")
    return waves.Waves("test", "time", time, vectors)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def ladder_trace(widths, closes):
    t = np.arange(0, model_fit.LADDER_END, 5 * STEP)
    clock, pulse, le = [], [], []
    for code in range(-1, 8):
        edge = model_fit.LADDER_FIRST + code * model_fit.LADDER_PERIOD
        clock += [edge, edge + 10e-9]
        if code >= 0:
            rise = edge + 1e-9
            pulse += [rise, rise + widths[code]]
            le += [rise + 0.2e-9, rise + closes[code]]
    return t, ramp(t, clock), ramp(t, pulse), ramp(t, le)


def test_ladder_gives_each_code_its_own_width_and_close():
    widths = [1.0e-9 * 1.27 ** code for code in range(8)]
    closes = [0.8 * width for width in widths]
    t, clk, pulse, le = ladder_trace(widths, closes)
    found_widths, found_closes = model_fit.ladder(t, clk, pulse, le, VDD)
    assert found_widths == pytest.approx(widths, abs=2e-12)
    assert found_closes == pytest.approx(closes, abs=2e-12)


def test_ladder_keeps_codes_apart_in_both_orders():
    widths = [6e-9 - 0.5e-9 * code for code in range(8)]
    t, clk, pulse, le = ladder_trace(widths, [width / 2 for width in widths])
    found, _ = model_fit.ladder(t, clk, pulse, le, VDD)
    assert found[0] == pytest.approx(6e-9, abs=2e-12) and found[7] == pytest.approx(2.5e-9, abs=2e-12)


def test_ladder_without_a_pulse_fails():
    widths = [1e-9] * 8
    t, clk, pulse, le = ladder_trace(widths, widths)
    pulse[t > model_fit.LADDER_FIRST + 3 * model_fit.LADDER_PERIOD] = 0.0
    with pytest.raises(column.BenchError, match="PULSE rise of code 3"):
        model_fit.ladder(t, clk, pulse, le, VDD)


# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------

def path_trace(stages):
    """Column deck traces with the read of 0 at the second edge and writes at the first and third."""
    t = np.arange(0, column.T_END, 5 * STEP)
    edges = column.EDGES
    clk = ramp(t, [edge for start in edges for edge in (start, start + 10e-9)])
    clkg = ramp(t, [start + stages["clkg"] + shift for start in edges for shift in (0, 8e-9)])
    pulse_edges = []
    for start in edges:
        rise = start + stages["clkg"] + stages["start"]
        pulse_edges += [rise, rise + 5e-9]
    pulse = ramp(t, pulse_edges)
    wwl = ramp(t, [edge + (0.1e-9 if index % 2 else 0.05e-9) for index, edge in enumerate(pulse_edges)])

    # read of 0: RBL falls linearly from the PULSE rise plus a delay
    rise = edges[1] + stages["clkg"] + stages["start"]
    rbl = np.full_like(t, VDD)
    falling = (t > rise) & (t < edges[2])
    rbl[falling] = np.clip(VDD - (t[falling] - rise) * stages["slope"], 0, VDD)
    x = ramp(t, [rise + stages["latch"], edges[2] - 2e-9])
    q = ramp(t, [rise + stages["latch"] + stages["q"]], start_high=True)

    # cell flips in the writes of 0 and 1
    first = edges[0] + stages["clkg"] + stages["start"]
    third = edges[2] + stages["clkg"] + stages["start"]
    cell_q = ramp(t, [first + stages["flip0"], third + stages["flip1"]], start_high=True)
    return trace(time=t, clk=clk, clkg=clkg, pulse=pulse, rwl=pulse, wwl=wwl, rbl=rbl, latch_en=pulse, q=q,
                 latch_x=x, cell_q=cell_q, cell_qb=VDD - cell_q)


STAGES = {"clkg": 0.5e-9, "start": 0.8e-9, "slope": 0.6 / 1e-9, "latch": 0.9e-9, "q": 0.3e-9,
          "flip0": 0.7e-9, "flip1": 0.4e-9}


def test_read_path_stages_add_up_to_the_access():
    found = model_fit.read_path(path_trace(STAGES), trip_v=0.6, vdd=VDD)
    assert found["t_clkg"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["t_start"] == pytest.approx(0.8e-9, abs=2e-12)
    # RBL falls 0.6 V a ns, so it meets a 0.6 V trip 1 ns after PULSE
    assert found["t_bitline"] == pytest.approx(1.0e-9, abs=2e-12)
    assert found["t_sense"] == pytest.approx(-0.1e-9, abs=2e-12)
    assert found["t_q"] == pytest.approx(0.3e-9, abs=2e-12)
    assert found["t_margin"] == pytest.approx(1.0e-9 + 0.1 / 0.6e9, abs=2e-12)
    total = found["t_clkg"] + found["t_start"] + found["t_bitline"] + found["t_sense"] + found["t_q"]
    assert total == pytest.approx(found["t_access"], abs=2e-12)


def test_write_window_takes_the_slower_write_less_the_word_line_delay():
    # the write of 0 flips 0.7 ns after PULSE, with a word line 0.05 ns behind it
    found = model_fit.read_path(path_trace(STAGES), trip_v=0.6, vdd=VDD)
    assert found["w_write"] == pytest.approx(0.7e-9 - 0.1e-9, abs=2e-12)
    swapped = STAGES | {"flip0": 0.4e-9, "flip1": 0.7e-9}
    found = model_fit.read_path(path_trace(swapped), trip_v=0.6, vdd=VDD)
    assert found["w_write"] == pytest.approx(0.7e-9 - 0.1e-9, abs=2e-12)


def test_read_path_without_a_flip_fails():
    stages = STAGES | {"flip1": 30e-9}
    with pytest.raises(column.BenchError, match="does not flip"):
        model_fit.read_path(path_trace(stages), trip_v=0.6, vdd=VDD)


# ----------------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------------

def probe_trace(capture_rise, capture_fall):
    """Probes whose flop takes the new value when D changes before the given offset from the edge."""
    t = np.arange(0, model_fit.PROBE_END, STEP)
    vectors, probes = {}, []
    edge = model_fit.PROBE_EDGE
    vectors["clk_rise0"] = ramp(t, [edge - 3e-9, edge - 1.5e-9, edge])
    for polarity, capture in (("rise", capture_rise), ("fall", capture_fall)):
        for index, offset in enumerate(model_fit.PROBE_OFFSETS):
            name = f"{polarity}{index}"
            start_high = polarity == "fall"
            vectors[f"d_{name}"] = ramp(t, [edge + offset], start_high=start_high)
            taken = offset < capture
            vectors[f"q_{name}"] = np.full_like(t, VDD if taken != start_high else 0.0)
            probes.append((name, polarity, offset))
    return trace(time=t, **vectors), probes


def test_setup_and_hold_span_both_capture_points():
    # rising data is taken up to 100 ps after the edge, falling data up to 300 ps
    found_trace, probes = probe_trace(100e-12, 300e-12)
    setup, hold = model_fit.setup_hold(found_trace, probes, VDD)
    step = model_fit.PROBE_OFFSETS[1] - model_fit.PROBE_OFFSETS[0]
    assert setup == pytest.approx(-(80e-12 - step), abs=2e-12)
    assert hold == pytest.approx(320e-12 + step, abs=2e-12)
    found_trace, probes = probe_trace(300e-12, 100e-12)
    assert model_fit.setup_hold(found_trace, probes, VDD) == pytest.approx((setup, hold), abs=2e-12)


def test_setup_and_hold_outside_the_probes_fail():
    found_trace, probes = probe_trace(5e-9, 100e-12)
    with pytest.raises(column.BenchError, match="rise probes do not bracket"):
        model_fit.setup_hold(found_trace, probes, VDD)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

PATH = {"t_clkg": 0.5e-9, "t_start": 0.8e-9, "t_bitline": 1.0e-9, "t_sense": -0.05e-9, "t_q": 0.3e-9,
        "w_write": -0.1e-9}


def test_parameters_are_in_ns():
    values = model_fit.parameters([1e-9] * 8, [0.9e-9] * 8, PATH)
    assert values["W3"] == pytest.approx(1.0) and values["LE7"] == pytest.approx(0.9)
    assert values["T_SENSE"] == pytest.approx(-0.05) and values["W_WRITE"] == pytest.approx(-0.1)


def test_parameters_refuse_a_missing_code_or_a_negative_delay():
    with pytest.raises(column.BenchError, match="8 pulse widths"):
        model_fit.parameters([1e-9] * 7, [0.9e-9] * 8, PATH)
    with pytest.raises(column.BenchError, match="T_START"):
        model_fit.parameters([1e-9] * 8, [0.9e-9] * 8, PATH | {"t_start": -0.1e-9})
    with pytest.raises(column.BenchError, match="W2"):
        model_fit.parameters([1e-9, 1e-9, float("nan")] + [1e-9] * 5, [0.9e-9] * 8, PATH)
