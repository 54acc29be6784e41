# ============================================================================
# macro_post.py    figures of the macro bench from its run
# ============================================================================
"""Reads the macro bench's log and waveforms in $SIGNOFF_DIR and prints figures.

Access time is CLK at 50% to the last crossing of Q15 at 50% on every march
read that moves Q15, and the slowest one is reported with its stage delays. Energy is taken from
the macro's own supply over each march cycle and averaged over reads and
writes separately before the two are averaged. Leakage is the mean supply
current over the last 50 ns of the idle tail, shared over 256 bits, and
its drift is the mean 100 ns earlier against it, so an unsettled tail shows.
The cost is ngspice's CPU time, which the deck prints, over its Newton
iterations and MOS. The write word lines are judged in every read cycle from its rising edge to the
next, by their highest level over the sixteen rows.
"""

import os
import pathlib
import re
import sys

import numpy as np

from kondor import rule, waves

BITS = 256
ROWS = 16
TAIL = 50e-9
DRIFT_SPAN = 100e-9


class BenchError(Exception):
    pass


def logged(log, name):
    """The last integer printed by the checker as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(-?\d+)\s*$", log)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return int(found[-1])


def first_after(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if inside.size else None


def access_times(trace, vdd):
    t, clk, q = trace["time"], trace["v(clk)"], trace["v(q15)"]
    edges = waves.crossings(t, clk, vdd / 2, rising=True)
    march, wen, cen = (np.interp(edges, t, trace[name]) > vdd / 2 for name in ("v(march)", "v(wen_m)", "v(cen_m)"))
    q_moves = waves.crossings(t, q, vdd / 2, rising=None)
    reads = []
    for edge, next_edge, in_march, is_read, idle in zip(edges, np.append(edges[1:], np.inf), march, wen, cen):
        if in_march and is_read and not idle:
            # Q follows the sense output while LE is high, so a read of 0 after
            # a 0 glitches high first: the access ends at the last crossing
            moves = q_moves[(q_moves > edge) & (q_moves < min(next_edge, edge + 20e-9))]
            if moves.size:
                reads.append((moves[-1] - edge, edge))
    if not reads:
        raise BenchError("no march read moved Q15, so no access time was measured")
    return reads, edges, march, wen, cen


def stage_delays(trace, vdd, edge):
    """Stage delays of the read that starts at edge, each from the previous stage."""
    t = trace["time"]
    stop = edge + 20e-9
    points = [("clk", edge)]
    for label, name, level, rising in (("clkg", "v(xmacro.clkg)", 0.5, True),
                                       ("pulse", "v(xmacro.pulse)", 0.5, True),
                                       ("rwl", "v(xmacro.rwl15)", 0.9, True),
                                       ("rbl", "v(xmacro.rbl15)", 0.6, False),
                                       ("q", "v(q15)", 0.5, None)):
        found = first_after(waves.crossings(t, trace[name], level * vdd, rising), points[-1][1] if label != "q" else edge, stop)
        if found is None:
            return {}
        points.append((label, found))
    return {f"t_{label}_ns": (when - before) * 1e9 for (_, before), (label, when) in zip(points, points[1:])}


def energies(trace, edges, march, wen, cen):
    t = trace["time"]
    power = -trace["i(vmacro)"] * trace["v(vddm)"]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(t))))
    energy = np.diff(np.interp(edges, t, cumulative))
    used = march[:-1] & ~cen[:-1]
    reads, writes = energy[used & wen[:-1]], energy[used & ~wen[:-1]]
    if not reads.size or not writes.size:
        raise BenchError("the march window holds no read or no write cycle")
    return reads.mean(), writes.mean()


def write_lines_in_reads(trace, vdd, edges, wen, cen):
    """Highest write word line in any read cycle, in percent of the supply."""
    t = trace["time"]
    lines = np.max([trace[f"v(xmacro.wwl{row})"] for row in range(ROWS)], axis=0)
    highest = None
    for edge, next_edge, is_read, idle in zip(edges[:-1], edges[1:], wen[:-1], cen[:-1]):
        if is_read and not idle:
            window = (t >= edge) & (t < next_edge)
            if window.any():
                level = lines[window].max()
                highest = level if highest is None else max(highest, level)
    if highest is None:
        raise BenchError("no read cycle was found for the write word lines")
    return highest / vdd * 100


def leakage(trace, before=0.0):
    """Mean supply current over TAIL, ending before seconds ahead of the run's end."""
    t, current = trace["time"], -trace["i(vmacro)"]
    stop = t[-1] - before
    window = (t >= stop - TAIL) & (t <= stop)
    if window.sum() < 2:
        raise BenchError("the idle tail holds too few points")
    return np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])


def leakage_drift(trace):
    """How far the standby current still falls, in percent: the 50 ns window
    that ends 100 ns before the run's end against the last 50 ns."""
    settled = leakage(trace)
    if settled <= 0:
        raise BenchError(f"the standby current of the tail is {settled:.3g} A")
    return (leakage(trace, DRIFT_SPAN) / settled - 1) * 100


def mos_count(text):
    """MOS in the deck's top level, through every level of subcircuit."""
    bodies, top, current = {}, [], None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        tokens = line.split()
        if not tokens or tokens[0][0] == "*":
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            # ngspice keeps the first of two definitions
            current = [] if tokens[1].lower() in bodies else bodies.setdefault(tokens[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            (top if current is None else current).append([token.lower() for token in tokens if "=" not in token][-1])

    def count(model, seen=()):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return 1
        if model not in bodies or model in seen:
            return 0
        return sum(count(child, seen + (model,)) for child in bodies[model])

    total = sum(count(model) for model in top)
    if not total:
        raise BenchError("the deck holds no sg13_lv MOS")
    return total


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    trace = waves.read(folder / "macro_waves.txt")

    code, cal_fail, sweep_map = (logged(log, name) for name in ("code", "cal_fail", "sweep_map"))
    print(f"code_error = {rule.code_error(sweep_map, code, cal_fail)}")

    reads, edges, march, wen, cen = access_times(trace, vdd)
    slowest, edge = max(reads)
    print(f"t_access_ns = {slowest * 1e9:.4f}")
    print(f"access_reads = {len(reads)}")
    # stages of the slowest read of row 15, the only word line saved
    for _, start in sorted(reads, reverse=True):
        stages = stage_delays(trace, vdd, start)
        if stages:
            break
    for name, value in stages.items():
        print(f"{name} = {value:.4f}")
    if stages:
        print(f"t_path_ns = {sum(stages.values()) - stages['t_clkg_ns']:.4f}")

    print(f"wwl_read_max_pct = {write_lines_in_reads(trace, vdd, edges, wen, cen):.2f}")

    read_energy, write_energy = energies(trace, edges, march, wen, cen)
    print(f"e_read_pj = {read_energy * 1e12:.4f}")
    print(f"e_write_pj = {write_energy * 1e12:.4f}")
    print(f"e_access_pj = {(read_energy + write_energy) / 2 * 1e12:.4f}")
    print(f"leak_na_per_bit = {leakage(trace) / BITS * 1e9:.4f}")
    print(f"leak_drift_pct = {leakage_drift(trace):.2f}")

    # cost: ngspice's own CPU time, and the time of one device evaluation
    cpu = re.findall(r"(?m)^cpu_s = (\S+)\s*$", log)
    iterations = re.findall(r"(?m)^Total iterations = (\d+)", log)
    if not cpu or not iterations:
        raise BenchError("the run printed no cpu_s or no iteration count")
    devices = mos_count((folder / "run.sp").read_text() + "\n" + (folder / "cells.spice").read_text())
    print(f"cpu_s = {float(cpu[-1]):.1f}")
    print(f"iterations = {int(iterations[-1])}")
    print(f"mos = {devices}")
    print(f"us_per_evaluation = {float(cpu[-1]) / (int(iterations[-1]) * devices) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"macro_post: {error}")
