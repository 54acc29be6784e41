#!/usr/bin/env python3
# ============================================================================
# column_mc.py    critical column under mismatch at the corner's code
# ============================================================================
"""Finds the corner's code on the nominal column, then judges one sample.

signoff runs this once for each corner and sample, with the kit's models in
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. The code search uses the
header with its mismatch sections exchanged for the nominal ones, in one
ngspice process that steps the code and stops at the first pass, and keeps
the state machine's rule (first pass plus one guard step).
"""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kondor import judge, rule, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# Four accesses on row 15 as calibration makes them: write 0, read, write 1,
# read. The cell starts at 1 and the other 15 cells hold 0, the data that
# leaks most onto the read bitline. Clock edges at 20, 40, 60 and 80 ns.

PERIOD = 20e-9
EDGES = [20e-9, 40e-9, 60e-9, 80e-9]
T_END = 101e-9
CELL = "xcol.xcell15"
SENSE = "xcol.xsense"

DECK = """* column_mc {label}
.include {header}
.include {netlist}

.param code = {code}

vdd      vdd  0  {vdd}

* clock, gated clock taken straight from a kit buffer
vclock   clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xclkbuf  clkg clk_src vdd 0 sg13g2_buf_2

* code inputs
vcode0   c0_src 0 {{{vdd}*(code-2*floor(code/2))}}
vcode1   c1_src 0 {{{vdd}*(floor(code/2)-2*floor(code/4))}}
vcode2   c2_src 0 {{{vdd}*floor(code/4)}}
xbufc0   c0 c0_src vdd 0 sg13g2_buf_1
xbufc1   c1 c1_src vdd 0 sg13g2_buf_1
xbufc2   c2 c2_src vdd 0 sg13g2_buf_1

* access controls, changed on the falling edge before each access
vre      re_src 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
vwe      we_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vdata    d_src  0 pwl(0 0 50n 0 50.1n {vdd})
xbufre   re re_src vdd 0 sg13g2_buf_2
xbufwe   we we_src vdd 0 sg13g2_buf_2
xbufd    d  d_src  vdd 0 sg13g2_buf_1

* pulse generator
xpulse   clkg c0 c1 c2 pulse pcb latch_en vdd 0 kb_wl_pulse

* row 15 driver and one driver for the 15 idle rows
xrow     0   0   pulse re we rwl wwl vdd 0 kb_row_driver
xidle    vdd vdd pulse re we rwl_idle wwl_idle vdd 0 kb_row_driver

* column under test
xcol     rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+        rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl
+        wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+        wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl
+        pcb latch_en we d q rbl wbl wblb vdd 0 kb_column

* wires
xwire_rbl   rbl   0 cparasitic c=8f
xwire_wbl   wbl   0 cparasitic c=8f
xwire_wblb  wblb  0 cparasitic c=8f
xwire_rwl   rwl   0 cparasitic c=6f
xwire_wwl   wwl   0 cparasitic c=6f
xwire_q     q     0 cparasitic c=10f
xload_q     nq q vdd 0 sg13g2_inv_1

* the other 15 columns on row 15, as their access gates
{gates}
* the other 15 columns on PCB and LE
xwire_pcb   pcb   0 cparasitic c={pcb_load}f
xwire_le    latch_en 0 cparasitic c={le_load}f

* trip probe, open in the transient and closed for the DC sweep
rprobe      rbl   rbl_force 1e12
vforce      rbl_force 0 0

* start state
.ic {ic}

.options reltol=1e-3
.tran 50p {t_end} 0 0.2n
{control}
.end
"""

SEARCH = """.control
let found = -1
let code = 0
while code < 8
  alterparam code = $&code
  reset
  run
  meas tran q_read0 find v(q) at=60n
  meas tran q_read1 find v(q) at=100n
  if q_read0 < {half} & q_read1 > {half}
    let found = code
    break
  end
  let code = code + 1
end
echo first_pass = $&found
rusage all
.endc"""

SAMPLE = """.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(rbl) v({sense}.so) v(latch_en) v(pcb) v(rwl) v(wwl) v(q) v({cell}.q) v({cell}.qb)
alter rprobe = 1
dc vforce {low} {high} 5m
wrdata {trip} v(rbl) v({sense}.so)
rusage all
.endc"""


def access_gates(read, write):
    """The gates that the other 15 columns hang on the selected word lines, one wide device for each kind."""
    width = lambda size, count: f"{count * float(size[0].rstrip('u')):.3f}u"
    return "\n".join([f"xgate_read   0 rwl 0 0 sg13_lv_nmos w={width(read, 15)} l={read[1]}",
                      f"xgate_write  0 wwl 0 0 sg13_lv_nmos w={width(write, 30)} l={write[1]}"])


def start_state(vdd):
    nodes = [f"v({CELL}.q)={vdd}", f"v({CELL}.qb)=0"]
    for row in range(15):
        nodes += [f"v(xcol.xcell{row}.q)=0", f"v(xcol.xcell{row}.qb)={vdd}"]
    return " ".join(nodes)


def access_sizes():
    """Width and length of the read and write access devices, from the bitcell's schematic."""
    text = (ROOT / "cells" / "kb_bitcell.spice").read_text()
    sizes = []
    for gate in ("RWL", "WWL"):
        found = re.search(rf"(?im)^x\S*\s+\S+\s+{gate}\s+\S+\s+\S+\s+sg13_lv_nmos\b.*?\bw=(\S+)\s+l=(\S+)", text)
        if not found:
            raise SystemExit(f"column_mc: no {gate} access device found in cells/kb_bitcell.spice")
        sizes.append((found[1], found[2]))
    return sizes


def latch_hold(t, le, pcb, vdd, le_falls, stop):
    """Time from LE falling to PCB falling (precharge back on), which the latch must outlast."""
    low = pcb < vdd / 2
    after = np.flatnonzero((t > le_falls) & (t < stop) & low)
    if not after.size:
        raise SystemExit("column_mc: PCB does not fall after LE in the read cycle")
    index = after[0]
    fraction = (pcb[index - 1] - vdd / 2) / (pcb[index - 1] - pcb[index])
    return t[index - 1] + fraction * (t[index] - t[index - 1]) - le_falls


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise SystemExit(f"column_mc: ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise SystemExit("column_mc: ngspice printed no analysis time")
    return sum(float(value) for value in found)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    # nominal models for the code search
    nominal = folder / "nominal_header.spice"
    nominal.write_text(re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header.read_text()))

    read_size, write_size = access_sizes()
    common = dict(netlist=netlist, vdd=vdd, t_end=f"{T_END * 1e9:g}n", gates=access_gates(read_size, write_size),
                  pcb_load=15 * 2, le_load=15 * 2, ic=start_state(vdd))

    # code search on the nominal column
    search = DECK.format(label="code search", header=nominal, code=0,
                         control=SEARCH.format(half=vdd / 2), **common)
    log = run_ngspice(search, folder, "search")
    found = re.search(r"(?m)^first_pass = (-?\d+)", log)
    if not found:
        raise SystemExit("column_mc: the code search printed no first pass")
    first = int(found[1])
    pass_map = 0 if first < 0 else sum(1 << code for code in range(first, 8))
    code, _ = rule.choose_code(pass_map)
    cpu = cpu_seconds(log)

    # the sample at that code
    sample = DECK.format(label="sample", header=header, code=code,
                         control=SAMPLE.format(waves="sample_waves.txt", trip="sample_trip.txt", sense=SENSE, cell=CELL,
                                         low=f"{0.25 * vdd:.4f}", high=f"{0.85 * vdd:.4f}"), **common)
    log = run_ngspice(sample, folder, "sample")
    cpu += cpu_seconds(log)
    trace = waves.read(folder / "sample_waves.txt")
    sweep = waves.read(folder / "sample_trip.txt")
    t, rbl, le, pcb = trace.time, trace["rbl"], trace["latch_en"], trace["pcb"]
    q, qb = trace[f"{CELL}.q"], trace[f"{CELL}.qb"]
    trip = judge.trip_point(sweep["rbl"], sweep[f"{SENSE}.so"])

    # writes at the end of their cycles, reads at the fall of LE
    writes = [judge.write_levels(t, q, qb, 0, EDGES[1], vdd), judge.write_levels(t, q, qb, 1, EDGES[3], vdd)]
    reads = [judge.read_margin(t, rbl, le, trip, vdd, 0, window=(EDGES[1], EDGES[2])),
             judge.read_margin(t, rbl, le, trip, vdd, 1, window=(EDGES[3], T_END))]
    failures = sum(not item.passed for item in writes + reads)
    hold = latch_hold(t, le, pcb, vdd, reads[0].t_le_fall, EDGES[2])

    print(f"code = {code}")
    print(f"first_pass = {first}")
    print(f"failures = {failures}")
    print(f"read_margin_mv = {judge.worst(reads).margin_mv:.2f}")
    print(f"write_level_pct = {min(min(item.high_pct, 100 - item.low_pct) for item in writes):.2f}")
    print(f"trip_v = {trip:.4f}")
    print(f"latch_hold_ps = {hold * 1e12:.1f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.2f}")


if __name__ == "__main__":
    main()
