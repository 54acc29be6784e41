# ============================================================================
# kb_column.py    drawn read column from the kit's device cells
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PDK_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
GDS = ROOT / "build/layout/kb_column.gds"
PNG = ROOT / "doc/kb_column_layout.png"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ----------------------------------------------------------------------------
# Bitcell pitch
# ----------------------------------------------------------------------------
# Rows are mirrored about their rails, so VSS and VDD each serve two rows.

CELL_H = 2.45
CELL_W = 8.6
ROWS   = 16

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def dbu(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(cell, layer, cx, cy, size):
    rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def contact(cell, cx, cy):
    square(cell, CONT, cx, cy, 0.16)


def via1(cell, cx, cy):
    square(cell, VIA1, cx, cy, 0.19)


def via2(cell, cx, cy):
    square(cell, VIA2, cx, cy, 0.19)


def poly_contact(cell, cx, cy):
    square(cell, GATPOLY, cx, cy, 0.30)
    contact(cell, cx, cy)


def stack_to_metal3(cell, cx, cy):
    """Poly contact stacked up to Metal3 at one point."""
    poly_contact(cell, cx, cy)
    square(cell, METAL1, cx, cy, 0.31)
    via1(cell, cx, cy)
    square(cell, METAL2, cx, cy, 0.39)
    via2(cell, cx, cy)


def metal1_via1(cell, cx, cy):
    """Via1 landing on a source or drain strip, grown up to the Metal1 minimum area."""
    rect(cell, METAL1, cx - 0.105, cy - 0.145, cx + 0.105, cy + 0.30)
    via1(cell, cx, cy)


# ----------------------------------------------------------------------------
# Netlist sizes
# ----------------------------------------------------------------------------
# Widths and lengths are read from the schematic, and every net is written
# out below, so that LVS compares two independent descriptions.


def read_devices(path, subckt):
    devices = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == subckt:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            kind = "pmos" if "pmos" in words[5] else "nmos"
            devices[words[0]] = (kind, params["w"], params["l"], words[1:5])
    return devices


# ----------------------------------------------------------------------------
# Kit device cells
# ----------------------------------------------------------------------------


class Devices:
    def __init__(self, layout):
        self.layout = layout
        self.variants = {}

    def cell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.variants:
            variant = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
            if variant is None:
                sys.exit(f"kb_column: the kit gave no {kind} cell for w={w} l={l}")
            self.variants[key] = variant
        return self.variants[key]

    def place(self, parent, kind, w, l, x, y):
        """Place a device with its active area's lower left corner at (x, y)."""
        variant = self.cell(kind, w, l)
        parent.insert(db.CellInstArray(variant.cell_index(), db.Trans(dbu(x), dbu(y))))
        return Pins(self.layout, variant, x, y)


class Pins:
    """Source, drain and gate positions of a placed device, in um."""

    def __init__(self, layout, variant, x, y):
        strips = sorted({(b.left, b.right, b.bottom, b.top) for b in self._boxes(layout, variant, METAL1)})
        gate = list(self._boxes(layout, variant, GATPOLY))[0]
        active = variant.bbox_per_layer(layout.layer(*ACTIV))
        self.left = ((strips[0][0] + strips[0][1]) / 2000 + x, (strips[0][2] + strips[0][3]) / 2000 + y)
        self.right = ((strips[-1][0] + strips[-1][1]) / 2000 + x, (strips[-1][2] + strips[-1][3]) / 2000 + y)
        self.gate = (gate.left / 1000 + x, gate.right / 1000 + x)
        self.gate_bottom = gate.bottom / 1000 + y
        self.gate_top = gate.top / 1000 + y
        self.width = active.width() / 1000
        self.height = active.height() / 1000
        self.x = x
        self.y = y

    @staticmethod
    def _boxes(layout, variant, layer):
        for shape in variant.shapes(layout.layer(*layer)).each():
            if shape.is_box():
                yield shape.box

    @property
    def gate_center(self):
        return (self.gate[0] + self.gate[1]) / 2


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# One row of the 8T cell, VSS rail at y = 0 and VDD rail at CELL_H. The
# write port sits on the left, the latch in the middle and the read stack on
# the right. WBL, WBLB and RBL run on Metal2, WWL and RWL on Metal3.


def draw_bitcell(layout, devices, sizes):
    cell = layout.create_cell("kb_bitcell")

    def put(name, x, y):
        kind, w, l, _ = sizes[name]
        return devices.place(cell, kind, w, l, x, y)

    # devices
    wa_q  = put("xwa_q",  0.40, 0.35)
    pd_q  = put("xpd_q",  1.55, 0.35)
    pd_qb = put("xpd_qb", 2.80, 0.35)
    wa_qb = put("xwa_qb", 3.95, 0.35)
    rd    = put("xrd",    5.10, 0.35)
    ra    = put("xra",    6.32, 0.35)
    pu_q  = put("xpu_q",  1.55, 1.75)
    pu_qb = put("xpu_qb", 2.69, 1.75)

    # rails
    rect(cell, METAL1, 0, -0.15, CELL_W, 0.15)
    rect(cell, METAL1, 0, CELL_H - 0.15, CELL_W, CELL_H + 0.15)

    # sources to VSS and VDD
    for pin in (pd_q.right, pd_qb.left, rd.left):
        rect(cell, METAL1, pin[0] - 0.08, 0, pin[0] + 0.08, 0.40)
    for pin in (pu_q.right, pu_qb.left):
        rect(cell, METAL1, pin[0] - 0.08, 1.77, pin[0] + 0.08, CELL_H)

    # storage nodes and read stack node
    rect(cell, METAL1, wa_q.right[0] - 0.08, 0.42, pd_q.left[0] + 0.08, 0.58)
    rect(cell, METAL1, pd_qb.right[0] - 0.08, 0.42, wa_qb.left[0] + 0.08, 0.58)
    rect(cell, METAL1, rd.right[0] - 0.08, 0.50, ra.left[0] + 0.08, 0.66)
    rect(cell, METAL1, pd_q.left[0] - 0.08, 0.35, pd_q.left[0] + 0.08, 2.03)
    rect(cell, METAL1, pd_qb.right[0] - 0.08, 0.35, pd_qb.right[0] + 0.08, 2.03)

    # latch gates, N and P joined across the well edge
    for lower, upper in ((pd_q, pu_q), (pd_qb, pu_qb)):
        rect(cell, GATPOLY, min(lower.gate[0], upper.gate[0]), lower.gate_top - 0.03,
             max(lower.gate[1], upper.gate[1]), upper.gate_bottom + 0.03)

    # q onto the pd_qb gate, lower track
    rect(cell, GATPOLY, pd_qb.gate[0] - 0.19, 0.92, pd_qb.gate[1], 1.22)
    contact(cell, pd_qb.gate[0] - 0.04, 1.07)
    rect(cell, METAL1, pd_q.left[0] - 0.08, 0.99, pd_qb.gate[0] + 0.04, 1.15)
    rect(cell, METAL1, pd_qb.gate[0] - 0.12, 0.94, pd_qb.gate[0] + 0.04, 1.20)

    # qb onto the pd_q and rd gates, upper track
    rect(cell, GATPOLY, pd_q.gate[0], 1.31, pd_q.gate[0] + 0.30, 1.61)
    contact(cell, pd_q.gate[0] + 0.15, 1.46)
    rect(cell, GATPOLY, rd.gate[0], rd.gate_top - 0.03, rd.gate[1], 1.61)
    rect(cell, GATPOLY, rd.gate_center - 0.15, 1.31, rd.gate_center + 0.15, 1.61)
    contact(cell, rd.gate_center, 1.46)
    rect(cell, METAL1, pd_q.gate[0] + 0.07, 1.38, rd.gate_center + 0.13, 1.54)
    rect(cell, METAL1, pd_q.gate[0] + 0.07, 1.33, pd_q.gate[0] + 0.23, 1.59)

    # write word line
    wwl_y = 1.03
    for device, cx in ((wa_q, wa_q.x + 0.66), (wa_qb, wa_qb.x + 0.145)):
        rect(cell, GATPOLY, device.gate[0], device.gate_top - 0.03, device.gate[1], wwl_y + 0.15)
        rect(cell, GATPOLY, min(cx - 0.15, device.gate[0]), wwl_y - 0.15,
             max(cx + 0.15, device.gate[1]), wwl_y + 0.15)
        stack_to_metal3(cell, cx, wwl_y)
    rect(cell, METAL3, 0, wwl_y - 0.15, CELL_W, wwl_y + 0.15)

    # read word line
    rwl_y = 1.75
    cx = ra.x + 0.215
    rect(cell, GATPOLY, ra.gate[0], ra.gate_top - 0.03, ra.gate[1], rwl_y + 0.15)
    rect(cell, GATPOLY, cx - 0.15, rwl_y - 0.15, ra.gate[1], rwl_y + 0.15)
    stack_to_metal3(cell, cx, rwl_y)
    rect(cell, METAL3, 0, rwl_y - 0.15, CELL_W, rwl_y + 0.15)

    # bitlines
    for pin in (wa_q.left, wa_qb.right, ra.right):
        metal1_via1(cell, *pin)
        rect(cell, METAL2, pin[0] - 0.10, 0, pin[0] + 0.10, CELL_H)

    # Every row carries its own substrate and well tie on its rails, so no
    # part of an N+ area is ever far from a tie.
    tap_x = ra.x + ra.width + 0.30
    rect(cell, ACTIV, tap_x, -0.18, tap_x + 0.36, 0.18)
    rect(cell, PSD, tap_x - 0.08, -0.26, tap_x + 0.44, 0.26)
    contact(cell, tap_x + 0.18, 0)
    ntap_x = pu_qb.x + pu_qb.width + 0.39
    rect(cell, ACTIV, ntap_x, CELL_H - 0.18, ntap_x + 0.36, CELL_H + 0.18)
    contact(cell, ntap_x + 0.18, CELL_H)
    rect(cell, NWELL, pu_q.x - 0.31, pu_q.y - 0.31, ntap_x + 0.60, CELL_H + 0.42)

    # supply straps
    vss_x = tap_x + 0.15
    vdd_x = vss_x + 0.65
    rect(cell, METAL2, vss_x - 0.20, -0.20, vss_x + 0.20, CELL_H + 0.20)
    rect(cell, METAL2, vdd_x - 0.20, -0.20, vdd_x + 0.20, CELL_H + 0.20)
    via1(cell, vss_x, 0)
    via1(cell, vdd_x, CELL_H)

    positions = {"WBL": wa_q.left[0], "WBLB": wa_qb.right[0], "RBL": ra.right[0],
                 "VSS": vss_x, "VDD": vdd_x, "WWL": wwl_y, "RWL": rwl_y}
    return cell, positions


# ----------------------------------------------------------------------------
# Periphery rows
# ----------------------------------------------------------------------------
# Each periphery block is one row of devices. Source and drain strips rise on
# Metal2 to a Metal3 track for their net above the row, and gates fall on
# poly to a Metal1 track below it. A net on both sides is joined by a Metal2
# link through a gap in the row.

# Tracks are spread to three times the minimum pitch. At 0.48 um the sense
# latch node x carried 21 fF, mostly coupling to y and leb, and the read of
# 0 at 0.9 V, slow, -20 C took three times as long as on the schematic.
DEVICE_GAP   = 0.34
TRACK_PITCH  = 0.96
GATE_PITCH   = 0.70


class Row:
    def __init__(self, cell, devices, sizes, top_y, upper_nets, lower_nets):
        self.cell = cell
        self.devices = devices
        self.sizes = sizes
        self.upper_nets = upper_nets
        self.lower_nets = lower_nets
        self.top_y = top_y

    def track_y(self, net):
        return self.top_y - self.upper_nets.index(net) * TRACK_PITCH

    def gate_y(self, net):
        return -0.31 - self.lower_nets.index(net) * GATE_PITCH + self.base_y

    def build(self, order):
        heights = [float(self.sizes[item[1]][1].rstrip("u")) for item in order if item[0] == "dev"]
        lowest_track = self.top_y - (len(self.upper_nets) - 1) * TRACK_PITCH
        self.base_y = lowest_track - 0.8 - max(max(heights), 0.30)
        upper = {net: [] for net in self.upper_nets}
        lower = {net: [] for net in self.lower_nets}
        wells = []
        x = 0.0
        previous = None

        for item in order:
            kind = item[0]
            if kind == "dev":
                _, name, left_net, right_net = item
                device_kind, w, l, nets = self.sizes[name]
                gate_net = nets[1]
                if previous and previous != device_kind:
                    x += 0.40
                pins = self.devices.place(self.cell, device_kind, w, l, x, self.base_y)
                for pin, net in ((pins.left, left_net), (pins.right, right_net)):
                    metal1_via1(self.cell, *pin)
                    upper[net].append(pin)
                gate_y = self.gate_y(gate_net)
                rect(self.cell, GATPOLY, pins.gate[0], gate_y, pins.gate[1], pins.gate_bottom + 0.03)
                poly_contact(self.cell, pins.gate_center, gate_y)
                lower[gate_net].append(pins.gate_center)
                if device_kind == "pmos":
                    wells.append((pins.x, pins.x + pins.width, pins.height))
                x += pins.width + DEVICE_GAP
                previous = device_kind
            elif kind == "ptap":
                x += 0.16
                rect(self.cell, ACTIV, x, self.base_y, x + 0.36, self.base_y + 0.36)
                rect(self.cell, PSD, x - 0.08, self.base_y - 0.08, x + 0.44, self.base_y + 0.44)
                contact(self.cell, x + 0.18, self.base_y + 0.18)
                square(self.cell, METAL1, x + 0.18, self.base_y + 0.18, 0.31)
                via1(self.cell, x + 0.18, self.base_y + 0.18)
                upper["VSS"].append((x + 0.18, self.base_y + 0.18))
                x += 0.36 + DEVICE_GAP + 0.16
            elif kind == "ntap":
                x += 0.16
                rect(self.cell, ACTIV, x, self.base_y, x + 0.36, self.base_y + 0.36)
                contact(self.cell, x + 0.18, self.base_y + 0.18)
                square(self.cell, METAL1, x + 0.18, self.base_y + 0.18, 0.31)
                via1(self.cell, x + 0.18, self.base_y + 0.18)
                upper["VDD"].append((x + 0.18, self.base_y + 0.18))
                wells.append((x, x + 0.36, 0.36))
                x += 0.36 + DEVICE_GAP + 0.16
                previous = "pmos"
            elif kind == "link":
                net = item[1]
                x += 0.11
                link_x = x + 0.10
                bottom = self.gate_y(net)
                rect(self.cell, METAL2, link_x - 0.10, bottom - 0.145, link_x + 0.10, self.track_y(net) + 0.145)
                via1(self.cell, link_x, bottom)
                via2(self.cell, link_x, self.track_y(net))
                upper[net].append((link_x, None))
                lower[net].append(link_x)
                x += 0.20 + 0.45
                previous = "link"

        # source and drain stubs up to their tracks
        for net, pins in upper.items():
            track = self.track_y(net)
            for px, py in pins:
                if py is not None:
                    rect(self.cell, METAL2, px - 0.10, py - 0.145, px + 0.10, track + 0.145)
                    via2(self.cell, px, track)
            if pins:
                xs = [p[0] for p in pins]
                rect(self.cell, METAL3, min(xs) - 0.15, track - 0.12, max(xs) + 0.15, track + 0.12)

        # gate tracks
        for net, xs in lower.items():
            if xs:
                y = self.gate_y(net)
                rect(self.cell, METAL1, min(xs) - 0.15, y - 0.13, max(max(xs) + 0.15, min(xs) + 0.40), y + 0.13)

        # wells over each run of PMOS and well ties
        runs = []
        for left, right, height in wells:
            if runs and left - runs[-1][1] < 1.0:
                runs[-1] = (runs[-1][0], right, max(runs[-1][2], height))
            else:
                runs.append((left, right, height))
        for left, right, height in runs:
            rect(self.cell, NWELL, left - 0.31, self.base_y - 0.31, right + 0.31, self.base_y + height + 0.31)

        self.upper = upper
        self.lower = lower
        self.bottom_y = self.gate_y(self.lower_nets[-1]) - 0.13

    def reach(self, net, x):
        """Carry a track out to a vertical line at x, with its via."""
        track = self.track_y(net)
        xs = [p[0] for p in self.upper[net]] + [x]
        rect(self.cell, METAL3, min(xs) - 0.15, track - 0.12, max(xs) + 0.15, track + 0.12)
        via2(self.cell, x, track)
        return track

    def left_end(self, net):
        """Left end of a net's track, where its port label goes."""
        if net in self.lower:
            return min(self.lower[net]) - 0.05, self.gate_y(net)
        return min(p[0] for p in self.upper[net]) - 0.05, self.track_y(net)


SENSE_ORDER = [
    ("ptap",),
    ("dev", "xlen",  "VSS",    "leb"),
    ("dev", "xfn1",  "VSS",    "fn"),
    ("dev", "xfn2",  "fn",     "x"),
    ("dev", "xinnc", "x",      "x_down"),
    ("dev", "xinnr", "x_down", "VSS"),
    ("dev", "xsn",   "VSS",    "so"),
    ("dev", "xmn",   "VSS",    "y"),
    ("dev", "xon",   "VSS",    "Q"),
    ("link", "leb"),
    ("link", "so"),
    ("link", "RBL"),
    ("link", "y"),
    ("link", "x"),
    ("ntap",),
    ("dev", "xop",   "Q",      "VDD"),
    ("dev", "xmp",   "VDD",    "y"),
    ("dev", "xfp1",  "VDD",    "fp"),
    ("dev", "xfp2",  "fp",     "x"),
    ("dev", "xinpc", "x",      "x_up"),
    ("dev", "xinpr", "x_up",   "VDD"),
    ("dev", "xsp",   "VDD",    "so"),
    ("dev", "xkeep", "VDD",    "RBL"),
    ("dev", "xpre",  "RBL",    "VDD"),
    ("dev", "xlep",  "VDD",    "leb"),
]
SENSE_UPPER = ["RBL", "VDD", "so", "fp", "x", "fn", "leb", "VSS", "y", "x_up", "x_down", "Q"]
SENSE_LOWER = ["RBL", "PCB", "so", "LE", "x", "leb", "y"]

WRITE_ORDER = [
    ("ptap",),
    ("dev", "xdn",     "db",   "VSS"),
    ("dev", "xwbl_e",  "WBL",  "nbl"),
    ("dev", "xwbl_d",  "nbl",  "VSS"),
    ("dev", "xwblb_d", "VSS",  "nblb"),
    ("dev", "xwblb_e", "nblb", "WBLB"),
    ("link", "db"),
    ("link", "WBL"),
    ("link", "WBLB"),
    ("ntap",),
    ("dev", "xdp",      "db",   "VDD"),
    ("dev", "xrst_bl",  "WBL",  "VDD"),
    ("dev", "xcp_bl",   "WBL",  "VDD"),
    ("dev", "xcp_blb",  "VDD",  "WBLB"),
    ("dev", "xrst_blb", "VDD",  "WBLB"),
]
WRITE_UPPER = ["WBL", "WBLB", "db", "nbl", "nblb", "VDD", "VSS"]
WRITE_LOWER = ["D", "db", "WE", "WBL", "WBLB"]


def check_nets(order, sizes):
    """Stop if a row's hand-written nets disagree with the schematic."""
    for item in order:
        if item[0] != "dev":
            continue
        name, left, right = item[1:]
        drain, _, source, _ = sizes[name][3]
        if {left, right} != {drain, source}:
            sys.exit(f"kb_column: {name} is drawn between {left} and {right}, "
                     f"the schematic has {drain} and {source}")
    drawn = {item[1] for item in order if item[0] == "dev"}
    if drawn != set(sizes):
        sys.exit(f"kb_column: devices not drawn: {sorted(set(sizes) - drawn)}")


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    devices = Devices(layout)

    bit_sizes = read_devices(ROOT / "cells/kb_bitcell.spice", "kb_bitcell")
    sense_sizes = read_devices(ROOT / "cells/kb_precharge_sense.spice", "kb_precharge_sense")
    write_sizes = read_devices(ROOT / "cells/kb_write_driver.spice", "kb_write_driver")
    check_nets(SENSE_ORDER, sense_sizes)
    check_nets(WRITE_ORDER, write_sizes)

    bitcell, at = draw_bitcell(layout, devices, bit_sizes)
    top = layout.create_cell("kb_column")

    # array, row 0 next to the sense
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.Trans(0, False, 0, dbu(row * CELL_H))
        else:
            trans = db.Trans(0, True, 0, dbu((row + 1) * CELL_H))
        top.insert(db.CellInstArray(bitcell.cell_index(), trans))
        label(top, METAL3, f"WWL{row}", 0.2, at["WWL"] + row * CELL_H if row % 2 == 0
              else (row + 1) * CELL_H - at["WWL"])
        label(top, METAL3, f"RWL{row}", 0.2, at["RWL"] + row * CELL_H if row % 2 == 0
              else (row + 1) * CELL_H - at["RWL"])
    array_top = ROWS * CELL_H
    for net in ("WBL", "WBLB", "RBL", "VDD", "VSS"):
        label(top, METAL2, net, at[net], array_top - 0.3)

    # Supplies and write bitlines turn left under the array, so that they
    # pass the sense row outside its devices.
    drops = {"VSS": -0.7, "VDD": -1.3, "WBL": -1.9, "WBLB": -2.5}
    jogs = {"VSS": -0.6, "VDD": -1.2, "WBL": -1.8, "WBLB": -2.4}
    for net, x in drops.items():
        y = jogs[net]
        rect(top, METAL2, at[net] - 0.10, y - 0.145, at[net] + 0.10, 0)
        via2(top, at[net], y)
        via2(top, x, y)
        rect(top, METAL3, x - 0.15, y - 0.15, at[net] + 0.15, y + 0.15)

    # sense row
    sense = Row(top, devices, sense_sizes, -3.0, SENSE_UPPER, SENSE_LOWER)
    sense.build(SENSE_ORDER)
    rbl_track = sense.reach("RBL", at["RBL"])
    rect(top, METAL2, at["RBL"] - 0.10, rbl_track - 0.145, at["RBL"] + 0.10, 0)
    for net in ("VSS", "VDD"):
        sense.reach(net, drops[net])
    for net, layer in (("Q", METAL3), ("PCB", METAL1), ("LE", METAL1)):
        label(top, layer, net, *sense.left_end(net))

    # write driver row
    write = Row(top, devices, write_sizes, sense.bottom_y - 0.9, WRITE_UPPER, WRITE_LOWER)
    write.build(WRITE_ORDER)
    for net in ("VSS", "VDD", "WBL", "WBLB"):
        track = write.reach(net, drops[net])
        rect(top, METAL2, drops[net] - 0.10, track - 0.145, drops[net] + 0.10, jogs[net] + 0.145)
    for net in ("WE", "D"):
        label(top, METAL1, net, *write.left_end(net))

    return layout, top


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PDK_KLAYOUT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(path), 560, 900)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Draw kb_column.")
    parser.add_argument("--png", action="store_true", help="also write the layout picture")
    args = parser.parse_args()

    sys.path[:0] = [str(PDK_KLAYOUT / "python"), str(PDK_KLAYOUT / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout, top = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"kb_column: {GDS.relative_to(ROOT)} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    if args.png:
        picture(PNG)


if __name__ == "__main__":
    main()
