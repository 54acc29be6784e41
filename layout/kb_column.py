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
VIA3    = (49, 0)
METAL4  = (50, 0)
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
# Periphery drawing helpers
# ----------------------------------------------------------------------------

METALS = [METAL1, METAL2, METAL3, METAL4]
VIAS   = [VIA1, VIA2, VIA3]


def hwire(cell, layer, x1, x2, y, width):
    rect(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width, end=0.15):
    """Vertical line whose ends run far enough past a via at either end."""
    rect(cell, layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)


def stack(cell, x, y, low, high):
    """Vias from one metal up to another, with a landing pad on each."""
    for level in range(low, high):
        square(cell, VIAS[level - 1], x, y, 0.19)
    for level in range(low, high + 1):
        square(cell, METALS[level - 1], x, y, 0.30 if level == 1 else 0.38)


def landing(cell, x, y):
    """Via1 from a Metal1 track onto a Metal2 line drawn separately."""
    square(cell, METAL1, x, y, 0.30)
    via1(cell, x, y)


def across(cell, layer, y, width):
    """Line across the whole pitch, so that abutted columns join it."""
    rect(cell, layer, 0, y - width / 2, CELL_W, y + width / 2)


def rail(cell, y):
    across(cell, METAL1, y, 0.30)


def well_tie(cell, x, y):
    rect(cell, ACTIV, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    contact(cell, x, y)


def substrate_tie(cell, x, y):
    rect(cell, ACTIV, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    rect(cell, PSD, x - 0.26, y - 0.26, x + 0.26, y + 0.26)
    contact(cell, x, y)


# ----------------------------------------------------------------------------
# Device chains
# ----------------------------------------------------------------------------
# A chain is a run of kit device cells in one diffusion, each placed on the
# right-hand strip of the one before. Only cells with the same strip height
# are chained, so that the shared contacts coincide. A part names the
# schematic device, its left and right nets and, for a finger, its width.


class Chain:
    def __init__(self, cell, devices, sizes, parts, x, edge, face):
        layout = cell.layout()
        self.cell = cell
        self.strips = []
        self.gates = {}
        placed = []
        heights = set()
        for part in parts:
            name, left, right = part[:3]
            kind, w, l, _ = sizes[name]
            variant = devices.cell(kind, part[3] if len(part) > 3 else w, l)
            active = variant.dbbox_per_layer(layout.layer(*ACTIV))
            heights.add(round(active.height(), 3))
            placed.append((name, left, right, variant, x, active))
            x += active.width() - 0.30
        if len(heights) != 1:
            sys.exit(f"kb_column: chain of {[p[0] for p in parts]} mixes strip heights")
        height = heights.pop()

        # "down": gate channel below the chain, edge is the active bottom
        self.bottom = edge if face == "down" else edge - height
        self.top = self.bottom + height
        self.edge = edge
        for name, left, right, variant, at, active in placed:
            cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(dbu(at), dbu(self.bottom))))
            if self.strips and self.strips[-1][1] != left:
                sys.exit(f"kb_column: {name} does not share {self.strips[-1][1]} with its neighbour")
            if not self.strips:
                self.strips.append((at + 0.15, left))
            self.strips.append((at + active.width() - 0.15, right))
            poly = variant.dbbox_per_layer(layout.layer(*GATPOLY))
            self.gates.setdefault(name, []).append((at + poly.left, at + poly.right))
        self.right = x + 0.30

    def strip(self, index):
        return self.strips[index][0]

    def gate(self, name, finger=0):
        return self.gates[name][finger]

    @property
    def middle(self):
        return (self.bottom + self.top) / 2

    def pad(self, name, y, finger=0):
        """Gate contact in the channel at height y."""
        left, right = self.gate(name, finger)
        rect(self.cell, GATPOLY, left, self.edge, right, y)
        centre = (left + right) / 2
        poly_contact(self.cell, centre, y)
        square(self.cell, METAL1, centre, y, 0.30)
        return centre

    def via(self, index, y=None):
        """Via1 on a source or drain strip, for a Metal2 line."""
        x = self.strip(index)
        y = self.middle if y is None else y
        square(self.cell, METAL1, x, y, 0.30)
        via1(self.cell, x, y)
        rect(self.cell, METAL2, x - 0.10, y - 0.15, x + 0.10, y + 0.15)
        return x, y

    def fill(self, index):
        """Metal1 on a strip that carries no wire, up to the minimum area."""
        square(self.cell, METAL1, self.strip(index), self.middle, 0.30)

    def out(self, index, y):
        """Strip straight out to a rail on the side away from the channel."""
        x = self.strip(index)
        rect(self.cell, METAL1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def bar(upper, upper_gate, lower, lower_gate, contact_y=None):
    """Join a gate above a channel to one below it in poly."""
    cell = upper.cell
    upper_left, upper_right = upper.gate(*upper_gate)
    lower_left, lower_right = lower.gate(*lower_gate)
    middle = (upper.bottom + lower.top) / 2
    rect(cell, GATPOLY, upper_left, middle - 0.10, upper_right, upper.bottom)
    rect(cell, GATPOLY, lower_left, lower.top, lower_right, middle + 0.10)
    if contact_y is None:
        return None
    left, right = (upper_left, upper_right) if contact_y > middle else (lower_left, lower_right)
    centre = (left + right) / 2
    poly_contact(cell, centre, contact_y)
    square(cell, METAL1, centre, contact_y, 0.30)
    return centre


def check_parts(chains, sizes):
    """Stop if the drawn chains disagree with the schematic."""
    widths = {}
    for parts in chains:
        for part in parts:
            name, left, right = part[:3]
            _, w, _, nets = sizes[name]
            drain, _, source, _ = nets
            if {left, right} != {drain, source}:
                sys.exit(f"kb_column: {name} is drawn between {left} and {right}, "
                         f"the schematic has {drain} and {source}")
            finger = part[3] if len(part) > 3 else w
            widths[name] = widths.get(name, 0) + float(finger.rstrip("u"))
    for name, (_, w, _, _) in sizes.items():
        if abs(widths.get(name, 0) - float(w.rstrip("u"))) > 1e-6:
            sys.exit(f"kb_column: {name} is drawn {widths.get(name, 0)}u wide, the schematic has {w}")


# ----------------------------------------------------------------------------
# Periphery
# ----------------------------------------------------------------------------
# Three rows of device pairs lie under the array, inside its 8.6 um pitch.
# Gates are contacted in a channel between the two halves of a row, and
# supply strips run straight out to the rails on the far side. PCB, LE, WE
# and the rails cross the whole pitch and join those of the next column.
#
#   row A  sense front end: RBL inverters, clocked input stack, precharge
#   row B  latch and Q driver
#   row C  write driver

PAD_GAP = 0.35       # active edge to the first channel track
TRACK   = 0.50       # channel track pitch
RAIL    = 0.35       # outer active edge to its rail centre, beyond the strips

# Sense parts. xinpr and xinpc are folded into 1.5 um fingers around one x
# drain, and their shared x_up strips are joined under the row.
SENSE_N = [("xsn", "so", "VSS"), ("xinnr", "VSS", "x_down"), ("xinnc", "x_down", "x")]
SENSE_P = [("xsp", "so", "VDD"),
           ("xinpr", "VDD", "x_up", "1.50u"), ("xinpc", "x_up", "x", "1.50u"),
           ("xinpc", "x", "x_up", "1.50u"), ("xinpr", "x_up", "VDD", "1.50u")]
PRECHARGE = [("xpre", "VDD", "RBL")]
KEEPER    = [("xkeep", "RBL", "VDD")]
LATCH_P = [[("xop", "Q", "VDD")], [("xmp", "VDD", "y")],
           [("xfp1", "VDD", "fp"), ("xfp2", "fp", "x")], [("xlep", "VDD", "leb")]]
LATCH_N = [[("xon", "Q", "VSS")], [("xmn", "VSS", "y")],
           [("xfn1", "VSS", "fn"), ("xfn2", "fn", "x")], [("xlen", "VSS", "leb")]]

# Write driver parts
WRITE_P = [("xrst_bl", "VDD", "WBL"), ("xcp_bl", "WBL", "VDD"), ("xcp_blb", "VDD", "WBLB"),
           ("xrst_blb", "WBLB", "VDD"), ("xdp", "VDD", "db")]
WRITE_N = [("xwbl_e", "WBL", "nbl"), ("xwbl_d", "nbl", "VSS"),
           ("xwblb_d", "VSS", "nblb"), ("xwblb_e", "nblb", "WBLB")]
DATA_N  = [("xdn", "db", "VSS")]

# x positions, left end of each chain
SENSE_N_X   = 4.45
SENSE_P_X   = 4.43
PRECHARGE_X = 1.46
KEEPER_X    = 2.48
LATCH_X     = [2.95, 4.00, 5.05, 6.67]
LATCH_N_X   = [2.92, 4.00, 5.02, 6.67]
WRITE_X     = 1.00
DATA_N_X    = 3.55

# Supply straps of the array carried down the right-hand side
VSS_SPINE = 7.75
VDD_SPINE = 8.30


def draw_sense(top, devices, sizes, at):
    # row A, N half just under the array's VSS rail
    n_bottom = -0.95
    tracks = [n_bottom - PAD_GAP - i * TRACK for i in range(3)]
    p_top = tracks[-1] - PAD_GAP
    sense_n = Chain(top, devices, sizes, SENSE_N, SENSE_N_X, n_bottom, "down")
    sense_p = Chain(top, devices, sizes, SENSE_P, SENSE_P_X, p_top, "up")
    pre = Chain(top, devices, sizes, PRECHARGE, PRECHARGE_X, p_top, "up")
    keep = Chain(top, devices, sizes, KEEPER, KEEPER_X, p_top, "up")

    # RBL gates, the drop from the array and the precharge and keeper drains
    bar(sense_n, ("xsn",), sense_p, ("xsp",), tracks[0])
    bar(sense_n, ("xinnr",), sense_p, ("xinpr", 0), tracks[0])
    rbl_x = sense_p.pad("xinpr", tracks[0], finger=1)
    keep.out(0, tracks[0])
    hwire(top, METAL1, keep.strip(0), rbl_x, tracks[0], 0.20)
    rect(top, METAL2, at["RBL"] - 0.10, tracks[0] - 0.15, at["RBL"] + 0.10, 0)
    via1(top, at["RBL"], tracks[0])
    link_y = pre.bottom - 0.30
    pre.out(1, link_y)
    keep.out(0, link_y)
    hwire(top, METAL1, pre.strip(1), keep.strip(0), link_y, 0.20)

    # so to the keeper gate, on Metal2 clear of the RBL poly
    so_n = sense_n.via(0)
    so_drop = keep.right + 0.05
    hwire(top, METAL2, so_drop, so_n[0], so_n[1], 0.30)
    vwire(top, METAL2, so_drop, so_n[1], tracks[2], 0.20)
    landing(top, so_drop, tracks[2])
    keep_x = keep.pad("xkeep", tracks[2])
    hwire(top, METAL1, keep_x, sense_p.strip(0), tracks[2], 0.30)
    sense_p.out(0, tracks[2])

    # leb on the clocked PMOS gates
    leb_x = [sense_p.pad("xinpc", tracks[2], finger) for finger in (0, 1)]

    # PCB
    pcb_x = pre.pad("xpre", tracks[2])
    stack(top, pcb_x, tracks[2], 1, 3)
    across(top, METAL3, tracks[2], 0.24)
    label(top, METAL3, "PCB", 0.3, tracks[2])

    # x_up strips joined under the row, and x_down
    up_y = sense_p.bottom - 0.30
    for index in (2, 4):
        sense_p.out(index, up_y)
    hwire(top, METAL1, sense_p.strip(2), sense_p.strip(4), up_y, 0.20)
    sense_n.fill(2)

    # supplies
    rail_ab = up_y - 0.45
    sense_n.out(1, 0)
    for chain, index in ((sense_p, 1), (sense_p, 5), (pre, 0), (keep, 1)):
        chain.out(index, rail_ab)
    rail(top, rail_ab)

    # row B, latch, P half under the shared VDD rail, with room for the
    # 0.6 um enable PMOS
    p_bottom = rail_ab - RAIL - 0.60
    latch_tracks = [p_bottom - PAD_GAP - i * TRACK for i in range(4)]
    n_top = latch_tracks[-1] - PAD_GAP
    latch_p = [Chain(top, devices, sizes, parts, x, p_bottom, "down") for parts, x in zip(LATCH_P, LATCH_X)]
    latch_n = [Chain(top, devices, sizes, parts, x, n_top, "up") for parts, x in zip(LATCH_N, LATCH_N_X)]
    op, mp, fp, lep = latch_p
    on, mn, fn, len_ = latch_n
    rail_bc = on.bottom - RAIL

    # x: drains of both rows and the four gates it drives
    x_bars = [bar(op, ("xop",), on, ("xon",), latch_tracks[1]),
              bar(mp, ("xmp",), mn, ("xmn",), latch_tracks[1])]
    for chain, index in ((sense_n, 3), (fp, 2), (fn, 2)):
        chain.via(index)
    sense_p.via(3, sense_p.top - 0.25)
    x_track = sense_p.strip(3)
    vwire(top, METAL2, x_track, fn.middle, sense_n.middle, 0.20)
    hwire(top, METAL1, x_bars[0], x_track, latch_tracks[1], 0.20)
    landing(top, x_track, latch_tracks[1])

    # y
    y_bar = bar(fp, ("xfp1",), fn, ("xfn1",), latch_tracks[2])
    mp.via(1)
    mn.via(1)
    vwire(top, METAL2, mp.strip(1), mp.middle, mn.middle, 0.20)
    landing(top, mp.strip(1), latch_tracks[2])
    hwire(top, METAL1, mp.strip(1), y_bar, latch_tracks[2], 0.30)

    # LE, from the input stack down to the latch and its enable inverter
    le_x = sense_n.pad("xinnc", tracks[1])
    le_drop = sense_p.strip(1)
    hwire(top, METAL1, le_drop, le_x, tracks[1], 0.30)
    landing(top, le_drop, tracks[1])
    vwire(top, METAL2, le_drop, tracks[1], latch_tracks[0], 0.20)
    landing(top, le_drop, latch_tracks[0])
    via2(top, le_drop, latch_tracks[0])
    fp_le = fp.pad("xfp2", latch_tracks[0])
    le_bar = bar(lep, ("xlep",), len_, ("xlen",), latch_tracks[0])
    hwire(top, METAL1, le_drop, le_bar, latch_tracks[0], 0.30)
    across(top, METAL3, latch_tracks[0], 0.24)
    label(top, METAL3, "LE", 0.3, latch_tracks[0])

    # leb, from the enable inverter up to the clocked PMOS and the feedback NMOS
    lep.via(1)
    len_.via(1)
    leb_line = lep.strip(1)
    vwire(top, METAL2, leb_line, len_.middle, tracks[2], 0.20)
    landing(top, leb_line, tracks[2])
    hwire(top, METAL1, leb_x[0], leb_line, tracks[2], 0.30)
    fn_leb = fn.pad("xfn2", latch_tracks[3])
    landing(top, leb_line, latch_tracks[3])
    hwire(top, METAL1, fn_leb, leb_line, latch_tracks[3], 0.30)

    # fp and fn
    fp.fill(1)
    fn.fill(1)

    # Q
    q_p = op.via(0)
    q_n = on.via(0)
    rect(top, METAL2, min(q_p[0], q_n[0]) - 0.10, on.middle - 0.15, max(q_p[0], q_n[0]) + 0.10, op.middle + 0.15)
    label(top, METAL2, "Q", q_n[0], (q_n[1] + q_p[1]) / 2)

    # supplies
    for chain, index in ((op, 1), (mp, 0), (fp, 0), (lep, 0)):
        chain.out(index, rail_ab)
    for chain, index in ((on, 1), (mn, 0), (fn, 0), (len_, 0)):
        chain.out(index, rail_bc)
    rail(top, rail_bc)

    # sense well over rows A and B, with its ties on the shared VDD rail
    rect(top, NWELL, 0, p_bottom - 0.31, CELL_W, p_top + 0.31)
    well_tie(top, 1.00, rail_ab)
    well_tie(top, 7.95, rail_ab)
    substrate_tie(top, 7.95, rail_bc)
    return rail_ab, rail_bc


def draw_write(top, devices, sizes, at, rail_bc):
    # row C, N half under the shared VSS rail
    n_top = rail_bc - RAIL
    height = float(sizes["xwbl_e"][1].rstrip("u"))
    write_n = Chain(top, devices, sizes, WRITE_N, WRITE_X, n_top - height, "down")
    data_n = Chain(top, devices, sizes, DATA_N, DATA_N_X, write_n.bottom, "down")
    tracks = [write_n.bottom - PAD_GAP - i * TRACK for i in range(5)]
    p_top = tracks[-1] - PAD_GAP
    write_p = Chain(top, devices, sizes, WRITE_P, WRITE_X, p_top, "up")
    rail_c = write_p.bottom - RAIL

    # WE
    we = [bar(write_n, ("xwbl_e",), write_p, ("xrst_bl",), tracks[1]),
          bar(write_n, ("xwblb_e",), write_p, ("xrst_blb",), tracks[1])]
    hwire(top, METAL1, we[0], we[1], tracks[1], 0.30)
    we_x = write_p.strip(2)
    stack(top, we_x, tracks[1], 1, 3)
    across(top, METAL3, tracks[1], 0.24)
    label(top, METAL3, "WE", 0.3, tracks[1])

    # D
    d = [write_n.pad("xwblb_d", tracks[0]), write_p.pad("xdp", tracks[0]), data_n.pad("xdn", tracks[0])]
    hwire(top, METAL1, min(d), max(d), tracks[0], 0.30)
    label(top, METAL1, "D", d[1], tracks[0])

    # db
    db_x = write_n.pad("xwbl_d", tracks[2])
    data_n.via(0)
    write_p.via(5)
    vwire(top, METAL2, write_p.strip(5), write_p.middle, data_n.middle, 0.20)
    landing(top, write_p.strip(5), tracks[2])
    hwire(top, METAL1, db_x, write_p.strip(5), tracks[2], 0.30)

    # WBL and WBLB, from the array on Metal4, each on its own track: the
    # cross-coupled gate, the NMOS and the PMOS drains of its side
    for net, gate, n_strip, p_strip, y in (("WBL", "xcp_blb", 0, 1, tracks[3]),
                                          ("WBLB", "xcp_bl", 4, 3, tracks[4])):
        gate_x = write_p.pad(gate, y)
        drain_n = write_n.via(n_strip, write_n.bottom + 0.25)
        drain_p = write_p.via(p_strip)
        for drain in (drain_n, drain_p):
            vwire(top, METAL2, drain[0], drain[1], y, 0.20)
            landing(top, drain[0], y)
        hwire(top, METAL1, at[net], gate_x, y, 0.30)

    # Both write bitlines pass rows A and B on Metal4, clear of the sense.
    for net, y in (("WBL", tracks[3]), ("WBLB", tracks[4])):
        stack(top, at[net], -0.18, 2, 4)
        vwire(top, METAL4, at[net], y, -0.18, 0.30, end=0.0)
        stack(top, at[net], y, 1, 4)

    # supplies
    write_n.out(2, rail_bc)
    data_n.out(1, rail_bc)
    for index in (0, 2, 4):
        write_p.out(index, rail_c)
    rail(top, rail_c)

    # write driver well, with its own tie
    rect(top, NWELL, 0, rail_c - 0.42, CELL_W, p_top + 0.31)
    well_tie(top, 5.50, rail_c)
    return rail_c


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
    check_parts([SENSE_N, SENSE_P, PRECHARGE, KEEPER] + LATCH_P + LATCH_N, sense_sizes)
    check_parts([WRITE_P, WRITE_N, DATA_N], write_sizes)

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

    # periphery
    rail_ab, rail_bc = draw_sense(top, devices, sense_sizes, at)
    rail_c = draw_write(top, devices, write_sizes, at, rail_bc)

    # supply spines from the array straps to the periphery rails
    vwire(top, METAL2, VSS_SPINE, -0.10, rail_bc, 0.20, end=0.20)
    via1(top, VSS_SPINE, rail_bc)
    vwire(top, METAL2, VDD_SPINE, -0.10, rail_c, 0.20, end=0.20)
    for y in (rail_ab, rail_c):
        via1(top, VDD_SPINE, y)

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
    view.save_image(str(path), 340, 1900)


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
