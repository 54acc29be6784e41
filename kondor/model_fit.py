# ============================================================================
# model_fit.py    macro model parameters from block simulations
# ============================================================================
"""Parameters of rtl/kb_macro_model.sv, measured on the blocks at one corner.

Every block runs alone, from sources timed and shaped as the block ahead of
it drives its inputs, under the load of the block after it. The pulse-ladder
deck gives CLK to CLKG, CLKG to PULSE, the width and LE close of each code
and the edges of LE, PCB, RE and WE. The row run gives PULSE to RWL and to
WWL. The column run gives RWL to RBL at the sense trip, the latch node, Q and
the write flip. The probe run gives setup and hold of the input flops.
"""

import pathlib
import re
import sys

import numpy as np

from kondor import column, judge, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
LADDER = ROOT / "benches" / "pulse_ladder.sp"

# Source resistance of every edge that a bench replays into a block. With
# the loads of these lines it adds 1 to 10 ps to the edge.
SOURCE_OHMS = 100

# ----------------------------------------------------------------------------
# Pulse ladder
# ----------------------------------------------------------------------------
# The deck's own timing: code k is read in the cycle from 20(k+1) ns, the
# cycle from 180 ns reads code 7 again, 200 ns writes and 220 ns reads.

LADDER_PERIOD = 20e-9
LADDER_FIRST = 20e-9
LADDER_WRITE = 200e-9
LADDER_WAVES = "pulse_ladder_waves.txt"


def ladder_deck(header, netlist):
    """The pulse-ladder deck on the given models and netlist, as signoff would run it.

    signoff puts the project's root for $ROOT in a deck, and ngspice would
    take it for a variable of its own and stop, so the same is done here.
    """
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), LADDER.read_text()).splitlines()
    body = [line for line in lines[1:] if not re.match(r"(?i)^\.include\s+\.\./cells/", line)]
    if len(body) != len(lines) - 3:
        raise column.BenchError("the pulse-ladder deck no longer includes exactly two cells")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def ladder_figures(log):
    """The figures that the ladder deck printed, by name."""
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    missing = [name for name in [f"width{code}" for code in range(8)] + ["clkg_ns", "start_ns"] if name not in figures]
    if missing:
        raise column.BenchError(f"the pulse ladder printed no {', '.join(missing)}")
    return figures


def _crossing(t, v, level, rising, start, stop, what):
    """First crossing of a level inside [start, stop)."""
    found = waves.crossings(t, v, level, rising=rising)
    found = found[(found >= start) & (found < stop)]
    if not found.size:
        raise column.BenchError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[0])


def edge(t, v, vdd, rising, start, stop, what):
    """Half-supply time of the first edge in [start, stop) and its 10 to 90% time as a full-swing ramp."""
    middle = _crossing(t, v, vdd / 2, rising, start, stop, what)
    low = _crossing(t, v, 0.1 * vdd, rising, start, stop, what)
    high = _crossing(t, v, 0.9 * vdd, rising, start, stop, what)
    ramp = (high - low if rising else low - high) / 0.8
    if not 0 < ramp < 2e-9:
        raise column.BenchError(f"{what} takes {ramp * 1e12:.0f} ps from 10 to 90%")
    return middle, ramp


def ladder(t, clk, pulse, le, vdd):
    """PULSE width, and PULSE rise to LE fall, at half the supply for codes 0 to 7, each inside its own cycle.

    LE closes ahead of PULSE's fall by a share of the pulse that changes
    with the code, so the read window is taken from LE itself.
    """
    widths, closes = [], []
    for code in range(8):
        start = LADDER_FIRST + code * LADDER_PERIOD
        stop = start + LADDER_PERIOD
        clock = _crossing(t, clk, vdd / 2, True, start, stop, f"clock edge of code {code}")
        rise = _crossing(t, pulse, vdd / 2, True, clock, stop, f"PULSE rise of code {code}")
        fall = _crossing(t, pulse, vdd / 2, False, rise, stop, f"PULSE fall of code {code}")
        opened = _crossing(t, le, vdd / 2, True, clock, stop, f"LE rise of code {code}")
        closed = _crossing(t, le, vdd / 2, False, opened, stop, f"LE fall of code {code}")
        widths.append(fall - rise)
        closes.append(closed - rise)
    return widths, closes


def ladder_edges(trace, vdd, code=7):
    """Edges of one read at a code and of the write, each as (time after its CLK edge, ramp)."""
    t = trace.time
    start = LADDER_FIRST + code * LADDER_PERIOD
    stop = start + LADDER_PERIOD
    clock = _crossing(t, trace["clk"], vdd / 2, True, start, stop, f"clock edge of code {code}")
    edges = {}
    for name, node, rising in (("clkg", "clkg", True), ("pulse_rise", "pulse", True), ("pulse_fall", "pulse", False),
                               ("le_rise", "le", True), ("le_fall", "le", False),
                               ("pcb_rise", "pcb", True), ("pcb_fall", "pcb", False)):
        found, ramp = edge(t, trace[node], vdd, rising, clock, stop, f"{node} {'rise' if rising else 'fall'} of code {code}")
        edges[name] = (found - clock, ramp)

    write = _crossing(t, trace["clk"], vdd / 2, True, LADDER_WRITE, LADDER_WRITE + LADDER_PERIOD, "clock edge of the write")
    after = write + LADDER_PERIOD
    for name, node, rising, begin in (("re_fall", "re", False, write), ("we_rise", "we", True, write),
                                      ("we_fall", "we", False, after), ("re_rise", "re", True, after)):
        found, ramp = edge(t, trace[node], vdd, rising, begin, begin + LADDER_PERIOD / 2, f"{node} edge of the write")
        edges[name] = (found - (write if begin == write else after), ramp)
    return edges


# ----------------------------------------------------------------------------
# Replayed edges
# ----------------------------------------------------------------------------

def trapezoid(low, high, edges):
    """PWL points of a line that starts at low and toggles at each (time, ramp), the time at half swing."""
    points = [(0.0, low)]
    level = low
    for time, ramp in sorted(edges):
        target = high if level == low else low
        begin, end = time - ramp / 2, time + ramp / 2
        if begin <= points[-1][0]:
            raise column.BenchError(f"edges at {points[-1][0] * 1e9:.3f} and {time * 1e9:.3f} ns overlap")
        points += [(begin, level), (end, target)]
        level = target
    return " ".join(f"{time * 1e9:.4f}n {value:.4g}" for time, value in points)


def replay(name, node, low, high, edges):
    """A source with the given edges behind the bench's source resistance."""
    return [f"v{name} {node}_src 0 pwl({trapezoid(low, high, edges)})",
            f"r{name} {node}_src {node} {SOURCE_OHMS}"]


def line_load(node, parts, wire_ff=None):
    """Gates of count copies of (cell, port) on a line, and its wire."""
    devices = []
    for cell, port, count in parts:
        devices += [device for device in column.gate_devices(cell, port) for _ in range(count)]
    lines = column.gate_load(node, devices, 1)
    if wire_ff:
        lines.append(f"xwire_{node} {node} 0 cparasitic c={wire_ff:g}f")
    return lines


# ----------------------------------------------------------------------------
# Row run
# ----------------------------------------------------------------------------
# kb_row_driver of the accessed row, with the other 15 drivers' gates on
# PULSE, RE and WE, and 16 cells' access gates on each word line. A read at
# 20 ns and a write at 40 ns, both with the code 7 pulse, RE and WE switching
# as in the ladder's write.

ROW_EDGES = (20e-9, 40e-9)
ROW_END = 52e-9

ROW_DECK = """* model bench, row driver
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}

* PULSE, RE and WE as the ladder drives them
{sources}

xrow     0 0 pulse re we rwl wwl vdd 0 kb_row_driver

* other rows on the shared lines, cells on the word lines
{loads}

.options reltol=1e-3
.tran 20p {t_end} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(pulse) v(rwl) v(wwl)
rusage all
.endc
.end
"""


def row_deck(header, netlist, vdd, edges, waves_name):
    read, write = ROW_EDGES
    pulses = []
    for clock in ROW_EDGES:
        pulses += [(clock + edges["pulse_rise"][0], edges["pulse_rise"][1]),
                   (clock + edges["pulse_fall"][0], edges["pulse_fall"][1])]
    sources = replay("pulse", "pulse", 0, vdd, pulses)
    sources += replay("re", "re", vdd, 0, [(write + edges["re_fall"][0], edges["re_fall"][1])])
    sources += replay("we", "we", 0, vdd, [(write + edges["we_rise"][0], edges["we_rise"][1])])
    loads = (line_load("pulse", [("kb_row_driver", "PULSE", 15)], column.macro_wire("pulse"))
             + line_load("re", [("kb_row_driver", "RE", 15)], column.macro_wire("re"))
             + line_load("we", [("kb_row_driver", "WE", 15), ("kb_write_driver", "WE", 16)], column.macro_wire("we"))
             + line_load("rwl", [("kb_bitcell", "RWL", 16)], 6)
             + line_load("wwl", [("kb_bitcell", "WWL", 16)], 6))
    return ROW_DECK.format(header=header, netlist=netlist, vdd=vdd, sources="\n".join(sources), loads="\n".join(loads),
                           t_end=f"{ROW_END * 1e9:g}n", waves=waves_name)


def row_delays(trace, vdd):
    """PULSE to RWL in the read, PULSE to WWL rise and fall in the write, each with the word line's ramp."""
    t, pulse = trace.time, trace["pulse"]
    read, write = ROW_EDGES
    found = {}
    for name, line, clock in (("rwl", "rwl", read), ("wwl", "wwl", write)):
        stop = clock + LADDER_PERIOD
        rise = _crossing(t, pulse, vdd / 2, True, clock, stop, f"PULSE rise at {clock * 1e9:.0f} ns")
        fall = _crossing(t, pulse, vdd / 2, False, rise, stop, f"PULSE fall at {clock * 1e9:.0f} ns")
        up, up_ramp = edge(t, trace[line], vdd, True, rise - 0.2e-9, stop, f"{line} rise")
        down, down_ramp = edge(t, trace[line], vdd, False, up, stop, f"{line} fall")
        found[f"{name}_rise"] = (up - rise, up_ramp)
        found[f"{name}_fall"] = (down - fall, down_ramp)
    idle = trace["wwl"][(t > read) & (t < write)]
    if idle.max() > 0.1 * vdd:
        raise column.BenchError(f"the write word line reaches {idle.max():.3f} V in the read")
    return found


# ----------------------------------------------------------------------------
# Column run
# ----------------------------------------------------------------------------
# kb_column alone in the column bench's sequence on row 15: write 0, read,
# write 1, read, with clock edges at 20, 40, 60 and 80 ns. Word lines, PCB,
# LE and WE are replayed from the row and ladder runs at code 7, whose long
# window lets the read path finish before LE closes. PCB pulses in reads
# only, since it acts on RBL alone. D and Q are as in the column bench.

COLUMN_DECK = """* model bench, column
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}

* word lines, precharge, latch and write enables as the blocks ahead drive them
{sources}
vidle    idle 0 0

* data through a kit buffer, changed at the falling edges
vdata    d_src 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
xbufd    d     d_src vdd 0 sg13g2_buf_1

xcol     idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl
+        idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle wwl
+        pcb latch_en we d q rbl wbl wblb vdd 0 kb_column

* column wires, output load and the other 15 columns on the shared lines
xwire_rbl   rbl   0 cparasitic c=8f
xwire_wbl   wbl   0 cparasitic c=8f
xwire_wblb  wblb  0 cparasitic c=8f
xwire_q     q     0 cparasitic c=10f
xload_q     nq q vdd 0 sg13g2_inv_1
{loads}

* trip probe, open in the transient and closed for the DC sweep
rprobe      rbl   rbl_force 1e12
vforce      rbl_force 0 0

.ic {ic}

.options reltol=1e-3 noopiter
.tran 20p {t_end} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(rwl) v(wwl) v(latch_en) v(rbl) v({sense}.x) v(q) v({cell}.q) v({cell}.qb)
alter rprobe = 1
dc vforce {low} {high} 5m
wrdata {trip} v(rbl) v({sense}.so)
rusage all
.endc
.end
"""


def column_deck(header, netlist, vdd, ladder_at, row, width, waves_name, trip_name):
    """The column run; ladder_at holds the code 7 edges, row the word-line delays, width code 7's pulse."""
    write0, read0, write1, read1 = column.EDGES
    rise = ladder_at["pulse_rise"][0]
    fall = rise + width
    rwl, wwl, le, pcb, we = [], [], [], [], []
    for clock in (read0, read1):
        rwl += [(clock + rise + row["rwl_rise"][0], row["rwl_rise"][1]), (clock + fall + row["rwl_fall"][0], row["rwl_fall"][1])]
        le += [(clock + ladder_at["le_rise"][0], ladder_at["le_rise"][1]), (clock + ladder_at["le_fall"][0], ladder_at["le_fall"][1])]
        pcb += [(clock + ladder_at["pcb_rise"][0], ladder_at["pcb_rise"][1]), (clock + ladder_at["pcb_fall"][0], ladder_at["pcb_fall"][1])]
    for clock in (write0, write1):
        wwl += [(clock + rise + row["wwl_rise"][0], row["wwl_rise"][1]), (clock + fall + row["wwl_fall"][0], row["wwl_fall"][1])]
        we += [(clock + ladder_at["we_rise"][0], ladder_at["we_rise"][1]),
               (clock + column.PERIOD + ladder_at["we_fall"][0], ladder_at["we_fall"][1])]
    sources = (replay("rwl", "rwl", 0, vdd, rwl) + replay("wwl", "wwl", 0, vdd, wwl) + replay("le", "latch_en", 0, vdd, le)
               + replay("pcb", "pcb", 0, vdd, pcb) + replay("we", "we", 0, vdd, we))
    loads = (line_load("rwl", [("kb_bitcell", "RWL", 15)], 6) + line_load("wwl", [("kb_bitcell", "WWL", 15)], 6)
             + line_load("latch_en", [("kb_precharge_sense", "LE", 15)], column.macro_wire("le"))
             + line_load("pcb", [("kb_precharge_sense", "PCB", 15)], column.macro_wire("pcb"))
             + line_load("we", [("kb_write_driver", "WE", 15)], None))
    cells = [f"v({column.CELL}.q)={vdd}", f"v({column.CELL}.qb)=0", f"v({column.SENSE}.x)=0", f"v({column.SENSE}.y)={vdd}"]
    for index in range(15):
        cells += [f"v(xcol.xcell{index}.q)=0", f"v(xcol.xcell{index}.qb)={vdd}"]
    return COLUMN_DECK.format(header=header, netlist=netlist, vdd=vdd, sources="\n".join(sources), loads="\n".join(loads),
                              ic=" ".join(cells), t_end=f"{column.T_END * 1e9:g}n", waves=waves_name, trip=trip_name,
                              sense=column.SENSE, cell=column.CELL, low=f"{0.40 * vdd:.4f}", high=f"{0.70 * vdd:.4f}")


def _last_crossing(t, v, level, start, stop, what):
    found = waves.crossings(t, v, level)
    found = found[(found >= start) & (found < stop)]
    if not found.size:
        raise column.BenchError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[-1])


def column_stages(trace, trip_v, vdd):
    """RWL to RBL at the trip, on to the latch node and to Q in the read of 0, and the write flips after WWL.

    The read of 0 is the one that moves RBL, so it sets the path. Each
    write's flip is where the cell's two nodes cross, after WWL rises.
    """
    t, half = trace.time, vdd / 2
    write0, read0, write1, _ = column.EDGES
    stop = read0 + column.PERIOD
    t_rwl = _crossing(t, trace["rwl"], half, True, read0, stop, "RWL rise of the read")
    t_trip = _crossing(t, trace["rbl"], trip_v, False, t_rwl, stop, "RBL crossing the trip")
    t_latch = _crossing(t, trace[f"{column.SENSE}.x"], half, True, t_rwl, stop, "latch node rise")
    t_q = _last_crossing(t, trace["q"], half, t_rwl, stop, "Q crossing")
    closed = _crossing(t, trace["latch_en"], half, False, t_rwl, stop, "LE fall of the read")
    if not t_q < closed:
        raise column.BenchError(f"Q settles at {t_q * 1e9:.3f} ns, after LE closes at {closed * 1e9:.3f} ns")

    flips = []
    for clock in (write0, write1):
        stop = clock + column.PERIOD
        opened = _crossing(t, trace["wwl"], half, True, clock, stop, f"WWL rise at {clock * 1e9:.0f} ns")
        split = trace[f"{column.CELL}.q"] - trace[f"{column.CELL}.qb"]
        flip = waves.crossings(t, split, 0.0)
        flip = flip[(flip >= opened - 0.2e-9) & (flip < stop)]
        if not flip.size:
            raise column.BenchError(f"the cell does not flip in the write at {clock * 1e9:.0f} ns")
        flips.append(float(flip[0]) - opened)
    return {"t_bitline": t_trip - t_rwl, "t_sense": t_latch - t_trip, "t_q": t_q - t_latch, "flips": flips}


def trip_point(sweep):
    return judge.trip_point(sweep["rbl"], sweep[f"{column.SENSE}.so"])


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def parameters(widths, closes, ladder_at, row, stages):
    """Elaboration parameters of kb_macro_model in ns.

    T_BITLINE runs from PULSE to the sense trip, through the row driver
    (row run) and the cell's read stack (column run). A write holds when the write word line falls after the cell has
    flipped. WWL rises row["wwl_rise"] after PULSE and the cell flips after
    that, and WWL falls row["wwl_fall"] after PULSE falls, so the pulse
    must be wider than their difference.
    """
    if len(widths) != 8 or len(closes) != 8:
        raise column.BenchError(f"expected 8 pulse widths and LE closes, got {len(widths)} and {len(closes)}")
    values = {f"W{code}": width for code, width in enumerate(widths)}
    values.update({f"LE{code}": close for code, close in enumerate(closes)})
    values.update(T_CLKG=ladder_at["clkg"][0], T_START=ladder_at["pulse_rise"][0] - ladder_at["clkg"][0],
                  T_BITLINE=row["rwl_rise"][0] + stages["t_bitline"], T_SENSE=stages["t_sense"],
                  T_Q=stages["t_q"], W_WRITE=row["wwl_rise"][0] + max(stages["flips"]) - row["wwl_fall"][0])

    # The latch node may cross a little ahead of the DC trip, and a cell
    # that flips within the row driver's delay needs no window.
    for name, value in values.items():
        if not np.isfinite(value) or (value <= 0 and name not in ("W_WRITE", "T_SENSE")):
            raise column.BenchError(f"model parameter {name} is {value * 1e9:.4g} ns")
    return {name: value * 1e9 for name, value in values.items()}


# ----------------------------------------------------------------------------
# Setup and hold runs
# ----------------------------------------------------------------------------
# Copies of one kb_control input flop, each behind its own copy of the
# block's clock buffers under the clock load of the other 24 flops, take a
# data change at a spread of offsets from the clock edge at 4 ns. The edge
# at 1 ns loads the old value first. Each probe's CLK and D come through
# kit buffers, as the macro's inputs do. A coarse run finds each polarity's
# capture point to 200 ps and a fine run splits that bracket in seven.
# The fine run repeats the bracket's ends, so it brackets the point itself.

PROBE_EDGE = 4e-9
PROBE_COARSE = [step * 200e-12 for step in range(-2, 4)]
PROBE_SPLIT = 7
PROBE_END = 6e-9

PROBE_DECK = """* model bench, input flop setup and hold
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}
vclock   clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.4n 3n)

{probes}

.options reltol=1e-3
.tran 20p {t_end} 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} {vectors}
rusage all
.endc
{probe_cell}
.end
"""


def probe_cell():
    """One input flop behind the clock buffers of kb_control, with the other 24 flops' clock gates as load."""
    ports, body = column.subckt_body(column.CELLS / "kb_control.spice", "kb_control")
    buffers = [line for line in body if column.DEVICE.match(line) and line.split()[1].lower() in ("ckb1", "ck", "ckb")]
    if len(buffers) != 6:
        raise column.BenchError(f"kb_control has {len(buffers)} clock buffer devices, the probe expects 6")
    lines = [".subckt flop_probe CLK D Q VDD VSS"] + buffers
    lines.append("xflop D Q mb ck ckb VDD VSS kb_control_flop")
    lines += column.flop_clock_load(("ck", "ckb"), 24)
    return "\n".join(lines + [".ends flop_probe"])


def probe_deck(header, netlist, vdd, waves_name, offsets):
    """Probes for data rising and falling at the offsets of each polarity; returns the deck and the probe list."""
    lines, probes = [], []
    for polarity in ("rise", "fall"):
        old, new = (0, vdd) if polarity == "rise" else (vdd, 0)
        for index, offset in enumerate(offsets[polarity]):
            name = f"{polarity}{index}"
            change = PROBE_EDGE + offset
            lines += [f"vd_{name} d_src_{name} 0 pwl(0 {old:g} {change * 1e9:.4f}n {old:g} "
                      f"{(change + 0.1e-9) * 1e9:.4f}n {new:g})",
                      f"xbd_{name} d_{name} d_src_{name} vdd 0 sg13g2_buf_1",
                      f"xbc_{name} clk_{name} clk_src vdd 0 sg13g2_buf_2",
                      f"xp_{name} clk_{name} d_{name} q_{name} vdd 0 flop_probe"]
            probes.append((name, polarity, offset))
    vectors = " ".join(["v(clk_rise0)"] + [f"v(d_{name}) v(q_{name})" for name, _, _ in probes])
    deck = PROBE_DECK.format(header=header, netlist=netlist, vdd=vdd, probes="\n".join(lines), t_end=f"{PROBE_END * 1e9:g}n",
                             waves=waves_name, vectors=vectors, probe_cell=probe_cell())
    return deck, probes


def captures(trace, probes, vdd):
    """For each polarity, the (offset, time at D after the clock) of the latest change taken and the earliest left out.

    The data change is timed at the probe's D input, against the clock at
    the input of the first probe's buffers.
    """
    t, half = trace.time, vdd / 2
    clock = _crossing(t, trace["clk_rise0"], half, True, PROBE_EDGE - 1e-9, PROBE_EDGE + 1e-9, "probe clock edge")
    found = {}
    for polarity in ("rise", "fall"):
        taken, missed = [], []
        for name, kind, offset in probes:
            if kind != polarity:
                continue
            change = _crossing(t, trace[f"d_{name}"], half, polarity == "rise", PROBE_EDGE - 1.5e-9, PROBE_END,
                               f"data change of {name}")
            captured = np.interp(PROBE_END - 0.2e-9, t, trace[f"q_{name}"]) > half
            (taken if captured == (polarity == "rise") else missed).append((offset, change - clock))
        if not taken or not missed or max(taken)[1] > min(missed)[1]:
            raise column.BenchError(f"the {polarity} probes do not bracket one capture point")
        found[polarity] = (max(taken), min(missed))
    return found


def split_offsets(found):
    """Offsets that split each polarity's bracket in PROBE_SPLIT equal steps, both ends included."""
    return {polarity: list(np.linspace(taken[0], missed[0], PROBE_SPLIT + 1))
            for polarity, (taken, missed) in found.items()}


def setup_hold(found, step):
    """Setup and hold in seconds: from the earliest capture point less one step to the latest plus one step."""
    points = [time for taken, missed in found.values() for time in (taken[1], missed[1])]
    return -(min(points) - step), max(points) + step


def corner_module(name, instance, values):
    """A top-level module of defparams that sets the model's parameters, in ns."""
    lines = [f"// model parameters of {instance}, written by kondor.model_fit", f"module {name};"]
    lines += [f"    defparam {instance}.{key} = {value:.6f};" for key, value in sorted(values.items())]
    return "\n".join(lines + ["endmodule", ""])


# ----------------------------------------------------------------------------
# Ladder control slice
# ----------------------------------------------------------------------------
# The pulse ladder holds every address and data input of kb_control at 0, so
# those 20 flops switch only their clock phases and all sit in one state. The
# slice keeps the rest of the cell line for line and stands one copy of the
# flop, each device with m=20, for the 20, with D on VSS. Their Q loads
# are left out, as Q holds 0 throughout.

SLICE_BEGIN = "* generated by kondor/model_fit.py from cells/kb_control.spice, do not edit"
SLICE_END = "* end of generated control slice"
SLICE_PORTS = "CLK CEN WEN CODE0 CODE1 CODE2 CLKG RE WE CL0 CL1 CL2 VDD VSS"


def idle_flop(name):
    """True for the address and data flops, whose D is A0 to A3 or D0 to D15."""
    return re.fullmatch(r"(?i)(a[0-3]|d([0-9]|1[0-5]))", name) is not None


def ladder_control():
    """The control slice of the pulse ladder deck, as text between its markers."""
    ports, body = column.subckt_body(column.CELLS / "kb_control.spice", "kb_control")
    kept, idle, clocks = [], 0, set()
    for line in body:
        if line.startswith("*"):
            continue
        tokens = line.split()
        if tokens[-1].lower() == "kb_control_flop" and idle_flop(tokens[1]):
            idle += 1
            clocks.add((tokens[4], tokens[5]))
        else:
            kept.append(line)
    if idle != 20 or len(clocks) != 1:
        raise column.BenchError(f"kb_control has {idle} address and data flops on {len(clocks)} clock pairs, "
                                "the ladder slice expects 20 on one")
    used = {token.upper() for line in kept for token in line.split()[1:-1]} & {port.upper() for port in ports}
    if not used <= set(SLICE_PORTS.split()):
        raise column.BenchError(f"the ladder slice would need kb_control ports {sorted(used - set(SLICE_PORTS.split()))}")

    clock, clock_b = clocks.pop()
    flop_ports, flop = column.subckt_body(column.CELLS / "kb_control.spice", "kb_control_flop")
    if [port.upper() for port in flop_ports] != ["D", "Q", "MB", "CK", "CKB", "VDD", "VSS"]:
        raise column.BenchError(f"kb_control_flop has ports {' '.join(flop_ports)}, the ladder slice expects D Q MB CK CKB VDD VSS")
    nodes = {"d": "VSS", "ck": clock, "ckb": clock_b, "vdd": "VDD", "vss": "VSS"}
    merged = []
    for line in flop:
        if line.startswith("*"):
            continue
        found = column.DEVICE.match(line)
        if not found:
            raise column.BenchError(f"kb_control_flop holds a line that the ladder slice cannot copy: {line}")
        terminals = [nodes.get(node.lower(), f"idle_{node.lower()}") for node in found.group(2, 3, 4, 5)]
        merged.append(f"xidle_{found[1][1:]:<6} " + " ".join(f"{node:<7}" for node in terminals)
                      + f" sg13_lv_{found[6].lower()}mos{found[7].split('$')[0].rstrip()} m={idle}")

    lines = [SLICE_BEGIN, f".subckt ladder_control {SLICE_PORTS}", *kept,
             f"* the {idle} address and data flops, held at 0", *merged, ".ends ladder_control", SLICE_END]
    return "\n".join(lines)


def refresh_ladder(path, check=False):
    """Write the slice into the deck between its markers; with check, only compare. True when it was current."""
    text = path.read_text()
    found = re.search(rf"(?ms)^{re.escape(SLICE_BEGIN)}$.*?^{re.escape(SLICE_END)}$", text)
    if not found:
        raise column.BenchError(f"{path.name} has no generated control slice")
    current = found[0] == ladder_control()
    if not check and not current:
        path.write_text(text[:found.start()] + ladder_control() + text[found.end():])
    return current


if __name__ == "__main__":
    if "--check" in sys.argv[1:]:
        sys.exit(0 if refresh_ladder(LADDER, check=True) else f"{LADDER.name}: the control slice differs from kb_control")
    refresh_ladder(LADDER)
