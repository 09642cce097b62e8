# Sized cascodes held against ngspice

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

import listed_misses

REPOSITORY = Path(__file__).resolve().parents[1]
TOOL = REPOSITORY / "bin" / "drive-compass"
WORK = REPOSITORY / "build" / "tests" / "size_ngspice"
FREQUENCY = 2.4e9
GAIN_TOLERANCE_DB = 0.1

# k is held within 0.01, and within 1 percent where it lies above 1
STABILITY_TOLERANCE = 0.01
REFLECTION_TOLERANCE_DB = 0.1
SWING_CURRENT_MA = 7.906

# Search steps of the bias and the largest miss in ln(Ic) at the end
SEARCH_STEPS = 40
SEARCH_ERROR = 1e-7

# Rows of the sizing's table that the deck needs
ROWS = {
    "nx": r"Nx \(stripes per device\)\s+(\d+)$",
    "devices": r"devices\s+(\d+)$",
    "current_ma": r"collector current\s+(\S+) mA$",
    "degeneration": r"emitter degeneration\s+(\S+) ohm$",
    "vce": r"VCE of each HBT\s+(\S+) V$",
    "gain_db": r"transducer gain G_T\s+(\S+) dB$",
    "k": r"Rollett's k\s+(\S+)$",
    "mu": r"mu, at the source and load\s+(\S+)$",
    "s11_db": r"S11 against the source\s+(\S+) dB$",
    "s22_db": r"S22 against the load\s+(\S+) dB$",
}

CASES = {
    "gain16": ["--gain", "16"],
    "gain19": ["--gain", "19"],
    "gain16_termination50": ["--gain", "16", "--termination", "50"],
}


def progress(message):
    print(f"test_size_ngspice: {message}", flush=True)


def size(name):
    # Size a cascode at 2.4 GHz between 50 ohm and read its table
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    # Size with the simulator's sign of the thermal branch, which ngspice's .sp uses
    command = ["tclsh", str(TOOL), "size", *CASES[name], "--freq", repr(FREQUENCY), "--config", "cascode",
               "--thermal", "simulator", "--folder", str(folder / "size")]
    progress(" ".join(command[2:]))
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    sized = {}
    for line in result.stdout.splitlines():
        for key, pattern in ROWS.items():
            match = re.match(pattern, line.strip())
            if match:
                assert key not in sized, f"{key} printed twice:\n{result.stdout}"
                sized[key] = float(match.group(1))
    missing = sorted(set(ROWS) - set(sized))
    assert not missing, f"no {', '.join(missing)} in:\n{result.stdout}"
    termination = re.search(r"input termination, shunt\s+(\S+) ohm$", result.stdout, re.MULTILINE)
    sized["termination"] = float(termination.group(1)) if termination else None
    return sized


def search_lines(source, measured, target, start):
    # Find the DC value of a source for a current, a secant on ln(I)
    return [
        f"let vbase = {start}",
        "let steps = 0",
        "let vlast = 0",
        "let llast = 0",
        "let miss = 1",
        f"while steps < {SEARCH_STEPS}",
        f"  alter {source} dc = vbase",
        "  op",
        f"  let lnow = ln({measured} / {target})",
        "  let miss = abs(lnow)",
        f"  if miss < {SEARCH_ERROR}",
        "    break",
        "  end",
        "  let slope = 1 / 0.026",
        "  if steps > 0",
        "    if abs(lnow - llast) > 1e-12",
        "      let slope = (lnow - llast) / (vbase - vlast)",
        "    end",
        "  end",
        "  let vnext = vbase - lnow / slope",
        "  if vnext > vbase + 0.05",
        "    let vnext = vbase + 0.05",
        "  end",
        "  if vnext < vbase - 0.05",
        "    let vnext = vbase - 0.05",
        "  end",
        "  let vlast = vbase",
        "  let llast = lnow",
        "  let vbase = vnext",
        "  let steps = steps + 1",
        "end",
        f"let miss_{source} = miss",
        f"print miss_{source}",
    ]


def deck(sized):
    # Write the cascode with ideal bias tees, which exist only in this deck
    # The middle node is held at the CE devices' VCE through a choke, so the
    # CE search does not move with the CB search.
    vce = sized["vce"]
    current = sized["current_ma"] * 1e-3
    nx = int(sized["nx"])
    lines = [
        "* sized cascode, written by test_size_ngspice.py",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        ".temp 27",
        ".csparam Rbase=50",
        f"Vsupply vc 0 {2 * vce}",
        "Lcollector vc out 1",
        "Ccollector p2 out 1",
        f"Vmiddle vm 0 {vce}",
        "Lmiddle vm middle 1",
        "Vsense middle cemiddle 0",
        f"Vcascode bcascode 0 {vce + 0.85}",
        "Vbias vb 0 0.85",
        "Lbase vb b 1",
        "Cbase p1 b 1",
        "Lemitter e 0 1",
    ]
    if sized["degeneration"] > 0.0:
        lines += [f"Rdegeneration e ed {sized['degeneration']}", "Cdegeneration ed 0 1"]
    else:
        lines += ["Cdegeneration e 0 1"]
    if sized["termination"] is not None:
        lines += [f"Rtermination p1 0 {sized['termination']}"]
    for index in range(int(sized["devices"])):
        lines += [f"XCE{index} cemiddle b e 0 npn13G2 Nx={nx}", f"XCB{index} out bcascode middle 0 npn13G2 Nx={nx}"]
    lines += [
        "Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        *search_lines("vbias", "i(vsense)", current, 0.85),
        *search_lines("vcascode", "-i(vsupply)", current, vce + 0.85),
        "op",
        "let ce_current = i(vsense)",
        "let cb_current = -i(vsupply)",
        "let ce_vce = v(middle) - v(e)",
        "let cb_vce = v(out) - v(middle)",
        "print ce_current",
        "print cb_current",
        "print ce_vce",
        "print cb_vce",
        f"sp lin 3 {FREQUENCY - 0.1e9} {FREQUENCY + 0.1e9}",
        "wrs2p stage.s2p",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, sized):
    # Run the deck beside the kit's .spiceinit and read its bias
    folder = WORK / name / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "stage.sp").write_text(deck(sized))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    progress(f"running ngspice on {folder / 'stage.sp'}")
    result = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    log = result.stdout + result.stderr
    (folder / "stage.log").write_text(log)
    assert result.returncode == 0, log
    values = {}
    for line in log.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for key in ("miss_vbias", "miss_vcascode", "ce_current", "cb_current", "ce_vce", "cb_vce"):
        assert key in values, f"no {key} in {folder / 'stage.log'}"
    assert values["miss_vbias"] < 1e-6 and values["miss_vcascode"] < 1e-6, values
    network = skrf.Network(str(folder / "stage.s2p"))
    index = int(np.argmin(np.abs(network.f - FREQUENCY)))
    assert abs(network.f[index] - FREQUENCY) < 1.0
    assert np.allclose(network.z0[index], 50.0)
    return values, network.s[index]


def figures(s):
    # Reduce S between 50 ohm to G_T, k, mu, S11 and S22
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2.0 * abs(s12 * s21))
    mu = (1.0 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return {"gain_db": 20.0 * math.log10(abs(s21)), "k": k, "mu": mu,
            "s11_db": 20.0 * math.log10(abs(s11)), "s22_db": 20.0 * math.log10(abs(s22))}


RUNS = {}


def sized_run(name):
    # Size and simulate each case once for both tests
    if name not in RUNS:
        sized = size(name)
        values, s = simulate(name, sized)
        simulated = figures(s)
        progress(f"{name}: {int(sized['devices'])} x Nx={int(sized['nx'])}, {sized['current_ma']} mA, "
                 f"{sized['degeneration']} ohm; tool G_T {sized['gain_db']:.2f} dB, k {sized['k']:.4f}, "
                 f"mu {sized['mu']:.4f}, S11 {sized['s11_db']:.2f} dB, S22 {sized['s22_db']:.2f} dB; "
                 f"ngspice G_T {simulated['gain_db']:.2f} dB, k {simulated['k']:.4f}, mu {simulated['mu']:.4f}, "
                 f"S11 {simulated['s11_db']:.2f} dB, S22 {simulated['s22_db']:.2f} dB")
        RUNS[name] = (sized, values, simulated)
    return RUNS[name]


@pytest.mark.parametrize("name", listed_misses.cases("test_size_ngspice.py", "test_sized_cascode_in_ngspice",
                                                     sorted(CASES)))
def test_sized_cascode_in_ngspice(name):
    sized, values, simulated = sized_run(name)
    current = sized["current_ma"] * 1e-3

    # Hold the deck at the printed bias
    for key in ("ce_current", "cb_current"):
        assert abs(values[key] / current - 1.0) < 1e-4, (key, values[key], current)
    for key in ("ce_vce", "cb_vce"):
        assert abs(values[key] - sized["vce"]) < 1e-6, (key, values[key])

    # Hold the tool's gain against the simulated one
    assert abs(simulated["gain_db"] - sized["gain_db"]) <= GAIN_TOLERANCE_DB
    if name == "gain19":
        assert sized["current_ma"] <= SWING_CURRENT_MA


@pytest.mark.parametrize("name", listed_misses.cases("test_size_ngspice.py", "test_sized_match_in_ngspice",
                                                     sorted(CASES)))
def test_sized_match_in_ngspice(name):
    sized, values, simulated = sized_run(name)
    progress(f"{name}: S11 {sized['s11_db']:.3f} dB against {simulated['s11_db']:.3f} dB, "
             f"S22 {sized['s22_db']:.3f} dB against {simulated['s22_db']:.3f} dB")
    assert abs(simulated["s11_db"] - sized["s11_db"]) <= REFLECTION_TOLERANCE_DB
    assert abs(simulated["s22_db"] - sized["s22_db"]) <= REFLECTION_TOLERANCE_DB


@pytest.mark.parametrize("name", listed_misses.cases("test_size_ngspice.py", "test_sized_stability_in_ngspice",
                                                     sorted(CASES)))
def test_sized_stability_in_ngspice(name):
    sized, values, simulated = sized_run(name)
    progress(f"{name}: k {sized['k']:.4f} against {simulated['k']:.4f}, mu {sized['mu']:.4f} against {simulated['mu']:.4f}")
    assert abs(simulated["k"] - sized["k"]) <= STABILITY_TOLERANCE * max(1.0, abs(simulated["k"]))
    assert abs(simulated["mu"] - sized["mu"]) <= STABILITY_TOLERANCE
