# ============================================================================
# test_waves.py    wrdata reader on known and garbled tables
# ============================================================================

import pathlib

import numpy as np
import pytest

from kondor import waves

CASES = pathlib.Path(__file__).parent / "cases"


def test_single_scale_with_names():
    # head of a table written by ngspice-45 with wr_singlescale and wr_vecnames
    table = waves.read(CASES / "wrdata_single.txt")
    assert list(table) == ["time", "v(rbl)", "v(lenable)"]
    assert table.time[3] == pytest.approx(2e-12)
    assert np.all(table["v(rbl)"] == 1.2)
    # the enable ramps at 1.2 V/ns
    assert table["v(lenable)"] == pytest.approx(1.2e9 * table.time)


def test_lookup_by_bare_node_and_case():
    table = waves.read(CASES / "wrdata_single.txt")
    assert table["LEnable"] is table["v(lenable)"]


def test_paired_columns_named_by_caller():
    table = waves.read(CASES / "wrdata_pairs.txt", ["v(rbl)", "v(lenable)"])
    assert table.time == pytest.approx([0, 0.5e-12, 1e-12, 2e-12, 4e-12])
    assert table["lenable"][-1] == pytest.approx(4.8e-3)


def test_asked_vector_must_be_in_header():
    with pytest.raises(waves.WaveformError, match="no vector named"):
        waves.read(CASES / "wrdata_single.txt", ["v(q)"])


def test_unnamed_table_needs_fitting_names():
    with pytest.raises(waves.WaveformError, match="must be named"):
        waves.read(CASES / "wrdata_pairs.txt")
    with pytest.raises(waves.WaveformError, match="do not fit"):
        waves.read(CASES / "wrdata_pairs.txt", ["a", "b", "c", "d"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no such waveform file"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_text.txt", "not a finite number"),
    ("wrdata_nan.txt", "not a finite number"),
    ("wrdata_ragged.txt", "columns where 3"),
    ("wrdata_backwards.txt", "does not increase"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(waves.WaveformError, match=message):
        waves.read(CASES / name, ["v(rbl)", "v(le)"])


def test_disagreeing_time_columns_raise():
    with pytest.raises(waves.WaveformError, match="disagree"):
        waves.read(CASES / "wrdata_pairs_disagree.txt", ["v(rbl)", "v(le)"])


def test_crossings_interpolate_each_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert waves.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])
    assert waves.crossings(t, v, 0.25) == pytest.approx([0.25, 2.75])


def test_flat_trace_has_no_crossing():
    t = np.linspace(0, 1, 5)
    assert waves.crossings(t, np.full(5, 0.9), 0.45).size == 0
