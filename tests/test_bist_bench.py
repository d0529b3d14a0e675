# ============================================================================
#  test_bist_bench.py  Tests of the controller bench and flow readers
# ============================================================================

import importlib.util
import json
import shutil
import subprocess
import sys
from itertools import permutations
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bist_run"
BENCH_PARTS = ("reset", "clean", "faults", "fixed", "unknown")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bist" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_bench = load("run_bench")
flow_figures = load("flow_figures")


def figures(lines):
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = int(value)
    return found


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, part, change):
    path = folder / f"{part}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# ----------------------------------------------------------------------------
#  Bench results
# ----------------------------------------------------------------------------

def test_figures_add_reset_and_clean_failures(case):
    lines = run_bench.report(case)
    assert figures(lines) == {"failures": 3, "faults_missed": 7, "unknown_outputs": 2}
    assert "missed fault: state_1_to_0 w02.6>w02.2" in lines
    assert "missed fault: state_0_to_0 w13.1>w13.0" in lines
    assert "missed fault: unknown_q XXXXXXXX on every read" in lines
    assert "faults drawn: stuck_at 2, state 3" in lines
    assert "fixed list: idempotent 4, state 2" in lines
    assert sum(line.startswith("unknown read: ") for line in lines) == 5
    assert lines[-3:] == ["failures = 3", "faults_missed = 7", "unknown_outputs = 2"]


def test_figures_follow_each_count(case):
    edit(case, "faults", lambda data: data.update(faults_missed=0, missed=[]))
    edit(case, "reset", lambda data: data.update(unknown_outputs=0, unknown=[]))
    assert figures(run_bench.report(case)) == {"failures": 3, "faults_missed": 6, "unknown_outputs": 0}
    edit(case, "unknown", lambda data: data.update(cases_missed=0, missed=[]))
    assert figures(run_bench.report(case))["faults_missed"] == 2
    edit(case, "fixed", lambda data: data.update(faults_missed=0, missed=[]))
    assert figures(run_bench.report(case))["faults_missed"] == 0


@pytest.mark.parametrize("part", BENCH_PARTS)
def test_missing_result_fails(case, part):
    (case / f"{part}.json").unlink()
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


def test_garbled_result_fails(case):
    (case / "faults.json").write_text('{"faults": 5, "faults_missed": ')
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


@pytest.mark.parametrize("part, key", [("faults", "missed"), ("reset", "unknown_outputs"),
                                       ("clean", "problems"), ("fixed", "classes"),
                                       ("unknown", "cases_missed"), ("unknown", "reports")])
def test_result_without_a_field_fails(case, part, key):
    edit(case, part, lambda data: data.pop(key))
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


@pytest.mark.parametrize("part, change", [("faults", {"faults_missed": 0}),
                                          ("fixed", {"faults_missed": 1}),
                                          ("fixed", {"faults": 7}),
                                          ("unknown", {"cases_missed": 3}),
                                          ("unknown", {"cases": 4})])
def test_counts_that_disagree_with_their_lists_fail(case, part, change):
    edit(case, part, lambda data: data.update(change))
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


def test_results_of_every_test_pass(case):
    run_bench.check_tests(case / "results.xml")


def test_a_test_that_stopped_with_an_error_fails(case):
    path = case / "results.xml"
    path.write_text(path.read_text().replace(
        'name="clean_test" time="0.193" />',
        'name="clean_test" time="0.193"><failure message="Test failed with RANDOM_SEED=20" /></testcase>'))
    with pytest.raises(run_bench.BenchError):
        run_bench.check_tests(path)


def test_missing_or_short_results_fail(case):
    with pytest.raises(run_bench.BenchError):
        run_bench.check_tests(case / "absent.xml")
    path = case / "results.xml"
    path.write_text(path.read_text().replace(
        '<testcase classname="bench_grolen_bist" name="fault_test" time="6.387" />', ""))
    with pytest.raises(run_bench.BenchError):
        run_bench.check_tests(path)


def test_results_of_the_fixed_list_alone(case):
    path = case / "results.xml"
    with pytest.raises(run_bench.BenchError):
        run_bench.check_tests(path, ("fixed",))
    text = path.read_text()
    for name in ("reset_test", "clean_test", "fault_test", "unknown_test"):
        start = text.index(f'<testcase classname="bench_grolen_bist" name="{name}"')
        text = text[:start] + text[text.index("/>", start) + 2:]
    path.write_text(text)
    run_bench.check_tests(path, ("fixed",))
    with pytest.raises(run_bench.BenchError):
        run_bench.check_tests(path)


def test_fixed_misses_read_and_checked(case):
    assert run_bench.fixed_misses(case) == (6, ["idempotent_up_to_1 w13.0>w13.1", "state_0_to_0 w13.1>w13.0"])
    edit(case, "fixed", lambda data: data.update(faults_missed=3))
    with pytest.raises(run_bench.BenchError):
        run_bench.fixed_misses(case)


# ----------------------------------------------------------------------------
#  Reduced background list
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["55", "33", "0F"])
def test_reduced_copy_changes_one_background(tmp_path, drop):
    copy = run_bench.reduced_source(drop, tmp_path)
    before = run_bench.SOURCE.read_text().splitlines()
    after = copy.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    old, new = changed[0]
    assert f"8'h{drop};" in old and new == old.replace(f"8'h{drop};", "8'h00;")


def test_a_shortened_list_needs_a_dropped_background(tmp_path):
    with pytest.raises(run_bench.BenchError):
        run_bench.run(tmp_path, None, ["state"])


def test_reduced_copy_refuses_other_backgrounds(tmp_path, monkeypatch):
    for drop in ("00", "AA", "0f5"):
        with pytest.raises(run_bench.BenchError):
            run_bench.reduced_source(drop, tmp_path)
    source = tmp_path / "grolen_bist.sv"
    source.write_text(run_bench.SOURCE.read_text().replace("8'h33;", "8'h3C;"))
    monkeypatch.setattr(run_bench, "SOURCE", source)
    with pytest.raises(run_bench.BenchError):
        run_bench.reduced_source("33", tmp_path)


# Each background is the only one that sets a pair of bits whose indices
# differ in one index bit (55 bit 0, 33 bit 1, 0F bit 2) to opposite values.
# Without it, only the state faults that need opposite values escape. The
# state class alone is run, because the whole fixed list takes about 80 s a
# run.
@pytest.mark.parametrize("drop, index_bit", [("55", 1), ("33", 2), ("0F", 4)])
def test_each_background_is_needed(tmp_path, drop, index_bit):
    folder = run_bench.run(tmp_path / "run", drop, ["state"])
    faults, missed = run_bench.fixed_misses(folder)
    expected = {f"state_{state}_to_{state} w13.{aggressor}>w13.{victim}"
                for aggressor, victim in permutations(range(8), 2) if aggressor ^ victim == index_bit
                for state in (0, 1)}
    assert faults == 224
    assert len(expected) == 16 and set(missed) == expected


# ----------------------------------------------------------------------------
#  Flow figures
# ----------------------------------------------------------------------------

@pytest.fixture
def flow(tmp_path):
    folder = tmp_path / "flow"
    route = folder / flow_figures.ROUTE_METRICS
    route.parent.mkdir(parents=True)
    shutil.copy(CASE / "flow_route.json", route)
    for corner in ("slow", "fast"):
        shutil.copy(CASE / f"flow_timing_{corner}.log", folder / f"timing_{corner}.log")
    return folder


def test_flow_figures_take_the_worst_corner(flow):
    lines = flow_figures.report(flow)
    assert figures(lines[-3:-2]) == {"route_violations": 0}
    assert lines[-2:] == ["setup_slack_ns = 3.3316", "hold_slack_ns = 0.1756"]
    assert lines[0] == "slow corner, 1.08 V and 125 C: setup slack 3.3316 ns, hold slack 0.4152 ns"
    assert lines[1] == "fast corner, 1.32 V and -40 C: setup slack 4.3214 ns, hold slack 0.1756 ns"


def test_flow_figures_with_the_corners_swapped(flow):
    slow, fast = (flow / "timing_slow.log").read_text(), (flow / "timing_fast.log").read_text()
    (flow / "timing_slow.log").write_text(fast)
    (flow / "timing_fast.log").write_text(slow)
    lines = flow_figures.report(flow)
    assert lines[-2:] == ["setup_slack_ns = 3.3316", "hold_slack_ns = 0.1756"]
    assert lines[0].endswith("setup slack 4.3214 ns, hold slack 0.1756 ns")


def test_flow_figures_keep_a_negative_slack(flow):
    path = flow / "timing_fast.log"
    path.write_text(path.read_text().replace("worst slack max 4.3214", "worst slack max -0.0125"))
    assert flow_figures.report(flow)[-2] == "setup_slack_ns = -0.0125"


def test_flow_figures_count_antenna_violations(flow):
    route = flow / flow_figures.ROUTE_METRICS
    metrics = json.loads(route.read_text())
    metrics.update({"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 3})
    route.write_text(json.dumps(metrics))
    assert "route_violations = 5" in flow_figures.report(flow)


@pytest.mark.parametrize("change", [
    lambda flow: (flow / "timing_slow.log").unlink(),
    lambda flow: (flow / "timing_fast.log").write_text("Error: could not read 6_final.odb\n"),
    lambda flow: (flow / "timing_fast.log").write_text(
        (flow / "timing_fast.log").read_text().replace("worst slack min 0.1756\n", "")),
    lambda flow: (flow / "timing_slow.log").write_text(
        (flow / "timing_slow.log").read_text() + "worst slack max 2.0000\n"),
    lambda flow: (flow / flow_figures.ROUTE_METRICS).unlink(),
    lambda flow: (flow / flow_figures.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": 0}'),
    lambda flow: (flow / flow_figures.ROUTE_METRICS).write_text('{"detailedroute__route__drc'),
], ids=["no slow log", "no slack", "no hold", "two setup", "no route", "no antenna", "garbled route"])
def test_flow_figures_fail_on_a_missing_report(flow, change):
    change(flow)
    with pytest.raises(flow_figures.FlowError):
        flow_figures.report(flow)
    run = subprocess.run([sys.executable, str(ROOT / "bist" / "flow_figures.py"), str(flow)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and " = " not in run.stdout
