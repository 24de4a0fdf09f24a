import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import LogicBenchError, parse_junit, parse_results, read_results, tally

ROOT = Path(__file__).resolve().parent.parent
CASES = ("first", "second", "third")


def lines(rows):
    return "".join("\t".join(row) + "\n" for row in rows)


def junit(outcomes, failure_type="AssertionError"):
    cases = []
    for name, passed in outcomes:
        failure = "" if passed else f'<failure message="x" type="{failure_type}">x</failure>'
        cases.append(f'<testcase classname="logic_cases" name="{name}">{failure}</testcase>')
    return f'<testsuites><testsuite name="logic_cases">{"".join(cases)}</testsuite></testsuites>'


def write(tmp_path, rows, outcomes):
    results = tmp_path / "cases.txt"
    xml = tmp_path / "results.xml"
    results.write_text(lines(rows))
    xml.write_text(junit(outcomes))
    return results, xml


def failures(results):
    return sum(not passed for passed, _, _ in results.values())


def test_passes_and_failures_are_counted(tmp_path):
    rows = [("first", "PASS", "lock_time_us", "0.93"),
            ("second", "FAIL", "lock_time_us", "2.41"),
            ("third", "FAIL", "pslverr_missing", "3")]
    outcomes = [("first", True), ("second", False), ("third", False)]
    results = read_results(*write(tmp_path, rows, outcomes), CASES)
    assert failures(results) == 2
    assert results["second"] == (False, "lock_time_us", "2.41")


def test_order_of_lines_does_not_matter(tmp_path):
    rows = [("third", "PASS", "count", "0"), ("second", "PASS", "count", "0"),
            ("first", "FAIL", "count", "1")]
    outcomes = [("first", False), ("second", True), ("third", True)]
    results = read_results(*write(tmp_path, rows, outcomes), CASES)
    assert failures(results) == 1
    assert not results["first"][0]


def test_missing_results_file_fails(tmp_path):
    results, xml = write(tmp_path, [(name, "PASS", "count", "0") for name in CASES],
                         [(name, True) for name in CASES])
    results.unlink()
    with pytest.raises(LogicBenchError, match="not written"):
        read_results(results, xml, CASES)


def test_missing_junit_file_fails(tmp_path):
    results, xml = write(tmp_path, [(name, "PASS", "count", "0") for name in CASES],
                         [(name, True) for name in CASES])
    xml.unlink()
    with pytest.raises(LogicBenchError, match="not written"):
        read_results(results, xml, CASES)


def test_case_without_result_fails():
    with pytest.raises(LogicBenchError, match="without a result"):
        parse_results(lines([("first", "PASS", "count", "0")]), CASES)


def test_empty_results_fail():
    with pytest.raises(LogicBenchError, match="without a result"):
        parse_results("", CASES)


@pytest.mark.parametrize("row", [
    ("first", "PASSED", "count", "0"),
    ("first", "PASS", "count"),
    ("first", "PASS", "count", "zero"),
    ("first", "PASS", "", "0"),
    ("fourth", "PASS", "count", "0"),
])
def test_garbled_line_fails(row):
    rows = [row] + [(name, "PASS", "count", "0") for name in CASES[1:]]
    with pytest.raises(LogicBenchError):
        parse_results(lines(rows), CASES)


def test_duplicate_case_fails():
    rows = [(name, "PASS", "count", "0") for name in CASES] + [("first", "FAIL", "count", "1")]
    with pytest.raises(LogicBenchError, match="twice"):
        parse_results(lines(rows), CASES)


def test_garbled_junit_fails():
    with pytest.raises(LogicBenchError, match="xml"):
        parse_junit("<testsuites><testsuite>", CASES)


def test_case_not_run_fails():
    with pytest.raises(LogicBenchError, match="not run"):
        parse_junit(junit([("first", True), ("second", True)]), CASES)


def test_simulator_failure_fails():
    text = junit([("first", True), ("second", False), ("third", True)], failure_type="SimFailure")
    with pytest.raises(LogicBenchError, match="simulator"):
        parse_junit(text, CASES)


def test_result_line_against_cocotb_disagreement_fails(tmp_path):
    rows = [(name, "PASS", "count", "0") for name in CASES]
    outcomes = [("first", True), ("second", False), ("third", True)]
    with pytest.raises(LogicBenchError, match="disagree"):
        read_results(*write(tmp_path, rows, outcomes), CASES)


def test_bench_without_icarus_exits_nonzero(tmp_path):
    env = dict(os.environ, PATH=str(Path(sys.executable).parent), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_listed_miss_is_kept_out_of_the_failure_count():
    results = {"alpha": (False, "x", 1), "beta": (False, "y", 2), "gamma": (True, "z", 3)}
    assert tally(results, {"beta": "reason"}) == (1, 1)
    assert tally(results, {"alpha": "reason"}) == (1, 1)
    assert tally(results, {}) == (2, 0)


def test_listed_miss_that_passes_counts_nothing():
    results = {"alpha": (True, "x", 1), "beta": (False, "y", 2)}
    assert tally(results, {"alpha": "reason"}) == (1, 0)


def test_listed_miss_that_is_no_case_fails():
    with pytest.raises(LogicBenchError):
        tally({"alpha": (True, "x", 1)}, {"omega": "reason"})
