# ============================================================================
#  offset.py  Offset from the probes of a bisection bench
# ============================================================================
"""`python3 -m grolen.offset` runs after benches/column_offset.sp in
$SIGNOFF_DIR and prints offset_mv from the probe lines of its run.log."""

import os
import re
import sys
from pathlib import Path

from grolen.measure import MeasureError

PROBE = re.compile(r"^probe\s+(\S+)\s+mV\s+decision\s+(\S+)\s+V\s*$", re.M)
RESOLVED = 0.8


def probes(text):
    """[(differential mV, decision V)] in the order printed."""
    found = []
    for differential, decision in PROBE.findall(text):
        try:
            found.append((float(differential), float(decision)))
        except ValueError:
            raise MeasureError(f"garbled probe line: {differential} mV, {decision} V") from None
    if not found:
        raise MeasureError("no probe lines")
    return found


def offset(found, vdd):
    """Differential at which the decision changes sign, the middle of the last bracket.

    SO above SOB is a decision for the SBL side. Every decision must be
    resolved to RESOLVED VDD, each side must have won at least once, and no
    differential may win for SBLB above one that won for SBL.
    """
    for differential, decision in found:
        if abs(decision) < RESOLVED * vdd:
            raise MeasureError(f"unresolved decision {decision:.3g} V at {differential:g} mV")
    high = [differential for differential, decision in found if decision > 0]
    low = [differential for differential, decision in found if decision < 0]
    if not high or not low:
        raise MeasureError("the offset lies outside the probed range")
    if min(high) <= max(low):
        raise MeasureError(f"SBLB won at {max(low):g} mV above an SBL win at {min(high):g} mV")
    return (min(high) + max(low)) / 2


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        value = offset(probes(log.read_text()), vdd)
    except (KeyError, ValueError, OSError, MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
