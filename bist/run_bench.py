#!/usr/bin/env python3
# ============================================================================
#  run_bench.py  Builds and runs the controller bench in Icarus
# ============================================================================
"""Prints failures, faults_missed and unknown_outputs as 'name = value'
lines, and each missed fault by name. Exits non-zero when the bench cannot
build, crashes, or leaves a result file missing or unreadable.

With --drop-background, the controller is built from a copy of its source
in which that background is replaced by 00, and only the fixed fault list
is run. The misses are printed, and no figure."""

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "bist" / "grolen_bist.sv"
TESTS = {"reset": "reset_test", "clean": "clean_test", "faults": "fault_test",
         "fixed": "fixed_fault_test", "unknown": "unknown_test"}
PARTS = tuple(TESTS)
DROPPABLE = ("55", "33", "0F")
FIXED_CLASSES = ("inversion", "idempotent", "state")
SEED = 20


class BenchError(RuntimeError):
    pass


def read_part(folder, part):
    path = folder / f"{part}.json"
    if not path.is_file():
        raise BenchError(f"{path}: no result, the {part} test did not finish")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def check_tests(results_xml, parts=PARTS):
    """Every cocotb test of parts must have run to its end without an exception."""
    if not results_xml.is_file():
        raise BenchError(f"{results_xml}: cocotb wrote no results")
    cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    names = []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            raise BenchError(f"cocotb test {case.get('name')} stopped with an error (bench.log)")
    if sorted(names) != sorted(TESTS[part] for part in parts):
        raise BenchError(f"cocotb ran {', '.join(names) or 'no test'}, the bench has "
                         f"{', '.join(TESTS[part] for part in parts)}")


def report(folder):
    """Lines to print, figures last, from the result files in folder."""
    parts = {part: read_part(folder, part) for part in PARTS}
    try:
        failures = parts["clean"]["failures"] + parts["reset"]["failures"]
        unknown = parts["reset"]["unknown_outputs"]
        problems = parts["reset"]["problems"] + parts["clean"]["problems"]
        unknown_names = parts["reset"]["unknown"]
        drawn, fixed, reads = parts["faults"], parts["fixed"], parts["unknown"]
        missed = drawn["faults_missed"] + fixed["faults_missed"] + reads["cases_missed"]
        names = drawn["missed"] + fixed["missed"] + reads["missed"]
        reports = reads["reports"]
        counted = [(sum(part["classes"].values()), part["faults"]) for part in (drawn, fixed)]
        counted.append((len(reports), reads["cases"]))
    except (KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"a result file lacks {error}") from None
    if len(names) != missed or len(unknown_names) != unknown or any(a != b for a, b in counted):
        raise BenchError("the counts in the result files do not add up")
    if len(problems) != failures:
        raise BenchError("the failure count does not match the problems listed")

    lines = [f"problem: {problem}" for problem in problems]
    lines += [f"unknown after reset: {name}" for name in unknown_names]
    lines.append("faults drawn: " + ", ".join(f"{name} {count}" for name, count in drawn["classes"].items()))
    lines.append("fixed list: " + ", ".join(f"{name} {count}" for name, count in fixed["classes"].items()))
    lines += [f"unknown read: {report}" for report in reports]
    lines += [f"missed fault: {name}" for name in names]
    lines += [f"failures = {failures}", f"faults_missed = {missed}", f"unknown_outputs = {unknown}"]
    return lines


def reduced_source(drop, folder):
    """A copy of the controller with background drop replaced by 00."""
    if drop not in DROPPABLE:
        raise BenchError(f"background {drop!r} is not one of {', '.join(DROPPABLE)}")
    text = SOURCE.read_text()
    pattern = re.compile(rf"(background_word\s*=\s*8'h){drop};", re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"{SOURCE}: background {drop} is not assigned exactly once")
    copy = folder / f"grolen_bist_without_{drop}.sv"
    copy.write_text(pattern.sub(r"\g<1>00;", text))
    return copy


def run(folder, drop=None, classes=None):
    """Builds and runs the bench in folder; with drop, the fixed list alone."""
    if drop is None and classes:
        raise BenchError("a shortened fixed list is only run with a dropped background")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for part in PARTS:
        (folder / f"{part}.json").unlink(missing_ok=True)
    (folder / "results.xml").unlink(missing_ok=True)
    parts = PARTS if drop is None else ("fixed",)
    source = SOURCE if drop is None else reduced_source(drop, folder)

    # The class list is always set, so that one left in the environment
    # cannot shorten a sign-off run.
    environment = {"GROLEN_BIST_RESULTS": str(folder),
                   "GROLEN_BIST_FIXED_CLASSES": ",".join(classes or FIXED_CLASSES)}
    for path in (str(ROOT), str(ROOT / "bist")):
        if path not in sys.path:
            sys.path.insert(0, path)

    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="grolen_bist",
                 build_dir=folder / "sim", always=True, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log")
    results_xml = runner.test(test_module="bench_grolen_bist", hdl_toplevel="grolen_bist",
                              build_dir=folder / "sim", test_dir=folder,
                              testcase=[TESTS[part] for part in parts],
                              results_xml=str(folder / "results.xml"), seed=SEED,
                              extra_env=environment, log_file=folder / "bench.log")
    check_tests(Path(results_xml), parts)
    return folder


def fixed_misses(folder):
    """Fixed-list faults and the names of those missed, from fixed.json."""
    fixed = read_part(Path(folder), "fixed")
    try:
        faults, missed = fixed["faults"], fixed["missed"]
    except (KeyError, TypeError) as error:
        raise BenchError(f"the fixed result lacks {error}") from None
    if len(missed) != fixed.get("faults_missed"):
        raise BenchError("the counts in the fixed result do not add up")
    return faults, missed


def main():
    parser = argparse.ArgumentParser(description="Runs the controller bench in Icarus.")
    parser.add_argument("--drop-background", choices=DROPPABLE, metavar="HEX",
                        help="replace this background by 00 in a copy and run the fixed list only")
    parser.add_argument("--fixed-classes", metavar="LIST",
                        help="comma-separated fixed-list classes (inversion, idempotent, state)")
    arguments = parser.parse_args()
    if arguments.fixed_classes and not arguments.drop_background:
        parser.error("--fixed-classes needs --drop-background")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist" / "bench"))
    classes = arguments.fixed_classes.split(",") if arguments.fixed_classes else None
    folder = run(folder, arguments.drop_background, classes)

    if arguments.drop_background:
        faults, missed = fixed_misses(folder)
        for name in missed:
            print(f"missed without {arguments.drop_background}: {name}")
        print(f"fixed list without {arguments.drop_background}: {len(missed)} of {faults} missed")
        return
    for line in report(folder):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ElementTree.ParseError) as error:
        print(f"bist bench: {error}", file=sys.stderr)
        sys.exit(1)
