# sp bench reduction held against scikit-rf

import re
import subprocess
from pathlib import Path

import numpy as np
import skrf

from pair_sp_runs import run, write_header

REPOSITORY = Path(__file__).resolve().parents[1]
PAIR_TOUCHSTONE = REPOSITORY / "tests" / "cases" / "pair_sp" / "pair_extracted_tt_27C.s4p"
NETLIST = REPOSITORY / "build" / "netlist" / "driver_2g4.spice"
WORK = REPOSITORY / "build" / "tests" / "sp_skrf"


def progress(message):
    print(f"test_sp_skrf: {message}", flush=True)


def mixed_mode(path):
    # Reduce with ports 0 and 1 as the input pair and 2 and 3 as the output
    # pair, which se2gmm with p=2 returns as d0, d1, c0, c1
    network = skrf.Network(str(path))
    assert network.nports == 4
    network.se2gmm(p=2)
    return network


def mu(s):
    # Edwards-Sinsky mu of each point of an f x 2 x 2 array
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rollett_k(s, frequency):
    # Rollett k of each point, by scikit-rf's own stability property
    return skrf.Network(frequency=frequency, s=s, z0=50).stability


def test_common_mode_matches_skrf():
    progress(f"reducing {PAIR_TOUCHSTONE.name} to the common mode in Tcl and in scikit-rf")
    result = subprocess.run(["tclsh", str(REPOSITORY / "tests" / "print_sp.tcl"), str(PAIR_TOUCHSTONE)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    points = np.array([[float(word) for word in line.split()[1:]]
                       for line in result.stdout.splitlines() if line.startswith("point ")])
    mixed = mixed_mode(PAIR_TOUCHSTONE)
    assert len(points) == len(mixed.f) > 0
    assert np.allclose(points[:, 0], mixed.f, rtol=1e-9)
    tool = (points[:, 1::2] + 1j * points[:, 2::2]).reshape(-1, 2, 2)
    reference = mixed.s[:, 2:4, 2:4]
    worst = np.max(np.abs(tool - reference))
    progress(f"largest difference of an Scc entry: {worst:.2e} over {len(tool)} points")
    assert worst < 1e-9


def test_stability_matches_skrf():
    # The bench runs ngspice once on the block's schematic at tt, 27 C
    assert NETLIST.is_file(), f"no {NETLIST}; run make netlist"
    WORK.mkdir(parents=True, exist_ok=True)
    header = write_header(WORK / "header.spice", "test_sp_skrf.py")
    progress("running the sp bench in ngspice on the block's schematic at tt, 27 C")
    output = run(["tclsh", "tests/run_sp.tcl", str(header), str(NETLIST), str(WORK / "run")])
    figures = {}
    for line in output.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("k_min", "mu_min", "cm_k_min", "cm_mu_min"):
        assert name in figures, output

    # Reduce the bench's own Touchstone file
    mixed = mixed_mode(WORK / "run" / "driver.s4p")
    assert len(mixed.f) == 300 and abs(mixed.f[0] - 0.1e9) < 1.0 and abs(mixed.f[-1] - 30e9) < 1.0
    reference = {}
    for mode, block in (("", slice(0, 2)), ("cm_", slice(2, 4))):
        s = mixed.s[:, block, block]
        reference[f"{mode}k_min"] = float(np.min(rollett_k(s, mixed.frequency)))
        reference[f"{mode}mu_min"] = float(np.min(mu(s)))
    for name, value in reference.items():
        progress(f"{name}: bench {figures[name]:.4f}, scikit-rf {value:.4f}")
    for name, value in reference.items():
        assert abs(figures[name] - value) <= 0.01, name
