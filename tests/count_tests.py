# Test counts of a make test run

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TCL_CLOSING = re.compile(r"^tcltest: (\d+) files?, (\d+) tests? counted, (\d+) passed, (\d+) failed, "
                         r"(\d+) skipped, (\d+) listed miss(?:es)?$")


def tcl_counts(path):
    # Take the runner's closing line, the last of its log
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    match = TCL_CLOSING.match(lines[-1])
    if not match:
        raise ValueError(f"the last line of {path} is not the Tcl runner's closing line: '{lines[-1]}'")
    files, total, passed, failed, skipped, misses = (int(value) for value in match.groups())
    return dict(total=total, passed=passed, failed=failed, skipped=skipped, misses=misses)


def python_counts(path):
    # Sum the test suites of pytest's JUnit report
    # A listed miss is a strict xfail that tests/listed_misses.py set from
    # tests/python_misses, and JUnit books it as skipped. An xfail marked
    # any other way stays a skip, which fails the run.
    suites = ElementTree.parse(path).getroot().iter("testsuite")
    counts = dict(total=0, failed=0, errors=0, skipped=0, misses=0)
    found = False
    for suite in suites:
        found = True
        counts["total"] += int(suite.get("tests"))
        counts["failed"] += int(suite.get("failures"))
        counts["errors"] += int(suite.get("errors"))
        counts["skipped"] += int(suite.get("skipped"))
        counts["misses"] += sum(1 for skipped in suite.iter("skipped") if skipped.get("type") == "pytest.xfail"
                                and skipped.get("message", "").startswith("listed miss: "))
    if not found:
        raise ValueError(f"{path} holds no test suite")
    counts["skipped"] -= counts["misses"]
    counts["passed"] = counts["total"] - counts["failed"] - counts["errors"] - counts["skipped"] - counts["misses"]
    return counts


def main(arguments):
    if len(arguments) != 2:
        print("usage: count_tests.py TCL_LOG PYTEST_XML", file=sys.stderr)
        return 2
    try:
        tcl = tcl_counts(arguments[0])
        python = python_counts(arguments[1])
    except (OSError, ValueError, TypeError, ElementTree.ParseError) as error:
        print(f"tests: FAIL {error}")
        return 1
    print(f"tests: {tcl['total']} Tcl tests ({tcl['passed']} passed, {tcl['failed']} failed, "
          f"{tcl['misses']} listed misses among them, {tcl['skipped']} skipped) and {python['total']} Python tests "
          f"({python['passed']} passed, {python['failed']} failed, {python['misses']} listed misses, "
          f"{python['errors']} errors, {python['skipped']} skipped)")
    bad = tcl["failed"] > tcl["misses"] or tcl["skipped"] or python["failed"] or python["errors"] or python["skipped"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
