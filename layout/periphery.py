# ============================================================================
#  periphery.py  Drawn wordline driver and row decoder
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import (ACTIV, CELL_H, CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD,  # noqa: E402
                    VIA1, VIA2, Drawing)

H = CELL_H

# ----------------------------------------------------------------------------
#  Row heights in um
# ----------------------------------------------------------------------------
# Rails are centred on the row edges, VSS at 0 and VDD at H, so a row that
# is mirrored about either edge shares the rail and its tie.
RAIL     = 0.13
TIE      = 0.15
WELL_TIE = 0.24

# side-by-side devices: actives share one band, gates are contacted above or below
BAND     = 0.80
PAD      = 0.29
TRACK    = {"bottom": BAND - PAD, "low": 0.98, "high": 1.45, "top": 1.80 + PAD}

STRIP    = 0.105
GAP      = 0.22
WIDE     = 0.42


def box(d, layer, x, y, half_x, half_y):
    d.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


# Via1 joins a vertical Metal1 strip to a horizontal Metal2 track, and Via2
# a horizontal Metal2 track to a vertical Metal3 jog, so each metal gets
# its end cap along its own direction.
def via1(d, x, y, strip=True):
    box(d, VIA1, x, y, 0.095, 0.095)
    if strip:
        box(d, METAL1, x, y, 0.105, 0.145)
    box(d, METAL2, x, y, 0.145, 0.10)


def via2(d, x, y):
    box(d, VIA2, x, y, 0.095, 0.095)
    box(d, METAL2, x, y, 0.145, 0.10)
    box(d, METAL3, x, y, 0.10, 0.145)


def wire2(d, x1, x2, y):
    """Metal2 track between two via centres, at least its minimum area long."""
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    if right - left < 0.75:
        right = left + 0.75
    d.rect(METAL2, left, y - 0.10, right, y + 0.10)


def jog(d, x, y1, y2):
    """Metal3 between two Metal2 tracks."""
    via2(d, x, y1)
    via2(d, x, y2)
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.75:
        high = low + 0.75
    d.rect(METAL3, x - 0.10, low, x + 0.10, high)


def gate_pad(d, x, y):
    box(d, POLY, x, y, 0.15, 0.15)
    box(d, CONT, x, y, 0.08, 0.08)
    box(d, METAL1, x, y, 0.18, 0.13)


def contacts(d, x, bottom, top):
    """Column of contacts centred in an active range; returns the Metal1 span."""
    count = max(1, int((top - bottom - 0.30) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    first = (bottom + top - span) / 2
    for k in range(count):
        box(d, CONT, x, first + 0.34 * k, 0.08, 0.08)
    return first - 0.13, first + span + 0.13


# ----------------------------------------------------------------------------
#  Side-by-side devices
# ----------------------------------------------------------------------------
# An island is one active with vertical gates. Regions are contacted over
# the active; each gate is contacted on a pad above or below it, PAD from
# the active, so that pads clear the region strips by the Metal1 space.

class Island:
    def __init__(self, d, x0, bottom, width, items, pmos):
        self.d, self.bottom, self.top, self.pmos = d, bottom, bottom + width, pmos
        self.regions, self.gates = [], []
        x = x0
        for index, item in enumerate(items):
            if index % 2 == 0:
                net, wide = (item[0], True) if isinstance(item, tuple) else (item, False)
                space = WIDE if wide else GAP
                centre = x + (0.15 if index == 0 else space)
                self.regions.append([net, centre])
                x = centre + (0.15 if index == len(items) - 1 else space)
            else:
                net, length, side = item
                self.gates.append((net, x + length / 2, length, side))
                x += length
        self.left, self.right = x0, x

        d.rect(ACTIV, self.left, self.bottom, self.right, self.top)
        self.strips = {}
        for net, centre in self.regions:
            low, high = contacts(d, centre, self.bottom, self.top)
            self.strips[centre] = [low, high]
        for net, centre, length, side in self.gates:
            if side == "top":
                y = self.top + PAD
                d.rect(POLY, centre - length / 2, self.bottom - 0.18, centre + length / 2, y)
            else:
                y = self.bottom - PAD
                d.rect(POLY, centre - length / 2, y, centre + length / 2, self.top + 0.18)
            gate_pad(d, centre, y)
        if pmos:
            d.rect(PSD, self.left - 0.30, self.bottom - 0.30, self.right + 0.30, self.top + 0.30)

    def reach(self, net, y):
        """Stretch every strip of net to y."""
        for name, centre in self.regions:
            if name == net:
                span = self.strips[centre]
                span[0], span[1] = min(span[0], y), max(span[1], y)

    def tap(self, net, y):
        """Via1 on every strip of net at track height y; returns the x positions."""
        found = []
        for name, centre in self.regions:
            if name == net:
                self.reach(name, y - 0.145)
                self.reach(name, y + 0.145)
                via1(self.d, centre, y)
                found.append(centre)
        return found

    def pads(self, net):
        found = []
        for name, centre, length, side in self.gates:
            if name == net:
                y = self.top + PAD if side == "top" else self.bottom - PAD
                via1(self.d, centre, y, strip=False)
                found.append(centre)
        return found

    def finish(self):
        for centre, (low, high) in self.strips.items():
            self.d.rect(METAL1, centre - STRIP, low, centre + STRIP, high)


def rails(d, x1, x2, wells):
    """Supply rails on both edges, substrate tie under VSS, well ties under VDD."""
    d.rect(ACTIV, x1, -TIE, x2, TIE)
    d.rect(PSD, x1 - 0.03, -TIE - 0.03, x2 + 0.03, TIE + 0.03)
    for y in (0.0, H):
        d.rect(METAL1, x1, y - RAIL, x2, y + RAIL)
    x = x1 + 0.20
    while x + 0.20 <= x2 + 1e-9:
        box(d, CONT, x, 0.0, 0.08, 0.08)
        x += 0.50
    for left, right in wells:
        d.rect(ACTIV, left + WELL_TIE, H - TIE, right - WELL_TIE, H + TIE)
        x = left + WELL_TIE + 0.20
        while x + 0.20 <= right - WELL_TIE + 1e-9:
            box(d, CONT, x, H, 0.08, 0.08)
            x += 0.50


# ----------------------------------------------------------------------------
#  Wordline driver
# ----------------------------------------------------------------------------
# Stage 1 is a stacked inverter, NMOS below and PMOS above a gate band, like
# a standard cell. Stages 2 and 3 are too wide to stack in the pitch, so
# their NMOS and PMOS islands stand side by side, each the full band high.

DRIVER = {
    "XM1P": (0.6, 0.18, 1),
    "XM1N": (0.3, 0.13, 1),
    "XM2P": (1.2, 0.13, 1),
    "XM2K": (2.4, 0.13, 2),
    "XM2N": (2.0, 0.13, 2),
    "XM2S": (2.0, 0.13, 2),
    "XM3P": (4.4, 0.18, 4),
    "XM3N": (3.0, 0.13, 3),
}

# stage 1 heights: NMOS active, gate band, PMOS active
STACK_N   = 0.70
STACK_P   = 1.62
STACK_MID = 1.31


def finger(name):
    w, l, count = DRIVER[name]
    return w / count, l


def stage_one(d, x0):
    w_n, l_n = finger("XM1N")
    w_p, l_p = finger("XM1P")
    vss, gate, n1 = x0 + 0.15, x0 + 0.15 + GAP + l_p / 2, x0 + 0.15 + 2 * GAP + l_p
    right = n1 + 0.15

    d.rect(ACTIV, x0, STACK_N, right, STACK_N + w_n)
    d.rect(ACTIV, x0, STACK_P, right, STACK_P + w_p)
    d.rect(PSD, x0 - 0.30, STACK_P - 0.30, right + 0.30, STACK_P + w_p + 0.30)
    d.rect(POLY, gate - l_n / 2, STACK_N - 0.18, gate + l_n / 2, STACK_MID)
    d.rect(POLY, gate - l_p / 2, STACK_MID - 0.09, gate + l_p / 2, STACK_P + w_p + 0.18)

    # input contact under the source strips, clear of the N1 strip
    d.rect(POLY, vss - 0.15, STACK_MID - 0.15, gate + l_p / 2, STACK_MID + 0.15)
    gate_pad(d, vss, STACK_MID)
    d.label(METAL1, "WLB", vss - 0.18, STACK_MID - 0.13, vss + 0.18, STACK_MID + 0.13)

    low, _ = contacts(d, vss, STACK_N, STACK_N + w_n)
    d.rect(METAL1, vss - STRIP, 0.0, vss + STRIP, low + 0.26)
    _, high = contacts(d, vss, STACK_P, STACK_P + w_p)
    d.rect(METAL1, vss - STRIP, high - 0.26, vss + STRIP, H)
    low, _ = contacts(d, n1, STACK_N, STACK_N + w_n)
    _, high = contacts(d, n1, STACK_P, STACK_P + w_p)
    d.rect(METAL1, n1 - STRIP, low, n1 + STRIP, max(high, TRACK["top"] + 0.145))
    via1(d, n1, TRACK["top"])
    return n1, right


def wordline_driver(cell):
    d = Drawing(cell)
    x = 0.30
    n1, right = stage_one(d, x)
    well_one = (x - 0.31, right + 0.31)
    d.rect(NWELL, well_one[0], STACK_MID, well_one[1], H + TIE + WELL_TIE)

    # stage 2 NMOS: two series pairs that share N2S, KILL_B pads below
    w, l = finger("XM2N")
    kb, nn = ("KILL_B", l, "bottom"), ("N1", l, "top")
    stack = Island(d, well_one[1] + 0.31, BAND, w,
                   [("VSS",), kb, "N2S", nn, "N2", nn, "N2S", kb, ("VSS",)], pmos=False)

    # stage 2 PMOS
    well_left = stack.right + 0.31
    w, l = finger("XM2P")
    kb, nn = ("KILL_B", l, "bottom"), ("N1", l, "top")
    pull = Island(d, well_left + 0.31, BAND, w, ["N2", nn, ("VDD",), kb, "N2", kb, "VDD"], pmos=True)

    # output PMOS, N2 pads below
    w, l = finger("XM3P")
    n2 = ("N2", l, "bottom")
    out_p = Island(d, pull.right + 0.95, BAND, w,
                   ["VDD", n2, "WL", n2, "VDD", n2, "WL", n2, "VDD"], pmos=True)
    well_right = out_p.right + 0.31
    d.rect(NWELL, well_left, BAND - 0.31, well_right, H + TIE + WELL_TIE)

    # output NMOS, N2 pads above
    w, l = finger("XM3N")
    n2 = ("N2", l, "top")
    out_n = Island(d, well_right + 0.31 + 0.60, 1.80 - w, w,
                   ["WL", n2, "VSS", n2, "WL", n2, "VSS"], pmos=False)
    end = out_n.right + 0.40

    # supplies
    for island in (stack, out_n):
        island.reach("VSS", 0.0)
    for island in (pull, out_p):
        island.reach("VDD", H)
    rails(d, 0.0, end, [well_one, (well_left, well_right)])
    d.label(METAL1, "VSS", end - 0.50, -RAIL, end - 0.20, RAIL)
    d.label(METAL1, "VDD", end - 0.50, H - RAIL, end - 0.20, H + RAIL)

    # N1 from the stage 1 drains to the stage 2 gates
    top = TRACK["top"]
    xs = stack.pads("N1")
    gate_x = pull.pads("N1")[0]
    wire2(d, n1, gate_x, top)
    d.rect(METAL2, gate_x - 0.10, top, gate_x + 0.10, pull.top + PAD + 0.145)

    # KILL_B below both stage 2 islands
    bottom = TRACK["bottom"]
    xs = stack.pads("KILL_B") + pull.pads("KILL_B")
    wire2(d, min(xs), max(xs), bottom)
    d.label(METAL2, "KILL_B", xs[0] - 0.10, bottom - 0.10, xs[0] + 0.10, bottom + 0.10)

    # N2S link and N2 on the middle tracks
    xs = stack.tap("N2S", TRACK["low"])
    wire2(d, min(xs), max(xs), TRACK["low"])
    high = TRACK["high"]
    xs = stack.tap("N2", high) + pull.tap("N2", high)
    step_p = out_p.left - 0.30
    step_n = out_n.left - 0.30
    wire2(d, min(xs), step_n, high)

    # N2 down to the output PMOS gates and up to the output NMOS gates
    xs = out_p.pads("N2")
    wire2(d, step_p, max(xs), bottom)
    jog(d, step_p, bottom, high)
    xs = out_n.pads("N2")
    wire2(d, step_n, max(xs), top)
    jog(d, step_n, high, top)

    # WL out to the right edge
    low = TRACK["low"]
    xs = out_p.tap("WL", low) + out_n.tap("WL", low)
    wire2(d, min(xs), end, low)
    d.label(METAL2, "WL", end - 0.40, low - 0.10, end - 0.10, low + 0.10)

    for island in (stack, pull, out_p, out_n):
        island.finish()
    return end


# ----------------------------------------------------------------------------
#  Stacked gates
# ----------------------------------------------------------------------------
# NMOS below and PMOS above a gate band, on shared poly columns. Each column
# is contacted in the band at one of the levels, so that the input lines of
# a gate run out to the left on Metal1 without crossing.

LEVEL_STEP = 0.46


class Stack:
    def __init__(self, d, x0, low, high, columns, n_nets, p_nets):
        """columns: (net, level, (w_n, l_n), (w_p, l_p)); nets: region nets, None uncontacted."""
        self.d, self.low, self.high = d, low, high
        self.columns, self.n_nets, self.p_nets = columns, n_nets, p_nets
        self.regions, self.centres = [], []
        x = x0 + 0.15
        for index, (net, level, n, p) in enumerate(columns):
            self.regions.append(x)
            length = max(n[1], p[1])
            self.centres.append(x + GAP + length / 2)
            x += 2 * GAP + length
        self.regions.append(x)
        self.left, self.right = x0, x + 0.15
        self.n_strips, self.p_strips, self.p_tops = {}, {}, {}

        for index, (net, level, n, p) in enumerate(columns):
            a, b = self.regions[index], self.regions[index + 1]
            c = self.centres[index]
            y = self.level(level)
            d.rect(ACTIV, a, low - n[0], b, low)
            d.rect(ACTIV, a, high, b, high + p[0])
            d.rect(POLY, c - n[1] / 2, low - n[0] - 0.18, c + n[1] / 2, y)
            d.rect(POLY, c - p[1] / 2, y, c + p[1] / 2, high + p[0] + 0.18)
            box(d, POLY, c, y, 0.15, 0.15)
            box(d, CONT, c, y, 0.08, 0.08)
        for index, x in enumerate(self.regions):
            near = [self.columns[k] for k in (index - 1, index) if 0 <= k < len(self.columns)]
            w_n = max(col[2][0] for col in near)
            w_p = max(col[3][0] for col in near)
            d.rect(ACTIV, x - 0.15, low - w_n, x + 0.15, low)
            d.rect(ACTIV, x - 0.15, high, x + 0.15, high + w_p)
            if n_nets[index] is not None:
                self.n_strips[index] = list(contacts(d, x, low - w_n, low))
            if p_nets[index] is not None:
                self.p_strips[index] = list(contacts(d, x, high, high + w_p))
            self.p_tops[index] = high + max(col[3][0] for col in columns)

    def level(self, level):
        return self.low + 0.22 + LEVEL_STEP * level

    def pad(self, index, x1=None, x2=None):
        """Metal1 on the contact of a column, stretched to x1 and x2."""
        c = self.centres[index]
        y = self.level(self.columns[index][1])
        left = min(c - 0.13, x1 if x1 is not None else c)
        right = max(c + 0.13, x2 + 0.13 if x2 is not None else c)
        self.d.rect(METAL1, left, y - 0.11, right, y + 0.11)
        return y

    def reach(self, side, net, y):
        strips, nets = (self.n_strips, self.n_nets) if side == "n" else (self.p_strips, self.p_nets)
        for index, span in strips.items():
            if nets[index] == net:
                span[0], span[1] = min(span[0], y), max(span[1], y)

    def tap(self, side, net, y):
        strips, nets = (self.n_strips, self.n_nets) if side == "n" else (self.p_strips, self.p_nets)
        found = []
        for index in strips:
            if nets[index] == net:
                found.append(self.regions[index])
        self.reach(side, net, y - 0.145)
        self.reach(side, net, y + 0.145)
        for x in found:
            via1(self.d, x, y)
        return found

    def finish(self):
        # short strips grow away from the gate band, for their area
        for strips, side in ((self.n_strips, "n"), (self.p_strips, "p")):
            for index, (low, high) in strips.items():
                x = self.regions[index]
                if high - low < 0.45:
                    if side == "n":
                        low = high - 0.45
                    else:
                        high = min(low + 0.45, self.p_tops[index] + 0.04)
                        low = high - 0.45
                self.d.rect(METAL1, x - STRIP, low, x + STRIP, high)


def stub(d, x, y):
    """Metal1 line end up to the Metal3 line at x through a Metal2 stub."""
    via1(d, x + 0.41, y, strip=False)
    d.rect(METAL1, x + 0.41 - 0.15, y - 0.11, x + 0.41 + 0.15, y + 0.11)
    d.rect(METAL2, x - 0.20, y - 0.10, x + 0.41 + 0.145, y + 0.10)
    box(d, VIA2, x, y, 0.095, 0.095)


def tie_to_supply(d, x_pad, y, x_riser, height):
    """Metal1 from a gate contact to a riser onto the VDD rail."""
    d.rect(METAL1, x_riser - 0.08, y - 0.11, x_pad, y + 0.11)
    d.rect(METAL1, x_riser - 0.08, y - 0.11, x_riser + 0.08, height)


def row_ties(d, width, height, well_bottom):
    d.rect(ACTIV, 0.0, -TIE, width, TIE)
    d.rect(PSD, -0.03, -TIE - 0.03, width + 0.03, TIE + 0.03)
    d.rect(ACTIV, WELL_TIE, height - TIE, width - WELL_TIE, height + TIE)
    d.rect(NWELL, 0.0, well_bottom, width, height + TIE + WELL_TIE)
    for x in (0.25, width - 0.25):
        box(d, CONT, x, 0.0, 0.08, 0.08)
    box(d, CONT, width / 2, height, 0.08, 0.08)


# ----------------------------------------------------------------------------
#  Row decoder
# ----------------------------------------------------------------------------
# Two columns. The predecoders stand on the left, PA_j with PB_j beside rows
# 4j to 4j+3 and PAR beside the replica rows, with the address and WLEN lines
# on their left. The row NAND2s stand on the right on the bitcell pitch, with
# the predecoded lines on their left, each cut to the rows it serves.
#
# A1 and A2 are predecoded with WLEN onto the PB lines, which run the height
# of the rows. The short PA line of a block, from A3 and A4, settles with the
# address before WLEN rises, so the replica row, which sees no address, times
# the same path as a selected row.

ROW_LOW, ROW_HIGH = 0.95, 1.93
PRE_H = 3.78
PRE_LOW, PRE_HIGH = 1.25, 2.61
BLOCK = 4 * H

TIE_W   = 1.00
STRAP   = {"VDD": 0.15, "VSS": 0.60}
LINE_X0 = 1.40

# Input lines on two tracks each, to cut the coupling that the address
# registers and the WLEN driver see.
INPUT_LINE = {name: LINE_X0 + 0.82 * k
              for k, name in enumerate(["A1", "A1_N", "A2", "A2_N", "A3", "A3_N", "A4", "A4_N", "WLEN"])}
PRE_GATES_X = INPUT_LINE["WLEN"] + 1.10

# One track holds the four PA segments and PAR, kept 0.82 um from PB0 to cut
# their coupling. MARGIN runs above PB0.
ROW_LINE = {"PA": LINE_X0 + 0.20}
ROW_LINE.update({f"PB{k}": ROW_LINE["PA"] + 0.82 + 0.62 * k for k in range(4)})
ROW_LINE["SPUR"] = ROW_LINE["PB3"] + 0.62
ROW_GATES_X = ROW_LINE["SPUR"] + 1.10

# The predecoder output leaves on Metal2 where the rows it crosses have no
# gate stub: 0.55 um above the base of PA and PAR, and 1.51 um below the top
# of PB, which is 0.59 um into row 4j+2.
EXIT = {"PA": 0.55, "PB": 1.51}

# PAR serves two rows at the top, so it carries a spur of this length in um
# on its own track to match the wire load of a PB line.
REPLICA_SPUR = 42.0

PREDECODERS = [
    ("PA0", ["A4_N", "A3_N"]), ("PA1", ["A4_N", "A3"]),
    ("PA2", ["A4", "A3_N"]),   ("PA3", ["A4", "A3"]),
    ("PB0", ["WLEN", "A2_N", "A1_N"]), ("PB1", ["WLEN", "A2_N", "A1"]),
    ("PB2", ["WLEN", "A2", "A1_N"]),   ("PB3", ["WLEN", "A2", "A1"]),
    ("PAR", ["WLEN", "VDD", "VDD"]),
]


def stack_width(lengths):
    return 0.30 + sum(2 * GAP + length for length in lengths)


PRE_RIGHT = PRE_GATES_X + stack_width([0.13] * 3) + 0.60 + stack_width([0.15] * 2) + 0.31
ROWS_X = PRE_RIGHT + 0.80


def row_line(net):
    if net.startswith("PA"):
        return ROW_LINE["PA"]
    return ROW_LINE["PB0" if net == "MARGIN" else net]


def row_pad_y(row, level):
    local = ROW_LOW + 0.22 + LEVEL_STEP * level
    return row * H + local if row % 2 == 0 else (row + 1) * H - local


def placed_y(base, flipped, y):
    return base - y if flipped else base + y


def predecoder(d, output, inputs, exit_y, target_x):
    three = len(inputs) == 3
    n_w = 0.9 if three else 0.6
    columns = []
    for k, net in enumerate(inputs):
        p_w = 0.6 if three and k == 0 else 0.45
        columns.append((net, k, (n_w, 0.13), (p_w, 0.13)))
    n_nets = ["NA"] + [None] * (len(inputs) - 1) + ["VSS"]
    p_nets = ["NA"] + [("VDD" if k % 2 == 0 else "NA") for k in range(len(inputs))]
    nand = Stack(d, PRE_GATES_X, PRE_LOW, PRE_HIGH, columns, n_nets, p_nets)
    inverter = Stack(d, nand.right + 0.60, PRE_LOW, PRE_HIGH,
                     [(output, 1, (0.4, 0.13), (0.8, 0.15))] * 2,
                     ["VSS", output, "VSS"], ["VDD", output, "VDD"])
    d.rect(NWELL, 0.0, 2.00, PRE_RIGHT, PRE_H)
    d.rect(PSD, nand.left - 0.30, PRE_HIGH - 0.30, inverter.right + 0.30, PRE_H)
    for y in (0.0, PRE_H):
        d.rect(METAL1, 0.0, y - RAIL, PRE_RIGHT, y + RAIL)

    # inputs out to the lines, tied inputs up to VDD
    for k, net in enumerate(inputs):
        if net == "VDD":
            riser = 0.30 + 0.36 * k
            y = nand.pad(k, x1=riser)
            tie_to_supply(d, nand.centres[k], y, riser, PRE_H)
        else:
            y = nand.pad(k, x1=INPUT_LINE[net] + 0.41)
            stub(d, INPUT_LINE[net], y)

    # NAND output to the inverter gates
    y_n = PRE_LOW - 0.22
    y_p = PRE_HIGH + 0.25
    n_x = nand.tap("n", "NA", y_n)[0]
    nand.tap("p", "NA", y_p)
    drop = inverter.regions[0]
    d.rect(METAL2, n_x - 0.10, y_n, n_x + 0.10, y_p)
    d.rect(METAL2, n_x - 0.145, y_p - 0.10, drop + 0.10, y_p + 0.10)
    y_gate = inverter.pad(0, x1=drop - 0.15, x2=inverter.centres[1])
    d.rect(METAL2, drop - 0.10, y_gate, drop + 0.10, y_p)
    via1(d, drop, y_gate, strip=False)

    # output across to its line beside the rows
    y_out = 0.55
    out_x = inverter.tap("n", output, y_out)[0]
    inverter.tap("p", output, y_p)
    d.rect(METAL2, out_x - 0.10, y_out, out_x + 0.10, y_p)
    d.rect(METAL2, out_x - 0.145, exit_y - 0.10, target_x + 0.145, exit_y + 0.10)
    box(d, VIA2, target_x, exit_y, 0.095, 0.095)

    for stack in (nand, inverter):
        stack.reach("n", "VSS", 0.0)
        stack.reach("p", "VDD", PRE_H)
        stack.finish()


def decoder_row(d, output, first, second, loads=0):
    """Row NAND2: first on the top of the NMOS stack, second at VSS."""
    size = ((0.6, 0.13), (0.45, 0.13))
    nand = Stack(d, ROW_GATES_X, ROW_LOW, ROW_HIGH, [(first, 0) + size, (second, 1) + size],
                 [output, None, "VSS"], [output, "VDD", output])
    stacks, reach = [nand], nand.centres[0]
    if loads:
        load = Stack(d, nand.right + 0.40, ROW_LOW, ROW_HIGH, [(first, 0) + size] * loads,
                     ["VSS"] * (loads + 1), ["VDD"] * (loads + 1))
        stacks.append(load)
        reach = load.centres[-1]
    d.rect(NWELL, 0.0, 1.44, stacks[-1].right + 0.31, H)
    d.rect(PSD, nand.left - 0.30, ROW_HIGH - 0.30, stacks[-1].right + 0.30, H)

    y = nand.pad(0, x1=row_line(first) + 0.41, x2=reach)
    stub(d, row_line(first), y)
    if second == "VDD":
        riser = 0.50
        y = nand.pad(1, x1=riser)
        tie_to_supply(d, nand.centres[1], y, riser, H)
    else:
        y = nand.pad(1, x1=row_line(second) + 0.41)
        stub(d, row_line(second), y)

    y_n = 0.65
    y_p = ROW_HIGH + 0.225
    n_x = nand.tap("n", output, y_n)[0]
    p_xs = nand.tap("p", output, y_p)
    d.rect(METAL2, n_x - 0.10, y_n, n_x + 0.10, y_p)
    for stack in stacks:
        stack.reach("n", "VSS", 0.0)
        stack.reach("p", "VDD", H)
        stack.finish()
    return stacks[-1].right, y_p, p_xs


def vertical(d, x, ys):
    low, high = min(ys) - 0.145, max(ys) + 0.145
    d.rect(METAL3, x - 0.10, low, x + 0.10, max(high, low + 0.75))


def row_decoder(cell):
    d = Drawing(cell)
    rows = [(f"WLB{k}", f"PB{k % 4}", f"PA{k // 4}", 0) for k in range(16)]
    rows += [("RWLB", "PAR", "VDD", 2), ("RWLB2", "PAR", "MARGIN", 0)]
    top = len(rows) * H

    # predecoders, PB flipped onto the VDD rail of PA
    places = [("PAR", 16 * H, False)]
    for j in range(4):
        places += [(f"PA{j}", j * BLOCK, False), (f"PB{j}", j * BLOCK + 2 * PRE_H, True)]
    inputs = dict(PREDECODERS)
    taps = {}
    rails = {"VDD": [], "VSS": []}
    for output, base, flipped in places:
        exit_y = EXIT["PB" if output.startswith("PB") else "PA"]
        d.place(0.0, base, flip_y=flipped)
        track = "SPUR" if output == "PAR" else output
        predecoder(d, output, inputs[output], exit_y, ROWS_X + row_line(track))
        row_ties(d, TIE_W, PRE_H, 2.00)
        taps.setdefault(output, []).append(placed_y(base, flipped, exit_y))
        for k, net in enumerate(inputs[output]):
            taps.setdefault(net, []).append(placed_y(base, flipped, PRE_LOW + 0.22 + LEVEL_STEP * k))
        rails["VSS"].append(placed_y(base, flipped, 0.0))
        rails["VDD"].append(placed_y(base, flipped, PRE_H))

    # row NAND2s
    ends = []
    for index, (output, first, second, loads) in enumerate(rows):
        if index % 2:
            d.place(ROWS_X, (index + 1) * H, flip_y=True)
        else:
            d.place(ROWS_X, index * H)
        right, y_p, p_xs = decoder_row(d, output, first, second, loads)
        ends.append((index, output, y_p, ROWS_X + min(p_xs), right))
        row_ties(d, TIE_W, H, 1.44)
        taps.setdefault(first, []).append(row_pad_y(index, 0))
        if second != "VDD":
            taps.setdefault(second, []).append(row_pad_y(index, 1))
    d.place()
    end = ROWS_X + max(right for *_, right in ends) + 0.60

    # rails, VSS carried across both columns at every block edge
    for k in range(len(rows) + 1):
        d.rect(METAL1, ROWS_X, k * H - RAIL, end, k * H + RAIL)
    for y in [j * BLOCK for j in range(5)] + [top]:
        d.rect(METAL1, 0.0, y - RAIL, ROWS_X + 0.30, y + RAIL)

    # supply straps, the two VDD straps bridged above PAR
    for k in range(len(rows) + 1):
        stub(d, ROWS_X + STRAP["VDD" if k % 2 else "VSS"], k * H)
    for net, x in STRAP.items():
        d.rect(METAL3, ROWS_X + x - 0.10, -0.145, ROWS_X + x + 0.10, top + 0.145)
        for y in rails[net]:
            stub(d, x, y)
        vertical(d, x, rails[net] + ([top - 0.80] if net == "VDD" else []))
    bridge = top - 0.80
    via2(d, STRAP["VDD"], bridge)
    via2(d, ROWS_X + STRAP["VDD"], bridge)
    d.rect(METAL2, STRAP["VDD"] - 0.145, bridge - 0.10, ROWS_X + STRAP["VDD"] + 0.145, bridge + 0.10)

    # row outputs out to the right edge
    for index, output, y_p, x, _ in ends:
        y = index * H + (H - y_p if index % 2 else y_p)
        d.rect(METAL2, x - 0.145, y - 0.10, end, y + 0.10)
        d.label(METAL2, output, end - 0.40, y - 0.10, end - 0.10, y + 0.10)

    # address and WLEN lines, labelled at the bottom
    for net, x in INPUT_LINE.items():
        vertical(d, x, taps[net] + [0.40])
        d.label(METAL3, net, x - 0.10, 0.40, x + 0.10, 0.80)

    # predecoded lines, each over its own rows
    for k in range(4):
        vertical(d, ROWS_X + row_line(f"PA{k}"), taps[f"PA{k}"])
        vertical(d, ROWS_X + row_line(f"PB{k}"), taps[f"PB{k}"])
    vertical(d, ROWS_X + row_line("PAR"), taps["PAR"])
    exit_y = taps["PAR"][0]
    box(d, VIA2, ROWS_X + row_line("PAR"), exit_y, 0.095, 0.095)
    vertical(d, ROWS_X + ROW_LINE["SPUR"], [exit_y, exit_y - REPLICA_SPUR])
    x = ROWS_X + row_line("MARGIN")
    vertical(d, x, taps["MARGIN"] + [16 * H + 0.345, top - 0.445])
    d.label(METAL3, "MARGIN", x - 0.10, top - 1.00, x + 0.10, top - 0.60)
    d.label(METAL1, "VDD", end - 0.50, H - RAIL, end - 0.20, H + RAIL)
    d.label(METAL1, "VSS", end - 0.50, -RAIL, end - 0.20, RAIL)
    return end


# ----------------------------------------------------------------------------
#  Build
# ----------------------------------------------------------------------------

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = {}
    for name, draw in (("wordline_driver", wordline_driver), ("row_decoder", row_decoder)):
        library = gdstk.Library("grolen", unit=1e-6, precision=1e-9)
        draw(library.new_cell(name))
        library.write_gds(str(folder / f"{name}.gds"))
        libraries[name] = library
    picture(folder / "periphery.gds")
    lvs_netlist(folder.parent / "generated" / "row_decoder_lvs.spice")
    return libraries


# The decoder schematic carries the extracted line loads as cparasitic for
# the macro benches, which simulate it. LVS of the drawn cell compares it
# without them, since the drawing holds the lines themselves.
def lvs_netlist(path):
    source = Path(__file__).resolve().parent.parent / "cells" / "row_decoder.spice"
    lines = [line for line in source.read_text().splitlines() if "cparasitic" not in line]
    lines[1] = "*  row_decoder_lvs.spice  Row decoder without line loads, for LVS"
    lines.insert(3, "* Generated by layout/periphery.py from cells/row_decoder.spice; edit that.")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# The decoder with a driver on every output, for the picture only. It is
# neither checked nor simulated.
def picture(path):
    library = gdstk.Library("grolen", unit=1e-6, precision=1e-9)
    decoder = library.new_cell("row_decoder")
    driver = library.new_cell("wordline_driver")
    end = row_decoder(decoder)
    wordline_driver(driver)
    top = library.new_cell("periphery")
    top.add(gdstk.Reference(decoder))
    for row in range(18):
        if row % 2:
            top.add(gdstk.Reference(driver, (end + 0.50, (row + 1) * H), x_reflection=True))
        else:
            top.add(gdstk.Reference(driver, (end + 0.50, row * H)))
    library.write_gds(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
