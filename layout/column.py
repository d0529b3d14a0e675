# ============================================================================
#  column.py  Drawn critical column for SG13G2
# ============================================================================

import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
#  Sense-amplifier devices: width and length in um, fingers
# ----------------------------------------------------------------------------
SENSE = {
    "tail":    (4.0, 0.13, 4),
    "input":   (4.8, 0.13, 2),
    "cross_n": (3.0, 0.18, 2),
    "cross_p": (0.4, 0.13, 1),
    "reset_l": (0.5, 0.13, 1),
    "reset_d": (0.2, 0.13, 1),
    "out_n":   (1.5, 0.13, 1),
    "out_p":   (3.6, 0.13, 1),
}

# ----------------------------------------------------------------------------
#  Layers (layer, datatype)
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
NWELL   = (31, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# ----------------------------------------------------------------------------
#  Bitcell pitch
# ----------------------------------------------------------------------------
CELL_W  = 2.10
CELL_H  = 2.73
ROWS    = 16
STRAP   = 1.02
LEG_X   = 0.37

# Supply lines between the bitlines, each 0.275 um from its bitline so that
# BL and BLB see the same neighbours at the same spacing.
VSS_X   = 0.845
VDD_X   = CELL_W - VSS_X

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """Flat list of shapes with an optional mirror and offset."""

    def __init__(self, cell):
        self.cell = cell
        self.x0 = 0.0
        self.y0 = 0.0
        self.flip_x = False
        self.flip_y = False

    def place(self, x0=0.0, y0=0.0, flip_x=False, flip_y=False):
        self.x0, self.y0, self.flip_x, self.flip_y = x0, y0, flip_x, flip_y
        return self

    def point(self, x, y):
        return (self.x0 - x if self.flip_x else self.x0 + x,
                self.y0 - y if self.flip_y else self.y0 + y)

    def rect(self, layer, x1, y1, x2, y2):
        ax, ay = self.point(x1, y1)
        bx, by = self.point(x2, y2)
        left, right = sorted((snap(ax), snap(bx)))
        bottom, top = sorted((snap(ay), snap(by)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x1} {y1} {x2} {y2}")
        self.cell.add(gdstk.rectangle((left, bottom), (right, top),
                                      layer=layer[0], datatype=layer[1]))

    def contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(PIN[layer], x1, y1, x2, y2)
        cx, cy = self.point((x1 + x2) / 2, (y1 + y2) / 2)
        pin = PIN[layer]
        self.cell.add(gdstk.Label(text, (snap(cx), snap(cy)), layer=pin[0], texttype=pin[1]))


# ----------------------------------------------------------------------------
#  Bitcell
# ----------------------------------------------------------------------------
# The cell spans x 0..CELL_W and y 0..CELL_H, with the bitline contacts on
# y = 0 and the supply rail and well tie on y = CELL_H. The shared contacts on
# both edges are drawn by the stack, not here.

def bitcell(d):
    w = CELL_W
    mid = w / 2

    # access legs and bitline contact ends
    for x in (LEG_X, w - LEG_X):
        d.rect(ACTIV, x - 0.075, 0.0, x + 0.075, 0.84)
        d.rect(ACTIV, x - 0.15, 0.0, x + 0.15, 0.15)

    # pull-down strip
    d.rect(ACTIV, LEG_X - 0.15, 0.84, w - LEG_X + 0.15, 1.04)
    for x in (LEG_X, mid, w - LEG_X):
        d.rect(ACTIV, x - 0.15, 0.84, x + 0.15, 1.14)
        d.contact(x, 0.99)

    # pull-up strip
    d.rect(ACTIV, 0.145, 2.07, w - 0.145, 2.22)
    for x in (0.295, mid, w - 0.295):
        d.rect(ACTIV, x - 0.15, 2.07, x + 0.15, 2.37)
        d.contact(x, 2.22)

    # wells and implant
    d.rect(NWELL, -0.165, 1.65, w + 0.165, CELL_H)
    d.rect(PSD, -0.035, 1.65, w + 0.035, 2.55)

    # wordline
    d.rect(POLY, 0.0, 0.22, w, 0.48)

    # inverter gates, crossing contacts on two levels
    d.rect(POLY, 0.59, 0.66, 0.72, 1.23)
    d.rect(POLY, 0.505, 1.23, 0.805, 1.53)
    d.rect(POLY, 0.515, 1.53, 0.795, 2.40)
    d.contact(0.655, 1.38)
    d.rect(POLY, w - 0.72, 0.66, w - 0.59, 1.67)
    d.rect(POLY, w - 0.805, 1.67, w - 0.505, 1.97)
    d.rect(POLY, w - 0.795, 1.97, w - 0.515, 2.40)
    d.contact(w - 0.655, 1.82)

    # storage nodes
    for side in (False, True):
        inner, outer = (w - 0.50, w - 0.215) if side else (0.215, 0.50)
        d.rect(METAL1, inner, 0.86, outer, 1.07)
        inner, outer = (w - 0.375, w - 0.215) if side else (0.215, 0.375)
        d.rect(METAL1, inner, 0.86, outer, 2.35)
    d.rect(METAL1, 0.575, 1.25, w - 0.215, 1.51)
    d.rect(METAL1, 0.215, 1.69, w - 0.575, 1.95)

    # ground contact and via
    d.rect(METAL1, 0.70, 0.86, mid + 0.13, 1.07)
    d.via1(0.845, 0.965)

    # supply contact up to the rail
    d.rect(METAL1, mid - 0.13, 2.14, mid + 0.13, CELL_H)


# ----------------------------------------------------------------------------
#  Stack of 16 cells
# ----------------------------------------------------------------------------

def row_origin(row):
    """Bottom edge (bitline side for even rows) of each row."""
    pair = row // 2
    base = pair * 2 * CELL_H + (STRAP if row >= ROWS // 2 else 0.0)
    return base


def stack(d, top):
    w = CELL_W
    for row in range(ROWS):
        base = row_origin(row)
        if row % 2 == 0:
            d.place(0.0, base)
        else:
            d.place(0.0, base + 2 * CELL_H, flip_y=True)
        bitcell(d)

        # wordline contact and port at the left edge
        d.rect(POLY, -0.55, 0.22, 0.0, 0.48)
        d.rect(POLY, -0.55, 0.20, -0.25, 0.50)
        d.contact(-0.40, 0.35)
        d.label(METAL1, f"WL{row}", -0.53, 0.17, -0.27, 0.53)
        d.rect(METAL1, -0.53, 0.17, -0.27, 0.53)
    d.place()

    # shared bitline contacts
    bitline_edges = sorted({row_origin(r) if r % 2 == 0 else row_origin(r) + 2 * CELL_H
                            for r in range(ROWS)})
    for y in bitline_edges:
        for x in (LEG_X, w - LEG_X):
            d.rect(ACTIV, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            d.contact(x, y)
            d.via1(x, y)
            d.rect(METAL1, x - 0.175, y - 0.13, x + 0.175, y + 0.13)

    # supply rails and well ties
    for pair in range(ROWS // 2):
        y = row_origin(2 * pair) + CELL_H
        d.rect(ACTIV, 0.08, y - 0.15, w - 0.08, y + 0.15)
        d.rect(METAL1, 0.0, y - 0.13, w, y + 0.13)
        for x in (0.25, 0.75, 1.35, 1.85):
            d.contact(x, y)
        d.via1(VDD_X, y)

    # substrate strap between rows 7 and 8, and above row 15
    for y in (row_origin(ROWS // 2) - STRAP / 2, top - STRAP / 2):
        d.rect(ACTIV, 0.0, y - 0.15, w, y + 0.15)
        d.rect(PSD, -0.03, y - 0.18, w + 0.03, y + 0.18)
        d.rect(METAL1, 0.0, y - 0.13, w, y + 0.13)
        for x in (0.25, 0.75, 1.35, 1.85):
            d.contact(x, y)
        d.via1(0.845, y)

    # vertical lines: bitlines, ground, supply
    bottom = -0.13
    d.rect(METAL2, LEG_X - 0.10, bottom, LEG_X + 0.10, top)
    d.rect(METAL2, w - LEG_X - 0.10, bottom, w - LEG_X + 0.10, top)
    d.rect(METAL2, VSS_X - 0.10, bottom, VSS_X + 0.10, top)
    d.rect(METAL2, VDD_X - 0.10, bottom, VDD_X + 0.10, top)
    d.label(METAL2, "VSS", VSS_X - 0.10, top - 0.6, VSS_X + 0.10, top - 0.2)
    d.label(METAL2, "VDD", VDD_X - 0.10, top - 0.6, VDD_X + 0.10, top - 0.2)


# ----------------------------------------------------------------------------
#  Periphery devices
# ----------------------------------------------------------------------------
# A strip is one active row with vertical gates. Regions are contacted and
# lifted to a Via1 pad above the active; gates are contacted on pads below
# it. Every such pad is a terminal that the routing below joins to its net.

class Terminal:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


def strip(d, x0, y0, items, pmos, flip=False, levels=None, skip=()):
    """items alternate region nets and gates (net, width, length).

    Regions are lifted to pads on one side (above, or below when flip is
    set) and gates are contacted on the other, on band 0 beside the active
    or band 1 further out. Returns the terminals and the active box.
    """
    levels = levels or {}
    regions, gates = [], []
    x = x0
    for index, item in enumerate(items):
        if index % 2 == 0:
            centre = x + (0.15 if index == 0 else 0.22)
            if isinstance(item, tuple):
                item, centre = item[0], max(centre, item[1])
            regions.append((item, centre))
            x = centre + 0.08
        else:
            net, w, l = item
            gates.append((net, w, l, x + 0.14))
            x = x + 0.14 + l
    height = max(0.36, max(g[1] for g in gates))

    # local frame: the active starts at 0 and the gate side is negative
    d.place(0.0, y0 + height if flip else y0, flip_y=flip)
    terminals = []
    for net, w, l, start in gates:
        d.rect(ACTIV, start - 0.14, 0.0, start + l + 0.14, w)
    for net, centre in regions:
        d.rect(ACTIV, centre - 0.15, 0.0, centre + 0.15, height)
    for (net, centre), nxt in zip(regions, regions[1:]):
        low = min(g[1] for g in gates if centre < g[3] < nxt[1])
        d.rect(ACTIV, centre, 0.0, nxt[1], low)

    count = max(1, int((height - 0.33) / 0.34) + 1)
    for net, centre in regions:
        for k in range(count):
            d.contact(centre, 0.18 + 0.34 * k)
        d.rect(METAL1, centre - 0.08, 0.05, centre + 0.08, height + 0.28)
        d.rect(METAL1, centre - 0.13, height + 0.10, centre + 0.13, height + 0.46)
        if net not in skip:
            terminals.append(Terminal(net, *d.point(centre, height + 0.28), True))

    for net, w, l, start in gates:
        centre = start + l / 2
        band = levels.get(net, 0)
        shift = 0.50 * band
        half = max(0.15, l / 2)
        d.rect(POLY, start, -0.37 - shift, start + l, w + 0.18)
        d.rect(POLY, centre - half, -0.37 - shift, centre + half, -0.07 - shift)
        d.contact(centre, -0.22 - shift)
        d.rect(METAL1, centre - 0.13, -0.62 - shift, centre + 0.13, -0.14 - shift)
        terminals.append(Terminal(net, *d.point(centre, -0.46 - shift), False))

    if pmos:
        d.rect(PSD, regions[0][1] - 0.45, -0.30, regions[-1][1] + 0.45, height + 0.30)
    d.place()
    return terminals, height


def bar(d, terminals, net, y0, height, flip, band, extend=()):
    """Poly bar joining the gate pads of one net on band 0 or 1."""
    xs = [t.x for t in terminals if t.net == net and not t.up] + list(extend)
    shift = 0.50 * band
    d.place(0.0, y0 + height if flip else y0, flip_y=flip)
    d.rect(POLY, min(xs) - 0.15, -0.37 - shift, max(xs) + 0.15, -0.07 - shift)
    for x in extend:
        d.contact(x, -0.22 - shift)
        d.rect(METAL1, x - 0.13, -0.62 - shift, x + 0.13, -0.14 - shift)
    d.place()


def tie(d, x1, x2, y, net, in_nwell, vias):
    """Well or substrate tie strip, 0.30 um high, centred on y."""
    d.rect(ACTIV, x1, y - 0.15, x2, y + 0.15)
    if not in_nwell:
        d.rect(PSD, x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    d.rect(METAL1, x1, y - 0.13, x2, y + 0.13)
    x = x1 + 0.15
    while x + 0.15 <= x2 + 1e-9:
        d.contact(x, y)
        x += 0.5
    return [Terminal(net, v, y, True) for v in vias]


def square(d, layer, x, y):
    d.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stub(d, x, y1, y2):
    """Metal2 from a Via1 at y1 to a Via2 at y2, long enough for its area."""
    low, high = sorted((y1, y2))
    low, high = low - 0.145, high + 0.145
    if high - low < 0.75:
        high = low + 0.75 if y2 > y1 else high
        low = high - 0.75 if y2 <= y1 else low
    d.rect(METAL2, x - 0.10, low, x + 0.10, high)


def track(d, x1, x2, y):
    """Metal3 track, lengthened for its area away from the column's centre."""
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    if right - left < 0.75:
        if left + right < 2 * CELL_W:
            left = right - 0.75
        else:
            right = left + 0.75
    d.rect(METAL3, left, y - 0.10, right, y + 0.10)


def route(d, terminals, net, tracks, riser=None):
    """Join each terminal of net to its track; tracks maps a terminal x to a height.

    With riser set, each track also reaches the net's Metal4 riser at that x,
    and the riser spans all of the net's tracks.
    """
    heights = []
    for t in terminals:
        if t.net != net or (t.x, t.y) not in tracks:
            continue
        y = tracks[(t.x, t.y)]
        square(d, VIA1, t.x, t.y)
        stub(d, t.x, t.y, y)
        square(d, VIA2, t.x, y)
        heights.append((t.x, y))
    rows = {}
    for x, y in heights:
        rows.setdefault(y, []).append(x)
    for y, xs in rows.items():
        if riser is not None:
            xs = xs + [riser]
            square(d, VIA3, riser, y)
        track(d, min(xs), max(xs), y)
    if riser is not None and len(rows) > 1:
        d.rect(METAL4, riser - 0.10, min(rows) - 0.145, riser + 0.10, max(rows) + 0.145)
    return rows


def mux_pair(d, y, select0, select1, middle, middle_b, pmos):
    """Two pass-gate strips of the 2:1 mux, BL side and BLB side, with their select bars."""
    found, _ = strip(d, 0.04, y, ["BLP", (select1, 1.0, 0.13), middle, (select0, 1.0, 0.13), "BL"],
                     pmos=pmos, levels={select1: 1})
    more, _ = strip(d, 1.75, y, ["BLB", (select0, 1.0, 0.13), middle_b, (select1, 1.0, 0.13), "BLBP"],
                    pmos=pmos, levels={select1: 1})
    found += more
    bar(d, found, select0, y, 1.0, False, 0)
    bar(d, found, select1, y, 1.0, False, 1)
    return found


def precharge_and_mux(d):
    """Precharge, read and write mux below the stack; returns nets to pass on."""
    terminals = []
    y_pre, y_read, y_write = -2.60, -4.90, -7.70
    pre_n = ("PRE_N", 0.30, 0.13)

    # top: stack lines onto tracks and ties
    terminals += tie(d, 0.10, 4.10, -0.51, "VSS", False, [3.00])
    d.rect(METAL2, 0.745, -0.655, 0.945, 0.0)
    d.via1(0.845, -0.51)
    d.rect(METAL2, 1.63, -0.40, 2.00, -0.20)
    d.rect(METAL2, 1.63, -0.20, 1.83, 0.0)
    d.rect(METAL2, VDD_X - 0.10, -0.345, VDD_X + 0.10, 0.0)
    square(d, VIA2, VDD_X, -0.20)
    square(d, VIA3, MUX_RISER["VDD"], -0.20)
    d.rect(METAL3, VDD_X - 0.145, -0.30, MUX_RISER["VDD"] + 0.145, -0.10)
    d.rect(METAL2, 0.27, -0.895, 0.47, 0.0)
    square(d, VIA2, 0.37, -0.75)
    d.rect(METAL3, 0.225, -0.85, 1.475, -0.65)
    square(d, VIA2, 1.33, -0.75)

    # precharge and equalizer
    found, _ = strip(d, 0.61, y_pre, ["VDD", pre_n, "BL", ("PRE_N", 0.20, 0.13), "BLB", pre_n, "VDD"],
                     pmos=True)
    bar(d, found, "PRE_N", y_pre, 0.36, False, 0)
    terminals += found
    terminals += tie(d, 2.95, 4.10, y_pre + 0.18, "VDD", True, [3.50])
    d.rect(NWELL, -0.45, -5.21, 4.35, -0.95)

    # read mux, PMOS
    terminals += mux_pair(d, y_read, "RSEL0_N", "RSEL1_N", "SBL", "SBLB", pmos=True)

    # write mux, NMOS
    terminals += mux_pair(d, y_write, "WSEL0", "WSEL1", "WD", "WDB", pmos=False)
    terminals += tie(d, 3.45, 4.10, y_write + 0.18, "VSS", False, [3.78])
    return terminals


# ----------------------------------------------------------------------------
#  Sense amplifier
# ----------------------------------------------------------------------------
# Metal4 risers, one a net, carry the amplifier's nets between rows; Metal3
# tracks in each channel reach them from short Metal2 stubs.

RISER = {"VDD": 0.46, "SO": 0.87, "drain": 1.28, "latch": 1.69, "SAE": 2.10,
         "latchb": 2.51, "drainb": 2.92, "SOB": 3.33, "VSS": 3.74}

# The risers are mirrored about the column's centre, so each riser of a
# differential pair has its twin's neighbours. SAE runs in the middle,
# between the two latch risers: its rising edge lifts both latch nodes and
# so the cross-coupled NMOS gates, which took the extracted amplifier from
# 294 to 257 ps at ss and -40 C against supplies in that place. VDD and
# VSS come down from the mux either side of the centre and step out to the
# column edges above the input pair.
MUX_RISER = {"VDD": 1.895, "VSS": 2.305}


def device(name):
    w, l, fingers = SENSE[name]
    return w / fingers, l, fingers


def fingers(net, name, left, right):
    """Alternating gate fingers of one device between region nets left and right."""
    w, l, count = device(name)
    items = []
    for k in range(count):
        items += [left if k % 2 == 0 else right, (net, w, l)]
    items.append(right if count % 2 else left)
    return items


def link(d, first, second):
    """Metal1 between two pads of one net, with a dog-leg halfway when they are offset."""
    if first.net != second.net:
        raise ValueError(f"no link from {first.net} at {first.x} to {second.net} at {second.x}")
    low, high = sorted((first.y, second.y))
    if abs(first.x - second.x) <= 0.12:
        x = (first.x + second.x) / 2
        d.rect(METAL1, x - 0.08, low, x + 0.08, high)
        return
    if high - low < 1.0:
        raise ValueError(f"no room for a dog-leg on {first.net} between {low} and {high}")
    middle = (low + high) / 2
    left, right = sorted((first.x, second.x))
    for t in (first, second):
        d.rect(METAL1, t.x - 0.08, min(t.y, middle - 0.08), t.x + 0.08, max(t.y, middle + 0.08))
    d.rect(METAL1, left - 0.08, middle - 0.08, right + 0.08, middle + 0.08)


def pick(terminals, net, x):
    return min((t for t in terminals if t.net == net), key=lambda t: abs(t.x - x))


def span(items):
    """Active width of a strip whose regions sit at their closest spacing."""
    return 0.30 + sum(0.44 + item[2] for item in items[1::2])


# ----------------------------------------------------------------------------
#  Sense-amplifier rows and channels, heights in um
# ----------------------------------------------------------------------------
# A channel takes the name of the row above it and runs from that row's active
# down to the active of the row below. Its tracks are measured from the same edge.

CENTRE  = CELL_W
LEFT    = 0.10
RIGHT   = 2 * CELL_W - 0.10

CHANNEL = {"input": 3.24, "tail": 2.65, "cross_n": 2.45, "cross_p": 2.45, "reset": 2.90}

TRACKS = {
    "input":   {"drain": 1.20, "drainb": 1.20, "tail": 1.70, "SO": 2.20, "SOB": 2.20, "VSS": 2.61},
    "tail":    {"SAE": 0.96, "drain": 1.46, "drainb": 1.46, "latch": 1.96, "latchb": 1.96},
    "cross_n": {"latchb": 0.97, "VDD": 1.38, "latch": 1.79},
    "cross_p": {"latch": 0.97, "VDD": 1.38, "latchb": 0.97},
    "reset":   {"SAE": 0.97, "drain": 1.47, "drainb": 1.47, "VDD": 1.88, "SO": 2.29, "SOB": 2.29},
    "bottom":  {"SAE": 0.96, "latch": 1.37, "latchb": 1.37, "VSS": 2.30},
}


def sense_amp(d):
    def tall(*names):
        return max([0.36] + [device(name)[0] for name in names])

    # rows hang from the mux above, so a device width only moves the rows below it
    y_in = -10.15 - tall("input")
    y_tail = y_in - CHANNEL["input"] - tall("tail", "out_n")
    y_cross_n = y_tail - CHANNEL["tail"] - tall("cross_n")
    y_cross_p = y_cross_n - CHANNEL["cross_n"] - tall("cross_p")
    y_reset = y_cross_p - CHANNEL["cross_p"] - tall("reset_l")
    y_bottom = y_reset - CHANNEL["reset"] - tall("reset_d", "out_p")
    found = []
    routes = {}

    def channel(row, group, top, up=True, linked=()):
        """Every region pad, or one gate pad a net, of the group onto its track."""
        chosen = [t for t in group if t.up == up and t.net in TRACKS[row] and t.net not in linked]
        if not up:
            chosen = [pick(chosen, net, RISER[net]) for net in sorted({t.net for t in chosen})]
        for t in chosen:
            routes.setdefault(t.net, []).append(((t.x, t.y), top - TRACKS[row][t.net]))

    # input pair
    # Each side has its two fingers round its own drain, with the tail at
    # both ends and in the middle, so the sides own the same end diffusions
    # and the same drain area.
    w, l, count = device("input")
    if count != 2:
        raise ValueError("the input pair is drawn as two fingers a side")
    items = ["tail", ("SBL", w, l), "drain", ("SBL", w, l), "tail",
             ("SBLB", w, l), "drainb", ("SBLB", w, l), "tail"]
    pair, height = strip(d, CENTRE - span(items) / 2, y_in, items, pmos=False, flip=True)
    bar(d, pair, "SBL", y_in, height, True, 0)
    bar(d, pair, "SBLB", y_in, height, True, 0)
    left = min(t.x for t in pair if t.up) - 0.15
    right = max(t.x for t in pair if t.up) + 0.15
    for x in (left - 0.37, right + 0.37 - l):
        d.rect(POLY, x, y_in - 0.18, x + l, y_in + height + 0.18)
    found += pair
    sbl_gate = pick(pair, "SBL", CENTRE)
    sblb_gate = pick(pair, "SBLB", RIGHT)
    channel("input", pair, y_in)

    # tail and output pull-downs, centred, VSS shared between them
    w_tail, l_tail, count_tail = device("tail")
    if count_tail % 2:
        raise ValueError("the tail is drawn with an even number of fingers, VSS on both ends")
    w_out, l_out, _ = device("out_n")
    items = ["SO", ("latch", w_out, l_out), "VSS"] + fingers("SAE", "tail", "VSS", "tail")[1:-1]
    items += ["VSS", ("latchb", w_out, l_out), "SOB"]
    tail, height_tail = strip(d, CENTRE - span(items) / 2, y_tail, items, pmos=False)
    bar(d, tail, "SAE", y_tail, height_tail, False, 0)
    found += tail
    channel("input", tail, y_in, linked=("tail",))
    for t in tail:
        if t.up and t.net == "tail":
            link(d, pick(pair, "tail", t.x), t)
    channel("tail", tail, y_tail, up=False, linked=("latch", "latchb"))

    # cross-coupled pull-downs, one strip a side at the edges
    items = fingers("latchb", "cross_n", "drain", "latch")
    cross_a, height_n = strip(d, LEFT, y_cross_n, items, pmos=False)
    items = fingers("latch", "cross_n", "drainb", "latchb")[::-1]
    cross_b, _ = strip(d, RIGHT - span(items), y_cross_n, items, pmos=False)
    bar(d, cross_a, "latchb", y_cross_n, height_n, False, 0)
    bar(d, cross_b, "latch", y_cross_n, height_n, False, 0)
    found += cross_a + cross_b
    channel("tail", cross_a + cross_b, y_tail)
    link(d, pick(tail, "latch", 0.0), pick(cross_a, "latch", 0.0))
    link(d, pick(tail, "latchb", RIGHT), pick(cross_b, "latchb", RIGHT))

    # cross-coupled pull-ups, centred, so both drains end the same diffusion
    w, l, _ = device("cross_p")
    items = ["latchb", ("latch", w, l), "VDD", ("latchb", w, l), "latch"]
    cross_p, height_p = strip(d, CENTRE - span(items) / 2, y_cross_p, items, pmos=True)
    found += cross_p
    channel("cross_n", cross_p, y_cross_n)
    for net, group in (("latchb", cross_a), ("latch", cross_b)):
        region = pick([t for t in cross_p if t.up], net, CENTRE)
        link(d, pick(group, net, region.x), region)

    # latch reset, with an n-well tie at each edge
    w, l, _ = device("reset_l")
    items = ["latch", ("SAE", w, l), "VDD", ("SAE", w, l), "latchb"]
    reset, height_r = strip(d, CENTRE - span(items) / 2, y_reset, items, pmos=True)
    bar(d, reset, "SAE", y_reset, height_r, False, 0)
    well_tie = (tie(d, 0.10, 0.53, y_reset + 0.18, "VDD", True, [0.32])
                + tie(d, 3.67, 4.10, y_reset + 0.18, "VDD", True, [3.88]))
    found += reset + well_tie
    for net in ("latch", "latchb"):
        region = pick([t for t in reset if t.up], net, CENTRE)
        link(d, pick([t for t in cross_p if not t.up], net, region.x), region)
    channel("cross_p", reset + well_tie, y_cross_p)

    # drain reset, one device a side at the edges, output pull-ups between
    # The edge strips sit 0.06 um in, for the n-well enclosure on the right.
    w, l, _ = device("reset_d")
    items = ["drain", ("SAE", w, l), "VDD"]
    reset_left, height_d = strip(d, LEFT + 0.06, y_bottom, items, pmos=True)
    reset_right, _ = strip(d, RIGHT - 0.06 - span(items), y_bottom, items[::-1], pmos=True)
    reset_right = [Terminal("drainb" if t.net == "drain" else t.net, t.x, t.y, t.up) for t in reset_right]
    drain_reset = reset_left + reset_right
    bar(d, reset_left, "SAE", y_bottom, height_d, False, 0)
    bar(d, reset_right, "SAE", y_bottom, height_d, False, 0)
    w, l, _ = device("out_p")
    items = ["SO", ("latch", w, l), "VDD", ("latchb", w, l), "SOB"]
    out_p, _ = strip(d, CENTRE - span(items) / 2, y_bottom, items, pmos=True)
    found += drain_reset + out_p

    # substrate tie and wells
    substrate_tie = tie(d, 0.10, 4.10, y_bottom - 2.65, "VSS", False, [3.00])
    found += substrate_tie
    d.rect(NWELL, -0.45, y_bottom - 0.31, 4.35, y_cross_n - 0.57)

    # channels below the reset rows
    channel("reset", reset, y_reset, up=False)
    channel("reset", drain_reset + out_p, y_reset)
    channel("bottom", drain_reset + out_p, y_bottom, up=False)
    # the channel picks one SAE gate pad, and the other drain-reset bar needs its own
    far = pick(reset_left if pick(drain_reset, "SAE", RISER["SAE"]) in reset_right else reset_right, "SAE", CENTRE)
    routes["SAE"].append(((far.x, far.y), y_bottom - TRACKS["bottom"]["SAE"]))
    channel("bottom", substrate_tie, y_bottom)

    for net, pairs in routes.items():
        route(d, found, net, dict(pairs), RISER.get(net))
    # Both supply risers run to the lowest track, so that SO and SOB beside
    # them see the same neighbour over the same length.
    lowest = y_bottom - TRACKS["bottom"]["VSS"]
    ends = {"VDD": lowest, "VSS": lowest, "step": y_in + height}
    return found, sbl_gate, sblb_gate, ends


def riser(d, x, y_top, y_bottom, ends=()):
    """Metal2 line with Via1 at the given heights."""
    d.rect(METAL2, x - 0.10, y_bottom - 0.145, x + 0.10, y_top + 0.145)
    for y in ends:
        d.via1(x, y)


def labels(d, terminals, names):
    """Labels the first pad of each named net."""
    done = set()
    for t in terminals:
        if t.net in names and t.net not in done:
            done.add(t.net)
            if t.up:
                d.label(METAL1, t.net, t.x - 0.13, t.y - 0.18, t.x + 0.13, t.y + 0.18)
            else:
                d.label(METAL1, t.net, t.x - 0.13, t.y - 0.16, t.x + 0.13, t.y + 0.16)


def build(path):
    library = gdstk.Library("grolen", unit=1e-6, precision=1e-9)
    top = library.new_cell("column")
    d = Drawing(top)
    height = row_origin(ROWS - 1) + 2 * CELL_H + STRAP
    stack(d, height)
    terminals = precharge_and_mux(d)
    for net in ("BL", "BLB", "BLP", "BLBP"):
        found = [t for t in terminals if t.net == net and t.up]
        top = {"BL": -0.75, "BLB": -0.30, "BLP": -2.30, "BLBP": -2.30}[net]
        riser(d, found[0].x, top, min(t.y for t in found), [t.y for t in found])
        if net in ("BLP", "BLBP"):
            d.label(METAL2, net, found[0].x - 0.10, top - 0.10, found[0].x + 0.10, top + 0.10)
    amplifier, sbl_gate, sblb_gate, ends = sense_amp(d)
    for net, gate in (("SBL", sbl_gate), ("SBLB", sblb_gate)):
        source = [t for t in terminals if t.net == net and t.up][0]
        riser(d, source.x, source.y, gate.y, [source.y])
        left, right = sorted((source.x, gate.x))
        d.rect(METAL2, left - 0.145, gate.y - 0.10, right + 0.145, gate.y + 0.10)
        d.via1(gate.x, gate.y)
    route(d, terminals, "VDD", {(t.x, t.y): -1.30 for t in terminals if t.net == "VDD"}, MUX_RISER["VDD"])
    for t in terminals:
        if t.net == "VSS" and t.x > 2.9:
            route(d, [t], "VSS", {(t.x, t.y): -0.85 if t.y > -1 else -7.00}, MUX_RISER["VSS"])

    # supply risers, with the VSS step above the input pair
    for net, top in (("VDD", -0.055), ("VSS", -0.705)):
        upper, lower = MUX_RISER[net], RISER[net]
        d.rect(METAL4, upper - 0.10, ends["step"] - 0.10, upper + 0.10, top)
        d.rect(METAL4, min(upper, lower) - 0.10, ends["step"] - 0.10, max(upper, lower) + 0.10, ends["step"] + 0.10)
        d.rect(METAL4, lower - 0.10, ends[net] - 0.145, lower + 0.10, ends["step"] + 0.10)
    labels(d, terminals + amplifier, {"PRE_N", "RSEL0_N", "RSEL1_N", "WSEL0", "WSEL1", "WD", "WDB",
                                      "SAE", "SO", "SOB"})
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return library


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"))
