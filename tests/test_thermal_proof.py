# Tests of the thermal branch's proof against transient Y-parameters

import importlib.util
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "thermal_proof"
ELEMENTS = REPOSITORY / "tests" / "cases" / "elements_thermal.txt"

# Load verify/thermal_proof.py, which is a script and not a package
sys.path.insert(0, str(REPOSITORY / "verify"))
specification = importlib.util.spec_from_file_location("thermal_proof", REPOSITORY / "verify" / "thermal_proof.py")
thermal_proof = importlib.util.module_from_spec(specification)
sys.modules["thermal_proof"] = thermal_proof
specification.loader.exec_module(thermal_proof)
proof = thermal_proof.proof


def progress(message):
    print(f"test_thermal_proof: {message}", flush=True)


def point_with_errors(msg_error_db, gain_error_db, configuration="cb"):
    # Build one point whose tool figures sit the given errors above 30 dB
    tool = proof.Prediction("MSG", 30.0 + gain_error_db, 30.0 + msg_error_db, 0.15)
    return thermal_proof.ThermalPoint(corner="typ", temperature_c=27, configuration=configuration, current_ma=3.0,
                                      frequency_hz=2_400_000_000, tool=tool, data_msg_db=30.0, data_gain_db=30.0,
                                      data_figure="MSG", data_k=0.15, isothermal_error_db=-0.9)


@pytest.mark.parametrize("msg_error_db, gain_error_db, miss", [
    (0.499, 0.0, False),
    (0.501, 0.0, True),
    (-0.501, 0.0, True),
    (0.0, 0.501, True),
    (0.501, -0.499, True),
    (-0.499, 0.501, True),
])
def test_limit_of_half_a_db(msg_error_db, gain_error_db, miss):
    point = point_with_errors(msg_error_db, gain_error_db)
    progress(f"MSG error {msg_error_db:+.3f} dB, gain error {gain_error_db:+.3f} dB: miss {point.is_miss}, "
             f"larger error {point.error_db:+.3f} dB")
    assert point.is_miss == miss


def test_row_key():
    key = point_with_errors(0.0, 0.0).key
    progress(f"row key {key}")
    assert key == "brief:thermal:typ_27C_cb_3mA_2.4GHz"
    assert key in thermal_proof.plan_keys()
    assert len(thermal_proof.plan_keys()) == 48


def test_pending_rows_of_this_proof():
    # Rows of the .sp proof belong to the other proof and are left alone
    text = (CASES / "pending_rows").read_text()
    rows, failures = proof.read_pending(text, thermal_proof.ROW_PREFIX, thermal_proof.ROW_KEY)
    progress(f"rows {sorted(rows)}, failures {failures}")
    assert sorted(rows) == ["brief:thermal:typ_27C_cb_3mA_1GHz"]
    assert len(failures) == 2
    assert "'brief:thermal:typ_27C_cb_3mA' is not brief:thermal:" in failures[0]
    assert "brief:thermal:typ_27C_ce_3mA_1GHz has no reason" in failures[1]


def test_judge_at_half_a_db():
    within = point_with_errors(0.4, 0.4)
    beyond = point_with_errors(0.6, 0.6, "ce")
    rows = {within.key: "CB MSG 0.40 dB above the transient figure."}
    verdicts, failures, unjudged = proof.judge([within, beyond], rows, thermal_proof.plan_keys(), thermal_proof.LIMIT_DB)
    progress(f"verdicts {verdicts}, failures {failures}")
    assert verdicts[within.key] == "STALE listed"
    assert verdicts[beyond.key] == "MISS unlisted"
    assert "lies within 0.5 dB (+0.40 dB)" in failures[0]
    assert "misses by +0.60 dB and is not listed" in failures[1]
    assert len(unjudged) == 0


def test_extracted_vbe(tmp_path):
    (tmp_path / "elements.txt").write_text(ELEMENTS.read_text())
    vbe = thermal_proof.extracted_vbe(tmp_path)
    progress(f"VBE {vbe} V from the element set's comment")
    assert vbe == 0.954013


@pytest.mark.parametrize("text, expected", [
    (None, "elements.txt is missing"),
    ("device Q1\nvce 1.2\n", "has no comment line that gives VBE"),
    ("# corner typ, 27 C, Nx 1, VBE 0.9x V, beta 348.9\n", "has no comment line that gives VBE"),
])
def test_extracted_vbe_fails(tmp_path, text, expected):
    if text is not None:
        (tmp_path / "elements.txt").write_text(text)
    with pytest.raises(proof.ProofError) as error:
        thermal_proof.extracted_vbe(tmp_path)
    progress(f"element set {'missing' if text is None else 'garbled'}: {error.value}")
    assert expected in str(error.value)


def test_prediction_in_both_modes(tmp_path):
    # The device's sign raises the CB MSG of the 3 mA set at 2.4 GHz above the isothermal one
    (tmp_path / "elements.txt").write_text(ELEMENTS.read_text())
    device = thermal_proof.predict(tmp_path, "device", [2_400_000_000])
    isothermal = thermal_proof.predict(tmp_path, "off", [2_400_000_000])
    raised = device["cb"][2_400_000_000].msg_db - isothermal["cb"][2_400_000_000].msg_db
    progress(f"CB MSG at 2.4 GHz, device {device['cb'][2_400_000_000].msg_db:.3f} dB, "
             f"isothermal {isothermal['cb'][2_400_000_000].msg_db:.3f} dB")
    assert 0.8 < raised < 1.0


@pytest.mark.parametrize("mode, remove, expected", [
    ("hot", False, "unknown thermal mode 'hot'"),
    ("device", True, "can't read the element set"),
])
def test_prediction_fails(tmp_path, mode, remove, expected):
    if not remove:
        (tmp_path / "elements.txt").write_text(ELEMENTS.read_text())
    with pytest.raises(proof.ProofError) as error:
        thermal_proof.predict(tmp_path, mode, [2_400_000_000])
    progress(f"mode {mode}{', no element set' if remove else ''}: {error.value}")
    assert expected in str(error.value)
    assert not (tmp_path / f"prediction_{mode}.txt").exists()


def test_missing_pending_fails(tmp_path, capsys):
    code = thermal_proof.main(["--pending", str(tmp_path / "pending"), "--build", str(tmp_path / "build"),
                               "--freq", "2.4e9"])
    lines = capsys.readouterr().out.splitlines()
    progress(f"missing pending file: exit {code}, {lines[-1]}")
    assert code == 1
    assert lines[-1] == "thermal proof: 0 points at 2.4 GHz, 0 listed misses, 1 failure"
    assert not (tmp_path / "build").exists()
