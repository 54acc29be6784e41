# ============================================================================
# test_model_fit.py    macro model parameters from known waveforms
# ============================================================================

import pathlib

import numpy as np
import pytest

from kondor import column, model_fit, waves

VDD = 1.2
STEP = 1e-12
CASES = pathlib.Path(__file__).resolve().parent / "cases"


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
    """The ladder deck's cycles: code k read from the edge at 21 + 20k ns, then a write at 201 ns."""
    t = np.arange(0, 262e-9, 5 * STEP)
    clock, pulse, le, pcb = [], [], [], []
    for cycle in range(13):
        edge = 1e-9 + cycle * model_fit.LADDER_PERIOD
        clock += [edge, edge + 10e-9]
        if 1 <= cycle <= 8:
            code = cycle - 1
            rise = edge + 1e-9
            pulse += [rise, rise + widths[code]]
            le += [rise + 0.2e-9, rise + closes[code]]
            pcb += [rise - 0.1e-9, rise + widths[code] + 0.5e-9]
    re_line = ramp(t, [21.5e-9, 201.3e-9, 221.6e-9])
    we_line = ramp(t, [201.4e-9, 221.7e-9])
    return trace(time=t, clk=ramp(t, clock), clkg=ramp(t, [edge + 0.5e-9 for edge in clock]),
                 pulse=ramp(t, pulse), le=ramp(t, le), pcb=ramp(t, pcb, slew=60e-12), re=re_line, we=we_line)


def test_ladder_gives_each_code_its_own_width_and_close():
    widths = [1.0e-9 * 1.27 ** code for code in range(8)]
    closes = [0.8 * width for width in widths]
    found = ladder_trace(widths, closes)
    found_widths, found_closes = model_fit.ladder(found.time, found["clk"], found["pulse"], found["le"], VDD)
    assert found_widths == pytest.approx(widths, abs=2e-12)
    assert found_closes == pytest.approx(closes, abs=2e-12)


def test_ladder_keeps_codes_apart_in_both_orders():
    widths = [6e-9 - 0.5e-9 * code for code in range(8)]
    found = ladder_trace(widths, [width / 2 for width in widths])
    found_widths, _ = model_fit.ladder(found.time, found["clk"], found["pulse"], found["le"], VDD)
    assert found_widths[0] == pytest.approx(6e-9, abs=2e-12) and found_widths[7] == pytest.approx(2.5e-9, abs=2e-12)


def test_ladder_without_a_pulse_fails():
    widths = [1e-9] * 8
    found = ladder_trace(widths, widths)
    pulse = found["pulse"]
    pulse[found.time > 81e-9] = 0.0
    with pytest.raises(column.BenchError, match="PULSE rise of code 3"):
        model_fit.ladder(found.time, found["clk"], pulse, found["le"], VDD)


def test_ladder_edges_are_timed_from_their_own_clock_edge():
    widths = [1.0e-9 * 1.27 ** code for code in range(8)]
    edges = model_fit.ladder_edges(ladder_trace(widths, [0.8 * width for width in widths]), VDD, code=7)
    assert edges["clkg"][0] == pytest.approx(0.5e-9, abs=2e-12)
    assert edges["pulse_rise"][0] == pytest.approx(1e-9, abs=2e-12)
    assert edges["pulse_fall"][0] == pytest.approx(1e-9 + widths[7], abs=2e-12)
    assert edges["le_fall"][0] == pytest.approx(1e-9 + 0.8 * widths[7], abs=2e-12)
    # PCB's 60 ps edge against the 20 ps of the others
    assert edges["pcb_rise"][1] == pytest.approx(60e-12, abs=2e-12) and edges["le_rise"][1] == pytest.approx(20e-12, abs=2e-12)
    assert edges["re_fall"][0] == pytest.approx(0.3e-9, abs=2e-12) and edges["we_rise"][0] == pytest.approx(0.4e-9, abs=2e-12)
    assert edges["we_fall"][0] == pytest.approx(0.7e-9, abs=2e-12) and edges["re_rise"][0] == pytest.approx(0.6e-9, abs=2e-12)


def test_ladder_figures_must_all_be_printed():
    log = "\n".join(f"width{code} = {code + 1}" for code in range(8)) + "\nclkg_ns = 0.5\nstart_ns = 0.8\n"
    assert model_fit.ladder_figures(log)["width7"] == 8.0
    with pytest.raises(column.BenchError, match="start_ns"):
        model_fit.ladder_figures(log.replace("start_ns", "start"))


def test_ladder_deck_takes_the_header_and_netlist_in_place_of_the_cells():
    deck = model_fit.ladder_deck(pathlib.Path("/h/header.spice"), pathlib.Path("/n/cells.spice"))
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert "../cells/" not in deck and "ladder_control" in deck and "wrdata" in deck


# ----------------------------------------------------------------------------
# Replayed edges
# ----------------------------------------------------------------------------

def test_trapezoid_centres_each_ramp_on_its_time():
    points = model_fit.trapezoid(0, 1.2, [(2e-9, 100e-12), (1e-9, 40e-12)]).split()
    assert points == ["0.0000n", "0", "0.9800n", "0", "1.0200n", "1.2", "1.9500n", "1.2", "2.0500n", "0"]


def test_trapezoid_refuses_overlapping_edges():
    with pytest.raises(column.BenchError, match="overlap"):
        model_fit.trapezoid(0, 1.2, [(1e-9, 100e-12), (1.03e-9, 100e-12)])


# ----------------------------------------------------------------------------
# Row and column runs
# ----------------------------------------------------------------------------

def row_trace(rwl_delay=0.25e-9, wwl_rise=0.3e-9, wwl_fall=0.2e-9):
    t = np.arange(0, model_fit.ROW_END, 5 * STEP)
    read, write = model_fit.ROW_EDGES
    pulse = ramp(t, [read + 1e-9, read + 8e-9, write + 1e-9, write + 8e-9])
    rwl = ramp(t, [read + 1e-9 + rwl_delay, read + 8e-9 + 0.15e-9])
    wwl = ramp(t, [write + 1e-9 + wwl_rise, write + 8e-9 + wwl_fall], slew=80e-12)
    return trace(time=t, pulse=pulse, rwl=rwl, wwl=wwl)


def test_row_delays_take_each_word_line_from_pulse():
    found = model_fit.row_delays(row_trace(), VDD)
    assert found["rwl_rise"][0] == pytest.approx(0.25e-9, abs=2e-12)
    assert found["rwl_fall"][0] == pytest.approx(0.15e-9, abs=2e-12)
    assert found["wwl_rise"] == pytest.approx((0.3e-9, 80e-12), abs=2e-12)
    assert found["wwl_fall"][0] == pytest.approx(0.2e-9, abs=2e-12)


def test_row_run_with_a_write_word_line_in_the_read_fails():
    found = row_trace()
    found["wwl"] = found["wwl"] + ramp(found.time, [22e-9, 23e-9])
    with pytest.raises(column.BenchError, match="write word line"):
        model_fit.row_delays(found, VDD)


STAGES = {"rwl": 1.3e-9, "slope": 0.6 / 1e-9, "latch": 0.9e-9, "q": 0.3e-9, "flip0": 0.7e-9, "flip1": 0.4e-9}


def column_trace(stages):
    """Column run traces: writes at the first and third edges, the read of 0 at the second."""
    t = np.arange(0, column.T_END, 5 * STEP)
    write0, read0, write1, read1 = column.EDGES
    rwl_rise = read0 + stages["rwl"]
    rwl = ramp(t, [rwl_rise, read0 + 9e-9, read1 + stages["rwl"], read1 + 9e-9])
    wwl = ramp(t, [write0 + 1.3e-9, write0 + 9e-9, write1 + 1.3e-9, write1 + 9e-9])
    le = ramp(t, [read0 + 1.2e-9, read0 + 8e-9, read1 + 1.2e-9, read1 + 8e-9])
    rbl = np.full_like(t, VDD)
    falling = (t > rwl_rise) & (t < write1)
    rbl[falling] = np.clip(VDD - (t[falling] - rwl_rise) * stages["slope"], 0, VDD)
    x = ramp(t, [rwl_rise + stages["latch"], write1 - 2e-9])
    q = ramp(t, [rwl_rise + stages["latch"] + stages["q"]], start_high=True)
    cell_q = ramp(t, [write0 + 1.3e-9 + stages["flip0"], write1 + 1.3e-9 + stages["flip1"]], start_high=True)
    return trace(time=t, rwl=rwl, wwl=wwl, latch_en=le, rbl=rbl, q=q,
                 **{f"{column.SENSE}.x": x, f"{column.CELL}.q": cell_q, f"{column.CELL}.qb": VDD - cell_q})


def test_column_stages_run_from_rwl_to_q():
    found = model_fit.column_stages(column_trace(STAGES), trip_v=0.6, vdd=VDD)
    # RBL falls 0.6 V a ns, so it meets a 0.6 V trip 1 ns after RWL
    assert found["t_bitline"] == pytest.approx(1.0e-9, abs=2e-12)
    assert found["t_sense"] == pytest.approx(-0.1e-9, abs=2e-12)
    assert found["t_q"] == pytest.approx(0.3e-9, abs=2e-12)
    assert found["flips"] == pytest.approx([0.7e-9, 0.4e-9], abs=2e-12)


def test_column_run_without_a_flip_fails():
    with pytest.raises(column.BenchError, match="does not flip"):
        model_fit.column_stages(column_trace(STAGES | {"flip1": 30e-9}), trip_v=0.6, vdd=VDD)


def test_column_run_with_q_after_le_fails():
    with pytest.raises(column.BenchError, match="after LE closes"):
        model_fit.column_stages(column_trace(STAGES | {"q": 8e-9}), trip_v=0.6, vdd=VDD)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

LADDER_AT = {"clkg": (0.5e-9, 0), "pulse_rise": (1.3e-9, 0)}
ROW = {"rwl_rise": (0.2e-9, 0), "wwl_rise": (0.3e-9, 0), "wwl_fall": (0.25e-9, 0)}
PATH = {"t_bitline": 1.0e-9, "t_sense": -0.05e-9, "t_q": 0.3e-9, "flips": [0.4e-9, 0.7e-9]}


def test_parameters_are_in_ns_and_take_the_slower_write():
    values = model_fit.parameters([1e-9] * 8, [0.9e-9] * 8, LADDER_AT, ROW, PATH)
    assert values["W3"] == pytest.approx(1.0) and values["LE7"] == pytest.approx(0.9)
    assert values["T_CLKG"] == pytest.approx(0.5) and values["T_START"] == pytest.approx(0.8)
    # 0.2 ns through the row driver and 1 ns down RBL to the trip
    assert values["T_BITLINE"] == pytest.approx(1.2) and values["T_SENSE"] == pytest.approx(-0.05)
    # WWL rises 0.3 ns after PULSE, the cell flips 0.7 ns later, WWL falls 0.25 ns after PULSE
    assert values["W_WRITE"] == pytest.approx(0.3 + 0.7 - 0.25)
    swapped = model_fit.parameters([1e-9] * 8, [0.9e-9] * 8, LADDER_AT, ROW, PATH | {"flips": [0.7e-9, 0.4e-9]})
    assert swapped["W_WRITE"] == pytest.approx(values["W_WRITE"])


def test_parameters_refuse_a_missing_code_or_a_negative_delay():
    with pytest.raises(column.BenchError, match="8 pulse widths"):
        model_fit.parameters([1e-9] * 7, [0.9e-9] * 8, LADDER_AT, ROW, PATH)
    with pytest.raises(column.BenchError, match="T_START"):
        model_fit.parameters([1e-9] * 8, [0.9e-9] * 8, LADDER_AT | {"pulse_rise": (0.4e-9, 0)}, ROW, PATH)
    with pytest.raises(column.BenchError, match="W2"):
        model_fit.parameters([1e-9, 1e-9, float("nan")] + [1e-9] * 5, [0.9e-9] * 8, LADDER_AT, ROW, PATH)


# ----------------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------------

def probe_trace(capture_rise, capture_fall, offsets=None):
    """Probes whose flop takes the new value when D changes before the given offset from the edge."""
    offsets = offsets or {"rise": model_fit.PROBE_COARSE, "fall": model_fit.PROBE_COARSE}
    t = np.arange(0, model_fit.PROBE_END, STEP)
    vectors, probes = {}, []
    edge = model_fit.PROBE_EDGE
    vectors["clk_rise0"] = ramp(t, [edge - 3e-9, edge - 1.5e-9, edge])
    for polarity, capture in (("rise", capture_rise), ("fall", capture_fall)):
        for index, offset in enumerate(offsets[polarity]):
            name = f"{polarity}{index}"
            start_high = polarity == "fall"
            # D reaches the flop 50 ps after its source changes
            vectors[f"d_{name}"] = ramp(t, [edge + offset + 50e-12], start_high=start_high)
            taken = offset + 50e-12 < capture
            vectors[f"q_{name}"] = np.full_like(t, VDD if taken != start_high else 0.0)
            probes.append((name, polarity, offset))
    return trace(time=t, **vectors), probes


def test_coarse_then_fine_probes_close_in_on_each_capture_point():
    # rising data is taken up to 130 ps after the edge, falling data up to 330 ps
    found = model_fit.captures(*probe_trace(130e-12, 330e-12), VDD)
    assert [*found["rise"][0], *found["rise"][1]] == pytest.approx([0.0, 50e-12, 200e-12, 250e-12], abs=2e-12)
    assert [*found["fall"][0], *found["fall"][1]] == pytest.approx([200e-12, 250e-12, 400e-12, 450e-12], abs=2e-12)
    offsets = model_fit.split_offsets(found)
    assert len(offsets["rise"]) == model_fit.PROBE_SPLIT + 1 and offsets["fall"][0] == pytest.approx(200e-12)
    fine = model_fit.captures(*probe_trace(130e-12, 330e-12, offsets), VDD)
    step = 200e-12 / model_fit.PROBE_SPLIT
    assert fine["rise"][0][1] < 130e-12 < fine["rise"][1][1] and fine["rise"][1][1] - fine["rise"][0][1] == pytest.approx(step)
    setup, hold = model_fit.setup_hold(fine, step)
    assert setup == pytest.approx(-(fine["rise"][0][1] - step), abs=1e-15)
    assert hold == pytest.approx(fine["fall"][1][1] + step, abs=1e-15)
    # the same points with the polarities swapped give the same window
    swapped = model_fit.captures(*probe_trace(330e-12, 130e-12, {"rise": offsets["fall"], "fall": offsets["rise"]}), VDD)
    assert model_fit.setup_hold(swapped, step) == pytest.approx((setup, hold), abs=1e-15)


def test_setup_and_hold_outside_the_probes_fail():
    with pytest.raises(column.BenchError, match="rise probes do not bracket"):
        model_fit.captures(*probe_trace(5e-9, 100e-12), VDD)


# ----------------------------------------------------------------------------
# Ladder control slice
# ----------------------------------------------------------------------------

def test_ladder_deck_holds_the_slice_of_todays_kb_control():
    assert model_fit.refresh_ladder(model_fit.LADDER, check=True)


def test_slice_stands_one_flop_for_the_twenty_idle_ones():
    text = model_fit.ladder_control()
    merged = [line for line in text.splitlines() if line.startswith("xidle_")]
    assert len(merged) == 16 and all(line.endswith(" m=20") for line in merged)
    # the master's input PMOS from D, held on VSS, to the flop's own node m
    assert any(line.split()[1:5] == ["VSS", "ck", "idle_m", "VDD"] and "pmos w=0.30u" in line for line in merged)
    assert "xf_a0" not in text and "xf_d15" not in text and "xf_c2" in text and "xf_cen" in text


def test_slice_refuses_a_flop_line_it_cannot_copy(monkeypatch):
    cell = CASES / "kb_control_nested_flop.spice"
    original = column.subckt_body
    monkeypatch.setattr(column, "subckt_body", lambda path, name: original(cell, name))
    with pytest.raises(column.BenchError, match="cannot copy: xkeep"):
        model_fit.ladder_control()


def test_stale_slice_is_found_and_rewritten(tmp_path):
    deck = tmp_path / "pulse_ladder.sp"
    text = model_fit.LADDER.read_text()
    deck.write_text(text.replace("xidle_mi_n ", "xidle_mi_x ", 1))
    assert not model_fit.refresh_ladder(deck, check=True)
    assert not model_fit.refresh_ladder(deck)
    assert deck.read_text() == text
    (tmp_path / "bare.sp").write_text("* no markers\n")
    with pytest.raises(column.BenchError, match="no generated control slice"):
        model_fit.refresh_ladder(tmp_path / "bare.sp", check=True)


def test_ladder_deck_takes_the_root_as_signoff_does():
    # ngspice would read $ROOT as its own variable and stop with an error
    deck = model_fit.ladder_deck(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"))
    assert "$ROOT" not in deck and "${ROOT}" not in deck
    assert f"sh {model_fit.ROOT}/tools/ngspice_cpu.sh" in deck
