#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py    ngspice CPU time of each bench in a sign-off run
# ============================================================================
"""Sums ngspice's analysis time over every log of each bench in a run folder.

The time is ngspice's own count of CPU seconds, printed by `rusage all` at
the end of each deck. A bench that runs no ngspice deck (the flow and the
reset test) is listed with no time.

    python3 tools/bench_cpu.py [build/signoff/kondor_buffer]
"""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def bench_time(folder):
    runs = [run for run in folder.iterdir() if run.is_dir()]
    seconds, decks = 0.0, 0
    for log in folder.rglob("*.log"):
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        seconds += sum(float(value) for value in found)
        decks += len(found)
    return len(runs), decks, seconds


def main():
    top = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kondor_buffer")
    spec = top / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_cpu: no run folder at {spec}")

    print("| Bench | Runs | ngspice analyses | CPU-minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for folder in sorted(spec.iterdir()):
        if not folder.is_dir():
            continue
        runs, decks, seconds = bench_time(folder)
        total += seconds
        minutes = f"{seconds / 60:.2f}" if decks else "no ngspice run"
        print(f"| {folder.name} | {runs} | {decks} | {minutes} |")
    print(f"| all | | | {total / 60:.2f} |")


if __name__ == "__main__":
    main()
