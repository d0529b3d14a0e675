# ============================================================================
#  test_bist_bench.py  Tests of the controller bench's result reader
# ============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bist_run"

spec = importlib.util.spec_from_file_location("run_bench", ROOT / "bist" / "run_bench.py")
run_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bench)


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


def test_figures_add_reset_and_clean_failures(case):
    lines = run_bench.report(case)
    assert figures(lines) == {"failures": 3, "faults_missed": 1, "unknown_outputs": 2}
    assert "missed fault: state_1_to_0 w02.6>w02.2" in lines
    assert "faults drawn: stuck_at 2, state 3" in lines
    assert lines[-3:] == ["failures = 3", "faults_missed = 1", "unknown_outputs = 2"]


def test_figures_follow_each_count(case):
    edit(case, "faults", lambda data: data.update(faults_missed=0, missed=[]))
    edit(case, "reset", lambda data: data.update(unknown_outputs=0, unknown=[]))
    assert figures(run_bench.report(case)) == {"failures": 3, "faults_missed": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("part", ["reset", "clean", "faults"])
def test_missing_result_fails(case, part):
    (case / f"{part}.json").unlink()
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


def test_garbled_result_fails(case):
    (case / "faults.json").write_text('{"faults": 5, "faults_missed": ')
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


@pytest.mark.parametrize("part, key", [("faults", "missed"), ("reset", "unknown_outputs"),
                                       ("clean", "problems")])
def test_result_without_a_field_fails(case, part, key):
    edit(case, part, lambda data: data.pop(key))
    with pytest.raises(run_bench.BenchError):
        run_bench.report(case)


def test_counts_that_disagree_with_their_lists_fail(case):
    edit(case, "faults", lambda data: data.update(faults_missed=0))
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
