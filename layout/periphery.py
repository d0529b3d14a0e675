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
#  Build
# ----------------------------------------------------------------------------

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = {}
    for name, draw in (("wordline_driver", wordline_driver),):
        library = gdstk.Library("grolen", unit=1e-6, precision=1e-9)
        draw(library.new_cell(name))
        library.write_gds(str(folder / f"{name}.gds"))
        libraries[name] = library
    return libraries


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
