# ============================================================================
# model_fit.py    macro model parameters from block simulations
# ============================================================================
"""Parameters of rtl/kb_macro_model.sv, measured on the blocks at one corner.

Three block runs give them. The ladder run drives kb_wl_pulse through the
kb_control slice, one read a cycle with the code stepped from 0 to 7, under
the load of the whole macro, and gives the pulse width of each code and the
time from PULSE rising to LE falling. The read path run is the column
bench's deck at code 7, whose long pulse lets every edge of the read path
show before LE closes, and gives the stage delays and the window that a
write needs. The probe run gives the setup and hold of the input flops.
"""

import numpy as np

from kondor import column, judge, waves

# ----------------------------------------------------------------------------
# Ladder run
# ----------------------------------------------------------------------------
# One read a cycle from 20 ns. The first cycle is a warm-up, because the
# access flops start wherever the operating point leaves them, and code k
# is read in the cycle from 40 + 20k ns. The code changes 15 ns after each
# rising edge, after the longest pulse has ended and well ahead of the next
# edge.

LADDER_PERIOD = 20e-9
LADDER_FIRST = 40e-9
LADDER_END = 202e-9

LADDER_DECK = """* model bench, pulse ladder
.include {header}
.include {netlist}

vdd      vdd  0  {vdd}

* clock and port inputs through kit buffers, a read every cycle
vclock   clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
vcen     cen_src 0 0
vwen     wen_src 0 {vdd}
xbufclk  clk  clk_src vdd 0 sg13g2_buf_2
xbufcen  cen  cen_src vdd 0 sg13g2_buf_1
xbufwen  wen  wen_src vdd 0 sg13g2_buf_1

* code stepped from 0 to 7
vcode0   c0_src 0 pwl({code0})
vcode1   c1_src 0 pwl({code1})
vcode2   c2_src 0 pwl({code2})
xbufc0   c0 c0_src vdd 0 sg13g2_buf_1
xbufc1   c1 c1_src vdd 0 sg13g2_buf_1
xbufc2   c2 c2_src vdd 0 sg13g2_buf_1

xcontrol clk cen wen clkg re we vdd 0 column_control
xpulse   clkg c0 c1 c2 re pulse pcb latch_en vdd 0 kb_wl_pulse

* the 16 row drivers, 16 columns and kb_macro's wire on the pulse outputs
{loads}

.options reltol=1e-3
.tran 50p {t_end} 0 0.2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(clk) v(clkg) v(pulse) v(latch_en)
rusage all
.endc
{control_slice}
.end
"""


def code_steps(vdd):
    """PWL points of the three code bits, code k from 15 ns before the edge of cycle k."""
    points = {bit: ["0", "0"] for bit in range(3)}
    for code in range(1, 8):
        change = LADDER_FIRST + (code - 1) * LADDER_PERIOD + 15e-9
        for bit in range(3):
            before = vdd * (((code - 1) >> bit) & 1)
            after = vdd * ((code >> bit) & 1)
            points[bit] += [f"{change * 1e9:g}n", f"{before:g}", f"{(change + 0.1e-9) * 1e9:g}n", f"{after:g}"]
    return {f"code{bit}": " ".join(values) for bit, values in points.items()}


def ladder_deck(header, netlist, vdd, waves_name):
    return LADDER_DECK.format(header=header, netlist=netlist, vdd=vdd, t_end=f"{LADDER_END * 1e9:g}n",
                              loads=column.loads(rows=16, columns=16, word_lines=False),
                              control_slice=column.control_slice(), waves=waves_name,
                              **code_steps(vdd))


def _crossing(t, v, level, rising, start, stop, what):
    """First crossing of a level inside [start, stop)."""
    found = waves.crossings(t, v, level, rising=rising)
    found = found[(found >= start) & (found < stop)]
    if not found.size:
        raise column.BenchError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[0])


def ladder(t, clk, pulse, le, vdd):
    """PULSE width, and PULSE rise to LE fall, at half the supply for codes 0 to 7, each inside its own cycle.

    LE closes ahead of PULSE's fall by a share of the pulse that changes
    with the code, so the read window is taken from LE itself.
    """
    widths, closes = [], []
    for code in range(8):
        start = LADDER_FIRST + code * LADDER_PERIOD - LADDER_PERIOD / 4
        stop = start + LADDER_PERIOD
        edge = _crossing(t, clk, vdd / 2, True, start, stop, f"clock edge of code {code}")
        rise = _crossing(t, pulse, vdd / 2, True, edge, stop, f"PULSE rise of code {code}")
        fall = _crossing(t, pulse, vdd / 2, False, rise, stop, f"PULSE fall of code {code}")
        opened = _crossing(t, le, vdd / 2, True, edge, stop, f"LE rise of code {code}")
        closed = _crossing(t, le, vdd / 2, False, opened, stop, f"LE fall of code {code}")
        widths.append(fall - rise)
        closes.append(closed - rise)
    return widths, closes


# ----------------------------------------------------------------------------
# Read path run
# ----------------------------------------------------------------------------
# The column deck's write 0, read, write 1, read, with PULSE, CLKG and the
# write word line saved beside the column bench's own vectors.

READ_CODE = 7

READ_CONTROL = """.control
run
set wr_singlescale
set wr_vecnames
let latch_x = v({sense}x)
let cell_q = v({cell}q)
let cell_qb = v({cell}qb)
wrdata {waves} v(clk) v(clkg) v(pulse) v(rwl) v(wwl) v(rbl) latch_x v(latch_en) v(q) cell_q cell_qb
alter rprobe = 1
dc vforce {low} {high} 5m
let sense_so = v({sense}so)
wrdata {trip} v(rbl) sense_so
rusage all
.endc"""


def read_path_deck(header, netlist, vdd, waves_name, trip_name):
    control = READ_CONTROL.format(waves=waves_name, trip=trip_name, **column.probe_prefixes(netlist),
                                  low=f"{0.40 * vdd:.4f}", high=f"{0.70 * vdd:.4f}")
    return column.DECK.format(label="model read path", header=header, control=control,
                              **column.deck_values(netlist, vdd, READ_CODE))


def _last_crossing(t, v, level, start, stop, what):
    found = waves.crossings(t, v, level)
    found = found[(found >= start) & (found < stop)]
    if not found.size:
        raise column.BenchError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[-1])


def read_path(trace, trip_v, vdd, margin_v=0.1):
    """Stage delays of the read of 0 and the window that a write needs, in seconds.

    A read keeps its 0 when LE falls after the latch node has crossed half
    the supply, which is T_BITLINE + T_SENSE after PULSE rises. The write
    window is the PULSE width at which the write word line would fall just
    as the cell's nodes cross. It holds at any code, because the word line
    follows PULSE's fall by the row driver's delay alone. The time from
    PULSE rising to RBL at margin_v past the trip, the column bench's own
    criterion, is given beside them.
    """
    t, half = trace.time, vdd / 2
    clk, clkg, pulse = trace["clk"], trace["clkg"], trace["pulse"]
    rbl, x, q = trace["rbl"], trace["latch_x"], trace["q"]
    wwl, cell_q, cell_qb = trace["wwl"], trace["cell_q"], trace["cell_qb"]
    edges = column.EDGES

    # read of 0, clock edge at the second edge
    start, stop = edges[1] - column.PERIOD / 4, edges[2] - column.PERIOD / 4
    t_clk = _crossing(t, clk, half, True, start, stop, "clock edge of the read")
    t_clkg = _crossing(t, clkg, half, True, t_clk, stop, "CLKG rise of the read")
    t_rise = _crossing(t, pulse, half, True, t_clkg, stop, "PULSE rise of the read")
    _crossing(t, pulse, half, False, t_rise, stop, "PULSE fall of the read")  # the pulse must end in its period
    t_trip = _crossing(t, rbl, trip_v, False, t_rise, stop, "RBL crossing the trip")
    t_margin = _crossing(t, rbl, trip_v - margin_v, False, t_trip, stop, "RBL past the trip by the margin")
    t_latch = _crossing(t, x, half, True, t_rise, stop, "latch node rise")
    t_q = _last_crossing(t, q, half, t_clk, stop, "Q crossing")

    # writes of 0 and 1, at the first and third edges
    write_needs = []
    for edge in (edges[0], edges[2]):
        start, stop = edge - column.PERIOD / 4, edge + 3 * column.PERIOD / 4
        w_clk = _crossing(t, clk, half, True, start, stop, "clock edge of a write")
        w_rise = _crossing(t, pulse, half, True, w_clk, stop, "PULSE rise of a write")
        w_fall = _crossing(t, pulse, half, False, w_rise, stop, "PULSE fall of a write")
        w_wwl = _crossing(t, wwl, half, False, w_rise, stop, "write word line fall")
        flip = waves.crossings(t, cell_q - cell_qb, 0.0)
        flip = flip[(flip >= w_rise) & (flip < stop)]
        if not flip.size:
            raise column.BenchError(f"the cell does not flip in the write at {edge * 1e9:.0f} ns")
        write_needs.append((float(flip[0]) - w_rise) - (w_wwl - w_fall))

    return {
        "t_clkg": t_clkg - t_clk,
        "t_start": t_rise - t_clkg,
        "t_bitline": t_trip - t_rise,
        "t_sense": t_latch - t_trip,
        "t_q": t_q - t_latch,
        "t_access": t_q - t_clk,
        "t_margin": t_margin - t_rise,
        "w_write": max(write_needs),
    }


def trip_point(sweep):
    return judge.trip_point(sweep["rbl"], sweep["sense_so"])


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def parameters(widths, closes, path):
    """Elaboration parameters of kb_macro_model in ns, from the ladder and read path runs."""
    if len(widths) != 8 or len(closes) != 8:
        raise column.BenchError(f"expected 8 pulse widths and LE closes, got {len(widths)} and {len(closes)}")
    values = {f"W{code}": width for code, width in enumerate(widths)}
    values.update({f"LE{code}": close for code, close in enumerate(closes)})
    values.update(T_CLKG=path["t_clkg"], T_START=path["t_start"], T_BITLINE=path["t_bitline"],
                  T_SENSE=path["t_sense"], T_Q=path["t_q"], W_WRITE=path["w_write"])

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
# kit buffers, as the macro's inputs do.

PROBE_EDGE = 4e-9
PROBE_OFFSETS = [step * 40e-12 for step in range(-10, 21)]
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


def probe_deck(header, netlist, vdd, waves_name):
    """Probes for data rising and falling at each offset; returns the deck and the probe list."""
    lines, probes = [], []
    for polarity in ("rise", "fall"):
        old, new = (0, vdd) if polarity == "rise" else (vdd, 0)
        for index, offset in enumerate(PROBE_OFFSETS):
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


def setup_hold(trace, probes, vdd):
    """Setup and hold of the input flop to the clock at its input, in seconds.

    For each polarity the data change is timed at the probe's D input, and
    the capture point lies between the latest change that the edge still
    took and the earliest one that it left out. The window runs from the
    earliest capture point, less one step, to the latest, plus one step.
    """
    t, half = trace.time, vdd / 2
    edge = _crossing(t, trace["clk_rise0"], half, True, PROBE_EDGE - 1e-9, PROBE_EDGE + 1e-9, "probe clock edge")
    points = []
    for polarity in ("rise", "fall"):
        taken, missed = [], []
        for name, kind, _ in probes:
            if kind != polarity:
                continue
            change = _crossing(t, trace[f"d_{name}"], half, polarity == "rise", PROBE_EDGE - 1.5e-9, PROBE_END,
                               f"data change of {name}")
            captured = np.interp(PROBE_END - 0.2e-9, t, trace[f"q_{name}"]) > half
            (taken if captured == (polarity == "rise") else missed).append(change - edge)
        if not taken or not missed or max(taken) > min(missed):
            raise column.BenchError(f"the {polarity} probes do not bracket one capture point")
        points += [max(taken), min(missed)]
    step = PROBE_OFFSETS[1] - PROBE_OFFSETS[0]
    return -(min(points) - step), max(points) + step


def corner_module(name, instance, values):
    """A top-level module of defparams that sets the model's parameters, in ns."""
    lines = [f"// model parameters of {instance}, written by kondor.model_fit", f"module {name};"]
    lines += [f"    defparam {instance}.{key} = {value:.6f};" for key, value in sorted(values.items())]
    return "\n".join(lines + ["endmodule", ""])
