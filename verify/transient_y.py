# Transient Y-parameters of one npn13G2

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

CONFIGURATIONS = ("ce", "cb")
CORNERS = ("typ", "bcs", "wcs")
PORTS = (1, 2)
Y_HEADER = ["frequency_hz", "y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im"]

# Transient set-up
AMPLITUDE_V = 1e-3
MEASURED_PERIODS = 20
SETTLE_TIME_CONSTANTS = 15

# Take 400 steps a period, because the trapezoidal rule's frequency error,
# (2 pi / steps)^2 / 12, is 0.002 percent there and 0.008 percent at 200
STEPS_PER_PERIOD = 400

# Solver options of the transient decks
# At reltol 1e-7 a self-heated device's collector current carries about
# 5 pA of error at the fundamental whatever the amplitude, 0.04 percent of
# CB y12 at 1 mV; 1e-8 takes it below 1e-5 percent. trtol=1000 keeps the
# step at its limit throughout, since a step cut by the truncation error
# makes the trapezoidal currents ring.
TOLERANCES = "method=trap reltol=1e-8 abstol=1e-18 vntol=1e-12 chgtol=1e-20 trtol=1000"

# Refuse a run of more steps than this before it starts
MAXIMUM_STEPS = 2_000_000

# Guard against a hung ngspice only, as a run of MAXIMUM_STEPS takes under a minute
RUN_TIMEOUT_S = 1800

# Thermal values of the kit's VBIC card, printed by the .op deck
THERMAL_NAMES = ("@x1:npn13g2_nx_vbic[rth]", "@x1:npn13g2_nx_vbic[cth]")

EXIT_PASS = 0
EXIT_FAIL = 1

# Lines of an ngspice log that tell a failed run
LOG_FAILURE = re.compile(r"error|fatal|abort|singular|too small|cannot|can't|could not|not found|no such|"
                         r"unknown|undefined|too many|too few", re.IGNORECASE)


class TransientError(Exception):
    pass


def progress(message):
    print(f"transient_y: {message}", flush=True)


def shown(path):
    # Print paths inside the repository from its root
    path = Path(path).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def frequency_text(frequency_hz):
    return f"{frequency_hz / 1e9:g} GHz"


# Check the bias arguments
def check_bias(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise):
    if configuration not in CONFIGURATIONS:
        raise TransientError(f"unknown configuration '{configuration}', expected ce or cb")
    if corner not in CORNERS:
        raise TransientError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    if not isinstance(nx, int) or not 1 <= nx <= 10:
        raise TransientError(f"Nx '{nx}' is not a whole number from 1 to 10")
    for name, value in (("temperature", temperature_c), ("VBE", vbe), ("VCE", vce)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransientError(f"the {name} '{value}' is not a finite number")
    if isothermal_rise is not None and not (isinstance(isothermal_rise, (int, float)) and isothermal_rise >= 0):
        raise TransientError(f"the isothermal rise '{isothermal_rise}' is not a number of kelvin from 0 up")


def check_frequency(frequency_hz):
    if not isinstance(frequency_hz, (int, float)) or not frequency_hz > 0 or not math.isfinite(frequency_hz):
        raise TransientError(f"the frequency '{frequency_hz}' is not a positive number of Hz")


# Write the corner, the device and its sources
# Every source sits at its DC value; a caller adds a sine or an AC
# magnitude to the driven port's source.
def circuit_lines(title, configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise, drives):
    device = f"npn13G2 Nx={nx}"
    if isothermal_rise is not None:
        device += f" selft=0 dtemp={isothermal_rise:.9g}"
    lines = [title, f".lib cornerHBT.lib hbt_{corner}", f".temp {temperature_c:.9g}"]

    # Drive the base in CE and the emitter in CB
    if configuration == "ce":
        lines += [f"Vport1 b 0 dc {vbe:.9g} {drives[1]}", f"Vport2 c 0 dc {vce:.9g} {drives[2]}",
                  f"X1 c b 0 0 {device}"]
    else:
        lines += [f"Vbase b 0 dc {vbe:.9g}", f"Vport1 e 0 dc 0 {drives[1]}", f"Vport2 c 0 dc {vce:.9g} {drives[2]}",
                  f"X1 c b e 0 {device}"]
    return lines


def port_node(configuration, port):
    return {("ce", 1): "b", ("cb", 1): "e"}.get((configuration, port), "c")


# Write the .op deck that prints the thermal values
def op_deck(configuration, corner, temperature_c, nx, vbe, vce):
    lines = circuit_lines("npn13G2 thermal values", configuration, corner, temperature_c, nx, vbe, vce, None,
                          {1: "", 2: ""})
    lines += [".control", "set num_threads=1", "option numdgt=10", "op", "let ic = -i(vport2)", "print ic"]
    lines += [f"print {name}" for name in THERMAL_NAMES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Write one transient deck with a sine on the driven port
def transient_deck(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise, port, amplitude,
                   frequency_hz, settle_periods):
    dc = {1: vbe if configuration == "ce" else 0.0, 2: vce}[port]
    drives = {1: "", 2: ""}
    drives[port] = f"sin({dc:.9g} {amplitude:.9g} {frequency_hz:.12g})"
    lines = circuit_lines(f"npn13G2 {configuration} transient, port {port} driven", configuration, corner,
                          temperature_c, nx, vbe, vce, isothermal_rise, drives)
    lines.append(f".options {TOLERANCES}")

    # Keep the measured periods and two steps before them
    # ngspice writes its first point up to a step after the start it is given.
    period = 1.0 / frequency_hz
    step = period / STEPS_PER_PERIOD
    start = settle_periods * period - 2 * step
    stop = (settle_periods + MEASURED_PERIODS) * period
    vectors = f"v({port_node(configuration, port)}) i(vport1) i(vport2)"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"tran {step:.12g} {stop:.12g} {start:.12g} {step:.12g}",
              f"wrdata wave.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


# Write the .ac deck that drives each port in turn
def ac_deck(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise, frequency_hz):
    lines = circuit_lines(f"npn13G2 {configuration} ac", configuration, corner, temperature_c, nx, vbe, vce,
                          isothermal_rise, {1: "ac 0", 2: "ac 0"})
    lines += [f".options {TOLERANCES}", ".control", "set num_threads=1", "option numdgt=15"]
    for port in PORTS:
        other = 3 - port
        node = port_node(configuration, port)
        lines += [f"alter vport{port} acmag = 1", f"alter vport{other} acmag = 0",
                  f"ac lin 1 {frequency_hz:.12g} {frequency_hz:.12g}"]
        for row in PORTS:
            name = f"y{row}{port}"
            lines += [f"let {name} = -i(vport{row}) / v({node})", f"let {name}_re = real({name})",
                      f"let {name}_im = imag({name})", f"print {name}_re", f"print {name}_im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Run one deck in its own folder
def run_deck(folder, name, text):
    # Remove the last run, so that a file ngspice fails to write can't survive
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TransientError("PDK_ROOT is unset, so the kit can't be found")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise TransientError(f"the kit under PDK_ROOT={root} has no ngspice set-up file {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # Run with one thread and keep the log
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise TransientError(f"cannot run ngspice: {error}")
    except subprocess.TimeoutExpired:
        raise TransientError(f"ngspice on {shown(deck)} timed out after {RUN_TIMEOUT_S} s")
    text = result.stdout + result.stderr
    log.write_text(text)

    # Fail on a non-zero exit and on any failure line but the echoed title
    if result.returncode != 0:
        raise TransientError(f"ngspice exited {result.returncode} on {shown(deck)}: {first_failure(text)}, "
                             f"see {shown(log)}")
    for line in text.splitlines():
        if LOG_FAILURE.search(line) and not line.startswith("Circuit: "):
            raise TransientError(f"ngspice reported '{line.strip()}' on {shown(deck)}, see {shown(log)}")
    return text, log


def first_failure(text):
    lines = [line.strip() for line in text.splitlines() if LOG_FAILURE.search(line)]
    return lines[0] if lines else "no error line in the log"


def finite_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise TransientError(f"{where} holds a garbled number '{word}'")
    if not math.isfinite(value):
        raise TransientError(f"{where} holds a value that is not finite, '{word}'")
    return value


# Read values printed as "name = number" from a log
def printed_values(text, names, log):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise TransientError(f"{shown(log)} prints {name} twice")
        found[name] = finite_number(match.group(2), f"{shown(log)} line '{line.strip()}'")
    lacking = [name for name in names if name not in found]
    if lacking:
        raise TransientError(f"{shown(log)} has no value for {', '.join(lacking)}")
    return found


# Find the settle time in whole periods
# The electrothermal loop moves the thermal pole down by up to about 1.3x,
# so 15 time constants leave at least 10 of the slowed pole.
def settle_periods(folder, configuration, corner, temperature_c, nx, vbe, vce, frequency_hz):
    text, log = run_deck(folder, "op", op_deck(configuration, corner, temperature_c, nx, vbe, vce))
    values = printed_values(text, ("ic",) + THERMAL_NAMES, log)
    rth, cth = (values[name] for name in THERMAL_NAMES)
    if not (rth > 0 and cth > 0):
        raise TransientError(f"{shown(log)} gives rth {rth} K/W and cth {cth} J/K, not both positive")
    time_constant = rth * cth
    periods = math.ceil(SETTLE_TIME_CONSTANTS * time_constant * frequency_hz)
    progress(f"{configuration} at {frequency_text(frequency_hz)}: self-heated Ic {values['ic'] * 1e3:.4f} mA, "
             f"rth {rth:.1f} K/W, cth {cth * 1e12:.3g} pJ/K, settle {periods} periods")
    return periods, time_constant


# Read one wrdata file of a transient deck
def read_wave(path, names):
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"ngspice wrote no {shown(path)}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != ["time"] + names:
        raise TransientError(f"{shown(path)} does not begin with the header 'time {' '.join(names)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        where = f"{shown(path)} line {number}"
        if len(words) != len(names) + 1:
            raise TransientError(f"{where} has {len(words)} fields, not {len(names) + 1}")
        rows.append([finite_number(word, where) for word in words])
    if len(rows) < 2:
        raise TransientError(f"{shown(path)} holds fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TransientError(f"{shown(path)}: the time points do not rise")
    return data


# Take the complex fundamental of each column over the measured periods
def fundamentals(data, frequency_hz, start, path):
    period = 1.0 / frequency_hz
    stop = start + MEASURED_PERIODS * period

    # Refuse a file that misses part of the window by more than a hundredth of a step
    slack = 0.01 * period / STEPS_PER_PERIOD
    if data[0, 0] > start + slack or data[-1, 0] < stop - slack:
        raise TransientError(f"{shown(path)} covers {data[0, 0]:.6g} s to {data[-1, 0]:.6g} s, "
                             f"not the window {start:.6g} s to {stop:.6g} s")

    # Interpolate onto a uniform grid of whole periods, without its end point
    count = MEASURED_PERIODS * STEPS_PER_PERIOD
    grid = start + period * np.arange(count) / STEPS_PER_PERIOD
    phasor = np.exp(-2j * np.pi * np.arange(count) / STEPS_PER_PERIOD)
    return [2.0 * np.mean(np.interp(grid, data[:, 0], data[:, column]) * phasor)
            for column in range(1, data.shape[1])]


# Run one driven port and return its column of Y
def drive_port(folder, configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise, port, amplitude,
               frequency_hz, periods):
    started = time.monotonic()
    run = Path(folder) / f"port{port}"
    deck = transient_deck(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise, port, amplitude,
                          frequency_hz, periods)
    run_deck(run, "transient", deck)

    # Take the fundamentals of the driven voltage and both source currents
    names = [f"v({port_node(configuration, port)})", "i(vport1)", "i(vport2)"]
    path = run / "wave.txt"
    voltage, source1, source2 = fundamentals(read_wave(path, names), frequency_hz, periods / frequency_hz, path)
    if not abs(voltage) > 0.5 * amplitude:
        raise TransientError(f"{shown(path)} gives a port voltage of {abs(voltage):.4g} V against the sine's "
                             f"{amplitude:.4g} V")
    heating = "isothermal" if isothermal_rise is not None else "self-heated"
    progress(f"{configuration} {heating} at {frequency_text(frequency_hz)}, {amplitude * 1e3:g} mV on port {port}: "
             f"{time.monotonic() - started:.1f} s")

    # Take the current into the device, which is -i(source)
    return np.array([-source1, -source2]) / voltage


# Measure the Y-parameters of one bias and frequency from transient runs
def measure(configuration, corner, temperature_c, nx, vbe, vce, frequency_hz, folder, amplitude=AMPLITUDE_V,
            isothermal_rise=None):
    check_bias(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise)
    check_frequency(frequency_hz)
    if not (isinstance(amplitude, (int, float)) and 0 < amplitude <= 0.1):
        raise TransientError(f"the amplitude '{amplitude}' is not a number of V above 0 and up to 0.1")
    folder = Path(folder)

    # Settle by the self-heated device's time constant in either case
    periods, time_constant = settle_periods(folder / "op", configuration, corner, temperature_c, nx, vbe, vce,
                                            frequency_hz)
    steps = (periods + MEASURED_PERIODS) * STEPS_PER_PERIOD
    if steps > MAXIMUM_STEPS:
        raise TransientError(f"{frequency_text(frequency_hz)} needs {steps} steps to settle "
                             f"{time_constant * 1e9:.3g} ns of thermal time constant, more than the "
                             f"{MAXIMUM_STEPS} allowed")

    # Drive each port in its own run, both runs at once
    with ThreadPoolExecutor(max_workers=len(PORTS)) as pool:
        columns = list(pool.map(lambda port: drive_port(folder, configuration, corner, temperature_c, nx, vbe, vce,
                                                        isothermal_rise, port, amplitude, frequency_hz, periods),
                                PORTS))
    return np.column_stack(columns)


# Take the Y-parameters of one bias and frequency from ngspice's .ac
def ac_y(configuration, corner, temperature_c, nx, vbe, vce, frequency_hz, folder, isothermal_rise=None):
    check_bias(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise)
    check_frequency(frequency_hz)
    text, log = run_deck(folder, "ac", ac_deck(configuration, corner, temperature_c, nx, vbe, vce, isothermal_rise,
                                               frequency_hz))
    names = [f"y{row}{column}_{part}" for row in PORTS for column in PORTS for part in ("re", "im")]
    values = printed_values(text, names, log)
    return np.array([[complex(values[f"y{row}{column}_re"], values[f"y{row}{column}_im"]) for column in PORTS]
                     for row in PORTS])


# Write y.txt, one line a frequency
def write_y(path, frequencies_hz, matrices):
    lines = [" ".join(Y_HEADER)]
    for frequency_hz, y in zip(frequencies_hz, matrices):
        fields = [f"{frequency_hz:.12g}"]
        for row in range(2):
            for column in range(2):
                fields += [f"{y[row, column].real:.12e}", f"{y[row, column].imag:.12e}"]
        lines.append(" ".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


# Read y.txt back into frequencies and 2x2 matrices
def read_y(path):
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"{shown(path)} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines or lines[0][1] != Y_HEADER:
        raise TransientError(f"{shown(path)} does not begin with the header '{' '.join(Y_HEADER)}'")
    if len(lines) < 2:
        raise TransientError(f"{shown(path)} holds no data lines")

    frequencies_hz = []
    matrices = []
    for number, words in lines[1:]:
        where = f"{shown(path)} line {number}"
        if len(words) != len(Y_HEADER):
            raise TransientError(f"{where} has {len(words)} fields, not {len(Y_HEADER)}")
        values = [finite_number(word, where) for word in words]
        if values[0] <= 0:
            raise TransientError(f"{where} gives a frequency that is not positive")
        frequencies_hz.append(values[0])
        parts = np.array(values[1:])
        matrices.append((parts[0::2] + 1j * parts[1::2]).reshape(2, 2))
    if np.any(np.diff(frequencies_hz) <= 0):
        raise TransientError(f"{shown(path)}: the frequencies do not rise")
    return np.array(frequencies_hz), np.array(matrices)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Y-parameters of one npn13G2 from transient runs")
    parser.add_argument("--config", required=True, choices=CONFIGURATIONS, help="ce or cb")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--temp", required=True, type=float, help="temperature in C")
    parser.add_argument("--nx", required=True, type=int, help="emitter stripes")
    parser.add_argument("--vbe", required=True, type=float, help="base to emitter in V")
    parser.add_argument("--vce", required=True, type=float, help="collector to emitter in V")
    parser.add_argument("--isothermal", type=float, metavar="KELVIN",
                        help="switch self-heating off and raise the device by this much instead")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_V, help="sine amplitude in V (default 1 mV)")
    parser.add_argument("--freq", required=True, type=float, action="append",
                        help="frequency in Hz, given once for each frequency")
    parser.add_argument("--folder", required=True, help="run folder")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    path = folder / "y.txt"

    # Remove the last table, so that a failed run leaves none
    folder.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)

    # Measure each frequency in its own folder, then write and read back the table
    started = time.monotonic()
    frequencies = sorted(set(options.freq))
    try:
        matrices = [measure(options.config, options.corner, options.temp, options.nx, options.vbe, options.vce,
                            frequency_hz, folder / f"{frequency_hz:.12g}Hz", options.amplitude, options.isothermal)
                    for frequency_hz in frequencies]
        write_y(path, frequencies, matrices)
        read_y(path)
    except TransientError as error:
        progress(f"FAIL {error}")
        return EXIT_FAIL
    progress(f"wrote {shown(path)} with {len(frequencies)} frequencies in {time.monotonic() - started:.1f} s")
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
