#!/usr/bin/env python3
# ============================================================================
# psp_speed.py    CPU time of one PSP evaluation on this machine
# ============================================================================
"""Times a fixed ring oscillator of sg13_lv inverters in ngspice.

The deck is typed out here and run twice, for 40 and 160 ns. The difference
of the two runs' CPU time over the difference of their Newton iterations,
shared over the MOS, is the time of one device evaluation with the model
load, start-up and the first nanoseconds taken out. A whole macro run spends
most of its time in these evaluations, so its CPU time scales with this
figure from one machine to another.

    python3 tools/psp_speed.py
"""

import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

STAGES = 201
SHORT_NS = 40
LONG_NS = 160


def deck(stop_ns):
    lines = [f"* ring oscillator, {STAGES} stages, {stop_ns} ns",
             ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".option method=gear reltol=1e-3",
             "vdd vdd 0 1.2",
             ".subckt ring_inv a y vdd vss",
             "xn y a vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
             "xp y a vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             ".ends ring_inv"]
    for stage in range(STAGES):
        lines.append(f"x{stage} n{stage} n{(stage + 1) % STAGES} vdd 0 ring_inv")
        lines.append(f"c{stage} n{(stage + 1) % STAGES} 0 2f")
    lines += [".ic v(n0)=0", f".tran 10p {stop_ns}n 0 20p uic",
              ".control", "run", "rusage totiter", ".endc", ".end"]
    return "\n".join(lines).replace("{root}", os.environ.get("PDK_ROOT", "/opt/pdk")) + "\n"


def run(folder, stop_ns):
    """(CPU seconds, Newton iterations) of one run."""
    path = folder / f"ring_{stop_ns}.sp"
    path.write_text(deck(stop_ns))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = re.search(r"Total iterations = (\d+)", done.stdout)
    if done.returncode != 0 or not found:
        sys.exit(f"psp_speed: the {stop_ns} ns run failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return cpu, int(found[1])


def main():
    osdi = sorted(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("psp_speed: no OSDI models under $PDK_ROOT/ihp-sg13g2")
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
        short_cpu, short_iterations = run(folder, SHORT_NS)
        long_cpu, long_iterations = run(folder, LONG_NS)
    devices = 2 * STAGES
    if long_iterations <= short_iterations or long_cpu <= short_cpu:
        sys.exit("psp_speed: the long run did no more work than the short one")
    per_evaluation = (long_cpu - short_cpu) / ((long_iterations - short_iterations) * devices)
    print(f"devices = {devices}")
    print(f"iterations = {short_iterations} {long_iterations}")
    print(f"cpu_s = {short_cpu:.2f} {long_cpu:.2f}")
    print(f"us_per_evaluation = {per_evaluation * 1e6:.2f}")


if __name__ == "__main__":
    main()
