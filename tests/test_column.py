# ============================================================================
# test_column.py    column bench loads, control slice and step window
# ============================================================================

import re

import pytest

from kondor import column


def widths(text, node, kind):
    found = re.search(rf"(?m)^xload_{node}_{kind}\d+ .*? w=(\S+)u", text)
    return float(found[1]) if found else None


def test_pulse_carries_fourteen_row_drivers():
    # two NAND3 inputs a row driver, 0.6u NMOS and 0.3u PMOS each
    text = column.loads()
    assert widths(text, "pulse", "n") == pytest.approx(14 * 1.2)
    assert widths(text, "pulse", "p") == pytest.approx(14 * 0.6)
    assert "xwire_pulse_macro pulse 0 cparasitic c=20f" in text


def test_we_carries_row_and_write_drivers():
    text = column.loads()
    assert widths(text, "we", "n") == pytest.approx(14 * 0.6 + 15 * 2.0)
    assert widths(text, "we", "p") == pytest.approx(14 * 0.3 + 15 * 0.6)
    assert "c=80f" in text.split("xwire_we_macro")[1].splitlines()[0]


def test_le_load_follows_the_latch():
    expected = {"n": 0.0, "p": 0.0}
    for kind, width, _ in column.gate_devices("kb_precharge_sense", "LE"):
        expected[kind] += 15 * width
    text = column.loads()
    assert widths(text, "latch_en", "n") == pytest.approx(expected["n"])
    assert widths(text, "latch_en", "p") == pytest.approx(expected["p"])


def test_control_slice_keeps_two_flops():
    text = column.control_slice()
    flops = [line for line in text.splitlines() if line.rstrip().endswith("kb_control_flop")]
    assert [line.split()[1] for line in flops] == ["CEN", "WEN"]
    assert re.search(r"(?m)^xreo_p\s+RE\s", text) and re.search(r"(?m)^xweo_p\s+WE\s", text)
    assert text.splitlines()[0] == ".subckt column_control CLK CEN WEN CLKG RE WE VDD VSS"


def test_window_spacing_and_ends():
    start, stop = column.window_bounds(0)
    assert start == pytest.approx(40.5e-9) and stop == pytest.approx(44.1e-9)
    assert column.window_bounds(7)[1] == pytest.approx(40e-9 + column.WINDOW_MAX)
    times = [float(token.rstrip("n")) for token in column.window_points(3).split()[0::2]]
    steps = {round(b - a, 6) for a, b in zip(times, times[1:])}
    assert steps == {0.036} and times[-1] * 1e-9 >= column.window_bounds(3)[1]


def test_missing_gate_raises():
    with pytest.raises(column.BenchError):
        column.gate_devices("kb_row_driver", "NOSUCHPORT")
    with pytest.raises(column.BenchError):
        column.subckt_body(column.CELLS / "kb_row_driver.spice", "kb_missing")
