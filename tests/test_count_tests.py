# Test count tests

import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
COUNTER = REPOSITORY / "tests" / "count_tests.py"
CASES = REPOSITORY / "tests" / "cases" / "count_tests"


def progress(message):
    print(f"test_count_tests: {message}", flush=True)


def count(tcl, python):
    result = subprocess.run([sys.executable, str(COUNTER), str(CASES / tcl), str(CASES / python)],
                            capture_output=True, text=True, timeout=60)
    progress(f"{tcl} and {python}: exit {result.returncode}, {result.stdout.strip()}")
    return result.returncode, result.stdout.strip()


def test_counts_both_suites():
    status, line = count("tcl_with_miss.out", "pytest_passing.xml")
    assert status == 0
    assert line == ("tests: 5 Tcl tests (4 passed, 1 failed, 1 listed misses among them, 0 skipped) and 7 Python "
                    "tests (7 passed, 0 failed, 0 listed misses, 0 errors, 0 skipped)")


def test_counts_python_listed_miss():
    status, line = count("tcl_with_miss.out", "pytest_with_miss.xml")
    assert status == 0
    assert line.endswith("and 7 Python tests (6 passed, 0 failed, 1 listed misses, 0 errors, 0 skipped)")


def test_unlisted_xfail_fails():
    status, line = count("tcl_with_miss.out", "pytest_with_unlisted_xfail.xml")
    assert status == 1
    assert line.endswith("and 7 Python tests (6 passed, 0 failed, 0 listed misses, 0 errors, 1 skipped)")


def test_plain_skip_fails():
    status, line = count("tcl_with_miss.out", "pytest_with_skip.xml")
    assert status == 1
    assert line.endswith("and 7 Python tests (6 passed, 0 failed, 0 listed misses, 0 errors, 1 skipped)")


@pytest.mark.parametrize("tcl, python", [
    ("tcl_unlisted_failure.out", "pytest_passing.xml"),
    ("tcl_with_miss.out", "pytest_failure.xml"),
])
def test_failure_fails(tcl, python):
    status, line = count(tcl, python)
    assert status == 1 and line.startswith("tests: ")


@pytest.mark.parametrize("tcl, python, message", [
    ("tcl_empty.out", "pytest_passing.xml", "tcl_empty.out is empty"),
    ("tcl_cut_short.out", "pytest_passing.xml", "is not the Tcl runner's closing line: 'tcltest: running c.test'"),
    ("no_such.out", "pytest_passing.xml", "No such file or directory"),
    ("tcl_with_miss.out", "pytest_cut_short.xml", "no element found"),
    ("tcl_with_miss.out", "pytest_no_suite.xml", "holds no test suite"),
    ("tcl_with_miss.out", "no_such.xml", "No such file or directory"),
])
def test_missing_or_garbled_input_fails(tcl, python, message):
    status, line = count(tcl, python)
    assert status == 1
    assert line.startswith("tests: FAIL") and message in line
