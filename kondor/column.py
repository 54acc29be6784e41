# ============================================================================
# column.py    critical-column deck, code search and sample judgement
# ============================================================================
"""The column bench shared by the mismatch and drift benches.

The deck holds kb_column, kb_wl_pulse and two kb_row_driver (row 15 and one
driver for the 15 idle rows), with the other 15 columns' word-line load as
their access gates and their PCB and LE load as wire. Row 15 is written and
read as calibration does it: write 0, read, write 1, read.
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

from kondor import judge, rule, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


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

DECK = """* column bench, {label}
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}

* clock, gated clock taken straight from a kit buffer
vclock   clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xclkbuf  clkg clk_src vdd 0 sg13g2_buf_2

* code inputs
vcode0   c0_src 0 dc {bit0}
vcode1   c1_src 0 dc {bit1}
vcode2   c2_src 0 dc {bit2}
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
  let level0 = {vdd} * (code - 2 * floor(code / 2))
  let level1 = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = {vdd} * floor(code / 4)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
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
            raise BenchError(f"no {gate} access device found in cells/kb_bitcell.spice")
        sizes.append((found[1], found[2]))
    return sizes


def latch_hold(t, le, pcb, vdd, le_falls, stop):
    """Time from LE falling to PCB falling (precharge back on), which the latch must outlast."""
    low = pcb < vdd / 2
    after = np.flatnonzero((t > le_falls) & (t < stop) & low)
    if not after.size:
        raise BenchError("PCB does not fall after LE in the read cycle")
    index = after[0]
    fraction = (pcb[index - 1] - vdd / 2) / (pcb[index - 1] - pcb[index])
    return t[index - 1] + fraction * (t[index] - t[index - 1]) - le_falls


def run_ngspice(deck, folder, name):
    """Run one deck in folder; any ngspice error ends the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise BenchError("ngspice printed no analysis time")
    return sum(float(value) for value in found)


def levels(code, vdd):
    """Code input voltages, least significant bit first."""
    return {f"bit{index}": vdd * ((code >> index) & 1) for index in range(3)}


def nominal_header(text):
    """The header with every mismatch section exchanged for its nominal one."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)


def deck_values(netlist, vdd):
    read_size, write_size = access_sizes()
    return dict(netlist=netlist, vdd=vdd, t_end=f"{T_END * 1e9:g}n", gates=access_gates(read_size, write_size),
                pcb_load=15 * 2, le_load=15 * 2, ic=start_state(vdd))


def find_code(folder, header, netlist, vdd, name="search"):
    """First passing code on the given models, by the state machine's rule, and the code it keeps.

    Returns (first pass or -1, chosen code, flagged, CPU seconds).
    """
    deck = DECK.format(label="code search", header=header, control=SEARCH.format(half=vdd / 2, vdd=vdd),
                       **levels(0, vdd), **deck_values(netlist, vdd))
    log = run_ngspice(deck, folder, name)
    found = re.search(r"(?m)^first_pass = (-?\d+)", log)
    if not found:
        raise BenchError("the code search printed no first pass")
    first = int(found[1])
    pass_map = 0 if first < 0 else sum(1 << code for code in range(first, 8))
    code, flagged = rule.choose_code(pass_map)
    return first, code, flagged, cpu_seconds(log)


def judge_sample(folder, header, netlist, vdd, code, name="sample"):
    """Write and read row 15 at code on the given models, and judge both reads, both writes and Q.

    Each read is judged within its own clock period, and a wrong Q at the
    next clock edge counts as a failure too.
    """
    deck = DECK.format(label=name, header=header,
                       control=SAMPLE.format(waves=f"{name}_waves.txt", trip=f"{name}_trip.txt", sense=SENSE, cell=CELL,
                                             low=f"{0.25 * vdd:.4f}", high=f"{0.85 * vdd:.4f}"),
                       **levels(code, vdd), **deck_values(netlist, vdd))
    log = run_ngspice(deck, folder, name)
    trace = waves.read(folder / f"{name}_waves.txt")
    sweep = waves.read(folder / f"{name}_trip.txt")
    t, rbl, so, le, pcb = trace.time, trace["rbl"], trace[f"{SENSE}.so"], trace["latch_en"], trace["pcb"]
    q, qb = trace[f"{CELL}.q"], trace[f"{CELL}.qb"]

    # DC trip and the level at which the read of 0 switched
    trip = judge.trip_point(sweep["rbl"], sweep[f"{SENSE}.so"])
    switched = judge.switching_point(t, rbl, so, vdd, (EDGES[1], EDGES[1] + PERIOD))

    # writes at the end of their cycles, reads within their own periods
    writes = [judge.write_levels(t, q, qb, 0, EDGES[1], vdd), judge.write_levels(t, q, qb, 1, EDGES[3], vdd)]
    reads = [judge.read_margin(t, rbl, le, min(trip, switched), vdd, 0, window=(EDGES[1], EDGES[1] + PERIOD)),
             judge.read_margin(t, rbl, le, max(trip, switched), vdd, 1, window=(EDGES[3], EDGES[3] + PERIOD))]

    # read data at the output
    output = trace["q"]
    q_errors = int(np.interp(EDGES[2], t, output) > vdd / 2) + int(np.interp(EDGES[3] + PERIOD, t, output) < vdd / 2)

    return {
        "failures": sum(not item.passed for item in writes + reads) + q_errors,
        "q_errors": q_errors,
        "read_margin_mv": judge.worst(reads).margin_mv,
        "write_level_pct": min(min(item.high_pct, 100 - item.low_pct) for item in writes),
        "trip_v": trip,
        "switch_v": switched,
        "latch_hold_ps": latch_hold(t, le, pcb, vdd, reads[0].t_le_fall, EDGES[2]) * 1e12,
        "cpu_s": cpu_seconds(log),
    }


def run_bench(main, name):
    """Run a bench's main, so that any failure to simulate or judge ends it non-zero."""
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        sys.exit(f"{name}: {error}")
