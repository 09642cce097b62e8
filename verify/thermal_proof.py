# Proof of the thermal branch against transient Y-parameters

import argparse
import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import proof  # noqa: E402
import transient_y  # noqa: E402

REPOSITORY = proof.REPOSITORY
PREDICTOR = REPOSITORY / "verify" / "predict.tcl"
BUILD = REPOSITORY / "build" / "proof_thermal"

# Biases of one npn13G2 of Nx=1 at typ, as corner, temperature and current
BIASES = (("typ", 27, 1.0), ("typ", 27, 3.0), ("typ", 0, 3.0), ("typ", 85, 3.0))
FREQUENCIES_HZ = (100_000_000, 500_000_000, 1_000_000_000, 1_500_000_000, 2_400_000_000, 5_000_000_000)
CONFIGURATIONS = proof.CONFIGURATIONS
NX = proof.NX
VCE_V = proof.VCE_V

LIMIT_DB = 0.5
PREDICT_TIMEOUT_S = 120

ROW_PREFIX = "brief:thermal:"
ROW_KEY = re.compile(r"brief:thermal:([a-z]+)_(\d+)C_([a-z]+)_(\d+(?:\.\d+)?)mA_(\d+(?:\.\d+)?)GHz")
VBE_COMMENT = re.compile(r"^# corner .*, VBE ([0-9.]+) V,", re.MULTILINE)


class ThermalPoint(proof.Point):
    # A point of this proof, with its own row name and limit
    prefix = ROW_PREFIX
    limit_db = LIMIT_DB


def progress(message):
    print(f"thermal proof: {message}", flush=True)


def plan_keys(frequencies_hz=FREQUENCIES_HZ):
    return {proof.point_key(corner, temperature, configuration, current, frequency, ROW_PREFIX)
            for corner, temperature, current in BIASES for configuration in CONFIGURATIONS
            for frequency in frequencies_hz}


# Read VBE of the self-heated CE deck from the element set's comment
def extracted_vbe(folder):
    path = Path(folder) / "elements.txt"
    if not path.is_file():
        raise proof.ProofError(f"{proof.shown(path)} is missing")
    match = VBE_COMMENT.search(path.read_text(errors="replace"))
    if not match:
        raise proof.ProofError(f"{proof.shown(path)} has no comment line that gives VBE")
    return float(match.group(1))


# Write the tool's prediction at the frequencies in one thermal mode
def predict(folder, mode, frequencies_hz):
    folder = Path(folder)
    path = folder / f"prediction_{mode}.txt"
    path.unlink(missing_ok=True)
    command = ["tclsh", str(PREDICTOR), str(folder / "elements.txt"), mode, *(f"{f:.12g}" for f in frequencies_hz)]
    try:
        result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=PREDICT_TIMEOUT_S)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise proof.ProofError(f"the prediction in mode {mode} did not run: {error}")
    if result.returncode != 0:
        raise proof.ProofError(f"the prediction in mode {mode} exited {result.returncode}: "
                               f"{result.stderr.strip() or 'no message'}")
    path.write_text(f"# drive-compass prediction in mode {mode}, written by verify/thermal_proof.py\n" + result.stdout)
    return proof.read_prediction(path)


# Measure both configurations of one bias at the frequencies
def measure_bias(corner, temperature_c, vbe, folder, frequencies_hz):
    data = {}
    for configuration in CONFIGURATIONS:
        matrices = []
        for frequency_hz in frequencies_hz:
            started = time.monotonic()
            run = Path(folder) / "transient" / configuration / f"{frequency_hz / 1e9:g}GHz"
            try:
                y = transient_y.measure(configuration, corner, temperature_c, NX, vbe, VCE_V, frequency_hz, run)
            except transient_y.TransientError as error:
                raise proof.ProofError(f"the {configuration} transient at {frequency_hz / 1e9:g} GHz failed: {error}")
            progress(f"{configuration} transient at {frequency_hz / 1e9:g} GHz in {time.monotonic() - started:.1f} s")
            matrices.append(y)
        transient_y.write_y(Path(folder) / f"{configuration}_transient_y.txt", frequencies_hz, matrices)
        frequency = skrf.Frequency.from_f(np.array(frequencies_hz, dtype=float), unit="Hz")
        s = skrf.network.y2s(np.array(matrices), z0=50.0)
        data[configuration] = proof.reduce_network(skrf.Network(frequency=frequency, s=s, z0=50.0))
    return data


# Compare one bias's prediction with its transient figures
# The isothermal prediction stands in the column of the isothermal error,
# so the table shows what the branch adds.
def compare_bias(corner, temperature_c, current_ma, folder, frequencies_hz):
    vbe = extracted_vbe(folder)
    device = predict(folder, "device", frequencies_hz)
    isothermal = predict(folder, "off", frequencies_hz)
    data = measure_bias(corner, temperature_c, vbe, folder, frequencies_hz)
    points = []
    for configuration in CONFIGURATIONS:
        compared = proof.compare_configuration(corner, temperature_c, configuration, current_ma, device[configuration],
                                               data[configuration], data[configuration], isothermal[configuration],
                                               frequencies_hz, label=f"{proof.shown(folder)}: ")
        points += [ThermalPoint(**{field.name: getattr(point, field.name) for field in dataclasses.fields(point)})
                   for point in compared]
    return points


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Proof of the tool's thermal branch against transient Y-parameters")
    parser.add_argument("--freq", action="append", type=float,
                        help="run this frequency in Hz only, given once for each (default: all six)")
    parser.add_argument("--build", default=str(BUILD), help="folder of the runs")
    parser.add_argument("--pending", default=str(proof.PENDING), help="the open items file")
    options = parser.parse_args(arguments)
    frequencies_hz = tuple(sorted(int(round(f)) for f in options.freq)) if options.freq else FREQUENCIES_HZ
    unknown = [f for f in frequencies_hz if f not in FREQUENCIES_HZ]
    if unknown:
        parser.error(f"{', '.join(f'{f:g}' for f in unknown)} Hz is no frequency of the proof")
    scope = f" at {', '.join(f'{f / 1e9:g}' for f in frequencies_hz)} GHz"

    # Read the listed rows
    pending = Path(options.pending)
    if not pending.is_file():
        progress(f"FAIL {proof.shown(pending)} is missing")
        proof.summary([], {}, [pending], scope, progress)
        return proof.EXIT_FAIL
    rows, failures = proof.read_pending(pending.read_text(), ROW_PREFIX, ROW_KEY)
    progress(f"{proof.shown(pending)} lists {proof.count(len(rows), 'row')} of this proof")

    # Extract, measure and compare each bias in turn
    points = []
    for corner, temperature_c, current_ma in BIASES:
        folder = proof.run_folder(options.build, corner, temperature_c, current_ma)
        started = time.monotonic()
        try:
            proof.extract(corner, temperature_c, current_ma, folder)
            progress(f"extracted {corner} at {temperature_c} C and {proof.number_text(current_ma)} mA into "
                     f"{proof.shown(folder)}")
            points += compare_bias(corner, temperature_c, current_ma, folder, frequencies_hz)
            progress(f"{corner} at {temperature_c} C and {proof.number_text(current_ma)} mA done in "
                     f"{time.monotonic() - started:.1f} s")
        except proof.ProofError as error:
            progress(f"FAIL {error}")
            failures.append(str(error))

    return proof.judge_and_print(points, rows, plan_keys(), LIMIT_DB, failures, scope, progress)


if __name__ == "__main__":
    sys.exit(main())
