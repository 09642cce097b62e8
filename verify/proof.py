# Proof of MSG and MAG against ngspice

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

REPOSITORY = Path(__file__).resolve().parents[1]
TOOL = REPOSITORY / "bin" / "drive-compass"
PENDING = REPOSITORY / "signoff" / "pending"
BUILD = REPOSITORY / "build" / "proof"

CORNERS = ("typ", "bcs", "wcs")
CURRENTS_MA = (0.3, 1.0, 3.0)
CONFIGURATIONS = ("ce", "cb")
FREQUENCIES_HZ = tuple(int(step * 1e9) for step in range(1, 21))
TEMPERATURES_C = (0, 27, 85)
NX = 1
VCE_V = 1.2

LIMIT_DB = 1.0
EXTRACT_TIMEOUT_S = 120

# A listed reason must state the run's error to within this
REASON_TOLERANCE_DB = 0.05

FIGURES = ("MSG", "G_MA")
PREDICTION_HEADER = ["frequency_hz", "configuration", "figure", "gain_db", "msg_db", "k"]
TOUCHSTONE_OPTIONS = ["#", "hz", "s", "ri", "r"]
ROW_PREFIX = "brief:proof:"
ROW_KEY = re.compile(r"brief:proof:([a-z]+)_(\d+)C_([a-z]+)_(\d+(?:\.\d+)?)mA_(\d+(?:\.\d+)?)GHz")
REASON_FIGURE = re.compile(r"([+-]?\d+(?:\.\d+)?) dB\b")

EXIT_PASS = 0
EXIT_FAIL = 1


class ProofError(Exception):
    pass


@dataclass
class Prediction:
    figure: str
    gain_db: float
    msg_db: float
    k: float


@dataclass
class Point:
    corner: str
    temperature_c: int
    configuration: str
    current_ma: float
    frequency_hz: int
    tool: Prediction
    data_msg_db: float
    data_gain_db: float
    data_figure: str
    data_k: float
    isothermal_error_db: float

    # Row prefix and limit of this proof, which a subclass may change
    prefix = ROW_PREFIX
    limit_db = LIMIT_DB

    @property
    def msg_error_db(self):
        return self.tool.msg_db - self.data_msg_db

    @property
    def gain_error_db(self):
        return self.tool.gain_db - self.data_gain_db

    @property
    def error_db(self):
        return larger_error(self.msg_error_db, self.gain_error_db)

    @property
    def is_miss(self):
        return is_miss(self.msg_error_db, self.limit_db) or is_miss(self.gain_error_db, self.limit_db)

    @property
    def key(self):
        return point_key(self.corner, self.temperature_c, self.configuration, self.current_ma, self.frequency_hz,
                         self.prefix)


def progress(message):
    print(f"proof: {message}", flush=True)


def number_text(value):
    # Write 0.3, 1 and 3 as the folder names and row keys do
    return f"{value:g}"


def point_key(corner, temperature_c, configuration, current_ma, frequency_hz, prefix=ROW_PREFIX):
    return (f"{prefix}{corner}_{temperature_c}C_{configuration}_{number_text(current_ma)}mA_"
            f"{number_text(frequency_hz / 1e9)}GHz")


def plan_keys(corners=CORNERS, temperatures_c=TEMPERATURES_C, currents_ma=CURRENTS_MA):
    return {point_key(corner, temperature, configuration, current, frequency)
            for corner in corners for temperature in temperatures_c for current in currents_ma
            for configuration in CONFIGURATIONS for frequency in FREQUENCIES_HZ}


def larger_error(first, second):
    return first if abs(first) >= abs(second) else second


def is_miss(error_db, limit_db=LIMIT_DB):
    return abs(error_db) > limit_db


def db(ratio):
    return 10.0 * np.log10(ratio)


def shown(path):
    # Print paths inside the repository from its root
    path = Path(path).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def run_folder(build, corner, temperature_c, current_ma):
    return Path(build) / f"{corner}_{temperature_c}C_{number_text(current_ma)}mA"


# Run one extraction
def extract(corner, temperature_c, current_ma, folder):
    # Remove the last run, so that a file the tool fails to write can't survive
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)

    command = ["tclsh", str(TOOL), "extract", "--corner", corner, "--temp", str(temperature_c),
               "--nx", str(NX), "--ic", f"{current_ma * 1e-3:g}", "--vce", str(VCE_V), "--folder", str(folder)]
    try:
        result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    except FileNotFoundError as error:
        raise ProofError(f"cannot run tclsh: {error}")
    except subprocess.TimeoutExpired:
        raise ProofError(f"{' '.join(command)} timed out after {EXTRACT_TIMEOUT_S} s")
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()
        raise ProofError(f"extraction {corner} {temperature_c} C {number_text(current_ma)} mA exited {result.returncode}: "
                         + "\n".join(message[-10:]))
    return result.stdout


def reference_is_50(word):
    try:
        return float(word) == 50.0
    except ValueError:
        return False


# Read one Touchstone file of wrs2p
def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{shown(path)} is missing")
    text = path.read_text(errors="replace")

    # Check the option line first, because scikit-rf takes a wrong unit without a word
    options = [[word.lower() for word in line.split()] for line in text.splitlines() if line.startswith("#")]
    if len(options) != 1 or options[0][:-1] != TOUCHSTONE_OPTIONS or not reference_is_50(options[0][-1]):
        raise ProofError(f"{shown(path)} has no single option line '# Hz S RI R 50'")

    # Count the data lines and their fields
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith(("!", "#"))]
    if not rows:
        raise ProofError(f"{shown(path)} holds no data lines")
    for number, row in enumerate(rows, 1):
        if len(row) != 9:
            raise ProofError(f"{shown(path)}: data line {number} has {len(row)} fields, not 9")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ProofError(f"{shown(path)} is not a readable Touchstone file: {type(error).__name__}: {error}")
    if network.nports != 2 or len(network.f) != len(rows):
        raise ProofError(f"{shown(path)}: scikit-rf reads {network.nports} ports and {len(network.f)} frequencies, "
                         f"the file has 2 ports and {len(rows)}")
    if not np.all(np.isfinite(network.s)) or not np.allclose(network.z0, 50.0):
        raise ProofError(f"{shown(path)} holds a value that is not finite or a reference other than 50 ohm")
    if np.any(np.diff(network.f) <= 0):
        raise ProofError(f"{shown(path)}: the frequencies do not rise")
    return network


# Reduce S to MSG, k, delta and MAG
def reduce_network(network):
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    msg = np.abs(s21) / np.abs(s12)
    stable = (k >= 1) & (np.abs(delta) < 1)
    gain = np.where(stable, msg * (k - np.sqrt(np.clip(k ** 2 - 1, 0, None))), msg)
    return {
        "frequency_hz": np.rint(network.f).astype(np.int64),
        "msg_db": db(msg),
        "gain_db": db(gain),
        "k": k,
        "delta": np.abs(delta),
        "figure": np.where(stable, "G_MA", "MSG"),
    }


# Read prediction.txt
def read_prediction(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{shown(path)} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1] != PREDICTION_HEADER:
        raise ProofError(f"{shown(path)} does not begin with the header '{' '.join(PREDICTION_HEADER)}'")

    prediction = {configuration: {} for configuration in CONFIGURATIONS}
    for number, words in lines[1:]:
        where = f"{shown(path)} line {number}"
        if len(words) != 6:
            raise ProofError(f"{where} has {len(words)} fields, not 6: '{' '.join(words)}'")
        frequency, configuration, figure = words[:3]
        try:
            frequency_hz = float(frequency)
            gain_db, msg_db, k = (float(word) for word in words[3:])
        except ValueError:
            raise ProofError(f"{where} holds a garbled number: '{' '.join(words)}'")
        if not all(math.isfinite(value) for value in (frequency_hz, gain_db, msg_db, k)) or frequency_hz <= 0:
            raise ProofError(f"{where} holds a value that is not finite or a frequency that is not positive")
        if configuration not in CONFIGURATIONS or figure not in FIGURES:
            raise ProofError(f"{where} names configuration '{configuration}' and figure '{figure}'")

        # Hold the figure to the tool's own rule
        if (figure == "G_MA") != (k >= 1):
            raise ProofError(f"{where} gives {figure} at k = {k}")
        if figure == "MSG" and abs(gain_db - msg_db) > 2e-6:
            raise ProofError(f"{where} gives an MSG of {gain_db} dB beside msg_db {msg_db} dB")

        frequency_hz = int(round(frequency_hz))
        if frequency_hz in prediction[configuration]:
            raise ProofError(f"{where} repeats {configuration} at {frequency_hz} Hz")
        prediction[configuration][frequency_hz] = Prediction(figure, gain_db, msg_db, k)

    for configuration, rows in prediction.items():
        if not rows:
            raise ProofError(f"{shown(path)} has no {configuration} rows")
    return prediction


def check_frequencies(label, found, expected):
    lacking = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    if lacking or extra:
        words = []
        if lacking:
            words.append(f"lacks {', '.join(number_text(f / 1e9) for f in lacking)} GHz")
        if extra:
            words.append(f"has {', '.join(number_text(f / 1e9) for f in extra)} GHz beyond")
        raise ProofError(f"{label} {' and '.join(words)}")


# Compare one configuration's prediction with its data
def compare_configuration(corner, temperature_c, configuration, current_ma, prediction, data, isothermal,
                          isothermal_prediction, expected_hz=None, label=""):
    frequencies = sorted(prediction)
    if expected_hz is not None:
        check_frequencies(f"{label}the prediction of {configuration}", frequencies, expected_hz)
    check_frequencies(f"{label}the isothermal prediction of {configuration}", sorted(isothermal_prediction), frequencies)
    check_frequencies(f"{label}{configuration}.s2p against the prediction,", data["frequency_hz"], frequencies)
    check_frequencies(f"{label}{configuration}_isothermal.s2p against the prediction,",
                      isothermal["frequency_hz"], frequencies)

    points = []
    for frequency_hz in frequencies:
        tool = prediction[frequency_hz]
        isothermal_tool = isothermal_prediction[frequency_hz]
        index = int(np.flatnonzero(data["frequency_hz"] == frequency_hz)[0])
        iso = int(np.flatnonzero(isothermal["frequency_hz"] == frequency_hz)[0])
        points.append(Point(
            corner=corner, temperature_c=temperature_c, configuration=configuration, current_ma=current_ma, frequency_hz=frequency_hz,
            tool=tool,
            data_msg_db=float(data["msg_db"][index]),
            data_gain_db=float(data["gain_db"][index]),
            data_figure=str(data["figure"][index]),
            data_k=float(data["k"][index]),
            isothermal_error_db=larger_error(isothermal_tool.msg_db - float(isothermal["msg_db"][iso]),
                                             isothermal_tool.gain_db - float(isothermal["gain_db"][iso])),
        ))
    return points


# Compare one extraction folder
# prediction.txt carries the thermal branch with the simulator's sign, to
# hold against the self-heated .sp data, and prediction_isothermal.txt
# carries none, to hold against the isothermal data.
def compare_folder(folder, corner, temperature_c, current_ma, expected_hz=FREQUENCIES_HZ):
    folder = Path(folder)
    prediction = read_prediction(folder / "prediction.txt")
    isothermal_prediction = read_prediction(folder / "prediction_isothermal.txt")
    points = []
    for configuration in CONFIGURATIONS:
        data = reduce_network(read_touchstone(folder / f"{configuration}.s2p"))
        isothermal = reduce_network(read_touchstone(folder / f"{configuration}_isothermal.s2p"))
        points += compare_configuration(corner, temperature_c, configuration, current_ma, prediction[configuration],
                                        data, isothermal, isothermal_prediction[configuration], expected_hz,
                                        label=f"{shown(folder)}: ")
    return points


# Read the proof's rows of signoff/pending
def read_pending(text, prefix=ROW_PREFIX, pattern=ROW_KEY):
    rows = {}
    failures = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(prefix):
            continue
        words = line.split(None, 1)
        key = words[0]
        reason = words[1].strip() if len(words) > 1 else ""
        if not pattern.fullmatch(key):
            failures.append(f"pending line {number}: '{key}' is not {prefix}CORNER_TC_CONFIGURATION_ImA_FGHz")
        elif not REASON_FIGURE.search(reason):
            failures.append(f"pending line {number}: {key} has no reason that states the error in dB")
        elif key in rows:
            failures.append(f"pending line {number}: {key} is listed twice")
        else:
            rows[key] = reason
    return rows, failures


def stated_error_db(reason):
    return float(REASON_FIGURE.search(reason).group(1))


# Judge every point against the listed rows
def judge(points, rows, known_keys=None, limit_db=LIMIT_DB):
    # Leave alone rows of points that the plan holds and this run did not reach
    run_keys = {point.key for point in points}
    known_keys = run_keys if known_keys is None else set(known_keys) | run_keys
    verdicts = {}
    failures = []

    for point in points:
        listed = point.key in rows
        if point.is_miss and listed:
            verdicts[point.key] = "MISS listed"
            stated = stated_error_db(rows[point.key])
            if abs(abs(stated) - abs(point.error_db)) > REASON_TOLERANCE_DB:
                failures.append(f"{point.key} is listed with {stated:g} dB, and the run gives {point.error_db:+.2f} dB")
        elif point.is_miss:
            verdicts[point.key] = "MISS unlisted"
            failures.append(f"{point.key} misses by {point.error_db:+.2f} dB and is not listed in signoff/pending")
        elif listed:
            verdicts[point.key] = "STALE listed"
            failures.append(f"{point.key} is listed in signoff/pending but lies within {limit_db:g} dB "
                            f"({point.error_db:+.2f} dB), so its row is stale")
        else:
            verdicts[point.key] = "ok"

        # Hold the figure names where tool and data agree on k
        if (point.tool.k >= 1) == (point.data_k >= 1) and point.tool.figure != point.data_figure:
            failures.append(f"{point.key}: the tool gives {point.tool.figure} at k = {point.tool.k:.4f}, "
                            f"the data {point.data_figure} at k = {point.data_k:.4f}")

    for key in sorted(set(rows) - known_keys):
        failures.append(f"signoff/pending lists {key}, which is no point of the proof")
    unjudged = sorted((set(rows) & known_keys) - run_keys)
    return verdicts, failures, unjudged


def figure_text(point):
    if point.tool.figure == point.data_figure:
        return point.tool.figure
    return f"{point.tool.figure}/{point.data_figure}"


def print_table(points, verdicts):
    header = (f"{'corner':<6} {'T C':>3} {'config':<6} {'Ic mA':>5} {'f GHz':>5} {'figure':<8} "
              f"{'tool MSG':>9} {'data MSG':>9} {'error':>7} {'tool gain':>9} {'data gain':>9} {'error':>7} "
              f"{'data k':>7} {'iso error':>9}  verdict")
    print(header)
    for point in points:
        print(f"{point.corner:<6} {point.temperature_c:>3} {point.configuration:<6} {number_text(point.current_ma):>5} "
              f"{number_text(point.frequency_hz / 1e9):>5} {figure_text(point):<8} "
              f"{point.tool.msg_db:9.3f} {point.data_msg_db:9.3f} {point.msg_error_db:+7.3f} "
              f"{point.tool.gain_db:9.3f} {point.data_gain_db:9.3f} {point.gain_error_db:+7.3f} "
              f"{point.data_k:7.4f} {point.isothermal_error_db:+9.3f}  {verdicts[point.key]}", flush=True)


def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def summary(points, verdicts, failures, scope="", report=None):
    listed = sum(1 for verdict in verdicts.values() if verdict == "MISS listed")
    (report or progress)(f"{count(len(points), 'point')}{scope}, {count(listed, 'listed miss', 'listed misses')}, "
             f"{count(len(failures), 'failure')}")


def temperatures_text(temperatures):
    words = [str(temperature) for temperature in temperatures]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Proof of the tool's MSG and MAG against ngspice's data")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run this corner only, given once for each corner (default: all)")
    parser.add_argument("--temp", action="append", type=int, choices=TEMPERATURES_C,
                        help="run this temperature in C only, given once for each (default: all)")
    parser.add_argument("--build", default=str(BUILD), help="folder of the extractions")
    parser.add_argument("--pending", default=str(PENDING), help="the open items file")
    options = parser.parse_args(arguments)
    corners = tuple(options.corner) if options.corner else CORNERS
    temperatures = tuple(options.temp) if options.temp else TEMPERATURES_C
    scope = f" at {temperatures_text(temperatures)} C"
    if corners != CORNERS:
        scope += f" of {', '.join(corners)} only"

    # Read the listed rows
    pending = Path(options.pending)
    if not pending.is_file():
        progress(f"FAIL {shown(pending)} is missing")
        summary([], {}, [pending], scope)
        return EXIT_FAIL
    rows, failures = read_pending(pending.read_text())
    progress(f"{shown(pending)} lists {count(len(rows), 'row')} of the proof")

    # Extract and compare each run in turn
    points = []
    for corner in corners:
        for temperature in temperatures:
            for current_ma in CURRENTS_MA:
                folder = run_folder(options.build, corner, temperature, current_ma)
                started = time.monotonic()
                try:
                    extract(corner, temperature, current_ma, folder)
                    progress(f"extracted {corner} at {temperature} C and {number_text(current_ma)} mA into "
                             f"{shown(folder)} in {time.monotonic() - started:.1f} s")
                    points += compare_folder(folder, corner, temperature, current_ma)
                except ProofError as error:
                    progress(f"FAIL {error}")
                    failures.append(str(error))

    return judge_and_print(points, rows, plan_keys(), LIMIT_DB, failures, scope, progress)


# Judge and print every point, then the failures and the count
def judge_and_print(points, rows, known_keys, limit_db, failures, scope, report):
    verdicts, judged_failures, unjudged = judge(points, rows, known_keys, limit_db)
    failures = failures + judged_failures
    print(flush=True)
    print_table(points, verdicts)
    print(flush=True)
    for failure in failures:
        report(f"FAIL {failure}")
    if unjudged:
        report(f"{count(len(unjudged), 'row')} of points not compared in this run left unjudged: "
               f"{', '.join(unjudged)}")
    summary(points, verdicts, failures, scope, report)
    return EXIT_FAIL if failures else EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
