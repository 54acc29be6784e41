# ============================================================================
# column.py    critical-column deck, code search and sample judgement
# ============================================================================
"""The column bench shared by the mismatch and drift benches.

The deck holds kb_column, kb_wl_pulse, two kb_row_driver (row 15 and one
driver for the 15 idle rows) and the part of kb_control that makes CLKG, RE
and WE. Every control line carries the macro's load: the gates of the
blocks that the bench leaves out, and the wire of kb_macro. Row 15 is
written and read as calibration does it: write 0, read, write 1, read.
"""

import functools
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from kondor import judge, rule, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# Four accesses on row 15 as calibration makes them: write 0, read, write 1,
# read, with clock edges at 20, 40, 60 and 80 ns. The cell starts at 1 and the
# other 15 cells hold 0, the data that leaks most onto the read bitline. The
# output latch starts at Q = 1, because a power-up state that already holds
# the 0 would pass a read that failed. During each read D holds the inverse of
# the stored bit, so a write word line that opens in a read overwrites the cell.

PERIOD = 20e-9
EDGES = [20e-9, 40e-9, 60e-9, 80e-9]
T_END = 101e-9
CELL = "xcol.xcell15"
SENSE = "xcol.xsense"

# ----------------------------------------------------------------------------
# Fine step around the read of 0
# ----------------------------------------------------------------------------
# ngspice has one maximum step for the whole run, so the read of 0 gets a
# train of source breakpoints instead. After each breakpoint ngspice restarts
# at a tenth of the spacing and at most doubles the step, so a 72 ps spacing
# keeps every step in the window at 38 ps or less. A 36 ps train put nearly
# half of the sample's timepoints in the window. At ss, 0.9 V, -20 C the 72 ps
# train takes 16% fewer transient iterations and moves the read margin by
# 0.2 mV at most, the LE slack by 1.7 ps and the access by 2.3 to 4.6 ps,
# later (54 ps: 1.3 to 2.2 ps, 10% fewer). The window ends where the slowest
# ladder (code 0 at 1.6 ns, steps of 30%) would close LE.

BREAK_SPACING = 72e-12
WINDOW_START  = 0.5e-9
WINDOW_BASE   = 2.5e-9
WINDOW_CODE0  = 1.6e-9
WINDOW_STEP   = 1.30
WINDOW_MAX    = 12.5e-9

DECK = """* column bench, {label}
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}

* clock and port inputs through kit buffers
vclock   clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
vcen     cen_src 0 0
vwen     wen_src 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd})
vdata    d_src   0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
xbufclk  clk  clk_src vdd 0 sg13g2_buf_2
xbufcen  cen  cen_src vdd 0 sg13g2_buf_1
xbufwen  wen  wen_src vdd 0 sg13g2_buf_1
xbufd    d    d_src   vdd 0 sg13g2_buf_1

* code inputs
vcode0   c0_src 0 dc {bit0}
vcode1   c1_src 0 dc {bit1}
vcode2   c2_src 0 dc {bit2}
xbufc0   c0 c0_src vdd 0 sg13g2_buf_1
xbufc1   c1 c1_src vdd 0 sg13g2_buf_1
xbufc2   c2 c2_src vdd 0 sg13g2_buf_1

* control, gated clock and access enables
xcontrol clk cen wen clkg re we vdd 0 column_control

* pulse generator
xpulse   clkg c0 c1 c2 re pulse pcb latch_en vdd 0 kb_wl_pulse

* row 15 driver and one driver for the 15 idle rows
xrow     0   0   pulse re we rwl wwl vdd 0 kb_row_driver
xidle    vdd vdd pulse re we rwl_idle wwl_idle vdd 0 kb_row_driver

* column under test
xcol     rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+        rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl
+        wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+        wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl
+        pcb latch_en we d q rbl wbl wblb vdd 0 kb_column

* column wires and output load
xwire_rbl   rbl   0 cparasitic c=8f
xwire_wbl   wbl   0 cparasitic c=8f
xwire_wblb  wblb  0 cparasitic c=8f
xwire_rwl   rwl   0 cparasitic c=6f
xwire_wwl   wwl   0 cparasitic c=6f
xwire_q     q     0 cparasitic c=10f
xload_q     nq q vdd 0 sg13g2_inv_1

* what the other 15 columns and 14 rows hang on the shared lines
{loads}

* trip probe, open in the transient and closed for the DC sweep
rprobe      rbl   rbl_force 1e12
vforce      rbl_force 0 0

* breakpoints that hold the step down around the read of 0
vwindow     window 0 pwl({window})

* start state
.ic {ic}

* The operating point goes straight to gmin stepping: a failed first Newton
* solve at ss, -20 C left some samples with no operating point that holds
* the start state.
.options reltol=1e-3 noopiter
.tran 50p {t_end} 0 0.2n
{control}
{control_slice}
.end
"""

SEARCH_HEAD = """.control
let found = -1
repeat 1"""

# The search only looks at Q at the clock edges, so it runs without the
# fine-step window, at the 0.2 ns step that is finer than the macro bench's.
# A code whose read of 0 fails is stopped at 61 ns, as the read of 1 cannot
# pass it.

SEARCH_CODE = """alter vcode0 dc = {bit0}
alter vcode1 dc = {bit1}
alter vcode2 dc = {bit2}
stop when time > 61n
run
delete all
meas tran q_read0 find v(q) at=60n
let q_read1 = 0
if q_read0 < {half}
  resume
  meas tran q_read1 find v(q) at=100n
end
if q_read0 < {half} & q_read1 > {half}
  let found = {code}
  break
end"""

SEARCH_TAIL = """end
echo first_pass = $&found
rusage all
.endc"""

# The trip sweep runs on KLU with a gmin factor of 3, the transient before it
# on ngspice's default sparse solver and factor. The first point of a DC
# sweep tries a plain Newton solve before the operating point's gmin
# stepping, even under noopiter. After that failed solve, gmin stepping on
# the sparse solver failed too in 5 of 12 samples at ss, -20 C (an op alone
# converged), and the start fell back to source stepping: 1700 to 3900
# iterations in place of about 500. On KLU 1 of 100 samples at ss, -20 C
# still fell back, and none with the finer gmin steps, which took 450
# iterations on average. drift_mc's sample at sf, 0.9 V, -20 C fell back in
# 49 of 100 seeds on the sparse solver, and found no point at all in 2 (59
# and 72), and in none of them with these.
# Options set in the control block apply from the next analysis on, so the
# transient keeps its numbers. The trip point is the sense inverter's alone,
# so it does not depend on the state that the rest of the column settles in.

TRIP_OPTIONS = "klu gminfactor=3"

SAMPLE = """.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(rbl) v({sense}.so) v({sense}.x) v(latch_en) v(pcb) v(rwl) v(wwl) v(q) v({cell}.q) v({cell}.qb) v(clk)
option {trip_options}
alter rprobe = 1
dc vforce {low} {high} 5m
wrdata {trip} v(rbl) v({sense}.so)
rusage all
.endc"""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

DEVICE = re.compile(r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\b(.*)$")


def subckt_body(path, name):
    """Lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in {path.name}")
    return found[1].split(), [line.strip() for line in found[2].splitlines() if line.strip()]


def parameter(text, name):
    found = re.search(rf"(?i)\b{name}=(\S+?)u?(\s|$)", text)
    if not found:
        raise BenchError(f"device without {name}: {text.strip()}")
    return float(found[1])


def gate_devices(cell, gate):
    """(kind, width um, length um) of every MOS in a cell whose gate is the given port."""
    _, body = subckt_body(CELLS / f"{cell}.spice", cell)
    devices = []
    for line in body:
        found = DEVICE.match(line)
        if found and found[3].lower() == gate.lower():
            devices.append((found[6].lower(), parameter(found[7], "w"), parameter(found[7], "l")))
    if not devices:
        raise BenchError(f"no gate on {gate} in {cell}")
    return devices


def macro_wire(node):
    """Wire capacitance that kb_macro puts on a control line, in fF."""
    text = (CELLS / "kb_macro.spice").read_text()
    found = re.search(rf"(?im)^x\S+\s+{node}\s+VSS\s+cparasitic\s+c=(\S+?)f\s*$", text)
    if not found:
        raise BenchError(f"kb_macro has no wire on {node}")
    return float(found[1])


def gate_load(node, devices, count, vdd="vdd", vss="0"):
    """count copies of the gates, one wide device for each kind and length, sources and drains on their rail."""
    totals = {}
    for kind, width, length in devices:
        totals[(kind, length)] = totals.get((kind, length), 0.0) + count * width
    lines = []
    for (kind, length), width in sorted(totals.items()):
        rail = vdd if kind == "p" else vss
        lines.append(f"xload_{node}_{kind}{int(round(length * 1000))} {rail} {node} {rail} {rail} sg13_lv_{kind}mos "
                     f"w={width:.3f}u l={length:.2f}u as={width * 0.34:.3f}p ad={width * 0.34:.3f}p "
                     f"ps={2 * (width + 0.34):.2f}u pd={2 * (width + 0.34):.2f}u")
    return lines


# A bench builds its search and sample decks from the same cells, so the
# loads, the control slice and the start state are worked out once.

@functools.cache
def loads(rows=14, columns=15, word_lines=True):
    """Gates of the row drivers and columns that a deck leaves out, and kb_macro's wire, on every shared line.

    The column bench holds two row drivers and one column, so 14 and 15 are
    left out. Without word lines, the two lines of the deck's own row are
    not loaded.
    """
    shared = [
        ("pulse",    [("kb_row_driver", "PULSE", rows)],                                  "pulse"),
        ("re",       [("kb_row_driver", "RE", rows)],                                     "re"),
        ("we",       [("kb_row_driver", "WE", rows), ("kb_write_driver", "WE", columns)], "we"),
        ("latch_en", [("kb_precharge_sense", "LE", columns)],                             "le"),
        ("pcb",      [("kb_precharge_sense", "PCB", columns)],                            "pcb")]
    if word_lines:
        shared += [("rwl", [("kb_bitcell", "RWL", columns)], None),
                   ("wwl", [("kb_bitcell", "WWL", columns)], None)]
    lines = []
    for node, parts, wire in shared:
        devices = []
        for cell, gate, count in parts:
            devices += [device for device in gate_devices(cell, gate) for _ in range(count)]
        lines += gate_load(node, devices, 1)
        if wire:
            lines.append(f"xwire_{node}_macro {node} 0 cparasitic c={macro_wire(wire):g}f")
    return "\n".join(lines)


@functools.cache
def control_slice():
    """kb_control cut down to its clock buffers, gating, access decode and the CEN and WEN flops.

    The devices are copied from the cell, so the slice keeps its timing. The
    flops left out stay as the load that their clock inputs put on the
    buffers.
    """
    ports, body = subckt_body(CELLS / "kb_control.spice", "kb_control")
    kept, dropped, clocks = [], 0, None
    for line in body:
        if line.startswith("*"):
            continue
        tokens = line.split()
        if tokens[-1].lower() == "kb_control_flop":
            clocks = (tokens[4], tokens[5])
            if tokens[1].upper() in ("CEN", "WEN"):
                kept.append(line)
            else:
                dropped += 1
        elif DEVICE.match(line):
            kept.append(line)
    wanted = {"CLK", "CEN", "WEN", "CLKG", "RE", "WE", "VDD", "VSS"}
    used = {token.upper() for line in kept for token in line.split()[1:5]} & {port.upper() for port in ports}
    if clocks is None or not used <= wanted:
        raise BenchError(f"kb_control no longer splits into the bench's control slice (uses {sorted(used - wanted)})")

    lines = [".subckt column_control CLK CEN WEN CLKG RE WE VDD VSS"] + kept + flop_clock_load(clocks, dropped)
    return "\n".join(lines + [".ends column_control"])


def flop_clock_load(clocks, count):
    """The clock gates of count kb_control flops on the two clock phases, inside a subcircuit."""
    _, flop = subckt_body(CELLS / "kb_control.spice", "kb_control_flop")
    lines = []
    for clock, port in zip(clocks, ("CK", "CKB")):
        devices = []
        for line in flop:
            found = DEVICE.match(line)
            if found and found[3].upper() == port:
                devices += [(found[6].lower(), parameter(found[7], "w"), parameter(found[7], "l"))] * count
        lines += gate_load(clock, devices, 1, vdd="VDD", vss="VSS")
    return lines


# ----------------------------------------------------------------------------
# Deck values
# ----------------------------------------------------------------------------

def window_bounds(code):
    """Start and end of the fine-step window around the read of 0 at a code."""
    width = min(WINDOW_BASE + WINDOW_CODE0 * WINDOW_STEP ** code, WINDOW_MAX)
    return EDGES[1] + WINDOW_START, EDGES[1] + width


def window_points(code):
    start, stop = window_bounds(code)
    count = int(np.ceil((stop - start) / BREAK_SPACING))
    points = []
    for index in range(count + 1):
        points += [f"{(start + index * BREAK_SPACING) * 1e9:.3f}n", "1m" if index % 2 else "0"]
    return " ".join(points)


@functools.cache
def start_state(vdd):
    """Cell 15 at 1, the other cells at 0, and the output latch holding a 1 that the first read must overturn.

    The CEN and WEN flops start as a write leaves them. Left to the
    operating point, one mismatch sample at ss, -20 C found none.
    """
    nodes = [f"v({CELL}.q)={vdd}", f"v({CELL}.qb)=0", f"v({SENSE}.x)=0", f"v({SENSE}.y)={vdd}"]
    _, body = subckt_body(CELLS / "kb_control.spice", "kb_control")
    for line in body:
        tokens = line.split()
        if tokens[-1].lower() == "kb_control_flop" and tokens[1].upper() in ("CEN", "WEN"):
            nodes += [f"v(xcontrol.{tokens[0]}.s)={vdd}", f"v(xcontrol.{tokens[2]})=0"]
    for row in range(15):
        nodes += [f"v(xcol.xcell{row}.q)=0", f"v(xcol.xcell{row}.qb)={vdd}"]
    return " ".join(nodes)


def levels(code, vdd):
    """Code input voltages, least significant bit first."""
    return {f"bit{index}": vdd * ((code >> index) & 1) for index in range(3)}


def nominal_header(text):
    """The header with every mismatch section exchanged for its nominal one."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)


def deck_values(netlist, vdd, code):
    return dict(netlist=netlist, vdd=vdd, t_end=f"{T_END * 1e9:g}n", loads=loads(), ic=start_state(vdd),
                window=window_points(code), control_slice=control_slice(), **levels(code, vdd))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Log(str):
    """An ngspice log, carrying the CPU seconds (user plus system) of the ngspice process that wrote it."""

    def __new__(cls, text, cpu_s):
        log = super().__new__(cls, text)
        log.cpu_s = cpu_s
        return log


def child_cpu(before, after):
    """User plus system seconds between two getrusage(RUSAGE_CHILDREN) readings.

    RUSAGE_CHILDREN counts the children that have finished and been waited
    for, so the difference around one subprocess.run is that process alone,
    as long as the bench starts no other process meanwhile.
    """
    spent = 0.0
    for field in ("ru_utime", "ru_stime"):
        try:
            start, stop = float(getattr(before, field)), float(getattr(after, field))
        except (AttributeError, TypeError, ValueError):
            raise BenchError(f"unreadable CPU reading ({field})") from None
        if not (np.isfinite(start) and np.isfinite(stop)) or start < 0 or stop < start:
            raise BenchError(f"CPU readings that do not increase ({field} from {start} to {stop})")
        spent += stop - start
    return spent


def run_child(command, folder):
    """Run one command in folder: (stdout then stderr, return code, its CPU seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done.stdout + done.stderr, done.returncode, child_cpu(before, after)


def run_ngspice(deck, folder, name):
    """Run one deck in folder; any ngspice error ends the bench.

    Returns the log as a string whose cpu_s is the CPU time of that ngspice
    process, which cpu_seconds reads.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log, returncode, cpu = run_child(["ngspice", "-b", str(path)], folder)
    (folder / f"{name}.log").write_text(log)
    if returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return Log(log, cpu)


def cpu_seconds(log):
    """CPU seconds (user plus system) of the ngspice process that wrote a log from run_ngspice.

    ngspice's own "Total analysis time" is elapsed time, and leaves out the
    reading of the netlist, so it is not read.
    """
    cpu = getattr(log, "cpu_s", None)
    if cpu is None:
        raise BenchError("the log carries no CPU reading; only run_ngspice's logs do")
    return cpu


# ----------------------------------------------------------------------------
# Start of the trip sweep
# ----------------------------------------------------------------------------
# With noopiter every operating point starts with dynamic gmin stepping, and
# ngspice notes each step on stderr in order. The sample deck solves two: the
# transient's, then the trip sweep's first point, unless that point's plain
# Newton solve converged and needed none. A start that went on to true gmin
# or source stepping fell back.

OP_NOTE = re.compile(r"(?m)^(?:Note|Warning): (.*(?:stepping|Transient op).*?)\s*$")


def operating_points(log):
    """The stepping notes of each operating point in a log, one list an operating point."""
    points = []
    for note in OP_NOTE.findall(log):
        if note == "Starting dynamic gmin stepping":
            points.append([])
        elif not points:
            raise BenchError(f"operating-point note before any start: {note}")
        points[-1].append(note)
    for notes in points:
        if not re.search(r"(?i)(completed|finished successfully)$", notes[-1]):
            raise BenchError(f"an operating point ends without a solution: {'; '.join(notes)}")
    return points


def trip_start(log):
    """How the trip sweep's first point was solved: "newton", "gmin" or "fallback"."""
    points = operating_points(log)
    if len(points) == 1:
        return "newton"
    if len(points) != 2:
        raise BenchError(f"the sample solved {len(points)} operating points where it holds two")
    return "gmin" if points[1] == ["Starting dynamic gmin stepping", "Dynamic gmin stepping completed"] else "fallback"


def latch_hold(t, le, pcb, vdd, le_falls, stop):
    """Time from LE falling to PCB falling (precharge back on), which the latch must outlast."""
    low = pcb < vdd / 2
    after = np.flatnonzero((t > le_falls) & (t < stop) & low)
    if not after.size:
        raise BenchError("PCB does not fall after LE in the read cycle")
    index = after[0]
    fraction = (pcb[index - 1] - vdd / 2) / (pcb[index - 1] - pcb[index])
    return t[index - 1] + fraction * (t[index] - t[index - 1]) - le_falls


def read_access(t, clk, q, vdd, window):
    """CLK at 50% to the last crossing of Q at 50% inside one read's period.

    A read that leaves Q where it was gets the whole period, so it can pass
    no access limit; the read itself is counted as a failure by its judge.
    """
    start, stop = window
    inside = (t >= start - PERIOD / 4) & (t <= stop)
    times, level = t[inside], vdd / 2
    edge = waves.crossings(times, clk[inside], level, rising=True)
    if not edge.size:
        raise BenchError(f"no clock edge in the read from {start * 1e9:.1f} ns")
    moves = waves.crossings(times, q[inside], level)
    moves = moves[moves > edge[0]]
    return moves[-1] - edge[0] if moves.size else PERIOD


def find_code(folder, header, netlist, vdd, name="search"):
    """First passing code on the given models, by the state machine's rule, and the code it keeps.

    Returns (first pass or -1, chosen code, flagged, CPU seconds).
    """
    steps = [SEARCH_CODE.format(code=code, half=vdd / 2, **levels(code, vdd)) for code in range(8)]
    control = "\n".join([SEARCH_HEAD] + steps + [SEARCH_TAIL])
    values = deck_values(netlist, vdd, 0) | {"window": "0 0 1n 0"}
    deck = DECK.format(label="code search", header=header, control=control, **values)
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

    Each read is judged within its own clock period against the bitline
    level at which the latch node x crossed, and a wrong Q at the next clock
    edge or a cell that loses its bit during a read counts as a failure too.
    """
    deck = DECK.format(label=name, header=header,
                       control=SAMPLE.format(waves=f"{name}_waves.txt", trip=f"{name}_trip.txt", sense=SENSE, cell=CELL,
                                             trip_options=TRIP_OPTIONS, low=f"{0.40 * vdd:.4f}", high=f"{0.70 * vdd:.4f}"),
                       **deck_values(netlist, vdd, code))
    log = run_ngspice(deck, folder, name)
    trace = waves.read(folder / f"{name}_waves.txt")
    sweep = waves.read(folder / f"{name}_trip.txt")
    t, rbl, x, le, pcb = trace.time, trace["rbl"], trace[f"{SENSE}.x"], trace["latch_en"], trace["pcb"]
    q, qb = trace[f"{CELL}.q"], trace[f"{CELL}.qb"]

    # A transient operating point ignores .ic and leaves the latch wherever it
    # settles, and the read of 0 is only judged if x starts low.
    if x[0] > vdd / 2:
        raise BenchError(f"the latch node starts at {x[0]:.3f} V, so the start state did not hold in {name}")
    read0, read1 = (EDGES[1], EDGES[2]), (EDGES[3], EDGES[3] + PERIOD)

    # DC trip and the bitline level at which the latch node took the 0
    trip = judge.trip_point(sweep["rbl"], sweep[f"{SENSE}.so"])
    switched = judge.switching_point(t, rbl, x, vdd, read0)

    # writes at the end of their cycles, reads within their own periods
    writes = [judge.write_levels(t, q, qb, 0, EDGES[1], vdd), judge.write_levels(t, q, qb, 1, EDGES[3], vdd)]
    reads = [judge.read_margin(t, rbl, le, min(trip, switched), vdd, 0, window=read0),
             judge.read_margin(t, rbl, le, max(trip, switched), vdd, 1, window=read1)]
    kept = [judge.write_levels(t, q, qb, 0, EDGES[2], vdd), judge.write_levels(t, q, qb, 1, T_END, vdd)]

    # latch node settled ahead of LE, inside the fine-step window
    slacks = [judge.latch_slack(t, x, le, vdd, 1, window=read0), judge.latch_slack(t, x, le, vdd, 0, window=read1)]
    start, stop = window_bounds(code)
    opened = t[np.flatnonzero((t > EDGES[1]) & (le > vdd / 2))[0]]
    if not start < opened < reads[0].t_le_fall < stop - 4 * BREAK_SPACING:
        raise BenchError(f"LE is open from {opened * 1e9:.3f} to {reads[0].t_le_fall * 1e9:.3f} ns, outside the "
                         f"fine-step window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # read data at the output, and the access as the macro bench takes it
    output = trace["q"]
    access = max(read_access(t, trace["clk"], output, vdd, window) for window in (read0, read1))
    q_errors = int(np.interp(EDGES[2], t, output) > vdd / 2) + int(np.interp(EDGES[3] + PERIOD, t, output) < vdd / 2)

    return {
        "failures": sum(not item.passed for item in writes + reads + kept) + q_errors,
        "q_errors": q_errors,
        "read_disturbs": sum(not item.passed for item in kept),
        "read_margin_mv": judge.worst(reads).margin_mv,
        "write_level_pct": min(min(item.high_pct, 100 - item.low_pct) for item in writes),
        "trip_v": trip,
        "switch_v": switched,
        "le_slack_ps": min(slacks) * 1e12,
        "latch_hold_ps": latch_hold(t, le, pcb, vdd, reads[0].t_le_fall, EDGES[2]) * 1e12,
        "t_access_ns": access * 1e9,
        "trip_fallback": int(trip_start(log) == "fallback"),
        "cpu_s": cpu_seconds(log),
    }


def run_bench(main, name):
    """Run a bench's main, so that any failure to simulate or judge ends it non-zero."""
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        sys.exit(f"{name}: {error}")
