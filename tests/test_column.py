# ============================================================================
# test_column.py    column bench loads, control slice, step window, CPU and trip start
# ============================================================================

import pathlib
import re
import shutil
import sys
from types import SimpleNamespace

import pytest

from kondor import column

CASES = pathlib.Path(__file__).resolve().parent / "cases"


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
    assert steps == {0.072} and times[-1] * 1e-9 >= column.window_bounds(3)[1]


def test_missing_gate_raises():
    with pytest.raises(column.BenchError):
        column.gate_devices("kb_row_driver", "NOSUCHPORT")
    with pytest.raises(column.BenchError):
        column.subckt_body(column.CELLS / "kb_row_driver.spice", "kb_missing")


# ----------------------------------------------------------------------------
# CPU reading
# ----------------------------------------------------------------------------

def usage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_child_cpu_adds_user_and_system():
    assert column.child_cpu(usage(1.0, 0.25), usage(3.5, 0.75)) == pytest.approx(3.0)
    assert column.child_cpu(usage(2.0, 1.0), usage(2.0, 1.0)) == 0.0


@pytest.mark.parametrize("before, after", [
    (usage(3.0, 1.0), usage(2.0, 1.0)),                      # user time going back
    (usage(1.0, 1.0), usage(2.0, float("nan"))),              # no number
    (usage(1.0, 1.0), usage("2.0 s", 1.0)),                   # not a number
    (usage(1.0, 1.0), SimpleNamespace(ru_utime=2.0)),         # no system time
])
def test_child_cpu_rejects_garbled_readings(before, after):
    with pytest.raises(column.BenchError):
        column.child_cpu(before, after)


def test_run_child_counts_cpu_and_not_waiting(tmp_path):
    busy = "import time\nwhile time.process_time() < 0.4: pass"
    _, code, cpu = column.run_child([sys.executable, "-c", busy], tmp_path)
    assert code == 0 and 0.4 <= cpu < 2.0
    _, code, cpu = column.run_child([sys.executable, "-c", "import time; time.sleep(0.6)"], tmp_path)
    assert code == 0 and cpu < 0.3


def test_cpu_seconds_takes_the_measured_time_only():
    text = "Total elapsed time (seconds) = 20.884\nTotal analysis time (seconds) = 19.8125\n"
    assert column.cpu_seconds(column.Log(text, 12.5)) == 12.5
    with pytest.raises(column.BenchError):
        column.cpu_seconds(text)


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_run_ngspice_keeps_its_error_handling(tmp_path):
    log = column.run_ngspice("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n", tmp_path, "divider")
    assert column.cpu_seconds(log) >= 0 and (tmp_path / "divider.log").read_text() == log
    with pytest.raises(column.BenchError):
        column.run_ngspice("* broken\nv1 a 0 1\nx1 a b no_such_cell\n.op\n.end\n", tmp_path, "broken")


# ----------------------------------------------------------------------------
# Start of the trip sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, start", [("column_trip_gmin.log", "gmin"),
                                         ("column_trip_fallback.log", "fallback"),
                                         ("column_trip_newton.log", "newton")])
def test_trip_start_from_sample_logs(case, start):
    assert column.trip_start((CASES / case).read_text()) == start


def test_trip_start_counts_the_steps_of_each_point():
    points = column.operating_points((CASES / "column_trip_fallback.log").read_text())
    assert [len(notes) for notes in points] == [2, 6]
    assert points[1][-1] == "Source stepping completed"


@pytest.mark.parametrize("text", [
    (CASES / "column_trip_unsolved.log").read_text(),                      # no step found the point
    "Note: Dynamic gmin stepping completed\n",                               # an end with no start
    "Total analysis time (seconds) = 1.5\n",                                 # no operating point at all
    (CASES / "column_trip_gmin.log").read_text() * 2,                        # four points where the deck has two
])
def test_trip_start_rejects_garbled_logs(text):
    with pytest.raises(column.BenchError):
        column.trip_start(text)


def test_sample_deck_sweeps_the_trip_on_its_own_solver():
    control = column.SAMPLE.format(waves="w.txt", trip="t.txt", sense=column.SENSE, cell=column.CELL,
                                   trip_options=column.TRIP_OPTIONS, low="0.36", high="0.63").splitlines()
    assert control.index("option klu gminfactor=3") < control.index("dc vforce 0.36 0.63 5m")
    assert control.index("run") < control.index("option klu gminfactor=3")
