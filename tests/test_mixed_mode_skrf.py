# Mixed-mode reduction held against scikit-rf

import subprocess
from pathlib import Path

import numpy as np
import skrf

REPOSITORY = Path(__file__).resolve().parents[1]
PRINTER = REPOSITORY / "tests" / "print_pair_sp.tcl"
TOUCHSTONE = REPOSITORY / "tests" / "cases" / "pair_sp" / "pair_extracted_tt_27C.s4p"


def progress(message):
    print(f"test_mixed_mode_skrf: {message}", flush=True)


def tool_output():
    # Ask the Tcl package for its reduction of the file
    result = subprocess.run(["tclsh", str(PRINTER), str(TOUCHSTONE)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    points, admittances, figures = [], {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "point":
            points.append([float(word) for word in words[1:]])
        elif words[0] in ("y31", "y42"):
            admittances[words[0]] = complex(float(words[1]), float(words[2]))
        elif words[0] == "figure":
            figures[words[1]] = float(words[2])
    assert points and admittances and figures, result.stdout
    return np.array(points), admittances, figures


def skrf_network():
    # Read the file as it stands
    network = skrf.Network(str(TOUCHSTONE))
    assert network.nports == 4
    return network


def mixed_mode(network):
    # Reduce with ports 0 and 1 as the input pair and 2 and 3 as the output pair,
    # which se2gmm with p=2 takes in this order and returns as d0, d1, c0, c1
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


def test_sdd_matches_skrf():
    progress(f"reducing {TOUCHSTONE.name} in Tcl and in scikit-rf")
    points, _, _ = tool_output()
    network = skrf_network()
    mixed = mixed_mode(network)
    sdd11 = 20.0 * np.log10(np.abs(mixed.s[:, 0, 0]))
    sdd21 = 20.0 * np.log10(np.abs(mixed.s[:, 1, 0]))
    assert np.allclose(points[:, 0], network.f, rtol=1e-9)
    worst_s11 = np.max(np.abs(points[:, 1] - sdd11))
    worst_s21 = np.max(np.abs(points[:, 2] - sdd21))
    progress(f"largest difference: Sdd11 {worst_s11:.2e} dB, Sdd21 {worst_s21:.2e} dB over {len(sdd11)} points")
    assert worst_s11 < 0.01
    assert worst_s21 < 0.01


def test_transadmittance_and_figures_match_skrf():
    progress("comparing the transadmittance and the figures at 2.4 and 3.5 GHz")
    _, admittances, figures = tool_output()
    network = skrf_network()
    index = int(np.argmin(np.abs(network.f - 2.4e9)))
    y31 = network.y[index, 2, 0]
    y42 = network.y[index, 3, 1]
    assert abs(admittances["y31"] - y31) <= 1e-6 * abs(y31)
    assert abs(admittances["y42"] - y42) <= 1e-6 * abs(y42)
    imbalance = 100.0 * abs(y31 - y42) / abs((y31 + y42) / 2.0)
    progress(f"imbalance: tool {figures['pair_imbalance_pct']:.4f} %, scikit-rf {imbalance:.4f} %")
    assert abs(figures["pair_imbalance_pct"] - imbalance) < 1e-4

    # Band maximum of Sdd11 from 1.5 to 3.5 GHz
    mixed = mixed_mode(network)
    band = (network.f >= 1.5e9 - 1.0) & (network.f <= 3.5e9 + 1.0)
    largest = np.max(20.0 * np.log10(np.abs(mixed.s[band, 0, 0])))
    progress(f"pair_s11_db: tool {figures['pair_s11_db']:.4f} dB, scikit-rf {largest:.4f} dB")
    assert abs(figures["pair_s11_db"] - largest) < 0.01

    # Side capacitance from the input impedance that Sdd11 gives at 3.5 GHz,
    # with the output ports terminated as in the bench
    top = int(np.argmin(np.abs(network.f - 3.5e9)))
    sdd11 = mixed.s[top, 0, 0]
    zdd = 100.0 * (1.0 + sdd11) / (1.0 - sdd11)
    capacitance = (2.0 / zdd).imag / (2.0 * np.pi * network.f[top]) * 1e15
    progress(f"pair_cin_ff: tool {figures['pair_cin_ff']:.4f} fF, scikit-rf {capacitance:.4f} fF")
    assert abs(figures["pair_cin_ff"] - capacitance) < 1e-6 * capacitance
