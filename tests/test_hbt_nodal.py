# HBT model equations held against nodal solutions

import subprocess
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
MODEL = REPOSITORY / "tests" / "print_model.tcl"
CASES = REPOSITORY / "tests" / "cases"
FREQUENCIES = [1e8, 1e9, 2.4e9, 5e9, 1e10, 2e10, 5e10, 1e11]
ELEMENT_SETS = ["elements_unit.txt", "elements_rb_larger.txt", "elements_rex_larger.txt"]
TOLERANCE_DB = 0.01
TOLERANCE_DEGREES = 0.1


def progress(message):
    print(f"test_hbt_nodal: {message}", flush=True)


def read_elements(name):
    # Read the element set as the Tcl package does, a name and a value a line
    values = {}
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            key, value = line.split()
            values[key] = value if key == "device" else float(value)
    return values


def model_h(name, configuration):
    # Ask the Tcl package for the H-parameters of equations 1 to 8
    result = subprocess.run(["tclsh", str(MODEL), str(CASES / name), configuration,
                             *[repr(frequency) for frequency in FREQUENCIES]],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        values = [float(word) for word in line.split()]
        rows[values[0]] = np.array(values[1::2]) + 1j * np.array(values[2::2])
    assert sorted(rows) == FREQUENCIES, result.stdout
    return rows


def stamp(matrix, first, second, admittance):
    # Add an admittance between two nodes, None being the common node
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row is not None and column is not None:
            matrix[row, column] += sign * admittance


def transconductance(matrix, source, sink, positive, negative, gm):
    # Add a current gm (v_positive - v_negative) from node source to node sink
    for node, sign in ((source, 1), (sink, -1)):
        if node is None:
            continue
        if positive is not None:
            matrix[node, positive] += sign * gm
        if negative is not None:
            matrix[node, negative] -= sign * gm


def port_h(matrix):
    # Fold the internal nodes into the two ports, then take H from Y
    ports, inner = matrix[:2, :2], matrix[2:, 2:]
    y = ports - matrix[:2, 2:] @ np.linalg.solve(inner, matrix[2:, :2])
    determinant = y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]
    return np.array([1 / y[0, 0], -y[0, 1] / y[0, 0], y[1, 0] / y[0, 0], determinant / y[0, 0]])


def substrate_nodes(e):
    # Count the substrate node of the collector-substrate branch, if any
    return 1 if e.get("c_cs", 0.0) > 0.0 else 0


def stamp_substrate(matrix, e, omega, collector, substrate):
    # Join the collector to the substrate node through C_cs, and the node to
    # the common terminal through r_sub parallel to C_sub
    if substrate is None:
        return
    stamp(matrix, collector, substrate, 1j * omega * e["c_cs"])
    stamp(matrix, substrate, None, 1 / e["r_sub"] + 1j * omega * e.get("c_sub", 0.0))


def inner_mu(e, omega):
    # The inner part of C_mu, behind rb, with g_mu across it
    return e.get("g_mu", 0.0) + 1j * omega * (e["c_mu"] - e.get("c_mu_outer", 0.0))


def ce_nodal(e, frequency):
    # Fig. 1(a): nodes B, C, then B', E', C' and the substrate; the emitter is common
    omega = 2 * np.pi * frequency
    base, collector, inner_base, inner_emitter, inner_collector = range(5)
    substrate = 5 if substrate_nodes(e) else None
    matrix = np.zeros((5 + substrate_nodes(e),) * 2, complex)
    stamp(matrix, base, inner_base, 1 / e["rb"])
    stamp(matrix, inner_base, inner_emitter, 1 / e["r_pi"] + 1j * omega * e["c_pi"])
    stamp(matrix, inner_emitter, None, 1 / e["rex"])
    stamp(matrix, inner_base, inner_collector, inner_mu(e, omega))
    stamp(matrix, inner_collector, collector, 1 / e["rc"])

    # Join the outer part of C_mu from the base terminal to the collector terminal
    stamp(matrix, base, collector, 1j * omega * e.get("c_mu_outer", 0.0))

    # Join the base-emitter overlap across the base and emitter terminals
    stamp(matrix, base, None, 1j * omega * e.get("c_pi_outer", 0.0))
    stamp_substrate(matrix, e, omega, collector, substrate)

    # Place ro across the external collector and emitter, as equation 4 does
    stamp(matrix, collector, None, 1 / e["ro"])
    transconductance(matrix, inner_collector, inner_emitter, inner_base, inner_emitter, e["gm"])
    return port_h(matrix)


def cb_nodal(e, frequency):
    # Fig. 1(b): nodes E, C, then B', E', C' and the substrate; the base is common
    omega = 2 * np.pi * frequency
    emitter, collector, inner_base, inner_emitter, inner_collector = range(5)
    substrate = 5 if substrate_nodes(e) else None
    matrix = np.zeros((5 + substrate_nodes(e),) * 2, complex)
    stamp(matrix, emitter, inner_emitter, 1 / e["rex"])

    # Z2 is r_e in parallel with C_pi, with r_e = 1 / (gm + 1/r_pi)
    stamp(matrix, inner_emitter, inner_base, e["gm"] + 1 / e["r_pi"] + 1j * omega * e["c_pi"])
    stamp(matrix, inner_base, None, 1 / e["rb"])
    stamp(matrix, inner_base, inner_collector, inner_mu(e, omega))
    stamp(matrix, inner_collector, collector, 1 / e["rc"])
    transconductance(matrix, inner_collector, inner_base, inner_base, inner_emitter, e["gm"])

    # Join the outer part of C_mu from the common base to the collector terminal
    stamp(matrix, collector, None, 1j * omega * e.get("c_mu_outer", 0.0))

    # Join the base-emitter overlap across the emitter and the common base
    stamp(matrix, emitter, None, 1j * omega * e.get("c_pi_outer", 0.0))
    stamp_substrate(matrix, e, omega, collector, substrate)

    # Place ro from the inner collector to the inner emitter, as equation 6 does
    stamp(matrix, inner_collector, inner_emitter, 1 / e["ro"])
    return port_h(matrix)


def differences(model, nodal):
    ratio = model / nodal
    return np.abs(20 * np.log10(np.abs(ratio))), np.abs(np.angle(ratio, deg=True))


def hold_against_nodal(name, configuration, solve):
    elements = read_elements(name)
    model = model_h(name, configuration)
    failures = []
    for frequency in FREQUENCIES:
        magnitude, phase = differences(model[frequency], solve(elements, frequency))
        progress(f"{configuration.upper()} {name} at {frequency / 1e9:g} GHz: largest difference "
                 f"{magnitude.max():.2g} dB and {phase.max():.2g} degrees")
        for index, entry in enumerate(("h11", "h12", "h21", "h22")):
            if magnitude[index] > TOLERANCE_DB or phase[index] > TOLERANCE_DEGREES:
                failures.append(f"{entry} at {frequency / 1e9:g} GHz differs by {magnitude[index]:.3g} dB "
                                f"and {phase[index]:.3g} degrees")
    return failures


def test_ce_h_parameters_match_nodal_solution():
    # The gate of finding R3, on the unit element set
    failures = hold_against_nodal("elements_unit.txt", "ce", ce_nodal)
    assert not failures, "CE equations 1 to 4 differ from the nodal solution of Fig. 1(a): " + "; ".join(failures)


def test_ce_h_re_sign_at_5_ghz():
    # Re(h_re) at 5 GHz and 1 mA, positive as derived
    model = model_h("elements_unit.txt", "ce")[5e9][1]
    nodal = ce_nodal(read_elements("elements_unit.txt"), 5e9)[1]
    progress(f"Re(h_re) at 5 GHz: model {model.real:+.4f}, nodal {nodal.real:+.4f}")
    assert model.real > 0 and abs(model.real - nodal.real) < 1e-6


@pytest.mark.parametrize("name", ELEMENT_SETS[1:])
def test_ce_other_element_sets(name):
    failures = hold_against_nodal(name, "ce", ce_nodal)
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("name", ELEMENT_SETS)
def test_cb_h_parameters_match_t_circuit(name):
    # Equations 5 and 7 leave ro out and differ from the T circuit by a
    # few 1e-4 dB, far inside the tolerance
    failures = hold_against_nodal(name, "cb", cb_nodal)
    assert not failures, "CB equations 5 to 8 differ from the T circuit of Fig. 1(b): " + "; ".join(failures)


@pytest.mark.parametrize("configuration", ["ce", "cb"])
def test_outer_c_mu_matches_nodal_solution(configuration):
    # The outer part of C_mu joins the base and collector terminals
    solve = ce_nodal if configuration == "ce" else cb_nodal
    failures = hold_against_nodal("elements_outer.txt", configuration, solve)
    assert not failures, "; ".join(failures)



@pytest.mark.parametrize("configuration", ["ce", "cb"])
def test_parasitic_elements_match_nodal_solution(configuration):
    # g_mu, the base-emitter overlap and the collector-substrate branch
    solve = ce_nodal if configuration == "ce" else cb_nodal
    failures = hold_against_nodal("elements_parasitic.txt", configuration, solve)
    assert not failures, "; ".join(failures)
