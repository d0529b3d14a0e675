# ============================================================================
#  rules_kit_verdicts.py  Kit DRC deck verdicts of the rules cases
# ============================================================================
# Run as: python3 tests/cases/rules_kit_verdicts.py [--write] [CASE ...]

import argparse
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parents[1] / "layout"))

from rules import LAYERS  # noqa: E402

WIDE_RULES = {"M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"}
VERDICT = "# verdict "
LABEL = ", labelled by running the kit's DRC deck on it"


def write_gds(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in case.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, *numbers = line.split()
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*(float(v) for v in numbers)))
    path = folder / case.with_suffix(".gds").name
    layout.write(str(path))
    return path


def kit_verdict(gds, deck, folder):
    """Wide-metal rules the kit's deck reports on the GDS, one entry a marker."""
    run = folder / gds.stem
    subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--run_dir={run}", "--topcell=case",
                    "--mp=1", "--density_thr=1", "--no_feol", "--no_density"],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    reports = list(run.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise SystemExit(f"{gds.name}: the kit's deck left {len(reports)} full reports in {run}")
    found = []
    for item in ElementTree.parse(reports[0]).getroot().find("items"):
        rule = item.find("category").text.strip("'")
        if rule in WIDE_RULES:
            found.append(rule)
    return sorted(found)


def recorded(case):
    for line in case.read_text().splitlines():
        if line.startswith(VERDICT):
            words = line[len(VERDICT):].split(",")[0].split()
            return [] if words == ["clean"] else sorted(words)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare or write the kit deck verdicts of rules cases")
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--write", action="store_true", help="replace the verdict lines")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set")
        return 2
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not deck.is_file():
        print(f"error: no kit DRC deck at {deck}")
        return 2

    cases = [CASES / name for name in args.cases] or sorted(CASES.glob("rules_*.txt"))
    cases = [case for case in cases if recorded(case) is not None]
    if not cases:
        print("error: no case with a verdict line")
        return 2

    differ = 0
    with tempfile.TemporaryDirectory(prefix="rules_kit_") as scratch:
        folder = Path(scratch)
        for case in cases:
            found = kit_verdict(write_gds(case, folder), deck, folder)
            written = recorded(case)
            text = " ".join(found) or "clean"
            status = "same" if found == written else "differs"
            print(f"{case.name:32s} kit {text:12s} {status}")
            if found == written:
                continue
            differ += 1
            if args.write:
                lines = [VERDICT + text + LABEL if line.startswith(VERDICT) else line
                         for line in case.read_text().splitlines()]
                case.write_text("\n".join(lines) + "\n")
    return 1 if differ and not args.write else 0


if __name__ == "__main__":
    sys.exit(main())
