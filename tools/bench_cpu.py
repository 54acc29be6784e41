#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py    true CPU time of each bench in a sign-off run
# ============================================================================
"""Sums the cpu_s figure that every ngspice run of a bench or a fault prints.

Each bench prints cpu_s as the user plus system time of its own ngspice
processes: the decks through tools/ngspice_cpu.sh, the command benches from
getrusage of their children. A run folder that holds a deck but printed no
cpu_s is counted as missing, and the tool then exits with status 1, because
its sum would be short.

    python3 tools/bench_cpu.py [build/signoff/kondor_buffer] [--scale US]

--scale gives this machine's time of one PSP evaluation (tools/psp_speed.py),
and adds a column scaled to 5.4 us an evaluation.
"""

import argparse
import pathlib
import re
import sys

CPU = re.compile(r"(?m)^cpu_s = (\d+(?:\.\d*)?)\s*$")
REFERENCE_US = 5.4


def run_cpu(folder):
    """CPU seconds of one run folder, None where it ran no ngspice deck, or 'missing'."""
    decks = list(folder.glob("*.sp"))
    logs = [log for log in (folder / "command.log", folder / "run.log") if log.exists()]
    found = [float(value) for log in logs for value in CPU.findall(log.read_text(errors="replace"))]
    if found:
        return found[-1]
    return "missing" if decks else None


def summary(name, runs):
    values = [run_cpu(run) for run in runs]
    lost = [run for run, value in zip(runs, values) if value == "missing"]
    return name, len(runs), [value for value in values if isinstance(value, float)], lost


def bench_rows(top):
    """Each bench of the rows, then each planted fault, whose runs lie deeper in its own folder."""
    for bench in sorted(path for path in (top / "spec").iterdir() if path.is_dir()):
        yield summary(bench.name, [run for run in sorted(bench.iterdir()) if run.is_dir()])
    faults = top / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else ():
        runs = [folder for folder in sorted(fault.rglob("*")) if folder.is_dir() and run_cpu(folder) is not None]
        yield summary(f"fault {fault.name}", runs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/kondor_buffer")
    parser.add_argument("--scale", type=float, help="this machine's us a PSP evaluation")
    arguments = parser.parse_args()
    top = pathlib.Path(arguments.folder)
    if not (top / "spec").is_dir():
        sys.exit(f"bench_cpu: no run folder at {top / 'spec'}")

    scale = REFERENCE_US / arguments.scale if arguments.scale else None
    print("| Bench | Runs | Runs with cpu_s | CPU-minutes |" + (f" At {REFERENCE_US} us an evaluation |" if scale else ""))
    print("|---|---|---|---|" + ("---|" if scale else ""))
    total, missing = 0.0, []
    for name, runs, seconds, lost in bench_rows(top):
        minutes = sum(seconds) / 60
        total += minutes
        missing += lost
        shown = f"{minutes:.1f}" if seconds else "no ngspice run" if not lost else "none"
        print(f"| {name} | {runs} | {len(seconds)} | {shown} |" + (f" {minutes * scale:.1f} |" if scale else ""))
    print(f"| all | | | {total:.1f} |" + (f" {total * scale:.1f} |" if scale else ""))
    if missing:
        sys.exit(f"bench_cpu: {len(missing)} runs hold a deck but printed no cpu_s: "
                 + ", ".join(str(run.relative_to(top)) for run in missing))


if __name__ == "__main__":
    main()
