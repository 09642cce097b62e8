# Self-heating in the pair_sp figures

import re
from pathlib import Path

from pair_sp_runs import figures, run, write_header

REPOSITORY = Path(__file__).resolve().parents[1]
WORK = REPOSITORY / "build" / "tests" / "pair_sp_self_heating"
NETLIST = REPOSITORY / "build" / "netlist" / "cascode_pair.spice"

# Thermal resistance of the kit's npn13G2 card, rth = 3.26 kK/W x (4 / Nx) ^ 0.9
def thermal_resistance(stripes):
    return 3.26e3 * (4.0 / stripes) ** 0.9


# Bias of each group at tt, 27 C, from make pair-op
BIAS = {"CE": (0.799e-3, 0.935), "CB": (0.798e-3, 1.207)}


def progress(message):
    print(f"test_pair_sp_self_heating: {message}", flush=True)


def isothermal_copy(text):
    # Turn self-heating off and set each device at its own rise instead
    lines = []
    for line in text.splitlines():
        match = re.match(r"^XQ(CE|CB)[PN]\d+ .* npn13G2 Nx=(\d+)$", line)
        if match:
            current, voltage = BIAS[match.group(1)]
            rise = current * voltage * thermal_resistance(int(match.group(2)))
            line += f" selft=0 dtemp={rise:.4f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_self_heating_leaves_pair_figures():
    WORK.mkdir(parents=True, exist_ok=True)
    progress("netlisting the pair")
    run(["make", "netlist"])
    copy = WORK / "cascode_pair_isothermal.spice"
    copy.write_text(isothermal_copy(NETLIST.read_text()))
    assert copy.read_text().count("selft=0") == 16

    header = write_header(WORK / "header.spice", "test_pair_sp_self_heating.py")

    # ngspice's .sp carries the self-heating term with the wrong sign
    # (finding R21), so the bench's figures are held against isothermal
    # devices at the same temperature
    progress("running pair_sp with self-heating and with isothermal devices at their rise")
    heated = figures(header, NETLIST, WORK / "self_heating")
    isothermal = figures(header, copy, WORK / "isothermal")
    for name in ("pair_s11_db", "pair_gain_db", "pair_cin_ff"):
        progress(f"{name}: {heated[name]:.4f} with self-heating, {isothermal[name]:.4f} isothermal")
    assert abs(heated["pair_s11_db"] - isothermal["pair_s11_db"]) < 0.05
    assert abs(heated["pair_gain_db"] - isothermal["pair_gain_db"]) < 0.05
    assert abs(heated["pair_cin_ff"] - isothermal["pair_cin_ff"]) < 0.01 * isothermal["pair_cin_ff"]
