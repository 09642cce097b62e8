# Invariants held against scikit-rf

import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

REPOSITORY = Path(__file__).resolve().parents[1]
PRINTER = REPOSITORY / "tests" / "print_invariants.tcl"
MODEL = REPOSITORY / "tests" / "print_model.tcl"
CASES = REPOSITORY / "tests" / "cases"
REFERENCE_OHM = 50.0


def progress(message):
    print(f"test_invariants_skrf: {message}", flush=True)


def network_with_k(k):
    # Solve the real part of y11 that gives the asked Rollett k
    y12 = -1e-4 - 5e-4j
    y21 = 3e-2 - 1e-2j
    y22 = 1e-3 + 2e-3j
    product = y12 * y21
    real = (k * abs(product) + product.real) / (2.0 * y22.real)
    return np.array([[real + 1e-2j, y12], [y21, y22]])


def tool_figures(kind, matrix):
    # Ask the Tcl package for the figures of one two-port
    parts = []
    for value in np.asarray(matrix).reshape(4):
        parts += [repr(float(value.real)), repr(float(value.imag))]
    result = subprocess.run(["tclsh", str(PRINTER), kind, str(REFERENCE_OHM), *parts],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, rest = line.split(" ", 1)
        if rest.startswith("error:"):
            figures[name] = rest
        elif name in ("h", "y", "z", "abcd", "s"):
            values = [float(word) for word in rest.split()]
            figures[name] = (np.array(values[0::2]) + 1j * np.array(values[1::2])).reshape(2, 2)
        else:
            figures[name] = float(rest)
    assert set(figures) == {"k", "msg", "u", "mu", "delta", "gma", "eq16", "h", "y", "z", "abcd", "s"}, result.stdout
    return figures


def skrf_network(s):
    return skrf.Network(frequency=skrf.Frequency(1, 1, 1, unit="GHz"), s=s.reshape(1, 2, 2), z0=REFERENCE_OHM)


def db(ratio):
    return 10.0 * np.log10(ratio)


def mu_of(s):
    # Edwards-Sinsky mu from S, written out here as a second computation
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - delta * np.conj(s[0, 0])) + abs(s[0, 1] * s[1, 0]))


def compare_with_skrf(label, kind, matrix, s):
    figures = tool_figures(kind, matrix)
    network = skrf_network(s)
    checks = {
        "k": (figures["k"], network.stability[0], 1e-9),
        "MSG dB": (db(figures["msg"]), db(network.max_stable_gain[0]), 0.01),
        "G_MA dB": (db(figures["gma"]), db(network.max_gain[0]), 0.01),
        "U dB": (db(figures["u"]), db(network.unilateral_gain[0]), 0.01),
        "mu": (figures["mu"], mu_of(s), 1e-9),
    }
    for name, (tool, reference, tolerance) in checks.items():
        progress(f"{label}: {name} tool {tool:.6f}, scikit-rf {reference:.6f}")
        assert abs(tool - reference) <= tolerance * (1.0 if "dB" in name else max(1.0, abs(reference))), name
    assert np.max(np.abs(figures["s"] - s)) < 1e-12, "S of the tool differs from scikit-rf's"
    return figures


def test_k_1p1_network_against_skrf():
    y = network_with_k(1.1)
    s = skrf.network.y2s(y.reshape(1, 2, 2), z0=REFERENCE_OHM)[0]
    figures = compare_with_skrf("k = 1.1 network", "y", y, s)
    gap = db(figures["gma"]) - db(figures["eq16"])
    progress(f"k = 1.1 network: G_MA over equation 16 is {gap:.3f} dB")
    assert abs(gap - 1.50) < 0.01


@pytest.mark.parametrize("frequency", [6e10, 1e11])
def test_ce_model_against_skrf(frequency):
    # Take the CE model of the unit element set where k is above 1
    result = subprocess.run(["tclsh", str(MODEL), str(CASES / "elements_unit.txt"), "ce", str(frequency)],
                            capture_output=True, text=True, timeout=60, check=True)
    values = [float(word) for word in result.stdout.split()[1:]]
    h = (np.array(values[0::2]) + 1j * np.array(values[1::2])).reshape(2, 2)
    s = skrf.network.h2s(h.reshape(1, 2, 2), z0=REFERENCE_OHM)[0]
    figures = compare_with_skrf(f"CE model at {frequency / 1e9:g} GHz", "h", h, s)
    assert figures["k"] > 1.0


def test_unstable_network_has_no_gma():
    y = network_with_k(0.999)
    figures = tool_figures("y", y)
    progress(f"k = 0.999 network: {figures['gma']}")
    assert figures["gma"].startswith("error: invariants: G_MA needs k >= 1")
    s = skrf.network.y2s(y.reshape(1, 2, 2), z0=REFERENCE_OHM)[0]
    assert skrf_network(s).stability[0] < 1.0



def test_conversions_against_skrf():
    # Convert one network with four unequal complex entries both ways
    h = np.array([[120 - 35j, 0.02 + 0.07j], [80 - 60j, 3e-4 + 2e-3j]])
    figures = tool_figures("h", h)
    s = skrf.network.h2s(h.reshape(1, 2, 2), z0=REFERENCE_OHM)[0]
    references = {
        "s": s,
        "y": skrf.network.s2y(s.reshape(1, 2, 2), z0=REFERENCE_OHM)[0],
        "z": skrf.network.s2z(s.reshape(1, 2, 2), z0=REFERENCE_OHM)[0],
        "abcd": skrf.network.s2a(s.reshape(1, 2, 2), z0=REFERENCE_OHM)[0],
        "h": skrf.network.s2h(s.reshape(1, 2, 2), z0=REFERENCE_OHM)[0],
    }
    for kind, reference in references.items():
        error = np.max(np.abs(figures[kind] - reference) / np.abs(reference))
        progress(f"H to {kind.upper()}: largest relative difference from scikit-rf {error:.2g}")
        assert error < 1e-9, kind
