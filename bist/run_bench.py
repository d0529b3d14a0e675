#!/usr/bin/env python3
# ============================================================================
#  run_bench.py  Builds and runs the controller bench in Icarus
# ============================================================================
"""Prints failures, faults_missed and unknown_outputs as 'name = value'
lines, and each missed fault by name. Exits non-zero when the bench cannot
build, crashes, or leaves a result file missing or unreadable."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("reset", "clean", "faults")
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


def check_tests(results_xml):
    """Every cocotb test must have run to its end without an exception."""
    if not results_xml.is_file():
        raise BenchError(f"{results_xml}: cocotb wrote no results")
    cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    names = []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            raise BenchError(f"cocotb test {case.get('name')} stopped with an error (bench.log)")
    if len(names) != len(PARTS):
        raise BenchError(f"cocotb ran {len(names)} tests, the bench has {len(PARTS)}")


def report(folder):
    """Lines to print, figures last, from the result files in folder."""
    parts = {part: read_part(folder, part) for part in PARTS}
    try:
        failures = parts["clean"]["failures"] + parts["reset"]["failures"]
        unknown = parts["reset"]["unknown_outputs"]
        faults = parts["faults"]
        missed, names, classes = faults["faults_missed"], faults["missed"], faults["classes"]
        problems = parts["reset"]["problems"] + parts["clean"]["problems"]
        unknown_names = parts["reset"]["unknown"]
        drawn = faults["faults"]
    except (KeyError, TypeError) as error:
        raise BenchError(f"a result file lacks {error}") from None
    if len(names) != missed or len(unknown_names) != unknown or sum(classes.values()) != drawn:
        raise BenchError("the counts in the result files do not add up")
    if len(problems) != failures:
        raise BenchError("the failure count does not match the problems listed")

    lines = [f"problem: {problem}" for problem in problems]
    lines += [f"unknown after reset: {name}" for name in unknown_names]
    lines.append("faults drawn: " + ", ".join(f"{name} {count}" for name, count in classes.items()))
    lines += [f"missed fault: {name}" for name in names]
    lines += [f"failures = {failures}", f"faults_missed = {missed}", f"unknown_outputs = {unknown}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for part in PARTS:
        (folder / f"{part}.json").unlink(missing_ok=True)
    os.environ["GROLEN_BIST_RESULTS"] = str(folder)
    sys.path[:0] = [str(ROOT), str(ROOT / "bist")]

    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "bist" / "grolen_bist.sv"], hdl_toplevel="grolen_bist",
                 build_dir=folder / "sim", always=True, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log")
    results_xml = runner.test(test_module="bench_grolen_bist", hdl_toplevel="grolen_bist",
                              build_dir=folder / "sim", test_dir=folder,
                              results_xml=str(folder / "results.xml"), seed=SEED,
                              log_file=folder / "bench.log")
    check_tests(Path(results_xml))
    for line in report(folder):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ElementTree.ParseError) as error:
        print(f"bist bench: {error}", file=sys.stderr)
        sys.exit(1)
