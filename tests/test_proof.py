# Tests of the proof against ngspice data

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "proof"
RUN = CASES / "typ_1mA"

# Load verify/proof.py, which is a script and not a package
specification = importlib.util.spec_from_file_location("proof", REPOSITORY / "verify" / "proof.py")
proof = importlib.util.module_from_spec(specification)
sys.modules["proof"] = proof
specification.loader.exec_module(proof)


def progress(message):
    print(f"test_proof: {message}", flush=True)


def network_of(s):
    s = np.asarray(s, dtype=complex).reshape(1, 2, 2)
    return skrf.Network(frequency=skrf.Frequency(1, 1, 1, unit="GHz"), s=s, z0=50.0)


def point_with_errors(msg_error_db, gain_error_db, frequency_hz=1_000_000_000):
    # Build one point whose tool figures sit the given errors above 20 dB
    tool = proof.Prediction("MSG", 20.0 + gain_error_db, 20.0 + msg_error_db, 0.2)
    return proof.Point(corner="typ", temperature_c=27, configuration="cb", current_ma=1.0, frequency_hz=frequency_hz, tool=tool,
                       data_msg_db=20.0, data_gain_db=20.0, data_figure="MSG", data_k=0.2, isothermal_error_db=0.0)


def case_points():
    return proof.compare_folder(RUN, "typ", 27, 1.0)


def judge_case(pending_name):
    rows, failures = proof.read_pending((CASES / pending_name).read_text())
    verdicts, judged, unjudged = proof.judge(case_points(), rows, proof.plan_keys())
    return verdicts, failures + judged


def run_copy(tmp_path, replacements=(), removals=()):
    # Copy the case run, then swap or drop some of its files
    folder = tmp_path / "typ_1mA"
    shutil.copytree(RUN, folder)
    for name, case in replacements:
        shutil.copy(CASES / case, folder / name)
    for name in removals:
        (folder / name).unlink()
    return folder


@pytest.mark.parametrize("name", ["typ_1mA/cb.s2p", "mixed_stability.s2p"])
def test_reduction_against_skrf(name):
    network = proof.read_touchstone(CASES / name)
    figures = proof.reduce_network(network)

    # Compare MSG, k and the gain figure point by point
    msg_gap = np.max(np.abs(figures["msg_db"] - proof.db(network.max_stable_gain)))
    gain_gap = np.max(np.abs(figures["gain_db"] - proof.db(network.max_gain)))
    k_gap = np.max(np.abs(figures["k"] - network.stability) / np.maximum(1.0, np.abs(network.stability)))
    stable = int(np.count_nonzero(figures["figure"] == "G_MA"))
    progress(f"{name}: {len(network.f)} points, {stable} with G_MA, largest gap from scikit-rf "
             f"MSG {msg_gap:.2g} dB, gain {gain_gap:.2g} dB, k {k_gap:.2g}")
    assert msg_gap < 0.01
    assert gain_gap < 0.01
    assert k_gap < 1e-9
    if name == "mixed_stability.s2p":
        assert 0 < stable < len(network.f)


def test_hand_calculated_figures():
    # S11 0.5, S12 0.02j, S21 4, S22 0.3. MSG = 4 / 0.02 = 200, or 23.0103 dB.
    # delta = 0.15 - 0.08j, |delta|^2 = 0.0289, k = (1 - 0.25 - 0.09 + 0.0289) / (2 * 0.08) = 4.305625.
    # G_MA = 200 (k - sqrt(k^2 - 1)) = 200 * 0.1177369 = 23.54738, or 13.7194 dB.
    figures = proof.reduce_network(network_of([[0.5, 0.02j], [4.0, 0.3]]))
    progress(f"stable matrix: MSG {figures['msg_db'][0]:.4f} dB, k {figures['k'][0]:.6f}, "
             f"{figures['figure'][0]} {figures['gain_db'][0]:.4f} dB")
    assert figures["msg_db"][0] == pytest.approx(23.0103, abs=1e-4)
    assert figures["k"][0] == pytest.approx(4.305625, abs=1e-9)
    assert figures["figure"][0] == "G_MA"
    assert figures["gain_db"][0] == pytest.approx(13.7194, abs=1e-4)

    # S11 0.9, S12 0.05, S21 5, S22 0.8. delta = 0.47, k = -0.2291 / 0.5 = -0.4582, so MSG = 100, or 20 dB.
    figures = proof.reduce_network(network_of([[0.9, 0.05], [5.0, 0.8]]))
    progress(f"unstable matrix: k {figures['k'][0]:.4f}, {figures['figure'][0]} {figures['gain_db'][0]:.4f} dB")
    assert figures["k"][0] == pytest.approx(-0.4582, abs=1e-9)
    assert figures["figure"][0] == "MSG"
    assert figures["gain_db"][0] == pytest.approx(20.0, abs=1e-9)

    # S11 2, S12 0.1, S21 0.1, S22 2. k = 8.9201 / 0.02 = 446.005 but |delta| = 3.99, so MSG = 1, or 0 dB.
    figures = proof.reduce_network(network_of([[2.0, 0.1], [0.1, 2.0]]))
    progress(f"k above 1 with |delta| {figures['delta'][0]:.2f}: {figures['figure'][0]} {figures['gain_db'][0]:.4f} dB")
    assert figures["k"][0] == pytest.approx(446.005, abs=1e-6)
    assert figures["figure"][0] == "MSG"
    assert figures["gain_db"][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error_db, miss", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_limit_of_one_db(error_db, miss):
    # Put the error on MSG alone, then on the gain alone
    for point in (point_with_errors(error_db, 0.0), point_with_errors(0.0, error_db)):
        key = point.key
        listed = {key: f"CB MSG {abs(error_db):.2f} dB off the kit's data."}
        verdicts, failures, _ = proof.judge([point], listed if miss else {})
        progress(f"error {error_db:+.2f} dB on MSG {point.msg_error_db:+.2f}, gain {point.gain_error_db:+.2f}: "
                 f"{verdicts[key]}")
        assert point.is_miss == miss
        assert verdicts[key] == ("MISS listed" if miss else "ok")
        assert failures == []

        # Judge the same point with the other listing
        verdicts, failures, _ = proof.judge([point], {} if miss else listed)
        assert verdicts[key] == ("MISS unlisted" if miss else "STALE listed")
        assert len(failures) == 1


@pytest.mark.parametrize("tool_figure, tool_k, data_figure, data_k, fails", [
    ("G_MA", 1.2, "MSG", 1.3, True),
    ("MSG", 0.5, "G_MA", 0.6, True),
    ("MSG", 0.98, "G_MA", 1.02, False),
    ("G_MA", 1.02, "MSG", 0.98, False),
])
def test_figure_names(tool_figure, tool_k, data_figure, data_k, fails):
    point = point_with_errors(0.1, 0.1)
    point.tool.figure, point.tool.k = tool_figure, tool_k
    point.data_figure, point.data_k = data_figure, data_k
    verdicts, failures, _ = proof.judge([point], {})
    progress(f"tool {tool_figure} at k {tool_k}, data {data_figure} at k {data_k}: "
             f"{failures[0] if failures else 'no failure'}")
    assert len(failures) == (1 if fails else 0)


def test_case_run_with_its_miss_listed():
    verdicts, failures = judge_case("pending_listed")
    misses = sorted(key for key, verdict in verdicts.items() if verdict != "ok")
    progress(f"case run: {len(verdicts)} points, not ok: {', '.join(misses)}, {len(failures)} failures")
    assert len(verdicts) == 40
    assert misses == ["brief:proof:typ_27C_cb_1mA_1GHz"]
    assert verdicts["brief:proof:typ_27C_cb_1mA_1GHz"] == "MISS listed"
    assert failures == []


@pytest.mark.parametrize("pending_name, expected", [
    ("pending_none", ["typ_27C_cb_1mA_1GHz misses by +1.35 dB and is not listed"]),
    ("pending_stale", ["typ_27C_cb_1mA_2GHz is listed in signoff/pending but lies within 1 dB"]),
    ("pending_garbled", ["line 2: 'brief:proof:typ_27C_cb_1mA' is not",
                         "line 3: brief:proof:typ_27C_cb_1mA_1GHz has no reason",
                         "line 4: brief:proof:typ_27C_cb_1mA_1GHz has no reason",
                         "typ_27C_cb_1mA_1GHz misses by +1.35 dB and is not listed"]),
    ("pending_twice", ["line 3: brief:proof:typ_27C_cb_1mA_1GHz is listed twice"]),
    ("pending_unknown", ["lists brief:proof:tt_27C_cb_1mA_1GHz, which is no point",
                         "lists brief:proof:typ_27C_cb_1mA_25GHz, which is no point",
                         "lists brief:proof:typ_60C_cb_1mA_1GHz, which is no point"]),
    ("pending_wrong_error", ["typ_27C_cb_1mA_1GHz is listed with 2.35 dB, and the run gives +1.35 dB"]),
])
def test_pending_rows_that_fail(pending_name, expected):
    verdicts, failures = judge_case(pending_name)
    progress(f"{pending_name}: {'; '.join(failures)}")
    assert len(failures) == len(expected)
    for failure, text in zip(failures, expected):
        assert text in failure


@pytest.mark.parametrize("replacements, removals, expected", [
    ([], ["cb.s2p"], "cb.s2p is missing"),
    ([], ["ce_isothermal.s2p"], "ce_isothermal.s2p is missing"),
    ([("cb.s2p", "garbled_number.s2p")], [], "cb.s2p is not a readable Touchstone file"),
    ([("cb.s2p", "short_line.s2p")], [], "cb.s2p: data line 2 has 8 fields, not 9"),
    ([("cb.s2p", "ghz_options.s2p")], [], "cb.s2p has no single option line"),
    ([("cb.s2p", "without_20GHz.s2p")], [], "cb.s2p against the prediction, lacks 20 GHz"),
    ([], ["prediction.txt"], "prediction.txt is missing"),
    ([], ["prediction_isothermal.txt"], "prediction_isothermal.txt is missing"),
    ([("prediction_isothermal.txt", "prediction_without_20GHz.txt")], [],
     "the isothermal prediction of ce lacks 20 GHz"),
    ([("prediction.txt", "prediction_garbled.txt")], [], "prediction.txt line 6 holds a garbled number"),
    ([("prediction.txt", "prediction_short_line.txt")], [], "prediction.txt line 6 has 5 fields, not 6"),
    ([("prediction.txt", "prediction_without_20GHz.txt")], [], "the prediction of ce lacks 20 GHz"),
])
def test_broken_run_files_fail(tmp_path, replacements, removals, expected):
    folder = run_copy(tmp_path, replacements, removals)
    with pytest.raises(proof.ProofError) as error:
        proof.compare_folder(folder, "typ", 27, 1.0)
    progress(f"{' '.join(removals) or replacements[0][1]}: {error.value}")
    assert expected in str(error.value)


def test_empty_touchstone_fails(tmp_path):
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    with pytest.raises(proof.ProofError) as error:
        proof.read_touchstone(empty)
    progress(f"empty Touchstone file: {error.value}")
    assert "no single option line" in str(error.value)


def test_failed_extraction_fails(tmp_path):
    with pytest.raises(proof.ProofError) as error:
        proof.extract("xyz", 27, 1.0, tmp_path / "xyz_27C_1mA")
    progress(f"extraction of corner xyz: {error.value}")
    assert "unknown corner 'xyz'" in str(error.value)


def test_missing_pending_fails(tmp_path, capsys):
    code = proof.main(["--pending", str(tmp_path / "pending"), "--build", str(tmp_path / "build")])
    lines = capsys.readouterr().out.splitlines()
    progress(f"missing pending file: exit {code}, {lines[0]}")
    assert code == 1
    assert lines[-1] == "proof: 0 points at 0, 27 and 85 C, 0 listed misses, 1 failure"
    assert not (tmp_path / "build").exists()


def test_whole_proof_on_typ(tmp_path):
    # Run the proof on one corner into a folder of the test's own
    command = [sys.executable, str(REPOSITORY / "verify" / "proof.py"), "--corner", "typ", "--build", str(tmp_path)]
    progress(f"running {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    progress(f"exit {result.returncode}, last line: {lines[-1] if lines else 'no output'}")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert sum(1 for line in lines if line.startswith("proof: extracted typ")) == 9
    assert lines[-1].startswith("proof: 360 points at 0, 27 and 85 C of typ only, ")
    assert lines[-1].endswith(", 0 failures")
