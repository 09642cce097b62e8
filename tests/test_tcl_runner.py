# Tcl test runner tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
RUNNER = REPOSITORY / "tests" / "all.tcl"
CASES = REPOSITORY / "tests" / "cases"
OUTPUT = REPOSITORY / "build" / "tests" / "tcl_runner"


def progress(message):
    print(f"test_tcl_runner: {message}", flush=True)


def run_runner(folder):
    # Run the runner on one folder and keep its own lines
    result = subprocess.run(["tclsh", str(RUNNER), str(folder)], capture_output=True, text=True, timeout=600)
    lines = [line for line in result.stdout.splitlines() if line.startswith("tcltest: ")]
    progress(f"{Path(folder).name}: exit {result.returncode}, {lines[-1] if lines else 'no closing line'}")
    return result.returncode, lines, result.stdout + result.stderr


def make_environment():
    # Keep the caller's make out of a nested make
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def test_passing_files_pass():
    progress("two passing files")
    status, lines, output = run_runner(CASES / "runner_passing")
    assert status == 0, output
    assert "tcltest: PASS first.test ran 2 tests, 2 passed, 0 failed, 0 skipped" in lines, output
    assert "tcltest: PASS second.test ran 1 test, 1 passed, 0 failed, 0 skipped" in lines, output
    assert lines[-1] == "tcltest: 2 files, 3 tests counted, 3 passed, 0 failed, 0 skipped, 0 listed misses", output


def test_top_level_error_fails():
    progress("a file that errors at its top level, beside a passing one")
    status, lines, output = run_runner(CASES / "runner_top_error")
    assert status == 1, output
    assert ('tcltest: FAIL broken.test stopped with an error after 0 tests started: '
            'invalid command name "no_such_command_of_the_case"') in lines, output
    assert "tcltest: PASS good.test ran 1 test, 1 passed, 0 failed, 0 skipped" in lines, output
    assert lines[-1].endswith("; failing files: broken.test"), output


# Each case folder holds one failing file and the runner's line for it
FAILING_FILES = {
    "runner_late_error": ("late_error.test", "stopped with an error after 1 test started: "
                          "case stops after its first test"),
    "runner_failing_test": ("failing.test", "ran 2 tests, 1 passed, 1 failed, 0 skipped, unlisted: failing-two"),
    "runner_stale_miss": ("second.test", "ran 1 test, 1 passed, 0 failed, 0 skipped, "
                          "listed as misses but not failing: second-one"),
    "runner_listed_error": ("erring.test", "ran 2 tests, 1 passed, 1 failed, 0 skipped, erring-two failed by an "
                            "error, not by its result: can't read \"one\": no such variable"),
    "runner_early_exit": ("early_exit.test", "printed no test count, so it stopped after 1 test started"),
    "runner_no_test": ("no_test.test", "ran no test"),
    "runner_skipped_test": ("skipped.test", "ran 2 tests, 1 passed, 0 failed, 1 skipped"),
}


@pytest.mark.parametrize("case", sorted(FAILING_FILES))
def test_failing_file_fails(case):
    name, verdict = FAILING_FILES[case]
    progress(f"{case}: {name} must fail")
    status, lines, output = run_runner(CASES / case)
    assert status == 1, output
    assert f"tcltest: FAIL {name} {verdict}" in lines, output
    assert lines[-1].endswith(f"; failing files: {name}"), output


def test_counts_of_a_failing_test():
    progress("the closing line counts a failed test")
    status, lines, output = run_runner(CASES / "runner_failing_test")
    assert status == 1, output
    assert lines[-1] == ("tcltest: 1 file, 2 tests counted, 1 passed, 1 failed, 0 skipped, 0 listed misses; "
                         "failing files: failing.test"), output


def test_listed_miss_passes_and_is_printed():
    progress("a failing test listed in the folder's misses file")
    status, lines, output = run_runner(CASES / "runner_listed_miss")
    assert status == 0, output
    assert "tcltest: MISS failing.test failing-two: The case fails on purpose, to show a listed miss." in lines, output
    assert ("tcltest: PASS failing.test ran 2 tests, 1 passed, 1 failed, 0 skipped, "
            "each failure a listed miss") in lines, output
    assert lines[-1] == "tcltest: 1 file, 2 tests counted, 1 passed, 1 failed, 0 skipped, 1 listed miss", output


def test_listed_tests_failing_other_ways_fail():
    progress("listed tests that fail other ways than by their result")
    status, lines, output = run_runner(CASES / "runner_listed_other_ways")
    assert status == 1, output
    assert "tcltest: MISS" not in output, output
    assert lines[1] == ("tcltest: FAIL other_ways.test ran 7 tests, 0 passed, 7 failed, 0 skipped, "
                        "ways-setup failed in its setup, not by its result: the setup of the case fails; "
                        "ways-cleanup failed in its cleanup, not by its result: the cleanup of the case fails; "
                        "ways-code failed by return code 3, not by its result; "
                        "ways-output failed by its output, not by its result; "
                        "ways-output-and-result failed by its output, as well as by its result; "
                        "ways-error-output failed by its error output, not by its result; "
                        "ways-normal-return failed by return code 0, not by its result"), output
    assert lines[-1] == ("tcltest: 1 file, 7 tests counted, 0 passed, 7 failed, 0 skipped, 0 listed misses; "
                         "failing files: other_ways.test"), output


@pytest.mark.parametrize("case, message", [
    ("runner_garbled_misses", "tcltest: FAIL misses line 2 is not a file, a test, how it fails and a reason: "
                              "'failing.test failing-two'"),
    ("runner_misses_other_how", "tcltest: FAIL misses line 2 is not a file, a test, how it fails and a reason, "
                                "as how it fails must be result, not 'error': "
                                "'failing.test failing-two error The case gives a way of failing the runner refuses.'"),
    ("runner_misses_without_how", "tcltest: FAIL misses line 2 is not a file, a test, how it fails and a reason, "
                                  "as how it fails must be result, not 'The': "
                                  "'failing.test failing-two The case fails on purpose, to show a listed miss.'"),
    ("runner_miss_of_absent_file", "tcltest: FAIL misses lists absent.test, which is not a test file of "
                                   + str(CASES / "runner_miss_of_absent_file")),
])
def test_bad_misses_file_fails(case, message):
    progress(f"{case}: the misses file can't be used")
    status, lines, output = run_runner(CASES / case)
    assert status == 1, output
    assert lines == [message], output


@pytest.mark.parametrize("case", ["empty", "missing"])
def test_folder_without_tests_fails(case):
    progress(f"a test folder that is {case}")
    folder = OUTPUT / case
    shutil.rmtree(folder, ignore_errors=True)
    if case == "empty":
        folder.mkdir(parents=True)
    status, lines, output = run_runner(folder)
    assert status == 1, output
    expected = f"tcltest: FAIL no *.test file in {folder}" if case == "empty" else f"tcltest: FAIL no test folder {folder}"
    assert lines == [expected], output


def run_planted(name, patch):
    # Run make test-tcl on a copy of the project with one planted bug
    copy = OUTPUT / name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)

    # Copy what make test-tcl reads
    shutil.copy(REPOSITORY / "Makefile", copy)
    for folder in ("design", "benches", "compass", "bin", "signoff"):
        shutil.copytree(REPOSITORY / folder, copy / folder)
    (copy / "tests").mkdir()
    for path in (REPOSITORY / "tests").iterdir():
        if path.suffix in (".test", ".tcl") or path.name == "misses":
            shutil.copy(path, copy / "tests")
    shutil.copytree(CASES, copy / "tests" / "cases")

    # Plant the bug
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(REPOSITORY / "tests" / "faults" / patch)],
                   check=True, capture_output=True)

    progress(f"{name}: make test-tcl on the copy")
    result = subprocess.run(["make", "-C", str(copy), "test-tcl"], capture_output=True, text=True, timeout=900,
                            env=make_environment())
    output = result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("tcltest: ")]
    progress(f"{name}: exit {result.returncode}, {lines[-1] if lines else 'no closing line'}")
    return result.returncode, lines, output


def test_planted_bench_bug_fails_make_test_tcl():
    progress("make test-tcl on a copy whose pair_op bench lost its runner")
    status, lines, output = run_planted("planted_bug", "pair_op_without_runner.patch")
    assert status != 0, output
    assert any(re.fullmatch(r"tcltest: FAIL pair\.test ran \d+ tests, \d+ passed, [1-9]\d* failed, 0 skipped, "
                            r"unlisted: .+", line)
               for line in lines), output
    assert "invalid command name \"::drive_compass::ngspice::run\"" in output, output
    assert lines[-1].endswith("; failing files: pair.test"), output


def test_planted_error_in_listed_miss_fails_make_test_tcl():
    progress("make test-tcl on a copy whose equation 37 lost its omega")
    status, lines, output = run_planted("planted_eq37_omega", "eq37_omega_removed.patch")
    assert status != 0, output
    assert any(re.fullmatch(r"tcltest: FAIL hbt_model\.test ran \d+ tests, \d+ passed, [1-9]\d* failed, 0 skipped, "
                            r"hbt-model-eq37 failed by an error, not by its result: "
                            r"can't read \"omega\": no such variable", line)
               for line in lines), output
    assert not any(line.startswith("tcltest: MISS hbt_model.test hbt-model-eq37:") for line in lines), output
    assert lines[-1].endswith("; failing files: hbt_model.test"), output
