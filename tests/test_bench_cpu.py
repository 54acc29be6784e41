# ============================================================================
# test_bench_cpu.py    CPU sums of a sign-off run folder
# ============================================================================

import importlib.util
import pathlib
import sys

import pytest

TOOL = pathlib.Path(__file__).resolve().parent.parent / "tools" / "bench_cpu.py"
spec = importlib.util.spec_from_file_location("bench_cpu", TOOL)
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def run_folder(path, log, text, deck=True):
    path.mkdir(parents=True)
    (path / log).write_text(text)
    if deck:
        (path / "run.sp").write_text("* deck\n")


def test_sums_last_figure_of_each_run(tmp_path):
    run_folder(tmp_path / "spec/macro/tt", "run.log", "cpu_s = 10.5\nx = 1\ncpu_s = 120.0\n")
    run_folder(tmp_path / "spec/macro/ss", "run.log", "cpu_s = 60\n")
    run_folder(tmp_path / "spec/column_mc/s1", "command.log", "cpu_s = 30.25\n", deck=False)
    run_folder(tmp_path / "faults/slip/spec/pulse_ladder/ss", "run.log", "cpu_s = 40\n")
    rows = {name: (runs, sum(seconds), len(lost)) for name, runs, seconds, lost in bench_cpu.bench_rows(tmp_path)}
    assert rows["macro"] == (2, 180.0, 0)
    assert rows["column_mc"] == (1, 30.25, 0)
    assert rows["fault slip"] == (1, 40.0, 0)


def test_run_without_ngspice_is_not_missing(tmp_path):
    run_folder(tmp_path / "spec/flow/tt", "command.log", "route_violations = 0\n", deck=False)
    assert bench_cpu.run_cpu(tmp_path / "spec/flow/tt") is None


def test_deck_without_figure_fails(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path / "spec/macro/tt", "run.log", "Total analysis time (seconds) = 99\n")
    assert bench_cpu.run_cpu(tmp_path / "spec/macro/tt") == "missing"
    monkeypatch.setattr(sys, "argv", ["bench_cpu.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        bench_cpu.main()
    assert "printed no cpu_s: spec/macro/tt" in str(stop.value)


def test_scale_column(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path / "spec/macro/tt", "run.log", "cpu_s = 600\n")
    monkeypatch.setattr(sys, "argv", ["bench_cpu.py", str(tmp_path), "--scale", "2.7"])
    bench_cpu.main()
    # 10 CPU-minutes at 2.7 us an evaluation are 20 at 5.4 us
    assert "| macro | 1 | 1 | 10.0 | 20.0 |" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_cpu.py", str(tmp_path / "nothing")])
    with pytest.raises(SystemExit):
        bench_cpu.main()
