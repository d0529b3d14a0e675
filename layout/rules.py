# ============================================================================
#  rules.py  Latch-up tie distance and wide-metal spacing checks
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ----------------------------------------------------------------------------
#  Rule values in um
# ----------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# rule, layer, wider than, parallel run above, minimum space
WIDE_SPACE = [
    ("M1.e",   "Metal1",     0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0,  0.60),
    ("M2.e",   "Metal2",     0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0,  5.00),
]


class RuleError(Exception):
    """The input cannot be judged."""


class Layout:
    def __init__(self, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: unreadable: {error}") from error
        tops = self.layout.top_cells()
        if top is not None:
            cell = self.layout.cell(top)
            if cell is None:
                raise RuleError(f"{path}: no cell {top}")
        elif len(tops) == 1:
            cell = tops[0]
        else:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        self.cell = cell
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, um):
        return int(round(um / self.dbu))


def disc(radius, points=128):
    """Polygon inscribed in a circle of the radius, in database units."""
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                        round(radius * math.sin(2 * math.pi * k / points)))
               for k in range(points)]
    return db.Polygon(corners)


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


# ----------------------------------------------------------------------------
#  LU.b: N+ in the substrate within reach of a contacted substrate tie
# ----------------------------------------------------------------------------

def tie_distance(layout, limit=TIE_DISTANCE):
    """Returns (findings, farthest distance in um or None)."""
    activ = layout.region("Activ")
    if activ.is_empty():
        raise RuleError("no Activ in the layout, so there is no N+ to judge")
    psd = layout.region("pSD")
    nwell = layout.region("NWell")
    contacted = layout.region("Cont") & layout.region("Metal1")

    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacted)
    if n_plus.is_empty():
        raise RuleError("no N+ Activ outside NWell to judge")
    if ties.is_empty():
        return [f"LU.b: no contacted substrate tie; N+ at {where(n_plus.bbox(), layout.dbu)}"], None

    def uncovered(radius_um):
        reach = ties.minkowski_sum(disc(layout.units(radius_um)))
        return n_plus - reach

    # farthest N+ point, by halving the reach down to 10 nm
    low, high = 0.0, limit
    if not uncovered(high).is_empty():
        while not uncovered(high).is_empty():
            low, high = high, high * 2
            if high > 1e5:
                break
    while high - low > 0.01:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    findings = []
    for polygon in uncovered(limit).each():
        findings.append(f"LU.b: N+ farther than {limit:g} um from a substrate tie at "
                        f"{where(polygon.bbox(), layout.dbu)}")
    return findings, high


# ----------------------------------------------------------------------------
#  Space beside wide lines
# ----------------------------------------------------------------------------

def wide_space(layout, rules=WIDE_SPACE):
    """Returns (findings, notes). Fails when none of the rule layers is drawn."""
    findings, notes = [], []
    present = set()
    for rule, name, width, run, space in rules:
        metal = layout.region(name)
        if metal.is_empty():
            notes.append(f"{rule}: {name} not drawn, {space:g} um beside lines over {width:g} um not judged")
            continue
        present.add(name)

        # Open by half the width, so a line of exactly the width vanishes. The
        # kit's deck leaves inductor turns (IND) out of the wide TopMetal2.
        body = metal - layout.region("IND") if name == "TopMetal2" else metal
        half = layout.units(width / 2)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            notes.append(f"{rule}: no {name} wider than {width:g} um")
            continue

        # Every metal edge against the wide part's edges, shielded, with a run
        # from 1 nm over the limit, as in the kit's deck. Shielding hides a wide
        # part behind its own metal edge, so two wide lines facing each other
        # and a notch in a wide line are passed (rules_m1_both_wide, rules_m1_notch).
        pairs = metal.separation_check(wide, layout.units(space), False, db.Metrics.Euclidian,
                                       None, layout.units(run + 0.001), None, True)
        for pair in pairs.each():
            gap = pair.distance() * layout.dbu
            findings.append(f"{rule}: {gap:.3f} um beside a {name} line wider than {width:g} um, "
                            f"run over {run:g} um, needs {space:g} um at {where(pair.bbox(), layout.dbu)}")
    if not present:
        raise RuleError("none of " + ", ".join(sorted({r[1] for r in rules})) + " is drawn")
    return findings, notes


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has more than one")
    parser.add_argument("--rule", choices=["all", "tie", "space"], default="all")
    args = parser.parse_args(argv)

    try:
        layout = Layout(args.gds, args.top)
        findings = []
        if args.rule in ("all", "tie"):
            found, farthest = tie_distance(layout)
            findings += found
            if farthest is not None:
                print(f"LU.b: farthest N+ from a substrate tie {farthest:.2f} um, limit {TIE_DISTANCE:g} um")
        if args.rule in ("all", "space"):
            found, notes = wide_space(layout)
            findings += found
            for note in notes:
                print(f"note: {note}")
            print(f"wide-metal spacing: {len(found)} violations")
    except RuleError as error:
        print(f"error: {error}")
        return 2

    for finding in findings:
        print(finding)
    print("FAIL" if findings else "PASS")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
