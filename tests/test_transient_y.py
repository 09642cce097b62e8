# Tests of the transient Y-parameter reference

import importlib.util
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "verify" / "transient_y.py"
CASES = REPOSITORY / "tests" / "cases" / "transient_y"
WORK = REPOSITORY / "build" / "tests" / "transient_y"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Load verify/transient_y.py, which is a script and not a package
specification = importlib.util.spec_from_file_location("transient_y", SCRIPT)
transient_y = importlib.util.module_from_spec(specification)
sys.modules["transient_y"] = transient_y
specification.loader.exec_module(transient_y)

# Bias of 3.0 mA with self-heating at typ and 27 C, and its 40.97 K of heating
BIAS = {"corner": "typ", "temperature_c": 27, "nx": 1, "vbe": 0.954013, "vce": 1.2}
RISE_K = 40.97
FREQUENCY_HZ = 2.4e9

MAGNITUDE_LIMIT = 1e-4
PHASE_LIMIT_DEG = 0.01
AMPLITUDE_LIMIT = 1e-4

ELEMENTS = ("y11", "y12", "y21", "y22")
WAVE_NAMES = ["v(e)", "i(vport1)", "i(vport2)"]
SCRIPT_TIMEOUT_S = 600


def progress(message):
    print(f"test_transient_y: {message}", flush=True)


def work_folder(name):
    # Give each test a clean folder of its own under build/
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def elements(y):
    return dict(zip(ELEMENTS, np.asarray(y).reshape(4)))


def run_script(arguments, environment=None):
    # Let the script print its progress as it runs
    command = [PYTHON, str(SCRIPT)] + arguments
    return subprocess.run(command, cwd=REPOSITORY, env=environment, timeout=SCRIPT_TIMEOUT_S)


def bias_arguments():
    return ["--corner", BIAS["corner"], "--temp", str(BIAS["temperature_c"]), "--nx", str(BIAS["nx"]),
            "--vbe", str(BIAS["vbe"]), "--vce", str(BIAS["vce"])]


@pytest.mark.parametrize("configuration", transient_y.CONFIGURATIONS)
def test_isothermal_against_ac(configuration):
    folder = work_folder(f"isothermal_{configuration}")

    # Measure through the command line and read its table back
    started = time.monotonic()
    result = run_script(["--config", configuration] + bias_arguments() +
                        ["--isothermal", str(RISE_K), "--freq", str(FREQUENCY_HZ), "--folder", str(folder)])
    assert result.returncode == 0
    frequencies, matrices = transient_y.read_y(folder / "y.txt")
    assert frequencies.tolist() == [FREQUENCY_HZ]
    progress(f"{configuration} isothermal transient Y in {time.monotonic() - started:.1f} s")
    transient = elements(matrices[0])
    ac = elements(transient_y.ac_y(configuration, frequency_hz=FREQUENCY_HZ, folder=folder / "ac",
                                   isothermal_rise=RISE_K, **BIAS))

    # Hold each element to .ac in magnitude and phase
    failures = []
    magnitudes = {}
    phases = {}
    for name in ELEMENTS:
        magnitudes[name] = abs(transient[name]) / abs(ac[name]) - 1.0
        phases[name] = np.degrees(np.angle(transient[name] / ac[name]))
        progress(f"{configuration} {name}: transient {transient[name]:.6e} S, .ac {ac[name]:.6e} S, "
                 f"magnitude {100 * magnitudes[name]:+.5f} %, phase {phases[name]:+.5f} deg")
        if not (abs(magnitudes[name]) <= MAGNITUDE_LIMIT and abs(phases[name]) <= PHASE_LIMIT_DEG):
            failures.append(name)
    magnitude = max(ELEMENTS, key=lambda name: abs(magnitudes[name]))
    phase = max(ELEMENTS, key=lambda name: abs(phases[name]))
    progress(f"{configuration} worst: magnitude {100 * magnitudes[magnitude]:+.5f} % in {magnitude}, "
             f"phase {phases[phase]:+.5f} deg in {phase}")
    assert failures == []


def test_self_heated_amplitudes():
    folder = work_folder("self_heated_cb")

    # Measure the self-heated CB device at 1 mV and at 0.5 mV
    measured = {}
    for amplitude in (1e-3, 0.5e-3):
        started = time.monotonic()
        measured[amplitude] = elements(transient_y.measure("cb", frequency_hz=FREQUENCY_HZ,
                                                           folder=folder / f"{amplitude * 1e3:g}mV",
                                                           amplitude=amplitude, **BIAS))
        progress(f"cb self-heated at {amplitude * 1e3:g} mV in {time.monotonic() - started:.1f} s")

    # Hold each element to its own value at half the amplitude
    failures = []
    for name in ELEMENTS:
        full, half = measured[1e-3][name], measured[0.5e-3][name]
        error = abs(full - half) / abs(full)
        progress(f"cb {name}: {full:.6e} S at 1 mV, {half:.6e} S at 0.5 mV, apart by {100 * error:.6f} %")
        if not error <= AMPLITUDE_LIMIT:
            failures.append(name)
    assert failures == []


def test_fundamentals_of_known_sines():
    # Sample known phasors on an uneven time grid, as ngspice writes them
    frequency_hz = FREQUENCY_HZ
    period = 1.0 / frequency_hz
    start = 7 * period
    steps = transient_y.MEASURED_PERIODS * transient_y.STEPS_PER_PERIOD
    offsets = 0.3 + 0.2 * np.sin(np.arange(steps + 8))
    times = start + period * (np.arange(-2, steps + 6) + offsets) / transient_y.STEPS_PER_PERIOD
    phasors = [1e-3 * np.exp(-0.5j * np.pi), 2.3e-5 * np.exp(0.7j), 4.1e-9 * np.exp(-2.1j)]
    columns = [np.real(phasor * np.exp(2j * np.pi * frequency_hz * times)) for phasor in phasors]
    data = np.column_stack([times, 0.9 + columns[0], 3e-3 + columns[1], -3e-3 + columns[2]])

    # Recover each phasor over the whole periods, its DC left out
    found = transient_y.fundamentals(data, frequency_hz, start, "known sines")
    errors = [abs(value - phasor) / abs(phasor) for value, phasor in zip(found, phasors)]
    progress(f"known sines: largest error {max(errors):.2e} of the phasor")
    assert max(errors) < 1e-4

    # Refuse a wave that ends before the last period does
    with pytest.raises(transient_y.TransientError) as error:
        transient_y.fundamentals(data[:-20], frequency_hz, start, "short wave")
    progress(f"short wave: {error.value}")
    assert "not the window" in str(error.value)


@pytest.mark.parametrize("name, case, expected", [
    ("wave.txt", None, "ngspice wrote no"),
    ("wave.txt", "wave_garbled_number.txt", "wave.txt line 4 holds a garbled number '3.926990816987241e-0S'"),
    ("wave.txt", "wave_short_line.txt", "wave.txt line 3 has 3 fields, not 4"),
    ("y.txt", None, "y.txt is missing"),
    ("y.txt", "y_garbled_number.txt", "y.txt line 3 holds a garbled number '2.0411x6000000e-06'"),
    ("y.txt", "y_short_line.txt", "y.txt line 3 has 8 fields, not 9"),
])
def test_broken_output_fails(tmp_path, name, case, expected):
    # Read a missing or broken transient wave or Y table
    path = tmp_path / name
    if case is not None:
        shutil.copy(CASES / case, path)
    with pytest.raises(transient_y.TransientError) as error:
        if name == "wave.txt":
            transient_y.read_wave(path, WAVE_NAMES)
        else:
            transient_y.read_y(path)
    progress(f"{case or 'missing ' + name}: {error.value}")
    assert expected in str(error.value)


def test_y_table_reads_back(tmp_path):
    frequencies = [1e9, 2.4e9]
    matrices = [np.array([[2.3e-2 - 1.3e-4j, -1.7e-6 - 1.8e-5j], [-2.3e-2 + 2.9e-4j, 2.0e-6 + 6.4e-5j]]) * scale
                for scale in (1.0, 1.5)]
    path = tmp_path / "y.txt"
    transient_y.write_y(path, frequencies, matrices)
    read_frequencies, read_matrices = transient_y.read_y(path)
    gap = np.max(np.abs(read_matrices - np.array(matrices)) / np.abs(np.array(matrices)))
    progress(f"y.txt read back with a largest relative gap of {gap:.1e}")
    assert read_frequencies.tolist() == frequencies
    assert gap < 1e-11


def test_log_without_a_value_fails():
    text = "@x1:npn13g2_nx_vbic[rth] = 1.135197935e+04\nic = 3.0e-03\n"
    with pytest.raises(transient_y.TransientError) as error:
        transient_y.printed_values(text, ("ic",) + transient_y.THERMAL_NAMES, Path("op.log"))
    progress(f"log without cth: {error.value}")
    assert "has no value for @x1:npn13g2_nx_vbic[cth]" in str(error.value)


def test_ngspice_error_fails_the_command_line(tmp_path):
    # Give ngspice a kit without its models, so the corner can't load
    folder = work_folder("ngspice_error")
    spiceinit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* set-up file without models\n")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_script(["--config", "cb"] + bias_arguments() + ["--freq", str(FREQUENCY_HZ), "--folder", str(folder)],
                        environment)
    progress(f"kit without models: exit {result.returncode}")
    assert result.returncode == transient_y.EXIT_FAIL
    assert not (folder / "y.txt").exists()
